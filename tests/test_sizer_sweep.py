"""Sweep outputs: a sound table reads, a missing or garbled one fails."""

import pytest

from sizer.sweep import SweepError, read_table

COLUMNS = ["@n.x1.nsg13_hv_nmos[gm]", "@n.x1.nsg13_hv_nmos[ids]"]
HEADER = " v-sweep         " + " ".join(COLUMNS) + "\n"


def write(path, text):
    path.write_text(text)
    return path


def test_sound_table_reads(tmp_path):
    print("reading a two-point sweep")
    path = write(tmp_path / "tail.dat", HEADER + " 0.5 1e-6 2e-7\n 0.6 2e-5 1e-6\n")
    gate, columns = read_table(path, COLUMNS, 2)
    assert list(gate) == [0.5, 0.6]
    assert list(columns[COLUMNS[1]]) == [2e-7, 1e-6]


def test_missing_file_fails(tmp_path):
    print("reading a sweep that was never written")
    with pytest.raises(SweepError, match="missing"):
        read_table(tmp_path / "absent.dat", COLUMNS, 2)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" v-sweep @n.x1.nsg13_hv_nmos[gm]\n 0.5 1e-6\n", "header"),
    (HEADER + " 0.5 1e-6\n 0.6 2e-5 1e-6\n", "expected 3 numbers"),
    (HEADER + " 0.5 1e-6 abc\n 0.6 2e-5 1e-6\n", "not a number"),
    (HEADER + " 0.5 1e-6 nan\n 0.6 2e-5 1e-6\n", "not finite"),
    (HEADER + " 0.5 1e-6 2e-7\n", "expected 2 sweep points"),
])
def test_garbled_table_fails(tmp_path, text, message):
    print(f"reading a garbled sweep ({message})")
    path = write(tmp_path / "tail.dat", text)
    with pytest.raises(SweepError, match=message):
        read_table(path, COLUMNS, 2)
