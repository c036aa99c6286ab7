"""The weights of Logic families for cell design, 2.2.1, fig. 2.30-2.31, from minimal circuits:
chain merging, fan-out, several outputs, ties between circuits; names and column order change
nothing."""
from fractions import Fraction as Fr

import pytest

from snippass.logic import weights
from snippass.logic.synth import Circuit, Drive, Gate
from test_logic_spec import spec_of



def weight_problems(got: dict, want: dict) -> list[str]:
    """Exact comparison of two weightings; a problem per input that differs."""
    out = [f"{x}: {got.get(x)} != {w}" for x, w in want.items() if got.get(x) != Fr(w)]
    out += [f"{x}: not expected" for x in got if x not in want]
    return out


# The chapter's figures and the six first cells' functions, exact fractions.
WANT = {
    "chap_xyz": {"X": "1/2", "Y": "1/4", "Z": "1/4"},                  # fig. 2.30
    "leap_fg_1": {"X1": "3/4", "X2": "1/2", "X3": "3/4"},              # fig. 2.31
    "chap_xyz_renamed": {"K": "1/2", "M": "1/4", "L": "1/4"},
    "chap_fg_renamed": {"P": "3/4", "Q": "1/2", "R": "3/4"},
    "leap_xor2_1": {"A": "1/2", "B": "1/2"},
    "leap_xnor2_1": {"A": "1/2", "B": "1/2"},
    "leap_mux2_1": {"A0": "1/4", "A1": "1/4", "S": "1/2"},
    "leap_maj3_1": {"A": "1/3", "B": "1/3", "C": "1/3"},
    "leap_fa_1": {"A": "2/3", "B": "2/3", "CI": "2/3"},
}


@pytest.mark.parametrize("name", sorted(WANT))
def test_weights(name):
    got = weights.cell_weights(spec_of(name)).weights
    assert weight_problems(got, WANT[name]) == []
    assert all(isinstance(w, Fr) for w in got.values())


@pytest.mark.parametrize("x", ["X", "Y", "Z"])
@pytest.mark.parametrize("delta", [Fr(1, 8), -Fr(1, 8)])
def test_a_weight_off_by_an_eighth_is_caught(x, delta):
    got = weights.cell_weights(spec_of("chap_xyz")).weights
    damaged = dict(WANT["chap_xyz"], **{x: str(Fr(WANT["chap_xyz"][x]) + delta)})
    assert weight_problems(got, damaged) == [f"{x}: {got[x]} != {damaged[x]}"]


def test_renaming_and_column_order_change_nothing():
    for a, b, names in [("chap_xyz", "chap_xyz_renamed", {"X": "K", "Y": "M", "Z": "L"}),
                        ("leap_fg_1", "chap_fg_renamed", {"X1": "P", "X2": "Q", "X3": "R"})]:
        wa, wb = weights.cell_weights(spec_of(a)), weights.cell_weights(spec_of(b))
        assert {names[x]: w for x, w in wa.weights.items()} == wb.weights
        assert len(wa.synthesis.circuits) == len(wb.synthesis.circuits)
        assert wa.synthesis.gates == wb.synthesis.gates


def test_chapter_fg_circuit_is_ands_and_ors():
    # "cuatro puertas AND (tres de ellas con una entrada negada) y dos puertas OR": the chapter's
    # circuit; ours merges G's two ANDs into AND(X1, OR(~X2, ~X3)): the weights are the same
    w = weights.cell_weights(spec_of("leap_fg_1"))
    texts = [weights.circuit_text(c) for c in w.synthesis.circuits]
    assert ["F = OR(AND(X1, X3), AND(X2, ~X3))", "G = AND(X1, OR(~X2, ~X3))"] in texts
    assert all(c.xor_gates() == 0 for c in w.synthesis.circuits)


def _circuit(gates, drives, inputs=("A", "B", "C")):
    return Circuit(tuple(inputs), tuple(f"Y{i}" for i in range(len(drives))),
                   tuple(Gate(*g) for g in gates), tuple(Drive(*d) for d in drives))


THIRD, QUARTER, HALF = Fr(1, 3), Fr(1, 4), Fr(1, 2)


@pytest.mark.parametrize("gates, text, want", [
    # same-kind chains merge: XOR(XOR(A, B), C) is one 3-input XOR, 1/3 each
    ([("xor", 0, 1), ("xor", 2, 3)], "Y0 = XOR(C, A, B)", (THIRD, THIRD, THIRD)),
    # A | B | C as OR(OR(A, B), C)
    ([("or", 0, 1), ("or", 2, 3)], None, (THIRD, THIRD, THIRD)),
    # C & ~(A | B) = AND(C, ~A, ~B): the OR read negated by an AND is an AND of negations
    ([("or", 0, 1), ("and_not_b", 2, 3)], "Y0 = AND(C, ~A, ~B)", (THIRD, THIRD, THIRD)),
    # different kinds do not merge: C & (A | B) stays two gates
    ([("or", 0, 1), ("and", 2, 3)], None, (QUARTER, QUARTER, HALF)),
    # C & (A ^ B)
    ([("xor", 0, 1), ("and", 2, 3)], None, (QUARTER, QUARTER, HALF)),
    # C & ~(A & B): the AND read negated is an OR of negations, not part of the AND
    ([("and", 0, 1), ("and_not_b", 2, 3)], "Y0 = AND(C, OR(~A, ~B))", (QUARTER, QUARTER, HALF)),
])
def test_chains_merge_only_within_one_kind(gates, text, want):
    c = _circuit(gates, [(4, False)])
    assert weights.circuit_weights(c) == dict(zip("ABC", want))
    if text is not None:
        assert weights.circuit_text(c) == [text]


def test_a_gate_read_twice_is_not_merged_and_sums_its_readers():
    # t = A ^ B read by Y0 = t ^ C and by Y1 = t: t weighs 1/2 + 1, so A and B 3/4 each
    c = _circuit([("xor", 0, 1), ("xor", 2, 3)], [(4, False), (3, False)])
    assert weights.circuit_weights(c) == {"A": Fr(3, 4), "B": Fr(3, 4), "C": Fr(1, 2)}
    assert weights.circuit_text(c) == ["g0 = XOR(A, B)", "Y0 = XOR(C, g0)", "Y1 = g0"]


def test_ties_between_circuits_average_distinct_weightings():
    # maj3: three minimal circuits each favour a different pair; the mean is symmetric
    w = weights.cell_weights(spec_of("leap_maj3_1"))
    assert sorted(tuple(d.values()) for d in w.distinct) == sorted(
        [(Fr(3, 8), Fr(3, 8), Fr(1, 4)), (Fr(3, 8), Fr(1, 4), Fr(3, 8)), (Fr(1, 4), Fr(3, 8), Fr(3, 8))])


def test_constant_output_weighs_nothing():
    w = weights.cell_weights(spec_of("leap_tielo_1"))
    assert w.weights == {"A": 0}


def test_a_weight_off_by_an_eighth_in_the_pipeline_is_caught(monkeypatch):
    real = weights.circuit_weights

    def off_by_an_eighth(c):
        w = real(c)
        w["X"] += Fr(1, 8)
        return w
    monkeypatch.setattr(weights, "circuit_weights", off_by_an_eighth)
    got = weights.cell_weights(spec_of("chap_xyz")).weights
    assert weight_problems(got, WANT["chap_xyz"]) == ["X: 5/8 != 1/2"]
