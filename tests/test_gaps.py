"""The gap list is the one place an unmet figure may live, and it must be current both ways."""
import copy

import pytest

from snippass import gaps


def test_gap_list_is_current(figures, schematic_figures):
    assert gaps.out_of_date(gaps.rows(), gaps.misses(figures, schematic_figures)) == []


# A cell's figures as the build writes them, cut to what the gap list judges.
_CELL = {"kit_cell": "sg13g2_xor2_1", "chosen_design": True, "regenerator": "buffer",
         "chosen_regenerator": "buffer",
         "leakage_pw": {"typ": {"00": 100.0}, "slow": {"00": 500.0}},
         "kit_leakage_pw": {"typ": {"00": 180.0}, "slow": {"00": 1200.0}},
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
    ({"leakage_pw": {"typ": {"00": 100.0}, "slow": {"00": 1200.5}}}, "leakage/c1/slow"),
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


# ---- each limit just inside and just past, per corner and per edge

KIT_PW = {"00": 150.0, "01": 180.0, "10": 170.0}  # the limit is the worst kit vector, 180 pW


@pytest.mark.parametrize("ours_pw, ok", [
    ({"00": 180.0}, True),                      # equal to the limit
    ({"00": 180.0 - 1e-6}, True),               # absolute tiny below
    ({"00": 180.0 * (1 - 1e-9)}, True),         # relative tiny below
    ({"00": 175.0, "01": 100.0}, True),         # above the kit's best vector, below its worst
    ({"00": 180.0 + 1e-6}, False),              # absolute tiny above
    ({"00": 180.0 * (1 + 1e-9)}, False),        # relative tiny above
    ({"00": 100.0, "11": 180.0 + 1e-6}, False),  # one vector over is enough
])
def test_leakage_limit_each_side(ours_pw, ok):
    assert gaps.leakage_limit_pw(KIT_PW.values()) == 180.0
    assert gaps.leakage_ok(ours_pw.values(), KIT_PW.values()) is ok


def _built_leakage(over: str, ours_pw: float) -> dict:
    """A cell's leakage figures as the build writes them, with corner `over` at ours_pw against
    the kit's vectors (worst 180 pW) and the other corners well inside."""
    return {"leakage_pw": {c: {"00": ours_pw if c == over else 100.0} for c in gaps.KIT_CORNERS},
            "kit_leakage_pw": {c: dict(KIT_PW) for c in gaps.KIT_CORNERS}}


@pytest.mark.parametrize("corner", gaps.KIT_CORNERS)
@pytest.mark.parametrize("ours_pw, missed", [
    (180.0, False), (180.0 - 1e-6, False), (180.0 * (1 - 1e-9), False),
    (180.0 + 1e-6, True), (180.0 * (1 + 1e-9), True),
])
def test_leakage_row_at_each_corner(corner, ours_pw, missed):
    now = gaps.misses(_figures(**_built_leakage(corner, ours_pw)))
    assert set(now) == ({f"leakage/c1/{corner}"} if missed else set())


# Multiples of the kit's delay: exactly 2x and just under are met, 2x(1 + 1e-9) is missed.
RATIO_MET = [(2.0, False), (1.999, False), (2.0 * (1 + 1e-9), True)]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("ratio, missed", RATIO_MET)
def test_delay_row_each_edge(edge, ratio, missed):
    kit_ns = {"rise": 0.356604, "fall": 0.236138}
    delay = {**_CELL["delay"], **{f"kit_{e}_ns": kit_ns[e] for e in kit_ns},
             **{f"ours_{e}_ns": kit_ns[e] * 1.5 for e in kit_ns}}  # the other edge well inside
    delay[f"ours_{edge}_ns"] = kit_ns[edge] * ratio
    now = gaps.misses(_figures(delay=delay))
    assert set(now) == ({"delay/c1/typ"} if missed else set())


def _schematic_corners(corner: str, leak_pw: float = 100.0, ratio: float = 1.5) -> dict:
    """Schematic figures judged at typ and slow; `corner` gets leak_pw and ratio x the kit's
    worst arc, the other corner stays well inside."""
    def one(c):
        at = c == corner
        return {"leakage_pw": {"00": leak_pw if at else 100.0, "01": 90.0},
                "kit_leakage_pw": {"00": 150.0, "01": 180.0},
                "worst_arc": {"ns": 0.3 * (ratio if at else 1.5), "where": "A->X (B=0) fall"},
                "kit_worst_arc": {"ns": 0.3, "where": "A->X (B=0) rise"}}
    return {"cells": {"c1": {"kit": {"label": "sg13g2_xor2_1"},
                             "corners": {c: one(c) for c in ("typ", "slow")}}}}


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("ratio, missed", RATIO_MET)
def test_schematic_delay_row_at_each_corner(corner, ratio, missed):
    now = gaps.schematic_misses(_schematic_corners(corner, ratio=ratio))
    assert set(now) == ({f"schematic/delay/c1/{corner}"} if missed else set())


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("leak_pw, missed", [
    (180.0, False), (180.0 - 1e-6, False), (180.0 * (1 - 1e-9), False),
    (180.0 + 1e-6, True), (180.0 * (1 + 1e-9), True),
])
def test_schematic_leakage_row_at_each_corner(corner, leak_pw, missed):
    now = gaps.schematic_misses(_schematic_corners(corner, leak_pw=leak_pw))
    assert set(now) == ({f"schematic/leakage/c1/{corner}"} if missed else set())


@pytest.mark.parametrize("present", [(), ("figures.json",), ("schematic/figures.json",)])
def test_main_names_a_missing_figures_file(present, monkeypatch, tmp_path, capsys):
    for rel in present:
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / rel).write_text("{}\n")
    monkeypatch.setattr(gaps.kit, "BUILD", tmp_path)
    assert gaps.main() == 0
    out = capsys.readouterr().out
    missing = [f"! {tmp_path / rel} missing: the gap list cannot be checked"
               for rel in ("figures.json", "schematic/figures.json") if rel not in present]
    assert [x for x in out.splitlines() if x.startswith("! ")] == missing
