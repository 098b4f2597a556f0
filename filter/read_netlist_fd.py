"""Switched-capacitor network read from the fully differential biquad netlist"""

from collections import Counter, defaultdict
from pathlib import Path

from charge_model import Branch, Integrator, Network
from read_netlist import COMPLEMENTS, PHASES, Reading, Switch, subcircuit, unit_groups

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "biquad_fd.spice"
OTA = ROOT / "cells" / "ota_fd.spice"
CMFB = ROOT / "cells" / "cmfb.spice"
# Each array of ota_fd: its top and bottom plate pins, and the OTA pins that they must tie to
ARRAYS = (("cpa", "cna", "inn", "outp"), ("cpb", "cnb", "inp", "outn"))


def read_network_fd(path=NETLIST, ota_path=OTA):
    text = Path(path).read_text()
    ports, lines = subcircuit(text, "biquad_fd_network")
    _, top_lines = subcircuit(text, "biquad_fd")
    ota_ports, ota_lines = subcircuit(Path(ota_path).read_text(), "ota_fd")
    ota_units = unit_groups(ota_lines, "ota_fd")

    # Network ports as the top level's nets
    instance = next(words for words in top_lines if words[-1] == "biquad_fd_network")
    port_map = dict(zip(ports, instance[1:-1]))

    def net(node):
        return port_map.get(node, node)

    # Switches and their phases
    switches = []
    for words in lines:
        if words[-1] != "tgate":
            continue
        a, b, gate, complement = words[1:5]
        if gate not in PHASES or COMPLEMENTS[gate] != complement:
            raise ValueError(f"{words[0]} is driven by {gate} and {complement}, not a phase and its complement")
        phase, timing = PHASES[gate]
        switches.append(Switch(words[0], (net(a), net(b)), phase, timing))

    def reached(node):
        """The node that a plate is switched to in each phase, and the switches that do it."""
        found = defaultdict(set)
        used = []
        for switch in switches:
            if node in switch.ends:
                found[switch.phase].add(switch.ends[1] if switch.ends[0] == node else switch.ends[0])
                used.append(switch)
        if set(found) != {1, 2} or any(len(nodes) != 1 for nodes in found.values()):
            raise ValueError(f"{node} is not switched to exactly one node in each phase: {dict(found)}")
        return (found[1].pop(), found[2].pop()), used

    # Two integrators from each OTA instance, one for each array
    integrators = []
    for words in top_lines:
        if words[-1] != "ota_fd":
            continue
        pins = dict(zip(ota_ports, words[1:-1]))
        for top, bottom, summing, output in ARRAYS:
            if pins[top] != pins[summing] or pins[bottom] != pins[output]:
                raise ValueError(f"{words[0]} does not close its array {top} {bottom} from {output} to {summing}")
            integrators.append(Integrator(pins[summing], pins[output], ota_units[(top, bottom)]))

    # Switched branches are the unit groups with both plates inside the network
    switched_nodes = {end for switch in switches for end in switch.ends}
    branches, units, branch_switches = [], {}, {}
    for (top, bottom), count in sorted(unit_groups(lines, "biquad_fd_network").items()):
        top, bottom = net(top), net(bottom)
        units[(top, bottom)] = count
        if top in port_map.values() or bottom in port_map.values():
            continue
        if top not in switched_nodes or bottom not in switched_nodes:
            raise ValueError(f"units between {top} and {bottom} are neither switched nor on a port")
        top_nodes, top_switches = reached(top)
        bottom_nodes, bottom_switches = reached(bottom)
        name = bottom.replace("_bottom", "")
        branches.append(Branch(name, count, top=top_nodes, bottom=bottom_nodes))
        branch_switches[name] = (top_switches, bottom_switches)

    return Reading(Network(tuple(integrators), tuple(branches)), units, switches, branch_switches)


def switch_load(lines, cells):
    """tgates on each (gate, complement) pair, counting those inside the instances of the given cells.

    cells maps a cell name to its (ports, lines); an instance's phase pins are mapped to the nets it is given."""
    counts = Counter()
    for words in lines:
        if not words[0].startswith("x"):
            continue
        if words[-1] == "tgate":
            counts[tuple(words[3:5])] += 1
        elif words[-1] in cells:
            ports, inner = cells[words[-1]]
            pins = dict(zip(ports, words[1:-1]))
            for (gate, complement), count in switch_load(inner, cells).items():
                counts[(pins.get(gate, gate), pins.get(complement, complement))] += count
    return counts
