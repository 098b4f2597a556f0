# Phase margins of the loop bench

import math
import os
import sys

import numpy as np

from wrdata import RecordError as MeasureError, read_table

CASES = [f"ota{ota}_phase{phase}_sar_{sar}" for ota in (1, 2) for phase in (1, 2) for sar in ("on", "off")]


def read_loop(path):
    """Frequency and complex loop gain from the bench's wrdata file."""
    names, data = read_table(path, 20)
    if names[:1] != ["frequency"] or len(names) != 3:
        raise MeasureError(f"{path} does not start with the header 'frequency loop loop'")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise MeasureError(f"{path} does not sweep upward in frequency")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def phase_margin(frequency, loop):
    """Worst margin over the 0 dB crossings, in degrees, and the frequency where it occurs."""
    if loop[0].real <= 0 or abs(loop[0]) <= 1:
        raise MeasureError(f"the loop gain at {frequency[0]:.3g} Hz is {loop[0]:.3g}, not a negative feedback loop above 0 dB")
    magnitude_db = 20 * np.log10(np.abs(loop))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))

    # interpolate each crossing of 0 dB in log frequency
    margins = []
    for index in np.nonzero(np.sign(magnitude_db[1:]) != np.sign(magnitude_db[:-1]))[0]:
        share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        log_frequency = math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index])
        phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
        margins.append((180 + phase, math.exp(log_frequency)))
    if not margins:
        raise MeasureError("the loop gain never falls below 0 dB in the sweep")
    return min(margins)


def worst(margins):
    return min(margins.values())


def measure(folder):
    margins = {}
    for case in CASES:
        path = os.path.join(folder, f"loop_{case}.txt")
        frequency, loop = read_loop(path)
        try:
            margin, crossing = phase_margin(frequency, loop)
        except MeasureError as error:
            raise MeasureError(f"{case}: {error}")
        print(f"loop: {case} crosses 0 dB at {crossing / 1e6:.2f} MHz with {margin:.2f} degrees of margin")
        margins[case] = margin
    return margins


def main(arguments):
    if len(arguments) > 1:
        folder = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("loop: error: give the data folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        margins = measure(folder)
    except MeasureError as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1

    # figures only once every case is measured
    for case, margin in margins.items():
        print(f"pm_{case}_deg = {margin:.3f}")
    lowest = min(margins, key=margins.get)
    print(f"loop: worst case {lowest}")
    print(f"pm_deg = {worst(margins):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
