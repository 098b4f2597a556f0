"""Bias network sizes derived from the solved core."""

import math

from .ota import DEVICES

BRANCH_UA = 10.0
DIODE_LENGTHS_UM = (1.0, 1.5, 2.0, 3.0, 4.5)


def replica(point, device, current_ua):
    """Width and length of a copy of a core device at the bias branch current."""
    width = point[f"W_{device}"] * BRANCH_UA / current_ua
    return width, point[f"L_{device}"]


def core_current(point, device):
    current = DEVICES[device][1]
    if current == "pair":
        return 0.5 * point["I_tail"]
    return point[f"I_{current}"]


def evaluate(fit, width, length, current):
    value = fit["coefficient"]
    for name, argument in (("W", width), ("L", length), ("I", current)):
        value *= argument ** fit["exponents"][name]
    return value


def diode_width(role_fits, target_v):
    """Width of a diode that drops target_v at the branch current, with the length that keeps it in region."""
    best = None
    for length in DIODE_LENGTHS_UM:
        vgs = role_fits["fits"]["vgs"]
        scale = evaluate(vgs, 1.0, length, BRANCH_UA)
        width = (target_v / scale) ** (1 / vgs["exponents"]["W"])
        overdrive = evaluate(role_fits["fits"]["overdrive"], width, length, BRANCH_UA)
        inside = 0.2 <= overdrive <= 0.8 and 1.0 <= width <= 16
        if inside and (best is None or abs(math.log(width / 4.0)) < abs(math.log(best[0] / 4.0))):
            best = (width, length, overdrive)
    if best is None:
        raise ValueError(f"no diode length gives {target_v:.3f} V inside the fit region")
    return best


def bias_devices(point, fits, margin_v):
    """Every device of the bias cell: type, width and length.

    The two cascode-gate diodes get a first width from the fits here, and their final width from
    operating points of the sized core.
    """
    typical = fits["tt"]
    tail = replica(point, "tail", point["I_tail"])
    source = replica(point, "source", point["I_source"])
    pcascode = replica(point, "pcascode", point["I_cascode"])

    def core(role, device, quantity):
        return evaluate(typical[role]["fits"][quantity], point[f"W_{device}"], point[f"L_{device}"],
                        core_current(point, device))

    vbpc_drop = core("source", "source", "vdss") + margin_v + core("pcascode", "pcascode", "vgs")
    vbnc_drop = core("ncascode", "ncascode", "vgs") + core("mirror", "mirror", "vdss") + margin_v
    pdiode = diode_width(typical["pdiode"], vbpc_drop)
    ndiode = diode_width(typical["ndiode"], vbnc_drop)
    return {
        "pin": ("nmos", *tail),
        "sink_vbp": ("nmos", *tail),
        "sink_vbpc": ("nmos", *tail),
        "source_vbp": ("pmos", *source),
        "cascode_vbp": ("pmos", *pcascode),
        "source_vbn": ("pmos", *source),
        "cascode_vbn": ("pmos", *pcascode),
        "diode_vbn": ("nmos", *tail),
        "source_vbnc": ("pmos", *source),
        "cascode_vbnc": ("pmos", *pcascode),
        "diode_vbnc": ("nmos", ndiode[0], ndiode[1]),
        "diode_vbpc": ("pmos", pdiode[0], pdiode[1]),
    }
