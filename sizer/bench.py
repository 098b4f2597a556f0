"""The project's own OTA benches, run on a candidate design for the sizer."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .sweep import SweepError, run_deck
from .trim import netlist, printed_value

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
INTEGRATING_UNITS = 51
UNIT_SIDE = "5.77u"
WORKERS = int(os.environ.get("SIZER_JOBS", "4"))
SWITCH_PROBE_V = 1e-3
FIXED_LOAD = re.compile(r"^xfixed\d+ out 0 cap_cmim w=\S+ l=\S+\n", re.M)
FIXED_LOAD_NOTE = re.compile(r"^\* fixed output load of the filter, .*\n", re.M)


def header(corner, seed=1, mismatch=False):
    """Model libraries, options, temperature and parameters of one run, as the sign-off writes them."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    suffix = "_mismatch" if mismatch else ""
    process, passive = corner["process"], corner["cap"]
    return "\n".join([
        f"* {corner['process']}, {corner['vdd']} V, {corner['temp']} C, cap {passive}",
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{passive}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{passive}{suffix}",
        f".lib {models}/cornerHBT.lib hbt_{passive}{suffix}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".option seed={seed} reltol=1e-4 method=gear",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ".param vcm=1.5",
        ".param ibias=1e-05",
        ".include cells.spice",
    ]) + "\n"


def candidate_cells(core, bias, wires_f):
    """The candidate core with its integrating array and wire loads, its bias, and the project's clock and switch."""
    text = netlist(core, bias, wires_f)
    array = "\n".join(f"xcint{k} cp cn cap_cmim w={UNIT_SIDE} l={UNIT_SIDE}" for k in range(1, INTEGRATING_UNITS + 1))
    text = text.replace(".subckt ota inp inn out vbn vbnc vbp vbpc vdd vss",
                        ".subckt ota inp inn out cp cn vbn vbnc vbp vbpc vdd vss")
    text = text.replace(".ends ota", array + "\n.ends ota")
    for cell in ("clkgen", "tgate"):
        text += (ROOT / "cells" / f"{cell}.spice").read_text() + "\n"
    return text


def fixed_load_units(text):
    """Units of fixed load on the settle bench's output."""
    return len(FIXED_LOAD.findall(text))


def with_fixed_load(text, units):
    """The settle bench with its fixed output load retyped to a candidate's count of units."""
    places = [found.start() for found in FIXED_LOAD.finditer(text)]
    notes = list(FIXED_LOAD_NOTE.finditer(text))
    if not places or len(notes) != 1 or units < 1:
        raise SweepError(f"the settle bench has {len(places)} fixed-load units and {len(notes)} notes above them")
    block = f"* fixed output load of the filter, {units} units, the sizer's count as in the top level\n" + "".join(
        f"xfixed{k} out 0 cap_cmim w={UNIT_SIDE} l={UNIT_SIDE}\n" for k in range(1, units + 1))
    start = notes[0].start()
    rest = FIXED_LOAD.sub("", text[notes[0].end():])
    return text[:start] + block + rest


def run_bench(bench, corner, folder, cells, seed=1, mismatch=False, load_units=None):
    """Run benches/BENCH.sp on the candidate in its own folder; return the figures that it printed.

    Given load_units, the settle bench's fixed output load is retyped to that count first.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    if load_units is not None:
        body = with_fixed_load(body, load_units)
    run_deck(header(corner, seed, mismatch) + body, folder, "run")
    log = (folder / "run.log").read_text()
    if re.search(r"^\s*error", log, re.M | re.I):
        raise SweepError(f"{folder}/run.log: the {bench} bench reported an error")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


def figure(figures, name, folder):
    if name not in figures:
        raise SweepError(f"{folder}: the bench printed no {name}")
    return figures[name]


def phase_margins(cells, corners, folder):
    """ota_ac's phase margin at every corner."""
    def one(name):
        where = Path(folder) / "ota_ac" / name
        return name, figure(run_bench("ota_ac", corners[name], where, cells), "pm_deg", where)
    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(one, corners))


def settling(cells, corner, folder, load_units=None):
    """settle's figure at one corner, read by the bench's own measurement script, with the candidate's fixed load."""
    where = Path(folder) / "settle"
    run_bench("settle", corner, where, cells, load_units=load_units)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "settle_measure.py")], cwd=ROOT / "benches",
                          env={**os.environ, "SIGNOFF_DIR": str(where.resolve())}, capture_output=True, text=True)
    found = re.search(r"^settle_ns = (\S+)$", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise SweepError(f"{where}: the settling measurement failed: {done.stderr.strip()[-200:]}")
    return float(found.group(1))


def switch_resistance(corners, folder):
    """On resistance in ohms of one tgate at VCM with its gates at the rails, at every corner."""
    tgate = (ROOT / "cells" / "tgate.spice").read_text()
    values = {}
    for name, corner in corners.items():
        where = Path(folder) / "switch"
        deck = "\n".join([
            f"tgate on resistance at {name}",
            f".lib cornerMOShv.lib mos_{corner['process']}",
            f".temp {corner['temp']}",
            ".option reltol=1e-4 method=gear",
            tgate,
            f"vsupply vdd 0 {corner['vdd']}",
            "vleft left 0 1.5",
            f"vright right 0 {1.5 + SWITCH_PROBE_V}",
            "xswitch left right vdd 0 vdd 0 tgate",
            ".control",
            "option num_threads=1",
            "op",
            f"let switch_ohm = {SWITCH_PROBE_V}/abs(i(vright))",
            "print switch_ohm",
            ".endc",
            ".end",
        ]) + "\n"
        run_deck(deck, where, name)
        values[name] = printed_value(where / f"{name}.log", "switch_ohm", "the switch resistance")
    return values
