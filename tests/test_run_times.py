"""Tests of the run time table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "datasheet"))

from run_times import RunTimeError, bench_times, rst_table  # noqa: E402


def write_run(folder, *seconds):
    folder.mkdir(parents=True)
    text = "".join(f"Total analysis time (seconds) = {value}\n" for value in seconds)
    (folder / "run.log").write_text(text)


def test_known_times_by_corner(tmp_path):
    print("run times test: cumulative times read as their largest, samples summed, the crossing apart")
    write_run(tmp_path / "spec" / "filter_dc" / "tt", 400.0, 950.0)
    write_run(tmp_path / "spec" / "filter_dc" / "ss_hot", 900.0)
    write_run(tmp_path / "spec" / "offset" / "tt_sample_1", 2.0)
    write_run(tmp_path / "spec" / "offset" / "tt_sample_2", 3.0)
    write_run(tmp_path / "spec" / "loop" / "ff_cold_temp_105_vdd_3.0", 60.0)
    write_run(tmp_path / "faults" / "slip" / "run" / "spec" / "settle" / "tt", 18.0)
    table = bench_times(tmp_path)
    assert table["filter_dc"] == {"tt": 950.0, "ss_hot": 900.0}
    assert table["offset"] == {"tt": 5.0}
    assert table["loop"] == {"crossing": 60.0}
    assert table["fault slip"] == {"tt": 18.0}
    assert rst_table(table).splitlines()[-1].strip() == "- 1933"


def test_run_without_time_fails(tmp_path):
    print("run times test: a run folder with no ngspice time, or no spec folder, fails")
    (tmp_path / "spec" / "ota_ac" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "ota_ac" / "tt" / "run.log").write_text("no time here\n")
    with pytest.raises(RunTimeError):
        bench_times(tmp_path)
    with pytest.raises(RunTimeError):
        bench_times(tmp_path / "absent")
