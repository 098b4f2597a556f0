"""Start and length of the DC gain bench, on the charge model"""

import math

import numpy as np

from charge_model import CLOCK_HZ, phase_map
from filter_dc_measure import BAND_V, settled_level
from unit_counts import network

LEVEL_PERIODS = round(23.95e-6 * CLOCK_HZ)
RAMP_PERIODS = 5
TRUE_GAIN_DB = -0.2


def run(circuit, state, vin, periods):
    (a1, b1), (a2, b2) = ((np.array(part, dtype=float) for part in phase_map(circuit, phase, float)) for phase in (1, 2))
    outputs = []
    for _ in range(periods):
        state = a2 @ (a1 @ state + b1 * vin) + b2 * vin
        outputs.append(state[1])
    return state, np.array(outputs)


def faulty_filter():
    """The design with its input capacitor 0.2 dB small."""
    return network(5 * 10 ** (TRUE_GAIN_DB / 20), 5, 9, 10)


def level_readings(vin, start_settled, periods):
    state = np.zeros(faulty_filter().state_size())
    if start_settled:
        state, _ = run(network(5, 5, 9, 10), state, vin, 2000)
    return run(faulty_filter(), state, vin, periods)[1]


def gain_db(low, high):
    return 20 * math.log10(high - low)


def test_discharged_start_reads_the_true_gain():
    print(f"Two levels of {LEVEL_PERIODS} periods from discharged arrays, true gain {TRUE_GAIN_DB} dB")
    low, _ = settled_level(level_readings(-0.5, False, LEVEL_PERIODS) + 1.5, "low level")
    high, _ = settled_level(level_readings(0.5, False, LEVEL_PERIODS) + 1.5, "high level")
    print(f"reads {gain_db(low, high):+.4f} dB")
    assert abs(gain_db(low, high) - TRUE_GAIN_DB) < 0.01


def test_start_at_the_expected_state_hides_the_error():
    print("Two levels of 10 periods from the state of a gain of one")
    low = level_readings(-0.5, True, 10)[-1]
    high = level_readings(0.5, True, 10)[-1]
    print(f"reads {gain_db(low, high):+.4f} dB")
    assert -0.1 < gain_db(low, high) < -0.05


def block_change(periods, delay):
    """Share by which the last two 5-period block means differ, for a level reached from discharged arrays after delay periods."""
    design = network(5, 5, 9, 10)
    outputs = run(design, np.zeros(design.state_size()), -0.5, periods - delay)[1] + 1.5
    last, before = np.mean(outputs[-5:]), np.mean(outputs[-10:-5])
    return abs(last - before) / abs(last)


def test_level_outlasts_the_power_up():
    print(f"Low level of {LEVEL_PERIODS} periods that starts {RAMP_PERIODS} periods late, as after the supply ramp")
    for delay in range(0, 2 * RAMP_PERIODS + 1):
        change = block_change(LEVEL_PERIODS, delay)
        print(f"  start {delay} periods late: last two blocks {100 * change:.5f} % apart")
        assert change < 2e-5


def test_former_level_length_misses_after_power_up():
    change = block_change(round(19.95e-6 * CLOCK_HZ), RAMP_PERIODS)
    print(f"Former 100-period level after the ramp: last two blocks {100 * change:.5f} % apart")
    assert change > 1e-4


def band_entry_periods(outputs, band=BAND_V):
    """Readings before the first one from which every reading stays within band of the last block's mean."""
    level = np.mean(outputs[-5:])
    outside = np.nonzero(np.abs(outputs - level) > band)[0]
    return outside[-1] + 1


def test_start_up_limit_keeps_the_block_check_margin():
    limit_us = 14.0
    design = network(5, 5, 9, 10)
    discharged = run(design, np.zeros(design.state_size()), -0.5, LEVEL_PERIODS)[1] + 1.5
    entry = band_entry_periods(discharged)
    delay = int((limit_us * 1e-6 * CLOCK_HZ) - entry)
    change = block_change(LEVEL_PERIODS, delay)
    print(f"From discharged arrays vout enters the {BAND_V * 1e3:g} mV band after {entry} periods. A start {delay} periods later "
          f"enters it at {limit_us} us and leaves the last two blocks {100 * change:.5f} % apart")
    assert change < 1e-4 / 3
