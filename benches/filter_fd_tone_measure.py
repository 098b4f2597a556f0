"""Fully differential filter response at three tones, supply power and output common mode"""

import math
import sys
from pathlib import Path

import numpy as np

from filter_dc_measure import read_record, sampling_instants
from filter_tone_measure import (CLOCK_HZ, LEAST_TONE_V, TONES_HZ, WINDOW_PERIODS, butterworth_db, supply_power,
                                 tone_phasor, worst)
from wrdata import RecordError, report

RECORD = "filter_fd_tone.txt"
CLOCK, COMMON, SUPPLY_VOLTAGE, SUPPLY_CURRENT = "v(clk)", "v(vcm)", "v(vdd)", "i(vsupply)"
INPUT = ("v(vinp)", "v(vinn)")
FIRST = ("v(xdut.v1p)", "v(xdut.v1n)")
OUTPUT = ("v(voutp)", "v(voutn)")
WINDOW_START_S = 6.1e-6
COMMON_LIMIT_V = 30e-3


def measure(folder):
    columns = (CLOCK, COMMON, *INPUT, *FIRST, *OUTPUT, SUPPLY_VOLTAGE, SUPPLY_CURRENT)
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
    at = {name: np.interp(instants[window], time, record[name]) for name in (COMMON, *INPUT, *FIRST, *OUTPUT)}
    source = at[INPUT[0]] - at[INPUT[1]]
    inner = at[FIRST[0]] - at[FIRST[1]]
    output = at[OUTPUT[0]] - at[OUTPUT[1]]

    # Output common mode of both OTAs, refused outside the band
    errors = {}
    for node, names in (("v1", FIRST), ("vout", OUTPUT)):
        common = (at[names[0]] + at[names[1]]) / 2 - at[COMMON]
        errors[node] = float(np.max(np.abs(common)))
        print(f"  {node} common mode {1e3 * np.mean(common):+.3f} mV from vcm on average, "
              f"{1e3 * errors[node]:.3f} mV at most")
    worst_node = max(errors, key=errors.get)
    if errors[worst_node] > COMMON_LIMIT_V:
        raise RecordError(f"{worst_node}'s common mode leaves vcm by {1e3 * errors[worst_node]:.2f} mV, "
                          f"outside +-{1e3 * COMMON_LIMIT_V:g} mV")

    # Differential gain of each tone against the Butterworth
    deviations = []
    for tone in TONES_HZ:
        tone_in = tone_phasor(source, instants[window], tone)
        tone_out = tone_phasor(output, instants[window], tone)
        if abs(tone_in) < LEAST_TONE_V:
            raise RecordError(f"the differential input holds only {abs(tone_in) * 1e3:.3f} mV at {tone / 1e3:g} kHz")
        gain_db = 20 * math.log10(abs(tone_out) / abs(tone_in))
        deviations.append(gain_db - butterworth_db(tone))
        print(f"  {tone / 1e3:g} kHz: gain {gain_db:+.4f} dB, Butterworth {butterworth_db(tone):+.4f} dB, "
              f"deviation {deviations[-1]:+.4f} dB")

    inner_peak = float(np.max(np.abs(inner)))
    output_peak = float(np.max(np.abs(output)))
    if output_peak <= 0:
        raise RecordError("the differential output never leaves zero in the window")
    power = supply_power(time, record[SUPPLY_VOLTAGE], record[SUPPLY_CURRENT], instants[first],
                         instants[first + WINDOW_PERIODS])
    if power <= 0:
        raise RecordError(f"the supply delivers {power * 1e3:.4f} mW, so its current is read with the wrong sign")
    return {"response_error_db": abs(worst(deviations)), "power_mw": 1e3 * power,
            "cm_error_mv": 1e3 * errors[worst_node], "v1_cm_error_mv": 1e3 * errors["v1"],
            "vout_cm_error_mv": 1e3 * errors["vout"], "v1_peak_v": inner_peak, "v1_peak_ratio": inner_peak / output_peak}


if __name__ == "__main__":
    sys.exit(report("filter_fd_tone_measure", measure))
