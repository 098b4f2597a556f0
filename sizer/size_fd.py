"""Size the fully differential OTA, its CMFB and bias_fd, and write sizer/ota_fd_sizes.toml."""

import math
import re
import sys
import time
import tomllib
from dataclasses import replace
from pathlib import Path

from . import sizing
from .bench_fd import candidate_cells, operating_point, operating_points, run_benches
from .bias import BRANCH_UA, DIODE_LENGTHS_UM, diode_width, evaluate, replica
from .characterise import BUILD, corners, fingers
from .core import TYPICAL
from .gp import InfeasibleError
from .ota_fd import DEVICES, SINK_VDS, SOURCE_VDS, Calibration, FdFigures, FdProgram, FdSpecification
from .sizing import held_noise, on_grid, print_sensitivities, sensitivity_rows
from .sweep import SweepError

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "sizer" / "ota_fd_sizes.toml"
WORK = ROOT / "build" / "sizer_fd"
COMMAND = "make size-fd (python3 -m sizer.size_fd)"
ROUNDS = 8
TRIM_STEPS = 14
TRIM_RANGE_UM = (0.3, 40.0)

# Convergence of the calibration: currents, ratios, gain and lag
CURRENT_TOLERANCE = 0.01
RATIO_TOLERANCE = 0.03
GAIN_TOLERANCE_DB = 0.2
LAG_TOLERANCE_DEG = 0.3

# Replica in bias_fd: a tenth of a side's devices, a twentieth of the tail and its input device
REPLICA = {"source_ref": ("pmos", "source", 10), "pair_ref": ("nmos", "pair", 20), "tail_ref": ("nmos", "tail", 20),
           "cascode_ref": ("pmos", "pcascode", 10), "ncascode_ref": ("nmos", "ncascode", 10),
           "sink_ref": ("nmos", "sink", 10)}

def bench_units(path=ROOT / "benches" / "settle_fd.sp"):
    """Fixed-load and common-mode step units on one output of settle_fd; each side must carry the same."""
    text = Path(path).read_text()
    counts = {}
    for name, pattern in (("fixed", r"^xfixed_{side}\d+ {output} 0 cap_cmim "),
                          ("step", r"^xstep_{side}\d+ {output} step cap_cmim ")):
        sides = [len(re.findall(pattern.format(side=side, output=output), text, re.M))
                 for side, output in (("a", "outp"), ("b", "outn"))]
        if sides[0] != sides[1] or sides[0] == 0:
            raise SweepError(f"{path}: {name} units on the two outputs read {sides[0]} and {sides[1]}")
        counts[name] = sides[0]
    return counts["fixed"], counts["step"]


def solve_power(fits, table, specification, calibration):
    """Least power by the sequence of programs of sizer/sizing.py, with this calibration."""
    return sizing.solve_power(lambda spec, expansion: FdProgram(fits, table, spec, expansion, calibration), FdFigures,
                              specification)


def solver(fits, table, calibration):
    """solve(specification): the least-power program and its solution with this calibration."""
    def solve(specification):
        program, solution, _ = solve_power(fits, table, specification, calibration)
        return program, solution
    return solve


def round_design(point):
    """Core devices on the drawing grid with even finger counts, and whole capacitor units."""
    rounded, core = sizing.round_devices(point, DEVICES)
    cmfb = {}
    for name in ("sense", "refresh"):
        # Whole units at or above the program's, so the injection and the CM loop keep their bounds
        cmfb[name] = math.ceil(point[f"N_{name}"] - 1e-3)
        rounded[f"N_{name}"] = float(cmfb[name])
    return rounded, core, cmfb


def drawn(kind, width, length):
    count = fingers(width) if width > 10 else 1
    return kind, on_grid(width / count) * count, on_grid(length), count


def diode(role_fits, target_v):
    """Width and length of a cascode-gate diode from the fits, or the longest length when none fits.

    Only the length matters here, since the trim sets the width by operating points. A cascode at high
    overdrive can ask for a drop that no diode inside the fit region gives.
    """
    try:
        width, length, _ = diode_width(role_fits, target_v)
    except ValueError:
        width, length = 1.0, DIODE_LENGTHS_UM[-1]
    return width, length


def bias_sizes(rounded, fits, margin_v):
    """bias_fd's devices: copies of the tail, a folding source and a cascode at the branch current, the two
    cascode-gate diodes, and the replica at its ratios."""
    typical = fits[TYPICAL]
    tail = replica(rounded, "tail", rounded["I_tail"])
    source = replica(rounded, "source", rounded["I_source"])
    pcascode = replica(rounded, "pcascode", rounded["I_sink"])

    def core(role, device, quantity, current):
        return evaluate(typical[role]["fits"][quantity], rounded[f"W_{device}"], rounded[f"L_{device}"], current)

    sink = rounded["I_sink"]
    vbpc_drop = core("source", "source", "vdss", rounded["I_source"]) + margin_v + core("pcascode", "pcascode", "vgs", sink)
    vbnc_drop = core("ncascode", "ncascode", "vgs", sink) + core("mirror", "sink", "vdss", sink) + margin_v
    sizes = {
        "pin": ("nmos", *tail), "diode_vbpc": ("pmos", *diode(typical["pdiode"], vbpc_drop)),
        "sink_vbpc": ("nmos", *tail), "source_vbp": ("pmos", *source), "cascode_vbp": ("pmos", *pcascode),
        "sink_vbp": ("nmos", *tail), "source_vbn": ("pmos", *source), "cascode_vbn": ("pmos", *pcascode),
        "diode_vbn": ("nmos", *tail), "source_vbnc": ("pmos", *source), "cascode_vbnc": ("pmos", *pcascode),
        "diode_vbnc": ("nmos", *diode(typical["ndiode"], vbnc_drop)),
    }
    for name, (kind, device, ratio) in REPLICA.items():
        sizes[name] = (kind, rounded[f"W_{device}"] / ratio, rounded[f"L_{device}"])
    return {name: drawn(kind, width, length) for name, (kind, width, length) in sizes.items()}


def trim_diodes(core, bias, cmfb, corner, folder):
    """Bisect both cascode-gate diode widths (log scale) until the sinks and the folding sources sit at their drops."""
    bias = dict(bias)
    ranges = {"diode_vbnc": list(TRIM_RANGE_UM), "diode_vbpc": list(TRIM_RANGE_UM)}
    for _ in range(TRIM_STEPS):
        for name, (low, high) in ranges.items():
            kind, _, length, count = bias[name]
            bias[name] = (kind, math.sqrt(low * high), length, count)
        values = operating_point(candidate_cells(core, bias, cmfb), corner, folder, "trim")
        # A narrower nMOS diode raises vbnc and so the sinks' drain.
        side = 1 if values["sink_drain_v"] < SINK_VDS else 0
        ranges["diode_vbnc"][side] = bias["diode_vbnc"][1]
        # A narrower pMOS diode lowers vbpc and so widens the folding sources' drop.
        side = 1 if values["source_drop_v"] < SOURCE_VDS else 0
        ranges["diode_vbpc"][side] = bias["diode_vbpc"][1]
    for name in ranges:
        kind, width, length, count = bias[name]
        bias[name] = (kind, on_grid(width / count) * count, length, count)
    values = operating_point(candidate_cells(core, bias, cmfb), corner, folder, "trim")
    if abs(values["sink_drain_v"] - SINK_VDS) > 0.01 or abs(values["source_drop_v"] - SOURCE_VDS) > 0.01:
        raise SweepError(f"bias diodes did not reach their drops: sinks {values['sink_drain_v']:.3f} V, "
                         f"sources {values['source_drop_v']:.3f} V")
    return bias, values


def design(fits, table, specification, calibration, folder, held=None):
    """Hold the lowest noise that the program finds feasible with this calibration, a whole step above it (or
    the bound held before, within the hysteresis), solve for least power, then least area at that power,
    and draw the core, the CMFB and bias_fd."""
    lowest, missed, steps = sizing.lowest_noise(solver(fits, table, calibration),
                                                lambda program, point: FdFigures(program, point).noise_v(),
                                                specification)
    bound = held_noise(lowest, held)
    noise = {"bound_nv": bound, "lowest_nv": lowest, "missed": missed, "steps": steps}
    print(f"lowest feasible noise {lowest:.2f} nV/rtHz, holding {bound:g} nV/rtHz", flush=True)
    specification = replace(specification, with_noise=True, noise_v=bound * 1e-9)
    program, solution, rounds = solve_power(fits, table, specification, calibration)
    area = program.build(power_cap=1.01 * solution.objective).solve()
    rounded, core, cmfb = round_design(area.point)
    bias = bias_sizes(rounded, fits, specification.headroom_margin_v)
    bias, trimmed = trim_diodes(core, bias, cmfb, table[TYPICAL], Path(folder) / "trim")
    return {"program": program, "solution": solution, "steps": rounds, "rounded": rounded, "core": core,
            "cmfb": cmfb, "bias": bias, "trimmed": trimmed, "noise": noise}


def committed_point(path=OUTPUT):
    """The committed design as a point of the program, with the bias tracking it was measured with."""
    sizes = tomllib.loads(Path(path).read_text())
    point = {f"{axis}_{device}": sizes["ota_fd"][device][key] for device in DEVICES
             for axis, key in (("W", "w_um"), ("L", "l_um"))}
    point.update({f"I_{name}": sizes["currents"][f"{name}_ua"] for name in ("tail", "source", "sink")})
    point.update({"N_sense": float(sizes["cmfb"]["sense_units"]), "N_refresh": float(sizes["cmfb"]["refresh_units"])})
    tracking = {corner: {k: sizes["calibration"][corner][f"{k}_factor"] for k in ("tail", "source", "sink")}
                for corner in corners()}
    return point, tracking


def offset_ratio(fits, table, specification):
    """The pooled offset sigma over the model's, both on the committed design that the pool ran."""
    point, tracking = committed_point()
    model = FdFigures(FdProgram(fits, table, specification, None, Calibration(tracking=tracking)),
                      point).model_offset_sigma_v()
    return sizing.pooled_offset_ratio("fully_differential", "ota_fd", model)


def calibrate(fits, table, specification, candidate, offset, folder):
    """Bench figures of a drawn candidate, and the calibration that they give against the bare model.

    The offset's ratio is the pooled one, which no bench of the candidate moves.
    """
    cells = candidate_cells(candidate["core"], candidate["bias"], candidate["cmfb"])
    operating = operating_points(cells, table, Path(folder) / "operating")
    rounded = candidate["rounded"]
    tracking = {name: {current: values[f"{current}_ua"] / rounded[f"I_{current}"]
                       for current in ("tail", "source", "sink")} for name, values in operating.items()}
    model = FdFigures(FdProgram(fits, table, specification, None, Calibration(tracking=tracking)), rounded)
    ac, settle = run_benches(cells, table, specification.settle_corner, folder)
    measured = Calibration(
        tracking=tracking,
        gain_offset_db={c: model.model_gain_db(c) - ac[c]["gain_db"] for c in table},
        swing_offset_db={c: model.model_swing_gain_db(c) - ac[c]["swing_gain_db"] for c in table},
        excess_lag_deg={c: model.model_phase_margin_deg(c) - ac[c]["pm_deg"] for c in table},
        ugf_ratio={c: model.model_ugf_hz(c) / (1e6 * ac[c]["ugf_mhz"]) for c in table},
        settle=1e-9 * settle["settle_ns"] / model.model_settling_s(specification.settle_corner),
        common=1e-9 * settle["cm_recovery_ns"] / model.model_common_recovery_s(specification.settle_corner),
        offset=offset)
    bench = {"ac": ac, "settle": settle, "operating": operating}
    return measured, bench


def moves(measured, used):
    """Largest change of each kind from the calibration that the design was solved with."""
    ratio = lambda new, old: abs(math.log(new / old))
    gains = list(measured.gain_offset_db.items()) + [(f"{c} swing", v) for c, v in measured.swing_offset_db.items()]
    before = {**used.gain_offset_db, **{f"{c} swing": v for c, v in used.swing_offset_db.items()}}
    return {
        "current": max(ratio(measured.tracking[c][k], used.tracking.get(c, {}).get(k, 1.0))
                       for c in measured.tracking for k in measured.tracking[c]),
        "gain": max(abs(value - before.get(name, 0.0)) for name, value in gains),
        "lag": max(abs(measured.excess_lag_deg[c] - used.excess_lag_deg.get(c, 0.0)) for c in measured.excess_lag_deg),
        "ratio": max([ratio(measured.ugf_ratio[c], used.ugf_ratio.get(c, 1.0)) for c in measured.ugf_ratio]
                     + [ratio(measured.settle, used.settle), ratio(measured.offset, used.offset),
                        ratio(measured.common, used.common)]),
    }


def converged(moved):
    return (moved["current"] < CURRENT_TOLERANCE and moved["gain"] < GAIN_TOLERANCE_DB
            and moved["lag"] < LAG_TOLERANCE_DEG and moved["ratio"] < RATIO_TOLERANCE)


def damped(measured, used, rounds):
    """The next round's calibration: the first measurement whole, later ones half way, since the design answers them."""
    if rounds == 1:
        return measured
    half = lambda new, old: 0.5 * (new + old)
    geometric = lambda new, old: math.sqrt(new * old)
    return Calibration(
        tracking=measured.tracking,
        gain_offset_db={c: half(v, used.gain_offset_db[c]) for c, v in measured.gain_offset_db.items()},
        swing_offset_db={c: half(v, used.swing_offset_db[c]) for c, v in measured.swing_offset_db.items()},
        excess_lag_deg={c: half(v, used.excess_lag_deg[c]) for c, v in measured.excess_lag_deg.items()},
        ugf_ratio={c: geometric(v, used.ugf_ratio[c]) for c, v in measured.ugf_ratio.items()},
        settle=geometric(measured.settle, used.settle), offset=measured.offset,
        common=geometric(measured.common, used.common))


def report_round(rounds, candidate, measured, bench, moved, table):
    rounded = candidate["rounded"]
    print(f"round {rounds}: tail {rounded['I_tail']:.1f} uA, sources {rounded['I_source']:.1f} uA, "
          f"sinks {rounded['I_sink']:.1f} uA, sense {candidate['cmfb']['sense']} and refresh "
          f"{candidate['cmfb']['refresh']} units, {1e3 * candidate['solution'].objective:.3f} mW a core")
    for c in table:
        ac = bench["ac"][c]
        print(f"round {rounds}: {c:8s} currents over design " + "/".join(
            f"{measured.tracking[c][k]:.3f}" for k in ("tail", "source", "sink"))
            + f", gain {ac['gain_db']:.2f} dB ({measured.gain_offset_db[c]:+.2f} model), at the swing's ends "
            f"{ac['swing_gain_db']:.2f} dB ({measured.swing_offset_db[c]:+.2f} model), ugf {ac['ugf_mhz']:.1f} MHz "
            f"(model/bench {measured.ugf_ratio[c]:.3f}), PM {ac['pm_deg']:.2f} deg (excess lag "
            f"{measured.excess_lag_deg[c]:+.2f}), output common mode {ac['output_cm_mv']:+.2f} mV")
    settle = bench["settle"]
    print(f"round {rounds}: settling {settle['settle_ns']:.2f} ns (bench/model {measured.settle:.3f}), "
          f"common-mode recovery {settle['cm_recovery_ns']:.2f} ns (bench/model {measured.common:.3f}), "
          f"output common mode {settle['output_cm_mv']:+.2f} mV")
    print(f"round {rounds}: largest moves {100 * moved['current']:.2f} % current, {moved['gain']:.2f} dB, "
          f"{moved['lag']:.2f} deg, {100 * moved['ratio']:.2f} % ratio", flush=True)


def track_bench(fits, table, specification, folder):
    """Solve, draw and bench until the bench figures stop moving the calibration and the noise bound holds.

    The design of the last round was solved with a calibration that its own benches confirm within the
    tolerances, so it is the result, with its bench figures.
    """
    offset = offset_ratio(fits, table, specification)
    used = Calibration(offset=offset)
    held = None
    for rounds in range(1, ROUNDS + 1):
        candidate = design(fits, table, specification, used, folder, held)
        changed = candidate["noise"]["bound_nv"] != held
        held = candidate["noise"]["bound_nv"]
        print(f"round {rounds}: running ota_fd_ac at {', '.join(table)} and settle_fd at "
              f"{specification.settle_corner}", flush=True)
        measured, bench = calibrate(fits, table, specification, candidate, offset, Path(folder) / "bench")
        moved = moves(measured, used)
        report_round(rounds, candidate, measured, bench, moved, table)
        if converged(moved) and not changed:
            return candidate, used, measured, bench, rounds
        used = damped(measured, used, rounds)
    raise SweepError(f"the bench calibration still moved after {ROUNDS} rounds")


def figures_by_corner(figures, measured, bench, table):
    rows = {}
    for c, data in table.items():
        ac = bench["ac"][c]
        rows[c] = {
            "conditions": f"{data['process']}, {data['vdd']:.1f} V, {data['temp']:g} C, cap {data['cap']}",
            "gain_db": figures.gain_db(c), "model_gain_db": figures.model_gain_db(c), "bench_gain_db": ac["gain_db"],
            "swing_gain_db": figures.swing_gain_db(c), "model_swing_gain_db": figures.model_swing_gain_db(c),
            "bench_swing_gain_db": ac["swing_gain_db"],
            "ugf_mhz": figures.ugf_hz(c) / 1e6, "model_ugf_mhz": figures.model_ugf_hz(c) / 1e6,
            "bench_ugf_mhz": ac["ugf_mhz"],
            "phase_margin_deg": figures.phase_margin_deg(c), "model_phase_margin_deg": figures.model_phase_margin_deg(c),
            "bench_phase_margin_deg": ac["pm_deg"],
            "bench_output_cm_mv": ac["output_cm_mv"],
            "common_ugf_mhz": figures.common_ugf_hz(c) / 1e6, "common_margin_deg": figures.common_margin_deg(c),
            "settling_ns": figures.settling_s(c) * 1e9, "model_settling_ns": figures.model_settling_s(c) * 1e9,
            "tail_over_design": measured.tracking[c]["tail"], "source_over_design": measured.tracking[c]["source"],
            "sink_over_design": measured.tracking[c]["sink"],
            "pair_gm_ms": bench["operating"][c]["pair_gm"] * 1e3, "pair_gm_fit_ms": figures.gm(c) * 1e3,
            "vref_v": bench["operating"][c]["vref_v"],
            "replica_error_mv": 1e3 * (bench["operating"][c]["ctrl_v"] - bench["operating"][c]["vref_v"]),
        }
    return rows


def summary(figures, bench, table, specification):
    worst = lambda values: min(values, key=values.get)
    gains = {c: figures.gain_db(c) for c in table}
    swings = {c: figures.swing_gain_db(c) for c in table}
    ugfs = {c: figures.ugf_hz(c) for c in table}
    margins = {c: figures.phase_margin_deg(c) for c in table}
    common = {c: figures.common_margin_deg(c) for c in table}
    modes = {c: bench["ac"][c]["output_cm_mv"] for c in table}
    mode = max(modes, key=lambda c: abs(modes[c]))
    errors = {c: 1e3 * (bench["operating"][c]["ctrl_v"] - bench["operating"][c]["vref_v"]) for c in table}
    error = max(errors, key=lambda c: abs(errors[c]))
    corner = specification.settle_corner
    settle = bench["settle"]
    return [
        ("gain_db", gains[worst(gains)], worst(gains), bench["ac"][worst(gains)]["gain_db"], "lowest over the corners"),
        ("swing_gain_db", swings[worst(swings)], worst(swings), bench["ac"][worst(swings)]["swing_gain_db"],
         "differential, each output at vcm +- 0.6 V, lowest over the corners"),
        ("ugf_mhz", ugfs[worst(ugfs)] / 1e6, worst(ugfs), bench["ac"][worst(ugfs)]["ugf_mhz"],
         "into 2 pF and the sense capacitors on each side, lowest"),
        ("phase_margin_deg", margins[worst(margins)], worst(margins), bench["ac"][worst(margins)]["pm_deg"],
         "differential unity feedback, lowest"),
        ("settling_ns", figures.settling_s(corner) * 1e9, corner, settle["settle_ns"],
         "0.1 % of a 2 V differential step in settle_fd"),
        ("offset_sigma_mv", figures.offset_sigma_v() * 1e3, TYPICAL, float("nan"),
         "pair, folding sources and sinks, calibrated on the pooled runs of make offset-pool"),
        ("noise_nv", figures.noise_v() * 1e9, TYPICAL, float("nan"), "differential, input referred at 1 kHz"),
        ("common_margin_deg", common[worst(common)], worst(common), float("nan"),
         "common-mode loop through the sinks, model only"),
        ("replica_error_mv", float("nan"), error, errors[error],
         "the sinks' gate voltage less vref at the held operating point, largest"),
        ("output_cm_mv", float("nan"), mode, modes[mode],
         "held output common mode less vcm in ota_fd_ac, largest, with the hold resistors' drop"),
        ("cm_recovery_ns", figures.common_recovery_s(corner) * 1e9, corner, settle["cm_recovery_ns"],
         "back within 1 mV after the common-mode step in settle_fd"),
        ("replica_sigma_mv", figures.replica_sigma_v() * 1e3, TYPICAL, float("nan"), "vref from the replica's mismatch"),
        ("injection_mv", figures.injection_v() * 1e3, TYPICAL, float("nan"), "switch charge over the refresh capacitor"),
        ("power_mw", figures.power_w() * 1e3, TYPICAL, float("nan"), "one core, without bias_fd"),
    ]


def main():
    arguments, fits, _ = sizing.command_line("Size the fully differential OTA, its CMFB and bias_fd.",
                                             BUILD / "fits.json", OUTPUT, WORK)
    output = Path(arguments.out)
    table = corners()
    fixed, step = bench_units()
    specification = FdSpecification(fixed_units=fixed, step_units=step)
    print(f"settle_fd carries {fixed} fixed-load and {step} step units on each output", flush=True)

    start = time.time()
    try:
        candidate, used, measured, bench, rounds = track_bench(fits, table, specification, arguments.work)
    except (InfeasibleError, sizing.PoolError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    except (SweepError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(3)
    print(f"calibration converged after {rounds} rounds in {time.time() - start:.0f} s", flush=True)

    program, solution, rounded = candidate["program"], candidate["solution"], candidate["rounded"]
    print_sensitivities(solution, ("gain", "swing", "settling", "offset", "noise", "phase", "common"))
    figures = FdFigures(FdProgram(fits, table, program.spec, None, used), rounded)
    predicted = summary(figures, bench, table, specification)
    print(f"{'figure':20s} {'predicted':>10s} {'bench':>10s}  corner")
    for name, value, corner, bench_value, note in predicted:
        print(f"{name:20s} {value:10.3f} {bench_value:10.3f}  {corner:8s} {note}")

    sections = [
        ("currents", {"tail_ua": rounded["I_tail"], "source_ua": rounded["I_source"], "sink_ua": rounded["I_sink"],
                      "bias_branch_ua": BRANCH_UA}),
        ("cmfb", {"sense_units": candidate["cmfb"]["sense"], "refresh_units": candidate["cmfb"]["refresh"]}),
    ]
    for device, (width, length, count) in candidate["core"].items():
        sections.append((f"ota_fd.{device}", {"w_um": width, "l_um": length, "fingers": count}))
    for name, (kind, width, length, count) in candidate["bias"].items():
        sections.append((f"bias_fd.{name}", {"type": kind, "w_um": width, "l_um": length, "fingers": count}))
    trimmed = candidate["trimmed"]
    sections.append(("bias_targets", {"sink_vds_v": SINK_VDS, "source_vsd_v": SOURCE_VDS,
                                      "sink_vds_at_tt_v": trimmed["sink_drain_v"],
                                      "source_vsd_at_tt_v": trimmed["source_drop_v"]}))
    sections.append(("settle_load", {"fixed_units": fixed, "step_units": step}))
    for name, value, corner, bench_value, note in predicted:
        sections.append((f"predicted.{name}", {"value": value, "bench": bench_value, "corner": corner, "note": note}))
    for corner, row in figures_by_corner(figures, measured, bench, table).items():
        sections.append((f"corner.{corner}", row))
    sections.append(("calibration", {
        "rounds": rounds, "settle_ratio": used.settle, "offset_ratio": used.offset, "common_ratio": used.common,
        "settle_ratio_measured": measured.settle, "offset_ratio_measured": measured.offset,
        "common_ratio_measured": measured.common,
        "offset_pool": "make offset-pool",
        "settle_bench_ns": bench["settle"]["settle_ns"], "settle_output_cm_mv": bench["settle"]["output_cm_mv"]}))
    for corner in table:
        sections.append((f"calibration.{corner}", {
            **{f"{k}_factor": v for k, v in used.tracking[corner].items()},
            "gain_offset_db": used.gain_offset_db[corner], "swing_offset_db": used.swing_offset_db[corner],
            "excess_lag_deg": used.excess_lag_deg[corner],
            "ugf_ratio": used.ugf_ratio[corner]}))
    sections.append(("noise_row", sizing.noise_record(specification, candidate["noise"])))
    sections.append(("noise_search", candidate["noise"]["steps"]))
    sections.append(("sensitivity", sensitivity_rows(solution)))
    output.parent.mkdir(parents=True, exist_ok=True)
    sizing.write_toml(output, COMMAND, "Sizes, currents, predicted and bench figures and sensitivities of the fully "
                      "differential OTA, its CMFB and bias_fd.", sections)
    print(f"sizes written to {output}")


if __name__ == "__main__":
    main()
