"""Pooled offset of both OTA cores"""

import argparse
import csv
import math
import re
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from reduced_compare import CompareError, list_table, write_section  # noqa: E402

OUTPUT = ROOT / "sizer" / "offset_pool.toml"
DOCUMENT = ROOT / "doc" / "verification.rst"
BEGIN = ".. offset-pool: begin"
END = ".. offset-pool: end"
CORNER = "tt"
LEAST_SAMPLES = 120
OFFSET = re.compile(r"^\s*offset_mv\s*=\s*(\S+)\s*$", re.M)
SEED = re.compile(r"^\.option\b.*\bseed=(\d+)", re.M | re.I)
SAMPLE = re.compile(rf"^{CORNER}_sample_(\d+)$")
SET = re.compile(r"^seed_(\d+)$")
WHERE = re.compile(rf"^{CORNER}, sigma of (\d+) samples$")
SCALE_UM = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum]?)$", re.I)


@dataclass(frozen=True)
class Product:
    key: str
    title: str
    configuration: str
    bench: str
    row: str
    cell: str
    schematic: str
    sizes: str
    row_netlist: str
    row_netlist_kind: str
    sizer: str


PRODUCTS = (
    Product("single_ended", "Single-ended", "signoff/biquad.toml", "ota_offset", "ota_offset", "ota",
            "cells/ota.spice", "sizer/ota_sizes.toml", "reduced extraction (build/reduced/ota.spice)", "extracted",
            "make size"),
    Product("fully_differential", "Fully differential", "signoff/biquad_fd.toml", "ota_fd_offset", "fd_ota_offset",
            "ota_fd", "cells/ota_fd.spice", "sizer/ota_fd_sizes.toml", "schematic", "schematic", "make size-fd"),
)


class PoolError(Exception):
    """A run folder or a netlist is missing, incomplete or garbled."""


@dataclass
class SampleSet:
    folder: Path
    seeds: list
    offsets: list
    sigma: float
    sizes: dict
    netlist: str


def length_um(text, where):
    """A SPICE length in um."""
    match = NUMBER.match(text.strip())
    if not match or match.group(2).lower() == "meg":
        raise PoolError(f"{where}: {text!r} is not a length")
    return round(float(match.group(1)) * SCALE_UM[match.group(2).lower()], 9)


def mos_sizes(text, cell, where):
    """Each MOS instance of one subcircuit, by name, with w and l in um and ng."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and not line.startswith("*"):
            lines.append(line)
    if not found:
        raise PoolError(f"{where}: no subcircuit {cell}")
    devices = {}
    for line in lines:
        words = line.split()
        positional = [word for word in words if "=" not in word]
        if len(positional) < 2 or not re.search(r"_[np]mos$", positional[-1].lower()):
            continue
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        name = words[0].lower()
        missing = [key for key in ("w", "l", "ng") if key not in parameters]
        if missing:
            raise PoolError(f"{where}: {name} gives no {', '.join(missing)}")
        if not re.fullmatch(r"\d+", parameters["ng"]):
            raise PoolError(f"{where}: {name} has ng={parameters['ng']}, not a whole number")
        if name in devices:
            raise PoolError(f"{where}: {name} appears twice")
        devices[name] = {"w_um": length_um(parameters["w"], f"{where}: {name} w"),
                         "l_um": length_um(parameters["l"], f"{where}: {name} l"),
                         "ng": int(parameters["ng"])}
    if not devices:
        raise PoolError(f"{where}: subcircuit {cell} holds no MOS instance")
    return devices


def read_sample(run, cell):
    """One mismatch run's seed, offset in mV and simulated core sizes."""
    match = SAMPLE.match(run.name)
    if not match:
        raise PoolError(f"{run} is not a {CORNER} mismatch sample")
    deck = run / "run.sp"
    if not deck.is_file():
        raise PoolError(f"{deck} is missing")
    seeds = SEED.findall(deck.read_text(errors="replace"))
    if len(seeds) != 1 or seeds[0] != match.group(1):
        raise PoolError(f"{deck} sets the seed {', '.join(seeds) or 'nowhere'}, not {match.group(1)}")
    logs = sorted(run.glob("*.log"))
    if not logs:
        raise PoolError(f"{run} holds no log")
    printed = [text for log in logs for text in OFFSET.findall(log.read_text(errors="replace"))]
    if len(printed) != 1:
        raise PoolError(f"{run} printed offset_mv {len(printed)} times, not once")
    try:
        value = float(printed[0])
    except ValueError:
        raise PoolError(f"{run}: offset_mv = {printed[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise PoolError(f"{run}: offset_mv = {printed[0]} is not finite")
    cells = run / "cells.spice"
    if not cells.is_file():
        raise PoolError(f"{cells} is missing")
    sizes = mos_sizes(cells.read_text(errors="replace"), cell, str(cells))
    return int(match.group(1)), value, sizes


def summary_sigma(folder, row):
    """The row's sample count and sigma from signoff's spec/values.csv."""
    table = folder / "spec" / "values.csv"
    if not table.is_file():
        raise PoolError(f"{table} is missing")
    with table.open(newline="") as stream:
        rows = [line for line in csv.DictReader(stream) if line.get("row") == row]
    if len(rows) != 1:
        raise PoolError(f"{table} holds {len(rows)} lines of the row {row}, not one")
    match = WHERE.match(rows[0].get("where") or "")
    if not match:
        raise PoolError(f"{table}: the row {row} reads {rows[0].get('where')!r}, not a sigma at {CORNER}")
    try:
        sigma = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise PoolError(f"{table}: the row {row} has no number") from None
    return int(match.group(1)), sigma


def netlist_kind(folder, cell):
    """Whether a run simulated the core's schematic or an extraction."""
    netlists = folder / "netlists"
    schematic = (netlists / f"{cell}.schematic.spice").is_file()
    extracted = (netlists / f"{cell}.spice").is_file()
    if schematic == extracted:
        raise PoolError(f"{netlists} holds {'both' if schematic else 'neither'} of {cell}'s netlists")
    return "schematic" if schematic else "extracted"


def read_set(folder, bench, row, cell, samples):
    """Every sample of one signoff sim run of a bench, exactly the count given."""
    folder = Path(folder)
    runs = folder / "spec" / bench
    if not runs.is_dir():
        raise PoolError(f"{runs} is missing")
    entries = sorted(runs.iterdir())
    strays = [entry.name for entry in entries if not SAMPLE.match(entry.name)]
    if strays:
        raise PoolError(f"{runs} holds runs other than {CORNER} samples: {', '.join(strays)}")
    if len(entries) != samples:
        raise PoolError(f"{runs} holds {len(entries)} samples, not {samples}")
    read = sorted((read_sample(entry, cell) for entry in entries), key=lambda sample: sample[0])
    seeds = [seed for seed, _, _ in read]
    offsets = [value for _, value, _ in read]
    sizes = read[0][2]
    for seed, _, other in read:
        if other != sizes:
            raise PoolError(f"{runs}: sample {seed} simulated other sizes of {cell} than sample {seeds[0]}")
    count, reported = summary_sigma(folder, row)
    if count != samples:
        raise PoolError(f"{folder}: signoff took the sigma of {count} samples, not {samples}")
    sigma = statistics.stdev(offsets)
    if abs(sigma - reported) > 1e-3 * reported + 1e-4:
        raise PoolError(f"{folder}: the samples read a sigma of {sigma:.6g} mV, signoff {reported:.6g} mV")
    return SampleSet(folder, seeds, offsets, sigma, sizes, netlist_kind(folder, cell))


def set_seed(folder):
    """signoff's --seed of a pool set, from its folder's name."""
    match = SET.match(Path(folder).name)
    if not match:
        raise PoolError(f"{folder}: a pool set's folder is named seed_N, N its --seed")
    return int(match.group(1))


def row_samples(product):
    """The row's own sample count from its configuration and the files it includes."""
    path = ROOT / product.configuration
    while True:
        data = tomllib.loads(path.read_text())
        for row in data.get("spec", []):
            if row.get("name") == product.row:
                if "samples" not in row:
                    raise PoolError(f"{path}: the row {product.row} has no samples")
                return int(row["samples"])
        if "include" not in data:
            raise PoolError(f"{product.configuration} and its includes hold no row {product.row}")
        path = ROOT / data["include"]


def prediction(product):
    """The sizer's prediction and its program's model alone, before the pool's ratio scales it."""
    path = ROOT / product.sizes
    try:
        sizes = tomllib.loads(path.read_text())
        value = sizes["predicted"]["offset_sigma_mv"]["value"]
        if "offset_calibration" in sizes:
            ratio = sizes["offset_calibration"]["ratio"]
        else:
            ratio = sizes["calibration"]["offset_ratio"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise PoolError(f"{path}: no predicted.offset_sigma_mv or offset ratio ({error})") from None
    return float(value), float(value) / float(ratio)


def pool(product, set_folders, row_folder, samples):
    """A product's pooled figures, with its row's figure on its own seeds and the sizer's prediction."""
    designed = mos_sizes((ROOT / product.schematic).read_text(), product.cell, product.schematic)
    sets = []
    for folder in set_folders:
        seed = set_seed(folder)
        found = read_set(folder, product.bench, product.row, product.cell, samples)
        if found.netlist != "schematic":
            raise PoolError(f"{folder} simulated an extraction of {product.cell}, not its schematic")
        if found.sizes != designed:
            raise PoolError(f"{folder} simulated other sizes of {product.cell} than {product.schematic}")
        print(f"offset_pool: {product.key} --seed {seed}: {len(found.offsets)} samples, "
              f"sigma {found.sigma:.3f} mV", flush=True)
        sets.append((seed, found))
    if len(sets) < 2:
        raise PoolError(f"{product.key}: a pool needs at least two sets")
    if len(sets) * samples < LEAST_SAMPLES:
        raise PoolError(f"{product.key}: {len(sets) * samples} samples, the sizers need at least {LEAST_SAMPLES}")
    row = read_set(row_folder, product.bench, product.row, product.cell, row_samples(product))
    if row.netlist != product.row_netlist_kind:
        raise PoolError(f"{row_folder} simulated the {row.netlist} {product.cell}, not the {product.row_netlist}")
    print(f"offset_pool: {product.key} row {product.row} on its own seeds: {len(row.offsets)} samples, "
          f"sigma {row.sigma:.3f} mV", flush=True)
    seeds = [seed for seed, _ in sets]
    if len(set(seeds)) != len(seeds):
        raise PoolError(f"{product.key}: a --seed is given twice")
    drawn = [seed for _, found in sets for seed in found.seeds]
    if len(set(drawn)) != len(drawn):
        raise PoolError(f"{product.key}: two sets share a sample's seed")
    shared = sorted(set(drawn) & set(row.seeds))
    if shared:
        raise PoolError(f"{product.key}: the pool repeats the row's seeds {shared}")
    offsets = [value for _, found in sets for value in found.offsets]
    figures = {
        "seeds": seeds,
        "sample_seed_ranges": [[min(found.seeds), max(found.seeds)] for _, found in sets],
        "samples": len(offsets),
        "sigma_mv": statistics.stdev(offsets),
        "mean_mv": statistics.mean(offsets),
        "set_sigma_mv": [found.sigma for _, found in sets],
        "row_samples": len(row.offsets),
        "row_sample_seed_range": [min(row.seeds), max(row.seeds)],
        "row_sigma_mv": row.sigma,
        "predicted_sigma_mv": prediction(product)[0],
        "model_sigma_mv": prediction(product)[1],
        "devices": designed,
    }
    print(f"offset_pool: {product.key} pooled: {figures['samples']} samples, sigma {figures['sigma_mv']:.3f} mV, "
          f"mean {figures['mean_mv']:+.3f} mV", flush=True)
    return figures


def set_command(product, samples):
    return (f"signoff sim {product.configuration} {product.bench} --corner {CORNER} --schematic "
            f"--samples {samples} --seed SEED")


def row_command(product):
    return f"signoff sim {product.configuration} {product.bench} --corner {CORNER}"


def number_list(values, digits):
    return "[" + ", ".join(f"{value:.{digits}f}" for value in values) + "]"


def toml_text(results, samples, command):
    lines = [f"# Generated by {command} (python3 -m sizer.offset_pool). Do not edit by hand.",
             "# Offset of both OTA cores at tt pooled over mismatch samples from seeds other than the offset rows',",
             "# for the sizers' offset calibration. sample_seed_ranges are the least and greatest ngspice seed of",
             "# each set; devices are the core's sizes that were simulated, as in its schematic.", ""]
    for product in PRODUCTS:
        figures = results[product.key]
        lines += [f"[{product.key}]",
                  f'bench = "{product.bench}"',
                  f'configuration = "{product.configuration}"',
                  f'corner = "{CORNER}"',
                  'netlist = "schematic"',
                  f'command = "{set_command(product, samples)}"',
                  f"seeds = {figures['seeds']}",
                  f"sample_seed_ranges = {figures['sample_seed_ranges']}",
                  f"row_samples = {figures['row_samples']}",
                  f"row_sample_seed_range = {figures['row_sample_seed_range']}",
                  f"samples = {figures['samples']}",
                  f"sigma_mv = {figures['sigma_mv']:.4f}",
                  f"mean_mv = {figures['mean_mv']:.4f}",
                  f"set_sigma_mv = {number_list(figures['set_sigma_mv'], 4)}",
                  "", f"[{product.key}.devices]"]
        for name, size in figures["devices"].items():
            lines.append(f"{name} = {{ w_um = {size['w_um']:.9g}, l_um = {size['l_um']:.9g}, ng = {size['ng']} }}")
        lines.append("")
    return "\n".join(lines)


def seed_span(ranges):
    return f"{min(low for low, _ in ranges)} to {max(high for _, high in ranges)}"


def rst(results, samples, command):
    body = []
    for product in PRODUCTS:
        figures = results[product.key]
        seeds = ", ".join(str(seed) for seed in figures["seeds"])
        pooled = (f"``{set_command(product, samples)}``, SEED = {seeds}")
        spread = ", ".join(f"{value:.3f}" for value in figures["set_sigma_mv"])
        body += [
            (product.title, f"Pooled sigma (mean {figures['mean_mv']:+.3f} mV)", pooled, "schematic",
             f"{figures['samples']}, ngspice seeds {seed_span(figures['sample_seed_ranges'])}",
             f"{figures['sigma_mv']:.3f}"),
            (product.title, f"Each set of {samples}, in the order of SEED", "the same runs", "schematic",
             f"{samples} each", spread),
            (product.title, f"Row {product.row} on its own seeds", f"``{row_command(product)}``", product.row_netlist,
             f"{figures['row_samples']}, ngspice seeds {seed_span([figures['row_sample_seed_range']])}",
             f"{figures['row_sigma_mv']:.3f}"),
            (product.title, "Program's model alone", f"``{product.sizer}``, predicted.offset_sigma_mv in {product.sizes} "
             "over its offset ratio", "model", "", f"{figures['model_sigma_mv']:.3f}"),
            (product.title, "Sizer's prediction, scaled by the pool", f"``{product.sizer}``, predicted.offset_sigma_mv in "
             f"{product.sizes}", "model", "", f"{figures['predicted_sigma_mv']:.3f}"),
        ]
    lines = [BEGIN, "", f"Written by ``{command}`` (sizer/offset_pool.py), at {CORNER}.", ""]
    lines += list_table(("Product", "Figure", "Run", "Netlist", "Samples", "Sigma, mV"), body)
    ratios = []
    for product in PRODUCTS:
        figures = results[product.key]
        scatter = 100.0 / math.sqrt(2.0 * (figures["samples"] - 1))
        low, high = min(figures["set_sigma_mv"]), max(figures["set_sigma_mv"])
        ratios.append(f"The {product.title.lower()} pool reads {figures['sigma_mv'] / figures['model_sigma_mv']:.2f} "
                      f"times its program's model alone, the ratio by which the sizer scales its prediction; "
                      f"its sets of {samples} span {low:.3f} to {high:.3f} mV, "
                      f"and its pooled sigma of {figures['samples']} samples has a standard error of about "
                      f"{scatter:.1f} %.")
    lines += [""] + textwrap.wrap(" ".join(ratios), 78)
    return "\n".join(lines + ["", END])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, required=True, help="samples of each set")
    parser.add_argument("--single-ended", nargs="+", required=True,
                        help="signoff sim folders of ota_offset on the schematic, each named seed_N")
    parser.add_argument("--single-ended-row", required=True, help="signoff sim folder of ota_offset on its own seeds")
    parser.add_argument("--fully-differential", nargs="+", required=True,
                        help="signoff sim folders of ota_fd_offset, each named seed_N")
    parser.add_argument("--fully-differential-row", required=True,
                        help="signoff sim folder of ota_fd_offset on its own seeds")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="TOML file to write")
    parser.add_argument("--doc", type=Path, help="RST file whose marked section is written")
    parser.add_argument("--command", default="make offset-pool", help="the command named in both files")
    arguments = parser.parse_args()

    folders = {"single_ended": (arguments.single_ended, arguments.single_ended_row),
               "fully_differential": (arguments.fully_differential, arguments.fully_differential_row)}
    try:
        if arguments.samples < 2:
            raise PoolError(f"--samples {arguments.samples}: a set's sigma needs at least two samples")
        results = {}
        for product in PRODUCTS:
            print(f"offset_pool: reading {product.key}", flush=True)
            sets, row = folders[product.key]
            results[product.key] = pool(product, sets, row, arguments.samples)
        arguments.out.write_text(toml_text(results, arguments.samples, arguments.command))
        print(f"offset_pool: wrote {arguments.out}", flush=True)
        section = rst(results, arguments.samples, arguments.command)
        if arguments.doc:
            write_section(arguments.doc, section, BEGIN, END)
            print(f"offset_pool: wrote the section of {arguments.doc}", flush=True)
        else:
            print(section)
    except (PoolError, CompareError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"offset_pool: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
