"""Datasheet characteristics table"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sizer import compare  # noqa: E402

# Where each bench's circuit comes from in signoff/biquad.toml
SOURCES = {
    "ota_ac": "extracted",
    "ota_offset": "extracted",
    "ota_noise": "extracted, .noise estimate",
    "settle": "extracted",
    "filter_dc": "extracted OTA",
    "filter_tone": "extracted OTA",
    "loop": "extracted OTA",
    "clkgen": "schematic",
    "model": "model against extracted OTA",
}
MODEL_ONLY = {"thd": "model"}

# The sizer's prediction of each OTA row, by its key under [corner.*] of sizer/ota_sizes.toml
PREDICTIONS = {
    "ota_gain": "gain_db",
    "ota_ugf": "ugf_mhz",
    "ota_pm": "phase_margin_deg",
    "ota_pm_fast_hot": "phase_margin_deg",
    "settling": "settling_ns",
}
CROSSING_NAMES = {"ff_cold temp=105 vdd=3.0": "ff_hot"}
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# Figures that a bench prints without a row of their own, given in the table by their spread over the corners
PRINTED = (
    ("filter_dc", "offset_mv", "Filter output offset, mean of both DC levels' outputs less their mean input",
     "mV", "none"),
)

# Figures of the model bench, in the agreement table's columns
MODEL_FIGURES = (
    ("level_error_pct", "Level error (%)", "{:.4f}"),
    ("settle_error_pct", "Settling error (%)", "{:.4f}"),
    ("transistor_settle_us", "Transistors, 1 % settling (us)", "{:.3f}"),
    ("model_settle_us", "Model, 1 % settling (us)", "{:.3f}"),
    ("thd_dbc", "Model THD, 1 Vpp 10 kHz (dBc)", "{:.1f}"),
    ("ota_gain_db", "OTA gain in the transfer curve (dB)", "{:.2f}"),
    ("slew_current_ua", "Slewing current (uA)", "{:.1f}"),
    ("transconductance_us", "Transconductance (uS)", "{:.0f}"),
)


class TableError(Exception):
    pass


def read_rows(config_path):
    """Every [[spec]] row of a configuration and the files it includes, in their order."""
    rows = []
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    if "include" in config:
        rows.extend(read_rows(ROOT / config["include"]))
    rows.extend(config.get("spec", []))
    return rows


def read_values(run_folder):
    """signoff's values of a run as {row: {where: value}}."""
    values = {}
    for (row, where), value in compare.read_values(run_folder).items():
        values.setdefault(row, {})[where] = value
    return values


def corner_name(where):
    where = where.split(",")[0].strip()
    return CROSSING_NAMES.get(where, where)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f"at least {row['min']:g} {unit}"
    return f"at most {row['max']:g} {unit}"


def spread(by_corner):
    """Lowest, typical and highest value with the corners where the ends fall."""
    typical = by_corner.get("tt")
    low_corner = min(by_corner, key=lambda name: by_corner[name])
    high_corner = max(by_corner, key=lambda name: by_corner[name])
    return (by_corner[low_corner], low_corner), typical, (by_corner[high_corner], high_corner)


def number(value):
    if value is None:
        return ""
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    return f"{value:.4f}"


def prediction_text(row_name, sizes):
    key = PREDICTIONS.get(row_name)
    if key is None:
        return ""
    corners = sizes.get("corner", {})
    if row_name == "ota_pm_fast_hot":
        by_corner = {"ff_hot": corners["ff_hot"][key]}
    else:
        by_corner = {name: table[key] for name, table in corners.items() if name != "ff_hot"}
    if not by_corner:
        raise TableError(f"sizer/ota_sizes.toml has no [corner.*] {key}")
    (low, low_corner), typical, (high, high_corner) = spread(by_corner)
    if len(by_corner) == 1:
        return f"{number(low)} ({low_corner})"
    return f"{number(low)} ({low_corner}), {number(typical)}, {number(high)} ({high_corner})"


def table_lines(rows, values, sizes):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 26 14 11 9 11 15 14", "",
             "   * - Characteristic", "     - Limit", "     - Minimum", "     - Typical", "     - Maximum",
             "     - Source", "     - Sizer's prediction"]
    for row in rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        if name not in values:
            raise TableError(f"row {name} has no value in the run")
        by_corner = {corner_name(where): value for where, value in values[name].items()}
        (low, low_corner), typical, (high, high_corner) = spread(by_corner)
        unit = row.get("unit", "")
        single = len(by_corner) == 1
        about = row.get("about", name)
        if row.get("stretch"):
            about = f"Stretch: {about}"
        source = MODEL_ONLY.get(name, SOURCES.get(bench))
        if source is None:
            raise TableError(f"row {name} comes from bench {bench}, whose source is not known here")
        lines += [f"   * - {about}", f"     - {limit_text(row)}"]
        if single:
            lines += ["     -", f"     - {number(low)} {unit} ({low_corner})", "     -"]
        else:
            lines += [f"     - {number(low)} ({low_corner})", f"     - {number(typical)}",
                      f"     - {number(high)} ({high_corner})"]
        lines += [f"     - {source}", f"     - {prediction_text(name, sizes)}"]
    return lines


def printed_figure(run_folder, bench, corner, name):
    """A figure that a bench's measurement script printed as 'name = value' at a corner (its post.log)."""
    path = Path(run_folder) / "spec" / bench / corner / "post.log"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    values = []
    for line in path.read_text().splitlines():
        found, equals, value = line.partition(" = ")
        if equals and found.strip() == name:
            try:
                values.append(float(value))
            except ValueError:
                raise TableError(f"{path}: {name} reads {value!r}") from None
    if len(values) != 1 or not math.isfinite(values[0]):
        raise TableError(f"{path} has {len(values)} readings of {name}: {values}")
    return values[0]


def printed_lines(run_folder):
    """Rows of the characteristics table for the figures in PRINTED, minimum and maximum over the corners."""
    lines = []
    for bench, name, about, unit, limit in PRINTED:
        by_corner = {corner: printed_figure(run_folder, bench, corner, name) for corner in CORNERS}
        (low, low_corner), typical, (high, high_corner) = spread(by_corner)
        lines += [f"   * - {about} ({unit})", f"     - {limit}", f"     - {number(low)} ({low_corner})",
                  f"     - {number(typical)}", f"     - {number(high)} ({high_corner})",
                  f"     - {SOURCES[bench]}", "     -"]
    return lines


def model_figures(run_folder, corner):
    """The figures that the model bench printed at a corner."""
    path = Path(run_folder) / "spec" / "model" / corner / "command.log"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            try:
                figures[name] = float(value)
            except ValueError:
                raise TableError(f"{path}: {name} reads {value!r}") from None
    missing = [name for name, _, _ in MODEL_FIGURES if name not in figures]
    if missing:
        raise TableError(f"{path} has no {', '.join(missing)}")
    return figures


def model_lines(run_folder):
    figures = {corner: model_figures(run_folder, corner) for corner in CORNERS}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for name, title, style in MODEL_FIGURES:
        lines.append(f"   * - {title}")
        lines += [f"     - {style.format(figures[corner][name])}" for corner in CORNERS]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/biquad", help="signoff's folder of the run")
    parser.add_argument("--config", default="signoff/biquad.toml")
    parser.add_argument("--sizes", default="sizer/ota_sizes.toml")
    parser.add_argument("--run", required=True, help="the run that made the values, in words")
    parser.add_argument("--out", default="doc/characteristics.rst")
    parser.add_argument("--model-out", default="doc/model_agreement.rst")
    arguments = parser.parse_args()
    if not arguments.run.strip():
        parser.error("--run must name the run that made the values")

    print(f"tables: reading the values in {arguments.signoff}")
    try:
        rows = read_rows(ROOT / arguments.config)
        values = read_values(arguments.signoff)
        with open(arguments.sizes, "rb") as handle:
            sizes = tomllib.load(handle)
        lines = table_lines(rows, values, sizes) + printed_lines(arguments.signoff)
        agreement = model_lines(arguments.signoff)
    except (TableError, compare.CompareError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"tables: error: {error}", file=sys.stderr)
        return 1

    header = [f".. Generated by python3 datasheet/tables.py from {arguments.signoff}. Do not edit by hand.", "",
              f"Values from {arguments.run}. Minimum and maximum are over the four corners; a row held at one",
              "corner or crossing names it. ff_hot is the crossing ff, 3.0 V, 105 C with cap bcs. The sizer's",
              "predictions come from sizer/ota_sizes.toml (make size) at tt, ss_hot, ss_cold and ff_cold.", ""]
    Path(arguments.out).write_text("\n".join(header + lines) + "\n")
    print(f"tables: {len(rows)} rows written to {arguments.out}")
    model_header = [f".. Generated by python3 datasheet/tables.py from {arguments.signoff}. Do not edit by hand.", "",
                    f"The model bench's figures at each corner, from {arguments.run}. The transistor filter has its",
                    "OTA cores extracted. The level error is a share of the 1 V step.", ""]
    Path(arguments.model_out).write_text("\n".join(model_header + agreement) + "\n")
    print(f"tables: the model bench's figures written to {arguments.model_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
