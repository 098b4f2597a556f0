"""Tests of the biquad's capacitor counts, read from its netlist"""

import cmath
import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "filter"))

import type_units  # noqa: E402
from charge_model import (POLE_HZ, POLE_Q, dc_gains, peak_ratio, pole_frequency_and_q,  # noqa: E402
                          responses)
from read_netlist import read_network  # noqa: E402
from unit_counts import DESIGN  # noqa: E402

NETLIST = ROOT / "cells" / "biquad.spice"
SUMMING = {"sum1", "sum2"}
TGATE_RATED_UNITS = 10


@pytest.fixture(scope="module")
def reading():
    print(f"Reading {NETLIST}")
    return read_network(NETLIST)


def test_pole_frequency_and_q(reading):
    pole_hz, q = pole_frequency_and_q(reading.network)
    print(f"f0 {pole_hz / 1e3:.3f} kHz, Q {q:.4f}")
    assert abs(pole_hz / POLE_HZ - 1) <= 0.003
    assert abs(q / POLE_Q - 1) <= 0.01


def test_dc_gain_is_exactly_one_and_non_inverting(reading):
    gain = dc_gains(reading.network)["vout"]
    print(f"DC gain {gain}")
    assert gain > 0
    assert gain == 1


def test_inner_peak(reading):
    ratio = peak_ratio(reading.network)
    print(f"v1 peaks at {ratio:.3f} times vout's peak")
    assert ratio <= 1.15


def test_netlist_is_the_modelled_circuit(reading):
    print("Comparing the netlist's branches with the charge model's")

    def key(branch):
        return branch.units, branch.top, branch.bottom

    assert sorted(map(key, reading.network.branches)) == sorted(map(key, DESIGN.branches))
    assert reading.network.integrators == DESIGN.integrators


def test_model_against_closed_form():
    print("Charge model against the hand-derived transfer function at 10, 100 and 1000 kHz")
    units = {branch.name: branch.units for branch in DESIGN.branches}
    array = DESIGN.integrators[0].units
    for frequency in (10e3, 100e3, 1e6):
        z = cmath.exp(2j * math.pi * frequency / 5e6)
        denominator = (array * (array + units["damping"]) * z ** 2
                       - (array * (2 * array + units["damping"]) - units["coupling"] * units["feedback"]) * z
                       + array ** 2)
        expected = units["coupling"] * units["input"] * z / denominator
        assert abs(responses(DESIGN, [frequency])["vout"][0] - expected) < 1e-12


def test_swapped_input_phases_invert(reading, tmp_path):
    print("Input switches swapped between the phases, which makes the filter inverting")
    text = NETLIST.read_text()
    swapped = (text.replace("input_bottom vin p2 p2b", "input_bottom vin p1 p1b", 1)
               .replace("input_bottom vcm p1 p1b", "input_bottom vcm p2 p2b", 1))
    assert swapped != text
    (tmp_path / "biquad.spice").write_text(swapped)
    assert dc_gains(read_network(tmp_path / "biquad.spice").network)["vout"] == -1


def test_summing_side_switches_open_early(reading):
    print("Top plates on early phases, bottom plates on late phases")
    for name, (top_switches, bottom_switches) in reading.branch_switches.items():
        assert all(switch.timing == "early" for switch in top_switches), name
        assert all(switch.timing == "late" for switch in bottom_switches), name


def test_bottom_plates_on_driven_nodes(reading):
    print("No bottom plate on a summing node or on a switched top plate")
    tops = {top for top, _ in reading.units}
    for top, bottom in reading.units:
        assert bottom not in SUMMING and bottom not in tops - {"v1", "vout", "vcm"}, (top, bottom)
    for branch in reading.network.branches:
        assert not set(branch.bottom) & SUMMING, branch.name


def test_switch_strength(reading):
    print(f"At most {TGATE_RATED_UNITS} units behind each parallel tgate")
    for name, (top_switches, bottom_switches) in reading.branch_switches.items():
        for group in (top_switches, bottom_switches):
            for phase in (1, 2):
                parallel = [switch for switch in group if switch.phase == phase]
                ends = {end for switch in parallel for end in switch.ends}
                load = sum(units for (top, bottom), units in reading.units.items() if top in ends or bottom in ends
                           if top not in ("v1", "vout", "vcm"))
                assert load <= TGATE_RATED_UNITS * len(parallel), (name, phase, load, len(parallel))


def test_fixed_loads_and_decoupling(reading):
    load = tomllib.loads((ROOT / "sizer" / "ota_sizes.toml").read_text())["load"]["units"]
    print(f"Fixed loads of the sizer's {load} units on v1 and vout, decoupling on vcm")
    assert reading.units[("v1", "vss")] == load
    assert reading.units[("vout", "vss")] == load
    assert reading.units[("vcm", "vss")] >= 40


def test_typed_lines_are_current():
    print("Unit capacitor lines as filter/type_units.py types them")
    text = NETLIST.read_text()
    assert type_units.replaced(text) == text
