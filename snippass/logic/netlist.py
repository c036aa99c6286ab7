"""Transistor netlist of a cell from its spec: LEAP = NMOS pass tree + regenerator.

LEAP (reference chapter 2.2.2, fig. 2.32): the tree is the reduced OBDD (with unary leaves) of
the COMPLEMENT of the outputs, because the regenerator inverts; one shared diagram for all
outputs of a cell, so a node their trees share is drawn once. Each decision node is a net; its
0-branch is an NMOS gated by the complemented variable, its 1-branch an NMOS gated by the
variable. Leaves are inputs (follower), inverted inputs (inverter leaf) or VDD/VSS. One inverter
per needed complement, shared by gates and leaves. Regenerator: output inverter (tree root ->
output) and a feedback PMOS keeper (gate = output, VDD -> root) that lifts the root from
VDD-Vth to VDD. The diagram shares equal sub-functions only: an output that is the complement
of another still gets a tree of its own (one tree and an inverter would be smaller).
"""
from __future__ import annotations

from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from ..errors import StageError
from ..fileio import write_text
from . import obdd
from .order import cell_order
from .spec import CellSpec

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MODEL = {"nmos": NMOS, "pmos": PMOS}

# Device roles: input inverters (make the complements A_n ...), output inverter (tree root ->
# output), tree NMOS, and the feedback PMOS keeper. build.py finds pass nodes by 'keeper'.
ROLE_KIND = {"in_inv_n": "nmos", "in_inv_p": "pmos", "out_inv_n": "nmos", "out_inv_p": "pmos",
             "pass": "nmos", "keeper": "pmos"}
ROLES = tuple(ROLE_KIND)

# Size limits per device kind, um: W >= 0.30 (a contact fits), W up to what the row height
# leaves (NMOS 0.74, PMOS 1.12), 0.13 <= L <= 0.20; W and L on a 0.01 um grid.
LIMITS = {"nmos": {"w": (0.30, 0.74), "l": (0.13, 0.20)},
          "pmos": {"w": (0.30, 1.12), "l": (0.13, 0.20)}}


def size_problem(role: str, w_um: float, l_um: float) -> str:
    """'' when (W, L) fits LIMITS for the role's device kind, else what is wrong."""
    lim = LIMITS[ROLE_KIND[role]]
    (w0, w1), (l0, l1) = lim["w"], lim["l"]
    on_grid = all(abs(x * 100 - round(x * 100)) <= 1e-6 for x in (w_um, l_um))
    if w0 <= w_um <= w1 and l0 <= l_um <= l1 and on_grid:
        return ""
    return f"w={w_um} l={l_um} outside {w0}<=w<={w1}, {l0}<=l<={l1} (0.01 grid)"


# (width_um, length_um) per device role, per (family, drive), within LIMITS. Chosen by the
# sizing study (snippass/logic/sizing_study.py, docs/sizing.md). In this kit a longer L lowers
# the NMOS Vth (halo), so it buys drive at low gate voltage for leakage; for the PMOS it only
# weakens.
SIZES: dict[tuple[str, int], dict[str, tuple[float, float]]] = {
    ("leap", 1): {
        # input inverters only drive pass gates and a tree leaf: minimum width, least leakage
        "in_inv_n": (0.30, 0.13),
        "in_inv_p": (0.30, 0.13),
        # output inverter skewed low: its input (the root) rises only to about VDD-Vth through
        # the tree, so a strong NMOS (longer L: lower Vth) and a narrow PMOS trip earlier
        "out_inv_n": (0.74, 0.17),
        "out_inv_p": (0.40, 0.13),
        # tree NMOS: widest the row allows; L 0.17 lowers Vth, so the root rises higher/faster
        "pass": (0.74, 0.17),
        # keeper: minimum width and L 0.20 so the tree (through a 0.30 um input inverter)
        # pulls the root low against it at every corner and slew; it still restores to VDD
        "keeper": (0.30, 0.20),
    },
}


@dataclass(frozen=True)
class Device:
    name: str      # MN<i> / MP<i>
    kind: str      # 'nmos' | 'pmos'
    d: str
    g: str
    s: str
    b: str
    w_um: float
    l_um: float
    role: str      # one of ROLES (for layout and checks)


@dataclass(frozen=True)
class Netlist:
    name: str
    family: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    ports: tuple[str, ...]          # kit order: outputs, inputs, VDD, VSS
    devices: tuple[Device, ...]

    def nets(self) -> list[str]:
        """Every net: ports first, then internal nets in order of first use."""
        seen = list(self.ports)
        for dev in self.devices:
            for n in (dev.d, dev.g, dev.s, dev.b):
                if n not in seen:
                    seen.append(n)
        return seen

    def internal_nets(self) -> list[str]:
        return [n for n in self.nets() if n not in self.ports]


class _Names:
    """Readable internal net names, never equal (case-insensitively) to a port or each other."""

    def __init__(self, taken: Sequence[str]):
        self.used = {t.upper() for t in taken}

    def fresh(self, want: str) -> str:
        name = want
        while name.upper() in self.used:
            name += "_"
        self.used.add(name.upper())
        return name


def cell_netlist(spec: CellSpec, *, order: Sequence[str] | None = None) -> Netlist:
    """Netlist for the spec's family (LEAP: a shared tree, one regenerator per output), under
    `order`, else the order order.cell_order picks (the spec's, else the weight heuristic)."""
    if spec.family == "leap":
        return _leap(spec, tuple(order) if order is not None else cell_order(spec).order)
    raise StageError(f"{spec.name}: family {spec.family!r} netlists are not implemented yet")


def _leap(spec: CellSpec, order: Sequence[str]) -> Netlist:
    size = SIZES.get((spec.family, spec.drive))
    if size is None:
        raise StageError(f"{spec.name}: no device sizes for family {spec.family} drive {spec.drive}")
    ports = tuple(spec.outputs) + tuple(spec.inputs) + ("VDD", "VSS")
    names = _Names(ports)
    tree = obdd.cell_obdd(spec, order, complement=True)
    roots = tree.graph["roots"]
    if any(tree.nodes[r]["kind"] == "const" for r in roots.values()):
        raise StageError(f"{spec.name}: an output is constant; a LEAP cell needs a function "
                         f"of its inputs (use a tie cell)")
    # which complemented signals the tree needs: gates of 0-branches and inverter leaves
    need = {a["var"] for _, a in tree.nodes(data=True)
            if a["kind"] == "var" or (a["kind"] == "leaf" and a["inverted"])}
    # an input in no tree would be a pin with no device: nothing to draw or connect
    used = {a["var"] for _, a in tree.nodes(data=True) if "var" in a}
    for x in spec.inputs:
        if x not in used:
            raise StageError(f"{spec.name}: input {x} affects no output")
    comp = {x: names.fresh(f"{x}_n") for x in spec.inputs if x in need}

    devs: list[tuple] = []  # (kind, d, g, s, b, role)

    def inverter(inp: str, out: str, stage: str) -> None:
        devs.append(("nmos", out, inp, "VSS", "VSS", f"{stage}_inv_n"))
        devs.append(("pmos", out, inp, "VDD", "VDD", f"{stage}_inv_p"))

    for x in spec.inputs:
        if x in comp:
            inverter(x, comp[x], "in")

    net: dict[str, str] = {}
    for n, a in tree.nodes(data=True):  # canonical order: breadth first from the roots
        if a["kind"] == "var":
            net[n] = names.fresh(f"n{_tree_count(names)}")
        elif a["kind"] == "const":
            net[n] = "VDD" if a["value"] else "VSS"
        else:
            net[n] = comp[a["var"]] if a["inverted"] else a["var"]
    for n, a in tree.nodes(data=True):
        if a["kind"] != "var":
            continue
        lo, hi = obdd.children(tree, n)
        x = a["var"]
        devs.append(("nmos", net[n], comp[x], net[lo], "VSS", "pass"))
        devs.append(("nmos", net[n], x, net[hi], "VSS", "pass"))
    kept: set[str] = set()
    for out in spec.outputs:
        root = net[roots[out]]
        inverter(root, out, "out")
        # keeper only on a pass node (a root that is an input or inverter output is full
        # swing), and one per node: two outputs of one function share a root, and a second
        # keeper would double the pull-up the tree must beat (SIZES)
        if tree.nodes[roots[out]]["kind"] == "var" and root not in kept:
            kept.add(root)
            devs.append(("pmos", root, out, "VDD", "VDD", "keeper"))

    devices, count = [], {"nmos": 0, "pmos": 0}
    for kind, d, gate, s, b, role in devs:
        w, l = size[role]
        name = ("MN" if kind == "nmos" else "MP") + str(count[kind])
        count[kind] += 1
        devices.append(Device(name, kind, d, gate, s, b, w, l, role))
    return Netlist(spec.name, spec.family, tuple(spec.inputs), tuple(spec.outputs), ports,
                   tuple(devices))


def _tree_count(names: _Names) -> int:
    """Next free tree-node index: n0, n1, ... across all outputs of the cell."""
    i = 0
    while f"N{i}" in names.used:
        i += 1
    return i


# ---------------------------------------------------------------------------------------------
# Writers. Fixed float formatting so reruns are byte-identical.

def fmt_len(um: float) -> str:
    """Kit CDL style: below 1 um in nm with two decimals (740.00n), else um (1.12u, 1.000u)."""
    nm = round(um * 1000.0, 6)
    if nm < 1000.0:
        return f"{nm:.2f}n"
    s = f"{um:.3f}"
    if s.endswith("0") and not s.endswith(".000"):
        s = s[:-1]
    return s + "u"


def cdl_text(nl: Netlist) -> str:
    pininfo = ([f"{p}:I" for p in nl.inputs] + [f"{p}:O" for p in nl.outputs]
               + ["VDD:B", "VSS:B"])
    lines = [
        "*" * 72,
        "* Library Name: snippass",
        f"* Cell Name:    {nl.name}",
        "* View Name:    schematic",
        "*" * 72,
        "",
        f".SUBCKT {nl.name} {' '.join(nl.ports)}",
        "*.PININFO " + " ".join(pininfo),
    ]
    for d in nl.devices:
        lines.append(f"{d.name} {d.d} {d.g} {d.s} {d.b} {MODEL[d.kind]} m=1 "
                     f"w={fmt_len(d.w_um)} l={fmt_len(d.l_um)} ng=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def spice_text(nl: Netlist) -> str:
    """Same circuit for ngspice: the kit's MOS models are subcircuits, so devices are X lines."""
    lines = [f"* {nl.name}: {nl.family} cell, generated by snippass from its spec",
             f".subckt {nl.name} {' '.join(nl.ports)}"]
    for d in nl.devices:
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {MODEL[d.kind]} "
                     f"w={fmt_len(d.w_um)} l={fmt_len(d.l_um)} ng=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_cdl(netlist: Netlist, path: str | Path) -> Path:
    return write_text(path, cdl_text(netlist))


def write_spice(netlist: Netlist, path: str | Path) -> Path:
    return write_text(path, spice_text(netlist))


def write_cdl_library(netlists: Sequence[Netlist], path: str | Path) -> Path:
    """Several cells in one CDL file, in the order given (names must be distinct)."""
    seen = [n.name for n in netlists]
    dup = sorted({n for n in seen if seen.count(n) > 1})
    if dup:
        raise StageError(f"CDL library would define {', '.join(dup)} twice")
    return write_text(path, "\n".join(cdl_text(n) for n in netlists))
