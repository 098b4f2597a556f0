"""Fully differential filter DC gain, start-up, common mode and input common-mode rejection"""

import math
import sys
from pathlib import Path

import numpy as np

from filter_dc_measure import read_record, sampling_instants
from wrdata import RecordError, report

RECORD = "filter_fd_dc.txt"
CLOCK, COMMON = "v(clk)", "v(vcm)"
INPUT = ("v(vinp)", "v(vinn)")
FIRST = ("v(xdut.v1p)", "v(xdut.v1n)")
OUTPUT = ("v(voutp)", "v(voutn)")
SUMMING = ("v(xdut.sum1p)", "v(xdut.sum1n)")

# Input levels in the order of the bench: name, differential input and input common mode less vcm
LEVELS = (("low", -1.0, 0.0), ("high", 1.0, 0.0), ("shift_up", 1.0, 0.25), ("shift_down", 1.0, -0.25))
LEAST_READINGS = {"low": 90, "high": 90, "shift_up": 12, "shift_down": 12}
LEVEL_TOLERANCE_V = 0.01
BLOCK_PERIODS = 5
# 0.5 mV between the last two 1 us block means of a +-1 V level bounds the gain's reading error near 0.002 dB,
# a fiftieth of the gain's limit. A tighter check would need levels longer than the Butterworth's 20 us.
STILL_LIMIT_V = 0.5e-3
# The Butterworth's second lobe after a 1 V differential step from power-up is about 1.9 mV, so the
# differential band is 4 mV (0.2 % of the 2 V span, the single-ended bench's share). The common
# mode's own band is 2 mV about its settled level.
DIFFERENTIAL_BAND_V = 4e-3
COMMON_BAND_V = 2e-3
COMMON_LIMIT_V = 30e-3


def differential(record, names):
    return record[names[0]] - record[names[1]]


def common(record, names):
    return (record[names[0]] + record[names[1]]) / 2 - record[COMMON]


def readings(time, record, instants):
    return {name: np.interp(instants, time, values) for name, values in record.items()}


def level_spans(input_difference, input_common):
    """Index range of each input level among the readings, which must follow in the bench's order."""
    spans, after = {}, 0
    for name, difference, shift in LEVELS:
        inside = np.nonzero((np.abs(input_difference - difference) < LEVEL_TOLERANCE_V)
                            & (np.abs(input_common - shift) < LEVEL_TOLERANCE_V))[0]
        inside = inside[inside >= after]
        if len(inside) < LEAST_READINGS[name]:
            raise RecordError(f"the {name} level has {len(inside)} readings after the previous level, "
                              f"fewer than {LEAST_READINGS[name]}")
        if np.any(np.diff(inside) != 1):
            raise RecordError(f"the {name} level's readings are not one unbroken run")
        spans[name] = (int(inside[0]), int(inside[-1]) + 1)
        after = spans[name][1]
    return spans


def still_mean(values, what):
    """Mean of the last block of whole periods, after checking it against the block before."""
    last = float(np.mean(values[-BLOCK_PERIODS:]))
    before = float(np.mean(values[-2 * BLOCK_PERIODS:-BLOCK_PERIODS]))
    if abs(last - before) > STILL_LIMIT_V:
        raise RecordError(f"{what} is still moving: its last two block means differ by {1e3 * (last - before):+.3f} mV")
    return last


def last_exit(instants, outside, what):
    """Instant of the first reading after the last one outside its band."""
    index = np.nonzero(outside)[0]
    if len(index) == 0:
        return float(instants[0])
    if index[-1] + 1 >= len(instants):
        raise RecordError(f"{what} is outside its band at the last reading of the level")
    return float(instants[index[-1] + 1])


def measure(folder):
    columns = (CLOCK, COMMON, *INPUT, *FIRST, *OUTPUT, *SUMMING)
    time, record = read_record(Path(folder) / RECORD, columns)
    sampled = sampling_instants(time, record[CLOCK])
    at_end_of_phase2 = readings(time, record, sampled)
    ends_of_phase1 = sampling_instants(time, -record[CLOCK])
    at_end_of_phase1 = readings(time, record, ends_of_phase1)
    print(f"{len(sampled)} readings from {sampled[0] * 1e6:.2f} to {sampled[-1] * 1e6:.2f} us")

    input_difference = differential(at_end_of_phase2, INPUT)
    output_difference = differential(at_end_of_phase2, OUTPUT)
    output_common = {"v1": common(at_end_of_phase2, FIRST), "vout": common(at_end_of_phase2, OUTPUT)}
    spans = level_spans(input_difference, common(at_end_of_phase2, INPUT))

    # Settled differential levels
    settled = {}
    for name, _, _ in LEVELS:
        first, last = spans[name]
        settled[name] = (still_mean(input_difference[first:last], f"the differential input at the {name} level"),
                         still_mean(output_difference[first:last], f"the differential output at the {name} level"))
        print(f"  {name}: {(last - first)} readings, differential input {settled[name][0]:+.6f} V, "
              f"output {settled[name][1]:+.6f} V")

    # Held output common mode, refused outside the band
    first_settled = {}
    for node, values in output_common.items():
        low_first, low_last = spans["low"]
        first_settled[node] = float(np.mean(values[low_last - BLOCK_PERIODS:low_last]))
        held = float(np.mean(values[spans["high"][1] - BLOCK_PERIODS:spans["high"][1]]))
        print(f"  {node} common mode held {1e3 * held:+.3f} mV from vcm at the end of the high level")
        if abs(held) > COMMON_LIMIT_V:
            raise RecordError(f"{node}'s common mode is held {1e3 * held:+.2f} mV from vcm, outside +-{1e3 * COMMON_LIMIT_V:g} mV")

    # Start-up within the low level, from the start of the supply ramp
    low_end = spans["low"][1]
    outside = np.abs(output_difference[:low_end] - settled["low"][1]) > DIFFERENTIAL_BAND_V
    for node, values in output_common.items():
        outside |= np.abs(values[:low_end] - first_settled[node]) > COMMON_BAND_V
    start_up = last_exit(sampled[:low_end], outside, "the differential output or a common mode")
    print(f"  differential output within {1e3 * DIFFERENTIAL_BAND_V:g} mV and both common modes within "
          f"{1e3 * COMMON_BAND_V:g} mV of their levels from {1e6 * start_up:.2f} us")

    # Output common mode over the settled record, both OTAs
    settled_record = sampled >= start_up
    errors = {node: float(np.max(np.abs(values[settled_record]))) for node, values in output_common.items()}
    worst_node = max(errors, key=errors.get)
    print(f"  largest common-mode error from {1e6 * start_up:.2f} us: v1 {1e3 * errors['v1']:.3f} mV, "
          f"vout {1e3 * errors['vout']:.3f} mV")
    if errors[worst_node] > COMMON_LIMIT_V:
        raise RecordError(f"{worst_node}'s common mode leaves vcm by {1e3 * errors[worst_node]:.2f} mV, "
                          f"outside +-{1e3 * COMMON_LIMIT_V:g} mV")

    # Differential gain and offset
    step_in = settled["high"][0] - settled["low"][0]
    step_out = settled["high"][1] - settled["low"][1]
    if step_in <= 0:
        raise RecordError(f"the differential input steps by {step_in:.6f} V from the low to the high level")
    ratio = step_out / step_in
    if ratio <= 0:
        raise RecordError(f"the differential output steps by {step_out:.6f} V against an input step of {step_in:.6f} V")
    offset = (settled["high"][1] + settled["low"][1]) / 2 - (settled["high"][0] + settled["low"][0]) / 2

    # Input common-mode rejection, against the settled high level
    moves = {name: settled[name][1] - settled["high"][1] for name in ("shift_up", "shift_down")}
    worst_move = max(moves.values(), key=abs)
    summing = {}
    for name in ("shift_up", "shift_down"):
        first, last = spans[name]
        # The first OTA integrates in phase 1, so its input common mode is read at the end of phase 1.
        inside = (ends_of_phase1 > sampled[first]) & (ends_of_phase1 < sampled[last - 1])
        values = (at_end_of_phase1[SUMMING[0]] + at_end_of_phase1[SUMMING[1]])[inside] / 2
        summing[name] = float(np.mean(values[-BLOCK_PERIODS:]))
        print(f"  {name}: differential output moves {1e3 * moves[name]:+.4f} mV, first OTA's input common mode "
              f"{summing[name]:.4f} V")

    return {"gain_db": 20 * math.log10(ratio), "offset_mv": 1e3 * offset, "startup_us": 1e6 * start_up,
            "cm_error_mv": 1e3 * errors[worst_node], "v1_cm_error_mv": 1e3 * errors["v1"],
            "vout_cm_error_mv": 1e3 * errors["vout"],
            "input_cm_move_mv": 1e3 * abs(worst_move), "input_cm_move_up_mv": 1e3 * moves["shift_up"],
            "input_cm_move_down_mv": 1e3 * moves["shift_down"],
            "input1_cm_up_v": summing["shift_up"], "input1_cm_down_v": summing["shift_down"]}


if __name__ == "__main__":
    sys.exit(report("filter_fd_dc_measure", measure))
