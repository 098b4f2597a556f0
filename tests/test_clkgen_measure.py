"""Tests of the clock generator measurement"""

from pathlib import Path

import numpy as np
from measure_run import run_script

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "clkgen_measure.py"
VDD = 3.3
PERIOD = 200e-9
FIRST_EDGE = 100e-9
STOP = 4e-6
STEP = 0.05e-9
EDGE = 0.4e-9
NETS = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")


def phase_edges(gap_12, gap_21, lead_1, lead_2, delay=2e-9):
    """Rising and falling instants at half supply of p1, p1e, p2 and p2e for each period."""
    edges = {net: ([], []) for net in ("p1", "p1e", "p2", "p2e")}
    for start in np.arange(FIRST_EDGE, STOP, PERIOD):
        p2e_fall = start + delay
        p2_fall = p2e_fall + lead_2
        p1_rise = p2_fall + gap_21
        p1e_fall = start + PERIOD / 2 + delay
        p1_fall = p1e_fall + lead_1
        p2_rise = p1_fall + gap_12
        for net, rise, fall in (("p1", p1_rise, p1_fall), ("p1e", p1_rise - 0.2e-9, p1e_fall),
                                ("p2", p2_rise, p2_fall), ("p2e", p2_rise - 0.2e-9, p2e_fall)):
            edges[net][0].append(rise)
            edges[net][1].append(fall)
    return edges


def waveform(time, rises, falls, start_high):
    """Linear edges of EDGE between the rails through the given half-supply instants."""
    points = [(time[0], VDD if start_high else 0.0)]
    events = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    for instant, rising in (event for event in events if event[0] < time[-1] - EDGE):
        points += [(instant - EDGE / 2, 0.0 if rising else VDD), (instant + EDGE / 2, VDD if rising else 0.0)]
    points.append((time[-1], points[-1][1]))
    return np.interp(time, *zip(*points))


def bump(time, centre, height):
    return height * np.clip(1 - np.abs(time - centre) / 1e-9, 0, None)


def write_record(folder, gap_12=3e-9, gap_21=4e-9, lead_1=1.5e-9, lead_2=2e-9, bumps=(), supply_drift=0.0,
                 stop=STOP):
    """A wrdata file of the bench's columns. bumps holds (net, instant, volts) added to a net."""
    time = np.arange(0, stop, STEP)
    edges = phase_edges(gap_12, gap_21, lead_1, lead_2)
    columns = {"v(vdd)": np.minimum(time / 1e-6, 1) * VDD + supply_drift * time / stop,
               "v(clk)": VDD * (np.mod(time - FIRST_EDGE, PERIOD) < PERIOD / 2)}
    for net in ("p1", "p1e", "p2", "p2e"):
        rises, falls = edges[net]
        true = waveform(time, rises, falls, start_high=net.startswith("p2"))
        columns[f"v({net})"] = true
        columns[f"v({net}b)"] = VDD - true
    for net, instant, volts in bumps:
        columns[f"v({net})"] = columns[f"v({net})"] + bump(time, instant, volts)
    ordered = ["v(vdd)", "v(clk)", *(f"v({net})" for net in NETS)]
    lines = [" ".join(["time", *ordered])]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(time, *(columns[name] for name in ordered))]
    (Path(folder) / "clkgen.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    code, figures, _ = run_script(SCRIPT, folder=folder)
    return code, figures


def test_known_timing(tmp_path):
    print("Non-overlap 3 and 4 ns, early leads 1.5 and 2 ns")
    write_record(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["nonoverlap_12_ns"] - 3) < 0.02 and abs(figures["nonoverlap_21_ns"] - 4) < 0.02
    assert abs(figures["nonoverlap_ns"] - 3) < 0.02
    assert abs(figures["early_lead_1_ns"] - 1.5) < 0.02 and abs(figures["early_lead_2_ns"] - 2) < 0.02
    assert abs(figures["early_lead_ns"] - 1.5) < 0.02
    print("Settling window of phase 1 is 100 - 2 - 4 ns, of phase 2 is 100 - 1.5 - 3 ns")
    assert abs(figures["settle_window_ns"] - 94) < 0.02
    assert abs(figures["edge_ns"] - 0.32) < 0.02
    assert figures["complement_skew_ns"] < 0.02
    assert abs(figures["low_level_mv"]) < 0.1 and abs(figures["high_level_drop_mv"]) < 0.1


def test_worst_non_overlap_and_lead_in_both_orders(tmp_path):
    print("The shorter non-overlap and lead on phase 2, then on phase 1")
    write_record(tmp_path, gap_12=5e-9, gap_21=2.5e-9, lead_1=2.5e-9, lead_2=1.2e-9)
    code, first = run(tmp_path)
    write_record(tmp_path, gap_12=2.5e-9, gap_21=5e-9, lead_1=1.2e-9, lead_2=2.5e-9)
    code_again, second = run(tmp_path)
    assert code == 0 and code_again == 0
    for figures in (first, second):
        assert abs(figures["nonoverlap_ns"] - 2.5) < 0.02
        assert abs(figures["early_lead_ns"] - 1.2) < 0.02


def test_overlap_reads_negative(tmp_path):
    print("p2 rising 1 ns before p1 falls")
    write_record(tmp_path, gap_12=-1e-9)
    code, figures = run(tmp_path)
    assert code == 0 and abs(figures["nonoverlap_ns"] + 1) < 0.02


def test_late_early_phase_reads_negative(tmp_path):
    print("p2e falling 0.5 ns after p2")
    write_record(tmp_path, lead_2=-0.5e-9)
    code, figures = run(tmp_path)
    assert code == 0 and abs(figures["early_lead_ns"] + 0.5) < 0.02


def test_levels_worst_in_both_orders(tmp_path):
    print("A 25 mV kick on low p2e and 10 mV on low p1, then the reverse, and 40 mV dips on high p1b and p2")
    kicks = [("p2e", 2.15e-6, 0.025), ("p1", 2.25e-6, 0.010), ("p1b", 2.25e-6, -0.040), ("p2", 2.25e-6, -0.020)]
    write_record(tmp_path, bumps=kicks)
    code, first = run(tmp_path)
    swapped = [("p2e", 2.15e-6, 0.010), ("p1", 2.25e-6, 0.025), ("p1b", 2.25e-6, -0.020), ("p2", 2.25e-6, -0.040)]
    write_record(tmp_path, bumps=swapped)
    code_again, second = run(tmp_path)
    assert code == 0 and code_again == 0
    for figures in (first, second):
        assert abs(figures["low_level_mv"] - 25) < 0.5
        assert abs(figures["high_level_drop_mv"] - 40) < 0.5


def test_kick_before_the_window_is_ignored(tmp_path):
    print("A 200 mV kick on p1 during the start-up at 1.5 us")
    write_record(tmp_path, bumps=[("p1", 1.55e-6, 0.2)])
    code, figures = run(tmp_path)
    assert code == 0 and figures["low_level_mv"] < 0.1


def test_moving_supply_fails(tmp_path):
    print("Supply still rising by 10 mV over the record")
    write_record(tmp_path, supply_drift=0.01)
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_short_record_fails(tmp_path):
    print("Record ending at 3 us, five periods after the start of the window")
    write_record(tmp_path, stop=3e-6)
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_stuck_phase_fails(tmp_path):
    print("p2e held low")
    write_record(tmp_path)
    path = tmp_path / "clkgen.txt"
    lines = path.read_text().split("\n")
    names = lines[0].split()
    column = names.index("v(p2e)")
    for number in range(1, len(lines) - 1):
        fields = lines[number].split()
        fields[column] = "0.0"
        lines[number] = " ".join(fields)
    path.write_text("\n".join(lines))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_missing_record_fails(tmp_path):
    print("No record in the run folder")
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_garbled_record_fails(tmp_path):
    print("A record with a line of text in its data")
    write_record(tmp_path)
    path = tmp_path / "clkgen.txt"
    lines = path.read_text().split("\n")
    lines[5000] = "timestep too small"
    path.write_text("\n".join(lines))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_missing_column_fails(tmp_path):
    print("A record without p2eb")
    write_record(tmp_path)
    path = tmp_path / "clkgen.txt"
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().split("\n") if line]
    path.write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path)
    assert code != 0 and not figures
