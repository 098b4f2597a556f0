"""Filter response at three tones, and supply power"""

import math
import sys
from pathlib import Path

import numpy as np

from filter_dc_measure import CLOCK, INNER, INPUT, OUTPUT, read_record, sampling_instants
from wrdata import RecordError, report

RECORD = "filter_tone.txt"
COMMON, SUPPLY_VOLTAGE, SUPPLY_CURRENT = "v(vcm)", "v(vdd)", "i(vsupply)"
CLOCK_HZ = 5e6
POLE_HZ = 100e3
TONES_HZ = (50e3, 100e3, 200e3)
WINDOW_START_S = 6.1e-6
WINDOW_PERIODS = 100
LEAST_TONE_V = 0.01


def butterworth_db(frequency_hz):
    return -10 * math.log10(1 + (frequency_hz / POLE_HZ) ** 4)


def tone_phasor(values, instants, frequency_hz):
    return np.sum(values * np.exp(-2j * math.pi * frequency_hz * instants)) * 2 / len(values)


def worst(deviations):
    """The deviation of largest size, whichever its sign."""
    return max(deviations, key=abs)


def supply_power(time, voltage, current, start, stop):
    """Average of -v i between two instants, by the trapezoid rule on the simulator's own time points."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    power = -np.interp(points, time, voltage) * np.interp(points, time, current)
    return float(np.sum((power[1:] + power[:-1]) * np.diff(points)) / 2 / (stop - start))


def measure(folder):
    columns = (CLOCK, INPUT, COMMON, INNER, OUTPUT, SUPPLY_VOLTAGE, SUPPLY_CURRENT)
    time, record = read_record(Path(folder) / RECORD, columns)
    instants = sampling_instants(time, record[CLOCK])
    print(f"{len(instants)} readings from {instants[0] * 1e6:.2f} to {instants[-1] * 1e6:.2f} us")

    # Window of whole clock periods and whole tone periods
    period = float(np.median(np.diff(instants)))
    if abs(period * CLOCK_HZ - 1) > 1e-3:
        raise RecordError(f"the clock period is {period * 1e9:.3f} ns, not {1e9 / CLOCK_HZ:g} ns")
    first = int(np.searchsorted(instants, WINDOW_START_S))
    if first + WINDOW_PERIODS >= len(instants):
        raise RecordError(f"the record ends before the window of {WINDOW_PERIODS} periods from {WINDOW_START_S * 1e6:g} us")
    window = slice(first, first + WINDOW_PERIODS)
    print(f"DFT window from {instants[first] * 1e6:.2f} us, {WINDOW_PERIODS} periods")
    readings = {name: np.interp(instants[window], time, record[name]) for name in (INPUT, COMMON, INNER, OUTPUT)}

    # Gain of each tone against the Butterworth
    deviations = []
    for tone in TONES_HZ:
        source = tone_phasor(readings[INPUT], instants[window], tone)
        output = tone_phasor(readings[OUTPUT], instants[window], tone)
        if abs(source) < LEAST_TONE_V:
            raise RecordError(f"the input holds only {abs(source) * 1e3:.3f} mV at {tone / 1e3:g} kHz")
        gain_db = 20 * math.log10(abs(output) / abs(source))
        deviations.append(gain_db - butterworth_db(tone))
        print(f"  {tone / 1e3:g} kHz: gain {gain_db:+.4f} dB, Butterworth {butterworth_db(tone):+.4f} dB, "
              f"deviation {deviations[-1]:+.4f} dB")

    # Peak deviations from vcm
    inner_peak = np.max(np.abs(readings[INNER] - readings[COMMON]))
    output_peak = np.max(np.abs(readings[OUTPUT] - readings[COMMON]))
    if output_peak <= 0:
        raise RecordError("vout never leaves vcm in the window")

    power = supply_power(time, record[SUPPLY_VOLTAGE], record[SUPPLY_CURRENT], instants[first],
                         instants[first + WINDOW_PERIODS])
    if power <= 0:
        raise RecordError(f"the supply delivers {power * 1e3:.4f} mW, so its current is read with the wrong sign")
    return {"response_error_db": abs(worst(deviations)), "v1_peak_ratio": float(inner_peak / output_peak),
            "power_mw": power * 1e3}


if __name__ == "__main__":
    sys.exit(report("filter_tone_measure", measure))
