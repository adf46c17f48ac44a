# Settling time tests

import math

import numpy as np
import pytest

from measure_runner import MeasureRunner, figures

T_MID = 1e-6
T_END = 3e-6
T_FINAL = 8e-6
FINAL = 1.65
BAND = 1e-3
LATE_WINDOW_NS = 350.0


RUNNER = MeasureRunner("settle")
run_module = RUNNER.run
assert_fails = RUNNER.assert_fails


def uneven_time(stop, step):
    # Alternate short and long steps, as a simulator does
    steps = np.tile([0.4 * step, 1.6 * step], int(stop / (2 * step)) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def write_dat(path, time, value):
    np.savetxt(path, np.column_stack([time, value]), header="time v(hold)", comments="", fmt="%.12e")


def write_case(folder, error, t_mid=T_MID, t_end=T_END, step=1e-9):
    time = uneven_time(T_END + 1e-6, step)
    write_dat(folder / "settle.dat", time, FINAL + error(time - t_mid))

    # Reference ramps evenly about the final value over the averaging window
    reference_time = uneven_time(10e-6, 5e-9)
    centre = 0.5 * (T_FINAL + reference_time[-1])
    write_dat(folder / "settle_ref.dat", reference_time, FINAL + 2e-3 * (reference_time - centre) / 1e-6)
    (folder / "settle.txt").write_text(f"t_mid = {t_mid:e}\nt_end = {t_end:e}\nt_final = {T_FINAL:e}\nlate_window_ns = {LATE_WINDOW_NS:e}\n")


def exponential(step, tau):
    return lambda t: np.where(t < 0, step, step * np.exp(-np.maximum(t, 0) / tau))


def blip(height, centre, width):
    return lambda t: height * np.exp(-0.5 * ((t - centre) / width) ** 2)


# Known answers

@pytest.mark.parametrize("step", [1.6, -1.6], ids=["falling", "rising"])
def test_exponential(tmp_path, step):
    tau = 0.1e-6
    write_case(tmp_path, exponential(step, tau))
    result = figures(run_module(tmp_path))
    assert result["settle_us"] == pytest.approx(tau * math.log(abs(step) / BAND) * 1e6, rel=0.005)
    assert result["settled"] == 1
    assert result["final_v"] == pytest.approx(FINAL, abs=1e-9)
    assert result["error_end_mv"] == pytest.approx(step * math.exp(-(T_END - T_MID) / tau) * 1e3, abs=1e-6)


def test_ringing(tmp_path):
    amplitude, tau, frequency = 1.6, 0.15e-6, 7e6

    def error(t):
        return np.where(t < 0, amplitude, amplitude * np.exp(-np.maximum(t, 0) / tau) * np.cos(2 * np.pi * frequency * np.maximum(t, 0)))

    write_case(tmp_path, error)

    # Find the last exit from the band on a dense grid, then bisect it
    dense = np.linspace(0, T_END - T_MID, 2_000_001)
    low = dense[np.flatnonzero(np.abs(error(dense)) > BAND)[-1]]
    high = low + dense[1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if abs(error(middle)) > BAND else (low, middle)
    assert low > tau * math.log(amplitude / BAND) - 1 / frequency

    result = figures(run_module(tmp_path))
    assert result["settle_us"] == pytest.approx(low * 1e6, rel=0.005)
    assert result["settled"] == 1


def test_late_disturbance(tmp_path):
    tau, centre, width = 0.1e-6, 1.5e-6, 20e-9
    settle = exponential(1.6, tau)
    write_case(tmp_path, lambda t: settle(t) + blip(3e-3, centre, width)(t))
    result = figures(run_module(tmp_path))
    assert result["settle_us"] == pytest.approx((centre + width * math.sqrt(2 * math.log(3))) * 1e6, rel=0.005)
    assert result["settled"] == 1


@pytest.mark.parametrize("heights", [(3e-3, 1.5e-3), (1.5e-3, 3e-3)], ids=["larger_first", "larger_last"])
def test_last_of_two_disturbances(tmp_path, heights):
    tau, width = 0.1e-6, 20e-9
    settle = exponential(1.6, tau)
    first, second = blip(heights[0], 1.2e-6, width), blip(heights[1], 1.7e-6, width)
    write_case(tmp_path, lambda t: settle(t) + first(t) + second(t))
    result = figures(run_module(tmp_path))
    expected = 1.7e-6 + width * math.sqrt(2 * math.log(heights[1] / BAND))
    assert result["settle_us"] == pytest.approx(expected * 1e6, rel=0.005)


def test_unsettled(tmp_path):
    tau = 1e-6
    write_case(tmp_path, exponential(-1.6, tau))
    result = figures(run_module(tmp_path))
    assert result["settle_us"] == pytest.approx((T_END - T_MID) * 1e6, rel=1e-6)
    assert result["settled"] == 0
    assert result["error_end_mv"] == pytest.approx(-1.6e3 * math.exp(-(T_END - T_MID) / tau), rel=1e-5)


@pytest.mark.parametrize("height", [0.6e-3, -0.6e-3], ids=["above", "below"])
def test_late_edge_error(tmp_path, height):
    tau, kick_tau = 0.1e-6, 50e-9
    write_case(tmp_path, exponential(1.6, tau))
    time = uneven_time(T_END + 1e-6, 1e-9)
    kick_at = T_END - 150e-9
    kick = np.where(time < kick_at, 0.0, height * np.exp(-(time - kick_at) / kick_tau) * math.exp(3.0))
    write_dat(tmp_path / "settle_late.dat", time, FINAL + kick)
    result = figures(run_module(tmp_path, "--late"))
    assert result["late_error_mv"] == pytest.approx(abs(height) * 1e3, rel=1e-3)
    assert result["late_window_ns"] == LATE_WINDOW_NS
    assert result["settled"] == 1


def test_late_window_missing(tmp_path):
    write_case(tmp_path, exponential(1.6, 0.1e-6))
    time = uneven_time(T_END + 1e-6, 1e-9)
    write_dat(tmp_path / "settle_late.dat", time, np.full_like(time, FINAL))
    path = tmp_path / "settle.txt"
    path.write_text(path.read_text().replace("late_window_ns", "window_ns"))
    assert_fails(run_module(tmp_path, "--late"), "settle.txt: no value for late_window_ns")


def test_late_run_missing(tmp_path):
    write_case(tmp_path, exponential(1.6, 0.1e-6))
    assert_fails(run_module(tmp_path, "--late"), "settle_late.dat: cannot read")


# Bad input

def test_never_leaves_band(tmp_path):
    write_case(tmp_path, lambda t: 0.5e-3 * np.ones_like(t))
    assert_fails(run_module(tmp_path), "settle.dat: v(hold) never leaves the 1 mV band")


def test_missing_reference(tmp_path):
    write_case(tmp_path, exponential(1.6, 0.1e-6))
    (tmp_path / "settle_ref.dat").unlink()
    assert_fails(run_module(tmp_path), "settle_ref.dat: cannot read")


@pytest.mark.parametrize(
    "text, fragment",
    [
        ("t_mid = 1e-6\nt_end = 3e-6\n", "settle.txt: no value for t_final"),
        ("t_mid = 1e-6\nt_end = nan\nt_final = 8e-6\n", "settle.txt: t_end is not finite"),
        ("t_mid = 1e-6\nt_end = 3e-6\nt_final = eight\n", "settle.txt: t_final is not a number"),
        ("t_mid = 1e-6\nt_end = 3e-6\nt_final 8e-6\n", "settle.txt: line 3 is not 'name = value'"),
        ("t_mid = 3e-6\nt_end = 1e-6\nt_final = 8e-6\n", "is not before t_end"),
        ("t_mid = 1e-6\nt_end = 3e-6\nt_final = 12e-6\n", "settle_ref.dat: t_final = 1.2e-05 s leaves fewer than two samples"),
        ("t_mid = 1e-6\nt_end = 9e-6\nt_final = 8e-6\n", "does not cover t_mid to t_end"),
    ],
    ids=["missing_name", "nan", "word", "no_equals", "reversed", "late_final", "short_run"],
)
def test_bad_limits(tmp_path, text, fragment):
    write_case(tmp_path, exponential(1.6, 0.1e-6))
    (tmp_path / "settle.txt").write_text(text)
    assert_fails(run_module(tmp_path), fragment)


def test_garbled_run(tmp_path):
    write_case(tmp_path, exponential(1.6, 0.1e-6))
    path = tmp_path / "settle.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].split()[0] + " inf"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_module(tmp_path), "settle.dat: non-finite number on line 101")


def test_wrong_column(tmp_path):
    write_case(tmp_path, exponential(1.6, 0.1e-6))
    path = tmp_path / "settle_ref.dat"
    path.write_text(path.read_text().replace("v(hold)", "v(out)", 1))
    assert_fails(run_module(tmp_path), "settle_ref.dat: no column v(hold)")
