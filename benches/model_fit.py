"""Parameters of the filter's real-number model"""

import math
import re
import sys
from collections import Counter
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "filter"))

from read_netlist import cards, read_network, subcircuit, unit_groups  # noqa: E402

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SUMMING, OUTPUT = ("inn", "cp"), ("out", "cn")
LEAST_SWING_V = 0.9
LEAST_GAIN = 1.0
GAIN_WINDOW_V = 0.05
TRANSFER_POINTS = 121
SLEW_SHARE = 0.75
LEAST_SLEW_SHARE = 0.4
EXPONENTIAL_BAND = (0.05, 0.002)
LEAST_EXPONENTIAL_POINTS = 8
LEAST_LINEARITY = 0.995
PARAMETER_NAMES = (
    "unit_capacitance_ff", "input_units", "feedback_units", "coupling_units", "damping_units",
    "first_array_units", "second_array_units", "first_load_units", "second_load_units", "array_extra_ff",
    "summing_node_ff", "output_node_ff", "sar_load_ff", "transconductance_us", "slew_current_ua",
    "settle_window_ns")


class FitError(Exception):
    pass


def spice_number(text):
    """A SPICE value with its scale suffix, such as 20f, 1.5e-14 or 1meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise FitError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def ota_netlist(path):
    """Array units and every plain capacitor of the ota subcircuit in a netlist, in farads."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    try:
        _, lines = subcircuit(text, "ota")
        array = unit_groups(lines, "ota")[("cp", "cn")]
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    capacitors = []
    for words in lines:
        if words[0].startswith("c") and len(words) >= 4:
            capacitors.append((words[1], words[2], spice_number(words[3])))
    if array == 0:
        raise FitError(f"{path}: the ota subcircuit has no unit between cp and cn")
    return array, capacitors


def plate_couplings(capacitors):
    """Extracted couplings of the core's port nets in femtofarads, grouped as the level above sees them.

    The level above ties cp to inn and cn to out. A coupling across the two sides adds to the array, and one from a
    plate to any other net adds to the summing node or the output node. The AC run of the core holds cp and cn at
    vcm, so its inn and out currents also carry their couplings to the held port nets, which are returned apart."""
    held = {"inn": {"out", "cn", "cp"}, "out": {"inn", "cp", "cn"}}
    result = Counter({"array_extra": 0.0, "cp_other": 0.0, "cn_other": 0.0, "inn_held": 0.0, "out_held": 0.0})
    for first, second, farads in capacitors:
        femtofarads = farads * 1e15
        for near, far in ((first, second), (second, first)):
            if near in held and far in held[near]:
                result[f"{near}_held"] += femtofarads
        nets = {first, second}
        if nets & set(SUMMING) and nets & set(OUTPUT):
            result["array_extra"] += femtofarads
        elif "cp" in nets and not nets <= set(SUMMING):
            result["cp_other"] += femtofarads
        elif "cn" in nets and not nets <= set(OUTPUT):
            result["cn_other"] += femtofarads
    return result


def wire_capacitances(path):
    """Estimated wire loads (cparasitic) of the biquad network, in femtofarads by net."""
    text = Path(path).read_text()
    try:
        _, lines = subcircuit(text, "biquad_network")
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    wires = Counter()
    for words in lines:
        if len(words) > 3 and words[3] == "cparasitic":
            settings = dict(word.split("=", 1) for word in words if "=" in word)
            if "c" not in settings:
                raise FitError(f"{path}: {' '.join(words)} has no c=")
            wires[words[1]] += spice_number(settings["c"]) * 1e15
    return wires


def filter_counts(biquad_path, netlist_path):
    """Unit counts of the switched branches, arrays and fixed loads, as cells/biquad.spice and the netlist hold them."""
    try:
        reading = read_network(biquad_path, netlist_path)
    except ValueError as error:
        raise FitError(f"{biquad_path}: {error}") from None
    branches = {branch.name: branch.units for branch in reading.network.branches}
    missing = {"input", "feedback", "coupling", "damping"} - set(branches)
    if missing:
        raise FitError(f"{biquad_path} has no {', '.join(sorted(missing))} branch")
    integrators = reading.network.integrators
    if len(integrators) != 2:
        raise FitError(f"{biquad_path} has {len(integrators)} integrators, not two")
    loads = {}
    for integrator in integrators:
        loads[integrator.output] = reading.units.get((integrator.output, "vss"), 0)
    if not all(loads.values()):
        raise FitError(f"{biquad_path}: an integrator output has no fixed load: {loads}")
    return {
        "input_units": branches["input"], "feedback_units": branches["feedback"],
        "coupling_units": branches["coupling"], "damping_units": branches["damping"],
        "first_array_units": integrators[0].units, "second_array_units": integrators[1].units,
        "first_load_units": loads[integrators[0].output], "second_load_units": loads[integrators[1].output],
        "summing_nets": (integrators[0].summing, integrators[1].summing),
        "output_nets": (integrators[0].output, integrators[1].output),
    }


def top_plate_nets(biquad_path, summing):
    """Nets that a summing node's switches connect to it, the switched top plates."""
    _, lines = subcircuit(Path(biquad_path).read_text(), "biquad_network")
    nets = set()
    for words in lines:
        if words[-1] == "tgate" and summing in words[1:3]:
            nets.add(words[2] if words[1] == summing else words[1])
    return nets


def transfer_table(common, summing, output, vcm, points=TRANSFER_POINTS):
    """Input error against output from the DC sweep of the OTA in its loop, and the gain at vcm in dB.

    The table keeps the stretch around vcm where the small-signal gain stays at least LEAST_GAIN, so that it ends
    where the output stops moving, and it must reach LEAST_SWING_V on both sides of vcm."""
    error = np.asarray(common) - np.asarray(summing)
    relative = np.asarray(output) - vcm
    if len(error) < 10:
        raise FitError(f"the transfer sweep has {len(error)} points")
    order = np.argsort(error)
    error, relative = error[order], relative[order]
    if np.any(np.diff(error) <= 0):
        raise FitError("two points of the transfer sweep have the same input error")
    gain = np.diff(relative) / np.diff(error)

    # widest stretch around vcm with gain of at least LEAST_GAIN
    centre = int(np.argmin(np.abs(relative)))
    low = min(centre, len(gain) - 1)
    if gain[low] < LEAST_GAIN:
        raise FitError(f"the OTA's gain at vcm is {gain[low]:.3g}")
    while low > 0 and gain[low - 1] >= LEAST_GAIN:
        low -= 1
    high = low
    while high < len(gain) - 1 and gain[high + 1] >= LEAST_GAIN:
        high += 1
    error, relative = error[low:high + 2], relative[low:high + 2]
    if relative[0] > -LEAST_SWING_V or relative[-1] < LEAST_SWING_V:
        raise FitError(f"the OTA moves only from {relative[0]:+.3f} to {relative[-1]:+.3f} V about vcm, "
                       f"short of +-{LEAST_SWING_V} V")

    # gain at vcm from a line over a small window
    window = np.abs(relative) <= GAIN_WINDOW_V
    if np.count_nonzero(window) < 3:
        raise FitError("the sweep has fewer than three points near vcm")
    slope = np.polyfit(error[window], relative[window], 1)[0]
    if slope <= 0:
        raise FitError(f"the gain at vcm is {slope:.3g}")

    # even steps of the output
    levels = np.linspace(relative[0], relative[-1], points)
    table = np.column_stack([np.interp(levels, relative, error), levels])
    return table, 20 * math.log10(slope), (relative[0], relative[-1])


def step_segments(time, output, start, end, guard=10e-9, average=20e-9):
    """Initial and final level of a held phase's step, and the record inside it."""
    final = (time >= end - guard - average) & (time <= end - guard)
    initial = (time >= start - 2 * guard) & (time <= start - guard)
    if np.count_nonzero(final) < 2 or np.count_nonzero(initial) < 2:
        raise FitError(f"too few points around the phase from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    inside = (time >= start) & (time <= end - guard)
    return float(np.mean(output[initial])), float(np.mean(output[final])), time[inside], output[inside]


def slew_and_time_constant(time, output, start, end):
    """Slope of the slewing part in V/s and time constant of the exponential part in s, for one held step.

    The slewing part is the stretch around the steepest slope where the slope stays within SLEW_SHARE of it. It
    must cover at least LEAST_SLEW_SHARE of the step. The exponential part is a straight line through the log of the
    remaining error between EXPONENTIAL_BAND's shares of the step."""
    initial, final, inside_time, inside = step_segments(time, output, start, end)
    step = final - initial
    if abs(step) < 0.1:
        raise FitError(f"the step from {start * 1e9:.1f} ns is only {step:.4f} V")
    slope = np.gradient(inside, inside_time) * math.copysign(1, step)
    steepest = int(np.argmax(slope))
    if slope[steepest] <= 0:
        raise FitError(f"the output never moves toward its final level after {start * 1e9:.1f} ns")
    first = last = steepest
    while first > 0 and slope[first - 1] >= SLEW_SHARE * slope[steepest]:
        first -= 1
    while last < len(slope) - 1 and slope[last + 1] >= SLEW_SHARE * slope[steepest]:
        last += 1
    covered = abs(inside[last] - inside[first]) / abs(step)
    if covered < LEAST_SLEW_SHARE or last - first < 3:
        raise FitError(f"no slewing part in the step from {start * 1e9:.1f} ns: the steepest slope holds over "
                       f"{100 * covered:.1f} % of the step")
    slew = abs(np.polyfit(inside_time[first:last + 1], inside[first:last + 1], 1)[0])

    # exponential part after the slewing part
    remaining = np.abs(final - inside[last:]) / abs(step)
    tail_time = inside_time[last:]
    band = (remaining <= EXPONENTIAL_BAND[0]) & (remaining >= EXPONENTIAL_BAND[1])
    if np.count_nonzero(band) < LEAST_EXPONENTIAL_POINTS:
        raise FitError(f"no exponential part in the step from {start * 1e9:.1f} ns: {np.count_nonzero(band)} points "
                       f"between {100 * EXPONENTIAL_BAND[1]:g} and {100 * EXPONENTIAL_BAND[0]:g} % of the step")
    band_indices = np.nonzero(band)[0]
    band = slice(band_indices[0], band_indices[-1] + 1)
    logarithm = np.log(np.maximum(remaining[band], 1e-12))
    fit = np.polyfit(tail_time[band], logarithm, 1)
    linearity = np.corrcoef(tail_time[band], logarithm)[0, 1] ** 2
    if fit[0] >= 0 or linearity < LEAST_LINEARITY:
        raise FitError(f"the error after the slewing part from {start * 1e9:.1f} ns is no exponential decay "
                       f"(slope {fit[0]:.3g} /s, r squared {linearity:.4f})")
    return slew, -1 / fit[0], step


def settle_loop(deck_text, array_units, unit_ff, array_extra_ff, input_ff, output_ff):
    """Feedback factor and effective load (fF) of the settle bench's loop in its integrating phase (phase 2).

    The loop's nets are read from the deck: the summing node 'sum', the output 'out', switches on p2 and p2e."""
    lines = [card.split() for card in cards(deck_text) if not card.startswith(".")]
    groups = Counter()
    for words in lines:
        if "cap_cmim" in words:
            groups[(words[1], words[2])] += 1
    conducting = [words for words in lines if words[-1] == "tgate" and words[3] in ("p2", "p2e")]

    def reached(net):
        return {words[2] if words[1] == net else words[1] for words in conducting if net in words[1:3]}

    def units_on(net, exclude=()):
        return sum(count for pair, count in groups.items() if net in pair and not set(pair) & set(exclude))

    sampling_nets = reached("sum")
    sampling = sum(units_on(net) for net in sampling_nets)
    direct = units_on("out")
    switched = sum(units_on(net, exclude=("out",)) for net in reached("out"))
    if sampling == 0 or direct == 0:
        raise FitError(f"the settle deck has {sampling} sampling units and {direct} units on out")
    array = array_units * unit_ff + array_extra_ff
    summing = sampling * unit_ff + input_ff
    load = (direct + switched) * unit_ff + output_ff
    beta = array / (array + summing)
    effective = load + array * summing / (array + summing)
    return {"beta": beta, "effective_ff": effective, "sampling_units": sampling, "load_units": direct + switched}


def crossings(time, signal, level):
    """Interpolated times where signal passes level upward, and downward."""
    above = signal > level
    indices = np.nonzero(above[1:] != above[:-1])[0]
    moments = time[indices] + (level - signal[indices]) * (time[indices + 1] - time[indices]) / (
        signal[indices + 1] - signal[indices])
    rising = above[indices + 1]
    return moments[rising], moments[~rising]


def settle_window(time, phases, vdd):
    """Median time from each late phase rising to its early phase falling, at half supply, by phase."""
    windows = {}
    for name, (late, early) in phases.items():
        late_rising, _ = crossings(time, late, vdd / 2)
        _, early_falling = crossings(time, early, vdd / 2)
        spans = []
        for start in late_rising:
            ends = early_falling[early_falling > start]
            if len(ends):
                spans.append(ends[0] - start)
        if len(spans) < 3:
            raise FitError(f"phase {name} has {len(spans)} whole windows in the record")
        windows[name] = float(np.median(spans))
    return windows


def shortest(windows):
    return min(windows.values())


def write_parameters(path, values, table, command):
    """The model's parameter file: one 'name value' a line, then the transfer table."""
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    lines = [f"# Generated by {command}", "# Model parameters at one corner, from its block runs and netlists"]
    for name in PARAMETER_NAMES:
        value = values[name]
        if not math.isfinite(value) or value < 0:
            raise FitError(f"{name} is {value}")
        lines.append(f"{name} {value:d}" if isinstance(value, int) else f"{name} {value:.6g}")
    lines.append(f"transfer_points {len(table)}")
    for error, output in table:
        lines.append(f"transfer {error:.9e} {output:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")
