"""OBDD, the two reduction rules and unary leaves of Logic families for cell design, 2.2.1, on the
chapter's worked example F = X.(Y xor Z) (fig. 2.26-2.29) and on the test specs."""
import itertools

import networkx as nx
import pytest

from snippass.logic import obdd
from snippass.logic.order import cell_order
from snippass.logic.spec import load_spec, vectors
from test_logic_spec import spec_of

F = {v: v[0] & (v[1] ^ v[2]) for v in itertools.product((0, 1), repeat=3)}
VARS = ["X", "Y", "Z"]


def kinds(g):
    out = {"var": 0, "const": 0, "leaf": 0}
    for _, a in g.nodes(data=True):
        out[a["kind"]] += 1
    return out


def same_function(g, truth=F, variables=VARS):
    return all(obdd.evaluate(g, dict(zip(variables, v))) == truth[v] for v in truth)


def test_full_obdd_of_chapter_example():
    g = obdd.build_obdd(F, VARS, ["X", "Y", "Z"])
    # figure 2.27a: a complete tree of 7 decision nodes and one '0' and one '1'
    assert kinds(g) == {"var": 7, "const": 2, "leaf": 0}
    assert g.number_of_edges() == 14
    assert [g.nodes[n]["var"] for n in obdd.decision_nodes(g)] == list("XYYZZZZ")
    assert same_function(g)


def test_reduction_rules_chapter_example():
    g = obdd.reduce_obdd(obdd.build_obdd(F, VARS, ["X", "Y", "Z"]))
    # figure 2.27b: X=0 branch collapses to '0'; X=1 keeps Y and two Z nodes
    assert kinds(g) == {"var": 4, "const": 2, "leaf": 0}
    root = obdd.root(g)
    lo, hi = obdd.children(g, root)
    assert g.nodes[root]["var"] == "X" and lo == "0" and g.nodes[hi]["var"] == "Y"
    assert same_function(g)
    # reduced means neither rule applies any more
    sig = [(a["var"],) + obdd.children(g, n) for n, a in g.nodes(data=True) if a["kind"] == "var"]
    assert len(sig) == len(set(sig)) and all(s[1] != s[2] for s in sig)


def test_unary_leaves_chapter_example():
    g = obdd.apply_unary(obdd.reduce_obdd(obdd.build_obdd(F, VARS, ["X", "Y", "Z"])))
    # figure 2.28b: the two Z nodes become follower Z and inverter Z'; 4 transistors (fig 2.29)
    assert kinds(g) == {"var": 2, "const": 1, "leaf": 2}
    assert sorted(n for n, a in g.nodes(data=True) if a["kind"] == "leaf") == ["Z", "Z'"]
    y = obdd.children(g, obdd.root(g))[1]
    assert obdd.children(g, y) == ("Z", "Z'")
    assert obdd.pass_transistors(g) == 4
    assert same_function(g)


def test_other_order_costs_six_transistors():
    # figure 2.29: a worse order for the same function needs 6 transistors
    g = obdd.apply_unary(obdd.reduce_obdd(obdd.build_obdd(F, VARS, ["Y", "Z", "X"])))
    assert obdd.pass_transistors(g) == 6
    assert same_function(g)


def test_every_order_is_correct_and_weight_order_is_best():
    cost = {}
    for order in itertools.permutations(VARS):
        g = obdd.apply_unary(obdd.reduce_obdd(obdd.build_obdd(F, VARS, order)))
        assert same_function(g)
        cost[order] = obdd.pass_transistors(g)
    assert cost[("X", "Y", "Z")] == cost[("X", "Z", "Y")] == min(cost.values()) == 4


def test_steps_leave_their_input_as_it_was():
    # a diagram is reduced from a copy: the caller's roots must not move
    t = {v: v[0] for v in itertools.product((0, 1), repeat=3)}
    r = obdd.reduce_obdd(obdd.build_obdd(t, VARS, VARS))
    before = dict(r.graph["roots"])
    u = obdd.apply_unary(r)
    assert r.graph["roots"] == before and u.graph["roots"] == {"F": "X"}
    assert same_function(r, t) and same_function(u, t)


def test_rule_one_merges_across_outputs():
    # F = X.(Y xor Z), G = Y xor Z under X, Y, Z: G's diagram is F's X=1 branch
    f = {v: v[0] & (v[1] ^ v[2]) for v in itertools.product((0, 1), repeat=3)}
    g = {v: v[1] ^ v[2] for v in f}
    d = obdd.apply_unary(obdd.reduce_obdd(obdd.build_shared({"F": f, "G": g}, VARS, VARS)))
    assert d.graph["roots"] == {"F": "#0", "G": "#1"}
    assert obdd.children(d, "#0") == ("0", "#1")
    assert obdd.pass_transistors(d) == 4  # 2 + 2 if drawn apart: 6
    for v in f:
        a = dict(zip(VARS, v))
        assert obdd.evaluate(d, a, "F") == f[v] and obdd.evaluate(d, a, "G") == g[v]
    with pytest.raises(Exception, match="name the output"):
        obdd.root(d)


def test_deterministic_names():
    mux = spec_of("leap_mux2_1")
    a = obdd.cell_diagram(mux, ["S", "A0", "A1"])
    b = obdd.cell_diagram(mux, ["S", "A0", "A1"])
    assert list(a.nodes(data=True)) == list(b.nodes(data=True))
    assert list(a.edges(keys=True)) == list(b.edges(keys=True))
    assert a.graph["roots"] == {"X": "#0"}
    # mux in order S, A0, A1: one S node choosing between follower leaves A0 and A1
    assert list(a.nodes) == ["#0", "A0", "A1"]
    m = obdd.cell_diagram(spec_of("leap_maj3_1"), ["A", "B", "C"])
    assert [n for n in m.nodes if n.startswith("#")] == ["#0", "#1", "#2"]


def test_decision_nodes_never_take_a_pin_name():
    # inputs named like decision nodes once were (v0, v1, ...): leaves must stay leaves
    names = ["v0", "v1", "v2"]
    for f in range(1, 255):
        t = {v: f >> i & 1 for i, v in enumerate(itertools.product((0, 1), repeat=3))}
        g = obdd.apply_unary(obdd.reduce_obdd(obdd.build_obdd(t, names, names)))
        assert same_function(g, t, names), f
        assert all(n not in names for n in obdd.decision_nodes(g)), f


@pytest.mark.parametrize("name", ["leap_and2_1", "leap_mux2_1", "leap_xnor2_1", "chap_xyz",
                                  "leap_maj3_1", "leap_ha_1", "leap_nand3b_1", "leap_inv_1"])
@pytest.mark.parametrize("complement", [False, True])
def test_cell_diagram_matches_table(name, complement):
    s = spec_of(name)
    order = cell_order(s).order
    shared = obdd.cell_diagram(s, order, complement=complement)
    for k, out in enumerate(s.outputs):
        col = {v: x ^ complement for v, x in s.output_column(out).items()}
        g = obdd.apply_unary(obdd.reduce_obdd(obdd.build_obdd(col, s.inputs, order)))
        assert isinstance(g, nx.MultiDiGraph)
        for v in vectors(s):
            assert obdd.evaluate(g, dict(zip(s.inputs, v))) == s.table[v][k] ^ complement
            assert obdd.evaluate(shared, dict(zip(s.inputs, v)), out) == s.table[v][k] ^ complement


def test_xor2_obdd():
    g = obdd.cell_diagram(load_spec("leap_xor2_1"), ["A", "B"], complement=True)
    # XNOR in order A, B: one A node, inverter leaf B' on its 0-branch, follower B on its 1-branch
    assert list(g.nodes) == ["#0", "B'", "B"]
    assert obdd.children(g, "#0") == ("B'", "B")
