#!/usr/bin/env python3
# kc_opamp layout

import argparse
import os
import re
import sys
from dataclasses import dataclass, field

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "MIM": (36, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_LAYERS = {"Metal1": (8, 2, 25), "Metal2": (10, 2, 25), "Metal3": (30, 2, 25)}
METAL = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

PORTS = ["vdda", "vss", "ibias", "inp", "inn", "out"]
PMOS, NMOS = "sg13_hv_pmos", "sg13_hv_nmos"
TOPOLOGY = {
    "xm1": (["d1", "inn", "tail", "tail"], PMOS),
    "xm2": (["d2", "inp", "tail", "tail"], PMOS),
    "xm3": (["d1", "d1", "vss", "vss"], NMOS),
    "xm4": (["d2", "d1", "vss", "vss"], NMOS),
    "xm5": (["tail", "ibias", "vdda", "vdda"], PMOS),
    "xm6": (["out", "d2", "vss", "vss"], NMOS),
    "xm7": (["out", "ibias", "vdda", "vdda"], PMOS),
    "xm8": (["ibias", "ibias", "vdda", "vdda"], PMOS),
    "xrz": (["d2", "cz", "vss"], "rppd"),
    "xcc": (["cz", "out"], "cap_cmim"),
}

# Drawing rules of this core, in nm. Spaces are kept above the kit's minimum
# so that the wide-line rules (0.22 um on Metal1, 0.24 um above) hold as well.
GRID = 5
RING = 1000                 # tie ring width, also the ntap1 width that NBL.a needs
RING_GAP = 400              # Activ gap at ring corners
RING_CLEAR = 800            # content to ring
WELL = 700                  # n-well beyond its tie ring (NW.e1)
LEVEL0, LEVEL_PITCH = 450, 600
TRACK0, TRACK_PITCH = 550, 600
STRAP = 260                 # Metal1 gate strap
TRACK = 300                 # Metal2 track
WIRE = 300                  # Metal2 and Metal3 wires
ISLAND_GAP = 700
GROUP_GAP = 1200
NP_GAP = 1600               # NMOS ring to pair ring
PP_GAP = 4000               # pair ring to bias ring (n-wells and buried layers on different nets)
PAIR_DX = 300               # d1 and d2 riser offset from the axis, a pitch inside the mirror gate riser
TRUNK_CLEAR = 1200
COLUMN_CLEAR = 1500
RZ_GAP = 1000               # poly space between rppd segments
CAP_GAP = 2000


# Netlist

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise SystemExit(f"error: cannot read the value '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_netlist(path, cell="kc_opamp"):
    try:
        raw_lines = open(path).read().splitlines()
    except OSError as error:
        raise SystemExit(f"error: cannot read {path} ({error.strerror})") from None

    # join continuations and drop comments
    lines = []
    for raw in raw_lines:
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    body, ports = None, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == cell:
            body, ports = [], words[2:]
        elif words[0] == ".ends" and body is not None:
            break
        elif body is not None:
            body.append(words)
    if body is None:
        raise SystemExit(f"error: {path} holds no subcircuit {cell}")
    devices = {}
    for words in body:
        if words[0] not in TOPOLOGY:
            print(f"note: {words[0]} is not drawn")
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        devices[words[0]] = {"nodes": nodes[:-1], "model": nodes[-1],
                             "params": {key: parse_value(value) for key, value in params.items()}}
    return ports, devices


def check_topology(ports, devices):
    if ports != PORTS:
        raise SystemExit(f"error: kc_opamp ports are {ports}, the layout draws {PORTS}")
    for name, (nodes, model) in TOPOLOGY.items():
        device = devices.get(name)
        if device is None:
            raise SystemExit(f"error: kc_opamp has no {name}")
        if device["model"] != model or device["nodes"] != nodes:
            raise SystemExit(f"error: {name} is {device['nodes']} {device['model']}, the layout draws {nodes} {model}")
    for a, b in (("xm1", "xm2"), ("xm3", "xm4")):
        if devices[a]["params"] != devices[b]["params"]:
            raise SystemExit(f"error: {a} and {b} differ in size, the layout matches them finger for finger")


def snap(metres, step=GRID):
    return int(round(metres * 1e9 / step)) * step


@dataclass
class Mos:
    name: str
    finger: int
    length: int
    ng: int


def mos_size(devices, name):
    params = devices[name]["params"]
    ng = int(round(params.get("ng", 1)))
    if ng < 1:
        raise SystemExit(f"error: {name} has ng={ng}")
    finger = params["w"] / ng
    finger_nm = snap(finger, 10 if finger < 0.3e-6 else GRID)
    length_nm = snap(params["l"])
    for what, drawn, value in (("finger width", finger_nm, finger), ("l", length_nm, params["l"])):
        if abs(drawn - value * 1e9) > 0.01:
            print(f"note: {name} {what} {value * 1e6:.4f} um is drawn as {drawn / 1000:.3f} um on the grid")
    return Mos(name, finger_nm, length_nm, ng)


def on_grid(nm):
    return nm - nm % GRID


def um(nm):
    return f"{nm / 1000:.3f}u"


# Canvas

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("kc_opamp")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cache = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def hwire(self, layer, x0, x1, y, width):
        self.box(layer, min(x0, x1) - width // 2, y - width // 2, max(x0, x1) + width // 2, y + width // 2)

    def vwire(self, layer, x, y0, y1, width):
        self.box(layer, x - width // 2, min(y0, y1) - width // 2, x + width // 2, max(y0, y1) + width // 2)

    def stack(self, x, y, low, high, pad_low=False, pad_high=False):
        for level in range(low, high + 1):
            if low < level < high or (level == low and pad_low) or (level == high and pad_high):
                half = 160 if level == 1 else 200
                self.box(METAL[level], x - half, y - half, x + half, y + half)
        for level in range(low, high):
            self.box(f"Via{level}", x - 95, y - 95, x + 95, y + 95)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"error: the kit's library has no PCell {name}")
            self.cache[key] = cell
        return self.cache[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    def shapes_of(self, cell, layer):
        return sorted((shape.bbox() for shape in cell.each_shape(self.layout.layer(*LAYERS[layer]))),
                      key=lambda box: (box.left, box.bottom))

    def label(self, metal, net, x, y):
        layer, pin, text = PIN_LAYERS[metal]
        self.top.shapes(self.layout.layer(layer, pin)).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
        self.top.shapes(self.layout.layer(layer, text)).insert(db.Text(net, db.Trans(x, y)))


# Transistor rows

@dataclass
class Finger:
    device: str
    gate: str
    source: str
    drain: str

    @property
    def dummy(self):
        return self.device == "dummy"


@dataclass
class Group:
    mos: Mos
    fingers: list
    islands: list = field(default_factory=list)


def chain(fingers, supply):
    """Order the strips so that neighbours share diffusion, breaking it as seldom as possible.

    A break beside a dummy costs less than one between two active fingers, so that the matched
    fingers stay on one diffusion and a dummy that cannot share moves to an island of its own.
    """
    def cost_break(before, after):
        return 0.4 if before.dummy or after.dummy else 1.0

    def cost_start(net):
        return 0.02 if net != supply else 0.0

    def cost_end(net):
        return 0.01 if net != supply else 0.0

    def ends(finger):
        return list(dict.fromkeys((finger.source, finger.drain)))

    states = [{}]
    for start in ends(fingers[0]):
        right = fingers[0].drain if start == fingers[0].source else fingers[0].source
        states[0][right] = (cost_start(start), None, start, True)
    for index, finger in enumerate(fingers[1:], 1):
        current = {}
        for net, (cost, _, _, _) in states[index - 1].items():
            options = []
            if net in (finger.source, finger.drain):
                options.append((cost, net, False))
            for start in ends(finger):
                options.append((cost + cost_break(fingers[index - 1], finger) + cost_end(net) + cost_start(start), start, True))
            for total, left, broken in options:
                right = finger.drain if left == finger.source else finger.source
                if right not in current or total < current[right][0]:
                    current[right] = (total, net, left, broken)
        states.append(current)
    last = min(states[-1], key=lambda net: states[-1][net][0] + cost_end(net))
    steps = []
    net = last
    for index in range(len(fingers) - 1, -1, -1):
        _, previous, left, broken = states[index][net]
        steps.append((left, net, broken))
        net = previous
    steps.reverse()
    islands = []
    for finger, (left, right, broken) in zip(fingers, steps):
        if broken:
            islands.append({"fingers": [], "strips": [left]})
        islands[-1]["fingers"].append(finger)
        islands[-1]["strips"].append(right)
    return islands


class MosRow:
    """One row of transistors in a tie ring, gates on one side and drain tracks on the other."""

    def __init__(self, canvas, name, kind, ring_net, gate_side, gate_nets, track_nets, groups):
        self.canvas, self.name, self.kind = canvas, name, kind
        self.ring_net, self.g = ring_net, gate_side
        self.gate_nets, self.track_nets = gate_nets, track_nets
        self.groups = groups
        self.origin = (0, 0)
        self.track_taps = {net: [] for net in track_nets}
        self.gate_taps = {net: [] for net in gate_nets}
        self.risers = []
        self.fingers = []
        self.strips = []
        cursor = 0
        for number, group in enumerate(groups):
            if number:
                cursor += GROUP_GAP - ISLAND_GAP
            for island in chain(group.fingers, ring_net):
                count = len(island["fingers"])
                cell = canvas.pcell("pmosHV" if kind == "pmos" else "nmosHV",
                                    {"w": um(group.mos.finger * count), "l": um(group.mos.length), "ng": str(count)})
                active = max(canvas.shapes_of(cell, "Activ"), key=lambda box: box.area())
                polys = canvas.shapes_of(cell, "GatPoly")
                metals = canvas.shapes_of(cell, "Metal1")
                if len(polys) != count or len(metals) != count + 1:
                    raise SystemExit(f"error: {cell.name} has {len(polys)} gates and {len(metals)} strips")
                x = cursor - active.left
                y = -active.top if gate_side > 0 else -active.bottom
                island.update(cell=cell, x=x, y=y, active=active.moved(db.Vector(x, y)))
                for finger, poly in zip(island["fingers"], polys):
                    self.fingers.append((finger, poly.moved(db.Vector(x, y)), group))
                for net, metal in zip(island["strips"], metals):
                    self.strips.append((net, metal.moved(db.Vector(x, y))))
                group.islands.append(island)
                cursor = x + active.right + ISLAND_GAP
        actives = [island["active"] for group in groups for island in group.islands]
        self.x0 = min(box.left for box in actives)
        self.x1 = max(box.right for box in actives)
        self.track_edge = min(box.bottom for box in actives) if gate_side > 0 else max(box.top for box in actives)
        self.dummy_level = len(gate_nets)
        gate_end = self.level_y(self.dummy_level) + gate_side * (STRAP // 2 + RING_CLEAR)
        track_end = self.track_y(len(track_nets) - 1) - gate_side * (TRACK // 2 + RING_CLEAR)
        self.inner = db.Box(self.x0 - RING_CLEAR, min(gate_end, track_end), self.x1 + RING_CLEAR, max(gate_end, track_end))
        self.outer = self.inner.enlarged(RING, RING)

    # local geometry

    def level_y(self, level):
        return self.g * (LEVEL0 + level * LEVEL_PITCH)

    def track_y(self, index):
        return self.track_edge - self.g * (TRACK0 + index * TRACK_PITCH)

    def group_center(self, number):
        boxes = [island["active"] for island in self.groups[number].islands]
        return on_grid((min(box.left for box in boxes) + max(box.right for box in boxes)) // 2)

    def gate_fingers(self, net):
        return sorted(on_grid(poly.center().x) for finger, poly, _ in self.fingers if finger.gate == net and not finger.dummy)

    def pitch(self, net):
        group = next(group for finger, _, group in self.fingers if finger.gate == net and not finger.dummy)
        return group.mos.length + 380

    # placement in the top cell

    def place(self, x, y):
        self.origin = (x, y)

    def top(self, x, y):
        return x + self.origin[0], y + self.origin[1]

    def bbox(self):
        return self.outer.moved(db.Vector(*self.origin))

    def track_tap(self, net, x_top):
        x = x_top - self.origin[0]
        self.track_taps[net].append(x)
        return self.top(x, self.track_y(self.track_nets.index(net)))

    def gate_tap(self, net, end):
        """A point on the gate strap half a pitch beyond its first or last finger, clear of the contacts."""
        xs = self.gate_fingers(net)
        step = on_grid(self.pitch(net) // 2)
        x = xs[0] - step if end == "left" else xs[-1] + step
        self.gate_taps[net].append(x)
        return self.top(x, self.level_y(self.gate_nets.index(net)))

    def ring_point(self, side, x_top=None, y_top=None):
        box = self.bbox()
        if side in ("top", "bottom"):
            y = box.top - RING // 2 if side == "top" else box.bottom + RING // 2
            return (x_top if x_top is not None else on_grid(box.center().x)), y
        x = box.left + RING // 2 if side == "left" else box.right - RING // 2
        return x, (y_top if y_top is not None else on_grid(box.center().y))

    def link(self, net, end="left"):
        """Join a gate strap to the drain track of the same net with a Metal3 riser."""
        x, y_gate = self.gate_tap(net, end)
        _, y_track = self.track_tap(net, x)
        self.risers.append((x, y_gate, y_track))

    # drawing

    def draw(self):
        canvas = self.canvas
        ox, oy = self.origin
        for group in self.groups:
            for island in group.islands:
                canvas.place(island["cell"], island["x"] + ox, island["y"] + oy)

        # strips to ring or tracks
        ring_edge = (self.inner.bottom if self.g > 0 else self.inner.top) + oy
        for net, metal in self.strips:
            x = metal.center().x + ox
            edge = (metal.bottom if self.g > 0 else metal.top) + oy
            if net == self.ring_net:
                canvas.box("Metal1", metal.left + ox, edge, metal.right + ox, ring_edge - self.g * (RING // 2))
                continue
            if net not in self.track_nets:
                raise SystemExit(f"error: row {self.name} has no track for {net}")
            y = self.track_y(self.track_nets.index(net)) + oy
            canvas.box("Metal1", metal.left + ox, edge, metal.right + ox, y)
            canvas.stack(x, y, 1, 2, pad_low=True)
            self.track_taps[net].append(x - ox)

        # drain tracks
        for index, net in enumerate(self.track_nets):
            xs = self.track_taps[net]
            if xs:
                grow = max(0, 300 - (max(xs) - min(xs))) // 2
                canvas.hwire("Metal2", min(xs) - grow + ox, max(xs) + grow + ox, self.track_y(index) + oy, TRACK)

        # gates, contacts and straps
        ring_gate = (self.inner.top if self.g > 0 else self.inner.bottom) + oy
        for finger, poly, _ in self.fingers:
            level = self.dummy_level if finger.dummy else self.gate_nets.index(finger.gate)
            y = self.level_y(level) + oy
            x = on_grid(poly.center().x) + ox
            end = (poly.top if self.g > 0 else poly.bottom) + oy
            canvas.box("GatPoly", poly.left + ox, end, poly.right + ox, y + self.g * 150)
            canvas.box("Cont", x - 80, y - 80, x + 80, y + 80)
            if finger.dummy:
                canvas.box("Metal1", x - STRAP // 2, y - self.g * STRAP // 2, x + STRAP // 2, ring_gate + self.g * (RING // 2))
        for index, net in enumerate(self.gate_nets):
            xs = self.gate_fingers(net) + self.gate_taps[net]
            y = self.level_y(index) + oy
            canvas.box("Metal1", min(xs) + ox - 150, y - STRAP // 2, max(xs) + ox + 150, y + STRAP // 2)
            for x in self.gate_taps[net]:
                canvas.stack(x + ox, self.level_y(index) + oy, 1, 2, pad_high=True)

        # risers from straps to tracks
        for x, y_gate, y_track in self.risers:
            canvas.vwire("Metal3", x, y_gate, y_track, WIRE)
            canvas.stack(x, y_gate, 2, 3)
            canvas.stack(x, y_track, 2, 3)

        self.draw_ring()

    def draw_ring(self):
        canvas, box = self.canvas, self.bbox()
        tap = "ntap1" if self.kind == "pmos" else "ptap1"
        width, height = box.width(), box.height()
        side = height - 2 * RING - 2 * RING_GAP
        pieces = [
            ({"w": um(width), "l": um(RING)}, box.left, box.bottom),
            ({"w": um(width), "l": um(RING)}, box.left, box.top - RING),
            ({"w": um(RING), "l": um(side)}, box.left, box.bottom + RING + RING_GAP),
            ({"w": um(RING), "l": um(side)}, box.right - RING, box.bottom + RING + RING_GAP),
        ]
        for params, x, y in pieces:
            canvas.place(canvas.pcell(tap, params), x, y)
        inner = box.enlarged(-RING, -RING)
        for x0, y0, x1, y1 in ((box.left, box.bottom, box.right, inner.bottom), (box.left, inner.top, box.right, box.top),
                               (box.left, box.bottom, inner.left, box.top), (inner.right, box.bottom, box.right, box.top)):
            canvas.box("Metal1", x0, y0, x1, y1)
        if self.kind == "pmos":
            implant = db.Box()
            for group in self.groups:
                for island in group.islands:
                    for shape in self.canvas.shapes_of(island["cell"], "pSD"):
                        implant += shape.moved(db.Vector(island["x"] + self.origin[0], island["y"] + self.origin[1]))
            canvas.box("pSD", implant.left, implant.bottom, implant.right, implant.top)
            well = box.enlarged(WELL, WELL)
            canvas.box("NWell", well.left, well.bottom, well.right, well.top)


# Core

def transistor_rows(canvas, size):
    # lay out the NMOS row, mirror interdigitated and then M6
    mirror = size["xm3"]
    pattern = ("xm3", "xm4", "xm4", "xm3") * mirror.ng
    tie = Finger("dummy", "vss", "vss", "vss")
    mirror_fingers = [tie] + [Finger(device, "d1", "vss", "d1" if device == "xm3" else "d2")
                              for device in pattern[:2 * mirror.ng]] + [tie]
    m6_fingers = [tie] + [Finger("xm6", "d2", "vss", "out")] * size["xm6"].ng + [tie]
    nmos = MosRow(canvas, "nmos", "nmos", "vss", -1, ["d1", "d2"], ["d1", "d2", "out"],
                  [Group(mirror, mirror_fingers), Group(size["xm6"], m6_fingers)])

    # lay out the pair as an ABBA quad in its own well on the tail
    half = size["xm1"].ng // 2
    tie = Finger("dummy", "tail", "tail", "tail")
    a_side, b_side = Finger("xm1", "inn", "tail", "d1"), Finger("xm2", "inp", "tail", "d2")
    pair_fingers = [tie] + [a_side] * half + [b_side] * (2 * half) + [a_side] * half + [tie]
    pair = MosRow(canvas, "pair", "pmos", "tail", +1, ["inn", "inp"], ["d1", "d2"], [Group(size["xm1"], pair_fingers)])

    # lay out M8, M5 and M7 with their sources on the left
    tie = Finger("dummy", "vdda", "vdda", "vdda")
    groups = []
    for name, drain in (("xm8", "ibias"), ("xm5", "tail"), ("xm7", "out")):
        fingers = [Finger(name, "ibias", "vdda", drain)] * size[name].ng
        fingers = [tie] + fingers if name == "xm8" else fingers + [tie] if name == "xm7" else fingers
        groups.append(Group(size[name], fingers))
    bias = MosRow(canvas, "bias", "pmos", "vdda", -1, ["ibias"], ["ibias", "tail", "out"], groups)
    return nmos, pair, bias


def compensation(canvas, devices, x_column, y_bottom):
    """Draw Rz as odd-many rppd segments in series and Cc above it; return the nets' landing points."""
    rz = devices["xrz"]["params"]
    width, length = snap(rz["w"]), snap(rz["l"])
    cc = devices["xcc"]["params"]
    cap = canvas.pcell("cmim", {"w": um(snap(cc["w"])), "l": um(snap(cc["l"]))})
    plate = canvas.shapes_of(cap, "TopMetal1")[0]
    bottom_plate = canvas.shapes_of(cap, "Metal5")[0]

    # keep the count odd so that d2 and cz land at opposite ends, and cz under the top plate
    pitch = width + RZ_GAP
    count = 1
    while (count + 1) * pitch + width // 2 + 820 <= plate.right - bottom_plate.left and length // (count + 2) >= 2000:
        count += 2
    units = length // GRID
    lengths = [(units // count + (1 if index < units % count else 0)) * GRID for index in range(count)]
    if plate.width() < 1640:
        raise SystemExit("error: Cc's top plate is narrower than a TopMetal1 wire")

    # shift a narrow Rz right so that cz still lands wholly under the top plate
    landing = (count - 1) * pitch + width // 2
    shift = max(0, plate.left - bottom_plate.left + 820 - landing)

    # place the segments and join their heads in turn
    heads = []
    for index, segment in enumerate(lengths):
        cell = canvas.pcell("rppd", {"w": um(width), "l": um(segment)})
        pads = sorted(canvas.shapes_of(cell, "Metal1"), key=lambda box: box.bottom)
        x = x_column + shift + index * pitch
        canvas.place(cell, x, y_bottom)
        heads.append([pad.moved(db.Vector(x, y_bottom)) for pad in pads])
    for index in range(count - 1):
        end = 1 if index % 2 == 0 else 0
        a, b = heads[index][end], heads[index + 1][end]
        canvas.box("Metal1", a.left, max(a.bottom, b.bottom), b.right, min(a.top, b.top))
    print(f"Rz: {count} rppd segments of {lengths[-1] / 1000:.3f} to {lengths[0] / 1000:.3f} um, "
          f"{sum(lengths) / 1000:.3f} um in all")

    # place Cc above and climb from the last segment to its top plate
    x_cz, y_cz = heads[-1][1].center().x, heads[-1][1].center().y
    cap_x = x_column - bottom_plate.left
    cap_y = y_cz + 820 + CAP_GAP
    canvas.place(cap, cap_x, cap_y)
    plate = plate.moved(db.Vector(cap_x, cap_y))
    canvas.stack(x_cz, y_cz, 1, 4, pad_high=True)
    canvas.place(canvas.pcell("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1",
                                            "vn_columns": 1, "vn_rows": 1}), x_cz, y_cz)
    canvas.box("TopMetal1", x_cz - 820, y_cz, x_cz + 820, plate.bottom + 820)
    return heads[0][0].center(), bottom_plate.moved(db.Vector(cap_x, cap_y))


def build(netlist):
    ports, devices = read_netlist(netlist)
    check_topology(ports, devices)
    size = {name: mos_size(devices, name) for name in TOPOLOGY if name.startswith("xm")}
    if size["xm1"].ng % 2:
        raise SystemExit(f"error: the pair has ng={size['xm1'].ng}; the common-centroid quad needs an even count")
    canvas = Canvas()
    nmos, pair, bias = rows = transistor_rows(canvas, size)
    for row in rows:
        islands = [len(island["fingers"]) for group in row.groups for island in group.islands]
        print(f"{row.name} row: {sum(islands)} fingers in {len(islands)} islands {islands}")

    # stack the rows on the pair's axis
    nmos.place(-nmos.group_center(0), -nmos.outer.bottom)
    y = nmos.bbox().top + NP_GAP
    pair.place(-pair.group_center(0), y - pair.outer.bottom)
    y = pair.bbox().top + PP_GAP
    bias.place(-bias.group_center(1), y - bias.outer.bottom)
    x_left = min(row.bbox().left for row in rows) - 1000
    x_trunk = max(row.bbox().right for row in rows) + TRUNK_CLEAR

    # join d1 and d2 by risers mirrored about the axis
    risers = []
    for net, x in (("d1", -PAIR_DX), ("d2", PAIR_DX)):
        _, y_low = nmos.track_tap(net, x)
        _, y_high = pair.track_tap(net, x)
        risers.append((x, y_low, y_high))
    span = (min(riser[1] for riser in risers), max(riser[2] for riser in risers))
    for x, y_low, y_high in risers:
        canvas.vwire("Metal3", x, span[0], span[1], WIRE)
        canvas.stack(x, y_low, 2, 3)
        canvas.stack(x, y_high, 2, 3)

    # tie the gates of M3, M6 and M8 to their nets' tracks
    nmos.link("d1")
    nmos.link("d2")
    bias.link("ibias")

    # feed the tail from M5 to the pair's ring
    x_tail, y_tail = bias.track_tap("tail", 0)
    x_ring, y_ring = pair.ring_point("top", x_tail)
    canvas.vwire("Metal3", x_tail, y_ring, y_tail, WIRE)
    canvas.stack(x_tail, y_tail, 2, 3)
    canvas.stack(x_ring, y_ring, 1, 3)

    # bring the inputs and the bias out to the left
    exits = {}
    for row, net in ((pair, "inn"), (pair, "inp"), (bias, "ibias")):
        x, y = row.gate_tap(net, "left")
        canvas.hwire("Metal2", x_left, x, y, WIRE)
        exits[net] = (x_left, y)

    # run out on a trunk at the right, away from the inn strap
    out_points = [row.track_tap("out", x_trunk) for row in (nmos, bias)]
    for x, y in out_points:
        canvas.stack(x, y, 2, 3)
    x_d2, y_d2 = nmos.gate_tap("d2", "right")
    for row in rows:
        row.draw()

    # take d2 from M6's gate strap to the first Rz segment
    d2_pad, bottom_plate = compensation(canvas, devices, x_trunk + COLUMN_CLEAR, nmos.bbox().bottom + 1000)
    canvas.hwire("Metal2", x_d2, d2_pad.x, y_d2, WIRE)
    canvas.vwire("Metal2", d2_pad.x, y_d2, d2_pad.y, WIRE)
    canvas.stack(d2_pad.x, d2_pad.y, 1, 2, pad_high=True)

    # tie out to Cc's bottom plate
    y_tab = on_grid(bottom_plate.center().y)
    canvas.box("Metal5", x_trunk - 200, y_tab - 500, bottom_plate.left, y_tab + 500)
    canvas.stack(x_trunk, y_tab, 3, 5)
    ys = [y for _, y in out_points] + [y_tab]
    canvas.vwire("Metal3", x_trunk, min(ys), max(ys), WIRE)

    # cover the transistor rows with thick oxide
    block = (nmos.bbox() + pair.bbox() + bias.bbox()).enlarged(500, 500)
    canvas.box("ThickGateOx", block.left, block.bottom, block.right, block.top)

    # label the ports on metal
    for net, (x, y) in exits.items():
        canvas.label("Metal2", net, x + 200, y)
    canvas.label("Metal1", "vss", *nmos.ring_point("left"))
    canvas.label("Metal1", "vdda", *bias.ring_point("left"))
    canvas.label("Metal3", "out", x_trunk, on_grid((min(ys) + max(ys)) // 2))

    # move the core to the origin
    box = canvas.top.bbox()
    canvas.top.transform(db.Trans(-box.left, -box.bottom))
    return canvas


def main():
    parser = argparse.ArgumentParser(description="Draw kc_opamp from its netlist")
    parser.add_argument("netlist", help="cells/kc_opamp.spice")
    parser.add_argument("gds", help="GDS to write")
    args = parser.parse_args()
    canvas = build(args.netlist)
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    canvas.layout.write(args.gds)
    box = canvas.top.dbbox()
    print(f"wrote {args.gds}: kc_opamp {box.width():.2f} um x {box.height():.2f} um")


if __name__ == "__main__":
    main()
