# Channel gain fit tests

import numpy as np
import pytest

from measure_runner import MeasureRunner, figures

# Rows as the channel bench runs them: gain 4, 8, 2, then 4 again
SETTINGS = np.array([4, 4, 4, 8, 8, 8, 2, 2, 2, 4, 4, 4])
STEPS = np.array([0.2, 0.4, 0.0, 0.2, 0.0, 0.1, 0.8, 0.0, 0.4, 0.4, 0.0, 0.2])
ENABLES = {4: (1.0, 0.0), 8: (0.0, 0.0), 2: (1.0, 1.0)}
VREF = 1.65


RUNNER = MeasureRunner("channel")
run_module = RUNNER.run
assert_fails = RUNNER.assert_fails


def write_case(folder, steps, output, settings=SETTINGS, vref_reset=None, vref_signal=None, enables=None):
    vref_reset = np.full(len(steps), VREF) if vref_reset is None else vref_reset
    vref_signal = np.full(len(steps), VREF) if vref_signal is None else vref_signal
    lines = []
    for row, step in enumerate(steps):
        reset = 0.9 + 0.01 * row
        shr, shs = (ENABLES[settings[row]],) * 2 if enables is None else enables[row]
        lines += [
            f"setting_{row} = {settings[row]:.12e}",
            f"step_{row} = {step:.12e}",
            f"reset_{row} = {reset:.12e}",
            f"signal_{row} = {reset + output[row]:.12e}",
            f"vref_reset_{row} = {vref_reset[row]:.12e}",
            f"vref_signal_{row} = {vref_signal[row]:.12e}",
            f"en1_shr_{row} = {shr[0]:.12e}",
            f"en2_shr_{row} = {shr[1]:.12e}",
            f"en1_shs_{row} = {shs[0]:.12e}",
            f"en2_shs_{row} = {shs[1]:.12e}",
        ]
    (folder / "channel.txt").write_text("\n".join(lines) + "\n")


def lines_by_setting(gains, offsets=None):
    offsets = offsets or {}
    return np.array([gains[setting] * step + offsets.get(setting, 0.0) for setting, step in zip(SETTINGS, STEPS)])


def residuals(steps, output):
    # Residuals through the hat matrix, independent of the fit under test
    design = np.column_stack([np.ones_like(steps), steps])
    hat = design @ np.linalg.inv(design.T @ design) @ design.T
    return output - hat @ output


# Known answers

def test_exact_lines(tmp_path):
    gains = {4: 4.02, 8: 7.9, 2: 2.01}
    offsets = {4: 3.5e-3, 8: -2e-3, 2: 1e-3}
    write_case(tmp_path, STEPS, lines_by_setting(gains, offsets))
    result = figures(run_module(tmp_path))
    assert result["gain"] == pytest.approx(4.02, rel=1e-9)
    assert result["gain_8"] == pytest.approx(7.9, rel=1e-9)
    assert result["gain_2"] == pytest.approx(2.01, rel=1e-9)
    assert result["offset_mv"] == pytest.approx(3.5, rel=1e-6)
    assert result["offset_8_mv"] == pytest.approx(-2.0, rel=1e-6)
    assert result["offset_2_mv"] == pytest.approx(1.0, rel=1e-6)
    for name in ("inl_mv", "inl_8_mv", "inl_2_mv"):
        assert abs(result[name]) < 1e-6


def test_negative_slope(tmp_path):
    write_case(tmp_path, STEPS, lines_by_setting({4: -3.9, 8: -7.8, 2: -1.9}))
    result = figures(run_module(tmp_path))
    assert result["gain"] == pytest.approx(-3.9, rel=1e-9)
    assert result["gain_8"] == pytest.approx(-7.8, rel=1e-9)


def test_gain_four_from_both_blocks(tmp_path):
    # The second gain-4 block is 1 % higher, so the fit over both lies between
    output = lines_by_setting({4: 4.0, 8: 8.0, 2: 2.0})
    output[9:] *= 1.01
    write_case(tmp_path, STEPS, output)
    chosen = SETTINGS == 4
    result = figures(run_module(tmp_path))
    assert result["gain"] == pytest.approx(np.polyfit(STEPS[chosen], output[chosen], 1)[0], rel=1e-9)
    assert 4.0 < result["gain"] < 4.04
    assert result["inl_mv"] == pytest.approx(np.max(np.abs(residuals(STEPS[chosen], output[chosen]))) * 1e3, rel=1e-5)


@pytest.mark.parametrize("row", [3, 5], ids=["first", "last"])
def test_outlier_stays_in_its_setting(tmp_path, row):
    output = lines_by_setting({4: 4.0, 8: 8.0, 2: 2.0})
    output[row] += 2e-3
    write_case(tmp_path, STEPS, output)
    chosen = SETTINGS == 8
    result = figures(run_module(tmp_path))
    assert result["inl_8_mv"] == pytest.approx(np.max(np.abs(residuals(STEPS[chosen], output[chosen]))) * 1e3, rel=1e-5)
    assert result["inl_mv"] < 1e-6 and result["inl_2_mv"] < 1e-6
    assert result["gain"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("errors", [(3e-3, -1e-3), (-1e-3, 3e-3)], ids=["larger_first", "larger_last"])
def test_two_outliers(tmp_path, errors):
    output = lines_by_setting({4: 4.0, 8: 8.0, 2: 2.0})
    output[6] += errors[0]
    output[8] += errors[1]
    write_case(tmp_path, STEPS, output)
    chosen = SETTINGS == 2
    result = figures(run_module(tmp_path))
    assert result["inl_2_mv"] == pytest.approx(np.max(np.abs(residuals(STEPS[chosen], output[chosen]))) * 1e3, rel=1e-5)
    assert result["gain_2"] == pytest.approx(np.polyfit(STEPS[chosen], output[chosen], 1)[0], rel=1e-9)


@pytest.mark.parametrize("drift", [0.8e-3, -0.8e-3])
@pytest.mark.parametrize("field", ["vref_reset", "vref_signal"])
def test_small_vref_drift_passes(tmp_path, drift, field):
    references = np.full(len(STEPS), VREF)
    references[2] += drift
    write_case(tmp_path, STEPS, lines_by_setting({4: 4.0, 8: 8.0, 2: 2.0}), **{field: references})
    assert figures(run_module(tmp_path))["gain"] == pytest.approx(4.0)


@pytest.mark.parametrize("drifts", [(1.2e-3, 0.5e-3), (0.5e-3, -1.2e-3)], ids=["reset_worst", "signal_worst"])
def test_vref_drift_fails(tmp_path, drifts):
    vref_reset = np.full(len(STEPS), VREF)
    vref_signal = np.full(len(STEPS), VREF)
    vref_reset[3] += drifts[0]
    vref_signal[4] += drifts[1]
    write_case(tmp_path, STEPS, lines_by_setting({4: 4.0, 8: 8.0, 2: 2.0}), vref_reset=vref_reset, vref_signal=vref_signal)
    expected = "1.200 mV from vref_reset_0 at vref_reset_3" if abs(drifts[0]) > 1e-3 else "-1.200 mV from vref_reset_0 at vref_signal_4"
    assert_fails(run_module(tmp_path), expected)


# The sequencer's enables

def enables_of(settings):
    return [(ENABLES[setting], ENABLES[setting]) for setting in settings]


def test_enables_late(tmp_path):
    # The first row after the change to 8 still runs at 4, as a sequencer that lags a row would
    enables = enables_of(SETTINGS)
    enables[3] = (ENABLES[4], ENABLES[4])
    write_case(tmp_path, STEPS, lines_by_setting({4: 4.0, 8: 8.0, 2: 2.0}), enables=enables)
    assert_fails(run_module(tmp_path), "row 3: the enables give gain 4, the bench asked for 8")


def test_enables_change_inside_row(tmp_path):
    enables = enables_of(SETTINGS)
    enables[6] = (ENABLES[8], ENABLES[2])
    write_case(tmp_path, STEPS, lines_by_setting({4: 4.0, 8: 8.0, 2: 2.0}), enables=enables)
    assert_fails(run_module(tmp_path), "row 6: the enables give gain 8 at SHR and 2 at SHS")


def test_enables_undecided(tmp_path):
    enables = enables_of(SETTINGS)
    enables[4] = ((0.5, 0.0), ENABLES[8])
    write_case(tmp_path, STEPS, lines_by_setting({4: 4.0, 8: 8.0, 2: 2.0}), enables=enables)
    assert_fails(run_module(tmp_path), "en1_shr_4 is 0.500 of VDDD, neither low nor high")


def test_enables_no_setting(tmp_path):
    enables = enables_of(SETTINGS)
    enables[7] = ((0.0, 1.0), (0.0, 1.0))
    write_case(tmp_path, STEPS, lines_by_setting({4: 4.0, 8: 8.0, 2: 2.0}), enables=enables)
    assert_fails(run_module(tmp_path), "row 7: en_cf2 is high without en_cf1 at SHR")


# Bad input

def test_setting_missing(tmp_path):
    settings = np.where(SETTINGS == 2, 4, SETTINGS)
    write_case(tmp_path, STEPS, 4.0 * STEPS, settings=settings)
    assert_fails(run_module(tmp_path), "channel.txt: 0 rows at gain 2, at least 3 needed")


def test_two_rows_of_a_setting(tmp_path):
    keep = np.arange(len(STEPS)) != 5
    write_case(tmp_path, STEPS[keep], lines_by_setting({4: 4.0, 8: 8.0, 2: 2.0})[keep], settings=SETTINGS[keep])
    assert_fails(run_module(tmp_path), "channel.txt: 2 rows at gain 8, at least 3 needed")


def test_two_rows(tmp_path):
    write_case(tmp_path, STEPS[:2], 4.0 * STEPS[:2])
    assert_fails(run_module(tmp_path), "channel.txt: 2 rows, at least 3 needed")


def test_missing_field(tmp_path):
    write_case(tmp_path, STEPS, lines_by_setting({4: 4.0, 8: 8.0, 2: 2.0}))
    path = tmp_path / "channel.txt"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("signal_2 ")) + "\n")
    assert_fails(run_module(tmp_path), "channel.txt: no value for signal_2")


def test_gap_in_rows(tmp_path):
    write_case(tmp_path, STEPS, lines_by_setting({4: 4.0, 8: 8.0, 2: 2.0}))
    path = tmp_path / "channel.txt"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.endswith("_1") and "_1 " not in line) + "\n")
    assert_fails(run_module(tmp_path), "are not numbered 0 to 10")


def test_equal_steps(tmp_path):
    steps = np.where(SETTINGS == 8, 0.2, STEPS)
    write_case(tmp_path, steps, 4.0 * steps)
    assert_fails(run_module(tmp_path), "channel.txt: gain 8: every row has the same step")


def test_garbled_value(tmp_path):
    write_case(tmp_path, STEPS, lines_by_setting({4: 4.0, 8: 8.0, 2: 2.0}))
    path = tmp_path / "channel.txt"
    path.write_text(path.read_text().replace("reset_3 = ", "reset_3 = x", 1))
    assert_fails(run_module(tmp_path), "channel.txt: reset_3 is not a number")


def test_missing_file(tmp_path):
    assert_fails(run_module(tmp_path), "channel.txt: cannot read")
