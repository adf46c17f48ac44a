# Model linearity tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.data import MeasureError
from model import agreement, characterise, linearity

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")


def rows(step, output):
    step = np.asarray(step, dtype=float)
    return {"step": step, "reset": np.full_like(step, 0.9), "signal": 0.9 + np.asarray(output, dtype=float)}


# Known answers

def test_straight_transfer():
    step = np.linspace(0, 0.4, 9)
    result = linearity.linearity(rows(step, 3.99 * step + 1e-3))
    assert result["gain"] == pytest.approx(3.99, abs=1e-12)
    assert result["gain_error_pct"] == pytest.approx(-0.25, abs=1e-9)
    assert result["offset_mv"] == pytest.approx(1.0, abs=1e-9)
    assert result["inl_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("row", [0, 4], ids=["end", "middle"])
def test_one_row_displaced(row):
    step = np.linspace(0, 0.4, 5)
    output = 4.02 * step
    output[row] += 1e-3

    # Residual of the displaced row from the least-squares line, by the hat matrix
    centred = step - step.mean()
    leverage = 1 / len(step) + centred[row] ** 2 / np.sum(centred ** 2)
    result = linearity.linearity(rows(step, output))
    assert result["inl_mv"] == pytest.approx(1.0 - leverage, abs=1e-9)
    assert result["gain_error_pct"] == pytest.approx(0.5 + 1e-3 * centred[row] / np.sum(centred ** 2) / 4 * 100, abs=1e-9)


def test_parameter_reader():
    shared, settings = characterise.read_parameters(CASES / "model_params_flat.params")
    assert list(shared) == list(characterise.SHARED)
    assert list(settings) == [4]
    assert list(settings[4]) == list(characterise.SETTING)
    assert settings[4]["ideal_gain"] == 4.0
    assert settings[4]["pedestal_dark_v"] == -0.0002
    assert settings[4]["vdda_quiet_v"] == 3.3


def test_parameter_reader_with_two_settings():
    _, settings = characterise.read_parameters(CASES / "model_params_two.params")
    assert sorted(settings) == [4, 8]
    assert settings[8]["ideal_gain"] == 8.0
    assert settings[8]["loop_gain_mid"] == 500.0
    assert settings[4]["loop_gain_mid"] == 1000.0


def test_record_at_every_corner(tmp_path):
    for corner in CORNERS:
        folder = tmp_path / "runs" / "spec" / "model_gain" / corner
        folder.mkdir(parents=True)
        (folder / agreement.PARAMETER_FILE).write_text((CASES / "model_params_flat.params").read_text())
    record, plot = tmp_path / "linearity.md", tmp_path / "linearity.png"
    # Name the work folder relative to where the command runs, as the make target does
    command = [sys.executable, "-m", "model.linearity", "runs", "--steps", "4", "--work", "model",
               "--record", str(record), "--plot", str(plot)]
    print("running " + " ".join(command), flush=True)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stderr)
    assert result.returncode == 0, result.stderr
    text = record.read_text()
    assert "comes from the real-number model" in text

    # Flat loop gain of 1000, and a pedestal that rises 0.8 mV over the 1.6 V between its levels
    expected = 4.0 / (1 + 1 / 1000.0) * (1 + 0.8e-3 / 1.6)
    for corner in CORNERS:
        assert f"| {corner} | {expected:.5f} | {(expected / 4 - 1) * 100:+.4f} |" in text


# Bad input

@pytest.mark.parametrize("name, message", [
    ("missing", "no value for gain4.tau_hold_ns"),
    ("unknown", "unknown parameter gain4.slew_fall_v_per_ns"),
    ("repeated", "gain4.tau_ns is given twice"),
    ("garbled", "line 10 is not 'name = value'"),
    ("absent", "cannot read"),
])
def test_bad_parameter_file(name, message):
    with pytest.raises(MeasureError, match=message):
        characterise.read_parameters(CASES / f"model_params_{name}.params")


def test_missing_corner(tmp_path):
    command = [sys.executable, "-m", "model.linearity", str(tmp_path), "--record", str(tmp_path / "linearity.md")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "linearity.md").exists()
