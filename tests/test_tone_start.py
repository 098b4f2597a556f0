"""Start state and window of the fully differential tone bench, on the charge model"""

import re
from pathlib import Path

import filter_fd_tone_measure
import tone_start

DECK = Path(__file__).resolve().parent.parent / "benches" / "filter_fd_tone.sp"


def deck_parameters():
    line = next(line for line in DECK.read_text().split("\n") if line.startswith(".param"))
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+.\deE]+)", line)}


def test_deck_starts_at_the_steady_state():
    wanted = tone_start.start_state()
    typed = deck_parameters()
    print(f"charge model {wanted}, deck v1_start {typed['v1_start']}, vout_start {typed['vout_start']}")
    assert abs(typed["v1_start"] - wanted["v1"]) < 1e-6
    assert abs(typed["vout_start"] - wanted["vout"]) < 1e-6


def test_window_from_the_start_state_reads_the_steady_gain():
    shifts = tone_start.window_shifts_db(tone_start.start_state())
    print(f"gain shifts from the start state: {shifts} dB")
    assert max(map(abs, shifts)) < tone_start.SHIFT_LIMIT_DB


def test_window_from_discharged_arrays_misses():
    shifts = tone_start.window_shifts_db(None)
    print(f"gain shifts from discharged arrays: {shifts} dB")
    assert max(map(abs, shifts)) > 0.1


def test_start_three_percent_off_stays_small():
    start = {name: 1.03 * value for name, value in tone_start.start_state().items()}
    shifts = tone_start.window_shifts_db(start)
    print(f"gain shifts from a start 3 % large: {shifts} dB")
    assert max(map(abs, shifts)) < 0.01


def test_measurement_window_is_the_modelled_one():
    assert filter_fd_tone_measure.WINDOW_START_S == tone_start.WINDOW_START_S
