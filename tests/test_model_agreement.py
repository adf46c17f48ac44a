# Model agreement tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.data import MeasureError
from model import agreement

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def ramp(name):
    return agreement.read_ramp(CASES / f"model_ramp_{name}.txt")


def figures(model, channel):
    return dict(agreement.compare(ramp(model), ramp(channel)))


# Known answers

def test_worst_in_signal():
    result = figures("signal_worst", "reference")
    assert result["error_mv"] == pytest.approx(0.3, abs=1e-9)
    assert result["error_signed_mv"] == pytest.approx(0.3, abs=1e-9)
    assert result["worst_row"] == 2
    assert result["worst_is_signal"] == 1
    assert result["reset_error_mv"] == pytest.approx(0.1, abs=1e-9)
    assert result["signal_error_mv"] == pytest.approx(0.3, abs=1e-9)
    assert result["cds_error_mv"] == pytest.approx(0.3, abs=1e-9)
    assert result["gain"] == pytest.approx(4.001, abs=1e-9)
    assert result["inl_mv"] == pytest.approx(0.2 / 3, abs=1e-9)
    assert result["channel_gain"] == pytest.approx(4.0, abs=1e-9)
    assert result["channel_inl_mv"] == pytest.approx(0.0, abs=1e-9)


def test_worst_in_reset():
    result = figures("reset_worst", "reference")
    assert result["error_mv"] == pytest.approx(0.4, abs=1e-9)
    assert result["error_signed_mv"] == pytest.approx(-0.4, abs=1e-9)
    assert result["worst_row"] == 1
    assert result["worst_is_signal"] == 0
    assert result["reset_error_mv"] == pytest.approx(0.4, abs=1e-9)
    assert result["signal_error_mv"] == pytest.approx(0.2, abs=1e-9)
    assert result["cds_error_mv"] == pytest.approx(0.4, abs=1e-9)


def test_sides_swapped():
    forward, backward = figures("signal_worst", "reference"), figures("reference", "signal_worst")
    assert backward["error_mv"] == pytest.approx(forward["error_mv"], abs=1e-12)
    assert backward["error_signed_mv"] == pytest.approx(-forward["error_signed_mv"], abs=1e-12)
    assert backward["gain"] == pytest.approx(forward["channel_gain"], abs=1e-12)


def early_rows(steps, model_rise, channel_rise):
    steps = np.asarray(steps, dtype=float)
    reset = np.full_like(steps, 0.9)
    return ({"step": steps, "reset": reset, "early": reset + np.asarray(model_rise), "signal": reset + 4 * steps},
            {"step": steps, "reset": reset, "early": reset + np.asarray(channel_rise), "signal": reset + 4 * steps})


@pytest.mark.parametrize("order", [0, 1], ids=["larger_first", "larger_last"])
def test_early_read_picks_the_larger_share(order):
    # Row 1 is 3 % of its 0.8 V step apart and row 2 5 % of its 1.6 V step, or the reverse
    shares = [(0.03, 0.05), (0.05, 0.03)][order]
    model_rise = [0.0, 0.48 + shares[0] * 0.8, 0.96 + shares[1] * 1.6]
    model, channel = early_rows([0.0, 0.2, 0.4], model_rise, [0.0, 0.48, 0.96])
    percent, row = agreement.early_read(model, channel)
    assert percent == pytest.approx(5.0, abs=1e-9)
    assert row == [2, 1][order]


def test_early_read_is_a_magnitude_of_the_rise():
    # A model that lags by 2 % and a reset level 1 mV apart, which the rise takes out
    model, channel = early_rows([0.0, 0.4], [0.0, 0.96 - 0.032], [0.0, 0.96])
    model["reset"] = model["reset"] + 1e-3
    model["early"] = model["early"] + 1e-3
    percent, row = agreement.early_read(model, channel)
    assert percent == pytest.approx(2.0, abs=1e-9)
    assert row == 1


def test_early_read_skips_small_steps():
    model, channel = early_rows([0.0, 0.02, 0.4], [0.0, 0.05, 0.96], [0.0, 0.04, 0.96])
    percent, row = agreement.early_read(model, channel)
    assert percent == pytest.approx(0.0, abs=1e-9)
    assert row == 2
    with pytest.raises(MeasureError, match="compares nothing"):
        agreement.early_read(*early_rows([0.0, 0.02], [0.0, 0.05], [0.0, 0.04]))


def test_setting_from_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_GAIN", raising=False)
    assert agreement.setting() == 4
    monkeypatch.setenv("SIGNOFF_GAIN", "8.0")
    assert agreement.setting() == 8
    assert agreement.setting("2") == 2
    monkeypatch.setenv("SIGNOFF_GAIN", "3")
    with pytest.raises(MeasureError, match="no setting"):
        agreement.setting()


def test_model_figures():
    result = dict(agreement.model_figures(ramp("signal_worst")))
    assert result["gain"] == pytest.approx(4.001, abs=1e-9)
    assert result["offset_mv"] == pytest.approx(-0.4 / 3, abs=1e-9)


def test_ramp_deck_steps():
    text = agreement.ramp_deck("/nowhere/kc_sequencer.vvp", steps=3, full_scale=0.4)
    assert "+ 4850n 0 4870n -0.4\n+ 7000n -0.4 7020n 0" in text
    assert "+ 19850n 0 19870n -0.2\n" in text
    assert "+ 24850n 0 24870n -0.4\n+ 27000n -0.4 27020n 0" in text
    assert "tran 1n 27600n uic" in text
    assert "foreach k 0 1 2\n" in text
    assert ".param gain=4\n" in text
    assert "enable2_highest > 0.2" in text
    assert 'echo "rows = 3"' in text
    assert "@" not in text


# Bad input

@pytest.mark.parametrize("name, message", [
    ("unclosed", "no closing 'rows' line"),
    ("missing", "no value for signal_1"),
    ("garbled", "line 6 is not 'name = value'"),
    ("extra", "early_2, reset_2, signal_2, step_2 beyond the 2 rows"),
    ("absent", "cannot read"),
])
def test_bad_record(name, message):
    with pytest.raises(MeasureError, match=message):
        ramp(name)


def test_steps_differ():
    with pytest.raises(MeasureError, match="row 1 steps 0.15 V in the model and 0.2 V on transistors"):
        figures("steps_differ", "reference")


def test_row_counts_differ():
    with pytest.raises(MeasureError, match="the model has 2 rows and the transistors 3"):
        figures("short", "reference")


def test_no_run_folder():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.agreement"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


def test_no_corner_inputs(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "model.agreement", "--model-only"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER or SIGNOFF_NETLIST is not set" in result.stderr
    assert result.stdout == ""
