# Tests of the fully differential OTA measurements

import math
import pathlib
import shutil

import numpy as np
import pytest
from scipy.optimize import brentq
from measure_run import run_script

ROOT = pathlib.Path(__file__).resolve().parents[1]
AC_SCRIPT = ROOT / "benches" / "ota_fd_ac_measure.py"
HELD_SCRIPT = ROOT / "benches" / "ota_fd_measure.py"
CASES = ROOT / "tests" / "cases"

# Swing records of tests/cases: loop gains of 68 and 64 dB (phase 1, outp high and low) and 66 and 70 dB
# (phase 2); the refused case holds phase 2's high end 35.5 mV below vcm
SWING_GOOD = CASES / "ota_fd_ac_swing_good"
SWING_REFUSED = CASES / "ota_fd_ac_swing_refused"

# two-pole loop, 60 dB, poles at 1 kHz and 10 MHz, the bench's sweep of 40 points a decade
GAIN = 1e3
FIRST_POLE_HZ = 1e3
FREQUENCY = np.logspace(0, 9, 361)
VCM = 1.5


def two_pole(second_pole_hz, gain=GAIN):
    return gain / ((1 + 1j * FREQUENCY / FIRST_POLE_HZ) * (1 + 1j * FREQUENCY / second_pole_hz))


def exact(second_pole_hz, gain=GAIN):
    """Crossing in MHz and margin of the two-pole loop from its closed form."""
    loop = lambda f: gain / ((1 + 1j * f / FIRST_POLE_HZ) * (1 + 1j * f / second_pole_hz))
    crossing = brentq(lambda f: abs(loop(f)) - 1, 1e3, 1e10)
    margin = 180 - math.degrees(math.atan(crossing / FIRST_POLE_HZ) + math.atan(crossing / second_pole_hz))
    return crossing / 1e6, margin


def write_phase(folder, phase, loop, common_mode=VCM + 0.004, swing=SWING_GOOD):
    with open(folder / f"ota_fd_ac_phase{phase}.txt", "w") as handle:
        handle.write(" frequency       loop_real       loop_imaginary\n")
        for frequency, value in zip(FREQUENCY, loop):
            handle.write(f" {frequency:.8e}  {value.real:.8e}  {value.imag:.8e}\n")
    write_operating(folder / f"ota_fd_ac_phase{phase}.op", common_mode)
    for end in ("high", "low"):
        name = f"ota_fd_ac_phase{phase}_outp_{end}.out"
        shutil.copy(swing / name, folder / name)


def write_operating(path, common_mode):
    path.write_text(f"common_mode_v = {common_mode:.10e}\nvcm_v = {VCM:.10e}\n")


def measured_two_phases(tmp_path, **record):
    """ota_fd_ac's measurement of one two-pole loop written for both held phases."""
    for phase in (1, 2):
        write_phase(tmp_path, phase, two_pole(1e6), **record)
    return run_script(AC_SCRIPT, tmp_path)


def test_fd_ac_two_pole_known_answer(tmp_path):
    print("ota_fd_ac test: a two-pole loop gives 60 dB and its closed-form crossing and margin")
    code, figures, log = measured_two_phases(tmp_path)
    assert code == 0, log
    crossing, margin = exact(1e6)
    assert margin == pytest.approx(51.9, abs=0.05)
    assert figures["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(crossing, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["output_cm_mv"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("weak", [1, 2])
def test_fd_ac_worst_of_both_phases(tmp_path, weak):
    print(f"ota_fd_ac test: the lower gain, crossing and margin come from phase {weak} in either order")
    strong = 3 - weak
    write_phase(tmp_path, weak, two_pole(0.5e6, gain=500), common_mode=VCM - 0.012)
    write_phase(tmp_path, strong, two_pole(4e6), common_mode=VCM + 0.003)
    code, figures, log = run_script(AC_SCRIPT, tmp_path)
    assert code == 0, log
    crossing, margin = exact(0.5e6, gain=500)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(500), abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(crossing, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["output_cm_mv"] == pytest.approx(-12.0, abs=1e-6)


@pytest.mark.parametrize("off", [1, 2])
def test_fd_ac_common_mode_off_refuses_the_loop_figures(tmp_path, off):
    print(f"ota_fd_ac test: a held common mode 35 mV below vcm in phase {off} gives only the common-mode figure")
    write_phase(tmp_path, off, two_pole(1e6), common_mode=VCM - 0.035)
    write_phase(tmp_path, 3 - off, two_pole(1e6), common_mode=VCM + 0.020)
    code, figures, log = run_script(AC_SCRIPT, tmp_path)
    assert code == 0, log
    assert figures == {"output_cm_mv": pytest.approx(-35.0, abs=1e-6)}


def test_fd_ac_missing_and_garbled_fail(tmp_path):
    print("ota_fd_ac test: a missing phase or a garbled line fails with no figure")
    write_phase(tmp_path, 1, two_pole(1e6))
    code, figures, log = run_script(AC_SCRIPT, tmp_path)
    assert code != 0 and figures == {}
    write_phase(tmp_path, 2, two_pole(1e6))
    path = tmp_path / "ota_fd_ac_phase2.txt"
    lines = path.read_text().split("\n")
    lines[100] = " 1.0e+03  garbage"
    path.write_text("\n".join(lines))
    code, figures, log = run_script(AC_SCRIPT, tmp_path)
    assert code != 0 and figures == {}
    write_phase(tmp_path, 2, two_pole(1e6))
    (tmp_path / "ota_fd_ac_phase2.op").write_text("common_mode_v = nan-garbage\nvcm_v = 1.5\n")
    code, figures, log = run_script(AC_SCRIPT, tmp_path)
    assert code != 0 and figures == {}


def test_fd_ac_swing_good_case(tmp_path):
    print("ota_fd_ac test: the good swing case gives the lowest of its four ends, 64 dB, beside the loop figures")
    code, figures, log = measured_two_phases(tmp_path)
    assert code == 0, log
    assert figures["swing_gain_db"] == pytest.approx(64.0, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert set(figures) == {"output_cm_mv", "gain_db", "ugf_mhz", "pm_deg", "swing_gain_db"}


def test_fd_ac_swing_refused_case(tmp_path):
    print("ota_fd_ac test: an end of the swing held 35.5 mV below vcm refuses the swing figure alone")
    code, figures, log = measured_two_phases(tmp_path, swing=SWING_REFUSED)
    assert code == 0, log
    assert "swing_gain_db" not in figures
    assert set(figures) == {"output_cm_mv", "gain_db", "ugf_mhz", "pm_deg"}
    assert "phase 2 outp high" in log and "no swing figure" in log


@pytest.mark.parametrize("name,value", [("loop_real", -2000.0), ("outn_v", 0.9)])
def test_fd_ac_swing_unsound_end_refused(tmp_path, name, value):
    print(f"ota_fd_ac test: {name} = {value} at phase 1's low end refuses the swing figure alone")
    for phase in (1, 2):
        write_phase(tmp_path, phase, two_pole(1e6))
    path = tmp_path / "ota_fd_ac_phase1_outp_low.out"
    lines = [f"{name} = {value:.10e}" if line.startswith(name + " ") else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    code, figures, log = run_script(AC_SCRIPT, tmp_path)
    assert code == 0, log
    assert "swing_gain_db" not in figures and "gain_db" in figures


def test_fd_ac_swing_missing_and_garbled_fail(tmp_path):
    print("ota_fd_ac test: a missing or garbled swing record fails with no figure")
    for phase in (1, 2):
        write_phase(tmp_path, phase, two_pole(1e6))
    (tmp_path / "ota_fd_ac_phase2_outp_high.out").unlink()
    code, figures, log = run_script(AC_SCRIPT, tmp_path)
    assert code != 0 and figures == {}
    write_phase(tmp_path, 2, two_pole(1e6))
    (tmp_path / "ota_fd_ac_phase1_outp_high.out").write_text("common_mode_v = 1.5\nvcm_v = 1.5\n")
    code, figures, log = run_script(AC_SCRIPT, tmp_path)
    assert code != 0 and figures == {}


def write_held(folder, bench, name, value, common_mode=VCM + 0.002):
    write_operating(folder / f"ota_fd_{bench}.op", common_mode)
    (folder / f"ota_fd_{bench}.out").write_text(f"{name} = {value:.10e}\n")


@pytest.mark.parametrize("value", [-2.5, 1.25])
def test_fd_offset_known_answer_and_sign(tmp_path, value):
    print(f"ota_fd_offset test: a differential output of {value} mV is the offset, sign kept")
    write_held(tmp_path, "offset", "differential_mv", value)
    code, figures, log = run_script(HELD_SCRIPT, "offset", tmp_path)
    assert code == 0, log
    assert figures["offset_mv"] == pytest.approx(value, abs=1e-6)
    assert figures["output_cm_mv"] == pytest.approx(2.0, abs=1e-6)


def test_fd_noise_known_answer(tmp_path):
    print("ota_fd_noise test: the recorded input noise is printed as it is")
    write_held(tmp_path, "noise", "noise_nv", 107.3)
    code, figures, log = run_script(HELD_SCRIPT, "noise", tmp_path)
    assert code == 0, log
    assert figures["noise_nv"] == pytest.approx(107.3, abs=1e-6)


@pytest.mark.parametrize("common_mode_mv", [-29.5, 0.0, 12.5])
def test_fd_offset_output_common_mode_known_answer(tmp_path, common_mode_mv):
    print(f"ota_fd_offset test: a held common mode {common_mode_mv} mV from vcm is printed beside the offset")
    write_held(tmp_path, "offset", "differential_mv", 0.75, common_mode=VCM + 1e-3 * common_mode_mv)
    code, figures, log = run_script(HELD_SCRIPT, "offset", tmp_path)
    assert code == 0, log
    assert figures == {"output_cm_mv": pytest.approx(common_mode_mv, abs=1e-6),
                       "offset_mv": pytest.approx(0.75, abs=1e-6)}


@pytest.mark.parametrize("bench,name,value", [("offset", "differential_mv", 1.0), ("noise", "noise_nv", 100.0)])
@pytest.mark.parametrize("common_mode_mv", [31.0, -45.0])
def test_fd_held_common_mode_off_gives_only_the_common_mode(tmp_path, bench, name, value, common_mode_mv):
    print(f"ota_fd_{bench} test: a held common mode {common_mode_mv} mV from vcm gives only output_cm_mv")
    write_held(tmp_path, bench, name, value, common_mode=VCM + 1e-3 * common_mode_mv)
    code, figures, log = run_script(HELD_SCRIPT, bench, tmp_path)
    assert code == 0, log
    assert figures == {"output_cm_mv": pytest.approx(common_mode_mv, abs=1e-6)}
    assert "outside +-30 mV" in log


@pytest.mark.parametrize("bench,name", [("offset", "differential_mv"), ("noise", "noise_nv")])
def test_fd_held_missing_or_garbled_fails(tmp_path, bench, name):
    print(f"ota_fd_{bench} test: a missing record, a garbled value or no noise fails with no figure")
    code, figures, log = run_script(HELD_SCRIPT, bench, tmp_path)
    assert code != 0 and figures == {}
    write_held(tmp_path, bench, name, 1.0)
    (tmp_path / f"ota_fd_{bench}.out").write_text(f"{name} = ***\n")
    code, figures, log = run_script(HELD_SCRIPT, bench, tmp_path)
    assert code != 0 and figures == {}
    write_held(tmp_path, "noise", "noise_nv", 0.0)
    code, figures, log = run_script(HELD_SCRIPT, "noise", tmp_path)
    assert code != 0 and figures == {}
