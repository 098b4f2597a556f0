"""Geometric programs in log form, solved by a barrier method."""

from dataclasses import dataclass, field
import math

import numpy as np

from .posynomial import as_monomial, as_posynomial


class InfeasibleError(Exception):
    """The constraints admit no point; blocking names the constraints that hold it so."""

    def __init__(self, blocking, excess):
        self.blocking = blocking
        self.excess = excess
        names = ", ".join(f"{name} (share {share:.2f})" for name, share in blocking)
        super().__init__(
            f"infeasible specification: the constraints cannot all hold, they miss by a factor of "
            f"{math.exp(excess):.4g} at best; blocked by {names}")


class SolverError(Exception):
    """The barrier method did not converge within its iteration counts."""


@dataclass
class Constraint:
    name: str
    posynomial: object
    bound_on_left: bool = False
    group: str = ""


@dataclass
class Solution:
    point: dict
    objective: float
    duals: dict
    values: dict
    newton_steps: int
    constraints: list = field(default_factory=list)

    def sensitivity(self, name):
        """d log(objective) / d log(bound) of one constraint, by the side its bound stands on."""
        constraint = next(c for c in self.constraints if c.name == name)
        return self.duals[name] if constraint.bound_on_left else -self.duals[name]

    def binding(self, name, tolerance=1e-3):
        return self.values[name] > 1 - tolerance


class _LogSumExp:
    """F(y) = log(sum(exp(A y + b))) of one posynomial."""

    def __init__(self, posynomial, names):
        terms = as_posynomial(posynomial).terms
        index = {name: k for k, name in enumerate(names)}
        self.a = np.zeros((len(terms), len(names)))
        self.b = np.zeros(len(terms))
        for row, term in enumerate(terms):
            self.b[row] = math.log(term.coefficient)
            for name, power in term.exponents.items():
                self.a[row, index[name]] = power

    def value(self, y):
        z = self.a @ y + self.b
        top = z.max()
        return top + math.log(np.exp(z - top).sum())

    def derivatives(self, y):
        z = self.a @ y + self.b
        top = z.max()
        weights = np.exp(z - top)
        total = weights.sum()
        p = weights / total
        value = top + math.log(total)
        gradient = self.a.T @ p
        hessian = self.a.T @ (self.a * p[:, None]) - np.outer(gradient, gradient)
        return value, gradient, hessian


class GeometricProgram:
    """minimize f0(x) subject to f_i(x) <= 1, every x > 0."""

    def __init__(self, objective):
        self.objective = as_posynomial(objective)
        self.constraints = []

    def add(self, name, left, right=1.0, bound_on_left=False, group=""):
        """Hold posynomial left <= monomial right."""
        if any(c.name == name for c in self.constraints):
            raise ValueError(f"constraint {name} is already defined")
        normalised = as_posynomial(left) / as_monomial(right)
        self.constraints.append(Constraint(name, normalised, bound_on_left, group))

    def variables(self):
        names = set(self.objective.variables())
        for constraint in self.constraints:
            names |= constraint.posynomial.variables()
        return sorted(names)

    def solve(self, start=None, tolerance=1e-8, max_outer=80, max_newton=200):
        names = self.variables()
        objective = _LogSumExp(self.objective, names)
        functions = [_LogSumExp(c.posynomial, names) for c in self.constraints]
        y = np.zeros(len(names))
        if start is not None:
            y = np.array([math.log(start[name]) for name in names])
        y, steps = _phase_one(functions, self.constraints, y, max_outer, max_newton)
        y, t, more = _barrier(objective, functions, y, tolerance, max_outer, max_newton)
        steps += more
        values = {c.name: math.exp(f.value(y)) for c, f in zip(self.constraints, functions)}
        duals = {c.name: 1.0 / (-t * f.value(y)) for c, f in zip(self.constraints, functions)}
        point = {name: math.exp(v) for name, v in zip(names, y)}
        return Solution(point, math.exp(objective.value(y)), duals, values, steps, list(self.constraints))


def _centre(weight, objective, functions, y, max_newton):
    """Minimise weight*F0(y) - sum(log(-F_i(y))) by Newton's method from a strictly feasible y."""

    def barrier(point):
        total = weight * objective.value(point)
        for function in functions:
            value = function.value(point)
            if value >= 0:
                return math.inf
            total -= math.log(-value)
        return total

    n = len(y)
    for step in range(1, max_newton + 1):
        _, gradient, hessian = objective.derivatives(y)
        gradient = weight * gradient
        hessian = weight * hessian
        for function in functions:
            value, g, h = function.derivatives(y)
            gradient = gradient + g / -value
            hessian = hessian + h / -value + np.outer(g, g) / value ** 2
        hessian = hessian + 1e-12 * np.trace(hessian) / n * np.eye(n)
        direction = -np.linalg.solve(hessian, gradient)
        decrement = -gradient @ direction
        if decrement / 2 < 1e-8:
            return y, step
        current = barrier(y)
        size = 1.0
        for _ in range(60):
            trial = y + size * direction
            value = barrier(trial)
            if value <= current - 0.25 * size * decrement:
                break
            size *= 0.5
        else:
            return y, step
        y = trial
        # Stop where rounding, not the barrier, limits the progress.
        if size < 1e-6 or current - value < 1e-13 * max(1.0, abs(current)):
            return y, step
    raise SolverError(f"Newton centring did not converge in {max_newton} steps")


def _barrier(objective, functions, y, tolerance, max_outer, max_newton, early_exit=None):
    count = len(functions)
    weight = 1.0
    steps = 0
    for _ in range(max_outer):
        y, more = _centre(weight, objective, functions, y, max_newton)
        steps += more
        if count / weight < tolerance or (early_exit is not None and early_exit(y)):
            return y, weight, steps
        weight *= 20.0
    raise SolverError(f"barrier method did not reach a gap of {tolerance} in {max_outer} rounds")


class _Shifted:
    """F_i(y) - s over the extended variable (y, s), for the phase-one problem."""

    def __init__(self, function):
        self.function = function

    def value(self, z):
        return self.function.value(z[:-1]) - z[-1]

    def derivatives(self, z):
        value, gradient, hessian = self.function.derivatives(z[:-1])
        n = len(z)
        full_gradient = np.zeros(n)
        full_gradient[:-1] = gradient
        full_gradient[-1] = -1.0
        full_hessian = np.zeros((n, n))
        full_hessian[:-1, :-1] = hessian
        return value - z[-1], full_gradient, full_hessian


class _Linear:
    """c . z + d, for the objective s and the floor of the phase-one problem."""

    def __init__(self, c, d=0.0):
        self.c = np.asarray(c, dtype=float)
        self.d = d

    def value(self, z):
        return float(self.c @ z + self.d)

    def derivatives(self, z):
        n = len(z)
        return self.value(z), self.c, np.zeros((n, n))


def _phase_one(functions, constraints, y, max_outer, max_newton):
    """Find a strictly feasible point, or declare the program infeasible."""
    if all(f.value(y) < -1e-3 for f in functions):
        return y, 0
    n = len(y)
    excess = max(f.value(y) for f in functions)
    z = np.append(y, excess + 1.0)
    selector = np.zeros(n + 1)
    selector[-1] = 1.0
    floor = -1.0
    shifted = [_Shifted(f) for f in functions] + [_Linear(-selector, floor)]
    z, weight, steps = _barrier(_Linear(selector), shifted, z, 1e-8, max_outer, max_newton,
                                early_exit=lambda point: point[-1] < -1e-3)
    excess = z[-1]
    if excess < -1e-6:
        return z[:-1], steps
    duals = np.array([1.0 / (-weight * s.value(z)) for s in shifted[:-1]])
    shares = duals / duals.sum()
    order = np.argsort(-shares)
    blocking = [(constraints[k].name, float(shares[k])) for k in order if shares[k] >= 0.01]
    raise InfeasibleError(blocking, float(excess))
