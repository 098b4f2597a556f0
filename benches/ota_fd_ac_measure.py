# Gain, unity-gain frequency, phase margin and swing gain of the fully differential OTA

import math
import os
import sys

import numpy as np

from fd_common_mode import BAND_V, check_band, held_common_mode, read_operating
from loop_measure import phase_margin, read_loop
from wrdata import RecordError

PHASES = (1, 2)

# Ends of the swing: outp's side of vcm, the outputs moved in antiphase by SWING_V each
ENDS = {"high": 1, "low": -1}
SWING_V = 0.6
SWING_NAMES = ("common_mode_v", "vcm_v", "outp_v", "outn_v", "loop_real", "loop_imaginary")

# A differential output further than this from 2 SWING_V is not at the end of the swing
SWING_TOLERANCE_V = 0.1


class Refused(Exception):
    """A figure withheld because its records do not show a sound loop at the filter's operating point."""


def held_modes(folder):
    """Held output common mode less vcm of both CMFB phases, in volts."""
    return [held_common_mode(os.path.join(folder, f"ota_fd_ac_phase{phase}.op"), f"ota_fd_ac phase {phase}",
                             check=False) for phase in PHASES]


def measure(folder, modes):
    """Worst gain, crossing and margin over both held CMFB phases; a held common mode outside the band fails."""
    gains, crossings, margins = [], [], []
    for phase, mode in zip(PHASES, modes):
        label = f"ota_fd_ac phase {phase}"
        check_band(mode, label)
        frequency, loop = read_loop(os.path.join(folder, f"ota_fd_ac_phase{phase}.txt"))
        try:
            margin, crossing = phase_margin(frequency, loop)
        except RecordError as error:
            raise RecordError(f"{label}: {error}")
        gain = 20 * math.log10(abs(loop[0]))
        print(f"{label}: gain {gain:.2f} dB at {frequency[0]:.3g} Hz, crosses 0 dB at {crossing / 1e6:.2f} MHz "
              f"with {margin:.2f} degrees of margin")
        gains.append(gain)
        crossings.append(crossing)
        margins.append(margin)
    return {"gain_db": min(gains), "ugf_mhz": min(crossings) / 1e6, "pm_deg": min(margins)}


def swing_points(folder):
    """Label, outputs apart, held common mode less vcm and loop gain at 1 Hz of each end of the swing."""
    points = []
    for phase in PHASES:
        for end, sign in ENDS.items():
            values = read_operating(os.path.join(folder, f"ota_fd_ac_phase{phase}_outp_{end}.out"), SWING_NAMES)
            label = f"ota_fd_ac phase {phase} outp {end}"
            apart = values["outp_v"] - values["outn_v"]
            mode = values["common_mode_v"] - values["vcm_v"]
            loop = complex(values["loop_real"], values["loop_imaginary"])
            gain = 20 * math.log10(abs(loop)) if loop else -math.inf
            print(f"{label}: outputs {apart:+.4f} V apart, common mode {1e3 * mode:+.2f} mV from vcm, "
                  f"loop gain {gain:.2f} dB at 1 Hz")
            points.append((label, sign * 2 * SWING_V, apart, mode, loop))
    return points


def swing_gain(points):
    """Worst loop gain at the ends of the swing, refused where an end is off its operating point or not a sound loop."""
    gains = []
    for label, wanted, apart, mode, loop in points:
        if not abs(apart - wanted) <= SWING_TOLERANCE_V:
            raise Refused(f"{label}: the outputs lie {apart:+.3f} V apart, not {wanted:+.1f} V")
        if not abs(mode) <= BAND_V:
            raise Refused(f"{label}: the held output common mode lies {1e3 * mode:+.1f} mV from vcm, outside "
                          f"+-{1e3 * BAND_V:.0f} mV")
        if not loop.real > 0:
            raise Refused(f"{label}: the loop gain at 1 Hz is {loop:.4g}, not positive")
        gains.append((20 * math.log10(abs(loop)), label))
    gain, label = min(gains)
    print(f"ota_fd_ac: lowest swing gain at {label}")
    return gain


def main(arguments):
    if len(arguments) > 1:
        folder = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("ota_fd_ac: error: give the data folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        modes = held_modes(folder)
    except RecordError as error:
        print(f"ota_fd_ac: error: {error}", file=sys.stderr)
        return 1
    worst = max(modes, key=abs)

    # The held common mode is a figure of its own (row fd_ota_output_cm), so it is printed even where it lies
    # outside the band. The loop figures are then refused, because they would describe another operating point.
    if abs(worst) > BAND_V:
        print(f"ota_fd_ac: error: the held output common mode lies {1e3 * worst:+.1f} mV from vcm, outside "
              f"+-{1e3 * BAND_V:.0f} mV, so no loop figure is printed", file=sys.stderr)
        print(f"output_cm_mv = {1e3 * worst:.4f}")
        return 0
    try:
        figures = measure(folder, modes)
        points = swing_points(folder)
    except RecordError as error:
        print(f"ota_fd_ac: error: {error}", file=sys.stderr)
        return 1
    print(f"output_cm_mv = {1e3 * worst:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # The swing figure alone is refused where an end of the swing is off its operating point or not a sound loop.
    try:
        gain = swing_gain(points)
    except Refused as error:
        print(f"ota_fd_ac: error: {error}, so no swing figure is printed", file=sys.stderr)
        return 0
    print(f"swing_gain_db = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
