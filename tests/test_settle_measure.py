# Tests of the settling measurement

import importlib.util
import pathlib

import numpy as np
import pytest
from measure_run import run_script

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "settle_measure.py"
VDD = 3.3
LOW, HIGH = 1.0, 2.0

# held integration phases of the bench, gate 50 % points in ns
HELD = [(510.0, 1506.0), (1610.0, 2606.0)]
NORMAL = [(110.0, 206.0), (310.0, 406.0)]


def load_module():
    spec = importlib.util.spec_from_file_location("settle_measure", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def gate_wave(time_ns, pulses, edge_ns):
    """Trapezoid gate whose edges pass 50 % at the given times."""
    gate = np.zeros_like(time_ns)
    for start, end in pulses:
        rising = np.clip((time_ns - start) / edge_ns + 0.5, 0, 1)
        falling = np.clip((end - time_ns) / edge_ns + 0.5, 0, 1)
        gate = np.maximum(gate, np.minimum(rising, falling))
    return VDD * gate


def exponential_output(time_ns, tau_rise_ns, tau_fall_ns):
    """Low level until the first held phase, then a rising and a falling exponential step."""
    output = np.full_like(time_ns, LOW)
    (rise_start, _), (fall_start, _) = HELD
    after_rise = time_ns >= rise_start
    output[after_rise] = HIGH - (HIGH - LOW) * np.exp(-(time_ns[after_rise] - rise_start) / tau_rise_ns)
    after_fall = time_ns >= fall_start
    output[after_fall] = LOW + (HIGH - LOW) * np.exp(-(time_ns[after_fall] - fall_start) / tau_fall_ns)
    return output


def write_data(path, time_ns, gate, output):
    rows = np.column_stack([time_ns * 1e-9, gate, output])
    with open(path, "w") as handle:
        handle.write(" time            v(p2)           v(out)\n")
        for row in rows:
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + "\n")


def run(path):
    return run_script(SCRIPT, path)


def time_axis():
    return np.arange(0.0, 2650.0, 0.1)


def exponential_case(tmp_path, tau_rise_ns, tau_fall_ns, edge_ns=2.0):
    time_ns = time_axis()
    path = tmp_path / "settle.txt"
    write_data(path, time_ns, gate_wave(time_ns, NORMAL + HELD, edge_ns),
               exponential_output(time_ns, tau_rise_ns, tau_fall_ns))
    return run(path)


def test_settle_exponentials_known_answers(tmp_path):
    print("settle test: tau 5 ns and 15 ns give tau ln 1000")
    code, figures, log = exponential_case(tmp_path, 5.0, 5.0)
    assert code == 0, log
    assert figures["settle_rise_ns"] == pytest.approx(34.54, abs=0.1)
    assert figures["settle_fall_ns"] == pytest.approx(34.54, abs=0.1)
    code, figures, log = exponential_case(tmp_path, 15.0, 15.0)
    assert code == 0, log
    assert figures["settle_ns"] == pytest.approx(103.62, abs=0.1)


def test_settle_worst_of_both_orders(tmp_path):
    print("settle test: the slower step is reported, rising or falling")
    code, figures, log = exponential_case(tmp_path, 15.0, 5.0)
    assert code == 0, log
    assert figures["settle_rise_ns"] == pytest.approx(103.62, abs=0.1)
    assert figures["settle_fall_ns"] == pytest.approx(34.54, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(103.62, abs=0.1)
    code, figures, log = exponential_case(tmp_path, 5.0, 15.0)
    assert code == 0, log
    assert figures["settle_rise_ns"] == pytest.approx(34.54, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(103.62, abs=0.1)
    module = load_module()
    assert module.worst(40e-9, 60e-9) == 60e-9
    assert module.worst(60e-9, 40e-9) == 60e-9


def test_settle_edge_point_and_band_size(tmp_path):
    print("settle test: time from the gate's 50 % point to the last exit from a 1 mV band")
    time_ns = time_axis()

    # 1.5 mV off for 60 ns, then 0.8 mV off for 20 ns, after each held edge
    output = np.full_like(time_ns, LOW)
    (rise_start, _), (fall_start, _) = HELD
    for start, final in ((rise_start, HIGH), (fall_start, LOW)):
        sign = 1 if final == HIGH else -1
        output[time_ns >= start] = final + sign * 1.5e-3
        output[time_ns >= start + 60.0] = final + sign * 0.8e-3
        output[time_ns >= start + 80.0] = final
    path = tmp_path / "settle.txt"
    write_data(path, time_ns, gate_wave(time_ns, NORMAL + HELD, 10.0), output)

    # a 0.5 mV band reads 80 ns, a 2 mV band 0 ns, the 10 % or 90 % point 4 ns off
    code, figures, log = run(path)
    assert code == 0, log
    assert figures["settle_rise_ns"] == pytest.approx(60.0, abs=0.2)
    assert figures["settle_fall_ns"] == pytest.approx(60.0, abs=0.2)


def test_settle_missing_file_fails(tmp_path):
    print("settle test: a missing data file fails with no figure")
    code, figures, log = run(tmp_path / "absent.txt")
    assert code != 0
    assert figures == {}


def test_settle_garbled_file_fails(tmp_path):
    print("settle test: a garbled line fails with no figure")
    time_ns = time_axis()
    path = tmp_path / "settle.txt"
    write_data(path, time_ns, gate_wave(time_ns, NORMAL + HELD, 2.0), exponential_output(time_ns, 5.0, 5.0))
    lines = path.read_text().split("\n")
    lines[5000] = " 5.0e-07  3.3  nan-garbage"
    path.write_text("\n".join(lines))
    code, figures, log = run(path)
    assert code != 0
    assert figures == {}


def test_settle_without_held_phase_fails(tmp_path):
    print("settle test: a run whose clock was never held fails with no figure")
    time_ns = time_axis()
    path = tmp_path / "settle.txt"
    write_data(path, time_ns, gate_wave(time_ns, NORMAL, 2.0), np.full_like(time_ns, LOW))
    code, figures, log = run(path)
    assert code != 0
    assert figures == {}
