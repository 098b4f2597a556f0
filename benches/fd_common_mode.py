"""Held output common mode of the fully differential benches"""

import math

from wrdata import RecordError

BAND_V = 0.030


def read_operating(path, names=("common_mode_v", "vcm_v")):
    """Values that a bench printed into path as 'name = value', one a line."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            number_value = float(value)
        except ValueError:
            raise RecordError(f"{path} line {number} is not 'name = value': {line[:60]!r}") from None
        if not equals or not math.isfinite(number_value):
            raise RecordError(f"{path} line {number} does not hold a finite value")
        values[name.strip()] = number_value
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    return values


def held_common_mode(path, label, check=True):
    """Output common mode less vcm, in volts, from an operating record; outside the band it fails if checked."""
    values = read_operating(path)
    error = values["common_mode_v"] - values["vcm_v"]
    print(f"{label}: output common mode {values['common_mode_v']:.4f} V, {1e3 * error:+.2f} mV from vcm")
    if check:
        check_band(error, label)
    return error


def check_band(error, label):
    if not abs(error) <= BAND_V:
        raise RecordError(f"{label}: the output common mode lies {1e3 * error:+.1f} mV from vcm, outside "
                          f"+-{1e3 * BAND_V:.0f} mV, so the bench's operating point is not the filter's")
