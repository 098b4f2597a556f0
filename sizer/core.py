"""The folded-cascode core that both OTA programs share, as posynomials on the device fits.

Both OTAs are the folded cascode of Automated Design of Folded-Cascode Op-Amps with Sensitivity Analysis
(sections II and III): an nMOS pair on a tail, pMOS folding sources, pMOS and nMOS cascodes, and an nMOS
device under each nMOS cascode. That low device is the mirror in the single-ended core and the sink on ctrl
in the fully differential one. The programs in sizer/ota.py and sizer/ota_fd.py add what differs.
"""

import math
from dataclasses import dataclass

from .fit import monomial_of
from .gp import GeometricProgram
from .posynomial import Monomial, condense

# Capacitor unit: cap_cmim 5.77 um square, 1.5 fF/um2 area and 40 aF/um edge
UNIT_SIDE_UM = 5.77
UNIT_AREA_F = 1.5e-15
UNIT_EDGE_F = 40e-18
CAP_FACTOR = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
INTEGRATING_UNITS = 51
SAR_UNITS = 40

# Wire loads of the drawn single-ended core, from the extraction of the drawing before the last sizing;
# the present drawing reads 70, 50, 43 and 45 fF on these nets (doc/layout.rst), which the bench rows carry.
# The programs keep the older values, because the drawn sizes were solved with them and the newer
# ones move every core device. They change the sizer's bench figures by under 0.5 %.
WIRE_FOLD_F = 62e-15
WIRE_OUT_F = 42e-15
WIRE_SUM_F = 37e-15

# Pair mismatch coefficients from the kit's per-device data (times sqrt 2), and the kit's length and
# width draw of one instance, which area does not scale
THRESHOLD_PAIR_VUM = {"nmos": 9.9e-3, "pmos": 6.4e-3}
FACTOR_PAIR_UM = {"nmos": 0.71e-2, "pmos": 0.57e-2}
EDGE_SIGMA_UM = 3e-3

VCM = 1.5
TYPICAL = "tt"

# Drops that the bias sets on the folding sources and on the device under the nMOS cascode, as in their fits
SOURCE_VDS = 0.4
LOW_VDS = 0.35

# Devices whose offset the programs count: input pair, folding sources and the low device, with their type
OFFSET_DEVICES = (("pair", "nmos"), ("source", "pmos"), ("low", "nmos"))


def unit_capacitance(corner_cap):
    return (UNIT_SIDE_UM ** 2 * UNIT_AREA_F * CAP_FACTOR[corner_cap]
            + 4 * UNIT_SIDE_UM * UNIT_EDGE_F)


@dataclass
class CoreSpecification:
    """Targets that both programs hold, with the margins they keep over the rows."""

    gain_db: float = 68.0
    swing_gain_db: float = 62.0
    ugf_hz: float = 48e6
    phase_margin_deg: float = 63.0
    settle_s: float = 80e-9
    step_v: float = 1.0
    band_v: float = 1e-3
    switch_tau_s: float = 1e-9
    offset_v: float = 2.4e-3
    noise_v: float = 60e-9
    with_noise: bool = False
    swing_v: float = 0.6
    headroom_margin_v: float = 0.1
    length_um: tuple = (0.5, 3.0)
    tail_length_min_um: float = 1.0
    width_um: tuple = (1.0, 2000.0)
    tail_min_ua: float = 40.0
    settle_corner: str = "ss_hot"
    settle_tau_count: float = 6.0


def core_devices(low, low_current):
    """Devices of the core: fit role, current variable and count; low names the device under the nMOS cascode."""
    return {
        "tail": ("tail", "tail", 1),
        "pair": ("pair", "pair", 2),
        "source": ("source", "source", 2),
        "pcascode": ("pcascode", low_current, 2),
        "ncascode": ("ncascode", low_current, 2),
        low: ("mirror", low_current, 2),
    }


def variables(devices, currents):
    names = {}
    for device in devices:
        names[f"W_{device}"] = Monomial.variable(f"W_{device}")
        names[f"L_{device}"] = Monomial.variable(f"L_{device}")
    for current in currents:
        names[f"I_{current}"] = Monomial.variable(f"I_{current}")
    return names


def device_current(names, devices, device, tracking=None):
    """Drain current of a device, with the bias's tracking factor at the corner where one is given."""
    current = devices[device][1]
    if current == "pair":
        return 0.5 * (tracking or {}).get("tail", 1.0) * names["I_tail"]
    return (tracking or {}).get(current, 1.0) * names[f"I_{current}"]


class Models:
    """Monomials of every device quantity at one corner, from the fits.

    The cascodes also get their quantities at the ends of the output swing, as device_swing.
    """

    def __init__(self, fits, corner, names, devices, tracking=None):
        self.table = {}
        for device, (role, _, _) in devices.items():
            inputs = {"W": names[f"W_{device}"], "L": names[f"L_{device}"],
                      "I": device_current(names, devices, device, tracking)}
            roles = [(device, role)] + ([(f"{device}_swing", f"{role}_swing")] if role in ("pcascode", "ncascode")
                                        else [])
            for label, fitted in roles:
                for quantity, fit in fits[corner][fitted]["fits"].items():
                    self.table[(label, quantity)] = monomial_of(fit, inputs)

    def __call__(self, device, quantity):
        return self.table[(device, quantity)]


class FoldedCascode:
    """The shared core of both programs: its variables, models, node capacitances and common rows."""

    def __init__(self, fits, corners, specification, low, low_current, currents, expansion=None, tracking=None):
        self.fits = fits
        self.corners = corners
        self.spec = specification
        self.expansion = expansion
        self.low = low
        self.low_current = low_current
        self.devices = core_devices(low, low_current)
        self.names = variables(self.devices, currents)
        self.tracking = tracking or {}
        self.models = {name: Models(fits, name, self.names, self.devices, self.tracking.get(name)) for name in corners}

    def unit(self, corner):
        return unit_capacitance(self.corners[corner]["cap"])

    def current(self, corner, name):
        """A core current in uA as the bias delivers it at the corner."""
        return self.tracking.get(corner, {}).get(name, 1.0) * self.names[f"I_{name}"]

    def device_current(self, corner, device):
        return device_current(self.names, self.devices, device, self.tracking.get(corner))

    # node capacitances, in farads
    def core_capacitances(self, corner):
        m = self.models[corner]
        wire = CAP_FACTOR[self.corners[corner]["cap"]]
        return {
            "fold": m("pair", "cdrain") + m("source", "cdrain") + m("pcascode", "csource") + wire * WIRE_FOLD_F,
            "low": m(self.low, "cdrain") + m("ncascode", "csource"),
            "out": m("pcascode", "cdrain") + m("ncascode", "cdrain") + wire * WIRE_OUT_F,
            "input": m("pair", "cgate") + wire * WIRE_SUM_F,
        }

    def output_conductances(self, corner, squeezed_up=False, squeezed_down=False):
        """Conductance up through the pMOS cascode and down through the nMOS cascode at one output.

        A squeezed cascode takes its fits at the end of the swing, where its drop is least.
        """
        m = self.models[corner]
        pcascode = "pcascode_swing" if squeezed_up else "pcascode"
        ncascode = "ncascode_swing" if squeezed_down else "ncascode"
        up = m(pcascode, "gds") * (m("pair", "gds") + m("source", "gds")) / m(pcascode, "gm")
        down = m(ncascode, "gds") * m(self.low, "gds") / m(ncascode, "gm")
        return up, down

    def inverse_gain(self, corner):
        up, down = self.output_conductances(corner)
        return (up + down) / self.models[corner]("pair", "gm")

    def offset_variance(self, corner):
        """Input-referred offset variance of the pair, the folding sources and the low devices.

        Threshold and current-factor terms scale with area. The kit's length and width draws do not: one
        draw an instance, whose effect is the fitted slope of Vgs against length, steep near the shortest
        length where the threshold rolls off, and the width exponent of Vgs.
        """
        m = self.models[corner]
        n = self.names
        gm1 = m("pair", "gm")
        total = 0
        for device, kind in OFFSET_DEVICES:
            device = self.low if device == "low" else device
            role = self.devices[device][0]
            area = n[f"W_{device}"] * n[f"L_{device}"]
            current = self.device_current(corner, device) * 1e-6
            width_exponent = abs(self.fits[corner][role]["fits"]["vgs"]["exponents"]["W"])
            width_slope = width_exponent * m(device, "vgs") / n[f"W_{device}"]
            slope = m(device, "length_slope")
            edge = 2 * EDGE_SIGMA_UM ** 2 * (slope * slope + width_slope ** 2)
            gain = m(device, "gm") / gm1
            total = (gain ** 2 * (THRESHOLD_PAIR_VUM[kind] ** 2 / area + edge)
                     + (current / gm1) ** 2 * FACTOR_PAIR_UM[kind] ** 2 / area + total)
        return total

    def noise_density(self, corner):
        """Input-referred noise density at 1 kHz of the pair, the folding sources and the low devices."""
        m = self.models[corner]
        gm1 = m("pair", "gm")
        return (2 * m("pair", "noise") + 2 * (m("source", "gm") / gm1) ** 2 * m("source", "noise")
                + 2 * (m(self.low, "gm") / gm1) ** 2 * m(self.low, "noise"))

    def power(self):
        return 2 * self.current(TYPICAL, "source") * 1e-6 * self.corners[TYPICAL]["vdd"]

    def device_area(self):
        total = 0
        for device, (_, _, count) in self.devices.items():
            total = count * self.names[f"W_{device}"] * self.names[f"L_{device}"] + total
        return total

    def new_program(self, power_cap=None):
        """The least-power program, or the least-area one under a power cap."""
        if power_cap is None:
            return GeometricProgram(self.power())
        program = GeometricProgram(self.area())
        program.add("power cap", self.power(), power_cap, group="stage")
        return program

    def lower_bound(self, expression, first):
        """A monomial at or below a load posynomial, condensed at the expansion point.

        The first round has no expansion point, and its main term alone stands in.
        """
        if self.expansion is not None:
            return condense(expression, self.expansion)
        return first

    def settling_row(self, program, corner, name, current, weighted, load, ratio):
        """Slewing on a current, then the settle loop's linear time constants, against the settling target."""
        s = self.spec
        count = s.settle_tau_count
        slew = s.step_v * load / (current * 1e-6)
        program.add(f"settling at {corner}, slewing on the {name} current",
                    (slew + (count - 1) * weighted / self.models[corner]("pair", "gm") + count * 2 * s.switch_tau_s)
                    * ratio / s.settle_s, group="settling")

    def add_core_rows(self, program, corner, gain_offset_db=0.0, swing_offset_db=0.0):
        """Gain at the operating point and at the swing's ends, headroom and region rows at one corner.

        The offsets are what the bench showed of the model's gain over its own at the corner.
        """
        s = self.spec
        m = self.models[corner]
        margin = s.headroom_margin_v
        vdd = self.corners[corner]["vdd"]
        program.add(f"gain at {corner}", 10 ** ((s.gain_db + gain_offset_db) / 20) * self.inverse_gain(corner),
                    bound_on_left=True, group="gain")
        for end, inverse in self.swing_inverse_gains(corner).items():
            program.add(f"gain at the {end} at {corner}", 10 ** ((s.swing_gain_db + swing_offset_db) / 20) * inverse,
                        bound_on_left=True, group="swing")
        high = vdd - VCM - s.swing_v
        program.add(f"swing high at {corner}", m("pcascode", "vdss") + margin, high - SOURCE_VDS, group="swing")
        program.add(f"swing low at {corner}", m("ncascode", "vdss") + margin, VCM - s.swing_v - LOW_VDS,
                    group="swing")
        program.add(f"source saturated at {corner}", m("source", "vdss") + margin, SOURCE_VDS, group="headroom")
        program.add(f"{self.low} saturated at {corner}", m(self.low, "vdss") + margin, LOW_VDS, group="headroom")
        program.add(f"tail headroom at {corner}", m("pair", "vgs") + m("tail", "vdss") + margin, VCM,
                    group="headroom")
        # The low device's gate (the mirror's diode, the replica's sink) sits a Vgs above ground, under its cascode.
        program.add(f"{self.low} cascode headroom at {corner}", m("ncascode", "vdss") + margin + LOW_VDS,
                    m(self.low, "vgs"), group="headroom")
        for device in self.devices:
            program.add(f"{device} overdrive at most 0.45 V at {corner}", m(device, "overdrive"), 0.45,
                        group="region")
            program.add(f"{device} overdrive at least 0.05 V at {corner}", 0.05 / m(device, "overdrive"),
                        bound_on_left=True, group="region")

    def add_offset_noise_rows(self, program, offset_ratio):
        s = self.spec
        program.add(f"offset sigma at {TYPICAL}", self.offset_variance(TYPICAL), (s.offset_v / offset_ratio) ** 2,
                    group="offset")
        if s.with_noise:
            program.add(f"noise at {TYPICAL}", self.noise_density(TYPICAL), s.noise_v ** 2, group="noise")

    def add_structure_rows(self, program):
        s = self.spec
        n = self.names
        low = n[f"I_{self.low_current}"]
        program.add("folding current", (0.5 * n["I_tail"] + low) / n["I_source"], group="structure")
        program.add("tail current at least", s.tail_min_ua / n["I_tail"], bound_on_left=True, group="structure")
        program.add("tail length at least 1 um", s.tail_length_min_um / n["L_tail"], bound_on_left=True,
                    group="structure")
        program.add("tail current at most", n["I_tail"], 5000.0, group="bounds")
        for device in self.devices:
            program.add(f"{device} length at least", s.length_um[0] / n[f"L_{device}"], bound_on_left=True,
                        group="bounds")
            program.add(f"{device} length at most", n[f"L_{device}"], s.length_um[1], group="bounds")
            program.add(f"{device} width at least", s.width_um[0] / n[f"W_{device}"], bound_on_left=True,
                        group="bounds")
            program.add(f"{device} width at most", n[f"W_{device}"], s.width_um[1], group="bounds")


class CoreFigures:
    """Figures of one design point that both programs predict alike, from the same fits."""

    def __init__(self, program, point):
        self.program = program
        self.point = point

    def value(self, expression):
        return expression.value(self.point)

    def model_gain_db(self, corner):
        return -20 * math.log10(self.value(self.program.inverse_gain(corner)))

    def model_swing_gain_db(self, corner):
        """The lower gain of the swing's ends, as the program models it."""
        return min(-20 * math.log10(self.value(inverse)) for inverse in self.program.swing_inverse_gains(corner).values())

    def gm(self, corner):
        return self.value(self.program.models[corner]("pair", "gm"))

    def model_offset_sigma_v(self, corner=TYPICAL):
        return math.sqrt(self.value(self.program.offset_variance(corner)))

    def noise_v(self, corner=TYPICAL):
        return math.sqrt(self.value(self.program.noise_density(corner)))

    def power_w(self):
        return self.value(self.program.power())

    def input_capacitance_f(self, corner=TYPICAL):
        return self.value(self.program.capacitances(corner)["input"])

    def slewing_settling_s(self, corner, current, switch_tau_s):
        """Slewing on a current in amperes, then the settle loop's linear time constants, without calibration."""
        spec = self.program.spec
        weighted, load = self.program.settle_terms(corner)
        load = self.value(load)
        inverse_beta = self.value(weighted) / load
        tau = load * inverse_beta / self.gm(corner) + 2 * switch_tau_s
        linear = current * inverse_beta / self.gm(corner)
        if linear >= spec.step_v:
            return tau * math.log(spec.step_v / spec.band_v)
        return (spec.step_v - linear) * load / current + tau * math.log(linear / spec.band_v)

    def linear_range_v(self, corner):
        weighted, load = self.program.settle_terms(corner)
        inverse_beta = self.value(weighted) / self.value(load)
        return self.slewing_current_a(corner) * inverse_beta / self.gm(corner)
