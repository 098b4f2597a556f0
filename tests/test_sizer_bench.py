"""The sizer's runs of the project's benches"""

import pytest

from sizer.bench import candidate_cells, figure, header
from sizer.sweep import SweepError
from sizer.trim import printed_value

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


def test_printed_value_reads_a_positive_figure(tmp_path):
    print("reading operating-point figures, and refusing a negative, a nan and a missing one")
    log = tmp_path / "op.log"
    log.write_text("Note: op\n@n.xdut.xin1.nsg13_hv_nmos[gm] = 2.5e-03\nswitch_ohm = 1.609e+03\n")
    assert printed_value(log, "@n.xdut.xin1.nsg13_hv_nmos[gm]", "gm") == 2.5e-3
    assert printed_value(log, "switch_ohm", "switch") == 1609.0
    for text in ("switch_ohm = -1.6e+03\n", "switch_ohm = nan\n", "other = 1\n"):
        log.write_text(text)
        with pytest.raises(SweepError):
            printed_value(log, "switch_ohm", "switch")


def test_settle_bench_takes_the_candidate_load():
    from pathlib import Path
    from sizer.bench import fixed_load_units, with_fixed_load
    print("retyping the settle bench's fixed load to 30 and to 45 units")
    text = (Path(__file__).resolve().parent.parent / "benches" / "settle.sp").read_text()
    units = fixed_load_units(text)
    for wanted in (30, 45):
        retyped = with_fixed_load(text, wanted)
        assert fixed_load_units(retyped) == wanted
        assert f"fixed output load of the filter, {wanted} units" in retyped
        assert retyped.count("cap_cmim") == text.count("cap_cmim") - units + wanted
        assert retyped.count("xsar") == text.count("xsar")
    assert with_fixed_load(with_fixed_load(text, 30), units) == text


def test_settle_bench_without_its_load_fails():
    from sizer.bench import with_fixed_load
    print("refusing a settle bench with no fixed load, and a count of none")
    with pytest.raises(SweepError):
        with_fixed_load("* fixed output load of the filter, 3 units\nxsar1 out 0 cap_cmim w=5.77u l=5.77u\n", 5)
    with pytest.raises(SweepError):
        with_fixed_load("* fixed output load of the filter, 1 units\nxfixed1 out 0 cap_cmim w=5.77u l=5.77u\n", 0)
