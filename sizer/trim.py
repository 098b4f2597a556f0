"""Operating points of the core and its bias: the cascode gate diodes, and how the bias currents track."""

import math
import re
from pathlib import Path

from .sweep import SweepError, run_deck

ITERATIONS = 24


def device(name, nodes, kind, width, length, count):
    return f"{name} {nodes} sg13_hv_{kind} w={width:.3f}u l={length:.3f}u ng={count}"


def netlist(core, bias, wires_f=None):
    """The core and its bias as simulation subcircuits (the array left out, wire loads where given)."""
    rows = [".subckt ota inp inn out vbn vbnc vbp vbpc vdd vss"]
    for name, nodes, role in (
            ("xtail", "tail vbn vss vss", "tail"), ("xin1", "fold1 inp tail vss", "pair"),
            ("xin2", "fold2 inn tail vss", "pair"), ("xsrc1", "fold1 vbp vdd vdd", "source"),
            ("xsrc2", "fold2 vbp vdd vdd", "source"), ("xcasp1", "mirror vbpc fold1 vdd", "pcascode"),
            ("xcasp2", "out vbpc fold2 vdd", "pcascode"), ("xcasn1", "mirror vbnc low1 vss", "ncascode"),
            ("xcasn2", "out vbnc low2 vss", "ncascode"), ("xmir1", "low1 mirror vss vss", "mirror"),
            ("xmir2", "low2 mirror vss vss", "mirror")):
        kind = "pmos" if role in ("source", "pcascode") else "nmos"
        rows.append(device(name, nodes, kind, *core[role]))
    for net, value in (wires_f or {}).items():
        rows.append(f"cwire_{net} {net} vss {value:.4g}")
    rows.append(".ends ota")
    rows.append(".subckt bias ibias vbn vbnc vbp vbpc vdd vss")
    for name, nodes in (
            ("pin", "ibias ibias vss vss"), ("diode_vbpc", "vbpc vbpc vdd vdd"), ("sink_vbpc", "vbpc ibias vss vss"),
            ("source_vbp", "sp vbp vdd vdd"), ("cascode_vbp", "vbp vbpc sp vdd"), ("sink_vbp", "vbp ibias vss vss"),
            ("source_vbn", "sn vbp vdd vdd"), ("cascode_vbn", "vbn vbpc sn vdd"), ("diode_vbn", "vbn vbn vss vss"),
            ("source_vbnc", "sc vbp vdd vdd"), ("cascode_vbnc", "vbnc vbpc sc vdd"),
            ("diode_vbnc", "vbnc vbnc vss vss")):
        kind, width, length, count = bias[name]
        rows.append(device(f"x{name}", nodes, kind, width, length, count))
    rows.append(".ends bias")
    return "\n".join(rows) + "\n"


def operating_point_deck(title, core, bias, corner, prints):
    """The core in unity feedback at VCM with its bias, and an operating point that prints the given lines."""
    return "\n".join([
        title,
        f".lib cornerMOShv.lib mos_{corner['process']}",
        f".temp {corner['temp']}",
        ".option reltol=1e-4 method=gear",
        netlist(core, bias),
        f"vsupply vdd 0 {corner['vdd']}",
        "vcommon cm 0 1.5",
        "ibench vdd ibias 10u",
        "xbias ibias vbn vbnc vbp vbpc vdd 0 bias",
        "xdut cm out out vbn vbnc vbp vbpc vdd 0 ota",
        ".control",
        "option num_threads=1",
        "op",
        *prints,
        ".endc",
        ".end",
    ]) + "\n"


def operating_point(core, bias, corner, folder):
    deck = operating_point_deck("core operating point for the bias diodes", core, bias, corner,
                                ["print v(xdut.low1) v(xdut.fold1) v(vdd)"])
    run_deck(deck, folder, "trim")
    text = (folder / "trim.log").read_text()
    values = {}
    for name in ("v(xdut.low1)", "v(xdut.fold1)", "v(vdd)"):
        found = re.search(rf"^{re.escape(name)} = (\S+)", text, re.M)
        if not found:
            raise SweepError(f"{folder / 'trim.log'}: {name} is missing from the operating point")
        values[name] = float(found.group(1))
    return values["v(xdut.low1)"], values["v(vdd)"] - values["v(xdut.fold1)"]


def trim_diodes(core, bias, corner, folder, mirror_vds, source_vds):
    """Bisect both diode widths (log scale) until the mirror and the folding sources sit at their voltages."""
    bias = dict(bias)
    ranges = {"diode_vbnc": [0.3, 40.0], "diode_vbpc": [0.3, 40.0]}
    for _ in range(ITERATIONS):
        widths = {name: math.sqrt(low * high) for name, (low, high) in ranges.items()}
        for name, width in widths.items():
            kind, _, length, count = bias[name]
            bias[name] = (kind, width, length, count)
        mirror, source = operating_point(core, bias, corner, folder)
        # A narrower nMOS diode raises vbnc and so the mirror's drain.
        if mirror < mirror_vds:
            ranges["diode_vbnc"][1] = widths["diode_vbnc"]
        else:
            ranges["diode_vbnc"][0] = widths["diode_vbnc"]
        # A narrower pMOS diode lowers vbpc and so widens the folding sources' drop.
        if source < source_vds:
            ranges["diode_vbpc"][1] = widths["diode_vbpc"]
        else:
            ranges["diode_vbpc"][0] = widths["diode_vbpc"]
    if abs(mirror - mirror_vds) > 0.01 or abs(source - source_vds) > 0.01:
        raise SweepError(f"bias diodes did not reach their voltages: mirror {mirror:.3f} V, sources {source:.3f} V")
    return bias, mirror, source


TRACKED = {"tail": "xtail", "source": "xsrc1", "cascode": "xcasp1"}


def tracking_factors(core, bias, corners, folder, design_ua):
    """Each core current over its design value at every corner, from an operating point of the core and its bias.

    The bias copies its pin current with nMOS sinks and pMOS sources whose drain voltages differ from
    the core's, so the tail, folding and cascode currents drift apart from their design values by corner.
    """
    factors = {}
    for name, corner in corners.items():
        prints = [f"print @n.xdut.{device}.nsg13_hv_{'nmos' if current == 'tail' else 'pmos'}[ids]"
                  for current, device in TRACKED.items()]
        deck = operating_point_deck(f"core currents at {name}", core, bias, corner, prints)
        run_deck(deck, folder, f"tracking_{name}")
        text = (folder / f"tracking_{name}.log").read_text()
        factors[name] = {}
        for current, device in TRACKED.items():
            found = re.search(rf"^@n\.xdut\.{device}\.nsg13_hv_\w+\[ids\] = (\S+)", text, re.M)
            if not found:
                raise SweepError(f"{folder}/tracking_{name}.log: the {current} current is missing from the operating point")
            factors[name][current] = abs(float(found.group(1))) * 1e6 / design_ua[current]
    return factors


def pair_transconductance(core, bias, corners, folder):
    """The input pair's transconductance in siemens at every corner, from an operating point of the core and its bias."""
    values = {}
    for name, corner in corners.items():
        deck = operating_point_deck(f"pair transconductance at {name}", core, bias, corner,
                                    ["print @n.xdut.xin1.nsg13_hv_nmos[gm]"])
        run_deck(deck, folder, f"transconductance_{name}")
        values[name] = printed_value(folder / f"transconductance_{name}.log", "@n.xdut.xin1.nsg13_hv_nmos[gm]",
                                     "the pair's gm")
    return values


def printed_value(log, name, what):
    """A positive value that an operating point printed as 'name = value'."""
    found = re.search(rf"^{re.escape(name)} = (\S+)", Path(log).read_text(), re.M)
    if not found:
        raise SweepError(f"{log}: {what} is missing from the operating point")
    value = float(found.group(1))
    if not math.isfinite(value) or value <= 0:
        raise SweepError(f"{log}: {what} reads {value}")
    return value
