"""The FD sizer's runs of the project's benches"""

import re
from pathlib import Path

import pytest
import tomllib

from sizer.bench_fd import CORE_INSTANCES, candidate_cells, measured, mos_sizes, operating_point, with_wires
from sizer.size_fd import bench_units
from sizer.sweep import SweepError

ROOT = Path(__file__).resolve().parent.parent

CORE = {device: (10.0, 0.5, 2) for device in CORE_INSTANCES}
CORE["pair"] = (123.45, 0.56, 14)
BIAS_NAMES = ("pin", "diode_vbpc", "sink_vbpc", "source_vbp", "cascode_vbp", "sink_vbp", "source_vbn", "cascode_vbn",
              "diode_vbn", "source_vbnc", "cascode_vbnc", "diode_vbnc", "source_ref", "pair_ref", "tail_ref",
              "cascode_ref", "ncascode_ref", "sink_ref")
BIAS = {name: ("nmos", 2.0, 1.0, 1) for name in BIAS_NAMES}
CMFB = {"sense": 3, "refresh": 7}


def test_candidate_carries_every_size_and_unit_count():
    print("checking the candidate's core, bias_fd and cmfb")
    text = candidate_cells(CORE, BIAS, CMFB)
    assert "xin_p foldp inp tail vss sg13_hv_nmos w=123.450u l=0.560u ng=14" in text
    assert "xin_n foldn inn tail vss sg13_hv_nmos w=123.450u l=0.560u ng=14" in text
    assert "xsink_ref low_ref vref vss vss sg13_hv_nmos w=2.000u l=1.000u ng=1" in text
    assert len(re.findall(r"^xsense_p\d+ ctrl outp cap_cmim ", text, re.M)) == 3
    assert len(re.findall(r"^xsense_n\d+ ctrl outn cap_cmim ", text, re.M)) == 3
    assert len(re.findall(r"^xrefresh_p\d+ refresh_top_p refresh_bottom_p cap_cmim ", text, re.M)) == 7
    assert len(re.findall(r"^xrefresh_n\d+ refresh_top_n refresh_bottom_n cap_cmim ", text, re.M)) == 7
    assert text.count(" cpa cna cap_cmim ") == 51 and text.count(" cpb cnb cap_cmim ") == 51
    assert ".subckt clkgen" in text and ".subckt tgate" in text


def test_a_device_without_a_size_fails():
    print("checking that a cell device without a size, and a size without a device, fail")
    bias = dict(BIAS)
    del bias["sink_ref"]
    with pytest.raises(SweepError):
        candidate_cells(CORE, bias, CMFB)
    text = "xa d g s b sg13_hv_nmos w=1u l=1u ng=1\n"
    with pytest.raises(SweepError):
        mos_sizes(text, {"xa": (1.0, 1.0, 1), "xb": (1.0, 1.0, 1)}, "cell")
    assert mos_sizes(text, {"xa": (4.0, 0.5, 2)}, "cell") == "xa d g s b sg13_hv_nmos w=4.000u l=0.500u ng=2\n"


def test_a_failed_measurement_fails(tmp_path):
    print("checking that a measurement script with no record fails")
    with pytest.raises(SweepError):
        measured("ota_fd_measure.py", tmp_path, "offset")


def test_measurement_reads_the_offset(tmp_path):
    print("checking that a held record gives its offset")
    (tmp_path / "ota_fd_offset.op").write_text("common_mode_v = 1.501\nvcm_v = 1.5\n")
    (tmp_path / "ota_fd_offset.out").write_text("differential_mv = -2.25\n")
    assert measured("ota_fd_measure.py", tmp_path, "offset")["offset_mv"] == pytest.approx(-2.25)


def test_a_garbled_operating_point_fails(tmp_path, monkeypatch):
    print("checking that an operating point with a missing value fails")

    def fake_run(deck, folder, name):
        (folder / f"{name}.log").write_text("tail_ua = 3.0e+02\nsource_ua = garbled\n")

    monkeypatch.setattr("sizer.bench_fd.run_deck", fake_run)
    corner = {"process": "tt", "vdd": 3.3, "temp": 27.0, "cap": "typ"}
    with pytest.raises(SweepError):
        operating_point("* cells\n", corner, tmp_path, "operating")


def test_bench_units_count_each_output(tmp_path):
    print("counting settle_fd's fixed and step units, and refusing unequal sides")
    fixed = tomllib.loads((ROOT / "sizer" / "ota_sizes.toml").read_text())["load"]["units"]
    assert bench_units() == (fixed, 10)
    unit = "cap_cmim w=5.77u l=5.77u\n"
    text = (f"xfixed_a1 outp 0 {unit}xfixed_a2 outp 0 {unit}xfixed_b1 outn 0 {unit}xfixed_b2 outn 0 {unit}"
            f"xstep_a1 outp step {unit}xstep_b1 outn step {unit}")
    (tmp_path / "bench.sp").write_text(text)
    assert bench_units(tmp_path / "bench.sp") == (2, 1)
    (tmp_path / "bench.sp").write_text(text.replace("xfixed_b2 outn 0", "xother outn 0"))
    with pytest.raises(SweepError):
        bench_units(tmp_path / "bench.sp")


def test_candidate_keeps_the_program_wire_loads():
    print("checking the program's wire loads in the candidate core, before its first array unit")
    text = candidate_cells(CORE, BIAS, CMFB)
    core = text.split(".ends ota_fd")[0]
    wires = re.findall(r"^xwire_(\w+) \1 vss cparasitic c=(\S+)$", core, re.M)
    assert wires == [("foldp", "62f"), ("foldn", "62f"), ("outp", "42f"), ("outn", "42f"), ("inp", "37f"),
                     ("inn", "37f")]
    assert core.index("xwire_inn") < core.index("xcap_a1 ")
    with pytest.raises(SweepError):
        with_wires(".subckt ota_fd inp\n.ends ota_fd\n")
