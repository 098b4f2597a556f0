"""Tests of the row margins table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "datasheet"))

from margins import CompareError, margin, table, worst  # noqa: E402


def test_margin_of_each_kind():
    print("margins test: one-sided and two-sided rows")
    assert margin({"min": 66}, 69.3) == pytest.approx(0.05)
    assert margin({"max": 90}, 81) == pytest.approx(0.1)
    assert margin({"max": -70}, -77) == pytest.approx(0.1)
    assert margin({"min": -30, "max": 30}, -24) == pytest.approx(0.2)
    assert margin({"min": -0.1, "max": 0.1}, 0.05) == pytest.approx(0.5)


def test_worst_over_runs_and_crossings():
    print("margins test: the least margin over the sign-off run and a crossing run, with its place")
    row = {"name": "fd_settling", "max": 90}
    runs = [("", {("fd_settling", "tt"): 70.0, ("fd_settling", "ss_hot"): 81.0}),
            ("crossing", {("fd_settling", "ss_hot_bcs"): 85.5, ("other", "tt"): 1.0})]
    found = worst(row, runs)
    assert found[1] == 85.5
    assert found[2] == "crossing ss_hot_bcs"
    assert found[0] == pytest.approx(0.05)


def test_table_pairs_and_thinner():
    print("margins test: a row beside its partner, a row of its own, and a missing value")
    fully = [{"name": "fd_settling", "max": 90, "unit": "ns"}, {"name": "fd_cm_step", "max": 45, "unit": "ns"}]
    single = [{"name": "settling", "max": 90, "unit": "ns"}]
    fully_runs = [("", {("fd_settling", "ss_hot"): 81.0, ("fd_cm_step", "ss_hot"): 36.0})]
    single_runs = [("", {("settling", "ss_hot"): 80.0})]
    body = table(fully, single, fully_runs, single_runs)
    assert body[0][:5] == ["fd_settling", "at most 90 ns", "81", "ss_hot", "10.0 %"]
    assert body[0][5:] == ["settling", "80", "ss_hot", "11.1 %", "yes"]
    assert body[1][5] == "none"
    equal = table(fully[:1], single, [("", {("fd_settling", "ss_hot"): 80.004})], single_runs)
    assert equal[0][-1] == "equal"
    with pytest.raises(CompareError):
        table(fully, single, [("", {("fd_settling", "tt"): 81.0})], single_runs)
