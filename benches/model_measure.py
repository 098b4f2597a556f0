"""Model against the transistor filter: settled level, 1 % settling time and THD"""

import math
import sys
from pathlib import Path

import numpy as np

from filter_dc_measure import read_record, sampling_instants
from wrdata import RecordError, read_table, report

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from measure import MeasureError, thd_dbc as harmonic_distortion  # noqa: E402

TRANSISTOR_STEP = "model_step.txt"
MODEL_STEP = "model_step_record.txt"
MODEL_TONE = "model_tone_record.txt"
CLOCK, INPUT, OUTPUT = "v(clk)", "v(vin)", "v(vout)"
MODEL_COLUMNS = ["time_s", "vin_v", "v1_v", "vout_v"]
LEVEL_PERIODS = 10
BAND_SHARE = 0.01
MATCH_S = 20e-9
LEAST_STEP_V = 0.1
TONE_HZ = 10e3
TONE_PERIODS = 4
START_READINGS = 500
HARMONICS = 5


def model_record(path, least_rows):
    """Time and columns of a model record: 'time_s vin_v v1_v vout_v', one line a clock period."""
    names, table = read_table(path, least_rows)
    if names != MODEL_COLUMNS:
        raise RecordError(f"{path} has columns {names}, not {MODEL_COLUMNS}")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path} has a time column that does not rise")
    return table[:, 0], table[:, 1], table[:, 3]


def step_time(time, source):
    """The one time where the input crosses the middle of its two levels."""
    low, high = float(np.min(source)), float(np.max(source))
    if high - low < LEAST_STEP_V:
        raise RecordError(f"the input moves only {high - low:.4f} V, so it has no step")
    middle = (low + high) / 2
    above = source > middle
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if len(edges) != 1 or not above[-1]:
        raise RecordError(f"the input crosses its middle {len(edges)} times, not once upward")
    index = edges[0]
    return float(time[index] + (middle - source[index]) * (time[index + 1] - time[index])
                 / (source[index + 1] - source[index]))


def common_instants(first, second):
    """Indices of the instants of two records that lie within MATCH_S of each other, in time order."""
    pairs = []
    for index, moment in enumerate(first):
        nearest = int(np.argmin(np.abs(second - moment)))
        if abs(second[nearest] - moment) <= MATCH_S:
            pairs.append((index, nearest))
    if len(pairs) < LEVEL_PERIODS:
        raise RecordError(f"the records share {len(pairs)} sampling instants, fewer than {LEVEL_PERIODS}")
    return np.array(pairs)


def settled_level(values):
    """Mean of the last LEVEL_PERIODS readings."""
    if len(values) < LEVEL_PERIODS:
        raise RecordError(f"{len(values)} readings, fewer than {LEVEL_PERIODS}")
    return float(np.mean(values[-LEVEL_PERIODS:]))


def settling_time(instants, values, start, level):
    """Time from start to the last exit from a band of BAND_SHARE of the step around level, linear between readings."""
    before = values[instants < start]
    if len(before) == 0:
        raise RecordError("no reading before the input step")
    step = level - before[-1]
    if abs(step) < LEAST_STEP_V:
        raise RecordError(f"the output steps by {step:.4f} V")
    band = BAND_SHARE * abs(step)
    after = instants >= start
    times, deviation = instants[after], values[after] - level
    outside = np.nonzero(np.abs(deviation) > band)[0]
    if len(outside) == 0:
        raise RecordError("the output never leaves the band after the input step")
    last = outside[-1]
    if last + 1 >= len(times):
        raise RecordError(f"the output is {1e3 * deviation[-1]:+.3f} mV from its level at the last reading")
    edge = math.copysign(band, deviation[last])
    share = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - start), step


def thd_dbc(values, periods=TONE_PERIODS, harmonics=HARMONICS):
    """THD in dBc of a record of whole tone periods, from the first harmonics above the fundamental."""
    if len(values) < 4 * periods * (harmonics + 1):
        raise RecordError(f"{len(values)} readings are too few for {harmonics} harmonics of {periods} periods")
    try:
        return harmonic_distortion(values, periods, harmonics + 1)
    except MeasureError as error:
        raise RecordError(str(error)) from None


def tone_window(time, values, clock_hz):
    """The last TONE_PERIODS whole periods of the tone record."""
    count = int(round(TONE_PERIODS * clock_hz / TONE_HZ))
    if len(values) < START_READINGS + count:
        raise RecordError(f"the tone record has {len(values)} readings, fewer than {START_READINGS} of start-up "
                          f"and {count} of its window")
    spacing = np.diff(time[-count:])
    if np.max(np.abs(spacing * clock_hz - 1)) > 1e-3:
        raise RecordError("the tone record's readings are not one clock period apart")
    return values[-count:]


def measure(folder, clock_hz=5e6):
    folder = Path(folder)

    # transistor step, read where the SAR samples
    time, record = read_record(folder / TRANSISTOR_STEP, (CLOCK, INPUT, OUTPUT))
    start = step_time(time, record[INPUT])
    instants = sampling_instants(time, record[CLOCK])
    transistor = np.interp(instants, time, record[OUTPUT])
    source = np.interp(instants, time, record[INPUT])
    print(f"model measure: transistor step, {len(instants)} readings, input step at {start * 1e6:.4f} us")

    # model step on the same instants
    model_time, model_source, model = model_record(folder / MODEL_STEP, LEVEL_PERIODS)
    pairs = common_instants(model_time, instants)
    model_time, model_source, model = model_time[pairs[:, 0]], model_source[pairs[:, 0]], model[pairs[:, 0]]
    instants, transistor, source = instants[pairs[:, 1]], transistor[pairs[:, 1]], source[pairs[:, 1]]
    print(f"model measure: {len(pairs)} shared instants from {instants[0] * 1e6:.3f} to {instants[-1] * 1e6:.3f} us")

    input_step = settled_level(source) - source[0]
    if abs(input_step) < LEAST_STEP_V:
        raise RecordError(f"the transistor input steps by {input_step:.4f} V")
    transistor_level, model_level = settled_level(transistor), settled_level(model)
    transistor_settle, transistor_step = settling_time(instants, transistor, start, transistor_level)
    model_settle, model_step = settling_time(model_time, model, start, model_level)
    print(f"model measure: transistor level {transistor_level:.6f} V, 1 % settling {transistor_settle * 1e6:.3f} us")
    print(f"model measure: model level {model_level:.6f} V, 1 % settling {model_settle * 1e6:.3f} us")

    # model tone
    tone_time, _, tone = model_record(folder / MODEL_TONE, 2)
    window = tone_window(tone_time, tone, clock_hz)
    distortion = thd_dbc(window)
    print(f"model measure: tone of {len(window)} readings, THD {distortion:.2f} dBc")

    return {"level_error_pct": 100 * abs(model_level - transistor_level) / abs(input_step),
            "settle_error_pct": 100 * abs(model_settle - transistor_settle) / transistor_settle,
            "thd_dbc": distortion, "transistor_level_v": transistor_level, "model_level_v": model_level,
            "step_v": input_step, "transistor_settle_us": transistor_settle * 1e6,
            "model_settle_us": model_settle * 1e6}


if __name__ == "__main__":
    sys.exit(report("model_measure", measure))
