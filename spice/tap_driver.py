"""Writes spice/tap_driver.spice, the sixteen switch-gate chains of pulse_core, from spice/tap_driver.json.

    python3 spice/tap_driver.py spice/tap_driver.json spice/tap_driver.spice

The sizes in the JSON file were set on a chain bench (the converter's output stages, the chains and the tap array
from ideal supplies, an ideal 50 ps ramp on the converter node Y, OUT at VDD/2), so that at tt every path from Y
takes 195 ps (210 ps for slot 4) with its pull-down and pull-up halves equal. The timing path notes give the
bench's figures. Each chain is

    first stage   NAND2(X, enable) on the P side, NOR2(XB, complementary enable) on the N side
    stages 2..n   inverters whose timed device (the one that makes the firing edge) is sized by "t" and whose
                  other device by "u"; the timed PMOS sit on the gated rails VDDG (inner) and VDDTXG (last)
    holding pair  for every slot but 5: the last stage's untimed device reaches the gate through a device whose
                  own gate ramps over nanoseconds at re-arm

Closing chains (slots 1, 2, 3, 5) have five inversions, opening chains (4, 6, 7, 8) four.
"""
import json
import math
import sys

MODEL = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8", "ph": "sky130_fd_pr__pfet_01v8_hvt"}
MAX_FINGER = 6.0      # um; wider devices are fingered so that no diffusion lies far from a contact
BAD_BIN = (5.0, 7.0)  # fingered devices of 5 to 7 um stop ngspice at ff with a negative Pclm, so they stay whole
STAGES = {"close": 5, "open": 4}
KIND = {slot: ("close" if slot in (1, 2, 3, 5) else "open") for slot in range(1, 9)}
PORTS = "IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG"


def junctions(width, fingers):
    """Drain and source areas and perimeters of a device of `fingers` fingers with 0.29 um diffusions."""
    finger = width / fingers
    drains = fingers // 2 if fingers % 2 == 0 else (fingers + 1) // 2
    sources = fingers // 2 + 1 if fingers % 2 == 0 else (fingers + 1) // 2
    area, perimeter = 0.29 * finger, 2 * (finger + 0.29)
    return f"ad={drains * area:.4g} as={sources * area:.4g} pd={drains * perimeter:.4g} ps={sources * perimeter:.4g}"


def device(name, drain, gate, source, bulk, kind, width, length=0.15, note=""):
    width = max(0.42, round(width * 20) / 20)
    fingers = max(1, math.ceil(width / MAX_FINGER - 1e-9)) if length == 0.15 else 1
    if BAD_BIN[0] <= width <= BAD_BIN[1]:
        fingers = 1
    nf = f" nf={fingers}" if fingers > 1 else ""
    line = (f"{name} {drain} {gate} {source} {bulk} {MODEL[kind]} w={width:g} l={length:g}{nf} "
            f"{junctions(width, fingers)}")
    return line + (f"  $ {note}" if note else "")


def directions(side, kind):
    """Firing edge of each stage output, 'f' falling or 'r' rising: a P chain's first stage falls."""
    edges = ["f" if side == "p" else "r"]
    for _ in range(STAGES[kind] - 1):
        edges.append("r" if edges[-1] == "f" else "f")
    return edges


def first_stage(side, sizes):
    stack, enable, rearm = sizes["stack"], sizes["enable"], sizes["rearm"]
    if side == "p":
        return ["* NAND2 WITH THE ENABLE",
                device("XG1", "A1", "IN", "M1", "VSS", "n", stack, note="the same width as its mirror, so X and XB carry one load"),
                device("XG2", "M1", "EN", "VSS", "VSS", "n", enable, note="static enable, wide so the stack acts as one device"),
                device("XG3", "A1", "IN", "VDD", "VDD", "p", rearm, note="re-arm edge only"),
                device("XG4", "A1", "EN", "VDD", "VDD", "p", rearm)]
    return ["* NOR2 WITH THE ENABLE",
            device("XG1", "A1", "IN", "M1", "VDD", "p", stack, note="the same width as its mirror, so X and XB carry one load"),
            device("XG2", "M1", "EN", "VDDG", "VDD", "p", enable, note="static enable on the gated rail, wide so the stack acts as one device"),
            device("XG3", "A1", "IN", "VSS", "VSS", "n", rearm, note="re-arm edge only"),
            device("XG4", "A1", "EN", "VSS", "VSS", "n", rearm)]


def ramp_lengths(slot, sizes):
    """Channel lengths of the small inverter pair that ramps the holding gate: longer where the re-arm must be
    slower, at the group switch of slot 4 and at the group B branches."""
    if slot in (1, 2, 3):
        return sizes["ramp_p_fast"], sizes["ramp_n_fast"]
    if slot == 4:
        return sizes["ramp_p4"], sizes["ramp_n4"]
    return sizes["ramp_p"], sizes["ramp_n"]


def chain(side, slot, sizes):
    kind = KIND[slot]
    name = f"{side}_{kind}{slot}"
    widths = sizes[name]
    stages = STAGES[kind]
    edges = directions(side, kind)
    held = slot != 5
    ramp_p, ramp_n = ramp_lengths(slot, sizes)
    lines = [f".subckt {name} {PORTS}"] + first_stage(side, sizes)
    for i in range(2, stages + 1):
        source, out = f"A{i - 1}", ("GATE" if i == stages else f"A{i}")
        last = i == stages
        vss, vdd, gated = ("VSSTX", "VDDTX", "VDDTXG") if last else ("VSS", "VDD", "VDDG")
        timed_w, other_w = widths["t"][i - 2], widths["u"][i - 2]
        lines.append("* LAST STAGE ON THE TAP RAILS" if last else f"* STAGE {i}")
        note = "timed, on the gated rail"
        if edges[i - 1] == "r":
            lines.append(device(f"XI{i}P", out, source, gated, vdd, "p", timed_w, note=note))
            if last and held:
                lines += ["* HOLDING PAIR",
                          device("XH", out, "AS", "HS", vss, "n", sizes["series"] * other_w,
                                 note="its gate ramps over nanoseconds at re-arm, so the branch closes slowly"),
                          device(f"XI{i}N", "HS", source, vss, vss, "n", other_w, note="holds the switch in its armed state"),
                          "* RAMP OF THE HOLDING GATE",
                          device("XR1", "B", source, "VSS", "VSS", "n", 0.42),
                          device("XR2", "B", source, "VDD", "VDD", "ph", 1.0, note="off in power-down"),
                          device("XR3", "AS", "B", "VSS", "VSS", "n", 2.0),
                          device("XR4", "AS", "B", "VDD", "VDD", "p", 0.42, ramp_p, note="long, slow rise at re-arm")]
            else:
                lines.append(device(f"XI{i}N", out, source, vss, vss, "n", other_w,
                                    note="untimed, its gate sets the delay of the first stage" if i == 2 else ""))
        else:
            lines.append(device(f"XI{i}N", out, source, vss, vss, "n", timed_w, note="timed"))
            if last and held:
                lines += ["* HOLDING PAIR",
                          device("XH", out, "AS", "HS", vdd, "p", sizes["series"] * other_w,
                                 note="its gate ramps over nanoseconds at re-arm, so the branch closes slowly"),
                          device(f"XI{i}P", "HS", source, vdd, vdd, "p", other_w, note="holds the switch in its armed state"),
                          "* RAMP OF THE HOLDING GATE",
                          device("XR1", "B", source, "VSS", "VSS", "n", 1.0),
                          device("XR2", "B", source, "VDD", "VDD", "p", 0.42),
                          device("XR3", "AS", "B", "VSS", "VSS", "n", 0.42, ramp_n, note="long, slow fall at re-arm"),
                          device("XR4", "AS", "B", "VDD", "VDD", "ph", 2.0, note="off in power-down")]
            else:
                lines.append(device(f"XI{i}P", out, source, vdd, vdd, "p", other_w,
                                    note="untimed, its gate sets the delay of the first stage" if i == 2 else ""))
    lines.append(f".ends {name}")
    return "\n".join(lines)


def netlist(sizes):
    head = ["* Switch-gate chains of pulse_core, one per slot and side.",
            "* GENERATED by spice/tap_driver.py from spice/tap_driver.json: edit those, not this file.", ""]
    return "\n".join(head) + "\n" + "\n\n".join(chain(side, slot, sizes) for slot in range(1, 9) for side in "pn") + "\n"


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    with open(source) as handle:
        sizes = json.load(handle)
    with open(target, "w") as handle:
        handle.write(netlist(sizes))
