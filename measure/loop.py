# Loop phase margin

import argparse
import re

import numpy as np

from measure.data import MeasureError, progress, read_dat, run

VOLTAGE_FILE = "loop_v.dat"
CURRENT_FILE = "loop_i.dat"


def loop_gain(voltage_run, current_run, current_injection=1.0):
    # The probe is a voltage source from fwd to ret and a current source into ret,
    # so 1 / (1 + T) = v(fwd) / (v(fwd) - v(ret)) - i(vprobe) / iinj, with the
    # voltages from the voltage run and i(vprobe) from the current run.
    forward = voltage_run["v(fwd)"]
    injected = forward - voltage_run["v(ret)"]
    return 1.0 / (forward / injected - current_run["i(vprobe)"] / current_injection) - 1.0


def crossings(frequency, gain):
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    logarithm = np.log10(frequency)

    # Interpolate every change of side of |T| = 1 in log f
    above = magnitude > 0
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossing = 10 ** (logarithm[index] + fraction * (logarithm[index + 1] - logarithm[index]))
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        found.append((principal(180.0 + angle), crossing))
    return found


def principal(margin):
    # Fold into (-180, 180], because the unwrapped phase can gain or lose a whole turn at a
    # resonance below the crossing, such as the benches' 1 MH DC path against Cf
    return 180.0 - (180.0 - margin) % 360.0


def worst_margin(frequency, gain):
    found = crossings(frequency, gain)
    if not found:
        low, high = np.abs(gain[0]), np.abs(gain[-1])
        raise MeasureError(f"|T| never crosses 1 (|T| = {low:.3g} at {frequency[0]:.3g} Hz, {high:.3g} at {frequency[-1]:.3g} Hz)")
    for margin, crossing in found:
        progress(f"|T| = 1 at {crossing:.4g} Hz, phase margin {margin:.2f} deg")
    return min(found)


def read_run(path):
    table = read_dat(path, scale="frequency")
    run_data = {name: table.complex(name) for name in ("v(fwd)", "v(ret)", "i(vprobe)")}
    run_data["frequency"] = table.scale
    if np.any(table.scale <= 0):
        raise MeasureError(f"{path}: frequency must be positive")
    return run_data


def level_margin(folder, voltage_name, current_name):
    voltage_path, current_path = folder / voltage_name, folder / current_name
    progress(f"reading {voltage_path} and {current_path}")
    voltage_run, current_run = read_run(voltage_path), read_run(current_path)

    # Check the two sweeps and their injections
    frequency = voltage_run["frequency"]
    if len(frequency) != len(current_run["frequency"]) or not np.allclose(frequency, current_run["frequency"], rtol=1e-9, atol=0):
        raise MeasureError(f"{current_path}: frequencies differ from {voltage_path}")
    injected = np.abs(voltage_run["v(fwd)"] - voltage_run["v(ret)"])
    if np.any(injected == 0):
        raise MeasureError(f"{voltage_path}: v(fwd) equals v(ret), no voltage injection")
    leftover = np.abs(current_run["v(fwd)"] - current_run["v(ret)"])
    if np.any(leftover > 1e-6 * np.minimum(injected, 1.0)):
        raise MeasureError(f"{current_path}: v(fwd) differs from v(ret), the voltage injection is not zero")
    if not np.any(current_run["i(vprobe)"]) and not np.any(current_run["v(ret)"]):
        raise MeasureError(f"{current_path}: i(vprobe) and v(ret) are zero, no current injection")

    return worst_margin(frequency, loop_gain(voltage_run, current_run))


def measure(folder, arguments=None):
    levels = arguments.levels if arguments is not None else None
    if not levels:
        margin, crossing = level_margin(folder, VOLTAGE_FILE, CURRENT_FILE)
        return [("pm_deg", margin), ("ugf_hz", crossing)]

    # Take the worse margin over the output levels
    found = {}
    for level in levels:
        stem = f"{{}}_{level}.dat"
        found[level] = level_margin(folder, stem.format("loop_v"), stem.format("loop_i"))
        progress(f"{level}: phase margin {found[level][0]:.2f} deg at {found[level][1]:.4g} Hz")
    worst = min(levels, key=lambda level: found[level][0])
    progress(f"worst level: {worst}")
    figures = [("pm_deg", found[worst][0]), ("ugf_hz", found[worst][1])]
    for level in levels:
        figures += [(f"pm_{level}_deg", found[level][0]), (f"ugf_{level}_hz", found[level][1])]
    return figures


def level_names(text):
    names = text.split(",")
    if any(not re.fullmatch(r"[a-z][a-z0-9]*", name) for name in names) or len(set(names)) != len(names):
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of distinct lowercase names with commas between them")
    return names


def options(parser):
    parser.add_argument("--levels", type=level_names,
                        help="output levels, with commas between them; reads loop_v_LEVEL.dat and loop_i_LEVEL.dat "
                             "for each and prints the worst margin as pm_deg")


def main(argv=None):
    return run("measure.loop", "Phase margin from a double-injection loop probe.", measure, argv, options)


if __name__ == "__main__":
    raise SystemExit(main())
