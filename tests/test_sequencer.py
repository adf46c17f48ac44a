# Row sequencer tests

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "kc_sequencer.sv"
TESTBENCH = ROOT / "tests" / "cases" / "tb_kc_sequencer.sv"
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
DECK_VVP_PATH = "build/rtl/kc_sequencer.vvp"

# Smoke deck timing: the first row starts at the 100 ns clock edge, and every
# output reaches its dac_bridge after the adc_bridge and d_cosim delays.
CLOCK_PERIOD_NS = 50.0
ROW_START_NS = 100.0
BRIDGE_DELAY_NS = 1.0
PATH_DELAY_NS = 2.0 * BRIDGE_DELAY_NS
# RST is high while no row runs, so the deck times its first rise after the first row began,
# which begins the second row.
SMOKE_EDGE_CYCLES = {
    "rst_rise_ns": 100,
    "rst_fall_ns": 10,
    "smp_rise_ns": 11,
    "smp_fall_ns": 43,
    "shs_rise_ns": 55,
    "shs_fall_ns": 89,
}

TIMEOUT_SECONDS = 300


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed or not on PATH")
    return path


def run(command, cwd, label):
    print(f"running {label}: {' '.join(str(part) for part in command)}", flush=True)
    result = subprocess.run(
        [str(part) for part in command],
        cwd=cwd,
        capture_output=True,
        text=True,
        timeout=TIMEOUT_SECONDS,
    )
    print(f"{label} exited with {result.returncode}", flush=True)
    return result


def compile_testbench(output, extra_options=()):
    return run(
        [tool("iverilog"), "-g2012", *extra_options, "-s", "tb_kc_sequencer", "-o", output, TESTBENCH, RTL],
        ROOT,
        "iverilog",
    )


def test_testbench_passes(tmp_path):
    compiled = tmp_path / "tb_kc_sequencer.vvp"
    build = compile_testbench(compiled)
    assert build.returncode == 0, build.stdout + build.stderr

    simulation = run([tool("vvp"), "-n", compiled], tmp_path, "vvp")
    print(simulation.stdout)
    assert re.search(r"^failures = 0$", simulation.stdout, re.MULTILINE), simulation.stdout + simulation.stderr
    assert simulation.returncode == 0, simulation.stderr


@pytest.mark.parametrize(
    "overrides, message",
    [
        ({"LONG_SHS_CYCLES": 80}, "phases do not fit in ROW_CYCLES"),
        ({"LONG_GAP_CYCLES": 0}, "GAP_CYCLES must be at least 1"),
    ],
    ids=["phases_exceed_row", "no_gap"],
)
def test_bad_parameters_fail_elaboration(tmp_path, overrides, message):
    version = subprocess.run([tool("iverilog"), "-V"], capture_output=True, text=True).stdout
    major = re.search(r"version (\d+)", version)
    if major is None or int(major.group(1)) < 13:
        pytest.fail("Icarus 13 or later is needed, older versions ignore elaboration-time $error")

    options = [f"-Ptb_kc_sequencer.{name}={value}" for name, value in overrides.items()]
    build = compile_testbench(tmp_path / "bad.vvp", options)
    output = build.stdout + build.stderr
    print(output)
    assert build.returncode != 0, "elaboration accepted a bad parameter set"
    assert message in output, output


def smoke_folder(tmp_path, with_sequencer):
    """A run folder whose name has capitals, as a user's checkout may, holding the smoke deck
    and, unless told otherwise, the compiled sequencer at the deck's relative path."""
    folder = tmp_path / "Column Runs" / "CoSim"
    compiled = folder / DECK_VVP_PATH
    compiled.parent.mkdir(parents=True)
    if with_sequencer:
        build = run([tool("iverilog"), "-g2012", "-s", "kc_sequencer", "-o", compiled, RTL], ROOT, "iverilog")
        assert build.returncode == 0, build.stdout + build.stderr
    deck_text = SMOKE_DECK.read_text()
    assert f'sim_args=["{DECK_VVP_PATH}"]' in deck_text, "smoke deck no longer names the compiled model path"
    (folder / "cosim_smoke.sp").write_text(deck_text)
    (folder / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "need.sh", folder / "benches" / "need.sh")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def test_cosim_smoke(tmp_path):
    folder = smoke_folder(tmp_path, with_sequencer=True)
    simulation = run([tool("ngspice"), "-b", "cosim_smoke.sp"], folder, "ngspice")
    print(simulation.stdout)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    assert "Unable to open" not in simulation.stdout + simulation.stderr

    # Compare the printed edges with the row table
    printed = dict(re.findall(r"^(\w+_ns)\s*=\s*(\S+)", simulation.stdout, re.MULTILINE))
    for name, cycle in SMOKE_EDGE_CYCLES.items():
        assert name in printed, f"{name} was not printed"
        measured = float(printed[name])
        expected = ROW_START_NS + cycle * CLOCK_PERIOD_NS + PATH_DELAY_NS
        print(f"{name} = {measured:.3f}, expected {expected:.3f} +- {BRIDGE_DELAY_NS}", flush=True)
        assert abs(measured - expected) <= BRIDGE_DELAY_NS, f"{name} = {measured}, expected {expected}"


def test_cosim_smoke_fails_without_sequencer(tmp_path):
    folder = smoke_folder(tmp_path, with_sequencer=False)
    simulation = run([tool("ngspice"), "-b", "cosim_smoke.sp"], folder, "ngspice")
    print(simulation.stdout)
    assert simulation.returncode != 0, "the smoke deck ran to its end with no sequencer loaded"
    assert f"no {DECK_VVP_PATH}" in simulation.stdout + simulation.stderr


def driver_of(module, bit):
    for name, cell in module["cells"].items():
        for port, direction in cell["port_directions"].items():
            if direction == "output" and bit in cell["connections"][port]:
                return name, cell["type"]
    return None, None


def test_synthesis_has_registered_outputs_and_no_latch(tmp_path):
    netlist = tmp_path / "kc_sequencer.json"
    script = f"read_slang rtl/kc_sequencer.sv; synth -top kc_sequencer; write_json {netlist}"
    synthesis = run([tool("yosys"), "-p", script], ROOT, "yosys")
    log = synthesis.stdout + synthesis.stderr
    (tmp_path / "yosys.log").write_text(log)
    assert synthesis.returncode == 0, log[-4000:]
    assert "Latch inferred" not in log, "yosys inferred a latch"

    module = json.loads(netlist.read_text())["modules"]["kc_sequencer"]
    cell_types = {cell["type"] for cell in module["cells"].values()}
    print(f"cell types: {sorted(cell_types)}", flush=True)
    assert not [kind for kind in cell_types if "LATCH" in kind.upper()], cell_types

    # Require a flip-flop behind every output
    for name in ("rst", "shr", "shs", "smp", "busy", "en_cf1", "en_cf2"):
        port = module["ports"][name]
        assert port["direction"] == "output"
        for bit in port["bits"]:
            cell, kind = driver_of(module, bit)
            print(f"{name} driven by {cell} ({kind})", flush=True)
            assert kind is not None and kind.startswith("$_DFF"), f"{name} is driven by {kind}, not a flip-flop"
