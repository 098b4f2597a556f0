# Tests of the fully differential settling and common-mode step measurement

import pathlib

import numpy as np
import pytest
from measure_run import run_script

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "settle_fd_measure.py"
VDD = 3.3
VCM = 1.5

# phase 2 gate pulses of the bench, 50 % points in ns: clocked, held, clocked again
HELD = [(510.0, 1506.0), (1610.0, 2606.0)]
CLOCKED = [(110.0, 206.0), (310.0, 406.0), (2710.0, 2806.0), (2910.0, 3006.0), (3110.0, 3206.0), (3310.0, 3406.0)]
STEP_NS = 3021.0


def time_axis():
    return np.arange(0.0, 3400.0, 0.1)


def gate_wave(time_ns, pulses, edge_ns=2.0):
    gate = np.zeros_like(time_ns)
    for start, end in pulses:
        rising = np.clip((time_ns - start) / edge_ns + 0.5, 0, 1)
        falling = np.clip((end - time_ns) / edge_ns + 0.5, 0, 1)
        gate = np.maximum(gate, np.minimum(rising, falling))
    return VDD * gate


def differential_wave(time_ns, tau_rise_ns, tau_fall_ns):
    """-1 V until the first held phase, then a 2 V rise and a 2 V fall, each exponential."""
    output = np.full_like(time_ns, -1.0)
    (rise_start, _), (fall_start, _) = HELD
    after = time_ns >= rise_start
    output[after] = 1.0 - 2.0 * np.exp(-(time_ns[after] - rise_start) / tau_rise_ns)
    after = time_ns >= fall_start
    output[after] = -1.0 + 2.0 * np.exp(-(time_ns[after] - fall_start) / tau_fall_ns)
    return output


def common_wave(time_ns, offset_v=0.0, kick=None):
    """vcm plus 3 mV of clocked pattern (up in phase 1, down in phase 2), and the kick after the step."""
    pattern = np.where(gate_wave(time_ns, CLOCKED + HELD) > VDD / 2, -3e-3, 3e-3)
    common = VCM + offset_v + pattern
    if kick is not None:
        after = time_ns >= STEP_NS
        common[after] += kick(time_ns[after] - STEP_NS)
    return common


def write_case(path, differential, common, step=True):
    time_ns = time_axis()
    source = np.where(time_ns >= STEP_NS, 1.0, 0.0) if step else np.zeros_like(time_ns)
    columns = [time_ns * 1e-9, gate_wave(time_ns, CLOCKED + HELD), common + differential / 2,
               common - differential / 2, np.full_like(time_ns, VCM), source]
    with open(path, "w") as handle:
        handle.write(" time            v(p2)           v(outp)         v(outn)         v(common)       v(step)\n")
        for row in np.column_stack(columns):
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + "\n")


def decaying_kick(elapsed_ns):
    return 0.08 * np.exp(-elapsed_ns / 4.0)


def ringing_kick(elapsed_ns):
    """80 mV for 5 ns, then 8 mV the other way for 10 ns: 10 % overshoot, back after 15 ns."""
    return np.where(elapsed_ns < 5.0, 0.08, np.where(elapsed_ns < 15.0, -0.008, 0.0))


def run_case(tmp_path, tau_rise_ns=5.0, tau_fall_ns=5.0, offset_v=0.0, kick=decaying_kick, step=True):
    time_ns = time_axis()
    path = tmp_path / "settle_fd.txt"
    write_case(path, differential_wave(time_ns, tau_rise_ns, tau_fall_ns), common_wave(time_ns, offset_v, kick), step)
    return run_script(SCRIPT, path)


def test_settle_fd_known_answers(tmp_path):
    print("settle_fd test: tau 5 ns in a 2 mV band of 2 V reads tau ln 1000, and the kick's exponential tau ln 80")
    code, figures, log = run_case(tmp_path)
    assert code == 0, log
    assert figures["settle_rise_ns"] == pytest.approx(34.54, abs=0.1)
    assert figures["settle_fall_ns"] == pytest.approx(34.54, abs=0.1)
    assert figures["output_cm_mv"] == pytest.approx(-3.0, abs=0.01)
    assert figures["cm_recovery_ns"] == pytest.approx(4.0 * np.log(80.0), abs=0.1)
    assert figures["cm_overshoot_pct"] == pytest.approx(0.0, abs=0.01)


def test_settle_fd_overshoot_known_answer(tmp_path):
    print("settle_fd test: a kick of 80 mV that swings 8 mV past its level reads 10 % and 15 ns")
    code, figures, log = run_case(tmp_path, kick=ringing_kick)
    assert code == 0, log
    assert figures["cm_overshoot_pct"] == pytest.approx(10.0, abs=0.01)
    assert figures["cm_recovery_ns"] == pytest.approx(15.0, abs=0.2)


def test_settle_fd_worst_of_both_orders(tmp_path):
    print("settle_fd test: the slower differential step is reported, rising or falling")
    code, figures, log = run_case(tmp_path, 15.0, 5.0)
    assert code == 0, log
    assert figures["settle_rise_ns"] == pytest.approx(103.62, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(103.62, abs=0.1)
    code, figures, log = run_case(tmp_path, 5.0, 15.0)
    assert code == 0, log
    assert figures["settle_fall_ns"] == pytest.approx(103.62, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(103.62, abs=0.1)


def test_settle_fd_unrecovered_kick_reads_the_phase(tmp_path):
    print("settle_fd test: a kick that never decays reads the whole phase")
    code, figures, log = run_case(tmp_path, kick=lambda elapsed: np.full_like(elapsed, 0.05))
    assert code == 0, log
    assert figures["cm_recovery_ns"] == pytest.approx(3110.0 - STEP_NS, abs=0.5)


@pytest.mark.parametrize("offset_v", [0.035, -0.035])
def test_settle_fd_common_mode_off_fails(tmp_path, offset_v):
    print(f"settle_fd test: an output common mode {1e3 * offset_v:+.0f} mV from vcm fails with no figure")
    code, figures, log = run_case(tmp_path, offset_v=offset_v)
    assert code != 0
    assert figures == {}


def test_settle_fd_missing_garbled_or_without_step_fails(tmp_path):
    print("settle_fd test: a missing file, a garbled line or a run without its common-mode step fails")
    code, figures, log = run_script(SCRIPT, tmp_path / "absent.txt")
    assert code != 0 and figures == {}
    run_case(tmp_path)
    path = tmp_path / "settle_fd.txt"
    lines = path.read_text().split("\n")
    lines[7000] = " 7.0e-07  3.3  1.5  garbage"
    path.write_text("\n".join(lines))
    code, figures, log = run_script(SCRIPT, path)
    assert code != 0 and figures == {}
    code, figures, log = run_case(tmp_path, step=False)
    assert code != 0 and figures == {}
