"""The weight heuristic's order: descending weight; ties by fewest tree transistors, then pin
order; a spec's `order` or an override wins."""

import pytest

from snippass.errors import SpecError, StageError
from snippass.logic import order as order_module
from snippass.logic.netlist import cell_netlist
from snippass.logic.order import cell_order, tree_transistors
from test_logic_spec import spec_of



def order_problems(got, want) -> list[str]:
    return [] if list(got) == list(want) else [f"order {' '.join(got)} != {' '.join(want)}"]


# spec -> (order, rule that decided, tree transistors under it); chap_* are the worked case of
# Logic families for cell design, 2.2.1.
WANT = {
    "chap_xyz": (["X", "Y", "Z"], "pin order", 4),           # fig. 2.29: 4 transistors
    "chap_xyz_worse": (["Y", "Z", "X"], "spec", 6),          # fig. 2.29: 6 transistors
    "chap_xyz_renamed": (["K", "M", "L"], "pin order", 4),
    "leap_fg_1": (["X3", "X1", "X2"], "tree transistors", 6),
    "chap_fg_renamed": (["R", "P", "Q"], "tree transistors", 6),
    "leap_xor2_1": (["A", "B"], "pin order", 2),
    "leap_xnor2_1": (["A", "B"], "pin order", 2),
    "leap_mux2_1": (["S", "A0", "A1"], "pin order", 2),
    "leap_maj3_1": (["A", "B", "C"], "pin order", 6),
    "leap_fa_1": (["A", "B", "CI"], "pin order", 12),
    "leap_share_1": (["X", "Y", "Z"], "spec", 4),
}


@pytest.mark.parametrize("name", sorted(WANT))
def test_order_rule_and_tree_transistors(name):
    spec = spec_of(name)
    choice = cell_order(spec)
    order, rule, tree = WANT[name]
    assert order_problems(choice.order, order) == []
    assert choice.rule == rule
    assert tree_transistors(spec, choice.order) == tree
    assert sum(d.role == "pass" for d in cell_netlist(spec).devices) == tree


@pytest.mark.parametrize("i", [0, 1])
def test_an_order_off_by_one_swap_is_caught(i):
    got = cell_order(spec_of("leap_fg_1")).order
    want = list(WANT["leap_fg_1"][0])
    want[i], want[i + 1] = want[i + 1], want[i]
    assert order_problems(got, want) != []


def test_xor2_tie_is_broken_by_pin_order():
    # issue 5 item 7: both orders give 2 tree transistors; the pin order A, B decides
    choice = cell_order(spec_of("leap_xor2_1"))
    assert choice.candidates == {("A", "B"): 2, ("B", "A"): 2}
    assert choice.source == "weights" and choice.rule == "pin order"


def test_fg_tie_is_broken_by_tree_transistors():
    choice = cell_order(spec_of("leap_fg_1"))
    assert choice.candidates == {("X1", "X3", "X2"): 10, ("X3", "X1", "X2"): 6}


def test_shared_nodes_count_once():
    spec = spec_of("leap_share_1")
    # F = X.(Y xor Z) alone needs 4; G = Y xor Z is F's Y node: 4 in all, not 6
    assert tree_transistors(spec, ["X", "Y", "Z"]) == 4
    nl = cell_netlist(spec)
    keepers = sorted(d.d for d in nl.devices if d.role == "keeper")
    assert keepers == ["n0", "n1"]  # G's root n1 is also inside F's tree


def test_override_wins_and_is_checked():
    spec = spec_of("chap_xyz")
    assert cell_order(spec, ["Y", "Z", "X"]).order == ("Y", "Z", "X")
    assert cell_order(spec, ["Y", "Z", "X"]).source == "override"
    with pytest.raises(SpecError, match="names 'W', not an input"):
        cell_order(spec, ["X", "Y", "W"])
    with pytest.raises(SpecError, match="not a permutation"):
        cell_order(spec, ["X", "Y"])


def test_tie_limit(monkeypatch):
    spec = spec_of("leap_maj3_1")  # 6 orders tie
    monkeypatch.setattr(order_module, "MAX_TIE_ORDERS", 6)
    assert len(cell_order(spec).candidates) == 6
    monkeypatch.setattr(order_module, "MAX_TIE_ORDERS", 5)
    with pytest.raises(StageError, match="more than 5 orders tie"):
        cell_order(spec)


def test_a_damaged_tie_rule_gives_an_order_off_by_one_swap_and_is_caught(monkeypatch):
    # the tie rule turned round (most tree transistors instead of fewest) puts X1 before X3
    real = order_module.tree_transistors
    monkeypatch.setattr(order_module, "tree_transistors", lambda spec, o: -real(spec, o))
    got = cell_order(spec_of("leap_fg_1")).order
    assert order_problems(got, WANT["leap_fg_1"][0]) == ["order X1 X3 X2 != X3 X1 X2"]
