"""Tests that the fully differential clock generator bench carries the filter's own switches"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "filter"))

from read_netlist import cards, subcircuit  # noqa: E402
from read_netlist_fd import switch_load  # noqa: E402

BENCH = ROOT / "benches" / "clkgen_fd.sp"
CMFB = {"cmfb": subcircuit((ROOT / "cells" / "cmfb.spice").read_text(), "cmfb")}
RATED = {("p1", "p1b"): 16, ("p2", "p2b"): 16, ("p1e", "p1eb"): 6, ("p2e", "p2eb"): 6}


def bench_cards():
    return [card.split() for card in cards(BENCH.read_text())]


def test_bench_loads_each_phase_with_the_filter_switch_count():
    _, network = subcircuit((ROOT / "cells" / "biquad_fd.spice").read_text(), "biquad_fd_network")
    filter_counts = switch_load(network, CMFB)
    bench_counts = switch_load(bench_cards(), CMFB)
    print(f"filter, cmfb included: {dict(filter_counts)}")
    print(f"bench, cmfb included:  {dict(bench_counts)}")
    assert dict(filter_counts) == RATED
    assert bench_counts == filter_counts


def test_cmfb_switches_are_counted():
    print("The bench without its two cmfb instances misses 8 switches on each late phase")
    without = [words for words in bench_cards() if words[-1] != "cmfb"]
    counts = switch_load(without, CMFB)
    assert counts[("p1", "p1b")] == RATED[("p1", "p1b")] - 8
    assert counts[("p2", "p2b")] == RATED[("p2", "p2b")] - 8


def test_bench_switches_sit_between_signal_nodes():
    for words in bench_cards():
        if words[0].startswith("x") and words[-1] == "tgate":
            print(f"{words[0]}: {words[1]} to {words[2]}")
            assert words[1] != words[2]
            assert not {words[1], words[2]} & {"0", "vdd", "vss"}
