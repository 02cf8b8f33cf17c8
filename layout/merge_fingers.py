import argparse
import re
import sys
from collections import defaultdict

NUMBER = re.compile(r"^([-+0-9.eE]+)(meg|[tgkmunpfa]?)$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


def parameters(words):
    values = {}
    for word in words:
        key, _, value = word.partition("=")
        match = NUMBER.match(value)
        if not match:
            raise ValueError(f"parameter {word!r} is not a number")
        values[key.lower()] = float(match.group(1)) * SCALE[match.group(2).lower()]
    return values


# Magic writes every finger as its own transistor, which makes the whole-circuit benches several times slower
# than the schematic. Fingers with the same gate, bulk, model, finger width and length and the same pair of
# source and drain nets are one device with nf fingers. Junction areas and perimeters are summed per net, and
# the wiring capacitors stay as extracted.
def merge(lines):
    groups = defaultdict(list)
    order = []
    kept = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 7 or "=" in words[5]:
            kept.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        try:
            values = parameters(words[6:])
        except ValueError as error:
            raise SystemExit(f"line {number}: {error}")
        if not {"w", "l", "ad", "as", "pd", "ps"} <= values.keys() or "nf" in values or "m" in values:
            raise SystemExit(f"line {number}: a transistor needs w, l, ad, as, pd and ps, and no nf or m")
        key = (model, gate, bulk, tuple(sorted((drain, source))), values["w"], values["l"])
        if key not in groups:
            order.append(key)
            kept.append(key)
        groups[key].append((drain, source, values))
    out = []
    for index, item in enumerate(kept):
        if not isinstance(item, tuple):
            out.append(item)
            continue
        model, gate, bulk, (first, second), width, length = item
        fingers = groups[item]
        area = {first: 0.0, second: 0.0}
        perimeter = {first: 0.0, second: 0.0}
        for drain, source, values in fingers:
            area[drain] += values["ad"]
            perimeter[drain] += values["pd"]
            area[source] += values["as"]
            perimeter[source] += values["ps"]
        if first == second:
            area[first] /= 2
            perimeter[first] /= 2
            area[second], perimeter[second] = area[first], perimeter[first]
        name = f"X{index}"
        count = len(fingers)
        out.append(f"{name} {first} {gate} {second} {bulk} {model} w={width * count:.6g} l={length:.6g} "
                   f"nf={count} ad={area[first]:.6g} as={area[second]:.6g} "
                   f"pd={perimeter[first]:.6g} ps={perimeter[second]:.6g}")
    return out, sum(len(fingers) for fingers in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    arguments = parser.parse_args()
    with open(arguments.extracted) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{arguments.extracted}: no .subckt")
    out, fingers, devices = merge(lines)
    with open(arguments.merged, "w") as handle:
        handle.write(f"* Written by layout/merge_fingers.py from {arguments.extracted}\n")
        handle.write("\n".join(out) + "\n")
    print(f"{fingers} fingers into {devices} devices", file=sys.stderr)


if __name__ == "__main__":
    main()
