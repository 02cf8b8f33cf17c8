import math
import pathlib

import klayout.db as db

from pulse_core import (CAPM, GAP, LANE, LI, LICON, MCON, MET1, MET2, MET3, MET4, NPC, POLY, POLYRES, PSDM, ROW_BOTTOM,
                        STUB3, SUBCUT, Device, Tie, box, label, layout, nm, row_width, strip, via1, via2, via3)

SPICE = pathlib.Path(__file__).resolve().parent.parent / "spice"
MODELS = {"sky130_fd_pr__nfet_01v8": ("n", ""), "sky130_fd_pr__nfet_01v8_lvt": ("n", "lvt"),
          "sky130_fd_pr__pfet_01v8": ("p", ""), "sky130_fd_pr__pfet_01v8_hvt": ("p", "hvt"),
          "sky130_fd_pr__pfet_01v8_lvt": ("p", "lvt")}
MIM = "sky130_fd_pr__cap_mim_m3_1"
HIGH_PO = "sky130_fd_pr__res_high_po_0p35"
MAX_FINGER = 6.0
STRAPS = {"VSS": -1500, "VDD": -3000}
STRAP_WIDTH = 1000
ROUTE = 600  # met4 from a passive to its lane
LANE_GAP = 500
RPM = 86, 20


# NETLIST
def read_subcircuits(path):
    subcircuits, current = {}, None
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = subcircuits[words[1]] = {"ports": words[2:], "elements": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)
    return subcircuits


def flatten(subcircuits, name, nets=None):
    """Elements of a subcircuit with its instances expanded.

    Inner nets keep their names and ports take the outer ones. Each element keeps the name of the subcircuit that
    holds it as its parent.
    """
    nets = nets or {}
    out = []
    for words in subcircuits[name]["elements"]:
        params = {key.lower(): value for key, value in (word.split("=") for word in words if "=" in word)}
        plain = [word for word in words if "=" not in word]
        model = plain[-1]
        pins = [nets.get(net, net) for net in plain[1:-1]]
        if model in subcircuits:
            out += flatten(subcircuits, model, dict(zip(subcircuits[model]["ports"], pins)))
        elif model in MODELS:
            kind, flavour = MODELS[model]
            out.append({"name": plain[0], "parent": name, "type": "mos", "kind": kind, "flavour": flavour,
                        "d": pins[0], "g": pins[1], "s": pins[2], "b": pins[3], "w": float(params["w"]),
                        "l": float(params["l"]), "nf": int(params.get("nf", 1))})
        elif model == MIM:
            out.append({"name": plain[0], "parent": name, "type": "mim", "top": pins[0], "bottom": pins[1],
                        "w": float(params["w"]), "l": float(params["l"])})
        elif model == HIGH_PO:
            out.append({"name": plain[0], "parent": name, "type": "res", "ends": pins[:2], "body": pins[2],
                        "l": float(params["l"])})
        else:
            raise AssertionError(f"{plain[0]}: no drawing for model {model}")
    return out


def read_cell(cell):
    elements = flatten(read_subcircuits(SPICE / f"{cell}.spice"), cell)
    return {element["name"]: element for element in elements}


def part(entry):
    """A netlist MOSFET as a row device, split into fingers no wider than MAX_FINGER."""
    fingers = max(entry["nf"], math.ceil(entry["w"] / MAX_FINGER - 1e-9))
    return Device(entry["name"], entry["kind"], entry["w"] / fingers, entry["l"], fingers, d=entry["d"],
                  g=entry["g"], s=entry["s"], flavour=entry["flavour"])


def dummy(kind, width, length, rail, flavour=""):
    return Device("DUMMY", kind, width, length, d=rail, g=rail, s=rail, flavour=flavour)


# STRIPS
class Group:
    """N devices under P devices on one pair of rails. An entry is a netlist name or a ready Device."""

    def __init__(self, name, n, p, rails=("VSS", "VDD")):
        self.name, self.n_names, self.p_names, self.rails = name, n, p, rails

    def build(self, devices):
        self.n = [item if isinstance(item, Device) else part(devices[item]) for item in self.n_names]
        self.p = [item if isinstance(item, Device) else part(devices[item]) for item in self.p_names]
        for names, rail in ((self.n_names, self.rails[0]), (self.p_names, self.rails[1])):
            for item in names:
                if not isinstance(item, Device):
                    assert devices[item]["b"] == rail, f"{item}: body {devices[item]['b']} is not the row rail {rail}"
        self.tracks = []
        for row, rail in ((self.n, self.rails[0]), (self.p, self.rails[1])):
            for device in row:
                for net in [net for net in device.nets if net != rail] + [device.g]:
                    if net not in self.tracks:
                        self.tracks.append(net)
        for net, row in ((self.rails[0], self.n), (self.rails[1], self.p)):
            if net in self.tracks:
                row.append(Tie(net))
        return self

    @property
    def width(self):
        return max(row_width(self.n), row_width(self.p))


class Stack:
    """Strips one above the other, left aligned, with a met3 lane for every net that leaves its strip.

    The lanes lie in a margin right of the widest strip, and nets whose lanes do not overlap share a column. The
    core rails reach met2 straps on the left.
    """

    def __init__(self, name, groups, devices, lanes=(), ports=()):
        self.name, self.top, self.ports = name, layout.create_cell(name), ports
        self.groups = [group.build(devices) for group in groups]
        used = {}
        for group in self.groups:
            for net in group.tracks:
                used.setdefault(net, []).append(group)
        self.lane_nets = [net for net in used if len(used[net]) > 1 and net not in STRAPS] + \
                         [net for net in lanes if net in used and len(used[net]) == 1]
        self.core = self.width = max(group.width for group in self.groups)
        self.placed = self.build(self.core)
        _, last, y = self.placed[-1]
        self.height = y + last.top
        self.lane_ys = {net: [y + one.track_y[net] for group, one, y in self.placed if net in group.tracks]
                        for net in self.lane_nets}
        self.lane_x, self.routes = {}, []

    def build(self, width, margin=0):
        placed, y = [], 0
        for group in self.groups:
            right = [net for net in group.tracks if net in self.lane_nets or net in self.ports]
            one = strip(f"{self.name}_{group.name}", group.n, group.p, group.tracks, rails=group.rails, width=width,
                        margin=margin, right=right)
            y -= ROW_BOTTOM
            placed.append((group, one, y))
            y += one.top + GAP
        return placed

    def finish(self):
        """Columns for the lanes, the strips at their final width, then the lanes and the runs to them.

        The strips are drawn a second time because only the lanes, once every run has joined them, fix the
        margin.
        """
        spans = {net: (min(ys) - 300, max(max(ys) + 300, min(ys) + 1000)) for net, ys in self.lane_ys.items()}
        ends = []
        for net in sorted(spans, key=spans.get):
            low, high = spans[net]
            column = next((k for k, end in enumerate(ends) if end + LANE_GAP <= low), len(ends))
            ends[column:column + 1] = [high]
            self.lane_x[net] = self.core + 400 + LANE // 2 + column * LANE
        margin = 800 + len(ends) * LANE if ends else 0
        self.width = self.core + margin
        for _, one, _ in self.placed:
            layout.delete_cell_rec(one.cell.cell_index())
        self.placed = self.build(self.width, margin)
        for group, one, y in self.placed:
            self.top.insert(db.CellInstArray(one.cell.cell_index(), db.Trans(0, y)))
            for net in group.tracks:
                if net in self.lane_x:
                    via2(self.top, self.lane_x[net], y + one.track_y[net])
        for net, x in self.lane_x.items():
            box(self.top, MET3, x - STUB3 // 2, spans[net][0], x + STUB3 // 2, spans[net][1])
        for net, x, y in self.routes:
            x_lane = self.lane_x[net]
            box(self.top, MET4, x - ROUTE // 2, y - ROUTE // 2, x_lane + ROUTE // 2, y + ROUTE // 2)
            via3(self.top, x_lane, y)

    def track(self, net):
        """Where a net has its first track: y and right end."""
        for group, one, y in self.placed:
            if net in group.tracks:
                return y + one.track_y[net], one.ends[net][1]
        raise KeyError(net)

    def rail(self, group_name, net):
        for group, one, y in self.placed:
            if group.name == group_name:
                return y + one.rail_y[net]
        raise KeyError(group_name)

    def straps(self, bottom):
        """Core rails to the met2 straps, which run from bottom to the top of the stack."""
        for net, x in STRAPS.items():
            box(self.top, MET2, x - STRAP_WIDTH // 2, bottom, x + STRAP_WIDTH // 2, self.height)
            label(self.top, MET2, net, x, self.height - 1000)
        for group, one, y in self.placed:
            for net, y_rail in one.rail_y.items():
                if net not in STRAPS:
                    continue
                x = STRAPS[net]
                box(self.top, MET1, x - STRAP_WIDTH // 2, y + y_rail - 245, 0, y + y_rail + 245)
                for dx in (-200, 200):
                    via1(self.top, x + dx, y + y_rail)

    def label_ports(self):
        for net in self.ports:
            if net in self.lane_x:
                ys = self.lane_ys[net]
                label(self.top, MET3, net, self.lane_x[net], (min(ys) + max(ys)) // 2)
            elif net not in STRAPS:
                y, high = self.track(net)
                label(self.top, MET2, net, high - 300, y)

    def label_rails(self, nets):
        for net in nets:
            for _, one, y in self.placed:
                if net in one.rail_y:
                    label(self.top, MET1, net, self.width // 2, y + one.rail_y[net])
                    break

    def route_to_lane(self, net, x, y):
        """A met4 run at y from x to the lane of net, and down onto the lane."""
        self.routes.append((net, x, y))
        self.lane_ys[net].append(y)

    def to_strap(self, net, x, y):
        """A met3 run at y from x to the strap of net, and down onto it."""
        box(self.top, MET3, x, y - 300, STRAPS[net] + 300, y + 300)
        via2(self.top, STRAPS[net], y)


# PASSIVES
def mim(cell, x, y, width, length):
    """MIM capacitor with its bottom plate on met3 and the top plate on met4, lower left corner at x, y."""
    w, l = nm(width), nm(length)
    box(cell, CAPM, x, y, x + w, y + l)
    box(cell, MET3, x - 150, y - 150, x + w + 150, y + l + 150)
    box(cell, MET4, x, y, x + w, y + l)
    for xc in range(x + 750, x + w - 500, 1500):
        for yc in range(y + 750, y + l - 500, 1500):
            via3(cell, xc, yc)


def high_po(cell, x, y, length):
    """res_high_po_0p35 as a vertical bar centred on x with its body from y up. Returns the pad centres, top first.

    The heads follow the kit's device generator, with a 2 um contact slot at each end and the rpm and psdm
    implants around the whole bar.
    """
    half = nm(length) // 2
    yc = y + half
    box(cell, POLY, x - 175, yc - half - 2080, x + 175, yc + half + 2080)
    box(cell, POLYRES, x - 175, yc - half, x + 175, yc + half)
    box(cell, PSDM, x - 285, yc - half - 2190, x + 285, yc + half + 2190)
    box(cell, RPM, x - 635, yc - half - 2280, x + 635, yc + half + 2280)
    box(cell, NPC, x - 270, yc - half - 2175, x + 270, yc + half + 2175)
    pads = []
    for sign in (1, -1):
        inner, outer = yc + sign * half, yc + sign * (half + 2000)
        box(cell, LICON, x - 95, inner, x + 95, outer)
        box(cell, LI, x - 175, inner - sign * 80, x + 175, outer + sign * 80)
        centre = (inner + outer) // 2
        for index in range(6):
            ym = centre - 985 + index * 360
            box(cell, MCON, x - 85, ym, x + 85, ym + 170)
        box(cell, MET1, x - 200, centre - 1050, x + 200, centre + 1050)
        pads.append((x, centre))
    return pads


def pad_stack(cell, x, y, up_to=MET4):
    """met1 to up_to at a resistor pad."""
    via1(cell, x, y)
    box(cell, MET2, x - 200, y - 300, x + 200, y + 300)
    if up_to == MET2:
        return
    via2(cell, x, y)
    box(cell, MET3, x - 300, y - 300, x + 300, y + 300)
    via3(cell, x, y)
    box(cell, MET4, x - 300, y - 300, x + 300, y + 300)


def write(path, plot=None, pixels=560):
    layout.write(path)
    if not plot:
        return
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(path, True)
    view.max_hier()
    view.zoom_fit()
    bounds = layout.top_cell().dbbox()
    scale = pixels / max(bounds.width(), bounds.height())
    view.save_image_with_options(plot, round(bounds.width() * scale), round(bounds.height() * scale), 0, 0, 0,
                                 db.DBox(), False)

