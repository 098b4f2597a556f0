# Differential settling and common-mode step of the fully differential settle bench

import os
import sys

import numpy as np

from fd_common_mode import check_band
from settle_measure import crossings, held_phases
from wrdata import RecordError, read_table

# 0.1 % of the 2 V differential step; each side's 1 V step to 0.1 % would be the same 1 mV a side
BAND_V = 2e-3
FINAL_GUARD_S = 10e-9
FINAL_AVERAGE_S = 20e-9
INITIAL_WINDOW_S = (20e-9, 10e-9)
STEP_RANGE_V = (1.8, 2.2)

# common-mode step: band of the recovery, guard before the phase ends, bench clock period, least kick
COMMON_BAND_V = 1e-3
COMMON_GUARD_S = 5e-9
CLOCK_PERIOD_S = 200e-9
COMMON_KICK_MIN_V = 0.02
DATA_FILE = "settle_fd.txt"
COLUMNS = 6


def read_waveforms(path):
    """Time, gate, both outputs, vcm and the common-mode step source from the bench's wrdata file."""
    names, data = read_table(path, 100)
    if names[:1] != ["time"] or len(names) != COLUMNS:
        raise RecordError(f"{path} does not start with the header 'time gate outp outn vcm step'")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path} has time running backwards")
    return tuple(data[:, column] for column in range(COLUMNS))


def settling(time, output, start, end):
    """Time from start to the differential output's last exit from the band, and the step in volts."""
    final_window = (time >= end - FINAL_GUARD_S - FINAL_AVERAGE_S) & (time <= end - FINAL_GUARD_S)
    initial_window = (time >= start - INITIAL_WINDOW_S[0]) & (time <= start - INITIAL_WINDOW_S[1])
    if np.count_nonzero(final_window) < 2 or np.count_nonzero(initial_window) < 2:
        raise RecordError(f"too few points around the phase from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    final = float(np.mean(output[final_window]))
    step = final - float(np.mean(output[initial_window]))

    # last sample outside the band, then where it crosses back in
    indices = np.nonzero((time >= start) & (time <= end - FINAL_GUARD_S))[0]
    error = np.abs(output[indices] - final)
    outside = np.nonzero(error > BAND_V)[0]
    if len(outside) == 0:
        return 0.0, step
    last = outside[-1]
    if last + 1 >= len(indices):
        return time[indices[last]] - start, step
    before, after = indices[last], indices[last + 1]
    share = (error[last] - BAND_V) / (error[last] - error[last + 1])
    return time[before] + share * (time[after] - time[before]) - start, step


def held_common_mode(time, common, vcm, end):
    """Output common mode less vcm over the end of a held phase."""
    window = (time >= end - FINAL_GUARD_S - FINAL_AVERAGE_S) & (time <= end - FINAL_GUARD_S)
    return float(np.mean(common[window] - vcm[window]))


def common_mode_step(time, gate, common, step):
    """Overshoot in percent of the kick, and the time from the step to the last exit from the band.

    The common mode moves by a few mV within each clocked phase (refresh and switch charge), so the
    kick is taken against the same moment one clock period earlier.
    """
    low, high = float(np.min(step)), float(np.max(step))
    if high - low < 0.5:
        raise RecordError(f"the common-mode step source moves only {high - low:.3f} V")
    rising, _ = crossings(time, step, (low + high) / 2)
    if len(rising) != 1:
        raise RecordError(f"found {len(rising)} common-mode steps, the bench makes one")
    moment = rising[0]
    gate_rising, _ = crossings(time, gate, (float(np.min(gate)) + float(np.max(gate))) / 2)
    later = [edge for edge in gate_rising if edge > moment]
    if not later:
        raise RecordError("the record ends before the phase of the common-mode step")
    end = later[0] - COMMON_GUARD_S
    if moment - CLOCK_PERIOD_S < time[0]:
        raise RecordError("the record holds no clock period before the common-mode step")

    window = (time >= moment) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise RecordError("too few points after the common-mode step")
    times = time[window]
    excursion = common[window] - np.interp(times - CLOCK_PERIOD_S, time, common)
    peak = int(np.argmax(np.abs(excursion)))
    kick = float(excursion[peak])
    if abs(kick) < COMMON_KICK_MIN_V:
        raise RecordError(f"the common-mode step moves the outputs by only {1e3 * kick:.1f} mV")
    overshoot = max(0.0, float(np.max(-np.sign(kick) * excursion[peak:])))

    # last sample outside the band; a loop still outside at the phase's end reads the whole phase
    outside = np.nonzero(np.abs(excursion) > COMMON_BAND_V)[0]
    if len(outside) == 0:
        recovery = 0.0
    elif outside[-1] + 1 >= len(times):
        recovery = end + COMMON_GUARD_S - moment
    else:
        last = outside[-1]
        error = np.abs(excursion)
        share = (error[last] - COMMON_BAND_V) / (error[last] - error[last + 1])
        recovery = times[last] + share * (times[last + 1] - times[last]) - moment
    print(f"settle_fd: common-mode step at {moment * 1e9:.1f} ns kicks the outputs by {1e3 * kick:+.1f} mV, "
          f"overshoots by {1e3 * overshoot:.2f} mV, back within {1e3 * COMMON_BAND_V:g} mV after "
          f"{recovery * 1e9:.2f} ns of the phase's {(end + COMMON_GUARD_S - moment) * 1e9:.1f} ns")
    return 100 * overshoot / abs(kick), recovery


def worst(rise_s, fall_s):
    return max(rise_s, fall_s)


def measure(path):
    time, gate, outp, outn, vcm, step = read_waveforms(path)
    print(f"settle_fd: read {len(time)} points up to {time[-1] * 1e9:.1f} ns from {path}")
    differential = outp - outn
    common = (outp + outn) / 2

    phases = held_phases(time, gate)
    if len(phases) != 2:
        raise RecordError(f"found {len(phases)} held integration phases, the bench makes two")
    results, modes = {}, []
    for start, end in phases:
        settle_s, size = settling(time, differential, start, end)
        direction = "rise" if size > 0 else "fall"
        error = held_common_mode(time, common, vcm, end)
        print(f"settle_fd: phase from {start * 1e9:.1f} to {end * 1e9:.1f} ns, differential {direction} of "
              f"{abs(size):.4f} V, last exit from the band after {settle_s * 1e9:.2f} ns, output common mode "
              f"{1e3 * error:+.2f} mV from vcm")
        check_band(error, f"settle_fd {direction}")
        if not STEP_RANGE_V[0] <= abs(size) <= STEP_RANGE_V[1]:
            raise RecordError(f"the {direction} step is {abs(size):.4f} V, not the bench's 2 V differential")
        if direction in results:
            raise RecordError(f"both held phases step the same way ({direction})")
        results[direction] = settle_s
        modes.append(error)

    overshoot, recovery = common_mode_step(time, gate, common, step)
    return {
        "settle_rise_ns": 1e9 * results["rise"],
        "settle_fall_ns": 1e9 * results["fall"],
        "settle_ns": 1e9 * worst(results["rise"], results["fall"]),
        "output_cm_mv": 1e3 * max(modes, key=abs),
        "cm_overshoot_pct": overshoot,
        "cm_recovery_ns": 1e9 * recovery,
    }


def main(arguments):
    if len(arguments) > 1:
        path = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], DATA_FILE)
    else:
        print("settle_fd: error: give the data file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(path)
    except RecordError as error:
        print(f"settle_fd: error: {error}", file=sys.stderr)
        return 1

    # figures only once every step is measured
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
