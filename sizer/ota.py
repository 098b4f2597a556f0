"""The single-ended folded-cascode OTA as a geometric program on the device fits.

The program follows Automated Design of Folded-Cascode Op-Amps with Sensitivity Analysis
(sections II and III), with the square-law devices replaced by the fits. The core it shares with the
fully differential program is sizer/core.py; this one adds the mirror's node, the filter's hold loop and
the fixed output load.
"""

import math
from dataclasses import dataclass

from .core import (CAP_FACTOR, INTEGRATING_UNITS, LOW_VDS, SAR_UNITS, SOURCE_VDS, TYPICAL, VCM, CoreFigures,
                   CoreSpecification, FoldedCascode, core_devices, device_current, unit_capacitance)
from .posynomial import Monomial

# Devices of the core: fit role, current variable, count in the core
DEVICES = core_devices("mirror", "cascode")
MIRROR_VDS = LOW_VDS

# Settle bench as the predictions see it: five parallel tgates a switch, and the 10-unit damping
# branch on the output while it integrates
PARALLEL_SWITCHES = 5
DAMPING_UNITS = 10

# Wire load of the mirror node, from the same extraction as the core's other wire loads (sizer/core.py)
WIRE_MIRROR_F = 47e-15


@dataclass
class Specification(CoreSpecification):
    loop_margin_deg: float = 63.0
    cascode_share_min: float = 0.25
    replica_width_min_um: float = 2.0
    replica_current_ua: float = 10.0
    load_pf: tuple = (0.05, 20.0)


class OtaProgram(FoldedCascode):
    """Builds the single-ended program and evaluates its figures at a point."""

    def __init__(self, fits, corners, specification=None, expansion=None, tracking=None, excess_lag_deg=None,
                 bench_ratio=None):
        super().__init__(fits, corners, specification or Specification(), "mirror", "cascode",
                         ("tail", "cascode", "source"), expansion, tracking)
        self.excess_lag_deg = excess_lag_deg or {}
        self.bench_ratio = {"settle": 1.0, "offset": 1.0, **(bench_ratio or {})}
        self.names["C_load"] = Monomial.variable("C_load")

    # node capacitances, in farads
    def capacitances(self, corner):
        m = self.models[corner]
        wire = CAP_FACTOR[self.corners[corner]["cap"]]
        return {**self.core_capacitances(corner),
                "mirror": m("pcascode", "cdrain") + m("ncascode", "cdrain") + 2 * m("mirror", "cgate")
                + wire * WIRE_MIRROR_F}

    def swing_inverse_gains(self, corner):
        """Inverse gain with the output at each end of the swing, where one of its cascodes is squeezed."""
        gm = self.models[corner]("pair", "gm")
        up, down = self.output_conductances(corner, squeezed_up=True)
        high = (up + down) / gm
        up, down = self.output_conductances(corner, squeezed_down=True)
        return {"high end": high, "low end": (up + down) / gm}

    def pole_delays(self, corner):
        """1/p of the folding node, and half of 1/p of the mirror and its cascode node."""
        m = self.models[corner]
        c = self.capacitances(corner)
        return (c["fold"] / m("pcascode", "gm") + 0.5 * c["mirror"] / m("mirror", "gm")
                + 0.5 * c["low"] / m("ncascode", "gm"))

    def bench_load(self, corner):
        """Load in the unity-feedback bench: the SAR's units, the core's output and its own input."""
        c = self.capacitances(corner)
        return SAR_UNITS * unit_capacitance(self.corners[corner]["cap"]) + c["out"] + c["input"]

    def settle_terms(self, corner):
        """Effective load over feedback factor, and the load alone, in the settle loop."""
        c = self.capacitances(corner)
        unit = unit_capacitance(self.corners[corner]["cap"])
        integrating = INTEGRATING_UNITS * unit
        sampling = INTEGRATING_UNITS * unit
        inverse_beta = 1 + sampling / integrating + c["input"] / integrating
        series = (integrating * sampling / (integrating + sampling)
                  + integrating / (integrating + sampling) * c["input"])
        load = (SAR_UNITS * unit + CAP_FACTOR[self.corners[corner]["cap"]] * 1e-12 * self.names["C_load"]
                + c["out"] + series)
        return load * inverse_beta, load

    def area(self):
        return self.device_area()

    def build(self, power_cap=None):
        s = self.spec
        n = self.names
        program = self.new_program(power_cap)

        margin = s.headroom_margin_v
        for corner, data in self.corners.items():
            m = self.models[corner]
            c = self.capacitances(corner)
            cap = data["cap"]
            vdd = data["vdd"]
            self.add_core_rows(program, corner)
            program.add(f"ugf at {corner}", 2 * math.pi * s.ugf_hz * self.bench_load(corner) / m("pair", "gm"),
                        bound_on_left=True, group="ugf")
            lag = math.radians(90 - s.phase_margin_deg - self.excess_lag_deg.get(corner, 0.0))
            program.add(f"phase margin at {corner}",
                        m("pair", "gm") * self.pole_delays(corner)
                        / self.lower_bound(self.bench_load(corner), SAR_UNITS * unit_capacitance(cap)) / lag,
                        bound_on_left=True, group="phase")
            lag = math.radians(90 - s.loop_margin_deg)
            integrating = INTEGRATING_UNITS * unit_capacitance(cap)
            hold = (CAP_FACTOR[cap] * 1e-12 * n["C_load"] + c["out"]) * (1 + c["input"] / integrating)
            program.add(f"hold-phase loop margin at {corner}",
                        m("pair", "gm") * self.pole_delays(corner)
                        / self.lower_bound(hold, CAP_FACTOR[cap] * 1e-12 * n["C_load"]) / lag,
                        bound_on_left=True, group="loop")
            program.add(f"mirror-side cascode headroom at {corner}",
                        m("pcascode", "vdss") + margin + SOURCE_VDS + m("mirror", "vgs"), vdd, group="headroom")

        corner = s.settle_corner
        weighted, load = self.settle_terms(corner)
        for name in ("tail", "source"):
            self.settling_row(program, corner, name, self.current(corner, name), weighted, load,
                              self.bench_ratio["settle"])
        self.add_offset_noise_rows(program, self.bench_ratio["offset"])
        self.add_structure_rows(program)

        program.add("cascode current share", s.cascode_share_min * n["I_tail"] / n["I_cascode"], group="structure")
        for device in ("tail", "source", "pcascode", "ncascode"):
            density = device_current(n, self.devices, device) / n[f"W_{device}"]
            program.add(f"{device} bias copy at least {s.replica_width_min_um:g} um wide",
                        density * s.replica_width_min_um / s.replica_current_ua, group="structure")
        program.add("cascode current at least 5 uA", 5.0 / n["I_cascode"], bound_on_left=True, group="bounds")
        program.add("load at least", s.load_pf[0] / n["C_load"], bound_on_left=True, group="bounds")
        program.add("load at most", n["C_load"], s.load_pf[1], group="bounds")
        return program


@dataclass
class Operating:
    """What operating points and the settle bench show of a sized design, for the predictions alone."""

    transconductance: dict
    switch_ohm: dict
    settle_ratio: float = 1.0


class Figures(CoreFigures):
    """Predicted figures of one design point, from the same fits as the program.

    Given the operating points of the sized design, the unity-gain frequency and the settling are
    predicted from them. Without, every figure is the program's own.
    """

    def __init__(self, program, point, operating=None):
        super().__init__(program, point)
        self.operating = operating

    def gain_db(self, corner):
        return self.model_gain_db(corner)

    def swing_gain_db(self, corner):
        return self.model_swing_gain_db(corner)

    def slewing_current_a(self, corner):
        """Slewing on the tail or the folding sources' current, whichever is less."""
        return min(self.value(self.program.current(corner, "tail")),
                   self.value(self.program.current(corner, "source"))) * 1e-6

    def model_ugf_hz(self, corner):
        """The program's unity-gain frequency: the fitted pair transconductance over the bench load."""
        return self.gm(corner) / self.value(self.program.bench_load(corner)) / (2 * math.pi)

    def ugf_hz(self, corner):
        """Where the loop gain crosses 0 dB, with the pair's transconductance at its operating point."""
        if self.operating is None:
            return self.model_ugf_hz(corner)
        unity = self.operating.transconductance[corner] / self.value(self.program.bench_load(corner))
        low, high = 1e-3 * unity, unity
        for _ in range(100):
            middle = math.sqrt(low * high)
            if unity / middle * self._roll_off(corner, middle) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high) / (2 * math.pi)

    def _poles(self, corner):
        """Folding pole, mirror pole and mirror cascode pole, in rad/s."""
        m = self.program.models[corner]
        c = self.program.capacitances(corner)
        fold = self.value(m("pcascode", "gm")) / self.value(c["fold"])
        mirror = self.value(m("mirror", "gm")) / self.value(c["mirror"])
        low = self.value(m("ncascode", "gm")) / self.value(c["low"])
        return fold, mirror, low

    def _lag(self, corner, crossover):
        fold, mirror, low = self._poles(corner)
        lag = math.atan(crossover / fold)
        for pole in (mirror, low):
            lag += math.atan(crossover / pole) - math.atan(crossover / (2 * pole))
        return math.degrees(lag)

    def _roll_off(self, corner, frequency):
        """Magnitude of the folding pole and the mirror's pole-zero pairs at an angular frequency."""
        fold, mirror, low = self._poles(corner)
        magnitude = 1 / abs(1 + 1j * frequency / fold)
        for pole in (mirror, low):
            magnitude *= abs(1 + 1j * frequency / (2 * pole)) / abs(1 + 1j * frequency / pole)
        return magnitude

    def model_phase_margin_deg(self, corner):
        """Phase margin from the three poles alone, at the program's unity-gain frequency."""
        return 90 - self._lag(corner, 2 * math.pi * self.model_ugf_hz(corner))

    def phase_margin_deg(self, corner):
        """Phase margin with the excess lag that the unity-feedback bench showed over the pole model."""
        return self.model_phase_margin_deg(corner) - self.program.excess_lag_deg.get(corner, 0.0)

    def hold_margin_deg(self, corner):
        cap = self.program.corners[corner]["cap"]
        c = self.program.capacitances(corner)
        load = CAP_FACTOR[cap] * 1e-12 * self.point["C_load"] + self.value(c["out"])
        beta = 1 / (1 + self.value(c["input"]) / (INTEGRATING_UNITS * unit_capacitance(cap)))
        return 90 - self._lag(corner, beta * self.gm(corner) / load)

    def settling_s(self, corner):
        """Settling in the settle loop, scaled by what the settle bench showed over the model."""
        if self.operating is None:
            return self.program.bench_ratio["settle"] * self.model_settling_s(corner)
        return self.operating.settle_ratio * self.operating_settling_s(corner)

    def operating_settling_s(self, corner):
        """Slewing, then the linear time constants, with the switches and the pair at their operating points.

        The program's own settling row holds 1 ns a switch. The tgate's on resistance at the corner,
        over the bench's parallel switches, times the sampling array replaces it here.
        """
        spec = self.program.spec
        unit = unit_capacitance(self.program.corners[corner]["cap"])
        weighted, load = self.program.settle_terms(corner)
        load = self.value(load)
        inverse_beta = self.value(weighted) / load
        load += DAMPING_UNITS * unit
        gm = self.operating.transconductance[corner]
        switch_tau = self.operating.switch_ohm[corner] / PARALLEL_SWITCHES * INTEGRATING_UNITS * unit
        tau = load * inverse_beta / gm + 2 * switch_tau
        current = self.slewing_current_a(corner)
        linear = current * inverse_beta / gm
        if linear >= spec.step_v:
            return tau * math.log(spec.step_v / spec.band_v)
        return (spec.step_v - linear) * load / current + tau * math.log(linear / spec.band_v)

    def model_settling_s(self, corner):
        """Slewing, then the linear time constants of the settle loop."""
        return self.slewing_settling_s(corner, self.slewing_current_a(corner), self.program.spec.switch_tau_s)

    def offset_sigma_v(self, corner=TYPICAL):
        """Offset sigma, scaled by what the pooled offset runs showed over the model."""
        return self.program.bench_ratio["offset"] * self.model_offset_sigma_v(corner)

    def swing_v(self, corner):
        m = self.program.models[corner]
        margin = self.program.spec.headroom_margin_v
        vdd = self.program.corners[corner]["vdd"]
        high = vdd - SOURCE_VDS - self.value(m("pcascode", "vdss")) - margin
        low = MIRROR_VDS + self.value(m("ncascode", "vdss")) + margin
        return min(high - VCM, VCM - low)
