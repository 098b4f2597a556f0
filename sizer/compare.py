"""The sizer's predictions beside the bench figures."""

import argparse
import csv
import hashlib
import json
import math
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizer" / "ota_sizes.toml"
OUTPUT = ROOT / "doc" / "sizer_against_benches.rst"
OTA_CELL = "cells/ota.spice"

GAIN_LIMIT_DB = 2.0
BINDING_DUAL = 1e-3
RELATIVE_LIMIT_PCT = 10.0

# Figures in the order of the table: row of signoff, key of the sizer, label, unit, how the error is given
FIGURES = (
    ("ota_gain", "gain_db", "DC gain", "dB", "decibels"),
    ("ota_ugf", "ugf_mhz", "Unity-gain frequency", "MHz", "percent"),
    ("ota_pm", "phase_margin_deg", "Phase margin", "deg", "degrees"),
    ("settling", "settling_ns", "Settling to 0.1 %", "ns", "percent"),
)
KEYS = {row: key for row, key, _, _, _ in FIGURES}
LABELS = {key: (label, unit, kind) for _, key, label, unit, kind in FIGURES}

# Where each figure of a sign-off run lands among the sizer's corners
RUN_PLACES = {"tt": "tt", "ss_hot": "ss_hot", "ss_cold": "ss_cold", "ff_cold": "ff_cold"}
RUN_EXTRA = {("ota_pm_fast_hot", "ff_cold temp=105 vdd=3.0"): ("ff_hot", "phase_margin_deg")}
CROSSING_PLACES = {"ff_hot_low": "ff_hot", "ss_hot_bcs": "ss_hot_bcs", "ff_cold_wcs": "ff_cold_wcs"}


class CompareError(Exception):
    """An input is missing, incomplete or garbled."""


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CompareError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CompareError(f"{where}: {text!r} is not finite")
    return value


def read_values(folder):
    """signoff's spec/values.csv of a run folder as {(row, where): value}."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CompareError(f"{path} has no row, where and value columns")
        for line, record in enumerate(reader, start=2):
            if None in record.values() or None in record:
                raise CompareError(f"{path}:{line}: the line does not have the header's columns")
            place = (record["row"], record["where"])
            value = number(record["value"], f"{path}:{line}")
            if place in values and values[place] != value:
                raise CompareError(f"{path}:{line}: {place[0]} at {place[1]} is given twice with two values")
            values[place] = value
    if not values:
        raise CompareError(f"{path} holds no values")
    return values


def netlist_source(folder):
    """Whether the run simulated the extracted OTA core or its schematic, from the netlist it used."""
    path = Path(folder) / "netlists" / "ota.spice"
    if not path.is_file():
        raise CompareError(f"{path} is missing, so the source of the OTA's figures is unknown")
    lines = path.read_text().splitlines()
    if not lines:
        raise CompareError(f"{path} is empty")
    return "extracted" if "extracted" in lines[0].lower() else "schematic"


def read_report(folder):
    """Name and verdict of a signoff run, after checking that it simulated the present OTA cell."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CompareError(f"{path} is not JSON ({error})") from None
    if not isinstance(report, dict):
        raise CompareError(f"{path} does not hold a report")
    for key in ("name", "verdict", "inputs"):
        if key not in report:
            raise CompareError(f"{path} has no {key}")
    recorded = report["inputs"].get(OTA_CELL) if isinstance(report["inputs"], dict) else None
    if recorded is None:
        raise CompareError(f"{path} does not record {OTA_CELL} among its inputs")
    if not (ROOT / OTA_CELL).is_file():
        raise CompareError(f"{ROOT / OTA_CELL} is missing")
    present = hashlib.sha256((ROOT / OTA_CELL).read_bytes()).hexdigest()
    if recorded != present:
        raise CompareError(f"{path}: the run simulated another {OTA_CELL} than the one in this checkout")
    return report["name"], report["verdict"]


def read_sizes(path):
    """The sizer's result, and its figures at its corners and at the passive crossings by place."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    try:
        sizes = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{path} is not TOML ({error})") from None
    places = {}
    for section in ("corner", "crossing"):
        for name, figures in sizes.get(section, {}).items():
            if not isinstance(figures, dict):
                raise CompareError(f"{path}: [{section}.{name}] is not a table")
            places[name] = figures
    if not places:
        raise CompareError(f"{path} has no [corner.*] predictions")
    return sizes, places


def sizes_number(sizes, section, key, path):
    """A number from a [section] or [section.place] table of the sizer's result."""
    table = sizes
    for part in section.split("."):
        table = table.get(part) if isinstance(table, dict) else None
    if not isinstance(table, dict) or key not in table:
        raise CompareError(f"{path}: [{section}] has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{path}: {key} in [{section}] is {value!r}, not a number")
    return float(value)


def prediction(places, place, key, path):
    figures = places.get(place)
    if figures is None:
        raise CompareError(f"{path} has no prediction at {place}")
    if key not in figures:
        raise CompareError(f"{path}: the prediction at {place} has no {key}")
    value = figures[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{path}: {key} at {place} is {value!r}, not a number")
    return float(value)


def dual(sizes, group, path):
    """Duals of the program's rows of one group."""
    values = []
    for row in sizes.get("sensitivity", []):
        if isinstance(row, dict) and row.get("group") == group:
            if not isinstance(row.get("dual"), (int, float)) or isinstance(row.get("dual"), bool):
                raise CompareError(f"{path}: the dual of {row.get('name')!r} is {row.get('dual')!r}, not a number")
            values.append(float(row["dual"]))
    if not values:
        raise CompareError(f"{path} has no [[sensitivity]] rows of the group {group}")
    return values


def span(values):
    return min(values), max(values)


def notes(rows, sizes, places, path):
    """What the page says about each figure, with the spread of its errors and the sizer's operating points."""
    def errors(key, unit_key="error"):
        return span([row[unit_key] for row in rows if row["key"] == key])

    gain = errors("gain_db")
    margin = errors("phase_margin_deg")
    settle = errors("settling_ns", "percent")
    used = sorted({row["place"] for row in rows})
    fit_high = span([100 * (sizes_number(sizes, f"operating.{place}", "pair_gm_fit_ms", path)
                            / sizes_number(sizes, f"operating.{place}", "pair_gm_ms", path) - 1) for place in used])
    switch = span([sizes_number(sizes, f"operating.{place}", "switch_ohm", path) for place in used])
    program_ugf = span([100 * (prediction(places, row["place"], "program_ugf_mhz", path) / row["bench"] - 1)
                        for row in rows if row["key"] == "ugf_mhz"])
    program_settle = span([100 * (prediction(places, row["place"], "program_settling_ns", path) / row["bench"] - 1)
                           for row in rows if row["key"] == "settling_ns"])
    ugf_dual = max(dual(sizes, "ugf", path))
    ratio = sizes_number(sizes, "settle_calibration", "prediction_ratio", path)
    program_ratio = sizes_number(sizes, "settle_calibration", "program_ratio", path)
    return {
        "gain_db": (
            f"The gain is the program's own posynomial on the device fits, and lies {gain[0]:+.2f} to "
            f"{gain[1]:+.2f} dB from the bench. The output conductances in it are fitted at fixed drain "
            "voltages, while the bias, set at tt, moves the folding sources' drain voltage at the other "
            "corners." + (" No operating point corrects the gain, because it stays within "
                          f"{GAIN_LIMIT_DB:g} dB." if max(abs(gain[0]), abs(gain[1])) <= GAIN_LIMIT_DB else "")),
        "ugf_mhz": (
            "The unity-gain frequency is where the loop gain crosses 0 dB. It takes the pair's "
            "transconductance from an operating point of the sized core at each corner, and the folding pole "
            "and the mirror's pole-zero pairs of the phase model. The monomial fit reads the pair's "
            f"transconductance {fit_high[0]:.1f} to {fit_high[1]:.1f} % above the operating point, and the "
            "poles lower the crossing by a few percent more. The program's own row (program_ugf_mhz, the "
            f"fit over the whole bench load) lies {program_ugf[0]:+.1f} to {program_ugf[1]:+.1f} % from the "
            "bench." + (f" It is left as it is, because it is far from binding (its largest dual is {ugf_dual:.1e})."
                        if ugf_dual < BINDING_DUAL else f" It binds (dual {ugf_dual:.2g}), so the sizes rest on it.")),
        "phase_margin_deg": (
            "The phase margin is the three-pole model less the excess lag that the sizer's own ota_ac runs "
            "showed at each corner. A passive crossing takes the lag of the corner with the same "
            "transistors, supply and temperature. The sizer's runs use the schematic core with the wire "
            f"loads in sizer/core.py and sizer/ota.py, and the prediction lies {margin[0]:+.2f} to {margin[1]:+.2f} degrees "
            "from the bench. The design failure note \"Sizer predictions miss the benches away from the "
            "settle corner\" records how little of the difference between the schematic and the extracted "
            "core the wire loads explain."),
        "settling_ns": (
            "The settling is slewing on the smaller of the tail and folding currents, then the linear time "
            "constants with the pair at its operating point. Each of the two switches in the charge path "
            f"adds the tgate's on resistance at the corner ({switch[0]:.0f} to {switch[1]:.0f} Ohm from "
            "operating points) over the bench's five parallel tgates, times the sampling array. The load "
            "counts the damping branch that the integrator drives while it integrates. One ratio "
            f"({ratio:.3f}), from the sizer's settle run at ss_hot, scales every corner, and the prediction "
            f"lies {settle[0]:+.1f} to {settle[1]:+.1f} % from the bench. The program's own settling row "
            f"(program_settling_ns) keeps 1 ns a switch and its own ratio ({program_ratio:.3f}), and lies "
            f"{program_settle[0]:+.1f} to {program_settle[1]:+.1f} % from the bench. It is held at ss_hot "
            "alone, where both agree, so it is left as it is."),
    }


def conditions(places, place):
    text = places.get(place, {}).get("conditions", "")
    return text if isinstance(text, str) else ""


def gather(values, places, sizes_path, run_label, mapping, extra, source):
    """One comparison a figure and place: every mapped figure must be in the run."""
    rows = []
    for where, place in mapping.items():
        for row, key in KEYS.items():
            if (row, where) not in values:
                raise CompareError(f"{run_label}: {row} at {where} is missing")
            rows.append(comparison(key, place, where, run_label, values[(row, where)],
                                   prediction(places, place, key, sizes_path), source))
    for (row, where), (place, key) in extra.items():
        if (row, where) not in values:
            raise CompareError(f"{run_label}: {row} at {where} is missing")
        rows.append(comparison(key, place, where, run_label, values[(row, where)],
                               prediction(places, place, key, sizes_path), source))
    return rows


def comparison(key, place, where, run_label, bench, predicted, source):
    """The error of one prediction, in the unit that the figure is judged by."""
    if bench == 0:
        raise CompareError(f"{run_label}: {key} at {where} is zero, so no relative error exists")
    percent = 100 * (predicted / bench - 1)
    kind = LABELS[key][2]
    if kind == "decibels":
        error = predicted - bench
        misses = abs(error) > GAIN_LIMIT_DB
    else:
        error = predicted - bench if kind == "degrees" else percent
        misses = abs(percent) > RELATIVE_LIMIT_PCT
    return {"key": key, "place": place, "where": where, "run": run_label, "bench": bench,
            "predicted": predicted, "error": error, "percent": percent, "misses": misses, "source": source}


def largest_errors(rows):
    """The largest error of each figure over every place, by its size, with the place."""
    worst = {}
    for row in rows:
        size = abs(row["error"]) if LABELS[row["key"]][2] == "decibels" else abs(row["percent"])
        if row["key"] not in worst or size > worst[row["key"]][0]:
            worst[row["key"]] = (size, row)
    return {key: row for key, (_, row) in worst.items()}


def error_text(row):
    kind = LABELS[row["key"]][2]
    if kind == "decibels":
        return f"{row['error']:+.2f} dB"
    if kind == "degrees":
        return f"{row['error']:+.2f} deg ({row['percent']:+.1f} %)"
    return f"{row['percent']:+.1f} %"


def value_text(value):
    return f"{value:.2f}" if abs(value) < 100 else f"{value:.1f}"


def place_text(row):
    return row["where"] if row["where"] == row["place"] else f"{row['where']} (sizer's {row['place']})"


def document(rows, places, command, runs, remarks):
    lines = [f".. Generated by {command}. Do not edit by hand.", "",
             "Sizer against the benches", "=========================", "",
             "The sizer predicts the OTA's DC gain, unity-gain frequency, phase margin and settling at each "
             "corner (``make size`` writes them to sizer/ota_sizes.toml). This page sets each prediction beside "
             "the figure that the project's bench printed at the same corner, so you can see how far the "
             "program's model can be trusted. The gain and the phase margin are errors in decibels and degrees, "
             "the others in percent. A prediction misses when it lies more than "
             f"{GAIN_LIMIT_DB:g} dB or {RELATIVE_LIMIT_PCT:g} % from the bench.", ""]
    lines += ["The bench figures come from these runs:", ""]
    for label, text in runs:
        lines.append(f"- {label}: {text}")
    lines += ["", "The sizer's figures are model figures. They come from the program's device fits, from "
              "operating points of the sized core and of the tgate, and from the sizer's own runs of the OTA "
              "benches on the schematic core (``make size``).", ""]

    for key, (label, unit, _) in LABELS.items():
        title = f"{label} ({unit})"
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Corner", "     - Conditions", "     - Run", "     - Sizer", "     - Bench", "     - Error",
                  "     - Bench source"]
        for row in rows:
            if row["key"] == key:
                lines += [f"   * - {place_text(row)}", f"     - {conditions(places, row['place'])}",
                          f"     - {row['run']}", f"     - {value_text(row['predicted'])}",
                          f"     - {value_text(row['bench'])}", f"     - {error_text(row)}", f"     - {row['source']}"]
        lines.append("")

    lines += ["Largest errors", "--------------", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Figure", "     - Largest error", "     - Corner", "     - Run"]
    worst = largest_errors(rows)
    for key in LABELS:
        if key in worst:
            row = worst[key]
            lines += [f"   * - {LABELS[key][0]}", f"     - {error_text(row)}", f"     - {row['where']}",
                      f"     - {row['run']}"]
    lines.append("")

    lines += ["Misses", "------", ""]
    misses = [row for row in rows if row["misses"]]
    if misses:
        for row in misses:
            lines.append(f"- {LABELS[row['key']][0]} at {row['where']} ({row['run']}): the sizer gives "
                         f"{value_text(row['predicted'])} {LABELS[row['key']][1]} and the bench "
                         f"{value_text(row['bench'])} {LABELS[row['key']][1]}, {error_text(row)}.")
    else:
        lines.append(f"Every prediction lies within {GAIN_LIMIT_DB:g} dB or {RELATIVE_LIMIT_PCT:g} % of its bench "
                     "figure.")
    lines.append("")

    lines += ["Notes", "-----", ""]
    for key in LABELS:
        lines += [remarks[key], ""]
    return "\n".join(lines)


def run_text(name, verdict, folder, source):
    return f"``signoff run`` of {name} in {folder} (verdict {verdict}), OTA core {source}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Set the sizer's predictions beside the bench figures.")
    parser.add_argument("--run", required=True, help="output folder of signoff run signoff/biquad.toml")
    parser.add_argument("--crossings", help="output folder of signoff sim benches/crossings.toml ota_ac settle")
    parser.add_argument("--sizes", default=str(SIZES), help="the sizer's result")
    parser.add_argument("--out", default=str(OUTPUT), help="page to write")
    options = parser.parse_args(arguments)
    command = "python3 -m sizer.compare " + " ".join(shlex.quote(word) for word in (
        arguments if arguments is not None else sys.argv[1:]))

    try:
        print(f"compare: reading the sizer's predictions from {options.sizes}", flush=True)
        sizes, places = read_sizes(options.sizes)

        print(f"compare: reading the sign-off run in {options.run}", flush=True)
        name, verdict = read_report(options.run)
        source = netlist_source(options.run)
        values = read_values(options.run)
        rows = gather(values, places, options.sizes, "sign-off", RUN_PLACES, RUN_EXTRA, source)
        runs = [("sign-off", run_text(name, verdict, options.run, source))]

        if options.crossings:
            print(f"compare: reading the crossings in {options.crossings}", flush=True)
            crossing_source = netlist_source(options.crossings)
            crossing_values = read_values(options.crossings)
            rows += gather(crossing_values, places, options.sizes, "crossings", CROSSING_PLACES, {}, crossing_source)
            runs.append(("crossings", f"``signoff sim`` of benches/crossings.toml (ota_ac and settle) in "
                                      f"{options.crossings}, OTA core {crossing_source}"))
        remarks = notes(rows, sizes, places, options.sizes)
    except CompareError as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1

    for row in rows:
        flag = "misses" if row["misses"] else "within"
        print(f"compare: {row['key']:17s} {row['where']:26s} sizer {value_text(row['predicted']):>7s} "
              f"bench {value_text(row['bench']):>7s} {error_text(row):>20s} {flag}")
    output = Path(options.out)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(document(rows, places, command, runs, remarks))
    print(f"compare: {sum(row['misses'] for row in rows)} of {len(rows)} predictions miss; wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
