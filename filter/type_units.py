"""Unit capacitor lines of the biquad netlist"""

import argparse
import sys
import tomllib
from pathlib import Path

from unit_counts import DESIGN

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "biquad.spice"
SIZES = ROOT / "sizer" / "ota_sizes.toml"
BEGIN = "* Unit capacitors typed by python3 filter/type_units.py, top plate first"
END = "* End of typed unit capacitors"
UNIT = "cap_cmim w=5.77u l=5.77u"

# Top and bottom plate of each switched branch
PLATES = {
    "input": ("first_top", "input_bottom"),
    "feedback": ("first_top", "feedback_bottom"),
    "coupling": ("second_top", "coupling_bottom"),
    "damping": ("second_top", "damping_bottom"),
}
REASONS = {
    "input": "equal to the feedback for a DC gain of one",
    "feedback": "its product with the coupling sets f0",
    "coupling": "scaled so that v1 peaks near vout",
    "damping": "sets Q against the 51-unit array",
}



def fixed_capacitors():
    """Fixed loads and decoupling, bottom plate on vss. The sizer sets the loads."""
    load = tomllib.loads(SIZES.read_text())["load"]["units"]
    return (
        ("v1_load", "v1", load, "the sizer's count for the first loop's margin with its branches open"),
        ("vout_load", "vout", load, "the sizer's count for the second loop's margin without the SAR"),
        ("vcm_decoupling", "vcm", 100, "absorbs the charge that the bottom plates return"),
    )


def typed_lines():
    lines = [BEGIN]
    for branch in DESIGN.branches:
        top, bottom = PLATES[branch.name]
        lines.append(f"* {branch.name}, {branch.units} units, {REASONS[branch.name]}")
        lines += [f"x{branch.name}{n} {top} {bottom} {UNIT}" for n in range(1, branch.units + 1)]
    for name, node, units, reason in fixed_capacitors():
        lines.append(f"* {name.replace('_', ' ')}, {units} units, {reason}")
        lines += [f"x{name}{n} {node} vss {UNIT}" for n in range(1, units + 1)]
    lines.append(END)
    return lines


def replaced(text, typed=None, begin=BEGIN, end=END, netlist=NETLIST):
    """The netlist's text with its typed block replaced by the lines that typed() gives."""
    lines = text.split("\n")
    if lines.count(begin) != 1 or lines.count(end) != 1:
        raise ValueError(f"{netlist} must hold the typed block's first and last line exactly once")
    first, last = lines.index(begin), lines.index(end)
    return "\n".join(lines[:first] + (typed or typed_lines)() + lines[last + 1:])


def type_netlist(netlist, typed, begin, end, description):
    """Type the unit capacitor lines into a netlist, or with --check only tell whether it holds them."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--check", action="store_true", help="only tell whether the netlist holds them as typed")
    arguments = parser.parse_args()
    text = netlist.read_text()
    wanted = replaced(text, typed, begin, end, netlist)
    if arguments.check:
        same = wanted == text
        print(f"{netlist.name}: unit capacitors {'as typed' if same else 'differ from the typed lines'}")
        return 0 if same else 1
    netlist.write_text(wanted)
    print(f"{netlist.name}: typed {len(typed()) - 2} unit capacitor lines")
    return 0


def main():
    return type_netlist(NETLIST, typed_lines, BEGIN, END, "Type the unit capacitor lines into the biquad netlist.")


if __name__ == "__main__":
    sys.exit(main())
