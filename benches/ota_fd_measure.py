# Offset and noise of the fully differential OTA from its held operating point

import os
import sys

from fd_common_mode import check_band, held_common_mode, read_operating
from wrdata import RecordError

# bench: (record name, printed figure, figure, least value, most value)
BENCHES = {
    "offset": ("differential_mv", "offset_mv", -100.0, 100.0),
    "noise": ("noise_nv", "noise_nv", 1e-3, 1e6),
}


def measure(bench, folder):
    """The held output common mode less vcm in mV, and the bench's figure where that lies within the band."""
    recorded, figure, least, most = BENCHES[bench]
    label = f"ota_fd_{bench}"
    common_mode = held_common_mode(os.path.join(folder, f"{label}.op"), label, check=False)
    figures = {"output_cm_mv": 1e3 * common_mode}

    # The held common mode is a figure of its own (row fd_ota_output_cm_mismatch), so it is printed even
    # where it lies outside the band. The bench's figure is then refused, because it would describe
    # another operating point.
    try:
        check_band(common_mode, label)
    except RecordError as error:
        print(f"error: {error}, so no {figure} is printed", file=sys.stderr)
        return figures
    value = read_operating(os.path.join(folder, f"{label}.out"), (recorded,))[recorded]
    if not least <= value <= most:
        raise RecordError(f"{label}: {recorded} reads {value:g}, outside {least:g} to {most:g}")
    figures[figure] = value
    return figures


def main(arguments):
    if len(arguments) < 2 or arguments[1] not in BENCHES:
        print(f"ota_fd: error: name the bench, one of {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    if len(arguments) > 2:
        folder = arguments[2]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("ota_fd: error: give the data folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(arguments[1], folder)
    except RecordError as error:
        print(f"ota_fd_{arguments[1]}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
