"""Sign-off of what the build made: kit DRC/LVS, abutment, function after extraction against
the Verilog model (run in Icarus), no kit copy, committed views equal the regenerated ones, and
the standby check still watching every pass node."""
import copy
import math

import pytest

from snippass import build, kit
from snippass.logic.spec import all_vectors, function_expr, load_spec
from snippass.verify import drc, leakage, lvs, sim, xor_kit
from snippass.views import datasheet, lef, liberty_compare, verilog


def test_cells_clean(built_cells):
    """The kit decks' own reports, read again: zero DRC items per cell and in the abutment
    rows, and an LVS match per cell."""
    for name in built_cells:
        assert drc.report_items(kit.BUILD / "drc" / name) == {}, name
        assert lvs.read_verdict(kit.BUILD / "lvs" / name / lvs.LOG), name
    assert drc.report_items(kit.BUILD / "drc" / "abutment") == {}


def test_extracted_function_matches_verilog_model(figures, views, tmp_path):
    for name, f in figures["cells"].items():
        spec = load_spec(name)
        (tmp_path / name).mkdir()
        model = sim.verilog_outputs(views / "snippass.v", name, spec.inputs, spec.outputs, tmp_path / name)
        want = {sim.vector_str(v): "".join(map(str, o)) for v, o in sorted(model.items())}
        for corner in build.CORNERS:
            assert f["settled"][corner] == want, f"{name} {corner}: extracted cell vs Verilog model"


def test_no_cell_equals_a_kit_cell(built_cells):
    assert xor_kit.xor_against_kit(build.library_gds(), built_cells) == []


def test_committed_lef_equals_regenerated(views):
    assert (kit.LIB / "snippass.lef").read_text() == (views / "snippass.lef").read_text()
    assert lef.check_lef(kit.LIB / "snippass.lef", build.library_gds()) == []


def test_committed_cdl_equals_regenerated(views):
    assert (kit.LIB / "snippass.cdl").read_text() == (views / "snippass.cdl").read_text()


def test_committed_liberty_within_tolerance(views):
    for c in build.CORNERS:
        f = build.lib_file(c)
        assert liberty_compare.compare_liberty(kit.LIB / f, views / f) == [], f


def test_verilog_delays_equal_liberty():
    assert verilog.check_verilog_delays(kit.LIB / "snippass.v", kit.LIB / build.lib_file("typ")) == []


def test_committed_datasheets_match_regenerated(built_cells, views):
    for name in built_cells:
        committed = (kit.LIB / "datasheets" / f"{name}.md").read_text()
        assert datasheet.compare_numbers_text(committed, (views / "datasheets" / f"{name}.md").read_text()) == [], name


def test_committed_verilog_is_written_from_committed_liberty(built_cells, tmp_path):
    """Functions from the specs and delays from the committed typ Liberty give the committed
    Verilog byte for byte (so neither a function nor a cell can drift)."""
    funcs = {n: {o: function_expr(load_spec(n), o, "verilog") for o in load_spec(n).outputs}
             for n in built_cells}
    again = verilog.write_verilog(built_cells, kit.LIB / build.lib_file("typ"), tmp_path / "v.v", funcs)
    assert again.read_text() == (kit.LIB / "snippass.v").read_text()


def test_opensta_reads_committed_liberty(tmp_path):
    import subprocess
    for c in build.CORNERS:
        tcl = tmp_path / f"{c}.tcl"
        tcl.write_text(f"read_liberty {kit.LIB / build.lib_file(c)}\nexit\n")
        p = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)],
                           capture_output=True, text=True, cwd=tmp_path)
        log = p.stdout + p.stderr
        assert p.returncode == 0 and "warning" not in log.lower() and "error" not in log.lower(), log


def pass_node_problems(figures: dict) -> list[str]:
    """The build's standby check watched the pass nodes: for every cell, corner and input
    vector, figures' pass_nodes_v holds exactly the drawn netlist's pass nodes, each a number
    at a rail as leakage.stall_check judges it (within NODE_MARGIN_V of VDD or of 0)."""
    problems = []
    for name, fig in sorted(figures["cells"].items()):
        spec = load_spec(name)
        want = set(build.drawn_netlist(spec).pass_nodes)
        vectors = [sim.vector_str(v) for v in all_vectors(len(spec.inputs))]
        for corner in build.CORNERS:
            by_vec = fig.get("pass_nodes_v", {}).get(corner, {})
            if sorted(by_vec) != vectors:
                problems.append(f"{name} {corner}: vectors {sorted(by_vec)}, expected {vectors}")
            rows = {}
            for v in vectors:
                nodes = by_vec.get(v, {})
                if set(nodes) != want:
                    problems.append(f"{name} {corner} {v}: nodes {sorted(nodes)}, "
                                    f"expected {sorted(want)}")
                bad = [n for n, x in nodes.items()
                       if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x)]
                problems += [f"{name} {corner} {v}: node {n} is {nodes[n]!r}, not a voltage"
                             for n in bad]
                vec = tuple(int(b) for b in v)
                rows[vec] = leakage.LeakRow(vec, 0.0, 0.0, 0.0,
                                            {n: x for n, x in nodes.items() if n not in bad})
            vdd = sim.corner_of(corner).vdd_v
            problems += [f"{name} {corner}: {f}" for f in leakage.stall_check(rows, vdd)]
    return problems


def test_standby_check_watches_the_pass_nodes(figures):
    assert figures["cells"]
    assert pass_node_problems(figures) == []


CELL = "leap_xor2_1"


def _figures_at_rails() -> dict:
    """pass_nodes_v as a sound build records it for CELL: every pass node at a rail, VDD on
    even-numbered vectors and 0 on odd ones (both rails), every corner."""
    spec = load_spec(CELL)
    nodes = build.drawn_netlist(spec).pass_nodes
    assert nodes
    vecs = [sim.vector_str(v) for v in all_vectors(len(spec.inputs))]
    by_corner = {c: {v: {n: sim.corner_of(c).vdd_v if k % 2 == 0 else 0.0 for n in nodes}
                     for k, v in enumerate(vecs)} for c in build.CORNERS}
    return {"cells": {CELL: {"pass_nodes_v": by_corner}}}


def test_pass_node_problems_catch_damaged_figures():
    good = _figures_at_rails()
    assert pass_node_problems(good) == []
    corner = build.CORNERS[0]
    vecs = sorted(good["cells"][CELL]["pass_nodes_v"][corner])

    def damaged(change) -> list[str]:
        figs = copy.deepcopy(good)
        change(figs["cells"][CELL]["pass_nodes_v"])
        return pass_node_problems(figs)

    node = sorted(good["cells"][CELL]["pass_nodes_v"][corner][vecs[0]])[0]
    # one node dropped
    problems = damaged(lambda pn: pn[corner][vecs[0]].pop(node))
    assert len(problems) == 1 and problems[0].startswith(f"{CELL} {corner} {vecs[0]}: nodes"), problems
    # one vector's nodes emptied; every vector's (standby run without watch_nodes)
    assert len(damaged(lambda pn: pn[corner][vecs[1]].clear())) == 1
    every = damaged(lambda pn: [pn[c][v].clear() for c in pn for v in pn[c]])
    assert len(every) == len(build.CORNERS) * len(vecs)
    # a node that is not a pass node
    assert len(damaged(lambda pn: pn[corner][vecs[0]].update(nX=0.0))) == 1
    # a corner not recorded: its vectors missing, and each vector without its nodes
    assert len(damaged(lambda pn: pn.pop(corner))) == 1 + len(vecs)
    # not a number
    assert damaged(lambda pn: pn[corner][vecs[0]].update({node: None})) == \
        [f"{CELL} {corner} {vecs[0]}: node {node} is None, not a voltage"]


@pytest.mark.parametrize("offset_v, flagged", [
    (leakage.NODE_MARGIN_V - 0.001, False), (leakage.NODE_MARGIN_V + 0.001, True)])
def test_pass_node_off_its_rail_is_flagged(offset_v, flagged):
    """Every pass node just inside / just past the margin from its rail (both rails)."""
    figs = _figures_at_rails()
    by_corner = figs["cells"][CELL]["pass_nodes_v"]
    for c, by_vec in by_corner.items():
        vdd = sim.corner_of(c).vdd_v
        for nodes in by_vec.values():
            for n, x in nodes.items():
                nodes[n] = vdd - offset_v if x > vdd / 2 else offset_v
    problems = pass_node_problems(figs)
    n_nodes = sum(len(nodes) for by_vec in by_corner.values() for nodes in by_vec.values())
    assert len(problems) == (n_nodes if flagged else 0), problems
