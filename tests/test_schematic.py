"""The schematic check of every spec in cells/ (snippass.schematic): what it measured is complete
and current, and planted faults in the step-1 netlists fail it."""
import dataclasses

import pytest

from snippass import kit, schematic
from snippass.errors import StageError
from snippass.logic.netlist import cell_netlist
from snippass.logic.spec import load_spec, spec_names
from snippass.verify import bench, sim
from snippass.views import logic_doc


def test_every_spec_checked_at_both_corners(schematic_figures):
    assert sorted(schematic_figures["cells"]) == spec_names()
    assert {"leap_xor2_1", "leap_xnor2_1", "leap_mux2_1", "leap_maj3_1", "cpl_xor2_1", "cpl_fa_1",
            "leap_fg_1"} <= set(schematic_figures["cells"])
    assert schematic_figures["point"] == {"slew_ns": 0.174, "load_pf": 0.039}
    for name, f in schematic_figures["cells"].items():
        spec = load_spec(name)
        n = 2 ** len(spec.inputs)
        assert sorted(f["corners"]) == ["slow", "typ"], name
        for c, fc in f["corners"].items():
            assert len(fc["leakage_pw"]) == n and len(fc["pass_nodes_v"]) == n, (name, c)
            assert all(x > 0 for x in fc["leakage_pw"].values()), (name, c)
            # the check passed, so every restored root sits at a rail at every vector
            vdd = sim.corner_of(c).vdd_v
            for v, nodes in fc["pass_nodes_v"].items():
                assert nodes, (name, c, v)
                assert all(x < 0.05 or x > vdd - 0.05 for x in nodes.values()), (name, c, v)


def test_kit_counterparts_are_the_named_ones(schematic_figures):
    cells = schematic_figures["cells"]
    for ours, theirs in bench.KIT_CELL.items():
        assert cells[ours]["kit"]["label"] == theirs
    assert cells["leap_maj3_1"]["kit"]["label"] == "sg13g2_a21o_1"
    # the full adder: what Yosys/abc maps the same function to (several kit cells, summed)
    assert " + " in cells["cpl_fa_1"]["kit"]["label"]


def test_docs_logic_equals_regeneration(schematic_figures):
    want = (kit.BUILD / "schematic" / "logic.md").read_text()
    assert logic_doc.logic_text(schematic_figures) == want
    assert (kit.REPO / "docs" / "logic.md").read_text() == want, \
        "docs/logic.md is not current: python -m snippass.schematic --install"


def test_logic_doc_rows_carry_the_figures():
    fig = {"corners": ["typ"], "point": {"slew_ns": 0.174, "load_pf": 0.039}, "cells": {"c1": {
        "family": "cpl", "regenerator": "cross", "inputs": ["A", "B"], "weights": {"A": "1/2", "B": "1/2"},
        "order": ["A", "B"], "order_source": "weights", "tree_transistors": 4, "transistors": 12,
        "kit": {"label": "sg13g2_xor2_1", "transistors": 10},
        "corners": {"typ": {"leakage_pw": {"00": 150.04, "01": 154.46}, "kit_leakage_pw": {"00": 185.9},
                            "worst_arc": {"ns": 0.3912, "where": "A->X (B=1) rise"},
                            "kit_worst_arc": {"ns": 0.352, "where": "A->X (B=0) rise"}}}}}}
    text = logic_doc.logic_text(fig)
    assert ("| `c1` | CPL cross | A 1/2, B 1/2 | A B | 4 / 12 | sg13g2_xor2_1 (10) | 154.5 / 185.9 "
            "| 0.391 / 0.352 |") in text


def test_worst_arc_is_the_slowest_edge():
    p = lambda r, f: type("P", (), {"cell_rise": r, "cell_fall": f})()
    pts = {("A", "X", (("B", 0),)): p(0.30, 0.20), ("A", "X", (("B", 1),)): p(0.25, 0.31),
           ("B", "X", (("A", 0),)): p(0.10, 0.12)}
    assert bench.worst_arc(pts) == {"ns": 0.31, "where": "A->X (B=1) fall"}


# ---------------------------------------------------------------- planted faults

def _circuit(nl, folder, devices):
    """The netlist with its devices replaced, on the benches (SPICE in a folder of its own)."""
    folder.mkdir()
    return bench.circuit_of(dataclasses.replace(nl, devices=tuple(devices)), folder)


def _model(spec, folder):
    folder.mkdir()
    return schematic.verilog_model(spec, folder)


def _check_function(c, model, folder):
    """The schematic check's function step at typ: transient and DC against the model."""
    bench.check_function(c, bench.settled(c, "typ", folder / "func"),
                         bench.standby(c, "typ", folder / "dc"), model, "typ")


def test_mux2_with_s_and_a0_swapped_fails_the_function_check(tmp_path):
    spec = load_spec("leap_mux2_1")
    nl = cell_netlist(spec)
    model = _model(spec, tmp_path / "model")
    swap = {"S": "A0", "A0": "S"}
    devs = [dataclasses.replace(d, d=swap.get(d.d, d.d), g=swap.get(d.g, d.g), s=swap.get(d.s, d.s))
            for d in nl.devices]
    with pytest.raises(StageError, match="wrong outputs at vectors"):
        _check_function(_circuit(nl, tmp_path / "bad", devs), model, tmp_path / "bad")
    # the intact cell passes the same check
    _check_function(_circuit(nl, tmp_path / "ok", nl.devices), model, tmp_path / "ok")


def _cut(nl, node):
    """The node split in two: the last pass device that touches it as drain or source now reaches
    a new net, so the node's branches no longer meet."""
    devs = list(nl.devices)
    k = max(i for i, d in enumerate(devs) if d.role == "pass" and node in (d.d, d.s))
    d = devs[k]
    devs[k] = dataclasses.replace(d, d=node + "_cut" if d.d == node else d.d,
                                  s=node + "_cut" if d.s == node else d.s)
    return devs


# Cut nodes on the path to a pin: the complement rail the output inverter reads (xor2 n1; the
# full adder's S' root n1 and CO' root n3) and a node both sum rails share (n4). A cut on the
# function rail alone is repaired by its cross-coupled pull-up (the pin never reads that rail),
# so only timing could show it. The xor2 cut shows only in DC: a transient from one previous
# state keeps the right charge on the floating half.
@pytest.mark.parametrize("cell, node", [("cpl_xor2_1", "n1"), ("cpl_fa_1", "n1"),
                                        ("cpl_fa_1", "n3"), ("cpl_fa_1", "n4")])
def test_cut_cpl_tree_node_fails_the_function_check(cell, node, tmp_path):
    spec = load_spec(cell)
    nl = cell_netlist(spec)
    assert sum(node in (d.d, d.s) for d in nl.devices if d.role == "pass") >= 2
    model = _model(spec, tmp_path / "model")
    with pytest.raises(StageError, match=r"wrong outputs at vectors|undefined|still moving"):
        _check_function(_circuit(nl, tmp_path / "cut", _cut(nl, node)), model, tmp_path / "cut")
    _check_function(_circuit(nl, tmp_path / "ok", nl.devices), model, tmp_path / "ok")


@pytest.mark.parametrize("corner", bench.CORNERS)
def test_removed_feedback_pmos_is_flagged_by_the_standby_check(corner, tmp_path):
    spec = load_spec("leap_maj3_1")
    nl = cell_netlist(spec)
    c = _circuit(nl, tmp_path / "bad", [d for d in nl.devices if d.role != "keeper"])
    flags = bench.stall_flags(bench.standby(c, corner, tmp_path / "leak"), corner)
    assert flags and all("below VDD-0.05 V" in f for f in flags)
    # buffered LEAP: the root carries X itself, high at the vectors with two or more ones
    assert any(f.startswith("vector 011: node n0 high") for f in flags), flags
    intact = _circuit(nl, tmp_path / "ok", nl.devices)
    assert bench.stall_flags(bench.standby(intact, corner, tmp_path / "ok" / "leak"), corner) == []


@pytest.mark.parametrize("corner", bench.CORNERS)
def test_removed_cpl_pullup_is_flagged_by_the_standby_check(corner, tmp_path):
    spec = load_spec("cpl_xor2_1")
    nl = cell_netlist(spec)
    first = next(i for i, d in enumerate(nl.devices) if d.role == "pullup")
    c = _circuit(nl, tmp_path / "bad", [d for i, d in enumerate(nl.devices) if i != first])
    flags = bench.stall_flags(bench.standby(c, corner, tmp_path / "leak"), corner)
    root = nl.devices[first].d
    assert any(f"node {root} high" in f for f in flags), flags


def test_check_cell_stops_on_a_wrong_function(tmp_path, monkeypatch):
    """check_cell itself (not only its parts) raises when the schematic disagrees with the model."""
    spec = load_spec("leap_xor2_1")
    wrong = dataclasses.replace(spec, table={v: (1 - o[0],) for v, o in spec.table.items()})
    monkeypatch.setattr(schematic, "verilog_model", lambda s, d: wrong.table)
    with pytest.raises(StageError, match="schematic vs Verilog model gives wrong outputs"):
        schematic.check_cell(spec, tmp_path)


def test_unknown_cell_is_one_line(capsys):
    assert schematic.main(["nosuch_cell"]) == 2
    out, err = capsys.readouterr()
    assert err.startswith("snippass: ") and "nosuch_cell" in err and err.count("\n") == 1
