"""Tests of the fully differential filter tone measurement"""

import math
from pathlib import Path

import numpy as np
from measure_run import run_script
from test_filter_dc_measure import VCM, VDD, constant, write_record

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "filter_fd_tone_measure.py"
RECORD = "filter_fd_tone.txt"
TONES_HZ = (50e3, 100e3, 200e3)
STOP = 26.2e-6


def butterworth(frequency):
    return 1 / math.sqrt(1 + (frequency / 100e3) ** 4)


def tones(gains, phases=(0.3, 1.1, 2.0)):
    """Differential signal of three tones, 0.15 V each at a gain of one."""
    return lambda time: sum(0.15 * gain * np.sin(2 * math.pi * tone * time - phase)
                            for tone, gain, phase in zip(TONES_HZ, gains, phases))


def signals(deviations_db, inner_scale=1.1, current=constant(-2e-3), common=0.0, first_common=None):
    gains = [butterworth(tone) * 10 ** (deviation / 20) for tone, deviation in zip(TONES_HZ, deviations_db)]
    output, source = tones(gains), tones((1, 1, 1), (0, 0, 0))
    first_common = common if first_common is None else first_common
    return {
        "v(vcm)": constant(VCM),
        "v(vinp)": lambda time: VCM + source(time) / 2,
        "v(vinn)": lambda time: VCM - source(time) / 2,
        "v(xdut.v1p)": lambda time: VCM + first_common + inner_scale * output(time) / 2,
        "v(xdut.v1n)": lambda time: VCM + first_common - inner_scale * output(time) / 2,
        "v(voutp)": lambda time: VCM + common + output(time) / 2,
        "v(voutn)": lambda time: VCM + common - output(time) / 2,
        "v(vdd)": constant(VDD),
        "i(vsupply)": current,
    }


def run(folder):
    code, figures, _ = run_script(SCRIPT, folder=folder)
    return code, figures


def test_known_deviations_in_both_orders(tmp_path):
    for deviations in ((0.05, -0.12, 0.08), (0.12, -0.05, 0.03), (-0.02, 0.04, -0.15)):
        print(f"Tones deviating by {deviations} dB from the Butterworth")
        write_record(tmp_path / RECORD, STOP, signals(deviations))
        code, figures = run(tmp_path)
        assert code == 0
        assert abs(figures["response_error_db"] - max(map(abs, deviations))) < 2e-4


def test_doubled_output_reads_six_db(tmp_path):
    print("Differential output twice the Butterworth at every tone")
    write_record(tmp_path / RECORD, STOP, signals([20 * math.log10(2)] * 3))
    code, figures = run(tmp_path)
    assert code == 0 and abs(figures["response_error_db"] - 6.0206) < 1e-3


def test_inner_peak(tmp_path):
    print("Differential v1 swinging 1.1 times the differential output")
    write_record(tmp_path / RECORD, STOP, signals((0, 0, 0), inner_scale=1.1))
    code, figures = run(tmp_path)
    assert code == 0 and abs(figures["v1_peak_ratio"] - 1.1) < 1e-4 and figures["response_error_db"] < 1e-4
    bound = 1.1 * 0.15 * sum(map(butterworth, TONES_HZ))
    print(f"v1 peak {figures['v1_peak_v']:.4f} V, at most {bound:.4f} V where all three tones would peak together")
    assert 0.6 * bound < figures["v1_peak_v"] <= bound


def test_power_over_whole_periods(tmp_path):
    print("Supply current of 2 mA with a 1 mA ripple at the clock, which cancels over whole periods")
    ripple = lambda time: -2e-3 - 1e-3 * np.sin(2 * math.pi * 5e6 * (time - 100e-9))
    write_record(tmp_path / RECORD, STOP, signals((0, 0, 0), current=ripple), step=0.5e-9)
    code, figures = run(tmp_path)
    assert code == 0 and abs(figures["power_mw"] - 6.6) < 1e-3


def test_common_mode_worst_in_both_orders(tmp_path):
    print("vout's common mode 8 mV high and v1's 3 mV low, then the reverse sizes")
    write_record(tmp_path / RECORD, STOP, signals((0, 0, 0), common=0.008, first_common=-0.003))
    code, first = run(tmp_path)
    write_record(tmp_path / RECORD, STOP, signals((0, 0, 0), common=0.003, first_common=-0.008))
    code_again, second = run(tmp_path)
    assert code == 0 and code_again == 0
    assert abs(first["cm_error_mv"] - 8) < 1e-3 and abs(second["cm_error_mv"] - 8) < 1e-3


def test_common_mode_off_gives_no_figure(tmp_path):
    print("v1's common mode held 35 mV below vcm")
    write_record(tmp_path / RECORD, STOP, signals((0, 0, 0), first_common=-0.035))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_supply_current_of_wrong_sign_fails(tmp_path):
    print("Supply current read as flowing into vdd")
    write_record(tmp_path / RECORD, STOP, signals((0, 0, 0), current=constant(2e-3)))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_short_record_fails(tmp_path):
    print("Record that ends before the window")
    write_record(tmp_path / RECORD, 20e-6, signals((0, 0, 0)))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_missing_record_fails(tmp_path):
    print("No record")
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_garbled_record_fails(tmp_path):
    print("A record with a line of text in its data")
    write_record(tmp_path / RECORD, STOP, signals((0, 0, 0)))
    lines = (tmp_path / RECORD).read_text().split("\n")
    lines[900] = "simulation interrupted"
    (tmp_path / RECORD).write_text("\n".join(lines))
    code, figures = run(tmp_path)
    assert code != 0 and not figures
