"""Monomial fits by least squares in log space."""

import math

import numpy as np

from .posynomial import Monomial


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


def monomial_of(fit, inputs):
    """The monomial of a stored fit, with each input replaced by a monomial of the program."""
    result = Monomial(fit["coefficient"])
    for name, power in fit["exponents"].items():
        result = result * inputs[name] ** power
    return result
