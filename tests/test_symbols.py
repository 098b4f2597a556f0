"""Pins of the xschem symbols against their subcircuits"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import ROOT

SYMBOLS = ROOT / "symbols"
CASES = ROOT / "tests" / "cases"
README = ROOT / "README.md"
PRODUCTS = ("biquad", "biquad_fd")
DIRECTIONS = {"input": "in", "output": "out", "supply": "inout", "ground": "inout"}
XSCHEM_DIRECTIONS = ("in", "out", "inout")


class SymbolError(Exception):
    pass


@dataclass
class Symbol:
    type: str
    format: str
    spice_sym_def: str
    pins: list  # (name, dir) in the order the format writes them
    subcircuit: str


# SPICE files

def spice_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def subcircuit_ports(text, name, source):
    for line in spice_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise SymbolError(f"{source} has no .subckt {name}")


def instance_subcircuits(text):
    """Subcircuit name of every X instance: its last word that is no parameter."""
    return {[word for word in line.split() if "=" not in word][-1] for line in spice_lines(text)
            if line.lstrip()[0] in "xX"}


def top_level_instances(text):
    """Instance lines outside every .subckt, as words."""
    depth, instances = 0, []
    for line in spice_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and word[0] == "x":
            instances.append(line.split())
    return instances


def defined_subcircuits(text):
    return {line.split()[1] for line in spice_lines(text) if line.split()[0].lower() == ".subckt"}


# README pin tables

def readme_directions(text, product):
    """Port directions of the product's pin table: the table under ### Pins in the section titled (product)."""
    lines = text.splitlines()
    try:
        section = next(index for index, line in enumerate(lines)
                       if line.startswith("## ") and line.rstrip().endswith(f"({product})"))
        table = next(index for index in range(section + 1, len(lines)) if lines[index].strip() == "### Pins")
    except StopIteration:
        raise SymbolError(f"README.md has no pin table of {product}") from None
    if any(line.startswith("## ") for line in lines[section + 1:table]):
        raise SymbolError(f"README.md: the section of {product} has no pin table")
    rows = []
    for line in lines[table + 1:]:
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif rows or line.startswith("#"):
            break
    if len(rows) < 3 or rows[0][:2] != ["Port", "Direction"] or set(rows[1][0]) != {"-"}:
        raise SymbolError(f"README.md: the pin table of {product} has no Port and Direction header")
    directions = {}
    for row in rows[2:]:
        if row[1] not in DIRECTIONS:
            raise SymbolError(f"README.md, pins of {product}: unknown direction {row[1]!r} in {row}")
        for port in row[0].split(","):
            directions[port.strip()] = DIRECTIONS[row[1]]
    return directions


# xschem symbols

def braced(text, start):
    """The text between the brace at start and its match; a backslash escapes the next character."""
    depth, index = 0, start
    while index < len(text):
        if text[index] == "\\":
            index += 2
            continue
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:index]
        index += 1
    raise SymbolError("unmatched brace")


def attributes(text):
    """key=value pairs of an xschem property string; a value is a quoted string or a word."""
    found = {}
    for match in re.finditer(r'(\w+)=("((?:[^"\\]|\\.)*)"|\S+)', text, re.S):
        found[match.group(1)] = match.group(3) if match.group(3) is not None else match.group(2)
    return found


def read_symbol(path):
    """Type, format and pins of a symbol, the pins in the order that its format writes them."""
    text = Path(path).read_text()
    heads = list(re.finditer(r"^K \{", text, re.M))
    if len(heads) != 1:
        raise SymbolError(f"{path}: {len(heads)} K blocks")
    properties = attributes(braced(text, heads[0].end() - 1))
    boxes = []
    for head in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{", text, re.M):
        pin = attributes(braced(text, head.end() - 1))
        if "name" not in pin or pin.get("dir") not in XSCHEM_DIRECTIONS:
            raise SymbolError(f"{path}: pin box without a name or a direction: {head.group(0)}")
        boxes.append(pin)
    if not boxes:
        raise SymbolError(f"{path}: no pin boxes")
    numbered = [box for box in boxes if "sim_pinnumber" in box]
    if numbered:
        numbers = [box.get("sim_pinnumber", "") for box in boxes]
        if len(numbered) != len(boxes) or not all(number.isdigit() for number in numbers) \
                or len(set(numbers)) != len(numbers):
            raise SymbolError(f"{path}: sim_pinnumber is not one distinct number on every pin: {numbers}")
        boxes.sort(key=lambda box: int(box["sim_pinnumber"]))
    pins = [(box["name"], box["dir"]) for box in boxes]
    words = properties.get("format", "").split()
    if len(words) < 2 or words[0] not in ("@name", "@spiceprefix@name"):
        raise SymbolError(f"{path}: format {properties.get('format')!r} does not begin with @name")
    if "@pinlist" in words:
        if words.index("@pinlist") != 1:
            raise SymbolError(f"{path}: format {properties['format']!r} writes words between name and pins")
    else:
        written = [word[2:] for word in words[1:-1]]
        by_name = dict(pins)
        if not all(word.startswith("@@") for word in words[1:-1]) or sorted(written) != sorted(by_name):
            raise SymbolError(f"{path}: format {properties['format']!r} writes neither @pinlist nor every pin")
        pins = [(name, by_name[name]) for name in written]
    subcircuit = Path(path).stem if words[-1] == "@symname" else words[-1]
    return Symbol(properties.get("type", ""), properties["format"], properties.get("spice_sym_def", ""), pins,
                  subcircuit)


def check_symbol(path, product, readme_text=None):
    """Refuses a symbol whose pins differ from the subcircuit's ports in order or direction."""
    symbol = read_symbol(path)
    ports = subcircuit_ports((ROOT / "cells" / f"{product}.spice").read_text(), product, f"cells/{product}.spice")
    directions = readme_directions(readme_text if readme_text is not None else README.read_text(), product)
    if symbol.type != "subcircuit":
        raise SymbolError(f"{path}: type {symbol.type!r}, not subcircuit")
    if symbol.subcircuit != product:
        raise SymbolError(f"{path}: the format names {symbol.subcircuit}, not {product}")
    if not symbol.spice_sym_def.strip():
        raise SymbolError(f"{path}: no spice_sym_def brings the subcircuit into the netlist")
    if sorted(directions) != sorted(ports):
        raise SymbolError(f"README.md's pins of {product} {sorted(directions)} differ from its ports {ports}")
    names = [name for name, _ in symbol.pins]
    if names != ports:
        raise SymbolError(f"{path}: pins in netlist order {names}, subcircuit ports {ports}")
    for name, direction in symbol.pins:
        if direction != directions[name]:
            raise SymbolError(f"{path}: pin {name} is {direction}, README.md gives {directions[name]}")
    return symbol


@pytest.mark.parametrize("product", PRODUCTS)
def test_symbol_pins_match_subcircuit(product):
    print(f"symbols test: symbols/{product}.sym against cells/{product}.spice and README.md's pin table")
    symbol = check_symbol(SYMBOLS / f"{product}.sym", product)
    print(f"symbols test: {product}: {' '.join(f'{name}({direction})' for name, direction in symbol.pins)}")


def exchange_pin_numbers(text):
    numbers = {"vin": "1", "vout": "2"}
    for name, number in numbers.items():
        assert f"name={name} dir=" in text and f"sim_pinnumber={number}}}" in text
    text = text.replace("sim_pinnumber=1}", "sim_pinnumber=first}").replace("sim_pinnumber=2}", "sim_pinnumber=1}")
    return text.replace("sim_pinnumber=first}", "sim_pinnumber=2}")


def exchange_boxes(text):
    text = re.sub(r" sim_pinnumber=\d+", "", text)
    lines = text.splitlines(keepends=True)
    first, second = (next(index for index, line in enumerate(lines)
                          if line.startswith("B 5 ") and f"name={name} " in line) for name in ("vin", "vout"))
    lines[first], lines[second] = lines[second], lines[first]
    return "".join(lines)


def turn_output_to_input(text):
    assert "name=vout dir=out" in text
    return text.replace("name=vout dir=out", "name=vout dir=in")


@pytest.mark.parametrize("change", [exchange_pin_numbers, exchange_boxes, turn_output_to_input])
def test_changed_symbol_is_refused(tmp_path, change):
    print(f"symbols test: a copy of biquad.sym with {change.__name__.replace('_', ' ')} is refused")
    check_symbol(SYMBOLS / "biquad.sym", "biquad")
    changed = tmp_path / "biquad.sym"
    changed.write_text(change((SYMBOLS / "biquad.sym").read_text()))
    with pytest.raises(SymbolError) as refusal:
        check_symbol(changed, "biquad")
    print(f"symbols test: refused: {refusal.value}")


def test_readme_table_without_direction_is_refused():
    print("symbols test: a pin table with an unknown direction, or none, is refused")
    text = README.read_text()
    with pytest.raises(SymbolError):
        readme_directions(text.replace("| clk | input |", "| clk | clock |", 1), "biquad")
    with pytest.raises(SymbolError):
        readme_directions(text.replace("### Pins", "### Ports"), "biquad_fd")


def kit_subcircuits():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's devices can't be read"
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    libraries = sorted(models.glob("*.lib"))
    assert libraries, f"{models} holds no model library"
    names = set()
    for library in libraries:
        names |= defined_subcircuits(library.read_text(errors="replace"))
    return names


@pytest.mark.parametrize("product", PRODUCTS)
def test_xschem_netlists_ports_in_order(tmp_path, product):
    assert shutil.which("xschem"), "xschem is missing"
    case = CASES / f"symbol_{product}.sch"
    netlist = tmp_path / f"symbol_{product}.spice"
    # No xschemrc is read (-i), so that no user setting changes the netlist; the symbols' folder is appended
    # to xschem's own search path, which holds the port labels.
    command = ["xschem", "-i", "-x", "-q", "-r", "-n", "-s", "-o", str(tmp_path), "--netlist_filename", netlist.name,
               "--tcl", f"append XSCHEM_LIBRARY_PATH :{SYMBOLS}", str(case)]
    print(f"symbols test: {' '.join(command)}")
    done = subprocess.run(command, cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=120)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, f"xschem exited {done.returncode}"
    assert netlist.is_file(), f"xschem wrote no {netlist.name}"
    text = netlist.read_text()
    ports = subcircuit_ports((ROOT / "cells" / f"{product}.spice").read_text(), product, f"cells/{product}.spice")
    instances = top_level_instances(text)
    assert len(instances) == 1, f"{netlist.name} holds {len(instances)} top-level instances"
    print(f"symbols test: {' '.join(instances[0])}")
    assert instances[0] == ["x1", *(f"net_{port}" for port in ports), product]
    # The netlist defines the subcircuit with the same ports, and every cell under it, down to the kit's devices
    assert subcircuit_ports(text, product, netlist.name) == ports
    missing = instance_subcircuits(text) - defined_subcircuits(text) - kit_subcircuits()
    assert not missing, f"{netlist.name} uses undefined subcircuits {sorted(missing)}"
    print(f"symbols test: {product}: instance line in port order, and every subcircuit defined")
