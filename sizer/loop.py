# Sequence of convex programs with refitted constants

import math
import sys
import tomllib
from pathlib import Path

from . import netlist, opamp, spice
from .gp import Infeasible, SolverFailure, solve

MAX_ITERATIONS = 20
SIZE_TOLERANCE = 0.01
NODE_TOLERANCE = 5e-3
TRUST_STEP = 1.6


class SizingError(RuntimeError):
    """The sizer stopped without a design it can stand behind."""


def load_targets(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    try:
        conditions = spice.Conditions(**{**data["conditions"],
                                         "levels": tuple(data["conditions"]["levels"])})
        targets = dict(data["targets"])
    except (KeyError, TypeError) as error:
        raise SizingError(f"{path}: malformed targets ({error})") from None
    missing = [name for name in opamp.VARIABLES if name not in targets.get("bounds", {})]
    if missing:
        raise SizingError(f"{path}: no bounds for {', '.join(missing)}")
    return conditions, targets


def size_step(point, previous):
    return max(abs(math.log(point[name] / previous[name])) for name in opamp.VARIABLES)


def node_step(operating_point, previous):
    return max(abs(value - previous.nodes[key]) for key, value in operating_point.nodes.items())


def show(point):
    return ", ".join(f"{name}={point[name]:.4g}" for name in opamp.VARIABLES)


def simulate_with_ngspice(conditions, work, command):
    def simulate(point, iteration):
        folder = Path(work) / f"iteration_{iteration:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "kc_opamp.spice"
        path.write_text(netlist.write(point, {}, command))
        return spice.run(path, conditions, folder)
    return simulate


def size(conditions, targets, simulate, log=print, start=None):
    """Run the sequence until sizes and node voltages stop moving; return the point and its reasons."""
    point = dict(start or opamp.START)
    log(f"start: {show(point)}")
    operating_point = simulate(point, 0)
    history = [point]

    for iteration in range(1, MAX_ITERATIONS + 1):
        fit = opamp.refit(point, operating_point, targets, conditions)

        # a trust region can shut out every feasible point, so retry once without it
        try:
            program, model = opamp.build(point, fit, targets, conditions, TRUST_STEP)
            solution = solve(program, start=point)
        except Infeasible:
            log(f"iteration {iteration:2d}: no feasible point within the trust region, retrying without it")
            program, model = opamp.build(point, fit, targets, conditions, None)
            try:
                solution = solve(program, start=point)
            except Infeasible as error:
                raise SizingError(f"iteration {iteration}: the specification is infeasible: {error}") from None
            except SolverFailure as error:
                raise SizingError(f"iteration {iteration}: the solver failed: {error}") from None
        except SolverFailure as error:
            raise SizingError(f"iteration {iteration}: the solver failed: {error}") from None

        new_point = {name: solution.values[name] for name in opamp.VARIABLES}
        predicted_gain, predicted_ugf = opamp.predict(model, new_point)
        new_operating_point = simulate(new_point, iteration)
        measured_gain = min(new_operating_point.gain_db.values())
        measured_ugf = new_operating_point.ugf_hz[spice.middle(conditions.levels)]
        moved = size_step(new_point, point)
        shifted = node_step(new_operating_point, operating_point)
        log(f"iteration {iteration:2d}: gain {predicted_gain:6.2f} dB predicted, "
            f"{measured_gain:6.2f} dB ngspice; unity-gain {predicted_ugf / 1e6:6.2f} MHz predicted, "
            f"{measured_ugf / 1e6:6.2f} MHz ngspice; sizes moved {100 * math.expm1(moved):6.2f} %, "
            f"nodes {1e3 * shifted:6.1f} mV")

        history.append(new_point)
        point, operating_point = new_point, new_operating_point
        if moved < math.log1p(SIZE_TOLERANCE) and shifted < NODE_TOLERANCE:
            return point, opamp.binding(solution, program), solution

    raise SizingError(
        f"no convergence after {MAX_ITERATIONS} iterations; last two points:\n"
        f"  {show(history[-2])}\n  {show(history[-1])}")


def main(arguments):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m sizer",
                                     description="Size kc_opamp by a sequence of convex programs.")
    parser.add_argument("--targets", default="sizer/targets.toml")
    parser.add_argument("--out", default="cells/kc_opamp.spice")
    parser.add_argument("--work", default="build/sizer")
    options = parser.parse_args(arguments)

    command = "python3 -m sizer --targets " + options.targets
    try:
        conditions, targets = load_targets(options.targets)
        point, reasons, solution = size(conditions, targets,
                                        simulate_with_ngspice(conditions, options.work, command))
    except (SizingError, spice.OperatingPointError, ValueError, RuntimeError) as error:
        print(f"sizer: {error}", file=sys.stderr)
        print("sizer: no netlist written", file=sys.stderr)
        return 1

    output = Path(options.out)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(netlist.write(point, reasons, command))
    print(f"converged: {show(point)}")
    print(f"objective {solution.objective:.4g}; wrote {output}")
    return 0
