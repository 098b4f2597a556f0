"""Tests of the run time table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "datasheet"))

from run_times import RunTimeError, bench_times, main, rst_table  # noqa: E402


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


def test_bench_without_run_fails(tmp_path):
    print("run times test: a bench folder that holds no run fails")
    write_run(tmp_path / "spec" / "ota_ac" / "tt", 1.0)
    (tmp_path / "spec" / "settle").mkdir()
    with pytest.raises(RunTimeError, match="settle holds no run"):
        bench_times(tmp_path)


def test_configurations_print_their_runs(tmp_path, capsys):
    with capsys.disabled():
        print("run times test: each configuration's run as a plain table; a missing run or a bench with no time fails")
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    (signoff / "whole.toml").write_text('kind = "models"\n')
    (signoff / "core.toml").write_text('kind = "analog"\nname = "drawn_core"\n')
    (signoff / "absent.toml").write_text('kind = "models"\n')
    runs = tmp_path / "runs"
    write_run(runs / "whole" / "spec" / "filter_dc" / "tt", 400.0, 950.0)
    write_run(runs / "whole" / "spec" / "filter_dc" / "ss_hot", 900.0)
    (runs / "whole" / "faults" / "lvs_fault" / "run").mkdir(parents=True)
    write_run(runs / "drawn_core" / "spec" / "ota_gain" / "tt", 0.4)
    (runs / "drawn_core" / "spec" / "ota_gain" / "tt" / "run.log").write_text("no time here\n")
    whole, core, absent = (str(signoff / f"{name}.toml") for name in ("whole", "core", "absent"))

    assert main(["--configurations", whole, "--root", str(runs)]) == 0
    lines = capsys.readouterr().out.splitlines()
    with capsys.disabled():
        print("\n".join(lines))
    assert lines[1].split()[0] == "Bench"
    assert lines[2].split() == ["filter_dc", "950.0", "900.0", "-", "-", "-", "1850.0"]
    assert lines[3].split() == ["fault", "lvs_fault", "no", "bench", "run"]
    assert lines[4].split() == ["Sum", "1850.0"]

    assert main(["--configurations", whole, core, absent, "--root", str(runs)]) == 1
    errors = capsys.readouterr().err
    with capsys.disabled():
        print(errors)
    assert "holds no ngspice time" in errors
    assert f"{runs / 'absent'} is missing" in errors
    assert "2 of 3 configurations" in errors
