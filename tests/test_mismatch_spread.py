# Tests of the DC gain spread from capacitor mismatch on the charge model

import math
from dataclasses import replace

import numpy as np
import pytest

import mismatch_spread
from read_netlist import read_network
from read_netlist_fd import read_network_fd


def exact(units, generator):
    """A draw with no mismatch."""
    return float(units)


def scaled(network, name, factor):
    """The network with one branch's units scaled."""
    return replace(network, branches=tuple(replace(branch, units=branch.units * factor) if branch.name == name
                                           else branch for branch in network.branches))


def test_fd_network_reads_both_sides():
    print("mismatch_spread test: the fully differential netlist gives two sides of 5-unit input and feedback branches")
    network = read_network_fd().network
    units = {branch.name: branch.units for branch in network.branches}
    assert units["input_p"] == units["input_n"] == mismatch_spread.RATIO_UNITS
    assert units["feedback_p"] == units["feedback_n"] == mismatch_spread.RATIO_UNITS
    assert len(network.integrators) == 4
    assert mismatch_spread.differential_gain_db(network) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("fd", [False, True])
def test_no_mismatch_gives_zero_spread(fd):
    print(f"mismatch_spread test: draws without mismatch read exactly 0 dB ({'fully differential' if fd else 'single-ended'})")
    if fd:
        gains = mismatch_spread.spread(read_network_fd().network, draws=3, gain=mismatch_spread.differential_gain_db,
                                       draw=exact)
    else:
        gains = mismatch_spread.spread(read_network().network, draws=3, draw=exact)
    assert np.all(np.abs(gains) < 1e-12)


@pytest.mark.parametrize("branch,expected", [("input_p", 1.005), ("input_n", 1.005), ("feedback_p", (1 / 1.01 + 1) / 2)])
def test_fd_one_side_known_answer(branch, expected):
    print(f"mismatch_spread test: {branch} 1 % large moves the differential gain as the mean of both sides' gains")
    network = scaled(read_network_fd().network, branch, 1.01)
    assert mismatch_spread.differential_gain_db(network) == pytest.approx(20 * math.log10(expected), abs=1e-9)


def test_fd_both_sides_known_answer():
    print("mismatch_spread test: both input branches 1 % large give 20 log10(1.01) dB")
    network = scaled(scaled(read_network_fd().network, "input_p", 1.01), "input_n", 1.01)
    assert mismatch_spread.differential_gain_db(network) == pytest.approx(20 * math.log10(1.01), abs=1e-9)


def test_ratio_alone_known_answer():
    print("mismatch_spread test: the ratio alone gives sigma sqrt(2/5) a side, and over sqrt(2) more for two sides")
    sigma = mismatch_spread.UNIT_SIGMA
    assert mismatch_spread.ratio_alone_db(1) == pytest.approx(20 * math.log10(1 + sigma * math.sqrt(0.4)), rel=1e-12)
    assert mismatch_spread.ratio_alone_db(2) == pytest.approx(20 * math.log10(1 + sigma * math.sqrt(0.2)), rel=1e-12)


def test_fd_spread_matches_the_ratio_alone():
    print("mismatch_spread test: 2000 draws of the fully differential filter read the ratio's sigma within 5 %")
    gains = mismatch_spread.spread(read_network_fd().network, draws=2000, gain=mismatch_spread.differential_gain_db)
    assert np.std(gains, ddof=1) == pytest.approx(mismatch_spread.ratio_alone_db(2), rel=0.05)
    assert abs(np.mean(gains)) < 0.001
