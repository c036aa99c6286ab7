"""The gap list is the one place an unmet figure may live, and it must be current both ways."""
import copy

import pytest

from snippass import gaps


def test_gap_list_is_current(figures, schematic_figures):
    assert gaps.out_of_date(gaps.rows(), gaps.misses(figures, schematic_figures)) == []


# A cell's figures as the build writes them, cut to what the gap list judges.
_CELL = {"kit_cell": "sg13g2_xor2_1", "chosen_design": True, "regenerator": "buffer",
         "chosen_regenerator": "buffer",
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
    ({"chosen_design": False, "regenerator": "inverter"}, "design/c1"),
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


# One spec's schematic figures as snippass.schematic writes them, cut to what the gap list judges.
def _schematic(leak=180.0, arc=0.60) -> dict:
    corner = {"leakage_pw": {"00": 100.0, "01": leak}, "kit_leakage_pw": {"00": 180.0, "01": 150.0},
              "worst_arc": {"ns": arc, "where": "A->X (B=0) fall"},
              "kit_worst_arc": {"ns": 0.30, "where": "A->X (B=0) rise"}}
    return {"cells": {"c1": {"kit": {"label": "sg13g2_xor2_1"}, "corners": {"typ": corner}}}}


@pytest.mark.parametrize("leak, arc, missed", [
    (180.0, 0.60, set()),                                   # both exactly at their limits: met
    (180.01, 0.60, {"schematic/leakage/c1/typ"}),           # 0.01 pW above the kit's worst vector
    (179.0, 0.6001, {"schematic/delay/c1/typ"}),            # just past 2x the kit's worst arc
    (200.0, 0.90, {"schematic/leakage/c1/typ", "schematic/delay/c1/typ"}),
])
def test_schematic_limits_each_side(leak, arc, missed):
    assert set(gaps.schematic_misses(_schematic(leak, arc))) == missed
    assert set(gaps.misses(_figures(), _schematic(leak, arc))) == missed


@pytest.mark.parametrize("ours, ok", [(0.40, True), (0.4001, False), (0.1, True)])
def test_delay_limit_is_relative_to_the_kit(ours, ok):
    assert gaps.delay_ok(ours, 0.20) is ok
