"""Monomial fits and condensation."""

import numpy as np
import pytest

from sizer.fit import fit_monomial, fit_two_terms, monomial_of
from sizer.posynomial import Monomial, condense


def test_fit_recovers_known_exponents():
    print("fitting 3e-4 W^0.6 L^-0.4 I^0.45 with 2 % noise")
    generator = np.random.default_rng(7)
    width = np.exp(generator.uniform(np.log(2), np.log(200), 400))
    length = np.exp(generator.uniform(np.log(0.5), np.log(3), 400))
    current = np.exp(generator.uniform(np.log(1), np.log(500), 400))
    truth = 3e-4 * width ** 0.6 * length ** -0.4 * current ** 0.45
    noisy = truth * np.exp(generator.normal(0, 0.02, 400))
    coefficient, exponents, worst = fit_monomial({"W": width, "L": length, "I": current}, noisy)
    print(coefficient, exponents, worst)
    assert exponents["W"] == pytest.approx(0.6, abs=0.01)
    assert exponents["L"] == pytest.approx(-0.4, abs=0.01)
    assert exponents["I"] == pytest.approx(0.45, abs=0.01)
    assert coefficient == pytest.approx(3e-4, rel=0.05)
    assert 0.04 < worst < 0.2


def test_fit_reports_the_worst_error():
    print("fitting a curve that no monomial follows")
    current = np.linspace(1, 100, 50)
    width = np.full(50, 4.0) * (1 + 0.5 * (np.arange(50) % 2))
    output = 1 + current
    _, _, worst = fit_monomial({"W": width, "I": current}, output)
    assert worst > 0.1


def test_fit_refuses_too_few_samples():
    with pytest.raises(ValueError):
        fit_monomial({"W": np.array([1.0, 2.0]), "L": np.array([1.0, 3.0])}, np.array([1.0, 2.0]))


def test_stored_fit_becomes_a_monomial_of_program_variables():
    fit = {"coefficient": 2.0, "exponents": {"W": 1.0, "L": -1.0, "I": 0.5}}
    tail = Monomial.variable("I_tail")
    expression = monomial_of(fit, {"W": Monomial.variable("W_pair"), "L": Monomial.variable("L_pair"), "I": 0.5 * tail})
    value = expression.value({"W_pair": 10.0, "L_pair": 0.5, "I_tail": 200.0})
    assert value == pytest.approx(2.0 * 10 / 0.5 * 100 ** 0.5)


def test_condensed_monomial_touches_and_stays_below():
    print("condensing x + 2 y at (1, 3)")
    x = Monomial.variable("x")
    y = Monomial.variable("y")
    posynomial = x + 2 * y
    point = {"x": 1.0, "y": 3.0}
    lower = condense(posynomial, point)
    assert lower.value(point) == pytest.approx(posynomial.value(point))
    for other in ({"x": 2.0, "y": 1.0}, {"x": 0.1, "y": 10.0}, {"x": 5.0, "y": 0.2}):
        assert lower.value(other) <= posynomial.value(other) * (1 + 1e-12)


def test_two_terms_follow_a_steep_and_a_gentle_fall():
    print("fitting 2e-3 L**-6 + 0.05 L**-1 W**-0.2 over the slope grid, which one monomial misses by far")
    grid = [(w, l, i) for w in (4.0, 16.0, 64.0) for l in (0.5, 0.75, 1.0, 1.5) for i in (5.0, 20.0, 80.0)]
    inputs = {"W": [w for w, _, _ in grid], "L": [l for _, l, _ in grid], "I": [i for _, _, i in grid]}
    output = [2e-3 * l ** -6 + 0.05 * l ** -1 * w ** -0.2 for w, l, _ in grid]
    _, _, single = fit_monomial(inputs, output)
    terms, worst = fit_two_terms(inputs, output, "L")
    assert single > 0.2 and worst < 0.01
    point = {"W": Monomial(16.0), "L": Monomial(0.5), "I": Monomial(20.0)}
    value = monomial_of({"terms": terms}, point).value({})
    assert value == pytest.approx(2e-3 * 0.5 ** -6 + 0.05 / 0.5 * 16.0 ** -0.2, rel=0.01)
