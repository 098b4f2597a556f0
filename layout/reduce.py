"""Reduced extraction of a drawn core"""

import argparse
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
CAPACITOR_MODELS = ("cap_cmim",)
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Yield (line number, line) with continuations joined and comments left out."""
    pending = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if pending is None:
                raise NetlistError(f"line {number}: continuation with no line before it")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number, line)
    if pending is not None:
        yield pending


def parse_parameters(tokens, where):
    parameters = OrderedDict()
    for token in tokens:
        if "=" not in token:
            raise NetlistError(f"{where}: '{token}' is not name=value")
        name, text = token.split("=", 1)
        parameters[name.lower()] = text
    return parameters


def parse(text):
    """Read one flat subcircuit: its name, ports, MOS, capacitor units and wiring capacitors."""
    if not any(line.lower().startswith(".subckt") for _, line in logical_lines(text)):
        raise NetlistError("no .subckt in the netlist, where one flat subcircuit is expected")
    subcircuit = None
    ended = False
    mos, units, wires = [], [], []
    for number, line in logical_lines(text):
        where = f"line {number}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if subcircuit is not None:
                raise NetlistError(f"{where}: a second subcircuit, where one flat subcircuit is expected")
            if len(tokens) < 3:
                raise NetlistError(f"{where}: .subckt with no ports")
            subcircuit = (tokens[1], tokens[2:])
            continue
        if head == ".ends":
            if subcircuit is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            ended = True
            continue
        if subcircuit is None or ended:
            raise NetlistError(f"{where}: '{line}' stands outside the subcircuit")
        if head.startswith("x"):
            fields = [token for token in tokens[1:] if "=" not in token]
            parameters = parse_parameters(tokens[1 + len(fields):], where)
            if not fields:
                raise NetlistError(f"{where}: instance with no model")
            model = fields[-1].lower()
            nets = fields[:-1]
            if model in MOS_MODELS:
                if len(nets) != 4:
                    raise NetlistError(f"{where}: {model} needs four nets, has {len(nets)}")
                for name in ("w", "l"):
                    if name not in parameters:
                        raise NetlistError(f"{where}: {model} has no {name}")
                numbers = {name: value(parameters[name], where) for name in SUMMED + ("l", "ng") if name in parameters}
                mos.append({"name": tokens[0], "model": model, "nets": nets, "parameters": parameters,
                            "numbers": numbers})
            elif model in CAPACITOR_MODELS:
                if len(nets) != 2:
                    raise NetlistError(f"{where}: {model} needs two nets, has {len(nets)}")
                units.append({"name": tokens[0], "model": model, "nets": nets, "parameters": parameters})
            else:
                raise NetlistError(f"{where}: device '{fields[-1]}' is not one that the reduction knows "
                                   f"({', '.join(MOS_MODELS + CAPACITOR_MODELS)})")
        elif head.startswith("c"):
            if len(tokens) != 4:
                raise NetlistError(f"{where}: wiring capacitor '{line}' is not 'name net net value'")
            wires.append({"name": tokens[0], "nets": tokens[1:3], "farad": value(tokens[3], where)})
        else:
            raise NetlistError(f"{where}: '{line}' can't be read")
    if not ended:
        raise NetlistError(f"subcircuit {subcircuit[0]} has no .ends")
    return subcircuit, mos, units, wires


def group_key(device):
    """Fingers share a key when they have the same model, nets in either orientation, length and finger width."""
    drain, gate, source, bulk = device["nets"]
    numbers = device["numbers"]
    width = numbers["w"] / numbers.get("ng", 1.0)
    others = tuple(sorted((name, text) for name, text in device["parameters"].items()
                          if name not in SUMMED + ("l", "ng")))
    return (device["model"], frozenset((drain, source)), gate, bulk, round(numbers["l"] * 1e12),
            round(width * 1e12), others)


def merge(mos, instances=None):
    """Merge parallel fingers; drop devices whose terminals all sit on one net.

    instances maps a gate net to the number of instances that each device on it keeps: its fingers are
    dealt to them in turn, so that each instance draws the kit's per-instance mismatch of its own.
    """
    instances = instances or {}
    groups = OrderedDict()
    dealt = {}
    dropped = 0
    for device in mos:
        if len(set(device["nets"])) == 1:
            dropped += 1
            continue
        key = group_key(device)
        gate = device["nets"][1]
        if gate in instances:
            turn = dealt.get(key, 0)
            dealt[key] = turn + 1
            key += (turn % instances[gate],)
        if key not in groups:
            groups[key] = {"model": device["model"], "nets": list(device["nets"]),
                           "parameters": device["parameters"], "l": device["numbers"]["l"],
                           "sums": {name: 0.0 for name in SUMMED}, "given": set(), "ng": 0}
        group = groups[key]
        reversed_ = device["nets"][0] != group["nets"][0]
        for name in SUMMED:
            if name in device["numbers"]:
                target = SWAPPED.get(name, name) if reversed_ else name
                group["sums"][target] += device["numbers"][name]
                group["given"].add(target)
        group["ng"] += int(round(device["numbers"].get("ng", 1.0)))
    for group in groups.values():
        missing = group["given"] ^ set(SUMMED)
        if group["given"] and missing:
            raise NetlistError(f"{group['model']} on {' '.join(group['nets'])}: fingers give "
                               f"{' '.join(sorted(group['given']))} but not {' '.join(sorted(missing))}")
    return list(groups.values()), dropped


def number_text(number):
    return f"{number:.6g}"


def write(subcircuit, groups, units, wires, source_name):
    name, ports = subcircuit
    lines = [f"* {name}, reduced from {source_name} by layout/reduce.py (generated, do not edit)",
             f".subckt {name} {' '.join(ports)}"]
    for index, group in enumerate(groups):
        parameters = [f"w={number_text(group['sums']['w'])}", f"l={number_text(group['l'])}",
                      f"ng={group['ng']}"]
        parameters += [f"{key}={number_text(group['sums'][key])}" for key in ("ad", "as", "pd", "ps")
                       if key in group["given"]]
        parameters += [f"{key}={text}" for key, text in group["parameters"].items()
                       if key not in SUMMED + ("l", "ng")]
        lines.append(f"xm{index} {' '.join(group['nets'])} {group['model']} {' '.join(parameters)}")
    for index, unit in enumerate(units):
        parameters = " ".join(f"{key}={text}" for key, text in unit["parameters"].items())
        lines.append(f"xc{index} {' '.join(unit['nets'])} {unit['model']} {parameters}".rstrip())
    for index, wire in enumerate(wires):
        lines.append(f"cw{index} {wire['nets'][0]} {wire['nets'][1]} {number_text(wire['farad'])}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def reduce_netlist(text, source_name="Magic's netlist", instances=None):
    """Return the reduced netlist's text and a summary of what was merged and dropped."""
    subcircuit, mos, units, wires = parse(text)
    groups, mos_dropped = merge(mos, instances)
    kept_units = [unit for unit in units if unit["nets"][0] != unit["nets"][1]]
    kept_wires = [wire for wire in wires if wire["nets"][0] != wire["nets"][1]]
    summary = {"mos": len(mos), "mos_kept": len(groups), "mos_dropped": mos_dropped,
               "units": len(units), "units_kept": len(kept_units),
               "wires": len(wires), "wires_kept": len(kept_wires),
               "wiring_farad": sum(wire["farad"] for wire in kept_wires)}
    return write(subcircuit, groups, kept_units, kept_wires, source_name), summary


def parse_instances(entries):
    """Instance counts by gate net from NET=COUNT entries."""
    instances = {}
    for entry in entries:
        net, _, count = entry.partition("=")
        if not net or not count.isdigit() or int(count) < 1:
            raise ValueError(f"--instances {entry}: expected NET=COUNT with a whole count of at least 1")
        instances[net] = int(count)
    return instances


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Magic's netlist of the core, as signoff extract writes it")
    parser.add_argument("--out", required=True, help="reduced netlist to write")
    parser.add_argument("--instances", action="append", default=[], metavar="NET=COUNT",
                        help="deal the fingers of each device whose gate is on NET to COUNT instances")
    arguments = parser.parse_args(argv)

    try:
        instances = parse_instances(arguments.instances)
    except ValueError as error:
        parser.error(str(error))

    print(f"reduce: reading {arguments.netlist}")
    try:
        with open(arguments.netlist) as handle:
            text = handle.read()
        reduced, summary = reduce_netlist(text, arguments.netlist, instances)
    except (OSError, NetlistError) as error:
        print(f"reduce: {arguments.netlist}: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as handle:
        handle.write(reduced)
    print(f"reduce: {summary['mos']} MOS fingers into {summary['mos_kept']} instances, "
          f"{summary['mos_dropped']} on one net dropped")
    print(f"reduce: {summary['units_kept']} of {summary['units']} capacitor units kept, "
          f"{summary['units'] - summary['units_kept']} on one net dropped")
    print(f"reduce: {summary['wires_kept']} wiring capacitors kept, "
          f"{summary['wiring_farad'] * 1e15:.2f} fF in all")
    print(f"reduce: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
