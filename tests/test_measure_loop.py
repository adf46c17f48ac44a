# Loop phase margin tests

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import loop
from measure.data import read_dat

from measure_runner import MeasureRunner, figures

ROOT = Path(__file__).resolve().parents[1]
PROBE_DECK = ROOT / "tests" / "cases" / "measure_loop_probe.sp"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


RUNNER = MeasureRunner("loop")
run_module = RUNNER.run
assert_fails = RUNNER.assert_fails


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?", text.lower())
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_parameters():
    values = {}
    for line in PROBE_DECK.read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                values[name] = spice_number(value)
    return values


def known_gain(frequency, values):
    s = 2j * np.pi * frequency
    amplifier = values["gm"] * values["r1"] * (1 + s * values["rz"] * values["cz"]) / (1 + s * values["r1"] * values["c1"])
    load = values["rin"] / (1 + s * values["rin"] * values["cin"])
    return amplifier * load / (load + values["rout"])


def known_crossing(values):
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(known_gain(middle, values)) > 1:
            low = middle
        else:
            high = middle
    return low, 180.0 + np.degrees(np.angle(known_gain(low, values)))


def write_loop(folder, frequency, gain, level=None):
    # Split 1 / (1 + T) evenly between the two runs
    share = 0.5 / (1.0 + gain)
    voltage = {"v(fwd)": share, "v(ret)": share - 1.0, "i(vprobe)": -share * 1e-3}
    current = {"v(fwd)": 1e3 * share, "v(ret)": 1e3 * share, "i(vprobe)": -share}
    suffix = f"_{level}" if level else ""
    for name, run_data in ((f"loop_v{suffix}.dat", voltage), (f"loop_i{suffix}.dat", current)):
        columns = [frequency]
        for vector in run_data.values():
            columns += [vector.real, vector.imag]
        header = "frequency " + " ".join(f"{vector} {vector}" for vector in run_data)
        np.savetxt(folder / name, np.column_stack(columns), header=header, comments="", fmt="%.12e")


def piecewise_gain(frequency, nodes):
    # Log magnitude (dB) and phase (deg) linear in log f between nodes
    points = np.log10([node[0] for node in nodes])
    magnitude = np.interp(np.log10(frequency), points, [node[1] for node in nodes])
    phase = np.interp(np.log10(frequency), points, [node[2] for node in nodes])
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


# Probe on a simulated loop

@pytest.fixture(scope="module")
def probe_run(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed or not on PATH")
    folder = tmp_path_factory.mktemp("loop")
    shutil.copy(PROBE_DECK, folder)
    print(f"running ngspice on {PROBE_DECK.name}", flush=True)
    result = subprocess.run(
        [ngspice, "-b", PROBE_DECK.name], cwd=folder, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_probe_recovers_known_gain(probe_run):
    values = deck_parameters()
    voltage_run = loop.read_run(probe_run / "loop_v.dat")
    current_run = loop.read_run(probe_run / "loop_i.dat")
    frequency = voltage_run["frequency"]
    measured = loop.loop_gain(voltage_run, current_run)
    expected = known_gain(frequency, values)
    assert np.max(np.abs(measured / expected - 1)) < 1e-4


def test_probe_recovers_known_margin(probe_run):
    crossing, margin = known_crossing(deck_parameters())
    print(f"known crossing {crossing:.5g} Hz, margin {margin:.3f} deg")
    result = figures(run_module(probe_run))
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert result["ugf_hz"] == pytest.approx(crossing, rel=0.01)


def test_single_injection_is_wrong(probe_run):
    # The voltage run alone sees the load on fwd, so its margin must differ visibly
    _, margin = known_crossing(deck_parameters())
    voltage_run = loop.read_run(probe_run / "loop_v.dat")
    naive = -voltage_run["v(ret)"] / voltage_run["v(fwd)"]
    naive_margin, _ = loop.worst_margin(voltage_run["frequency"], naive)
    assert abs(naive_margin - margin) > 2.0


# Synthetic loop gain

def test_unwrapped_phase(tmp_path):
    frequency = np.logspace(3, 9, 601)
    gain = piecewise_gain(frequency, [(1e3, 80, -90), (1e6, 20, -150), (1e7, 0, -240), (1e9, -40, -300)])
    write_loop(tmp_path, frequency, gain)
    result = figures(run_module(tmp_path))
    assert result["pm_deg"] == pytest.approx(-60.0, abs=1e-6)
    assert result["ugf_hz"] == pytest.approx(1e7, rel=1e-5)


@pytest.mark.parametrize("turn", [360.0, -360.0], ids=["turn_gained", "turn_lost"])
def test_turn_at_a_resonance(tmp_path, turn):
    # A resonance below the crossing swings the phase a whole turn, so the margin must not move
    frequency = np.logspace(1, 9, 801)
    nodes = [(1e1, 80, 0), (1e2, 80, 0), (2e2, 60, turn / 2), (3e2, 60, turn), (1e5, 40, turn - 90),
             (3e6, 0, turn - 110), (1e9, -60, turn - 180)]
    write_loop(tmp_path, frequency, piecewise_gain(frequency, nodes))
    result = figures(run_module(tmp_path))
    assert result["pm_deg"] == pytest.approx(70.0, abs=0.05)
    assert result["ugf_hz"] == pytest.approx(3e6, rel=1e-3)


@pytest.mark.parametrize(
    "nodes, margin, crossing",
    [
        ([(1e3, 40, -90), (1e5, 0, -140), (1e6, -10, -120), (1e7, 0, -100), (1e8, 10, -110), (1e9, -10, -120)], 40.0, 1e5),
        ([(1e3, 40, -90), (1e5, 0, -100), (1e6, -10, -120), (1e7, 0, -130), (1e8, 10, -130), (1e9, -10, -150)], 40.0, 10 ** 8.5),
    ],
    ids=["worst_first", "worst_last"],
)
def test_several_crossings(tmp_path, nodes, margin, crossing):
    frequency = np.logspace(3, 9, 601)
    write_loop(tmp_path, frequency, piecewise_gain(frequency, nodes))
    result = figures(run_module(tmp_path))
    assert result["pm_deg"] == pytest.approx(margin, abs=1e-6)
    assert result["ugf_hz"] == pytest.approx(crossing, rel=1e-5)


def test_crossing_list_is_complete():
    frequency = np.logspace(3, 9, 601)
    gain = piecewise_gain(frequency, [(1e3, 40, -90), (1e5, 0, -140), (1e6, -10, -120), (1e7, 0, -100), (1e8, 10, -110), (1e9, -10, -120)])
    found = loop.crossings(frequency, gain)
    assert [round(margin, 6) for margin, _ in found] == [40.0, 80.0, 65.0]


# Output levels

def margin_gain(frequency, margin, crossing):
    return piecewise_gain(frequency, [(1e3, 60, -90), (crossing, 0, margin - 180), (1e9, -60, -200)])


@pytest.mark.parametrize("margins", [(80.0, 62.0), (62.0, 80.0)], ids=["bright_worse", "dark_worse"])
def test_worse_level(tmp_path, margins):
    frequency = np.logspace(3, 9, 601)
    crossings = {"dark": 1e7, "bright": 1e6}
    for level, margin in zip(("dark", "bright"), margins):
        write_loop(tmp_path, frequency, margin_gain(frequency, margin, crossings[level]), level)
    result = figures(run_module(tmp_path, "--levels", "dark,bright"))
    worst = "dark" if margins[0] < margins[1] else "bright"
    assert result["pm_deg"] == pytest.approx(min(margins), abs=1e-6)
    assert result["ugf_hz"] == pytest.approx(crossings[worst], rel=1e-5)
    assert result["pm_dark_deg"] == pytest.approx(margins[0], abs=1e-6)
    assert result["pm_bright_deg"] == pytest.approx(margins[1], abs=1e-6)


def test_missing_level(tmp_path):
    frequency = np.logspace(3, 9, 601)
    write_loop(tmp_path, frequency, margin_gain(frequency, 70.0, 3e6), "dark")
    assert_fails(run_module(tmp_path, "--levels", "dark,bright"), "loop_v_bright.dat: cannot read")


def test_untagged_files_are_not_a_level(tmp_path):
    frequency = np.logspace(3, 9, 601)
    write_loop(tmp_path, frequency, margin_gain(frequency, 70.0, 3e6))
    assert_fails(run_module(tmp_path, "--levels", "dark"), "loop_v_dark.dat: cannot read")


@pytest.mark.parametrize("text", ["dark,", "dark,dark", "Dark", "dark bright"])
def test_bad_level_list(tmp_path, text):
    result = run_module(tmp_path, "--levels", text)
    assert result.returncode != 0
    assert "not a list of distinct lowercase names" in result.stderr


# Bad input

def test_no_crossing(tmp_path):
    frequency = np.logspace(3, 9, 61)
    write_loop(tmp_path, frequency, piecewise_gain(frequency, [(1e3, 40, -90), (1e9, 5, -120)]))
    assert_fails(run_module(tmp_path), "never crosses 1")


def test_missing_file(tmp_path):
    frequency = np.logspace(3, 9, 61)
    write_loop(tmp_path, frequency, piecewise_gain(frequency, [(1e3, 40, -90), (1e9, -40, -120)]))
    (tmp_path / "loop_i.dat").unlink()
    assert_fails(run_module(tmp_path), "loop_i.dat: cannot read")


@pytest.mark.parametrize(
    "edit, fragment",
    [
        (lambda lines: lines[:1] + ["1e4 oops 0 0 0 0 0"] + lines[2:], "loop_v.dat: line 2 is not numeric"),
        (lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:], "loop_v.dat: line 6 is not numeric"),
        (lambda lines: lines[:3] + ["nan " + lines[3].split(None, 1)[1]] + lines[4:], "loop_v.dat: non-finite number on line 4"),
        (lambda lines: lines[:9], "loop_v.dat: 8 rows"),
        (lambda lines: [lines[0].replace("v(ret) v(ret)", "v(out) v(out)")] + lines[1:], "loop_v.dat: no column v(ret)"),
        (lambda lines: lines[:7] + [lines[7].rsplit(None, 1)[0]] + lines[8:], "loop_v.dat: line 8 has 6 columns"),
    ],
    ids=["text", "garbled_number", "nan", "short", "missing_column", "short_line"],
)
def test_garbled_voltage_run(tmp_path, edit, fragment):
    frequency = np.logspace(3, 9, 61)
    write_loop(tmp_path, frequency, piecewise_gain(frequency, [(1e3, 40, -90), (1e9, -40, -120)]))
    path = tmp_path / "loop_v.dat"
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    assert_fails(run_module(tmp_path), fragment)


def test_swapped_runs(tmp_path):
    frequency = np.logspace(3, 9, 61)
    write_loop(tmp_path, frequency, piecewise_gain(frequency, [(1e3, 40, -90), (1e9, -40, -120)]))
    (tmp_path / "loop_v.dat").rename(tmp_path / "swap")
    (tmp_path / "loop_i.dat").rename(tmp_path / "loop_v.dat")
    (tmp_path / "swap").rename(tmp_path / "loop_i.dat")
    assert_fails(run_module(tmp_path), "no voltage injection")


def test_different_sweeps(tmp_path):
    frequency = np.logspace(3, 9, 61)
    write_loop(tmp_path, frequency, piecewise_gain(frequency, [(1e3, 40, -90), (1e9, -40, -120)]))
    voltage = read_dat(tmp_path / "loop_v.dat")
    write_loop(tmp_path, frequency * 1.01, piecewise_gain(frequency, [(1e3, 40, -90), (1e9, -40, -120)]))
    np.savetxt(tmp_path / "loop_v.dat", voltage.values, header=" ".join(voltage.names), comments="")
    assert_fails(run_module(tmp_path), "frequencies differ")


def test_folder_from_environment(tmp_path):
    frequency = np.logspace(3, 9, 601)
    write_loop(tmp_path, frequency, piecewise_gain(frequency, [(1e3, 40, -90), (1e7, 0, -125), (1e9, -40, -170)]))
    result = subprocess.run(
        [sys.executable, "-m", "measure.loop"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
        env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)},
    )
    assert figures(result)["pm_deg"] == pytest.approx(55.0, abs=1e-6)


def test_no_folder():
    result = subprocess.run(
        [sys.executable, "-m", "measure.loop"], cwd=ROOT, capture_output=True, text=True, timeout=60, env={"PATH": "/usr/bin:/bin"}
    )
    assert_fails(result, "SIGNOFF_DIR is not set")

