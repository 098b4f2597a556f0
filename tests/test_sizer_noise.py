"""Both sizers' search for the lowest noise bound"""

import math

import pytest

from sizer import sizing
from sizer.gp import InfeasibleError
from sizer.ota import Specification
from sizer.ota_fd import FdSpecification


def test_held_bound_is_a_whole_step_above_the_lowest():
    print("holding 126 for 125.69, keeping 128 for 126.5, leaving 128 for 125.69 and for 128.3")
    assert sizing.held_noise(125.69) == 126
    assert sizing.held_noise(126.0) == 126
    assert sizing.held_noise(126.5, 128) == 128
    assert sizing.held_noise(125.69, 128) == 126
    assert sizing.held_noise(128.3, 128) == 129


def fake_solver(threshold_nv):
    """A program that holds every noise bound at or above threshold_nv and misses below in proportion."""
    def solve(specification):
        bound = specification.noise_v * 1e9
        if specification.with_noise and bound < threshold_nv:
            raise InfeasibleError([("noise at tt", 1.0)], math.log(threshold_nv / bound))
        return "program", type("Solution", (), {"point": {}})()
    return solve


def noise_of(program, point):
    return 150e-9


@pytest.mark.parametrize("specification", [Specification(), FdSpecification()], ids=["single-ended", "differential"])
@pytest.mark.parametrize("threshold", [87.3, 131.7])
def test_bisection_finds_the_threshold(threshold, specification):
    print(f"bisecting a program that holds noise from {threshold} nV/rtHz")
    lowest, missed, steps = sizing.lowest_noise(fake_solver(threshold), noise_of, specification)
    assert threshold <= lowest <= threshold * (1 + sizing.NOISE_RESOLUTION)
    assert missed is not None and missed.excess == pytest.approx(math.log(threshold / 60))
    assert steps[0]["bound_nv"] == 60 and not steps[0]["feasible"]
    assert all(step["feasible"] == (step["bound_nv"] >= threshold) for step in steps)


def test_specification_bound_held_ends_the_search():
    print("a program that holds 60 nV/rtHz stops at the specification's bound")
    lowest, missed, steps = sizing.lowest_noise(fake_solver(50.0), noise_of, FdSpecification())
    assert lowest == 60 and missed is None and len(steps) == 1
    record = sizing.noise_record(FdSpecification(), {"bound_nv": 60, "lowest_nv": lowest, "missed": missed})
    assert record["specification_held"] and record["specification_reason"] == "held"
