# Gain, unity-gain frequency and phase margin of the fully differential OTA

import math
import os
import sys

import numpy as np

from fd_common_mode import held_common_mode
from loop_measure import phase_margin, read_loop
from wrdata import RecordError

PHASES = (1, 2)


def measure(folder):
    """Worst gain, crossing and margin over both held CMFB phases, and the worst held common mode."""
    gains, crossings, margins, modes = [], [], [], []
    for phase in PHASES:
        label = f"ota_fd_ac phase {phase}"
        modes.append(held_common_mode(os.path.join(folder, f"ota_fd_ac_phase{phase}.op"), label))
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
    return {
        "gain_db": min(gains),
        "ugf_mhz": min(crossings) / 1e6,
        "pm_deg": min(margins),
        "output_cm_mv": 1e3 * max(modes, key=abs),
    }


def main(arguments):
    if len(arguments) > 1:
        folder = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("ota_fd_ac: error: give the data folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except RecordError as error:
        print(f"ota_fd_ac: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
