"""Schematic check of every spec in cells/, beside its kit counterpart on the same benches.

Per cell and corner (typ: mos_tt 1.20 V 25 C, slow: mos_ss 1.08 V 125 C), on the step-1 netlist:
  - function: ngspice settles every input vector (a transient from its complement, and the DC
    operating point) to what the Verilog model gives in Icarus;
  - standby power per vector (every source, inputs included), ours and the kit counterpart's;
  - stall check: every restored tree root within NODE_MARGIN_V of its rail at every vector
    (the roots are the pass nodes that drive gates - the regenerator's inverter and, in CPL, the
    other rail's pull-up - so a root left a threshold below VDD leaks; inner tree nodes drive
    only sources and drains and are restored through the root);
  - delay at the datasheet point (kit index slew 0.174 ns, load 0.039 pF): every sensitised arc,
    rise and fall; the worst is what the table shows, ours and the kit counterpart's.
The kit counterpart is a named kit cell (KIT_CELL), else the kit cells that Yosys/abc maps the
same function to (verify.kit_map), so their leakage per vector is measured summed.

`python -m snippass.schematic [CELL ...]` writes build/schematic/<cell>/ (run folders),
build/schematic/figures.json and build/schematic/logic.md (docs/logic.md is its committed copy,
`--install` copies it). A wrong function or a stalled node stops it with one line (exit 2).
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .errors import SnipError, StageError
from .fileio import write_text
from .logic import report
from .logic.netlist import Netlist, write_spice
from .logic.spec import CellSpec, function_expr, load_spec
from .verify import characterise, kit_liberty, kit_map, leakage, sim, timing
from .views import logic_doc, verilog

CORNERS = ("typ", "slow")
# Kit counterparts by name (pins in the same order as ours); a cell not named here is measured
# against the kit cells Yosys/abc maps its function to.
KIT_CELL = {"leap_xor2_1": "sg13g2_xor2_1", "cpl_xor2_1": "sg13g2_xor2_1",
            "leap_xnor2_1": "sg13g2_xnor2_1", "leap_mux2_1": "sg13g2_mux2_1",
            "leap_maj3_1": "sg13g2_a21o_1"}
# The datasheet point: the kit's delay-table index 2 on both axes (0.174 ns, 0.039 pF).
POINT_INDEX = 2
LOAD_FANOUT = 4  # functional check: each output loaded with 4 kit inv_1 inputs


def datasheet_point(corner: str = "typ") -> tuple[float, float]:
    slews, loads = kit_liberty.kit_index(characterise.INDEX_CELL, corner, (POINT_INDEX,))
    return slews[0], loads[0]


@dataclass(frozen=True)
class Circuit:
    """A SPICE subcircuit on the benches: ours, a kit cell, or a kit mapping."""
    label: str
    netlist: Path
    subckt: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    transistors: int
    pass_nodes: tuple[str, ...] = ()


def circuit_of(nl: Netlist, run_dir: Path) -> Circuit:
    """One of our netlists on the benches (its SPICE written into run_dir)."""
    sp = write_spice(nl, Path(run_dir) / f"{nl.name}.spice")
    return Circuit(nl.name, sp, nl.name, nl.ports, nl.inputs, nl.outputs, len(nl.devices), nl.pass_nodes)


def kit_circuit(spec: CellSpec, run_dir: Path) -> Circuit:
    """The kit counterpart of a spec: its named kit cell, else abc's mapping of the function."""
    name = KIT_CELL.get(spec.name)
    if name is None:
        m = kit_map.map_to_kit(spec, Path(run_dir))
        count = sum(kit.stdcell_cell_cdl(c)[1] * k for c, k in m.cells)
        return Circuit(m.summary, m.spice, m.subckt, tuple(m.ports), tuple(spec.inputs),
                       tuple(spec.outputs), count)
    pins, count = kit.stdcell_cell_cdl(name)
    path, ports = kit.stdcell_subckt(name)
    ins = tuple(p for p in ports if pins.get(p) == "I")
    outs = tuple(p for p in ports if pins.get(p) == "O")
    return Circuit(name, path, name, tuple(ports), ins, outs, count)


def settled(c: Circuit, corner: str, run_dir: Path) -> dict:
    return sim.settled_outputs(c.netlist, c.subckt, list(c.ports), c.inputs, c.outputs, corner,
                               sim.fanout_load_pf(corner, LOAD_FANOUT), run_dir)


def standby(c: Circuit, corner: str, run_dir: Path) -> dict:
    return leakage.standby(c.netlist, c.subckt, list(c.ports), c.inputs, corner, run_dir,
                           watch_nodes=c.pass_nodes, outputs=c.outputs)


def dc_outputs(c: Circuit, rows: dict, corner: str) -> dict:
    """The outputs' bits in each vector's DC operating point (a floating node shows here, where
    a transient from one previous state may still hold the right charge)."""
    vdd = sim.corner_of(corner).vdd_v
    return {v: tuple(sim.to_bit(r.outputs_v[o], vdd, f"{c.label} output {o} at vector "
                                f"{sim.vector_str(v)} ({corner}, DC)") for o in c.outputs)
            for v, r in rows.items()}


def stall_flags(rows: dict, corner: str) -> list[str]:
    """Restored roots (the watched nodes of `standby`) left between the rails: a threshold below
    VDD when nothing restores them."""
    return leakage.stall_check(rows, sim.corner_of(corner).vdd_v)


def arcs_at_point(c: Circuit, truth: dict, corner: str, run_dir: Path) -> dict:
    """Every sensitised arc of the circuit's own function at the datasheet point."""
    info = timing.CellInfo(c.subckt, c.inputs, c.outputs, dict(truth), {}, 1.0)
    slew, load = datasheet_point(corner)
    return characterise.arcs_at_point(c.netlist, c.subckt, list(c.ports), info, corner, run_dir,
                                      slew_ns=slew, load_pf=load, watch_nodes=c.pass_nodes)


def worst_arc(points: dict) -> dict:
    """The slowest edge over every arc: {ns, where} ('A->X (B=0) fall')."""
    worst = None
    for (pin, out, side), p in sorted(points.items()):
        for edge, ns in (("rise", p.cell_rise), ("fall", p.cell_fall)):
            if worst is None or ns > worst[0]:
                state = ",".join(f"{q}={b}" for q, b in side)
                worst = (ns, f"{pin}->{out} ({state}) {edge}")
    return {"ns": round(worst[0], 4), "where": worst[1]}


def check_function(c: Circuit, settled_bits: dict, rows: dict, model: dict, corner: str) -> None:
    """Raise unless both the transient (settled_bits) and the DC operating points (standby rows)
    give the model's outputs at every vector."""
    sim.check_truth(settled_bits, model, f"{c.label} {corner}: schematic vs Verilog model")
    sim.check_truth(dc_outputs(c, rows, corner), model, f"{c.label} {corner} DC: schematic vs Verilog model")


def measure(c: Circuit, corner: str, run_dir: Path, *, truth: dict | None = None) -> dict:
    """One circuit at one corner: settled outputs, standby rows, stall flags, arcs at the point.
    truth: the function to sensitise arcs with (default: what the circuit settles to)."""
    run_dir = Path(run_dir)
    got = settled(c, corner, run_dir / "func")
    rows = standby(c, corner, run_dir / "leak")
    return {"settled": got, "leak": rows, "stall": stall_flags(rows, corner),
            "arcs": arcs_at_point(c, truth if truth is not None else got, corner, run_dir / "arcs")}


def verilog_model(spec: CellSpec, run_dir: Path) -> dict:
    """The spec's Verilog model run in Icarus over every vector (outputs per vector)."""
    funcs = {o: function_expr(spec, o, "verilog") for o in spec.outputs}
    path = verilog.write_function_model(spec.name, spec.inputs, spec.outputs, funcs,
                                        Path(run_dir) / f"{spec.name}.v")
    got = sim.verilog_outputs(path, spec.name, spec.inputs, spec.outputs, run_dir)
    sim.check_truth(got, spec.table, f"{spec.name}: Verilog model vs spec")
    return got


def check_cell(spec: CellSpec, run_dir: Path) -> dict:
    """Every schematic figure of one spec and its kit counterpart (raises on a wrong function
    or a stalled root). Returns plain data (figures.json, docs/logic.md)."""
    run_dir = Path(run_dir)
    (run_dir / "model").mkdir(parents=True, exist_ok=True)
    step, nl = report.step1(spec)  # weights, order and counts as `python -m snippass.logic` says
    ours = circuit_of(nl, run_dir)
    theirs = kit_circuit(spec, run_dir / "kit")
    model = verilog_model(spec, run_dir / "model")
    fig = {"name": spec.name, "family": spec.family, "regenerator": nl.regenerator,
           "inputs": list(spec.inputs), "outputs": list(spec.outputs),
           "weights": step.get("weights"), "order": step["order"], "order_source": step["order_source"],
           "tree_transistors": step["tree_transistors"], "transistors": step["transistors"],
           "kit": {"label": theirs.label, "transistors": theirs.transistors}, "corners": {}}
    for corner in CORNERS:
        m = measure(ours, corner, run_dir / corner / "ours", truth=spec.table)
        check_function(ours, m["settled"], m["leak"], model, corner)
        if m["stall"]:
            raise StageError(f"{spec.name} {corner}: " + "; ".join(m["stall"]))
        k = measure(theirs, corner, run_dir / corner / "kit")
        if theirs.subckt != KIT_CELL.get(spec.name):  # a mapping must be the same function
            sim.check_truth(k["settled"], spec.table, f"{theirs.label} {corner}: kit mapping")
        fig["corners"][corner] = {
            "leakage_pw": {sim.vector_str(v): round(r.power_pw, 3) for v, r in sorted(m["leak"].items())},
            "kit_leakage_pw": {sim.vector_str(v): round(r.power_pw, 3) for v, r in sorted(k["leak"].items())},
            "pass_nodes_v": {sim.vector_str(v): {n: round(x, 4) for n, x in r.nodes_v.items()}
                             for v, r in sorted(m["leak"].items())},
            "worst_arc": worst_arc(m["arcs"]), "kit_worst_arc": worst_arc(k["arcs"]),
        }
    return fig


def check_all(specs: list[CellSpec]) -> dict:
    figures = {"corners": list(CORNERS), "point": dict(zip(("slew_ns", "load_pf"), datasheet_point())),
               "cells": {}}
    for spec in specs:
        figures["cells"][spec.name] = check_cell(spec, kit.run_dir("schematic", spec.name))
    return figures


def spec_names() -> list[str]:
    """Every spec in cells/, by name."""
    return sorted(p.stem for p in kit.CELLS.glob("*.yaml"))


def out_dir() -> Path:
    return kit.BUILD / "schematic"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="snippass.schematic", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="specs in cells/ (default: all)")
    ap.add_argument("--install", action="store_true", help="copy logic.md to docs/logic.md")
    args = ap.parse_args(argv)
    t0 = time.monotonic()
    results = [out_dir() / "figures.json", out_dir() / "logic.md"]
    try:
        kit.pdk_root()
        names = args.cells or spec_names()
        specs = [load_spec(n) for n in names]  # bad names fail here, before anything is touched
        for stale in results:  # a failed run must not leave the last good figures looking current
            if stale.exists():
                stale.unlink()
        figures = check_all(specs)
        write_text(results[0], json.dumps(figures, indent=1, sort_keys=True) + "\n")
        write_text(results[1], logic_doc.logic_text(figures))
        if args.install:
            shutil.copyfile(results[1], kit.REPO / "docs" / "logic.md")
    except SnipError as e:
        print(f"snippass: {e}", file=sys.stderr)
        return 2
    print(f"snippass: schematic check of {', '.join(names)} in {time.monotonic() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
