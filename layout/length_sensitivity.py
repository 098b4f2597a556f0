"""Offset from each device's length draw, merged and finger by finger"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import reduce as reduction  # noqa: E402
from reduced_compare import CompareError, list_table, write_section  # noqa: E402

# the kit's length mismatch, drawn once an instance (sg13g2_hv_nmos_dl_mm and sg13g2_hv_pmos_dl_mm)
LENGTH_SIGMA = 3e-9
# a step that stays inside signoff's 1 % match of the schematic's lengths
STEP = 1e-9
OFFSET = re.compile(r"offset_mv=([-+0-9.eE]+)")


def offset(netlist, folder, config, bench="ota_offset", variable="ota_netlist"):
    """The OTA's offset in mV with no mismatch, on one netlist."""
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0", "-j", "1",
                           "-D", f"{variable}={netlist}", "--out", str(folder)], capture_output=True, text=True)
    match = OFFSET.search(done.stdout)
    if done.returncode != 0 or not match:
        raise CompareError(f"{bench} on {netlist} gave no offset: {done.stdout[-400:]} {done.stderr[-400:]}")
    return float(match.group(1))


def shorter(text, index):
    """The netlist with the index-th MOS instance one step shorter."""
    lines = text.splitlines()
    rows = [number for number, line in enumerate(lines) if line.startswith("xm")]
    line = lines[rows[index]]
    length = float(re.search(r" l=(\S+)", line).group(1))
    lines[rows[index]] = re.sub(r" l=\S+", f" l={length - STEP:.6g}", line, count=1)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Magic's netlist of the core")
    parser.add_argument("--instances", action="append", default=[], metavar="NET=COUNT",
                        help="the instance counts of the reduced netlist, as reduce.py takes them")
    parser.add_argument("--config", default="signoff/biquad.toml")
    parser.add_argument("--bench", default="ota_offset", help="the offset bench of that configuration")
    parser.add_argument("--variable", default="ota_netlist", help="the configuration's variable that names the netlist")
    parser.add_argument("--out", type=Path, default=Path("build/length_sensitivity"))
    parser.add_argument("--doc", type=Path, help="RST file whose marked section is written")
    parser.add_argument("--section", default="length-sensitivity", help="the name in the section's marker lines")
    parser.add_argument("--command", default="``make reduced-compare``", help="the run named in the section, as RST text")
    arguments = parser.parse_args()
    try:
        instances = reduction.parse_instances(arguments.instances)
    except ValueError as error:
        parser.error(str(error))

    try:
        text = Path(arguments.netlist).read_text()
        merged, _ = reduction.reduce_netlist(text, arguments.netlist)
        _, devices, _, _ = reduction.parse(merged)
    except (OSError, reduction.NetlistError) as error:
        print(f"length_sensitivity: {error}", file=sys.stderr)
        return 2

    arguments.out.mkdir(parents=True, exist_ok=True)
    base = arguments.out / "merged.spice"
    base.write_text(merged)
    try:
        print("length_sensitivity: offset of the merged netlist")
        reference = offset(base, arguments.out / "run_merged", arguments.config, arguments.bench, arguments.variable)
        rows, excess_merged, excess_reduced = [], 0.0, 0.0
        for index, device in enumerate(devices):
            drain, gate, source_net, _ = device["nets"]
            print(f"length_sensitivity: {drain} {gate} {source_net} one step shorter")
            path = arguments.out / f"shorter_{index}.spice"
            path.write_text(shorter(merged, index))
            moved = offset(path, arguments.out / f"run_{index}", arguments.config, arguments.bench, arguments.variable)
            millivolt = (moved - reference) / STEP * LENGTH_SIGMA
            fingers = int(device["numbers"]["ng"])
            count = min(instances.get(gate, 1), fingers)
            # one draw for the device moves the offset by millivolt; k draws over its fingers average to 1/k of the variance
            variance = millivolt ** 2
            excess_merged += variance * (1 - 1 / fingers)
            excess_reduced += variance * (1 / count - 1 / fingers)
            rows.append((f"{device['model']} {drain} {gate} {source_net}", f"{device['numbers']['l'] * 1e6:.3g}",
                         str(fingers), f"{millivolt:+.3f}", f"{variance / fingers:.4f}", str(count),
                         f"{variance * (1 / count - 1 / fingers):.4f}"))
    except CompareError as error:
        print(f"length_sensitivity: {error}", file=sys.stderr)
        return 2

    begin, end = f".. {arguments.section}: begin", f".. {arguments.section}: end"
    lines = [begin, "", f"Written by {arguments.command} (layout/length_sensitivity.py).", ""]
    lines += list_table(("Device (drain, gate, source)", "l, um", "Fingers", "Offset from a 3 nm shorter draw, mV",
                         "Variance finger by finger, mV²", "Instances kept", "Variance added, mV²"), rows)
    lines += ["", f"Fully merged, the length draws add {excess_merged:.3f} mV² to the offset's variance against "
              f"Magic's netlist; with the instances kept they add {excess_reduced:.3f} mV².", "", end]
    section = "\n".join(lines)
    print(section)
    if arguments.doc:
        try:
            write_section(arguments.doc, section, begin, end)
        except CompareError as error:
            print(f"length_sensitivity: {error}", file=sys.stderr)
            return 2
        print(f"length_sensitivity: wrote the section of {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
