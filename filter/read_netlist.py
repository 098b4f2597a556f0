"""Switched-capacitor network read from the biquad netlist"""

import re
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

from charge_model import Branch, Integrator, Network

ROOT = Path(__file__).resolve().parent.parent
UNIT = {"w": "5.77u", "l": "5.77u"}
PHASES = {"p1": (1, "late"), "p1e": (1, "early"), "p2": (2, "late"), "p2e": (2, "early")}
COMPLEMENTS = {"p1": "p1b", "p1e": "p1eb", "p2": "p2b", "p2e": "p2eb"}


@dataclass
class Switch:
    name: str
    ends: tuple
    phase: int
    timing: str


@dataclass
class Reading:
    network: Network
    units: dict
    switches: list
    branch_switches: dict


def cards(text):
    """Lines of a netlist with continuations joined and comments dropped, in lower case."""
    joined = []
    for line in text.split("\n"):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [re.sub(r"\s*[;$]\s.*", "", line).lower() for line in joined]


def subcircuit(text, name):
    lines, inside = [], False
    for card in cards(text):
        words = card.split()
        if words[0] == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
        elif inside and words[0] == ".ends":
            return ports, lines
        elif inside:
            lines.append(words)
    raise ValueError(f"no subcircuit {name}")


def unit_groups(lines, where):
    """Units of cap_cmim between each (top plate, bottom plate) pair."""
    groups = Counter()
    for words in lines:
        if "cap_cmim" not in words:
            continue
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        if settings != UNIT or words.index("cap_cmim") != 3:
            raise ValueError(f"{where}: {' '.join(words)} is not one plain capacitor unit")
        groups[(words[1], words[2])] += 1
    return groups


def read_network(path=ROOT / "cells" / "biquad.spice", ota_path=ROOT / "cells" / "ota.spice"):
    text = Path(path).read_text()
    ports, lines = subcircuit(text, "biquad_network")
    top_ports, top_lines = subcircuit(text, "biquad")
    ota_ports, ota_lines = subcircuit(Path(ota_path).read_text(), "ota")
    array = unit_groups(ota_lines, "ota")[("cp", "cn")]

    # Network ports as the biquad's nets
    instance = next(words for words in top_lines if words[-1] == "biquad_network")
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
                other = switch.ends[1] if switch.ends[0] == node else switch.ends[0]
                found[switch.phase].add(other)
                used.append(switch)
        if set(found) != {1, 2} or any(len(nodes) != 1 for nodes in found.values()):
            raise ValueError(f"{node} is not switched to exactly one node in each phase: {dict(found)}")
        return (found[1].pop(), found[2].pop()), used

    # Integrators from the OTA instances
    integrators = []
    for words in top_lines:
        if words[-1] == "ota":
            pins = dict(zip(ota_ports, words[1:-1]))
            if pins["cp"] != pins["inn"] or pins["cn"] != pins["out"]:
                raise ValueError(f"{words[0]} does not close its array around the OTA")
            integrators.append(Integrator(pins["inn"], pins["out"], array))

    # Switched branches are the unit groups with both plates inside the network
    switched_nodes = {end for switch in switches for end in switch.ends}
    branches, units, branch_switches = [], {}, {}
    for (top, bottom), count in sorted(unit_groups(lines, "biquad_network").items()):
        top, bottom = net(top), net(bottom)
        units[(top, bottom)] = count
        if top in port_map.values() or bottom in port_map.values():
            continue
        if top not in switched_nodes or bottom not in switched_nodes:
            raise ValueError(f"units between {top} and {bottom} are neither switched nor on a port")
        top_nodes, top_switches = reached(top)
        bottom_nodes, bottom_switches = reached(bottom)
        branches.append(Branch(bottom.removesuffix("_bottom"), count, top=top_nodes, bottom=bottom_nodes))
        branch_switches[branches[-1].name] = (top_switches, bottom_switches)

    return Reading(Network(tuple(integrators), tuple(branches)), units, switches, branch_switches)
