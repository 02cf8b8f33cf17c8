import sys

from rows import (MET2, ROW_BOTTOM, STRAPS, SUBCUT, Group, Stack, box, dummy, high_po, mim, nm, pad_stack, part,
                  read_cell, row_width, write)

PORTS = ["IBIAS", "BIAS_EN", "VBN", "VBP", "VGN", "VGP"]
UNITS = [f"Xgnf{k}" for k in range(1, 12)]
PASSIVE_RIGHT = -5000
PASSIVE_GAP = 3000


def numbered(prefix, count):
    return [f"{prefix}{k}" for k in range(1, count + 1)]


# GROUPS
# Mirror and replica units share a row in one orientation, with a dummy at each end.
def analog_groups():
    p_unit, n_reference, n_tail = dummy("p", 4, 0.5, "VDD"), dummy("n", 8, 1, "VSS"), dummy("n", 1, 0.5, "VSS")
    return [
        Group("mirror",
              [n_reference, "Xref", "Xpgsink", *numbered("Xgpf", 3), *numbered("Xgpk", 9), n_reference],
              [p_unit, "Xpgdio", "Xbnf1", "Xbnf2", *UNITS, *numbered("Xmbf", 3), *numbered("Xsbf", 4),
               *numbered("Xnbf", 6), "Xtu", "Xeu", "Xwtp", p_unit]),
        Group("tails",
              [n_tail, "Xbnd1", "Xbnd2", "Xswt", "Xotat", "Xcmt", "Xcsn", "Xwtn", *numbered("Xdtk", 9),
               *numbered("Xnbd", 6), n_tail, "Xrt1"],
              [dummy("p", 4, 1, "VDD", "lvt"), "Xlda", "Xldb", "Xmra", "Xmrb", dummy("p", 4, 1, "VDD", "lvt"),
               "Xcml1", "Xcml2", "Xcsp", "Xrload", "Xhup", "Xoffa", "Xoffb"]),
        Group("ota",
              [dummy("n", 4, 0.5, "VSS", "lvt"), "Xinr", "Xins", dummy("n", 4, 0.5, "VSS", "lvt"), "Xmnc", "Xmno",
               "Xrpair", "Xcma", "Xcmb", "Xcmw", "Xcsw", "Xbpoff", "Xbnoff", "Xpgsw", "Xenn"],
              ["Xenp", "Xpgoff"]),
        Group("master",
              [n_tail, *numbered("Xvbk", 11), *numbered("Xmbd", 3), n_tail, "Xmbr", "Xvbw"],
              ["Xmbs", "Xvbu", "Xvbs", "Xvbd"]),
        Group("vgn",
              ["Xgndev", "Xgnsw", "Xgngs"] + [f"{prefix}{k}" for k in range(1, 7) for prefix in ("Xgbd", "Xgbw", "Xgbg")],
              [name for k in range(1, 7) for name in (f"Xvos{k}", f"Xvof{k}")]),
        Group("vgp",
              ["Xgpfol", "Xgpfsw", "Xgpsw0", "Xgcd", "Xgcn", "Xdtw", "Xdtr", "Xdtb", "Xgpa", "Xgpb"],
              ["Xgpgs", "Xgpsw", "Xgpdev", "Xdgs", "Xdbs", "Xdtd", "Xgcf", "Xgcp"]),
        Group("sink", ["Xgpk", "Xsbd", "Xsbr"], ["Xsbs"]),
        Group("tap_rails", ["Xgnoff"], ["Xgpoff"], rails=("VSSTX", "VDDTX")),
    ]


def logic_groups(devices, placed, width):
    """The remaining gates in schematic order, in strips no wider than the analog ones."""
    groups, n, p = [], [], []
    for name, entry in devices.items():
        if entry["type"] != "mos" or name in placed:
            continue
        row = n if entry["kind"] == "n" else p
        if row_width([part(devices[item]) for item in row + [name]]) > width:
            groups.append(Group(f"logic{len(groups) + 1}", n, p))
            n, p = [], []
            row = n if entry["kind"] == "n" else p
        row.append(name)
    groups.append(Group(f"logic{len(groups) + 1}", n, p))
    return groups


def main(path, plot=None):
    devices = read_cell("bias")
    analog = analog_groups()
    placed = {name for group in analog for name in group.n_names + group.p_names if isinstance(name, str)}
    width = max(group.build(devices).width for group in analog)
    groups = analog[:1] + logic_groups(devices, placed, width) + analog[1:]
    names = [name for group in groups for name in group.n_names + group.p_names if isinstance(name, str)]
    passives = [name for name, entry in devices.items() if entry["type"] != "mos"]
    missing = set(devices) - set(names) - set(passives)
    assert not missing and len(names) == len(set(names)), f"placed twice or not at all: {missing}"
    lanes = [net for name in passives for net in
             ([devices[name]["top"]] if devices[name]["type"] == "mim" else devices[name]["ends"])]
    stack = Stack("bias", groups, devices, lanes=lanes + PORTS, ports=PORTS)

    # PASSIVES
    # Each sits left of the rail straps beside the strip that holds its net, one above the other.
    near = {"Xcvbp": "ota", "Xtc": "logic1", "Xec": "logic1", "Xvbc": "master", "Xswr": "tails", "Xvbr": "master"}
    heights = {name: nm(entry["l"]) + (4600 if entry["type"] == "res" else 300) for name, entry in devices.items()
               if name in passives}
    wanted = sorted(passives, key=lambda name: stack.rail(near[name], "VSS"))
    y, bottom = None, None
    for name in wanted:
        entry = devices[name]
        y = max(stack.rail(near[name], "VSS"), y if y is not None else -10 ** 9)
        bottom = y if bottom is None else bottom
        if entry["type"] == "mim":
            w, l = nm(entry["w"]), nm(entry["l"])
            x = PASSIVE_RIGHT - w - 150
            mim(stack.top, x, y + 150, entry["w"], entry["l"])
            stack.route_to_lane(entry["top"], x + w // 2, y + 150 + l // 2)
            stack.to_strap(entry["bottom"], x + w, y + 150 + l // 4)
        else:
            x = PASSIVE_RIGHT - 1000
            top_pad, bottom_pad = high_po(stack.top, x, y + 2300, entry["l"])
            for net, pad in zip(entry["ends"], (top_pad, bottom_pad)):
                if net in STRAPS:
                    pad_stack(stack.top, *pad, up_to=MET2)
                    box(stack.top, MET2, pad[0] - 200, pad[1] - 300, STRAPS[net], pad[1] + 300)
                else:
                    pad_stack(stack.top, *pad)
                    stack.route_to_lane(net, pad[0], pad[1])
        y += heights[name] + PASSIVE_GAP
    stack.finish_lanes()
    stack.straps(min(bottom, 0) + ROW_BOTTOM)
    stack.label_ports()
    stack.label_rails(["VDDTX", "VSSTX"])

    # TAP RAIL SUBSTRATE
    # Xgnoff sits on VSSTX, so its row gets a substrate of its own.
    for group, one, y in stack.placed:
        if group.name == "tap_rails":
            box(stack.top, SUBCUT, -300, y + ROW_BOTTOM - 300, stack.width + 300, y + one.channel[0])
    write(path, plot)


if __name__ == "__main__":
    main(*sys.argv[1:])
