# Sequencer bench tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = Path("benches") / "sequencer.sh"
PARAMETERS = CASES / "sequencer_model_params.txt"
GARBLED = CASES / "sequencer_model_params_garbled.txt"
SOURCES = ("benches", "rtl", "model")
TIMEOUT_SECONDS = 300

# Plant these in a copy. The sign-off's fault run plants reset_overlaps_sample itself.
FAULTS = ("shs_one_cycle_short",)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed or not on PATH")
    return path


def run_script(root, folder, parameters):
    for name in ("iverilog", "vvp"):
        tool(name)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("MODEL_PARAMS", None)
    if parameters is not None:
        environment["MODEL_PARAMS"] = str(parameters)
    print(f"running {SCRIPT} in {root} with MODEL_PARAMS={parameters}", flush=True)
    result = subprocess.run(
        ["sh", str(SCRIPT)],
        cwd=root,
        env=environment,
        capture_output=True,
        text=True,
        timeout=TIMEOUT_SECONDS,
    )
    print(f"{SCRIPT} exited with {result.returncode}", flush=True)
    print(result.stdout, flush=True)
    return result


def figure(stdout, name):
    found = re.findall(rf"^{name} = (\d+)$", stdout, re.MULTILINE)
    assert len(found) == 1, f"expected one '{name} = N' line on stdout, got: {stdout!r}"
    return int(found[0])


def test_bench_passes(tmp_path):
    result = run_script(ROOT, tmp_path, PARAMETERS)
    assert result.returncode == 0, result.stderr[-4000:]
    assert figure(result.stdout, "unknown_outputs") == 0
    assert figure(result.stdout, "failures") == 0, result.stderr[-4000:]
    assert "15 rows seen of 15 planned, 15 CDS results" in result.stderr


def test_garbled_parameters_fail(tmp_path):
    result = run_script(ROOT, tmp_path, GARBLED)
    assert result.returncode != 0, "the bench accepted a garbled parameter file"
    assert "unreadable line" in result.stderr, result.stderr[-4000:]
    assert "failures =" not in result.stdout


def test_missing_parameter_file_fails(tmp_path):
    result = run_script(ROOT, tmp_path, tmp_path / "absent.txt")
    assert result.returncode != 0, "the bench ran without a parameter file"
    assert "failures =" not in result.stdout


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_fault_fails_the_bench(tmp_path, fault):
    tool("patch")
    copy = tmp_path / "copy"
    for folder in SOURCES:
        shutil.copytree(ROOT / folder, copy / folder)
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    applied = subprocess.run(
        ["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True
    )
    assert applied.returncode == 0, applied.stdout + applied.stderr

    result = run_script(copy, tmp_path / "run", PARAMETERS)
    assert result.returncode == 0, result.stderr[-4000:]
    assert figure(result.stdout, "failures") > 0, "the bench missed the planted fault"
