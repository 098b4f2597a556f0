"""Timing and levels of the clock generator's phases"""

import sys
from pathlib import Path

import numpy as np

from wrdata import RecordError, read_table, report

RECORD = "clkgen.txt"
SUPPLY, CLOCK = "v(vdd)", "v(clk)"
PHASES = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")
PERIOD_S = 200e-9
MEASURE_FROM_S = 2e-6
LEAST_PERIODS = 8
SUPPLY_STILL_V = 1e-3
LEVEL_GUARD_S = 2e-9


def read_record(path):
    names, table = read_table(path, 100)
    columns = ("time", SUPPLY, CLOCK, *(f"v({phase})" for phase in PHASES))
    if names != list(columns):
        raise RecordError(f"{path} has columns {names}, not {list(columns)}")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path} has a time column that does not rise")
    return time, {name: table[:, index] for index, name in enumerate(columns)}


def crossings(time, signal, level):
    """Interpolated instants where signal passes level upward, and downward."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    instants = time[index] + share * (time[index + 1] - time[index])
    upward = above[index + 1]
    return instants[upward], instants[~upward]


def nearest_gaps(starts, ends):
    """For each instant in starts, the signed time to the nearest instant in ends."""
    if len(ends) < 2:
        raise RecordError("an edge has too few partner edges")
    position = np.clip(np.searchsorted(ends, starts), 1, len(ends) - 1)
    before, after = ends[position - 1], ends[position]
    nearest = np.where(np.abs(before - starts) <= np.abs(after - starts), before, after)
    return nearest - starts


def following_gaps(starts, ends):
    """For each instant in starts, the time to the first instant in ends after it; starts with none are left out."""
    position = np.searchsorted(ends, starts)
    keep = position < len(ends)
    return ends[position[keep]] - starts[keep]


def edge_times(time, signal, low, high):
    """10 to 90 % time of each edge between the rails, the longest rise and the longest fall."""
    ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
    up_ten, down_ten = crossings(time, signal, ten)
    up_ninety, down_ninety = crossings(time, signal, ninety)
    rises = following_gaps(up_ten, up_ninety)
    falls = following_gaps(down_ninety, down_ten)
    if len(rises) == 0 or len(falls) == 0:
        raise RecordError("a phase has no complete edge")
    return float(np.max(rises)), float(np.max(falls))


def levels(time, signal, rises, falls):
    """Highest level while low and lowest level while high, away from the net's own edges."""
    low_most, high_least = -np.inf, np.inf
    for start, stops, pick in ((falls, rises, "low"), (rises, falls, "high")):
        for begin in start:
            later = stops[stops > begin]
            if len(later) == 0:
                continue
            inside = (time > begin + LEVEL_GUARD_S) & (time < later[0] - LEVEL_GUARD_S)
            if not np.any(inside):
                raise RecordError(f"a {pick} interval from {begin * 1e9:.1f} ns is shorter than its guards")
            if pick == "low":
                low_most = max(low_most, float(np.max(signal[inside])))
            else:
                high_least = min(high_least, float(np.min(signal[inside])))
    if not np.isfinite(low_most) or not np.isfinite(high_least):
        raise RecordError("a phase has no complete low or high interval")
    return low_most, high_least


def measure(folder):
    time, record = read_record(Path(folder) / RECORD)
    window = time >= MEASURE_FROM_S
    if time[-1] - MEASURE_FROM_S < LEAST_PERIODS * PERIOD_S:
        raise RecordError(f"the record ends at {time[-1] * 1e6:.3f} us, before {LEAST_PERIODS} periods "
                          f"from {MEASURE_FROM_S * 1e6:g} us")
    time = time[window]
    supply = record[SUPPLY][window]
    if np.ptp(supply) > SUPPLY_STILL_V:
        raise RecordError(f"the supply moves by {np.ptp(supply) * 1e3:.2f} mV in the measured window")
    vdd = float(np.mean(supply))
    half = vdd / 2
    print(f"clkgen: {time[-1] * 1e6 - MEASURE_FROM_S * 1e6:.2f} us from {MEASURE_FROM_S * 1e6:g} us, "
          f"supply {vdd:.4f} V, edges at {half:.4f} V")

    # edges of each phase at half supply
    edges = {}
    for phase in PHASES:
        signal = record[f"v({phase})"][window]
        rises, falls = crossings(time, signal, half)
        if len(rises) < LEAST_PERIODS or len(falls) < LEAST_PERIODS or abs(len(rises) - len(falls)) > 1:
            raise RecordError(f"{phase} has {len(rises)} rising and {len(falls)} falling edges, "
                              f"not one of each in each of at least {LEAST_PERIODS} periods")
        edges[phase] = (rises, falls)

    # non-overlap, from one phase falling to the other rising
    gap_12 = nearest_gaps(edges["p1"][1], edges["p2"][0])
    gap_21 = nearest_gaps(edges["p2"][1], edges["p1"][0])

    # lead of each early phase's fall over its late phase's fall
    lead_1 = nearest_gaps(edges["p1e"][1], edges["p1"][1])
    lead_2 = nearest_gaps(edges["p2e"][1], edges["p2"][1])

    # settling window, from the late phase rising to the early phase falling
    window_1 = following_gaps(edges["p1"][0], edges["p1e"][1])
    window_2 = following_gaps(edges["p2"][0], edges["p2e"][1])

    # crossing of each complement pair, falling true against rising complement and the reverse
    skew = []
    for phase in ("p1", "p1e", "p2", "p2e"):
        rises, falls = edges[phase]
        complement_rises, complement_falls = edges[phase + "b"]
        skew.extend(np.abs(nearest_gaps(falls, complement_rises)))
        skew.extend(np.abs(nearest_gaps(rises, complement_falls)))

    # levels and edges of every phase net
    low_most, high_least, slowest = -np.inf, np.inf, 0.0
    for phase in PHASES:
        signal = record[f"v({phase})"][window]
        low, high = levels(time, signal, *edges[phase])
        rise, fall = edge_times(time, signal, 0.0, vdd)
        print(f"  {phase}: low {low * 1e3:7.2f} mV, high {vdd - high:+.4f} V below vdd, "
              f"edges {rise * 1e9:.3f} ns up, {fall * 1e9:.3f} ns down")
        low_most, high_least, slowest = max(low_most, low), min(high_least, high), max(slowest, rise, fall)

    for name, gaps in (("p1 falling to p2 rising", gap_12), ("p2 falling to p1 rising", gap_21),
                       ("p1e falling before p1", lead_1), ("p2e falling before p2", lead_2),
                       ("p1 rising to p1e falling", window_1), ("p2 rising to p2e falling", window_2)):
        print(f"  {name}: {np.min(gaps) * 1e9:.3f} to {np.max(gaps) * 1e9:.3f} ns over {len(gaps)} edges")

    return {"nonoverlap_ns": float(min(np.min(gap_12), np.min(gap_21))) * 1e9,
            "nonoverlap_12_ns": float(np.min(gap_12)) * 1e9,
            "nonoverlap_21_ns": float(np.min(gap_21)) * 1e9,
            "early_lead_ns": float(min(np.min(lead_1), np.min(lead_2))) * 1e9,
            "early_lead_1_ns": float(np.min(lead_1)) * 1e9,
            "early_lead_2_ns": float(np.min(lead_2)) * 1e9,
            "settle_window_ns": float(min(np.min(window_1), np.min(window_2))) * 1e9,
            "complement_skew_ns": float(np.max(skew)) * 1e9,
            "edge_ns": slowest * 1e9,
            "low_level_mv": low_most * 1e3,
            "high_level_drop_mv": (vdd - high_least) * 1e3}


if __name__ == "__main__":
    sys.exit(report("clkgen_measure", measure))
