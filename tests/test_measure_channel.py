# Channel gain fit tests


import numpy as np
import pytest

from measure_runner import MeasureRunner, figures

STEPS = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
VREF = 1.65


RUNNER = MeasureRunner("channel")
run_module = RUNNER.run
assert_fails = RUNNER.assert_fails


def write_case(folder, steps, output, vref_reset=None, vref_signal=None):
    vref_reset = np.full(len(steps), VREF) if vref_reset is None else vref_reset
    vref_signal = np.full(len(steps), VREF) if vref_signal is None else vref_signal
    lines = []
    for row, step in enumerate(steps):
        reset = 0.9 + 0.01 * row
        lines += [
            f"step_{row} = {step:.12e}",
            f"reset_{row} = {reset:.12e}",
            f"signal_{row} = {reset + output[row]:.12e}",
            f"vref_reset_{row} = {vref_reset[row]:.12e}",
            f"vref_signal_{row} = {vref_signal[row]:.12e}",
        ]
    (folder / "channel.txt").write_text("\n".join(lines) + "\n")


def residuals(steps, output):
    # Residuals through the hat matrix, independent of the fit under test
    design = np.column_stack([np.ones_like(steps), steps])
    hat = design @ np.linalg.inv(design.T @ design) @ design.T
    return output - hat @ output


# Known answers

def test_exact_line(tmp_path):
    write_case(tmp_path, STEPS, 4.02 * STEPS + 3.5e-3)
    result = figures(run_module(tmp_path))
    assert result["gain"] == pytest.approx(4.02, rel=1e-9)
    assert result["offset_mv"] == pytest.approx(3.5, rel=1e-6)
    assert abs(result["inl_mv"]) < 1e-6


def test_negative_slope(tmp_path):
    write_case(tmp_path, STEPS, -3.9 * STEPS - 1e-3)
    result = figures(run_module(tmp_path))
    assert result["gain"] == pytest.approx(-3.9, rel=1e-9)
    assert result["offset_mv"] == pytest.approx(-1.0, rel=1e-6)


@pytest.mark.parametrize("row", [0, len(STEPS) - 1], ids=["first", "last"])
def test_single_outlier(tmp_path, row):
    output = 4.0 * STEPS
    output[row] += 2e-3
    write_case(tmp_path, STEPS, output)
    leverage = 1 / len(STEPS) + (STEPS[row] - STEPS.mean()) ** 2 / np.sum((STEPS - STEPS.mean()) ** 2)
    result = figures(run_module(tmp_path))
    assert result["inl_mv"] == pytest.approx(2.0 * (1 - leverage), rel=1e-5)


@pytest.mark.parametrize("errors", [(3e-3, -1e-3), (-1e-3, 3e-3)], ids=["larger_first", "larger_last"])
def test_two_outliers(tmp_path, errors):
    output = 4.0 * STEPS
    output[0] += errors[0]
    output[-1] += errors[1]
    write_case(tmp_path, STEPS, output)
    result = figures(run_module(tmp_path))
    assert result["inl_mv"] == pytest.approx(np.max(np.abs(residuals(STEPS, output))) * 1e3, rel=1e-5)
    assert result["gain"] == pytest.approx(np.polyfit(STEPS, output, 1)[0], rel=1e-9)


@pytest.mark.parametrize("drift", [0.8e-3, -0.8e-3])
@pytest.mark.parametrize("field", ["vref_reset", "vref_signal"])
def test_small_vref_drift_passes(tmp_path, drift, field):
    references = np.full(len(STEPS), VREF)
    references[2] += drift
    write_case(tmp_path, STEPS, 4.0 * STEPS, **{field: references})
    assert figures(run_module(tmp_path))["gain"] == pytest.approx(4.0)


@pytest.mark.parametrize("drifts", [(1.2e-3, 0.5e-3), (0.5e-3, -1.2e-3)], ids=["reset_worst", "signal_worst"])
def test_vref_drift_fails(tmp_path, drifts):
    vref_reset = np.full(len(STEPS), VREF)
    vref_signal = np.full(len(STEPS), VREF)
    vref_reset[3] += drifts[0]
    vref_signal[4] += drifts[1]
    write_case(tmp_path, STEPS, 4.0 * STEPS, vref_reset, vref_signal)
    expected = "1.200 mV from vref_reset_0 at vref_reset_3" if abs(drifts[0]) > 1e-3 else "-1.200 mV from vref_reset_0 at vref_signal_4"
    assert_fails(run_module(tmp_path), expected)


# Bad input

def test_two_rows(tmp_path):
    write_case(tmp_path, STEPS[:2], 4.0 * STEPS[:2])
    assert_fails(run_module(tmp_path), "channel.txt: 2 rows, at least 3 needed")


def test_missing_field(tmp_path):
    write_case(tmp_path, STEPS, 4.0 * STEPS)
    path = tmp_path / "channel.txt"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("signal_2 ")) + "\n")
    assert_fails(run_module(tmp_path), "channel.txt: no value for signal_2")


def test_gap_in_rows(tmp_path):
    write_case(tmp_path, STEPS, 4.0 * STEPS)
    path = tmp_path / "channel.txt"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.endswith("_1") and "_1 " not in line) + "\n")
    assert_fails(run_module(tmp_path), "are not numbered 0 to 3")


def test_equal_steps(tmp_path):
    write_case(tmp_path, np.full(4, 0.2), np.full(4, 0.8))
    assert_fails(run_module(tmp_path), "channel.txt: every row has the same step")


def test_garbled_value(tmp_path):
    write_case(tmp_path, STEPS, 4.0 * STEPS)
    path = tmp_path / "channel.txt"
    path.write_text(path.read_text().replace("reset_3 = ", "reset_3 = x", 1))
    assert_fails(run_module(tmp_path), "channel.txt: reset_3 is not a number")


def test_missing_file(tmp_path):
    assert_fails(run_module(tmp_path), "channel.txt: cannot read")
