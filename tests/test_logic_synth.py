"""Exact synthesis (z3): minimal gate counts, every tie returned, limits by count."""
import itertools

import pytest

from snippass.errors import StageError
from snippass.logic import synth
from snippass.logic.spec import vectors
from test_logic_spec import spec_of


# (spec, 2-input gates, XOR gates, gates read twice, minimal circuits kept); chap_xyz and
# leap_fg_1 are the worked cases of Logic families for cell design, 2.2.1.
COUNTS = [
    ("chap_xyz", 2, 1, 0, 1),      # AND(X, XOR(Y, Z)), the chapter's fig. 2.30
    ("leap_fg_1", 5, 0, 0, 2),     # the chapter's fig. 2.31: ANDs and ORs, F as SOP or POS
    ("leap_xor2_1", 1, 1, 0, 1),
    ("leap_xnor2_1", 1, 1, 0, 1),
    ("leap_mux2_1", 3, 0, 0, 2),
    ("leap_maj3_1", 4, 0, 0, 6),
    ("leap_fa_1", 5, 2, 1, 36),    # sum and carry share one XOR
    ("leap_ha_1", 2, 1, 0, 1),
    ("leap_inv_1", 0, 0, 0, 1),
]


def _tables(spec):
    return [tuple(spec.output_column(o).values()) for o in spec.outputs]


@pytest.mark.parametrize("name,gates,xors,shared,count", COUNTS)
def test_minimal_counts_and_every_circuit_is_the_function(name, gates, xors, shared, count):
    spec = spec_of(name)
    syn = synth.minimal_circuits(spec)
    assert (syn.gates, syn.xor_gates, syn.shared_gates, len(syn.circuits)) == (gates, xors, shared, count)
    for c in syn.circuits:
        assert len(c.gates) == gates and c.xor_gates() == xors and c.shared_gates() == shared
        for v in vectors(spec):
            assert c.evaluate(v) == spec.table[v], (name, c, v)
    assert len(set(syn.circuits)) == len(syn.circuits)


@pytest.mark.parametrize("name,gates", [("leap_fa_1", 5), ("leap_maj3_1", 4), ("chap_xyz", 2)])
def test_one_gate_fewer_is_impossible(name, gates):
    spec = spec_of(name)
    n = len(spec.inputs)
    assert synth._Problem(n, _tables(spec), gates - 1).first(name) is None
    assert synth._Problem(n, _tables(spec), gates).first(name) is not None


def test_fewer_xor_is_impossible_for_the_adder():
    spec = spec_of("leap_fa_1")
    assert synth._Problem(3, _tables(spec), 5, max_xor=1).first("fa") is None


def test_same_answer_on_every_run():
    spec = spec_of("leap_maj3_1")
    a = synth.minimal_circuits(spec)
    synth._synthesise.cache_clear()
    assert synth.minimal_circuits(spec) == a


def test_constant_output_needs_no_gate():
    syn = synth.minimal_circuits(spec_of("leap_tielo_1"))
    assert syn.gates == 0 and syn.circuits[0].drives == (synth.Drive(None, False),)


def test_all_three_input_functions_have_a_correct_minimal_circuit():
    # a spread sample of the 256 truth tables of 3 inputs
    vecs = list(itertools.product((0, 1), repeat=3))
    for f in range(1, 256, 37):
        col = tuple(f >> i & 1 for i in range(8))
        syn = synth._synthesise(("a", "b", "c"), ("y",), (col,), f"f{f}", synth.MAX_GATES,
                                synth.STEP_LIMIT, synth.MAX_CIRCUITS)
        for c in syn.circuits:
            assert [c.evaluate(v)[0] for v in vecs] == list(col), f


# ---------------------------------------------------------------------- limits, by count

def test_gate_limit(monkeypatch):
    spec = spec_of("leap_fa_1")  # needs 5 gates
    monkeypatch.setattr(synth, "MAX_GATES", 5)
    assert synth.minimal_circuits(spec).gates == 5
    monkeypatch.setattr(synth, "MAX_GATES", 4)
    with pytest.raises(StageError, match="no circuit of up to 4 gates"):
        synth.minimal_circuits(spec)


def test_circuit_limit(monkeypatch):
    spec = spec_of("leap_maj3_1")  # 6 minimal circuits
    monkeypatch.setattr(synth, "MAX_CIRCUITS", 6)
    assert len(synth.minimal_circuits(spec).circuits) == 6
    monkeypatch.setattr(synth, "MAX_CIRCUITS", 5)
    with pytest.raises(StageError, match="more than 5 minimal circuits"):
        synth.minimal_circuits(spec)


# z3 steps (rlimit units) the chapter's X.(Y xor Z) needs in its costliest solver call: the
# count is exact and the same on every run (each problem has its own z3 context)
XYZ_STEPS = 34504


@pytest.mark.parametrize("limit,passes", [(XYZ_STEPS, True), (XYZ_STEPS - 1, False)])
def test_step_limit(monkeypatch, limit, passes):
    spec = spec_of("chap_xyz")
    monkeypatch.setattr(synth, "STEP_LIMIT", limit)
    if passes:
        assert synth.minimal_circuits(spec).gates == 2
    else:
        with pytest.raises(StageError, match=f"hit the step limit \\({limit} z3 rlimit units\\)"):
            synth.minimal_circuits(spec)
