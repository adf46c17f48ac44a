# Coupling capacitance reader tests

import subprocess
import sys
from pathlib import Path

import pytest

from measure.coupling import MeasureError, coupling, parse_farads, read_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "measure_coupling_known.spice"


def run(*arguments, env=None):
    command = [sys.executable, "-m", "measure.coupling", *arguments]
    print(f"running {' '.join(command[1:])}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60, env=env)
    print(result.stderr, end="")
    return result


def assert_fails(result, fragment):
    assert result.returncode != 0
    assert result.stdout == ""
    errors = [line for line in result.stderr.splitlines() if line.startswith("measure.coupling: ")]
    assert len(errors) == 1, result.stderr
    assert fragment in errors[0], errors[0]


# Values

@pytest.mark.parametrize("token", ["1.5f", "1.5e-15", "1.5F", "1.5fF", "1500a", "0.0015p"])
def test_units(token):
    assert parse_farads(token) == pytest.approx(1.5e-15, rel=1e-12)


@pytest.mark.parametrize("token", ["1.5q", "f", "1.5 f", "1mil", "--1f", ""])
def test_garbled_value(token):
    with pytest.raises(MeasureError):
        parse_farads(token)


# Sums

def test_known_sum():
    nets, capacitors = read_cell(KNOWN, "kc_opamp")
    assert {"inn", "out", "inp", "vss"} <= nets
    assert coupling(capacitors, "inn", "out") == pytest.approx(1.0e-15, rel=1e-9)


def test_either_order():
    _, capacitors = read_cell(KNOWN, "kc_opamp")
    assert coupling(capacitors, "out", "inn") == coupling(capacitors, "inn", "out")
    assert coupling(capacitors, "inn", "inp") == pytest.approx(2e-15)
    assert coupling(capacitors, "out", "vss") == pytest.approx(5e-15)


def test_other_cells_ignored():
    _, capacitors = read_cell(KNOWN, "kc_amp_other")
    assert coupling(capacitors, "inn", "out") == pytest.approx(7e-15)
    _, capacitors = read_cell(KNOWN, "kc_opamp_copy")
    assert coupling(capacitors, "inn", "out") == pytest.approx(9e-15)


# Command

def test_command_prints_figure():
    result = run("inn", "out", "--netlist", str(KNOWN), "--cell", "kc_opamp")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "inn_out_ff = 1\n"
    assert "4 of them between inn and out" in result.stderr


def test_command_reads_signoff_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(KNOWN.read_text().replace("0.4f", "2.4f"))
    env = {"SIGNOFF_NETLIST": str(netlist), "PATH": "/usr/bin:/bin"}
    result = run("out", "inn", "--cell", "kc_opamp", env=env)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "out_inn_ff = 3\n"


def test_missing_netlist(tmp_path):
    assert_fails(run("inn", "out", "--netlist", str(tmp_path / "none.spice"), "--cell", "kc_opamp"), "cannot read")
    assert_fails(run("inn", "out", "--cell", "kc_opamp", env={"PATH": "/usr/bin:/bin"}), "SIGNOFF_NETLIST is not set")


def test_empty_netlist(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n")
    assert_fails(run("inn", "out", "--netlist", str(netlist), "--cell", "kc_opamp"), "no netlist")


def test_binary_netlist(tmp_path):
    netlist = tmp_path / "binary.spice"
    netlist.write_bytes(bytes(range(256)) * 4)
    assert_fails(run("inn", "out", "--netlist", str(netlist), "--cell", "kc_opamp"), "binary.spice")


def test_garbled_capacitor():
    assert_fails(run("inn", "out", "--netlist", str(CASES / "measure_coupling_garbled.spice"), "--cell", "kc_opamp"),
                 "'0.3q' is not a capacitance")


def test_missing_port():
    assert_fails(run("inn", "out", "--netlist", str(CASES / "measure_coupling_noport.spice"), "--cell", "kc_opamp"),
                 "has no net inn")
    assert_fails(run("inn", "bias", "--netlist", str(CASES / "measure_coupling_noport.spice"), "--cell", "kc_opamp"),
                 "has no net inn or bias")


def test_missing_cell():
    assert_fails(run("inn", "out", "--netlist", str(KNOWN), "--cell", "nokit_opamp"), "no subcircuit nokit_opamp")


def test_unterminated_cell(tmp_path):
    netlist = tmp_path / "open.spice"
    netlist.write_text(".subckt kc_opamp inn out\nC1 inn out 1f\n")
    assert_fails(run("inn", "out", "--netlist", str(netlist), "--cell", "kc_opamp"), "has no .ends")
