"""Model record measurements"""

import math
import re
from pathlib import Path

import numpy as np

COLUMNS = ("time_s", "vin_v", "v1_v", "vout_v")
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\)\s*=\s*(\S+)")


class MeasureError(ValueError):
    pass


def read_record(path):
    """Columns of a harness record, one sample a clock period, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: record not found")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(COLUMNS):
        raise MeasureError(f"{path}: first line is not '{' '.join(COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: unreadable number in '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: value is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: sample times do not rise")
    return {name: data[:, i] for i, name in enumerate(COLUMNS)}


def _checked(samples, cycles, highest):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise MeasureError("samples must be one record")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("samples hold a value that is not finite")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a whole number of at least 1, not {cycles}")
    if len(samples) <= 2 * highest * cycles:
        raise MeasureError(f"{len(samples)} samples are too few for bin {highest * int(cycles)} below half the rate")
    return samples


def tone_phasor(samples, cycles):
    """Complex peak amplitude of the tone that makes cycles whole periods over the samples."""
    samples = _checked(samples, cycles, 1)
    count = len(samples)
    return 2.0 / count * np.sum(samples * np.exp(-2j * math.pi * int(cycles) * np.arange(count) / count))


def harmonic_amplitudes(samples, cycles, harmonics=5):
    """Peak amplitudes of the fundamental and its harmonics up to the given order."""
    samples = _checked(samples, cycles, harmonics)
    spectrum = np.fft.rfft(samples) * 2.0 / len(samples)
    return np.abs(spectrum[[order * int(cycles) for order in range(1, harmonics + 1)]])


def thd_dbc(samples, cycles, harmonics=5):
    """Total harmonic distortion from the second to the given harmonic, in dB below the fundamental."""
    amplitudes = harmonic_amplitudes(samples, cycles, harmonics)
    spectrum = np.abs(np.fft.rfft(np.asarray(samples, dtype=float) - np.mean(samples))) * 2.0 / len(samples)
    if amplitudes[0] <= 0 or amplitudes[0] < 0.5 * np.max(spectrum[1:]):
        raise MeasureError("the record's largest line is not the tone")
    return 10 * math.log10(np.sum(amplitudes[1:] ** 2) / amplitudes[0] ** 2)


def spectrum_dbc(samples, cycles):
    """Every bin of the record in dB against the fundamental, with the record's mean taken out."""
    samples = _checked(samples, cycles, 1)
    magnitude = np.abs(np.fft.rfft(samples - np.mean(samples)))
    fundamental = magnitude[int(cycles)]
    if fundamental <= 0:
        raise MeasureError("the record holds no fundamental")
    return 20 * np.log10(np.maximum(magnitude / fundamental, 1e-15))


def analysis_seconds(log_path):
    """ngspice's last reported analysis time in a log."""
    path = Path(log_path)
    if not path.is_file():
        raise MeasureError(f"{path}: ngspice log not found")
    found = ANALYSIS_TIME.findall(path.read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{path}: no 'Total analysis time (seconds)' line")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise MeasureError(f"{path}: unreadable time '{found[-1]}'") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise MeasureError(f"{path}: time {found[-1]} out of range")
    return seconds