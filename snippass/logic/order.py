"""The OBDD's variable order: the weight heuristic (Logic families for cell design, 2.2.1,
fig. 2.30).

"cuanto mayor sea la influencia de una sefial en la funcion légica, su posicion en el OBDD debe
ser lo mas alta posible": inputs in descending weight (weights.py), root first. Inputs of equal
weight (the chapter: "las sefiales Y y Z pueden permutarse ya que tienen el mismo peso") are
ordered by building the diagram every way they can be ordered and keeping the one with the
fewest tree transistors (the shared diagram of all outputs), then by pin order (the spec's
`inputs`). An `order` in the spec, or one given on the command line, overrides the heuristic.
"""
from __future__ import annotations

import itertools
import math
from collections.abc import Sequence
from dataclasses import dataclass

from ..errors import StageError
from . import obdd
from .spec import CellSpec, check_order
from .weights import Weighting, cell_weights

MAX_TIE_ORDERS = 720  # orders tried to break ties among equal weights


@dataclass(frozen=True)
class OrderChoice:
    order: tuple[str, ...]
    candidates: dict[tuple[str, ...], int]  # tie-break: order -> tree transistors (ties only)
    rule: str  # which rule decided: "spec", "override", "weights", "tree transistors", "pin order"

    @property
    def source(self) -> str:
        """Where the order came from: "spec", "override" or "weights"."""
        return self.rule if self.rule in ("spec", "override") else "weights"


def tree_transistors(spec: CellSpec, order: Sequence[str]) -> int:
    """Pass transistors of the trees the family draws under `order`: LEAP the shared diagram
    of every output (its complement has the same shape), CPL both rails of every output."""
    return obdd.pass_transistors(obdd.cell_diagram(spec, order))


def weight_order(spec: CellSpec, weighting: Weighting) -> OrderChoice:
    w = weighting.weights
    levels = sorted(set(w.values()), reverse=True)
    groups = [[x for x in spec.inputs if w[x] == level] for level in levels]
    if math.prod(math.factorial(len(gr)) for gr in groups) > MAX_TIE_ORDERS:
        raise StageError(f"{spec.name}: more than {MAX_TIE_ORDERS} orders tie on weight "
                         f"(give an `order` in the spec)")
    orders = [tuple(itertools.chain(*parts))
              for parts in itertools.product(*(itertools.permutations(gr) for gr in groups))]
    if len(orders) == 1:
        return OrderChoice(orders[0], {}, "weights")
    cost = {o: tree_transistors(spec, o) for o in orders}
    fewest = min(cost.values())
    best = [o for o in orders if cost[o] == fewest]
    pin = {x: i for i, x in enumerate(spec.inputs)}
    chosen = min(best, key=lambda o: [pin[x] for x in o])
    return OrderChoice(chosen, cost, "tree transistors" if len(best) == 1 else "pin order")


def cell_order(spec: CellSpec, override: Sequence[str] | None = None) -> OrderChoice:
    """The order a cell is built with: `override`, else the spec's `order`, else the weight
    heuristic."""
    if override is not None:
        order = check_order(list(override), spec.inputs, f"{spec.name}: --order")
        return OrderChoice(tuple(order), {}, "override")
    if spec.order is not None:
        return OrderChoice(tuple(spec.order), {}, "spec")
    return weight_order(spec, cell_weights(spec))

