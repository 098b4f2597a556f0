"""Tests of the filter DC gain measurement"""

import math
from pathlib import Path

import numpy as np
from measure_run import run_script

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "filter_dc_measure.py"
PERIOD = 200e-9
FIRST_EDGE = 100e-9
EDGE = 2.5e-9
VDD = 3.3
VCM = 1.5


def clock(time):
    """Bench clock: high (phase 1) from each rising edge for half a period, with linear edges."""
    into = np.mod(time - FIRST_EDGE, PERIOD)
    rising = np.clip(into / EDGE, 0, 1)
    falling = np.clip((into - PERIOD / 2) / EDGE, 0, 1)
    level = np.where(time < FIRST_EDGE, 0.0, rising - falling)
    return VDD * level


def write_record(path, stop, signals, step=1e-9):
    """A wrdata file with one time column, the clock, and each named signal as a function of time."""
    time = np.arange(0, stop, step)
    columns = {"v(clk)": clock(time), **{name: function(time) for name, function in signals.items()}}
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(time, *columns.values())]
    Path(path).write_text("\n".join(lines) + "\n")


def constant(value):
    return lambda time: np.full_like(time, value)


def level_signals(source, output, inner):
    return {"v(vin)": constant(source), "v(xdut.v1)": constant(inner), "v(vout)": output}


def run(folder):
    code, figures, _ = run_script(SCRIPT, folder=folder)
    return code, figures


def write_levels(folder, low_output, high_output, low_inner=1.0, high_inner=2.0, stop=19.95e-6):
    write_record(folder / "filter_dc_low.txt", stop, level_signals(VCM - 0.5, low_output, low_inner))
    write_record(folder / "filter_dc_high.txt", stop, level_signals(VCM + 0.5, high_output, high_inner))


def test_known_ratio(tmp_path):
    print("Levels with a gain of 0.98 and an offset of 3 mV")
    write_levels(tmp_path, constant(VCM + 0.003 - 0.49), constant(VCM + 0.003 + 0.49))
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["gain_db"] - 20 * math.log10(0.98)) < 1e-4


def test_known_offset(tmp_path):
    print("Levels with a gain of 0.98 and an output offset of +3 mV, then -2 mV")
    write_levels(tmp_path, constant(VCM + 0.003 - 0.49), constant(VCM + 0.003 + 0.49))
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["offset_mv"] - 3.0) < 1e-4
    write_levels(tmp_path, constant(VCM - 0.002 - 0.49), constant(VCM - 0.002 + 0.49))
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["offset_mv"] + 2.0) < 1e-4


def test_offset_is_taken_over_the_mean_input(tmp_path):
    print("Input levels 10 mV above their nominal values, with the output following them exactly")
    write_record(tmp_path / "filter_dc_low.txt", 19.95e-6, level_signals(VCM - 0.49, constant(VCM - 0.49), 1.0))
    write_record(tmp_path / "filter_dc_high.txt", 19.95e-6, level_signals(VCM + 0.51, constant(VCM + 0.51), 2.0))
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["offset_mv"]) < 1e-4
    assert abs(figures["gain_db"]) < 1e-4


def test_inverted_filter_gives_no_figure(tmp_path):
    print("Output moving against the input")
    write_levels(tmp_path, constant(VCM + 0.5), constant(VCM - 0.5))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_reads_at_the_end_of_phase_2(tmp_path):
    print("Output 30 % further from vcm in phase 1, which a reading at the falling edge would see")

    def disturbed(level):
        return lambda time: level + 0.3 * (level - VCM) * (clock(time - 5e-9) > VDD / 2)

    write_levels(tmp_path, disturbed(VCM - 0.5), disturbed(VCM + 0.5))
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["gain_db"]) < 1e-4


def test_moving_record_fails(tmp_path):
    print("High level drifting 0.03 % a microsecond, so its last two block means differ by more than 0.01 %")
    write_levels(tmp_path, constant(VCM - 0.5), lambda time: (VCM + 0.5) * (1 + 300 * time))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_slow_drift_passes(tmp_path):
    print("High level drifting 0.005 % a microsecond, inside the limit")
    write_levels(tmp_path, constant(VCM - 0.5), lambda time: (VCM + 0.5) * (1 + 50 * time))
    code, figures = run(tmp_path)
    assert code == 0 and "gain_db" in figures


def test_short_record_fails(tmp_path):
    print("Levels of 10 us, shorter than the 18 us the filter needs")
    write_levels(tmp_path, constant(VCM - 0.5), constant(VCM + 0.5), stop=10e-6)
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_inner_extremes_from_either_level(tmp_path):
    print("v1 extremes with the larger swing at the low level, then at the high level")
    write_levels(tmp_path, constant(VCM - 0.5), constant(VCM + 0.5), low_inner=0.9, high_inner=2.05)
    code, figures = run(tmp_path)
    assert code == 0 and figures["v1_max_v"] == 2.05 and figures["v1_min_v"] == 0.9
    write_levels(tmp_path, constant(VCM - 0.5), constant(VCM + 0.5), low_inner=2.2, high_inner=1.1)
    code, figures = run(tmp_path)
    assert code == 0 and figures["v1_max_v"] == 2.2 and figures["v1_min_v"] == 1.1


def test_missing_record_fails(tmp_path):
    print("High-level record missing")
    write_record(tmp_path / "filter_dc_low.txt", 19.95e-6, level_signals(VCM - 0.5, constant(VCM - 0.5), 1.0))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_garbled_record_fails(tmp_path):
    print("A record with a line of text in its data")
    write_levels(tmp_path, constant(VCM - 0.5), constant(VCM + 0.5))
    lines = (tmp_path / "filter_dc_high.txt").read_text().split("\n")
    lines[500] = "simulation interrupted"
    (tmp_path / "filter_dc_high.txt").write_text("\n".join(lines))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def settling_output(level, error, time_constant):
    return lambda time: level + error * np.exp(-time / time_constant)


def test_known_start_up(tmp_path):
    print("Both levels 10 mV off at the start, decaying with 2 us, so inside 2 mV from 3.22 us")
    write_levels(tmp_path, settling_output(VCM - 0.5, -0.01, 2e-6), settling_output(VCM + 0.5, 0.01, 2e-6))
    code, figures = run(tmp_path)
    assert code == 0
    crossing = 2 * math.log(5)
    print(f"reads {figures['startup_us']:.3f} us against a band entry at {crossing:.3f} us")
    assert crossing <= figures["startup_us"] <= crossing + PERIOD * 1e6
    assert abs(figures["gain_db"]) < 1e-3


def test_start_up_worst_in_both_orders(tmp_path):
    print("The slower start at the low level, then at the high level")
    write_levels(tmp_path, settling_output(VCM - 0.5, -0.01, 3e-6), settling_output(VCM + 0.5, 0.01, 1.5e-6))
    code, first = run(tmp_path)
    write_levels(tmp_path, settling_output(VCM - 0.5, -0.01, 1.5e-6), settling_output(VCM + 0.5, 0.01, 3e-6))
    code_again, second = run(tmp_path)
    assert code == 0 and code_again == 0
    slow = 3 * math.log(5)
    print(f"the slower level enters the band at {slow:.3f} us, less the 14 uV left at the last block")
    for figures in (first, second):
        assert slow - 0.05 <= figures["startup_us"] <= slow + PERIOD * 1e6
    assert first["startup_low_us"] > first["startup_high_us"] and second["startup_high_us"] > second["startup_low_us"]


def test_start_up_takes_the_last_exit(tmp_path):
    print("Output inside the band at once, then a 5 mV excursion from 9 to 10 us")

    def excursion(level):
        return lambda time: level + 0.005 * ((time > 9e-6) & (time < 10e-6))

    write_levels(tmp_path, excursion(VCM - 0.5), constant(VCM + 0.5))
    code, figures = run(tmp_path)
    assert code == 0
    assert 10.0 <= figures["startup_us"] <= 10.0 + PERIOD * 1e6


def test_second_lobe_stays_inside_the_band(tmp_path):
    print("A 1.2 mV lobe from 14 to 16 us after entering the band at 5 us stays inside the 2 mV band")

    def lobe(level):
        return lambda time: level + 0.05 * np.exp(-time / 1e-6) + 0.0012 * ((time > 14e-6) & (time < 16e-6))

    write_levels(tmp_path, lobe(VCM - 0.5), lobe(VCM + 0.5))
    code, figures = run(tmp_path)
    assert code == 0
    entry = math.log(0.05 / 0.002)
    assert entry <= figures["startup_us"] <= entry + PERIOD * 1e6
