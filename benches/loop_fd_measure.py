"""Differential and common-mode phase margins of the fully differential loop bench"""

import sys
from pathlib import Path

from loop_measure import phase_margin, read_loop
from wrdata import RecordError, read_table, report

HELD = [f"phase{phase}_sar_{sar}" for phase in (1, 2) for sar in ("on", "off")]
MODES = ("differential", "common")
OUTPUTS = {"v1": ("v(v1p)", "v(v1n)"), "vout": ("v(voutp)", "v(voutn)")}
COMMON_LIMIT_V = 30e-3


def held_state(path, phase):
    """Common mode of each OTA's outputs less vcm, after checking that the clock is held in the phase."""
    names, table = read_table(path, 1)
    clock = f"v(xnetwork.p{phase})"
    wanted = ("v(vdd)", clock, "v(vcm)", *OUTPUTS["v1"], *OUTPUTS["vout"])
    if any(name not in names for name in wanted) or len(table) != 1:
        raise RecordError(f"{path} does not hold one operating point of {list(wanted)}")
    value = {name: float(table[0, names.index(name)]) for name in wanted}
    if value[clock] < value["v(vdd)"] / 2:
        raise RecordError(f"{path}: p{phase} is {value[clock]:.3f} V, not held high")
    return {node: (value[p] + value[n]) / 2 - value["v(vcm)"] for node, (p, n) in OUTPUTS.items()}


def measure(folder):
    # Held operating points, refused when an output common mode is off
    worst_common = 0.0
    for held in HELD:
        common = held_state(Path(folder) / f"loop_fd_held_{held}.txt", int(held[5]))
        print(f"loop_fd: {held}: common mode v1 {1e3 * common['v1']:+.3f} mV, vout {1e3 * common['vout']:+.3f} mV from vcm")
        for node, error in common.items():
            if abs(error) > COMMON_LIMIT_V:
                raise RecordError(f"{held}: {node}'s common mode is held {1e3 * error:+.2f} mV from vcm, "
                                  f"outside +-{1e3 * COMMON_LIMIT_V:g} mV")
            worst_common = max(worst_common, abs(error))

    # Margin of every loop
    margins = {mode: {} for mode in MODES}
    common_crossings = {}
    for mode in MODES:
        for ota in (1, 2):
            for held in HELD:
                case = f"{mode}_ota{ota}_{held}"
                frequency, loop = read_loop(Path(folder) / f"loop_fd_{case}.txt")
                try:
                    margin, crossing = phase_margin(frequency, loop)
                except RecordError as error:
                    raise RecordError(f"{case}: {error}") from None
                print(f"loop_fd: {case} crosses 0 dB at {crossing / 1e6:.2f} MHz with {margin:.2f} degrees of margin")
                margins[mode][case] = margin
                if mode == "common":
                    common_crossings[case] = crossing

    figures = {f"pm_{case}_deg": margin for mode in MODES for case, margin in margins[mode].items()}
    for mode, name in (("differential", "pm_deg"), ("common", "cm_pm_deg")):
        lowest = min(margins[mode], key=margins[mode].get)
        print(f"loop_fd: worst {mode} case {lowest}")
        figures[name] = margins[mode][lowest]
    figures["held_cm_mv"] = 1e3 * worst_common

    # Lowest common-mode crossover, which the holds' pole must stay far below
    lowest = min(common_crossings, key=common_crossings.get)
    print(f"loop_fd: lowest common-mode crossover in {lowest}")
    figures["cm_crossover_mhz"] = common_crossings[lowest] / 1e6
    return figures


if __name__ == "__main__":
    sys.exit(report("loop_fd_measure", measure))
