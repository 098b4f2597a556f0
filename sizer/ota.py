"""The folded-cascode OTA as a geometric program on the device fits.

The program follows Automated Design of Folded-Cascode Op-Amps with Sensitivity Analysis
(sections II and III), with the square-law devices replaced by the fits.
"""

import math
from dataclasses import dataclass

from .fit import monomial_of
from .gp import GeometricProgram
from .posynomial import Monomial, condense

# Devices of the core: fit role, current variable, count in the core
DEVICES = {
    "tail": ("tail", "tail", 1),
    "pair": ("pair", "pair", 2),
    "source": ("source", "source", 2),
    "pcascode": ("pcascode", "cascode", 2),
    "ncascode": ("ncascode", "cascode", 2),
    "mirror": ("mirror", "cascode", 2),
}

# Capacitor unit: cap_cmim 5.77 um square, 1.5 fF/um2 area and 40 aF/um edge
UNIT_SIDE_UM = 5.77
UNIT_AREA_F = 1.5e-15
UNIT_EDGE_F = 40e-18
CAP_FACTOR = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
INTEGRATING_UNITS = 51
SAR_UNITS = 40

# Settle bench as the predictions see it: five parallel tgates a switch, and the 10-unit damping
# branch on the output while it integrates
PARALLEL_SWITCHES = 5
DAMPING_UNITS = 10

# Wire loads of the drawn core, from the extraction of the drawing before the last sizing; the present
# drawing reads 70, 50, 43 and 45 fF on these nets (doc/layout.rst), which the bench rows carry.
# The program keeps the older values, because the drawn sizes were solved with them and the newer
# ones move every core device. They change the sizer's bench figures by under 0.5 %.
WIRE_FOLD_F = 62e-15
WIRE_MIRROR_F = 47e-15
WIRE_OUT_F = 42e-15
WIRE_SUM_F = 37e-15

# Pair mismatch coefficients from the kit's per-device data (times sqrt 2)
THRESHOLD_PAIR_VUM = {"nmos": 9.9e-3, "pmos": 6.4e-3}
FACTOR_PAIR_UM = {"nmos": 0.71e-2, "pmos": 0.57e-2}
EDGE_SIGMA_UM = 3e-3

VCM = 1.5
TYPICAL = "tt"

# Drain-source voltages that the bias sets on the folding sources and the mirror, as in their fits
SOURCE_VDS = 0.4
MIRROR_VDS = 0.35


def unit_capacitance(corner_cap):
    return (UNIT_SIDE_UM ** 2 * UNIT_AREA_F * CAP_FACTOR[corner_cap]
            + 4 * UNIT_SIDE_UM * UNIT_EDGE_F)


@dataclass
class Specification:
    gain_db: float = 68.0
    ugf_hz: float = 48e6
    phase_margin_deg: float = 63.0
    loop_margin_deg: float = 63.0
    settle_s: float = 80e-9
    step_v: float = 1.0
    band_v: float = 1e-3
    switch_tau_s: float = 1e-9
    offset_v: float = 2.4e-3
    noise_v: float = 60e-9
    swing_v: float = 0.6
    headroom_margin_v: float = 0.1
    length_um: tuple = (0.5, 3.0)
    tail_length_min_um: float = 1.0
    cascode_share_min: float = 0.25
    replica_width_min_um: float = 2.0
    replica_current_ua: float = 10.0
    width_um: tuple = (1.0, 2000.0)
    tail_min_ua: float = 40.0
    load_pf: tuple = (0.05, 20.0)
    settle_corner: str = "ss_hot"
    phase_corner: str = "ff_cold"
    swing_corner: str = "ss_cold"
    with_noise: bool = False
    settle_tau_count: float = 6.0


def variables():
    names = {}
    for device in DEVICES:
        names[f"W_{device}"] = Monomial.variable(f"W_{device}")
        names[f"L_{device}"] = Monomial.variable(f"L_{device}")
    for current in ("tail", "cascode", "source"):
        names[f"I_{current}"] = Monomial.variable(f"I_{current}")
    names["C_load"] = Monomial.variable("C_load")
    return names


def device_current(names, device, tracking=None):
    """Drain current of a device, with the bias's tracking factor at the corner where one is given."""
    current = DEVICES[device][1]
    if current == "pair":
        return 0.5 * (tracking or {}).get("tail", 1.0) * names["I_tail"]
    return (tracking or {}).get(current, 1.0) * names[f"I_{current}"]


class Models:
    """Monomials of every device quantity at one corner, from the fits."""

    def __init__(self, fits, corner, names, tracking=None):
        self.corner = corner
        self.names = names
        self.table = {}
        for device, (role, _, _) in DEVICES.items():
            inputs = {"W": names[f"W_{device}"], "L": names[f"L_{device}"],
                      "I": device_current(names, device, tracking)}
            for quantity, fit in fits[corner][role]["fits"].items():
                self.table[(device, quantity)] = monomial_of(fit, inputs)

    def __call__(self, device, quantity):
        return self.table[(device, quantity)]


class OtaProgram:
    """Builds the folded-cascode program and evaluates its figures at a point."""

    def __init__(self, fits, corners, specification=None, expansion=None, tracking=None, excess_lag_deg=None,
                 bench_ratio=None):
        self.expansion = expansion
        self.excess_lag_deg = excess_lag_deg or {}
        self.bench_ratio = {"settle": 1.0, "offset": 1.0, **(bench_ratio or {})}
        self.fits = fits
        self.corners = corners
        self.spec = specification or Specification()
        self.names = variables()
        self.tracking = tracking or {}
        self.models = {name: Models(fits, name, self.names, self.tracking.get(name)) for name in corners}

    def current(self, corner, name):
        """A core current in uA as the bias delivers it at the corner."""
        return self.tracking.get(corner, {}).get(name, 1.0) * self.names[f"I_{name}"]

    # node capacitances, in farads
    def capacitances(self, corner):
        m = self.models[corner]
        wire = CAP_FACTOR[self.corners[corner]["cap"]]
        return {
            "fold": m("pair", "cdrain") + m("source", "cdrain") + m("pcascode", "csource") + wire * WIRE_FOLD_F,
            "mirror": m("pcascode", "cdrain") + m("ncascode", "cdrain") + 2 * m("mirror", "cgate") + wire * WIRE_MIRROR_F,
            "low": m("mirror", "cdrain") + m("ncascode", "csource"),
            "out": m("pcascode", "cdrain") + m("ncascode", "cdrain") + wire * WIRE_OUT_F,
            "input": m("pair", "cgate") + wire * WIRE_SUM_F,
        }

    def inverse_gain(self, corner):
        m = self.models[corner]
        up = m("pcascode", "gds") * (m("pair", "gds") + m("source", "gds")) / m("pcascode", "gm")
        down = m("ncascode", "gds") * m("mirror", "gds") / m("ncascode", "gm")
        return (up + down) / m("pair", "gm")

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

    def offset_variance(self, corner):
        """Input-referred offset variance of the pair, the folding sources and the mirror.

        Threshold and current-factor terms scale with area. The kit's length and width draws do not.
        Their effect is the fitted slope of Vgs against length, which is steep at short lengths, and
        the width exponent of Vgs.
        """
        m = self.models[corner]
        n = self.names
        gm1 = m("pair", "gm")
        total = 0
        for device, kind in (("pair", "nmos"), ("source", "pmos"), ("mirror", "nmos")):
            role = DEVICES[device][0]
            area = n[f"W_{device}"] * n[f"L_{device}"]
            current = device_current(n, device, self.tracking.get(corner)) * 1e-6
            width_exponent = abs(self.fits[corner][role]["fits"]["vgs"]["exponents"]["W"])
            width_slope = width_exponent * m(device, "vgs") / n[f"W_{device}"]
            edge = 2 * EDGE_SIGMA_UM ** 2 * (m(device, "length_slope") ** 2 + width_slope ** 2)
            gain = m(device, "gm") / gm1
            total = (gain ** 2 * (THRESHOLD_PAIR_VUM[kind] ** 2 / area + edge)
                     + (current / gm1) ** 2 * FACTOR_PAIR_UM[kind] ** 2 / area + total)
        return total

    def noise_density(self, corner):
        m = self.models[corner]
        gm1 = m("pair", "gm")
        return (2 * m("pair", "noise") + 2 * (m("source", "gm") / gm1) ** 2 * m("source", "noise")
                + 2 * (m("mirror", "gm") / gm1) ** 2 * m("mirror", "noise"))

    def power(self):
        return 2 * self.current(TYPICAL, "source") * 1e-6 * self.corners[TYPICAL]["vdd"]

    def area(self):
        total = 0
        for device, (_, _, count) in DEVICES.items():
            total = count * self.names[f"W_{device}"] * self.names[f"L_{device}"] + total
        return total

    def lower_bound(self, expression, first):
        """A monomial at or below a load posynomial, condensed at the expansion point.

        The first round has no expansion point, and its main term alone stands in.
        """
        if self.expansion is not None:
            return condense(expression, self.expansion)
        return first

    def build(self, power_cap=None):
        s = self.spec
        n = self.names
        if power_cap is None:
            program = GeometricProgram(self.power())
        else:
            program = GeometricProgram(self.area())
            program.add("power cap", self.power(), power_cap, group="stage")

        margin = s.headroom_margin_v
        for corner, data in self.corners.items():
            m = self.models[corner]
            c = self.capacitances(corner)
            cap = data["cap"]
            vdd = data["vdd"]
            program.add(f"gain at {corner}", 10 ** (s.gain_db / 20) * self.inverse_gain(corner),
                        bound_on_left=True, group="gain")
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
            high = vdd - VCM - s.swing_v
            program.add(f"swing high at {corner}", m("pcascode", "vdss") + margin, high - SOURCE_VDS,
                        group="swing")
            program.add(f"swing low at {corner}", m("ncascode", "vdss") + margin, VCM - s.swing_v - MIRROR_VDS,
                        group="swing")
            program.add(f"source saturated at {corner}", m("source", "vdss") + margin, SOURCE_VDS, group="headroom")
            program.add(f"mirror saturated at {corner}", m("mirror", "vdss") + margin, MIRROR_VDS, group="headroom")
            program.add(f"tail headroom at {corner}", m("pair", "vgs") + m("tail", "vdss") + margin, VCM,
                        group="headroom")
            program.add(f"mirror cascode headroom at {corner}", m("ncascode", "vdss") + margin + MIRROR_VDS,
                        m("mirror", "vgs"), group="headroom")
            program.add(f"mirror-side cascode headroom at {corner}",
                        m("pcascode", "vdss") + margin + SOURCE_VDS + m("mirror", "vgs"), vdd, group="headroom")
            for device in DEVICES:
                program.add(f"{device} overdrive at most 0.45 V at {corner}", m(device, "overdrive"), 0.45,
                            group="region")
                program.add(f"{device} overdrive at least 0.05 V at {corner}", 0.05 / m(device, "overdrive"),
                            bound_on_left=True, group="region")

        corner = s.settle_corner
        weighted, load = self.settle_terms(corner)
        m = self.models[corner]
        count = s.settle_tau_count
        for name, current in (("tail", self.current(corner, "tail")), ("source", self.current(corner, "source"))):
            slew = s.step_v * load / (current * 1e-6)
            program.add(f"settling at {corner}, slewing on the {name} current",
                        (slew + (count - 1) * weighted / m("pair", "gm") + count * 2 * s.switch_tau_s)
                        * self.bench_ratio["settle"] / s.settle_s,
                        group="settling")

        program.add(f"offset sigma at {TYPICAL}", self.offset_variance(TYPICAL),
                    (s.offset_v / self.bench_ratio["offset"]) ** 2, group="offset")
        if s.with_noise:
            program.add(f"noise at {TYPICAL}", self.noise_density(TYPICAL), s.noise_v ** 2, group="noise")

        program.add("folding current", (0.5 * n["I_tail"] + n["I_cascode"]) / n["I_source"], group="structure")
        program.add("tail current at least", s.tail_min_ua / n["I_tail"], bound_on_left=True, group="structure")
        program.add("cascode current share", s.cascode_share_min * n["I_tail"] / n["I_cascode"], group="structure")
        program.add("tail length at least 1 um", s.tail_length_min_um / n["L_tail"], bound_on_left=True, group="structure")
        for device in ("tail", "source", "pcascode", "ncascode"):
            density = device_current(n, device) / n[f"W_{device}"]
            program.add(f"{device} bias copy at least {s.replica_width_min_um:g} um wide",
                        density * s.replica_width_min_um / s.replica_current_ua, group="structure")
        program.add("tail current at most", n["I_tail"], 5000.0, group="bounds")
        program.add("cascode current at least 5 uA", 5.0 / n["I_cascode"], bound_on_left=True, group="bounds")
        program.add("load at least", s.load_pf[0] / n["C_load"], bound_on_left=True, group="bounds")
        program.add("load at most", n["C_load"], s.load_pf[1], group="bounds")
        for device in DEVICES:
            program.add(f"{device} length at least", s.length_um[0] / n[f"L_{device}"], bound_on_left=True,
                        group="bounds")
            program.add(f"{device} length at most", n[f"L_{device}"], s.length_um[1], group="bounds")
            program.add(f"{device} width at least", s.width_um[0] / n[f"W_{device}"], bound_on_left=True,
                        group="bounds")
            program.add(f"{device} width at most", n[f"W_{device}"], s.width_um[1], group="bounds")
        return program


def slewing_current(program, point, corner):
    return min(program.current(corner, "tail").value(point), program.current(corner, "source").value(point)) * 1e-6


@dataclass
class Operating:
    """What operating points and the settle bench show of a sized design, for the predictions alone."""

    transconductance: dict
    switch_ohm: dict
    settle_ratio: float = 1.0


class Figures:
    """Predicted figures of one design point, from the same fits as the program.

    Given the operating points of the sized design, the unity-gain frequency and the settling are
    predicted from them. Without, every figure is the program's own.
    """

    def __init__(self, program, point, operating=None):
        self.program = program
        self.point = point
        self.operating = operating

    def value(self, expression):
        return expression.value(self.point)

    def gain_db(self, corner):
        return -20 * math.log10(self.value(self.program.inverse_gain(corner)))

    def gm(self, corner):
        return self.value(self.program.models[corner]("pair", "gm"))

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
        current = slewing_current(self.program, self.point, corner)
        linear = current * inverse_beta / gm
        if linear >= spec.step_v:
            return tau * math.log(spec.step_v / spec.band_v)
        return (spec.step_v - linear) * load / current + tau * math.log(linear / spec.band_v)

    def model_settling_s(self, corner):
        """Slewing, then the linear time constants of the settle loop."""
        spec = self.program.spec
        weighted, load = self.program.settle_terms(corner)
        load = self.value(load)
        inverse_beta = self.value(weighted) / load
        tau = load * inverse_beta / self.gm(corner) + 2 * spec.switch_tau_s
        current = slewing_current(self.program, self.point, corner)
        linear = current * inverse_beta / self.gm(corner)
        if linear >= spec.step_v:
            return tau * math.log(spec.step_v / spec.band_v)
        return (spec.step_v - linear) * load / current + tau * math.log(linear / spec.band_v)

    def linear_range_v(self, corner):
        weighted, load = self.program.settle_terms(corner)
        inverse_beta = self.value(weighted) / self.value(load)
        return slewing_current(self.program, self.point, corner) * inverse_beta / self.gm(corner)

    def offset_sigma_v(self, corner=TYPICAL):
        """Offset sigma, scaled by what the offset bench's fixed seeds showed over the model."""
        return self.program.bench_ratio["offset"] * self.model_offset_sigma_v(corner)

    def model_offset_sigma_v(self, corner=TYPICAL):
        return math.sqrt(self.value(self.program.offset_variance(corner)))

    def noise_v(self, corner=TYPICAL):
        return math.sqrt(self.value(self.program.noise_density(corner)))

    def swing_v(self, corner):
        m = self.program.models[corner]
        margin = self.program.spec.headroom_margin_v
        vdd = self.program.corners[corner]["vdd"]
        high = vdd - SOURCE_VDS - self.value(m("pcascode", "vdss")) - margin
        low = MIRROR_VDS + self.value(m("ncascode", "vdss")) + margin
        return min(high - VCM, VCM - low)

    def power_w(self):
        return self.value(self.program.power())

    def input_capacitance_f(self, corner=TYPICAL):
        return self.value(self.program.capacitances(corner)["input"])
