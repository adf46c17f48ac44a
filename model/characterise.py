# Channel model characterisation

import argparse
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from measure.data import MeasureError, progress, read_dat, read_scalars
from measure.openloop import HOLD_TOLERANCE, read_levels
from model import spice

OPENLOOP_DECK = spice.ROOT / "benches" / "openloop.sp"
BLOCK_RUNS = ("openloop", "feedback", "step", "ripple")

# Row timing of the step run, in clock cycles from the row's start
RESET_END_CYCLE = 10
SHR_END_CYCLE = 43
SHS_BEGIN_CYCLE = 55
PIXEL_STEP_CYCLE = 57
SHS_END_CYCLE = 89
FALL_BEGIN_CYCLE = 28
SETTLED_BEFORE = 1e-9
HELD_BEFORE = 10e-9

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
LEVEL_COUNT = 3

PARAMETERS = (
    "reset_level_v", "ideal_gain",
    "level_low_v", "level_mid_v", "level_high_v",
    "loop_gain_low", "loop_gain_mid", "loop_gain_high",
    "tau_ns", "tau_reset_ns", "tau_hold_ns",
    "slew_rise_v_per_us", "slew_fall_v_per_us",
    "level_dark_v", "level_bright_v", "pedestal_dark_v", "pedestal_bright_v",
    "supply_coupling", "vdda_quiet_v",
)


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
    """Closed-loop gain of the block run with the finite loop gain taken out, by the model's own
    equation: (V - V0) + integral of dv / T from V0 to V = ideal gain * fall."""
    if fall <= 0:
        raise MeasureError(f"the column fell by {fall:.4g} V in the step run, a positive fall is needed")
    error = inverse_gain_integral(bright_level, levels, gains) - inverse_gain_integral(reset_level, levels, gains)
    return (bright_level - reset_level + error) / fall


def read_loop_gains(folder):
    """Open-loop gain at each level times the CDS network's feedback factor."""
    path = folder / "openloop" / "openloop.txt"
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

    path = folder / "feedback" / "feedback.txt"
    values = read_scalars(path, ["feedback_real", "feedback_imag"])
    feedback = values["feedback_real"]
    if not 0 < feedback < 1:
        raise MeasureError(f"{path}: feedback factor {feedback:.4g} lies outside 0 to 1")
    if abs(values["feedback_imag"]) > FEEDBACK_PHASE_LIMIT * feedback:
        raise MeasureError(f"{path}: the feedback factor has an imaginary part of {values['feedback_imag']:.4g} against "
                           f"{feedback:.4g}, so the network is not capacitive at the probe frequency")
    progress(f"open-loop gain {', '.join(f'{20 * math.log10(gain):.2f} dB' for gain in open_loop)} at "
             f"{', '.join(f'{level:.3f} V' for level in held)}, feedback factor {feedback:.5f}")
    return held, open_loop * feedback


def measure_step(folder, levels, gains):
    path = folder / "step" / "step.txt"
    timing = read_scalars(path, ["start", "tclk", "row"])
    start, clock, row = timing["start"], timing["tclk"], timing["row"]
    if clock <= 0 or row <= SHS_END_CYCLE * clock:
        raise MeasureError(f"{path}: tclk = {clock:.4g} s and row = {row:.4g} s do not make a row")
    table = read_dat(folder / "step" / "step.dat", scale="time")
    time, column, out, hold = table.scale, table.real("v(col)"), table.real("out"), table.real("v(hold)")

    def at(signal, when):
        if not time[0] <= when <= time[-1]:
            raise MeasureError(f"{table.path}: the run from {time[0]:.4g} s to {time[-1]:.4g} s does not reach {when:.4g} s")
        return float(np.interp(when, time, signal))

    # Read the settled levels and the held samples of row 0
    reset_level = at(out, start + SHR_END_CYCLE * clock - SETTLED_BEFORE)
    bright_level = at(out, start + SHS_END_CYCLE * clock - SETTLED_BEFORE)
    dark_held = at(hold, start + SHS_BEGIN_CYCLE * clock - HELD_BEFORE)
    bright_held = at(hold, start + row + (RESET_END_CYCLE + 1) * clock - HELD_BEFORE)
    fall = at(column, start + RESET_END_CYCLE * clock) - at(column, start + SHS_END_CYCLE * clock - SETTLED_BEFORE)
    progress(f"reset level {reset_level:.6f} V, bright level {bright_level:.6f} V after a {fall:.6f} V fall")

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
        "ideal_gain": ideal_gain(reset_level, bright_level, fall, levels, gains),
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
    path = folder / "ripple" / "ripple.txt"
    timing = read_scalars(path, ["ripple_start", "period", "periods"])
    periods = timing["periods"]
    if periods < 1 or periods != round(periods) or timing["period"] <= 0:
        raise MeasureError(f"{path}: period must be positive and periods a whole number of at least 1")
    table = read_dat(folder / "ripple" / "ripple.dat", scale="time")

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


def measure(folder):
    folder = Path(folder)
    levels, gains = read_loop_gains(folder)
    parameters = {
        "level_low_v": levels[0], "level_mid_v": levels[1], "level_high_v": levels[2],
        "loop_gain_low": gains[0], "loop_gain_mid": gains[1], "loop_gain_high": gains[2],
    }
    parameters.update(measure_step(folder, levels, gains))
    parameters.update(measure_ripple(folder))
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"{folder}: {name} is not finite")
    return {name: parameters[name] for name in PARAMETERS}


def read_parameters(path):
    """A parameter file as the model reads it: comment lines, then every name exactly once."""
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
        if name not in PARAMETERS:
            raise MeasureError(f"{path}: unknown parameter {name} (line {number})")
        if name in values:
            raise MeasureError(f"{path}: {name} is given twice (line {number})")
        try:
            values[name] = float(words[2])
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number (line {number})") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


def simulate(folder, header, netlist):
    """Run every block deck in a folder of its own, from the netlists, one after the other."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    for name in BLOCK_RUNS:
        source = OPENLOOP_DECK if name == "openloop" else spice.DECKS / f"{name}.sp"
        spice.simulate(folder / name, name, spice.prepare_deck(source), header, netlist)


def write_parameters(path, parameters, corner, command):
    lines = [
        f"# Channel model parameters at corner {corner}",
        f"# Generated by {command} from block runs of the corner's netlists; do not edit.",
    ]
    lines += [f"{name} = {parameters[name]:.9g}" for name in PARAMETERS]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    progress(f"wrote {len(PARAMETERS)} parameters to {path}")


def characterise(work, out, header=None, netlist=None, corner=None, simulate_runs=True):
    """Simulate the blocks at one corner (unless told to measure an existing folder) and write the parameter file."""
    corner = spice.corner_name(corner)
    work = Path(work)
    if simulate_runs:
        header, netlist = spice.corner_inputs(header, netlist)
        simulate(work, header, netlist)
    parameters = measure(work)
    write_parameters(out, parameters, corner, "python3 -m model.characterise")
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.characterise",
                                     description="Characterise the channel model's parameters at one corner.")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--work", help="folder for the block runs (default: $SIGNOFF_DIR/characterise)")
    parser.add_argument("--header", help="corner header (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="leaf cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER)")
    parser.add_argument("--measure-only", action="store_true", help="measure the block runs already in --work")
    arguments = parser.parse_args(argv)

    try:
        work = arguments.work
        if not work:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise spice.SimulationError("no --work given and SIGNOFF_DIR is not set")
            work = Path(folder) / "characterise"
        characterise(work, arguments.out, arguments.header, arguments.netlist, arguments.corner,
                     simulate_runs=not arguments.measure_only)
    except MeasureError as error:
        print(f"model.characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
