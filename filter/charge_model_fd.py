"""Fully differential form of the switched-capacitor charge model"""

from dataclasses import replace
from fractions import Fraction

import numpy as np

from charge_model import INPUT, REFERENCE, Branch, Integrator, Network, dc_gains, responses
from unit_counts import DESIGN

SIDES = ("p", "n")
INPUTS = {"p": "vinp", "n": "vinn"}
OUTPUTS = ("v1", "vout")


def side_node(node, side):
    """The fully differential net that a single-ended node becomes on one side; vcm is shared."""
    return node if node == REFERENCE else f"{node}{side}"


def differential_network(half=DESIGN):
    """Both sides of the single-ended network, each with its own nets and phasing, as cells/biquad_fd.spice wires them."""
    integrators, branches = [], []
    for side in SIDES:
        integrators += [Integrator(side_node(integrator.summing, side), side_node(integrator.output, side),
                                   integrator.units) for integrator in half.integrators]
        branches += [Branch(f"{branch.name}_{side}", branch.units,
                            top=tuple(side_node(node, side) for node in branch.top),
                            bottom=tuple(side_node(node, side) for node in branch.bottom))
                     for branch in half.branches]
    return Network(tuple(integrators), tuple(branches))


def driven(network, side):
    """The network with one side's input as the model's input and the other side's input held at vcm."""
    names = {INPUTS[side]: INPUT, INPUTS[other(side)]: REFERENCE}

    def rename(nodes):
        return tuple(names.get(node, node) for node in nodes)

    return replace(network, branches=tuple(replace(branch, top=rename(branch.top), bottom=rename(branch.bottom))
                                           for branch in network.branches))


def other(side):
    return SIDES[1 - SIDES.index(side)]


def _combine(from_p, from_n, mode):
    """Differential output for a differential input (vinp - vinn) or for a common-mode input."""
    sign = -1 if mode == "differential" else 1
    if mode == "differential":
        scale = Fraction(1, 2) if isinstance(from_p["voutp"], Fraction) else 0.5
    else:
        scale = 1
    return {output: scale * ((from_p[f"{output}p"] - from_p[f"{output}n"]) + sign * (from_n[f"{output}p"] - from_n[f"{output}n"]))
            for output in OUTPUTS}


def differential_dc_gains(network, mode="differential"):
    """Exact DC gain to each differential output (v1p - v1n, voutp - voutn), read at the end of phase 2.

    A differential input moves vinp by +vd/2 and vinn by -vd/2; a common-mode input moves both by the same."""
    return _combine(dc_gains(driven(network, "p")), dc_gains(driven(network, "n")), mode)


def differential_responses(network, frequencies_hz, mode="differential"):
    """Complex response to each differential output, sampled at the end of phase 2."""
    from_p = responses(driven(network, "p"), frequencies_hz)
    from_n = responses(driven(network, "n"), frequencies_hz)
    return {output: np.asarray(value) for output, value in _combine(from_p, from_n, mode).items()}


DESIGN_FD = differential_network()
