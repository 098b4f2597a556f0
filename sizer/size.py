"""Size the folded-cascode OTA and its bias, and write sizer/ota_sizes.toml."""

import argparse
import json
import math
import sys
import time
from dataclasses import replace
from pathlib import Path

from .bias import BRANCH_UA, bias_devices
from .characterise import BUILD, corners, fingers
from .gp import InfeasibleError
from .ota import DEVICES, MIRROR_VDS, SOURCE_VDS, TYPICAL, Figures, OtaProgram, Specification, unit_capacitance
from .trim import trim_diodes

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "sizer" / "ota_sizes.toml"
GRID_UM = 0.005
COMMAND = "make size (python3 -m sizer.characterise, then python3 -m sizer.size)"

ORIGIN = {
    "supply_v": 5.0, "length_um": 0.8, "load_pf": 5.0, "power_mw": 1.0, "gain_db": 102.0,
    "ugf_mhz": 52.0, "phase_margin_deg": 60.0, "noise_nv": 169.0,
}


NOISE_STEPS_NV = (130.0, 120.0, 110.0, 60.0)


def noise_price(bound_nv, program, solution, noise_program, noise_solution):
    """Dual of the noise row and what it buys: power, input-device area and summing-node capacitance."""
    name = f"noise at {TYPICAL}"
    pair_area = lambda point: point["W_pair"] * point["L_pair"]
    return {
        "bound_nv": bound_nv,
        "dual": noise_solution.duals[name],
        "sensitivity": noise_solution.sensitivity(name),
        "power_change_pct": 100 * (noise_solution.objective / solution.objective - 1),
        "pair_area_um2": pair_area(noise_solution.point),
        "pair_area_without_um2": pair_area(solution.point),
        "summing_node_pf": Figures(noise_program, noise_solution.point).input_capacitance_f() * 1e12,
        "summing_node_without_pf": Figures(program, solution.point).input_capacitance_f() * 1e12,
    }


def on_grid(value_um):
    return round(value_um / GRID_UM) * GRID_UM


def solve_power(fits, table, specification):
    """Minimum power, by a sequence of programs.

    Each round condenses the load posynomials under a crossover frequency at the last optimum, and
    updates the settle loop's count of linear time constants from its linear range.
    """
    count = specification.settle_tau_count
    expansion = None
    for rounds in range(1, 13):
        specification = replace(specification, settle_tau_count=count)
        # The first round has no expansion point, so its loads are crude; a looser settling bound keeps it feasible.
        first = replace(specification, settle_s=1.5 * specification.settle_s)
        program = OtaProgram(fits, table, first if expansion is None else specification, expansion)
        solution = program.build().solve()
        linear = Figures(program, solution.point).linear_range_v(specification.settle_corner)
        bounded = min(max(linear, 10 * specification.band_v), specification.step_v)
        updated = math.log(bounded / specification.band_v)
        moved = expansion is None or max(abs(math.log(solution.point[k] / expansion[k])) for k in expansion)
        if expansion is not None and abs(updated - count) < 0.01 and moved < 1e-3:
            break
        count = updated
        expansion = solution.point
    return program, solution, rounds


def solve_area(program, power):
    """Least device area at the optimum power (1 % above it)."""
    return program.build(power_cap=1.01 * power).solve()


def round_design(point):
    rounded = dict(point)
    layout = {}
    for device in DEVICES:
        count = fingers(point[f"W_{device}"])
        finger = on_grid(point[f"W_{device}"] / count)
        length = on_grid(point[f"L_{device}"])
        rounded[f"W_{device}"] = finger * count
        rounded[f"L_{device}"] = length
        layout[device] = (finger * count, length, count)
    unit_pf = unit_capacitance("typ") * 1e12
    units = max(1, round(point["C_load"] / unit_pf))
    rounded["C_load"] = units * unit_pf
    return rounded, layout, units


def figures_table(figures, table):
    spec = figures.program.spec
    gains = {c: figures.gain_db(c) for c in table}
    ugfs = {c: figures.ugf_hz(c) for c in table}
    margins = {c: figures.phase_margin_deg(c) for c in table}
    holds = {c: figures.hold_margin_deg(c) for c in table}
    swings = {c: figures.swing_v(c) for c in table}
    worst = lambda values: min(values, key=values.get)
    return [
        ("gain_db", gains[worst(gains)], worst(gains), "lowest over the corners"),
        ("ugf_mhz", ugfs[worst(ugfs)] / 1e6, worst(ugfs), "into the 2 pF bench load, lowest"),
        ("ugf_typical_mhz", ugfs[TYPICAL] / 1e6, TYPICAL, "into the 2 pF bench load"),
        ("phase_margin_deg", margins[worst(margins)], worst(margins), "unity feedback into the 2 pF bench load, lowest"),
        ("hold_margin_deg", holds[worst(holds)], worst(holds), "filter loop with the SAR removed, feedback near one"),
        ("settling_ns", figures.settling_s(spec.settle_corner) * 1e9, spec.settle_corner, "0.1 % of 1 V in the settle loop"),
        ("settling_typical_ns", figures.settling_s(TYPICAL) * 1e9, TYPICAL, "0.1 % of 1 V in the settle loop"),
        ("offset_sigma_mv", figures.offset_sigma_v() * 1e3, TYPICAL, "pair, folding sources and mirror"),
        ("noise_nv", figures.noise_v() * 1e9, TYPICAL, "input referred at 1 kHz"),
        ("swing_v", swings[worst(swings)], worst(swings), "about VCM with every device saturated"),
        ("power_mw", figures.power_w() * 1e3, TYPICAL, "one core, without the bias"),
    ]


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}"
    return '"' + str(value).replace('"', "'") + '"'


def write_toml(path, sections):
    lines = [f"# Generated by {COMMAND}. Do not edit by hand.",
             "# Sizes, currents, predicted figures and sensitivities of the folded-cascode OTA and its bias.", ""]
    for header, rows in sections:
        if isinstance(rows, list):
            for row in rows:
                lines.append(f"[[{header}]]")
                lines += [f"{key} = {toml_value(value)}" for key, value in row.items()]
                lines.append("")
        else:
            lines.append(f"[{header}]")
            lines += [f"{key} = {toml_value(value)}" for key, value in rows.items()]
            lines.append("")
    temporary = path.with_suffix(".toml.partial")
    temporary.write_text("\n".join(lines))
    temporary.replace(path)


def print_sensitivities(solution):
    print(f"{'constraint':58s} {'binds':>5s} {'dual':>8s} {'dlogP/dlogB':>11s}")
    for constraint in solution.constraints:
        dual = solution.duals[constraint.name]
        if dual > 1e-3 or constraint.group in ("gain", "settling", "offset", "noise", "phase", "loop"):
            binds = "yes" if dual > 1e-3 else "no"
            print(f"{constraint.name:58s} {binds:>5s} {dual:8.4f} {solution.sensitivity(constraint.name):11.4f}")


def main():
    parser = argparse.ArgumentParser(description="Size the folded-cascode OTA and its bias.")
    parser.add_argument("--fits", default=str(BUILD / "fits.json"), help="fits from sizer.characterise")
    parser.add_argument("--out", default=str(OUTPUT), help="sizes file to write")
    arguments = parser.parse_args()
    fits_path = Path(arguments.fits)
    output = Path(arguments.out)
    if not fits_path.is_file():
        sys.exit(f"{fits_path} is missing: run python3 -m sizer.characterise first")
    fits = json.loads(fits_path.read_text())
    table = corners()
    base = Specification()

    print("solving the OTA program for least power", flush=True)
    start = time.process_time()
    try:
        program, power_solution, rounds = solve_power(fits, table, base)
    except InfeasibleError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    solve_seconds = time.process_time() - start
    print(f"benchmark: OTA program solved in {solve_seconds:.2f} s of CPU for its sequence of {rounds} programs, "
          f"{solve_seconds / rounds:.2f} s a program ({len(power_solution.constraints)} constraints); "
          f"the method's origin took 1 to 2 s a design")
    print_sensitivities(power_solution)

    print("pricing the noise row (60 nV/rtHz at 1 kHz)", flush=True)
    chosen_program, chosen_power = program, power_solution
    noise_row, prices = {}, []
    for bound_nv in NOISE_STEPS_NV:
        noisy = replace(program.spec, with_noise=True, noise_v=bound_nv * 1e-9)
        try:
            noise_program, noise_solution, _ = solve_power(fits, table, noisy)
        except InfeasibleError as error:
            print(f"noise at most {bound_nv:g} nV/rtHz: {error}")
            if bound_nv == program.spec.noise_v * 1e9:
                noise_row = {"held": False, "reason": str(error)}
            continue
        price = noise_price(bound_nv, program, power_solution, noise_program, noise_solution)
        prices.append(price)
        print(f"noise at most {bound_nv:g} nV/rtHz: dual {price['dual']:.4f}, power {price['power_change_pct']:+.1f} %, "
              f"pair {price['pair_area_um2']:.0f} um2 a device, summing node {price['summing_node_pf']:.3f} pF")
        if bound_nv == program.spec.noise_v * 1e9:
            noise_row = {"held": True, **price}
            chosen_program, chosen_power = noise_program, noise_solution

    print("solving for least area at that power", flush=True)
    area_solution = solve_area(chosen_program, chosen_power.objective)
    rounded, layout, units = round_design(area_solution.point)
    figures = Figures(chosen_program, rounded)
    predicted = figures_table(figures, table)
    bias = bias_devices(rounded, fits, chosen_program.spec.headroom_margin_v)

    print(f"{'figure':22s} {'value':>10s}  corner")
    for name, value, corner, note in predicted:
        print(f"{name:22s} {value:10.3f}  {corner:8s} {note}")
    print(f"fixed load at each OTA output: {units} units of cap_cmim ({rounded['C_load']:.3f} pF)")
    print_origin(predicted, rounded)

    bias_layout = {}
    for name, (kind, width, length) in bias.items():
        count = fingers(width) if width > 10 else 1
        bias_layout[name] = (kind, on_grid(width / count) * count, on_grid(length), count)
    print("setting the cascode gate diodes by operating points at the typical corner", flush=True)
    bias_layout, mirror_vds, source_vds = trim_diodes(layout, bias_layout, table[TYPICAL], fits_path.parent / "trim",
                                                      MIRROR_VDS, SOURCE_VDS)
    for name in ("diode_vbnc", "diode_vbpc"):
        kind, width, length, count = bias_layout[name]
        bias_layout[name] = (kind, on_grid(width / count) * count, length, count)
    print(f"mirror drain at {mirror_vds:.3f} V, folding sources at {source_vds:.3f} V")

    sections = [
        ("currents", {"tail_ua": rounded["I_tail"], "cascode_ua": rounded["I_cascode"],
                      "source_ua": rounded["I_source"], "bias_branch_ua": BRANCH_UA}),
        ("load", {"units": units, "capacitance_pf": rounded["C_load"]}),
    ]
    for device, (width, length, count) in layout.items():
        sections.append((f"ota.{device}", {"w_um": width, "l_um": length, "fingers": count}))
    for name, (kind, width, length, count) in bias_layout.items():
        sections.append((f"bias.{name}", {"type": kind, "w_um": width, "l_um": length, "fingers": count}))
    sections.append(("bias_targets", {"mirror_vds_v": MIRROR_VDS, "source_vsd_v": SOURCE_VDS}))
    sections.append(("predicted", {}))
    for name, value, corner, note in predicted:
        sections.append((f"predicted.{name}", {"value": value, "corner": corner, "note": note}))
    sections.append(("noise_row", noise_row))
    sections.append(("noise_price", prices))
    rows = []
    for constraint in chosen_power.constraints:
        dual = chosen_power.duals[constraint.name]
        rows.append({"name": constraint.name, "group": constraint.group, "binds": bool(dual > 1e-3),
                     "dual": dual, "sensitivity": chosen_power.sensitivity(constraint.name)})
    sections.append(("sensitivity", rows))
    output.parent.mkdir(parents=True, exist_ok=True)
    write_toml(output, sections)
    print(f"sizes written to {output}")


def print_origin(predicted, point):
    values = {name: value for name, value, _, _ in predicted}
    print("comparison with the method's origin (Automated Design of Folded-Cascode Op-Amps with "
          "Sensitivity Analysis, section IV, Table I):")
    print(f"{'':22s} {'origin':>10s} {'this OTA':>10s}")
    rows = [
        ("supply (V)", ORIGIN["supply_v"], 3.0),
        ("least length (um)", ORIGIN["length_um"], min(point[f"L_{d}"] for d in DEVICES)),
        ("load (pF)", ORIGIN["load_pf"], 2.0),
        ("power (mW)", ORIGIN["power_mw"], values["power_mw"]),
        ("gain (dB)", ORIGIN["gain_db"], values["gain_db"]),
        ("ugf (MHz)", ORIGIN["ugf_mhz"], values["ugf_mhz"]),
        ("phase margin (deg)", ORIGIN["phase_margin_deg"], values["phase_margin_deg"]),
        ("noise at 1 kHz (nV/rtHz)", ORIGIN["noise_nv"], values["noise_nv"]),
    ]
    for name, origin, here in rows:
        print(f"{name:24s} {origin:10.3g} {here:10.3g}")
    print(ORIGIN_PARAGRAPH)


ORIGIN_PARAGRAPH = (
    "What changed from the origin: the supply falls from 5 V to 3.0 V at the slow corner, so the "
    "output swing is held at VCM +-0.6 V with every device saturated instead of the origin's 1.25 "
    "to 3.75 V. The load is the SAR's 2 pF plus a fixed cap_cmim load that keeps each filter loop "
    "stable, and the speed target is settling in the switched-capacitor loop rather than the largest "
    "unity-gain frequency. The square-law model is replaced by monomial fits of the kit's PSP "
    "devices at four corners, and each constraint is held at the corner that binds it.")


if __name__ == "__main__":
    main()
