"""Unit capacitor lines of the fully differential biquad netlist"""

import argparse
import sys
import tomllib
from pathlib import Path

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
    lines = text.split("\n")
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise ValueError(f"{NETLIST} must hold the typed block's first and last line exactly once")
    first, last = lines.index(BEGIN), lines.index(END)
    return "\n".join(lines[:first] + typed_lines() + lines[last + 1:])


def main():
    parser = argparse.ArgumentParser(description="Type the unit capacitor lines into the fully differential biquad netlist.")
    parser.add_argument("--check", action="store_true", help="only tell whether the netlist holds them as typed")
    arguments = parser.parse_args()
    text = NETLIST.read_text()
    wanted = replaced(text)
    if arguments.check:
        same = wanted == text
        print(f"{NETLIST.name}: unit capacitors {'as typed' if same else 'differ from the typed lines'}")
        return 0 if same else 1
    NETLIST.write_text(wanted)
    print(f"{NETLIST.name}: typed {len(typed_lines()) - 2} unit capacitor lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
