"""Levels and start-up limit of the fully differential DC bench, on the charge model"""

import math
import re
import tomllib
from pathlib import Path

import numpy as np

from charge_model import CLOCK_HZ, phase_map
from filter_fd_dc_measure import BLOCK_PERIODS, DIFFERENTIAL_BAND_V, STILL_LIMIT_V
from unit_counts import DESIGN

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "filter_fd_dc.sp"
RAMP_PERIODS = 5
GAIN_ERROR_LIMIT_DB = 0.002


def deck_periods():
    """Clock periods from the bench's start to each level change, from its .param line."""
    line = next(line for line in DECK.read_text().split("\n") if line.startswith(".param"))
    values = {name: float(value) * 1e-6 for name, value in re.findall(r"(\w+)=([\d.]+)u", line)}
    return round(values["high_start"] * CLOCK_HZ), round((values["shift_up_start"] - values["high_start"]) * CLOCK_HZ)


def differential_output(delay, low_periods, high_periods):
    """Differential vout at the end of each phase 2: -1 V from discharged arrays after delay periods, then +1 V."""
    (a1, b1), (a2, b2) = ((np.array(part, dtype=float) for part in phase_map(DESIGN, phase, float)) for phase in (1, 2))
    state, outputs = np.zeros(DESIGN.state_size()), []
    for period in range(low_periods + high_periods):
        side = 0.0 if period < delay else (-0.5 if period < low_periods else 0.5)
        state = a2 @ (a1 @ state + b1 * side) + b2 * side
        outputs.append(2 * state[1])
    return np.array(outputs[:low_periods]), np.array(outputs[low_periods:])


def block_change(values):
    return abs(np.mean(values[-BLOCK_PERIODS:]) - np.mean(values[-2 * BLOCK_PERIODS:-BLOCK_PERIODS]))


def gain_error_db(low, high):
    return 20 * math.log10((np.mean(high[-BLOCK_PERIODS:]) - np.mean(low[-BLOCK_PERIODS:])) / 2)


def entry(values):
    outside = np.nonzero(np.abs(values - values[-1]) > DIFFERENTIAL_BAND_V)[0]
    return outside[-1] + 1


def test_levels_pass_their_stillness_check():
    low_periods, high_periods = deck_periods()
    low, high = differential_output(RAMP_PERIODS, low_periods, high_periods)
    print(f"Levels of {low_periods} and {high_periods} periods, the first from discharged arrays {RAMP_PERIODS} periods late: "
          f"block changes {1e3 * block_change(low):.3f} and {1e3 * block_change(high):.3f} mV, "
          f"gain error {gain_error_db(low, high):+.5f} dB")
    assert block_change(low) < STILL_LIMIT_V / 1.5
    assert block_change(high) < STILL_LIMIT_V / 1.5
    assert abs(gain_error_db(low, high)) < GAIN_ERROR_LIMIT_DB


def test_start_up_limit_keeps_the_stillness_check():
    limit_us = next(row["max"] for row in tomllib.loads((ROOT / "signoff" / "biquad_fd.toml").read_text())["spec"]
                    if row["name"] == "fd_startup")
    low_periods, high_periods = deck_periods()
    discharged, _ = differential_output(0, 400, 1)
    latest = round(limit_us * 1e-6 * CLOCK_HZ) - entry(discharged)
    print(f"From discharged arrays the differential output enters the {1e3 * DIFFERENTIAL_BAND_V:g} mV band after "
          f"{entry(discharged)} periods; starts up to {latest} periods late enter it by {limit_us} us")
    for delay in range(latest + 1):
        low, high = differential_output(delay, low_periods, high_periods)
        print(f"  start {delay} periods late: low level's block change {1e3 * block_change(low):.3f} mV, "
              f"gain error {gain_error_db(low, high):+.5f} dB")
        assert block_change(low) < STILL_LIMIT_V * 0.75
        assert abs(gain_error_db(low, high)) < GAIN_ERROR_LIMIT_DB


def test_former_level_length_misses():
    low, high = differential_output(RAMP_PERIODS, 80, 80)
    print(f"Levels of 16 us: block changes {1e3 * block_change(low):.3f} and {1e3 * block_change(high):.3f} mV")
    assert max(block_change(low), block_change(high)) > STILL_LIMIT_V
