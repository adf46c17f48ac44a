# Noise after CDS tests

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.noise import cds_variance

from measure_runner import MeasureRunner, figures

ROOT = Path(__file__).resolve().parents[1]
KIT_DECK = ROOT / "tests" / "cases" / "measure_noise_kit.sp"
OSDI = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi")
BOLTZMANN = 1.380649e-23
SPACING = 5e-6
GAIN = 4.0
EULER = 0.5772156649015329
FREQUENCY = np.logspace(0, 9, 181)
SAMPLING_NOISE = 7e-9
OPAMP = ("--opamp", "xdut.xoa", "--sampling", "xdut.xsmp")


RUNNER = MeasureRunner("noise")
run_module = RUNNER.run
assert_fails = RUNNER.assert_fails


def white_variance(level, low, high):
    # Integral of level 4 sin^2(pi f T) df
    def primitive(f):
        return level * (2 * f - math.sin(2 * math.pi * f * SPACING) / (math.pi * SPACING))

    return primitive(high) - primitive(low)


def flicker_variance(coefficient, low, high):
    # Integral of (coefficient / f) 4 sin^2(pi f T) df = 2 coefficient (ln(high / low) - Ci(x2) + Ci(x1))
    x1, x2 = 2 * math.pi * SPACING * low, 2 * math.pi * SPACING * high
    assert x1 < 1e-3 and x2 > 1e4
    small = EULER + math.log(x1) - x1**2 / 4
    large = math.sin(x2) / x2 - math.cos(x2) / x2**2
    return 2 * coefficient * (math.log(high / low) - large + small)


def device(prefix, thermal, flicker, style="psp"):
    # Parts of one device as ngspice names them, densities in V/rtHz
    zero = np.zeros_like(FREQUENCY)
    if style == "psp":
        return {prefix: None, f"{prefix}_flicker": [zero, flicker], f"{prefix}_idid": thermal, f"{prefix}_rgate": zero}
    if style == "r3_cmc":
        return {prefix: None, f"{prefix}_body 1/f noise": flicker, f"{prefix}_body thermal noise": thermal, f"{prefix}_end 1 parasitic shot noise": zero}
    return {prefix: None, f"{prefix}_1overf": flicker, f"{prefix}_thermal": thermal}


def write_noise(folder, devices, drop=(), temp_c=27.0, c_hold=1e-12):
    # Columns whose names begin with an entry of drop are left out
    names, columns = ["frequency", "frequency", "inoise_spectrum"], [FREQUENCY, FREQUENCY, np.ones_like(FREQUENCY)]
    output = np.zeros_like(FREQUENCY)
    for parts in devices:
        total = np.sqrt(sum(np.square(np.atleast_2d(value)).sum(axis=0) for value in parts.values() if value is not None))
        output += total**2
        for name, value in parts.items():
            for column in [total] if value is None else value if isinstance(value, list) else [value]:
                if not name.startswith(drop):
                    names.append(name)
                    columns.append(column)
    names.append("onoise_spectrum")
    columns.append(np.sqrt(output))
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in np.column_stack(columns)]
    (folder / "noise.dat").write_text("\n".join(lines) + "\n")
    (folder / "noise.txt").write_text(f"spacing = {SPACING:e}\ngain = {GAIN:e}\nc_hold = {c_hold:e}\ntemp_c = {temp_c:e}\n")


def flat(level):
    return np.full_like(FREQUENCY, level)


def pink(coefficient):
    return np.sqrt(coefficient / FREQUENCY)


def channel(opamp_thermal, opamp_flicker, other_thermal, resistor=3e-9, sampling=SAMPLING_NOISE):
    quiet = np.zeros_like(FREQUENCY)
    return [
        device("onoise_n.xdut.xsmp.xp.nsg13_hv_pmos", flat(sampling), quiet),
        device("onoise_n.xdut.xoa.xm1.nsg13_hv_pmos", flat(opamp_thermal), pink(opamp_flicker)),
        device("onoise_n.xdut.xoa.xm2.nsg13_hv_nmos", flat(opamp_thermal), quiet),
        device("onoise_n.xdut.xoa.xrz.nr1", flat(resistor), quiet, "r3_cmc"),
        device("onoise_n.xdut.xsw.xn.nsg13_hv_nmos", flat(other_thermal), pink(opamp_flicker)),
        device("onoise_r.xdut.rload", flat(other_thermal), quiet, "resistor"),
    ]


# Integration

def test_white_integral():
    level = 2e-15
    variance = cds_variance(FREQUENCY, np.full_like(FREQUENCY, level), SPACING)
    assert variance == pytest.approx(white_variance(level, FREQUENCY[0], FREQUENCY[-1]), rel=1e-9)


def test_flicker_integral():
    coefficient = 1e-12
    variance = cds_variance(FREQUENCY, coefficient / FREQUENCY, SPACING)
    assert variance == pytest.approx(flicker_variance(coefficient, FREQUENCY[0], FREQUENCY[-1]), rel=1e-4)


def test_band_below_the_spacing():
    # Far below 1 / spacing the weight is (2 pi f T)^2
    frequency = np.logspace(0, 2, 41)
    variance = cds_variance(frequency, np.ones_like(frequency), SPACING)
    expected = (2 * math.pi * SPACING) ** 2 * (frequency[-1] ** 3 - frequency[0] ** 3) / 3
    assert variance == pytest.approx(expected, rel=1e-6)


# Figures

def test_terms(tmp_path):
    thermal, flicker, other = 20e-9, 1e-12, 10e-9
    write_noise(tmp_path, channel(thermal, flicker, other))
    result = figures(run_module(tmp_path, *OPAMP))

    band = FREQUENCY[0], FREQUENCY[-1]
    opamp_thermal = math.sqrt(white_variance(2 * thermal**2 + 3e-9**2, *band)) / GAIN * 1e6
    opamp_flicker = math.sqrt(flicker_variance(flicker, *band)) / GAIN * 1e6
    other_term = math.sqrt(white_variance(2 * other**2, *band) + flicker_variance(flicker, *band)) / GAIN * 1e6
    ktc = math.sqrt(2 * BOLTZMANN * 300.15 / 1e-12) / GAIN * 1e6
    assert result["opamp_thermal_uv"] == pytest.approx(opamp_thermal, rel=1e-4)
    assert result["opamp_flicker_uv"] == pytest.approx(opamp_flicker, rel=1e-4)
    assert result["other_uv"] == pytest.approx(other_term, rel=1e-4)
    assert result["hold_ktc_uv"] == pytest.approx(ktc, rel=1e-5)
    assert result["noise_uv"] == pytest.approx(math.sqrt(opamp_thermal**2 + opamp_flicker**2 + other_term**2 + ktc**2), rel=1e-4)
    assert result["sampling_switch_uv"] == pytest.approx(math.sqrt(white_variance(SAMPLING_NOISE**2, *band)) / GAIN * 1e6, rel=1e-4)


@pytest.mark.parametrize("sampling", [2e-9, 40e-9], ids=["quiet_switch", "loud_switch"])
def test_sample_switch_left_out(tmp_path, sampling):
    # The hold's kT/C holds the sample switch, so the sum must not move with it
    write_noise(tmp_path, channel(20e-9, 1e-12, 10e-9, sampling=sampling))
    result = figures(run_module(tmp_path, *OPAMP))
    write_noise(tmp_path, channel(20e-9, 1e-12, 10e-9, sampling=0.5 * sampling))
    halved = figures(run_module(tmp_path, *OPAMP))
    assert result["noise_uv"] == pytest.approx(halved["noise_uv"], rel=1e-9)
    assert result["other_uv"] == pytest.approx(halved["other_uv"], rel=1e-9)
    assert result["sampling_switch_uv"] == pytest.approx(2 * halved["sampling_switch_uv"], rel=1e-4)


@pytest.mark.parametrize("temp_c, expected", [(85.0, 99.45), (-20.0, 83.61)])
def test_hold_ktc(tmp_path, temp_c, expected):
    # Two samples of kT/C on 1 pF, gain set to 1 through the settings
    write_noise(tmp_path, channel(20e-9, 1e-12, 10e-9), temp_c=temp_c)
    path = tmp_path / "noise.txt"
    path.write_text(path.read_text().replace(f"gain = {GAIN:e}", "gain = 1"))
    result = figures(run_module(tmp_path, *OPAMP))
    assert result["hold_ktc_uv"] == pytest.approx(expected, rel=1e-3)


def test_opamp_path_selects_sources(tmp_path):
    # The switch becomes the op-amp, and the op-amp becomes other
    devices = channel(20e-9, 1e-12, 10e-9)
    devices.append(device("onoise_n.xdut.xsw.xrz.nr1", flat(1e-9), np.zeros_like(FREQUENCY), "r3_cmc"))
    write_noise(tmp_path, devices)
    result = figures(run_module(tmp_path, "--opamp", "xdut.xsw", "--sampling", "xdut.xsmp"))
    band = FREQUENCY[0], FREQUENCY[-1]
    assert result["opamp_thermal_uv"] == pytest.approx(math.sqrt(white_variance(10e-9**2 + 1e-9**2, *band)) / GAIN * 1e6, rel=1e-4)


# Bad input

def test_missing_source(tmp_path):
    devices = channel(20e-9, 1e-12, 10e-9)
    write_noise(tmp_path, devices, drop=("onoise_r.xdut.rload",))
    assert_fails(run_module(tmp_path, *OPAMP), "noise.dat: sources add up to")


def test_silent_resistor(tmp_path):
    write_noise(tmp_path, channel(20e-9, 1e-12, 10e-9, resistor=0.0))
    assert_fails(run_module(tmp_path, *OPAMP), "the nulling resistor under xdut.xoa makes no noise")


def test_no_resistor(tmp_path):
    devices = [parts for parts in channel(20e-9, 1e-12, 10e-9) if ".xrz." not in next(iter(parts))]
    write_noise(tmp_path, devices)
    assert_fails(run_module(tmp_path, *OPAMP), "no resistor noise source under xdut.xoa")


def test_resistor_in_segments_is_heard(tmp_path):
    # An extracted nulling resistor is a chain of segments named by the extractor
    devices = [parts for parts in channel(20e-9, 1e-12, 10e-9) if ".xrz." not in next(iter(parts))]
    for segment in ("x2", "x5", "x9"):
        devices.append(device(f"onoise_n.xdut.xoa.{segment}.nr1", flat(2e-9), np.zeros_like(FREQUENCY), "r3_cmc"))
    write_noise(tmp_path, devices)
    result = figures(run_module(tmp_path, *OPAMP))
    band = FREQUENCY[0], FREQUENCY[-1]
    expected = white_variance(2 * 20e-9**2 + 3 * 2e-9**2, *band)
    assert result["opamp_thermal_uv"] == pytest.approx(math.sqrt(expected) / GAIN * 1e6, rel=1e-4)


def test_resistor_outside_the_opamp_is_not_the_nulling_one(tmp_path):
    devices = [parts for parts in channel(20e-9, 1e-12, 10e-9) if ".xrz." not in next(iter(parts))]
    devices.append(device("onoise_n.xdut.xsw.xrz.nr1", flat(2e-9), np.zeros_like(FREQUENCY), "r3_cmc"))
    write_noise(tmp_path, devices)
    assert_fails(run_module(tmp_path, *OPAMP), "no resistor noise source under xdut.xoa")


@pytest.mark.parametrize("path", ["xdut.xsample", "xdut.xoa"], ids=["misspelt", "inside_the_opamp"])
def test_wrong_sample_switch(tmp_path, path):
    write_noise(tmp_path, channel(20e-9, 1e-12, 10e-9))
    assert_fails(run_module(tmp_path, "--opamp", "xdut.xoa", "--sampling", path), f"noise.dat: no noise source under {path}")


def test_wrong_opamp(tmp_path):
    write_noise(tmp_path, channel(20e-9, 1e-12, 10e-9))
    assert_fails(run_module(tmp_path, "--opamp", "xdut.xamp", "--sampling", "xdut.xsmp"), "noise.dat: no noise source under xdut.xamp")


@pytest.mark.parametrize(
    "line, fragment",
    [("c_hold = 0", "c_hold must be positive"), ("temp_c = -300", "temp_c is below absolute zero"), ("gain = -4", "gain must be positive")],
)
def test_bad_settings(tmp_path, line, fragment):
    write_noise(tmp_path, channel(20e-9, 1e-12, 10e-9))
    path = tmp_path / "noise.txt"
    name = line.split()[0]
    path.write_text("\n".join(text for text in path.read_text().splitlines() if not text.startswith(name)) + f"\n{line}\n")
    assert_fails(run_module(tmp_path, *OPAMP), f"noise.txt: {fragment}")


def test_garbled_header(tmp_path):
    write_noise(tmp_path, channel(20e-9, 1e-12, 10e-9))
    path = tmp_path / "noise.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("onoise_spectrum", "onoise_spectrum onoise_r.extra")
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_module(tmp_path, *OPAMP), "noise.dat: header has")


def test_missing_output_column(tmp_path):
    write_noise(tmp_path, channel(20e-9, 1e-12, 10e-9))
    path = tmp_path / "noise.dat"
    path.write_text(path.read_text().replace("onoise_spectrum", "onoise_n.xdut.extra", 1))
    assert_fails(run_module(tmp_path, *OPAMP), "noise.dat: no column onoise_spectrum")


# Kit devices in ngspice

def test_kit_noise_vectors(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed or not on PATH")
    models = [OSDI / f"{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    missing = [str(model) for model in models if not model.is_file()]
    assert not missing, f"kit models not found: {missing}"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {model}\n" for model in models))
    shutil.copy(KIT_DECK, tmp_path)

    print(f"running ngspice on {KIT_DECK.name}", flush=True)
    simulation = subprocess.run([ngspice, "-b", KIT_DECK.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    (tmp_path / "noise.txt").write_text(f"spacing = {SPACING:e}\ngain = {GAIN:e}\nc_hold = 1e-12\ntemp_c = 27\n")

    header = (tmp_path / "noise.dat").read_text().splitlines()[0]
    assert "onoise_n.xdut.xoa.xrz.nr1_body 1/f noise" in header
    assert header.count("onoise_n.xdut.xoa.xm1.nsg13_hv_nmos_flicker ") == 2
    assert "onoise_r.xdut.xoa.xcc.r1" in header

    result = figures(run_module(tmp_path, "--opamp", "xdut.xoa", "--sampling", "xdut.xsw"))
    assert result["opamp_thermal_uv"] > 0
    assert result["opamp_flicker_uv"] > 0
    assert result["other_uv"] > 0
    assert result["sampling_switch_uv"] > 0
    terms = [result[name] for name in ("opamp_thermal_uv", "opamp_flicker_uv", "other_uv", "hold_ktc_uv")]
    assert result["noise_uv"] == pytest.approx(math.sqrt(sum(term**2 for term in terms)), rel=1e-5)
