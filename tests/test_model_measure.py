# Tests of the model's comparison with the transistor filter

import math
from pathlib import Path

import numpy as np
import pytest
from measure_run import run_script

import model_measure

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "model_measure.py"
VCM, VDD = 1.5, 3.3
STEP_S = 2.05e-6
EDGES_S = 100e-9 + 200e-9 * np.arange(100)


def exponential(time, level, constant):
    """Step from VCM - 0.5 V at STEP_S toward level with one time constant."""
    start = VCM - 0.5
    return np.where(time < STEP_S, start, level - (level - start) * np.exp(-np.maximum(time - STEP_S, 0) / constant))


def write_transistor(folder, level, constant):
    time = np.arange(0, 20e-6, 0.5e-9)
    phase = (time - 100e-9) % 200e-9
    clock = np.where(time < 100e-9, 0, np.interp(phase, [0, 2.5e-9, 100e-9, 102.5e-9, 200e-9], [0, VDD, VDD, 0, 0]))
    source = np.interp(time, [0, STEP_S - 2.5e-9, STEP_S + 2.5e-9, 20e-6], [VCM - 0.5, VCM - 0.5, VCM + 0.5, VCM + 0.5])
    # the output moves only in phase 2, so it is held at the rising edge like the filter's
    output = exponential(time, level, constant)
    with open(folder / model_measure.TRANSISTOR_STEP, "w") as handle:
        handle.write(" time v(clk) v(vin) v(xdut.v1) v(vout)\n")
        for row in zip(time, clock, source, output, output):
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


def write_model(path, time, source, output):
    with open(path, "w") as handle:
        handle.write("time_s vin_v v1_v vout_v\n")
        for moment, vin, vout in zip(time, source, output):
            handle.write(f"{moment:.9e} {vin:.12e} {vout:.12e} {vout:.12e}\n")


def write_model_step(folder, level, constant):
    source = np.where(EDGES_S < STEP_S, VCM - 0.5, VCM + 0.5)
    write_model(folder / model_measure.MODEL_STEP, EDGES_S, source, exponential(EDGES_S, level, constant))


def write_tone(folder, second=0.0, third=0.0, periods=2500):
    time = 100e-9 + 200e-9 * np.arange(periods)
    angle = 2 * math.pi * model_measure.TONE_HZ * time
    output = VCM + 0.5 * np.sin(angle - 0.3) + second * np.sin(2 * angle) + third * np.sin(3 * angle + 1.0)
    write_model(folder / model_measure.MODEL_TONE, time, VCM + 0.5 * np.sin(angle), output)


def case(folder, transistor=(VCM + 0.5, 1.5e-6), model=(VCM + 0.5, 1.5e-6), second=5e-4, third=0.0):
    write_transistor(folder, *transistor)
    write_model_step(folder, *model)
    write_tone(folder, second, third)
    return run_script(SCRIPT, folder=folder)


def test_exponential_known_settling(tmp_path):
    print("model measure test: 1.5 us time constant settles to 1 % in 1.5 us ln 100")
    code, figures, log = case(tmp_path)
    assert code == 0, log
    assert figures["transistor_settle_us"] == pytest.approx(1.5 * math.log(100), rel=0.01)
    assert figures["model_settle_us"] == pytest.approx(1.5 * math.log(100), rel=0.01)
    assert figures["settle_error_pct"] == pytest.approx(0.0, abs=0.5)
    assert figures["transistor_level_v"] == pytest.approx(VCM + 0.5, abs=1e-4)
    assert figures["step_v"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("offset_v", [2e-3, -2e-3])
def test_level_error_either_sign(tmp_path, offset_v):
    print(f"model measure test: model level {offset_v * 1e3:+g} mV off is 0.2 % of the 1 V step")
    code, figures, log = case(tmp_path, model=(VCM + 0.5 + offset_v, 1.5e-6))
    assert code == 0, log
    assert figures["level_error_pct"] == pytest.approx(0.2, abs=0.005)


@pytest.mark.parametrize("model_constant, expected", [(1.65e-6, 10.0), (1.5e-6 / 1.1, 100 * (1 - 1 / 1.1))])
def test_settle_error_against_the_transistor(tmp_path, model_constant, expected):
    print(f"model measure test: model time constant {model_constant * 1e6:.3f} us against 1.5 us")
    code, figures, log = case(tmp_path, model=(VCM + 0.5, model_constant))
    assert code == 0, log
    assert figures["settle_error_pct"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("second, third, expected", [(5e-4, 0.0, -60.0), (0.0, 5e-5, -80.0),
                                                      (1e-3, 1e-3, -50.97)])
def test_thd_known_harmonics(tmp_path, second, third, expected):
    print(f"model measure test: harmonics {second} and {third} V on 0.5 V give {expected} dBc")
    code, figures, log = case(tmp_path, second=second, third=third)
    assert code == 0, log
    assert figures["thd_dbc"] == pytest.approx(expected, abs=0.05)


def test_missing_records_fail(tmp_path):
    print("model measure test: a missing record fails")
    write_transistor(tmp_path, VCM + 0.5, 1.5e-6)
    write_tone(tmp_path)
    code, figures, log = run_script(SCRIPT, folder=tmp_path)
    assert code != 0 and not figures


def test_garbled_model_record_fails(tmp_path):
    print("model measure test: a garbled line and a wrong header fail")
    case(tmp_path)
    path = tmp_path / model_measure.MODEL_STEP
    lines = path.read_text().splitlines()
    lines[40] = "1.0e-6 1.0 nan"
    path.write_text("\n".join(lines) + "\n")
    code, figures, log = run_script(SCRIPT, folder=tmp_path)
    assert code != 0 and not figures
    write_model_step(tmp_path, VCM + 0.5, 1.5e-6)
    tone = tmp_path / model_measure.MODEL_TONE
    tone.write_text(tone.read_text().replace("time_s vin_v v1_v vout_v", "time vin vout", 1))
    code, figures, log = run_script(SCRIPT, folder=tmp_path)
    assert code != 0 and not figures


def test_unsettled_step_fails(tmp_path):
    print("model measure test: a step still outside its band at the end fails")
    case(tmp_path)
    source = np.where(EDGES_S < STEP_S, VCM - 0.5, VCM + 0.5)
    output = exponential(EDGES_S, VCM + 0.5, 1.5e-6)
    output[-1] += 0.05
    write_model(tmp_path / model_measure.MODEL_STEP, EDGES_S, source, output)
    code, figures, log = run_script(SCRIPT, folder=tmp_path)
    assert code != 0 and not figures


def test_thd_of_a_record_whose_largest_line_is_not_the_tone_fails():
    print("model measure test: a record ruled by a line other than the tone fails")
    count = model_measure.TONE_PERIODS * 500
    index = np.arange(count)
    values = 0.01 * np.sin(2 * np.pi * model_measure.TONE_PERIODS * index / count) \
        + 0.5 * np.sin(2 * np.pi * 3 * model_measure.TONE_PERIODS * index / count)
    with pytest.raises(model_measure.RecordError, match="largest line"):
        model_measure.thd_dbc(values)
