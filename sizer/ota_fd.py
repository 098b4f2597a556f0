"""The fully differential folded-cascode OTA and its CMFB as a geometric program on the device fits.

The core is the single-ended program's (sizer/core.py) with the mirror replaced by sinks on ctrl. This
program adds what differs: each output slews on half the tail, and the common-mode loop, the CMFB's load
and the replica's error are posynomials of their own.
"""

import math
from dataclasses import dataclass

from .core import (INTEGRATING_UNITS, LOW_VDS, SAR_UNITS, SOURCE_VDS, THRESHOLD_PAIR_VUM, TYPICAL, CoreFigures,
                   CoreSpecification, FoldedCascode, core_devices)
from .posynomial import Monomial

# Devices of the core: fit role, current variable, count in the core
DEVICES = core_devices("sink", "sink")
SINK_VDS = LOW_VDS

# Settle bench: the 10-unit damping branch and the SAR's 40 units on each output
DAMPING_UNITS = 10

# settle_fd's fixed load and common-mode step coupling on each output, 36 and 10 units; the
# writer counts them in the bench and passes its own counts
FIXED_UNITS = 36
STEP_UNITS = 10

# Per-device threshold sigma (the pair's coefficients over sqrt 2), for the replica in bias_fd
THRESHOLD_DEVICE_VUM = {kind: value / math.sqrt(2) for kind, value in THRESHOLD_PAIR_VUM.items()}

# Replica in bias_fd: folding source, sink and cascodes at a tenth, tail and its input device at a twentieth
REPLICA_RATIO = 10.0

# Common-mode step of settle_fd: its kick on the outputs (1 V through 10 units) and the recovery band
COMMON_KICK_V = 0.075
COMMON_BAND_V = 1e-3

# Charge that one tgate's nMOS leaves on ctrl or vref as it opens: half its channel at
# 2.4 V of overdrive (3.3 V gate, 0.9 V node) on 1.5 um by 0.45 um, with its overlap; the pMOS is off there.
SWITCH_CHARGE_C = 2.0e-15


@dataclass
class FdSpecification(CoreSpecification):
    """The FD program's own targets. Its offset target sits lower than the single-ended one's, so that
    the pooled sigma stays at or under 2.0 mV and any set of 40 seeds under the row's 3 mV."""

    offset_v: float = 1.9e-3
    common_ugf_hz: float = 20e6
    common_margin_deg: float = 65.0
    common_recovery_s: float = 36e-9
    injection_v: float = 5e-3
    replica_sigma_v: float = 2e-3
    sense_units: tuple = (2.0, 20.0)
    refresh_units: tuple = (2.0, 20.0)
    fixed_units: int = FIXED_UNITS
    step_units: int = STEP_UNITS


@dataclass
class Calibration:
    """What the FD benches showed beyond the program's models, on the design they measured.

    tracking: each core current over its design value, by corner. gain_offset_db, swing_offset_db and
    excess_lag_deg: the model's gain less ota_fd_ac's at the operating point and at the swing's ends, and
    ota_fd_ac's phase lag beyond the folding pole, by corner. ugf_ratio: the model's unity-gain frequency
    over ota_fd_ac's. settle: settle_fd over the model at the settle corner. offset: the pooled offset
    sigma over the model's, on the design that the pool ran (sizer/offset_pool.toml). common: settle_fd's
    common-mode recovery over the model's at the settle corner.
    """

    tracking: dict = None
    gain_offset_db: dict = None
    swing_offset_db: dict = None
    excess_lag_deg: dict = None
    ugf_ratio: dict = None
    settle: float = 1.0
    offset: float = 1.0
    common: float = 1.0

    def __post_init__(self):
        for name in ("tracking", "gain_offset_db", "swing_offset_db", "excess_lag_deg", "ugf_ratio"):
            if getattr(self, name) is None:
                setattr(self, name, {})


class FdProgram(FoldedCascode):
    """Builds the fully differential program and evaluates its figures at a point."""

    def __init__(self, fits, corners, specification=None, expansion=None, calibration=None):
        self.calibration = calibration or Calibration()
        super().__init__(fits, corners, specification or FdSpecification(), "sink", "sink",
                         ("tail", "source", "sink"), expansion, self.calibration.tracking)
        self.names["N_sense"] = Monomial.variable("N_sense")
        self.names["N_refresh"] = Monomial.variable("N_refresh")

    def capacitances(self, corner):
        m = self.models[corner]
        unit = self.unit(corner)
        return {**self.core_capacitances(corner),
                "ctrl": 2 * m("sink", "cgate"),
                "sense": unit * self.names["N_sense"],
                "refresh": unit * self.names["N_refresh"]}

    def swing_inverse_gains(self, corner):
        """Inverse differential gain with each output at its end of the swing.

        The output at the top squeezes its pMOS cascode, the one at the bottom its nMOS cascode. With the
        common mode held, the differential gain is gm over the mean of the two outputs' conductances.
        """
        high_up, high_down = self.output_conductances(corner, squeezed_up=True)
        low_up, low_down = self.output_conductances(corner, squeezed_down=True)
        return {"swing's ends": (high_up + high_down + low_up + low_down) / (2 * self.models[corner]("pair", "gm"))}

    def bench_load(self, corner):
        """Load of one output in ota_fd_ac: the SAR's units, the core's output and input, and the sense capacitor."""
        c = self.capacitances(corner)
        return SAR_UNITS * self.unit(corner) + c["out"] + c["input"] + c["sense"]

    def settle_terms(self, corner):
        """Effective load over feedback factor, and the load alone, of one side in settle_fd."""
        c = self.capacitances(corner)
        unit = self.unit(corner)
        integrating = INTEGRATING_UNITS * unit
        inverse_beta = 1 + 1 + c["input"] / integrating
        series = integrating / 2 + c["input"] / 2
        units = SAR_UNITS + DAMPING_UNITS + self.spec.fixed_units + self.spec.step_units
        load = units * unit + c["out"] + series + c["sense"] + c["refresh"]
        return load * inverse_beta, load

    def common_loop(self, corner):
        """1/(the CM loop's unity-gain frequency in rad/s), and its non-dominant delay (the sinks' cascode node)."""
        m = self.models[corner]
        c = self.capacitances(corner)
        load = SAR_UNITS * self.unit(corner) + c["out"] + c["sense"]
        inverse_unity = load * (1 + c["ctrl"] / (2 * c["sense"])) / m("sink", "gm")
        return inverse_unity, c["low"] / m("ncascode", "gm"), load

    def common_time_constant(self, corner):
        """The CM loop's time constant in settle_fd's phase 1, where only the sense capacitors reach ctrl."""
        c = self.capacitances(corner)
        _, load = self.settle_terms(corner)
        return load * (1 + c["ctrl"] / (2 * c["sense"])) / self.models[corner]("sink", "gm")

    def replica_variance(self, corner):
        """Variance of vref from threshold mismatch of the replica's sink, folding source and tail copies."""
        m = self.models[corner]
        n = self.names
        area = lambda device, ratio: n[f"W_{device}"] * n[f"L_{device}"] / ratio
        sink = THRESHOLD_DEVICE_VUM["nmos"] ** 2 / area("sink", REPLICA_RATIO)
        source = ((m("source", "gm") / m("sink", "gm")) ** 2 * THRESHOLD_DEVICE_VUM["pmos"] ** 2
                  / area("source", REPLICA_RATIO))
        tail = ((m("tail", "gm") / (2 * m("sink", "gm"))) ** 2 * THRESHOLD_DEVICE_VUM["nmos"] ** 2
                / area("tail", 2 * REPLICA_RATIO))
        return sink + source + tail

    def injection(self, corner):
        return SWITCH_CHARGE_C / self.capacitances(corner)["refresh"]

    def area(self):
        return self.device_area() + 2 * 33.3 * (self.names["N_sense"] + self.names["N_refresh"])

    def build(self, power_cap=None):
        s = self.spec
        n = self.names
        program = self.new_program(power_cap)

        calibration = self.calibration
        for corner in self.corners:
            m = self.models[corner]
            c = self.capacitances(corner)
            unit = self.unit(corner)
            self.add_core_rows(program, corner, calibration.gain_offset_db.get(corner, 0.0),
                               calibration.swing_offset_db.get(corner, 0.0))
            program.add(f"ugf at {corner}", 2 * math.pi * s.ugf_hz * calibration.ugf_ratio.get(corner, 1.0)
                        * self.bench_load(corner) / m("pair", "gm"), bound_on_left=True, group="ugf")
            lag = math.radians(90 - s.phase_margin_deg - calibration.excess_lag_deg.get(corner, 0.0))
            if lag <= 0:
                raise ValueError(f"the bench's excess lag at {corner} leaves no room for the phase margin")
            program.add(f"phase margin at {corner}",
                        m("pair", "gm") * c["fold"] / m("pcascode", "gm")
                        / self.lower_bound(self.bench_load(corner), SAR_UNITS * unit) / lag,
                        bound_on_left=True, group="phase")

            inverse_unity, delay, load = self.common_loop(corner)
            program.add(f"common-mode unity-gain frequency at {corner}", 2 * math.pi * s.common_ugf_hz * inverse_unity,
                        bound_on_left=True, group="common")
            lag = math.radians(90 - s.common_margin_deg)
            program.add(f"common-mode phase margin at {corner}",
                        m("sink", "gm") * delay / self.lower_bound(load, SAR_UNITS * unit) / lag,
                        bound_on_left=True, group="common")
            program.add(f"injection at {corner}", self.injection(corner), s.injection_v, group="common")
            program.add(f"replica sigma at {corner}", self.replica_variance(corner), s.replica_sigma_v ** 2,
                        group="common")

        # Each side slews on half the tail, and on the sinks' current, which is at least that.
        corner = s.settle_corner
        weighted, load = self.settle_terms(corner)
        for name, current in (("half tail", 0.5 * self.current(corner, "tail")), ("sink", self.current(corner, "sink"))):
            self.settling_row(program, corner, name, current, weighted, load, calibration.settle)
        program.add(f"common-mode recovery at {corner}",
                    math.log(COMMON_KICK_V / COMMON_BAND_V) * self.common_time_constant(corner) * calibration.common
                    / s.common_recovery_s, group="common")

        self.add_offset_noise_rows(program, calibration.offset)
        self.add_structure_rows(program)
        program.add("sinks carry at least half the tail", 0.5 * n["I_tail"] / n["I_sink"], group="structure")
        for name, (low, high) in (("N_sense", s.sense_units), ("N_refresh", s.refresh_units)):
            program.add(f"{name} at least", low / n[name], bound_on_left=True, group="bounds")
            program.add(f"{name} at most", n[name], high, group="bounds")
        return program


class FdFigures(CoreFigures):
    """Predicted figures of one design point, from the same fits as the program.

    The model_ figures are the program's models alone; the others carry the program's calibration.
    """

    def __init__(self, program, point):
        super().__init__(program, point)
        self.calibration = program.calibration

    def gain_db(self, corner):
        return self.model_gain_db(corner) - self.calibration.gain_offset_db.get(corner, 0.0)

    def swing_gain_db(self, corner):
        return self.model_swing_gain_db(corner) - self.calibration.swing_offset_db.get(corner, 0.0)

    def model_ugf_hz(self, corner):
        return self.gm(corner) / self.value(self.program.bench_load(corner)) / (2 * math.pi)

    def ugf_hz(self, corner):
        return self.model_ugf_hz(corner) / self.calibration.ugf_ratio.get(corner, 1.0)

    def model_phase_margin_deg(self, corner):
        """Margin from the folding pole alone, at the model's unity-gain frequency."""
        m = self.program.models[corner]
        fold = self.value(m("pcascode", "gm")) / self.value(self.program.capacitances(corner)["fold"])
        return 90 - math.degrees(math.atan(2 * math.pi * self.model_ugf_hz(corner) / fold))

    def phase_margin_deg(self, corner):
        return self.model_phase_margin_deg(corner) - self.calibration.excess_lag_deg.get(corner, 0.0)

    def common_ugf_hz(self, corner):
        inverse_unity, _, _ = self.program.common_loop(corner)
        return 1 / self.value(inverse_unity) / (2 * math.pi)

    def common_margin_deg(self, corner):
        _, delay, _ = self.program.common_loop(corner)
        return 90 - math.degrees(math.atan(2 * math.pi * self.common_ugf_hz(corner) * self.value(delay)))

    def model_settling_s(self, corner):
        """Slewing on half the tail or the sinks' current, then the linear time constants of one side in settle_fd."""
        return self.slewing_settling_s(corner, self.slewing_current_a(corner), self.program.spec.switch_tau_s)

    def settling_s(self, corner):
        return self.calibration.settle * self.model_settling_s(corner)

    def slewing_current_a(self, corner):
        return min(0.5 * self.value(self.program.current(corner, "tail")),
                   self.value(self.program.current(corner, "sink"))) * 1e-6

    def model_common_recovery_s(self, corner):
        return math.log(COMMON_KICK_V / COMMON_BAND_V) * self.value(self.program.common_time_constant(corner))

    def common_recovery_s(self, corner):
        return self.calibration.common * self.model_common_recovery_s(corner)

    def offset_sigma_v(self, corner=TYPICAL):
        return self.calibration.offset * self.model_offset_sigma_v(corner)

    def replica_sigma_v(self, corner=TYPICAL):
        return math.sqrt(self.value(self.program.replica_variance(corner)))

    def injection_v(self, corner=TYPICAL):
        return self.value(self.program.injection(corner))
