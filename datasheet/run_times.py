"""CPU time of every bench run of a sign-off run"""

import argparse
import re
import sys
import tomllib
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
        if not cells:
            raise RunTimeError(f"{bench} holds no run")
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


def text_table(table):
    """Seconds by bench and corner as plain text, with each bench's sum and the total."""
    width = max(len(name) for name in [*table, "Bench"])
    lines = [f"{'Bench':<{width}}" + "".join(f"{corner:>10}" for corner in CORNERS) + f"{'Sum':>10}"]
    for bench, cells in table.items():
        if not cells:
            # A fault caught before any bench, by LVS for example, runs no ngspice.
            lines.append(f"{bench:<{width}}  no bench run")
            continue
        row = "".join(f"{cells[corner]:>10.1f}" if corner in cells else f"{'-':>10}" for corner in CORNERS)
        lines.append(f"{bench:<{width}}{row}{sum(cells.values()):>10.1f}")
    total = sum(sum(cells.values()) for cells in table.values())
    lines.append(f"{'Sum':<{width}}{'':>{10 * len(CORNERS)}}{total:>10.1f}")
    return "\n".join(lines)


def run_folder(configuration, root):
    """The folder that signoff run leaves for a configuration: its name, or the file's name, under root."""
    try:
        with open(configuration, "rb") as file:
            name = tomllib.load(file).get("name", Path(configuration).stem)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunTimeError(f"{configuration} can't be read: {error}") from error
    if "$" in name:
        raise RunTimeError(f"{configuration}: its name {name!r} holds a variable, so its run folder is not known")
    return Path(root) / name


def print_runs(configurations, root):
    """Prints each configuration's table; returns those whose run is missing or has a bench with no time."""
    failed = []
    for configuration in configurations:
        try:
            folder = run_folder(configuration, root)
            print(f"run_times: {configuration}, seconds of ngspice in {folder}", flush=True)
            if not folder.is_dir():
                raise RunTimeError(f"{folder} is missing, so the configuration has no run")
            print(text_table(bench_times(folder)), flush=True)
        except RunTimeError as error:
            print(f"run_times: {configuration}: {error}", file=sys.stderr, flush=True)
            failed.append(configuration)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds of every bench run of a signoff run, as an RST table, "
                                                 "or as plain tables of several configurations' last runs")
    parser.add_argument("folder", nargs="?", help="the run's output folder, for example build/signoff/biquad")
    parser.add_argument("--configurations", nargs="+", metavar="CONFIG",
                        help="plain tables of these configurations' runs under --root; exit 1 if a run folder is "
                             "missing or a bench has no time")
    parser.add_argument("--root", default="build/signoff", help="the folder of the runs (build/signoff)")
    arguments = parser.parse_args(argv)
    if (arguments.folder is None) == (arguments.configurations is None):
        parser.error("give either a run folder or --configurations")
    if arguments.configurations:
        failed = print_runs(arguments.configurations, arguments.root)
        if failed:
            print(f"run_times: {len(failed)} of {len(arguments.configurations)} configurations have no complete "
                  f"run times: {' '.join(failed)}", file=sys.stderr)
            return 1
        print(f"run_times: every bench of every configuration has its time ({len(arguments.configurations)} read)")
        return 0
    print(f"run_times: reading {arguments.folder}", file=sys.stderr)
    try:
        print(rst_table(bench_times(arguments.folder)))
    except RunTimeError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
