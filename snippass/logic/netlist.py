"""Transistor netlist of a cell from its spec: NMOS pass trees + a regenerator.

LEAP (Logic families for cell design, 2.2.2, fig. 2.32): one single-rail tree, the reduced OBDD
(with unary leaves) of the outputs, one shared diagram for all outputs of a cell, so a node
their trees share is drawn once. Each decision node is a net; its 0-branch is an NMOS gated by the
complemented variable, its 1-branch an NMOS gated by the variable. Leaves are inputs
(follower), inverted inputs (inverter leaf) or VDD/VSS. One inverter per needed complement,
shared by gates and leaves. Regenerator (sizes.py): 'inverter' - the tree carries the
complement, an inverter drives the pin and a feedback PMOS keeper (gate = pin) lifts the root
from VDD-Vth to VDD; 'buffer' - the tree carries the function, a first inverter with the keeper
on its output, a second inverter drives the pin.

CPL (the chapter, 2.2.2, fig. 2.33a: "un arbol de transistores de paso diferencial, y un bloque
regenerador formado por dos inversores y dos transistores PMOS de pull-up controlados por la
sefial de salida complementaria"): per output two trees, one of the function and one of its
complement, same order, in the same shared diagram (so rails of different outputs share equal
sub-functions); a PMOS pull-up on each root gated by the other root (cross-coupled). Our pins
are single-rail like the kit's, so only the complement rail gets an inverter (it drives the
pin); the chapter's second inverter would drive a complementary output no pin carries.
"""
from __future__ import annotations

from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from ..errors import StageError
from ..fileio import write_text
from . import obdd
from .order import cell_order
from .sizes import RESTORING_ROLES, Design, check_design, design_of
from .spec import CellSpec, declared_pins

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MODEL = {"nmos": NMOS, "pmos": PMOS}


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
    role: str      # one of sizes.ROLE_KIND (for layout and checks)


@dataclass(frozen=True)
class Netlist:
    name: str
    family: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    ports: tuple[str, ...]          # the declared order (spec.declared_pins): outputs, inputs, VDD, VSS
    devices: tuple[Device, ...]
    regenerator: str
    # tree roots a regenerator restores (they drive gates: a root left at VDD-Vth leaks)
    pass_nodes: tuple[str, ...]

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

    def tree_node(self) -> str:
        """Next free tree-node name: n0, n1, ... across all trees of the cell."""
        i = 0
        while f"N{i}" in self.used:
            i += 1
        return self.fresh(f"n{i}")


def cell_netlist(spec: CellSpec, *, order: Sequence[str] | None = None,
                 design: Design | None = None) -> Netlist:
    """Netlist of the spec under `order` (else the order order.cell_order picks: the spec's,
    else the weight heuristic) and `design` (else sizes.design_of: the cell's, else its
    family's default)."""
    order = tuple(order) if order is not None else cell_order(spec).order
    if design is None:
        design = design_of(spec.name, spec.family, spec.drive)
    else:
        check_design(design, spec.family, spec.name)
    ports = tuple(declared_pins(spec))
    b = _Builder(spec, ports)
    tree = obdd.cell_diagram(spec, order, complement=design.regenerator == "inverter")
    net = b.trees(tree)
    roots = tree.graph["roots"]
    regenerated: dict[str, str] = {}  # buffer: root -> its first inverter's output
    pass_nodes: dict[str, None] = {}  # the restored roots, in order
    for out in spec.outputs:
        root, is_pass = net[roots[out]], tree.nodes[roots[out]]["kind"] == "var"
        if design.regenerator == "cross":
            comp = net[roots[out + "'"]]
            pass_nodes.update(dict.fromkeys((root, comp)))
            b.restore(root, gate=comp, role="pullup")
            b.restore(comp, gate=root, role="pullup")
            b.inverter(comp, out, "out")
        elif design.regenerator == "inverter":
            b.inverter(root, out, "out")
            if is_pass:  # a root that is an input or an inverter output is full swing
                b.restore(root, gate=out, role="keeper")
                pass_nodes[root] = None
        else:
            if root not in regenerated:  # outputs of one function share the first inverter
                regenerated[root] = b.names.fresh(f"{out}_b")
                b.inverter(root, regenerated[root], "regen")
                if is_pass:
                    b.restore(root, gate=regenerated[root], role="keeper")
                    pass_nodes[root] = None
            b.inverter(regenerated[root], out, "out")
    return b.netlist(design, tuple(pass_nodes))


class _Builder:
    """Devices in the order they are added; one inverter per needed input complement."""

    def __init__(self, spec: CellSpec, ports: tuple[str, ...]):
        self.spec, self.ports = spec, ports
        self.names = _Names(ports)
        self.devs: list[tuple] = []  # (kind, d, g, s, b, role)

    def inverter(self, inp: str, out: str, stage: str) -> None:
        self.devs.append(("nmos", out, inp, "VSS", "VSS", f"{stage}_inv_n"))
        self.devs.append(("pmos", out, inp, "VDD", "VDD", f"{stage}_inv_p"))

    def restore(self, root: str, *, gate: str, role: str) -> None:
        """The PMOS that restores a root (keeper or pull-up), one per root: two outputs of one
        function share a root, and a second one would double the pull-up the tree must beat."""
        if not any(d == root and r in RESTORING_ROLES for _, d, _, _, _, r in self.devs):
            self.devs.append(("pmos", root, gate, "VDD", "VDD", role))

    def trees(self, tree) -> dict[str, str]:
        """Input inverters and the pass NMOS of every decision node; node -> net."""
        spec = self.spec
        roots = tree.graph["roots"]
        if any(tree.nodes[r]["kind"] == "const" for r in roots.values()):
            raise StageError(f"{spec.name}: an output is constant; a pass-transistor cell needs "
                             f"a function of its inputs (use a tie cell)")
        if spec.family == "cpl" and any(tree.nodes[r]["kind"] != "var" for r in roots.values()):
            raise StageError(f"{spec.name}: an output is an input or its complement; a CPL "
                             f"cell needs a tree on each rail (use a buffer or inverter)")
        # which complemented signals the tree needs: gates of 0-branches and inverter leaves
        need = {a["var"] for _, a in tree.nodes(data=True)
                if a["kind"] == "var" or (a["kind"] == "leaf" and a["inverted"])}
        # an input in no tree would be a pin with no device: nothing to draw or connect
        used = {a["var"] for _, a in tree.nodes(data=True) if "var" in a}
        for x in spec.inputs:
            if x not in used:
                raise StageError(f"{spec.name}: input {x} affects no output")
        comp = {x: self.names.fresh(f"{x}_n") for x in spec.inputs if x in need}
        for x in spec.inputs:
            if x in comp:
                self.inverter(x, comp[x], "in")
        net: dict[str, str] = {}
        for n, a in tree.nodes(data=True):  # canonical order: breadth first from the roots
            if a["kind"] == "var":
                net[n] = self.names.tree_node()
            elif a["kind"] == "const":
                net[n] = "VDD" if a["value"] else "VSS"
            else:
                net[n] = comp[a["var"]] if a["inverted"] else a["var"]
        for n, a in tree.nodes(data=True):
            if a["kind"] == "var":
                lo, hi = obdd.children(tree, n)
                self.devs.append(("nmos", net[n], comp[a["var"]], net[lo], "VSS", "pass"))
                self.devs.append(("nmos", net[n], a["var"], net[hi], "VSS", "pass"))
        return net

    def netlist(self, design: Design, pass_nodes: tuple[str, ...]) -> Netlist:
        devices, count = [], {"nmos": 0, "pmos": 0}
        for kind, d, gate, s, b, role in self.devs:
            w, l = design.sizes[role]
            name = ("MN" if kind == "nmos" else "MP") + str(count[kind])
            count[kind] += 1
            devices.append(Device(name, kind, d, gate, s, b, w, l, role))
        spec = self.spec
        return Netlist(spec.name, spec.family, tuple(spec.inputs), tuple(spec.outputs), self.ports,
                       tuple(devices), design.regenerator, pass_nodes)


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
