"""Sampled kT/C noise of the filter"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "filter"))
from unit_counts import DESIGN, INTEGRATING_UNITS  # noqa: E402

BOLTZMANN = 1.380649e-23
UNIT_F = 50e-15
PERIODS = 4000
TEMPERATURES_C = (27, 105)


def units(name):
    return next(branch.units for branch in DESIGN.branches if branch.name == name)


def impulse_responses(periods=PERIODS):
    """vout at the end of each phase 2 after one unit of charge into each summing node in period 0."""
    array = INTEGRATING_UNITS * UNIT_F
    feedback, coupling, damping = (units(name) * UNIT_F for name in ("feedback", "coupling", "damping"))
    responses = {}
    for node in ("sum1", "sum2"):
        v1 = vout = 0.0
        record = np.zeros(periods)
        for n in range(periods):
            charge = 1.0 if n == 0 else 0.0
            v1 += (-feedback * vout + (charge if node == "sum1" else 0.0)) / array
            vout = (array * vout + coupling * v1 + (charge if node == "sum2" else 0.0)) / (array + damping)
            record[n] = vout
        responses[node] = record
    return responses


def output_noise_v(temperature_c):
    """RMS output noise from the switches' kT/C: each switched capacitor leaves kT C of charge variance
    on its summing node in each of its two phases, every period."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    charge_variance = {
        "sum1": 2 * kt * (units("input") + units("feedback")) * UNIT_F,
        "sum2": 2 * kt * (units("coupling") + units("damping")) * UNIT_F,
    }
    responses = impulse_responses()
    variance = sum(charge_variance[node] * float(np.sum(responses[node] ** 2)) for node in responses)
    return math.sqrt(variance)


def main():
    print(f"noise: kT/C of every switched capacitor, {UNIT_F * 1e15:.0f} fF units, {PERIODS} periods of impulse response")
    for temperature in TEMPERATURES_C:
        rms = output_noise_v(temperature)
        print(f"  {temperature:4d} C: {rms * 1e6:.1f} uV rms at vout, {20 * math.log10(0.5 / math.sqrt(2) / rms):.1f} dB "
              "below a 1 Vpp sine")
    return 0


if __name__ == "__main__":
    sys.exit(main())
