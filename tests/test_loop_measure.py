# Tests of the loop phase margin measurement

import importlib.util
import math
import pathlib

import numpy as np
import pytest
from scipy.optimize import brentq
from measure_run import run_script

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "loop_measure.py"

# two-pole loop, poles at 1 kHz and 10 MHz, the bench's sweep of 40 points a decade
GAIN = 1e4
FIRST_POLE_HZ = 1e3
SECOND_POLE_HZ = 10e6
FREQUENCY = np.logspace(1, math.log10(3e9), 340)


def load_module():
    spec = importlib.util.spec_from_file_location("loop_measure", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def two_pole(frequency, second_pole_hz=SECOND_POLE_HZ):
    return GAIN / ((1 + 1j * frequency / FIRST_POLE_HZ) * (1 + 1j * frequency / second_pole_hz))


def exact_margin(second_pole_hz):
    """Margin of the two-pole loop from its closed form."""
    crossing = brentq(lambda f: abs(two_pole(f, second_pole_hz)) - 1, 1e3, 1e10)
    return 180 - math.degrees(math.atan(crossing / FIRST_POLE_HZ) + math.atan(crossing / second_pole_hz))


def write_loop(path, loop):
    with open(path, "w") as handle:
        handle.write(" frequency       loop            loop\n")
        for frequency, value in zip(FREQUENCY, loop):
            handle.write(f" {frequency:.8e}  {value.real:.8e}  {value.imag:.8e}\n")


def write_cases(folder, second_poles):
    """One file a case, each a two-pole loop with its own second pole."""
    module = load_module()
    for case in module.CASES:
        write_loop(folder / f"loop_{case}.txt", two_pole(FREQUENCY, second_poles.get(case, SECOND_POLE_HZ)))
    return module.CASES


def run(folder):
    return run_script(SCRIPT, folder)


def test_loop_two_pole_known_margin(tmp_path):
    print("loop test: a two-pole loop gives its closed-form margin")
    write_cases(tmp_path, {})
    expected = exact_margin(SECOND_POLE_HZ)
    assert expected == pytest.approx(51.8, abs=0.1)
    code, figures, log = run(tmp_path)
    assert code == 0, log
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.2)
    assert figures["pm_ota2_phase1_sar_off_deg"] == pytest.approx(expected, abs=0.2)


def test_loop_worst_of_both_orders(tmp_path):
    print("loop test: the lowest margin is reported whichever case holds it")
    low = exact_margin(5e6)
    high = exact_margin(40e6)
    for weak, strong in (("ota1_phase1_sar_on", "ota2_phase2_sar_off"), ("ota2_phase2_sar_off", "ota1_phase1_sar_on")):
        folder = tmp_path / weak
        folder.mkdir()
        write_cases(folder, {weak: 5e6, strong: 40e6})
        code, figures, log = run(folder)
        assert code == 0, log
        assert figures[f"pm_{weak}_deg"] == pytest.approx(low, abs=0.2)
        assert figures[f"pm_{strong}_deg"] == pytest.approx(high, abs=0.2)
        assert figures["pm_deg"] == pytest.approx(low, abs=0.2)
    module = load_module()
    assert module.worst({"a": 61.0, "b": 58.0}) == 58.0
    assert module.worst({"a": 58.0, "b": 61.0}) == 58.0


def test_loop_missing_case_fails(tmp_path):
    print("loop test: a missing case fails with no figure")
    cases = write_cases(tmp_path, {})
    (tmp_path / f"loop_{cases[5]}.txt").unlink()
    code, figures, log = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_loop_garbled_file_fails(tmp_path):
    print("loop test: a garbled line fails with no figure")
    cases = write_cases(tmp_path, {})
    path = tmp_path / f"loop_{cases[2]}.txt"
    lines = path.read_text().split("\n")
    lines[100] = " 1.0e+05  garbage"
    path.write_text("\n".join(lines))
    code, figures, log = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_loop_positive_feedback_fails(tmp_path):
    print("loop test: a loop gain of the wrong sign fails with no figure")
    cases = write_cases(tmp_path, {})
    write_loop(tmp_path / f"loop_{cases[0]}.txt", -two_pole(FREQUENCY))
    code, figures, log = run(tmp_path)
    assert code != 0
    assert figures == {}
