# Pedestal tests

import shutil
from pathlib import Path

import pytest

from measure_runner import MeasureRunner, figures

CASES = Path(__file__).resolve().parent / "cases"


RUNNER = MeasureRunner("pedestal")
run_module = RUNNER.run
assert_fails = RUNNER.assert_fails


def run_case(folder, name):
    shutil.copy(CASES / f"measure_pedestal_{name}.txt", folder / "pedestal.txt")
    return run_module(folder)


# Known answers

@pytest.mark.parametrize(
    "name, dark, bright, worst",
    [("dark_worst", -0.39, 0.15, 0.39), ("bright_worst", -0.15, -0.70, 0.70)],
)
def test_levels(tmp_path, name, dark, bright, worst):
    result = figures(run_case(tmp_path, name))
    assert result["pedestal_dark_mv"] == pytest.approx(dark, abs=1e-6)
    assert result["pedestal_bright_mv"] == pytest.approx(bright, abs=1e-6)
    assert result["pedestal_mv"] == pytest.approx(worst, abs=1e-6)
    assert result["pedestal_difference_mv"] == pytest.approx(bright - dark, abs=1e-6)


# Bad input

def test_no_step(tmp_path):
    assert_fails(run_case(tmp_path, "no_step"), "the bright level is 0.000 V above the dark level")


def test_missing_value(tmp_path):
    assert_fails(run_case(tmp_path, "missing"), "pedestal.txt: no value for bright_held")


def test_garbled_line(tmp_path):
    assert_fails(run_case(tmp_path, "garbled"), "pedestal.txt: line 3 is not 'name = value'")


def test_missing_record(tmp_path):
    assert_fails(run_module(tmp_path), "pedestal.txt: cannot read")
