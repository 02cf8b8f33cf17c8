import sys

from rows import (MET2, ROW_BOTTOM, STRAPS, SUBCUT, Group, Stack, box, dummy, high_po, mim, nm, pad_stack, read_cell,
                  write)

PORTS = ["IBIAS", "BIAS_EN", "VBN", "VBP", "VGN", "VGP"]
RESISTOR_X = -6000
CAP_RIGHT = -8000
PASSIVE_GAP = 3000


def numbered(prefix, count):
    return [f"{prefix}{k}" for k in range(1, count + 1)]


# GROUPS
# Mirror and replica units share a row in one orientation, with a dummy at each end. The slow comparators of the
# boost (arming, VBP help, VGP detector) each keep their high-impedance node inside one strip, because a track that
# runs to a lane adds tens of fF there and delayed the start-up by some 20 ns.
def analog_groups():
    p_unit, n_reference, n_tail = dummy("p", 4, 0.5, "VDD"), dummy("n", 8, 1, "VSS"), dummy("n", 1, 0.5, "VSS")
    ota_load, ota_pair = dummy("p", 4, 1, "VDD", "lvt"), dummy("n", 4, 0.5, "VSS", "lvt")
    return {
        "mirror": Group(
            "mirror",
            [n_reference, "Xref", "Xpgsink1", "Xpgsink2", *numbered("Xgpf", 3), *numbered("Xgpk", 9), n_reference,
             "Xwtn", "Xwtw", "Xwin", "Xpgsw"],
            [p_unit, "Xpgdio1", "Xpgdio2", "Xbnf1", "Xbnf2", *numbered("Xgnf", 11), *numbered("Xmbf", 3),
             *numbered("Xsbf", 4), *numbered("Xnbf", 6), "Xtu", "Xeu", p_unit, "Xwts", "Xwtp", "Xwtu", "Xwip",
             "Xpgoff"]),
        "tails": Group(
            "tails",
            [n_tail, "Xbnd1", "Xbnd2", "Xswt", "Xotat", *numbered("Xdtk", 9), *numbered("Xnbd", 6), n_tail, "Xrt1",
             "Xsbd", "Xgpk", "Xsbr"],
            [ota_load, "Xlda", "Xldb", "Xmra", "Xmrb", ota_load, "Xrload", "Xhup", "Xoffa", "Xoffb", "Xsbs"]),
        "ota": Group(
            "ota",
            [ota_pair, "Xinr", "Xins", ota_pair, "Xmnc", "Xmno", "Xrpair", "Xbpoff", "Xbnoff", "Xenn", "Xgpfol",
             "Xgpfsw", "Xgpsw0", "Xgcd", "Xgcn", "Xdtw", "Xdtr", "Xdtb", "Xgpa", "Xgpb", "Xl1n1", "Xl1n2"],
            ["Xenp", "Xgpgs", "Xgpsw", "Xgpdev", "Xdgs", "Xdbs", "Xdtd", "Xgcf", "Xgcp", "Xl1p1", "Xl1p2"]),
        "compare": Group(
            "compare",
            ["Xcmt", "Xcmw", "Xcma", "Xcmb", "Xcsn", "Xcsw", "Xcdn1", "Xcdn2"],
            ["Xcml1", "Xcml2", "Xcsp", "Xcdp1", "Xcdp2"]),
        "vgn": Group(
            "vgn",
            ["Xgndev", "Xgnsw", "Xgngs"] + [f"{prefix}{k}" for k in range(1, 7) for prefix in ("Xgbd", "Xgbw", "Xgbg")],
            [name for k in range(1, 7) for name in (f"Xvos{k}", f"Xvof{k}")]),
        "master": Group(
            "master",
            [n_tail, *numbered("Xvbk", 11), *numbered("Xmbd", 3), n_tail, "Xmbr", "Xvbw"],
            ["Xmbs", "Xvbu", "Xvbs", "Xvbd"]),
        "tap_rails": Group("tap_rails", ["Xgnoff"], ["Xgpoff"], rails=("VSSTX", "VDDTX")),
    }


def logic(devices, placed, name, inside):
    """The gates left over, those of the boost window in bias itself or those of bias_core."""
    names = [item for item, entry in devices.items()
             if entry["type"] == "mos" and item not in placed and (entry["parent"] == "bias") == inside]
    return Group(name, [item for item in names if devices[item]["kind"] == "n"],
                 [item for item in names if devices[item]["kind"] == "p"])


def joined(name, first, second):
    return Group(name, first.n_names + second.n_names, first.p_names + second.p_names)


def column(stack, devices, names, near):
    """Lower edges of passives one above the other, each as near its strip as the others and the stack allow."""
    heights = {name: nm(devices[name]["l"]) + (4600 if devices[name]["type"] == "res" else 300) for name in names}
    order = sorted(names, key=lambda name: stack.rail(near[name], "VSS"))
    places, y = {}, ROW_BOTTOM
    for name in order:
        places[name] = max(stack.rail(near[name], "VSS"), y)
        y = places[name] + heights[name] + PASSIVE_GAP
    limit = stack.height
    for name in reversed(order):
        limit = places[name] = min(places[name], limit - heights[name])
        limit -= PASSIVE_GAP
    assert places[order[0]] >= ROW_BOTTOM, "the passives no longer fit beside the stack"
    return places


def clear_of(taken, low, high, count, distance=1200):
    """count heights between low and high, each at least distance from the taken ones and from each other."""
    chosen = []
    for y in sorted(range(low + 600, high - 599, 100), key=lambda y: abs(2 * y - low - high)):
        if all(abs(y - other) >= distance for other in taken + chosen):
            chosen.append(y)
            if len(chosen) == count:
                return chosen
    raise AssertionError(f"no room for {count} runs between {low} and {high}")


def main(path, plot=None):
    devices = read_cell("bias")
    analog = analog_groups()
    placed = {name for group in analog.values() for name in group.n_names + group.p_names if isinstance(name, str)}
    groups = [analog["mirror"], analog["tails"], analog["ota"], analog["compare"], analog["vgn"],
              joined("window", logic(devices, placed, "window", True), analog["master"]),
              logic(devices, placed, "control", False), analog["tap_rails"]]
    names = [name for group in groups for name in group.n_names + group.p_names if isinstance(name, str)]
    passives = [name for name, entry in devices.items() if entry["type"] != "mos"]
    missing = set(devices) - set(names) - set(passives)
    assert not missing and len(names) == len(set(names)), f"placed twice or not at all: {missing}"
    lanes = [net for name in passives for net in
             ([devices[name]["top"]] if devices[name]["type"] == "mim" else devices[name]["ends"])]
    stack = Stack("bias", groups, devices, lanes=lanes + PORTS, ports=PORTS)

    # PASSIVES
    # Resistors stand in a column next to the rail straps and caps in one beyond, each beside the strip that holds
    # its net. The runs of a cap cross the resistor column clear of the resistor pads.
    near = {"Xcvbp": "ota", "Xtc": "window", "Xec": "window", "Xvbc": "window", "Xswr": "tails", "Xvbr": "window"}
    resistors = [name for name in passives if devices[name]["type"] == "res"]
    caps = [name for name in passives if devices[name]["type"] == "mim"]
    pads = []
    for name, y in column(stack, devices, resistors, near).items():
        entry = devices[name]
        top_pad, bottom_pad = high_po(stack.top, RESISTOR_X, y + 2300, entry["l"])
        for net, pad in zip(entry["ends"], (top_pad, bottom_pad)):
            pads.append(pad[1])
            if net in STRAPS:
                pad_stack(stack.top, *pad, up_to=MET2)
                box(stack.top, MET2, pad[0] - 200, pad[1] - 300, STRAPS[net], pad[1] + 300)
            else:
                pad_stack(stack.top, *pad)
                stack.route_to_lane(net, pad[0], pad[1])
    for name, y in column(stack, devices, caps, near).items():
        entry = devices[name]
        w, l = nm(entry["w"]), nm(entry["l"])
        x = CAP_RIGHT - w
        mim(stack.top, x, y + 150, entry["w"], entry["l"])
        route, bar = clear_of(pads, y + 150, y + 150 + l, 2)
        stack.route_to_lane(entry["top"], x + w // 2, route)
        stack.to_strap(entry["bottom"], x + w, bar)
    stack.finish()
    stack.straps(ROW_BOTTOM)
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
