import itertools
import math
import pathlib
import re
import sys

import klayout.db as db

# SIZES
# Widths are per finger in um, as in the schematic (w / nf).
MCML_LOAD = 4.8
MCML_PAIR = 3.0
MCML_TAIL = (9.0, 0.5)
FOLLOWER_SUPPLY = 5.5
FOLLOWER = 2.0
CONVERTER_SINK = (2.0, 0.5)
CONVERTER_PAIR = 2.0
CONVERTER_MIRROR = 1.0
IDLE = 0.42
INVERTER_A = (0.8, 3.0)
INVERTER_B = (0.5, 1.6)
TERMINATION = 3.0
ENABLE_INVERTER = (1.0, 2.0)

# Driver chains are read from the schematic. A chain device wider than MAX_FINGER a finger is split further so
# that no diffusion lies far from a tap.
MAX_FINGER = 6.0
FIRE_LOAD = 0.42  # on every slot but the eighth, as the latch opener loads FIRE8


def read_chains(path):
    """Ports and devices of every driver chain in the schematic, by subcircuit."""
    chains, ports, current = {}, {}, None
    for line in open(path):
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = chains.setdefault(words[1], [])
            ports[words[1]] = words[2:]
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0].upper() == "X":
            values = dict(word.split("=") for word in words[6:] if "=" in word)
            current.append({"name": words[0], "d": words[1], "g": words[2], "s": words[3], "model": words[5],
                            "w": float(values["w"]), "l": float(values["l"]), "nf": int(values.get("nf", 1))})
    return chains, ports


def read_slots(path, ports):
    """The rising (XR) and falling (XF) chain of each slot in the core schematic, with their port nets."""
    slots = {}
    for line in open(path):
        words = line.split("$")[0].split()
        match = re.fullmatch(r"X([RF])(\d)", words[0]) if words else None
        if not match:
            continue
        variant = words[-1]
        assert variant in ports, f"{words[0]}: no subcircuit {variant} in the driver schematic"
        # a converter output keeps no slot number inside its column
        nets = [net[:-1] if re.fullmatch(r"FIREB?\d", net) else net for net in words[1:-1]]
        slots[int(match.group(2)), match.group(1)] = (variant, dict(zip(ports[variant], nets)))
    assert len(slots) == 16, f"{len(slots)} driver chains in the core schematic, 16 expected"
    return slots


SPICE = pathlib.Path(__file__).resolve().parent.parent / "spice"
CHAINS, SLOTS = {}, {}


def read_schematic():
    """Chains and decoupling of the core schematic. rows.py imports this module for its rules alone, so the
    schematic is read only when the core itself is drawn."""
    chains, ports = read_chains(SPICE / "tap_driver.spice")
    CHAINS.update(chains)
    SLOTS.update(read_slots(SPICE / "pulse_core.spice", ports))
    DECAP_MAP[:] = decap_map(read_decap(SPICE / "decap.spice"))

TAP_FINGER = {"n": (3.0, 3.0), "p": (9.0, 8.0)}  # switch and current device
TAP_BRANCHES = {"A": (8, 16, 6), "B": (6, 16, 8)}
TAP_UNITS = 30
OUT_LEVEL = 3000  # above the channel, within the current devices of both sides
OUT_STRAP = 1600
BRANCH_CONTACT = 760

# LAYERS
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN, HVTP, POLYRES, SUBCUT = (93, 44), (94, 20), (125, 44), (78, 44), (66, 13), (81, 53)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, VIA4, MET5, CAPM = (70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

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


def via4(cell, x, y):
    box(cell, VIA4, x - 400, y - 400, x + 400, y + 400)


def up_to_met3(cell, x, y):
    """met1 to met3 at one point, for a P terminal that leaves its row on met3."""
    via1(cell, x, y)
    box(cell, MET2, x - 140, y - 185, x + 140, y + 185)
    via2(cell, x, y)
    box(cell, MET3, x - STUB3 // 2, y - 165, x + STUB3 // 2, y + 165)


# DEVICES
def gate_contact(cell, x, y, top):
    """Contact at the end of a gate bar, with its met1 stripe up to top."""
    box(cell, LICON, x - 85, y - 85, x + 85, y + 85)
    box(cell, NPC, x - 185, y - 185, x + 185, y + 185)
    box(cell, LI, x - 85, y - 170, x + 85, y + 170)
    box(cell, MCON, x - 85, y - 85, x + 85, y + 85)
    box(cell, MET1, x - STRIPE // 2, y - 145, x + STRIPE // 2, top)


class Device:
    def __init__(self, name, kind, width, length=0.15, fingers=1, d="", g="", s="", flavour="", source_first=True,
                 stripe=SD):
        self.name, self.kind, self.flavour = name, kind, flavour
        self.w, self.l, self.nf = int(round(width * 100)) * 10, nm(length), fingers
        self.d, self.g, self.s = d, g, s
        self.source_first = source_first
        self.sd = stripe

    @property
    def nets(self):
        first, second = (self.s, self.d) if self.source_first else (self.d, self.s)
        return [first if index % 2 == 0 else second for index in range(self.nf + 1)]

    @property
    def span(self):
        return (self.nf + 1) * self.sd + self.nf * self.l - self.sd // 2 + HEAD + DEVICE_GAP


class Tie:
    """A rail brought into the channel where a device needs it."""

    def __init__(self, net):
        self.name, self.net, self.span = f"tie_{net}", net, 650


def draw_device(cell, device, x0, rail, top, terminals, lift=0):
    """One device of a row whose channel lies above, with the diffusion from y = lift to lift + w."""
    w, sd = device.w, device.sd
    pitch = sd + device.l
    right = x0 + (device.nf + 1) * sd + device.nf * device.l
    box(cell, DIFF, x0, lift, right, lift + w)
    for index, net in enumerate(device.nets):
        x = x0 + index * pitch + sd // 2
        low, high = cuts(cell, LICON, x, lift + 60, lift + w - 60, 340)
        box(cell, LI, x - 85, low - 80, x + 85, high + 80)
        mlow, mhigh = cuts(cell, MCON, x, low, high, 360)
        if net == rail:
            box(cell, MET1, x - STRIPE // 2, RAIL[0], x + STRIPE // 2, mhigh + 60)
        else:
            box(cell, MET1, x - STRIPE // 2, mlow - 60, x + STRIPE // 2, top)
            terminals.append((x, net))
    bar = lift + w + GATE_GAP
    xg = right - sd // 2 + HEAD
    for index in range(device.nf):
        x = x0 + sd + index * pitch
        box(cell, POLY, x, lift - 130, x + device.l, bar + BAR)
    box(cell, POLY, x0 + sd, bar, xg + 165, bar + BAR)
    yc = bar + BAR // 2
    gate_contact(cell, xg, yc, top)
    terminals.append((xg, device.g))
    mark = {"lvt": LVTN, "hvt": HVTP}.get(device.flavour)
    if mark:
        box(cell, mark, x0 - 180, lift - 180, right + 180, lift + w + 180)
    return right


def row_width(parts, start=400):
    return start + sum(part.span for part in parts)


class Row:
    def __init__(self, cell, terminals, top, rail=sum(RAIL) // 2, bottom=ROW_BOTTOM):
        self.cell, self.terminals, self.top, self.rail, self.bottom = cell, terminals, top, rail, bottom


def well_and_tap(cell, kind, width, low, high, rail_base=0, implant=True):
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
    if implant and high > low:
        box(cell, device_implant, 0, low - 125, width, high + 125)
    box(cell, tap_implant, 0, rail_base + ROW_BOTTOM, width, tap_top + 125)
    if kind == "p":
        box(cell, NWELL, 0, rail_base + ROW_BOTTOM - 100, width, high + 300)


def device_row(name, kind, parts, rail, width, raised=False, start=400, base=0, lifted=False):
    """Devices in one row, channel side up, rail and well tap below. Raised rows bring every terminal up to met3.

    In a lifted row every device sits against the channel, so that a short device beside a tall one keeps short
    terminals.
    """
    cell = layout.create_cell(name)
    tall = max([part.w for part in parts if isinstance(part, Device)] + [0])
    top = max(tall + GATE_GAP + BAR + 300, base)
    room = base - GATE_GAP - BAR - 300
    for part in parts:
        assert not base or not isinstance(part, Device) or part.w <= room, \
            f"{part.name} no longer fits row {name}: {part.w / 1000} um a finger against {room / 1000} um"
    terminals, x = [], start
    for part in parts:
        if isinstance(part, Tie):
            xc = x + 325
            box(cell, MET1, xc - STRIPE // 2, RAIL[0], xc + STRIPE // 2, top)
            terminals.append((xc, part.net))
        else:
            draw_device(cell, part, x, rail, top, terminals, top - GATE_GAP - BAR - 300 - part.w if lifted else 0)
        x += part.span
    well_and_tap(cell, kind, width, 0, top - GATE_GAP - BAR - 300 if lifted else tall)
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
        self.cell, self.width, self.tracks = layout.create_cell(name), width, tracks
        self.track_y = {net: lower.top + 450 + index * TRACK_PITCH for index, net in enumerate(tracks)}
        channel_top = lower.top + 300 + len(tracks) * TRACK_PITCH
        self.cell.insert(db.CellInstArray(lower.cell.cell_index(), db.Trans(0, 0)))
        self.cell.insert(db.CellInstArray(upper.cell.cell_index(), db.Trans(db.Trans.M0, 0, channel_top + upper.top)))
        self.top = channel_top + upper.top - upper.bottom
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
            if not xs and net not in left and net not in right:
                continue
            xs = xs or [0 if net in left else width]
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


def strip(name, n_parts, p_parts, tracks, rails=("VSS", "VDD"), width=0, margin=0, bases=(0, 0), **options):
    """A strip of N devices under P devices; margin leaves a lane free of devices at the right end."""
    width = max(row_width(n_parts), row_width(p_parts), width - margin) + margin
    lower = device_row(f"{name}_n", "n", n_parts, rails[0], width, base=bases[0])
    upper = device_row(f"{name}_p", "p", p_parts, rails[1], width, raised=True, base=bases[1])
    return Strip(name, lower, upper, tracks, width, rails=rails, **options)


# DELAY LINE SLICES
# Each slot is a slice of three strips of one width: amplifier B on top, the MCML stage with the converter's
# followers in the middle, amplifier A below. The slices abut, so a stage output reaches the next stage's pair
# within one slice, and only FIRE leaves the slice.
# Nets that swing against each other (SP and SN, OA and MA) have a still track between them.
LINE_TRACKS = ["INP", "OUTP", "INN", "OUTN", "TAIL", "SP", "FD", "SN", "BIAS_ENB", "VBN", "VBP", "VDD"]
AMPLIFIER_A_TRACKS = ["FIRE", "VBN", "TA", "SN", "BIAS_ENB", "SP", "MA", "BIAS_EN", "OA"]
AMPLIFIER_B_TRACKS = ["SP", "FD", "SN", "VBN", "TB", "MB", "BIAS_ENB", "OB", "FIREB"]
THROUGH = ["VBN", "VBP", "BIAS_EN", "BIAS_ENB"]
LOAD_START = 3700  # PMOS rows start right of the slice lanes
SLICE_LANES = {"SP": 700, "FD": 2000, "SN": 3300}  # FD, which stays still, between the two
NARROW = 300  # stripes of the slice devices, as narrow as a contact allows, so the junctions are the schematic's


def line_parts():
    n_parts = [
        Device("XMD1", "n", MCML_PAIR, d="OUTN", g="INP", s="TAIL"),
        Device("XMD2", "n", MCML_PAIR, d="OUTP", g="INN", s="TAIL"),
        Device("XMT", "n", MCML_TAIL[0], MCML_TAIL[1], d="TAIL", g="VBN", s="VSS"),
        Device("XF1", "n", FOLLOWER, d="SP", g="OUTP", s="FD", flavour="lvt"),
        Device("XF2", "n", FOLLOWER, d="SN", g="OUTN", s="FD", flavour="lvt"),
        Device("XPS2", "n", IDLE, d="SN", g="BIAS_ENB", s="VSS"),
    ]
    p_parts = [
        Device("XML1", "p", MCML_LOAD, d="OUTN", g="VBP", s="VDD"),
        Device("XML2", "p", MCML_LOAD, d="OUTP", g="VBP", s="VDD"),
    ]
    return n_parts, p_parts


def amplifier_a_parts():
    sink, tail = CONVERTER_SINK
    n_parts = [
        Device("XFS1", "n", sink, tail, d="SP", g="VBN", s="VSS"),
        Device("XPS1", "n", IDLE, d="SP", g="BIAS_ENB", s="VSS"),
        Device("XAT", "n", sink, tail, d="TA", g="VBN", s="VSS"),
        Device("XA1", "n", CONVERTER_PAIR, d="MA", g="SN", s="TA", flavour="lvt"),
        Device("XA2", "n", CONVERTER_PAIR, d="OA", g="SP", s="TA", flavour="lvt"),
        Device("XIA1", "n", INVERTER_A[0], d="FIRE", g="OA", s="VSS"),
    ]
    p_parts = [
        Device("XA3", "p", CONVERTER_MIRROR, d="MA", g="MA", s="VDD"),
        Device("XA4", "p", CONVERTER_MIRROR, d="OA", g="MA", s="VDD"),
        Device("XPA", "p", IDLE, d="OA", g="BIAS_EN", s="VDD"),
        Device("XIA2", "p", INVERTER_A[1], d="FIRE", g="OA", s="VDD"),
    ]
    return n_parts, p_parts


def amplifier_b_parts():
    sink, tail = CONVERTER_SINK
    n_parts = [
        Device("XFS2", "n", sink, tail, d="SN", g="VBN", s="VSS"),
        Device("XBT", "n", sink, tail, d="TB", g="VBN", s="VSS"),
        Device("XB1", "n", CONVERTER_PAIR, d="MB", g="SP", s="TB", flavour="lvt"),
        Device("XB2", "n", CONVERTER_PAIR, d="OB", g="SN", s="TB", flavour="lvt"),
        Device("XPB", "n", IDLE, d="OB", g="BIAS_ENB", s="VSS"),
        Device("XIB1", "n", INVERTER_B[0], d="FIREB", g="OB", s="VSS"),
    ]
    p_parts = [
        Device("XB3", "p", CONVERTER_MIRROR, d="MB", g="MB", s="VDD"),
        Device("XB4", "p", CONVERTER_MIRROR, d="OB", g="MB", s="VDD"),
        Device("XIB2", "p", INVERTER_B[1], d="FIREB", g="OB", s="VDD"),
        Device("XFD", "p", FOLLOWER_SUPPLY, d="FD", g="BIAS_ENB", s="VDD", flavour="hvt"),
    ]
    return n_parts, p_parts


def narrowed(parts):
    for part in parts:
        if isinstance(part, Device):
            part.sd = NARROW
    return parts


SLICE_PARTS = {"line": (line_parts, LINE_TRACKS), "amplifier_a": (amplifier_a_parts, AMPLIFIER_A_TRACKS),
               "amplifier_b": (amplifier_b_parts, AMPLIFIER_B_TRACKS)}


def slice_strip(name, n_parts, p_parts, tracks, width, bases=(0, 0), ports=(), start=LOAD_START):
    through = [net for net in THROUGH if net in tracks]
    lower = device_row(f"{name}_n", "n", n_parts, "VSS", width, base=bases[0], lifted=True)
    upper = device_row(f"{name}_p", "p", p_parts, "VDD", width, raised=True, start=start, base=bases[1], lifted=True)
    strip_cell = Strip(name, lower, upper, tracks, width, left=through, right=through, ports=ports)
    strip_cell.rows = (lower.top, upper.top)
    strip_cell.upper_terminals = upper.terminals
    return strip_cell


def slice_strips():
    """The three strips of a slice, at the width of the widest row."""
    parts = {name: [narrowed(row) for row in make()] for name, (make, _) in SLICE_PARTS.items()}
    width = max(max(row_width(n), row_width(p, LOAD_START)) for n, p in parts.values())
    width = (width + 99) // 100 * 100
    return {name: slice_strip(name, *parts[name], SLICE_PARTS[name][1], width) for name in parts}


# DRIVER CHAINS
LANE = 700
MARGIN = 6400
BASES = {"chains": (9000, 17000), "last": (5000, 7000)}
ENABLES = ["EN", "EP", "ENB", "EPB"]  # across every chain row to the latch
SHARED = ENABLES + ["FIRE"]


FLAVOURS = {"sky130_fd_pr__nfet_01v8": ("n", ""), "sky130_fd_pr__pfet_01v8": ("p", ""),
            "sky130_fd_pr__pfet_01v8_hvt": ("p", "hvt"), "sky130_fd_pr__nfet_01v8_lvt": ("n", "lvt")}


def chain_part(prefix, entry, nets):
    """A chain device at its schematic size, on slot nets; internal nets take the chain's prefix."""
    assert entry["model"] in FLAVOURS, f"{prefix}{entry['name']}: no row for model {entry['model']}"
    kind, flavour = FLAVOURS[entry["model"]]
    fingers = max(entry["nf"], math.ceil(entry["w"] / MAX_FINGER - 1e-9))
    d, g, s = (nets.get(entry[t], prefix + entry[t]) for t in "dgs")
    return Device(f"{prefix}{entry['name']}", kind, entry["w"] / fingers, entry["l"], fingers, d=d, g=g, s=s,
                  flavour=flavour)


def chain_parts(prefix, slot):
    """Devices of one chain on the core rails and of its last stage on the tap rails, and their internal nets."""
    variant, nets = SLOTS[slot, prefix]
    core, last = [], []
    for entry in CHAINS[variant]:
        part = chain_part(prefix, entry, nets)
        (last if part.s in ("VDDTX", "VSSTX") else core).append(part)
    internal = []
    for entry in CHAINS[variant]:
        for terminal in "dgs":
            net = prefix + entry[terminal]
            if entry[terminal] not in nets and net not in internal:
                internal.append(net)
    link = sorted({part.g for part in last})
    assert len(link) == 1 and link[0] in internal, f"{variant}: the last stage must have one input from the chain"
    return core, last, internal, link[0], nets["GATE"]


def chain_devices(slot, last):
    rise_core, _, rise_nets, _, _ = chain_parts("R", slot)
    fall_core, _, fall_nets, _, _ = chain_parts("F", slot)
    parts = rise_core + fall_core
    n = [part for part in parts if part.kind == "n"]
    p = [part for part in parts if part.kind == "p"]
    if not last:
        n.append(Device("XLN", "n", FIRE_LOAD, d="VSS", g="FIRE", s="VSS"))
        p.append(Device("XLP", "p", FIRE_LOAD, d="VDD", g="FIRE", s="VDD"))
    return n, p, SHARED + rise_nets + fall_nets


def last_devices(slot, crossed=False):
    """The last stages of a slot; crossed puts the falling chain's N devices first, which ends the two gate
    tracks closer together where one chain's devices are much wider than the other's."""
    _, rise_last, _, rise_link, rise_gate = chain_parts("R", slot)
    _, fall_last, _, fall_link, fall_gate = chain_parts("F", slot)
    n_order = fall_last + rise_last if crossed else rise_last + fall_last
    n = [part for part in n_order if part.kind == "n"]
    p = [part for part in rise_last + fall_last if part.kind == "p"]
    return n, p, [rise_link, fall_link, rise_gate, fall_gate]


def links(slot):
    """The nets from each chain to its last stage."""
    return last_devices(slot)[2][:2]


def chains(slot, width, last):
    n, p, tracks = chain_devices(slot, last)
    through = ENABLES + (["FIRE"] if last else [])
    return strip(f"chains{slot}", n, p, tracks, width=width, margin=MARGIN, bases=BASES["chains"],
                 left=through, right=through)


def last_stages(slot, width, swap=False, crossed=False):
    n, p, tracks = last_devices(slot, crossed)
    if swap:
        tracks = tracks[:2] + tracks[2:][::-1]
    return strip(f"last{slot}", n, p, tracks, rails=("VSSTX", "VDDTX"), width=width, margin=MARGIN,
                 bases=BASES["last"])


def column_width():
    widths = [max(row_width(n), row_width(p)) for n, p, _ in
              [chain_devices(slot, slot == 8) for slot in range(1, 9)] + [last_devices(slot) for slot in range(1, 9)]]
    return max(widths) + MARGIN


def enable_latch(width_min=0):
    def n(name, width, d, g, s_net, flavour=""):
        return Device(name, "n", width, d=d, g=g, s=s_net, flavour=flavour)

    def p(name, width, d, g, s_net, flavour=""):
        return Device(name, "p", width, d=d, g=g, s=s_net, flavour=flavour)

    n_parts = [
        n("XO1", 1, "OPEN", "CKP", "VSS"), n("XO2", 0.42, "OPEN", "FIRE", "VSS"), n("XO5", 1, "OPENB", "OPEN", "VSS"),
        n("XR1", 1, "POLB", "POL_Q", "VSS"),
        n("XPREQB1", 1, "PREQB", "TAP_EN", "PRM"), n("XPREQB2", 1, "PRM", "POL_Q", "VSS"),
        n("XNREQB1", 1, "NREQB", "TAP_EN", "NRM"), n("XNREQB2", 1, "NRM", "POLB", "VSS"),
        n("XPX1", 1, "PX", "PREQB", "PXN1"), n("XPX2", 1, "PXN1", "OPEN", "VSS"), n("XPX5", 1, "EPB", "PX", "VSS"),
        n("XPX7", 0.42, "PX", "EPB", "PXN2"), n("XPX8", 0.42, "PXN2", "OPENB", "VSS"),
        n("XNX1", 1, "NX", "NREQB", "NXN1"), n("XNX2", 1, "NXN1", "OPEN", "VSS"), n("XNX5", 1, "ENB", "NX", "VSS"),
        n("XNX7", 0.42, "NX", "ENB", "NXN2"), n("XNX8", 0.42, "NXN2", "OPENB", "VSS"),
        n("XEP1", 2, "EP", "EPB", "VSS"), n("XEN1", 2, "EN", "ENB", "VSS"),
    ]
    p_parts = [
        p("XO3", 0.42, "OPEN", "CKP", "OM"), p("XO4", 0.42, "OM", "FIRE", "VDD"), p("XO6", 2, "OPENB", "OPEN", "VDD", "hvt"),
        p("XR2", 2, "POLB", "POL_Q", "VDD"),
        p("XPREQB3", 1, "PREQB", "TAP_EN", "VDD"), p("XPREQB4", 1, "PREQB", "POL_Q", "VDD"),
        p("XNREQB3", 1, "NREQB", "TAP_EN", "VDD"), p("XNREQB4", 1, "NREQB", "POLB", "VDD"),
        p("XPX3", 2, "PX", "PREQB", "PXP1"), p("XPX4", 2, "PXP1", "OPENB", "VDD"), p("XPX6", 2, "EPB", "PX", "VDD"),
        p("XPX9", 0.42, "PX", "EPB", "PXP2", "hvt"), p("XPX10", 0.42, "PXP2", "OPEN", "VDD", "hvt"),
        p("XNX3", 2, "NX", "NREQB", "NXP1"), p("XNX4", 2, "NXP1", "OPENB", "VDD"), p("XNX6", 2, "ENB", "NX", "VDD"),
        p("XNX9", 0.42, "NX", "ENB", "NXP2", "hvt"), p("XNX10", 0.42, "NXP2", "OPEN", "VDD", "hvt"),
        p("XEP2", 4, "EP", "EPB", "VDD", "hvt"), p("XEN2", 4, "EN", "ENB", "VDD", "hvt"),
    ]
    tracks = SHARED + ["CKP", "OPENB", "OPEN", "OM", "POLB", "PREQB", "PRM", "NREQB", "NRM", "PX", "PXN1", "PXP1",
                       "PXN2", "PXP2", "NX", "NXN1", "NXP1", "NXN2", "NXP2", "TAP_EN", "POL_Q"]
    return strip("enable_latch", n_parts, p_parts, tracks, width=width_min, bases=BASES["chains"],
                 left=SHARED + ["CKP"], right=["TAP_EN", "POL_Q"], ports=["TAP_EN", "POL_Q"])


def termination(line):
    """The load of a stage's pair on the eighth output, drawn where a stage has its pair."""
    n_parts = [Device("XT1", "n", TERMINATION, d="VDD", g="INP", s="VDD"),
               Device("XT2", "n", TERMINATION, d="VDD", g="INN", s="VDD")]
    return slice_strip("termination", narrowed(n_parts), [Tie("VDD")], LINE_TRACKS, 6000, bases=line.rows, ports=["VBN", "VBP"],
                        start=400)


def bias_enable(amplifier):
    n_parts = [Device("XE1", "n", ENABLE_INVERTER[0], d="BIAS_ENB", g="BIAS_EN", s="VSS")]
    p_parts = [Device("XE2", "p", ENABLE_INVERTER[1], d="BIAS_ENB", g="BIAS_EN", s="VDD")]
    return slice_strip("bias_enable", narrowed(n_parts), narrowed(p_parts), AMPLIFIER_A_TRACKS, 6000, bases=amplifier.rows,
                       ports=["BIAS_EN"], start=400)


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
    (w, w_current), l, pitch = (nm(width_um) for width_um in TAP_FINGER[kind]), 150, SD + 150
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
    unit_buses = [-2350 - BUS_PITCH * k for k in range(3)]
    dummy_buses = [unit_buses[-1] - BUS_PITCH * (k + 1) for k in range(3)]
    dummy_top = dummy_buses[-1] - 850
    terminals = []
    right = start + len(sd_nets) * SD + len(gates) * l
    # A narrower current device steps its diffusion down halfway across the branch node, clear of its gate.
    box(cell, DIFF, start, 0, right, w_current)
    for index, (role, _) in enumerate(gates):
        x = start + SD + index * pitch
        if role == "switch":
            group_left = sd_nets[index] == nets["group"]
            box(cell, DIFF, x - SD if group_left else x - SD // 2, 0, x + l + (SD // 2 if group_left else SD), w)
    out_y = top - OUT_LEVEL
    assert OUT_STRAP // 2 <= out_y <= w_current - OUT_STRAP // 2, f"the OUT strap of {name} leaves its diffusion"
    outs = []
    for index, net in enumerate(sd_nets):
        x = start + index * pitch + SD // 2
        # A branch node carries no current along its contacts, so it is contacted only at the channel end, away
        # from the OUT stripes beside it.
        bottom = w_current - BRANCH_CONTACT if net in nets["branch"] else 60
        low, high = cuts(cell, LICON, x, bottom, (w if net == nets["group"] else w_current) - 60, 340)
        box(cell, LI, x - 85, low - 80, x + 85, high + 80)
        mlow, mhigh = cuts(cell, MCON, x, low, high, 360)
        if net == nets["out"]:
            box(cell, MET1, x - STRIPE // 2, mlow - 60, x + STRIPE // 2, mhigh + 60)
            via1(cell, x, out_y)
            box(cell, MET2, x - 140, out_y - 185, x + 140, out_y + 185)
            via2(cell, x, out_y)
            box(cell, MET3, x - 245, out_y - 245, x + 245, out_y + 245)  # met3 area
            via3(cell, x, out_y)
            outs.append(x)
            continue
        box(cell, MET1, x - STRIPE // 2, mlow - 60, x + STRIPE // 2, top)
        terminals.append((x, net))

    # OUT strap
    # OUT leaves each finger straight up to met4 over its own diffusion, so that it runs beside no other net.
    strap = (outs[0] - 400, outs[-1] + 400)
    box(cell, MET4, strap[0], out_y - OUT_STRAP // 2, strap[1], out_y + OUT_STRAP // 2)
    box(cell, MET5, strap[0], out_y - OUT_STRAP // 2, strap[1], out_y + OUT_STRAP // 2)
    for xc in range(strap[0] + 800, strap[1] - 799, 3200):
        via4(cell, xc, out_y)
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
    box(cell, NPC, start + SD - 300, -620, right - SD + 300, -250)

    # well tap islands between the switch gate stubs, so that no unit lies far from a tap
    device_implant, tap_implant = (NSDM, PSDM) if kind == "n" else (PSDM, NSDM)
    stubs = [start + SD + index * pitch + l // 2 for index, (role, _) in enumerate(gates) if role == "switch"]
    for a, b in zip(stubs, stubs[1:]):
        if b - a < 1500:
            continue
        xc = (a + b) // 20 * 10
        box(cell, TAP, xc - 400, -1565, xc + 400, -1275)
        box(cell, tap_implant, xc - 525, -1690, xc + 525, -1150)
        box(cell, LI, xc - 340, -1505, xc + 340, -1335)
        for dx in (-170, 170):
            box(cell, LICON, xc + dx - 85, -1505, xc + dx + 85, -1335)
        box(cell, MCON, xc - 85, -1505, xc + 85, -1335)
    box(cell, MET1, 300, -1665, right, -1175)
    box(cell, device_implant, 0, -125, width, w + 125)

    # bias gates
    xg = right - SD // 2 + HEAD
    box(cell, POLY, start + SD, bar, xg + 165, bar + BAR)
    yc = bar + BAR // 2
    gate_contact(cell, xg, yc, top)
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
    box(cell, NPC, start + SD - 300, dummy_top + 250, dummy_right - SD + 300, dummy_top + 620)

    # switch gate buses, tied on met3 beyond the bias contact
    for k in range(3):
        x_tie = xg + 650 * (k + 1)
        for bus in (unit_buses[k], dummy_buses[k]):
            box(cell, MET1, start, bus - 150, x_tie + 200, bus + 150)
            up_to_met3(cell, x_tie, bus)
        box(cell, MET3, x_tie - STUB3 // 2, dummy_buses[k] - 165, x_tie + STUB3 // 2, top)
        terminals.append((x_tie, nets["gates"][k]))

    box(cell, device_implant, 0, dummy_top - w - 125, width, dummy_top + 125)
    well_and_tap(cell, kind, width, dummy_top - w, w, rail_base=dummy_top - w, implant=False)
    for xt, _ in terminals[:-3]:
        up_to_met3(cell, xt, top - 200)
    row = Row(cell, terminals, top, rail=dummy_top - w + sum(RAIL) // 2, bottom=dummy_top - w + ROW_BOTTOM)
    row.out = strap
    return row


def tap_group(kind, group, lane):
    """One group of one side: group switch in the lower row, unit fingers above, channel between.

    The gates are reached from above at the end beyond the bias contact: the branch gates on their met3 ties, the
    group switch gate on its track, in the free place past the last tie.
    """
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
    switch = Device(f"XS{letter}{slots[3]}", kind, TAP_FINGER[kind][0], fingers=TAP_UNITS, d=node, g=gates[3], s=rail)
    width = start + (2 * TAP_UNITS + 1) * SD + 2 * TAP_UNITS * 150 + HEAD + 4 * 650 + 800
    widest = max(max(widths) for widths in TAP_FINGER.values())
    base = nm(widest) + GATE_GAP + BAR + 300  # OUT on one level in every group
    lower = device_row(f"tap_{kind}{group}_switch", kind, [switch], rail, width, start=start, base=base)
    upper = tap_units(f"tap_{kind}{group}_units", kind, group, dummies, nets, width, start)
    tracks = nets["branch"] + [node, nets["bias"]] + gates
    group_strip = Strip(f"tap_{kind}{group}", lower, upper, tracks, width, rails=(rail, rail),
                        left=[nets["bias"]], ports=[nets["bias"], rail] + gates)
    group_strip.out = upper.out + (group_strip.channel[1] + OUT_LEVEL,)
    box(group_strip.cell, MET1, 300, group_strip.rails[0], 800, group_strip.rails[1])
    ties = {net: x for x, net in upper.terminals[-3:]}
    above = group_strip.channel[1] + 600
    group_strip.landings = {net: (ties[net], above) for net in gates[:3]}
    group_strip.landings[gates[3]] = (width - 650, group_strip.track_y[gates[3]])
    return group_strip


# DECOUPLING
# T: tap rails, D: damping, N: vgn, P: vgp, as top plate over bottom plate. Each net is one connected region.
MIM_UNIT = 30.0
MIM_PITCH = 31.6
PLATE = 150  # bottom plate beyond the top plate, kept small as capm.11 spaces it from other bottom plates
TAP_ROW_UNITS = 6  # more tap rail units in the tap row, between the pairs and then right of the last one
DECAP_COLUMNS = 15
DECAP_PLATES = {"T": ("VDDTX", "VSSTX"), "D": ("DAMP", "VSSTX"), "N": ("VGN", "VSSTX"), "P": ("VDDTX", "VGP")}


def read_decap(path):
    """MIM units of each kind in the decoupling schematic, by their top and bottom plates."""
    kinds = {plates: kind for kind, plates in DECAP_PLATES.items()}
    counts = dict.fromkeys(DECAP_PLATES, 0)
    for line in open(path):
        words = line.split("$")[0].split()
        if len(words) > 3 and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            values = dict(word.split("=") for word in words[4:] if "=" in word)
            size = (float(values["w"]), float(values["l"]))
            assert size == (MIM_UNIT, MIM_UNIT), f"{words[0]} is no {MIM_UNIT} um unit"
            assert (words[1], words[2]) in kinds, f"{words[0]}: no unit has plates {words[1]} and {words[2]}"
            counts[kinds[words[1], words[2]]] += 1
    return counts


def decap_map(counts):
    """Rows of the MIM array, top first, blank where no unit sits.

    Tap rail and damping units fill from the top left, vgp units the bottom rows from the left, and vgn units the
    rest from the bottom right, so that each net stays one connected region.
    """
    array = dict(counts, T=counts["T"] - TAP_ROW_UNITS)
    rows = math.ceil(sum(array.values()) / DECAP_COLUMNS)
    cells = [[" "] * DECAP_COLUMNS for _ in range(rows)]
    forward = [(r, c) for r in range(rows) for c in range(DECAP_COLUMNS)]
    upward = [(r, c) for r in range(rows - 1, -1, -1) for c in range(DECAP_COLUMNS)]
    for kind, order in (("T", forward), ("D", forward), ("P", upward), ("N", forward[::-1])):
        free = [(r, c) for r, c in order if cells[r][c] == " "]
        assert len(free) >= array[kind], f"no room for {array[kind]} units of {kind}"
        for r, c in free[:array[kind]]:
            cells[r][c] = kind
    return ["".join(row) for row in cells]


DECAP_MAP = []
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


def mim_unit(cell, x, y):
    unit = nm(MIM_UNIT)
    box(cell, CAPM, x, y, x + unit, y + unit)
    box(cell, MET3, x - PLATE, y - PLATE, x + unit + PLATE, y + unit + PLATE)
    box(cell, MET4, x, y, x + unit, y + unit)
    for xc in range(x + 750, x + unit - 500, 1500):
        for yc in range(y + 750, y + unit - 500, 1500):
            via3(cell, xc, yc)


def via2_array(cell, x1, y1, x2, y2):
    for xc in range(x1 + 300, x2 - 299, 400):
        for yc in range(y1 + 300, y2 - 299, 400):
            via2(cell, xc, yc)


def decap():
    cell = layout.create_cell("decap")
    unit, pitch = nm(MIM_UNIT), nm(MIM_PITCH)
    rows = len(DECAP_MAP)
    place = {}
    for r, line in enumerate(DECAP_MAP):
        for c, kind in enumerate(line):
            if kind != " ":
                place[r, c] = (c * pitch, (rows - 1 - r) * pitch, kind)
    for (r, c), (x, y, kind) in place.items():
        mim_unit(cell, x, y)
        for neighbour in ((r, c + 1), (r + 1, c)):
            if neighbour not in place:
                continue
            x2, y2, other = place[neighbour]
            gap = (x + unit, y, x2, y + unit) if neighbour[1] > c else (x, y2 + unit, x + unit, y)
            if DECAP_PLATES[kind][0] == DECAP_PLATES[other][0]:
                box(cell, MET4, *gap)
            if DECAP_PLATES[kind][1] == DECAP_PLATES[other][1]:
                box(cell, MET3, gap[0] - PLATE, gap[1] - PLATE, gap[2] + PLATE, gap[3] + PLATE)
    # tap rail bus on the left
    width, height = len(DECAP_MAP[0]) * pitch - (pitch - unit), rows * pitch - (pitch - unit)
    box(cell, MET4, -4000, 0, -1000, height)
    for (r, c), (x, y, kind) in place.items():
        if c == 0 and DECAP_PLATES[kind][0] == "VDDTX":
            box(cell, MET4, -1000, y, x, y + unit)
    # damping resistor beside the last column, between a tap rail unit and a damping unit
    last = len(DECAP_MAP[0]) - 1
    assert DECAP_MAP[0][last] + DECAP_MAP[1][last] == "TD", "the damping resistor needs a rail unit over a damping unit"
    rail_x, rail_y, _ = place[0, last]
    damp_x, damp_y, _ = place[1, last]
    resistor_x = width + 2000
    top_pad, bottom_pad = poly_resistor(cell, resistor_x, rail_y - 1500, *DAMPING_RESISTOR)
    box(cell, MET4, rail_x + unit, rail_y, top_pad[2], rail_y + 3000)
    box(cell, MET4, top_pad[0], top_pad[1], top_pad[2], rail_y + 3000)
    box(cell, MET4, damp_x + unit, damp_y + unit - 3000, bottom_pad[2], damp_y + unit)
    box(cell, MET4, bottom_pad[0], damp_y + unit - 3000, bottom_pad[2], bottom_pad[3])
    label(cell, MET4, "VDDTX", -2500, height // 2)
    label(cell, MET3, "VSSTX", place[0, 0][0] + unit // 2, place[0, 0][1] - PLATE // 2)
    vgn_x, vgn_y, _ = place[max(r for r in range(rows) if DECAP_MAP[r][last] == "N"), last]
    label(cell, MET4, "VGN", vgn_x + unit // 2, vgn_y + unit // 2)
    vgp_x, vgp_y, _ = place[rows - 1, 0]
    label(cell, MET3, "VGP", vgp_x + unit // 2, vgp_y - PLATE // 2)
    return cell, (width, height), vgn_y


# TOP
GAP = 1500
STRAPS = {"VDD": -2000, "VSS": -3500, "VDDTX": -5000, "VSSTX": -6500}
STRAP_WIDTH = 1000
GATE_PITCH = 1600
PAIR_GAP = 1000
SOURCES = [(-6100, -4800), (-2700, -600)]  # free of the lanes in a slot column, from its right edge

FIRE_PITCH = 2800
FIRE_ORDERS = 20000  # orders of the FIRE levels tried before the build gives up

top = None


def fire_levels(exits, turns, targets, clock):
    """A level for each horizontal run of each FIRE, so that no two vertical runs meet.

    Levels count up from the chain rows. Every FIRE first runs on its upper level, and a FIRE that turns back comes
    down at its turn to its lower level; the lower levels lie under all upper ones.
    """
    turned = [k for k in range(8) if turns[k] is not None]
    for order in itertools.islice(itertools.permutations(range(8)), FIRE_ORDERS):
        lower = [k for k in order if k in turned]
        levels = {(k, "b"): index for index, k in enumerate(lower)}
        levels.update({(k, "a"): len(lower) + index for index, k in enumerate(order)})
        levels.update({(k, "b"): levels[k, "a"] for k in range(8) if k not in turned})
        ceiling = len(lower) + 8
        runs = [(clock, -1, ceiling, None)]
        for k in range(8):
            runs.append((exits[k], levels[k, "a"], ceiling + 1, k))
            runs.append((targets[k], -1, levels[k, "b"], k))
            if k in turned:
                runs.append((turns[k], levels[k, "b"], levels[k, "a"], k))
        if all(first[3] == second[3] or abs(first[0] - second[0]) >= 800 or first[1] > second[2] or second[1] > first[2]
               for first, second in itertools.combinations(runs, 2)):
            return levels
    raise AssertionError("no order of the FIRE levels keeps their vertical runs apart")


class Placed:
    def __init__(self, strip, x, y, mirror=False):
        self.strip, self.x, self.y, self.mirror = strip, x, y, mirror
        trans = db.Trans(db.Trans.M90, x + strip.width, y) if mirror else db.Trans(x, y)
        top.insert(db.CellInstArray(strip.cell.cell_index(), trans))

    def at(self, x):
        """The top-level x of a point at x in the cell."""
        return self.x + (self.strip.width - x if self.mirror else x)

    def track(self, net):
        low, high = sorted((self.at(end) for end in self.strip.ends[net]))
        return self.y + self.strip.track_y[net], low, high

    def rail(self, net):
        return self.y + self.strip.rail_y[net]

    @property
    def right(self):
        return self.x + self.strip.width


def reach(placed, net, x):
    """Extend a track on met2 to x and drop a via2 there; returns the track's y."""
    y, low, high = placed.track(net)
    if x > high - 250:
        box(top, MET2, high - 10, y - TRACK // 2, x + 250, y + TRACK // 2)
    elif x < low + 250:
        box(top, MET2, x - 250, y - TRACK // 2, low + 10, y + TRACK // 2)
    via2(top, x, y)
    return y


def lane(x, points, levels=()):
    """A met3 lane at x down the tracks of points, and up to met4 at levels."""
    ys = [reach(placed, net, x) for placed, net in points]
    box(top, MET3, x - STUB3 // 2, min(ys) - 185, x + STUB3 // 2, max(ys) + 185)
    for y in levels:
        box(top, MET3, x - STUB3 // 2, min(ys + [y]) - 200, x + STUB3 // 2, max(ys + [y]) + 200)
        via3(top, x, y)


def met3_to_met4(x, y):
    box(top, MET3, x - 200, y - 350, x + 200, y + 350)
    via3(top, x, y)
    box(top, MET4, x - 165, y - 165, x + 165, y + 165)


def rail_to_strap(net, y, x_from):
    x = STRAPS[net]
    box(top, MET1, x - 400, y - 245, x_from, y + 245)
    for dx in (-200, 200):
        via1(top, x + dx, y)
        via2(top, x + dx, y)
        via3(top, x + dx, y)
    box(top, MET2, x - 400, y - 200, x + 400, y + 200)
    box(top, MET3, x - 400, y - 200, x + 400, y + 200)


def pin(layer_spec, net, x, y):
    label(top, layer_spec, net, x, y)


def gate_sources(x_b, tracks, landing):
    """Where the two gates of a slot leave their last stage, so that both reach their landings in one length.

    tracks holds the y and the last terminal of each gate's track; None if no two places do it.
    """
    def length(net, x):
        y, end = tracks[net]
        x_l, y_l = landing[net]
        return abs(x - end) + y - y_l + abs(x - x_l)

    def free(x):
        return any(x_b + low <= x <= x_b + high for low, high in SOURCES)

    first, second = tracks
    places = [x for x in range(x_b + SOURCES[-1][1], x_b + SOURCES[0][0] - 1, -10) if free(x)]
    for x_first in places:
        for x_second in places:
            if abs(x_second - x_first) >= 700 and abs(length(first, x_first) - length(second, x_second)) <= 10 \
                    and all(abs(x - x_l) >= 700 for x, net in ((x_first, first), (x_second, second))
                            for other, (x_l, _) in landing.items() if other != net):
                return {first: x_first, second: x_second}
    return None


def routed_last_stages(slot, column, landing):
    """The last stages of a slot, with its N devices crossed or its gate tracks swapped where that lets both gates
    have one length."""
    for crossed, swap in ((False, False), (False, True), (True, False), (True, True)):
        last = last_stages(slot, column, swap, crossed)
        x0 = (slot - 1) * column
        tracks = {net: (last.track_y[net], x0 + last.ends[net][1] - 250) for net in last.tracks[2:]}
        places = gate_sources(slot * column, tracks, landing)
        if places:
            last.sources = places
            return last
        layout.delete_cell_rec(last.cell.cell_index())
    raise AssertionError(f"no places in slot {slot} give its P and N gate one length")


def main(path, plot=None):
    global top
    read_schematic()
    top = layout.create_cell("pulse_core")

    # CELLS
    column = column_width()
    chain_strips = [chains(slot, column, slot == 8) for slot in range(1, 9)]
    strips = slice_strips()
    pitch = strips["line"].width

    # Each pair is an N group and a mirrored P group whose gate ends face each other, left of the slots it serves.
    groups = {(kind, group): tap_group(kind, group, 5000) for group in "AB" for kind in "np"}
    y_tap = ROW_BOTTOM - 8 * GATE_PITCH - 3000 - max(one.top for one in groups.values())
    group_width = groups["n", "A"].width
    reach_out = PAIR_GAP // 2 + max(group_width - x for x, _ in groups["n", "A"].landings.values())
    pairs = []
    for group, first in (("A", 0), ("B", 4)):
        centre = (first + 1) * column + SOURCES[0][0] - 700 - reach_out
        pairs.append((groups["n", group], centre - PAIR_GAP // 2 - group_width, False))
        pairs.append((groups["p", group], centre + PAIR_GAP // 2, True))
    landing = {}
    for one, x, mirror in pairs:
        for net, (x_l, y_l) in one.landings.items():
            landing[net] = (x + (one.width - x_l if mirror else x_l), y_tap + y_l)
    last_strips = [routed_last_stages(slot, column, landing) for slot in range(1, 9)]
    assert all(one.width == column for one in chain_strips + last_strips)
    latch, end_stage, enable = enable_latch(), termination(strips["line"]), bias_enable(strips["amplifier_a"])

    # ROWS
    y_last = 0  # the landings above assume it
    y_chains = y_last + last_strips[0].top + GAP - ROW_BOTTOM
    chain_rows = [Placed(chain_strips[k], k * column, y_chains) for k in range(8)]
    lasts = [Placed(last_strips[k], k * column, y_last) for k in range(8)]
    right = 8 * column
    latched = Placed(latch, right, y_chains)

    # FIRE ROUTES
    # The line sits above the middle of the slot columns, and every FIRE takes one length from its slice to its
    # chain row: a slot nearer the middle first runs away from its column and then turns back.
    targets = [(k + 1) * column - 2000 for k in range(8)]
    fire_exit = min(x for x, net in strips["amplifier_a"].upper_terminals if net == "FIRE")
    x_line = (sum(targets) // 8 - 7 * pitch // 2 - fire_exit) // 10 * 10
    exits = [x_line + k * pitch + fire_exit for k in range(8)]
    longest = max(abs(target - start) for start, target in zip(exits, targets))
    turns = []
    for start, target in zip(exits, targets):
        extra = (longest - abs(target - start)) // 10 * 5
        turns.append(start + (extra if target < start else -extra) if extra else None)
    routes = fire_levels(exits, turns, targets, right - 600)
    y_channel = y_chains + max([latch.top] + [one.top for one in chain_strips]) + GAP
    level_y = {index: y_channel + 1000 + index * FIRE_PITCH for index in range(max(routes.values()) + 2)}
    y_clock = level_y[max(level_y)] + 2 * FIRE_PITCH
    y_amplifier_a = y_clock + 1000 + GAP - ROW_BOTTOM
    y_line = y_amplifier_a + strips["amplifier_a"].top + GAP - ROW_BOTTOM
    y_amplifier_b = y_line + strips["line"].top + GAP - ROW_BOTTOM
    slices = [{name: Placed(strips[name], x_line + k * pitch, y) for name, y in
               (("amplifier_a", y_amplifier_a), ("line", y_line), ("amplifier_b", y_amplifier_b))} for k in range(8)]
    x_end = x_line + 8 * pitch
    end = Placed(end_stage, x_end, y_line)
    enabled = Placed(enable, x_end, y_amplifier_a)

    # SLICE LANES
    # Each output jogs to the input track of the next slice just past its last terminal.
    for k, one in enumerate(slices):
        x_k = x_line + k * pitch
        for net, x in SLICE_LANES.items():
            lane(x_k + x, [(one[name], net) for name in ("amplifier_a", "line", "amplifier_b") if net in
                           one[name].strip.tracks])
        following = slices[k + 1]["line"] if k < 7 else end
        for output, following_input in (("OUTP", "INP"), ("OUTN", "INN")):
            lane(x_k + one["line"].strip.ends[output][1] + 450, [(one["line"], output), (following, following_input)])
    for net, x in (("VBN", 4200), ("BIAS_ENB", 5000)):
        lane(x_end + x, [(enabled, net), (end, net), (slices[7]["amplifier_b"], net)])

    # FIRE
    length = {}
    for k, (start, turn, target) in enumerate(zip(exits, turns, targets)):
        upper, lower = routes[k, "a"], routes[k, "b"]
        lane(start, [(slices[k]["amplifier_a"], "FIRE")], [level_y[upper]])
        corner = start
        if turn is not None:
            box(top, MET4, min(start, turn) - 165, level_y[upper] - 165, max(start, turn) + 165, level_y[upper] + 165)
            box(top, MET3, turn - STUB3 // 2, level_y[lower] - 200, turn + STUB3 // 2, level_y[upper] + 200)
            via3(top, turn, level_y[upper])
            via3(top, turn, level_y[lower])
            corner = turn
        box(top, MET4, min(corner, target) - 165, level_y[lower] - 165, max(corner, target) + 165, level_y[lower] + 165)
        lane(target, [(chain_rows[k], "FIRE")], [level_y[lower]])
        length[k] = abs(start - corner) + abs(corner - target)
    assert max(length.values()) - min(length.values()) <= 10, length
    for k in range(8):
        for x, net in zip(((k + 1) * column - 3400, (k + 1) * column - 4100), links(k + 1)):
            lane(x, [(chain_rows[k], net), (lasts[k], net)])

    # CLOCK
    # CKP runs from the first stage above the FIRE routes to the enable latch, clear of the chain rows.
    clock_x = (x_line - 1000, right - 600)
    lane(clock_x[0], [(slices[0]["line"], "INP")], [y_clock])
    box(top, MET4, clock_x[0] - 165, y_clock - 165, clock_x[1] + 165, y_clock + 165)
    lane(clock_x[1], [(latched, "CKP")], [y_clock])
    y, low, _ = slices[0]["line"].track("INN")
    box(top, MET2, x_line - 1250, y - TRACK // 2, low + 10, y + TRACK // 2)

    # CORE RAILS
    box(top, MET1, right - 400, chain_rows[7].rail("VDD") - 245, right, latched.rail("VDD") + 245)
    for placed in (chain_rows[0], *slices[0].values()):
        rail_to_strap("VDD", placed.rail("VDD"), placed.x)
        rail_to_strap("VSS", placed.rail("VSS"), placed.x)
    rail_to_strap("VDDTX", lasts[0].rail("VDDTX"), 0)
    rail_to_strap("VSSTX", lasts[0].rail("VSSTX"), 0)

    # PORTS
    for net in ("INP", "INN"):
        y, _, _ = slices[0]["line"].track(net)
        pin(MET2, {"INP": "CKP", "INN": "CKN"}[net], x_line - 1100, y)
    for placed, net in ((end, "VBN"), (end, "VBP"), (enabled, "BIAS_EN"), (latched, "TAP_EN"), (latched, "POL_Q")):
        y, _, high = placed.track(net)
        pin(MET2, net, high - 300, y)

    # TAP ARRAY
    taps = [Placed(one, x, y_tap, mirror) for one, x, mirror in pairs]

    # OUT
    # The straps of a pair are joined straight across its gate landings. Between the pairs OUT rises over the tap
    # row units, whose met4 plates would otherwise lie right under it.
    straps = []
    for placed in taps:
        low, high, y = placed.strip.out
        straps.append((*sorted((placed.at(low), placed.at(high))), y_tap + y))
    half = OUT_STRAP // 2
    for (_, first, y), (second, _, _) in (straps[0:2], straps[2:4]):
        box(top, MET5, first - 10, y - half, second + 10, y + half)
    y_link = y_tap + ROW_BOTTOM + 300 + nm(MIM_UNIT) + 2 * OUT_STRAP
    (_, first, y), (second, _, _) = straps[1], straps[2]
    box(top, MET5, first - OUT_STRAP, y - half, first, y_link + half)
    box(top, MET5, first - OUT_STRAP, y_link - half, second + OUT_STRAP, y_link + half)
    box(top, MET5, second, y - half, second + OUT_STRAP, y_link + half)
    for index in range(2):
        rail_to_strap("VSSTX", taps[0].y + taps[0].strip.rails[index], STRAPS["VSSTX"] + 400)
    bus = y_tap + ROW_BOTTOM - 1500
    rail_to_strap("VSSTX", bus, taps[2].x + 800)
    box(top, MET1, taps[2].x + 300, bus, taps[2].x + 800, taps[2].y + taps[2].strip.rails[0])
    pin(MET5, "OUT", straps[0][0] + 2000, straps[0][2])

    # GATE ROUTES
    # The P and N gate of a slot have the same length from the last terminal of the driver's track to the landing
    # on the group; the landings of a pair are symmetric about its middle.
    order = {}
    for one, _, _ in pairs:
        for index, net in enumerate(sorted(one.landings)):
            order[net] = 2 * index + (net[1] == "P")
    sources = {net: (placed, x) for placed in lasts for net, x in placed.strip.sources.items()}
    owner = {net: placed for placed in taps for net in placed.strip.landings}
    for net, (placed, x_s) in sources.items():
        y_h = y_last + ROW_BOTTOM - 1500 - order[net] * GATE_PITCH
        y_s = reach(placed, net, x_s)
        met3_to_met4(x_s, y_s)
        box(top, MET4, x_s - 165, y_h - 165, x_s + 165, y_s + 165)
        target, (x_l, y_l) = owner[net], landing[net]
        if y_l == target.track(net)[0]:
            reach(target, net, x_l)
            met3_to_met4(x_l, y_l)
        else:
            via3(top, x_l, y_l)
        box(top, MET4, x_l - 165, y_l - 165, x_l + 165, y_h + 165)
        via3(top, x_s, y_h)
        via3(top, x_l, y_h)
        box(top, MET3, min(x_s, x_l) - 190, y_h - 190, max(x_s, x_l) + 190, y_h + 190)
    for net, (placed, x_s) in sources.items():
        for other, (x_l, _) in landing.items():
            assert other == net or abs(x_s - x_l) >= 700, (net, other)

    # DECOUPLING
    decap_cell, decap_size, vgn_row = decap()
    x_d = -1500
    y_d = y_tap + ROW_BOTTOM - 8000 - decap_size[1]
    top.insert(db.CellInstArray(decap_cell.cell_index(), db.Trans(x_d, y_d)))
    decap_right = x_d + decap_size[0]
    decap_top = y_d + decap_size[1]
    # tap rails
    strap = STRAPS["VDDTX"]
    box(top, MET4, strap - STRAP_WIDTH // 2, decap_top - 1000, strap + STRAP_WIDTH // 2, lasts[0].rail("VDDTX") + 200)
    strap = STRAPS["VSSTX"]
    box(top, MET4, strap - STRAP_WIDTH // 2, decap_top - 30000, strap + STRAP_WIDTH // 2, lasts[0].rail("VSSTX") + 200)
    box(top, MET3, strap - 400, decap_top - 20000, x_d, decap_top - 10000)
    for yc in range(decap_top - 19000, decap_top - 10999, 1000):
        via3(top, strap, yc)
    for strap_net in ("VDD", "VSS"):
        strap = STRAPS[strap_net]
        box(top, MET4, strap - STRAP_WIDTH // 2, chain_rows[0].rail(strap_net) - 200, strap + STRAP_WIDTH // 2,
            slices[0]["amplifier_b"].rail(strap_net) + 200)
        pin(MET4, strap_net, strap, slices[0]["amplifier_b"].rail(strap_net))
    pin(MET4, "VDDTX", STRAPS["VDDTX"], lasts[0].rail("VDDTX"))
    pin(MET4, "VSSTX", STRAPS["VSSTX"], lasts[0].rail("VSSTX"))
    for placed in taps[1::2]:
        x = placed.at(550)
        for index in range(2):
            y = placed.y + placed.strip.rails[index]
            via1(top, x, y)
            via2(top, x, y)
            box(top, MET2, x - 200, y - 200, x + 200, y + 200)
            met3_to_met4(x, y)
        box(top, MET4, x - 165, decap_top - 5000, x + 165, placed.y + placed.strip.rails[1] + 165)

    # tap rail units in the tap row, each on met4 and met2 to the top row of the array below
    unit, pitch = nm(MIM_UNIT), nm(MIM_PITCH)
    y_u = y_tap + ROW_BOTTOM + 300
    spaces = [(taps[1].right + 1300, taps[2].x - 1000),
              (taps[3].right + 1300, min(latched.right, decap_right) - 300)]
    places = []
    for low, high in spaces:
        count = min(TAP_ROW_UNITS - len(places), (high - low + pitch - unit) // pitch)
        places += [(low + index * pitch, index > 0) for index in range(count)]
    assert len(places) == TAP_ROW_UNITS, f"only {len(places)} tap row units fit"
    for x, joined in places:
        mim_unit(top, x, y_u)
        if joined:
            box(top, MET4, x - pitch + unit, y_u, x, y_u + unit)
            box(top, MET3, x - pitch + unit, y_u - PLATE, x, y_u + unit + PLATE)
        x_c = x + unit // 2
        box(top, MET4, x_c - 2500, decap_top - 1000, x_c + 2500, y_u + 100)
        box(top, MET3, x_c - 2500, y_u - 1500, x_c + 2500, y_u)
        box(top, MET3, x_c - 2500, decap_top, x_c + 2500, decap_top + 1500)
        box(top, MET2, x_c - 2500, decap_top, x_c + 2500, y_u)
        via2_array(top, x_c - 2500, y_u - 1500, x_c + 2500, y_u)
        via2_array(top, x_c - 2500, decap_top, x_c + 2500, decap_top + 1500)

    # static gates
    bias_y = {"VGN": y_tap + ROW_BOTTOM - 3000, "VGP": y_tap + ROW_BOTTOM - 5000}
    for placed in taps:
        net = "VGN" if "VGN" in placed.strip.tracks else "VGP"
        x = placed.at(1200 + 700 * 4)
        y = reach(placed, net, x)
        met3_to_met4(x, y)
        box(top, MET4, x - 165, bias_y[net] - 165, x + 165, y + 165)
        via3(top, x, bias_y[net])
        box(top, MET3, x - 190, bias_y[net] - 190, decap_right + 20000, bias_y[net] + 190)
    vgn_x, vgp_x = decap_right + 16000, decap_right + 19500
    pitch, unit = nm(MIM_PITCH), nm(MIM_UNIT)
    bottom = y_d + vgn_row
    assert DECAP_MAP[-1][5] == "P", "vgp is reached under the sixth unit of the bottom row"
    via3(top, vgn_x, bias_y["VGN"])
    box(top, MET4, vgn_x - 500, bottom, vgn_x + 500, bias_y["VGN"] + 300)
    box(top, MET4, decap_right - 10, bottom, vgn_x, bottom + unit)
    via3(top, vgp_x, bias_y["VGP"])
    below = y_d - 3000
    box(top, MET4, vgp_x - 500, below - 300, vgp_x + 500, bias_y["VGP"] + 300)
    for yc in (below,):
        via3(top, vgp_x, yc)
    box(top, MET3, x_d + 5 * pitch, below - 300, vgp_x + 300, below + 300)
    box(top, MET3, x_d + 5 * pitch, below - 300, x_d + 5 * pitch + 2000, y_d)
    pin(MET4, "VGN", vgn_x, bottom + unit // 2)
    pin(MET4, "VGP", vgp_x, below + 3000)

    # SUBSTRATE OF THE TAP RAILS
    box(top, SUBCUT, min(-8000, taps[0].x - 1500), y_d - 4000, max(right, decap_right) + 21000,
        y_last + last_strips[0].channel[0])

    layout.write(path)
    if plot:
        draw(path, plot)


def draw(path, plot):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(path, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(plot, 900, 900, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(*sys.argv[1:])
