"""Tests of the fully differential loop margin measurement"""

from pathlib import Path

from scipy.optimize import brentq
from measure_run import run_script
from test_loop_measure import FREQUENCY, SECOND_POLE_HZ, exact_margin, two_pole, write_loop

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "loop_fd_measure.py"
HELD = [f"phase{phase}_sar_{sar}" for phase in (1, 2) for sar in ("on", "off")]
CASES = [f"{mode}_ota{ota}_{held}" for mode in ("differential", "common") for ota in (1, 2) for held in HELD]
VCM = 1.5


def write_held(folder, held, first_common=0.0, second_common=0.0, level=3.3):
    """One operating point a phase and SAR state, as the bench writes it with wrdata."""
    phase = held[5]
    names = ["vdd", "v(vdd)", f"v(xnetwork.p{phase})", "v(vcm)", "v(v1p)", "v(v1n)", "v(voutp)", "v(voutn)"]
    values = [3.3, 3.3, level, VCM, VCM + first_common + 0.01, VCM + first_common - 0.01,
              VCM + second_common - 0.02, VCM + second_common + 0.02]
    (folder / f"loop_fd_held_{held}.txt").write_text(" ".join(names) + "\n" + " ".join(f"{v:.8e}" for v in values) + "\n")


def write_all(folder, second_poles=None, commons=None):
    second_poles = second_poles or {}
    commons = commons or {}
    for held in HELD:
        write_held(folder, held, *commons.get(held, (0.0, 0.0)))
    for case in CASES:
        write_loop(folder / f"loop_fd_{case}.txt", two_pole(FREQUENCY, second_poles.get(case, SECOND_POLE_HZ)))


def run(folder):
    code, figures, _ = run_script(SCRIPT, folder=folder)
    return code, figures


def exact_crossing_mhz(second_pole_hz):
    return brentq(lambda f: abs(two_pole(f, second_pole_hz)) - 1, 1e3, 1e10) / 1e6


def test_known_margins(tmp_path):
    print("Differential loops with the second pole at 10 MHz, one common-mode loop at 4 MHz")
    write_all(tmp_path, {"common_ota2_phase2_sar_off": 4e6})
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["pm_deg"] - exact_margin(SECOND_POLE_HZ)) < 0.2
    assert abs(figures["cm_pm_deg"] - exact_margin(4e6)) < 0.2
    assert abs(figures["cm_crossover_mhz"] / exact_crossing_mhz(4e6) - 1) < 0.01


def test_lowest_common_crossover_not_from_differential(tmp_path):
    print("A differential loop at 2 MHz and a common-mode loop at 5 MHz: the crossover is the common-mode one")
    write_all(tmp_path, {"differential_ota1_phase2_sar_on": 2e6, "common_ota2_phase1_sar_on": 5e6})
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["cm_crossover_mhz"] / exact_crossing_mhz(5e6) - 1) < 0.01


def test_worst_in_both_orders(tmp_path):
    for first, second in (("differential_ota1_phase1_sar_on", "differential_ota2_phase2_sar_off"),
                          ("differential_ota2_phase2_sar_off", "differential_ota1_phase1_sar_on")):
        print(f"{first} at 3 MHz and {second} at 5 MHz")
        write_all(tmp_path, {first: 3e6, second: 5e6})
        code, figures = run(tmp_path)
        assert code == 0
        assert abs(figures["pm_deg"] - exact_margin(3e6)) < 0.2
        assert abs(figures["cm_pm_deg"] - exact_margin(SECOND_POLE_HZ)) < 0.2


def test_common_mode_off_gives_no_figure(tmp_path):
    print("vout's common mode held 40 mV above vcm in phase 2 with the SAR removed")
    write_all(tmp_path, commons={"phase2_sar_off": (0.0, 0.04)})
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_held_common_mode_printed(tmp_path):
    print("v1's common mode held 12 mV below vcm in phase 1")
    write_all(tmp_path, commons={"phase1_sar_on": (-0.012, 0.0)})
    code, figures = run(tmp_path)
    assert code == 0 and abs(figures["held_cm_mv"] - 12) < 1e-6


def test_clock_not_held_fails(tmp_path):
    print("p2 low in the phase 2 operating point")
    write_all(tmp_path)
    write_held(tmp_path, "phase2_sar_on", level=0.0)
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_missing_case_fails(tmp_path):
    print("One common-mode loop missing")
    write_all(tmp_path)
    (tmp_path / "loop_fd_common_ota1_phase1_sar_on.txt").unlink()
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_garbled_case_fails(tmp_path):
    print("A loop record with text in its data")
    write_all(tmp_path)
    path = tmp_path / "loop_fd_differential_ota2_phase1_sar_off.txt"
    lines = path.read_text().split("\n")
    lines[40] = "nan nan nan"
    path.write_text("\n".join(lines))
    code, figures = run(tmp_path)
    assert code != 0 and not figures
