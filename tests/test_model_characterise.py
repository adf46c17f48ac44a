# Channel model characterisation tests

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from measure.data import MeasureError
from model import characterise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Known parameters of the synthetic block runs
START = 2e-6
CLOCK = 50e-9
ROW = 5e-6
RESET_LEVEL = 0.9
RESET_PHASE_LEVEL = 0.897
BRIGHT_LEVEL = 2.5
COLUMN = 2.2
FALL = 0.4
TAU = 60e-9
TAU_RESET = 8e-9
TAU_HOLD = 3e-9
SLEW_RISE = 15e6
SLEW_FALL = 17e6
PEDESTAL_DARK = -0.2e-3
PEDESTAL_BRIGHT = 0.3e-3
COUPLING = -0.008
QUIET = 3.3
RIPPLE = 0.01
LEVELS = (0.88, 1.70, 2.52)
GAINS_DB = (78.0, 80.0, 72.0)
FEEDBACK = 0.2
RATIO = 4.002
CS_CURRENT = 1.2566e-6


# Synthetic waveforms

def uneven_time(start, stop, step):
    # Alternate short and long steps, as a simulator does
    steps = np.tile([0.4 * step, 1.6 * step], int((stop - start) / (2 * step)) + 2)
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def slewed_exponential(time, begin, initial, final, slew, tau):
    """Slew at a fixed rate until the exponential's slope falls to it, then settle with tau."""
    swing = final - initial
    direction = math.copysign(1.0, swing)
    slew_time = max(abs(swing) - slew * tau, 0.0) / slew
    elapsed = np.maximum(time - begin, 0.0)
    slewing = initial + direction * slew * elapsed
    settling = final - direction * slew * tau * np.exp(-(elapsed - slew_time) / tau)
    return np.where(elapsed < slew_time, slewing, settling)


def first_order(time, target, tau, initial):
    """Exact response of a first-order lag to the piecewise-linear target."""
    response = np.empty_like(target)
    response[0] = initial
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        slope = (target[index] - target[index - 1]) / step
        decay = math.exp(-step / tau)
        response[index] = target[index] - slope * tau + (response[index - 1] - target[index - 1] + slope * tau) * decay
    return response


def step_waveforms(reset_tau=TAU_RESET, rise_tau=TAU):
    time = uneven_time(0.0, 9.2e-6, 0.1e-9)
    second = START + ROW

    # Column: row 0 falls at cycle 57 and recovers at row 1, which falls at cycle 13 and rises at 28
    column = np.full_like(time, COLUMN)
    column[(time >= START + 57 * CLOCK) & (time < second)] = COLUMN - FALL
    column[(time >= second + 13 * CLOCK) & (time < second + 28 * CLOCK)] = COLUMN - FALL

    # Output: rise in row 0, reset and a rise and a fall in row 1
    out = np.full_like(time, RESET_LEVEL)
    rise = slewed_exponential(time, START + 57 * CLOCK, RESET_LEVEL, BRIGHT_LEVEL, SLEW_RISE, rise_tau)
    out = np.where(time >= START + 57 * CLOCK, rise, out)
    reset = RESET_PHASE_LEVEL + (BRIGHT_LEVEL - RESET_PHASE_LEVEL) * np.exp(-np.maximum(time - second, 0.0) / reset_tau)
    out = np.where(time >= second, reset, out)
    out = np.where(time >= second + 10 * CLOCK, RESET_LEVEL, out)
    rise = slewed_exponential(time, second + 13 * CLOCK, RESET_LEVEL, BRIGHT_LEVEL, SLEW_RISE, TAU)
    out = np.where(time >= second + 13 * CLOCK, rise, out)
    fall = slewed_exponential(time, second + 28 * CLOCK, BRIGHT_LEVEL, RESET_LEVEL, SLEW_FALL, TAU)
    out = np.where(time >= second + 28 * CLOCK, fall, out)

    # Hold: tracks out through the switch in SHR and SHS, and takes its pedestal when the switch opens
    windows = [
        (START + 11 * CLOCK, START + 43 * CLOCK, PEDESTAL_DARK),
        (START + 55 * CLOCK, START + 89 * CLOCK, PEDESTAL_BRIGHT),
        (second + 11 * CLOCK, second + 43 * CLOCK, PEDESTAL_DARK),
    ]
    hold = np.full_like(time, RESET_LEVEL)
    for begin, end, pedestal in windows:
        inside = (time >= begin) & (time < end)
        first = np.flatnonzero(inside)[0]
        hold[inside] = first_order(time[inside], out[inside], TAU_HOLD, hold[first - 1])
        hold[time >= end] = hold[inside][-1] + pedestal
    return time, column, out, hold


def write_dat(path, names, columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="", fmt="%.12e")


def write_ratio(path, ratio, phase=0.0):
    """Summing-node currents of a capacitive network: j w Cs from the column, j w Cf from the output."""
    column = complex(0.0, CS_CURRENT)
    output = column / (ratio * complex(1.0, phase))
    path.write_text(f"column_real = {column.real:e}\ncolumn_imag = {column.imag:e}\n"
                    f"output_real = {output.real:e}\noutput_imag = {output.imag:e}\n")


def write_block_runs(folder, coupling=COUPLING, feedback_imag=1e-3, gain=4, ratio=RATIO, feedback=FEEDBACK,
                     **step_options):
    setting = folder / f"gain{gain}"
    for name in characterise.SETTING_RUNS:
        (setting / name).mkdir(parents=True, exist_ok=True)
    (folder / "openloop").mkdir(parents=True, exist_ok=True)

    # Open-loop gain, feedback factor and capacitor ratio
    lines = []
    for level, gain_db in zip(LEVELS, GAINS_DB):
        lines += [f"level = {level:e}", f"held = {level:e}", f"gain = {gain_db:e}"]
    lines.append(f"levels = {len(LEVELS)}")
    (folder / "openloop" / "openloop.txt").write_text("\n".join(lines) + "\n")
    (setting / "feedback" / "feedback.txt").write_text(f"feedback_real = {feedback:e}\nfeedback_imag = {feedback_imag:e}\n")
    write_ratio(setting / "ratio" / "ratio.txt", ratio)
    folder = setting

    # Step run
    time, column, out, hold = step_waveforms(**step_options)
    write_dat(folder / "step" / "step.dat", ["time", "v(col)", "out", "v(hold)"], [time, column, out, hold])
    (folder / "step" / "step.txt").write_text(f"start = {START:e}\ntclk = {CLOCK:e}\nrow = {ROW:e}\n")

    # Ripple run: a square about the quiet supply, with the hold settling 50 ns after each edge
    ripple_start, period = 5.5e-6, 2e-6
    time = uneven_time(0.0, 9.6e-6, 0.5e-9)
    phase = np.floor((time - ripple_start) / (period / 2))
    supply = QUIET + RIPPLE * np.where((time >= ripple_start) & (phase % 2 == 0), 1.0, -1.0)
    since = np.where(time >= ripple_start, (time - ripple_start) % (period / 2), time)
    hold = BRIGHT_LEVEL + coupling * (supply - QUIET) * (1.0 - 0.5 * np.exp(-since / 50e-9))
    write_dat(folder / "ripple" / "ripple.dat", ["time", "v(vdda)", "v(hold)"], [time, supply, hold])
    (folder / "ripple" / "ripple.txt").write_text(f"ripple_start = {ripple_start:e}\nperiod = {period:e}\nperiods = 2\n")


def run_module(work, out, *options):
    command = [sys.executable, "-m", "model.characterise", "--work", str(work), "--out", str(out),
               "--corner", "tt", "--measure-only", *options]
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stderr, end="", flush=True)
    return result


def read_parameters(path, gain=4):
    """Shared values and one setting's, by their bare names."""
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        prefix = f"gain{gain}."
        if name.startswith(prefix):
            values[name[len(prefix):]] = float(value)
        elif "." not in name:
            values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def block_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    write_block_runs(folder)
    return folder


# Known answers, whole folder

def test_parameter_file(block_runs, tmp_path):
    out = tmp_path / "model.params"
    result = run_module(block_runs, out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith("# Channel model parameters at corner tt\n# Generated by python3 -m model.characterise")
    names = [line.split(" = ")[0] for line in text.splitlines() if not line.startswith("#")]
    assert names == [*characterise.SHARED, *(f"gain4.{name}" for name in characterise.SETTING)]
    values = read_parameters(out)

    gains = [10 ** (gain / 20) * FEEDBACK for gain in GAINS_DB]
    expected = {
        "reset_level_v": RESET_LEVEL, "level_dark_v": RESET_LEVEL, "level_bright_v": BRIGHT_LEVEL,
        "level_low_v": LEVELS[0], "level_mid_v": LEVELS[1], "level_high_v": LEVELS[2],
        "loop_gain_low": gains[0], "loop_gain_mid": gains[1], "loop_gain_high": gains[2],
        "ideal_gain": RATIO,
        "tau_ns": TAU * 1e9, "tau_reset_ns": TAU_RESET * 1e9, "tau_hold_ns": TAU_HOLD * 1e9,
        "slew_rise_v_per_us": SLEW_RISE * 1e-6, "slew_fall_v_per_us": SLEW_FALL * 1e-6,
        "pedestal_dark_v": PEDESTAL_DARK, "pedestal_bright_v": PEDESTAL_BRIGHT,
        "supply_coupling": COUPLING, "vdda_quiet_v": QUIET,
    }
    tolerance = {"tau_ns": 0.01, "tau_reset_ns": 0.01, "tau_hold_ns": 0.02, "slew_rise_v_per_us": 0.005,
                 "slew_fall_v_per_us": 0.005, "supply_coupling": 1e-3}
    for name, value in expected.items():
        print(f"{name}: {values[name]:.6g}, expected {value:.6g}", flush=True)
        if name.startswith("pedestal"):
            assert values[name] == pytest.approx(value, abs=2e-6), name
        else:
            assert values[name] == pytest.approx(value, rel=tolerance.get(name, 1e-6)), name


def test_two_settings_share_the_open_loop_run(tmp_path):
    write_block_runs(tmp_path)
    write_block_runs(tmp_path, gain=8, ratio=7.99, feedback=0.1)
    out = tmp_path / "model.params"
    result = run_module(tmp_path, out, "--gains", "8,4")
    assert result.returncode == 0, result.stderr
    eight, four = read_parameters(out, 8), read_parameters(out, 4)
    assert eight["ideal_gain"] == pytest.approx(7.99, rel=1e-6)
    assert four["ideal_gain"] == pytest.approx(RATIO, rel=1e-6)
    assert eight["loop_gain_mid"] == pytest.approx(10 ** (GAINS_DB[1] / 20) * 0.1, rel=1e-6)
    assert four["loop_gain_mid"] == pytest.approx(10 ** (GAINS_DB[1] / 20) * FEEDBACK, rel=1e-6)


def test_ratio_takes_column_over_output(tmp_path):
    for ratio in (2.0, 8.0):
        write_ratio(tmp_path / "ratio.txt", ratio)
        assert characterise.read_ratio(tmp_path) == pytest.approx(ratio, rel=1e-6)


def test_ratio_refuses_a_lossy_network(tmp_path):
    write_ratio(tmp_path / "ratio.txt", 4.0, phase=0.05)
    with pytest.raises(MeasureError, match="not capacitive"):
        characterise.read_ratio(tmp_path)


def test_pixel_step_is_no_ramp_step():
    for gain in characterise.GAINS:
        full_scale = characterise.FULL_SWING / gain
        ramp = [full_scale * index / 8 for index in range(9)]
        step = characterise.pixel_step(gain)
        assert step == pytest.approx(0.9375 * full_scale)
        assert min(abs(step - value) for value in ramp) > 0.01 * full_scale


@pytest.mark.parametrize("text", ["3", "4,4", "4,x"])
def test_bad_gains(text):
    with pytest.raises(MeasureError, match="gains"):
        characterise.parse_gains(text)


def test_positive_coupling(tmp_path):
    write_block_runs(tmp_path, coupling=-COUPLING)
    result = run_module(tmp_path, tmp_path / "model.params")
    assert result.returncode == 0, result.stderr
    assert read_parameters(tmp_path / "model.params")["supply_coupling"] == pytest.approx(-COUPLING, rel=1e-3)


def test_reset_tau_uses_the_level_at_the_end_of_reset(tmp_path):
    write_block_runs(tmp_path, reset_tau=2 * TAU_RESET, rise_tau=0.5 * TAU)
    result = run_module(tmp_path, tmp_path / "model.params")
    assert result.returncode == 0, result.stderr
    values = read_parameters(tmp_path / "model.params")
    assert values["tau_reset_ns"] == pytest.approx(2 * TAU_RESET * 1e9, rel=0.01)
    assert values["tau_ns"] == pytest.approx(0.5 * TAU * 1e9, rel=0.01)


# Known answers, one measurement

def test_time_constant_both_directions():
    time = np.linspace(0, 1e-6, 20001)
    for initial, final in ((0.9, 2.5), (2.5, 0.9)):
        value = final + (initial - final) * np.exp(-time / TAU)
        assert characterise.time_constant(time, value, final, 0, 1e-6) == pytest.approx(TAU, rel=1e-3)


def test_steepest_picks_the_larger_slope_in_either_order():
    time = np.linspace(0, 400e-9, 4001)
    slow, fast = 10e6, 15e6
    for first, second in ((slow, fast), (fast, slow)):
        rate = np.where(time < 200e-9, first, second)
        value = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(time))])
        assert characterise.steepest(time, value, 0, 400e-9, +1) == pytest.approx(fast, rel=1e-3)
        assert characterise.steepest(time, -value, 0, 400e-9, -1) == pytest.approx(fast, rel=1e-3)


def test_hold_time_constant_on_a_ramp():
    time = np.linspace(0, 200e-9, 8001)
    out = 0.9 + SLEW_RISE * time
    hold = first_order(time, out, TAU_HOLD, 0.9)
    assert characterise.hold_time_constant(time, out, hold, 0, 200e-9) == pytest.approx(TAU_HOLD, rel=0.01)


def test_supply_coupling_sign():
    time = np.linspace(0, 4e-6, 4001)
    supply = QUIET + RIPPLE * np.sign(np.sin(2 * np.pi * time / 2e-6 + 0.1))
    reads = np.array([0.9e-6, 1.9e-6, 2.9e-6, 3.9e-6])
    for coupling in (COUPLING, -COUPLING):
        slope, quiet = characterise.supply_coupling(time, supply, 2.5 + coupling * (supply - QUIET), reads)
        assert slope == pytest.approx(coupling, rel=1e-6)
        assert quiet == pytest.approx(QUIET, abs=1e-9)


def test_inverse_gain_integral_against_quadrature():
    gains = (1500.0, 1800.0, 800.0)
    for low, high in ((0.9, 2.5), (0.5, 3.0), (1.8, 2.2)):
        knees = [level for level in LEVELS if low < level < high]
        expected, _ = quad(lambda level: 1.0 / np.interp(level, LEVELS, gains), low, high, points=knees, epsabs=0, epsrel=1e-12)
        found = characterise.inverse_gain_integral(high, LEVELS, gains) - characterise.inverse_gain_integral(low, LEVELS, gains)
        assert found == pytest.approx(expected, rel=1e-9)


def test_ideal_gain_of_a_flat_loop_gain():
    gains = (1000.0, 1000.0, 1000.0)
    bright = RESET_LEVEL + 4.0 * FALL / (1 + 1 / 1000.0)
    assert characterise.ideal_gain(RESET_LEVEL, bright, FALL, LEVELS, gains) == pytest.approx(4.0, rel=1e-12)


# Bad input

def test_time_constant_of_the_tail_after_an_undershoot():
    time = np.linspace(0, 500e-9, 50001)
    value = 0.9 + 1.0 * np.exp(-time / 2e-9) - 0.01 * np.exp(-time / 25e-9)
    assert characterise.time_constant(time, value, 0.9, 0, 500e-9) == pytest.approx(25e-9, rel=0.01)


def test_time_constant_refuses_a_ringing_tail():
    time = np.linspace(0, 1e-6, 20001)
    value = 2.5 - 1.6 * np.exp(-time / TAU) * np.cos(2 * np.pi * time / 300e-9)
    with pytest.raises(MeasureError, match="at least 2 are needed"):
        characterise.time_constant(time, value, 2.5, 0, 1e-6)


def test_time_constant_refuses_a_run_that_never_settles():
    time = np.linspace(0, 300e-9, 2001)
    with pytest.raises(MeasureError, match="does not come within 0.02 mV"):
        characterise.time_constant(time, 2.5 - 1.6 * np.exp(-time / TAU), 2.5, 0, 300e-9)


def test_steepest_refuses_a_wrong_direction():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError, match="never falls"):
        characterise.steepest(time, time * 1e6, 0, 100e-9, -1)


def test_supply_coupling_refuses_a_still_supply():
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(MeasureError, match="one value at every read"):
        characterise.supply_coupling(time, np.full_like(time, QUIET), np.full_like(time, 2.5), np.array([1e-6, 2e-6]))


@pytest.mark.parametrize("case, target, message", [
    ("model_feedback_garbled.txt", "gain4/feedback/feedback.txt", "line 2 is not 'name = value'"),
    ("model_feedback_imaginary.txt", "gain4/feedback/feedback.txt", "the network is not capacitive"),
    ("model_openloop_two_levels.txt", "openloop/openloop.txt", "2 levels, the model takes 3"),
    ("model_openloop_falling.txt", "openloop/openloop.txt", "do not rise"),
    ("model_step_timing_missing.txt", "gain4/step/step.txt", "no value for row"),
    ("model_ripple_periods.txt", "gain4/ripple/ripple.txt", "periods a whole number"),
], ids=["feedback_garbled", "feedback_imaginary", "two_levels", "falling_levels", "step_timing", "ripple_periods"])
def test_bad_record(block_runs, tmp_path, case, target, message):
    folder = tmp_path / "runs"
    shutil.copytree(block_runs, folder)
    shutil.copy(CASES / case, folder / target)
    result = run_module(folder, tmp_path / "model.params")
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    assert not (tmp_path / "model.params").exists()


@pytest.mark.parametrize("missing", ["openloop/openloop.txt", "gain4/ratio/ratio.txt", "gain4/feedback/feedback.txt",
                                     "gain4/step/step.dat", "gain4/ripple/ripple.dat"])
def test_missing_record(block_runs, tmp_path, missing):
    folder = tmp_path / "runs"
    shutil.copytree(block_runs, folder)
    (folder / missing).unlink()
    result = run_module(folder, tmp_path / "model.params")
    assert result.returncode != 0
    assert "cannot read" in result.stderr, result.stderr


def test_cut_step_run(block_runs, tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(block_runs, folder)
    lines = (folder / "gain4" / "step" / "step.dat").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 8.0e-6]
    (folder / "gain4" / "step" / "step.dat").write_text("\n".join([lines[0], *kept]) + "\n")
    result = run_module(folder, tmp_path / "model.params")
    assert result.returncode != 0
    assert "does not cover" in result.stderr, result.stderr


def test_no_work_folder(tmp_path):
    result = run_module(tmp_path / "absent", tmp_path / "model.params")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
