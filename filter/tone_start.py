"""Steady state of the tone benches at their first reading"""

import math
import sys

import numpy as np

from charge_model import CLOCK_HZ, TONES_HZ, phase_map
from charge_model_fd import DESIGN_FD, differential_responses
from unit_counts import DESIGN

# Bench timing: clk rises first at 100 ns, phase 2 holds until then, and vout is read at each rising edge
FIRST_READING_S = 100e-9
DIFFERENTIAL_AMPLITUDE_V = 0.15
WINDOW_START_S = 6.1e-6
WINDOW_PERIODS = 100
SHIFT_LIMIT_DB = 0.005


def differential_input(times):
    return sum(DIFFERENTIAL_AMPLITUDE_V * np.sin(2 * math.pi * tone * np.asarray(times)) for tone in TONES_HZ)


def start_state():
    """Differential v1 and vout that the three tones hold in steady state at the first reading."""
    found = differential_responses(DESIGN_FD, TONES_HZ)
    phase = np.exp(2j * math.pi * np.array(TONES_HZ) * FIRST_READING_S)
    return {output: float(np.sum(DIFFERENTIAL_AMPLITUDE_V * found[output] * phase).imag) for output in ("v1", "vout")}


def side_readings(state, periods):
    """One side's vout at the end of each phase 2 from the first reading on, its input half the differential one."""
    (a1, b1), (a2, b2) = ((np.array(part, dtype=float) for part in phase_map(DESIGN, phase, float)) for phase in (1, 2))
    period = 1 / CLOCK_HZ
    times = FIRST_READING_S + period * np.arange(1, periods + 1)
    outputs = []
    for time in times:
        state = a1 @ state + b1 * differential_input(time - period / 2) / 2
        state = a2 @ state + b2 * differential_input(time) / 2
        outputs.append(state[1])
    return times, np.array(outputs)


def initial_state(start):
    """Charge model state at the first reading: both outputs, the input's sample, and the damping branch on vout."""
    units = {branch.name: branch.units for branch in DESIGN.branches}
    state = np.zeros(DESIGN.state_size())
    if start is not None:
        state[0], state[1] = start["v1"] / 2, start["vout"] / 2
        names = [branch.name for branch in DESIGN.branches]
        state[2 + names.index("input")] = units["input"] * differential_input(FIRST_READING_S) / 2
        state[2 + names.index("damping")] = units["damping"] * state[1]
    return state


def window_shifts_db(start, window_start=WINDOW_START_S):
    """Each tone's DFT gain over the window less its steady-state gain, from the given start (None: discharged)."""
    periods = int(round((window_start + WINDOW_PERIODS / CLOCK_HZ) * CLOCK_HZ)) + 2
    times, output = side_readings(initial_state(start), periods)
    first = int(np.searchsorted(times, window_start))
    window = slice(first, first + WINDOW_PERIODS)
    exact = np.abs(differential_responses(DESIGN_FD, TONES_HZ)["vout"])
    shifts = []
    for tone, steady in zip(TONES_HZ, exact):
        kernel = np.exp(-2j * math.pi * tone * times[window])
        gain = abs(np.sum(2 * output[window] * kernel)) / abs(np.sum(differential_input(times[window]) * kernel))
        shifts.append(20 * math.log10(gain / steady))
    return shifts


def main():
    start = start_state()
    print(f"Three tones of {2 * DIFFERENTIAL_AMPLITUDE_V:g} Vpp differential, steady state at {FIRST_READING_S * 1e9:g} ns")
    print(f"  differential v1 {start['v1']:+.6f} V, differential vout {start['vout']:+.6f} V")
    settled = max(map(abs, window_shifts_db(start)))
    discharged = max(map(abs, window_shifts_db(None)))
    print(f"DFT window of {WINDOW_PERIODS} periods from {WINDOW_START_S * 1e6:g} us, largest gain shift against steady state:")
    print(f"  from this state {settled:.6f} dB, from discharged arrays {discharged:.4f} dB")
    return 0 if settled < SHIFT_LIMIT_DB else 1


if __name__ == "__main__":
    sys.exit(main())
