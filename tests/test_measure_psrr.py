# Supply rejection tests

import math

import numpy as np
import pytest

from measure_runner import MeasureRunner, figures

RIPPLE = 1e6
SWING = 0.05
GAIN = 4.0
ROWS = 8
ROW_LENGTH = 5.125e-6
AMPLITUDE = 10e-3
BRIGHT_STEP = 0.4
QUIET_ERROR = 1e-8


RUNNER = MeasureRunner("psrr")
run_module = RUNNER.run
assert_fails = RUNNER.assert_fails


def uneven_time(stop, step):
    steps = np.tile([0.3 * step, 1.7 * step], int(stop / (2 * step)) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def square(time, rise=1e-9):
    # Trapezoid of half-swing SWING with edges of width rise
    phase = (time * RIPPLE) % 1.0
    edge = rise * RIPPLE
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - 0.5) / edge, 0, 1)
    return SWING * (2 * (rising - falling) - 1)


def write_rows(folder, dark=None, bright=None, gain=GAIN, row_length=ROW_LENGTH, rows=ROWS, drop=()):
    # Pixel-referred errors of each rippled row; the held samples carry them times the gain
    dark = np.full(rows, QUIET_ERROR) if dark is None else np.asarray(dark)
    bright = np.full(rows, QUIET_ERROR) if bright is None else np.asarray(bright)
    lines = [f"ripple_period = {1 / RIPPLE:e}", f"row_length = {row_length:e}", f"ripple_amplitude = {AMPLITUDE:e}", f"sampled_rows = {rows:e}"]
    for level, step, errors in (("dark", 0.0, dark), ("bright", BRIGHT_STEP, bright)):
        reset = 0.8995
        signal = reset + gain * step
        lines += [f"{level}_step = {step:e}", f"quiet_{level}_reset = {reset:.12e}", f"quiet_{level}_signal = {signal:.12e}"]
        for row, error in enumerate(errors):
            # Split each error between the two samples, as the ripple does
            lines += [f"{level}_reset_{row} = {reset + 0.25 * gain * error + 1e-4 * row:.12e}",
                      f"{level}_signal_{row} = {signal - 0.75 * gain * error + 1e-4 * row:.12e}"]
    lines = [line for line in lines if line.split()[0] not in drop]
    (folder / "psrr_rows.txt").write_text("\n".join(lines) + "\n")


def write_case(folder, amplitude, spacing, t_start=2e-6, t_stop=12e-6, phase=0.7, gain=GAIN):
    time = uneven_time(14e-6, 2e-9)
    vdda = 3.3 + square(time)
    angle = 2 * np.pi * RIPPLE * time + phase
    hold = 1.65 + amplitude * np.sin(angle) + 0.3 * amplitude * np.sin(2 * angle) + 0.2 * amplitude * np.cos(3 * angle)
    np.savetxt(folder / "psrr.dat", np.column_stack([time, vdda, hold]), header="time v(vdda) v(hold)", comments="", fmt="%.12e")
    (folder / "psrr.txt").write_text(
        f"t_start = {t_start:e}\nt_stop = {t_stop:e}\nf_ripple = {RIPPLE:e}\nspacing = {spacing:e}\n"
    )
    write_rows(folder, gain=gain)


# Known answers

def test_square_supply_sine_output(tmp_path):
    amplitude = 2e-3
    spacing = 0.25 / RIPPLE
    write_case(tmp_path, amplitude, spacing)
    result = figures(run_module(tmp_path))

    supply = 4 / math.pi * SWING
    output = amplitude * math.sqrt(2) / GAIN
    assert result["supply_mv"] == pytest.approx(supply * 1e3, rel=1e-3)
    assert result["output_uv"] == pytest.approx(output * 1e6, rel=1e-3)
    assert result["psrr_db"] == pytest.approx(20 * math.log10(supply / output), abs=0.01)


@pytest.mark.parametrize("spacing, factor", [(0.5 / RIPPLE, 2.0), (1 / (6 * RIPPLE), 1.0), (1.25 / RIPPLE, math.sqrt(2))])
def test_spacing_factor(tmp_path, spacing, factor):
    amplitude = 1e-3
    write_case(tmp_path, amplitude, spacing, phase=-2.1)
    result = figures(run_module(tmp_path))
    assert result["output_uv"] == pytest.approx(amplitude * factor / GAIN * 1e6, rel=1e-3)


def test_spacing_of_one_period(tmp_path):
    write_case(tmp_path, 1e-3, 1 / RIPPLE)
    result = figures(run_module(tmp_path))
    assert math.isfinite(result["psrr_component_db"])
    assert result["psrr_component_db"] > 200
    assert result["psrr_db"] == pytest.approx(result["psrr_sampled_db"], abs=1e-9)


def test_component_takes_the_quiet_rows_gain(tmp_path):
    # A nominal gain of 4 in place of the measured 4.02 would read 0.5 % high
    amplitude = 2e-3
    write_case(tmp_path, amplitude, 0.25 / RIPPLE, gain=4.02)
    result = figures(run_module(tmp_path))
    assert result["cds_gain"] == pytest.approx(4.02, rel=1e-9)
    assert result["output_uv"] == pytest.approx(amplitude * math.sqrt(2) / 4.02 * 1e6, rel=1e-3)


def test_window_offset(tmp_path):
    # Any whole number of periods gives the same amplitude
    amplitude = 3e-3
    write_case(tmp_path, amplitude, 0.25 / RIPPLE, t_start=2.37e-6, t_stop=9.37e-6)
    result = figures(run_module(tmp_path))
    assert result["output_uv"] == pytest.approx(amplitude * math.sqrt(2) / GAIN * 1e6, rel=1e-3)


# Sampled rows

def test_sampled_error(tmp_path):
    write_case(tmp_path, 1e-4, 0.25 / RIPPLE)
    dark = np.array([2e-6, -60e-6, -68e-6, -23e-6, -2e-6, 61e-6, 67e-6, 23e-6])
    write_rows(tmp_path, dark=dark, bright=0.5 * dark, gain=4.02)
    result = figures(run_module(tmp_path))
    assert result["cds_gain"] == pytest.approx(4.02, rel=1e-9)
    assert result["sampled_error_uv"] == pytest.approx(-68.0, abs=1e-3)
    assert result["worst_phase_ns"] == pytest.approx(250.0, abs=1e-6)
    assert result["psrr_sampled_db"] == pytest.approx(20 * math.log10(AMPLITUDE / 68e-6), abs=1e-4)
    assert result["psrr_dark_db"] == pytest.approx(result["psrr_sampled_db"], abs=1e-9)
    assert result["psrr_bright_db"] == pytest.approx(20 * math.log10(AMPLITUDE / 34e-6), abs=1e-4)


@pytest.mark.parametrize("row", [0, ROWS - 1], ids=["first_row", "last_row"])
@pytest.mark.parametrize("level", ["dark", "bright"])
def test_worst_row(tmp_path, level, row):
    write_case(tmp_path, 1e-4, 0.25 / RIPPLE)
    errors = np.full(ROWS, 20e-6)
    errors[row] = -90e-6
    other = np.full(ROWS, 40e-6)
    write_rows(tmp_path, **{level: errors, ("bright" if level == "dark" else "dark"): other})
    result = figures(run_module(tmp_path))
    assert result["sampled_error_uv"] == pytest.approx(-90.0, abs=1e-3)
    assert result["worst_phase_ns"] == pytest.approx(row * ROW_LENGTH % 1e-6 * 1e9, abs=1e-6)
    assert result[f"psrr_{level}_db"] == pytest.approx(20 * math.log10(AMPLITUDE / 90e-6), abs=1e-4)


@pytest.mark.parametrize("amplitude, worse", [(1e-4, "sampled"), (4e-3, "component")])
def test_worse_of_the_two(tmp_path, amplitude, worse):
    # 1e-4 at the hold is about 74 dB of component, 4e-3 about 42 dB, against 53.2 dB sampled
    write_case(tmp_path, amplitude, 0.25 / RIPPLE)
    write_rows(tmp_path, dark=np.full(ROWS, 22e-6))
    result = figures(run_module(tmp_path))
    assert result["psrr_sampled_db"] == pytest.approx(20 * math.log10(AMPLITUDE / 22e-6), abs=1e-4)
    assert result["psrr_db"] == pytest.approx(result[f"psrr_{worse}_db"], abs=1e-9)
    assert result["psrr_db"] == pytest.approx(min(result["psrr_component_db"], result["psrr_sampled_db"]), abs=1e-9)


# Bad input

def test_rows_at_one_phase(tmp_path):
    write_case(tmp_path, 1e-4, 0.25 / RIPPLE)
    write_rows(tmp_path, row_length=5e-6)
    assert_fails(run_module(tmp_path), "psrr_rows.txt: rows of 5e-06 s meet a 1e-06 s ripple at phases that do not split it into 8 even steps")


def test_missing_row(tmp_path):
    write_case(tmp_path, 1e-4, 0.25 / RIPPLE)
    write_rows(tmp_path, drop=("bright_signal_7",))
    assert_fails(run_module(tmp_path), "psrr_rows.txt: no value for bright_signal_7")


def test_quiet_rows_swapped(tmp_path):
    write_case(tmp_path, 1e-4, 0.25 / RIPPLE)
    path = tmp_path / "psrr_rows.txt"
    text = path.read_text().replace("quiet_dark_", "quiet_swap_").replace("quiet_bright_", "quiet_dark_").replace("quiet_swap_", "quiet_bright_")
    path.write_text(text)
    assert_fails(run_module(tmp_path), "the quiet rows give a CDS gain of -4, not a positive one")


def test_no_sampled_error(tmp_path):
    write_case(tmp_path, 1e-4, 0.25 / RIPPLE)
    write_rows(tmp_path, bright=np.zeros(ROWS))
    assert_fails(run_module(tmp_path), "no bright row moves with the ripple")


def test_garbled_rows(tmp_path):
    write_case(tmp_path, 1e-4, 0.25 / RIPPLE)
    path = tmp_path / "psrr_rows.txt"
    path.write_text(path.read_text().replace("dark_reset_3 = ", "dark_reset_3 = x", 1))
    assert_fails(run_module(tmp_path), "psrr_rows.txt: dark_reset_3 is not a number")


def test_missing_rows_file(tmp_path):
    write_case(tmp_path, 1e-4, 0.25 / RIPPLE)
    (tmp_path / "psrr_rows.txt").unlink()
    assert_fails(run_module(tmp_path), "psrr_rows.txt: cannot read")


def test_partial_period(tmp_path):
    write_case(tmp_path, 1e-3, 0.25 / RIPPLE, t_stop=11.5e-6)
    assert_fails(run_module(tmp_path), "psrr.txt: t_start to t_stop holds 9.5000 ripple periods")


def test_window_outside_run(tmp_path):
    write_case(tmp_path, 1e-3, 0.25 / RIPPLE, t_stop=16e-6)
    assert_fails(run_module(tmp_path), "does not cover t_start to t_stop")


def test_no_output_ripple(tmp_path):
    write_case(tmp_path, 0.0, 0.25 / RIPPLE)
    assert_fails(run_module(tmp_path), "no output ripple")


@pytest.mark.parametrize(
    "name, value, fragment",
    [("f_ripple", "0", "f_ripple must be positive"), ("spacing", "inf", "spacing is not finite"), ("f_ripple", None, "no value for f_ripple")],
)
def test_bad_settings(tmp_path, name, value, fragment):
    write_case(tmp_path, 1e-3, 0.25 / RIPPLE)
    path = tmp_path / "psrr.txt"
    lines = [line for line in path.read_text().splitlines() if not line.startswith(name)]
    if value is not None:
        lines.append(f"{name} = {value}")
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_module(tmp_path), f"psrr.txt: {fragment}")


def test_missing_supply_column(tmp_path):
    write_case(tmp_path, 1e-3, 0.25 / RIPPLE)
    path = tmp_path / "psrr.dat"
    path.write_text(path.read_text().replace("v(vdda)", "v(vddd)", 1))
    assert_fails(run_module(tmp_path), "psrr.dat: no column v(vdda)")


def test_missing_data(tmp_path):
    write_case(tmp_path, 1e-3, 0.25 / RIPPLE)
    (tmp_path / "psrr.dat").unlink()
    assert_fails(run_module(tmp_path), "psrr.dat: cannot read")
