# Two-stage Miller op-amp as a sequence of robust geometric programs

import math
from dataclasses import dataclass

from . import netlist, network, spice
from .devices import BY_NAME, DEVICES, MOS, VARIABLES
from .gp import Monomial, Program, condense, constant, variable
from .spice import FLICKER_HZ, INVERSION_FLOOR, NOISE_HZ, THERMAL_HZ, OperatingPointError, middle

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# refitted corrections outside this range mean the model no longer describes the circuit
CORRECTION_RANGE = (0.5, 2.0)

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
    exponents: dict = None     # quantity -> local exponents of W, L and I, from the device's copies


# square-law exponents of W, L and I, which the local exponents replace about the fit point
SQUARE_LAW = {"gm": (0.5, -0.5, 0.5), "gds": (0.0, -1.0, 1.0), "overdrive": (-0.5, 0.5, 0.5),
              "saturation": (-0.5, 0.5, 0.5)}
EXPONENT_LIMIT = 4.0


def local_exponents(copies, where=""):
    """Exponents of W, L and I of gm, gds, the overdrive and Vdsat at fixed drain voltage, from
    copies of the device with its width, its length and its gate voltage moved."""
    base = copies["base"]

    def quantities(values):
        return {"gm": values["gm"], "gds": values["gds"],
                "overdrive": abs(values["vgs"]) - abs(values["vth"]), "saturation": abs(values["vdss"])}

    step = math.log1p(spice.VARIANT_STEP)
    reference = quantities(base)
    current = abs(base["ids"])
    slopes = {}
    for variant, scale in (("width", step), ("length", step), ("gate", spice.GATE_STEP)):
        moved = quantities(copies[variant])
        ratio = abs(copies[variant]["ids"]) / current
        if ratio <= 0 or any(value <= 0 for value in moved.values()):
            raise OperatingPointError(f"{where}a moved copy has no current or no gain")
        slopes[variant] = (math.log(ratio) / scale,
                           {name: math.log(moved[name] / reference[name]) / scale for name in moved})

    # hold the current: dVgs = (dlnI - I_W dlnW - I_L dlnL) / (gm / I)
    per_volt = slopes["gate"][0]
    exponents = {}
    for name in reference:
        by_gate = slopes["gate"][1][name] / per_volt
        values = (slopes["width"][1][name] - by_gate * slopes["width"][0],
                  slopes["length"][1][name] - by_gate * slopes["length"][0],
                  by_gate)
        exponents[name] = tuple(max(-EXPONENT_LIMIT, min(EXPONENT_LIMIT, value)) for value in values)
    return exponents


def fit_device(values, width, length, where="", copies=None):
    current = abs(values["ids"])
    overdrive = abs(values["vgs"]) - abs(values["vth"])
    if overdrive < INVERSION_FLOOR:
        raise OperatingPointError(
            f"{where}overdrive {1e3 * overdrive:.1f} mV, below the fit's inversion floor of "
            f"{1e3 * INVERSION_FLOOR:.0f} mV, so its square-law constants cannot be fitted")
    vds = abs(values["vds"])
    gds = values["gds"]
    if gds * vds >= 0.9 * current:
        raise OperatingPointError(f"{where}has left saturation (gds Vds near its current), "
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
        exponents=local_exponents(copies, where) if copies else None,
    )


@dataclass
class Fit:
    """One corner's refitted constants."""
    corner: object
    devices: dict          # device -> DeviceFit at the middle output level
    second: dict           # (level, device) -> DeviceFit of m6 and m7 at each level
    tail_ratio: float      # I5 over I8 (W5/W8)
    split: dict            # pair and mirror device -> its current over I5/2; m6 at each level
                           # -> its current over I7, which junction leakage moves when hot
    load_ratio: dict       # level -> I7 over I8 (W7/W8)
    flicker_pair: float    # input-referred flicker of the pair, V^2 m^2 (times 1/f)
    flicker_mirror: float  # the mirror's, referred through (gm3/gm1)^2
    thermal_factor: float  # input-referred white noise over 16 kT / (3 gm1) (1 + gm3/gm1)
    rz_factor: float       # Rz at this corner over the sizer's rz
    cc_factor: float       # Cc at this corner over the sizer's cc
    gain_factor: dict      # level -> ngspice gain over gm2 gm6 / ((gds2 + gds4)(gds6 + gds7))
    ugf_hz: dict           # level -> ngspice unity-gain frequency


def white_noise(noise, name):
    """White floor of a density at THERMAL_HZ, with flicker of fitted slope taken off."""
    low, high = NOISE_HZ[0], NOISE_HZ[1]
    density = {hz: noise[(hz, name)] ** 2 for hz in (low, high, THERMAL_HZ)}
    white = density[THERMAL_HZ]
    for _ in range(20):
        slope = math.log((density[low] - white) / (density[high] - white)) / math.log(high / low)
        flicker = (density[high] - white) * (high / THERMAL_HZ) ** slope
        white = density[THERMAL_HZ] - flicker
    return white


def check_correction(value, what, where):
    low, high = CORRECTION_RANGE
    if not low <= value <= high:
        raise OperatingPointError(f"{where}the refitted {what} is {value:.3g}, outside {low:g} to "
                                  f"{high:g}, so the model no longer describes the circuit")
    return value


def refit(point, operating_point, conditions, corner):
    """Refit every device's constants at one corner; m6 and m7 also at each output level."""
    levels = conditions.levels
    centre = middle(levels)
    where = f"{corner.name}, "

    def copies(level, name):
        return {variant: operating_point.variants[(level, name, variant)] for variant in spice.VARIANTS}

    devices = {}
    for device in MOS:
        values = operating_point.devices[(centre, device.name)]
        devices[device.name] = fit_device(values, point[device.width], point[device.length],
                                          f"{where}{centre} V: {device.name} ", copies(centre, device.name))
    second = {}
    for level in levels:
        for name in ("m6", "m7"):
            device = BY_NAME[name]
            second[(level, name)] = fit_device(operating_point.devices[(level, name)], point[device.width],
                                               point[device.length], f"{where}{level} V: {name} ",
                                               copies(level, name))

    # mirror ratios over their width ratios; the second stage's at each level, since its
    # current moves with the load's drain voltage
    ops = {d.name: operating_point.devices[(centre, d.name)] for d in MOS}
    bias = abs(ops["m8"]["ids"])
    tail_ratio = abs(ops["m5"]["ids"]) / bias / (point["w5"] / point["w8"])
    split = {name: abs(ops[name]["ids"]) / (abs(ops["m5"]["ids"]) / 2) for name in ("m1", "m2", "m3", "m4")}
    split.update({("m6", level): abs(operating_point.devices[(level, "m6")]["ids"])
                  / abs(operating_point.devices[(level, "m7")]["ids"]) for level in levels})
    load_ratio = {level: abs(operating_point.devices[(level, "m7")]["ids"]) / bias / (point["w7"] / point["w8"])
                  for level in levels}

    # flicker constants from the input-referred share of each device at FLICKER_HZ
    noise = operating_point.noise
    to_input = (noise[(FLICKER_HZ, "input")] / noise[(FLICKER_HZ, "output")]) ** 2
    pair = (noise[(FLICKER_HZ, "m1")] ** 2 + noise[(FLICKER_HZ, "m2")] ** 2) * to_input
    mirror = (noise[(FLICKER_HZ, "m3")] ** 2 + noise[(FLICKER_HZ, "m4")] ** 2) * to_input
    gm_ratio = ops["m3"]["gm"] / ops["m2"]["gm"]
    flicker_pair = pair * FLICKER_HZ * point["w1"] * point["l1"]
    flicker_mirror = mirror * FLICKER_HZ * point["w3"] * point["l3"] / gm_ratio ** 2

    # thermal factor from the white floor of the same noise run
    kt = BOLTZMANN * (ZERO_CELSIUS + corner.temp)
    modelled = 16 * kt / (3 * ops["m2"]["gm"]) * (1 + gm_ratio)
    thermal_factor = check_correction(white_noise(noise, "input") / modelled, "thermal noise factor",
                                      f"{where}")

    # passives at this corner, from their probes
    rz_factor = operating_point.probes["rz"] / point["rz"]
    cc_factor = operating_point.probes["cc"] / point["cc"]

    # correction of the gain against the AC run
    gain_factor = {}
    for level in levels:
        op6, op7 = operating_point.devices[(level, "m6")], operating_point.devices[(level, "m7")]
        small_signal = ops["m2"]["gm"] * op6["gm"] / (
            (ops["m2"]["gds"] + ops["m4"]["gds"]) * (op6["gds"] + op7["gds"]))
        gain_factor[level] = check_correction(
            10 ** (operating_point.gain_db[level] / 20) / small_signal, "gain correction",
            f"{where}{level} V: ")
    return Fit(corner, devices, second, tail_ratio, split, load_ratio, flicker_pair, flicker_mirror,
               thermal_factor, rz_factor, cc_factor, gain_factor, dict(operating_point.ugf_hz))


class Model:
    """Monomials of currents, overdrives and small-signal parameters at one corner."""

    def __init__(self, fit, conditions, targets, point):
        self.fit = fit
        self.corner = fit.corner
        self.conditions = conditions
        self.wires = {"d2": constant(targets["wire_d2"]), "out": constant(targets["wire_out"]),
                      "bottom": targets["mim_bottom_share"]}
        v = {name: variable(name) for name in VARIABLES}
        self.v = v
        self.point = point
        ibias = constant(conditions.ibias)
        self.i5 = ibias * (v["w5"] / v["w8"]) * fit.tail_ratio
        self.second = {level: ibias * (v["w7"] / v["w8"]) * ratio for level, ratio in fit.load_ratio.items()}
        self.i7 = self.second[middle(conditions.levels)]
        self.currents = {name: self.i5 * (0.5 * fit.split[name]) for name in ("m1", "m2", "m3", "m4")}
        self.currents.update({"m5": self.i5, "m8": ibias})
        self.rz = v["rz"] * fit.rz_factor
        self.cc = v["cc"] * fit.cc_factor
        self.unity = {level: self.unity_gain(point, level) for level in conditions.levels}

    def constants(self, device, level=None):
        if level is not None and (level, device) in self.fit.second:
            return self.fit.second[(level, device)]
        return self.fit.devices[device]

    def current(self, device, level=None):
        if device in ("m6", "m7"):
            level = middle(self.conditions.levels) if level is None else level
            share = self.fit.split[("m6", level)] if device == "m6" else 1.0
            return self.second[level] * share
        return self.currents[device]

    def ratio(self, device):
        sizes = BY_NAME[device]
        return self.v[sizes.width] / self.v[sizes.length]

    def local(self, device, level, quantity):
        """Factor that moves a square-law monomial to the device's local exponents, one at the
        fit point."""
        f = self.constants(device, level)
        if not f.exponents:
            return constant(1.0)
        sizes = BY_NAME[device]
        terms = (self.v[sizes.width], self.v[sizes.length], self.current(device, level))
        factor = constant(1.0)
        for term, local, square in zip(terms, f.exponents[quantity], SQUARE_LAW[quantity]):
            if local != square:
                factor = factor * (term / term(self.point)) ** (local - square)
        return factor

    def overdrive(self, device, level=None):
        f = self.constants(device, level)
        return ((self.current(device, level) / (self.ratio(device) * f.transconductance * f.channel)) ** 0.5
                * self.local(device, level, "overdrive"))

    def saturation(self, device, level=None):
        f = self.constants(device, level)
        return ((self.current(device, level) / (self.ratio(device) * f.transconductance * f.channel)) ** 0.5
                * (f.saturation * self.local(device, level, "saturation")))

    def gm(self, device, level=None):
        f = self.constants(device, level)
        return ((self.ratio(device) * self.current(device, level) * f.transconductance * f.channel) ** 0.5
                * (2 * f.gm_factor) * self.local(device, level, "gm"))

    def gds(self, device, level=None):
        f = self.constants(device, level)
        return (self.current(device, level) / self.v[BY_NAME[device].length] * (f.modulation / f.channel)
                * self.local(device, level, "gds"))

    def vth(self, device, level=None):
        return self.constants(device, level).vth

    def gate_cap(self, device):
        sizes = BY_NAME[device]
        return self.v[sizes.width] * self.v[sizes.length] * self.fit.devices[device].gate_cap

    def drain_cap(self, device, level=None):
        return self.v[BY_NAME[device].width] * self.constants(device, level).drain_cap

    def first_node(self, wires):
        return self.gate_cap("m6") + self.drain_cap("m2") + self.drain_cap("m4") + wires["d2"]

    def output_node(self, load, wires, level=None):
        return (constant(load) + self.drain_cap("m6", level) + self.drain_cap("m7", level) + wires["out"]
                + self.cc * wires["bottom"])

    def summing_node(self, targets, setting):
        """Posynomial of the summing node's capacitance, with the pair's gate."""
        fixed = network.summing_cap(targets, setting, 0.0)
        return constant(fixed) + self.gate_cap("m1")

    def input_cap(self):
        """The pair's gate capacitance at the fit point."""
        return self.gate_cap("m1")(self.point)

    def gain_loss(self, level):
        return (self.gds("m2") + self.gds("m4")) * (self.gds("m6", level) + self.gds("m7", level))

    def gain_product(self, level):
        return self.gm("m2") * self.gm("m6", level) * self.fit.gain_factor[level]

    def open_loop_ugf(self, values, level):
        """Unity-gain frequency in Hz of the two-stage transfer with the nulling zero, the second
        pole and the nulling resistor's own pole, above the dominant pole."""
        gm1, gm6 = self.gm("m2")(values), self.gm("m6", level)(values)
        first = self.first_node(self.wires)(values)
        second = self.output_node(self.conditions.load, self.wires, level)(values)
        cc, rz = self.cc(values), self.rz(values)
        loaded = first * second + cc * (first + second)
        zero = cc * (rz - 1.0 / gm6)

        def excess(omega):
            return (2 * math.log(gm1 / (omega * cc)) + math.log1p((omega * zero) ** 2)
                    - math.log1p((omega * loaded / (gm6 * cc)) ** 2) - math.log1p((omega * rz * first) ** 2))

        low, high = math.log(gm1 / cc / 100), math.log(gm1 / cc * 1e4)
        if excess(math.exp(low)) <= 0 or excess(math.exp(high)) >= 0:
            raise OperatingPointError(f"{self.corner.name}, {level} V: the modelled open-loop gain has "
                                      f"no unity crossing between gm1/Cc/100 and gm1/Cc*1e4")
        for _ in range(100):
            centre = 0.5 * (low + high)
            if excess(math.exp(centre)) > 0:
                low = centre
            else:
                high = centre
        return math.exp(0.5 * (low + high)) / (2 * math.pi)

    def unity_gain(self, point, level, step=1e-3):
        """Monomial of the unity-gain frequency: ngspice's at the fit point, moved with the local
        exponents of the modelled transfer."""
        modelled = self.open_loop_ugf(point, level)
        factor = check_correction(self.fit.ugf_hz[level] / modelled, "unity-gain correction",
                                  f"{self.corner.name}, {level} V: ")
        exponents = {}
        for name in VARIABLES:
            up, down = dict(point), dict(point)
            up[name] *= math.exp(step)
            down[name] *= math.exp(-step)
            exponents[name] = math.log(self.open_loop_ugf(up, level) / self.open_loop_ugf(down, level)) / (2 * step)
        coefficient = factor * modelled * math.exp(-sum(power * math.log(point[name])
                                                       for name, power in exponents.items()))
        return Monomial(coefficient, exponents)

    def ugf(self, level):
        return self.unity[level]

    def gain(self, values, level):
        return self.gain_product(level)(values) / self.gain_loss(level)(values)


def aimed(targets, name):
    """A checked target moved by its aim, so that ngspice meets it at a converged point."""
    aim = targets["aim"]
    if name == "gain_db":
        return targets[name] + aim["gain_db"]
    if name == "margin_v":
        return targets[name] + aim["margin_v"]
    return targets[name] * (1 + aim["ratio"])


def objective_cost(model, targets):
    """Gate area in um2 plus current in uA at the objective's corner. A small price on the area
    of Rz and Cc gives them a unique optimum, since no other term holds them."""
    v = model.v
    area = None
    for device in MOS:
        term = v[device.width] * v[device.length]
        area = term if area is None else area + term
    resistor = netlist.RPPD_WIDTH_NM / 1000 * (netlist.RPPD_WIDTH_NM / 1000 + netlist.RPPD_WIDTH_BIAS_UM) \
        / netlist.RPPD_SHEET
    passives = v["cc"] * (1.0 / netlist.MIM_AREA) + v["rz"] * resistor
    return (area * (targets["area_weight"] * 1e12) + (model.i5 + model.i7) * (targets["current_weight"] * 1e6)
            + passives * targets["passive_weight"])


# The constraints follow P. Mandal and V. Visvanathan, "A new Approach for CMOS Op-Amp
# Synthesis", sections 4.2 and 4.3, written once for each corner, and the refit between
# programs follows its section 5.
def build(point, fits, targets, conditions, region, drawn=None):
    """One convex program over every corner, with signomial headroom terms condensed about the
    last point, inside a trust region of the given factor (None for the whole box). The fits
    belong to the drawn sizes, which default to the point."""
    program = Program(list(VARIABLES))
    models = {name: Model(fit, conditions, targets, drawn or point) for name, fit in fits.items()}
    v = models[conditions.objective].v
    levels = conditions.levels
    wires = {"d2": constant(targets["wire_d2"]), "out": constant(targets["wire_out"]),
             "bottom": targets["mim_bottom_share"]}

    def le_signomial(name, lhs, rhs):
        program.add_le(name, lhs, condense(rhs, point))

    objective = models[conditions.objective]
    cost = objective_cost(objective, targets)

    # A proximal term, flat at the last point, picks the nearest of many equally good points
    # where the objective cannot tell them apart (the bias group's W and L at a fixed W L, for
    # one). It moves no fixed point of the sequence.
    weight = targets["proximal_weight"] * cost(point) / len(VARIABLES)
    proximal = None
    for name in VARIABLES:
        term = v[name] / point[name] + point[name] / v[name]
        proximal = term if proximal is None else proximal + term
    program.objective = cost + proximal * weight
    program.add_le(f"current@{conditions.objective}", objective.i5 + objective.i7,
                   targets["current_ua"] * 1e-6)

    gain = 10 ** (aimed(targets, "gain_db") / 20)
    gbw = aimed(targets, "gbw_hz")
    settle = targets["settle_s"] / (1 + targets["aim"]["ratio"])
    gain_error = targets["gain_error"] / (1 + targets["aim"]["ratio"])
    margin = aimed(targets, "margin_v")
    settings = targets["settings"]
    fast, slow = network.fastest(settings), network.slowest(settings)
    for corner in conditions.corners:
        model = models[corner.name]
        at = f"@{corner.name}"
        first = model.first_node(wires)
        cc = model.cc
        summing = {setting: model.summing_node(targets, setting) for setting in settings}
        loads = {setting: network.amplify_load(targets, setting, model.input_cap()) for setting in settings}

        # The fastest loop's feedback factor is Cf over a posynomial, condensed about the last
        # point into a monomial no smaller than the true factor.
        beta_fast = constant(fast.feedback_cap) / condense(summing[fast], point)

        # Gain-bandwidth gm1/Cc, and the open-loop unity-gain frequency at every output level.
        # The nulling zero lifts the second above the first, so the first keeps the zero from
        # standing in for gm1.
        program.add_le("gbw" + at, cc * (2 * math.pi * gbw), model.gm("m2"))
        for level in levels:
            here = f"{at}:{level:.2f}V"
            program.add_le("gain" + here, model.gain_loss(level) * gain, model.gain_product(level))
            program.add_le("unity" + here, gbw, model.ugf(level))

            # finite-gain error of the slowest loop
            program.add_le("gain_error" + here, model.gain_loss(level) * summing[slow]
                           * (1.0 / (slow.feedback_cap * gain_error)), model.gain_product(level))

            # second pole against the fastest amplify loop's crossover and the reset loop's
            for name, beta, factor, load in (
                    ("pole_amplify", beta_fast, targets["pole_factor_amplify"], loads[fast]),
                    ("pole_reset", constant(1.0), targets["pole_factor_reset"], targets["load_reset"])):
                loaded = model.output_node(load, wires, level)
                program.add_le(name + here, (loaded + first + loaded * first / cc) * model.gm("m2")
                               * (beta * factor) / (cc * model.gm("m6", level)), 1.0)

            # nulling zero at or beyond the second pole
            loaded = model.output_node(loads[fast], wires, level)
            program.add_le("zero_low" + here, (1.0 + loaded / cc) / (model.gm("m6", level) * model.rz), 1.0)

        # Settling of the slowest loop: each stage's slew of the whole step, then the linear
        # tail from the whole step with tau = Cc / (beta gm1)
        linear = summing[slow] * cc / model.gm("m2") * (
            math.log(targets["step_v"] / targets["settle_error_v"]) / slow.feedback_cap)
        program.add_le("settle_first" + at, cc / model.i5 * targets["step_v"] + linear, settle)
        program.add_le("settle_second" + at, (model.output_node(loads[slow], wires) + cc) / model.i7
                       * targets["step_v"] + linear, settle)

        # plateau above the zero, and the nulling resistor's own pole far out
        program.add_le("plateau" + at, model.gm("m2") * model.rz * beta_fast, targets["plateau_max"])
        program.add_le("pole_nulling" + at, model.gm("m2") * model.rz * first * targets["pole_factor_nulling"]
                       / cc, 1.0)

        # noise after CDS at each setting, pixel-referred, thermal plus flicker plus hold kT/C;
        # the noise gain 1/(beta G) is the summing node over Cs
        kt = BOLTZMANN * (ZERO_CELSIUS + corner.temp)
        mirror = model.gm("m3") / model.gm("m2")
        for setting in settings:
            gain_cds = setting.gain
            thermal = (constant(1.0) + mirror) / cc * summing[setting] * (
                model.fit.thermal_factor * 2 * 4 * kt / (3 * setting.feedback_cap * gain_cds ** 2))
            noise_gain = summing[setting] / (setting.feedback_cap * gain_cds)
            flicker = ((v["w1"] * v["l1"]) ** -1 * model.fit.flicker_pair
                       + mirror ** 2 * (v["w3"] * v["l3"]) ** -1 * model.fit.flicker_mirror) \
                * noise_gain ** 2 * setting.flicker_weight
            hold = 2 * kt / targets["hold_cap"] / gain_cds ** 2
            budget = (setting.noise_uv * 1e-6) ** 2 - hold
            if budget <= 0:
                raise ValueError(f"the hold capacitor's kT/C alone exceeds the noise target of "
                                 f"{setting.name} at {corner.name}")
            program.add_le(f"noise_{setting.name}" + at, thermal + flicker, budget)
        program.add_le("mirror_gm" + at, model.gm("m3"), model.gm("m2"))

        # headroom of the input range and the output swing at this corner's supply
        vdd = corner.vdd
        vcm_low = conditions.vref - targets["cm_range_v"]
        vcm_high = conditions.vref + targets["cm_range_v"]
        top = vdd - vcm_high - model.vth("m1") - margin
        if top <= 0:
            raise ValueError(f"no headroom for the tail source at {corner.name}: {top:.3f} V left "
                             f"at the top of the input range")
        program.add_le("sat_m5" + at, model.saturation("m5") + model.overdrive("m1"), top)
        gate_pair = constant(vcm_low + model.vth("m1")) + model.overdrive("m1")
        le_signomial("sat_m1" + at, constant(model.vth("m3") + margin) + model.overdrive("m3")
                     + model.saturation("m1"), gate_pair)
        second_gate = constant(model.vth("m6")) + model.overdrive("m6")
        le_signomial("sat_m2" + at, second_gate + model.saturation("m2") + margin, gate_pair)
        le_signomial("sat_m4" + at, model.saturation("m4") + margin, second_gate)
        mirror_gate = constant(model.vth("m3")) + model.overdrive("m3")
        le_signomial("offset_high" + at, second_gate, mirror_gate + targets["offset_v"])
        le_signomial("offset_low" + at, mirror_gate, second_gate + targets["offset_v"])
        high, low = max(levels), min(levels)
        if vdd - high <= margin:
            raise ValueError(f"no headroom for the load at {corner.name}: {vdd - high:.3f} V above the top level")
        program.add_le("swing_high" + at, model.saturation("m7", high) + margin, vdd - high)
        program.add_le("swing_low" + at, model.saturation("m6", low) + margin, low)
        for device in ("m1", "m3", "m5", "m6", "m7", "m8"):
            floor = targets["overdrive_pair_v"] if device == "m1" else targets["overdrive_v"]
            program.add_le(f"inversion_{device}{at}", constant(floor), model.overdrive(device))

    # size box, and the trust region about the last point unless region is None
    for name in VARIABLES:
        low, high = targets["bounds"][name]
        if region is not None:
            low = max(low, min(point[name] / region, high))
            high = min(high, max(point[name] * region, low))
        program.add_bounds(name, low, high)
    return program, models


def predict(models, values, levels):
    """Predicted gain (dB) and unity-gain frequency (Hz) at each corner and level of a solution."""
    predictions = {}
    for name, model in models.items():
        for level in levels:
            predictions[(name, level)] = (20 * math.log10(model.gain(values, level)),
                                          model.ugf(level)(values))
    return predictions


def binding(solution, program, shown=4):
    """Name the constraints that price each device's sizes, largest multiplier first."""
    constraints = program.constraints
    multipliers = solution.multipliers
    largest = max(multipliers.values(), default=0.0)
    reasons = {}
    for device in DEVICES:
        names = {device.width, device.length} - {""}
        found = sorted((name for name, weight in multipliers.items()
                        if weight > 1e-4 * largest and names & set(constraints[name].variables)),
                       key=lambda name: -multipliers[name])
        if not found:
            reasons[device.name] = "no constraint binds"
            continue
        more = f" and {len(found) - shown} more" if len(found) > shown else ""
        reasons[device.name] = "binding: " + ", ".join(found[:shown]) + more
    return reasons
