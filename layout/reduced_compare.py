"""Reduced extraction against Magic's netlist"""

import argparse
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "datasheet"))
from run_times import RunTimeError, run_seconds  # noqa: E402

NETLISTS = ("magic", "reduced", "schematic")
CORNERS = ("tt", "ss_hot")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
OFFSET = re.compile(r"^offset_mv = (\S+)", re.M)
BEGIN = ".. reduced-compare: begin"
END = ".. reduced-compare: end"

# bench, figure, label, budget and how a difference is judged against it
ROWS = [
    ("ota_ac", "gain_db", "OTA DC gain, dB", 0.05, "absolute"),
    ("ota_ac", "ugf_mhz", "OTA unity-gain frequency, MHz", 0.5, "percent"),
    ("ota_ac", "pm_deg", "OTA phase margin, deg", 0.5, "absolute"),
    ("settle", "settle_ns", "Settling to 0.1 %, ns", 0.5, "percent"),
    ("filter_tone", "response_error_db", "Response against Butterworth, dB", 0.002, "absolute"),
    ("filter_tone", "power_mw", "Supply power, mW", None, "absolute"),
]
BENCHES = ("ota_ac", "settle", "filter_tone")


class CompareError(Exception):
    pass


def figures(run):
    """Every 'name = number' that a run's logs print."""
    found = {}
    for log in sorted(run.glob("*.log")):
        for name, text in FIGURE.findall(log.read_text(errors="replace")):
            try:
                found[name] = float(text)
            except ValueError:
                pass
    return found


def corner_run(folder, bench, corner):
    run = Path(folder) / "spec" / bench / corner
    if not run.is_dir():
        raise CompareError(f"{run} is missing")
    return run


def read_benches(folders):
    """Figures and ngspice seconds by netlist, bench and corner."""
    table = {}
    for netlist, folder in folders.items():
        for bench in BENCHES:
            for corner in CORNERS:
                run = corner_run(folder, bench, corner)
                try:
                    seconds = run_seconds(run)
                except RunTimeError as error:
                    raise CompareError(str(error))
                table[netlist, bench, corner] = (figures(run), seconds)
    return table


def pooled_offsets(folders):
    """Every sample's offset in mV from signoff's mismatch runs of ota_offset."""
    values = []
    for folder in folders:
        runs = sorted((Path(folder) / "spec" / "ota_offset").glob("*_sample_*"))
        if not runs:
            raise CompareError(f"{folder} holds no mismatch sample of ota_offset")
        for run in runs:
            match = OFFSET.search((run / "run.log").read_text(errors="replace")) if (run / "run.log").exists() else None
            if not match:
                raise CompareError(f"{run} printed no offset_mv")
            values.append(float(match.group(1)))
    return values


def difference(reference, value, kind):
    return 100.0 * (value - reference) / reference if kind == "percent" else value - reference


def compare(table, offsets):
    """Rows of (label, corner, Magic's, reduced, difference text, budget text, within)."""
    rows = []
    for bench, name, label, budget, kind in ROWS:
        for corner in CORNERS:
            magic = table["magic", bench, corner][0].get(name)
            reduced = table["reduced", bench, corner][0].get(name)
            if magic is None or reduced is None:
                raise CompareError(f"{bench} at {corner} printed no {name} on "
                                   f"{'Magic' if magic is None else 'the reduced'} netlist")
            change = difference(magic, reduced, kind)
            unit = " %" if kind == "percent" else ""
            within = None if budget is None else abs(change) <= budget
            budget_text = "" if budget is None else f"within {budget:g}{unit}"
            rows.append((label, corner, magic, reduced, f"{change:+.4g}{unit}", budget_text, within))
    sigma = {netlist: statistics.stdev(values) for netlist, values in offsets.items()}
    change = difference(sigma["magic"], sigma["reduced"], "percent")
    count = min(len(values) for values in offsets.values())
    rows.append((f"OTA offset sigma over {count} samples, mV", "tt", sigma["magic"], sigma["reduced"],
                 f"{change:+.3g} %", "within 5 %", abs(change) <= 5.0))
    return rows


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in row[1:]]
    return lines


def rst(rows, table, command):
    body = []
    for label, corner, magic, reduced, change, budget, within in rows:
        verdict = "" if within is None else ("yes" if within else "no")
        body.append((label, corner, f"{magic:.6g}", f"{reduced:.6g}", change, budget, verdict))
    lines = [BEGIN, "", f"Written by ``{command}``.", ""]
    lines += list_table(("Figure", "Corner", "Magic's netlist", "Reduced", "Difference", "Budget", "Within"), body)
    times = []
    for bench in BENCHES:
        for corner in CORNERS:
            seconds = {netlist: table[netlist, bench, corner][1] for netlist in NETLISTS}
            ratio = seconds["reduced"] / seconds["schematic"] if seconds["schematic"] > 0 else float("nan")
            times.append((bench, corner, f"{seconds['magic']:.1f}", f"{seconds['reduced']:.1f}",
                          f"{seconds['schematic']:.1f}", f"{ratio:.2f}"))
    lines += ["", "ngspice's analysis time of each run, in seconds:", ""]
    lines += list_table(("Bench", "Corner", "Magic's netlist", "Reduced", "Schematic", "Reduced over schematic"),
                        times)
    return "\n".join(lines + ["", END])


def write_section(document, section, begin=BEGIN, end=END):
    """Replace the lines from begin to end of an RST file."""
    text = document.read_text()
    if begin not in text or end not in text:
        raise CompareError(f"{document} has no '{begin}' and '{end}' lines")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    document.write_text(head + section + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--magic", required=True, help="signoff sim folder of the benches on Magic's netlist")
    parser.add_argument("--reduced", required=True, help="the same on the reduced netlist")
    parser.add_argument("--schematic", required=True, help="the same on the schematic")
    parser.add_argument("--offset-magic", nargs="+", required=True, help="ota_offset mismatch folders, Magic's")
    parser.add_argument("--offset-reduced", nargs="+", required=True, help="the same on the reduced netlist")
    parser.add_argument("--doc", type=Path, help="RST file whose marked section is written")
    parser.add_argument("--command", default="make reduced-compare", help="the command named in the section")
    arguments = parser.parse_args()

    try:
        print("reduced_compare: reading the bench runs")
        table = read_benches({"magic": arguments.magic, "reduced": arguments.reduced,
                              "schematic": arguments.schematic})
        print("reduced_compare: pooling the offset samples")
        offsets = {"magic": pooled_offsets(arguments.offset_magic),
                   "reduced": pooled_offsets(arguments.offset_reduced)}
        rows = compare(table, offsets)
        section = rst(rows, table, arguments.command)
        print(section)
        if arguments.doc:
            write_section(arguments.doc, section)
            print(f"reduced_compare: wrote the section of {arguments.doc}")
    except (CompareError, OSError) as error:
        print(f"reduced_compare: {error}", file=sys.stderr)
        return 2
    missed = [f"{label} at {corner}" for label, corner, *_, within in rows if within is False]
    if missed:
        print(f"reduced_compare: outside the budget: {', '.join(missed)}", file=sys.stderr)
        return 1
    print("reduced_compare: every figure within its budget")
    return 0


if __name__ == "__main__":
    sys.exit(main())
