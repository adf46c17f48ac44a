# Sizer tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

from sizer import loop, opamp, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TARGETS = ROOT / "sizer" / "targets.toml"


def start_point():
    return spice.parse((CASES / "sizer_start_op.txt").read_text(), (0.9, 1.7, 2.5))


def run_sizer(tmp_path, targets):
    out = tmp_path / "kc_opamp.spice"
    command = [sys.executable, "-m", "sizer", "--targets", str(targets), "--out", str(out),
               "--work", str(tmp_path / "work")]
    print("running", " ".join(command[1:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(result.stdout, result.stderr)
    return result, out


def test_operating_point_file_reads():
    point = start_point()
    assert point.devices[(1.7, "m6")]["gds"] == pytest.approx(4.97e-6, rel=0.05)
    assert point.nodes[(2.5, "out")] == pytest.approx(2.5, abs=0.01)
    assert min(point.gain_db.values()) > 60


def test_garbled_operating_point_fails():
    text = (CASES / "sizer_garbled_op.txt").read_text()
    with pytest.raises(spice.OperatingPointError, match="line 139 is garbled"):
        spice.parse(text, (0.9, 1.7, 2.5))


def test_missing_device_fails():
    text = "\n".join(line for line in (CASES / "sizer_start_op.txt").read_text().splitlines()
                     if not line.startswith("dev 2.5 m7 "))
    with pytest.raises(spice.OperatingPointError, match="m7 ids at 2.5 V"):
        spice.parse(text, (0.9, 1.7, 2.5))


def test_garbled_file_writes_no_netlist(tmp_path, monkeypatch, capsys):
    def garbled_run(netlist_path, conditions, folder):
        return spice.parse((CASES / "sizer_garbled_op.txt").read_text(), conditions.levels)

    monkeypatch.setattr(spice, "run", garbled_run)
    out = tmp_path / "kc_opamp.spice"
    status = loop.main(["--targets", str(TARGETS), "--out", str(out), "--work", str(tmp_path)])
    errors = capsys.readouterr().err
    assert status == 1
    assert "garbled" in errors and "no netlist written" in errors
    assert not out.exists()


def test_infeasible_specification_fails(tmp_path):
    targets = tmp_path / "targets.toml"
    targets.write_text(TARGETS.read_text().replace("gain_db = 72.0", "gain_db = 200.0"))
    result, out = run_sizer(tmp_path, targets)
    assert result.returncode == 1
    assert re.search(r"infeasible: .*gain", result.stderr)
    assert "no netlist written" in result.stderr
    assert not out.exists()


def test_refit_that_cannot_converge_fails(monkeypatch):
    conditions, targets = loop.load_targets(TARGETS)
    measured = start_point()
    steady = opamp.refit(opamp.START, measured, targets, conditions)
    swinging = opamp.refit(opamp.START, measured, targets, conditions)

    # alternate the second stage's output conductance between two values at every refit
    for device in ("m6", "m7"):
        swinging.devices[device].modulation *= 3.0
    fits = []

    def refit(point, operating_point, targets, conditions):
        fits.append(steady if len(fits) % 2 else swinging)
        return fits[-1]

    monkeypatch.setattr(opamp, "refit", refit)
    with pytest.raises(loop.SizingError, match="no convergence after 20 iterations") as error:
        loop.size(conditions, targets, lambda point, iteration: measured, log=print, start=opamp.START)
    assert len(fits) == 20
    assert str(error.value).count("w1=") == 2
