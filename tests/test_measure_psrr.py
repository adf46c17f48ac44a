# Supply rejection tests

import math

import numpy as np
import pytest

from measure_runner import MeasureRunner, figures

RIPPLE = 1e6
SWING = 0.05
GAIN = 4.0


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


def write_case(folder, amplitude, spacing, t_start=2e-6, t_stop=12e-6, phase=0.7):
    time = uneven_time(14e-6, 2e-9)
    vdda = 3.3 + square(time)
    angle = 2 * np.pi * RIPPLE * time + phase
    hold = 1.65 + amplitude * np.sin(angle) + 0.3 * amplitude * np.sin(2 * angle) + 0.2 * amplitude * np.cos(3 * angle)
    np.savetxt(folder / "psrr.dat", np.column_stack([time, vdda, hold]), header="time v(vdda) v(hold)", comments="", fmt="%.12e")
    (folder / "psrr.txt").write_text(
        f"t_start = {t_start:e}\nt_stop = {t_stop:e}\nf_ripple = {RIPPLE:e}\nspacing = {spacing:e}\ngain = {GAIN:e}\n"
    )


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
    assert math.isfinite(result["psrr_db"])
    assert result["psrr_db"] > 200


def test_window_offset(tmp_path):
    # Any whole number of periods gives the same amplitude
    amplitude = 3e-3
    write_case(tmp_path, amplitude, 0.25 / RIPPLE, t_start=2.37e-6, t_stop=9.37e-6)
    result = figures(run_module(tmp_path))
    assert result["output_uv"] == pytest.approx(amplitude * math.sqrt(2) / GAIN * 1e6, rel=1e-3)


# Bad input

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
    [("gain", "0", "must be positive"), ("spacing", "inf", "spacing is not finite"), ("f_ripple", None, "no value for f_ripple")],
)
def test_bad_settings(tmp_path, name, value, fragment):
    write_case(tmp_path, 1e-3, 0.25 / RIPPLE)
    path = tmp_path / "psrr.txt"
    lines = [line for line in path.read_text().splitlines() if not line.startswith(name)]
    if value is not None:
        lines.append(f"{name} = {value}")
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_module(tmp_path), f"psrr.txt: {fragment}" if value != "0" else fragment)


def test_missing_supply_column(tmp_path):
    write_case(tmp_path, 1e-3, 0.25 / RIPPLE)
    path = tmp_path / "psrr.dat"
    path.write_text(path.read_text().replace("v(vdda)", "v(vddd)", 1))
    assert_fails(run_module(tmp_path), "psrr.dat: no column v(vdda)")


def test_missing_data(tmp_path):
    write_case(tmp_path, 1e-3, 0.25 / RIPPLE)
    (tmp_path / "psrr.dat").unlink()
    assert_fails(run_module(tmp_path), "psrr.dat: cannot read")
