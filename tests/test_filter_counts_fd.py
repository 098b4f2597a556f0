"""Tests of the fully differential biquad's capacitor counts, read from its netlist"""

import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "filter"))

import type_units_fd  # noqa: E402
from charge_model import TONES_HZ, poles, responses  # noqa: E402
from charge_model_fd import DESIGN_FD, differential_dc_gains, differential_responses, driven  # noqa: E402
from read_netlist import subcircuit  # noqa: E402
from read_netlist_fd import CMFB, NETLIST, read_network_fd, switch_load  # noqa: E402
from unit_counts import DESIGN  # noqa: E402

SUMMING = {"sum1p", "sum1n", "sum2p", "sum2n"}
DRIVEN = {"v1p", "v1n", "voutp", "voutn", "vcm"}
TGATE_RATED_UNITS = 10
CLOCK_LOAD = {("p1", "p1b"): 16, ("p2", "p2b"): 16, ("p1e", "p1eb"): 6, ("p2e", "p2eb"): 6}


@pytest.fixture(scope="module")
def reading():
    print(f"Reading {NETLIST}")
    return read_network_fd(NETLIST)


def test_dc_gain_is_exactly_one_and_non_inverting(reading):
    gains = differential_dc_gains(reading.network)
    print(f"Differential DC gain {gains['vout']}, v1 {gains['v1']}")
    assert gains["vout"] == 1


def test_common_mode_input_gives_no_differential_output(reading):
    gains = differential_dc_gains(reading.network, mode="common")
    print(f"Common-mode input to the differential outputs: {gains}")
    assert gains["vout"] == 0 and gains["v1"] == 0


def test_same_transfer_function_as_the_single_ended_filter(reading):
    frequencies = [1e3, *TONES_HZ, 1e6, 2.4e6]
    print(f"Differential response against the single-ended one at {frequencies}")
    fully = differential_responses(reading.network, frequencies)
    single = responses(DESIGN, frequencies)
    for output in ("v1", "vout"):
        assert np.max(np.abs(fully[output] - single[output])) < 1e-12


def test_netlist_is_the_modelled_circuit(reading):
    print("Comparing the netlist's branches and integrators with the fully differential charge model's")

    def key(branch):
        return branch.units, branch.top, branch.bottom

    assert sorted(map(key, reading.network.branches)) == sorted(map(key, DESIGN_FD.branches))
    assert set(reading.network.integrators) == set(DESIGN_FD.integrators)


def test_swapped_input_phases_on_one_side_cancel(reading, tmp_path):
    print("p side input switches swapped between the phases: that side inverts and the differential gain is lost")
    text = NETLIST.read_text()
    swapped = (text.replace("input_bottom_p vinp p2 p2b", "input_bottom_p vinp p1 p1b", 1)
               .replace("input_bottom_p vcm p1 p1b", "input_bottom_p vcm p2 p2b", 1))
    assert swapped != text
    (tmp_path / "biquad_fd.spice").write_text(swapped)
    gains = differential_dc_gains(read_network_fd(tmp_path / "biquad_fd.spice").network)
    print(f"reads {gains['vout']}")
    assert gains["vout"] == 0


def test_crossed_coupling_is_unstable(tmp_path):
    print("v1p and v1n crossed into the second stage's coupling branches, which turns the outer loop positive")
    text = NETLIST.read_text()
    crossed = (text.replace("coupling_bottom_p v1p p1", "coupling_bottom_p v1x p1", 1)
               .replace("coupling_bottom_n v1n p1", "coupling_bottom_n v1p p1", 1)
               .replace("coupling_bottom_p v1x p1", "coupling_bottom_p v1n p1", 1))
    assert crossed != text
    (tmp_path / "biquad_fd.spice").write_text(crossed)
    network = read_network_fd(tmp_path / "biquad_fd.spice").network
    largest = max(abs(pole) for pole in poles(driven(network, "p")))
    print(f"largest pole magnitude {largest:.4f}")
    assert largest > 1


def test_summing_side_switches_open_early(reading):
    print("Top plates on early phases, bottom plates on late phases")
    for name, (top_switches, bottom_switches) in reading.branch_switches.items():
        assert all(switch.timing == "early" for switch in top_switches), name
        assert all(switch.timing == "late" for switch in bottom_switches), name


def test_bottom_plates_on_driven_nodes(reading):
    print("No bottom plate on a summing node")
    for branch in reading.network.branches:
        assert not set(branch.bottom) & SUMMING, branch.name
        assert set(branch.top) <= SUMMING | {"vcm"}, branch.name


def test_switch_strength(reading):
    print(f"At most {TGATE_RATED_UNITS} units behind each parallel tgate")
    for name, (top_switches, bottom_switches) in reading.branch_switches.items():
        for group in (top_switches, bottom_switches):
            for phase in (1, 2):
                parallel = [switch for switch in group if switch.phase == phase]
                ends = {end for switch in parallel for end in switch.ends}
                load = sum(units for (top, bottom), units in reading.units.items() if top in ends or bottom in ends
                           if top not in DRIVEN)
                assert load <= TGATE_RATED_UNITS * len(parallel), (name, phase, load, len(parallel))


def test_clock_load_with_the_cmfbs():
    _, lines = subcircuit(NETLIST.read_text(), "biquad_fd_network")
    counts = switch_load(lines, {"cmfb": subcircuit(CMFB.read_text(), "cmfb")})
    print(f"tgates on each phase, those inside cmfb included: {dict(counts)}")
    assert dict(counts) == CLOCK_LOAD


def test_fixed_loads_and_decoupling(reading):
    load = tomllib.loads((ROOT / "sizer" / "ota_sizes.toml").read_text())["load"]["units"]
    print(f"Fixed loads of the single-ended top level's {load} units on every OTA output, decoupling on vcm")
    for node in ("v1p", "v1n", "voutp", "voutn"):
        assert reading.units[(node, "vss")] == load, node
    assert reading.units[("vcm", "vss")] >= 40


def test_typed_lines_are_current():
    print("Unit capacitor lines as filter/type_units_fd.py types them")
    text = NETLIST.read_text()
    assert type_units_fd.replaced(text) == text
