"""Block stage: a 16-input parity tree of leap_xor2_1 through ORFS, kit DRC, deep LVS."""
from __future__ import annotations

from pathlib import Path

import pytest

from snippass import build, kit
from snippass.block import run_block
from snippass.block.flow import PLATFORM, BlockResult, count_masters, flow_home
from snippass.block.parity import Xor2Pins, parity_verilog
from snippass.errors import NoKitError, SpecError, StageError
from snippass.verify.drc import DrcResult
from snippass.verify.lvs import LvsResult

CELL = "leap_xor2_1"
# A parity-16 tree is 15 two-input cells, all ours: a kit xor2 in their place is a failure.
EXPECTED_COUNTS = {CELL: 15, "sg13g2_xor2_1": 0}


@pytest.fixture(scope="module")
def leap_views() -> dict[str, object]:
    """Our cell's views from the build outputs (the build writes them; a missing one fails)."""
    views = {
        "gds": build.library_gds(),
        "lef": kit.LIB / f"{build.LIB_NAME}.lef",
        "cdl": kit.LIB / f"{build.LIB_NAME}.cdl",
        "libs": {c: kit.LIB / build.lib_file(c) for c in build.CORNERS},
    }
    files = [views["gds"], views["lef"], views["cdl"], *views["libs"].values()]
    missing = [str(p) for p in files if not Path(p).is_file()]
    assert not missing, f"build outputs missing (run the build first): {missing}"
    return views


@pytest.fixture(scope="module")
def block(leap_views):
    return run_block(**leap_views, run_dir=kit.run_dir("block", "parity16"), cell=CELL)


def test_verilog_instantiates_fifteen_xor2():
    text = parity_verilog(design="parity16", cell=CELL, pins=Xor2Pins())
    assert text.count(f"  {CELL} x") == 15
    assert ".A(q0), .B(q1), .X(p0_0)" in text
    assert "y <= p3_0;" in text


def test_verilog_rejects_bad_names():
    with pytest.raises(SpecError):
        parity_verilog(design="parity16", cell="bad-name", pins=Xor2Pins())
    with pytest.raises(SpecError):
        parity_verilog(design="parity16", cell=CELL, pins=Xor2Pins(), n_inputs=12)


def test_count_masters_and_subckts(tmp_path):
    v = tmp_path / "n.v"
    v.write_text("module top (a, y);\n  input a;\n  output y;\n  wire n;\n"
                 f"  {CELL} x0_0 (.A(a), .B(a), .X(n));\n  sg13g2_buf_1 \\b$1  (.A(n), .X(y));\nendmodule\n")
    assert count_masters(v) == {CELL: 1, "sg13g2_buf_1": 1}
    blocks = kit.cdl_subckts(".SUBCKT a X A VDD VSS\nM0 X A VSS VSS n\n.ENDS\n.subckt b Y VDD VSS\n.ends\n")
    assert sorted(blocks) == ["a", "b"]


def test_kit_cell_cdl_pins_and_devices():
    assert kit.stdcell_cell_cdl("sg13g2_xor2_1") == ({"A": "I", "B": "I", "X": "O", "VDD": "B", "VSS": "B"}, 10)
    with pytest.raises(NoKitError, match=r"^nokit: kit cell nokit not in .*sg13g2_stdcell.cdl$"):
        kit.stdcell_cell_cdl("nokit")


def test_flow_home_needs_makefile_and_platform(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(NoKitError, match=r"^nokit: FLOW_HOME is not set"):
        flow_home()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(NoKitError, match=r"^nokit: flow file missing: .*/Makefile"):
        flow_home()
    (tmp_path / "Makefile").write_text("")
    with pytest.raises(NoKitError, match=f"has no platform {PLATFORM}"):
        flow_home()
    (tmp_path / "platforms" / PLATFORM).mkdir(parents=True)
    assert flow_home() == tmp_path


def test_missing_view_is_a_clear_error(tmp_path):
    with pytest.raises(StageError, match="input file missing"):
        run_block(lef=tmp_path / "no.lef", gds=tmp_path / "no.gds", libs={"typ": tmp_path / "no.lib"},
                  cdl=tmp_path / "no.cdl", run_dir=tmp_path / "run", cell=CELL)


def test_block_drc_clean(block):
    assert block.drc.clean, block.drc.summary()


def test_block_lvs_match(block):
    assert block.lvs.match, block.lvs.summary()


def test_block_keeps_fifteen_leap_xor2_and_meets_timing(block):
    assert block.problems(EXPECTED_COUNTS) == [], block.summary()


def _result(counts=None, setup_ns=0.0, hold_ns=0.0) -> BlockResult:
    """A block result as run_block returns it, with made-up figures."""
    return BlockResult(design="parity16", cell=CELL,
                       cell_counts={CELL: 15, "sg13g2_dfrbpq_1": 17} if counts is None else counts,
                       drc=DrcResult("parity16", 0), lvs=LvsResult("parity16", deck_match=True, log=Path("lvs_run.txt")),
                       core_area_um2=10000.0, cell_area_um2=900.0, setup_ws_ns=setup_ns,
                       hold_ws_ns=hold_ns, run_dir=Path("run"), gds=Path("6_final.gds"),
                       cdl=Path("parity16_lvs.cdl"), netlist=Path("6_final.v"))


@pytest.mark.parametrize("change, problem", [
    ({}, None),                                                  # slack exactly 0, 15 cells
    ({"setup_ns": -1e-6}, "setup worst slack"),
    ({"hold_ns": -1e-6}, "hold worst slack"),
    ({"setup_ns": 1e-6, "hold_ns": 1e-6}, None),
    ({"counts": {CELL: 14}}, f"{CELL}: 14 instances, expected 15"),
    ({"counts": {CELL: 16}}, f"{CELL}: 16 instances, expected 15"),
    ({"counts": {}}, f"{CELL}: 0 instances, expected 15"),
    ({"counts": {CELL: 15, "sg13g2_xor2_1": 1}}, "sg13g2_xor2_1: 1 instances, expected 0"),
])
def test_problems_each_side(change, problem):
    problems = _result(**change).problems(EXPECTED_COUNTS)
    if problem is None:
        assert problems == []
    else:
        assert len(problems) == 1 and problems[0].startswith(problem), problems
