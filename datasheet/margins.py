"""Margin of every fully differential row beside the single-ended one"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

from sizer.compare import CompareError, read_values  # noqa: E402
import reduced_compare  # noqa: E402
from reduced_compare import list_table, write_section  # noqa: E402
from tables import limit_text, read_rows  # noqa: E402

BEGIN = ".. row-margins: begin"
END = ".. row-margins: end"

# The single-ended row that each fully differential row follows; rows of the FD design alone have none
PARTNERS = {
    "fd_ota_gain": "ota_gain",
    "fd_ota_swing_gain": "ota_swing_gain",
    "fd_ota_ugf": "ota_ugf",
    "fd_ota_pm": "ota_pm",
    "fd_ota_pm_fast_hot": "ota_pm_fast_hot",
    "fd_ota_offset": "ota_offset",
    "fd_ota_noise": "ota_noise",
    "fd_settling": "settling",
    "fd_filter_dc_gain": "filter_dc_gain",
    "fd_function_typical": "function_typical",
    "fd_function": "function",
    "fd_power": "power",
    "fd_startup": "filter_startup",
    "fd_loop_stability": "loop_stability",
    "fd_loop_stability_fast_hot": "loop_stability_fast_hot",
    "fd_clock_nonoverlap": "clock_nonoverlap",
    "fd_clock_early_lead": "clock_early_lead",
    "fd_clock_settle_window": "clock_settle_window",
    "fd_clock_low_level": "clock_low_level",
    "fd_clock_high_level": "clock_high_level",
}


def margin(row, value):
    """Distance to the nearer limit as a fraction of the limit's size (the half band for a two-sided row)."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return min(value - low, high - value) / ((high - low) / 2.0)
    if low is not None:
        return (value - low) / abs(low)
    return (high - value) / abs(high)


def worst(row, runs):
    """The least margin of a row over every run's values, with its value and where it stands."""
    found = None
    for label, values in runs:
        for (name, where), value in values.items():
            if name != row["name"]:
                continue
            place = where if label == "" else f"{label} {where}"
            candidate = (margin(row, value), value, place)
            if found is None or candidate[0] < found[0]:
                found = candidate
    return found


def table(fully_differential_rows, single_ended_rows, fully_differential_runs, single_ended_runs):
    """One line a fully differential row: its worst figure and margin, then its single-ended partner's."""
    single = {row["name"]: row for row in single_ended_rows}
    body, missing = [], []
    for row in fully_differential_rows:
        found = worst(row, fully_differential_runs)
        if found is None:
            missing.append(row["name"])
            continue
        kind = " (stretch)" if row.get("stretch") else ""
        cells = [f"{row['name']}{kind}", limit_text(row), f"{found[1]:.4g}", found[2], f"{100 * found[0]:.1f} %"]
        partner = PARTNERS.get(row["name"])
        if partner is None:
            cells += ["none", "", "", "", ""]
        else:
            if partner not in single:
                raise CompareError(f"{row['name']} follows {partner}, which no single-ended configuration holds")
            other = worst(single[partner], single_ended_runs)
            if other is None:
                missing.append(partner)
                continue
            mine, theirs = round(100 * found[0], 1), round(100 * other[0], 1)
            thinner = "yes" if mine < theirs else ("equal" if mine == theirs else "no")
            cells += [partner, f"{other[1]:.4g}", other[2], f"{100 * other[0]:.1f} %", thinner]
        body.append(cells)
    if missing:
        raise CompareError(f"no value in the runs for {', '.join(missing)}")
    return body


def read_runs(entries):
    """Folders given as LABEL=FOLDER (or FOLDER alone, for the sign-off run) with their values."""
    runs = []
    for entry in entries:
        label, _, folder = entry.rpartition("=")
        runs.append((label, read_values(folder)))
    return runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--single-ended", nargs="+", required=True, metavar="[LABEL=]FOLDER",
                        help="the single-ended sign-off run folder, then crossing runs as LABEL=FOLDER")
    parser.add_argument("--fully-differential", nargs="+", required=True, metavar="[LABEL=]FOLDER",
                        help="the fully differential sign-off run folder, then crossing runs as LABEL=FOLDER")
    parser.add_argument("--run", required=True, help="the run that made the folders, named in the section")
    parser.add_argument("--doc", type=Path, help="RST file whose marked section is written")
    arguments = parser.parse_args()
    try:
        print("margins: reading the runs")
        body = table(read_rows(ROOT / "signoff" / "biquad_fd.toml"), read_rows(ROOT / "signoff" / "biquad.toml"),
                     read_runs(arguments.fully_differential), read_runs(arguments.single_ended))
    except (CompareError, OSError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 2
    lines = [BEGIN, "", f"Written by datasheet/margins.py from {arguments.run}.", ""]
    lines += list_table(("FD row", "Limit", "Worst", "Where", "Margin", "Single-ended row", "Worst", "Where",
                         "Margin", "FD thinner"), body)
    lines += ["", END]
    section = "\n".join(lines)
    print(section)
    if arguments.doc:
        try:
            write_section(arguments.doc, section, BEGIN, END)
        except reduced_compare.CompareError as error:
            print(f"margins: {error}", file=sys.stderr)
            return 2
        print(f"margins: wrote the section of {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
