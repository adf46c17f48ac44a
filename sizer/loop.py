# Sequence of robust convex programs with refitted constants

import math
import os
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import netlist, network, opamp, spice
from .devices import MOS, VARIABLES
from .gp import Infeasible, SolverFailure, least_violation, solve

MAX_ITERATIONS = 20
SIZE_TOLERANCE = 0.01
NODE_TOLERANCE = 5e-3

# trust region, as a factor on every size about the last point
TRUST_START = 1.6
TRUST_MIN = 1.001
TRUST_MAX = 2.56
TRUST_SHRINK = 0.5     # on the log of the factor
TRUST_GROW = 1.5
INSIDE = 0.999         # a step this far out counts as on the region's edge
ERROR_FLOOR = 0.005    # prediction errors (log ratio) below this never shrink the region
ONWARD = 0.0           # cosine of two steps that count as one direction

DEFAULT_JOBS = 2


class SizingError(RuntimeError):
    """The sizer stopped without a design it can stand behind."""


@dataclass
class Result:
    point: dict        # drawn sizes, as written
    reasons: dict      # device -> its binding constraints
    cost: float        # objective without the proximal term
    iterations: int
    supply: dict       # corner -> supply current of a column in A, bias diode included


def load_targets(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    try:
        corners = tuple(spice.Corner(**corner) for corner in data["corner"])
        common = dict(data["conditions"])
        common["levels"] = tuple(common["levels"])
        conditions = spice.Conditions(corners=corners, **common)
        conditions.corner(conditions.objective)
        targets = dict(data["targets"])
        targets["settings"] = network.settings(data.get("setting", []), targets["sample_cap"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: malformed targets ({error})") from None
    missing = [name for name in VARIABLES if name not in targets.get("bounds", {})]
    missing += [f"aim.{name}" for name in ("gain_db", "ratio", "margin_v") if name not in targets.get("aim", {})]
    if missing:
        raise SizingError(f"{path}: no {', '.join(missing)}")
    return conditions, targets


def log_step(point, previous):
    return {name: math.log(point[name] / previous[name]) for name in VARIABLES}


def node_step(operating_points, previous):
    return max(abs(value - previous[corner].nodes[key])
               for corner, point in operating_points.items() for key, value in point.nodes.items())


def show(point):
    return ", ".join(f"{name}={point[name]:.4g}" for name in VARIABLES)


def probes_of(point):
    """Drawn sizes of the passives and the MOS, for the probes and device copies of the deck."""
    drawn = netlist.draw(point)
    probes = {name: (drawn[name].width_nm, drawn[name].length_nm) for name in ("rz", "cc")}
    probes["mos"] = {device.name: (drawn[device.name].width_nm * 1e-9, drawn[device.name].length_nm * 1e-9,
                                   drawn[device.name].fingers) for device in MOS}
    return probes


def simulate_with_ngspice(conditions, work, command, jobs=DEFAULT_JOBS):
    """Run every corner on the snapped point, with the wire estimates, in its own folder."""
    # clear the folders of an earlier run, so that none is read as this run's
    for folder in Path(work).glob("iteration_*"):
        shutil.rmtree(folder)

    def simulate(point, iteration):
        folder = Path(work) / f"iteration_{iteration:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "kc_opamp.spice"
        path.write_text(netlist.write(point, {}, command, with_estimates=True))
        probes = probes_of(point)
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            runs = {corner.name: pool.submit(spice.run, path, corner, conditions, probes, folder / corner.name)
                    for corner in conditions.corners}
            return {name: run.result() for name, run in runs.items()}
    return simulate


def refit_all(point, operating_points, conditions):
    return {corner.name: opamp.refit(point, operating_points[corner.name], conditions, corner)
            for corner in conditions.corners}


def check(operating_points, targets, conditions):
    """Every target against ngspice at every corner and level: (rows to print, misses)."""
    rows, misses = [], []
    for corner in conditions.corners:
        op = operating_points[corner.name]
        cc = op.probes["cc"]
        for level in conditions.levels:
            gain, ugf = op.gain_db[level], op.ugf_hz[level]
            margins = {device.name: abs(op.devices[(level, device.name)]["vds"])
                       - abs(op.devices[(level, device.name)]["vdss"])
                       for device in MOS if device.nets[0] != device.nets[1]}
            tightest = min(margins, key=margins.get)
            rows.append(f"  {corner.name:8s} {level:4.2f} V  gain {gain:6.2f} dB  unity-gain "
                        f"{ugf / 1e6:6.2f} MHz  tightest margin {tightest} {1e3 * margins[tightest]:5.0f} mV")
            if gain < targets["gain_db"]:
                misses.append(f"gain at {level} V, {corner.name}: {gain:.2f} dB against {targets['gain_db']} dB")
            if ugf < targets["gbw_hz"]:
                misses.append(f"unity-gain frequency at {level} V, {corner.name}: {ugf / 1e6:.2f} MHz "
                              f"against {targets['gbw_hz'] / 1e6:g} MHz")
            for name, value in margins.items():
                if value < targets["margin_v"]:
                    misses.append(f"saturation margin of {name} at {level} V, {corner.name}: "
                                  f"{1e3 * value:.0f} mV against {1e3 * targets['margin_v']:.0f} mV")

        # gain-bandwidth, slew and settling from the op point's gm, currents and capacitances
        level = spice.middle(conditions.levels)
        values = {name: op.devices[(level, name)] for name in ("m1", "m2", "m5", "m6", "m7", "m8")}
        gbw = values["m2"]["gm"] / (2 * math.pi * cc)
        tail = abs(values["m5"]["ids"])
        second = abs(values["m7"]["ids"])
        bias = abs(values["m8"]["ids"])
        rows.append(f"  {corner.name:8s} gm1/Cc {gbw / 1e6:6.2f} MHz  supply {1e6 * (bias + tail + second):5.1f} uA "
                    f"(bias {1e6 * bias:4.1f}, tail {1e6 * tail:4.1f}, second stage {1e6 * second:4.1f})")
        if gbw < targets["gbw_hz"]:
            misses.append(f"gain-bandwidth gm1/Cc at {corner.name}: {gbw / 1e6:.2f} MHz "
                          f"against {targets['gbw_hz'] / 1e6:g} MHz")
        for setting, time, slew, error in settling(values, cc, op.gain_db, targets):
            rows.append(f"  {corner.name:8s} {setting.name:6s} feedback {time['beta']:.3f}  slew {slew:5.1f} V/us  "
                        f"settling {1e9 * time['total']:4.0f} ns (slew {1e9 * time['slew']:3.0f}, linear "
                        f"{1e9 * time['linear']:3.0f})  gain error {100 * error:.3f} %")
            if setting == network.slowest(targets["settings"]):
                if time["total"] > targets["settle_s"]:
                    misses.append(f"settling of {setting.name} at {corner.name}: {1e9 * time['total']:.0f} ns "
                                  f"against {1e9 * targets['settle_s']:.0f} ns")
                if error > targets["gain_error"]:
                    misses.append(f"finite-gain error of {setting.name} at {corner.name}: {100 * error:.3f} % "
                                  f"against {100 * targets['gain_error']:g} %")
    return rows, misses


def supply_current(operating_points, conditions):
    """Current from vdda at the middle level: the bias diode, the tail and the second stage."""
    level = spice.middle(conditions.levels)
    return {name: sum(abs(op.devices[(level, device)]["ids"]) for device in ("m8", "m5", "m7"))
            for name, op in operating_points.items()}


def settling(values, cc, gain_db, targets):
    """Each setting's settling bound and finite-gain error from one corner's middle-level
    operating point: (setting, times, slew rate in V/us, error) rows."""
    input_cap = abs(values["m1"]["cgg"])
    tail, second = abs(values["m5"]["ids"]), abs(values["m7"]["ids"])
    worst_gain = 10 ** (min(gain_db.values()) / 20)
    found = []
    for setting in targets["settings"]:
        beta = network.feedback_factor(targets, setting, input_cap)
        output = (network.amplify_load(targets, setting, input_cap) + abs(values["m6"]["cdd"])
                  + abs(values["m7"]["cdd"]) + targets["wire_out"] + cc * targets["mim_bottom_share"])
        slew = min(tail / cc, second / (output + cc))
        tau = cc / (beta * values["m2"]["gm"])
        total = network.settling_bound(targets["step_v"], targets["settle_error_v"], slew, tau)
        slewing = targets["step_v"] / slew
        times = {"beta": beta, "total": total, "slew": slewing, "linear": total - slewing}
        found.append((setting, times, slew / 1e6, 1 / (worst_gain * beta)))
    return found


def prediction_error(predictions, operating_points):
    worst = 0.0
    for (corner, level), (gain, ugf) in predictions.items():
        op = operating_points[corner]
        worst = max(worst, abs(gain - op.gain_db[level]) * math.log(10) / 20,
                    abs(math.log(ugf / op.ugf_hz[level])))
    return worst


def report(predictions, operating_points, conditions, log):
    for corner in conditions.corners:
        name = corner.name
        op = operating_points[name]
        gain = min(predictions[(name, level)][0] for level in conditions.levels)
        ugf = min(predictions[(name, level)][1] for level in conditions.levels)
        log(f"  {name:8s} gain {gain:6.2f} dB predicted, {min(op.gain_db.values()):6.2f} dB ngspice; "
            f"unity-gain {ugf / 1e6:6.2f} MHz predicted, {min(op.ugf_hz.values()) / 1e6:6.2f} MHz ngspice")


def cosine(first, second):
    dot = sum(first[name] * second[name] for name in VARIABLES)
    norms = math.sqrt(sum(value * value for value in first.values())) * \
        math.sqrt(sum(value * value for value in second.values()))
    return dot / norms if norms > 0 else 0.0


def solve_within(point, drawn, fits, targets, conditions, region, iteration, log):
    """Solve inside the trust region, or take the least-violation point there when the region
    shuts out every feasible point; returns the values, the solution and whether it is optimal."""
    program, models = opamp.build(point, fits, targets, conditions, region, drawn)
    try:
        solution = solve(program, start=point)
        return solution.values, solution, program, models, True
    except Infeasible as error:
        whole, _ = opamp.build(point, fits, targets, conditions, None, drawn)
        try:
            solve(whole, start=point)
        except Infeasible as whole_error:
            raise SizingError(f"iteration {iteration}: the specification is infeasible: {whole_error}") from None
        except SolverFailure as failure:
            raise SizingError(f"iteration {iteration}: the solver failed: {failure}") from None
        try:
            values, worst, ratio = least_violation(program, start=point)
        except SolverFailure as failure:
            raise SizingError(f"iteration {iteration}: the solver failed: {failure}") from None
        log(f"iteration {iteration:2d}: no feasible point within the trust region ({error}); "
            f"taking the least violation ({worst} at {ratio:.4g} of its limit)")
        return values, None, program, models, False
    except SolverFailure as error:
        raise SizingError(f"iteration {iteration}: the solver failed: {error}") from None


def longest(step):
    return max(abs(value) for value in step.values())


def size(conditions, targets, simulate, log=print, start=None):
    """Run the sequence until it converges, and return the drawn point with its reasons.

    Each program is centred on the last solution, and ngspice runs its snapped sizes, to which
    the fit belongs. Centring on the snapped sizes instead would make the grid's rounding a
    step of its own, which the region then chases."""
    point = dict(start or opamp.START)
    drawn = netlist.snap(point)
    log(f"start: {show(drawn)}")
    operating_points = simulate(drawn, 0)
    fits = refit_all(drawn, operating_points, conditions)
    history = [drawn]
    region = TRUST_START
    previous_step, previous_error, previous_reversal = None, None, False
    misses = []

    for iteration in range(1, MAX_ITERATIONS + 1):
        values, solution, program, models, optimal = solve_within(
            point, drawn, fits, targets, conditions, region, iteration, log)
        step = log_step(values, point)

        # A step that reverses the last one jumped over the fixed point, so solve again in a
        # region half as long as the last step, which lands between the two.
        reversed_step = (optimal and previous_step is not None and cosine(step, previous_step) < 0.0
                         and longest(step) > math.log(TRUST_MIN))
        if reversed_step:
            region = max(TRUST_MIN, min(region, math.exp(TRUST_SHRINK * longest(previous_step))))
            log(f"iteration {iteration:2d}: the step reversed; trust region shrinks to {region:.4f}")
            values, solution, program, models, optimal = solve_within(
                point, drawn, fits, targets, conditions, region, iteration, log)
            step = log_step(values, point)

        inside = optimal and longest(step) < INSIDE * math.log(region)
        new_drawn = netlist.snap_near(values, drawn)
        predictions = opamp.predict(models, new_drawn, conditions.levels)
        new_operating_points = simulate(new_drawn, iteration)
        new_fits = refit_all(new_drawn, new_operating_points, conditions)
        moved = longest(step)
        shifted = node_step(new_operating_points, operating_points)
        error = prediction_error(predictions, new_operating_points)
        rows, misses = check(new_operating_points, targets, conditions)

        log(f"iteration {iteration:2d}: trust region {region:.4f}, sizes moved {100 * math.expm1(moved):6.2f} %"
            f"{' (inside)' if inside else ' (on its edge)' if optimal else ''}, nodes {1e3 * shifted:6.1f} mV, "
            f"prediction error {100 * error:5.2f} %, {len(misses)} checks missed")
        report(predictions, new_operating_points, conditions, log)

        # Grow after an infeasible region, or when the region held back a step that goes on the
        # way the last one went and predicted no worse; shrink when the prediction error grew.
        worse = previous_error is not None and error > max(previous_error, ERROR_FLOOR)
        onward = previous_step is None or (cosine(step, previous_step) > ONWARD and not previous_reversal)
        if not optimal or (not inside and not worse and not reversed_step and onward):
            region = min(TRUST_MAX, math.exp(math.log(region) * TRUST_GROW))
        elif worse:
            region = max(TRUST_MIN, math.exp(math.log(region) * TRUST_SHRINK))
            log(f"  trust region shrinks to {region:.4f}: the prediction error grew")

        history.append(new_drawn)
        point, drawn, operating_points, fits = values, new_drawn, new_operating_points, new_fits
        previous_step, previous_error, previous_reversal = step, error, reversed_step
        if inside and moved < math.log1p(SIZE_TOLERANCE) and shifted < NODE_TOLERANCE and not misses:
            log(f"converged after {iteration} iterations; ngspice against every target:")
            for row in rows:
                log(row)
            cost = opamp.objective_cost(models[conditions.objective], targets)(drawn)
            return Result(drawn, opamp.binding(solution, program), cost, iteration,
                          supply_current(operating_points, conditions))

    missed = ("\nngspice misses at the last point:\n  " + "\n  ".join(misses)) if misses else ""
    raise SizingError(
        f"no convergence after {MAX_ITERATIONS} iterations; last two points:\n"
        f"  {show(history[-2])}\n  {show(history[-1])}{missed}")


def main(arguments):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m sizer",
                                     description="Size kc_opamp by a sequence of robust convex programs.")
    parser.add_argument("--targets", default="sizer/targets.toml")
    parser.add_argument("--out", default="cells/kc_opamp.spice")
    parser.add_argument("--work", default="build/sizer")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("SIZER_JOBS", DEFAULT_JOBS)),
                        help="ngspice runs at once, one thread each")
    parser.add_argument("--rewrite", metavar="NETLIST",
                        help="write NETLIST's sizes through the device table again, without sizing")
    options = parser.parse_args(arguments)

    command = "python3 -m sizer --targets " + options.targets
    if options.rewrite:
        try:
            point, reasons = netlist.read(Path(options.rewrite).read_text())
        except (OSError, ValueError) as error:
            print(f"sizer: {options.rewrite}: {error}", file=sys.stderr)
            return 1
        Path(options.out).write_text(netlist.write(point, reasons, command))
        print(f"rewrote {options.rewrite} to {options.out} at its own sizes, without sizing")
        return 0

    try:
        conditions, targets = load_targets(options.targets)
        result = size(conditions, targets, simulate_with_ngspice(conditions, options.work, command, options.jobs))
    except (SizingError, spice.OperatingPointError, ValueError, RuntimeError) as error:
        print(f"sizer: {error}", file=sys.stderr)
        print("sizer: no netlist written", file=sys.stderr)
        return 1

    output = Path(options.out)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(netlist.write(result.point, result.reasons, command))
    print(f"converged: {show(result.point)}")
    supply = result.supply
    print(f"supply current of a column at {conditions.objective}: {1e6 * supply[conditions.objective]:.1f} uA "
          f"({1e6 * min(supply.values()):.1f} to {1e6 * max(supply.values()):.1f} uA over the corners)")
    print(f"objective {result.cost:.4g} (gate area in um2 plus {targets['current_weight']:g} times the current "
          f"in uA at {conditions.objective}); wrote {output}")
    return 0
