# Channel model tests in Icarus

import re
import shutil
import subprocess
from pathlib import Path

import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model" / "kc_channel_model.sv"
HARNESS = CASES / "tb_kc_channel_model.sv"
TIMEOUT_SECONDS = 120

# The harness stores a 2.2 V column, lets it fall by 0.3 V and raises the supply by 100 mV
RESET_LEVEL = 0.9
IDEAL_GAIN = 4.0
FALL = 0.3
DARK = (0.9, -0.0002)
BRIGHT = (2.5, 0.0006)
COUPLING = 0.01
SUPPLY_STEP = 0.1


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed or not on PATH")
    return path


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    output = tmp_path_factory.mktemp("model") / "tb_kc_channel_model.vvp"
    command = [tool("iverilog"), "-g2012", "-s", "tb_kc_channel_model", "-o", str(output), str(HARNESS), str(MODEL)]
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def simulate(compiled, parameters, *options):
    command = [tool("vvp"), "-n", str(compiled), f"+model_params={CASES / parameters}", *options]
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    print(result.stdout + result.stderr, flush=True)
    return result


def printed(result):
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def pedestal(level):
    return DARK[1] + (BRIGHT[1] - DARK[1]) * (level - DARK[0]) / (BRIGHT[0] - DARK[0])


def settled(loop_gain):
    # Solve (V - V0) + integral of dv / T(v) from V0 to V = ideal gain * fall
    def balance(level):
        error, _ = quad(lambda v: 1.0 / loop_gain(v), RESET_LEVEL, level, points=[1.5])
        return level - RESET_LEVEL + error - IDEAL_GAIN * FALL
    return brentq(balance, RESET_LEVEL, 3.0, xtol=1e-12)


def sloped(level):
    return 1000.0 if level <= 1.5 else 1000.0 - 600.0 * (level - 1.5)


# Known answers

@pytest.mark.parametrize("parameters, loop_gain", [
    ("model_params_flat.params", lambda level: 1000.0),
    ("model_params_sloped.params", sloped),
], ids=["flat", "sloped"])
def test_settled_output(compiled, parameters, loop_gain):
    result = printed(simulate(compiled, parameters))
    expected = settled(loop_gain)
    print(f"settled output {result['settled_out']:.9f} V, equation {expected:.9f} V", flush=True)
    assert result["settled_out"] == pytest.approx(expected, abs=1e-7)
    assert result["held"] == pytest.approx(expected + pedestal(expected), abs=1e-7)
    assert result["coupled_out"] == pytest.approx(expected + COUPLING * SUPPLY_STEP, abs=1e-7)
    assert result["held_after_supply"] == pytest.approx(result["held"], abs=1e-12)
    assert result["setting_errors"] == 0


def test_flat_loop_gain_in_closed_form(compiled):
    result = printed(simulate(compiled, "model_params_flat.params"))
    assert result["settled_out"] == pytest.approx(RESET_LEVEL + IDEAL_GAIN * FALL / (1 + 1 / 1000.0), abs=1e-7)


def test_second_setting_and_its_flag(compiled):
    result = printed(simulate(compiled, "model_params_two.params", "+second_setting"))
    expected = 0.895 + 8.0 * 0.1 / (1 + 1 / 500.0)
    print(f"gain 8 output {result['settled_out_second']:.9f} V, closed form {expected:.9f} V", flush=True)
    assert result["gain_second"] == 8
    assert result["settled_out_second"] == pytest.approx(expected, abs=1e-7)
    assert result["setting_errors_inside_rst"] == 0
    assert result["setting_errors_outside_rst"] == 1


def test_uncharacterised_setting_stops_the_run(compiled):
    result = simulate(compiled, "model_params_flat.params", "+second_setting")
    assert result.returncode != 0
    assert "gain 8 amplifies" in result.stdout + result.stderr
    assert "settled_out_second" not in result.stdout


# Bad parameter files

@pytest.mark.parametrize("parameters, message", [
    ("model_params_missing.params", "parameters missing"),
    ("model_params_unknown.params", "unknown parameter gain4.slew_fall_v_per_ns"),
    ("model_params_repeated.params", "gain4.tau_ns is given twice"),
    ("model_params_garbled.params", "unreadable line: gain4.tau_ns = 50 ns"),
    ("model_params_absent.params", "cannot open"),
], ids=["missing", "unknown", "repeated", "garbled", "absent"])
def test_bad_parameters_stop_the_run(compiled, parameters, message):
    result = simulate(compiled, parameters)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "settled_out" not in result.stdout
