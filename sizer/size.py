"""Size the folded-cascode OTA and its bias, and write sizer/ota_sizes.toml."""

import math
import sys
import time
import tomllib
from dataclasses import replace
from pathlib import Path

from . import sizing
from .bias import BRANCH_UA, bias_devices
from .characterise import BUILD, corners, fingers
from .core import WIRE_FOLD_F, WIRE_OUT_F, WIRE_SUM_F
from .gp import InfeasibleError
from .ota import (DEVICES, MIRROR_VDS, SOURCE_VDS, TYPICAL, WIRE_MIRROR_F, Figures, OtaProgram, Operating,
                  Specification, unit_capacitance)
from .bench import candidate_cells, phase_margins, settling, switch_resistance
from .sizing import held_noise, on_grid, print_sensitivities, sensitivity_rows
from .sweep import SweepError
from .trim import pair_transconductance, tracking_factors, trim_diodes

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "sizer" / "ota_sizes.toml"
GRID_UM = 0.005
COMMAND = "make size (python3 -m sizer.characterise, then python3 -m sizer.size)"

ORIGIN = {
    "supply_v": 5.0, "length_um": 0.8, "load_pf": 5.0, "power_mw": 1.0, "gain_db": 102.0,
    "ugf_mhz": 52.0, "phase_margin_deg": 60.0, "noise_nv": 169.0,
}


TRACKING_ROUNDS = 10
SENSITIVITY_GROUPS = ("gain", "swing", "settling", "offset", "noise", "phase", "loop")

# Passive crossings of the specification's ranges, predicted beside the crossing runs but not held by the program
PASSIVE_CROSSINGS = {"ss_hot_bcs": ("ss_hot", "bcs"), "ff_cold_wcs": ("ff_cold", "wcs")}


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


def solver(fits, table, tracking, excess, ratio):
    """solve(specification): the least-power program and its solution with this calibration."""
    def solve(specification):
        program, solution, _ = solve_power(fits, table, specification, tracking, excess, ratio)
        return program, solution
    return solve


def noise_solution(fits, table, specification, bound_nv, tracking, excess, ratio):
    """The least-power program with the noise row held at a bound, or the phase-one problem's error."""
    return sizing.noise_solution(solver(fits, table, tracking, excess, ratio), specification, bound_nv)


def lowest_noise(fits, table, specification, tracking, excess, ratio):
    """Lowest noise bound that the program holds with every other row (sizer/sizing.py)."""
    return sizing.lowest_noise(solver(fits, table, tracking, excess, ratio),
                               lambda program, point: Figures(program, point).noise_v(), specification)


def solve_power(fits, table, specification, tracking=None, excess=None, ratio=None):
    """Minimum power by the sequence of programs of sizer/sizing.py, with this calibration."""
    return sizing.solve_power(lambda spec, expansion: OtaProgram(fits, table, spec, expansion, tracking, excess, ratio),
                              Figures, specification)


def solve_area(program, power):
    """Least device area at the optimum power (1 % above it)."""
    return program.build(power_cap=1.01 * power).solve()


def round_design(point):
    rounded, layout = sizing.round_devices(point, DEVICES)
    unit_pf = unit_capacitance("typ") * 1e12
    units = max(1, round(point["C_load"] / unit_pf))
    rounded["C_load"] = units * unit_pf
    return rounded, layout, units


def draw_bias(rounded, layout, fits, program, table, folder):
    """Bias devices for a rounded core, with the cascode gate diodes set at the typical corner."""
    bias = bias_devices(rounded, fits, program.spec.headroom_margin_v)
    bias_layout = {}
    for name, (kind, width, length) in bias.items():
        count = fingers(width) if width > 10 else 1
        bias_layout[name] = (kind, on_grid(width / count) * count, on_grid(length), count)
    bias_layout, mirror_vds, source_vds = trim_diodes(layout, bias_layout, table[TYPICAL], folder,
                                                      MIRROR_VDS, SOURCE_VDS)
    for name in ("diode_vbnc", "diode_vbpc"):
        kind, width, length, count = bias_layout[name]
        bias_layout[name] = (kind, on_grid(width / count) * count, length, count)
    return bias_layout, mirror_vds, source_vds


def committed_point(path=OUTPUT):
    """The committed design as a point of the program, with the bias tracking it was measured with."""
    sizes = tomllib.loads(Path(path).read_text())
    point = {f"{axis}_{device}": sizes["ota"][device][key] for device in DEVICES
             for axis, key in (("W", "w_um"), ("L", "l_um"))}
    point.update({"I_tail": sizes["currents"]["tail_ua"], "I_cascode": sizes["currents"]["cascode_ua"],
                  "I_source": sizes["currents"]["source_ua"], "C_load": sizes["load"]["capacitance_pf"]})
    tracking = {corner: {k: sizes["tracking"][corner][k] for k in ("tail", "source", "cascode")}
                for corner in sizes["tracking"]}
    return point, tracking


def offset_ratio(fits, table, specification):
    """The pooled offset sigma over the model's, both on the committed design that the pool ran."""
    point, tracking = committed_point()
    model = Figures(OtaProgram(fits, table, specification, None, tracking), point).model_offset_sigma_v()
    return sizing.pooled_offset_ratio("single_ended", "ota", model)


def track_bench(fits, table, specification, folder):
    """What the project's benches show beyond the program's models, measured on the design they produce.

    Each round finds the lowest noise bound that the program holds with the last measurements and holds a
    whole step above it, solves the program, rounds the core and draws its bias, then takes
    the core's currents from operating points at every corner (how the bias tracks), ota_ac's phase margin at
    every corner (the excess lag over the three-pole model) and settle's figure at the settle corner (as a
    ratio to the model). The settle bench carries the candidate's own count of fixed load units. The offset's
    ratio comes from the pooled runs of make offset-pool, never from the offset row's own seeds. It stops
    once no current moves by 1 %, no lag by 0.2 degrees, no ratio by 1 % and the noise bound holds.
    """
    tracking, excess = {}, {}
    ratio = {"offset": offset_ratio(fits, table, specification)}
    spec = specification
    noise = {}
    for rounds in range(1, TRACKING_ROUNDS + 1):
        # Find the lowest noise held with this round's calibration, and hold a whole step above it.
        lowest, missed, steps = lowest_noise(fits, table, specification, tracking, excess, ratio)
        bound = held_noise(lowest, noise.get("bound_nv"))
        changed = bound != noise.get("bound_nv")
        noise = {"bound_nv": bound, "lowest_nv": lowest, "missed": missed, "steps": steps}
        spec = replace(specification, with_noise=True, noise_v=bound * 1e-9)
        print(f"bench round {rounds}: lowest feasible noise {lowest:.2f} nV/rtHz, holding {bound:g} nV/rtHz",
              flush=True)

        program, solution, _ = solve_power(fits, table, spec, tracking, excess, ratio)
        area = solve_area(program, solution.objective)
        rounded, layout, units = round_design(area.point)
        bias_layout, _, _ = draw_bias(rounded, layout, fits, program, table, folder)
        design = {"tail": rounded["I_tail"], "source": rounded["I_source"], "cascode": rounded["I_cascode"]}
        measured = tracking_factors(layout, bias_layout, table, folder, design)
        model = Figures(OtaProgram(fits, table, spec, None, measured), rounded)

        print(f"bench round {rounds}: running ota_ac at every corner and settle at {spec.settle_corner} "
              f"with {units} units of fixed load", flush=True)
        wires = {"fold1": WIRE_FOLD_F, "fold2": WIRE_FOLD_F, "mirror": WIRE_MIRROR_F, "out": WIRE_OUT_F,
                 "inn": WIRE_SUM_F}
        cells = candidate_cells(layout, bias_layout, wires)
        margins = phase_margins(cells, table, folder / "bench")
        settled = settling(cells, table[spec.settle_corner], folder / "bench", units) * 1e-9
        lags = {c: model.model_phase_margin_deg(c) - margins[c] for c in table}
        settle_ratio = settled / model.model_settling_s(spec.settle_corner)

        moved = max(abs(math.log(measured[c][k] / tracking.get(c, {}).get(k, 1.0)))
                    for c in measured for k in measured[c])
        turned = max(abs(lags[c] - excess.get(c, 0.0)) for c in table)
        shifted = abs(math.log(settle_ratio / ratio.get("settle", 1.0)))
        # The lags and ratios move half way each round: the design answers them, and a full step overshoots.
        tracking = measured
        excess = {c: lags[c] if rounds == 1 else 0.5 * (excess[c] + lags[c]) for c in table}
        ratio["settle"] = settle_ratio if rounds == 1 else math.sqrt(ratio["settle"] * settle_ratio)
        print(f"bench round {rounds}: bias currents over design (tail/source/cascode) " + ", ".join(
            f"{c} " + "/".join(f"{tracking[c][k]:.3f}" for k in ("tail", "source", "cascode")) for c in tracking))
        print(f"bench round {rounds}: phase margin " + ", ".join(f"{c} {margins[c]:.2f}" for c in table)
              + " deg; excess lag " + ", ".join(f"{c} {lags[c]:.2f}" for c in table) + " deg")
        print(f"bench round {rounds}: settling {settled * 1e9:.1f} ns ({settle_ratio:.3f} of the model)")
        print(f"bench round {rounds}: largest moves {100 * moved:.1f} %, {turned:.2f} deg, {100 * shifted:.1f} %",
              flush=True)
        if moved < 0.01 and turned < 0.2 and shifted < 0.01 and not changed:
            return tracking, excess, ratio, rounds, noise
    raise InfeasibleError(f"the bench measurements still moved after {TRACKING_ROUNDS} rounds")


def prediction_places(table):
    """The program's corners and the passive crossings, each with its conditions."""
    places = dict(table)
    for name, (base, cap) in PASSIVE_CROSSINGS.items():
        places[name] = {**table[base], "cap": cap}
    return places


def base_corner(place):
    return PASSIVE_CROSSINGS[place][0] if place in PASSIVE_CROSSINGS else place


def prediction_program(fits, program, tracking, excess, places):
    """The program's model at every place; a passive crossing takes its fits, bias tracking and excess lag from
    the corner of the same transistors, supply and temperature."""
    return OtaProgram({name: fits[base_corner(name)] for name in places}, places, program.spec, None,
                      {name: tracking[base_corner(name)] for name in places},
                      {name: excess[base_corner(name)] for name in places}, program.bench_ratio)


def operating_points(layout, bias_layout, places, corner, folder, units=None):
    """The pair's transconductance and the switch resistance at every place, and settle's figure at the settle
    corner, all on the sized design."""
    transconductance = pair_transconductance(layout, bias_layout, places, folder)
    switch_ohm = switch_resistance(places, folder)
    wires = {"fold1": WIRE_FOLD_F, "fold2": WIRE_FOLD_F, "mirror": WIRE_MIRROR_F, "out": WIRE_OUT_F,
             "inn": WIRE_SUM_F}
    cells = candidate_cells(layout, bias_layout, wires)
    settled = settling(cells, places[corner], folder / "bench", units) * 1e-9
    for name in places:
        print(f"{name:12s} pair transconductance {transconductance[name] * 1e3:.4f} mS, "
              f"tgate on resistance {switch_ohm[name]:.0f} Ohm")
    print(f"settle at {corner}: {settled * 1e9:.2f} ns on the sized design")
    return Operating(transconductance, switch_ohm), settled


def figures_table(figures, table):
    spec = figures.program.spec
    gains = {c: figures.gain_db(c) for c in table}
    swing_gains = {c: figures.swing_gain_db(c) for c in table}
    ugfs = {c: figures.ugf_hz(c) for c in table}
    margins = {c: figures.phase_margin_deg(c) for c in table}
    holds = {c: figures.hold_margin_deg(c) for c in table}
    swings = {c: figures.swing_v(c) for c in table}
    worst = lambda values: min(values, key=values.get)
    return [
        ("gain_db", gains[worst(gains)], worst(gains), "lowest over the corners"),
        ("swing_gain_db", swing_gains[worst(swing_gains)], worst(swing_gains),
         "at the ends of the vcm +- 0.6 V swing, lowest over the corners"),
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


def main():
    arguments, fits, fits_path = sizing.command_line("Size the folded-cascode OTA and its bias.",
                                                     BUILD / "fits.json", OUTPUT)
    output = Path(arguments.out)
    table = corners()
    base = Specification()

    print("measuring the bias currents and the phase margin of each design on the bench at every corner, "
          "with the noise row held at the lowest bound that the program finds feasible", flush=True)
    try:
        tracking, excess, ratio, tracking_rounds, noise = track_bench(fits, table, base, fits_path.parent / "trim")
    except (InfeasibleError, sizing.PoolError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)

    print("solving the OTA program for least power without the noise row", flush=True)
    start = time.process_time()
    try:
        program, power_solution, rounds = solve_power(fits, table, base, tracking, excess, ratio)
    except InfeasibleError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    solve_seconds = time.process_time() - start
    print(f"benchmark: OTA program solved in {solve_seconds:.2f} s of CPU for its sequence of {rounds} programs, "
          f"{solve_seconds / rounds:.2f} s a program ({len(power_solution.constraints)} constraints); "
          f"the method's origin took 1 to 2 s a design")
    print_sensitivities(power_solution, SENSITIVITY_GROUPS)

    bound_nv = noise["bound_nv"]
    print(f"solving the OTA program with the noise row held at {bound_nv:g} nV/rtHz", flush=True)
    chosen_program, chosen_power, error = noise_solution(fits, table, base, bound_nv, tracking, excess, ratio)
    if error is not None:
        print(f"error: the held noise bound no longer holds: {error}", file=sys.stderr)
        sys.exit(2)
    price = noise_price(bound_nv, program, power_solution, chosen_program, chosen_power)
    print_sensitivities(chosen_power, SENSITIVITY_GROUPS)
    print(f"noise at most {bound_nv:g} nV/rtHz (lowest feasible {noise['lowest_nv']:.2f}): dual {price['dual']:.4f}, "
          f"power {price['power_change_pct']:+.1f} %, pair {price['pair_area_um2']:.0f} um2 a device, "
          f"summing node {price['summing_node_pf']:.3f} pF")
    noise_row = {"held": True, **price, **sizing.noise_record(base, noise)}
    print(f"the specification's {base.noise_v * 1e9:g} nV/rtHz: {noise_row['specification_reason']}")

    print("solving for least area at that power", flush=True)
    area_solution = solve_area(chosen_program, chosen_power.objective)
    rounded, layout, units = round_design(area_solution.point)

    print("setting the cascode gate diodes by operating points at the typical corner", flush=True)
    bias_layout, mirror_vds, source_vds = draw_bias(rounded, layout, fits, chosen_program, table,
                                                    fits_path.parent / "trim")
    print(f"mirror drain at {mirror_vds:.3f} V, folding sources at {source_vds:.3f} V")

    places = prediction_places(table)
    folder = fits_path.parent / "trim"
    print(f"predicting at {', '.join(places)} from operating points of the sized design and its settle run at "
          f"{base.settle_corner}", flush=True)
    try:
        operating, settled = operating_points(layout, bias_layout, places, base.settle_corner, folder, units)
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    figures = Figures(prediction_program(fits, chosen_program, tracking, excess, places), rounded, operating)
    operating.settle_ratio = settled / figures.operating_settling_s(base.settle_corner)
    predicted = figures_table(figures, table)

    print(f"{'figure':22s} {'value':>10s}  corner")
    for name, value, corner, note in predicted:
        print(f"{name:22s} {value:10.3f}  {corner:8s} {note}")
    print(f"fixed load at each OTA output: {units} units of cap_cmim ({rounded['C_load']:.3f} pF)")
    print(f"{'corner':8s} {'gain dB':>8s} {'ugf MHz':>8s} {'PM deg':>7s} {'hold deg':>8s} {'settle ns':>9s}")
    for corner in table:
        print(f"{corner:8s} {figures.gain_db(corner):8.2f} {figures.ugf_hz(corner) / 1e6:8.1f} "
              f"{figures.phase_margin_deg(corner):7.2f} {figures.hold_margin_deg(corner):8.2f} "
              f"{figures.settling_s(corner) * 1e9:9.1f}")
    print_origin(predicted, rounded)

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
    for corner, factors in tracking.items():
        sections.append((f"tracking.{corner}", {**factors, "excess_lag_deg": excess[corner]}))
    for place, data in places.items():
        section = "corner" if place in table else "crossing"
        sections.append((f"{section}.{place}", {
            "conditions": f"{data['process']}, {data['vdd']:.1f} V, {data['temp']:g} C, cap {data['cap']}",
            "gain_db": figures.gain_db(place), "swing_gain_db": figures.swing_gain_db(place), "ugf_mhz": figures.ugf_hz(place) / 1e6,
            "program_ugf_mhz": figures.model_ugf_hz(place) / 1e6,
            "phase_margin_deg": figures.phase_margin_deg(place),
            "model_phase_margin_deg": figures.model_phase_margin_deg(place),
            "hold_margin_deg": figures.hold_margin_deg(place),
            "settling_ns": figures.settling_s(place) * 1e9,
            "program_settling_ns": chosen_program.bench_ratio["settle"] * figures.model_settling_s(place) * 1e9}))
    for place in places:
        sections.append((f"operating.{place}", {
            "pair_gm_ms": operating.transconductance[place] * 1e3, "pair_gm_fit_ms": figures.gm(place) * 1e3,
            "switch_ohm": operating.switch_ohm[place]}))
    sections.append(("settle_calibration", {
        "corner": base.settle_corner, "bench_ns": settled * 1e9,
        "program_ratio": chosen_program.bench_ratio["settle"], "prediction_ratio": operating.settle_ratio}))
    sections.append(("offset_calibration", {"pool": "make offset-pool", "ratio": ratio["offset"]}))
    sections.append(("noise_row", noise_row))
    sections.append(("noise_search", noise["steps"]))
    sections.append(("sensitivity", sensitivity_rows(chosen_power)))
    output.parent.mkdir(parents=True, exist_ok=True)
    sizing.write_toml(output, COMMAND, "Sizes, currents, predicted figures and sensitivities of the folded-cascode OTA "
                      "and its bias.", sections)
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
