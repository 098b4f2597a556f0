"""CPU time of every bench run of a sign-off run"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "crossing")
TIME = re.compile(r"Total (?:elapsed|analysis) time \(seconds\) = ([\d.]+)")


class RunTimeError(Exception):
    pass


def run_seconds(folder):
    """ngspice's time for one run folder: the largest time that each of its logs reports, summed over the logs."""
    total, found = 0.0, False
    for log in sorted(folder.glob("*.log")):
        values = [float(value) for value in TIME.findall(log.read_text(errors="replace"))]
        if values:
            total += max(values)
            found = True
    if not found:
        raise RunTimeError(f"{folder} holds no ngspice time")
    return total


def corner_of(name):
    return "crossing" if "_temp_" in name else name.split("_sample")[0]


def bench_times(signoff_folder):
    """Seconds by bench (and fault) and corner, from a signoff run's output folder."""
    spec = Path(signoff_folder) / "spec"
    if not spec.is_dir():
        raise RunTimeError(f"{spec} is not a signoff run's spec folder")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        cells = defaultdict(float)
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            cells[corner_of(run.name)] += run_seconds(run)
        table[bench.name] = cells
    faults = Path(signoff_folder) / "faults"
    for fault in sorted(faults.iterdir()) if faults.is_dir() else []:
        cells = defaultdict(float)
        for run in sorted(fault.glob("run/spec/*/*")):
            if run.is_dir():
                cells[corner_of(run.name)] += run_seconds(run)
        table[f"fault {fault.name}"] = cells
    if not table:
        raise RunTimeError(f"{spec} holds no bench")
    return table


def rst_table(table):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench"]
    lines += [f"     - {corner}" for corner in CORNERS] + ["     - Sum"]
    for bench, cells in table.items():
        lines.append(f"   * - {bench}")
        lines += [f"     - {cells[corner]:.0f}" if corner in cells else "     -" for corner in CORNERS]
        lines.append(f"     - {sum(cells.values()):.0f}")
    total = sum(sum(cells.values()) for cells in table.values())
    lines += ["   * - Sum", *["     -"] * len(CORNERS), f"     - {total:.0f}"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="CPU seconds of every bench run of a signoff run, as an RST table")
    parser.add_argument("folder", help="the run's output folder, for example build/signoff/biquad")
    arguments = parser.parse_args()
    print(f"run_times: reading {arguments.folder}", file=sys.stderr)
    try:
        print(rst_table(bench_times(arguments.folder)))
    except RunTimeError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
