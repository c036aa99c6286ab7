"""The generator beyond the shipped cell: more truth tables through layout, kit DRC and LVS.

These cells are not shipped (their figures are not characterised); they prove the placer,
router and drawer are general, not tuned to one cell.
"""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from snippass import kit
from snippass.errors import NoKitError, StageError
from snippass.layout.gds import layout_cell
from snippass.logic.netlist import cell_netlist, write_cdl
from snippass.logic.sizes import DEFAULTS
from snippass.logic.spec import load_spec
from test_logic_spec import spec_of
from snippass.verify.drc import run_drc
from snippass.verify.lvs import run_lvs
from snippass.verify.sim import cpu_slots

SPECS = Path(__file__).parent / "cases" / "specs"
ROUTABLE = ["leap_inv_1", "leap_buf_1", "leap_xnor2_1", "leap_mux2_1", "chap_xyz"]


def _signoff(name: str) -> tuple[str, int, bool]:
    # the LEAP default design (inverter regenerator): what this gate-matrix placer and column
    # router can route; the cells' chosen designs wait for the solver layout
    nl = cell_netlist(spec_of(name), design=DEFAULTS[("leap", 1)])
    d = kit.run_dir("layout_test", name)
    gds, _ = layout_cell(nl, d)
    write_cdl(nl, d / f"{name}.cdl")
    drc = run_drc(gds, name, d / "drc", cores=1)  # one core per cell: cells run side by side
    lvs = run_lvs(gds, d / f"{name}.cdl", name, d / "lvs")
    return name, drc.errors, lvs.match


def test_more_cells_drc_lvs_clean():
    with ThreadPoolExecutor(min(len(ROUTABLE), cpu_slots())) as ex:
        results = list(ex.map(_signoff, ROUTABLE))
    bad = [r for r in results if r[1] or not r[2]]
    assert not bad, f"(cell, DRC errors, LVS match): {bad}"


def test_layout_is_deterministic(tmp_path):
    nl = cell_netlist(load_spec("leap_xor2_1"), design=DEFAULTS[("leap", 1)])
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    a, _ = layout_cell(nl, tmp_path / "a")
    b, _ = layout_cell(nl, tmp_path / "b")
    assert a.read_bytes() == b.read_bytes()


def test_unroutable_cell_is_one_line_error(tmp_path):
    # and2's nets need two Metal2 rows each: beyond this router (the z3 router's issue).
    nl = cell_netlist(load_spec(SPECS / "leap_and2_1.yaml"))
    with pytest.raises(StageError) as e:
        layout_cell(nl, tmp_path)
    assert "routing" in str(e.value) and "\n" not in str(e.value)
    assert not list(tmp_path.glob("*.gds")), "no half-written GDS"


def test_kit_python_is_required(monkeypatch, tmp_path):
    # DRC and LVS decks need the kit's Python (klayout): never some python3 on PATH
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(NoKitError, match="PYTHON_EXE is not set"):
        kit.kit_python()
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path))
    with pytest.raises(NoKitError, match="is not an executable file"):
        kit.kit_python()
