"""Tests of the filter tone measurement"""

import math
import re
from pathlib import Path

import numpy as np

import filter_tone_measure
import tone_start
from charge_model import CLOCK_HZ, butterworth_magnitude, phase_map, responses
from measure_run import run_script
from test_filter_dc_measure import VCM, VDD, constant, write_record
from unit_counts import DESIGN, network

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "filter_tone_measure.py"
DECK = ROOT / "benches" / "filter_tone.sp"
TONES_HZ = (50e3, 100e3, 200e3)
STOP = 26.2e-6


def butterworth(frequency):
    return 1 / math.sqrt(1 + (frequency / 100e3) ** 4)


def tones(gains, phases=(0.3, 1.1, 2.0)):
    return lambda time: VCM + sum(0.15 * gain * np.sin(2 * math.pi * tone * time - phase)
                                  for tone, gain, phase in zip(TONES_HZ, gains, phases))


def signals(deviations_db, inner_scale=1.1, current=constant(-1e-3)):
    gains = [butterworth(tone) * 10 ** (deviation / 20) for tone, deviation in zip(TONES_HZ, deviations_db)]
    output = tones(gains)
    return {
        "v(vin)": tones((1, 1, 1), (0, 0, 0)),
        "v(vcm)": constant(VCM),
        "v(xdut.v1)": lambda time: VCM + inner_scale * (output(time) - VCM),
        "v(vout)": output,
        "v(vdd)": constant(VDD),
        "i(vsupply)": current,
    }


def run(folder):
    code, figures, _ = run_script(SCRIPT, folder=folder)
    return code, figures


def test_known_deviations_in_both_orders(tmp_path):
    for deviations in ((0.05, -0.12, 0.08), (0.12, -0.05, 0.03), (-0.02, 0.04, -0.15)):
        print(f"Tones deviating by {deviations} dB from the Butterworth")
        write_record(tmp_path / "filter_tone.txt", STOP, signals(deviations))
        code, figures = run(tmp_path)
        assert code == 0
        assert abs(figures["response_error_db"] - max(map(abs, deviations))) < 2e-4


def test_doubled_output_reads_six_db(tmp_path):
    print("Output twice the Butterworth at every tone")
    write_record(tmp_path / "filter_tone.txt", STOP, signals([20 * math.log10(2)] * 3))
    code, figures = run(tmp_path)
    assert code == 0 and abs(figures["response_error_db"] - 6.0206) < 1e-3


def test_inner_peak_ratio(tmp_path):
    print("v1 swinging 1.1 times vout about vcm")
    write_record(tmp_path / "filter_tone.txt", STOP, signals((0, 0, 0), inner_scale=1.1))
    code, figures = run(tmp_path)
    assert code == 0 and abs(figures["v1_peak_ratio"] - 1.1) < 1e-4 and figures["response_error_db"] < 1e-4


def test_power_over_whole_periods(tmp_path):
    print("Supply current of 1 mA with a 0.5 mA ripple at the clock, which cancels over whole periods")
    ripple = lambda time: -1e-3 - 0.5e-3 * np.sin(2 * math.pi * 5e6 * (time - 100e-9))
    write_record(tmp_path / "filter_tone.txt", STOP, signals((0, 0, 0), current=ripple), step=0.5e-9)
    code, figures = run(tmp_path)
    assert code == 0 and abs(figures["power_mw"] - 3.3) < 1e-3


def test_supply_current_of_wrong_sign_fails(tmp_path):
    print("Supply current read as flowing into vdd")
    write_record(tmp_path / "filter_tone.txt", STOP, signals((0, 0, 0), current=constant(1e-3)))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_start_before_the_window_is_not_read(tmp_path):
    print("Output 0.3 V off at 0 us, decaying with 0.3 us, so that it is under 1 nV from 6.1 us")
    deviations = (0.05, -0.12, 0.08)
    record = signals(deviations)
    settled = record["v(vout)"]
    record["v(vout)"] = lambda time: settled(time) + 0.3 * np.exp(-time / 0.3e-6)
    write_record(tmp_path / "filter_tone.txt", STOP, record)
    code, figures = run(tmp_path)
    assert code == 0 and abs(figures["response_error_db"] - 0.12) < 2e-4


def test_short_record_fails(tmp_path):
    print("Record ending at 20 us, before the window does")
    write_record(tmp_path / "filter_tone.txt", 20e-6, signals((0, 0, 0)))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_silent_input_fails(tmp_path):
    print("Input without its tones")
    record = signals((0, 0, 0)) | {"v(vin)": constant(VCM)}
    write_record(tmp_path / "filter_tone.txt", STOP, record)
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_missing_record_fails(tmp_path):
    print("No record")
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_garbled_record_fails(tmp_path):
    print("A record cut short in the middle of a line")
    write_record(tmp_path / "filter_tone.txt", STOP, signals((0, 0, 0)))
    text = (tmp_path / "filter_tone.txt").read_text()
    (tmp_path / "filter_tone.txt").write_text(text[:len(text) // 2])
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def deck_parameters():
    line = next(line for line in DECK.read_text().split("\n") if line.startswith(".param"))
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+.\deE]+)", line)}


def test_deck_starts_at_the_steady_state():
    phase = np.exp(2j * math.pi * np.array(TONES_HZ) * tone_start.FIRST_READING_S)
    found = responses(DESIGN, TONES_HZ)
    wanted = {output: float(np.sum(0.15 * found[output] * phase).imag) for output in ("v1", "vout")}
    shared = tone_start.start_state()
    typed = deck_parameters()
    print(f"single-ended charge model {wanted}, differential start {shared}, deck {typed}")
    for output in ("v1", "vout"):
        assert abs(wanted[output] - shared[output]) < 1e-9
        assert abs(typed[f"{output}_start"] - wanted[output]) < 1e-6


def test_measurement_window_is_the_modelled_one():
    assert filter_tone_measure.WINDOW_START_S == tone_start.WINDOW_START_S


def deck_start_deviations_db(candidate):
    """Each tone's deviation from the Butterworth, read in the bench's window and in steady state, of a filter
    that starts from the deck's state."""
    (a1, b1), (a2, b2) = ((np.array(part, dtype=float) for part in phase_map(candidate, phase, float))
                          for phase in (1, 2))
    source = tones((1, 1, 1), (0, 0, 0))
    typed = deck_parameters()
    units = {branch.name: branch.units for branch in candidate.branches}
    names = [branch.name for branch in candidate.branches]
    state = np.zeros(candidate.state_size())
    state[0], state[1] = typed["v1_start"], typed["vout_start"]
    state[2 + names.index("input")] = units["input"] * (source(tone_start.FIRST_READING_S) - VCM)
    state[2 + names.index("damping")] = units["damping"] * state[1]

    # Step the charge model one period at a time from the first reading
    period = 1 / CLOCK_HZ
    first = int(round((filter_tone_measure.WINDOW_START_S - tone_start.FIRST_READING_S) * CLOCK_HZ))
    times = tone_start.FIRST_READING_S + period * np.arange(1, first + filter_tone_measure.WINDOW_PERIODS + 1)
    output = []
    for time in times:
        state = a1 @ state + b1 * (source(time - period / 2) - VCM)
        state = a2 @ state + b2 * (source(time) - VCM)
        output.append(state[1])
    window = slice(first - 1, first - 1 + filter_tone_measure.WINDOW_PERIODS)
    steady = np.abs(responses(candidate, TONES_HZ)["vout"])
    read, exact = [], []
    for tone, gain in zip(TONES_HZ, steady):
        kernel = np.exp(-2j * math.pi * tone * times[window])
        found = abs(np.sum(np.array(output)[window] * kernel)) / abs(np.sum((source(times[window]) - VCM) * kernel))
        read.append(20 * math.log10(found / butterworth_magnitude(tone)))
        exact.append(20 * math.log10(gain / butterworth_magnitude(tone)))
    return read, exact


def test_filter_off_the_model_reads_its_error():
    for coupling, damping in ((9, 9.75), (9, 10.25), (8.83, 10)):
        read, exact = deck_start_deviations_db(network(5, 5, coupling, damping))
        print(f"coupling {coupling}, damping {damping} units: deviations {np.round(exact, 4)} dB in steady state, "
              f"{np.round(read, 4)} dB in the window")
        assert max(map(abs, exact)) > 0.18
        assert abs(max(map(abs, read)) - max(map(abs, exact))) < 0.005
