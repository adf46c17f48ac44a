# Sizer tests

import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from scipy import optimize

from sizer import loop, netlist, network, opamp, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TARGETS = ROOT / "sizer" / "targets.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
LEVELS = (0.88, 1.70, 2.52)
BOLTZMANN = 1.380649e-23


def recorded_text(corner):
    return (CASES / f"sizer_op_{corner}.txt").read_text()


def recorded(corner):
    return spice.parse(recorded_text(corner), LEVELS, corner)


def raw(corner):
    """The recorded file as plain numbers, read apart from the sizer's parser."""
    values = {}
    for line in recorded_text(corner).splitlines():
        fields = line.split()
        if not fields or fields[0] == "*" or fields[0] == "plot":
            continue
        if fields[0] == "probe":
            values[("probe", fields[1])] = float(fields[2])
        elif fields[0] in ("dev", "acdev", "noisedev", "char"):
            values[(fields[0], float(fields[1]), fields[2], fields[3])] = float(fields[4])
        else:
            values[(fields[0], float(fields[1]), fields[2])] = float(fields[3])
    return values


def run_sizer(tmp_path, targets):
    out = tmp_path / "kc_opamp.spice"
    command = [sys.executable, "-m", "sizer", "--targets", str(targets), "--out", str(out),
               "--work", str(tmp_path / "work"), "--jobs", "2"]
    print("running", " ".join(command[1:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, out


def moved_targets(tmp_path, old, new):
    text = TARGETS.read_text()
    assert old in text
    path = tmp_path / "targets.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def sized():
    """Program built from the recorded operating points at the point they were recorded at."""
    conditions, targets = loop.load_targets(TARGETS)
    point, _ = netlist.read((CASES / "sizer_op_point.spice").read_text())
    operating_points = {corner: recorded(corner) for corner in CORNERS}
    fits = loop.refit_all(point, operating_points, conditions)
    program, models = opamp.build(point, fits, targets, conditions, None)
    with open(TARGETS, "rb") as handle:
        plain = tomllib.load(handle)
    return point, program, fits, plain, conditions, targets, operating_points


# Operating-point files

def test_operating_point_file_reads():
    point = recorded("ss_hot")
    assert point.devices[(2.52, "m7")]["vds"] == pytest.approx(0.48, abs=1e-3)
    assert point.nodes[(0.88, "out")] == pytest.approx(0.88, abs=0.01)
    assert point.ac_plot == "AC Operating Point"
    assert point.probes["rz"] == pytest.approx(raw("ss_hot")[("probe", "rz")] / 1e-6)
    assert point.variants[(1.7, "m1", "width")]["ids"] > point.variants[(1.7, "m1", "base")]["ids"]
    assert min(point.gain_db.values()) > 66


def garbled(corner, old, new):
    text = recorded_text(corner)
    assert old in text
    return text.replace(old, new, 1)


def test_garbled_operating_point_fails():
    line = next(line for line in recorded_text("tt").splitlines() if line.startswith("dev 1.7 m6 gds "))
    number = recorded_text("tt").splitlines().index(line) + 1
    text = garbled("tt", line, "dev 1.7 m6 gds 4.2E-0.6")
    with pytest.raises(spice.OperatingPointError, match=f"line {number} is garbled"):
        spice.parse(text, LEVELS, "tt")


def test_missing_device_fails():
    text = "\n".join(line for line in recorded_text("tt").splitlines() if not line.startswith("dev 2.52 m7 "))
    with pytest.raises(spice.OperatingPointError, match="m7 ids at 2.52 V"):
        spice.parse(text, LEVELS, "tt")


def test_garbled_file_writes_no_netlist(tmp_path, monkeypatch, capsys):
    text = garbled("tt", "dev 1.7 m6 gds ", "dev 1.7 m6 gds x")

    def garbled_run(netlist_path, corner, conditions, probes, folder):
        return spice.parse(text, conditions.levels, corner.name)

    monkeypatch.setattr(spice, "run", garbled_run)
    out = tmp_path / "kc_opamp.spice"
    status = loop.main(["--targets", str(TARGETS), "--out", str(out), "--work", str(tmp_path)])
    errors = capsys.readouterr().err
    assert status == 1
    assert "garbled" in errors and "no netlist written" in errors
    assert not out.exists()


def test_failed_ac_operating_point_fails():
    # the AC run's own operating point fell back to one with the output near ground and M6 in
    # triode, as at the gain target of 78 dB before the check
    text = garbled("tt", "acnode 2.52 out 2.52", "acnode 2.52 out 0.016")
    vds = next(line for line in text.splitlines() if line.startswith("acdev 2.52 m6 vds "))
    text = text.replace(vds, "acdev 2.52 m6 vds 0.016")
    with pytest.raises(spice.OperatingPointError) as error:
        spice.parse(text, LEVELS, "tt")
    message = str(error.value)
    print(message)
    assert "the AC run at 2.52 V solved a different operating point" in message
    assert "out at 0.016 V against 2.520 V" in message
    assert "m6 in triode against saturation" in message


def test_failed_noise_operating_point_fails():
    line = next(line for line in recorded_text("ss_cold").splitlines() if line.startswith("noisedev 1.7 m2 vds "))
    text = garbled("ss_cold", line, "noisedev 1.7 m2 vds 0.05")
    with pytest.raises(spice.OperatingPointError, match="noise run at 1.7 V solved a different operating point"):
        spice.parse(text, LEVELS, "ss_cold")


def test_device_below_inversion_floor_stops(sized):
    point, _, _, _, conditions, targets, _ = sized
    vth = raw("ff_cold")[("dev", 1.7, "m5", "vth")]

    # the op, AC and noise runs all agree on the low overdrive, so only the fit can stop it
    text = recorded_text("ff_cold")
    for kind in ("dev", "acdev", "noisedev"):
        line = next(line for line in text.splitlines() if line.startswith(f"{kind} 1.7 m5 vgs "))
        text = text.replace(line, f"{kind} 1.7 m5 vgs {vth + 0.01:.6f}")
    operating_point = spice.parse(text, LEVELS, "ff_cold")
    with pytest.raises(spice.OperatingPointError, match=r"ff_cold, 1.7 V: m5 overdrive 10.0 mV, below the "
                                                        r"fit's inversion floor of 20 mV"):
        opamp.refit(point, operating_point, conditions, conditions.corner("ff_cold"))


# Fit constants, worked by hand from the recorded values

@pytest.mark.parametrize("corner", CORNERS)
def test_fit_constants(sized, corner):
    point, _, fits, _, _, _, _ = sized
    values = raw(corner)
    sizes = {"m1": ("w1", "l1"), "m3": ("w3", "l3"), "m5": ("w5", "lb"), "m6": ("w6", "l6"),
             "m7": ("w7", "lb"), "m8": ("w8", "lb")}
    for device, (width, length) in sizes.items():
        def get(quantity):
            return values[("dev", 1.7, device, quantity)]
        current, gds, vds = abs(get("ids")), get("gds"), abs(get("vds"))
        overdrive = abs(get("vgs")) - abs(get("vth"))
        channel = current / (current - gds * vds)
        fit = fits[corner].devices[device]
        assert fit.channel == pytest.approx(channel, rel=1e-12), device
        assert fit.modulation == pytest.approx(gds / (current - gds * vds) * point[length], rel=1e-12), device
        assert fit.transconductance == pytest.approx(
            current / (point[width] / point[length] * channel * overdrive ** 2), rel=1e-12), device
        assert fit.gm_factor == pytest.approx(get("gm") * overdrive / (2 * current), rel=1e-12), device
        assert fit.saturation == pytest.approx(abs(get("vdss")) / overdrive, rel=1e-12), device
    assert fits[corner].rz_factor == pytest.approx(values[("probe", "rz")] / 1e-6 / point["rz"], rel=1e-12)
    assert fits[corner].cc_factor == pytest.approx(values[("probe", "cc")] / point["cc"], rel=1e-12)


@pytest.mark.parametrize("corner", CORNERS)
def test_gain_correction(sized, corner):
    _, _, fits, _, _, _, _ = sized
    values = raw(corner)
    for level in LEVELS:
        small_signal = values[("dev", 1.7, "m2", "gm")] * values[("dev", level, "m6", "gm")] / (
            (values[("dev", 1.7, "m2", "gds")] + values[("dev", 1.7, "m4", "gds")])
            * (values[("dev", level, "m6", "gds")] + values[("dev", level, "m7", "gds")]))
        expected = 10 ** (values[("ac", level, "gain_db")] / 20) / small_signal
        assert fits[corner].gain_factor[level] == pytest.approx(expected, rel=1e-9), level
        assert 0.9 < expected < 1.1


def test_local_exponents(sized):
    _, _, fits, _, _, _, _ = sized
    values = raw("ss_hot")

    def copy(variant, quantity):
        return values[("char", 2.52, f"m7:{variant}", quantity)]

    # dln(gds) at fixed current: the W step minus the gate step that restores the current
    step, gate = math.log(1.02), 5e-3
    current = math.log(copy("width", "ids") / copy("base", "ids")) / step
    per_volt = math.log(copy("gate", "ids") / copy("base", "ids")) / gate
    gds_width = math.log(copy("width", "gds") / copy("base", "gds")) / step
    gds_gate = math.log(copy("gate", "gds") / copy("base", "gds")) / gate
    expected = gds_width - gds_gate / per_volt * current
    assert fits["ss_hot"].second[(2.52, "m7")].exponents["gds"][0] == pytest.approx(expected, rel=1e-9)
    assert fits["ss_hot"].second[(2.52, "m7")].exponents["gds"][2] == pytest.approx(gds_gate / per_volt,
                                                                                   rel=1e-9)


# Every constraint of the program at the recorded point, worked by hand

def hand_values(corner, point, plain):
    """Each constraint's left side over its right side at the recorded point, from the plain
    equations; the program aims 0.1 dB, 1 % and 5 mV beyond the targets."""
    values = raw(corner)
    target = plain["targets"]
    spec = next(entry for entry in plain["corner"] if entry["name"] == corner)
    vdd, temperature = spec["vdd"], spec["temp"]

    def op(quantity, device, level=1.7):
        return values[("dev", level, device, quantity)]

    def overdrive(device, level=1.7):
        return abs(op("vgs", device, level)) - abs(op("vth", device, level))

    def vth(device):
        return abs(op("vth", device))

    def vdsat(device, level=1.7):
        return abs(op("vdss", device, level))

    gain = 10 ** ((target["gain_db"] + 0.1) / 20)
    gbw = target["gbw_hz"] * 1.01
    settle = target["settle_s"] / 1.01
    margin = target["margin_v"] + 0.005
    cc = values[("probe", "cc")]
    rz = values[("probe", "rz")] / 1e-6
    gm1, gm3 = op("gm", "m2"), op("gm", "m3")
    first = abs(op("cgg", "m6")) + abs(op("cdd", "m2")) + abs(op("cdd", "m4")) + target["wire_d2"]

    def output(load, level=1.7):
        return (load + abs(op("cdd", "m6", level)) + abs(op("cdd", "m7", level)) + target["wire_out"]
                + cc * target["mim_bottom_share"])

    # the CDS network at each gain, with the pair's gate on the summing node
    settings = {entry["gain"]: entry for entry in plain["setting"]}
    input_cap = abs(op("cgg", "m1"))

    def summing(gain_cds):
        entry = settings[gain_cds]
        return (target["sample_cap"] + entry["feedback_cap"] + target["sum_wiring"] + entry["idle_cap"]
                + input_cap)

    def amplify_load(gain_cds):
        cf = settings[gain_cds]["feedback_cap"]
        return target["hold_cap"] + target["out_wiring"] + cf * (summing(gain_cds) - cf) / summing(gain_cds)

    beta_fast = settings[2]["feedback_cap"] / summing(2)
    tau = cc * summing(8) / (settings[8]["feedback_cap"] * gm1)
    linear = tau * math.log(target["step_v"] / target["settle_error_v"])

    at = f"@{corner}"
    expected = {
        "gbw" + at: 2 * math.pi * gbw * cc / gm1,
        "settle_first" + at: (target["step_v"] * cc / abs(op("ids", "m5")) + linear) / settle,
        "settle_second" + at: (target["step_v"] * (output(amplify_load(8)) + cc) / abs(op("ids", "m7"))
                               + linear) / settle,
        "plateau" + at: gm1 * rz * beta_fast / target["plateau_max"],
        "pole_nulling" + at: gm1 * rz * first * target["pole_factor_nulling"] / cc,
        "mirror_gm" + at: gm3 / gm1,
        "sat_m5" + at: (vdsat("m5") + overdrive("m1")) / (vdd - (0.9 + 0.3) - vth("m1") - margin),
        "sat_m1" + at: (vth("m3") + margin + overdrive("m3") + vdsat("m1")) / (0.9 - 0.3 + vth("m1")
                                                                               + overdrive("m1")),
        "sat_m2" + at: (vth("m6") + overdrive("m6") + vdsat("m2") + margin) / (0.9 - 0.3 + vth("m1")
                                                                               + overdrive("m1")),
        "sat_m4" + at: (vdsat("m4") + margin) / (vth("m6") + overdrive("m6")),
        "offset_high" + at: (vth("m6") + overdrive("m6")) / (vth("m3") + overdrive("m3") + target["offset_v"]),
        "offset_low" + at: (vth("m3") + overdrive("m3")) / (vth("m6") + overdrive("m6") + target["offset_v"]),
        "swing_high" + at: (vdsat("m7", 2.52) + margin) / (vdd - 2.52),
        "swing_low" + at: (vdsat("m6", 0.88) + margin) / 0.88,
        "inversion_m1" + at: target["overdrive_pair_v"] / overdrive("m1"),
    }
    for device in ("m3", "m5", "m6", "m7", "m8"):
        expected[f"inversion_{device}{at}"] = target["overdrive_v"] / overdrive(device)
    if corner == "tt":
        expected["current@tt"] = (abs(op("ids", "m5")) + abs(op("ids", "m7"))) / (target["current_ua"] * 1e-6)

    for level in LEVELS:
        here = f"{at}:{level:.2f}V"
        gm6 = op("gm", "m6", level)
        open_loop = 10 ** (values[("ac", level, "gain_db")] / 20)
        expected["gain" + here] = gain / open_loop
        expected["gain_error" + here] = summing(8) * 1.01 / (settings[8]["feedback_cap"] * open_loop
                                                             * target["gain_error"])
        expected["unity" + here] = gbw / values[("ac", level, "ugf_hz")]
        expected["zero_low" + here] = (1 + output(amplify_load(2), level) / cc) / (gm6 * rz)
        for name, beta, factor, load in (
                ("pole_amplify", beta_fast, target["pole_factor_amplify"], amplify_load(2)),
                ("pole_reset", 1.0, target["pole_factor_reset"], target["load_reset"])):
            loaded = output(load, level)
            expected[name + here] = (loaded + first + loaded * first / cc) * gm1 * beta * factor / (cc * gm6)

    # noise: the white floor of S = W + K f^-a through the recorded 100 Hz, 1 kHz and 1 MHz points
    kt = BOLTZMANN * (273.15 + temperature)
    density = {hz: values[("noise", hz, "input")] ** 2 for hz in (100.0, 1000.0, 1e6)}

    def floor(slope):
        k = (density[100.0] - density[1000.0]) / (100.0 ** -slope - 1000.0 ** -slope)
        return density[1e6] - k * 1e6 ** -slope, k

    slope = optimize.brentq(lambda a: density[100.0] - floor(a)[0] - floor(a)[1] * 100.0 ** -a, 0.5, 2.0,
                            xtol=1e-14)
    white = floor(slope)[0]
    factor = white / (16 * kt / (3 * gm1) * (1 + gm3 / gm1))
    to_input = (values[("noise", 100.0, "input")] / values[("noise", 100.0, "output")]) ** 2
    device_flicker = sum(values[("noise", 100.0, name)] ** 2 for name in ("m1", "m2", "m3", "m4")) * to_input * 100.0
    for gain_cds, entry in settings.items():
        beta = entry["feedback_cap"] / summing(gain_cds)
        thermal = factor * (1 + gm3 / gm1) / cc * 8 * kt / (3 * beta * gain_cds ** 2)
        flicker = device_flicker / (beta * gain_cds) ** 2 * entry["flicker_weight"]
        budget = (entry["noise_uv"] * 1e-6) ** 2 - 2 * kt / target["hold_cap"] / gain_cds ** 2
        expected[f"noise_gain{gain_cds}" + at] = (thermal + flicker) / budget
    return expected, factor


@pytest.mark.parametrize("corner", CORNERS)
def test_constraints_by_hand(sized, corner):
    point, program, fits, plain, _, _, _ = sized
    expected, factor = hand_values(corner, point, plain)
    constraints = program.constraints
    print(f"{corner}: {len(expected)} constraints worked by hand")
    for name, value in expected.items():
        assert constraints[name](point) == pytest.approx(value, rel=1e-6), name
    assert fits[corner].thermal_factor == pytest.approx(factor, rel=1e-6)

    # every constraint of this corner is worked above
    written = {name for name in constraints if f"@{corner}" in name}
    assert written == set(expected)


def test_constraints_sit_near_their_limits(sized):
    point, program, _, _, _, _, _ = sized
    residuals = {name: ratio(point) for name, ratio in program.constraints.items()
                 if not name.startswith("bound_")}
    # the last step may move the sizes by up to the sizer's tolerance, and a floor on the
    # overdrive follows the square root of that
    worst = max(residuals, key=residuals.get)
    print(f"worst constraint {worst} at {residuals[worst]:.4f} of its limit")
    assert residuals[worst] < 1 + loop.SIZE_TOLERANCE
    assert residuals["gain@ss_hot:2.52V"] == pytest.approx(1.0, abs=0.01)


# The check against ngspice

def test_check_names_target_level_and_corner(sized):
    _, _, _, _, conditions, targets, operating_points = sized
    rows, misses = loop.check(operating_points, targets, conditions)
    assert misses == []
    assert len(rows) == len(CORNERS) * (len(LEVELS) + 1 + 3)
    harder = dict(targets, gain_db=75.0, gbw_hz=22e6, margin_v=0.22)
    _, misses = loop.check(operating_points, harder, conditions)
    print("\n".join(misses))
    assert any(re.match(r"gain at 2.52 V, ss_hot: 72\.\d\d dB against 75.0 dB", miss) for miss in misses)
    assert any(miss.startswith("gain at 2.52 V, ff_hot") for miss in misses)
    assert not any(miss.startswith("gain at 1.7 V, tt") for miss in misses)
    assert any(miss.startswith("gain-bandwidth gm1/Cc at ss_hot") for miss in misses)
    assert any(miss.startswith("saturation margin of m7 at 2.52 V, ss_hot") for miss in misses)
    assert not any(miss.startswith("saturation margin of m7 at 2.52 V, ff_cold") for miss in misses)


def test_check_settling_and_gain_error(sized):
    _, _, _, _, conditions, targets, operating_points = sized

    # settling and the finite-gain error are judged at gain 8 alone
    harder = dict(targets, settle_s=0.7e-6, gain_error=0.002)
    rows, misses = loop.check(operating_points, harder, conditions)
    print("\n".join(misses))
    assert any(re.match(r"settling of gain8 at ss_hot: 7\d\d ns against 700 ns", miss) for miss in misses)
    assert not any("at ff_cold" in miss for miss in misses)
    assert any(re.match(r"finite-gain error of gain8 at ss_hot: 0\.2\d\d % against 0.2 %", miss) for miss in misses)
    assert not any("gain4" in miss or "gain2" in miss for miss in misses)

    # each setting's row, slower as the gain rises
    settling = {name: float(time) for name, time in
                re.findall(r"^  ss_hot +(gain\d) .* settling +(\d+) ns", "\n".join(rows), re.MULTILINE)}
    assert settling["gain2"] < settling["gain4"] < settling["gain8"]


def test_supply_current(sized):
    _, _, _, _, conditions, _, operating_points = sized
    supply = loop.supply_current(operating_points, conditions)
    values = raw("tt")
    expected = sum(abs(values[("dev", 1.7, device, "ids")]) for device in ("m8", "m5", "m7"))
    print(f"supply at tt {1e6 * supply['tt']:.2f} uA")
    assert supply["tt"] == pytest.approx(expected, rel=1e-12)
    assert supply["tt"] == pytest.approx(10e-6 + abs(values[("dev", 1.7, "m5", "ids")])
                                         + abs(values[("dev", 1.7, "m7", "ids")]), rel=1e-12)


# CDS network at each gain, worked by hand

NETWORK = {"sample_cap": 2e-12, "hold_cap": 1e-12, "sum_wiring": 30e-15, "out_wiring": 40e-15}
GAIN_2 = network.Setting(gain=2, feedback_cap=1e-12, idle_cap=0.0, noise_uv=260.0, flicker_weight=9.9)
GAIN_8 = network.Setting(gain=8, feedback_cap=0.25e-12, idle_cap=24e-15, noise_uv=65.0, flicker_weight=7.7)


def test_feedback_factor_and_load_by_hand():
    # gain 8: 2 + 0.25 + 0.03 + 0.024 + 0.07 = 2.374 pF on the summing node
    assert network.feedback_factor(NETWORK, GAIN_8, 70e-15) == pytest.approx(0.25 / 2.374, rel=1e-12)
    assert network.amplify_load(NETWORK, GAIN_8, 70e-15) == pytest.approx(1.04e-12 + 0.25e-12 * 2.124 / 2.374,
                                                                          rel=1e-12)
    # gain 2: 2 + 1 + 0.03 + 0.07 = 3.1 pF
    assert network.feedback_factor(NETWORK, GAIN_2, 70e-15) == pytest.approx(1 / 3.1, rel=1e-12)
    assert network.amplify_load(NETWORK, GAIN_2, 70e-15) == pytest.approx(1.717419e-12, rel=1e-6)


def test_settling_bound_by_hand():
    # 1.6 V at 10 V/us is 160 ns, then 100 ns times ln(1600) = 737.78 ns
    assert network.settling_bound(1.6, 1e-3, 10e6, 100e-9) == pytest.approx(897.78e-9, rel=1e-5)


@pytest.mark.parametrize("order", [(GAIN_2, GAIN_8), (GAIN_8, GAIN_2)])
def test_fastest_and_slowest_setting(order):
    assert network.fastest(order) == GAIN_2
    assert network.slowest(order) == GAIN_8


def test_setting_with_swapped_feedback_fails(tmp_path):
    swapped = moved_targets(tmp_path, "gain = 8\nfeedback_cap = 0.25e-12", "gain = 8\nfeedback_cap = 1e-12")
    with pytest.raises(loop.SizingError, match=r"setting gain8: Cs/Cf is 2, not its gain of 8"):
        loop.load_targets(swapped)
    doubled = moved_targets(tmp_path, "gain = 2\n", "gain = 8\n")
    with pytest.raises(loop.SizingError):
        loop.load_targets(doubled)


def test_program_uses_gain_2_for_stability_and_gain_8_for_settling(sized):
    point, program, fits, _, conditions, targets, _ = sized
    stability = ("pole_amplify@ff_hot:2.52V", "zero_low@ff_hot:2.52V", "plateau@ss_cold")
    settling = ("settle_first@ss_hot", "settle_second@ss_hot", "gain_error@ss_hot:2.52V")

    # Drop one setting at a time: only the constraints that belong to it may move
    for dropped, moves, stays in ((2, stability, settling), (8, settling, stability)):
        kept = tuple(setting for setting in targets["settings"] if setting.gain != dropped)
        moved, _ = opamp.build(point, fits, dict(targets, settings=kept), conditions, None)
        for name in moves + stays:
            before, after = program.constraints[name](point), moved.constraints[name](point)
            print(f"without gain {dropped}: {name} {before:.4f} -> {after:.4f}")
            if name in moves:
                assert after < 0.95 * before, name
            else:
                assert after == pytest.approx(before, rel=1e-12), name


# Netlist for layout

def test_netlist_for_layout(sized):
    point, _, _, _, _, _, _ = sized
    text = netlist.write(point, {"m1": "binding: gain@ss_hot:2.52V"}, "test")
    lines = text.splitlines()
    assert ".subckt kc_opamp vdda vss ibias inp inn out" in lines
    assert not [line for line in lines if re.match(r"^c", line, re.IGNORECASE)]
    instances = [line.split()[0] for line in lines if line.startswith("x")]
    assert instances == ["xm8", "xm5", "xm1", "xm2", "xm3", "xm4", "xm6", "xm7", "xrz", "xcc"]
    for number, line in enumerate(lines):
        if line.startswith("x"):
            assert lines[number - 1].startswith("* binding:") or lines[number - 1] == "* no constraint binds"
    assert "xrz d2 cz vss rppd" in text and "xcc cz out cap_cmim" in text
    for line in lines:
        match = re.match(r"^xm(\d) .* w=([\d.]+)u l=([\d.]+)u ng=(\d+)$", line)
        if not match:
            continue
        width, length, fingers = round(float(match.group(2)) * 1000), round(float(match.group(3)) * 1000), \
            int(match.group(4))
        assert width % fingers == 0 and (width // fingers) % 10 == 0, line
        assert width // fingers <= 10000 and length % 5 == 0, line
        if match.group(1) in "12":
            assert fingers % 2 == 0, line
    for line in lines:
        if line.startswith("xrz") or line.startswith("xcc"):
            sizes = re.findall(r"[wl]=([\d.]+)u", line)
            assert len(sizes) == 2 and all(round(float(size) * 1000) % 5 == 0 for size in sizes), line


def test_snapping():
    point = dict(opamp.START, w1=12.3456e-6, l1=1.0012e-6, w6=23.456e-6, l6=0.6543e-6)
    drawn = netlist.draw(point)
    assert (drawn["m1"].fingers, drawn["m1"].finger_nm, drawn["m1"].width_nm) == (2, 6170, 12340)
    assert drawn["m1"].length_nm == 1000
    assert (drawn["m6"].fingers, drawn["m6"].finger_nm, drawn["m6"].width_nm) == (3, 7820, 23460)
    assert drawn["m6"].length_nm == 655
    assert netlist.snap(netlist.snap(point)) == netlist.snap(point)
    assert netlist.draw(dict(point, w1=9.99e-6))["m1"].fingers == 2


def test_rewrite_keeps_committed_netlist(tmp_path):
    out = tmp_path / "kc_opamp.spice"
    assert loop.main(["--rewrite", str(ROOT / "cells" / "kc_opamp.spice"), "--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "cells" / "kc_opamp.spice").read_text()


# Sequences

def test_refit_that_cannot_converge_fails(sized, monkeypatch):
    point, _, steady, _, conditions, targets, operating_points = sized
    swinging = loop.refit_all(point, operating_points, conditions)

    # alternate the second stage's output conductance between two values at every refit
    for fit in swinging.values():
        for key in fit.second:
            fit.second[key].modulation *= 3.0
    fits = []

    def refit_all(point, operating_points, conditions):
        fits.append(steady if len(fits) % 2 else swinging)
        return fits[-1]

    monkeypatch.setattr(loop, "refit_all", refit_all)
    with pytest.raises(loop.SizingError, match="no convergence after 20 iterations") as error:
        loop.size(conditions, targets, lambda point, iteration: operating_points, log=print, start=point)
    assert len(fits) == 21
    assert str(error.value).count("w1=") == 2


def test_infeasible_specification_fails(tmp_path):
    result, out = run_sizer(tmp_path, moved_targets(tmp_path, "gain_db = 72.0", "gain_db = 200.0"))
    assert result.returncode == 1
    assert re.search(r"infeasible: .*gain", result.stderr)
    assert "no netlist written" in result.stderr
    assert not out.exists()


def converged(result, out):
    assert result.returncode == 0, result.stderr
    iterations = int(re.search(r"converged after (\d+) iterations", result.stdout).group(1))
    assert iterations <= loop.MAX_ITERATIONS
    assert out.exists()
    return iterations


def test_converges_at_moved_gain_bandwidth(tmp_path):
    result, out = run_sizer(tmp_path, moved_targets(tmp_path, "gbw_hz = 17e6", "gbw_hz = 34e6"))
    converged(result, out)
    for corner in CORNERS:
        table = re.search(rf"^  {corner} +gm1/Cc +([\d.]+) MHz", result.stdout, re.MULTILINE)
        assert float(table.group(1)) >= 34.0, corner
        crossings = re.findall(rf"^  {corner} +[\d.]+ V +gain +[\d.]+ dB +unity-gain +([\d.]+) MHz",
                               result.stdout, re.MULTILINE)
        assert len(crossings) == 3 and min(float(value) for value in crossings) >= 34.0, corner


def test_converges_at_moved_gain(tmp_path):
    result, out = run_sizer(tmp_path, moved_targets(tmp_path, "gain_db = 72.0", "gain_db = 78.0"))
    converged(result, out)
    gains = re.findall(r"^  \w+ +[\d.]+ V +gain +([\d.]+) dB", result.stdout, re.MULTILINE)
    assert len(gains) == len(CORNERS) * len(LEVELS)
    assert min(float(value) for value in gains) >= 78.0
