"""The sizer's search for the lowest noise bound"""

import math

import pytest

from sizer import size
from sizer.gp import InfeasibleError


def test_held_bound_is_a_whole_step_above_the_lowest():
    print("holding 126 for 125.69, keeping 128 for 126.5, leaving 128 for 125.69 and for 128.3")
    assert size.held_noise(125.69) == 126
    assert size.held_noise(126.0) == 126
    assert size.held_noise(126.5, 128) == 128
    assert size.held_noise(125.69, 128) == 126
    assert size.held_noise(128.3, 128) == 129


class FakeFigures:
    def __init__(self, program, point):
        pass

    def noise_v(self):
        return 150e-9


def fake_program(threshold_nv):
    """A program that holds every noise bound at or above threshold_nv and misses below in proportion."""
    def solve_power(fits, table, specification, tracking=None, excess=None, ratio=None):
        bound = specification.noise_v * 1e9
        if specification.with_noise and bound < threshold_nv:
            raise InfeasibleError([("noise at tt", 1.0)], math.log(threshold_nv / bound))
        return "program", type("Solution", (), {"point": {}})(), 1
    return solve_power


@pytest.mark.parametrize("threshold", [87.3, 131.7])
def test_bisection_finds_the_threshold(monkeypatch, threshold):
    print(f"bisecting a program that holds noise from {threshold} nV/rtHz")
    monkeypatch.setattr(size, "solve_power", fake_program(threshold))
    monkeypatch.setattr(size, "Figures", FakeFigures)
    lowest, missed, steps = size.lowest_noise(None, {}, size.Specification(), {}, {}, {})
    assert threshold <= lowest <= threshold * (1 + size.NOISE_RESOLUTION)
    assert missed is not None and missed.excess == pytest.approx(math.log(threshold / 60))
    assert steps[0]["bound_nv"] == 60 and not steps[0]["feasible"]
    assert all(step["feasible"] == (step["bound_nv"] >= threshold) for step in steps)


def test_specification_bound_held_ends_the_search(monkeypatch):
    print("a program that holds 60 nV/rtHz stops at the specification's bound")
    monkeypatch.setattr(size, "solve_power", fake_program(50.0))
    monkeypatch.setattr(size, "Figures", FakeFigures)
    lowest, missed, steps = size.lowest_noise(None, {}, size.Specification(), {}, {}, {})
    assert lowest == 60 and missed is None and len(steps) == 1
