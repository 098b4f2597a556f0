"""Geometric-program solver: known optima, sensitivities, infeasibility."""

import math

import pytest

from sizer.gp import GeometricProgram, InfeasibleError
from sizer.posynomial import Monomial

x = Monomial.variable("x")
y = Monomial.variable("y")
z = Monomial.variable("z")


def box(surface):
    """Largest box of a given surface: a cube of volume (surface/6)^1.5."""
    program = GeometricProgram(1 / (x * y * z))
    program.add("surface", 2 * (x * y) + 2 * (y * z) + 2 * (x * z), surface)
    for variable, name in ((x, "x"), (y, "y"), (z, "z")):
        program.add(f"{name} at most 100", variable, 100)
        program.add(f"{name} at least 0.01", 0.01 / variable, bound_on_left=True)
    return program


def amplifier_like(gain, bandwidth, area):
    """A small program with several binding rows and no closed-form optimum."""
    power = x + 2 * y
    program = GeometricProgram(power)
    program.add("gain", gain * (z * x ** -0.5 + y ** -1 * z ** 0.3), bound_on_left=True)
    program.add("bandwidth", bandwidth * (z * x ** -1 + 0.2 * y ** -0.5), bound_on_left=True)
    program.add("area", z ** -1 + 0.5 * x * y ** 0.2, area)
    for variable, name in ((x, "x"), (y, "y"), (z, "z")):
        program.add(f"{name} at most 1000", variable, 1000)
        program.add(f"{name} at least 0.001", 0.001 / variable, bound_on_left=True)
    return program


def test_sum_with_product_floor():
    print("solving min x + y with x y >= 1")
    program = GeometricProgram(x + y)
    program.add("product", 1 / (x * y), bound_on_left=True)
    program.add("x at most 10", x, 10)
    program.add("y at most 10", y, 10)
    solution = program.solve()
    assert solution.objective == pytest.approx(2.0, rel=1e-6)
    assert solution.point["x"] == pytest.approx(1.0, rel=1e-4)
    assert solution.point["y"] == pytest.approx(1.0, rel=1e-4)
    assert solution.sensitivity("product") == pytest.approx(0.5, rel=1e-3)
    assert solution.duals["x at most 10"] < 1e-6


def test_box_is_a_cube():
    print("solving the largest box of surface 24")
    solution = box(24.0).solve()
    assert solution.objective == pytest.approx(1 / 8, rel=1e-6)
    for name in "xyz":
        assert solution.point[name] == pytest.approx(2.0, rel=1e-4)
    assert solution.sensitivity("surface") == pytest.approx(-1.5, rel=1e-3)
    assert solution.binding("surface")
    assert not solution.binding("x at most 100")


def perturbed(name, factor):
    gain, bandwidth, area = 5.0, 6.2, 20.0
    if name == "gain":
        gain *= factor
    elif name == "bandwidth":
        bandwidth *= factor
    else:
        area *= factor
    return amplifier_like(gain, bandwidth, area).solve()


@pytest.mark.parametrize("name", ["gain", "bandwidth", "area"])
def test_sensitivity_matches_a_perturbed_bound(name):
    print(f"perturbing the bound of {name} by 0.2 percent either way")
    base = amplifier_like(5.0, 6.2, 20.0).solve()
    sensitivity = base.sensitivity(name)
    step = 0.002
    up = perturbed(name, math.exp(step))
    down = perturbed(name, math.exp(-step))
    slope = (math.log(up.objective) - math.log(down.objective)) / (2 * step)
    print(f"{name}: dual {base.duals[name]:.5f}, sensitivity {sensitivity:.5f}, slope {slope:.5f}")
    assert abs(sensitivity) > 0.2
    assert slope == pytest.approx(sensitivity, rel=0.01)


def test_infeasible_names_its_blocking_constraints():
    print("solving a program with x >= 2 and x <= 1")
    program = GeometricProgram(x + y)
    program.add("x at least 2", 2 / x, bound_on_left=True)
    program.add("x at most 1", x, 1)
    program.add("y at least 0.1", 0.1 / y, bound_on_left=True)
    program.add("y at most 10", y, 10)
    with pytest.raises(InfeasibleError) as caught:
        program.solve()
    names = [name for name, _ in caught.value.blocking]
    print(caught.value)
    assert set(names) == {"x at least 2", "x at most 1"}
    assert caught.value.excess == pytest.approx(math.log(2) / 2, rel=1e-3)
    assert "infeasible specification" in str(caught.value)
