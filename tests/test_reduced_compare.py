# Tests of the comparison of the reduced extraction with Magic's netlist

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import length_sensitivity  # noqa: E402
import reduced_compare as compare  # noqa: E402

FIGURES = {
    "ota_ac": "gain_db = {gain}\nugf_mhz = {ugf}\npm_deg = {pm}\n",
    "settle": "settle_ns = {settle}\n",
    "filter_tone": "response_error_db = {response}\npower_mw = 3.2\n",
}
MAGIC = {"gain": 69.30, "ugf": 133.8, "pm": 68.04, "settle": 61.80, "response": 0.1515}


def bench_folder(root, values, seconds):
    """A signoff sim folder with one run a bench and corner."""
    for bench, text in FIGURES.items():
        for corner in compare.CORNERS:
            run = root / "spec" / bench / corner
            run.mkdir(parents=True)
            (run / "run.log").write_text(text.format(**values) + f"Total analysis time (seconds) = {seconds}\n")
    return root


def offset_folder(root, values):
    for index, value in enumerate(values):
        run = root / "spec" / "ota_offset" / f"tt_sample_{index + 1}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"offset_mv = {value}\n")
    return root


def tables(tmp_path, reduced_values, magic_offsets, reduced_offsets):
    table = compare.read_benches({
        "magic": bench_folder(tmp_path / "magic", MAGIC, 500),
        "reduced": bench_folder(tmp_path / "reduced", reduced_values, 160),
        "schematic": bench_folder(tmp_path / "schematic", MAGIC, 150)})
    offsets = {"magic": compare.pooled_offsets([offset_folder(tmp_path / "om", magic_offsets)]),
               "reduced": compare.pooled_offsets([offset_folder(tmp_path / "or", reduced_offsets)])}
    return table, offsets


def verdicts(rows):
    return {label: within for label, corner, *_, within in rows}


def test_within_budget(tmp_path):
    reduced = dict(MAGIC, pm=67.60, ugf=133.7)
    table, offsets = tables(tmp_path, reduced, [-1.0, 1.0, -2.0, 2.0], [-1.02, 1.02, -2.04, 2.04])
    rows = compare.compare(table, offsets)
    assert all(within in (True, None) for *_, within in rows)
    pm = [row for row in rows if row[0].startswith("OTA phase margin")][0]
    assert pm[4] == "-0.44"
    sigma = rows[-1]
    assert sigma[4] == "+2 %"


@pytest.mark.parametrize("pm, gain, within", [(67.50, 69.30, False), (68.58, 69.30, False), (68.04, 69.36, False),
                                              (68.04, 69.24, False), (68.30, 69.33, True)])
def test_each_sign_judged(tmp_path, pm, gain, within):
    table, offsets = tables(tmp_path, dict(MAGIC, pm=pm, gain=gain), [-1.0, 1.0], [-1.0, 1.0])
    rows = compare.compare(table, offsets)
    judged = [row[-1] for row in rows if row[0].startswith(("OTA phase margin", "OTA DC gain"))]
    assert all(judged) == within


@pytest.mark.parametrize("reduced_sigma, within", [(1.06, False), (0.94, False), (1.04, True), (0.96, True)])
def test_offset_sigma_judged_both_ways(tmp_path, reduced_sigma, within):
    magic = [-1.0, 1.0, -1.0, 1.0]
    table, offsets = tables(tmp_path, MAGIC, magic, [value * reduced_sigma for value in magic])
    assert compare.compare(table, offsets)[-1][-1] is within


def test_percent_differences(tmp_path):
    table, offsets = tables(tmp_path, dict(MAGIC, settle=61.80 * 1.006), [-1.0, 1.0], [-1.0, 1.0])
    settle = [row for row in compare.compare(table, offsets) if row[0].startswith("Settling")]
    assert settle[0][4] == "+0.6 %" and settle[0][-1] is False


def test_missing_run_fails(tmp_path):
    bench_folder(tmp_path / "magic", MAGIC, 500)
    with pytest.raises(compare.CompareError, match="is missing"):
        compare.read_benches({"magic": tmp_path / "magic", "reduced": tmp_path / "none",
                              "schematic": tmp_path / "magic"})


def test_missing_figure_fails(tmp_path):
    table, offsets = tables(tmp_path, MAGIC, [-1.0, 1.0], [-1.0, 1.0])
    del table["reduced", "settle", "tt"][0]["settle_ns"]
    with pytest.raises(compare.CompareError, match="printed no settle_ns"):
        compare.compare(table, offsets)


def test_garbled_offset_fails(tmp_path):
    folder = offset_folder(tmp_path / "offset", [0.5])
    (folder / "spec" / "ota_offset" / "tt_sample_1" / "run.log").write_text("offset_mv: nan\n")
    with pytest.raises(compare.CompareError, match="printed no offset_mv"):
        compare.pooled_offsets([folder])


def test_no_samples_fail(tmp_path):
    with pytest.raises(compare.CompareError, match="holds no mismatch sample"):
        compare.pooled_offsets([tmp_path])


def test_section_written_between_markers(tmp_path):
    document = tmp_path / "page.rst"
    document.write_text(f"Title\n=====\n\n{compare.BEGIN}\nold\n{compare.END}\n\nAfter.\n")
    compare.write_section(document, f"{compare.BEGIN}\nnew\n{compare.END}")
    assert document.read_text() == f"Title\n=====\n\n{compare.BEGIN}\nnew\n{compare.END}\n\nAfter.\n"
    with pytest.raises(compare.CompareError, match="has no"):
        compare.write_section(tmp_path / "page.rst", "x", "no begin", "no end")


def test_shorter_moves_one_device():
    text = ".subckt ota a b\nxm0 a b c d sg13_hv_nmos w=1e-05 l=6.5e-07 ng=2\nxm1 a b c d sg13_hv_nmos w=1e-05 l=5e-07\n.ends\n"
    lines = length_sensitivity.shorter(text, 1).splitlines()
    assert " l=6.5e-07 " in lines[1]
    assert lines[2].endswith(" l=4.99e-07")
