"""Tests that the clock generator bench carries the filter's own switches"""

import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "filter"))

from read_netlist import cards, subcircuit  # noqa: E402

PHASE_NETS = {("p1", "p1b"), ("p1e", "p1eb"), ("p2", "p2b"), ("p2e", "p2eb")}


def switch_loads(lines):
    """Number of tgate instances on each (gate, complement) pair, and the far sides of each."""
    counts, ends = Counter(), []
    for words in lines:
        if words[0].startswith("x") and words[-1] == "tgate":
            a, b, gate, complement = words[1:5]
            counts[(gate, complement)] += 1
            ends.append((words[0], a, b))
    return counts, ends


def test_bench_loads_each_phase_with_the_filter_switch_count():
    _, network = subcircuit((ROOT / "cells" / "biquad.spice").read_text(), "biquad_network")
    filter_counts, _ = switch_loads(network)
    bench_counts, _ = switch_loads([card.split() for card in cards((ROOT / "benches" / "clkgen.sp").read_text())])
    print(f"filter: {dict(filter_counts)}")
    print(f"bench:  {dict(bench_counts)}")
    assert set(filter_counts) == PHASE_NETS
    assert bench_counts == filter_counts


def test_bench_switches_sit_between_signal_nodes():
    bench_cards = [card.split() for card in cards((ROOT / "benches" / "clkgen.sp").read_text())]
    _, ends = switch_loads(bench_cards)
    for name, a, b in ends:
        print(f"{name}: {a} to {b}")
        assert a != b
        assert not {a, b} & {"0", "vdd", "vss"}
