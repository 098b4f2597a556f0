"""Unit capacitor lines of the fully differential biquad netlist"""

import sys
import tomllib
from pathlib import Path

import type_units
from type_units import REASONS, UNIT
from unit_counts import DESIGN

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "biquad_fd.spice"
SIZES = ROOT / "sizer" / "ota_sizes.toml"
BEGIN = "* Unit capacitors typed by python3 filter/type_units_fd.py, top plate first"
END = "* End of typed unit capacitors"
SIDES = ("p", "n")

# Top and bottom plate of each switched branch, on one side
PLATES = {
    "input": ("first_top", "input_bottom"),
    "feedback": ("first_top", "feedback_bottom"),
    "coupling": ("second_top", "coupling_bottom"),
    "damping": ("second_top", "damping_bottom"),
}


def fixed_capacitors():
    """Fixed loads on every OTA output and the vcm decoupling, bottom plate on vss."""
    load = tomllib.loads(SIZES.read_text())["load"]["units"]
    loads = [(f"{node}_load", node, load, f"the single-ended top level's count, for {reason}")
             for node, reason in (("v1p", "the first loop's margin with its branches open"),
                                  ("v1n", "the first loop's margin with its branches open"),
                                  ("voutp", "the second loop's margin without the SAR"),
                                  ("voutn", "the second loop's margin without the SAR"))]
    return (*loads, ("vcm_decoupling", "vcm", 100, "absorbs the charge that the bottom plates and the CMFBs return"))


def typed_lines():
    lines = [BEGIN]
    for side in SIDES:
        for branch in DESIGN.branches:
            top, bottom = (f"{plate}_{side}" for plate in PLATES[branch.name])
            lines.append(f"* {side} side {branch.name}, {branch.units} units, {REASONS[branch.name]}")
            lines += [f"x{branch.name}_{side}{n} {top} {bottom} {UNIT}" for n in range(1, branch.units + 1)]
    for name, node, units, reason in fixed_capacitors():
        lines.append(f"* {name.replace('_', ' ')}, {units} units, {reason}")
        lines += [f"x{name}{n} {node} vss {UNIT}" for n in range(1, units + 1)]
    lines.append(END)
    return lines


def replaced(text):
    return type_units.replaced(text, typed_lines, BEGIN, END, NETLIST)


def main():
    return type_units.type_netlist(NETLIST, typed_lines, BEGIN, END,
                                   "Type the unit capacitor lines into the fully differential biquad netlist.")


if __name__ == "__main__":
    sys.exit(main())
