"""The fully differential program's calibration, rounding and convergence"""

import math

import pytest

from sizer.ota_fd import Calibration, FdFigures, FdProgram
from sizer.size_fd import converged, damped, moves, round_design

QUANTITIES = ("gm", "gds", "vdss", "overdrive", "vgs", "cgate", "cdrain", "csource", "noise")
ROLES = ("tail", "pair", "ncascode", "mirror", "source", "pcascode", "pcascode_swing", "ncascode_swing")
CORNERS = {"tt": {"process": "tt", "vdd": 3.3, "temp": 27.0, "cap": "typ"},
           "ss_hot": {"process": "ss", "vdd": 3.0, "temp": 105.0, "cap": "wcs"}}
POINT = {"W_tail": 80.0, "L_tail": 1.0, "W_pair": 200.0, "L_pair": 0.5, "W_source": 150.0, "L_source": 0.8,
         "W_pcascode": 60.0, "L_pcascode": 0.5, "W_ncascode": 50.0, "L_ncascode": 0.6, "W_sink": 200.0,
         "L_sink": 0.7, "I_tail": 400.0, "I_source": 400.0, "I_sink": 200.0, "N_sense": 5.0, "N_refresh": 9.0}


def monomial(coefficient, w, l, i):
    return {"coefficient": coefficient, "exponents": {"W": w, "L": l, "I": i}}


def fits():
    """Square-law-like monomials, the same at both corners."""
    table = {"gm": monomial(2e-5, 0.5, -0.5, 0.5), "gds": monomial(1e-7, 0.0, -1.0, 1.0),
             "vdss": monomial(0.1, -0.5, 0.5, 0.5), "overdrive": monomial(0.1, -0.5, 0.5, 0.5),
             "vgs": monomial(0.7, -0.1, 0.1, 0.1), "cgate": monomial(5e-15, 1.0, 1.0, 0.0),
             "cdrain": monomial(1e-15, 1.0, 0.0, 0.0), "csource": monomial(1e-15, 1.0, 0.0, 0.0),
             "noise": monomial(1e-16, -1.0, -1.0, 0.0)}
    result = {corner: {role: {"fits": dict(table)} for role in ROLES} for corner in CORNERS}
    for corner in CORNERS:
        # A squeezed cascode's output conductance four times its own; the length draws' slope as the kit's roll-off
        result[corner]["pcascode_swing"]["fits"]["gds"] = monomial(4e-7, 0.0, -1.0, 1.0)
        result[corner]["ncascode_swing"]["fits"]["gds"] = monomial(4e-7, 0.0, -1.0, 1.0)
        for role in ("pair", "source", "mirror"):
            result[corner][role]["fits"]["length_slope"] = {"terms": [monomial(6e-3, 0.0, -5.0, 0.0),
                                                                      monomial(0.05, 0.0, -1.0, 0.0)]}
    return result


def program(calibration=None):
    return FdProgram(fits(), CORNERS, calibration=calibration)


def constraint_value(built, name):
    found = next(c for c in built.constraints if c.name == name)
    return found.posynomial.value(POINT)


def test_gain_offset_raises_the_gain_that_the_program_holds():
    print("checking that a 6 dB optimistic model doubles the gain row's left side at that corner alone")
    plain = program().build()
    offset = program(Calibration(gain_offset_db={"ss_hot": 6.0})).build()
    ratio = constraint_value(offset, "gain at ss_hot") / constraint_value(plain, "gain at ss_hot")
    assert ratio == pytest.approx(10 ** (6 / 20))
    assert constraint_value(offset, "gain at tt") == pytest.approx(constraint_value(plain, "gain at tt"))


def test_swing_offset_raises_the_gain_held_at_the_swing_ends():
    print("checking that the swing's ends take their own 6 dB offset, and that the squeezed cascodes lower that gain")
    plain = program().build()
    offset = program(Calibration(swing_offset_db={"ss_hot": 6.0})).build()
    name = "gain at the swing's ends at ss_hot"
    assert constraint_value(offset, name) / constraint_value(plain, name) == pytest.approx(10 ** (6 / 20))
    figures = FdFigures(program(), POINT)
    assert figures.model_swing_gain_db("tt") < figures.model_gain_db("tt") - 1.0


def test_length_draws_count_in_the_offset():
    print("checking that a longer pair shrinks the offset by the roll-off's L**-5 term of the length draw")
    figures = FdFigures(program(), POINT)
    longer = FdFigures(program(), {**POINT, "L_pair": 0.65, "W_pair": POINT["W_pair"] * 0.5 / 0.65})
    assert longer.model_offset_sigma_v() < figures.model_offset_sigma_v()
    slope = 6e-3 * 0.5 ** -5 + 0.05 / 0.5
    assert figures.model_offset_sigma_v() > math.sqrt(2) * 3e-3 * slope


def test_settle_offset_and_common_ratios_scale_their_rows():
    print("checking that the bench ratios scale the settling, offset and common-mode rows")
    plain = program().build()
    scaled = program(Calibration(settle=2.0, offset=2.0, common=0.5)).build()
    for name, factor in (("settling at ss_hot, slewing on the half tail current", 2.0),
                         ("offset sigma at tt", 4.0), ("common-mode recovery at ss_hot", 0.5)):
        assert constraint_value(scaled, name) / constraint_value(plain, name) == pytest.approx(factor), name


def test_figures_carry_the_calibration():
    print("checking the calibrated figures against the model's")
    calibration = Calibration(gain_offset_db={"tt": 2.0}, excess_lag_deg={"tt": 5.0}, ugf_ratio={"tt": 1.25},
                              settle=1.5, offset=1.6, common=0.8)
    figures = FdFigures(program(calibration), POINT)
    assert figures.gain_db("tt") == pytest.approx(figures.model_gain_db("tt") - 2.0)
    assert figures.phase_margin_deg("tt") == pytest.approx(figures.model_phase_margin_deg("tt") - 5.0)
    assert figures.ugf_hz("tt") == pytest.approx(figures.model_ugf_hz("tt") / 1.25)
    assert figures.settling_s("ss_hot") == pytest.approx(1.5 * figures.model_settling_s("ss_hot"))
    assert figures.offset_sigma_v() == pytest.approx(1.6 * figures.model_offset_sigma_v())
    assert figures.common_recovery_s("ss_hot") == pytest.approx(0.8 * figures.model_common_recovery_s("ss_hot"))


def test_settling_model_has_a_known_answer():
    print("checking the settling model: slewing on half the tail, then the linear time constants")
    figures = FdFigures(program(), POINT)
    corner = "ss_hot"
    weighted, load = figures.program.settle_terms(corner)
    load = figures.value(load)
    inverse_beta = figures.value(weighted) / load
    gm = figures.gm(corner)
    current = 200e-6
    linear = current * inverse_beta / gm
    tau = load * inverse_beta / gm + 2e-9
    expected = (1.0 - linear) * load / current + tau * math.log(linear / 1e-3)
    assert figures.model_settling_s(corner) == pytest.approx(expected)
    assert 10e-9 < expected < 500e-9


def test_excess_lag_past_the_margin_fails():
    print("checking that a lag that leaves no room for the phase margin is refused")
    with pytest.raises(ValueError):
        program(Calibration(excess_lag_deg={"tt": 30.0})).build()


def test_rounding_keeps_the_grid_and_rounds_units_up():
    print("checking the rounded core and the CMFB's whole units")
    point = dict(POINT, W_pair=123.457, L_pair=0.5012, N_sense=4.2, N_refresh=8.0004)
    rounded, core, cmfb = round_design(point)
    width, length, count = core["pair"]
    assert count % 2 == 0 and width / count <= 10.0
    assert abs(width / count / 0.005 - round(width / count / 0.005)) < 1e-6
    assert length == pytest.approx(0.5)
    assert cmfb == {"sense": 5, "refresh": 8}
    assert rounded["N_sense"] == 5.0


def calibration(current=1.0, gain=0.0, lag=0.0, ratio=1.0):
    return Calibration(tracking={"tt": {"tail": current, "source": 1.0, "sink": 1.0}},
                       gain_offset_db={"tt": gain}, excess_lag_deg={"tt": lag}, ugf_ratio={"tt": ratio},
                       settle=ratio, offset=1.0, common=1.0)


def test_moves_pick_the_largest_in_both_orders():
    print("checking the largest moves of the calibration, each pair in both orders")
    first, second = calibration(1.0, 0.0, 0.0, 1.0), calibration(1.05, 0.5, -0.4, 1.1)
    for measured, used in ((first, second), (second, first)):
        moved = moves(measured, used)
        assert moved["current"] == pytest.approx(math.log(1.05))
        assert moved["gain"] == pytest.approx(0.5)
        assert moved["lag"] == pytest.approx(0.4)
        assert moved["ratio"] == pytest.approx(math.log(1.1))
    assert not converged(moves(first, second))
    assert converged(moves(first, calibration(1.005, 0.1, 0.1, 1.01)))


def test_later_rounds_move_half_way():
    print("checking that the first measurement is taken whole and later ones half way")
    measured, used = calibration(1.1, 2.0, 1.0, 1.44), calibration(1.0, 0.0, 3.0, 1.0)
    assert damped(measured, used, 1) is measured
    step = damped(measured, used, 2)
    assert step.gain_offset_db["tt"] == pytest.approx(1.0)
    assert step.excess_lag_deg["tt"] == pytest.approx(2.0)
    assert step.settle == pytest.approx(1.2)
    assert step.tracking["tt"]["tail"] == pytest.approx(1.1)


def test_an_impossible_gain_is_declared_infeasible():
    print("checking that the phase-one problem refuses 200 dB of gain and names the gain rows")
    from sizer.gp import InfeasibleError
    from sizer.ota_fd import FdSpecification

    with pytest.raises(InfeasibleError) as error:
        FdProgram(fits(), CORNERS, FdSpecification(gain_db=200.0)).build().solve()
    assert any(name.startswith("gain at") for name, _ in error.value.blocking)
