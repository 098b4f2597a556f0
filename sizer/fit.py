"""Monomial and two-term posynomial fits by least squares in log space."""

import math

import numpy as np
from scipy.optimize import least_squares

from .posynomial import Monomial, Posynomial


def fit_monomial(inputs, output):
    """Fit output = c * prod(input_k ** a_k); inputs maps a variable name to its samples.

    Returns the coefficient, the exponents and the worst relative error over the samples.
    """
    names = list(inputs)
    columns = [np.ones(len(output))] + [np.log(np.asarray(inputs[name], dtype=float)) for name in names]
    matrix = np.column_stack(columns)
    target = np.log(np.asarray(output, dtype=float))
    if len(target) < matrix.shape[1] + 1:
        raise ValueError(f"{len(target)} samples are too few to fit {matrix.shape[1]} parameters")
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the samples do not span every variable of the fit")
    predicted = matrix @ solution
    worst = float(np.max(np.abs(np.exp(predicted - target) - 1)))
    exponents = {name: float(value) for name, value in zip(names, solution[1:])}
    return math.exp(solution[0]), exponents, worst


def fit_two_terms(inputs, output, split):
    """Fit output = m1 + m2, two monomials of the inputs, where one monomial can't follow the samples.

    The first term starts from a monomial fit of the samples at the two least values of split, the second
    from those at its second least and above, and both are then fitted together. Returns both terms and the worst relative error.
    """
    names = list(inputs)
    columns = {name: np.asarray(inputs[name], dtype=float) for name in names}
    target = np.asarray(output, dtype=float)
    middle = np.unique(columns[split])[1]
    start = []
    for part in (columns[split] <= middle, columns[split] >= middle):
        coefficient, exponents, _ = fit_monomial({name: columns[name][part] for name in names}, target[part])
        start += [math.log(coefficient)] + [exponents[name] for name in names]
    logs = np.column_stack([np.log(columns[name]) for name in names])
    width = len(names) + 1

    def terms(parameters):
        return [np.exp(parameters[k * width] + logs @ parameters[k * width + 1:(k + 1) * width]) for k in (0, 1)]

    fitted = least_squares(lambda parameters: np.log(sum(terms(parameters))) - np.log(target), np.array(start),
                           method="lm", max_nfev=20000)
    if not fitted.success:
        raise ValueError(f"the two-term fit did not converge: {fitted.message}")
    parameters = fitted.x
    worst = float(np.max(np.abs(sum(terms(parameters)) / target - 1)))
    result = [{"coefficient": math.exp(parameters[k * width]),
               "exponents": {name: float(parameters[k * width + 1 + j]) for j, name in enumerate(names)}}
              for k in (0, 1)]
    return result, worst


def monomial_of(fit, inputs):
    """The monomial of a stored fit, or the posynomial of a two-term one, with each input replaced by a
    monomial of the program."""
    if "terms" in fit:
        return Posynomial([monomial_of(term, inputs) for term in fit["terms"]])
    result = Monomial(fit["coefficient"])
    for name, power in fit["exponents"].items():
        result = result * inputs[name] ** power
    return result
