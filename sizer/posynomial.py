"""Monomials and posynomials of named positive variables."""

import math


class Monomial:
    """c * prod(x_i ** a_i) with c > 0."""

    def __init__(self, coefficient=1.0, exponents=None):
        if not coefficient > 0 or not math.isfinite(coefficient):
            raise ValueError(f"monomial coefficient must be positive and finite, got {coefficient}")
        self.coefficient = float(coefficient)
        self.exponents = {name: float(power) for name, power in (exponents or {}).items() if power != 0}

    @classmethod
    def variable(cls, name):
        return cls(1.0, {name: 1.0})

    def __mul__(self, other):
        if isinstance(other, Posynomial):
            return other * self
        if isinstance(other, Monomial):
            exponents = dict(self.exponents)
            for name, power in other.exponents.items():
                exponents[name] = exponents.get(name, 0.0) + power
            return Monomial(self.coefficient * other.coefficient, exponents)
        return Monomial(self.coefficient * float(other), self.exponents)

    __rmul__ = __mul__

    def __truediv__(self, other):
        if isinstance(other, Monomial):
            return self * other ** -1
        if isinstance(other, Posynomial):
            raise TypeError("division by a posynomial is not a posynomial")
        return Monomial(self.coefficient / float(other), self.exponents)

    def __rtruediv__(self, other):
        return Monomial(float(other), {}) * self ** -1

    def __pow__(self, power):
        return Monomial(self.coefficient ** power, {name: value * power for name, value in self.exponents.items()})

    def __add__(self, other):
        return Posynomial([self]) + other

    __radd__ = __add__

    def value(self, point):
        result = self.coefficient
        for name, power in self.exponents.items():
            result *= point[name] ** power
        return result

    def variables(self):
        return set(self.exponents)


class Posynomial:
    """A sum of monomials."""

    def __init__(self, terms):
        self.terms = list(terms)
        if not self.terms:
            raise ValueError("a posynomial needs at least one term")

    def __add__(self, other):
        if isinstance(other, Posynomial):
            return Posynomial(self.terms + other.terms)
        if isinstance(other, Monomial):
            return Posynomial(self.terms + [other])
        if float(other) == 0:
            return Posynomial(self.terms)
        return Posynomial(self.terms + [Monomial(float(other))])

    __radd__ = __add__

    def __mul__(self, other):
        if isinstance(other, Posynomial):
            return Posynomial([a * b for a in self.terms for b in other.terms])
        return Posynomial([term * other for term in self.terms])

    __rmul__ = __mul__

    def __truediv__(self, other):
        if isinstance(other, Posynomial):
            if len(other.terms) != 1:
                raise TypeError("division by a posynomial is not a posynomial")
            other = other.terms[0]
        return Posynomial([term / other for term in self.terms])

    def value(self, point):
        return sum(term.value(point) for term in self.terms)

    def variables(self):
        names = set()
        for term in self.terms:
            names |= term.variables()
        return names


def as_posynomial(expression):
    if isinstance(expression, Posynomial):
        return expression
    if isinstance(expression, Monomial):
        return Posynomial([expression])
    return Posynomial([Monomial(float(expression))])


def as_monomial(expression):
    if isinstance(expression, Monomial):
        return expression
    if isinstance(expression, Posynomial) and len(expression.terms) == 1:
        return expression.terms[0]
    if isinstance(expression, (int, float)):
        return Monomial(float(expression))
    raise TypeError("expected a monomial")


def condense(expression, point):
    """Monomial that touches a posynomial at point and lies below it everywhere (AM-GM)."""
    terms = as_posynomial(expression).terms
    values = [term.value(point) for term in terms]
    total = sum(values)
    result = Monomial(1.0)
    for term, value in zip(terms, values):
        weight = value / total
        result = result * (term / weight) ** weight
    return result
