"""Datasheet plots"""

import argparse
import re
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

from wrdata import RecordError, read_table  # noqa: E402
import model_measure  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
SIZE_INCHES = (6.4, 4.0)
DPI = 100
TONE_LINE = re.compile(r"^\s*(\d+) kHz: gain (-?\d+\.\d+) dB")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


def ota_loop(spec_folder, out):
    """Loop gain and phase of ota_ac at each corner."""
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES)
    for corner in CORNERS:
        path = Path(spec_folder) / "ota_ac" / corner / "ota_ac_loop.txt"
        names, table = read_table(path, 3)
        if names != ["frequency", "loop_db", "loop_phase"]:
            raise RecordError(f"{path} has columns {names}")
        frequency, gain, phase = table[:, 0], table[:, 1], np.unwrap(np.radians(table[:, 2]))
        gain_axis.semilogx(frequency, gain, color=COLOURS[corner], label=corner)
        phase_axis.semilogx(frequency, np.degrees(phase), color=COLOURS[corner])
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.legend(fontsize=8)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(1e3, 1e9)
    gain_axis.grid(True, which="both", linewidth=0.3)
    phase_axis.grid(True, which="both", linewidth=0.3)
    save(figure, Path(out) / "ota_loop.png")


def transistor_tones(spec_folder, corner):
    """The three tones' gains that filter_tone's measurement printed at a corner."""
    path = Path(spec_folder) / "filter_tone" / corner / "post.log"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    tones = [(1e3 * float(match.group(1)), float(match.group(2)))
             for match in map(TONE_LINE.match, path.read_text().splitlines()) if match]
    if len(tones) != 3:
        raise RecordError(f"{path} gives {len(tones)} tones, not 3")
    return tones


def response(spec_folder, sweep_folder, out):
    """The model's magnitude at each corner with the transistor filter's tones."""
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    reference = None
    for corner in CORNERS:
        path = Path(sweep_folder) / corner / "response.csv"
        table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
        if table.shape[1] < 3 or len(table) < 10:
            raise RecordError(f"{path} holds {table.shape}, not a response")
        axis.semilogx(table[:, 0], table[:, 1], color=COLOURS[corner], linewidth=1, label=f"model {corner}")
        reference = table
        tones = np.array(transistor_tones(spec_folder, corner))
        axis.plot(tones[:, 0], tones[:, 1], "o", color=COLOURS[corner], markersize=4)
    axis.semilogx(reference[:, 0], reference[:, 2], "--", color="black", linewidth=0.8, label="Butterworth")
    axis.plot([], [], "o", color="grey", markersize=4, label="transistors (filter_tone)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-80, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, Path(out) / "response.png")


def step(spec_folder, out, corner="tt"):
    """The transistor filter's step and the model's, read where the SAR samples vout."""
    folder = Path(spec_folder) / "model" / corner
    time, record = model_measure.read_record(folder / model_measure.TRANSISTOR_STEP,
                                             (model_measure.CLOCK, model_measure.OUTPUT))
    instants = model_measure.sampling_instants(time, record[model_measure.CLOCK])
    model_time, _, model = model_measure.model_record(folder / model_measure.MODEL_STEP, 10)
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    axis.plot(time * 1e6, record[model_measure.OUTPUT], color="lightgrey", linewidth=0.6, label="transistors, vout")
    axis.plot(instants * 1e6, np.interp(instants, time, record[model_measure.OUTPUT]), "o", color="tab:blue",
              markersize=3, label="transistors, SAR samples")
    axis.plot(model_time * 1e6, model, "x", color="tab:red", markersize=4, label="model, SAR samples")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (V)")
    axis.set_title(f"1 V step of vin at {corner}", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, Path(out) / "step.png")


def distortion(sweep_folder, out, corner="tt"):
    """The model's THD plots, as model/sweep.py drew them at one corner."""
    for made, name in (("spectrum.png", "thd_spectrum.png"), ("thd.png", "thd.png")):
        source = Path(sweep_folder) / corner / made
        if not source.is_file():
            raise RecordError(f"{source} is missing; make model-sweep draws it")
        shutil.copyfile(source, Path(out) / name)
        print(f"plots: copied {source} to {Path(out) / name}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/biquad/spec", help="signoff's spec folder of the run")
    parser.add_argument("--sweep", default="build/model_sweep", help="make model-sweep's output folder")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    try:
        ota_loop(arguments.spec, arguments.out)
        response(arguments.spec, arguments.sweep, arguments.out)
        step(arguments.spec, arguments.out)
        distortion(arguments.sweep, arguments.out)
    except (RecordError, OSError, ValueError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
