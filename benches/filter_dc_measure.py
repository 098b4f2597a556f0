"""Filter DC gain from two input levels"""

import math
import sys
from pathlib import Path

import numpy as np

from wrdata import RecordError, read_table, report

RECORDS = (("low", "filter_dc_low.txt"), ("high", "filter_dc_high.txt"))
CLOCK, INPUT, INNER, OUTPUT = "v(clk)", "v(vin)", "v(xdut.v1)", "v(vout)"
LEAST_READINGS = 90
BLOCK_PERIODS = 5
STILL_LIMIT = 1e-4
# The Butterworth's second lobe is 0.19 % of the step that a level starts with, about 1 mV after power-up,
# so a 1 mV band would read on either side of it by chance. 2 mV is 0.2 % of the 1 V input span.
BAND_V = 2e-3


def read_record(path, columns):
    """The named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    names, table = read_table(path, 2)
    if names[0] != "time" or any(name not in names for name in columns):
        raise RecordError(f"{path} has columns {names}, not time and {list(columns)}")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path} has a time column that does not rise")
    return time, {name: table[:, names.index(name)] for name in columns}


def sampling_instants(time, clock):
    """Rising edges of the bench clock at half its swing, where phase 2 ends and the SAR samples vout."""
    low, high = np.min(clock), np.max(clock)
    if high - low < 1.0:
        raise RecordError(f"the clock swings only {high - low:.3f} V")
    middle = (low + high) / 2
    edges = np.nonzero((clock[:-1] < middle) & (clock[1:] >= middle))[0]
    return time[edges] + (middle - clock[edges]) * (time[edges + 1] - time[edges]) / (clock[edges + 1] - clock[edges])


def readings(path, columns):
    time, record = read_record(path, (CLOCK, *columns))
    instants = sampling_instants(time, record[CLOCK])
    return instants, {name: np.interp(instants, time, record[name]) for name in columns}


def settled_level(values, what):
    """Mean of the last block of whole periods, after checking it against the block before."""
    if len(values) < LEAST_READINGS:
        raise RecordError(f"{what} has {len(values)} readings, fewer than {LEAST_READINGS}")
    last = np.mean(values[-BLOCK_PERIODS:])
    before = np.mean(values[-2 * BLOCK_PERIODS:-BLOCK_PERIODS])
    change = abs(last - before) / abs(last)
    if change > STILL_LIMIT:
        raise RecordError(f"{what} is still moving: its last two block means differ by {100 * change:.4f} %")
    return last, change


def start_up(instants, values, level, what):
    """Time from the start of the record, where the supply starts to ramp, after which every reading stays in the band."""
    outside = np.nonzero(np.abs(values - level) > BAND_V)[0]
    if len(outside) == 0:
        return float(instants[0])
    if outside[-1] + 1 >= len(values):
        raise RecordError(f"{what} is {1e3 * (values[-1] - level):+.3f} mV from its level at the last reading")
    return float(instants[outside[-1] + 1])


def measure(folder):
    levels, inner, start = {}, [], {}
    for name, file_name in RECORDS:
        instants, values = readings(Path(folder) / file_name, (INPUT, INNER, OUTPUT))
        print(f"{name} level: {len(instants)} readings from {instants[0] * 1e6:.2f} to {instants[-1] * 1e6:.2f} us")
        source, _ = settled_level(values[INPUT], f"vin at the {name} level")
        output, change = settled_level(values[OUTPUT], f"vout at the {name} level")
        start[name] = start_up(instants, values[OUTPUT], output, f"vout at the {name} level")
        print(f"  vin {source:.6f} V, vout {output:.6f} V, last two block means {100 * change:.5f} % apart")
        print(f"  vout stays within {BAND_V * 1e3:g} mV of its level from {start[name] * 1e6:.2f} us")
        levels[name] = (source, output)
        inner.append(values[INNER])

    step_in = levels["high"][0] - levels["low"][0]
    step_out = levels["high"][1] - levels["low"][1]
    if step_in <= 0:
        raise RecordError(f"the input steps by {step_in:.6f} V from the low to the high level")
    ratio = step_out / step_in
    if ratio <= 0:
        raise RecordError(f"the output steps by {step_out:.6f} V against an input step of {step_in:.6f} V")
    inner = np.concatenate(inner)

    # Output offset: the mean of both settled outputs less vcm, minus the mean of both inputs less vcm.
    # vcm cancels in the difference, so the bench's own vcm needs no reading.
    offset = (levels["low"][1] + levels["high"][1]) / 2 - (levels["low"][0] + levels["high"][0]) / 2
    print(f"output offset {offset * 1e3:+.4f} mV over the mean input")
    return {"gain_db": 20 * math.log10(ratio), "offset_mv": offset * 1e3,
            "v1_max_v": float(np.max(inner)), "v1_min_v": float(np.min(inner)),
            "startup_low_us": start["low"] * 1e6, "startup_high_us": start["high"] * 1e6,
            "startup_us": max(start.values()) * 1e6}


if __name__ == "__main__":
    sys.exit(report("filter_dc_measure", measure))
