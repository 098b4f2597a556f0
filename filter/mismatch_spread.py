"""DC gain spread from capacitor mismatch on the charge model"""

import math
import sys
from dataclasses import replace

import numpy as np

from charge_model import dc_gains
from charge_model_fd import differential_dc_gains
from read_netlist import read_network
from read_netlist_fd import NETLIST as NETLIST_FD, read_network_fd

# The kit's cap_cmim area coefficient, 1 %um, over a 5.77 um unit
UNIT_SIGMA = 0.01 / 5.77
DRAWS = 4000
SEED = 1
# Units of the input branch and of the feedback branch, whose ratio sets the DC gain
RATIO_UNITS = 5


def drawn(units, generator):
    """Capacitance of a group of units, each with its own draw, in units."""
    return float(np.sum(1 + UNIT_SIGMA * generator.standard_normal(units)))


def gain_db(network):
    return 20 * math.log10(float(dc_gains(network)["vout"]))


def differential_gain_db(network):
    return 20 * math.log10(float(differential_dc_gains(network)["vout"]))


def spread(network, draws=DRAWS, seed=SEED, gain=gain_db, draw=drawn):
    """DC gain of every draw in dB, each branch and array drawn unit by unit."""
    generator = np.random.default_rng(seed)
    gains = []
    for _ in range(draws):
        sample = replace(
            network,
            integrators=tuple(replace(item, units=draw(item.units, generator)) for item in network.integrators),
            branches=tuple(replace(item, units=draw(item.units, generator)) for item in network.branches))
        gains.append(gain(sample))
    return np.array(gains)


def ratio_alone_db(sides):
    """Gain sigma in dB from the input over feedback ratio alone, averaged over the given number of sides.

    Each side's ratio of two RATIO_UNITS-unit groups has a sigma of UNIT_SIGMA * sqrt(2 / RATIO_UNITS), and
    the differential gain is the mean of the two sides' gains."""
    return 20 * math.log10(1 + UNIT_SIGMA * math.sqrt(2 / RATIO_UNITS) / math.sqrt(sides))


def report(label, network, gain, sides):
    print(f"mismatch_spread: {label}, {DRAWS} draws of every unit, unit sigma {100 * UNIT_SIGMA:.3f} %")
    gains = spread(network, gain=gain)
    print(f"nominal DC gain {gain(network):+.5f} dB")
    print(f"DC gain sigma {np.std(gains, ddof=1):.5f} dB, mean {np.mean(gains):+.5f} dB, "
          f"extremes {np.min(gains):+.4f} to {np.max(gains):+.4f} dB")
    if sides == 1:
        print(f"a {RATIO_UNITS}-unit over {RATIO_UNITS}-unit ratio alone gives {ratio_alone_db(sides):.5f} dB")
    else:
        print(f"a {RATIO_UNITS}-unit over {RATIO_UNITS}-unit ratio on each side, averaged over both, alone gives "
              f"{ratio_alone_db(sides):.5f} dB")
    print(f"chance that one sample leaves 0 +-0.1 dB: {np.mean(np.abs(gains) > 0.1):.2e} of {DRAWS} draws")


def main():
    report("single-ended filter, cells/biquad.spice", read_network().network, gain_db, sides=1)
    report(f"fully differential filter, cells/{NETLIST_FD.name}, differential DC gain",
           read_network_fd().network, differential_gain_db, sides=2)
    return 0


if __name__ == "__main__":
    sys.exit(main())
