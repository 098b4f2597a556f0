"""Model bench: block runs, transistor step, fit and the model in Icarus"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import model_fit
import model_measure
from model_fit import FitError
from wrdata import RecordError, read_table

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from measure import MeasureError, analysis_seconds  # noqa: E402

BENCHES = ROOT / "benches"
CLOCK_HZ = 5e6
STEP_START_S = 2.0475e-6
STEP_EDGE_S = 5e-9
STOP_S = 20e-6
STEP_PERIODS = 100
LEAD_PERIODS = 200
TRANSFER_STEP_PA = 5
TRANSFER_MARGIN_V = 0.6
PARAMETERS = "model_parameters.txt"
FAILURE = re.compile(r"^(error|.*\berror:)|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"cannot open|could not find", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def say(text):
    print(f"model bench: {text}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VCM", "SIGNOFF_IBIAS",
             "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this command")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names {values[name]}, which is no file")
    return values


def fill(template, replacements):
    text = (BENCHES / template).read_text()
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template} has unfilled fields {sorted(set(left))}")
    return text


def ngspice(folder, name, text):
    """Run one deck in the run folder and return its log; any error in the log fails."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    say(f"ngspice {deck.name}")
    done = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace") if log.exists() else ""
    found = FAILURE.search(output)
    if done.returncode != 0 or found or not output:
        reason = found.group(0) if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice {deck.name} failed ({reason}), see {log}")
    return output


def printed(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise BenchError(f"the log has no value of {name}")
    return float(match.group(1))


def node_capacitances(folder, context):
    """Unit capacitance and the OTA core's own capacitances on its summing and output sides, in fF."""
    log = ngspice(folder, "model_nodes", fill("model_nodes.sp", context["fields"]))
    unit, inverting, output = (printed(log, name) for name in ("unit_ff", "input_ff", "output_ff"))
    couplings = context["couplings"]
    summing_ota = inverting - couplings["inn_held"] + couplings["cp_other"]
    output_ota = output - couplings["out_held"] + couplings["cn_other"]
    for name, value in (("unit", unit), ("summing", summing_ota), ("output", output_ota)):
        if not value > 0:
            raise BenchError(f"the {name} capacitance is {value:.4g} fF")
    say(f"unit capacitor {unit:.3f} fF, OTA summing side {summing_ota:.2f} fF, output side {output_ota:.2f} fF, "
        f"between the plates beyond the units {couplings['array_extra']:.2f} fF")
    return unit, summing_ota, output_ota


def transfer(folder, context, vcm, vdd):
    """Transfer table of the OTA in its integrator loop, and its gain at vcm."""
    span_na = max(vcm, vdd - vcm) + TRANSFER_MARGIN_V
    units = "\n".join(f"xload{index} out 0 cap_cmim w=5.77u l=5.77u"
                      for index in range(1, context["counts"]["second_load_units"] + 1))
    fields = dict(context["fields"], LOAD=units, SPAN=f"{span_na:.2f}", STEP=TRANSFER_STEP_PA)
    ngspice(folder, "model_transfer", fill("model_transfer.sp", fields))
    names, data = read_table(folder / "model_transfer.txt", 100)
    columns = {name: data[:, names.index(name)] for name in ("v(common)", "v(sum)", "v(out)") if name in names}
    if len(columns) != 3:
        raise BenchError(f"model_transfer.txt has columns {names}")
    table, gain_db, (low, high) = model_fit.transfer_table(columns["v(common)"], columns["v(sum)"],
                                                            columns["v(out)"], vcm)
    say(f"transfer table of {len(table)} points from {low:+.3f} to {high:+.3f} V about vcm, "
        f"gain at vcm {gain_db:.2f} dB, offset {1e3 * np.interp(0.0, table[:, 1], table[:, 0]):+.3f} mV")
    return table, gain_db


def settle_deck(text, header, netlist):
    """The settle bench's own circuit with the corner's header and netlist, and a record of its output."""
    lines = text.split("\n")
    body, control, inside = [], [], False
    for line in lines[1:]:
        lowered = line.strip().lower()
        if lowered == ".control":
            inside = True
        elif lowered == ".endc":
            inside = False
        elif inside:
            control.append(line)
        elif lowered != ".end":
            body.append(line)
    tran = [line for line in control if line.strip().lower().startswith("tran ")]
    if len(tran) != 1:
        raise BenchError(f"benches/settle.sp has {len(tran)} tran lines in its control block, not one")
    return "\n".join([lines[0] + ", for the model's fit", f".include {header}", f".include {netlist}", *body,
                      ".control", "set wr_singlescale", "set wr_vecnames", "save v(p2) v(out)", tran[0],
                      "wrdata model_settle.txt v(p2) v(out)", "rusage time", ".endc", ".end", ""])


def settle_run(folder, context):
    """Run the settle bench's circuit, read from benches/settle.sp, and return that text and the record."""
    text = (BENCHES / "settle.sp").read_text()
    ngspice(folder, "model_settle", settle_deck(text, context["fields"]["HEADER"], context["fields"]["NETLIST"]))
    names, data = read_table(folder / "model_settle.txt", 100)
    if names != ["time", "v(p2)", "v(out)"]:
        raise BenchError(f"model_settle.txt has columns {names}")
    return text, data


def settle_fit(folder, context, unit_ff, summing_ota, output_ota):
    deck, data = settle_run(folder, context)
    time_s, gate, output = data[:, 0], data[:, 1], data[:, 2]
    loop = model_fit.settle_loop(deck, context["array_units"], unit_ff, context["couplings"]["array_extra"],
                                 summing_ota, output_ota)
    low, high = float(np.min(gate)), float(np.max(gate))
    rising, falling = model_fit.crossings(time_s, gate, (low + high) / 2)
    held = []
    for start in rising:
        ends = falling[falling > start]
        if len(ends) and ends[0] - start > 500e-9:
            held.append((start, ends[0]))
    if len(held) != 2:
        raise BenchError(f"the settle record has {len(held)} held integration phases, not two")
    slews, constants = [], []
    for start, end in held:
        slew, constant, step = model_fit.slew_and_time_constant(time_s, output, start, end)
        say(f"settle step of {step:+.3f} V from {start * 1e9:.1f} ns: slewing {slew * 1e-6:.2f} V/us, "
            f"time constant {constant * 1e9:.3f} ns")
        slews.append(slew)
        constants.append(constant)
    slew, constant = float(np.mean(slews)), float(np.mean(constants))
    effective = loop["effective_ff"] * 1e-15
    current = slew * effective
    transconductance = effective / (loop["beta"] * constant)
    say(f"settle loop: beta {loop['beta']:.4f}, effective load {loop['effective_ff']:.1f} fF "
        f"({loop['sampling_units']} sampling units, {loop['load_units']} load units)")
    say(f"slew current {current * 1e6:.1f} uA, transconductance {transconductance * 1e6:.1f} uS")
    return {"slew_v_us": slew * 1e-6, "tau_ns": constant * 1e9, "slew_current_ua": current * 1e6,
            "transconductance_us": transconductance * 1e6, "beta": loop["beta"]}


def transistor_step(folder, context):
    fields = dict(context["fields"], STEP_START=f"{STEP_START_S * 1e6:.4f}u",
                  STEP_END=f"{(STEP_START_S + STEP_EDGE_S) * 1e6:.4f}u", STOP=f"{STOP_S * 1e6:g}u")
    ngspice(folder, "model_step", fill("model_step.sp", fields))
    seconds = analysis_seconds(folder / "model_step.log")
    names, data = read_table(folder / "model_step.txt", 1000)
    phases = {}
    for phase in ("1", "2"):
        late, early = f"v(xdut.xnetwork.p{phase})", f"v(xdut.xnetwork.p{phase}e)"
        if late not in names or early not in names:
            raise BenchError(f"model_step.txt has no {late} or {early}")
        phases[f"p{phase}"] = (data[:, names.index(late)], data[:, names.index(early)])
    windows = model_fit.settle_window(data[:, 0], phases, float(context["vdd"]))
    say(f"transistor step: {seconds:.1f} s of analysis, settling windows "
        + ", ".join(f"{name} {value * 1e9:.2f} ns" for name, value in windows.items()))
    return seconds, model_fit.shortest(windows)


def sar_units():
    """Units of the SAR's input on vout in the transistor step's deck."""
    count = sum(1 for line in (BENCHES / "model_step.sp").read_text().split("\n")
                if line.startswith("xsar") and line.split()[1:4] == ["vout", "0", "cap_cmim"])
    if count == 0:
        raise BenchError("benches/model_step.sp has no SAR units on vout")
    return count


def icarus_compile(folder):
    sources = [ROOT / "model" / "biquad.sv", ROOT / "model" / "harness.sv"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source.relative_to(ROOT)} is missing")
    say("iverilog: compiling the model and its harness")
    done = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *map(str, sources)], cwd=folder,
                          capture_output=True, text=True)
    (folder / "model_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")


def icarus_run(folder, name, arguments):
    """Run the compiled model once; returns its wall time in seconds."""
    say(f"vvp: {name}")
    began = time.monotonic()
    done = subprocess.run(["vvp", "-n", "model.vvp", f"+parameters={PARAMETERS}", f"+record={name}_record.txt",
                           *arguments], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    elapsed = time.monotonic() - began
    log = done.stdout + done.stderr
    (folder / f"{name}_vvp.log").write_text(log)
    if done.returncode != 0 or re.search(r"fatal", log, re.IGNORECASE):
        raise BenchError(f"vvp {name} failed: {log.strip()[-400:]}")
    return elapsed


def drop_lead(source, target, periods, clock_hz):
    """Copy a model record without its first periods, its time moved back by them.

    The model starts with both outputs at vcm and can't take an initial condition, so its step run first holds
    the low level for LEAD_PERIODS (40 us, the ring of a 0.5 V step decays below 1e-7 of it), and the record is
    then read from the same instants relative to the step as the transistor step, which starts there by .ic."""
    names, table = read_table(source, periods + 1)
    if names != model_measure.MODEL_COLUMNS:
        raise BenchError(f"{source} has columns {names}")
    kept = table[periods:].copy()
    kept[:, 0] -= periods / clock_hz
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in kept]
    Path(target).write_text("\n".join(lines) + "\n")
    return len(kept)


def run():
    values = environment()
    folder = Path(values["SIGNOFF_DIR"])
    vdd, vcm = float(values["SIGNOFF_VDD"]), float(values["SIGNOFF_VCM"])
    say(f"corner {values['SIGNOFF_CORNER']}, vdd {vdd} V, vcm {vcm} V, in {folder}")
    timings = {}

    def timed(step, action, *arguments):
        began = cpu_seconds()
        result = action(*arguments)
        timings[step] = cpu_seconds() - began
        say(f"{step} took {timings[step]:.1f} CPU-s")
        return result

    # netlists and counts
    netlist = Path(values["SIGNOFF_NETLIST"])
    array_units, capacitors = model_fit.ota_netlist(netlist)
    counts = model_fit.filter_counts(ROOT / "cells" / "biquad.spice", netlist)
    if counts["first_array_units"] != array_units or counts["second_array_units"] != array_units:
        raise BenchError("the filter's arrays and the netlist's array differ")
    couplings = model_fit.plate_couplings(capacitors)
    wires = model_fit.wire_capacitances(ROOT / "cells" / "biquad.spice")
    summing_wires = [wires[net] + sum(wires[top] for top in model_fit.top_plate_nets(ROOT / "cells" / "biquad.spice",
                                                                                      net))
                     for net in counts["summing_nets"]]
    output_wires = [wires[net] for net in counts["output_nets"]]
    say(f"counts: " + ", ".join(f"{name} {counts[name]}" for name in model_fit.PARAMETER_NAMES if name in counts))
    say(f"wire loads: summing nodes {summing_wires} fF, outputs {output_wires} fF")
    context = {"fields": {"HEADER": values["SIGNOFF_HEADER"], "NETLIST": values["SIGNOFF_NETLIST"], "ROOT": ROOT},
               "counts": counts, "couplings": couplings, "array_units": array_units, "vdd": vdd}

    # the model compiles before any long run
    timed("compile", icarus_compile, folder)

    unit_ff, summing_ota, output_ota = timed("nodes", node_capacitances, folder, context)
    table, gain_db = timed("transfer", transfer, folder, context, vcm, vdd)
    loop = timed("settle", settle_fit, folder, context, unit_ff, summing_ota, output_ota)
    step_seconds, window_s = timed("step", transistor_step, folder, context)

    # parameter file
    parameters = {name: counts[name] for name in model_fit.PARAMETER_NAMES if name in counts}
    parameters.update({
        "unit_capacitance_ff": unit_ff, "array_extra_ff": couplings["array_extra"],
        "summing_node_ff": summing_ota + float(np.mean(summing_wires)),
        "output_node_ff": output_ota + float(np.mean(output_wires)),
        "sar_load_ff": sar_units() * unit_ff, "transconductance_us": loop["transconductance_us"],
        "slew_current_ua": loop["slew_current_ua"], "settle_window_ns": window_s * 1e9})
    model_fit.write_parameters(folder / PARAMETERS, parameters, table, "python3 benches/model_bench.py")
    say(f"parameters written to {PARAMETERS}")

    # model runs
    vcm_argument = f"+vcm={vcm}"
    lead_s = LEAD_PERIODS / CLOCK_HZ
    model_seconds = icarus_run(folder, "model_step_full", [
        "+stimulus=step", f"+low={vcm - 0.5}", f"+high={vcm + 0.5}",
        f"+step_ns={(lead_s + STEP_START_S + STEP_EDGE_S / 2) * 1e9:g}", vcm_argument,
        f"+periods={LEAD_PERIODS + STEP_PERIODS}"])
    kept = drop_lead(folder / "model_step_full_record.txt", folder / model_measure.MODEL_STEP, LEAD_PERIODS,
                     CLOCK_HZ)
    say(f"model step: {kept} periods kept after {LEAD_PERIODS} periods at the low level")
    tone_periods = model_measure.START_READINGS + round(model_measure.TONE_PERIODS * CLOCK_HZ / model_measure.TONE_HZ)
    tone_seconds = icarus_run(folder, "model_tone", ["+stimulus=sine", "+amplitude=0.5",
                                                     f"+frequency_hz={model_measure.TONE_HZ:g}", vcm_argument,
                                                     f"+periods={tone_periods}"])
    say(f"benchmark: the transistor step ({STOP_S * 1e6:g} us) took {step_seconds:.1f} s of ngspice analysis, the "
        f"model's step ({(LEAD_PERIODS + STEP_PERIODS) / CLOCK_HZ * 1e6:g} us) {model_seconds:.3f} s of vvp and its "
        f"tone ({tone_periods / CLOCK_HZ * 1e6:g} us) {tone_seconds:.3f} s")

    figures = model_measure.measure(folder, CLOCK_HZ)
    figures.update({"ota_gain_db": gain_db, "slew_v_us": loop["slew_v_us"], "tau_ns": loop["tau_ns"],
                    "slew_current_ua": loop["slew_current_ua"], "transconductance_us": loop["transconductance_us"],
                    "unit_capacitance_ff": unit_ff, "settle_window_ns": window_s * 1e9,
                    "transistor_step_s": step_seconds, "model_step_s": model_seconds,
                    "model_tone_s": tone_seconds})
    figures.update({f"cpu_{step}_s": seconds for step, seconds in timings.items()})
    return figures


def main():
    try:
        figures = run()
    except (BenchError, FitError, RecordError, MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
