"""Start-up transient against the tone bench's DFT window"""

import math
import sys

import numpy as np

from charge_model import CLOCK_HZ, TONES_HZ, responses, simulate
from unit_counts import DESIGN

# Bench timing: clk rises first at 100 ns, vout is read at each rising edge; the charge model takes phase 1 as clk high
FIRST_READING_S = 100e-9
TONE_AMPLITUDE_V = 0.15
WINDOW_PERIODS = 100
SHIFT_LIMIT_DB = 0.01
CHOSEN_START_PERIODS = 90


def readings(periods, clock_hz=CLOCK_HZ):
    period = 1 / clock_hz
    end_of_phase2 = FIRST_READING_S + period * np.arange(periods)
    end_of_phase1 = end_of_phase2 - period / 2

    def tones(times):
        return sum(TONE_AMPLITUDE_V * np.sin(2 * math.pi * tone * np.maximum(times, 0)) for tone in TONES_HZ)

    outputs = simulate(DESIGN, tones(end_of_phase1), tones(end_of_phase2))
    return end_of_phase2, tones(end_of_phase2), outputs["vout"], outputs["v1"]


def gain_shifts_db(start, times, source, output):
    """Each tone's DFT gain over the window at start, less its steady-state gain, in dB."""
    window = slice(start, start + WINDOW_PERIODS)
    exact = np.abs(responses(DESIGN, TONES_HZ)["vout"])
    shifts = []
    for tone, steady in zip(TONES_HZ, exact):
        kernel = np.exp(-2j * math.pi * tone * times[window])
        gain = abs(np.sum(output[window] * kernel)) / abs(np.sum(source[window] * kernel))
        shifts.append(20 * math.log10(gain / steady))
    return shifts


def main():
    total = CHOSEN_START_PERIODS + WINDOW_PERIODS + 60
    times, source, output, inner = readings(total)
    print(f"DFT window of {WINDOW_PERIODS} periods ({WINDOW_PERIODS / CLOCK_HZ * 1e6:g} us), "
          f"gain shift of each tone against its steady state")
    print(f"{'start us':>9} " + " ".join(f"{tone / 1e3:>8g}k" for tone in TONES_HZ))
    for start in range(0, total - WINDOW_PERIODS + 1, 10):
        shifts = gain_shifts_db(start, times, source, output)
        print(f"{times[start] * 1e6:>9.1f} " + " ".join(f"{shift:>9.5f}" for shift in shifts))

    settled = next(start for start in range(total - WINDOW_PERIODS + 1)
                   if all(max(map(abs, gain_shifts_db(later, times, source, output))) < SHIFT_LIMIT_DB
                          for later in range(start, total - WINDOW_PERIODS + 1)))
    chosen = max(map(abs, gain_shifts_db(CHOSEN_START_PERIODS, times, source, output)))
    print(f"Every later window is within {SHIFT_LIMIT_DB} dB from {times[settled] * 1e6:.1f} us")
    print(f"Chosen window starts at {times[CHOSEN_START_PERIODS] * 1e6:.1f} us, largest shift {chosen:.5f} dB")
    window = slice(CHOSEN_START_PERIODS, CHOSEN_START_PERIODS + WINDOW_PERIODS)
    print(f"v1 peaks at {np.max(np.abs(inner[window])) / np.max(np.abs(output[window])):.3f} times vout's in the window")
    return 0 if chosen < SHIFT_LIMIT_DB and CHOSEN_START_PERIODS >= settled else 1


if __name__ == "__main__":
    sys.exit(main())
