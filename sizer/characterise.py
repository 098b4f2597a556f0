"""Device sweeps of sg13_hv_nmos and sg13_hv_pmos at the locked corners, fitted as monomials."""

import argparse
import json
import math
import tomllib
from pathlib import Path

import numpy as np

from .fit import fit_monomial, fit_two_terms
from .sweep import SweepError, read_table, run_deck

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizer"
LIMITS = ROOT / "signoff" / "biquad.limits.toml"

# Roles of the OTA and its bias: device type, |Vds|, |Vsb| at which each is swept.
# The bias holds the mirror and the folding sources at exactly their |Vds| here.
ROLES = {
    "tail": ("nmos", 0.5, 0.0),
    "pair": ("nmos", 1.8, 0.5),
    "ncascode": ("nmos", 0.6, 0.35),
    "mirror": ("nmos", 0.35, 0.0),
    "ndiode": ("nmos", 1.2, 0.0),
    "source": ("pmos", 0.4, 0.0),
    "pcascode": ("pmos", 1.0, 0.5),
    "pdiode": ("pmos", 1.2, 0.0),
}
# The cascodes again at the ends of the output swing, vcm +- 0.6 V, where the squeezed one sets the gain.
# The pMOS cascode's drop there follows the supply: vdd less vcm, the swing and 0.45 V for the folding
# sources (their 0.4 V, and the 50 mV more that the bias leaves them at 105 C). The nMOS cascode sits on
# the sinks' 0.35 V and the 50 mV more that they take at 105 C.
SWING_ROLES = {
    "pcascode_swing": ("pmos", lambda vdd: vdd - 1.5 - 0.6 - 0.45, 0.45),
    "ncascode_swing": ("nmos", lambda vdd: 1.5 - 0.6 - 0.4, 0.4),
}
CASCODES = ("ncascode", "pcascode", "pcascode_swing", "ncascode_swing")
DIODES = ("ndiode", "pdiode")

WIDTHS = (4.0, 16.0, 64.0, 256.0)
DIODE_WIDTHS = (1.0, 2.0, 4.0, 16.0)
LENGTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.5)
GATE_STEPS = 181
GATE_START = 0.2
GATE_STEP = 0.01
FINGER_MAX = 10.0

# Region of the fits: overdrive, saturation margin, lengths
OVERDRIVE_RANGE = (0.05, 0.45)
DIODE_OVERDRIVE_RANGE = (0.2, 0.8)
SATURATION_MARGIN = 0.05
LENGTH_MAX = {"ndiode": 4.5, "pdiode": 4.5}
LENGTH_MAX_DEFAULT = 3.0
CURRENT_MIN = 0.5

PARAMETERS = ("ids", "gm", "gmb", "gds", "vdss", "vth", "cgg", "cgsol", "cgdol", "cjd", "cjs", "css", "sfl", "sid")
QUANTITIES = ("gm", "gds", "vdss", "overdrive", "vgs", "cgate", "cdrain", "csource", "noise")
LENGTH_SLOPE_ROLES = ("pair", "source", "mirror")
LENGTH_SLOPE_MAX = 1.5
# The slope is taken over 10 nm beside each length, the scale of the kit's 3 nm draw: a difference over the
# grid's own steps (0.5 to 0.75 um) averages the threshold's roll-off and reads the pair's slope at 0.5 um
# about half as steep as it is.
LENGTH_SLOPE_STEP_UM = 0.01


def fingers(width):
    """Even finger count with fingers no wider than the model's 10 um."""
    return 2 * max(1, int(np.ceil(width / (2 * FINGER_MAX) - 1e-9)))


# The OTA's phase margin is lowest at fast process, low supply and heat with the best-case passives,
# which is no locked corner, so the program holds every constraint there too.
CROSSINGS = {
    "ff_hot": {"process": "ff", "vdd": 3.0, "temp": 105.0, "cap": "bcs"},
}


def corners():
    """The locked corners and the crossings: name, process, supply, temperature and passive corner."""
    data = tomllib.loads(LIMITS.read_text())
    result = {}
    for corner in data["corner"]:
        result[corner["name"]] = {
            "process": corner["process"],
            "vdd": float(corner["vdd"]),
            "temp": float(corner["temp"]),
            "cap": corner.get("cap", "typ"),
        }
    result.update(CROSSINGS)
    return result


def role_bias(role, corner):
    """Device type, |Vds| and |Vsb| of a role's sweep at a corner."""
    if role in SWING_ROLES:
        kind, vds, vsb = SWING_ROLES[role]
        return kind, round(vds(corner["vdd"]), 6), vsb
    return ROLES[role]


def device_name(width, length):
    return f"xw{int(width)}l{int(round(length * 100))}"


def lengths(role):
    """Swept lengths: the grid, and for the slope roles a length 10 nm beside each grid length up to the slope's range."""
    if role not in LENGTH_SLOPE_ROLES:
        return LENGTHS
    return LENGTHS + tuple(round(l + LENGTH_SLOPE_STEP_UM, 6) for l in LENGTHS if l <= LENGTH_SLOPE_MAX + 1e-9)


def widths(role):
    return DIODE_WIDTHS if role in DIODES else WIDTHS


def overdrive_range(role):
    return DIODE_OVERDRIVE_RANGE if role in DIODES else OVERDRIVE_RANGE


def vector_names(role, corner):
    model = f"nsg13_hv_{role_bias(role, corner)[0]}"
    return [f"@n.{device_name(w, l)}.{model}[{p}]" for w in widths(role) for l in lengths(role) for p in PARAMETERS]


def sweep_deck(corner, role):
    kind, vds, vsb = role_bias(role, corner)
    sign = 1.0 if kind == "nmos" else -1.0
    devices = "\n".join(
        f"{device_name(w, l)} drain gate source 0 sg13_hv_{kind} w={w}u l={l}u ng={fingers(w)}"
        for w in widths(role) for l in lengths(role))
    vectors = vector_names(role, corner)
    lines = [
        f"{role} sweep of sg13_hv_{kind} at {corner['process']}, {corner['temp']} C",
        f".lib cornerMOShv.lib mos_{corner['process']}",
        f".temp {corner['temp']}",
        ".option reltol=1e-4",
        f"vsource source 0 {sign * vsb}",
        f"vdrain drain source {sign * vds}",
        "vgate gate source 0",
        devices,
        ".control",
        "option num_threads=1",
        "save " + " ".join(vectors),
        f"dc vgate {sign * GATE_START} {sign * (GATE_START + GATE_STEP * (GATE_STEPS - 1)):.4f} {sign * GATE_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata " + f"{role}.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(folder, role, corner):
    kind, vds, vsb = role_bias(role, corner)
    gate, columns = read_table(Path(folder) / f"{role}.dat", vector_names(role, corner), GATE_STEPS)
    samples = []
    for width in widths(role):
        for length in lengths(role):
            prefix = f"@n.{device_name(width, length)}.nsg13_hv_{kind}"
            value = {p: np.abs(columns[f"{prefix}[{p}]"]) for p in PARAMETERS}
            samples.append((width, length, np.abs(gate), value))
    return vds, samples


def region_points(role, vds, samples):
    """Collect every sample inside the fit region, as arrays of inputs and quantities."""
    length_max = LENGTH_MAX.get(role, LENGTH_MAX_DEFAULT)
    inputs = {"W": [], "L": [], "I": []}
    outputs = {name: [] for name in QUANTITIES}
    for width, length, vgs, value in samples:
        if length > length_max + 1e-9 or length not in LENGTHS:
            continue
        overdrive = vgs - value["vth"]
        low, high = overdrive_range(role)
        inside = ((overdrive >= low) & (overdrive <= high)
                  & (vds - value["vdss"] >= SATURATION_MARGIN) & (value["ids"] * 1e6 >= CURRENT_MIN))
        for k in np.nonzero(inside)[0]:
            gm = value["gm"][k] + (value["gmb"][k] if role in CASCODES else 0.0)
            inputs["W"].append(width)
            inputs["L"].append(length)
            inputs["I"].append(value["ids"][k] * 1e6)
            outputs["gm"].append(gm)
            outputs["gds"].append(value["gds"][k])
            outputs["vdss"].append(value["vdss"][k])
            outputs["overdrive"].append(overdrive[k])
            outputs["vgs"].append(vgs[k])
            outputs["cgate"].append(value["cgg"][k] + value["cgsol"][k] + value["cgdol"][k])
            outputs["cdrain"].append(value["cjd"][k] + value["cgdol"][k])
            outputs["csource"].append(value["css"][k] + value["cjs"][k] + value["cgsol"][k])
            outputs["noise"].append((value["sfl"][k] / 1e3 + value["sid"][k]) / value["gm"][k] ** 2)
    return {k: np.array(v) for k, v in inputs.items()}, {k: np.array(v) for k, v in outputs.items()}


def length_slope_points(role, vds, samples):
    """|dVgs/dL| at equal width and current, over 10 nm beside each grid length, in V/um."""
    low, high = overdrive_range(role)
    by_device = {(w, l): (vgs, value) for w, l, vgs, value in samples}
    inputs = {"W": [], "L": [], "I": []}
    slopes = []
    for width in widths(role):
        for short in (l for l in LENGTHS if l <= LENGTH_SLOPE_MAX + 1e-9):
            long = round(short + LENGTH_SLOPE_STEP_UM, 6)
            vgs_short, value_short = by_device[(width, short)]
            vgs_long, value_long = by_device[(width, long)]
            inside = ((vgs_short - value_short["vth"] >= low) & (vgs_short - value_short["vth"] <= high)
                      & (vds - value_short["vdss"] >= SATURATION_MARGIN) & (value_short["ids"] * 1e6 >= CURRENT_MIN))
            for k in np.nonzero(inside)[0]:
                current = value_short["ids"][k]
                if not value_long["ids"][0] < current < value_long["ids"][-1]:
                    continue
                gate_long = np.interp(np.log(current), np.log(value_long["ids"]), vgs_long)
                slope = (gate_long - vgs_short[k]) / (long - short)
                if slope > 0:
                    inputs["W"].append(width)
                    inputs["L"].append(short)
                    inputs["I"].append(current * 1e6)
                    slopes.append(slope)
    return {k: np.array(v) for k, v in inputs.items()}, np.array(slopes)


def fit_role(role, vds, vsb, samples):
    inputs, outputs = region_points(role, vds, samples)
    if len(inputs["I"]) < 20:
        raise SweepError(f"{role}: only {len(inputs['I'])} sweep points lie in the fit region")
    fits = {}
    for quantity in QUANTITIES:
        coefficient, exponents, worst = fit_monomial(inputs, outputs[quantity])
        fits[quantity] = {"coefficient": coefficient, "exponents": exponents, "worst_error": worst}
    if role in LENGTH_SLOPE_ROLES:
        slope_inputs, slopes = length_slope_points(role, vds, samples)
        if len(slopes) < 20:
            raise SweepError(f"{role}: only {len(slopes)} points give a length slope")
        # The threshold's roll-off makes the slope fall about as L**-6 from 0.5 to 0.65 um and far slower
        # beyond, which one monomial can't follow; two terms can.
        terms, worst = fit_two_terms(slope_inputs, slopes, "L")
        fits["length_slope"] = {"terms": terms, "worst_error": worst}
    region = {
        "points": int(len(inputs["I"])),
        "width_um": [float(inputs["W"].min()), float(inputs["W"].max())],
        "length_um": [float(inputs["L"].min()), float(inputs["L"].max())],
        "current_ua": [float(inputs["I"].min()), float(inputs["I"].max())],
        "overdrive_v": list(overdrive_range(role)),
        "vds_v": vds,
        "vsb_v": vsb,
    }
    return {"region": region, "fits": fits}


def characterise(build=BUILD, run=True):
    result = {}
    for name, corner in corners().items():
        folder = Path(build) / name
        result[name] = {}
        for role in (*ROLES, *SWING_ROLES):
            if run:
                print(f"sweeping {role} at {name}", flush=True)
                run_deck(sweep_deck(corner, role), folder, role)
            vds, samples = read_sweep(folder, role, corner)
            result[name][role] = fit_role(role, vds, role_bias(role, corner)[2], samples)
    return result


def print_errors(result):
    columns = QUANTITIES + ("length_slope",)
    print(f"{'corner':8s} {'role':15s} {'points':>6s} " + " ".join(f"{q:>9s}" for q in columns))
    for name, roles in result.items():
        for role, entry in roles.items():
            errors = " ".join(f"{100 * entry['fits'][q]['worst_error']:8.1f}%" if q in entry["fits"] else f"{'':9s}"
                              for q in columns)
            print(f"{name:8s} {role:15s} {entry['region']['points']:6d} {errors}")


def main():
    parser = argparse.ArgumentParser(description="Sweep and fit the kit's high-voltage devices.")
    parser.add_argument("--out", default=str(BUILD), help="folder for the sweeps and fits.json")
    parser.add_argument("--reuse", action="store_true", help="fit the sweeps already in the folder")
    arguments = parser.parse_args()
    build = Path(arguments.out)
    result = characterise(build, run=not arguments.reuse)
    print("worst relative error of each monomial fit over its region:")
    print_errors(result)
    build.mkdir(parents=True, exist_ok=True)
    (build / "fits.json").write_text(json.dumps(result, indent=1))
    print(f"fits written to {build / 'fits.json'}")


if __name__ == "__main__":
    main()
