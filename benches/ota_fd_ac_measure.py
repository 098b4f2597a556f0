# Gain, unity-gain frequency and phase margin of the fully differential OTA

import math
import os
import sys

import numpy as np

from fd_common_mode import BAND_V, check_band, held_common_mode
from loop_measure import phase_margin, read_loop
from wrdata import RecordError

PHASES = (1, 2)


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
    except RecordError as error:
        print(f"ota_fd_ac: error: {error}", file=sys.stderr)
        return 1
    print(f"output_cm_mv = {1e3 * worst:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
