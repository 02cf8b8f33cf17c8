import sys

from rows import Group, Stack, read_cell, write


def main(path, plot=None):
    devices = read_cell("clkbuf")
    n = [name for name, entry in devices.items() if entry["kind"] == "n"]
    p = [name for name, entry in devices.items() if entry["kind"] == "p"]
    stack = Stack("clkbuf", [Group("buffer", n, p)], devices, ports=["CLK", "BIAS_EN", "CKP", "CKN"])
    stack.finish()
    stack.label_ports()
    stack.label_rails(["VSS", "VDD"])
    write(path, plot)


if __name__ == "__main__":
    main(*sys.argv[1:])
