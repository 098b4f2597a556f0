"""DC gain spread from capacitor mismatch on the charge model"""

import math
import sys
from dataclasses import replace

import numpy as np

from charge_model import dc_gains
from read_netlist import read_network

# The kit's cap_cmim area coefficient, 1 %um, over a 5.77 um unit
UNIT_SIGMA = 0.01 / 5.77
DRAWS = 4000
SEED = 1


def drawn(units, generator):
    """Capacitance of a group of units, each with its own draw, in units."""
    return float(np.sum(1 + UNIT_SIGMA * generator.standard_normal(units)))


def gain_db(network):
    return 20 * math.log10(float(dc_gains(network)["vout"]))


def spread(network, draws=DRAWS, seed=SEED):
    """DC gain of every draw in dB, each branch and array drawn unit by unit."""
    generator = np.random.default_rng(seed)
    gains = []
    for _ in range(draws):
        sample = replace(
            network,
            integrators=tuple(replace(item, units=drawn(item.units, generator)) for item in network.integrators),
            branches=tuple(replace(item, units=drawn(item.units, generator)) for item in network.branches))
        gains.append(gain_db(sample))
    return np.array(gains)


def main():
    network = read_network().network
    print(f"mismatch_spread: {DRAWS} draws of every unit of cells/biquad.spice, unit sigma {100 * UNIT_SIGMA:.3f} %")
    gains = spread(network)
    ratio_sigma = UNIT_SIGMA * math.sqrt(2 / 5)
    print(f"nominal DC gain {gain_db(network):+.5f} dB")
    print(f"DC gain sigma {np.std(gains, ddof=1):.5f} dB, mean {np.mean(gains):+.5f} dB, "
          f"extremes {np.min(gains):+.4f} to {np.max(gains):+.4f} dB")
    print(f"a 5-unit over 5-unit ratio alone gives {20 * math.log10(1 + ratio_sigma):.5f} dB")
    print(f"chance that one sample leaves 0 +-0.1 dB: {np.mean(np.abs(gains) > 0.1):.2e} of {DRAWS} draws")
    return 0


if __name__ == "__main__":
    sys.exit(main())
