"""The fully differential folded-cascode OTA and its CMFB as a geometric program on the device fits.

The half circuit is the single-ended program's (sizer/ota.py) with the mirror replaced by sinks on
ctrl. Each output slews on half the tail, and the common-mode loop and output common-mode error are
added as posynomials.
"""

import math
from dataclasses import dataclass

from .fit import monomial_of
from .gp import GeometricProgram
from .ota import (CAP_FACTOR, FACTOR_PAIR_UM, INTEGRATING_UNITS, SAR_UNITS, THRESHOLD_PAIR_VUM, TYPICAL, VCM,
                  WIRE_FOLD_F, WIRE_OUT_F, WIRE_SUM_F, unit_capacitance)
from .posynomial import Monomial, condense

# Devices of the core: fit role, current variable, count in the core
DEVICES = {
    "tail": ("tail", "tail", 1),
    "pair": ("pair", "pair", 2),
    "source": ("source", "source", 2),
    "pcascode": ("pcascode", "sink", 2),
    "ncascode": ("ncascode", "sink", 2),
    "sink": ("mirror", "sink", 2),
}

# Settle bench: the 10-unit damping branch and the SAR's 40 units on each output
DAMPING_UNITS = 10

# settle_fd's fixed load and common-mode step coupling on each output, 36 and 10 units; the
# writer counts them in the bench and passes its own counts
FIXED_UNITS = 36
STEP_UNITS = 10
SOURCE_VDS = 0.4
SINK_VDS = 0.35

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
class FdSpecification:
    gain_db: float = 68.0
    ugf_hz: float = 48e6
    phase_margin_deg: float = 63.0
    settle_s: float = 80e-9
    step_v: float = 1.0
    band_v: float = 1e-3
    switch_tau_s: float = 1e-9
    offset_v: float = 2.4e-3
    swing_v: float = 0.6
    headroom_margin_v: float = 0.1
    length_um: tuple = (0.5, 3.0)
    tail_length_min_um: float = 1.0
    width_um: tuple = (1.0, 2000.0)
    tail_min_ua: float = 40.0
    common_ugf_hz: float = 20e6
    common_margin_deg: float = 65.0
    common_recovery_s: float = 36e-9
    injection_v: float = 5e-3
    replica_sigma_v: float = 2e-3
    sense_units: tuple = (2.0, 20.0)
    refresh_units: tuple = (2.0, 20.0)
    settle_corner: str = "ss_hot"
    settle_tau_count: float = 6.0
    fixed_units: int = FIXED_UNITS
    step_units: int = STEP_UNITS


def variables():
    names = {}
    for device in DEVICES:
        names[f"W_{device}"] = Monomial.variable(f"W_{device}")
        names[f"L_{device}"] = Monomial.variable(f"L_{device}")
    for current in ("tail", "source", "sink"):
        names[f"I_{current}"] = Monomial.variable(f"I_{current}")
    names["N_sense"] = Monomial.variable("N_sense")
    names["N_refresh"] = Monomial.variable("N_refresh")
    return names


def device_current(names, device, tracking=None):
    current = DEVICES[device][1]
    if current == "pair":
        return 0.5 * (tracking or {}).get("tail", 1.0) * names["I_tail"]
    return (tracking or {}).get(current, 1.0) * names[f"I_{current}"]


class Models:
    """Monomials of every device quantity at one corner, from the fits."""

    def __init__(self, fits, corner, names, tracking=None):
        self.table = {}
        for device, (role, _, _) in DEVICES.items():
            inputs = {"W": names[f"W_{device}"], "L": names[f"L_{device}"],
                      "I": device_current(names, device, tracking)}
            for quantity, fit in fits[corner][role]["fits"].items():
                self.table[(device, quantity)] = monomial_of(fit, inputs)

    def __call__(self, device, quantity):
        return self.table[(device, quantity)]


@dataclass
class Calibration:
    """What the FD benches showed beyond the program's models, on the design they measured.

    tracking: each core current over its design value, by corner. gain_offset_db and excess_lag_deg:
    the model's gain less ota_fd_ac's, and ota_fd_ac's phase lag beyond the folding pole, by corner.
    ugf_ratio: the model's unity-gain frequency over ota_fd_ac's. settle and offset: settle_fd over the
    model at the settle corner, and ota_fd_offset's sigma over the model's. common: settle_fd's common-mode
    recovery over the model's at the settle corner.
    """

    tracking: dict = None
    gain_offset_db: dict = None
    excess_lag_deg: dict = None
    ugf_ratio: dict = None
    settle: float = 1.0
    offset: float = 1.0
    common: float = 1.0

    def __post_init__(self):
        for name in ("tracking", "gain_offset_db", "excess_lag_deg", "ugf_ratio"):
            if getattr(self, name) is None:
                setattr(self, name, {})


class FdProgram:
    """Builds the fully differential program and evaluates its figures at a point."""

    def __init__(self, fits, corners, specification=None, expansion=None, calibration=None):
        self.fits = fits
        self.corners = corners
        self.spec = specification or FdSpecification()
        self.expansion = expansion
        self.names = variables()
        self.calibration = calibration or Calibration()
        self.tracking = self.calibration.tracking
        self.models = {name: Models(fits, name, self.names, self.tracking.get(name)) for name in corners}

    def unit(self, corner):
        return unit_capacitance(self.corners[corner]["cap"])

    def current(self, corner, name):
        return self.tracking.get(corner, {}).get(name, 1.0) * self.names[f"I_{name}"]

    def capacitances(self, corner):
        m = self.models[corner]
        wire = CAP_FACTOR[self.corners[corner]["cap"]]
        unit = self.unit(corner)
        return {
            "fold": m("pair", "cdrain") + m("source", "cdrain") + m("pcascode", "csource") + wire * WIRE_FOLD_F,
            "low": m("sink", "cdrain") + m("ncascode", "csource"),
            "out": m("pcascode", "cdrain") + m("ncascode", "cdrain") + wire * WIRE_OUT_F,
            "input": m("pair", "cgate") + wire * WIRE_SUM_F,
            "ctrl": 2 * m("sink", "cgate"),
            "sense": unit * self.names["N_sense"],
            "refresh": unit * self.names["N_refresh"],
        }

    def inverse_gain(self, corner):
        m = self.models[corner]
        up = m("pcascode", "gds") * (m("pair", "gds") + m("source", "gds")) / m("pcascode", "gm")
        down = m("ncascode", "gds") * m("sink", "gds") / m("ncascode", "gm")
        return (up + down) / m("pair", "gm")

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

    def offset_variance(self, corner):
        """Input-referred offset variance of the pair, the folding sources and the sinks."""
        m = self.models[corner]
        n = self.names
        gm1 = m("pair", "gm")
        total = 0
        for device, kind in (("pair", "nmos"), ("source", "pmos"), ("sink", "nmos")):
            area = n[f"W_{device}"] * n[f"L_{device}"]
            current = device_current(n, device, self.tracking.get(corner)) * 1e-6
            gain = m(device, "gm") / gm1
            total = (gain ** 2 * THRESHOLD_PAIR_VUM[kind] ** 2 / area
                     + (current / gm1) ** 2 * FACTOR_PAIR_UM[kind] ** 2 / area + total)
        return total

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

    def power(self):
        return 2 * self.current(TYPICAL, "source") * 1e-6 * self.corners[TYPICAL]["vdd"]

    def area(self):
        total = 0
        for device, (_, _, count) in DEVICES.items():
            total = count * self.names[f"W_{device}"] * self.names[f"L_{device}"] + total
        return total + 2 * 33.3 * (self.names["N_sense"] + self.names["N_refresh"])

    def lower_bound(self, expression, first):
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
        calibration = self.calibration
        for corner, data in self.corners.items():
            m = self.models[corner]
            c = self.capacitances(corner)
            unit = self.unit(corner)
            vdd = data["vdd"]
            gain_db = s.gain_db + calibration.gain_offset_db.get(corner, 0.0)
            program.add(f"gain at {corner}", 10 ** (gain_db / 20) * self.inverse_gain(corner),
                        bound_on_left=True, group="gain")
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

            # The replica's sink is a diode under its cascode, whose drain (vref) sits only a Vgs above ground.
            program.add(f"replica cascode headroom at {corner}", m("ncascode", "vdss") + margin + SINK_VDS,
                        m("sink", "vgs"), group="headroom")

            high = vdd - VCM - s.swing_v
            program.add(f"swing high at {corner}", m("pcascode", "vdss") + margin, high - SOURCE_VDS, group="swing")
            program.add(f"swing low at {corner}", m("ncascode", "vdss") + margin, VCM - s.swing_v - SINK_VDS,
                        group="swing")
            program.add(f"source saturated at {corner}", m("source", "vdss") + margin, SOURCE_VDS, group="headroom")
            program.add(f"sink saturated at {corner}", m("sink", "vdss") + margin, SINK_VDS, group="headroom")
            program.add(f"tail headroom at {corner}", m("pair", "vgs") + m("tail", "vdss") + margin, VCM,
                        group="headroom")
            for device in DEVICES:
                program.add(f"{device} overdrive at most 0.45 V at {corner}", m(device, "overdrive"), 0.45,
                            group="region")
                program.add(f"{device} overdrive at least 0.05 V at {corner}", 0.05 / m(device, "overdrive"),
                            bound_on_left=True, group="region")

        # Each side slews on half the tail, and on the sinks' current, which is at least that.
        corner = s.settle_corner
        weighted, load = self.settle_terms(corner)
        m = self.models[corner]
        count = s.settle_tau_count
        for name, current in (("half tail", 0.5 * self.current(corner, "tail")), ("sink", self.current(corner, "sink"))):
            slew = s.step_v * load / (current * 1e-6)
            program.add(f"settling at {corner}, slewing on the {name} current",
                        (slew + (count - 1) * weighted / m("pair", "gm") + count * 2 * s.switch_tau_s)
                        * calibration.settle / s.settle_s, group="settling")

        program.add(f"common-mode recovery at {corner}",
                    math.log(COMMON_KICK_V / COMMON_BAND_V) * self.common_time_constant(corner) * calibration.common
                    / s.common_recovery_s, group="common")

        program.add(f"offset sigma at {TYPICAL}", self.offset_variance(TYPICAL), (s.offset_v / calibration.offset) ** 2,
                    group="offset")
        program.add("folding current", (0.5 * n["I_tail"] + n["I_sink"]) / n["I_source"], group="structure")
        program.add("sinks carry at least half the tail", 0.5 * n["I_tail"] / n["I_sink"], group="structure")
        program.add("tail current at least", s.tail_min_ua / n["I_tail"], bound_on_left=True, group="structure")
        program.add("tail length at least 1 um", s.tail_length_min_um / n["L_tail"], bound_on_left=True,
                    group="structure")
        program.add("tail current at most", n["I_tail"], 5000.0, group="bounds")
        for name, (low, high) in (("N_sense", s.sense_units), ("N_refresh", s.refresh_units)):
            program.add(f"{name} at least", low / n[name], bound_on_left=True, group="bounds")
            program.add(f"{name} at most", n[name], high, group="bounds")
        for device in DEVICES:
            program.add(f"{device} length at least", s.length_um[0] / n[f"L_{device}"], bound_on_left=True,
                        group="bounds")
            program.add(f"{device} length at most", n[f"L_{device}"], s.length_um[1], group="bounds")
            program.add(f"{device} width at least", s.width_um[0] / n[f"W_{device}"], bound_on_left=True,
                        group="bounds")
            program.add(f"{device} width at most", n[f"W_{device}"], s.width_um[1], group="bounds")
        return program


class FdFigures:
    """Predicted figures of one design point, from the same fits as the program.

    The model_ figures are the program's models alone; the others carry the program's calibration.
    """

    def __init__(self, program, point):
        self.program = program
        self.point = point
        self.calibration = program.calibration

    def value(self, expression):
        return expression.value(self.point)

    def model_gain_db(self, corner):
        return -20 * math.log10(self.value(self.program.inverse_gain(corner)))

    def gain_db(self, corner):
        return self.model_gain_db(corner) - self.calibration.gain_offset_db.get(corner, 0.0)

    def gm(self, corner):
        return self.value(self.program.models[corner]("pair", "gm"))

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
        spec = self.program.spec
        weighted, load = self.program.settle_terms(corner)
        load = self.value(load)
        inverse_beta = self.value(weighted) / load
        tau = load * inverse_beta / self.gm(corner) + 2 * spec.switch_tau_s
        current = self.slewing_current_a(corner)
        linear = current * inverse_beta / self.gm(corner)
        if linear >= spec.step_v:
            return tau * math.log(spec.step_v / spec.band_v)
        return (spec.step_v - linear) * load / current + tau * math.log(linear / spec.band_v)

    def settling_s(self, corner):
        return self.calibration.settle * self.model_settling_s(corner)

    def slewing_current_a(self, corner):
        return min(0.5 * self.value(self.program.current(corner, "tail")),
                   self.value(self.program.current(corner, "sink"))) * 1e-6

    def linear_range_v(self, corner):
        weighted, load = self.program.settle_terms(corner)
        inverse_beta = self.value(weighted) / self.value(load)
        return self.slewing_current_a(corner) * inverse_beta / self.gm(corner)

    def model_common_recovery_s(self, corner):
        return math.log(COMMON_KICK_V / COMMON_BAND_V) * self.value(self.program.common_time_constant(corner))

    def common_recovery_s(self, corner):
        return self.calibration.common * self.model_common_recovery_s(corner)

    def model_offset_sigma_v(self, corner=TYPICAL):
        return math.sqrt(self.value(self.program.offset_variance(corner)))

    def offset_sigma_v(self, corner=TYPICAL):
        return self.calibration.offset * self.model_offset_sigma_v(corner)

    def replica_sigma_v(self, corner=TYPICAL):
        return math.sqrt(self.value(self.program.replica_variance(corner)))

    def injection_v(self, corner=TYPICAL):
        return self.value(self.program.injection(corner))

    def power_w(self):
        return self.value(self.program.power())
