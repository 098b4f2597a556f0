"""Datasheet tables"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "datasheet"))
import tables  # noqa: E402

ROWS = [{"name": "ota_gain", "figure": "ota_ac.gain_db", "min": 66, "unit": "dB", "about": "OTA DC gain"}]
SIZES = {"corner": {"tt": {"gain_db": 68.8}, "ss_hot": {"gain_db": 68.0}, "ss_cold": {"gain_db": 67.9},
                    "ff_cold": {"gain_db": 68.3}, "ff_hot": {"gain_db": 68.9}}}


def write_values(folder, lines):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return folder


def test_spread_names_the_corners_in_either_order():
    for order in (["ss_cold", "tt", "ff_cold"], ["ff_cold", "tt", "ss_cold"]):
        values = {"ss_cold": 68.3, "tt": 69.6, "ff_cold": 69.2}
        by_corner = {corner: values[corner] for corner in order}
        assert tables.spread(by_corner) == ((68.3, "ss_cold"), 69.6, (69.6, "tt"))


def test_table_holds_the_values_and_the_prediction(tmp_path):
    folder = write_values(tmp_path, ["ota_gain,tt,69.64,dB,schematic", "ota_gain,ss_hot,69.63,dB,schematic",
                                     "ota_gain,ss_cold,68.33,dB,schematic", "ota_gain,ff_cold,69.20,dB,schematic"])
    text = "\n".join(tables.table_lines(ROWS, tables.read_values(folder), SIZES))
    assert "68.33 (ss_cold)" in text
    assert "69.64 (tt)" in text
    assert "at least 66 dB" in text
    assert "67.90 (ss_cold), 68.80, 68.80 (tt)" in text


def test_missing_row_fails(tmp_path):
    folder = write_values(tmp_path, ["ota_ugf,tt,150,MHz,schematic"])
    with pytest.raises(tables.TableError, match="ota_gain"):
        tables.table_lines(ROWS, tables.read_values(folder), SIZES)


def test_garbled_model_log_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("level_error_pct = many\n")
    with pytest.raises(tables.TableError, match="level_error_pct"):
        tables.model_figures(tmp_path, "tt")
    (folder / "command.log").write_text("level_error_pct = 0.06\n")
    with pytest.raises(tables.TableError, match="settle_error_pct"):
        tables.model_figures(tmp_path, "tt")


def write_offsets(folder, offsets):
    for corner, text in offsets.items():
        where = folder / "spec" / "filter_dc" / corner
        where.mkdir(parents=True, exist_ok=True)
        (where / "post.log").write_text(f"low level: 120 readings\ngain_db = -0.0012\noffset_mv = {text}\n")


def test_offset_row_gives_the_ends_over_the_corners(tmp_path):
    print("checking the output offset's minimum and maximum, with the most negative at ss_cold, then at ff_cold")
    for low_corner, high_corner in (("ss_cold", "ff_cold"), ("ff_cold", "ss_cold")):
        offsets = {"tt": "-1.1", "ss_hot": "-0.9", low_corner: "-2.5", high_corner: "0.4"}
        write_offsets(tmp_path, offsets)
        text = "\n".join(tables.printed_lines(tmp_path))
        print(text)
        assert f"- -2.50 ({low_corner})" in text
        assert f"- 0.4000 ({high_corner})" in text
        assert "- -1.10\n" in text
        assert "extracted OTA" in text


def test_missing_or_garbled_offset_fails(tmp_path):
    print("checking that a missing corner, a garbled figure and an absent figure fail")
    write_offsets(tmp_path, {"tt": "-1.1", "ss_hot": "-0.9", "ss_cold": "-2.5"})
    with pytest.raises(tables.TableError, match="ff_cold"):
        tables.printed_lines(tmp_path)
    write_offsets(tmp_path, {"ff_cold": "nan"})
    with pytest.raises(tables.TableError, match="offset_mv"):
        tables.printed_lines(tmp_path)
    write_offsets(tmp_path, {"ff_cold": "low"})
    with pytest.raises(tables.TableError, match="offset_mv"):
        tables.printed_lines(tmp_path)
    (tmp_path / "spec" / "filter_dc" / "ff_cold" / "post.log").write_text("gain_db = -0.0012\n")
    with pytest.raises(tables.TableError, match="offset_mv"):
        tables.printed_lines(tmp_path)
