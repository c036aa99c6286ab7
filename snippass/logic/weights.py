"""Input weights of the weight heuristic (Logic families for cell design, 2.2.1, fig. 2.30),
exact fractions.

The chapter's rules:
    "Si se trata de la sefial de salida, el peso de dicha serd 1."
    "El peso de la salida de una puerta es dividido uniformemente entre sus entradas."
    "Siuna senal estd conectada a mas de una puerta, el peso de dicha sefial sera la acumu-
    lacion de las contribuciones de todas las puertas conectadas."
A multi-output cell adds the weights of all its outputs (the chapter, fig. 2.31).

Its gates have more than two inputs where that is natural, so the 2-input chains that
synth.py finds are first merged: a gate read only by a gate of the same associative kind (AND
into AND, OR into OR, XOR into XOR, with negated inputs free) joins that gate. A chain read
twice stays two gates (merging would copy it).

Several minimal circuits may weigh the inputs differently (a symmetric function: any of its
inputs can take the special place). Then each input takes the mean of its weights over the
distinct weightings, so names and column order cannot change the result, and inputs the
function cannot tell apart weigh the same.
"""
from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction

from .spec import CellSpec
from .synth import Circuit, Synthesis, minimal_circuits

# AND-type ops as (output negated, a negated, b negated) of a conjunction: a|b = ~(~a & ~b)
_CONJ = {"and": (False, False, False), "and_not_b": (False, False, True),
         "and_not_a": (False, True, False), "or": (True, True, True)}


@dataclass(frozen=True)
class MergedGate:
    signal: int                            # signal index of the chain's last 2-input gate
    kind: str                              # "and" | "or" | "xor"
    leaves: tuple[tuple[int, bool], ...]   # (signal, negated) per input


def _joins(c: Circuit, reader: int, negated: bool, source: int) -> bool:
    """Does gate `source` (a signal index) merge into gate `reader` that reads it with
    `negated` polarity?"""
    n = len(c.inputs)
    if source < n or c.fanout()[source] != 1:
        return False
    r, s = c.gates[reader - n].op, c.gates[source - n].op
    if r == "xor" or s == "xor":
        return r == s
    # reader sees the source's conjunction itself only if its negation undoes the source's
    return negated == _CONJ[s][0]


def _inputs_of(c: Circuit, signal: int) -> list[tuple[int, bool]]:
    gate = c.gates[signal - len(c.inputs)]
    if gate.op == "xor":
        return [(gate.a, False), (gate.b, False)]
    _, na, nb = _CONJ[gate.op]
    return [(gate.a, na), (gate.b, nb)]


def merged_gates(c: Circuit) -> list[MergedGate]:
    """The circuit with same-kind chains merged, in signal order."""
    n = len(c.inputs)

    def leaves(signal: int) -> list[tuple[int, bool]]:
        out = []
        for u, neg in _inputs_of(c, signal):
            out += leaves(u) if _joins(c, signal, neg, u) else [(u, neg)]
        return out

    absorbed = {u for s in range(n, n + len(c.gates)) for u, neg in _inputs_of(c, s)
                if _joins(c, s, neg, u)}
    gates = []
    for s in range(n, n + len(c.gates)):
        if s in absorbed:
            continue
        op = c.gates[s - n].op
        if op == "xor":
            gates.append(MergedGate(s, "xor", tuple(leaves(s))))
        elif _CONJ[op][0]:
            # ~(l1 & l2 & ...) = ~l1 | ~l2 | ...
            gates.append(MergedGate(s, "or", tuple((u, not neg) for u, neg in leaves(s))))
        else:
            gates.append(MergedGate(s, "and", tuple(leaves(s))))
    return gates


def circuit_weights(c: Circuit) -> dict[str, Fraction]:
    """The chapter's weights of one circuit's inputs."""
    w = [Fraction(0)] * (len(c.inputs) + len(c.gates))
    for d in c.drives:
        if d.signal is not None:
            w[d.signal] += 1
    for g in sorted(merged_gates(c), key=lambda m: -m.signal):  # readers before what they read
        share = w[g.signal] / len(g.leaves)
        for u, _ in g.leaves:
            w[u] += share
    return dict(zip(c.inputs, w))


def circuit_text(c: Circuit) -> list[str]:
    """The merged circuit, one line per output and per gate read more than once, e.g.
    'F = AND(X, XOR(Y, Z))'."""
    merged = {g.signal: g for g in merged_gates(c)}
    fan = c.fanout()

    def expr(s: int, negated: bool = False, top: bool = False) -> str:
        if s not in merged or (fan[s] > 1 and not top):
            return ("~" if negated else "") + c.signal_name(s)
        g = merged[s]
        kind, leaves = g.kind, g.leaves
        if negated and kind != "xor":  # De Morgan: ~AND(a, b) is written OR(~a, ~b)
            kind, leaves, negated = {"and": "or", "or": "and"}[kind], [(u, not n) for u, n in leaves], False
        args = ", ".join(expr(u, neg) for u, neg in leaves)
        return ("~" if negated else "") + f"{kind.upper()}({args})"

    lines = [f"{c.signal_name(s)} = {expr(s, top=True)}" for s in sorted(merged) if fan[s] > 1]
    for out, d in zip(c.outputs, c.drives):
        rhs = str(int(d.inverted)) if d.signal is None else expr(d.signal, d.inverted)
        lines.append(f"{out} = {rhs}")
    return lines


@dataclass(frozen=True)
class Weighting:
    weights: dict[str, Fraction]                 # per input, in spec input order
    distinct: tuple[dict[str, Fraction], ...]    # the distinct weightings averaged
    synthesis: Synthesis


def cell_weights(spec: CellSpec) -> Weighting:
    syn = minimal_circuits(spec)
    seen: dict[tuple, dict[str, Fraction]] = {}
    for c in syn.circuits:
        w = circuit_weights(c)
        seen.setdefault(tuple(w[x] for x in spec.inputs), w)
    distinct = tuple(seen[k] for k in sorted(seen))
    mean = {x: sum(w[x] for w in distinct) / len(distinct) for x in spec.inputs}
    return Weighting(mean, distinct, syn)
