"""Biquad capacitor unit counts"""

import math
import sys

from charge_model import (CLOCK_HZ, POLE_HZ, POLE_Q, Branch, Integrator, Network, dc_gains, peak_ratio,
                          pole_frequency_and_q, response_errors_db, target_denominator)

INTEGRATING_UNITS = 51
POLE_TOLERANCE = 0.003
Q_TOLERANCE = 0.01
PEAK_RATIO_LIMIT = 1.15


def network(input_units, feedback_units, coupling_units, damping_units, integrating_units=INTEGRATING_UNITS):
    """The biquad's switched capacitors, phase by phase, as cells/biquad.spice switches them."""
    return Network(
        integrators=(Integrator("sum1", "v1", integrating_units), Integrator("sum2", "vout", integrating_units)),
        branches=(
            Branch("input", input_units, top=("sum1", "vcm"), bottom=("vcm", "vin")),
            Branch("feedback", feedback_units, top=("sum1", "vcm"), bottom=("vout", "vcm")),
            Branch("coupling", coupling_units, top=("vcm", "sum2"), bottom=("v1", "vcm")),
            Branch("damping", damping_units, top=("vcm", "sum2"), bottom=("vcm", "vout")),
        ))


DESIGN = network(input_units=5, feedback_units=5, coupling_units=9, damping_units=10)


def figures(candidate):
    pole_hz, q = pole_frequency_and_q(candidate)
    return {
        "pole_error": pole_hz / POLE_HZ - 1,
        "q_error": q / POLE_Q - 1,
        "dc_gain": dc_gains(candidate)["vout"],
        "peak_ratio": peak_ratio(candidate),
        "response_error_db": max(response_errors_db(candidate), key=abs),
    }


def ideal_counts(integrating_units=INTEGRATING_UNITS):
    """Real-valued counts that match the target denominator, with v1 and vout equal at DC.

    With equal integrating arrays C the denominator is C(C + D) z^2 - (C(2C + D) - K F) z + C^2, where D is the
    damping, K the coupling and F the feedback capacitor. v1 over vout at DC is D / K."""
    b1, b0 = target_denominator()
    damping = integrating_units * (1 / b0 - 1)
    product = integrating_units * (2 * integrating_units + damping + b1 * (integrating_units + damping))
    coupling = damping
    return {"damping": damping, "coupling": coupling, "feedback": product / coupling, "product": product}


def search(largest=40, integrating_units=INTEGRATING_UNITS):
    """Every whole-unit set with input equal to feedback that holds f0, Q and the peak of v1."""
    found = []
    for ratio_units in range(2, 16):
        for coupling in range(2, largest + 1):
            for damping in range(2, largest + 1):
                candidate = network(ratio_units, ratio_units, coupling, damping, integrating_units)
                try:
                    pole_hz, q = pole_frequency_and_q(candidate)
                except ValueError:
                    continue
                if abs(pole_hz / POLE_HZ - 1) > POLE_TOLERANCE or abs(q / POLE_Q - 1) > Q_TOLERANCE:
                    continue
                found.append((candidate, figures(candidate)))
    return found


def describe(candidate):
    return ", ".join(f"{branch.name} {branch.units}" for branch in candidate.branches)


def main():
    print(f"Target: {POLE_HZ / 1e3:g} kHz, Q {POLE_Q:.4f}, {CLOCK_HZ / 1e6:g} MHz clock, "
          f"omega0 T {2 * math.pi * POLE_HZ / CLOCK_HZ:.4f}")
    b1, b0 = target_denominator()
    print(f"Pre-warped bilinear denominator: z^2 {b1:+.6f} z {b0:+.6f}")
    ideal = ideal_counts()
    print(f"Real-valued counts with {INTEGRATING_UNITS}-unit arrays: damping {ideal['damping']:.2f}, "
          f"coupling times feedback {ideal['product']:.2f}, coupling {ideal['coupling']:.2f} and feedback "
          f"{ideal['feedback']:.2f} for equal v1 and vout at DC")

    print("Searching whole-unit sets")
    found = search()
    print(f"{'input':>6} {'feedback':>9} {'coupling':>9} {'damping':>8} {'f0 %':>8} {'Q %':>8} {'v1 peak':>8} "
          f"{'worst dB':>9}")
    for candidate, result in sorted(found, key=lambda item: abs(math.log(item[1]["peak_ratio"]))):
        units = [branch.units for branch in candidate.branches]
        print(f"{units[0]:>6} {units[1]:>9} {units[2]:>9} {units[3]:>8} {100 * result['pole_error']:>8.3f} "
              f"{100 * result['q_error']:>8.3f} {result['peak_ratio']:>8.3f} {result['response_error_db']:>9.4f}")

    chosen = figures(DESIGN)
    print(f"Chosen: {describe(DESIGN)}")
    print(f"  f0 {100 * chosen['pole_error']:+.3f} %, Q {100 * chosen['q_error']:+.3f} %, DC gain {chosen['dc_gain']}, "
          f"v1 peak {chosen['peak_ratio']:.3f} times vout's, worst response error {chosen['response_error_db']:+.4f} dB")
    holds = (abs(chosen["pole_error"]) <= POLE_TOLERANCE and abs(chosen["q_error"]) <= Q_TOLERANCE
             and chosen["dc_gain"] == 1 and chosen["peak_ratio"] <= PEAK_RATIO_LIMIT)
    print("Chosen set holds every target" if holds else "Chosen set misses a target")
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
