# Geometric programs in log space

import math
import numbers
from collections.abc import Mapping

import numpy as np
from scipy import optimize

TOLERANCE = 1e-7
MAX_ITERATIONS = 1000
SOLVER_FTOL = 1e-12
POLISH_FTOL = 1e-15
LINE_SEARCH_STOP = 8
ACTIVE_MARGIN = 1e-6
STATIONARITY_TOLERANCE = 1e-6
RECESSION_TOLERANCE = 1e-9


class Infeasible(RuntimeError):
    pass


class SolverFailure(RuntimeError):
    pass


def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _finite(value, what):
    if not _is_number(value):
        raise TypeError(f"{what} must be a real number, not {type(value).__name__}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{what} must be finite, got {value!r}")
    return value


def _positive(value, what):
    value = _finite(value, what)
    if value <= 0.0:
        raise ValueError(f"{what} must be positive, got {value!r}")
    return value


def _point_value(point, name):
    if not isinstance(point, Mapping):
        raise TypeError(f"point must be a mapping of variable names to values, not {type(point).__name__}")
    if name not in point:
        raise ValueError(f"point has no value for {name}")
    return _positive(point[name], f"value of {name}")


def _percent(log_ratio):
    return 100.0 * math.expm1(abs(log_ratio))


class Monomial:
    __slots__ = ("_coefficient", "_exponents")

    def __init__(self, coefficient, exponents=None):
        self._coefficient = _positive(coefficient, "coefficient")
        cleaned = {}
        for name, power in (exponents or {}).items():
            if not isinstance(name, str) or not name:
                raise ValueError(f"variable name must be a non-empty string, got {name!r}")
            power = _finite(power, f"exponent of {name}")
            if power != 0.0:
                cleaned[name] = power
        self._exponents = dict(sorted(cleaned.items()))

    @property
    def coefficient(self):
        return self._coefficient

    @property
    def exponents(self):
        return dict(self._exponents)

    @property
    def variables(self):
        return frozenset(self._exponents)

    def _key(self):
        return tuple(self._exponents.items())

    def _log_value(self, point):
        total = math.log(self._coefficient)
        for name, power in self._exponents.items():
            total += power * math.log(_point_value(point, name))
        return total

    def __call__(self, point):
        return math.exp(self._log_value(point))

    def __mul__(self, other):
        if isinstance(other, Monomial):
            powers = dict(self._exponents)
            for name, power in other._exponents.items():
                powers[name] = powers.get(name, 0.0) + power
            return Monomial(self._coefficient * other._coefficient, powers)
        if _is_number(other):
            return Monomial(self._coefficient * _positive(other, "factor"), self._exponents)
        return NotImplemented

    __rmul__ = __mul__

    def __truediv__(self, other):
        if isinstance(other, Monomial):
            return self * other ** -1
        if _is_number(other):
            return Monomial(self._coefficient / _positive(other, "divisor"), self._exponents)
        return NotImplemented

    def __rtruediv__(self, other):
        if _is_number(other):
            return self ** -1 * _positive(other, "dividend")
        return NotImplemented

    def __pow__(self, power):
        power = _finite(power, "power")
        powers = {name: value * power for name, value in self._exponents.items()}
        return Monomial(self._coefficient ** power, powers)

    def __add__(self, other):
        return Posynomial([self]) + other

    __radd__ = __add__

    def __repr__(self):
        factors = [f"{self._coefficient:.6g}"]
        factors += [name if power == 1.0 else f"{name}^{power:g}" for name, power in self._exponents.items()]
        return "*".join(factors)


def variable(name):
    return Monomial(1.0, {name: 1.0})


def constant(value):
    return Monomial(value)


class Posynomial:
    __slots__ = ("_terms",)

    def __init__(self, terms):
        merged = {}
        for term in terms:
            if _is_number(term):
                term = constant(term)
            if not isinstance(term, Monomial):
                raise TypeError(f"posynomial term must be a monomial, not {type(term).__name__}")
            key = term._key()
            if key in merged:
                term = Monomial(merged[key].coefficient + term.coefficient, term._exponents)
            merged[key] = term
        if not merged:
            raise ValueError("posynomial needs at least one term")
        self._terms = tuple(merged.values())

    @property
    def terms(self):
        return self._terms

    @property
    def variables(self):
        return frozenset().union(*(term.variables for term in self._terms))

    def __call__(self, point):
        return sum(term(point) for term in self._terms)

    def __add__(self, other):
        if isinstance(other, Posynomial):
            return Posynomial(self._terms + other._terms)
        if isinstance(other, Monomial) or _is_number(other):
            return Posynomial(self._terms + (other,))
        return NotImplemented

    __radd__ = __add__

    def __mul__(self, other):
        if isinstance(other, Posynomial):
            return Posynomial([left * right for left in self._terms for right in other._terms])
        if isinstance(other, Monomial) or _is_number(other):
            return Posynomial([term * other for term in self._terms])
        return NotImplemented

    __rmul__ = __mul__

    def __truediv__(self, other):
        if isinstance(other, Monomial) or _is_number(other):
            return Posynomial([term / other for term in self._terms])
        return NotImplemented

    def __pow__(self, power):
        if not isinstance(power, numbers.Integral) or isinstance(power, bool) or power < 0:
            raise ValueError(f"posynomial power must be a non-negative integer, got {power!r}")
        result = Posynomial([constant(1.0)])
        for _ in range(power):
            result = result * self
        return result

    def __repr__(self):
        return " + ".join(repr(term) for term in self._terms)


def _as_posynomial(value, what):
    if isinstance(value, Posynomial):
        return value
    if isinstance(value, Monomial) or _is_number(value):
        return Posynomial([value])
    raise TypeError(f"{what} must be a posynomial, monomial or positive number, not {type(value).__name__}")


def _as_monomial(value, what):
    if isinstance(value, Monomial):
        return value
    if _is_number(value):
        return constant(value)
    if isinstance(value, Posynomial):
        if len(value.terms) == 1:
            return value.terms[0]
        raise ValueError(f"{what} must be a monomial; condense the posynomial first")
    raise TypeError(f"{what} must be a monomial or positive number, not {type(value).__name__}")


def condense(posynomial, point):
    terms = _as_posynomial(posynomial, "posynomial").terms
    logs = np.array([term._log_value(point) for term in terms])
    weights = np.exp(logs - logs.max())
    weights /= weights.sum()

    # Skip underflowed weights, since alpha log(alpha) tends to zero with them
    log_coefficient = 0.0
    powers = {}
    for term, weight in zip(terms, weights):
        if weight == 0.0:
            continue
        log_coefficient += weight * (math.log(term.coefficient) - math.log(weight))
        for name, power in term._exponents.items():
            powers[name] = powers.get(name, 0.0) + weight * power
    return Monomial(math.exp(log_coefficient), powers)


class Program:
    def __init__(self, variables):
        if isinstance(variables, str):
            raise TypeError("variables must be a collection of names, not a single string")
        names = list(variables)
        for name in names:
            if not isinstance(name, str) or not name:
                raise ValueError(f"variable name must be a non-empty string, got {name!r}")
        if not names:
            raise ValueError("program needs at least one variable")
        if len(set(names)) != len(names):
            raise ValueError("variable names must be unique")
        self.variables = tuple(names)
        self._objective = None
        self._constraints = {}
        self._bounds = {}

    @property
    def objective(self):
        return self._objective

    @objective.setter
    def objective(self, objective):
        objective = _as_posynomial(objective, "objective")
        self._check_variables(objective, "objective")
        self._objective = objective

    @property
    def bounds(self):
        return dict(self._bounds)

    @property
    def constraints(self):
        return {name: ratio for name, (kind, ratio) in self._constraints.items()}

    def _check_variables(self, expression, what):
        unknown = sorted(expression.variables - set(self.variables))
        if unknown:
            raise ValueError(f"{what} uses unknown variable {', '.join(unknown)}")

    def _add(self, name, kind, ratio):
        if not isinstance(name, str) or not name:
            raise ValueError(f"constraint name must be a non-empty string, got {name!r}")
        if name in self._constraints:
            raise ValueError(f"constraint {name} is already defined")
        self._check_variables(ratio, f"constraint {name}")
        self._constraints[name] = (kind, ratio)

    def add_le(self, name, lhs, rhs):
        lhs = _as_posynomial(lhs, f"left-hand side of {name}")
        rhs = _as_monomial(rhs, f"right-hand side of {name}")
        self._add(name, "le", lhs / rhs)

    def add_eq(self, name, lhs, rhs):
        lhs = _as_monomial(lhs, f"left-hand side of {name}")
        rhs = _as_monomial(rhs, f"right-hand side of {name}")
        self._add(name, "eq", Posynomial([lhs / rhs]))

    def add_bounds(self, name, lower=None, upper=None):
        if name not in self.variables:
            raise ValueError(f"bounds given for unknown variable {name!r}")
        if name in self._bounds:
            raise ValueError(f"bounds on {name} are already set")
        if lower is None and upper is None:
            raise ValueError(f"bounds on {name} need a lower or an upper limit")
        if lower is not None:
            lower = _positive(lower, f"lower bound of {name}")
        if upper is not None:
            upper = _positive(upper, f"upper bound of {name}")
        if lower is not None and upper is not None and lower > upper:
            raise ValueError(f"lower bound of {name} is above its upper bound")
        for label in (f"bound_lower_{name}", f"bound_upper_{name}"):
            if label in self._constraints:
                raise ValueError(f"constraint {label} is already defined")

        # Register bounds as constraints
        if lower is not None:
            self._add(f"bound_lower_{name}", "bound", Posynomial([lower / variable(name)]))
        if upper is not None:
            self._add(f"bound_upper_{name}", "bound", Posynomial([variable(name) / upper]))
        self._bounds[name] = (lower, upper)


class _LogForm:
    def __init__(self, posynomials, index):
        exponents, log_coefficients, starts = [], [], []
        for posynomial in posynomials:
            starts.append(len(exponents))
            for term in posynomial.terms:
                row = np.zeros(len(index))
                for name, power in term._exponents.items():
                    row[index[name]] = power
                exponents.append(row)
                log_coefficients.append(math.log(term.coefficient))
        self.count = len(posynomials)
        self.matrix = np.array(exponents, dtype=float).reshape(-1, len(index))
        self.offsets = np.array(log_coefficients, dtype=float)
        self.starts = np.array(starts, dtype=int)
        lengths = np.diff(np.append(self.starts, len(exponents))).astype(int)
        self.owner = np.repeat(np.arange(self.count), lengths)

    def has_variables(self):
        if self.count == 0:
            return np.zeros(0, dtype=bool)
        return np.add.reduceat(np.abs(self.matrix), self.starts, axis=0).any(axis=1)

    def evaluate(self, y):
        if self.count == 0:
            return np.zeros(0), np.zeros((0, self.matrix.shape[1]))
        exponent = self.matrix @ y + self.offsets
        peak = np.maximum.reduceat(exponent, self.starts)
        scaled = np.exp(exponent - peak[self.owner])
        total = np.add.reduceat(scaled, self.starts)
        weights = scaled / total[self.owner]
        jacobian = np.add.reduceat(weights[:, None] * self.matrix, self.starts, axis=0)
        return peak + np.log(total), jacobian


class Solution:
    def __init__(self, values, objective, residuals, equalities, variables, message, multipliers=None):
        self.values = values
        self.objective = objective
        self.residuals = residuals
        self.message = message
        self.multipliers = dict(multipliers or {})
        self._equalities = frozenset(equalities)
        self._variables = variables

    def variables_of(self, name):
        return self._variables[name]

    def violation(self, name):
        log_ratio = math.log(self.residuals[name])
        return abs(log_ratio) if name in self._equalities else log_ratio

    def active(self, tolerance=1e-6):
        return [name for name, value in self.residuals.items() if abs(value - 1.0) <= tolerance]

    def worst(self):
        if not self.residuals:
            return None
        name = max(self.residuals, key=self.violation)
        return name, self.residuals[name]


class _Compiled:
    def __init__(self, program):
        index = {name: position for position, name in enumerate(program.variables)}
        objective = program.objective if program.objective is not None else Posynomial([constant(1.0)])
        self.variables = program.variables
        self.objective = _LogForm([objective], index)

        # Split inequalities and equalities
        self.inequality_names = [name for name, (kind, _) in program._constraints.items() if kind != "eq"]
        self.equality_names = [name for name, (kind, _) in program._constraints.items() if kind == "eq"]
        kinds = [program._constraints[name][0] for name in self.inequality_names]
        self.bound_rows = np.array([kind == "bound" for kind in kinds], dtype=bool)
        self.inequalities = _LogForm([program._constraints[name][1] for name in self.inequality_names], index)
        equalities = _LogForm([program._constraints[name][1] for name in self.equality_names], index)
        self.equality_matrix = equalities.matrix
        self.equality_offsets = equalities.offsets

        self.log_bounds = []
        for name in program.variables:
            limits = program._bounds.get(name, (None, None))
            self.log_bounds.append(tuple(None if limit is None else math.log(limit) for limit in limits))

    def violations(self, y):
        inequality, _ = self.inequalities.evaluate(y)
        equality = self.equality_matrix @ y + self.equality_offsets
        names = self.inequality_names + self.equality_names
        return names, np.concatenate([inequality, np.abs(equality)]), np.concatenate([inequality, equality])

    def slack_rows(self, keep=None):
        """Rows t - g(y) >= 0 over (y, t), and their Jacobian, for the inequalities that keep selects."""
        keep = np.ones(len(self.inequality_names), dtype=bool) if keep is None else keep

        def rows(v):
            inequality, _ = self.inequalities.evaluate(v[:-1])
            equality = self.equality_matrix @ v[:-1] + self.equality_offsets
            return v[-1] - np.concatenate([inequality[keep], equality, -equality])

        def rows_jacobian(v):
            _, jacobian = self.inequalities.evaluate(v[:-1])
            matrix = np.vstack([-jacobian[keep], -self.equality_matrix, self.equality_matrix])
            return np.hstack([matrix, np.ones((matrix.shape[0], 1))])

        return rows, rows_jacobian

    def clamp(self, y):
        y = np.array(y, dtype=float)
        for position, (lower, upper) in enumerate(self.log_bounds):
            if lower is not None:
                y[position] = max(y[position], lower)
            if upper is not None:
                y[position] = min(y[position], upper)
        return y

    def worst(self, y):
        names, violations, _ = self.violations(y)
        if not names:
            return None, 0.0
        position = int(np.argmax(violations))
        return names[position], float(violations[position])


def _start_point(program, start):
    point = {}
    for name in program.variables:
        lower, upper = program._bounds.get(name, (None, None))
        if lower is not None and upper is not None:
            point[name] = math.sqrt(lower * upper)
        elif lower is not None:
            point[name] = lower * math.e
        elif upper is not None:
            point[name] = upper / math.e
        else:
            point[name] = 1.0
    if start is not None:
        if not isinstance(start, Mapping):
            raise TypeError(f"start must be a mapping of variable names to values, not {type(start).__name__}")
        for name, value in start.items():
            if name not in point:
                raise ValueError(f"start point names unknown variable {name!r}")
            point[name] = _positive(value, f"start value of {name}")
    return np.log([point[name] for name in program.variables])


def _usable(y):
    y = np.asarray(y, dtype=float)
    return bool(np.all(np.isfinite(y)) and np.all(np.abs(y) < 700.0))


def _multipliers(gradient, columns):
    if not columns:
        return np.zeros(0), float(np.linalg.norm(gradient))
    weights, residual = optimize.nnls(np.array(columns).T, -gradient)
    return weights, float(residual)


def _kkt(compiled, y):
    gradient = compiled.objective.evaluate(y)[1][0]

    # Collect near-active gradients
    values, jacobian = compiled.inequalities.evaluate(y)
    columns, owners = [], []
    for name, row, value, bound in zip(compiled.inequality_names, jacobian, values, compiled.bound_rows):
        if not bound and value >= -ACTIVE_MARGIN:
            columns.append(row)
            owners.append(name)
    for position, (lower, upper) in enumerate(compiled.log_bounds):
        unit = np.zeros(y.size)
        unit[position] = 1.0
        name = compiled.variables[position]
        if lower is not None and y[position] - lower <= ACTIVE_MARGIN:
            columns.append(-unit)
            owners.append(f"bound_lower_{name}")
        if upper is not None and upper - y[position] <= ACTIVE_MARGIN:
            columns.append(unit)
            owners.append(f"bound_upper_{name}")
    for name, row in zip(compiled.equality_names, compiled.equality_matrix):
        columns += [row, -row]
        owners += [name, name]

    weights, residual = _multipliers(gradient, columns)
    prices = {}
    for name, weight in zip(owners, weights):
        if weight > 0.0:
            prices[name] = prices.get(name, 0.0) + float(weight)
    stationary = residual <= STATIONARITY_TOLERANCE * max(1.0, float(np.linalg.norm(gradient)))
    return stationary, prices


def _stationary(compiled, y):
    return _kkt(compiled, y)[0]


def _recession(compiled):
    """A direction in log space along which every term of the objective falls or stays and every
    constraint term does too, with one objective term falling: the infimum is then not attained."""
    size = len(compiled.variables)
    if compiled.objective.count == 0 or size == 0:
        return None
    objective = compiled.objective.matrix

    # Bounds are inequality rows already
    matrix = np.vstack([objective, compiled.inequalities.matrix])
    equal = compiled.equality_matrix if compiled.equality_matrix.size else None
    result = optimize.linprog(
        objective.sum(axis=0), A_ub=matrix, b_ub=np.zeros(matrix.shape[0]),
        A_eq=equal, b_eq=None if equal is None else np.zeros(equal.shape[0]),
        bounds=[(-1.0, 1.0)] * size, method="highs")
    if result.status != 0:
        raise SolverFailure(f"the recession test could not be solved ({result.message})")
    if result.fun < -RECESSION_TOLERANCE:
        return np.asarray(result.x)
    return None


def _phase_one(compiled, y0):
    size = y0.size
    unit = np.zeros(size + 1)
    unit[-1] = 1.0

    rows, rows_jacobian = compiled.slack_rows()

    # Floor the slack at -1, because a deeper margin does not help the second phase
    _, violations, _ = compiled.violations(y0)
    v0 = np.append(y0, max(float(violations.max()), -1.0) + 1.0)
    result = optimize.minimize(
        lambda v: v[-1], v0, jac=lambda v: unit, method="SLSQP",
        bounds=[(None, None)] * size + [(-1.0, None)],
        constraints=[{"type": "ineq", "fun": rows, "jac": rows_jacobian}],
        options={"ftol": SOLVER_FTOL, "maxiter": MAX_ITERATIONS})
    v = np.asarray(result.x, dtype=float)
    if not _usable(v):
        raise SolverFailure(f"phase one left the representable range ({result.message})")
    names, violations, _ = compiled.violations(v[:-1])
    if violations.max() <= TOLERANCE:
        return v[:-1]

    # Certify the least violation
    slack = rows(v)
    near = np.flatnonzero(slack <= ACTIVE_MARGIN)
    weights, residual = _multipliers(unit, list(-rows_jacobian(v)[near]))
    certified = residual <= STATIONARITY_TOLERANCE
    if not (result.status == 0 or (result.status == LINE_SEARCH_STOP and certified)):
        name, value = compiled.worst(v[:-1])
        raise SolverFailure(
            f"phase one stopped ({result.message}) with {name} violated by {_percent(value):.3g} %")

    # Name only constraints with a positive multiplier, because a bystander can sit at the same level
    owners = np.concatenate([np.arange(len(names)), np.arange(len(compiled.inequality_names), len(names))])
    share = np.zeros(len(names))
    if certified:
        np.add.at(share, owners[near], weights)
    candidates = share > 1e-6 * share.max() if share.max() > 0.0 else np.ones(len(names), dtype=bool)
    position = int(np.argmax(np.where(candidates, violations, -np.inf)))

    # Every constraint with a multiplier is part of the conflict, so list them all, largest share first
    conflict = [names[index] for index in sorted(np.flatnonzero(candidates), key=lambda i: -share[i])]
    others = f" (in conflict with {', '.join(conflict[1:])})" if len(conflict) > 1 and certified else ""
    first = conflict[0] if certified else names[position]
    raise Infeasible(f"{first} violated by {_percent(violations[position]):.3g} %{others}")


def solve(program, start=None):
    if not isinstance(program, Program):
        raise TypeError(f"solve needs a Program, not {type(program).__name__}")
    y = _start_point(program, start)
    compiled = _Compiled(program)

    # Find a feasible point
    if compiled.inequality_names or compiled.equality_names:
        y = _phase_one(compiled, y)

    # Refuse an infimum that no point attains, which SLSQP would report as a converged point
    # wherever its steps grew too small
    direction = _recession(compiled)
    if direction is not None:
        moving = [f"{name} {'falls' if step < 0 else 'grows'}" for name, step
                  in zip(compiled.variables, direction) if abs(step) > 1e-6]
        raise SolverFailure("the objective has no minimum: it keeps falling without end as "
                            + ", ".join(moving))

    # Pass bounds natively and drop constant rows, which make the SLSQP subproblems singular
    keep = ~compiled.bound_rows & compiled.inequalities.has_variables()
    constraints = []
    if keep.any():
        constraints.append({
            "type": "ineq",
            "fun": lambda y: -compiled.inequalities.evaluate(y)[0][keep],
            "jac": lambda y: -compiled.inequalities.evaluate(y)[1][keep]})
    equal = np.any(compiled.equality_matrix != 0.0, axis=1)
    if equal.any():
        constraints.append({
            "type": "eq",
            "fun": lambda y: compiled.equality_matrix[equal] @ y + compiled.equality_offsets[equal],
            "jac": lambda y: compiled.equality_matrix[equal]})

    # Minimise the log objective
    def objective(y):
        return compiled.objective.evaluate(y)[0][0]

    settings = {
        "jac": lambda y: compiled.objective.evaluate(y)[1][0], "method": "SLSQP",
        "bounds": compiled.log_bounds, "constraints": constraints}
    result = optimize.minimize(objective, y, options={"ftol": SOLVER_FTOL, "maxiter": MAX_ITERATIONS}, **settings)

    # Accept a line-search stop only where the KKT test passes, because SLSQP reports one at optima
    # it cannot improve within ftol
    converged = result.status == 0 or (
        result.status == LINE_SEARCH_STOP and _usable(result.x)
        and compiled.worst(result.x)[1] <= TOLERANCE and _stationary(compiled, np.asarray(result.x)))

    # Polish with a tighter ftol
    if converged and _usable(result.x):
        polished = optimize.minimize(
            objective, result.x, options={"ftol": POLISH_FTOL, "maxiter": MAX_ITERATIONS}, **settings)
        if (polished.status == 0 and _usable(polished.x) and compiled.worst(polished.x)[1] <= TOLERANCE
                and objective(polished.x) <= objective(result.x) + SOLVER_FTOL):
            result = polished

    # Check the point independently
    y = np.asarray(result.x, dtype=float)
    if not _usable(y):
        raise SolverFailure(f"solver left the representable range ({result.message}), so the program may be unbounded")
    name, value = compiled.worst(y)
    if not converged:
        detail = f", worst constraint {name} at {math.exp(value):.6g} of its limit" if name else ""
        raise SolverFailure(f"solver stopped: {result.message}{detail}")
    if value > TOLERANCE:
        raise SolverFailure(f"{name} violated by {_percent(value):.3g} % at the solver's point")

    # Check the KKT conditions at every result, a normal stop included
    stationary, prices = _kkt(compiled, y)
    if not stationary:
        raise SolverFailure(f"the solver's point is not stationary ({result.message}), so it is no optimum")

    names, _, signed = compiled.violations(y)
    ratios = {name: math.exp(log_ratio) for name, log_ratio in zip(names, signed)}
    return Solution(
        values={name: math.exp(log_value) for name, log_value in zip(compiled.variables, y)},
        objective=math.exp(compiled.objective.evaluate(y)[0][0]),
        residuals={name: ratios[name] for name in program._constraints},
        equalities=compiled.equality_names,
        variables={name: ratio.variables for name, (_, ratio) in program._constraints.items()},
        message=result.message, multipliers=prices)



def least_violation(program, start=None):
    """The point within the bounds whose largest constraint violation is least.

    Returns the values and the worst constraint with its ratio to its limit; the bounds are
    held exactly, unlike in phase one."""
    if not isinstance(program, Program):
        raise TypeError(f"least_violation needs a Program, not {type(program).__name__}")
    compiled = _Compiled(program)
    y0 = compiled.clamp(_start_point(program, start))
    keep = ~compiled.bound_rows
    unit = np.zeros(y0.size + 1)
    unit[-1] = 1.0
    rows, rows_jacobian = compiled.slack_rows(keep)

    inequality, _ = compiled.inequalities.evaluate(y0)
    v0 = np.append(y0, max(float(np.max(inequality[keep], initial=0.0)), 0.0) + 1.0)
    result = optimize.minimize(
        lambda v: v[-1], v0, jac=lambda v: unit, method="SLSQP",
        bounds=list(compiled.log_bounds) + [(None, None)],
        constraints=[{"type": "ineq", "fun": rows, "jac": rows_jacobian}],
        options={"ftol": SOLVER_FTOL, "maxiter": MAX_ITERATIONS})
    v = np.asarray(result.x, dtype=float)
    if not _usable(v) or result.status not in (0, LINE_SEARCH_STOP):
        raise SolverFailure(f"the least-violation search stopped ({result.message})")
    y = compiled.clamp(v[:-1])
    names, violations, _ = compiled.violations(y)
    inside = [index for index, bound in enumerate(compiled.bound_rows) if not bound]
    inside += list(range(len(compiled.inequality_names), len(names)))
    worst = max(inside, key=lambda index: violations[index])
    values = {name: math.exp(log_value) for name, log_value in zip(compiled.variables, y)}
    return values, names[worst], math.exp(violations[worst])
