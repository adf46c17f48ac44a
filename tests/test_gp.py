# Geometric-programming core tests

import math
import os

# Keep OpenBLAS on one thread, because its workers only add load for matrices this small
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

from sizer import gp
from sizer.gp import Infeasible, Monomial, Posynomial, Program, SolverFailure, condense, constant, solve, variable

x, y, z = variable("x"), variable("y"), variable("z")


def assert_values(solution, expected, relative=1e-6):
    for name, value in expected.items():
        assert solution.values[name] == pytest.approx(value, rel=relative), name


# Monomial and posynomial algebra

def test_monomial_arithmetic():
    point = {"x": 2.0, "y": 3.0}
    term = 3.0 * x ** 2 * y / x
    assert term.coefficient == 3.0
    assert term.exponents == {"x": 1.0, "y": 1.0}
    assert term(point) == pytest.approx(18.0)
    assert (x ** 0.5)(point) == pytest.approx(math.sqrt(2.0))
    assert (1.0 / (x * y))(point) == pytest.approx(1.0 / 6.0)
    assert (x / x).exponents == {}
    assert (x * 2.5 / 5.0).coefficient == 0.5


def test_posynomial_arithmetic():
    point = {"x": 2.0, "y": 3.0}
    square = (x + y) ** 2
    coefficients = {tuple(sorted(term.exponents.items())): term.coefficient for term in square.terms}
    assert coefficients == {(("x", 2.0),): 1.0, (("x", 1.0), ("y", 1.0)): 2.0, (("y", 2.0),): 1.0}
    assert square(point) == pytest.approx(25.0)
    assert ((x + 1.0) * (y + 2.0))(point) == pytest.approx(15.0)
    assert len(((x + 1.0) * (y + 2.0)).terms) == 4
    assert ((x + y) / x)(point) == pytest.approx(2.5)
    assert (2.0 + x + x)(point) == pytest.approx(6.0)
    assert len((2.0 + x + x).terms) == 2
    assert ((x + y) ** 0)(point) == 1.0
    assert ((x + y) * x * 0.5)(point) == pytest.approx(5.0)
    listed = Posynomial([x, y, 2.0, x])
    assert len(listed.terms) == 3
    assert listed(point) == pytest.approx(9.0)


# Known optima

def test_sum_with_area_floor():
    program = Program(["x", "y"])
    program.objective = x + y
    program.add_le("area", 1.0 / (x * y), 1.0)
    solution = solve(program)
    assert_values(solution, {"x": 1.0, "y": 1.0})
    assert solution.objective == pytest.approx(2.0, rel=1e-9)
    assert solution.active(1e-6) == ["area"]


def volume_program():
    program = Program(["x", "y", "z"])
    program.objective = 1.0 / (x * y * z)
    program.add_le("perimeter", x + y + z, 3.0)
    program.add_eq("aspect", x, 2.0 * y)
    return program


def test_equality():
    solution = solve(volume_program())
    assert_values(solution, {"x": 4.0 / 3.0, "y": 2.0 / 3.0, "z": 1.0})
    assert solution.objective == pytest.approx(9.0 / 8.0, rel=1e-6)
    assert solution.residuals["aspect"] == pytest.approx(1.0, abs=1e-9)
    assert set(solution.active(1e-6)) == {"perimeter", "aspect"}


def test_equality_with_active_bound():
    program = volume_program()
    program.add_bounds("z", upper=0.5)
    solution = solve(program)
    assert_values(solution, {"x": 5.0 / 3.0, "y": 5.0 / 6.0, "z": 0.5})
    assert solution.objective == pytest.approx(1.44, rel=1e-6)
    assert set(solution.active(1e-6)) == {"perimeter", "aspect", "bound_upper_z"}
    assert solution.worst()[1] <= 1.0 + gp.TOLERANCE


def test_fixed_variable():
    program = volume_program()
    program.add_bounds("z", 0.5, 0.5)
    solution = solve(program, {"z": 2.0})
    assert_values(solution, {"x": 5.0 / 3.0, "y": 5.0 / 6.0, "z": 0.5})
    assert solution.variables_of("bound_lower_z") == {"z"}
    assert solution.variables_of("perimeter") == {"x", "y", "z"}


def test_wide_scale():
    program = Program(["capacitance", "current", "width"])
    capacitance, current, width = variable("capacitance"), variable("current"), variable("width")
    program.objective = current / 1e-4 + capacitance / 1e-13 + width / 1e-6
    program.add_le("product", 1e-23 / (capacitance * current * width), 1.0)
    program.add_bounds("width", 1e-7, 1e-3)
    solution = solve(program)
    assert_values(solution, {"capacitance": 1e-13, "current": 1e-4, "width": 1e-6})
    assert solution.objective == pytest.approx(3.0, rel=1e-9)


def test_start_point_does_not_change_answer():
    program = Program(["x", "y"])
    program.objective = x + y
    program.add_le("area", 1.0 / (x * y), 1.0)
    for start in ({"x": 1e-9, "y": 1e6}, {"x": 40.0}, {"x": 1.0, "y": 1.0}):
        assert_values(solve(program, start), {"x": 1.0, "y": 1.0})


def test_repeatable():
    first, second = solve(volume_program()), solve(volume_program())
    assert first.values == second.values
    assert first.objective == second.objective


# Sensitivity to exponent sign and coefficient

def shape_program(power, coefficient=1.0):
    program = Program(["x", "y"])
    program.objective = 1.0 / x + y
    program.add_le("shape", coefficient * x * y ** power, 1.0)
    program.add_bounds("y", 0.5, 4.0)
    return program


def test_shape_optimum():
    # x = y^2 at the optimum, so minimising 1/y^2 + y gives y = 2^(1/3)
    solution = solve(shape_program(-2.0))
    assert_values(solution, {"x": 2.0 ** (2.0 / 3.0), "y": 2.0 ** (1.0 / 3.0)})
    assert solution.objective == pytest.approx(1.5 * 2.0 ** (1.0 / 3.0), rel=1e-9)


def test_flipped_exponent_moves_to_bound():
    # x = 1/y^2 at the optimum, so y^2 + y is smallest at the lower bound of y
    solution = solve(shape_program(2.0))
    assert_values(solution, {"x": 4.0, "y": 0.5})
    assert solution.objective == pytest.approx(0.75, rel=1e-9)
    assert set(solution.active(1e-6)) == {"shape", "bound_lower_y"}


def test_doubled_coefficient_moves_optimum():
    solution = solve(shape_program(-2.0, coefficient=2.0))
    optimum = 4.0 ** (1.0 / 3.0)
    assert_values(solution, {"x": optimum ** 2 / 2.0, "y": optimum})
    assert solution.values["y"] != pytest.approx(2.0 ** (1.0 / 3.0), rel=1e-3)


@pytest.mark.parametrize("power, feasible", [(-1.0, True), (1.0, False)])
def test_flipped_exponent_feasibility(power, feasible):
    program = Program(["x"])
    program.objective = x
    program.add_le("floor", 2.0 * x ** power, 1.0)
    program.add_bounds("x", 1.0, 4.0)
    if feasible:
        assert_values(solve(program), {"x": 2.0})
    else:
        with pytest.raises(Infeasible, match="floor|bound_lower_x"):
            solve(program)


# Infeasible programs

def conflicting_program():
    program = Program(["x", "y", "z"])
    program.objective = x + y + z
    program.add_le("area", y * z, 10.0)
    program.add_le("floor", 2.0 / x, 1.0)
    program.add_le("ratio", 1.0 / y, 1.0)
    program.add_le("ceiling", x, 1.0)
    program.add_le("depth", 1.0 / z, 1.0)
    return program


def test_infeasible_names_conflicting_constraint():
    with pytest.raises(Infeasible) as error:
        solve(conflicting_program())
    message = str(error.value)
    assert message.split()[0] in {"floor", "ceiling"}
    assert "41.4 %" in message
    for bystander in ("area", "ratio", "depth"):
        assert bystander not in message


def test_infeasible_ignores_tied_bystander():
    # The width row sits exactly at the phase-one slack because w never moves from its start
    program = Program(["x", "w"])
    program.objective = x + variable("w")
    program.add_le("width", x / variable("w"), 1.0)
    program.add_le("floor", 2.0 / x, 1.0)
    program.add_le("ceiling", x, 1.0)
    with pytest.raises(Infeasible, match=r"^(floor|ceiling) violated by 41\.4 %"):
        solve(program)


def test_infeasible_bound():
    program = Program(["x", "y"])
    program.objective = x + y
    program.add_le("floor", 3.0 / x, 1.0)
    program.add_le("ratio", 1.0 / y, 1.0)
    program.add_bounds("x", upper=1.0)
    with pytest.raises(Infeasible, match=r"^(floor|bound_upper_x) violated by 73\.2 %"):
        solve(program)


def test_infeasible_equalities():
    program = Program(["x", "y"])
    program.objective = x + y
    program.add_eq("one", x, 1.0)
    program.add_eq("two", x, 2.0)
    program.add_le("ratio", 1.0 / y, 1.0)
    with pytest.raises(Infeasible, match=r"^(one|two) violated by 41\.4 %"):
        solve(program)


def test_unattained_infimum_fails():
    # 1 + x falls toward 1 as x falls without end, and SLSQP used to stop at x near 1e-12 and
    # report a normal convergence
    program = Program(["x", "y"])
    program.objective = 1.0 + x + y
    program.add_le("floor", 1.0 / y, 1.0)
    with pytest.raises(SolverFailure, match="no minimum: .*x falls"):
        solve(program)


def test_bounded_infimum_is_attained():
    program = Program(["x", "y"])
    program.objective = 1.0 + x + y
    program.add_le("floor", 1.0 / y, 1.0)
    program.add_bounds("x", lower=1e-3)
    assert_values(solve(program), {"x": 1e-3, "y": 1.0})


def test_multipliers():
    # d log(x + y) / d log of the area limit is one half at x = y = 1
    program = Program(["x", "y"])
    program.objective = x + y
    program.add_le("area", 1.0 / (x * y), 1.0)
    program.add_bounds("x", 0.1, 10.0)
    solution = solve(program)
    assert solution.multipliers == pytest.approx({"area": 0.5}, rel=1e-6)


def test_least_violation_holds_the_bounds():
    # floor asks x >= 3 and the bound stops x at 1, so the least violation is floor at 3
    program = Program(["x", "y"])
    program.objective = x + y
    program.add_le("floor", 3.0 / x, 1.0)
    program.add_le("ratio", 2.0 / (x * y), 1.0)
    program.add_bounds("x", 0.5, 1.0)
    program.add_bounds("y", 1.0, 4.0)
    values, worst, ratio = gp.least_violation(program, {"x": 0.7, "y": 1.5})
    assert values["x"] == pytest.approx(1.0, rel=1e-9)
    assert 1.0 <= values["y"] <= 4.0
    assert (worst, ratio) == ("floor", pytest.approx(3.0, rel=1e-6))
    with pytest.raises(Infeasible):
        solve(program)


def test_unbounded_program_fails():
    program = Program(["x", "y"])
    program.objective = x
    program.add_le("ceiling", y, 1.0)
    with pytest.raises(SolverFailure):
        solve(program)


# Condensation

def test_condense():
    posynomial = 2.0 * x * y + 0.5 * x ** -1 * z ** 2 + 3.0 * y ** 0.5 / z + 0.1
    point = {"x": 1.7, "y": 0.3, "z": 2.2}
    monomial = condense(posynomial, point)
    assert monomial(point) == pytest.approx(posynomial(point), rel=1e-12)

    # Compare log-space gradients by central differences
    step = 1e-6
    for name in point:
        up, down = dict(point), dict(point)
        up[name] *= math.exp(step)
        down[name] *= math.exp(-step)
        slope = (math.log(posynomial(up)) - math.log(posynomial(down))) / (2.0 * step)
        assert monomial.exponents.get(name, 0.0) == pytest.approx(slope, abs=1e-7), name

    # Check the lower bound at random points
    generator = np.random.default_rng(20240611)
    for sample in np.exp(generator.uniform(-4.0, 4.0, size=(400, 3))):
        trial = dict(zip(("x", "y", "z"), sample))
        assert monomial(trial) <= posynomial(trial) * (1.0 + 1e-12)


def test_condense_monomial_is_identity():
    monomial = condense(3.0 * x ** 2 / y, {"x": 5.0, "y": 0.1})
    assert monomial.coefficient == pytest.approx(3.0)
    assert monomial.exponents == pytest.approx({"x": 2.0, "y": -1.0})


def test_condensed_signomial_constraint():
    # x + y >= 2 is written as 2 / condense(x + y) <= 1 and tightened from the last point
    point = {"x": 3.0, "y": 0.2}
    for _ in range(30):
        program = Program(["x", "y"])
        program.objective = x * y + 1.0 / x
        program.add_le("sum", 2.0, condense(x + y, point))
        program.add_bounds("y", 0.1, 10.0)
        point = solve(program, point).values
    assert point["x"] + point["y"] >= 2.0 * (1.0 - 1e-7)


# Input checks

@pytest.mark.parametrize("build", [
    lambda: Monomial(0.0, {"x": 1.0}),
    lambda: Monomial(-1.0, {"x": 1.0}),
    lambda: constant(0.0),
    lambda: -2.0 * x,
    lambda: x * 0.0,
    lambda: x + (-1.0),
    lambda: constant(float("inf")),
    lambda: constant(float("nan")),
    lambda: x * float("inf"),
    lambda: Monomial(1.0, {"x": float("nan")}),
    lambda: x ** float("inf"),
    lambda: (x + y) ** 1.5,
    lambda: (x + y) ** -1,
])
def test_garbled_expression(build):
    with pytest.raises(ValueError):
        build()


@pytest.mark.parametrize("objective", [0.0, -3.0, float("nan")])
def test_garbled_objective(objective):
    program = Program(["x"])
    with pytest.raises(ValueError):
        program.objective = objective


def test_unknown_variable():
    program = Program(["x", "y"])
    with pytest.raises(ValueError, match="unknown variable q"):
        program.objective = x + variable("q")
    with pytest.raises(ValueError, match="unknown variable q"):
        program.add_le("gain", variable("q"), 1.0)
    with pytest.raises(ValueError, match="unknown variable q"):
        program.add_eq("match", x, variable("q"))
    with pytest.raises(ValueError, match="unknown variable"):
        program.add_bounds("q", 1.0, 2.0)
    program.objective = x + y
    with pytest.raises(ValueError, match="unknown variable"):
        solve(program, {"q": 1.0})


@pytest.mark.parametrize("value", [float("nan"), float("inf"), 0.0, -1.0])
def test_garbled_start(value):
    program = Program(["x", "y"])
    program.objective = x + y
    program.add_le("area", 1.0 / (x * y), 1.0)
    with pytest.raises(ValueError, match="start value of x"):
        solve(program, {"x": value, "y": 1.0})


def test_garbled_constraints():
    program = Program(["x", "y"])
    program.add_le("area", 1.0 / (x * y), 1.0)
    with pytest.raises(ValueError, match="already defined"):
        program.add_le("area", x, 2.0)
    with pytest.raises(ValueError, match="condense"):
        program.add_le("sum", 1.0, x + y)
    with pytest.raises(ValueError):
        program.add_eq("match", x + y, 1.0)
    with pytest.raises(ValueError):
        program.add_bounds("x", 2.0, 1.0)
    with pytest.raises(ValueError):
        program.add_bounds("x", float("nan"), 1.0)
    program.add_bounds("x", 1.0, 2.0)
    with pytest.raises(ValueError, match="already set"):
        program.add_bounds("x", 1.0, 3.0)
    with pytest.raises(ValueError):
        Program(["x", "x"])
    with pytest.raises(ValueError):
        x({"x": float("nan")})


# Result checks

def corrupt_main_solve(monkeypatch, change):
    original = gp.optimize.minimize

    # Leave phase one alone, which carries one extra slack variable
    def fake(function, start, **options):
        result = original(function, start, **options)
        if len(start) == 3:
            change(result)
        return result

    monkeypatch.setattr(gp.optimize, "minimize", fake)


def test_violated_point_is_rejected(monkeypatch):
    def move(result):
        result.x = np.log([2.0, 1.0, 1.0])
        result.status, result.success, result.message = 0, True, "Optimization terminated successfully"

    corrupt_main_solve(monkeypatch, move)
    with pytest.raises(SolverFailure, match=r"^(perimeter|aspect) violated"):
        solve(volume_program())


def test_small_violation_is_rejected(monkeypatch):
    def nudge(result):
        result.x = np.log([4.0 / 3.0, 2.0 / 3.0, 1.0 + 1e-5])

    corrupt_main_solve(monkeypatch, nudge)
    with pytest.raises(SolverFailure, match="^perimeter violated"):
        solve(volume_program())


def test_failed_status_is_rejected(monkeypatch):
    def stop(result):
        result.status, result.success, result.message = 9, False, "Iteration limit reached"

    corrupt_main_solve(monkeypatch, stop)
    with pytest.raises(SolverFailure, match="Iteration limit reached"):
        solve(volume_program())


def line_search_stop_at(point):
    def stop(result):
        result.x = np.log(point)
        result.status, result.success = 8, False
        result.message = "Positive directional derivative for linesearch"
    return stop


def test_line_search_stop_at_optimum_is_accepted(monkeypatch):
    corrupt_main_solve(monkeypatch, line_search_stop_at([4.0 / 3.0, 2.0 / 3.0, 1.0]))
    assert_values(solve(volume_program()), {"x": 4.0 / 3.0, "y": 2.0 / 3.0, "z": 1.0}, relative=1e-12)


def test_line_search_stop_short_of_optimum_is_rejected(monkeypatch):
    # The point meets every constraint but leaves perimeter slack, so the KKT test must fail
    corrupt_main_solve(monkeypatch, line_search_stop_at([1.0, 0.5, 1.0]))
    with pytest.raises(SolverFailure, match="Positive directional derivative"):
        solve(volume_program())
