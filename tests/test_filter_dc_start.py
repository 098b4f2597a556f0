"""Start and length of the DC gain bench, on the charge model"""

import math

import numpy as np

from charge_model import CLOCK_HZ, phase_map
from filter_dc_measure import settled_level
from unit_counts import network

LEVEL_PERIODS = round(19.95e-6 * CLOCK_HZ)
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
