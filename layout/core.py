import math
import os
import re
import sys
from dataclasses import dataclass, field

import pya

# klayout -rd cells=DIR -rd gds=FILE -rd picture=FILE draws another netlist or writes elsewhere.
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, globals().get("cells") or "cells")
GDS = os.path.join(ROOT, globals().get("gds") or "build/gds/core.gds")
PICTURE = os.path.join(ROOT, globals().get("picture") or "build/gds/core_layout.png")
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
STDCELLS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
LAYER_PROPERTIES = os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp")

PORTS = "vdd vss inp inn pd out ibp ibz code0 code1 code2 code3 code4 code5 cal trima trimb".split()
VDD, VSS = "vdd", "vss"


class LayoutFailure(Exception):
    pass


# NETLIST
@dataclass
class Device:
    name: str
    nets: list
    model: str
    w: float = 0.0
    l: float = 0.0
    ng: int = 1
    block: str = ""

    @property
    def finger(self):
        return self.w / self.ng

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]


SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}


def microns(text, where):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise LayoutFailure(f"{where}: cannot read the size '{text}'")
    return float(match[1]) * SCALE[match[2]]


def read_subcircuits(path):
    if not os.path.isfile(path):
        raise LayoutFailure(f"netlist not found: {path}")
    lines, subcircuits, current = [], {}, None
    for raw in open(path):
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0] + " " + text[1:], lines[-1][1])
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append((text.strip(), len(lines) + 1))
    for text, number in lines:
        words = text.split()
        keyword = words[0].lower()
        where = f"{os.path.relpath(path, ROOT)} line {number}"
        if keyword == ".subckt":
            current = subcircuits[words[1]] = {"ports": words[2:], "elements": []}
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise LayoutFailure(f"{where}: element outside a subcircuit")
        else:
            positional = [word for word in words if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if len(positional) < 3:
                raise LayoutFailure(f"{where}: cannot read '{text}'")
            device = Device(positional[0], positional[1:-1], positional[-1])
            if "w" in values:
                device.w = microns(values["w"], where)
            if "l" in values:
                device.l = microns(values["l"], where)
            device.ng = int(float(values.get("ng", "1")))
            current["elements"].append(device)
    return subcircuits


def read_core():
    subcircuits = {}
    for name in ("ota", "trimdac", "core"):
        subcircuits.update(read_subcircuits(os.path.join(CELLS, f"{name}.spice")))
    if "core" not in subcircuits:
        raise LayoutFailure("cells/core.spice holds no subcircuit core")
    core = subcircuits["core"]
    if core["ports"] != PORTS:
        raise LayoutFailure(f"core ports are {' '.join(core['ports'])}, the layout draws {' '.join(PORTS)}")
    devices, owner = {}, {}
    for instance in core["elements"]:
        child = subcircuits.get(instance.model)
        if child is None:
            raise LayoutFailure(f"core instance {instance.name} names the unknown subcircuit {instance.model}")
        if len(child["ports"]) != len(instance.nets):
            raise LayoutFailure(f"core instance {instance.name} has {len(instance.nets)} nets, {instance.model} has {len(child['ports'])} ports")
        mapping = dict(zip(child["ports"], instance.nets))
        for element in child["elements"]:
            if element.name in devices:
                raise LayoutFailure(f"two subcircuits hold an instance named {element.name}")
            nets = []
            for net in element.nets:
                if net not in mapping and owner.setdefault(net, instance.model) != instance.model:
                    raise LayoutFailure(f"the internal net {net} occurs in {owner[net]} and {instance.model}")
                nets.append(mapping.get(net, net))
            devices[element.name] = Device(element.name, nets, element.model, element.w, element.l, element.ng, instance.model)
    return devices


# DESIGN
@dataclass
class Design:
    devices: dict
    pair: tuple = ()
    load: tuple = ()
    second: Device = None
    banks: list = field(default_factory=list)
    diode: Device = None
    units: dict = field(default_factory=dict)
    switches: dict = field(default_factory=dict)
    inverters: list = field(default_factory=list)
    cc: Device = None
    rz: Device = None
    rf: Device = None


def find(devices, name):
    if name not in devices:
        raise LayoutFailure(f"the netlist has no {name}")
    return devices[name]


def derive(devices):
    design = Design(devices)
    design.pair = (find(devices, "XM1"), find(devices, "XM2"))
    design.load = (find(devices, "XM3"), find(devices, "XM4"))
    design.second = find(devices, "XM6")
    design.diode = find(devices, "XMBZ")
    design.cc, design.rz, design.rf = find(devices, "XCC"), find(devices, "XRZ"), find(devices, "XRF")
    for device in devices.values():
        if device.model.startswith("sg13_lv") and min(device.w, device.l, device.ng) <= 0:
            raise LayoutFailure(f"{device.name} has no w, l or ng")
    ibz = design.diode.gate

    # sink, tail and ibp diode: one bank for each gate net
    named = {"XM1", "XM2", "XM3", "XM4", "XM6", "XMBZ"}
    ota = [d for d in devices.values() if d.block == design.diode.block and d.model == "sg13_lv_nmos" and d.name not in named]
    for gate in sorted({d.gate for d in ota}):
        members = [d for d in ota if d.gate == gate]
        diodes = [d for d in members if d.drain == d.gate]
        design.banks.append((gate, diodes, [d for d in members if d not in diodes]))

    # DAC chains from vss to their group net
    cells = [d for d in devices.values() if d.block != design.diode.block and d.model == "sg13_lv_nmos" and d.gate == ibz]
    by_net = {}
    for cell in cells:
        for net in (cell.drain, cell.source):
            by_net.setdefault(net, []).append(cell)
    switches = [d for d in devices.values() if d.block != design.diode.block and d.model == "sg13_lv_nmos" and d.gate != ibz]
    ends = {net for d in switches for net in (d.drain, d.source)}
    for start in [c for c in cells if VSS in (c.drain, c.source)]:
        chain, net = [start], start.drain if start.source == VSS else start.source
        while net not in ends:
            following = [c for c in by_net.get(net, []) if c not in chain]
            if len(following) != 1:
                raise LayoutFailure(f"the DAC chain from {start.name} breaks at {net}")
            chain.append(following[0])
            net = following[0].drain if following[0].source == net else following[0].source
        design.units.setdefault(net, []).append(chain)
    sizes = {len(chain) for chains in design.units.values() for chain in chains}
    if len(sizes) != 1:
        raise LayoutFailure(f"DAC units have {sorted(sizes)} cells; the array needs one size")
    for net in design.units:
        pair = [d for d in switches if net in (d.drain, d.source)]
        if len(pair) != 2:
            raise LayoutFailure(f"the DAC group {net} has {len(pair)} switches, the layout draws two")
        design.switches[net] = pair
    design.inverters = [d for d in devices.values() if d.model == "sg13g2_inv_1"]
    for cell in cells + [design.diode]:
        if (round(cell.finger, 3), round(cell.l, 3)) != (round(design.diode.finger, 3), round(design.diode.l, 3)):
            raise LayoutFailure(f"{cell.name} is not the {design.diode.finger:g} x {design.diode.l:g} um cell of the array")
    return design


# DRAWING
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut, size, space, lower enclosure, upper enclosure
VIAS = [("Via1", 0.19, 0.22, 0.05, 0.05), ("Via2", 0.19, 0.22, 0.05, 0.05), ("Via3", 0.19, 0.22, 0.05, 0.05),
        ("Via4", 0.19, 0.22, 0.05, 0.05), ("TopVia1", 0.42, 0.42, 0.1, 0.42)]
SMALLEST_PAD = {"Metal2": 0.39, "Metal3": 0.39, "Metal4": 0.39, "Metal5": 0.39, "TopMetal1": 1.64}  # minimum area; TopMetal1 width
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def text_um(value):
    return f"{snap(value):g}u"


def contact_centres(x1, x2):
    # 0.16 um contacts on a pitch of 0.5 um or more, 0.07 um in from both ends
    count = max(1, min(6, int((x2 - x1 - 0.3) / 0.5) + 1))
    step = (x2 - x1 - 0.3) / max(1, count - 1)
    return [(x1 + x2) / 2] if count == 1 else [x1 + 0.15 + k * step for k in range(count)]


class Canvas:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("core")
        self.variants = {}
        self.kinds = {}
        self.counts = {}
        self.groups = []  # (name, box) of each device group, for the picture's labels only
        if pya.Library.library_by_name("SG13_dev") is None:
            raise LayoutFailure("the kit's PCell library SG13_dev is not loaded; run with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")

    def group(self, name, x1, y1, x2, y2):
        self.groups.append((name, pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def index(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 > x1 and y2 > y1:
            self.top.shapes(self.index(name)).insert(pya.DBox(x1, y1, x2, y2))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutFailure(f"the kit has no PCell {name}")
            self.variants[key] = cell
            self.kinds[cell.cell_index()] = name
        return self.variants[key]

    def place(self, cell, x, y, rotation=0):
        kind = self.kinds.get(cell.cell_index(), cell.name)
        self.counts[kind] = self.counts.get(kind, 0) + 1
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y))))

    def contact_row(self, x1, x2, y1):
        for centre in contact_centres(x1, x2):
            self.box("Cont", centre - 0.08, y1, centre + 0.08, y1 + 0.16)

    def via(self, x, y, lower, upper, cols=1, rows=1):
        pads = {}
        for level in range(lower, upper):
            cut, size, space, below, above = VIAS[level]
            if cols > 3 and rows > 3 and level < 4:
                space = 0.29
            width, height = cols * size + (cols - 1) * space, rows * size + (rows - 1) * space
            for i in range(cols):
                for j in range(rows):
                    cx = x - width / 2 + size / 2 + i * (size + space)
                    cy = y - height / 2 + size / 2 + j * (size + space)
                    self.box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
            for metal, enclosure in ((level, below), (level + 1, above)):
                w, h = width + 2 * enclosure, height + 2 * enclosure
                if lower < metal < upper or METALS[metal] == "TopMetal1":
                    smallest = SMALLEST_PAD[METALS[metal]]
                    w, h = max(w, smallest), max(h, smallest)
                old = pads.get(metal, (0, 0))
                pads[metal] = (max(old[0], w), max(old[1], h))
        for metal, (w, h) in pads.items():
            self.box(METALS[metal], x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def hwire(self, metal, x1, x2, y, width):
        self.box(METALS[metal], x1, y - width / 2, x2, y + width / 2)

    def vwire(self, metal, x, y1, y2, width):
        self.box(METALS[metal], x - width / 2, y1, x + width / 2, y2)

    def pin(self, net, metal, x1, y1, x2, y2):
        layer, _ = LAYERS[METALS[metal]]
        self.box(METALS[metal], x1, y1, x2, y2)
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(layer, 2)).insert(box)
        self.top.shapes(self.layout.layer(layer, 25)).insert(pya.DText(net, box.center().x, box.center().y))


# MOS GEOMETRY
# The kit's nmos and pmos draw fingers along x: 0.34 um of diffusion at each end, 0.38 um
# between gates, and a Metal1 strip 0.16 um wide over every diffusion.
END, GAP = 0.34, 0.38


def active_length(fingers, length):
    return 2 * END + fingers * length + (fingers - 1) * GAP


def gate_x(finger, length):
    return END + finger * (length + GAP)


def stub_x(diffusion, length):
    return 0.15 + diffusion * (length + GAP)


def check_variant(canvas, cell, fingers, length, width):
    # The row geometry below is computed, so every variant is checked against what the PCell drew.
    metal = pya.Region(cell.begin_shapes_rec(canvas.index("Metal1"))).merged()
    expected = pya.Region()
    for k in range(fingers + 1):
        x = stub_x(k, length)
        expected.insert(pya.DBox(snap(x - 0.08), 0, snap(x + 0.08), snap(width)).to_itype(canvas.layout.dbu))
    active = pya.Region(cell.begin_shapes_rec(canvas.index("Activ"))).merged().bbox().to_dtype(canvas.layout.dbu)
    if not (metal ^ expected).is_empty() or abs(active.width() - active_length(fingers, length)) > 0.001:
        raise LayoutFailure(f"{cell.name} is not drawn as the layout expects ({fingers} fingers of {width:g} x {length:g} um)")


def mos(canvas, kind, length, width, fingers):
    cell = canvas.pcell(kind, w=text_um(fingers * width), l=text_um(length), ng=fingers)
    key = ("checked", cell.cell_index())
    if key not in canvas.variants:
        check_variant(canvas, cell, fingers, length, width)
        canvas.variants[key] = True
    return cell


# ROWS
TRACK = 0.28  # Metal2 track over a row
PITCH = 0.5  # track pitch
DUMMY_GAP = 0.25  # Activ between a row and its dummy


@dataclass
class Row:
    left: float
    right: float
    top: float
    tracks: dict  # net, or gate:net, to the centre y of its Metal2 track


def gate_pads(canvas, x, y, length, first, last):
    for finger in range(first, last + 1):
        gx = x + gate_x(finger, length)
        canvas.box("GatPoly", gx, y - 0.44, gx + length, y)
        canvas.contact_row(gx, gx + length, y - 0.37)


def row(canvas, kind, length, width, gates, diffusions, x, y, sd_nets, gate_nets):
    """One PCell of len(gates) fingers at (x, y), a tied dummy at each end, and Metal2 tracks."""
    fingers = len(gates)
    body = VSS if kind == "nmos" else VDD
    if sd_nets[0] != body:
        raise LayoutFailure(f"a {kind} row needs its body net {body} as its first track")
    canvas.place(mos(canvas, kind, length, width, fingers), x, y)
    span = active_length(fingers, length)
    gate_pads(canvas, x, y, length, 0, fingers - 1)
    tracks = {net: y + 0.25 + PITCH * j for j, net in enumerate(sd_nets)}
    gate_tracks = {net: y - 0.325 - PITCH * j for j, net in enumerate(gate_nets)}

    # gate bars, one a run of fingers on one net
    runs, start = [], 0
    for finger in range(1, fingers + 1):
        if finger == fingers or gates[finger] != gates[start]:
            runs.append((start, finger - 1, gates[start]))
            start = finger
    for first, last, net in runs:
        x1, x2 = x + gate_x(first, length), x + gate_x(last, length) + length
        canvas.box("Metal1", x1, y - 0.47, x2, y - 0.18)
        centre = (x1 + x2) / 2 if first == last else x + gate_x(first, length) + length + GAP / 2
        level = gate_tracks[net]
        if level < y - 0.4:
            canvas.box("Metal1", centre - 0.145, level - 0.145, centre + 0.145, y - 0.18)
        canvas.via(centre, level, 0, 1)

    # diffusions up to their tracks
    for k, net in enumerate(diffusions):
        if net not in tracks:
            continue
        cx, level = x + stub_x(k, length), tracks[net]
        canvas.box("Metal1", cx - 0.08, y, cx + 0.08, level)
        canvas.via(cx, level, 0, 1)

    # dummies, gate and both diffusions on the body net
    dummy = mos(canvas, kind, length, width, 1)
    size = active_length(1, length)
    ends = []
    for dx in (x - DUMMY_GAP - size, x + span + DUMMY_GAP):
        canvas.place(dummy, dx, y)
        gate_pads(canvas, dx, y, length, 0, 0)
        left, right = dx + stub_x(0, length), dx + stub_x(1, length)
        canvas.box("Metal1", left - 0.08, y - 0.47, right + 0.08, y - 0.18)
        for cx in (left, right):
            canvas.box("Metal1", cx - 0.08, y - 0.47, cx + 0.08, y)
        outer = left if dx < x else right
        canvas.via(outer, tracks[body], 0, 1)
        ends.append(dx)
    left, right = ends[0], ends[1] + size
    for net, level in list(tracks.items()) + list(gate_tracks.items()):
        canvas.hwire(1, left, right, level, TRACK)

    top = max(y + width + 0.18, max(tracks.values()) + 0.145)
    return Row(left, right, top, {**tracks, **{f"gate:{net}": level for net, level in gate_tracks.items()}})


def tie_row(canvas, kind, x1, x2, y, height=1.0):
    """A substrate or well tie strip with a Metal2 strap over it; returns its strap centre."""
    name = "ptap1" if kind == "nmos" else "ntap1"
    canvas.place(canvas.pcell(name, w=text_um(x2 - x1), l=text_um(height)), x1, y)
    centre = y + height / 2
    canvas.hwire(1, x1, x2, centre, 0.38)
    count = int((x2 - x1 - 1.0) / 2.0) + 1
    for k in range(count):
        canvas.via(x1 + 0.5 + k * (x2 - x1 - 1.0) / max(1, count - 1), centre, 0, 1)
    return centre


def interdigitate(count):
    return "ABBA" * (count // 2) + ("AB" if count % 2 else "")


# DAC ARRAY
# Strips of unit cells are stacked in y with zones between them. A gate zone holds the ibz rail
# under the gate contacts of the strips on both sides, a source zone the vss rail, a tie zone a
# substrate tie row, and an outer zone the dummy strip's gate rail with a tie row beyond it.
ZONE = {"gate": 0.6, "source": 0.6, "tie": 1.78, "outer": 1.68}
TIE_EVERY = 16  # zones between tie rows, counted from the centre
TIE_AT = 0.5  # tie row inside a tie zone
TIE_HEIGHT = 0.78


@dataclass
class Zone:
    kind: str
    bottom: float

    @property
    def top(self):
        return self.bottom + ZONE[self.kind]

    def band(self, strip_above):
        """The Metal1 that the strip on one side reaches into: its rail, or the tie row's metal."""
        if self.kind == "tie":
            return self.bottom + TIE_AT + 0.09, self.bottom + TIE_AT + TIE_HEIGHT - 0.09
        if strip_above:
            return self.top - 0.42, self.top - 0.18
        return self.bottom + 0.18, self.bottom + 0.42


@dataclass
class Array:
    left: float
    right: float
    bottom: float
    top: float
    jogs: dict  # group net: [y of each strip's Metal2 jog]
    ibz_x: float
    ibz_span: tuple
    vss_bar: tuple  # x1, x2


def arrange_units(units):
    """Common-centroid order of the unit strips below and above the diode, nearest first."""
    singles = sorted(net for net, chains in units.items() if len(chains) == 1)
    others = sorted((net for net, chains in units.items() if len(chains) > 1), key=lambda net: -len(units[net]))
    per_side = sum(len(units[net]) for net in others) // 2 + (len(singles) + 1) // 2
    sides = [[None] * per_side, [None] * per_side]
    for side in (0, 1):
        for net in others:
            count = len(units[net]) // 2 + (len(units[net]) % 2 if side == 0 else 0)
            free = [k for k in range(per_side) if sides[side][k] is None]
            for i in range(count):
                sides[side][free[int((i + 0.5) * len(free) / count)]] = net
    for side, net in zip((0, 1), singles):
        free = [k for k in range(per_side) if sides[side][k] is None]
        sides[side][free[0]] = net
    return [[net for net in side if net is not None] for side in sides]


def dac_array(canvas, design, x0, y0, track_xs):
    diode = design.diode
    ibz, vss = diode.gate, diode.source
    width, length = diode.finger, diode.l
    cells = len(next(iter(design.units.values()))[0])
    strip = mos(canvas, "nmos", length, width, cells)
    cell = mos(canvas, "nmos", length, width, 1)
    gap = 0.3
    strip_x = x0 + active_length(1, length) + gap
    end_xs = (x0, strip_x + active_length(cells, length) + gap)
    ibz_x = end_xs[1] + active_length(1, length) + 0.6
    bar = (ibz_x + 0.65, ibz_x + 1.65)

    # strips, bottom to top: dummy, units below, diode, units above, dummy
    below, above = arrange_units(design.units)
    diode_strips = math.ceil(diode.ng / cells)
    filler = diode_strips * cells - diode.ng
    rows = [("dummy", None)] + [("unit", net) for net in reversed(below)]
    for k in range(diode_strips):
        rows.append(("diode", (filler + 1) // 2 if k == 0 else filler // 2 if k == diode_strips - 1 else 0))
    rows += [("unit", net) for net in above] + [("dummy", None)]
    if len(rows) % 2:
        rows.append(("dummy", None))

    # zones r_0 .. r_N; strip i faces its gate zone r_i when i is even, r_i+1 when odd
    middle = len(rows) // 2
    anchor = middle if middle % 2 else middle + 1
    zones, strip_y, y = [], [], y0
    for k in range(len(rows) + 1):
        if k in (0, len(rows)):
            kind = "outer"
        elif k % 2 == 0:
            kind = "gate"
        else:
            kind = "tie" if (k - anchor) % TIE_EVERY == 0 else "source"
        zones.append(Zone(kind, y))
        y = zones[-1].top
        if k < len(rows):
            strip_y.append(y)
            y += width

    def jumper(cx, i, k):
        band = zones[k].band(k == i)
        if k == i:
            canvas.box("Metal1", cx - 0.08, band[0], cx + 0.08, strip_y[i])
        else:
            canvas.box("Metal1", cx - 0.08, strip_y[i] + width, cx + 0.08, band[1])

    def pads(i, x, fingers, k):
        # Gate poly runs into the zone to a row of contacts under its rail. Toward a tie row the
        # contacts sit closer to the strip and a strip of Metal1 takes them to the tie.
        down = k == i
        edge = strip_y[i] if down else strip_y[i] + width
        sign = -1 if down else 1
        near, reach = (0.14, 0.37) if zones[k].kind == "tie" else (0.22, 0.45)
        for f in range(fingers):
            gx = x + gate_x(f, length)
            canvas.box("GatPoly", gx, edge, gx + length, edge + sign * reach)
            contact = edge + sign * near if sign > 0 else edge - near - 0.16
            canvas.contact_row(gx, gx + length, contact)
            if zones[k].kind == "tie":
                band = zones[k].band(down)
                for cx in contact_centres(gx, gx + length):
                    canvas.box("Metal1", cx - 0.08, edge + sign * 0.09, cx + 0.08, band[0] if down else band[1])

    jogs = {}
    for i, (kind, detail) in enumerate(rows):
        ys = strip_y[i]
        gate_zone, source_zone = (i, i + 1) if i % 2 == 0 else (i + 1, i)
        canvas.place(strip, strip_x, ys)

        # end cells of the ring, all on vss
        for cx in end_xs:
            canvas.place(cell, cx, ys)
            pads(i, cx, 1, gate_zone if kind == "dummy" else source_zone)
            for k in (0, 1):
                jumper(cx + stub_x(k, length), i, source_zone)

        pads(i, strip_x, cells, gate_zone)
        if kind == "dummy":
            nets = [vss] * (cells + 1)
        elif kind == "unit":
            nets = [detail] + [None] * (cells - 1) + [vss]
        else:
            # Filler fingers of a diode strip sit at its group end with gate and both diffusions
            # on ibz, so they are shorted and the strip keeps the unit strips' poly.
            nets = [ibz] * (detail + 1) + [None] * (cells - detail)
            for k in range(detail, cells + 1):
                nets[k] = vss if (cells - k) % 2 == 0 else ibz
        for k, net in enumerate(nets):
            cx = strip_x + stub_x(k, length)
            if net == vss:
                jumper(cx, i, source_zone)
            elif net == ibz:
                jumper(cx, i, gate_zone)
            elif net is None:
                # A floating node inside a unit: its strip of Metal1 alone is under the minimum area.
                canvas.box("Metal1", cx - 0.1, ys, cx + 0.1, ys + width)
            else:
                level = ys + width / 2
                canvas.via(cx, level, 0, 1)
                canvas.hwire(1, track_xs[net] - 0.25, cx + 0.145, level, TRACK)
                canvas.via(track_xs[net], level, 1, 2)
                jogs.setdefault(net, []).append(level)

    # rails and tie rows: ibz rails end on the ibz bus, the rest on the vss bar
    ibz_levels = []
    tie = dict(w=text_um(bar[1] - x0 + 0.3), l=text_um(TIE_HEIGHT))
    for k, zone in enumerate(zones):
        band = zone.band(k == 0)
        if zone.kind == "gate":
            level = (band[0] + band[1]) / 2
            canvas.box("Metal1", strip_x, band[0], ibz_x + 0.145, band[1])
            canvas.via(ibz_x, level, 0, 1)
            ibz_levels.append(level)
        elif zone.kind == "tie":
            canvas.place(canvas.pcell("ptap1", **tie), x0 - 0.3, zone.bottom + TIE_AT)
        else:
            canvas.box("Metal1", x0, band[0], bar[1], band[1])
        if zone.kind == "outer":
            canvas.place(canvas.pcell("ptap1", **tie), x0 - 0.3, zone.bottom + (0.3 if k == 0 else 0.6))
    canvas.box("Metal1", bar[0], y0, bar[1], y)
    canvas.vwire(1, ibz_x, min(ibz_levels) - 0.2, max(ibz_levels) + 0.2, 0.4)
    return Array(x0 - 0.3, bar[1], y0, y, jogs, ibz_x, (min(ibz_levels), max(ibz_levels)), bar)


# SWITCHES AND INVERTERS
@dataclass
class Switches:
    lines: dict  # net: x of its Metal3 line
    spans: dict  # net: [y of each connection]
    groups: dict  # group net: (x, y) of its Metal4 stack
    codes: dict  # port net: y of its Metal2 line at the left edge
    rails: dict  # vss and vdd: (x of the Metal3 line, [y of each rail])
    right: float


SLICE = 6.0  # slice pitch
INVERTER_X, SWITCH_X = 3.4, 6.0
LEVELS = (3.3, 3.9, 4.5)  # above the slice base: first diffusion, last diffusion, group


def inverter_cell(canvas):
    """The kit's sg13g2_inv_1 and the boxes of its pins A, Y, VDD and VSS."""
    if "inverter" not in canvas.variants:
        library = pya.Layout()
        library.read(STDCELLS)
        source = library.cell("sg13g2_inv_1")
        if source is None:
            raise LayoutFailure(f"{STDCELLS} has no sg13g2_inv_1")
        target = canvas.layout.create_cell("sg13g2_inv_1")
        target.copy_tree(source)
        pins = {}
        shapes = pya.Region(target.shapes(canvas.layout.layer(8, 2)))
        for text in target.shapes(canvas.layout.layer(8, 25)).each():
            if text.is_text():
                point = pya.Point(text.text.x, text.text.y)
                hits = [p for p in shapes.each() if p.bbox().contains(point)]
                if hits:
                    pins[text.text.string] = hits[0].bbox().to_dtype(canvas.layout.dbu)
        if set(pins) != {"A", "Y", "VDD", "VSS"}:
            raise LayoutFailure(f"cannot find the pins of sg13g2_inv_1 in {STDCELLS}")
        canvas.variants["inverter"] = (target, pins)
    return canvas.variants["inverter"]


def switch_column(canvas, design, y0):
    inverters = {d.gate: d for d in design.inverters}
    slices = []
    for group in sorted(design.switches, key=lambda net: (len(design.units[net]), net)):
        first, second = design.switches[group]
        if first.gate not in inverters:
            first, second = second, first
        inverter = inverters.get(first.gate)
        if inverter is None or second.gate != inverter.drain:
            raise LayoutFailure(f"the switches of {group} are not driven by a port and its inverter")
        if (first.finger, first.l) != (second.finger, second.l):
            raise LayoutFailure(f"the switches of {group} differ in size")
        slices.append((group, first, second))
    names = sorted({net for _, a, b in slices for d in (a, b) for net in (d.drain, d.source) if net not in design.switches})
    lines = {net: SWITCH_X + 2.8 + BUS * k for k, net in enumerate(names)}
    spans = {net: [] for net in names}
    groups, codes = {}, {}
    rails = {VSS: (1.2, []), VDD: (2.4, [])}
    cell, pins = inverter_cell(canvas)
    for k, (group, first, second) in enumerate(slices):
        base = y0 + k * SLICE
        canvas.place(cell, INVERTER_X, base)
        for net, pin in ((VSS, pins["VSS"]), (VDD, pins["VDD"])):
            x, ys = rails[net]
            canvas.box("Metal1", x - 0.4, base + pin.bottom, INVERTER_X + pin.left, base + pin.top)
            canvas.via(x, base + pin.center().y, 0, 2)
            ys.append(base + pin.center().y)

        # the switch pair shares its group diffusion; its gates sit level with the input pin
        width, length = first.finger, first.l
        level = base + pins["A"].center().y
        ya = level + 0.325
        canvas.place(mos(canvas, "nmos", length, width, 2), SWITCH_X, ya)
        gate_pads(canvas, SWITCH_X, ya, length, 0, 1)
        outer = [net for net in (first.drain, first.source) if net != group][0]
        inner = [net for net in (second.drain, second.source) if net != group][0]

        # input to the inverter and the first gate
        canvas.box("Metal1", SWITCH_X - 0.35, ya - 0.47, SWITCH_X + gate_x(0, length) + length, ya - 0.18)
        canvas.via(SWITCH_X - 0.2, level, 0, 1)
        canvas.via(INVERTER_X + pins["A"].center().x, level, 0, 1)
        canvas.hwire(1, 0, SWITCH_X - 0.2 + 0.145, level, TRACK)
        codes[first.gate] = level

        # complement to the second gate, one track below
        low = level - PITCH
        if not base + pins["Y"].bottom + 0.15 < low < base + pins["Y"].top - 0.15:
            raise LayoutFailure("the inverter's output pin does not reach the complement track")
        x2 = SWITCH_X + gate_x(1, length)
        tab = SWITCH_X + active_length(2, length) - 0.02
        y_pin = INVERTER_X + pins["Y"].center().x
        canvas.box("Metal1", x2, ya - 0.47, tab, ya - 0.18)
        canvas.box("Metal1", tab - 0.29, low - 0.145, tab, ya - 0.18)
        canvas.via(tab - 0.145, low, 0, 1)
        canvas.via(y_pin, low, 0, 1)
        canvas.hwire(1, y_pin - 0.145, tab, low, TRACK)

        # diffusions: outer and inner ends to their lines, the group node up to Metal4
        for diffusion, net, rise in ((0, outer, LEVELS[0]), (2, inner, LEVELS[1])):
            cx, y = SWITCH_X + stub_x(diffusion, length), base + rise
            canvas.box("Metal1", cx - 0.08, ya, cx + 0.08, y)
            canvas.via(cx, y, 0, 1)
            canvas.hwire(1, cx - 0.145, lines[net] + 0.25, y, TRACK)
            canvas.via(lines[net], y, 1, 2)
            spans[net].append(y)
        cx, y = SWITCH_X + stub_x(1, length), base + LEVELS[2]
        canvas.box("Metal1", cx - 0.08, ya, cx + 0.08, y)
        canvas.via(cx, y, 0, 3)
        groups[group] = (cx, y)
    return Switches(lines, spans, groups, codes, rails, max(lines.values()) + 0.4)


# OTA COLUMN
TIE_ROWS = 6  # bank rows between substrate tie rows
ROW_CLEAR = 0.3
TIE_CLEAR = 0.45


@dataclass
class Column:
    rows: list
    straps: list  # (net, y) of the tie straps
    left: float
    right: float
    top: float


def split(count, parts):
    return [count // parts + (1 if k < count % parts else 0) for k in range(parts)]


def capacity(length, total):
    """Fingers of one row that, with its two dummies, fit in the width total."""
    room = total - 2 * (DUMMY_GAP + active_length(1, length)) - 2 * END + GAP
    return max(1, int(room / (length + GAP)))


def bank_plan(design, target):
    """Rows of each bank from its diode outward: (below, centre, above), nearest rows first."""
    plan = []
    for gate, diodes, others in design.banks:
        centre = [(d, n) for d in diodes for n in split(d.ng, math.ceil(d.ng / capacity(d.l, target)))]
        below, above = [], []
        for device in sorted(others, key=lambda d: d.ng):
            parts = math.ceil(device.ng / (2 * capacity(device.l, target)))
            below += [(device, n) for n in split(device.ng - device.ng // 2, parts)]
            above += [(device, n) for n in split(device.ng // 2, parts)]
        plan.append((below, centre, above))
    return plan


def ota_column(canvas, design, x_left, y0):
    a, b = design.pair
    if (a.finger, a.l, a.ng, a.source) != (b.finger, b.l, b.ng, b.source) or a.ng % 8:
        raise LayoutFailure("the pair must be two equal devices on one tail, in fingers of a multiple of 8")
    target = active_length(a.ng, a.l) + 2 * (DUMMY_GAP + active_length(1, a.l))
    items = []

    # bank: sink, tail and ibp diode around the diode
    items.append(("tie", "nmos"))
    for below, centre, above in bank_plan(design, target):
        sides = []
        for half in (below, above):
            sequence = []
            for k, entry in enumerate(half):
                if k and k % TIE_ROWS == 0:
                    sequence.append(("tie", "nmos"))
                sequence.append(("bank", entry))
            sides.append(sequence)
        items += list(reversed(sides[0])) + [("bank", entry) for entry in centre] + sides[1]
        items.append(("tie", "nmos"))

    # input pair, ABBA and BAAB
    segment = a.ng // 4
    for pattern in ("ABBA", "BAAB"):
        items.append(("pair", pattern))
    items.append(("tie", "nmos"))
    items.append(("well", None))

    # load and second stage
    items.append(("tie", "pmos"))
    items.append(("load", None))
    m6 = design.second
    m6_rows = math.ceil(m6.ng / capacity(m6.l, target))
    for count in split(m6.ng, m6_rows):
        items.append(("second", count))
    items.append(("tie", "pmos"))

    def specification(kind, detail):
        if kind == "bank":
            device, count = detail
            diffusions = [device.source if k % 2 == 0 else device.drain for k in range(count + 1)]
            return "nmos", device.l, device.finger, [device.gate] * count, diffusions, [device.source, device.drain], [device.gate]
        if kind == "pair":
            devices = {"A": a, "B": b}
            gates, diffusions = [], [a.source]
            for letter in detail:
                for k in range(segment):
                    gates.append(devices[letter].gate)
                    diffusions.append(devices[letter].drain if k % 2 == 0 else a.source)
            # The second row swaps the track order, so each side has the near track once.
            drains, inputs = [a.drain, b.drain], [a.gate, b.gate]
            if detail[0] == "B":
                drains, inputs = drains[::-1], inputs[::-1]
            return "nmos", a.l, a.finger, gates, diffusions, [VSS, a.source, *drains], inputs
        if kind == "load":
            p, q = design.load
            if (p.finger, p.l, p.ng) != (q.finger, q.l, q.ng) or p.ng % 2 or p.source != q.source:
                raise LayoutFailure("the load must be two equal devices in an even number of fingers")
            devices = {"A": p, "B": q}
            gates, diffusions = [], [p.source]
            for letter in interdigitate(p.ng // 2):
                gates += [devices[letter].gate] * 2
                diffusions += [devices[letter].drain, p.source]
            return "pmos", p.l, p.finger, gates, diffusions, [p.source, p.drain, q.drain], sorted({p.gate, q.gate})
        diffusions = [m6.source if k % 2 == 0 else m6.drain for k in range(detail + 1)]
        return "pmos", m6.l, m6.finger, [m6.gate] * detail, diffusions, [m6.source, m6.drain], [m6.gate]

    specs = [(kind, specification(kind, detail) if kind not in ("tie", "well") else detail) for kind, detail in items]
    widths = [active_length(len(spec[3]), spec[1]) + 2 * (DUMMY_GAP + active_length(1, spec[1]))
              for kind, spec in specs if kind not in ("tie", "well")]
    half = max(widths) / 2 + 0.6
    x_centre = x_left + half
    left, right = x_left, x_left + 2 * half

    roles = {"pair": f"input pair ({a.name[1:]}, {b.name[1:]})",
             "load": f"load ({design.load[0].name[1:]}, {design.load[1].name[1:]})",
             "second": design.second.name[1:]}
    rows, straps, y, previous = [], [], y0, None
    well_bottom = None
    labels = []  # (role, bottom, top) of each placed row, for the picture
    for (kind, spec), (_, detail) in zip(specs, items):
        if kind == "well":
            # The ntap1 PCell draws nBuLay, which keeps 1 um from N+ outside the well (NBL.e).
            y += 1.0
            well_bottom = y
            y += 0.5
            previous = None
            continue
        if kind == "tie":
            y += TIE_CLEAR if previous == "row" else 0
            straps.append((VSS if spec == "nmos" else VDD, tie_row(canvas, spec, left, right, y)))
            y += 1.0 + TIE_CLEAR
            previous = "tie"
            continue
        device_kind, length, width, gates, diffusions, sd_nets, gate_nets = spec
        span = active_length(len(gates), length)
        depth = 0.47 + PITCH * (len(gate_nets) - 1)
        y += depth + (ROW_CLEAR if previous == "row" else 0)
        placed = row(canvas, device_kind, length, width, gates, diffusions, x_centre - span / 2, y, sd_nets, gate_nets)
        rows.append(placed)
        labels.append((bank_role(design, detail[0]) if kind == "bank" else roles[kind], y - depth, placed.top))
        y = placed.top
        previous = "row"
    top = y
    canvas.box("NWell", left - 0.5, well_bottom, right + 0.5, top + 0.3)
    # Rows of one role next to each other (across a tie row between them) make one group.
    merged = []
    for role, bottom, row_top in labels:
        if merged and merged[-1][0] == role and bottom - merged[-1][2] < 3.0:
            merged[-1][2] = row_top
        else:
            merged.append([role, bottom, row_top])
    for role, bottom, row_top in merged:
        canvas.group(role, left, bottom, right, row_top)
    return Column(rows, straps, left, right, top)


def bank_role(design, device):
    """The name of a bank row in the picture. The tail and ibp diode rows are too thin to name one
    by one, so they share a name, as the README's group does."""
    if device.drain == "out":
        return f"sink ({device.name[1:]})"
    members = [d for _, diodes, others in design.banks for d in diodes + others if device in diodes + others]
    tails = [d.name[1:] for d in members if d.drain == design.pair[0].source]
    diodes = [d.name[1:] for d in members if d.drain == d.gate]
    if device.drain == device.gate or device.drain == design.pair[0].source:
        return f"tail ({', '.join(tails)}) and ibp diode ({', '.join(diodes)})"
    return device.name[1:]


# PASSIVES
def resistor(canvas, width, length, x, y):
    """A straight rppd strip along x from x, its body from y to y + width; returns its two terminals."""
    cell = canvas.pcell("rppd", w=text_um(width), l=text_um(length), b="0")
    origin = x + length + 0.61
    canvas.place(cell, origin, y, rotation=1)
    return (snap(origin - length - 0.28), snap(y + width / 2)), (snap(origin + 0.28), snap(y + width / 2))


def capacitor(canvas, device, x, y):
    canvas.place(canvas.pcell("cmim", w=text_um(device.w), l=text_um(device.l)), x + 0.6, y + 0.6)
    return x, y, x + device.w + 1.2, y + device.l + 1.2


# ASSEMBLY
STRAP = 2.5  # supply straps along the bottom and top edges
BUS = 0.8  # Metal3 bus pitch
SUPPLY = 2.0  # supply strap width on Metal3


def bus_line(canvas, x, levels, width=0.38):
    canvas.vwire(2, x, min(levels) - 0.2, max(levels) + 0.2, width)


@dataclass
class Buses:
    x: dict  # net: x of its Metal3 bus
    levels: dict  # net: [y of each connection]


def column_buses(canvas, design, column, array, left_nets):
    """Every track of the OTA column to its bus: signals left, out and the supplies right."""
    x = {net: column.left - 0.8 - k * BUS for k, net in enumerate(left_nets)}
    x["out"] = column.right + 0.8
    x[VSS] = column.right + 1.6 + SUPPLY / 2
    x[VDD] = x[VSS] + SUPPLY + 0.6
    levels = {net: [] for net in x}
    levels[design.diode.gate] = [array.ibz_span[1]]
    for placed in column.rows:
        for key, level in placed.tracks.items():
            net = key.split(":")[-1]
            if net in left_nets:
                canvas.hwire(1, x[net] - 0.25, placed.left, level, TRACK)
                canvas.via(x[net], level, 1, 2)
            elif net == "out":
                canvas.hwire(1, placed.right, x[net] + 0.25, level, TRACK)
                canvas.via(x[net], level, 1, 2)
            elif net in (VSS, VDD):
                canvas.hwire(1, placed.right, x[net] + SUPPLY / 2 - 0.1, level, TRACK)
                canvas.via(x[net], level, 1, 2, cols=3)
            elif net == design.diode.gate:
                # A sink mirrored from the DAC's diode takes its gate from the array's ibz bus.
                canvas.hwire(1, array.ibz_x - 0.2, placed.left, level, TRACK)
            else:
                raise LayoutFailure(f"no bus for the net {net} of the OTA column")
            levels[net].append(level)
    for net, level in column.straps:
        canvas.hwire(1, column.right, x[net] + SUPPLY / 2 - 0.1, level, 0.38)
        canvas.via(x[net], level, 1, 2, cols=3)
        levels[net].append(level)
    return Buses(x, levels)


def passives(canvas, design, column, buses, x):
    """Cc beside the first-stage output, Rz under it, Rf folded in two strips near out and pd."""
    cc, rz, rf = design.cc, design.rz, design.rf
    half = snap(rf.l / 2)
    if abs(2 * half - rf.l) > 1e-6:
        raise LayoutFailure(f"Rf of {rf.l:g} um does not fold into two strips on the {GRID} um grid")
    out_level = min(buses.levels["out"])
    rf_a = out_level + 1.2
    rf_b = rf_a + rf.w + 1.0
    rz_y = rf_b + rf.w + 1.0
    stack_x, px = x, x + 2.6
    plate = capacitor(canvas, cc, px, max(column.top - cc.l - 1.2, rz_y + rz.w + 1.5))

    # top plate: the second stage's gate track, up to TopMetal1
    key = f"gate:{design.second.gate}"
    feeder = max((placed for placed in column.rows if key in placed.tracks), key=lambda placed: placed.tracks[key])
    level = feeder.tracks[key]
    if not plate[1] + 2.0 < level < plate[3] - 2.0:
        raise LayoutFailure("the first-stage output track does not reach the capacitor's plate")
    canvas.hwire(1, feeder.right, stack_x + 0.25, level, TRACK)
    canvas.via(stack_x, level, 1, 5)
    canvas.box("TopMetal1", stack_x - 0.82, level - 1.0, px + 2.6, level + 1.0)

    # Rf in two strips joined at their left ends; out and pd at the right
    fold_a, out_end = resistor(canvas, rf.w, half, px, rf_a)
    fold_b, pd_end = resistor(canvas, rf.w, half, px, rf_b)
    canvas.box("Metal1", fold_a[0] - 0.15, fold_a[1], fold_a[0] + 0.15, fold_b[1])
    comp_end, rz_out = resistor(canvas, rz.w, rz.l, out_end[0] - rz.l - 0.89, rz_y)
    canvas.group("Cc", *plate)
    canvas.group("Rf, two strips", fold_a[0], rf_a, out_end[0], rf_b + rf.w)
    canvas.group("Rz", comp_end[0], rz_y, rz_out[0], rz_y + rz.w)
    right = max(plate[2], out_end[0] + 0.5) + 1.0

    # out joins the two strips' ends on Metal3 and leaves on Metal4
    canvas.via(*out_end, 0, 2)
    canvas.via(*rz_out, 0, 2)
    canvas.vwire(2, out_end[0], out_level - 0.2, rz_out[1] + 0.2, 0.38)
    canvas.via(out_end[0], out_level, 2, 3)
    canvas.via(buses.x["out"], out_level, 2, 3)
    canvas.hwire(3, buses.x["out"] - 0.25, right, out_level, TRACK)

    # comp: Rz's far end up to the bottom plate on Metal5
    canvas.via(*comp_end, 0, 4)
    canvas.box("Metal5", comp_end[0] - 0.31, comp_end[1], comp_end[0] + 0.31, plate[1] + 1.0)
    canvas.via(*pd_end, 0, 1)
    canvas.hwire(1, pd_end[0] - 0.25, right, pd_end[1], TRACK)
    pins = {"out": (3, right - 0.5, out_level - TRACK / 2, right, out_level + TRACK / 2),
            "pd": (1, right - 0.5, pd_end[1] - TRACK / 2, right, pd_end[1] + TRACK / 2)}
    return right, plate[3], pins


def draw(canvas, design):
    base = STRAP + 1.5
    ibz = design.diode.gate
    pins = {}

    # DAC array, its group tracks and the switches beside it, away from the pair
    groups = sorted(design.units, key=lambda net: (len(design.units[net]), net))
    x0 = 17.5
    track_xs = {net: x0 - 1.0 - k * BUS for k, net in enumerate(groups)}
    array = dac_array(canvas, design, x0, base, track_xs)
    switch_base = (array.bottom + array.top) / 2 - len(groups) * SLICE / 2
    switches = switch_column(canvas, design, switch_base)
    canvas.group(f"DAC units and ibz diode ({design.diode.name[1:]})",
                 array.left, array.bottom, array.right, array.top)
    canvas.group("switches and kit inverters", 0.5, switch_base, switches.right, switch_base + len(groups) * SLICE)
    if switches.right > min(track_xs.values()) - 0.5:
        raise LayoutFailure("the switch column runs into the group tracks")
    for net, x in track_xs.items():
        sx, sy = switches.groups[net]
        canvas.hwire(3, sx - 0.145, x + 0.25, sy, TRACK)
        canvas.via(x, sy, 2, 3)
        bus_line(canvas, x, array.jogs[net] + [sy])

    # OTA column; its signal buses sit between it and the array
    a, b = design.pair
    bank_gates = [gate for gate, _, _ in design.banks if gate != ibz]
    left_nets = [a.source, *bank_gates, a.gate, b.gate, a.drain, b.drain]
    column = ota_column(canvas, design, array.right + 1.5 + len(left_nets) * BUS, base)
    buses = column_buses(canvas, design, column, array, left_nets)

    # first-stage outputs from the switches, across the array on Metal4
    high = max(y for _, y in switches.groups.values()) + 1.0
    crossing = [net for net in sorted(switches.lines) if net in left_nets]
    for k, net in enumerate(crossing):
        y = high + k * 0.6
        canvas.hwire(3, switches.lines[net] - 0.25, buses.x[net] + 0.25, y, TRACK)
        canvas.via(switches.lines[net], y, 2, 3)
        canvas.via(buses.x[net], y, 2, 3)
        switches.spans[net].append(y)
        buses.levels[net].append(y)

    right, plate_top, passive_pins = passives(canvas, design, column, buses, buses.x[VDD] + SUPPLY / 2 + 1.2)
    pins.update(passive_pins)

    # supply straps along the bottom and top edges
    top = max(array.top, column.top, plate_top, max(max(ys) for ys in switches.spans.values())) + 1.0
    height = top + STRAP
    canvas.box("Metal2", 0, 0, right, STRAP)
    canvas.box("Metal2", 0, top, right, height)
    canvas.vwire(2, buses.x[VSS], STRAP / 2, max(buses.levels[VSS]) + 0.2, SUPPLY)
    canvas.via(buses.x[VSS], STRAP / 2, 1, 2, cols=4, rows=4)
    canvas.vwire(2, buses.x[VDD], min(buses.levels[VDD]) - 0.2, top + STRAP / 2, SUPPLY)
    canvas.via(buses.x[VDD], top + STRAP / 2, 1, 2, cols=4, rows=4)
    for net, (x, ys) in switches.rails.items():
        if net == VSS:
            canvas.vwire(2, x, STRAP / 2, max(ys) + 0.4, 0.8)
            canvas.via(x, STRAP / 2, 1, 2, rows=3)
        else:
            canvas.vwire(2, x, min(ys) - 0.4, top + STRAP / 2, 0.8)
            canvas.via(x, top + STRAP / 2, 1, 2, rows=3)
    for net, x in switches.lines.items():
        ys = switches.spans[net]
        if net == VDD:
            canvas.vwire(2, x, min(ys) - 0.2, top + STRAP / 2, 0.38)
            canvas.via(x, top + STRAP / 2, 1, 2, rows=3)
        elif net == VSS:
            canvas.vwire(2, x, STRAP / 2, max(ys) + 0.2, 0.38)
            canvas.via(x, STRAP / 2, 1, 2, rows=3)
        else:
            bus_line(canvas, x, ys)
    canvas.box("Metal1", array.vss_bar[0], STRAP / 2 - 0.6, array.vss_bar[1], array.bottom + 0.5)
    canvas.via((array.vss_bar[0] + array.vss_bar[1]) / 2, STRAP / 2, 0, 1, cols=2, rows=3)

    # signal buses and the ports that leave them: the first-stage outputs at the top, the rest at the bottom
    for net in left_nets:
        x, ys = buses.x[net], buses.levels[net]
        if net not in PORTS:
            bus_line(canvas, x, ys)
        elif net in crossing:
            canvas.vwire(2, x, min(ys) - 0.2, height, 0.38)
            pins[net] = (2, x - 0.19, height - 0.5, x + 0.19, height)
        else:
            canvas.vwire(2, x, 0, max(ys) + 0.2, 0.38)
            pins[net] = (2, x - 0.19, 0, x + 0.19, 0.5)
    bus_line(canvas, buses.x["out"], buses.levels["out"])
    canvas.vwire(1, array.ibz_x, array.bottom - 0.5, max(buses.levels[ibz]) + 0.2, 0.4)
    canvas.via(array.ibz_x, array.bottom - 0.5, 1, 2)
    canvas.vwire(2, array.ibz_x, 0, array.bottom - 0.5, 0.38)
    pins[ibz] = (2, array.ibz_x - 0.19, 0, array.ibz_x + 0.19, 0.5)
    for net, level in switches.codes.items():
        pins[net] = (1, 0, level - TRACK / 2, 0.5, level + TRACK / 2)
    pins[VSS] = (1, 0, 0, 2.0, STRAP)
    pins[VDD] = (1, 0, top, 2.0, height)
    missing = set(PORTS) - set(pins)
    if missing:
        raise LayoutFailure(f"no pin drawn for {' '.join(sorted(missing))}")
    for net in PORTS:
        metal, *box = pins[net]
        canvas.pin(net, metal, *box)
    return right, height


# OUTPUTS
PICTURE_WIDTH = 1000  # pixels
LABEL_COLOUR = "#ffffff"
LEGEND_LINE = 5.0  # um of picture height for each line of the legend below the layout


def scale_length(width_um):
    """A round length of at most an eighth of the picture's width, in um."""
    target = width_um / 8
    step = 10 ** math.floor(math.log10(target))
    return max(factor * step for factor in (1, 2, 5) if factor * step <= target)


def label(view, text, x, y, xalign=pya.Annotation.AlignCenter):
    """A text alone: a ruler of no length shows its label and nothing else."""
    note = pya.Annotation()
    note.p1 = note.p2 = pya.DPoint(x, y)
    note.style = pya.Annotation.StyleLine
    note.outline = pya.Annotation.OutlineDiag
    note.fmt = text
    note.main_position = pya.Annotation.PositionP1
    note.main_xalign = xalign
    note.main_yalign = pya.Annotation.AlignCenter
    view.insert_annotation(note)


def annotate(view, groups, box, legend_lines):
    """Numbered group outlines, a legend of their names below the layout and a scale bar, as
    rulers on the view: they are drawn on the picture only and never enter the layout."""
    view.set_config("ruler-color", LABEL_COLOUR)
    view.set_config("ruler-halo", "true")
    names = []
    for name, area in groups:
        if name not in names:
            names.append(name)
        outline = pya.Annotation()
        outline.p1, outline.p2 = area.p1, area.p2
        outline.style = pya.Annotation.StyleLine
        outline.outline = pya.Annotation.OutlineBox
        outline.fmt = outline.fmt_x = outline.fmt_y = ""
        view.insert_annotation(outline)
        label(view, str(names.index(name) + 1), area.center().x, area.center().y)
    per_line = math.ceil(len(names) / legend_lines)
    step = (box.width() - 4.0) / per_line
    for k, name in enumerate(names):
        line, column = divmod(k, per_line)
        label(view, f"{k + 1} {name}", box.left + 2.0 + column * step, box.bottom - LEGEND_LINE * (line + 0.6),
              pya.Annotation.AlignLeft)
    length = scale_length(box.width())
    y = box.bottom - LEGEND_LINE * (legend_lines + 0.5)
    bar = pya.Annotation()
    bar.p1, bar.p2 = pya.DPoint(box.right - 2.0 - length, y), pya.DPoint(box.right - 2.0, y)
    bar.style = pya.Annotation.StyleRuler
    bar.outline = pya.Annotation.OutlineDiag
    bar.fmt = f"{length:g} um"
    view.insert_annotation(bar)


def picture(path, groups=()):
    view = pya.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("grid-visible", "false")
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    if groups:
        lines = 4
        annotate(view, groups, box, lines)
        box = pya.DBox(box.left, box.bottom - LEGEND_LINE * (lines + 1.2), box.right, box.top)
    view.zoom_box(box)
    view.save_image(path, PICTURE_WIDTH, max(100, round(PICTURE_WIDTH * box.height() / box.width())))


def main():
    if not os.environ.get("PDK_ROOT"):
        raise LayoutFailure("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    if not os.path.isdir(KIT):
        raise LayoutFailure(f"PDK_ROOT={os.environ['PDK_ROOT']} holds no IHP SG13G2 kit; searched {KIT}")

    # An old GDS must not outlive a failed run, since signoff would judge it.
    if os.path.exists(GDS):
        os.remove(GDS)
        print(f"removed the old {os.path.relpath(GDS, ROOT)}")
    design = derive(read_core())
    canvas = Canvas()
    width, height = draw(canvas, design)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    canvas.layout.write(GDS)
    os.makedirs(os.path.dirname(PICTURE), exist_ok=True)
    picture(PICTURE, canvas.groups)
    inverters = len(design.inverters)
    print(f"core: {width:.2f} um x {height:.2f} um = {width * height:.0f} um2")
    print(f"netlist: {len(design.devices) - inverters} devices and {inverters} sg13g2_inv_1")
    print("placed: " + ", ".join(f"{count} {kind}" for kind, count in sorted(canvas.counts.items())))
    print(f"wrote {os.path.relpath(GDS, ROOT)} and {os.path.relpath(PICTURE, ROOT)}")

    sys.path.insert(0, ROOT)
    from layout import rules
    try:
        result = rules.measure(GDS)
    except rules.LayoutError as error:
        raise LayoutFailure(f"layout.rules cannot measure the GDS: {error}") from None
    for line in rules.report_lines(result):
        print(line)
    if not result.met:
        raise LayoutFailure("the layout breaks LU.b or a wide-line space, as measured above")


try:
    main()
except LayoutFailure as error:
    print(f"layout/core.py: {error}", file=sys.stderr)
    sys.exit(1)
