# Two-stage Miller op-amp as a sequence of geometric programs

import math
from dataclasses import dataclass

from .gp import Program, condense, constant, variable
from .spice import NOISE_HZ, OperatingPointError

BOLTZMANN = 1.380649e-23

VARIABLES = ("w1", "l1", "w3", "l3", "w5", "w6", "l6", "w7", "w8", "lb", "cc", "rz")

# device -> (width, length) variables; m2 and m4 share the sizes of m1 and m3
GEOMETRY = {
    "m1": ("w1", "l1"), "m2": ("w1", "l1"), "m3": ("w3", "l3"), "m4": ("w3", "l3"),
    "m5": ("w5", "lb"), "m6": ("w6", "l6"), "m7": ("w7", "lb"), "m8": ("w8", "lb"),
}

# sizes a device's comment reports on
DEVICE_VARIABLES = {
    "m1": ("w1", "l1"), "m3": ("w3", "l3"), "m5": ("w5", "lb"), "m6": ("w6", "l6"),
    "m7": ("w7", "lb"), "m8": ("w8", "lb"), "rz": ("rz",), "cc": ("cc",),
}

# a starting point far enough from any corner of the box
START = {
    "w1": 20e-6, "l1": 2e-6, "w3": 4e-6, "l3": 2e-6, "w5": 16e-6, "w6": 20e-6, "l6": 1e-6,
    "w7": 40e-6, "w8": 4e-6, "lb": 2e-6, "cc": 1e-12, "rz": 3e3,
}


@dataclass
class DeviceFit:
    """Constants of one device's power-law model, refitted at the last operating point."""
    vth: float
    transconductance: float    # k' in I = k' (W/L) Vov^2 Lambda
    channel: float             # Lambda = 1 + lambda Vds
    modulation: float          # lambda L
    gm_factor: float           # gm over its square-law value
    saturation: float          # Vdsat over Vov
    gate_cap: float            # cgg per gate area
    drain_cap: float           # cdd per width


def fit_device(values, width, length):
    current = abs(values["ids"])
    overdrive = abs(values["vgs"]) - abs(values["vth"])
    if overdrive < 0.02:
        overdrive = 0.02
    vds = abs(values["vds"])
    gds = values["gds"]
    if gds * vds >= 0.9 * current:
        raise OperatingPointError("a device has left saturation (gds Vds near its current), "
                                  "so its (1 + lambda Vds) factor cannot be fitted")
    channel = current / (current - gds * vds)
    modulation = gds / (current - gds * vds) * length
    ratio = width / length
    return DeviceFit(
        vth=abs(values["vth"]),
        transconductance=current / (ratio * channel * overdrive ** 2),
        channel=channel,
        modulation=modulation,
        gm_factor=values["gm"] * overdrive / (2 * current),
        saturation=abs(values["vdss"]) / overdrive,
        gate_cap=abs(values["cgg"]) / (width * length),
        drain_cap=abs(values["cdd"]) / width,
    )


@dataclass
class Fit:
    devices: dict
    tail_ratio: float      # I5 over I8 (W5/W8)
    load_ratio: float      # I7 over I8 (W7/W8)
    flicker_pair: float    # input-referred flicker of the pair, V^2 m^2 (times 1/f)
    flicker_mirror: float  # the mirror's, referred through (gm3/gm1)^2


def refit(point, operating_point, targets, conditions):
    """Refit every device's constants from ngspice; m6 and m7 take their worst output level."""
    middle = conditions.levels[len(conditions.levels) // 2]
    devices = {}
    for device, (width, length) in GEOMETRY.items():
        level = middle
        if device in ("m6", "m7"):
            level = max(conditions.levels,
                        key=lambda lv: operating_point.devices[(lv, device)]["gds"])
        values = operating_point.devices[(level, device)]
        devices[device] = fit_device(values, point[width], point[length])
    currents = {d: abs(operating_point.devices[(middle, d)]["ids"]) for d in ("m5", "m7", "m8")}
    tail_ratio = currents["m5"] / currents["m8"] / (point["w5"] / point["w8"])
    load_ratio = currents["m7"] / currents["m8"] / (point["w7"] / point["w8"])
    # flicker constants from the input-referred share of each device at NOISE_HZ
    noise = operating_point.noise
    to_input = (noise["input"] / noise["output"]) ** 2
    pair = (noise["m1"] ** 2 + noise["m2"] ** 2) * to_input
    mirror = (noise["m3"] ** 2 + noise["m4"] ** 2) * to_input
    middle_values = {d: operating_point.devices[(middle, d)] for d in ("m2", "m3")}
    gm_ratio = middle_values["m3"]["gm"] / middle_values["m2"]["gm"]
    flicker_pair = pair * NOISE_HZ * point["w1"] * point["l1"]
    flicker_mirror = mirror * NOISE_HZ * point["w3"] * point["l3"] / gm_ratio ** 2
    return Fit(devices, tail_ratio, load_ratio, flicker_pair, flicker_mirror)


class Model:
    """Monomials of currents, overdrives and small-signal parameters for one fit."""

    def __init__(self, fit, conditions):
        self.fit = fit
        self.conditions = conditions
        v = {name: variable(name) for name in VARIABLES}
        self.v = v
        ibias = constant(conditions.ibias)
        self.i5 = ibias * (v["w5"] / v["w8"]) * fit.tail_ratio
        self.i7 = ibias * (v["w7"] / v["w8"]) * fit.load_ratio
        self.current = {"m1": self.i5 * 0.5, "m2": self.i5 * 0.5, "m3": self.i5 * 0.5,
                        "m4": self.i5 * 0.5, "m5": self.i5, "m6": self.i7, "m7": self.i7,
                        "m8": ibias}

    def ratio(self, device):
        width, length = GEOMETRY[device]
        return self.v[width] / self.v[length]

    def overdrive(self, device):
        f = self.fit.devices[device]
        return (self.current[device] / (self.ratio(device) * f.transconductance * f.channel)) ** 0.5

    def saturation(self, device):
        return self.overdrive(device) * self.fit.devices[device].saturation

    def gm(self, device):
        f = self.fit.devices[device]
        return (self.ratio(device) * self.current[device] * f.transconductance * f.channel) ** 0.5 \
            * (2 * f.gm_factor)

    def gds(self, device):
        f = self.fit.devices[device]
        return self.current[device] / self.v[GEOMETRY[device][1]] * (f.modulation / f.channel)

    def vth(self, device):
        return self.fit.devices[device].vth

    def gate_cap(self, device):
        width, length = GEOMETRY[device]
        return self.v[width] * self.v[length] * self.fit.devices[device].gate_cap

    def drain_cap(self, device):
        return self.v[GEOMETRY[device][0]] * self.fit.devices[device].drain_cap

    def first_node(self, wires):
        return self.gate_cap("m6") + self.drain_cap("m2") + self.drain_cap("m4") + wires["d2"]

    def output_node(self, load, wires):
        return (constant(load) + self.drain_cap("m6") + self.drain_cap("m7") + wires["out"]
                + self.v["cc"] * wires["bottom"])

    def gain(self, values):
        loss = (self.gds("m2") + self.gds("m4")) * (self.gds("m6") + self.gds("m7"))
        return (self.gm("m2") * self.gm("m6"))(values) / loss(values)


# The constraints follow P. Mandal and V. Visvanathan, "A new Approach for CMOS Op-Amp
# Synthesis", sections 4.2 and 4.3, and the refit between programs follows its section 5.
def build(point, fit, targets, conditions, step):
    """One convex program, with signomial headroom terms condensed about the last point."""
    model = Model(fit, conditions)
    v = model.v
    program = Program(list(VARIABLES))
    wires = {"d2": constant(targets["wire_d2"]), "out": constant(targets["wire_out"]),
             "bottom": targets["mim_bottom_share"]}

    def le_signomial(name, lhs, rhs):
        program.add_le(name, lhs, condense(rhs, point))

    # objective: gate area in um2 plus current in uA
    area = None
    for device, (width, length) in GEOMETRY.items():
        term = v[width] * v[length]
        area = term if area is None else area + term
    program.objective = (area * (targets["area_weight"] * 1e12)
                         + (model.i5 + model.i7) * (targets["current_weight"] * 1e6))

    # gain
    gain = 10 ** (targets["gain_db"] / 20)
    program.add_le("gain", (model.gds("m2") + model.gds("m4")) * (model.gds("m6") + model.gds("m7"))
                   * gain, model.gm("m2") * model.gm("m6"))

    # bandwidth and slew
    gbw = 2 * math.pi * targets["gbw_hz"]
    program.add_le("gbw", v["cc"] * gbw, model.gm("m2"))
    slew = targets["slew_v_per_us"] * 1e6
    program.add_le("slew_first", v["cc"] * slew, model.i5)
    load = model.output_node(targets["load_amplify"], wires)
    program.add_le("slew_second", (load + v["cc"]) * slew, model.i7)

    # second pole against both loops' crossover
    first = model.first_node(wires)
    for name, beta, factor, load_value in (
            ("pole_amplify", targets["beta"], targets["pole_factor_amplify"], targets["load_amplify"]),
            ("pole_reset", 1.0, targets["pole_factor_reset"], targets["load_reset"])):
        loaded = model.output_node(load_value, wires)
        program.add_le(name, (loaded + first + loaded * first / v["cc"]) * model.gm("m2")
                       * (beta * factor) / (v["cc"] * model.gm("m6")), 1.0)

    # nulling resistor: zero on the second pole, its own pole far out
    ratio = 1.0 + load / v["cc"]
    program.add_le("zero_low", ratio / (model.gm("m6") * v["rz"]), 1.0)
    le_signomial("zero_high", v["rz"] * model.gm("m6"), ratio * targets["zero_spread"])
    program.add_le("pole_nulling", model.gm("m2") * v["rz"] * first * targets["pole_factor_nulling"]
                   / v["cc"], 1.0)

    # noise after CDS, input-referred, thermal plus flicker plus hold kT/C
    temperature = 273.15 + targets["noise_temp_c"]
    kt = BOLTZMANN * temperature
    gain_cds = targets["cds_gain"]
    thermal = (constant(1.0) + model.gm("m3") / model.gm("m2")) / v["cc"] * (
        2 * 4 * kt / (3 * targets["beta"] * gain_cds ** 2))
    noise_gain = 1.0 / (targets["beta"] * gain_cds)
    flicker = (v["w1"] * v["l1"]) ** -1 * (fit.flicker_pair * noise_gain ** 2
                                           * targets["flicker_weight"]) + \
        (model.gm("m3") / model.gm("m2")) ** 2 * (v["w3"] * v["l3"]) ** -1 * (
            fit.flicker_mirror * noise_gain ** 2 * targets["flicker_weight"])
    hold = 2 * kt / targets["hold_cap"] / gain_cds ** 2
    budget = (targets["noise_uv"] * 1e-6) ** 2 - hold
    if budget <= 0:
        raise ValueError("the hold capacitor's kT/C alone exceeds the noise target")
    program.add_le("noise", thermal + flicker, budget)
    program.add_le("mirror_gm", model.gm("m3"), model.gm("m2"))

    # headroom at the lowest supply
    margin = targets["margin_v"]
    vdd = conditions.vdd
    vcm_low = conditions.vref - targets["cm_range_v"]
    vcm_high = conditions.vref + targets["cm_range_v"]
    top = vdd - vcm_high - model.vth("m1") - margin
    if top <= 0:
        raise ValueError(f"no headroom for the tail source: {top:.3f} V left at the top of the input range")
    program.add_le("sat_m5", model.saturation("m5") + model.overdrive("m1"), top)
    gate_pair = constant(vcm_low + model.vth("m1")) + model.overdrive("m1")
    le_signomial("sat_m1", constant(model.vth("m3") + margin) + model.overdrive("m3")
                 + model.saturation("m1"), gate_pair)
    second_gate = constant(model.vth("m6")) + model.overdrive("m6")
    le_signomial("sat_m2", second_gate + model.saturation("m2") + margin, gate_pair)
    le_signomial("sat_m4", model.saturation("m4") + margin, second_gate)
    mirror_gate = constant(model.vth("m3")) + model.overdrive("m3")
    le_signomial("offset_high", second_gate, mirror_gate + targets["offset_v"])
    le_signomial("offset_low", mirror_gate, second_gate + targets["offset_v"])
    program.add_le("swing_high", model.saturation("m7") + margin, vdd - targets["out_high_v"])
    program.add_le("swing_low", model.saturation("m6") + margin, targets["out_low_v"])
    for device in ("m1", "m3", "m5", "m6", "m7", "m8"):
        floor = targets["overdrive_pair_v"] if device == "m1" else targets["overdrive_v"]
        program.add_le(f"inversion_{device}", constant(floor), model.overdrive(device))

    # supply current
    program.add_le("current", model.i5 + model.i7, targets["current_ua"] * 1e-6)

    # size box, and the trust region about the last point unless step is None
    for name in VARIABLES:
        low, high = targets["bounds"][name]
        if step is not None:
            low = max(low, min(point[name] / step, high))
            high = min(high, max(point[name] * step, low))
        program.add_bounds(name, low, high)
    return program, model


def predict(model, values):
    """Predicted worst open-loop gain (dB) and unity-gain frequency (Hz) at a solution."""
    gain = model.gain(values)
    ugf = model.gm("m2")(values) / (2 * math.pi * values["cc"])
    return 20 * math.log10(gain), ugf


def binding(solution, program, tolerance=1e-3):
    """Name the active constraints that each device's sizes appear in."""
    constraints = program.constraints
    active = solution.active(tolerance)
    reasons = {}
    for device, names in DEVICE_VARIABLES.items():
        found = [c for c in active if set(names) & set(constraints[c].variables)]
        reasons[device] = ("binding: " + ", ".join(found)) if found else "no constraint binds"
    return reasons
