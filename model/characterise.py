# Channel model characterisation

import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from measure.data import MeasureError, progress, read_dat, read_scalars
from measure.openloop import HOLD_TOLERANCE, read_levels
from model import spice

OPENLOOP_DECK = spice.ROOT / "benches" / "openloop.sp"
SETTING_RUNS = ("ratio", "feedback", "step", "ripple")
GAINS = (2, 4, 8)
DEFAULT_GAINS = (4,)

# Output swing of every setting; a pixel step of FULL_SWING / gain spans it
FULL_SWING = 1.6

# The step run steps the pixel by this share of full scale, a size that no agreement ramp uses
STEP_SHARE = 0.9375

# Row timing of the step run, in clock cycles from the row's start
RESET_END_CYCLE = 10
SHR_END_CYCLE = 43
SHS_BEGIN_CYCLE = 55
PIXEL_STEP_CYCLE = 57
SHS_END_CYCLE = 89
FALL_BEGIN_CYCLE = 28
SETTLED_BEFORE = 1e-9
HELD_BEFORE = 10e-9

# Held samples are read 7 and 6 cycles into their conversion windows, away from the ramp's reads
DARK_HELD_CYCLE = 50
BRIGHT_HELD_CYCLE = 95

# Fits
TAU_UPPER = 0.1
TAU_FLOOR = 20e-6
TAU_MINIMUM_SPAN = 2.0
TAU_POINTS = 200
MINIMUM_FIT_POINTS = 5
SLEW_WINDOW = 10e-9
HOLD_GRID = 0.25e-9
HOLD_RATE_SHARE = 0.25
FEEDBACK_PHASE_LIMIT = 0.05
RATIO_PHASE_LIMIT = 0.01
LEVEL_COUNT = 3

# The output levels are the op-amp's and shared; every other parameter is written per setting,
# as gainN.NAME
SHARED = ("level_low_v", "level_mid_v", "level_high_v")
SETTING = (
    "reset_level_v", "ideal_gain",
    "loop_gain_low", "loop_gain_mid", "loop_gain_high",
    "tau_ns", "tau_reset_ns", "tau_hold_ns",
    "slew_rise_v_per_us", "slew_fall_v_per_us",
    "level_dark_v", "level_bright_v", "pedestal_dark_v", "pedestal_bright_v",
    "supply_coupling", "vdda_quiet_v",
)
GAIN_PARAMETER = re.compile(r"^\.param\s+gain\s*=\s*4\s*$", re.IGNORECASE | re.MULTILINE)
STEP_PARAMETER = re.compile(r"^\.param\s+step\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)


def setting_name(gain, name):
    return f"gain{gain}.{name}"


def pixel_step(gain):
    """The step run's pixel step at one setting."""
    return STEP_SHARE * FULL_SWING / gain


def window(time, value, start, stop, what):
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or np.count_nonzero(inside) < 2:
        raise MeasureError(f"{what}: the run from {time[0]:.4g} s to {time[-1]:.4g} s does not cover {start:.4g} to {stop:.4g} s")
    return time[inside], value[inside]


def time_constant(time, value, final, start, stop, upper=TAU_UPPER, floor=TAU_FLOOR, what="v(out)"):
    """Time constant of the last exponential tail: from where the error last lies within upper, or
    from its peak after the last change of sign, to its last exit from the floor band."""
    time, value = window(time, value, start, stop, what)
    error = value - final
    outside = np.flatnonzero(np.abs(error) >= floor)
    if outside.size == 0:
        raise MeasureError(f"{what} never lies {floor * 1e3:g} mV from its final value between {start:.4g} and {stop:.4g} s")
    last = outside[-1]
    if last == len(error) - 1:
        raise MeasureError(f"{what} does not come within {floor * 1e3:g} mV of its final value before {stop:.4g} s")

    # Start after the last change of sign, below upper, at the tail's peak
    sign = np.sign(error[last])
    crossed = np.flatnonzero(np.sign(error[:last]) != sign)
    first = crossed[-1] + 1 if crossed.size else 0
    large = np.flatnonzero(np.abs(error[first:last]) >= upper)
    if large.size:
        first += large[-1]
    first += int(np.argmax(np.abs(error[first:last + 1])))
    span = math.log(abs(error[first]) / abs(error[last]))
    if span < TAU_MINIMUM_SPAN:
        raise MeasureError(f"{what} falls by {span:.2f} time constants in its last tail from {time[first]:.4g} s, "
                           f"at least {TAU_MINIMUM_SPAN:g} are needed for a fit")
    if last - first + 1 < MINIMUM_FIT_POINTS:
        raise MeasureError(f"{what} has {last - first + 1} samples in its tail, at least {MINIMUM_FIT_POINTS} needed")

    # Resample the tail evenly, because the simulator's steps crowd where it moves fast
    grid = np.linspace(time[first], time[last], TAU_POINTS)
    slope, _ = np.polyfit(grid, np.log(np.abs(np.interp(grid, time, error))), 1)
    if slope >= 0:
        raise MeasureError(f"{what} does not decay toward its final value")
    return -1.0 / slope


def steepest(time, value, start, stop, direction, window_length=SLEW_WINDOW, what="v(out)"):
    """Largest rate of change in one direction (+1 rising, -1 falling) over chords of window_length."""
    time, value = window(time, value, start, stop, what)
    grid = np.arange(start, stop - window_length, window_length / 10)
    if grid.size == 0:
        raise MeasureError(f"{what}: {start:.4g} to {stop:.4g} s is shorter than one {window_length:.3g} s chord")
    rate = direction * (np.interp(grid + window_length, time, value) - np.interp(grid, time, value)) / window_length
    if rate.max() <= 0:
        raise MeasureError(f"{what} never {'rises' if direction > 0 else 'falls'} between {start:.4g} and {stop:.4g} s")
    return float(rate.max())


def hold_time_constant(time, out, hold, start, stop, what="v(hold)"):
    """RC of the sample switch into the hold: the lag of hold behind out over the rate of hold."""
    window(time, out, start, stop, what)
    grid = np.arange(start, stop, HOLD_GRID)
    lag = np.interp(grid, time, out) - np.interp(grid, time, hold)
    rate = np.gradient(np.interp(grid, time, hold), grid)
    peak = np.abs(rate).max()
    if peak == 0:
        raise MeasureError(f"{what} does not move between {start:.4g} and {stop:.4g} s")
    used = np.abs(rate) >= HOLD_RATE_SHARE * peak
    tau = np.sum(lag[used] * rate[used]) / np.sum(rate[used] ** 2)
    if tau <= 0:
        raise MeasureError(f"{what} leads v(out) instead of lagging it between {start:.4g} and {stop:.4g} s")
    return float(tau)


def supply_coupling(time, vdda, hold, reads):
    """Slope of the hold against the supply at the read times, and the supply's mean there."""
    supply = np.interp(reads, time, vdda)
    held = np.interp(reads, time, hold)
    if np.ptp(supply) <= 0:
        raise MeasureError("v(vdda) takes one value at every read, so no coupling can be measured")
    slope, _ = np.polyfit(supply, held, 1)
    return float(slope), float(np.mean(supply))


def piece_integral(x, x0, t0, x1, t1):
    """Integral of 1/T along one straight piece of the loop gain, from x0 (where T is t0) to x."""
    slope = (t1 - t0) / (x1 - x0)
    if (slope * (x - x0)) ** 2 < 1e-18 * t0 ** 2:
        return (x - x0) / t0
    return math.log((t0 + slope * (x - x0)) / t0) / slope


def inverse_gain_integral(level, levels, gains):
    """Integral of 1/T(v) from the lowest level, with T piecewise linear through the levels and
    held at its end values outside them, as in the model."""
    (low, mid, high), (gain_low, gain_mid, gain_high) = levels, gains
    if level <= low:
        return (level - low) / gain_low
    if level <= mid:
        return piece_integral(level, low, gain_low, mid, gain_mid)
    low_to_mid = piece_integral(mid, low, gain_low, mid, gain_mid)
    if level <= high:
        return low_to_mid + piece_integral(level, mid, gain_mid, high, gain_high)
    return low_to_mid + piece_integral(high, mid, gain_mid, high, gain_high) + (level - high) / gain_high


def ideal_gain(reset_level, bright_level, fall, levels, gains):
    """Closed-loop gain of a step with the finite loop gain taken out, by the model's own
    equation: (V - V0) + integral of dv / T from V0 to V = ideal gain * fall."""
    if fall <= 0:
        raise MeasureError(f"the column fell by {fall:.4g} V in the step run, a positive fall is needed")
    error = inverse_gain_integral(bright_level, levels, gains) - inverse_gain_integral(reset_level, levels, gains)
    return (bright_level - reset_level + error) / fall


def read_levels_and_gains(folder):
    """The output levels held by the open-loop servo, and the op-amp's DC gain at each."""
    path = folder / "openloop.txt"
    levels = read_levels(path)
    if len(levels) != LEVEL_COUNT:
        raise MeasureError(f"{path}: {len(levels)} levels, the model takes {LEVEL_COUNT}")
    for level, held, _ in levels:
        if abs(held - level) > HOLD_TOLERANCE:
            raise MeasureError(f"{path}: the servo held the output at {held:.4f} V instead of {level:g} V")
    held = np.array([entry[1] for entry in levels])
    if np.any(np.diff(held) <= 0):
        raise MeasureError(f"{path}: the levels {', '.join(f'{value:g}' for value in held)} do not rise")
    open_loop = np.array([10 ** (entry[2] / 20) for entry in levels])
    progress(f"open-loop gain {', '.join(f'{20 * math.log10(gain):.2f} dB' for gain in open_loop)} at "
             f"{', '.join(f'{level:.3f} V' for level in held)}")
    return held, open_loop


def read_feedback(folder):
    """Feedback factor of the CDS network, v(sum)/v(out) with the loop broken at the op-amp output."""
    path = folder / "feedback.txt"
    values = read_scalars(path, ["feedback_real", "feedback_imag"])
    feedback = values["feedback_real"]
    if not 0 < feedback < 1:
        raise MeasureError(f"{path}: feedback factor {feedback:.4g} lies outside 0 to 1")
    if abs(values["feedback_imag"]) > FEEDBACK_PHASE_LIMIT * feedback:
        raise MeasureError(f"{path}: the feedback factor has an imaginary part of {values['feedback_imag']:.4g} against "
                           f"{feedback:.4g}, so the network is not capacitive at the probe frequency")
    return feedback


def read_ratio(folder):
    """Cs/Cf: the summing node's current from the column over its current from the output, each
    driven alone with the summing node held."""
    path = folder / "ratio.txt"
    names = ["column_real", "column_imag", "output_real", "output_imag"]
    values = read_scalars(path, names)
    column = complex(values["column_real"], values["column_imag"])
    output = complex(values["output_real"], values["output_imag"])
    if abs(output) == 0:
        raise MeasureError(f"{path}: no current reaches the summing node from the output")
    ratio = column / output
    if ratio.real <= 0:
        raise MeasureError(f"{path}: Cs/Cf comes out as {ratio.real:.4g}, a positive ratio is needed")
    if abs(ratio.imag) > RATIO_PHASE_LIMIT * ratio.real:
        raise MeasureError(f"{path}: Cs/Cf has an imaginary part of {ratio.imag:.4g} against {ratio.real:.4g}, "
                           f"so the network is not capacitive at the probe frequency")
    return ratio.real


def measure_step(folder, levels, gains):
    path = folder / "step.txt"
    timing = read_scalars(path, ["start", "tclk", "row"])
    start, clock, row = timing["start"], timing["tclk"], timing["row"]
    if clock <= 0 or row <= BRIGHT_HELD_CYCLE * clock:
        raise MeasureError(f"{path}: tclk = {clock:.4g} s and row = {row:.4g} s do not make a row")
    table = read_dat(folder / "step.dat", scale="time")
    time, column, out, hold = table.scale, table.real("v(col)"), table.real("out"), table.real("v(hold)")

    def at(signal, when):
        if not time[0] <= when <= time[-1]:
            raise MeasureError(f"{table.path}: the run from {time[0]:.4g} s to {time[-1]:.4g} s does not reach {when:.4g} s")
        return float(np.interp(when, time, signal))

    # Read the settled levels and the held samples of row 0
    reset_level = at(out, start + SHR_END_CYCLE * clock - SETTLED_BEFORE)
    bright_level = at(out, start + SHS_END_CYCLE * clock - SETTLED_BEFORE)
    dark_held = at(hold, start + DARK_HELD_CYCLE * clock)
    bright_held = at(hold, start + BRIGHT_HELD_CYCLE * clock)
    fall = at(column, start + RESET_END_CYCLE * clock) - at(column, start + SHS_END_CYCLE * clock - SETTLED_BEFORE)
    step_gain = ideal_gain(reset_level, bright_level, fall, levels, gains)
    progress(f"reset level {reset_level:.6f} V, bright level {bright_level:.6f} V after a {fall:.6f} V fall, "
             f"gain {step_gain:.5f} with the loop gain taken out")

    # Time the rise of row 0 and the reset and fall of row 1
    rise_begin = start + PIXEL_STEP_CYCLE * clock
    rise_end = start + SHS_END_CYCLE * clock - SETTLED_BEFORE
    reset_begin = start + row
    reset_end = start + row + RESET_END_CYCLE * clock - SETTLED_BEFORE
    fall_begin = start + row + FALL_BEGIN_CYCLE * clock
    fall_end = start + row + SHR_END_CYCLE * clock - SETTLED_BEFORE
    try:
        tau = time_constant(time, out, bright_level, rise_begin, rise_end, what="v(out) after the pixel step")
        tau_reset = time_constant(time, out, at(out, reset_end), reset_begin, reset_end, what="v(out) in RST")
        tau_hold = hold_time_constant(time, out, hold, rise_begin, rise_end)
        slew_rise = steepest(time, out, rise_begin, rise_end, +1)
        slew_fall = steepest(time, out, fall_begin, fall_end, -1)
    except MeasureError as error:
        raise MeasureError(f"{table.path}: {error}") from None
    progress(f"tau {tau * 1e9:.2f} ns, reset tau {tau_reset * 1e9:.2f} ns, hold tau {tau_hold * 1e9:.3f} ns, "
             f"slew +{slew_rise * 1e-6:.2f} -{slew_fall * 1e-6:.2f} V/us")

    return {
        "reset_level_v": reset_level,
        "tau_ns": tau * 1e9,
        "tau_reset_ns": tau_reset * 1e9,
        "tau_hold_ns": tau_hold * 1e9,
        "slew_rise_v_per_us": slew_rise * 1e-6,
        "slew_fall_v_per_us": slew_fall * 1e-6,
        "level_dark_v": reset_level,
        "level_bright_v": bright_level,
        "pedestal_dark_v": dark_held - reset_level,
        "pedestal_bright_v": bright_held - bright_level,
    }


def measure_ripple(folder):
    path = folder / "ripple.txt"
    timing = read_scalars(path, ["ripple_start", "period", "periods"])
    periods = timing["periods"]
    if periods < 1 or periods != round(periods) or timing["period"] <= 0:
        raise MeasureError(f"{path}: period must be positive and periods a whole number of at least 1")
    table = read_dat(folder / "ripple.dat", scale="time")

    # Read the hold at the end of every half period, each settled at one supply level
    half = timing["period"] / 2
    reads = timing["ripple_start"] + half * np.arange(1, 2 * int(periods) + 1) - HELD_BEFORE
    time = table.scale
    window(time, time, reads[0], reads[-1], table.path)
    try:
        coupling, quiet = supply_coupling(time, table.real("v(vdda)"), table.real("v(hold)"), reads)
    except MeasureError as error:
        raise MeasureError(f"{table.path}: {error}") from None
    progress(f"supply coupling {coupling:+.5f} about {quiet:.4f} V")
    return {"supply_coupling": coupling, "vdda_quiet_v": quiet}


def measure_setting(folder, gain, levels, open_loop):
    """One setting's parameters from its own runs and the shared open-loop run."""
    progress(f"gain {gain}: measuring {folder}")
    ratio = read_ratio(folder / "ratio")
    feedback = read_feedback(folder / "feedback")
    loop_gains = open_loop * feedback
    progress(f"gain {gain}: Cs/Cf {ratio:.5f}, feedback factor {feedback:.5f}, "
             f"loop gain {', '.join(f'{value:.0f}' for value in loop_gains)}")
    parameters = {
        "ideal_gain": ratio,
        "loop_gain_low": loop_gains[0], "loop_gain_mid": loop_gains[1], "loop_gain_high": loop_gains[2],
    }
    parameters.update(measure_step(folder / "step", levels, loop_gains))
    parameters.update(measure_ripple(folder / "ripple"))
    return parameters


def measure(folder, gains=DEFAULT_GAINS):
    """Every parameter, by its name in the file, from the runs in a work folder."""
    folder = Path(folder)
    levels, open_loop = read_levels_and_gains(folder / "openloop")
    values = {"level_low_v": levels[0], "level_mid_v": levels[1], "level_high_v": levels[2]}
    for gain in gains:
        measured = measure_setting(folder / f"gain{gain}", gain, levels, open_loop)
        values.update({setting_name(gain, name): measured[name] for name in SETTING})
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{folder}: {name} is not finite")
    return values


def read_parameters(path):
    """A parameter file as the model reads it: comment lines, the shared levels once, and every
    name of each setting that it gives once. Returns the shared values and a dict per gain."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise MeasureError(f"{path}: line {number} is not 'name = value'")
        name = words[0]
        if name in values:
            raise MeasureError(f"{path}: {name} is given twice (line {number})")
        prefix, dot, base = name.partition(".")
        if dot:
            if prefix not in {f"gain{gain}" for gain in GAINS} or base not in SETTING:
                raise MeasureError(f"{path}: unknown parameter {name} (line {number})")
        elif name not in SHARED:
            raise MeasureError(f"{path}: unknown parameter {name} (line {number})")
        try:
            values[name] = float(words[2])
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number (line {number})") from None

    missing = [name for name in SHARED if name not in values]
    settings = {}
    for gain in GAINS:
        names = [setting_name(gain, name) for name in SETTING]
        given = [name for name in names if name in values]
        if not given:
            continue
        lacking = [name for name in names if name not in values]
        missing += lacking
        if not lacking:
            settings[gain] = {name: values[setting_name(gain, name)] for name in SETTING}
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    if not settings:
        raise MeasureError(f"{path}: no setting is characterised")
    shared = {name: values[name] for name in SHARED}
    return shared, settings


def setting_deck(source, gain, step=None):
    """A deck's text at one setting: its '.param gain=4' line set to the gain, and its
    '.param step=' line, where it has one, to the setting's pixel step."""
    text = Path(source).read_text()
    text, count = GAIN_PARAMETER.subn(f".param gain={gain}", text)
    if count != 1:
        raise spice.SimulationError(f"{source}: {count} lines '.param gain=4', exactly one is needed")
    if step is not None:
        text, count = STEP_PARAMETER.subn(f".param step={step:.9g}", text)
        if count != 1:
            raise spice.SimulationError(f"{source}: {count} lines '.param step=', exactly one is needed")
    return spice.prepare_deck(source, text)


def simulate(folder, header, netlist, gains=DEFAULT_GAINS):
    """Run the open-loop deck once and each setting's decks, each in a folder of its own, one
    after the other."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    spice.simulate(folder / "openloop", "openloop", spice.prepare_deck(OPENLOOP_DECK), header, netlist)
    for gain in gains:
        for name in SETTING_RUNS:
            source = spice.DECKS / f"{name}.sp"
            step = pixel_step(gain) if name in ("step", "ripple") else None
            spice.simulate(folder / f"gain{gain}" / name, name, setting_deck(source, gain, step), header, netlist)


def write_parameters(path, values, corner, command):
    lines = [
        f"# Channel model parameters at corner {corner}",
        f"# Generated by {command} from block runs of the corner's netlists; do not edit.",
    ]
    lines += [f"{name} = {value:.9g}" for name, value in values.items()]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    progress(f"wrote {len(values)} parameters to {path}")


def parse_gains(text):
    """A comma-separated list of settings, such as '2,4,8'."""
    try:
        gains = tuple(int(float(word)) for word in text.split(","))
    except ValueError:
        raise MeasureError(f"gains '{text}' are not numbers") from None
    unknown = [gain for gain in gains if gain not in GAINS]
    if unknown or len(set(gains)) != len(gains):
        raise MeasureError(f"gains '{text}': each of {', '.join(map(str, GAINS))} may be named once")
    return gains


def characterise(work, out, header=None, netlist=None, corner=None, simulate_runs=True, gains=DEFAULT_GAINS):
    """Simulate the blocks at one corner (unless told to measure an existing folder) and write the parameter file."""
    corner = spice.corner_name(corner)
    work = Path(work)
    if simulate_runs:
        header, netlist = spice.corner_inputs(header, netlist)
        simulate(work, header, netlist, gains)
    values = measure(work, gains)
    write_parameters(out, values, corner, "python3 -m model.characterise")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.characterise",
                                     description="Characterise the channel model's parameters at one corner.")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--gains", default="4", help="settings to characterise, such as 2,4,8 (default: 4)")
    parser.add_argument("--work", help="folder for the block runs (default: $SIGNOFF_DIR/characterise)")
    parser.add_argument("--header", help="corner header (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="leaf cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER)")
    parser.add_argument("--measure-only", action="store_true", help="measure the block runs already in --work")
    arguments = parser.parse_args(argv)

    try:
        gains = parse_gains(arguments.gains)
        work = arguments.work
        if not work:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise spice.SimulationError("no --work given and SIGNOFF_DIR is not set")
            work = Path(folder) / "characterise"
        characterise(work, arguments.out, arguments.header, arguments.netlist, arguments.corner,
                     simulate_runs=not arguments.measure_only, gains=gains)
    except MeasureError as error:
        print(f"model.characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
