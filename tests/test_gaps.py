"""The gap list is the one place an unmet figure or an unbuilt item of the release plan may live,
and it must be current both ways: a missed item without a row fails, and so does a row whose item
is now proven. The real list is judged by `python -m snippass.gaps`, which `make test` runs last,
after the tests whose outcomes are evidence; here the judgement itself is tested on made-up
figures and a made-up world of build outputs."""
import copy
import json

import pytest

from snippass import build, gaps, release_plan
from snippass.limits import delay_ok, leakage_limit_pw, leakage_ok
from snippass.logic.spec import load_spec

# ---------------------------------------------------------------- measured figures against the limits

# A cell's figures as the build writes them, cut to what the gap list judges.
_CELL = {"kit_cell": "sg13g2_xor2_1",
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
])
def test_missed_figure_without_row_is_caught(change, row):
    now = gaps.misses(_figures(**change))
    assert row in now
    assert any(row in line and "not listed" in line for line in gaps.out_of_date({}, now))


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
    assert delay_ok(ours, 0.20) is ok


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
    assert leakage_limit_pw(KIT_PW.values()) == 180.0
    assert leakage_ok(ours_pw.values(), KIT_PW.values()) is ok


def _built_leakage(over: str, ours_pw: float) -> dict:
    """A cell's leakage figures as the build writes them, with corner `over` at ours_pw against
    the kit's vectors (worst 180 pW) and the other corners well inside."""
    return {"leakage_pw": {c: {"00": ours_pw if c == over else 100.0} for c in build.CORNERS},
            "kit_leakage_pw": {c: dict(KIT_PW) for c in build.CORNERS}}


@pytest.mark.parametrize("corner", build.CORNERS)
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


@pytest.mark.parametrize("width, bound, missed", [(9, 9, False), (8, 9, False), (10, 9, True)])
def test_width_over_the_bound_is_a_row(width, bound, missed):
    """A count: at the bound (or under it) no row, one site over it a row."""
    now = gaps.misses(_figures(width_sites=width, bound_sites=bound, kit_width_sites=8))
    assert set(now) == ({"width/c1"} if missed else set())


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


# ---------------------------------------------------------------- the release plan

# Every item the release plan (the mission and release 2) names: dropping one from
# docs/release_plan.yaml fails.
PLAN_IDS = (
    {f"cell/{c}" for c in ("leap_xor2_1", "leap_xnor2_1", "leap_mux2_1", "leap_maj3_1", "cpl_xor2_1", "cpl_fa_1")}
    | {"layout/solver"}
    | {f"cell/{c}_{d}" for c in ("leap_xor2", "leap_xnor2", "leap_mux2", "leap_maj3", "cpl_xor2", "cpl_fa")
       for d in (2, 4)}
    | {"cell/ha_1", "cell/xor3_1", "cell/compressor42_1", "cell/dpl_xor2_1", "cell/dpl_fa_1"}
    | {"corner/typ_1p50V_25C", "corner/slow_1p35V_125C", "corner/fast_1p65V_m40C", "corner/sf_1p20V_25C",
       "corner/fs_1p20V_25C", "corner/temperature_sweep"}
    | {"fault/keeper/netlist", "fault/keeper/layout", "fault/mux2_s_a0/netlist", "fault/mux2_s_a0/layout",
       "fault/fg_x1_x3/netlist", "fault/cpl_cut/netlist", "fault/cpl_cut/layout/cpl_xor2_1",
       "fault/cpl_cut/layout/cpl_fa_1", "fault/lvs/device_size", "fault/lvs/ports"}
    | {f"block/{b}" for b in ("rtl", "every_cell", "corners", "spec_check", "gate_sim", "signoff", "kit_only")})


def test_release_plan_holds_every_item():
    assert {it["id"] for it in release_plan.load_items()} == PLAN_IDS


def test_release_plan_cell_functions_are_those_of_the_specs_that_exist():
    """Every function the release plan states is the one its spec in cells/ computes, where it exists."""
    for it in release_plan.load_items():
        if "cell" in it:
            for name in it["cell"]["names"]:
                out = release_plan._function_missing(name, it["cell"])
                assert out == [] or out == [f"no spec cells/{name}.yaml"], (it["id"], out)


@pytest.mark.parametrize("bad", [
    "items:\n  - {id: a, what: x}\n",                                       # no evidence
    "items:\n  - {id: a, what: x, tests: [t], block: [rtl]}\n",             # two kinds
    "items:\n  - {id: a, tests: [t]}\n",                                    # no what
    "items:\n  - {id: a, what: x, tests: [t]}\n  - {id: a, what: y, tests: [u]}\n",  # id twice
    "items:\n  - {id: a, what: x, tests: [t], since: 3}\n",                 # unknown key
])
def test_malformed_release_plan_is_an_error(bad, tmp_path):
    from snippass.errors import SpecError
    (tmp_path / "plan.yaml").write_text(bad)
    with pytest.raises(SpecError):
        release_plan.load_items(tmp_path / "plan.yaml")


CELL = "leap_xor2_1"  # a real spec: the made-up world ships it


def _proven_world(tmp_path) -> release_plan.World:
    """A made-up build, lib/ and layout package in which cell/leap_xor2_1 and layout/solver are
    proven and nothing else is."""
    b, lib, pkg = tmp_path / "build", tmp_path / "lib", tmp_path / "layout"
    for d in (b, lib / "datasheets", pkg):
        d.mkdir(parents=True)
    table = {"".join(map(str, v)): "".join(map(str, o)) for v, o in load_spec(CELL).table.items()}
    fig = {"chosen_design": True, "regenerator": "buffer", "chosen_regenerator": "buffer", "drc_items": 0,
           "lvs": "match", "settled": {c: dict(table) for c in build.CORNERS}, "placer": "cp-sat", "router": "z3"}
    (b / "figures.json").write_text(json.dumps({"corners": list(build.CORNERS), "cells": {CELL: fig}}))
    (lib / "snippass.cdl").write_text(f".SUBCKT {CELL} A B X VDD VSS\n.ENDS\n")
    (lib / "snippass.lef").write_text(f"MACRO {CELL}\nEND {CELL}\n")
    (lib / "snippass.v").write_text(f"module {CELL} (A, B, X);\nendmodule\n")
    for c in build.CORNERS:
        (lib / build.lib_file(c)).write_text(f"library (x) {{\n  cell ({CELL}) {{\n  }}\n}}\n")
    (lib / "datasheets" / f"{CELL}.md").write_text("# x\n")
    for part in release_plan.XCHECK_PARTS:
        (b / "xcheck" / CELL / part).mkdir(parents=True)
        (b / "xcheck" / CELL / part / "report.json").write_text(json.dumps({"ok": True}))
    (b / "tests").mkdir()
    (b / "tests" / "outcomes.json").write_text(json.dumps({"tests": {
        "tests/test_signoff.py::test_cells_clean": "passed",
        "tests/test_signoff.py::test_committed_lef_equals_regenerated": "passed"}}))
    (pkg / "place.py").write_text('ENGINE = "cp-sat"\n')
    (pkg / "route.py").write_text('ENGINE = "z3"\n')
    return release_plan.World(build=b, lib=lib, layout_pkg=pkg)


def _item(item_id):
    return next(it for it in release_plan.load_items() if it["id"] == item_id)


def test_every_item_of_an_empty_world_is_a_row(tmp_path):
    world = release_plan.World(build=tmp_path / "build", lib=tmp_path / "lib", layout_pkg=tmp_path / "layout")
    assert set(gaps.release_plan_misses(world)) == PLAN_IDS


def test_a_proven_world_leaves_only_its_unbuilt_items(tmp_path):
    world = _proven_world(tmp_path)
    now = gaps.release_plan_misses(world)
    assert set(now) == PLAN_IDS - {f"cell/{CELL}", "layout/solver"}
    # GAPS.md still holding the proven item's row is stale; dropping an unbuilt item's row is a miss
    assert gaps.out_of_date({**now, f"cell/{CELL}": "old"}, now) == [f"listed but now met (stale row): cell/{CELL}"]
    dropped = dict(now)
    del dropped["cell/leap_xnor2_1"]
    assert gaps.out_of_date(dropped, now) == [f"missed but not listed: cell/leap_xnor2_1: {now['cell/leap_xnor2_1']}"]


def _damage(world: release_plan.World, what: str) -> None:
    b, lib = world.build, world.lib
    fig = json.loads((b / "figures.json").read_text())
    cell = fig["cells"][CELL]
    damaged_fields = {"chosen_design": False, "drc_items": 1, "lvs": "mismatch", "placer": "gate-matrix",
                      "settled": {**cell["settled"], "slow": {**cell["settled"]["slow"], "11": "1"}}}
    if what in damaged_fields:
        cell[what] = damaged_fields[what]
        (b / "figures.json").write_text(json.dumps(fig))
    elif what == "not built":
        fig["cells"] = {}
        (b / "figures.json").write_text(json.dumps(fig))
    elif what == "xcheck fast missed":
        (b / "xcheck" / CELL / "fast" / "report.json").write_text(json.dumps({"ok": False}))
    elif what == "xcheck docs not run":
        (b / "xcheck" / CELL / "docs" / "report.json").unlink()
    elif what == "datasheet":
        (lib / "datasheets" / f"{CELL}.md").unlink()
    elif what == "lef":
        (lib / "snippass.lef").write_text("MACRO leap_xor2_10\nEND leap_xor2_10\n")
    elif what == "slow liberty":
        (lib / build.lib_file("slow")).write_text("library (x) {\n}\n")
    elif what in ("signoff failed", "signoff not run"):
        tests = {"tests/test_signoff.py::test_cells_clean": "failed"} if what == "signoff failed" else {}
        (b / "tests" / "outcomes.json").write_text(json.dumps({"tests": tests}))
    elif what == "old engine left":
        (world.layout_pkg / "old_place.py").write_text('ENGINE = "gate-matrix"\n')


@pytest.mark.parametrize("what, item, reason", [
    ("chosen_design", f"cell/{CELL}", "not its chosen"),
    ("drc_items", f"cell/{CELL}", "kit DRC 1 items"),
    ("lvs", f"cell/{CELL}", "LVS mismatch"),
    ("settled", f"cell/{CELL}", "extracted function at slow"),
    ("not built", f"cell/{CELL}", "not built"),
    ("xcheck fast missed", f"cell/{CELL}", "xcheck fast missed"),
    ("xcheck docs not run", f"cell/{CELL}", "xcheck docs not run"),
    ("datasheet", f"cell/{CELL}", "no lib/datasheets/leap_xor2_1.md"),
    ("lef", f"cell/{CELL}", "not in lib/snippass.lef"),
    ("slow liberty", f"cell/{CELL}", f"not in lib/{build.lib_file('slow')}"),
    ("signoff failed", f"cell/{CELL}", "test tests/test_signoff.py did not pass"),
    ("signoff not run", f"cell/{CELL}", "test tests/test_signoff.py has not run"),
    ("placer", "layout/solver", "placed by gate-matrix"),
    ("old engine left", "layout/solver", "names engines ['cp-sat', 'gate-matrix', 'z3']"),
])
def test_each_missing_piece_of_evidence_keeps_the_row(what, item, reason, tmp_path):
    world = _proven_world(tmp_path)
    assert release_plan.missing(world, [_item(item)]) == {item: []}
    _damage(world, what)
    got = release_plan.missing(world, [_item(item)])[item]
    assert any(reason in x for x in got), got


def test_a_wrong_function_keeps_the_row(tmp_path):
    world = _proven_world(tmp_path)
    wrong = {"id": "cell/x", "what": "x", "cell": {"names": [CELL], "inputs": ["A", "B"], "function": {"X": "A & B"}}}
    assert release_plan.missing(world, [wrong])["cell/x"] == [f"cells/{CELL}.yaml output X is not A & B"]
    pins = {"id": "cell/x", "what": "x", "cell": {"names": [CELL], "inputs": ["A", "C"], "function": {"X": "A ^ C"}}}
    assert "the release plan says" in release_plan.missing(world, [pins])["cell/x"][0]


@pytest.mark.parametrize("outcomes, ok", [
    ({"tests/t.py::test_a": "passed"}, True),
    ({"tests/t.py::test_a[x]": "passed", "tests/t.py::test_a[y]": "passed"}, True),
    ({"tests/t.py::test_a[x]": "passed", "tests/t.py::test_a[y]": "failed"}, False),  # one parameter failed
    ({"tests/t.py::test_a": "failed"}, False),
    ({"tests/t.py::test_ab": "passed"}, False),  # another test's name that starts the same
    ({}, False),
])
def test_tests_evidence(outcomes, ok, tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "outcomes.json").write_text(json.dumps({"tests": outcomes}))
    assert (release_plan.tests_missing(release_plan.World(build=tmp_path), ["tests/t.py::test_a"]) == []) is ok


@pytest.mark.parametrize("outcomes, ok", [
    ({"tests/t.py::test_a": "passed", "tests/t.py::test_b[x]": "passed"}, True),
    ({"tests/t.py::test_a": "passed", "tests/t.py::test_b[x]": "failed"}, False),  # one test of the file
    ({"tests/t2.py::test_a": "passed"}, False),  # another file only
])
def test_tests_evidence_of_a_whole_file(outcomes, ok, tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "outcomes.json").write_text(json.dumps({"tests": outcomes}))
    assert (release_plan.tests_missing(release_plan.World(build=tmp_path), ["tests/t.py"]) == []) is ok


def test_liberty_and_temperature_evidence(tmp_path):
    world = _proven_world(tmp_path)
    lib_item = {"file": "snippass_typ_1p50V_25C.lib"}
    assert release_plan.liberty_missing(world, lib_item) == ["no lib/snippass_typ_1p50V_25C.lib"]
    (world.lib / "snippass_typ_1p50V_25C.lib").write_text("library (x) {\n  cell (other) {\n  }\n}\n")
    assert release_plan.liberty_missing(world, lib_item) == [f"{CELL} not in lib/snippass_typ_1p50V_25C.lib"]
    (world.lib / "snippass_typ_1p50V_25C.lib").write_text(f"library (x) {{\n  cell ({CELL}) {{\n  }}\n}}\n")
    assert release_plan.liberty_missing(world, lib_item) == []
    temps = {"temps_c": [-40, 25, 125]}
    assert release_plan.temperatures_missing(world, temps) == ["no build/corners/temperature.json"]
    (world.build / "corners").mkdir()
    (world.build / "corners" / "temperature.json").write_text(json.dumps({"cells": {CELL: {"-40": {}, "25": {}}}}))
    assert release_plan.temperatures_missing(world, temps) == [f"{CELL} not at [125] C"]
    (world.build / "corners" / "temperature.json").write_text(
        json.dumps({"cells": {CELL: {"-40": {}, "25": {}, "125": {}}}}))
    assert release_plan.temperatures_missing(world, temps) == []


# The block's record with every condition met (build/block/figures.json).
_BLOCK = {"designs": ["adder8", "parity16"], "masters": {CELL: 3},
          "corners": {"typ": {"setup_ws_ns": 0.0}, "slow": {"setup_ws_ns": 0.5},
                      "fast": {"setup_ws_ns": 0.5, "hold_ws_ns": 0.0}},
          "drc_items": 0, "lvs": "match", "gate_sim": {"vectors": 10_000, "mismatches": 0},
          "kit_only": {"cell_area_um2": 1.0, "leakage_pw": 1.0,
                       "corners": {c: {"setup_ws_ns": -1.0} for c in ("typ", "slow", "fast")}}}


@pytest.mark.parametrize("path, value, condition", [
    (("designs",), ["parity16"], "rtl"),
    (("masters", CELL), 0, "every_cell"),
    (("corners", "typ", "setup_ws_ns"), -1e-9, "corners"),        # just past: 0 slack is met
    (("corners", "slow", "setup_ws_ns"), -1e-9, "corners"),
    (("corners", "fast", "hold_ws_ns"), -1e-9, "corners"),
    (("gate_sim", "vectors"), 9_999, "gate_sim"),                  # one vector short
    (("gate_sim", "mismatches"), 1, "gate_sim"),
    (("drc_items",), 1, "signoff"),
    (("lvs",), "mismatch", "signoff"),
    (("kit_only", "leakage_pw"), None, "kit_only"),
    (("kit_only", "corners", "slow"), None, "kit_only"),
])
def test_block_conditions_each_side(path, value, condition, tmp_path):
    world = _proven_world(tmp_path)
    (world.build / "block").mkdir()
    record = copy.deepcopy(_BLOCK)
    (world.build / "block" / "figures.json").write_text(json.dumps(record))
    assert release_plan.block_missing(world, list(release_plan.BLOCK_CONDITIONS)) == []
    node = record
    for key in path[:-1]:
        node = node[key]
    if value is None:
        del node[path[-1]]
    else:
        node[path[-1]] = value
    (world.build / "block" / "figures.json").write_text(json.dumps(record))
    others = [c for c in release_plan.BLOCK_CONDITIONS if c != condition]
    assert release_plan.block_missing(world, others) == []
    assert release_plan.block_missing(world, [condition]) != []


# ---------------------------------------------------------------- the command

def _gaps_md(path, ids):
    path.write_text("| id | what | since |\n|----|----|----|\n" + "".join(f"| `{i}` | x | issue 16 |\n" for i in ids))
    return path


def test_main_passes_only_on_a_current_list(tmp_path, capsys):
    world = _proven_world(tmp_path)
    (world.build / "schematic").mkdir()
    (world.build / "schematic" / "figures.json").write_text(json.dumps({"cells": {}}))
    fig = json.loads((world.build / "figures.json").read_text())
    fig["cells"][CELL].update(copy.deepcopy(_CELL))  # met figures: no figure row
    (world.build / "figures.json").write_text(json.dumps(fig))
    rows = sorted(PLAN_IDS - {f"cell/{CELL}", "layout/solver"})
    assert gaps.main(_gaps_md(tmp_path / "GAPS.md", rows), world) == 0
    out = capsys.readouterr().out
    assert "    waits for: leap_xnor2_1 not built" in out and "! " not in out
    # a release plan row dropped from GAPS.md
    assert gaps.main(_gaps_md(tmp_path / "GAPS.md", rows[1:]), world) == 1
    assert f"! missed but not listed: {rows[0]}" in capsys.readouterr().out
    # a row kept for an item the made-up build proves
    assert gaps.main(_gaps_md(tmp_path / "GAPS.md", rows + [f"cell/{CELL}"]), world) == 1
    assert f"! listed but now met (stale row): cell/{CELL}" in capsys.readouterr().out


def test_main_names_a_missing_figures_file(tmp_path, capsys):
    world = _proven_world(tmp_path)
    rows = sorted(PLAN_IDS - {f"cell/{CELL}", "layout/solver"})
    assert gaps.main(_gaps_md(tmp_path / "GAPS.md", rows), world) == 1
    out = capsys.readouterr().out
    assert [x for x in out.splitlines() if x.startswith("! ")] == [
        f"! {world.build / 'schematic' / 'figures.json'} missing: the measured figures cannot be judged"]
