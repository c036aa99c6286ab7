"""The gap list is the one place an unmet figure may live, and it must be current both ways."""
import copy

import pytest

from snippass import gaps


def test_gap_list_is_current(figures):
    assert gaps.out_of_date(gaps.rows(), gaps.misses(figures)) == []


# A cell's figures as the build writes them, cut to what the gap list judges.
_CELL = {"kit_cell": "sg13g2_xor2_1",
         "leakage_ok": {"typ": True, "slow": True},
         "leakage_pw": {"typ": {"00": 100.0}, "slow": {"00": 500.0}},
         "leakage_limit_pw": {"typ": 180.0, "slow": 1200.0},
         "delay": {"corner": "typ", "related_pin": "A", "output": "X",
                   "ours_rise_ns": 0.30, "kit_rise_ns": 0.20, "ours_fall_ns": 0.30, "kit_fall_ns": 0.20}}


def _figures(**change) -> dict:
    cell = copy.deepcopy(_CELL)
    for key, value in change.items():
        cell[key] = value
    return {"corners": ["typ", "slow", "fast"], "cells": {"c1": cell}}


def test_met_figures_need_no_row():
    assert gaps.misses(_figures()) == {}


@pytest.mark.parametrize("change, row", [
    ({"leakage_ok": {"typ": True, "slow": False}}, "leakage/c1/slow"),
    ({"delay": {**_CELL["delay"], "ours_fall_ns": 0.41}}, "delay/c1/typ"),
])
def test_missed_figure_without_row_is_caught(change, row):
    now = gaps.misses(_figures(**change))
    assert row in now
    assert any(row in line and "not listed" in line for line in gaps.out_of_date({}, now))


def test_missing_corner_is_a_gap():
    figures = _figures()
    figures["corners"] = ["typ", "slow"]
    assert "corner/fast" in gaps.misses(figures)


def test_stale_row_is_caught():
    lines = gaps.out_of_date({"delay/c1/typ": "old"}, gaps.misses(_figures()))
    assert lines == ["listed but now met (stale row): delay/c1/typ"]


def test_rows_read_from_markdown(tmp_path):
    md = tmp_path / "GAPS.md"
    md.write_text("| id | what | since |\n|----|----|----|\n| `leakage/c1/slow` | worst 9 pW | issue 2 |\n")
    assert gaps.rows(md) == {"leakage/c1/slow": "worst 9 pW | issue 2"}
