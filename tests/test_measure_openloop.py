# Open-loop gain worst-pick tests

import shutil
from pathlib import Path

import pytest

from measure_runner import MeasureRunner, figures

CASES = Path(__file__).resolve().parent / "cases"


RUNNER = MeasureRunner("openloop")
run_module = RUNNER.run
assert_fails = RUNNER.assert_fails


def run_case(folder, name):
    shutil.copy(CASES / f"measure_openloop_{name}.txt", folder / "openloop.txt")
    return run_module(folder)


# Known answers

@pytest.mark.parametrize(
    "name, gain, level",
    [("ascending", 68.026, 2.52), ("descending", 68.026, 2.52), ("low_worst", 66.9, 0.88)],
    ids=["worst_last", "worst_first", "worst_at_low_level"],
)
def test_worst_level(tmp_path, name, gain, level):
    result = figures(run_case(tmp_path, name))
    assert result["gain_db"] == pytest.approx(gain, abs=1e-9)
    assert result["worst_level_v"] == pytest.approx(level, abs=1e-12)


# Bad input

def test_missing_record(tmp_path):
    assert_fails(run_module(tmp_path), "openloop.txt: cannot read")


def test_cut_record(tmp_path):
    assert_fails(run_case(tmp_path, "cut"), "no closing 'levels' line")


def test_level_not_held(tmp_path):
    assert_fails(run_case(tmp_path, "unheld"), "held the output at 2.5350 V instead of 2.52 V")


def test_garbled_gain(tmp_path):
    assert_fails(run_case(tmp_path, "garbled"), "openloop.txt: gain is not a number (line 3)")


@pytest.mark.parametrize(
    "edit, fragment",
    [
        (lambda lines: lines[:2] + lines[3:], "line 3 gives level where gain was expected"),
        (lambda lines: lines[:-1] + ["levels = 4"], "3 levels recorded, the deck ran 4"),
        (lambda lines: lines[:3] + lines[:3] + ["levels = 2"], "level 0.88 V appears twice"),
        (lambda lines: lines[:-1] + ["levels = 3 levels"], "line 10 is not 'name = value'"),
    ],
    ids=["dropped_gain", "short_count", "repeated_level", "garbled_count"],
)
def test_bad_record(tmp_path, edit, fragment):
    lines = (CASES / "measure_openloop_ascending.txt").read_text().splitlines()
    (tmp_path / "openloop.txt").write_text("\n".join(edit(lines)) + "\n")
    assert_fails(run_module(tmp_path), fragment)
