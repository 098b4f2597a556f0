"""Real-number model, its harness and its measurements"""

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))

import cases  # noqa: E402
import measure  # noqa: E402
import sweep  # noqa: E402

CASES = ROOT / "tests" / "cases"
SOURCES = [str(ROOT / "model" / "biquad.sv")]


def compile_top(out, top, *sources, parameters=(), name=None):
    target = out / f"{name or top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(target)] + list(parameters) + SOURCES + list(sources)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return target


def run(target, *plusargs):
    done = subprocess.run(["vvp", "-n", str(target)] + list(plusargs), cwd=ROOT, capture_output=True, text=True,
                          timeout=60)
    print(done.stdout)
    return done


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    out = tmp_path_factory.mktemp("model")
    return {
        "testbench": compile_top(out, "biquad_tb", str(ROOT / "model" / "biquad_tb.sv")),
        "parameters": compile_top(out, "biquad_tb_parameters", str(ROOT / "model" / "biquad_tb.sv")),
        "harness": compile_top(out, "harness", str(ROOT / "model" / "harness.sv")),
        "harness_edges": compile_top(out, "harness", str(ROOT / "model" / "harness.sv"),
                                     parameters=["-Pharness.OUTPUT_STEP_NS=0"], name="harness_edges"),
        "out": out,
    }


# Model and harness in Icarus

def test_cases_are_current():
    for name, content in cases.cases().items():
        assert (CASES / name).read_text() == content, f"tests/cases/{name} differs from python model/cases.py"


def test_testbench_passes(builds):
    done = run(builds["testbench"])
    assert done.returncode == 0, done.stdout + done.stderr
    assert "FAIL" not in done.stdout
    assert done.stdout.count("PASS ") == 10


def test_good_parameter_file_is_read(builds):
    done = run(builds["parameters"], f"+parameters={CASES / 'model_typical.params'}")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "PASS parameter file" in done.stdout


@pytest.mark.parametrize("name, message", [
    ("model_unknown_name.params", "unknown name 'unit_capacitance'"),
    ("model_missing_name.params", "missing name 'sar_load_ff'"),
    ("model_repeated_name.params", "repeated name 'coupling_units'"),
    ("model_bad_value.params", "unreadable value for 'transconductance_us'"),
    ("model_short_table.params", "3 transfer lines for transfer_points 5"),
    ("model_unsorted_table.params", "transfer input error does not rise"),
    ("model_absent.params", "can't open parameter file"),
])
def test_bad_parameter_file_fails(builds, name, message):
    done = run(builds["parameters"], f"+parameters={CASES / name}")
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert "PASS" not in done.stdout


def test_no_parameter_file_fails(builds):
    done = run(builds["parameters"])
    assert done.returncode != 0
    assert "no parameter file" in done.stdout + done.stderr


STEP = ["+stimulus=step", "+low=1.0", "+high=2.0", "+step_ns=40000", "+periods=400"]


def test_harness_step(builds):
    record_path = builds["out"] / "step.txt"
    done = run(builds["harness"], f"+parameters={CASES / 'model_typical.params'}", f"+record={record_path}", *STEP)
    assert done.returncode == 0, done.stdout + done.stderr
    record = measure.read_record(record_path)
    time = record["time_s"]
    assert len(time) == 400
    assert time[0] == pytest.approx(100e-9, abs=1e-12)
    assert np.allclose(np.diff(time), 200e-9, atol=1e-12)
    before = time < 40e-6
    assert np.all(record["vin_v"][before] == 1.0) and np.all(record["vin_v"][~before] == 2.0)

    # Settled at each level within the 68 dB curve's error, rising after the step
    low = record["vout_v"][before][-1]
    high = record["vout_v"][-1]
    assert low == pytest.approx(1.0, abs=3e-3)
    assert high == pytest.approx(2.0, abs=3e-3)
    assert high - low == pytest.approx(1.0, abs=2e-3)
    assert record["vout_v"][210] > record["vout_v"][199] + 0.1

    # The waveform between edges leaves the SAR's samples as they are
    edges_path = builds["out"] / "step_edges.txt"
    done = run(builds["harness_edges"], f"+parameters={CASES / 'model_typical.params'}", f"+record={edges_path}",
               *STEP)
    assert done.returncode == 0, done.stdout + done.stderr
    assert edges_path.read_text() == record_path.read_text()


@pytest.mark.parametrize("target", [50e3, 100e3, 200e3])
def test_near_ideal_model_matches_charge_model(builds, target):
    frequency, samples, cycles = sweep.response_tone(target)
    record_path = builds["out"] / f"tone_{target:.0f}.txt"
    done = run(builds["harness_edges"], f"+parameters={CASES / 'model_ideal.params'}", f"+record={record_path}",
               "+stimulus=sine", "+amplitude=0.15", f"+frequency_hz={frequency!r}",
               f"+periods={sweep.START_PERIODS + samples}")
    assert done.returncode == 0, done.stdout + done.stderr
    record = measure.read_record(record_path)
    gain = measure.tone_phasor(record["vout_v"][sweep.START_PERIODS:], cycles) \
        / measure.tone_phasor(record["vin_v"][sweep.START_PERIODS:], cycles)
    expected = sweep.responses(sweep.DESIGN, [frequency])["vout"][0]
    assert 20 * math.log10(abs(gain)) == pytest.approx(20 * math.log10(abs(expected)), abs=1e-3)
    assert math.degrees(np.angle(gain / expected)) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("drop, message", [
    ("+stimulus=step", "+stimulus=step or +stimulus=sine is missing"),
    ("+periods=400", "+periods=VALUE is missing"),
    ("+high=2.0", "+high=VALUE is missing"),
])
def test_harness_missing_plusarg_fails(builds, drop, message):
    plusargs = [argument for argument in STEP if argument != drop]
    done = run(builds["harness"], f"+parameters={CASES / 'model_typical.params'}",
               f"+record={builds['out'] / 'missing.txt'}", *plusargs)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def test_harness_unknown_stimulus_fails(builds):
    done = run(builds["harness"], f"+parameters={CASES / 'model_typical.params'}",
               f"+record={builds['out'] / 'unknown.txt'}", "+stimulus=square", "+periods=10")
    assert done.returncode != 0
    assert "unknown stimulus 'square'" in done.stdout + done.stderr


def test_harness_without_record_fails(builds):
    done = run(builds["harness"], f"+parameters={CASES / 'model_typical.params'}", *STEP)
    assert done.returncode != 0
    assert "+record=FILE is missing" in done.stdout + done.stderr


# Harmonic measurement

def tone(count, cycles, amplitude=0.5, phase=0.3, offset=1.5):
    return offset + amplitude * np.sin(2 * math.pi * cycles * np.arange(count) / count + phase)


def test_third_harmonic_at_minus_60_dbc():
    samples = tone(2500, 5) + tone(2500, 15, amplitude=0.5e-3, phase=1.1, offset=0)
    assert measure.thd_dbc(samples, 5) == pytest.approx(-60.0, abs=0.1)


def test_harmonics_add_in_power():
    samples = tone(2500, 5) + tone(2500, 10, amplitude=0.5 * 10 ** (-50 / 20), offset=0) \
        + tone(2500, 25, amplitude=0.5 * 10 ** (-60 / 20), offset=0)
    assert measure.thd_dbc(samples, 5) == pytest.approx(10 * math.log10(1e-5 + 1e-6), abs=0.01)


def test_sixth_harmonic_is_left_out():
    samples = tone(2500, 5) + tone(2500, 30, amplitude=0.05, offset=0) + tone(2500, 15, amplitude=5e-4, offset=0)
    assert measure.thd_dbc(samples, 5) == pytest.approx(-60.0, abs=0.1)


def test_tone_phasor_amplitude_and_sign():
    phasor = measure.tone_phasor(tone(1000, 7, amplitude=0.3, phase=0.0), 7)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-9)
    # A sine's phasor points to -j, so a swapped sign reads +j
    assert phasor.imag == pytest.approx(-0.3, rel=1e-9)


@pytest.mark.parametrize("samples, cycles", [
    (tone(40, 5), 5),
    (tone(2500, 5)[:50], 5),
    (np.append(tone(2500, 5), np.nan), 5),
    (tone(2500, 5), 2.5),
    (tone(2500, 5), 0),
    (np.zeros((2, 100)), 1),
])
def test_unusable_record_fails(samples, cycles):
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(samples, cycles)


def test_record_without_fundamental_fails():
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(np.full(2500, 1.5), 5)


# Record and log readers

def write(path, text):
    path.write_text(text)
    return path


def test_record_reads(tmp_path):
    path = write(tmp_path / "record.txt", "time_s vin_v v1_v vout_v\n1e-7 1.0 1.5 1.5\n3e-7 1.0 1.4 1.49\n")
    record = measure.read_record(path)
    assert list(record["v1_v"]) == [1.5, 1.4]
    assert list(record["vout_v"]) == [1.5, 1.49]


@pytest.mark.parametrize("text", [
    "",
    "time_s vin_v vout_v v1_v\n1e-7 1.0 1.5 1.5\n",
    "time_s vin_v v1_v vout_v\n",
    "time_s vin_v v1_v vout_v\n1e-7 1.0 1.5\n",
    "time_s vin_v v1_v vout_v\n1e-7 1.0 1.5 abc\n",
    "time_s vin_v v1_v vout_v\n1e-7 1.0 1.5 nan\n",
    "time_s vin_v v1_v vout_v\n3e-7 1.0 1.5 1.5\n1e-7 1.0 1.5 1.5\n",
])
def test_garbled_record_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read_record(write(tmp_path / "record.txt", text))


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_record(tmp_path / "absent.txt")


def test_analysis_time_is_the_last_one(tmp_path):
    log = write(tmp_path / "run.log", "Total analysis time (seconds) = 454.351\nmore\n"
                                      "Total analysis time (seconds) = 908.584\n")
    assert measure.analysis_seconds(log) == pytest.approx(908.584)


@pytest.mark.parametrize("text", ["No. of Data Rows : 40156\n", "Total analysis time (seconds) = many\n",
                                  "Total CPU time (seconds) = 12.5\n"])
def test_log_without_time_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.analysis_seconds(write(tmp_path / "run.log", text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.analysis_seconds(tmp_path / "absent.log")


# Sweep's tones and reference

@pytest.mark.parametrize("target", [1e3, 10e3, 100e3, 1e6, 2.5e6])
def test_response_tone_is_coherent_below_half_the_clock(target):
    frequency, samples, cycles = sweep.response_tone(target)
    assert frequency == pytest.approx(cycles * sweep.CLOCK_HZ / samples)
    assert 2 * cycles < samples
    assert frequency == pytest.approx(target, rel=2e-3)


@pytest.mark.parametrize("frequency", sweep.THD_FREQUENCIES_HZ)
def test_distortion_tone_holds_whole_periods(frequency):
    samples, cycles = sweep.distortion_tone(frequency)
    assert samples >= sweep.THD_SAMPLES
    assert cycles * sweep.CLOCK_HZ == pytest.approx(frequency * samples, rel=1e-12)


def test_butterworth_reference():
    assert sweep.butterworth_z_db(100e3) == pytest.approx(-3.0103, abs=1e-4)
    assert sweep.butterworth_z_db(200e3) < sweep.butterworth_z_db(100e3) - 8


def test_benchmark_reads_the_bench_log(tmp_path, capsys):
    assert not sweep.benchmark(tmp_path / "absent.log")
    assert "not measured" in capsys.readouterr().out
    garbled = write(tmp_path / "garbled.log", "transistor_step_s = many\nmodel_step_s = 0.5\n")
    assert not sweep.benchmark(garbled)
    assert "not measured" in capsys.readouterr().out
    missing = write(tmp_path / "missing.log", "transistor_step_s = 400\n")
    assert not sweep.benchmark(missing)
    log = write(tmp_path / "command.log", "transistor_step_s = 400\nmodel_step_s = 0.5\n")
    assert sweep.benchmark(log)
    assert "400.0 s of ngspice" in capsys.readouterr().out