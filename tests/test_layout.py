"""The generator beyond the shipped cells: more truth tables through layout, kit DRC and LVS,
and the layout stage's own promises (same bytes twice, a one-line error, no half-written GDS).

These cells are not shipped (their figures are not characterised); they prove the placer,
router and drawer are general, not tuned to the shipped cells.
"""
from pathlib import Path

import pytest

from snippass import kit
from snippass.errors import NoKitError, StageError
from snippass.layout import draw, route as router
from snippass.layout.gds import layout_cell
from snippass.logic.netlist import cell_netlist, write_cdl
from snippass.logic.spec import declared_pins
from test_logic_spec import spec_of
from snippass.verify.drc import run_drc
from snippass.verify.lvs import run_lvs

SPECS = Path(__file__).parent / "cases" / "specs"
# small cells of other shapes than the shipped ones (their family's default design)
ROUTABLE = ["leap_inv_1", "leap_buf_1", "leap_and2_1"]


def _signoff(name: str) -> tuple[str, int, bool]:
    spec = spec_of(name)
    nl = cell_netlist(spec)
    d = kit.run_dir("layout_test", name)
    gds, _ = layout_cell(nl, d)
    write_cdl(nl, d / f"{name}.cdl")
    drc = run_drc(gds, name, d / "drc", cores=1)  # one core per cell: cells run side by side
    lvs = run_lvs(gds, d / f"{name}.cdl", name, d / "lvs", declared={name: declared_pins(spec)})
    return name, drc.errors, lvs.match


def test_more_cells_drc_lvs_clean():
    results = [_signoff(n) for n in ROUTABLE]  # each layout spreads its routings over the cores
    bad = [r for r in results if r[1] or not r[2]]
    assert not bad, f"(cell, DRC errors, LVS match): {bad}"


def test_layout_is_deterministic(tmp_path):
    nl = cell_netlist(spec_of("leap_buf_1"))
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    a, info_a = layout_cell(nl, tmp_path / "a")
    b, info_b = layout_cell(nl, tmp_path / "b")
    assert a.read_bytes() == b.read_bytes()
    assert (info_a.placer, info_a.router) == ("cp-sat", "z3")


def test_unconnectable_net_is_named(tmp_path):
    """A net none of whose free elements may carry it: the router names it."""
    nl = cell_netlist(spec_of("leap_inv_1"))
    g = draw.make_geometry()
    real = draw.problem_of

    def starved(*args, **kw):
        p = real(*args, **kw)
        for e in p.elements.values():
            if not e.fixed:
                e.nets = tuple(n for n in e.nets if n != "Y")
        return p

    pl = draw.placements_at(draw._devs(nl), g, sites=4, weights={}, log=[])[0]
    draw.problem_of = starved
    try:
        res = draw._routed(nl, pl, blame=True)
    finally:
        draw.problem_of = real
    assert isinstance(res, dict) and "net Y cannot be connected" in res["error"], res


def _never_routes(netlist, pl, blame=False):
    # module level: the placement candidates are routed in worker processes
    return {"error": f"routing {netlist.name}: net Y cannot be connected"}


def test_unroutable_cell_is_one_line_error(tmp_path, monkeypatch):
    nl = cell_netlist(spec_of("leap_inv_1"))
    monkeypatch.setattr(draw, "_routed", _never_routes)
    with pytest.raises(StageError) as e:
        layout_cell(nl, tmp_path)
    msg = str(e.value)
    assert "leap_inv_1" in msg and "net Y" in msg and "\n" not in msg, msg
    assert not list(tmp_path.glob("*.gds")), "no half-written GDS"


def test_router_stops_at_its_conflict_limit(monkeypatch):
    """Limits are counts: with none left, the router gives up with a one-line error."""
    monkeypatch.setattr(router, "MAX_CONFLICTS", 1)
    nl = cell_netlist(spec_of("leap_buf_1"))
    g = draw.make_geometry()
    pl = draw.placements_at(draw._devs(nl), g, sites=6, weights={}, log=[])[0]
    res = draw._routed(nl, pl)
    assert isinstance(res, dict) and "within the limits" in res["error"] and "\n" not in res["error"], res
    assert res["last_status"] == "unknown", res


def test_kit_python_is_required(monkeypatch, tmp_path):
    # DRC and LVS decks need the kit's Python (klayout): never some python3 on PATH
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(NoKitError, match="PYTHON_EXE is not set"):
        kit.kit_python()
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path))
    with pytest.raises(NoKitError, match="is not an executable file"):
        kit.kit_python()
