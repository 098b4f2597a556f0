"""Tests of the filter tone measurement"""

import math
from pathlib import Path

import numpy as np

from test_filter_dc_measure import VCM, VDD, constant, write_record
from measure_run import run_script

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "filter_tone_measure.py"
TONES_HZ = (50e3, 100e3, 200e3)
STOP = 38.2e-6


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


def test_short_record_fails(tmp_path):
    print("Record ending at 30 us, before the window does")
    write_record(tmp_path / "filter_tone.txt", 30e-6, signals((0, 0, 0)))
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
