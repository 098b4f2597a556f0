"""Tests of the fully differential filter DC measurement"""

import math
from pathlib import Path

import numpy as np
from measure_run import run_script
from test_filter_dc_measure import VCM, clock

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "filter_fd_dc_measure.py"
RAMP = 1e-6
HIGH_START, UP_START, DOWN_START, STOP = 19.95e-6, 39.95e-6, 42.95e-6, 45.95e-6
COLUMNS = ("v(clk)", "v(vinp)", "v(vinn)", "v(vcm)", "v(xdut.v1p)", "v(xdut.v1n)", "v(voutp)", "v(voutn)",
           "v(xdut.sum1p)", "v(xdut.sum1n)")


def schedule(time):
    """Differential input and input common-mode shift of the bench, with the supply's ramp."""
    shape = np.clip(time / RAMP, 0, 1)
    difference = np.where(time < HIGH_START, -1.0, 1.0) * shape
    shift = np.where(time < UP_START, 0.0, np.where(time < DOWN_START, 0.25, -0.25)) * shape
    return difference, shift


def write_record(folder, gain=1.0, offset=0.0, common_mode=0.0, moves=(0.0, 0.0), settling=None, stop=STOP,
                 first_common=None, step=2e-9):
    """Outputs that follow the inputs with the given gain, offset and output common mode less vcm."""
    time = np.arange(0, stop, step)
    difference, shift = schedule(time)
    output = gain * difference + offset
    output += np.where((time >= UP_START) & (time < DOWN_START), moves[0], 0.0) + np.where(time >= DOWN_START, moves[1], 0.0)
    if settling is not None:
        output += settling(time)
    cm = np.full_like(time, common_mode)
    first_cm = cm if first_common is None else first_common(time)
    columns = {
        "v(clk)": clock(time), "v(vinp)": VCM + shift + difference / 2, "v(vinn)": VCM + shift - difference / 2,
        "v(vcm)": np.full_like(time, VCM),
        "v(xdut.v1p)": VCM + first_cm + 0.55 * output, "v(xdut.v1n)": VCM + first_cm - 0.55 * output,
        "v(voutp)": VCM + cm + output / 2, "v(voutn)": VCM + cm - output / 2,
        "v(xdut.sum1p)": VCM + shift / 2, "v(xdut.sum1n)": VCM + shift / 2,
    }
    lines = [" ".join(["time", *COLUMNS])]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(time, *(columns[name] for name in COLUMNS))]
    (Path(folder) / "filter_fd_dc.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    code, figures, _ = run_script(SCRIPT, folder=folder)
    return code, figures


def test_known_gain_offset_and_rejection(tmp_path):
    print("Differential gain 0.98, offset 3 mV, common mode 5 mV high, the common-mode shifts move it +0.4 and -0.2 mV")
    write_record(tmp_path, gain=0.98, offset=0.003, common_mode=0.005, moves=(0.0004, -0.0002))
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["gain_db"] - 20 * math.log10(0.98)) < 1e-4
    assert abs(figures["offset_mv"] - 3.0) < 1e-3
    assert abs(figures["cm_error_mv"] - 5.0) < 1e-3
    assert abs(figures["input_cm_move_up_mv"] - 0.4) < 1e-3
    assert abs(figures["input_cm_move_down_mv"] + 0.2) < 1e-3
    assert abs(figures["input_cm_move_mv"] - 0.4) < 1e-3
    assert abs(figures["input1_cm_up_v"] - (VCM + 0.125)) < 1e-6
    assert abs(figures["input1_cm_down_v"] - (VCM - 0.125)) < 1e-6


def test_worst_rejection_in_both_orders(tmp_path):
    print("The larger move at the upward shift, then at the downward shift")
    write_record(tmp_path, moves=(0.0007, -0.0003))
    code, first = run(tmp_path)
    write_record(tmp_path, moves=(0.0003, -0.0007))
    code_again, second = run(tmp_path)
    assert code == 0 and code_again == 0
    assert abs(first["input_cm_move_mv"] - 0.7) < 1e-3 and abs(second["input_cm_move_mv"] - 0.7) < 1e-3


def test_worst_common_mode_of_either_ota(tmp_path):
    print("v1's common mode 12 mV low, vout's 4 mV high, then the reverse sizes")
    write_record(tmp_path, common_mode=0.004, first_common=lambda time: np.full_like(time, -0.012))
    code, first = run(tmp_path)
    write_record(tmp_path, common_mode=-0.012, first_common=lambda time: np.full_like(time, 0.004))
    code_again, second = run(tmp_path)
    assert code == 0 and code_again == 0
    assert abs(first["cm_error_mv"] - 12) < 1e-3 and abs(second["cm_error_mv"] - 12) < 1e-3
    assert abs(first["v1_cm_error_mv"] - 12) < 1e-3 and abs(second["vout_cm_error_mv"] - 12) < 1e-3


def test_inverted_filter_gives_no_figure(tmp_path):
    print("Differential output moving against the input")
    write_record(tmp_path, gain=-1.0)
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_common_mode_off_gives_no_figure(tmp_path):
    print("Output common mode held 40 mV above vcm")
    write_record(tmp_path, common_mode=0.04)
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_common_mode_excursion_after_start_up_gives_no_figure(tmp_path):
    print("v1's common mode leaves vcm by 45 mV for 1 us in the high level")
    write_record(tmp_path, first_common=lambda time: 0.045 * ((time > 30e-6) & (time < 31e-6)))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_known_start_up(tmp_path):
    print("Differential output 20 mV off at the start, decaying with 2 us, so inside 4 mV from 3.22 us")
    write_record(tmp_path, settling=lambda time: -0.02 * np.exp(-time / 2e-6))
    code, figures = run(tmp_path)
    assert code == 0
    crossing = 2 * math.log(5)
    print(f"reads {figures['startup_us']:.3f} us against {crossing:.3f} us")
    assert crossing <= figures["startup_us"] <= crossing + 0.2


def test_start_up_waits_for_the_common_mode(tmp_path):
    print("Differential output settled at once, v1's common mode 0.5 V low, decaying with 1 us, inside 2 mV from 5.52 us")
    write_record(tmp_path, first_common=lambda time: -0.5 * np.exp(-time / 1e-6))
    code, figures = run(tmp_path)
    assert code == 0
    crossing = math.log(250)
    assert crossing <= figures["startup_us"] <= crossing + 0.2


def test_moving_level_fails(tmp_path):
    print("High level drifting 0.7 mV a microsecond, so its last two block means differ by 0.7 mV")
    write_record(tmp_path, settling=lambda time: np.where(time > HIGH_START, 700 * (time - HIGH_START), 0.0) *
                 (time < UP_START))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_short_record_fails(tmp_path):
    print("Record that stops in the upward common-mode shift")
    write_record(tmp_path, stop=41.5e-6)
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_missing_record_fails(tmp_path):
    print("No record")
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_garbled_record_fails(tmp_path):
    print("A record with a line of text in its data")
    write_record(tmp_path)
    lines = (tmp_path / "filter_fd_dc.txt").read_text().split("\n")
    lines[700] = "simulation interrupted"
    (tmp_path / "filter_fd_dc.txt").write_text("\n".join(lines))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_slow_drift_passes(tmp_path):
    print("High level drifting 0.3 mV a microsecond, inside the 0.5 mV stillness check")
    write_record(tmp_path, settling=lambda time: np.where(time > HIGH_START, 300 * (time - HIGH_START), 0.0) *
                 (time < UP_START))
    code, figures = run(tmp_path)
    assert code == 0 and "gain_db" in figures
