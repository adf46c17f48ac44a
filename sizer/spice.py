# ngspice runs of the sized op-amp

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .devices import MOS

QUANTITIES = ("ids", "vth", "vgs", "vds", "vdss", "gm", "gds", "cgg", "cdd")
NODES = ("tail", "d1", "d2", "ibias", "inp", "out")
NOISE_SOURCES = ("output", "input", "m1", "m2", "m3", "m4")
NOISE_HZ = (100.0, 1e3, 1e4, 1e5, 1e6)
FLICKER_HZ = NOISE_HZ[0]
THERMAL_HZ = NOISE_HZ[-1]
PROBE_CURRENT = 1e-6

# copies of every device at its own bias, with its width, its length or its gate voltage moved,
# for the local exponents of the fit
VARIANTS = ("base", "width", "length", "gate")
VARIANT_STEP = 0.02
GATE_STEP = 5e-3
CHARACTER = ("ids", "vth", "vgs", "vdss", "gm", "gds")
PROBE_HZ = 1e6
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# the AC and noise runs must find the op point's nodes within this, and the same regions
OP_TOLERANCE = 1e-3
SERVO_TOLERANCE = 0.01
INVERSION_FLOOR = 0.02
AC_PLOT = "AC Operating Point"


class OperatingPointError(RuntimeError):
    """The operating-point file is missing, garbled, incomplete or inconsistent."""


@dataclass(frozen=True)
class Corner:
    """Process, passives, supply and temperature of one corner."""
    name: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Conditions:
    """The corners and the bench that every corner shares."""
    corners: tuple
    vref: float = 0.9
    ibias: float = 10e-6
    load: float = 1.4e-12
    levels: tuple = (0.88, 1.70, 2.52)
    objective: str = "tt"

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KeyError(f"no corner named {name}")


@dataclass
class OperatingPoint:
    """One corner's device quantities and nodes at each output level, from op and from the AC run."""
    corner: str = ""
    devices: dict = field(default_factory=dict)        # (level, device) -> {quantity: value}
    nodes: dict = field(default_factory=dict)          # (level, node) -> volts
    ac_devices: dict = field(default_factory=dict)     # the AC run's own operating point
    ac_nodes: dict = field(default_factory=dict)
    ac_plot: str = ""
    noise_devices: dict = field(default_factory=dict)  # the noise run's, middle level
    gain_db: dict = field(default_factory=dict)        # level -> dB
    ugf_hz: dict = field(default_factory=dict)         # level -> Hz
    noise: dict = field(default_factory=dict)          # (Hz, source) -> V/rtHz, middle level
    probes: dict = field(default_factory=dict)         # rz in ohm, cc in F
    variants: dict = field(default_factory=dict)       # (level, device, variant) -> {quantity: value}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's models cannot be found")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return kit


def spiceinit(kit):
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    lines += [f"osdi '{osdi / name}'" for name in OSDI_FILES]
    return "\n".join(lines) + "\n"


def middle(levels):
    return levels[len(levels) // 2]


def copy_name(index):
    return f"xlevel{index + 1}"


def node_path(copy, node):
    return f"{copy}.{node}" if node in ("ibias", "inp", "inn", "out") else f"{copy}.xoa.{node}"


def device_path(copy, device):
    return f"@n.{copy}.xoa.{device.instance}.n{device.model}"


def echo_devices(prefix, level, copy):
    lines = []
    for device in MOS:
        for quantity in QUANTITIES:
            lines.append(f"echo \"{prefix} {level} {device.name} {quantity} "
                         f"$&{device_path(copy, device)}[{quantity}]\"")
    return lines


def terminal_voltages(point, level, device, conditions, corner):
    """Gate-source and drain-source voltages of a device, from the op point's nodes."""
    known = {"vdda": corner.vdd, "vss": 0.0, "inn": conditions.vref}

    def voltage(net):
        return known[net] if net in known else point.nodes[(level, net)]

    drain, gate, source = (voltage(net) for net in device.nets[:3])
    return gate - source, drain - source


def variant_deck(point, corner, conditions, kit, sizes):
    """Copies of every device at its own op-point voltages, with its width, its length or its
    gate voltage moved, each alone on its sources."""
    models = kit / "libs.tech" / "ngspice" / "models"
    out = [f"kc_opamp device copies for the sizer at {corner.name}",
           f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
           f".temp {corner.temp}"]
    for index, level in enumerate(conditions.levels):
        for device in MOS:
            gate, drain = terminal_voltages(point, level, device, conditions, corner)
            sign = -1 if device.kind == "pmos" else 1
            width, length, fingers = sizes[device.name]
            stem = f"{index}_{device.name}"
            out += [f"vgate_{stem} gate_{stem} 0 dc {gate:.6f}",
                    f"vstep_{stem} step_{stem} 0 dc {gate + sign * GATE_STEP:.6f}",
                    f"vdrain_{stem} drain_{stem} 0 dc {drain:.6f}"]
            for variant in VARIANTS:
                w = width * (1 + VARIANT_STEP) if variant == "width" else width
                l = length * (1 + VARIANT_STEP) if variant == "length" else length
                node = f"step_{stem}" if variant == "gate" else f"gate_{stem}"
                out.append(f"x{variant}_{stem} drain_{stem} {node} 0 0 {device.model} "
                           f"w={w * 1e6:.6f}u l={l * 1e6:.6f}u ng={fingers}")
    out += [".options reltol=1e-6", ".control", "op"]
    for index, level in enumerate(conditions.levels):
        for device in MOS:
            for variant in VARIANTS:
                path = f"@n.x{variant}_{index}_{device.name}.n{device.model}"
                for quantity in CHARACTER:
                    out.append(f"echo \"char {level} {device.name}:{variant} {quantity} $&{path}[{quantity}]\"")
    out += [".endc", ".end", ""]
    return "\n".join(out)


def echo_nodes(prefix, level, copy):
    return [f"echo \"{prefix} {level} {node} $&v({node_path(copy, node)})\"" for node in NODES]


def deck(netlist_path, corner, conditions, kit, probes):
    """One copy of the op-amp for each output level, each held there by its own DC servo."""
    models = kit / "libs.tech" / "ngspice" / "models"
    c = conditions
    levels = c.levels
    out = [
        f"kc_opamp operating points for the sizer at {corner.name}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".include {netlist_path}",
        f".temp {corner.temp}",
        f"vdd vdda 0 {corner.vdd}",
        "",
        "* Open-loop op-amp held at one output level by a DC servo, whose 1e9 H and 1 F keep it",
        "* out of the AC answer. The servo is bounded, so a bad iterate cannot run the input off",
        "* to kilovolts.",
        ".subckt servo_bench vdda level=1.7",
        f"ib ibias 0 {c.ibias}",
        f"vn inn 0 {c.vref} ac 0",
        "lservo out outf 1e9",
        "cservo outf 0 1",
        f"eservo inpd 0 vol='{c.vref} + 0.3*tanh(1e3*(level - v(outf))/0.3)'",
        "vac inp inpd dc 0 ac 1",
        "xoa vdda 0 ibias inp inn out kc_opamp",
        f"cload out 0 {c.load}",
        ".ends servo_bench",
        "",
    ]
    for index, level in enumerate(levels):
        out.append(f"{copy_name(index)} vdda servo_bench level={level}")

    # start every analysis's Newton from the servo at its level
    for index, level in enumerate(levels):
        copy = copy_name(index)
        out.append(f".nodeset v({copy}.out)={level} v({copy}.outf)={level} v({copy}.inp)={c.vref} "
                   f"v({copy}.inpd)={c.vref}")

    rz_width, rz_length = probes["rz"]
    cc_width, cc_length = probes["cc"]
    out += [
        "",
        "* copies of the nulling resistor and the Miller capacitor, to read their values here",
        f"iprobe_rz 0 probe_rz dc {PROBE_CURRENT}",
        f"xprobe_rz probe_rz 0 0 rppd w={rz_width / 1000:.3f}u l={rz_length / 1000:.3f}u",
        "vprobe_cc probe_cc 0 dc 0 ac 1",
        f"xprobe_cc probe_cc 0 cap_cmim w={cc_width / 1000:.3f}u l={cc_length / 1000:.3f}u",
        "",
        ".options method=gear reltol=1e-4 sparse keepopinfo",
        ".control",
        "op",
        "echo \"probe rz $&v(probe_rz)\"",
    ]
    for index, level in enumerate(levels):
        out += echo_nodes("node", level, copy_name(index))
        out += echo_devices("dev", level, copy_name(index))

    # AC figures; a failed meas keeps the guard value
    out += ["ac dec 20 1 1e9"]
    for index, level in enumerate(levels):
        probe = f"vdb({copy_name(index)}.out)"
        out += [f"let gain_{index} = -999", f"let ugf_{index} = -1",
                f"meas ac gain_{index} find {probe} at=1",
                f"meas ac ugf_{index} when {probe}=0",
                f"echo \"ac {level} gain_db $&gain_{index}\"",
                f"echo \"ac {level} ugf_hz $&ugf_{index}\""]
    out += ["let probe_cc_farad = abs(i(vprobe_cc))/(2*pi*real(frequency))",
            "let cc_farad = -1",
            f"meas ac cc_farad find probe_cc_farad at={PROBE_HZ:g}",
            "echo \"probe cc $&cc_farad\""]

    # the AC run solved its own operating point, which keepopinfo keeps in the plot before it
    out += ["setplot previous", "echo \"plot $curplotname\""]
    for index, level in enumerate(levels):
        out += echo_nodes("acnode", level, copy_name(index))
        out += echo_devices("acdev", level, copy_name(index))
    out += ["destroy all"]

    # noise at the middle level: flicker at the low end, the white floor at the top
    index = levels.index(middle(levels))
    copy = copy_name(index)
    out += [f"noise v({copy}.out) v.{copy}.vac dec 1 {NOISE_HZ[0]:g} {NOISE_HZ[-1]:g} 1",
            "setplot previous"]
    vectors = {"output": "onoise_spectrum", "input": "inoise_spectrum"}
    for device in MOS:
        if device.name in NOISE_SOURCES:
            vectors[device.name] = f"onoise_n.{copy}.xoa.{device.instance}.n{device.model}"

    # noise vectors hold dots, so copy each to a plain name before echoing it
    for name, vector in vectors.items():
        out.append(f"let noise_{name} = {vector}")
        for position, hz in enumerate(NOISE_HZ):
            out += [f"let noise_{name}_{position} = noise_{name}[{position}]",
                    f"echo \"noise {hz:g} {name} $&noise_{name}_{position}\""]
    out += echo_devices("noisedev", middle(levels), copy)
    out += [".endc", ".end", ""]
    return "\n".join(out)


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^(node|acnode|dev|acdev|noisedev|ac|noise|char) ({NUMBER}) (\S+)(?: (\S+))? ({NUMBER})$")
PROBE = re.compile(rf"^probe (rz|cc) ({NUMBER})$")
PLOT = re.compile(r"^plot (.+)$")


def parse(text, levels, corner="", variants=True):
    """Read one corner's operating-point file and check it is complete and consistent; without
    variants, the device copies are not required yet."""
    point = OperatingPoint(corner=corner)
    where = f"{corner}: " if corner else ""
    tables = {"node": point.nodes, "acnode": point.ac_nodes}
    device_tables = {"dev": point.devices, "acdev": point.ac_devices}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        match, probe, plot = LINE.match(line), PROBE.match(line), PLOT.match(line)
        try:
            if probe:
                point.probes[probe.group(1)] = float(probe.group(2))
                continue
            if plot:
                point.ac_plot = plot.group(1).strip()
                continue
            if not match:
                raise ValueError
            kind, key, name, quantity, value = match.groups()
            key, value = float(key), float(value)
            if kind in tables and quantity is None:
                tables[kind][(key, name)] = value
            elif kind in device_tables and quantity in QUANTITIES:
                device_tables[kind].setdefault((key, name), {})[quantity] = value
            elif kind == "char" and quantity in CHARACTER and name.count(":") == 1:
                device, variant = name.split(":")
                point.variants.setdefault((key, device, variant), {})[quantity] = value
            elif kind == "noisedev" and quantity in QUANTITIES:
                point.noise_devices.setdefault(name, {})[quantity] = value
            elif kind == "noise" and quantity is None and name in NOISE_SOURCES:
                point.noise[(key, name)] = value
            elif kind == "ac" and quantity is None and name in ("gain_db", "ugf_hz"):
                (point.gain_db if name == "gain_db" else point.ugf_hz)[key] = value
            else:
                raise ValueError
        except ValueError:
            raise OperatingPointError(f"{where}line {number} is garbled: {line!r}") from None
    if "rz" in point.probes:
        point.probes["rz"] /= PROBE_CURRENT
    validate(point, levels, where, variants)
    check_analyses(point, levels, where)
    if variants:
        check_variants(point, levels, where)
    return point


def validate(point, levels, where="", variants=True):
    problems = []

    def need(value, what, positive=False):
        if value is None or not math.isfinite(value) or (positive and value <= 0):
            problems.append(what)

    for level in levels:
        for node in NODES:
            need(point.nodes.get((level, node)), f"node {node} at {level} V")
            need(point.ac_nodes.get((level, node)), f"AC-run node {node} at {level} V")
        for device in MOS:
            for table, label in ((point.devices, ""), (point.ac_devices, "AC-run ")):
                values = table.get((level, device.name), {})
                for quantity in QUANTITIES:
                    need(values.get(quantity), f"{label}{device.name} {quantity} at {level} V")
            for variant in VARIANTS if variants else ():
                values = point.variants.get((level, device.name, variant), {})
                for quantity in CHARACTER:
                    need(values.get(quantity), f"{device.name} {variant} copy's {quantity} at {level} V")
        need(point.gain_db.get(level), f"gain at {level} V")
        need(point.ugf_hz.get(level), f"unity-gain frequency at {level} V")
    for device in MOS:
        for quantity in QUANTITIES:
            need(point.noise_devices.get(device.name, {}).get(quantity),
                 f"noise-run {device.name} {quantity}")
    for hz in NOISE_HZ:
        for name in NOISE_SOURCES:
            need(point.noise.get((hz, name)), f"{name} noise at {hz:g} Hz", positive=True)
    need(point.probes.get("rz"), "the nulling resistor's probe", positive=True)
    need(point.probes.get("cc"), "the Miller capacitor's probe", positive=True)
    if problems:
        shown = ", ".join(problems[:6]) + (" and more" if len(problems) > 6 else "")
        raise OperatingPointError(f"{where}operating-point file lacks finite values for {shown}")

    for level in levels:
        if abs(point.nodes[(level, "out")] - level) > SERVO_TOLERANCE:
            raise OperatingPointError(f"{where}the servo did not hold the output at {level} V "
                                      f"(it sits at {point.nodes[(level, 'out')]:.3f} V)")
        if point.ugf_hz[level] <= 0:
            raise OperatingPointError(f"{where}no unity-gain crossing at {level} V")
        for device in MOS:
            values = point.devices[(level, device.name)]
            if values["ids"] == 0 or values["gm"] <= 0 or values["gds"] <= 0:
                raise OperatingPointError(f"{where}{device.name} at {level} V carries no current or has no gain")


def region(values):
    """Saturation or triode, and above or below the fit's inversion floor."""
    saturated = abs(values["vds"]) > abs(values["vdss"])
    inverted = abs(values["vgs"]) - abs(values["vth"]) >= INVERSION_FLOOR
    return ("saturation" if saturated else "triode",
            "inversion" if inverted else "below the inversion floor")


def region_changes(name, mine, theirs):
    return [f"{name} in {after} against {before}"
            for before, after in zip(region(mine), region(theirs)) if before != after]


def check_analyses(point, levels, where=""):
    """The AC and noise runs solve their own operating points; each must be the op point."""
    if point.ac_plot != AC_PLOT:
        raise OperatingPointError(f"{where}the AC run left no operating-point plot "
                                  f"(found {point.ac_plot or 'none'!r}), so its operating point cannot be checked")
    for level in levels:
        differences = []
        for node in NODES:
            mine, theirs = point.nodes[(level, node)], point.ac_nodes[(level, node)]
            if abs(mine - theirs) > OP_TOLERANCE:
                differences.append(f"{node} at {theirs:.3f} V against {mine:.3f} V")
        for device in MOS:
            mine, theirs = point.devices[(level, device.name)], point.ac_devices[(level, device.name)]
            differences += region_changes(device.name, mine, theirs)
        if differences:
            raise OperatingPointError(
                f"{where}the AC run at {level} V solved a different operating point from the op "
                f"that fed the refit ({', '.join(differences)}), so its gain and unity-gain "
                f"frequency cannot be used")
    level = middle(levels)
    differences = []
    for device in MOS:
        mine, theirs = point.devices[(level, device.name)], point.noise_devices[device.name]
        if abs(mine["vds"] - theirs["vds"]) > OP_TOLERANCE or abs(mine["vgs"] - theirs["vgs"]) > OP_TOLERANCE:
            differences.append(f"{device.name} at vds {theirs['vds']:.3f} V, vgs {theirs['vgs']:.3f} V "
                               f"against {mine['vds']:.3f} V, {mine['vgs']:.3f} V")
        differences += region_changes(device.name, mine, theirs)
    if differences:
        raise OperatingPointError(
            f"{where}the noise run at {level} V solved a different operating point from the op "
            f"({', '.join(differences)}), so its noise constants cannot be used")


def check_variants(point, levels, where=""):
    """Each unmoved copy must carry its device's current, or its voltages were not the op's."""
    for level in levels:
        for device in MOS:
            mine = abs(point.devices[(level, device.name)]["ids"])
            copy = abs(point.variants[(level, device.name, "base")]["ids"])
            if abs(copy - mine) > 0.01 * mine:
                raise OperatingPointError(f"{where}the copy of {device.name} at {level} V carries "
                                          f"{copy:.4g} A against the device's {mine:.4g} A")


def simulate(folder, name, text, corner):
    """Run one deck and keep the lines that the parser reads."""
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise OperatingPointError(f"{corner.name}: ngspice failed (exit {result.returncode}), "
                                  f"see {folder / (name + '.log')}")
    return [line.strip() for line in result.stdout.splitlines()
            if LINE.match(line.strip()) or PROBE.match(line.strip()) or PLOT.match(line.strip())]


def run(netlist_path, corner, conditions, probes, folder):
    """Simulate one corner and then the device copies at its op point; keep the operating-point
    file and return it parsed."""
    kit = kit_root()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    kept = simulate(folder, "op", deck(Path(netlist_path).resolve(), corner, conditions, kit, probes), corner)
    first = parse("\n".join(kept), conditions.levels, corner.name, variants=False)
    kept += simulate(folder, "variants", variant_deck(first, corner, conditions, kit, probes["mos"]), corner)
    header = (f"* ngspice operating points of kc_opamp at {corner.name} ({corner.process}, "
              f"res_{corner.res}, cap_{corner.cap}, {corner.vdd} V, {corner.temp} C), from python3 -m sizer")
    (folder / "op.txt").write_text(header + "\n" + "\n".join(kept) + "\n")
    return parse((folder / "op.txt").read_text(), conditions.levels, corner.name)
