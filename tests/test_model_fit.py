# Tests of the model's fit

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import tomllib

import model_bench
import model_fit
from model_fit import FitError
from wrdata import RecordError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_bench_ota.spice"
VCM = 1.5
FIXED_LOAD_UNITS = tomllib.loads((ROOT / "sizer" / "ota_sizes.toml").read_text())["load"]["units"]
# The settle loop's load: the fixed load, the SAR's 40 units and the damping branch's 10
SETTLE_LOAD_UNITS = FIXED_LOAD_UNITS + 40 + 10


def test_spice_numbers():
    print("model fit test: SPICE values with and without suffixes")
    assert model_fit.spice_number("20f") == pytest.approx(20e-15)
    assert model_fit.spice_number("1.5e-14") == pytest.approx(1.5e-14)
    assert model_fit.spice_number("1meg") == pytest.approx(1e6)
    assert model_fit.spice_number("3p") == pytest.approx(3e-12)
    with pytest.raises(FitError):
        model_fit.spice_number("twenty")


def test_couplings_of_the_case_core():
    print("model fit test: array units and couplings of the case netlist")
    array, capacitors = model_fit.ota_netlist(CASE)
    assert array == 3
    couplings = model_fit.plate_couplings(capacitors)
    assert couplings["array_extra"] == pytest.approx(3.0)
    assert couplings["cp_other"] == pytest.approx(5.0)
    assert couplings["cn_other"] == pytest.approx(7.0)
    assert couplings["inn_held"] == pytest.approx(1.5)
    assert couplings["out_held"] == pytest.approx(1.0)


def test_missing_netlist_fails(tmp_path):
    print("model fit test: a missing netlist or one with no ota fails")
    with pytest.raises(FitError):
        model_fit.ota_netlist(tmp_path / "absent.spice")
    other = tmp_path / "other.spice"
    other.write_text("* no core\n.subckt bias a b\n.ends bias\n")
    with pytest.raises(FitError):
        model_fit.ota_netlist(other)


def test_filter_counts_and_wires():
    print("model fit test: unit counts and wire loads of cells/biquad.spice")
    counts = model_fit.filter_counts(ROOT / "cells" / "biquad.spice", ROOT / "cells" / "ota.spice")
    assert (counts["input_units"], counts["feedback_units"], counts["coupling_units"], counts["damping_units"]) == (
        5, 5, 9, 10)
    assert counts["first_array_units"] == counts["second_array_units"] == 51
    assert counts["first_load_units"] == counts["second_load_units"] == FIXED_LOAD_UNITS
    wires = model_fit.wire_capacitances(ROOT / "cells" / "biquad.spice")
    assert wires["sum1"] == pytest.approx(20.0)
    assert wires["vout"] == pytest.approx(30.0)
    assert model_fit.top_plate_nets(ROOT / "cells" / "biquad.spice", "sum2") == {"second_top"}


def tanh_sweep(gain, offset, swing, sign=1.0):
    """A DC sweep of an OTA whose output is swing * tanh(gain (error - offset) / swing)."""
    error = np.linspace(-0.02, 0.02, 4001)
    output = VCM + sign * swing * np.tanh(gain * (error - offset) / swing)
    return np.full_like(error, VCM), VCM - error, output


def test_transfer_table_known_gain_and_offset():
    print("model fit test: tanh OTA, gain 3000 and offset 0.3 mV")
    table, gain_db, (low, high) = model_fit.transfer_table(*tanh_sweep(3000, 0.3e-3, 1.6), VCM)
    assert gain_db == pytest.approx(20 * math.log10(3000), abs=0.1)
    assert np.interp(0.0, table[:, 1], table[:, 0]) == pytest.approx(0.3e-3, abs=2e-6)
    assert low < -0.9 and high > 0.9
    assert len(table) == model_fit.TRANSFER_POINTS
    assert np.all(np.diff(table[:, 0]) > 0) and np.all(np.diff(table[:, 1]) > 0)


def test_transfer_table_rejects_bad_sweeps():
    print("model fit test: inverted sense and short swing fail")
    with pytest.raises(FitError):
        model_fit.transfer_table(*tanh_sweep(3000, 0.0, 1.6, sign=-1.0), VCM)
    with pytest.raises(FitError):
        model_fit.transfer_table(*tanh_sweep(3000, 0.0, 0.8), VCM)
    common, summing, output = tanh_sweep(3000, 0.0, 1.6)
    with pytest.raises(FitError):
        model_fit.transfer_table(common[:5], summing[:5], output[:5], VCM)


def slewed_step(slew, constant, size, start=100e-9, end=1100e-9):
    """Step that slews at slew V/s until its error is slew times constant, then decays with constant."""
    time = np.arange(0, end + 50e-9, 0.1e-9)
    linear = slew * constant
    slewing = (abs(size) - linear) / slew
    elapsed = np.maximum(time - start, 0)
    travelled = np.where(elapsed < slewing, slew * elapsed,
                         abs(size) - linear * np.exp(-(elapsed - slewing) / constant))
    return time, 1.0 + math.copysign(1, size) * travelled


@pytest.mark.parametrize("size", [1.0, -1.0])
def test_slew_and_time_constant_known(size):
    print(f"model fit test: step of {size:+} V, 40 V/us and 6 ns")
    time, output = slewed_step(40e6, 6e-9, size)
    slew, constant, step = model_fit.slew_and_time_constant(time, output, 100e-9, 1100e-9)
    assert slew == pytest.approx(40e6, rel=0.02)
    assert constant == pytest.approx(6e-9, rel=0.03)
    assert step == pytest.approx(size, abs=1e-3)


def test_no_slewing_or_no_exponential_part_fails():
    print("model fit test: a pure exponential and a pure ramp fail")
    time = np.arange(0, 1150e-9, 0.1e-9)
    exponential = 1.0 + (1 - np.exp(-np.maximum(time - 100e-9, 0) / 10e-9))
    with pytest.raises(FitError, match="no slewing part"):
        model_fit.slew_and_time_constant(time, exponential, 100e-9, 1100e-9)
    ramp = 1.0 + np.clip((time - 100e-9) * 40e6, 0, 1)
    with pytest.raises(FitError, match="no exponential part"):
        model_fit.slew_and_time_constant(time, ramp, 100e-9, 1100e-9)


def test_settle_loop_of_the_settle_bench():
    print("model fit test: beta and effective load of benches/settle.sp with 50 fF units")
    loop = model_fit.settle_loop((ROOT / "benches" / "settle.sp").read_text(), 51, 50.0, 0.0, 0.0, 0.0)
    assert loop["sampling_units"] == 51
    assert loop["load_units"] == SETTLE_LOAD_UNITS
    assert loop["beta"] == pytest.approx(0.5)
    assert loop["effective_ff"] == pytest.approx(SETTLE_LOAD_UNITS * 50 + 1275)
    heavier = model_fit.settle_loop((ROOT / "benches" / "settle.sp").read_text(), 51, 50.0, 0.0, 255.0, 0.0)
    assert heavier["beta"] == pytest.approx(2550 / 5355)


def phase_waves(windows_ns, vdd=3.0):
    """Late and early phases of six periods whose windows (late rising to early falling) are windows_ns."""
    time = np.arange(0, 1250e-9, 0.1e-9)
    phases = {}
    for index, (name, window) in enumerate(zip(("p1", "p2"), windows_ns)):
        late = np.zeros_like(time)
        early = np.zeros_like(time)
        for period in range(6):
            rise = (period * 200 + 100 * index + 3) * 1e-9
            late[(time >= rise) & (time < rise + (window + 1.5) * 1e-9)] = vdd
            early[(time >= rise - 1e-9) & (time < rise + window * 1e-9)] = vdd
        phases[name] = (late, early)
    return time, phases


@pytest.mark.parametrize("windows", [(92.0, 95.0), (95.0, 92.0)])
def test_settle_window_shortest_in_both_orders(windows):
    print(f"model fit test: windows {windows} ns give 92 ns")
    time, phases = phase_waves(windows)
    found = model_fit.settle_window(time, phases, 3.0)
    assert found["p1"] == pytest.approx(windows[0] * 1e-9, abs=0.2e-9)
    assert model_fit.shortest(found) == pytest.approx(92e-9, abs=0.2e-9)


def test_parameter_file(tmp_path):
    print("model fit test: the parameter file holds every name and its table")
    values = {name: 1.0 for name in model_fit.PARAMETER_NAMES}
    values["input_units"] = 5
    table = np.array([[-1e-3, -1.0], [0.0, 0.0], [1e-3, 1.0]])
    path = tmp_path / "parameters.txt"
    model_fit.write_parameters(path, values, table, "the test")
    lines = path.read_text().splitlines()
    assert lines[0] == "# Generated by the test"
    assert "input_units 5" in lines
    assert "transfer_points 3" in lines
    assert sum(line.startswith("transfer ") for line in lines) == 3
    del values["slew_current_ua"]
    with pytest.raises(FitError):
        model_fit.write_parameters(path, values, table, "the test")


def test_bench_without_signoff_fails():
    print("model fit test: the command fails outside signoff")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")], capture_output=True, text=True,
                          env=environment)
    print(done.stdout + done.stderr)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_settle_deck_reads_the_settle_bench():
    print("model fit test: the settle deck keeps the bench's circuit and its one tran line")
    text = (ROOT / "benches" / "settle.sp").read_text()
    deck = model_bench.settle_deck(text, "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert "wrdata model_settle.txt v(p2) v(out)" in lines
    assert sum("cap_cmim" in line for line in lines) == sum("cap_cmim" in line for line in text.splitlines())
    with pytest.raises(model_bench.BenchError):
        model_bench.settle_deck(text.replace("tran 0.1n", "* tran 0.1n"), "h", "n")


def test_unfilled_template_fails():
    print("model fit test: a deck template with a field left unfilled fails")
    with pytest.raises(model_bench.BenchError):
        model_bench.fill("model_step.sp", {"HEADER": "h", "NETLIST": "n", "ROOT": "r"})


def test_model_record_lead_is_dropped(tmp_path):
    print("model fit test: the lead periods of a model record are dropped and its time moved back")
    source, target = tmp_path / "full.txt", tmp_path / "kept.txt"
    rows = [f"{100e-9 + 200e-9 * k:.9e} {k:.3f} 0.0 {2 * k:.3f}" for k in range(10)]
    source.write_text("time_s vin_v v1_v vout_v\n" + "\n".join(rows) + "\n")
    assert model_bench.drop_lead(source, target, 4, 5e6) == 6
    lines = target.read_text().splitlines()
    assert lines[0] == "time_s vin_v v1_v vout_v"
    first = [float(value) for value in lines[1].split()]
    assert first[0] == pytest.approx(100e-9) and first[1] == pytest.approx(4.0) and first[3] == pytest.approx(8.0)
    source.write_text("time vin vout\n" + "\n".join(rows) + "\n")
    with pytest.raises((model_bench.BenchError, RecordError)):
        model_bench.drop_lead(source, target, 4, 5e6)
