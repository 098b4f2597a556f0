"""Steps that both sizers take: the sequence of programs, the noise search, rounding and the sizes file."""

import argparse
import json
import math
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

from .characterise import fingers
from .gp import InfeasibleError
from .offset_pool import PoolError, mos_sizes

ROOT = Path(__file__).resolve().parent.parent
OFFSET_POOL = ROOT / "sizer" / "offset_pool.toml"
GRID_UM = 0.005

# Noise search: resolution of the bisection, the step of a held bound, and how far a held bound may sit
# above the lowest feasible one before it is moved
NOISE_RESOLUTION = 0.005
NOISE_STEP_NV = 1.0
NOISE_HYSTERESIS_NV = 2.0


def command_line(description, fits, output, work=None):
    """A sizer's arguments, and the device fits of sizer.characterise that --fits names.

    Returns the arguments, the fits and the path of the fits file; the sizer stops where it is missing.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--fits", default=str(fits), help="fits from sizer.characterise")
    parser.add_argument("--out", default=str(output), help="sizes file to write")
    if work is not None:
        parser.add_argument("--work", default=str(work), help="folder of the bench runs")
    arguments = parser.parse_args()
    path = Path(arguments.fits)
    if not path.is_file():
        sys.exit(f"{path} is missing: run python3 -m sizer.characterise first")
    return arguments, json.loads(path.read_text()), path


def on_grid(value_um):
    return round(value_um / GRID_UM) * GRID_UM


def round_devices(point, devices):
    """Core devices on the drawing grid with even finger counts: the rounded point and device to (w, l, fingers)."""
    rounded = dict(point)
    layout = {}
    for device in devices:
        count = fingers(point[f"W_{device}"])
        finger = on_grid(point[f"W_{device}"] / count)
        length = on_grid(point[f"L_{device}"])
        rounded[f"W_{device}"] = finger * count
        rounded[f"L_{device}"] = length
        layout[device] = (finger * count, length, count)
    return rounded, layout


def solve_power(make_program, make_figures, specification):
    """Minimum power, by a sequence of programs.

    make_program(specification, expansion) builds a program, make_figures(program, point) its figures.
    Each round condenses the load posynomials at the last optimum and sets the settle loop's count of
    linear time constants from its linear range. The first round has no expansion point, so its loads
    are crude, and a looser settling bound keeps it feasible.
    """
    count = specification.settle_tau_count
    expansion = None
    for rounds in range(1, 13):
        specification = replace(specification, settle_tau_count=count)
        first = replace(specification, settle_s=1.5 * specification.settle_s)
        program = make_program(first if expansion is None else specification, expansion)
        solution = program.build().solve()
        linear = make_figures(program, solution.point).linear_range_v(specification.settle_corner)
        bounded = min(max(linear, 10 * specification.band_v), specification.step_v)
        updated = math.log(bounded / specification.band_v)
        moved = expansion is None or max(abs(math.log(solution.point[k] / expansion[k])) for k in expansion)
        if expansion is not None and abs(updated - count) < 0.01 and moved < 1e-3:
            break
        count = updated
        expansion = solution.point
    return program, solution, rounds


def noise_solution(solve, specification, bound_nv):
    """The least-power program with the noise row held at a bound, or the phase-one problem's error.

    solve(specification) returns the program and its solution.
    """
    noisy = replace(specification, with_noise=True, noise_v=bound_nv * 1e-9)
    try:
        program, solution = solve(noisy)
    except InfeasibleError as error:
        return None, None, error
    return program, solution, None


def lowest_noise(solve, noise_of, specification):
    """Lowest noise bound that the program holds with every other row, by bisection in log scale.

    solve(specification) returns the program and its solution; noise_of(program, point) the noise in V/rtHz.
    The phase-one problem decides each step. The bisection starts between the specification's bound and
    the noise of the least-power design without the noise row, which is feasible by construction.
    Returns the lowest feasible bound, the specification's own bound's error (None if it is held) and each step.
    """
    program, solution = solve(specification)
    high = 1.001 * noise_of(program, solution.point) * 1e9
    low = round(specification.noise_v * 1e9, 6)
    steps = []
    _, _, missed = noise_solution(solve, specification, low)
    steps.append({"bound_nv": low, "feasible": missed is None,
                  "miss_factor": 1.0 if missed is None else math.exp(missed.excess)})
    print(f"noise search: {low:.2f} nV/rtHz " + ("holds" if missed is None else f"misses by {math.exp(missed.excess):.3f}"),
          flush=True)
    if missed is None:
        return low, None, steps
    while high / low > 1 + NOISE_RESOLUTION:
        middle = math.sqrt(low * high)
        _, _, error = noise_solution(solve, specification, middle)
        steps.append({"bound_nv": middle, "feasible": error is None,
                      "miss_factor": 1.0 if error is None else math.exp(error.excess)})
        print(f"noise search: {middle:.2f} nV/rtHz " + ("holds" if error is None else
                                                         f"misses by {math.exp(error.excess):.3f}"), flush=True)
        if error is None:
            high = middle
        else:
            low = middle
    return high, missed, steps


def held_noise(lowest_nv, previous_nv=None):
    """The bound to hold: a whole step at or above the lowest feasible one.

    A bound held in an earlier round is kept while it stays feasible and within the hysteresis, so that
    a step of calibration does not toggle the design between two bounds.
    """
    if previous_nv is not None and lowest_nv <= previous_nv < lowest_nv + NOISE_HYSTERESIS_NV:
        return previous_nv
    return NOISE_STEP_NV * math.ceil(lowest_nv / NOISE_STEP_NV - 1e-9)


def noise_record(specification, noise):
    """The noise search's result as the sizes file records it: the held bound, the lowest one and the steps."""
    missed = noise["missed"]
    return {"bound_nv": noise["bound_nv"], "lowest_feasible_nv": noise["lowest_nv"],
            "specification_nv": specification.noise_v * 1e9, "specification_held": missed is None,
            "specification_miss_factor": 1.0 if missed is None else math.exp(missed.excess),
            "specification_reason": "held" if missed is None else str(missed)}


def pooled_offset_ratio(product, cell, model_sigma, path=OFFSET_POOL):
    """The pooled offset sigma of one product over its program's model sigma, to three digits.

    The pool (make offset-pool) must have run cells/CELL.spice as it stands, since the model's sigma is
    taken at the committed design that the pool measured. The pool's own standard error is several percent,
    so further digits carry nothing; and unrounded, they would pass the last digits of one sizes file into
    the next, which would then never rebuild equal to itself.
    """
    path = Path(path)
    if not path.is_file():
        raise PoolError(f"{path} is missing: run make offset-pool")
    pool = tomllib.loads(path.read_text())
    if product not in pool:
        raise PoolError(f"{path} has no {product} section")
    entry = pool[product]
    schematic = ROOT / "cells" / f"{cell}.spice"
    designed = mos_sizes(schematic.read_text(), cell, str(schematic))
    if entry["devices"] != designed:
        raise PoolError(f"{path}: the {product} pool ran other sizes than {schematic}: run make offset-pool again")
    if entry["samples"] < 120:
        raise PoolError(f"{path}: the {product} pool holds {entry['samples']} samples, fewer than 120")
    pooled = entry["sigma_mv"] * 1e-3
    ratio = float(f"{pooled / model_sigma:.3g}")
    print(f"offset: pooled sigma {pooled * 1e3:.3f} mV on the committed design, the model's {model_sigma * 1e3:.3f} mV, "
          f"ratio {ratio:.3f}", flush=True)
    return ratio


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return '"' + str(value).replace('"', "'") + '"'


def write_toml(path, command, title, sections):
    """Write the sizes file: sections of key-value rows or lists of them; a value that is not finite is left out."""
    lines = [f"# Generated by {command}. Do not edit by hand.", f"# {title}", ""]
    for header, rows in sections:
        for row in rows if isinstance(rows, list) else [rows]:
            lines.append(f"[[{header}]]" if isinstance(rows, list) else f"[{header}]")
            lines += [f"{key} = {toml_value(value)}" for key, value in row.items() if not _missing(value)]
            lines.append("")
    path = Path(path)
    temporary = path.with_suffix(".toml.partial")
    temporary.write_text("\n".join(lines))
    temporary.replace(path)


def _missing(value):
    return isinstance(value, float) and not math.isfinite(value)


def sensitivity_rows(solution):
    rows = []
    for constraint in solution.constraints:
        dual = solution.duals[constraint.name]
        rows.append({"name": constraint.name, "group": constraint.group, "binds": bool(dual > 1e-3),
                     "dual": dual, "sensitivity": solution.sensitivity(constraint.name)})
    return rows


def print_sensitivities(solution, groups=()):
    """Each binding row, and each row of the named groups, with its dual and the power's sensitivity to its bound."""
    print(f"{'constraint':62s} {'binds':>5s} {'dual':>8s} {'dlogP/dlogB':>11s}")
    for constraint in solution.constraints:
        dual = solution.duals[constraint.name]
        if dual > 1e-3 or constraint.group in groups:
            binds = "yes" if dual > 1e-3 else "no"
            print(f"{constraint.name:62s} {binds:>5s} {dual:8.4f} {solution.sensitivity(constraint.name):11.4f}")
