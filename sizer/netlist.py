# kc_opamp netlist writer

import math
import re
from dataclasses import dataclass

from .devices import DEVICES, PORTS

GRID_NM = 5
FINGER_GRID_NM = 10
FINGER_MAX_NM = 10000
MIM_AREA = 1.5e-15          # F per um2
MIM_EDGE = 40e-18           # F per um of perimeter
MIM_BOTTOM_AREA = 7.1e-18   # Metal5 to substrate, F per um2
MIM_BOTTOM_EDGE = 40e-18    # Metal5 fringe, F per um
RPPD_SHEET = 260.0
RPPD_ENDS = 55.0
RPPD_WIDTH_NM = 1000
RPPD_WIDTH_BIAS_UM = 0.006
WIRE_PER_UM = 0.1e-15

# estimated route of each net, in um
ROUTES = {"tail": 30, "d1": 30, "d2": 50, "cz": 20, "out": 60, "ibias": 60}

TITLE = "Two-stage Miller op-amp"


@dataclass(frozen=True)
class Drawn:
    """Sizes of one device as drawn, in nm; a MOS is ng fingers of finger_nm each."""
    width_nm: int
    length_nm: int
    fingers: int = 1
    finger_nm: int = 0


def on_grid(metres, grid_nm=GRID_NM):
    return max(grid_nm, grid_nm * round(metres * 1e9 / grid_nm))


def draw_mos(width, length, pair):
    fingers = max(1, math.ceil(width * 1e9 / FINGER_MAX_NM - 1e-9))
    if pair and fingers % 2:
        fingers += 1
    finger = on_grid(width / fingers, FINGER_GRID_NM)
    return Drawn(fingers * finger, on_grid(length), fingers, finger)


def mim_capacitance(side_nm):
    side = side_nm / 1000
    return MIM_AREA * side * side + MIM_EDGE * 4 * side


def mim_side(capacitance):
    """Side in nm of the square cap_cmim nearest the given capacitance."""
    a, b = MIM_AREA, 4 * MIM_EDGE
    side = (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)
    return on_grid(side * 1e-6)


def rppd_resistance(length_nm):
    return RPPD_ENDS + RPPD_SHEET * (length_nm / 1000) / (RPPD_WIDTH_NM / 1000 + RPPD_WIDTH_BIAS_UM)


def rppd_length(resistance):
    """Body length in nm of an rppd of RPPD_WIDTH_NM for the given resistance."""
    length_um = (resistance - RPPD_ENDS) * (RPPD_WIDTH_NM / 1000 + RPPD_WIDTH_BIAS_UM) / RPPD_SHEET
    return on_grid(max(0.5, length_um) * 1e-6)


def draw(point):
    """Drawn sizes of every device for a point in SI units."""
    drawn = {}
    for device in DEVICES:
        if device.is_mos:
            drawn[device.name] = draw_mos(point[device.width], point[device.length], device.pair)
        elif device.model == "rppd":
            drawn[device.name] = Drawn(RPPD_WIDTH_NM, rppd_length(point[device.width]))
        else:
            side = mim_side(point[device.width])
            drawn[device.name] = Drawn(side, side)
    return drawn


def snap(point):
    """The point exactly as drawn: widths, lengths, Rz and Cc of the snapped geometry."""
    drawn = draw(point)
    snapped = dict(point)
    for device in DEVICES:
        sizes = drawn[device.name]
        if device.is_mos:
            snapped[device.width] = sizes.width_nm * 1e-9
            snapped[device.length] = sizes.length_nm * 1e-9
        elif device.model == "rppd":
            snapped[device.width] = rppd_resistance(sizes.length_nm)
        else:
            snapped[device.width] = mim_capacitance(sizes.width_nm)
    return snapped


def grid(point):
    """One grid step of each variable at a drawn point, in its own unit."""
    drawn = draw(point)
    steps = {}
    for device in DEVICES:
        sizes = drawn[device.name]
        if device.is_mos:
            steps[device.width] = sizes.fingers * FINGER_GRID_NM * 1e-9
            steps[device.length] = GRID_NM * 1e-9
        elif device.model == "rppd":
            steps[device.width] = rppd_resistance(sizes.length_nm + GRID_NM) - rppd_resistance(sizes.length_nm)
        else:
            steps[device.width] = mim_capacitance(sizes.width_nm + GRID_NM) - mim_capacitance(sizes.width_nm)
    return steps


def snap_near(point, drawn):
    """Snap, but keep each drawn size that the point has not left by a whole grid step, so that
    a point sitting between two grid values does not flip between them."""
    steps = grid(drawn)
    kept = {name: drawn[name] if abs(value - drawn[name]) < steps[name] else value
            for name, value in point.items()}
    return snap(kept)


def um(nanometres):
    return f"{nanometres / 1000:.3f}u"


def device_line(device, sizes):
    line = f"{device.instance} {' '.join(device.nets)} {device.model} w={um(sizes.width_nm)} l={um(sizes.length_nm)}"
    if device.is_mos:
        line += f" ng={sizes.fingers}"
    return line


def estimates(drawn):
    """Wire and MIM bottom-plate estimates, for the sizer's own runs only."""
    side = drawn["cc"].width_nm / 1000
    bottom = MIM_BOTTOM_AREA * side * side + MIM_BOTTOM_EDGE * 4 * side
    plate = next(device for device in DEVICES if device.model == "cap_cmim").nets[1]
    lines = ["* MIM bottom plate and wires, 0.1 fF per um of route",
             f"cbottom {plate} vss {bottom * 1e15:.2f}f"]
    for net, route in ROUTES.items():
        lines.append(f"cwire_{net} {net} vss {WIRE_PER_UM * route * 1e15:.1f}f")
    return lines


def write(point, reasons, command, with_estimates=False):
    """Text of kc_opamp for a sized point (SI units) and each device's binding reason.

    with_estimates adds the wire and bottom-plate capacitors of the sizer's own runs; the
    netlist for layout and LVS is written without them."""
    drawn = draw(point)
    lines = [
        f"* {TITLE}",
        f"* Generated by the sizer ({command}). Edit the sizer's targets, not this file.",
        "* Each MOS is ng fingers of w/ng; the pair is drawn as a common-centroid ABBA quad.",
        "",
        f".subckt kc_opamp {' '.join(PORTS)}",
    ]
    for device in DEVICES:
        if device.group:
            lines += ["", f"* {device.group}"]
        lines.append("* " + reasons.get(device.name, "no constraint binds"))
        lines.append(device_line(device, drawn[device.name]))
    if with_estimates:
        lines += [""] + estimates(drawn)
    lines += ["", ".ends kc_opamp", ""]
    return "\n".join(lines)


INSTANCE = re.compile(r"^x(\w+) .* w=([\d.]+)u l=([\d.]+)u(?: ng=(\d+))?$")


def read(text):
    """Sizes (SI units) and binding reasons of a netlist that write() made."""
    point, reasons, comment = {}, {}, None
    for line in text.splitlines():
        if line.startswith("* binding:") or line.startswith("* no constraint binds"):
            comment = line[2:]
            continue
        match = INSTANCE.match(line)
        if not match:
            continue
        name, width, length = match.group(1), round(float(match.group(2)) * 1000), round(float(match.group(3)) * 1000)
        device = next((d for d in DEVICES if d.name == name), None)
        if device is None:
            raise ValueError(f"unknown instance x{name}")
        if device.is_mos:
            point[device.width], point[device.length] = width * 1e-9, length * 1e-9
        elif device.model == "rppd":
            point[device.width] = rppd_resistance(length)
        else:
            point[device.width] = mim_capacitance(width)
        if comment:
            reasons[name] = comment
        comment = None
    missing = [d.name for d in DEVICES if d.width not in point]
    if missing:
        raise ValueError(f"no sizes for {', '.join(missing)}")
    return point, reasons
