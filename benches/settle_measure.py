# Settling time of the settle bench

import os
import sys

import numpy as np

from wrdata import RecordError as MeasureError, read_table

BAND_V = 1e-3
HELD_PHASE_S = 500e-9
FINAL_GUARD_S = 10e-9
FINAL_AVERAGE_S = 20e-9
INITIAL_WINDOW_S = (20e-9, 10e-9)
STEP_RANGE_V = (0.9, 1.1)
DATA_FILE = "settle.txt"


def read_waveforms(path):
    """Time, gate and output columns of the bench's wrdata file."""
    names, data = read_table(path, 100)
    if names[:1] != ["time"] or len(names) != 3:
        raise MeasureError(f"{path} does not start with the header 'time gate output'")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return data[:, 0], data[:, 1], data[:, 2]


def crossings(time, signal, level):
    """Interpolated times where signal passes level, upward and downward."""
    above = signal > level
    rising, falling = [], []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - signal[index]) / (signal[index + 1] - signal[index])
        moment = time[index] + share * (time[index + 1] - time[index])
        (rising if above[index + 1] else falling).append(moment)
    return rising, falling


def held_phases(time, gate):
    """(start, end) of each gate pulse of at least HELD_PHASE_S, at the gate's 50 % points."""
    low, high = float(np.min(gate)), float(np.max(gate))
    if high - low < 1.0:
        raise MeasureError(f"the gate swings only {high - low:.3f} V, so it never switched")
    rising, falling = crossings(time, gate, (low + high) / 2)
    phases = []
    for start in rising:
        ends = [end for end in falling if end > start]
        if ends and ends[0] - start >= HELD_PHASE_S:
            phases.append((start, ends[0]))
    return phases


def settling(time, output, start, end):
    """Time from start to the output's last exit from the band, and the step's size in volts."""
    final_window = (time >= end - FINAL_GUARD_S - FINAL_AVERAGE_S) & (time <= end - FINAL_GUARD_S)
    if np.count_nonzero(final_window) < 2:
        raise MeasureError(f"too few points before the phase ends at {end * 1e9:.1f} ns")
    final = float(np.mean(output[final_window]))
    initial_window = (time >= start - INITIAL_WINDOW_S[0]) & (time <= start - INITIAL_WINDOW_S[1])
    if np.count_nonzero(initial_window) < 2:
        raise MeasureError(f"too few points before the phase starts at {start * 1e9:.1f} ns")
    step = final - float(np.mean(output[initial_window]))

    # last sample outside the band, then where it crosses back in
    inside = (time >= start) & (time <= end - FINAL_GUARD_S)
    indices = np.nonzero(inside)[0]
    error = np.abs(output[indices] - final)
    outside = np.nonzero(error > BAND_V)[0]
    if len(outside) == 0:
        return 0.0, step
    last = outside[-1]
    if last + 1 >= len(indices):
        return time[indices[last]] - start, step
    before, after = indices[last], indices[last + 1]
    share = (error[last] - BAND_V) / (error[last] - error[last + 1])
    exit_time = time[before] + share * (time[after] - time[before])
    return exit_time - start, step


def worst(rise_s, fall_s):
    return max(rise_s, fall_s)


def measure(path):
    """Settling of the rising and the falling held step, in seconds."""
    time, gate, output = read_waveforms(path)
    print(f"settle: read {len(time)} points up to {time[-1] * 1e9:.1f} ns from {path}")

    phases = held_phases(time, gate)
    if len(phases) != 2:
        raise MeasureError(f"found {len(phases)} held integration phases, the bench makes two")

    results = {}
    for start, end in phases:
        settle_s, step = settling(time, output, start, end)
        direction = "rise" if step > 0 else "fall"
        print(f"settle: phase from {start * 1e9:.1f} to {end * 1e9:.1f} ns, {direction} of {abs(step):.4f} V, "
              f"last exit from the band after {settle_s * 1e9:.2f} ns")
        if not STEP_RANGE_V[0] <= abs(step) <= STEP_RANGE_V[1]:
            raise MeasureError(f"the {direction} step is {abs(step):.4f} V, not the bench's 1 V")
        if direction in results:
            raise MeasureError(f"both held phases step the same way ({direction})")
        results[direction] = settle_s
    return results["rise"], results["fall"]


def main(arguments):
    if len(arguments) > 1:
        path = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], DATA_FILE)
    else:
        print("settle: error: give the data file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        rise_s, fall_s = measure(path)
    except MeasureError as error:
        print(f"settle: error: {error}", file=sys.stderr)
        return 1

    # figures only once every step is measured
    print(f"settle_rise_ns = {rise_s * 1e9:.3f}")
    print(f"settle_fall_ns = {fall_s * 1e9:.3f}")
    print(f"settle_ns = {worst(rise_s, fall_s) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
