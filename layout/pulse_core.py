import sys

import klayout.db as db

# SIZES
# Widths are per finger in um, as in the schematic (w / nf).
MCML_LOAD = 3.2
MCML_PAIR = 2.0
MCML_TAIL = (5.0, 0.5)
FOLLOWER_SUPPLY = 5.5
FOLLOWER = 2.0
CONVERTER_SINK = (2.0, 0.5)
CONVERTER_PAIR = 2.0
CONVERTER_MIRROR = 1.0
IDLE = 0.42
INVERTER_A = (0.8, 3.0)
INVERTER_B = (0.5, 1.6)
TAP_FINGER = {"n": 3.0, "p": 5.0}
TAP_BRANCHES = {"A": (8, 16, 6), "B": (6, 16, 8)}
TAP_UNITS = 30

# LAYERS
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN, HVTP, POLYRES, SUBCUT = (93, 44), (94, 20), (125, 44), (78, 44), (66, 13), (81, 53)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# RULES, NM
SD = 500            # source or drain stripe between gates
CUT = 170           # licon and mcon
GATE_GAP = 200      # diffusion to gate bar
BAR = 340
HEAD = 650          # last stripe to gate contact
DEVICE_GAP = 400    # gate contact to the next device
TRACK = 300
TRACK_PITCH = 600
STRIPE = 290        # met1 over a source or drain
STUB3 = 330         # met3 stub of a P terminal
TAP_TOP = -410
TAP_W = 290
RAIL = (-800, -310)
ROW_BOTTOM = -825

layout = db.Layout()
layout.dbu = 0.001


def layer(spec):
    return layout.layer(*spec)


def box(cell, spec, x1, y1, x2, y2):
    cell.shapes(layer(spec)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, spec, text, x, y):
    cell.shapes(layer(LABEL[spec])).insert(db.Text(text, db.Trans(x, y)))


def nm(um):
    return int(round(um * 1000 / 5)) * 5


def cuts(cell, spec, x, y1, y2, pitch, size=CUT):
    """A column of square cuts centred on x, as many as fit between y1 and y2."""
    count = max(1, (y2 - y1 - size) // pitch + 1)
    start = (y1 + y2) // 2 - ((count - 1) * pitch) // 2 - size // 2
    for index in range(count):
        bottom = start + index * pitch
        box(cell, spec, x - size // 2, bottom, x + size // 2, bottom + size)
    return start, start + (count - 1) * pitch + size


def via1(cell, x, y):
    box(cell, VIA1, x - 75, y - 75, x + 75, y + 75)


def via2(cell, x, y):
    box(cell, VIA2, x - 100, y - 100, x + 100, y + 100)


def via3(cell, x, y):
    box(cell, VIA3, x - 100, y - 100, x + 100, y + 100)


def up_to_met3(cell, x, y):
    """met1 to met3 at one point, for a P terminal that leaves its row on met3."""
    via1(cell, x, y)
    box(cell, MET2, x - 140, y - 185, x + 140, y + 185)
    via2(cell, x, y)
    box(cell, MET3, x - STUB3 // 2, y - 165, x + STUB3 // 2, y + 165)


# DEVICES
class Device:
    def __init__(self, name, kind, width, length=0.15, fingers=1, d="", g="", s="", flavour="", source_first=True):
        self.name, self.kind, self.flavour = name, kind, flavour
        self.w, self.l, self.nf = nm(width), nm(length), fingers
        self.d, self.g, self.s = d, g, s
        self.source_first = source_first

    @property
    def nets(self):
        first, second = (self.s, self.d) if self.source_first else (self.d, self.s)
        return [first if index % 2 == 0 else second for index in range(self.nf + 1)]

    @property
    def span(self):
        return (self.nf + 1) * SD + self.nf * self.l - SD // 2 + HEAD + DEVICE_GAP


class Tie:
    """A rail brought into the channel where a device needs it."""

    def __init__(self, net):
        self.name, self.net, self.span = f"tie_{net}", net, 650


def draw_device(cell, device, x0, rail, top, terminals):
    """One device of a row whose channel lies above, with the diffusion from y = 0 to w."""
    w, pitch = device.w, SD + device.l
    right = x0 + (device.nf + 1) * SD + device.nf * device.l
    box(cell, DIFF, x0, 0, right, w)
    for index, net in enumerate(device.nets):
        x = x0 + index * pitch + SD // 2
        low, high = cuts(cell, LICON, x, 60, w - 60, 340)
        box(cell, LI, x - 85, low - 80, x + 85, high + 80)
        mlow, mhigh = cuts(cell, MCON, x, low, high, 360)
        if net == rail:
            box(cell, MET1, x - STRIPE // 2, RAIL[0], x + STRIPE // 2, mhigh + 60)
        else:
            box(cell, MET1, x - STRIPE // 2, mlow - 60, x + STRIPE // 2, top)
            terminals.append((x, net))
    bar = w + GATE_GAP
    xg = right - SD // 2 + HEAD
    for index in range(device.nf):
        x = x0 + SD + index * pitch
        box(cell, POLY, x, -130, x + device.l, bar + BAR)
    box(cell, POLY, x0 + SD, bar, xg + 165, bar + BAR)
    yc = bar + BAR // 2
    box(cell, LICON, xg - 85, yc - 85, xg + 85, yc + 85)
    box(cell, NPC, xg - 185, yc - 185, xg + 185, yc + 185)
    box(cell, LI, xg - 85, yc - 170, xg + 85, yc + 170)
    box(cell, MCON, xg - 85, yc - 85, xg + 85, yc + 85)
    box(cell, MET1, xg - STRIPE // 2, yc - 145, xg + STRIPE // 2, top)
    terminals.append((xg, device.g))
    mark = {"lvt": LVTN, "hvt": HVTP}.get(device.flavour)
    if mark:
        box(cell, mark, x0 - 180, -180, right + 180, w + 180)
    return right


def row_width(parts, start=400):
    return start + sum(part.span for part in parts)


class Row:
    def __init__(self, cell, terminals, top, rail=sum(RAIL) // 2):
        self.cell, self.terminals, self.top, self.rail = cell, terminals, top, rail


def well_and_tap(cell, kind, width, low, high, rail_base=0):
    """Tap, rail and implants of a row whose devices lie between low and high, rail below rail_base."""
    tap_top = rail_base + TAP_TOP
    box(cell, TAP, 200, tap_top - TAP_W, width - 200, tap_top)
    box(cell, LI, 200, tap_top - TAP_W + 60, width - 200, tap_top - 60)
    yc = tap_top - TAP_W // 2
    for xc in range(410, width - 405, 340):
        box(cell, LICON, xc - 85, yc - 85, xc + 85, yc + 85)
    for xc in range(410, width - 405, 360):
        box(cell, MCON, xc - 85, yc - 85, xc + 85, yc + 85)
    box(cell, MET1, 0, rail_base + RAIL[0], width, rail_base + RAIL[1])
    device_implant, tap_implant = (NSDM, PSDM) if kind == "n" else (PSDM, NSDM)
    box(cell, device_implant, 0, low - 125, width, high + 125)
    box(cell, tap_implant, 0, rail_base + ROW_BOTTOM, width, tap_top + 125)
    if kind == "p":
        box(cell, NWELL, 0, rail_base + ROW_BOTTOM - 100, width, high + 300)


def device_row(name, kind, parts, rail, width, raised=False, start=400, base=0):
    """Devices in one row, channel side up, rail and well tap below. Raised rows bring every terminal up to met3."""
    cell = layout.create_cell(name)
    tall = max([part.w for part in parts if isinstance(part, Device)] + [0])
    top = max(tall + GATE_GAP + BAR + 300, base)
    terminals, x = [], start
    for part in parts:
        if isinstance(part, Tie):
            xc = x + 325
            box(cell, MET1, xc - STRIPE // 2, RAIL[0], xc + STRIPE // 2, top)
            terminals.append((xc, part.net))
        else:
            draw_device(cell, part, x, rail, top, terminals)
        x += part.span
    well_and_tap(cell, kind, width, 0, tall)
    if raised:
        for xt, _ in terminals:
            up_to_met3(cell, xt, top - 200)
    return Row(cell, terminals, top)


# STRIP CELLS
class Strip:
    """A lower row under a channel of met2 tracks under a mirrored upper row, one track a net.

    Lower terminals reach their tracks on met1 and upper terminals on met3, so the two never cross.
    """

    def __init__(self, name, lower, upper, tracks, width, ports=(), left=(), right=(), rails=("VSS", "VDD")):
        self.cell, self.width = layout.create_cell(name), width
        self.track_y = {net: lower.top + 450 + index * TRACK_PITCH for index, net in enumerate(tracks)}
        channel_top = lower.top + 300 + len(tracks) * TRACK_PITCH
        self.cell.insert(db.CellInstArray(lower.cell.cell_index(), db.Trans(0, 0)))
        self.cell.insert(db.CellInstArray(upper.cell.cell_index(), db.Trans(db.Trans.M0, 0, channel_top + upper.top)))
        self.top = channel_top + upper.top - ROW_BOTTOM
        self.bottom = ROW_BOTTOM
        self.channel = (lower.top, channel_top)
        spans = {net: [] for net in tracks}
        for x, net in lower.terminals:
            y = self.track_y[net]
            box(self.cell, MET1, x - STRIPE // 2, lower.top - 10, x + STRIPE // 2, y + 160)
            via1(self.cell, x, y)
            spans[net].append(x)
        for x, net in upper.terminals:
            y = self.track_y[net]
            box(self.cell, MET3, x - STUB3 // 2, channel_top + 200, x + STUB3 // 2, y - 185)
            via2(self.cell, x, y)
            spans[net].append(x)
        self.ends = {}
        for net, xs in spans.items():
            low = 0 if net in left else min(xs) - 250
            high = width if net in right else max(xs) + 250
            y = self.track_y[net]
            box(self.cell, MET2, low, y - TRACK // 2, high, y + TRACK // 2)
            self.ends[net] = (low, high)
        self.rail_y = {rails[0]: lower.rail, rails[1]: channel_top + upper.top - upper.rail}
        self.rails = (lower.rail, channel_top + upper.top - upper.rail)
        for net in ports:
            if net in self.ends:
                low, high = self.ends[net]
                label(self.cell, MET2, net, (low + high) // 2, self.track_y[net])
            elif net in self.rail_y:
                label(self.cell, MET1, net, width // 2, self.rail_y[net])


def strip(name, n_parts, p_parts, tracks, rails=("VSS", "VDD"), width=0, margin=0, base=0, **options):
    """A strip of N devices under P devices; margin leaves a lane free of devices at the right end."""
    width = max(row_width(n_parts), row_width(p_parts), width - margin) + margin
    lower = device_row(f"{name}_n", "n", n_parts, rails[0], width, base=base)
    upper = device_row(f"{name}_p", "p", p_parts, rails[1], width, raised=True)
    return Strip(name, lower, upper, tracks, width, rails=rails, **options)


# MCML STAGE
def mcml_stage():
    n_parts = [
        Device("XMD1", "n", MCML_PAIR, d="OUTN", g="INP", s="TAIL"),
        Device("XMD2", "n", MCML_PAIR, d="OUTP", g="INN", s="TAIL"),
        Device("XMT", "n", MCML_TAIL[0], MCML_TAIL[1], d="TAIL", g="VBN", s="VSS"),
    ]
    p_parts = [
        Device("XML1", "p", MCML_LOAD, d="OUTN", g="VBP", s="VDD"),
        Device("XML2", "p", MCML_LOAD, d="OUTP", g="VBP", s="VDD"),
    ]
    tracks = ["INP", "INN", "TAIL", "OUTN", "OUTP", "VBN", "VBP"]
    return strip("mcml_stage", n_parts, p_parts, tracks, ports=["INP", "INN", "OUTP", "OUTN", "VBN", "VBP", "VDD", "VSS"],
                 left=["INP", "INN", "VBN", "VBP"], right=["OUTP", "OUTN", "VBN", "VBP"])


# CONVERTER
def converter():
    sink, tail = CONVERTER_SINK
    n_parts = [
        Device("XPS1", "n", IDLE, d="SP", g="BIAS_ENB", s="VSS"),
        Device("XFS1", "n", sink, tail, d="SP", g="VBN", s="VSS"),
        Device("XF1", "n", FOLLOWER, d="SP", g="INP", s="FD", flavour="lvt"),
        Device("XF2", "n", FOLLOWER, d="SN", g="INN", s="FD", flavour="lvt"),
        Device("XFS2", "n", sink, tail, d="SN", g="VBN", s="VSS"),
        Device("XPS2", "n", IDLE, d="SN", g="BIAS_ENB", s="VSS"),
        Device("XAT", "n", sink, tail, d="TA", g="VBN", s="VSS"),
        Device("XA1", "n", CONVERTER_PAIR, d="MA", g="SN", s="TA", flavour="lvt"),
        Device("XA2", "n", CONVERTER_PAIR, d="OA", g="SP", s="TA", flavour="lvt"),
        Device("XIA1", "n", INVERTER_A[0], d="FIRE", g="OA", s="VSS"),
        Device("XBT", "n", sink, tail, d="TB", g="VBN", s="VSS"),
        Device("XB1", "n", CONVERTER_PAIR, d="MB", g="SP", s="TB", flavour="lvt"),
        Device("XB2", "n", CONVERTER_PAIR, d="OB", g="SN", s="TB", flavour="lvt"),
        Device("XPB", "n", IDLE, d="OB", g="BIAS_ENB", s="VSS"),
        Device("XIB1", "n", INVERTER_B[0], d="FIREB", g="OB", s="VSS"),
    ]
    p_parts = [
        Device("XFD", "p", FOLLOWER_SUPPLY, d="FD", g="BIAS_ENB", s="VDD", flavour="hvt"),
        Device("XA3", "p", CONVERTER_MIRROR, d="MA", g="MA", s="VDD"),
        Device("XA4", "p", CONVERTER_MIRROR, d="OA", g="MA", s="VDD"),
        Device("XPA", "p", IDLE, d="OA", g="BIAS_EN", s="VDD"),
        Device("XIA2", "p", INVERTER_A[1], d="FIRE", g="OA", s="VDD"),
        Device("XB3", "p", CONVERTER_MIRROR, d="MB", g="MB", s="VDD"),
        Device("XB4", "p", CONVERTER_MIRROR, d="OB", g="MB", s="VDD"),
        Device("XIB2", "p", INVERTER_B[1], d="FIREB", g="OB", s="VDD"),
    ]
    tracks = ["INP", "INN", "FD", "SP", "SN", "TA", "TB", "MA", "MB", "OA", "OB", "FIRE", "FIREB", "VBN", "BIAS_EN", "BIAS_ENB"]
    ports = ["INP", "INN", "FIRE", "FIREB", "VBN", "BIAS_EN", "BIAS_ENB", "VDD", "VSS"]
    return strip("converter", n_parts, p_parts, tracks, ports=ports, left=["INP", "INN", "VBN", "BIAS_EN", "BIAS_ENB"],
                 right=["FIRE", "FIREB", "VBN", "BIAS_EN", "BIAS_ENB"])


# TAP ARRAY
# Branch of each unit finger, mirrored about the middle of the group so that every branch has its centroid there.
TAP_ORDER = {"A": "212321221232123", "B": "232123223212321"}
BUS_PITCH = 600


def centroid_order(half):
    order = [int(branch) - 1 for branch in half]
    return order[::-1] + order


def tap_units(name, kind, branches, dummies, nets, width, start):
    """Unit fingers of one group: group node, branch switch, branch node, current device, OUT, and back.

    The branch switch gates leave the diffusion on the side away from the channel and reach their buses on li1, over
    a row of dummy fingers that pad every switch gate to the load of a group switch.
    """
    cell = layout.create_cell(name)
    w, l, pitch = nm(TAP_FINGER[kind]), 150, SD + 150
    order = centroid_order(TAP_ORDER[branches])
    sd_nets, gates = [nets["group"]], []
    for index, branch in enumerate(order):
        middle = nets["branch"][branch]
        if index % 2 == 0:
            sd_nets += [middle, nets["out"]]
            gates += [("switch", branch), ("bias", None)]
        else:
            sd_nets += [middle, nets["group"]]
            gates += [("bias", None), ("switch", branch)]
    bar = w + 350
    top = bar + BAR + 300
    unit_buses = [-950 - BUS_PITCH * k for k in range(3)]
    dummy_buses = [unit_buses[-1] - BUS_PITCH * (k + 1) for k in range(3)]
    dummy_top = dummy_buses[-1] - 850
    terminals = []
    right = start + len(sd_nets) * SD + len(gates) * l
    box(cell, DIFF, start, 0, right, w)
    for index, net in enumerate(sd_nets):
        x = start + index * pitch + SD // 2
        low, high = cuts(cell, LICON, x, 60, w - 60, 340)
        box(cell, LI, x - 85, low - 80, x + 85, high + 80)
        mlow, _ = cuts(cell, MCON, x, low, high, 360)
        box(cell, MET1, x - STRIPE // 2, mlow - 60, x + STRIPE // 2, top)
        terminals.append((x, net))
    for index, (role, branch) in enumerate(gates):
        x = start + SD + index * pitch
        if role == "bias":
            box(cell, POLY, x, -130, x + l, bar + BAR)
            continue
        xc = x + l // 2
        box(cell, POLY, x, -600, x + l, w + 130)
        box(cell, POLY, xc - 165, -600, xc + 165, -270)
        box(cell, LICON, xc - 85, -520, xc + 85, -350)
        bus = unit_buses[branch]
        box(cell, LI, xc - 85, bus - 120, xc + 85, -270)
        box(cell, MCON, xc - 85, bus - 85, xc + 85, bus + 85)
    box(cell, NPC, start + SD, -620, right - SD, -250)

    # bias gates
    xg = right - SD // 2 + HEAD
    box(cell, POLY, start + SD, bar, xg + 165, bar + BAR)
    yc = bar + BAR // 2
    box(cell, LICON, xg - 85, yc - 85, xg + 85, yc + 85)
    box(cell, NPC, xg - 185, yc - 185, xg + 185, yc + 185)
    box(cell, LI, xg - 85, yc - 170, xg + 85, yc + 170)
    box(cell, MCON, xg - 85, yc - 85, xg + 85, yc + 85)
    box(cell, MET1, xg - STRIPE // 2, yc - 145, xg + STRIPE // 2, top)
    terminals.append((xg, nets["bias"]))

    # dummy fingers
    dummy_right = start + (len(dummies) + 1) * SD + len(dummies) * l
    box(cell, DIFF, start, dummy_top - w, dummy_right, dummy_top)
    for index in range(len(dummies) + 1):
        x = start + index * pitch + SD // 2
        low, high = cuts(cell, LICON, x, dummy_top - w + 60, dummy_top - 60, 340)
        box(cell, LI, x - 85, low - 80, x + 85, high + 80)
        _, mhigh = cuts(cell, MCON, x, low, high, 360)
        box(cell, MET1, x - STRIPE // 2, dummy_top - w + RAIL[0], x + STRIPE // 2, mhigh + 60)
    for index, branch in enumerate(dummies):
        x = start + SD + index * pitch
        xc = x + l // 2
        box(cell, POLY, x, dummy_top - w - 130, x + l, dummy_top + 600)
        box(cell, POLY, xc - 165, dummy_top + 270, xc + 165, dummy_top + 600)
        box(cell, LICON, xc - 85, dummy_top + 350, xc + 85, dummy_top + 520)
        bus = dummy_buses[branch]
        box(cell, LI, xc - 85, dummy_top + 270, xc + 85, bus + 120)
        box(cell, MCON, xc - 85, bus - 85, xc + 85, bus + 85)
    box(cell, NPC, start + SD, dummy_top + 250, dummy_right - SD, dummy_top + 620)

    # switch gate buses, tied on met3 beyond the bias contact
    for k in range(3):
        x_tie = xg + 650 * (k + 1)
        for bus in (unit_buses[k], dummy_buses[k]):
            box(cell, MET1, start, bus - 150, x_tie + 200, bus + 150)
            up_to_met3(cell, x_tie, bus)
        box(cell, MET3, x_tie - STUB3 // 2, dummy_buses[k] - 165, x_tie + STUB3 // 2, top)
        terminals.append((x_tie, nets["gates"][k]))

    well_and_tap(cell, kind, width, dummy_top - w, w, rail_base=dummy_top - w)
    for xt, _ in terminals[:-3]:
        up_to_met3(cell, xt, top - 200)
    return Row(cell, terminals, top, rail=dummy_top - w + sum(RAIL) // 2)


def tap_group(kind, group, lane):
    """One group of one side: group switch in the lower row, unit fingers above, channel between."""
    slots = (1, 2, 3, 4) if group == "A" else (6, 7, 8, 5)
    letter = kind.upper()
    rail = "VSSTX" if kind == "n" else "VDDTX"
    node = f"{letter}G{group}"
    gates = [f"G{letter}{slot}" for slot in slots]
    nets = {"out": "OUT", "group": node, "branch": [f"{letter}B{slot}" for slot in slots[:3]], "gates": gates[:3],
            "bias": f"VG{letter}"}
    counts = TAP_BRANCHES[group]
    dummies = [k for k in range(3) for _ in range(TAP_UNITS - counts[k])]
    dummies = dummies[: len(dummies) // 2][::-1] + dummies[len(dummies) // 2:]
    start = 400 + lane
    switch = Device(f"XS{letter}{slots[3]}", kind, TAP_FINGER[kind], fingers=TAP_UNITS, d=node, g=gates[3], s=rail)
    width = start + (2 * TAP_UNITS + 1) * SD + 2 * TAP_UNITS * 150 + HEAD + 4 * 650 + 400
    lower = device_row(f"tap_{kind}{group}_switch", kind, [switch], rail, width, start=start)
    upper = tap_units(f"tap_{kind}{group}_units", kind, group, dummies, nets, width, start)
    tracks = ["OUT"] + nets["branch"] + [node, nets["bias"]] + gates
    group_strip = Strip(f"tap_{kind}{group}", lower, upper, tracks, width, rails=(rail, rail), right=["OUT"],
                        left=["OUT", nets["bias"]] + gates, ports=["OUT", nets["bias"], rail] + gates)
    box(group_strip.cell, MET1, 300, group_strip.rails[0], 800, group_strip.rails[1])
    return group_strip


# DECOUPLING
# T: tap rails, D: damping, N: vgn, P: vgp, as top plate over bottom plate. Each net is one connected region.
MIM_UNIT = 30.0
MIM_PITCH = 32.0
DECAP_MAP = [
    "TTTTTTTTTTT",
    "TTTTTTTTTTT",
    "TTTTTTTTTTD",
    "TDDDDDDDDDD",
    "TDDDDDNNNNN",
    "PPPPPPPPPPN",
]
DECAP_PLATES = {"T": ("VDDTX", "VSSTX"), "D": ("DAMP", "VSSTX"), "N": ("VGN", "VSSTX"), "P": ("VDDTX", "VGP")}
DAMPING_RESISTOR = (12.0, 1.0)


def poly_resistor(cell, x0, y0, width, length):
    """Vertical res_generic_po, body from y0 to y0 + length; returns the met4 pads' boxes, top end first."""
    w, l = nm(width), nm(length)
    box(cell, POLY, x0, y0 - 700, x0 + w, y0 + l + 700)
    box(cell, POLYRES, x0, y0, x0 + w, y0 + l)
    pads = []
    for yc in (y0 + l + 350, y0 - 350):
        box(cell, NPC, x0 - 100, yc - 200, x0 + w + 100, yc + 200)
        for xc in range(x0 + 250, x0 + w - 249, 340):
            box(cell, LICON, xc - 85, yc - 85, xc + 85, yc + 85)
        box(cell, LI, x0 + 80, yc - 85, x0 + w - 80, yc + 85)
        for xc in range(x0 + 250, x0 + w - 249, 360):
            box(cell, MCON, xc - 85, yc - 85, xc + 85, yc + 85)
        box(cell, MET1, x0 + 50, yc - 150, x0 + w - 50, yc + 150)
        for xc in range(x0 + 300, x0 + w - 299, 400):
            via1(cell, xc, yc)
            via2(cell, xc, yc)
            via3(cell, xc, yc)
        box(cell, MET2, x0 + 50, yc - 185, x0 + w - 50, yc + 185)
        box(cell, MET3, x0 + 50, yc - 185, x0 + w - 50, yc + 185)
        pads.append((x0, yc - 200, x0 + w, yc + 200))
    return pads


def decap():
    cell = layout.create_cell("decap")
    unit, pitch = nm(MIM_UNIT), nm(MIM_PITCH)
    rows = len(DECAP_MAP)
    place = {}
    for r, line in enumerate(DECAP_MAP):
        for c, kind in enumerate(line):
            place[r, c] = (c * pitch, (rows - 1 - r) * pitch, kind)
    for (r, c), (x, y, kind) in place.items():
        box(cell, CAPM, x, y, x + unit, y + unit)
        box(cell, MET3, x - 300, y - 300, x + unit + 300, y + unit + 300)
        box(cell, MET4, x, y, x + unit, y + unit)
        for xc in range(x + 750, x + unit - 500, 1500):
            for yc in range(y + 750, y + unit - 500, 1500):
                via3(cell, xc, yc)
        for neighbour in ((r, c + 1), (r + 1, c)):
            if neighbour not in place:
                continue
            x2, y2, other = place[neighbour]
            gap = (x + unit, y, x2, y + unit) if neighbour[1] > c else (x, y2 + unit, x + unit, y)
            if DECAP_PLATES[kind][0] == DECAP_PLATES[other][0]:
                box(cell, MET4, *gap)
            if DECAP_PLATES[kind][1] == DECAP_PLATES[other][1]:
                box(cell, MET3, gap[0] - 300, gap[1] - 300, gap[2] + 300, gap[3] + 300)
    # tap rail bus on the left
    width, height = len(DECAP_MAP[0]) * pitch - (pitch - unit), rows * pitch - (pitch - unit)
    box(cell, MET4, -4000, 0, -1000, height)
    for (r, c), (x, y, kind) in place.items():
        if c == 0 and DECAP_PLATES[kind][0] == "VDDTX":
            box(cell, MET4, -1000, y, x, y + unit)
    # damping resistor beside the last column, between a tap rail unit and a damping unit
    rail_x, rail_y, _ = place[1, len(DECAP_MAP[0]) - 1]
    damp_x, damp_y, _ = place[2, len(DECAP_MAP[0]) - 1]
    resistor_x = width + 2000
    top_pad, bottom_pad = poly_resistor(cell, resistor_x, rail_y - 1500, *DAMPING_RESISTOR)
    box(cell, MET4, rail_x + unit, rail_y, top_pad[2], rail_y + 3000)
    box(cell, MET4, top_pad[0], top_pad[1], top_pad[2], rail_y + 3000)
    box(cell, MET4, damp_x + unit, damp_y + unit - 3000, bottom_pad[2], damp_y + unit)
    box(cell, MET4, bottom_pad[0], damp_y + unit - 3000, bottom_pad[2], bottom_pad[3])
    label(cell, MET4, "VDDTX", -2500, height // 2)
    label(cell, MET3, "VSSTX", place[0, 0][0] + unit // 2, place[0, 0][1] - 200)
    vgn_x, vgn_y, _ = place[rows - 1, len(DECAP_MAP[0]) - 1]
    label(cell, MET4, "VGN", vgn_x + unit // 2, vgn_y + unit // 2)
    vgp_x, vgp_y, _ = place[rows - 1, 0]
    label(cell, MET3, "VGP", vgp_x + unit // 2, vgp_y - 200)
    return cell


# TOP
def main(path):
    stage = mcml_stage()
    slot = converter()
    top = layout.create_cell("pulse_core")
    top.insert(db.CellInstArray(stage.cell.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(slot.cell.cell_index(), db.Trans(0, -30000)))
    top.insert(db.CellInstArray(decap().cell_index(), db.Trans(0, -300000)))
    top.insert(db.CellInstArray(tap_group("n", "A", 5000).cell.cell_index(), db.Trans(0, -60000)))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
