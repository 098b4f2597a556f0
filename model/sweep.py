"""Biquad model long records"""

import argparse
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "filter"))

from measure import (MeasureError, harmonic_amplitudes, read_record,  # noqa: E402
                     spectrum_dbc, thd_dbc, tone_phasor)
from charge_model import POLE_HZ, responses  # noqa: E402
from unit_counts import DESIGN  # noqa: E402

CLOCK_HZ = 5e6
VCM = 1.5
START_PERIODS = 300
RESPONSE_TONES = 30
RESPONSE_LOW_HZ = 1e3
RESPONSE_HIGH_HZ = 2.5e6
RESPONSE_VPP = 0.3
RESPONSE_SAMPLES = 2000
THD_SAMPLES = 5000
THD_HZ = 10e3
THD_VPP = 1.0
THD_AMPLITUDES_VPP = (0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)
THD_FREQUENCIES_HZ = (1e3, 2e3, 5e3, 10e3, 20e3, 30e3)
HARMONICS = 6
MAXIMUM_JOBS = 2


def response_tone(target_hz):
    """(frequency, samples, cycles) of a coherent tone near target_hz, kept below half the clock."""
    cycles = max(1, math.ceil(target_hz * RESPONSE_SAMPLES / CLOCK_HZ))
    samples = max(2, round(cycles * CLOCK_HZ / target_hz))
    if 2 * cycles >= samples:
        samples = 2 * cycles + 1
    return cycles * CLOCK_HZ / samples, samples, cycles


def distortion_tone(frequency_hz):
    """(samples, cycles) that hold whole periods of frequency_hz exactly, at least THD_SAMPLES long."""
    ratio = Fraction(frequency_hz / CLOCK_HZ).limit_denominator(10 ** 6)
    if ratio * CLOCK_HZ != Fraction(frequency_hz).limit_denominator(10 ** 6):
        raise MeasureError(f"{frequency_hz} Hz is not a whole fraction of the clock")
    scale = math.ceil(THD_SAMPLES / ratio.denominator)
    return ratio.denominator * scale, ratio.numerator * scale


def butterworth_z_db(frequency_hz, pole_hz=POLE_HZ, clock_hz=CLOCK_HZ):
    """Magnitude of the bilinear-mapped Butterworth with its pole pre-warped to pole_hz."""
    warped = math.tan(math.pi * frequency_hz / clock_hz) / math.tan(math.pi * pole_hz / clock_hz)
    return -10 * math.log10(1 + warped ** 4)


class Runner:
    def __init__(self, parameters, out):
        self.parameters = Path(parameters).resolve()
        self.records = out / "records"
        self.records.mkdir(parents=True, exist_ok=True)
        self.build = out / "harness_edges.vvp"
        sources = [str(ROOT / "model" / "biquad.sv"), str(ROOT / "model" / "harness.sv")]
        # The edge-only build skips the waveform between edges, which the SAR's samples never read
        subprocess.run(["iverilog", "-g2012", "-Pharness.OUTPUT_STEP_NS=0", "-o", str(self.build)] + sources,
                       check=True)

    def run(self, name, plusargs):
        record = self.records / f"{name}.txt"
        command = ["vvp", "-n", str(self.build), f"+parameters={self.parameters}",
                   f"+record={record}", f"+vcm={VCM}"] + plusargs
        started = time.monotonic()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        seconds = time.monotonic() - started
        if done.returncode != 0:
            raise MeasureError(f"{name}: vvp exited with {done.returncode}: {done.stdout[-500:]} {done.stderr[-500:]}")
        return read_record(record), seconds

    def tone(self, name, frequency_hz, vpp, samples):
        record, _ = self.run(name, ["+stimulus=sine", f"+amplitude={vpp / 2}", f"+frequency_hz={frequency_hz!r}",
                                    f"+periods={START_PERIODS + samples}"])
        return {column: values[START_PERIODS:] for column, values in record.items()}


def measure_response(runner, pool):
    targets = np.geomspace(RESPONSE_LOW_HZ, RESPONSE_HIGH_HZ, RESPONSE_TONES)
    tones = [response_tone(target) for target in targets]
    print(f"sweep: frequency response, {len(tones)} tones of {RESPONSE_VPP} Vpp")
    jobs = [pool.submit(runner.tone, f"response_{i:02d}", frequency, RESPONSE_VPP, samples)
            for i, (frequency, samples, _) in enumerate(tones)]
    rows = []
    for (frequency, samples, cycles), job in zip(tones, jobs):
        record = job.result()
        gain = tone_phasor(record["vout_v"], cycles) / tone_phasor(record["vin_v"], cycles)
        reference = responses(DESIGN, [frequency])["vout"][0]
        rows.append((frequency, 20 * math.log10(abs(gain)), math.degrees(np.angle(gain)),
                     20 * math.log10(abs(reference)), butterworth_z_db(frequency)))
        print(f"sweep: {frequency / 1e3:10.3f} kHz over {samples} samples, {rows[-1][1]:+.4f} dB")
    return rows


def measure_distortion(runner, pool):
    cases = [("amplitude", vpp, THD_HZ) for vpp in THD_AMPLITUDES_VPP]
    cases += [("frequency", THD_VPP, frequency) for frequency in THD_FREQUENCIES_HZ if frequency != THD_HZ]
    print(f"sweep: distortion, {len(cases)} records, harmonics 2 to {HARMONICS}")
    jobs = []
    for i, (kind, vpp, frequency) in enumerate(cases):
        samples, cycles = distortion_tone(frequency)
        jobs.append((kind, vpp, frequency, samples, cycles,
                     pool.submit(runner.tone, f"thd_{i:02d}", frequency, vpp, samples)))
    rows = []
    for kind, vpp, frequency, samples, cycles, job in jobs:
        record = job.result()
        vout = record["vout_v"]
        amplitudes = harmonic_amplitudes(vout, cycles, HARMONICS)
        rows.append({"kind": kind, "vpp": vpp, "frequency": frequency, "samples": samples, "cycles": cycles,
                     "thd": thd_dbc(vout, cycles, HARMONICS), "output_vpp": 2 * amplitudes[0],
                     "harmonics_dbc": 20 * np.log10(np.maximum(amplitudes[1:] / amplitudes[0], 1e-15)),
                     "spectrum": spectrum_dbc(vout, cycles)})
        print(f"sweep: {vpp:.1f} Vpp at {frequency / 1e3:g} kHz over {samples} samples, THD {rows[-1]['thd']:.2f} dBc")
    return rows


def plot_response(rows, path, source):
    frequency = np.array([row[0] for row in rows])
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.set_title(f"Model, {source}, {RESPONSE_VPP:g} Vpp", fontsize=10)
    axis.semilogx(frequency, [row[4] for row in rows], "k-", label="Butterworth, bilinear z-domain")
    axis.semilogx(frequency, [row[3] for row in rows], "C1--", label="charge model, ideal OTAs")
    axis.semilogx(frequency, [row[1] for row in rows], "C0o", markersize=4, label="real-number model")
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain at the SAR's samples (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_distortion(rows, path, source):
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 4.0), dpi=100, sharey=True)
    figure.suptitle(f"Model, {source}", fontsize=10)
    amplitude = sorted((row["vpp"], row["thd"]) for row in rows if row["frequency"] == THD_HZ)
    frequency = sorted((row["frequency"], row["thd"]) for row in rows if row["vpp"] == THD_VPP)
    left.plot(*zip(*amplitude), "C0o-", markersize=4)
    left.set_xlabel(f"input (Vpp) at {THD_HZ / 1e3:g} kHz")
    left.set_ylabel(f"THD, harmonics 2 to {HARMONICS} (dBc)")
    right.semilogx(*zip(*frequency), "C0o-", markersize=4)
    right.set_xlabel(f"frequency (Hz) at {THD_VPP:g} Vpp")
    for axis in (left, right):
        axis.axhline(-70, color="k", linestyle=":", linewidth=1)
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_spectrum(row, path, source):
    bins = np.arange(len(row["spectrum"])) * CLOCK_HZ / row["samples"]
    shown = bins <= (HARMONICS + 3) * row["frequency"]
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.plot(bins[shown] / 1e3, np.maximum(row["spectrum"][shown], -200), "C0-", linewidth=1)
    axis.set_ylim(-200, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("vout at the SAR's samples (dBc)")
    axis.set_title(f"Model, {source}, {row['vpp']:g} Vpp, {row['frequency'] / 1e3:g} kHz, THD {row['thd']:.1f} dBc",
                   fontsize=10)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def bench_figure(text, name, path):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if not found:
        raise MeasureError(f"{path}: no {name} figure")
    value = float(found[-1])
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{path}: {name} reads {found[-1]}")
    return value


def benchmark(bench_log):
    """One line: the model's and the transistor filter's run time on the model bench's own step record."""
    path = Path(bench_log)
    try:
        text = path.read_text(errors="replace")
        transistor = bench_figure(text, "transistor_step_s", path)
        model = bench_figure(text, "model_step_s", path)
    except (OSError, ValueError, MeasureError) as error:
        print(f"benchmark: not measured, {error}")
        return False
    print(f"benchmark: the step record of the model bench ({path}) took {transistor:.1f} s of ngspice analysis on "
          f"the transistor filter and {model:.2f} s of vvp on the model, {transistor / model:.0f} times as long")
    return True


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", required=True, help="the model's parameter file")
    parser.add_argument("--bench-log", required=True, help="the model bench's log at the same corner")
    parser.add_argument("--out", required=True, help="folder for the plots and the records")
    parser.add_argument("--label", help="what the parameters stand for in the plots' titles, such as a corner")
    parser.add_argument("--jobs", type=int, default=MAXIMUM_JOBS, help=f"parallel runs, at most {MAXIMUM_JOBS}")
    options = parser.parse_args(arguments)
    if not 1 <= options.jobs <= MAXIMUM_JOBS:
        parser.error(f"--jobs must be 1 to {MAXIMUM_JOBS}")
    if not Path(options.parameters).is_file():
        parser.error(f"{options.parameters}: parameter file not found")
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    started = time.monotonic()
    print(f"sweep: compiling the harness into {out}")
    runner = Runner(options.parameters, out)
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        response = measure_response(runner, pool)
        distortion = measure_distortion(runner, pool)

    # Response table for the datasheet
    with open(out / "response.csv", "w") as handle:
        handle.write("frequency_hz,model_db,butterworth_db,charge_model_db\n")
        for frequency, gain, _, charge, butterworth in response:
            handle.write(f"{frequency!r},{gain:.6f},{butterworth:.6f},{charge:.6f}\n")

    # Plots
    source = options.label or Path(options.parameters).name
    plot_response(response, out / "response.png", source)
    plot_distortion(distortion, out / "thd.png", source)
    main_tone = next(row for row in distortion if row["vpp"] == THD_VPP and row["frequency"] == THD_HZ)
    plot_spectrum(main_tone, out / "spectrum.png", source)
    print(f"sweep: wrote response.png, thd.png and spectrum.png into {out}")

    # Table
    print(f"\nFrequency response of the model from {options.parameters}, {RESPONSE_VPP} Vpp, at the SAR's samples")
    print(f"{'tone kHz':>10} {'model dB':>9} {'phase deg':>10} {'charge dB':>10} {'model-charge':>13} "
          f"{'Butterworth z dB':>17}")
    for frequency, gain, phase, charge, butterworth in response:
        print(f"{frequency / 1e3:>10.3f} {gain:>9.4f} {phase:>10.2f} {charge:>10.4f} {gain - charge:>13.4f} "
              f"{butterworth:>17.4f}")
    print(f"\nDistortion of the model, harmonics 2 to {HARMONICS}, vout at the SAR's samples")
    print(f"{'input Vpp':>9} {'tone kHz':>9} {'samples':>8} {'output Vpp':>11} {'THD dBc':>8}  "
          + " ".join(f"{'H' + str(order) + ' dBc':>8}" for order in range(2, HARMONICS + 1)))
    for row in sorted(distortion, key=lambda item: (item["kind"], item["frequency"], item["vpp"])):
        print(f"{row['vpp']:>9.2f} {row['frequency'] / 1e3:>9g} {row['samples']:>8} {row['output_vpp']:>11.5f} "
              f"{row['thd']:>8.2f}  " + " ".join(f"{value:>8.2f}" for value in row["harmonics_dbc"]))
    print(f"\nthd_dbc = {main_tone['thd']:.2f} (model, {THD_VPP:g} Vpp at {THD_HZ / 1e3:g} kHz)")

    measured = benchmark(options.bench_log)
    print(f"sweep: {time.monotonic() - started:.1f} s")
    return 0 if measured else 1


if __name__ == "__main__":
    sys.exit(main())
