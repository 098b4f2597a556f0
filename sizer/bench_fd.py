"""The fully differential benches, run on a candidate design for the FD sizer."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .bench import header
from .core import WIRE_FOLD_F, WIRE_OUT_F, WIRE_SUM_F
from .sweep import SweepError, run_deck
from .trim import printed_value

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("ota_fd", "bias_fd", "cmfb")
WORKERS = int(os.environ.get("SIZER_FD_JOBS", "3"))
UNIT = "cap_cmim w=5.77u l=5.77u"

# The FD configuration's own transient tolerance, as signoff writes it
SPICE_OPTIONS = ".option trtol=20"

# Instances of the core that carry each program device
CORE_INSTANCES = {
    "tail": ("xtail",),
    "pair": ("xin_p", "xin_n"),
    "source": ("xsource_p", "xsource_n"),
    "pcascode": ("xcascode_p", "xcascode_n"),
    "ncascode": ("xncascode_outp", "xncascode_outn"),
    "sink": ("xsink_outp", "xsink_outn"),
}

# Devices of bias_fd: the single-ended bias's branches, and the common-mode reference's replica
BIAS_DEVICES = (
    "pin", "diode_vbpc", "sink_vbpc", "source_vbp", "cascode_vbp", "sink_vbp", "source_vbn", "cascode_vbn",
    "diode_vbn", "source_vbnc", "cascode_vbnc", "diode_vbnc",
    "source_ref", "pair_ref", "tail_ref", "cascode_ref", "ncascode_ref", "sink_ref",
)

# The program's wire loads, added to the core before its arrays as the schematic carried them before the core
# was drawn, so that the sizer's runs stay those of its model whatever the extraction finds
WIRES = (("foldp", WIRE_FOLD_F), ("foldn", WIRE_FOLD_F), ("outp", WIRE_OUT_F), ("outn", WIRE_OUT_F),
         ("inp", WIRE_SUM_F), ("inn", WIRE_SUM_F))
FIRST_UNIT = re.compile(r"^xcap_a1\s", re.M)

MOS_LINE = re.compile(r"^(x\w+)(\s.*\ssg13_hv_[np]mos)\s+w=\S+\s+l=\S+\s+ng=\d+[ \t]*$", re.M)
SENSE_LINE = re.compile(r"^xsense_([pn])\d+ ctrl (out[pn]) cap_cmim .*\n", re.M)
REFRESH_LINE = re.compile(r"^xrefresh_([pn])\d+ (refresh_top_[pn]) (refresh_bottom_[pn]) cap_cmim .*\n", re.M)


def mos_sizes(text, sizes, cell):
    """The cell's text with every MOS instance's w, l and ng replaced; every instance must have a size."""
    found = set()

    def replace(match):
        name = match.group(1)
        if name not in sizes:
            raise SweepError(f"{cell}: the candidate has no size for {name}")
        width, length, count = sizes[name]
        found.add(name)
        return f"{name}{match.group(2)} w={width:.3f}u l={length:.3f}u ng={count}"

    text = MOS_LINE.sub(replace, text)
    missing = sorted(set(sizes) - found)
    if missing:
        raise SweepError(f"{cell}: the cell has no instance {', '.join(missing)}")
    return text


def unit_block(pattern, text, lines, what):
    """The cell's text with the unit lines that pattern finds replaced by lines, in the first one's place."""
    places = [match.start() for match in pattern.finditer(text)]
    if not places:
        raise SweepError(f"cmfb: the cell has no {what} capacitor units")
    rest = pattern.sub("", text[places[0]:])
    return text[:places[0]] + "".join(lines) + rest


def with_wires(text):
    """The core's text with the program's wire loads before its first array unit."""
    place = FIRST_UNIT.search(text)
    if place is None:
        raise SweepError("ota_fd: the cell has no unit xcap_a1 to put the wire loads before")
    lines = "".join(f"xwire_{net} {net} vss cparasitic c={farad * 1e15:g}f\n" for net, farad in WIRES)
    return text[:place.start()] + lines + text[place.start():]


def candidate_cells(core, bias, cmfb):
    """The three FD cells with the candidate's sizes, and the project's clock and switch cells.

    core: device to (width, length, fingers); bias: bias_fd device to (type, width, length, fingers);
    cmfb: units of each sense and each refresh capacitor.
    """
    text = {cell: (ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS + ("tgate", "clkgen")}
    core_sizes = {instance: core[device] for device, instances in CORE_INSTANCES.items() for instance in instances}
    text["ota_fd"] = with_wires(mos_sizes(text["ota_fd"], core_sizes, "ota_fd"))
    text["bias_fd"] = mos_sizes(text["bias_fd"], {f"x{name}": size[1:] for name, size in bias.items()}, "bias_fd")
    sense = [f"xsense_{side}{k} ctrl out{side} {UNIT}\n" for side in "pn" for k in range(1, cmfb["sense"] + 1)]
    refresh = [f"xrefresh_{side}{k} refresh_top_{side} refresh_bottom_{side} {UNIT}\n"
               for side in "pn" for k in range(1, cmfb["refresh"] + 1)]
    cell = unit_block(SENSE_LINE, text["cmfb"], sense, "sense")
    text["cmfb"] = unit_block(REFRESH_LINE, cell, refresh, "refresh")
    return "\n".join(text[cell] for cell in CELLS + ("tgate", "clkgen")) + "\n"


def run_fd_bench(bench, corner, folder, cells, seed=1, mismatch=False):
    """Run benches/BENCH.sp on the candidate in its own folder, with the FD configuration's options."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    run_deck(header(corner, seed, mismatch) + SPICE_OPTIONS + "\n" + body, folder, "run")
    log = (folder / "run.log").read_text()
    if re.search(r"^\s*error", log, re.M | re.I):
        raise SweepError(f"{folder}/run.log: the {bench} bench reported an error")


def measured(script, folder, *arguments):
    """Figures that a bench's measurement script prints for the run in folder; it must succeed."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=ROOT / "benches",
                          env={**os.environ, "SIGNOFF_DIR": str(Path(folder).resolve())},
                          capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    if done.returncode != 0 or not figures:
        raise SweepError(f"{folder}: {script} failed: {done.stderr.strip()[-300:]}")
    if not all(math.isfinite(value) for value in figures.values()):
        raise SweepError(f"{folder}: {script} printed a value that is not finite")
    return figures


def loop_gain(cells, corner, folder):
    run_fd_bench("ota_fd_ac", corner, folder, cells)
    return measured("ota_fd_ac_measure.py", folder)


def settling(cells, corner, folder):
    run_fd_bench("settle_fd", corner, folder, cells)
    return measured("settle_fd_measure.py", folder)


def run_benches(cells, corners, settle_corner, folder):
    """ota_fd_ac at every corner and settle_fd at the settle corner, side by side.

    Returns the ac figures by corner and the settle figures.
    """
    folder = Path(folder)
    with ThreadPoolExecutor(WORKERS) as pool:
        settle = pool.submit(settling, cells, corners[settle_corner], folder / "settle_fd" / settle_corner)
        ac = {name: pool.submit(loop_gain, cells, corner, folder / "ota_fd_ac" / name)
              for name, corner in corners.items()}
        return {name: job.result() for name, job in ac.items()}, settle.result()


# Operating point of the core in differential unity feedback at VCM, its CMFB held in phase 1, the sense
# capacitors held through 10 MOhm as in ota_fd_ac, so that the switches' leakage at 105 C moves ctrl by under 1 mV
OPERATING_DECK = """\
vsupply vdd 0 {vdd}
ibench vdd ibias {ibias}
xbias ibias vbn vbnc vbp vbpc vref vdd 0 bias_fd
vcommon cmsource 0 {vcm}
rcommon cmsource vcm 200
vphase1 phase1_source 0 {vdd}
rphase1 phase1_source p1 100
vphase1b phase1b_source 0 0
rphase1b phase1b_source p1b 100
vphase2 phase2_source 0 0
rphase2 phase2_source p2 100
vphase2b phase2b_source 0 {vdd}
rphase2b phase2b_source p2b 100
xdut outn outp outp outn vcm vcm vcm vcm ctrl vbn vbnc vbp vbpc vdd 0 ota_fd
xcmfb outp outn ctrl vcm vref p1 p1b p2 p2b vdd 0 cmfb
bhold_p hold_p 0 v = v(outp) - v(vcm) + v(vref)
rhold_p hold_p ctrl 10meg
bhold_n hold_n 0 v = v(outn) - v(vcm) + v(vref)
rhold_n hold_n ctrl 10meg
.control
option num_threads=1
op
let tail_ua = 1e6*abs(@n.xdut.xtail.nsg13_hv_nmos[ids])
let source_ua = 1e6*abs(@n.xdut.xsource_p.nsg13_hv_pmos[ids])
let sink_ua = 1e6*abs(@n.xdut.xsink_outp.nsg13_hv_nmos[ids])
let pair_gm = @n.xdut.xin_p.nsg13_hv_nmos[gm]
let sink_drain_v = v(xdut.low_outp)
let source_drop_v = v(vdd) - v(xdut.foldp)
let common_mode_v = (v(outp) + v(outn))/2
let vref_v = v(vref)
let ctrl_v = v(ctrl)
print tail_ua source_ua sink_ua pair_gm sink_drain_v source_drop_v common_mode_v vref_v ctrl_v
.endc
.end
"""
OPERATING_VALUES = ("tail_ua", "source_ua", "sink_ua", "pair_gm", "sink_drain_v", "source_drop_v", "common_mode_v",
                    "vref_v", "ctrl_v")


def operating_point(cells, corner, folder, name):
    """Core currents, the pair's transconductance, the sinks' and folding sources' drops and vref at one corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    run_deck(f"FD core operating point at {name}\n" + header(corner) + OPERATING_DECK, folder, name)
    try:
        return {value: printed_value(folder / f"{name}.log", value, value) for value in OPERATING_VALUES}
    except ValueError as error:
        raise SweepError(f"{folder / name}.log: a value is not a number ({error})") from None


def operating_points(cells, corners, folder):
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(operating_point, cells, corner, Path(folder) / name, "operating")
                for name, corner in corners.items()}
        return {name: job.result() for name, job in jobs.items()}
