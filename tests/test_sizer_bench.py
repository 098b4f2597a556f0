"""The sizer's runs of the project's benches"""

import pytest

from sizer.bench import candidate_cells, figure, header
from sizer.sweep import SweepError

CORE = {role: (10.0, 0.5, 2) for role in ("tail", "pair", "source", "pcascode", "ncascode", "mirror")}
BIAS = {name: ("nmos" if name in ("pin", "sink_vbp", "sink_vbpc", "diode_vbn", "diode_vbnc") else "pmos", 2.0, 1.0, 1)
        for name in ("pin", "diode_vbpc", "sink_vbpc", "source_vbp", "cascode_vbp", "sink_vbp", "source_vbn",
                     "cascode_vbn", "diode_vbn", "source_vbnc", "cascode_vbnc", "diode_vbnc")}
CORNER = {"process": "ss", "vdd": 3.0, "temp": 105.0, "cap": "wcs"}


def test_header_names_the_corner_and_the_seed():
    print("checking the run header of a mismatch sample at ss_hot")
    text = header(CORNER, seed=7, mismatch=True)
    assert "cornerMOShv.lib mos_ss_mismatch" in text
    assert "cornerCAP.lib cap_wcs_mismatch" in text
    assert ".option seed=7 " in text
    assert ".temp 105.0" in text and ".param vdd=3.0" in text


def test_plain_header_draws_no_mismatch():
    print("checking the run header without mismatch")
    text = header(CORNER)
    assert "mismatch" not in text
    assert "mos_ss\n" in text


def test_candidate_has_the_array_the_wires_and_the_switch_cells():
    print("checking the candidate cells")
    text = candidate_cells(CORE, BIAS, {"fold1": 62e-15})
    assert ".subckt ota inp inn out cp cn vbn vbnc vbp vbpc vdd vss" in text
    assert text.count(" cp cn cap_cmim ") == 51
    assert "cwire_fold1 fold1 vss 6.2e-14" in text
    assert ".subckt clkgen" in text and ".subckt tgate" in text


def test_missing_figure_fails():
    print("checking that a bench that printed no phase margin fails")
    with pytest.raises(SweepError):
        figure({"gain_db": 70.0}, "pm_deg", "folder")
    assert figure({"pm_deg": 61.5}, "pm_deg", "folder") == 61.5
