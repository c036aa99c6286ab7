"""Step 1 of a cell as plain data: weights, order, reduced diagram, transistor counts.

`python -m snippass.logic` prints it (text or JSON); tests compare it with
the worked examples of Logic families for cell design, 2.2.1-2.2.2 (fig. 2.26-2.32).
"""
from __future__ import annotations

from collections.abc import Sequence

from ..errors import StageError
from . import obdd
from .netlist import Netlist, cell_netlist
from .order import OrderChoice, cell_order
from .spec import CellSpec
from .weights import Weighting, cell_weights, circuit_text


def diagram_rows(spec: CellSpec, order: Sequence[str]) -> dict:
    """The shared reduced diagram of the outputs (the chapter's ROBDD*, unary leaves included;
    the LEAP tree is the same diagram, or with its leaves complemented); for CPL both rails of
    every output (X and X')."""
    g = obdd.cell_diagram(spec, order)
    nodes = []
    for n, a in g.nodes(data=True):
        if a["kind"] == "var":
            lo, hi = obdd.children(g, n)
            nodes.append({"node": n, "var": a["var"], "lo": lo, "hi": hi})
    return {"roots": dict(g.graph["roots"]), "nodes": nodes}


def step1(spec: CellSpec, override: Sequence[str] | None = None) -> tuple[dict, Netlist]:
    """The report of one spec and its step-1 netlist (built under the reported order).

    With an order given (the spec's or `override`) the netlist does not need the weights: if
    exact synthesis fails then, the report says why in `weights_error` instead of failing."""
    choice: OrderChoice = cell_order(spec, override)
    nl = cell_netlist(spec, order=choice.order)
    report = {"name": spec.name, "family": spec.family, "drive": spec.drive,
              "inputs": list(spec.inputs), "outputs": list(spec.outputs)}
    try:
        weighting: Weighting | None = cell_weights(spec)
    except StageError as e:
        if choice.source == "weights":
            raise
        weighting = None
        report["weights_error"] = str(e)
    if weighting is not None:
        syn = weighting.synthesis
        report.update({
            "circuit": {"gates": syn.gates, "xor_gates": syn.xor_gates,
                        "shared_gates": syn.shared_gates, "circuits": len(syn.circuits),
                        "text": circuit_text(syn.circuits[0])},
            # Fraction as text: '3/4', '1'; the mean over the distinct weightings
            "weights": {x: str(w) for x, w in weighting.weights.items()},
            "weightings": [{x: str(w) for x, w in d.items()} for d in weighting.distinct],
        })
    report.update({
        "order": list(choice.order),
        "order_source": choice.source,
        "order_rule": choice.rule,
        "tie_orders": {" ".join(o): n for o, n in choice.candidates.items()},
        "diagram": diagram_rows(spec, choice.order),
        "tree_transistors": sum(d.role == "pass" for d in nl.devices),
        "transistors": len(nl.devices),
    })
    return report, nl


def report_text(r: dict) -> str:
    lines = [f"{r['name']}: {r['family']}, drive {r['drive']}, inputs {' '.join(r['inputs'])}, "
             f"outputs {' '.join(r['outputs'])}"]
    if "weights_error" in r:
        lines.append(f"weights: not computed ({r['weights_error']})")
    else:
        c = r["circuit"]
        lines.append(f"minimal circuit: {c['gates']} two-input gates ({c['xor_gates']} XOR, "
                     f"{c['shared_gates']} read twice); {c['circuits']} such circuit(s), the first:")
        lines += [f"  {t}" for t in c["text"]]
        listed = lambda w: ", ".join(f"{x} {w[x]}" for x in r["inputs"])
        if len(r["weightings"]) > 1:
            lines.append(f"weights: {listed(r['weights'])} (the mean of the {len(r['weightings'])} "
                         f"distinct weightings below)")
            lines += [f"  {listed(w)}" for w in r["weightings"]]
        else:
            lines.append(f"weights: {listed(r['weights'])}")
    why = {"weights": "descending weight", "tree transistors": "tie broken by fewest tree transistors",
           "pin order": "tie broken by pin order (equal tree transistors)",
           "spec": "from the spec's `order`", "override": "from --order"}[r["order_rule"]]
    lines.append(f"order: {' '.join(r['order'])} ({why})")
    for o, n in r["tie_orders"].items():
        lines.append(f"  tried {o}: {n} tree transistors")
    lines.append("diagram (0 -> branch taken when the input is 0; x' = inverter leaf):")
    for out, node in r["diagram"]["roots"].items():
        lines.append(f"  {out} -> {node}")
    for n in r["diagram"]["nodes"]:
        lines.append(f"  {n['node']} {n['var']}: 0 -> {n['lo']}, 1 -> {n['hi']}")
    lines.append(f"transistors: {r['tree_transistors']} in the tree, {r['transistors']} in all")
    return "\n".join(lines) + "\n"
