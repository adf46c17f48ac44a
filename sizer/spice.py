# ngspice runs of the sized op-amp

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

DEVICES = {
    "m1": "pmos", "m2": "pmos", "m3": "nmos", "m4": "nmos",
    "m5": "pmos", "m6": "nmos", "m7": "pmos", "m8": "pmos",
}
QUANTITIES = ("ids", "vth", "vgs", "vds", "vdss", "gm", "gds", "cgg", "cdd")
NODES = {"tail": "xoa.tail", "d1": "xoa.d1", "d2": "xoa.d2", "ibias": "ibias", "inp": "inp",
         "out": "out"}
NOISE_HZ = 100.0
NOISE_VECTORS = {"output": "onoise_spectrum", "input": "inoise_spectrum",
                 "m1": "onoise_n.xoa.xm1.nsg13_hv_pmos", "m2": "onoise_n.xoa.xm2.nsg13_hv_pmos",
                 "m3": "onoise_n.xoa.xm3.nsg13_hv_nmos", "m4": "onoise_n.xoa.xm4.nsg13_hv_nmos"}
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class OperatingPointError(RuntimeError):
    """The operating-point file is missing, garbled or incomplete."""


@dataclass
class Conditions:
    """Process corner, supply and temperature of the sizer's own runs."""
    process: str = "tt"
    res: str = "typ"
    cap: str = "typ"
    vdd: float = 3.0
    temp: float = 27.0
    vref: float = 0.9
    ibias: float = 10e-6
    load: float = 1.4e-12
    levels: tuple = (0.9, 1.7, 2.5)


@dataclass
class OperatingPoint:
    """Device quantities and node voltages at each output level, plus the AC figures."""
    devices: dict = field(default_factory=dict)   # (level, device) -> {quantity: value}
    nodes: dict = field(default_factory=dict)     # (level, node) -> volts
    gain_db: dict = field(default_factory=dict)   # level -> dB
    ugf_hz: dict = field(default_factory=dict)    # level -> Hz
    noise: dict = field(default_factory=dict)     # name -> V/rtHz at NOISE_HZ, middle level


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


def deck(netlist_path, conditions, kit):
    """Open-loop op-amp with a DC servo at each output level, operating points and AC."""
    models = kit / "libs.tech" / "ngspice" / "models"
    c = conditions
    out = [
        "kc_opamp operating points for the sizer",
        f".lib {models / 'cornerMOShv.lib'} mos_{c.process}",
        f".lib {models / 'cornerRES.lib'} res_{c.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{c.cap}",
        f".include {netlist_path}",
        f".temp {c.temp}",
        f".param level={c.levels[0]}",
        f"vdd vdda 0 {c.vdd}",
        f"ib ibias 0 {c.ibias}",
        f"vn inn 0 {c.vref} ac 0",
        "lservo out outf 1e9",
        "cservo outf 0 1",
        # bounded servo, so a bad iterate cannot run the input off to kilovolts
        f"eservo inpd 0 vol='{c.vref} + 0.3*tanh(1e3*(level - v(outf))/0.3)'",
        "vac inp inpd dc 0 ac 1",
        "xoa vdda 0 ibias inp inn out kc_opamp",
        f"cload out 0 {c.load}",
        ".options method=gear reltol=1e-4 sparse",
        ".control",
    ]
    for level in c.levels:
        out += [f"alterparam level={level}", "reset", "op"]
        for node, probe in NODES.items():
            out.append(f"echo \"node {level} {node} $&v({probe})\"")
        for device, kind in DEVICES.items():
            for quantity in QUANTITIES:
                out.append(f"echo \"dev {level} {device} {quantity} "
                           f"$&@n.xoa.x{device}.nsg13_hv_{kind}[{quantity}]\"")
        out += ["ac dec 20 1 1e9",
                "let gain_db = -999",
                "let ugf_hz = -1",
                "meas ac gain_db find vdb(out) at=1",
                "meas ac ugf_hz when vdb(out)=0",
                f"echo \"ac {level} gain_db $&gain_db\"",
                f"echo \"ac {level} ugf_hz $&ugf_hz\"",
                "destroy all"]
        if level == middle(c.levels):
            # noise vectors hold dots, so copy each to a plain name before echoing it
            out += ["op", f"noise v(out) vac lin 1 {NOISE_HZ} {NOISE_HZ} 1", "setplot noise1"]
            for name, vector in NOISE_VECTORS.items():
                out += [f"let noise_{name} = {vector}", f"echo \"noise {level} {name} $&noise_{name}\""]
            out += ["destroy all"]
    out += [".endc", ".end", ""]
    return "\n".join(out)


def middle(levels):
    return levels[len(levels) // 2]


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^(node|dev|ac|noise) ({NUMBER}) (.*)$")


def parse(text, levels):
    """Read the operating-point file and check that every expected entry is there and finite."""
    point = OperatingPoint()
    for number, raw in enumerate(text.splitlines(), start=1):
        if not raw.strip() or raw.startswith("*"):
            continue
        match = LINE.match(raw.strip())
        if not match:
            raise OperatingPointError(f"line {number} is garbled: {raw.strip()!r}")
        kind, level, rest = match.group(1), float(match.group(2)), match.group(3).split()
        try:
            if kind == "node" and len(rest) == 2:
                point.nodes[(level, rest[0])] = float(rest[1])
            elif kind == "dev" and len(rest) == 3:
                point.devices.setdefault((level, rest[0]), {})[rest[1]] = float(rest[2])
            elif kind == "noise" and len(rest) == 2:
                point.noise[rest[0]] = float(rest[1])
            elif kind == "ac" and len(rest) == 2:
                target = point.gain_db if rest[0] == "gain_db" else point.ugf_hz
                target[level] = float(rest[1])
            else:
                raise ValueError
        except ValueError:
            raise OperatingPointError(f"line {number} is garbled: {raw.strip()!r}") from None
    validate(point, levels)
    return point


def validate(point, levels):
    problems = []
    for level in levels:
        for node in NODES:
            value = point.nodes.get((level, node))
            if value is None or not math.isfinite(value):
                problems.append(f"node {node} at {level} V")
        for device in DEVICES:
            values = point.devices.get((level, device), {})
            for quantity in QUANTITIES:
                value = values.get(quantity)
                if value is None or not math.isfinite(value):
                    problems.append(f"{device} {quantity} at {level} V")
        for table, name in ((point.gain_db, "gain"), (point.ugf_hz, "unity-gain frequency")):
            value = table.get(level)
            if value is None or not math.isfinite(value):
                problems.append(f"{name} at {level} V")
    for name in NOISE_VECTORS:
        value = point.noise.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            problems.append(f"{name} noise at {NOISE_HZ:g} Hz")
    if problems:
        shown = ", ".join(problems[:6]) + (" and more" if len(problems) > 6 else "")
        raise OperatingPointError(f"operating-point file lacks finite values for {shown}")
    for level in levels:
        if abs(point.nodes[(level, "out")] - level) > 0.01:
            raise OperatingPointError(f"the servo did not hold the output at {level} V "
                                      f"(it sits at {point.nodes[(level, 'out')]:.3f} V)")
        if point.ugf_hz[level] <= 0:
            raise OperatingPointError(f"no unity-gain crossing at {level} V")
        for device in DEVICES:
            values = point.devices[(level, device)]
            if values["ids"] == 0 or values["gm"] <= 0 or values["gds"] <= 0:
                raise OperatingPointError(f"{device} at {level} V carries no current or has no gain")


def run(netlist_path, conditions, folder):
    """Simulate the op-amp, keep the operating-point file, and return it parsed."""
    kit = kit_root()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "op.sp").write_text(deck(Path(netlist_path).resolve(), conditions, kit))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    (folder / "op.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise OperatingPointError(f"ngspice failed (exit {result.returncode}), see {folder / 'op.log'}")
    lines = [line for line in result.stdout.splitlines() if LINE.match(line.strip())]
    (folder / "op.txt").write_text("\n".join(lines) + "\n")
    return parse((folder / "op.txt").read_text(), conditions.levels)
