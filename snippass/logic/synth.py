"""A minimal gate circuit of a cell's function, by exact synthesis with z3 (mission step 1).

The weight heuristic (Logic families for cell design, 2.2.1, fig. 2.30) weighs the inputs of a
minimal circuit of logic gates (AND, OR, XOR; a negated input costs nothing). Here a circuit is
a chain of 2-input gates in normal form (each gate gives 0 when both inputs are 0, so an
inverter is always folded into the gate or output that reads the signal):

    and        a & b          or         a | b
    and_not_b  a & ~b         xor        a ^ b
    and_not_a  ~a & b

and each output is one signal of the chain (an input or a gate), possibly negated.

Which minimal circuits count, in this order (each step keeps the ties of the one before):
  1. fewest 2-input gates (exact: every smaller count is proved impossible);
  2. fewest XOR gates (the costliest 2-input gate in static CMOS, the chapter, 2.1.2; the chapter's
     own circuits use XOR only where the function is a parity);
  3. fewest gates read more than once (the chapter's circuits are formulas: fig. 2.30, 2.31).
Every circuit left after step 3 is returned, not one the solver happened to find first: the
weights (weights.py) are then the same whatever the solver's luck, names or column order.

Determinism: fixed seed and a step limit (z3 `rlimit`, a count), never a time limit.
"""
from __future__ import annotations

import functools
import itertools
from dataclasses import dataclass

import z3

from ..errors import StageError
from .spec import CellSpec, all_vectors

OPS = ("and", "and_not_b", "and_not_a", "or", "xor")
_OP_BITS = 3            # op index as a bit-vector
_SEED = 1
MAX_GATES = 8           # exact synthesis of larger circuits is not tried
STEP_LIMIT = 20_000_000  # z3 rlimit units per solver call (the full adder's costliest: ~0.5 M)
MAX_CIRCUITS = 5000     # minimal circuits enumerated at most


def apply_op(op: str, a: int, b: int) -> int:
    """One gate on 0/1 values."""
    return {"and": a & b, "and_not_b": a & ~b & 1, "and_not_a": ~a & b & 1, "or": a | b,
            "xor": a ^ b}[op]


@dataclass(frozen=True)
class Gate:
    op: str   # one of OPS
    a: int    # signal indices: 0..n-1 the inputs, n+i gate i; a < b
    b: int


@dataclass(frozen=True)
class Drive:
    """What an output is: signal `signal` (negated if `inverted`), or a constant when signal
    is None (then the value is int(inverted))."""
    signal: int | None
    inverted: bool


@dataclass(frozen=True)
class Circuit:
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    gates: tuple[Gate, ...]
    drives: tuple[Drive, ...]   # one per output

    def signal_name(self, s: int) -> str:
        n = len(self.inputs)
        return self.inputs[s] if s < n else f"g{s - n}"

    def fanout(self) -> list[int]:
        """How often each signal is read, by gates and by outputs."""
        fan = [0] * (len(self.inputs) + len(self.gates))
        for gate in self.gates:
            fan[gate.a] += 1
            fan[gate.b] += 1
        for d in self.drives:
            if d.signal is not None:
                fan[d.signal] += 1
        return fan

    def xor_gates(self) -> int:
        return sum(g.op == "xor" for g in self.gates)

    def shared_gates(self) -> int:
        """Gates whose output is read more than once."""
        n = len(self.inputs)
        return sum(1 for s, f in enumerate(self.fanout()) if s >= n and f > 1)

    def evaluate(self, vector: tuple[int, ...]) -> tuple[int, ...]:
        val = list(vector)
        for g in self.gates:
            val.append(apply_op(g.op, val[g.a], val[g.b]))
        return tuple(int(d.inverted) if d.signal is None else val[d.signal] ^ int(d.inverted)
                     for d in self.drives)


@dataclass(frozen=True)
class Synthesis:
    gates: int                    # 2-input gates of every minimal circuit
    xor_gates: int
    shared_gates: int
    circuits: tuple[Circuit, ...]  # every minimal circuit (steps 1-3), in a fixed order


def minimal_circuits(spec: CellSpec) -> Synthesis:
    """Every minimal circuit of the spec's outputs (module doc: steps 1-3)."""
    columns = tuple(tuple(spec.output_column(o).values()) for o in spec.outputs)
    return _synthesise(tuple(spec.inputs), tuple(spec.outputs), columns, spec.name,
                       MAX_GATES, STEP_LIMIT, MAX_CIRCUITS)


@functools.lru_cache(maxsize=64)
def _synthesise(inputs: tuple[str, ...], outputs: tuple[str, ...], columns: tuple[tuple[int, ...], ...],
                what: str, max_gates: int, step_limit: int, max_circuits: int) -> Synthesis:
    """minimal_circuits' work, cached by everything it depends on (the limits included)."""
    targets = [k for k, col in enumerate(columns) if len(set(col)) == 2]
    tables = [columns[k] for k in targets]
    n = len(inputs)
    gates = None
    for g in range(max_gates + 1):
        if _Problem(n, tables, g, step_limit=step_limit).first(what) is not None:
            gates = g
            break
    if gates is None:
        raise StageError(f"{what}: exact synthesis found no circuit of up to {max_gates} gates")
    xors = next(x for x in range(gates + 1)
                if _Problem(n, tables, gates, max_xor=x, step_limit=step_limit).first(what) is not None)
    found = _Problem(n, tables, gates, max_xor=xors, step_limit=step_limit).every(what, max_circuits)
    circuits = []
    for gate_list, sel in found:
        drives, it = [], iter(sel)
        for k, col in enumerate(columns):
            drives.append(next(it) if k in targets else Drive(None, bool(col[0])))
        circuits.append(Circuit(inputs, outputs, gate_list, tuple(drives)))
    fewest = min(c.shared_gates() for c in circuits)
    kept = sorted((c for c in circuits if c.shared_gates() == fewest), key=_circuit_key)
    return Synthesis(gates, xors, fewest, tuple(kept))


def _circuit_key(c: Circuit) -> tuple:
    return (tuple((OPS.index(g.op), g.a, g.b) for g in c.gates),
            tuple((-1 if d.signal is None else d.signal, d.inverted) for d in c.drives))


class _Problem:
    """Exact synthesis as a bit-vector problem (z3 bit-blasts it to SAT): g gates, each with
    input selectors a < b and an op, gate values per truth-table row, output selectors."""

    def __init__(self, n: int, tables: list[tuple[int, ...]], g: int, max_xor: int | None = None,
                 step_limit: int = STEP_LIMIT):
        rows = all_vectors(n)
        width = max(4, (n + g).bit_length() + 1)
        self.n, self.g, self.step_limit = n, g, step_limit
        # a context of its own: term ids (and so the search and its step count) do not depend
        # on what the process built before
        ctx = z3.Context()
        s = z3.SolverFor("QF_BV", ctx=ctx)
        s.set("random_seed", _SEED)
        s.set("rlimit", step_limit)
        value = [[z3.BoolVal(bool(v[j]), ctx) for v in rows] for j in range(n)]
        self.a, self.b, self.op = [], [], []
        for i in range(g):
            a, b = z3.BitVec(f"a{i}", width, ctx), z3.BitVec(f"b{i}", width, ctx)
            op = z3.BitVec(f"op{i}", _OP_BITS, ctx)
            s.add(z3.ULT(a, b), z3.ULT(b, n + i), z3.ULT(op, len(OPS)))
            x = [z3.Bool(f"x{i}_{t}", ctx) for t in range(len(rows))]
            for j, k in itertools.combinations(range(n + i), 2):
                for o, name in enumerate(OPS):
                    when = z3.And(a == j, b == k, op == o)
                    for t in range(len(rows)):
                        s.add(z3.Implies(when, x[t] == _bool_op(name, value[j][t], value[k][t])))
            value.append(x)
            self.a.append(a), self.b.append(b), self.op.append(op)
        self.sel, self.inv = [], []
        for m, table in enumerate(tables):
            sel, inv = z3.BitVec(f"s{m}", width, ctx), z3.Bool(f"p{m}", ctx)
            s.add(z3.ULT(sel, n + g))
            for j in range(n + g):
                for t in range(len(rows)):
                    s.add(z3.Implies(sel == j, z3.Xor(value[j][t], inv) == bool(table[t])))
            self.sel.append(sel), self.inv.append(inv)
        for i in range(g):  # no dead gate
            s.add(z3.Or([z3.Or(self.a[j] == n + i, self.b[j] == n + i) for j in range(i + 1, g)]
                        + [sel == n + i for sel in self.sel]))
        for i in range(g - 1):
            # two neighbouring gates that do not feed each other come in a fixed order, so a
            # circuit is found once, not once per shuffle (any circuit has such an order)
            s.add(z3.Implies(self.b[i + 1] != n + i,
                             z3.ULT(z3.Concat(self.b[i], self.a[i], self.op[i]),
                                    z3.Concat(self.b[i + 1], self.a[i + 1], self.op[i + 1]))))
        if max_xor is not None and g:
            one, zero = z3.BitVecVal(1, width, ctx), z3.BitVecVal(0, width, ctx)
            s.add(z3.ULE(z3.Sum([z3.If(op == OPS.index("xor"), one, zero) for op in self.op]), max_xor))
        self.solver = s

    def _check(self, what: str) -> bool:
        r = self.solver.check()
        if r == z3.unknown:
            raise StageError(f"{what}: exact synthesis at {self.g} gates hit the step limit "
                             f"({self.step_limit} z3 rlimit units): {self.solver.reason_unknown()}")
        return r == z3.sat

    def _read(self) -> tuple[tuple[Gate, ...], tuple[Drive, ...]]:
        m = self.solver.model()
        val = lambda e: m.eval(e, model_completion=True)
        gates = tuple(Gate(OPS[val(self.op[i]).as_long()], val(self.a[i]).as_long(),
                           val(self.b[i]).as_long()) for i in range(self.g))
        drives = tuple(Drive(val(s).as_long(), z3.is_true(val(p))) for s, p in zip(self.sel, self.inv))
        return gates, drives

    def first(self, what: str):
        return self._read() if self._check(what) else None

    def every(self, what: str, max_circuits: int = MAX_CIRCUITS) -> list:
        found = []
        while self._check(what):
            gates, drives = self._read()
            found.append((gates, drives))
            if len(found) > max_circuits:
                raise StageError(f"{what}: more than {max_circuits} minimal circuits")
            block = []
            for i, gt in enumerate(gates):
                block += [self.a[i] != gt.a, self.b[i] != gt.b, self.op[i] != OPS.index(gt.op)]
            block += [s != d.signal for s, d in zip(self.sel, drives)]
            block += [p != d.inverted for p, d in zip(self.inv, drives)]
            self.solver.add(z3.Or(block) if block else z3.BoolVal(False, self.solver.ctx))
        return found


def _bool_op(name: str, a, b):
    return {"and": lambda: z3.And(a, b), "and_not_b": lambda: z3.And(a, z3.Not(b)),
            "and_not_a": lambda: z3.And(z3.Not(a), b), "or": lambda: z3.Or(a, b),
            "xor": lambda: z3.Xor(a, b)}[name]()
