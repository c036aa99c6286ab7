"""OBDD of a cell's outputs, its reduction and the unary-function leaves (Logic families for
cell design, 2.2.1).

One diagram holds every output of a cell: each output has its root, and the first reduction
rule merges equal nodes across outputs too, so outputs share the nodes where their
sub-functions coincide (the chapter: "En el caso de que tengamos un funcion multisalida, podemos
aprovechar parte de un BDD para obtener el arbol de la salida restante.").

Graph form (networkx.MultiDiGraph, so a node whose two branches meet keeps both edges):
  node attrs  kind='var'   var=<input name>          decision node
              kind='const' value=0|1                 terminal '0' / '1'
              kind='leaf'  var=<input>, inverted=bool unary leaf: follower "x" or inverter "x'"
  edge key    0 or 1 = the branch (value of the node's variable)
  graph attrs roots={output: node} in output order, order=tuple of variables root first
Node names are canonical after every step: constants '0'/'1', leaves 'x' / "x'", decision nodes
#0, #1, ... numbered breadth first from the roots (in output order), 0-branch before 1-branch
('#' is never in a pin name, so a decision node cannot take the name of a leaf).
"""
from __future__ import annotations

import itertools
from collections.abc import Mapping, Sequence

import networkx as nx

from ..errors import SpecError
from .spec import CellSpec


def _child(g: nx.MultiDiGraph, node: str, branch: int) -> str:
    for _, v, k in g.out_edges(node, keys=True):
        if k == branch:
            return v
    raise KeyError((node, branch))


def children(g: nx.MultiDiGraph, node: str) -> tuple[str, str]:
    """(0-child, 1-child) of a decision node."""
    return _child(g, node, 0), _child(g, node, 1)


def build_obdd(truth: Mapping[tuple[int, ...], int], variables: Sequence[str],
               order: Sequence[str], *, name: str = "F") -> nx.MultiDiGraph:
    """The full ordered decision tree of one function with its terminals merged (the
    chapter, fig. 2.27a). truth maps a bit vector in `variables` order to 0/1; `order` lists the
    variables root first."""
    return build_shared({name: truth}, variables, order)


def build_shared(truths: Mapping[str, Mapping[tuple[int, ...], int]], variables: Sequence[str],
                 order: Sequence[str]) -> nx.MultiDiGraph:
    """The full decision tree of every function in `truths` (output -> truth), one root each,
    all in one graph over the same order with one '0' and one '1'."""
    variables, order = list(variables), list(order)
    if sorted(order) != sorted(variables):
        raise SpecError(f"order {order} is not a permutation of {variables}")
    pos = [variables.index(x) for x in order]
    g = nx.MultiDiGraph(roots={}, order=tuple(order))
    g.add_node("0", kind="const", value=0)
    g.add_node("1", kind="const", value=1)

    def grow(out: str, truth, path: tuple[int, ...]) -> str:
        if len(path) == len(order):
            vec = [0] * len(variables)
            for p, b in zip(pos, path):
                vec[p] = b
            return str(int(truth[tuple(vec)]))
        name = f"{out}@{order[len(path)]}@{''.join(map(str, path))}"
        g.add_node(name, kind="var", var=order[len(path)])
        for b in (0, 1):
            g.add_edge(name, grow(out, truth, path + (b,)), key=b)
        return name

    for out, truth in truths.items():
        g.graph["roots"][out] = grow(out, truth, ())
    return canonical(g)


def reduce_obdd(g: nx.MultiDiGraph) -> nx.MultiDiGraph:
    """Apply the chapter's two rules until neither applies: merge nodes with the same variable
    and the same children; remove a node whose two children are the same node."""
    g = _copy(g)
    changed = True
    while changed:
        changed = False
        # rule 1: isomorphic decision nodes -> one node
        groups: dict[tuple, list[str]] = {}
        for n in sorted(g.nodes):
            if g.nodes[n]["kind"] == "var":
                groups.setdefault((g.nodes[n]["var"],) + children(g, n), []).append(n)
        for same in groups.values():
            keep, *drop = same
            for d in drop:
                _redirect(g, d, keep)
                changed = True
        # rule 2: a node whose 0- and 1-branch agree is not a decision
        for n in sorted(g.nodes):
            if n in g and g.nodes[n]["kind"] == "var":
                lo, hi = children(g, n)
                if lo == hi:
                    _redirect(g, n, lo)
                    changed = True
    _prune(g)
    return canonical(g)


def apply_unary(g: nx.MultiDiGraph) -> nx.MultiDiGraph:
    """Replace a decision node whose children are the constants by a unary leaf (the chapter,
    fig. 2.28): children (0, 1) -> follower "x", (1, 0) -> inverter "x'". The input then drives the
    transistor source directly."""
    g = _copy(g)
    for n in sorted(g.nodes):
        a = g.nodes[n]
        if a["kind"] != "var":
            continue
        lo, hi = children(g, n)
        if {lo, hi} == {"0", "1"}:
            inv = lo == "1"
            leaf = a["var"] + ("'" if inv else "")
            g.add_node(leaf, kind="leaf", var=a["var"], inverted=inv)
            _redirect(g, n, leaf)
    _prune(g)
    return canonical(g)


def cell_diagram(spec: CellSpec, order: Sequence[str], *, complement: bool = False) -> nx.MultiDiGraph:
    """The shared diagram a cell is built from, reduced and with unary leaves. LEAP: one root
    per output X, carrying X (or, with complement, its complement). CPL: for each output X a
    root 'X' and a root "X'" (its complement: same order, leaves complemented), all in one
    shared diagram, so rails of different outputs share equal sub-functions ("'" is never in a
    pin name)."""
    cols = {}
    for o in spec.outputs:
        col = spec.output_column(o)
        inv = {v: 1 - x for v, x in col.items()}
        if spec.family == "cpl":
            cols[o], cols[o + "'"] = col, inv
        else:
            cols[o] = inv if complement else col
    return apply_unary(reduce_obdd(build_shared(cols, spec.inputs, order)))


def root(g: nx.MultiDiGraph, output: str | None = None) -> str:
    """The root node of one output (`output` may be left out when there is only one)."""
    roots = g.graph["roots"]
    if output is None:
        if len(roots) != 1:
            raise SpecError(f"a diagram of {len(roots)} outputs: name the output")
        return next(iter(roots.values()))
    return roots[output]


def evaluate(g: nx.MultiDiGraph, assignment: Mapping[str, int], output: str | None = None) -> int:
    """Walk the diagram from one output's root for one input assignment."""
    n = root(g, output)
    while True:
        a = g.nodes[n]
        if a["kind"] == "const":
            return a["value"]
        if a["kind"] == "leaf":
            return assignment[a["var"]] ^ int(a["inverted"])
        n = _child(g, n, assignment[a["var"]])


def decision_nodes(g: nx.MultiDiGraph) -> list[str]:
    return [n for n in g.nodes if g.nodes[n]["kind"] == "var"]


def pass_transistors(g: nx.MultiDiGraph) -> int:
    """One pass transistor per branch of a decision node (the chapter: as many as arcs); a node
    that outputs share counts once."""
    return 2 * len(decision_nodes(g))


def _copy(g: nx.MultiDiGraph) -> nx.MultiDiGraph:
    """A copy whose roots can change without changing the original's (copy() is shallow)."""
    h = g.copy()
    h.graph["roots"] = dict(g.graph["roots"])
    return h


def _redirect(g: nx.MultiDiGraph, old: str, new: str) -> None:
    """Point every edge into `old` at `new`, then drop `old` (and its out-edges)."""
    for u, _, k in list(g.in_edges(old, keys=True)):
        g.remove_edge(u, old, key=k)
        g.add_edge(u, new, key=k)
    roots = g.graph["roots"]
    for out, r in roots.items():
        if r == old:
            roots[out] = new
    g.remove_node(old)


def _prune(g: nx.MultiDiGraph) -> None:
    keep = set(g.graph["roots"].values())
    for r in g.graph["roots"].values():
        keep |= nx.descendants(g, r)
    g.remove_nodes_from([n for n in list(g.nodes) if n not in keep])


def canonical(g: nx.MultiDiGraph) -> nx.MultiDiGraph:
    """Rename decision nodes #0.. breadth first from the roots in output order (0-branch
    first); insert nodes in that order so iteration order is the same on every run."""
    queue, seen = [], set()
    for r in g.graph["roots"].values():
        if r not in seen:
            seen.add(r)
            queue.append(r)
    bfs = []
    while queue:
        n = queue.pop(0)
        bfs.append(n)
        if g.nodes[n]["kind"] == "var":
            for c in children(g, n):
                if c not in seen:
                    seen.add(c)
                    queue.append(c)
    names, i = {}, itertools.count()
    for n in bfs:
        a = g.nodes[n]
        if a["kind"] == "var":
            names[n] = f"#{next(i)}"
        elif a["kind"] == "const":
            names[n] = str(a["value"])
        else:
            names[n] = a["var"] + ("'" if a["inverted"] else "")
    h = nx.MultiDiGraph(roots={o: names[r] for o, r in g.graph["roots"].items()},
                        order=tuple(g.graph["order"]))
    for n in bfs:
        h.add_node(names[n], **g.nodes[n])
    for n in bfs:
        if g.nodes[n]["kind"] == "var":
            for b, c in enumerate(children(g, n)):
                h.add_edge(names[n], names[c], key=b)
    return h
