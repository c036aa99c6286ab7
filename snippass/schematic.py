"""Schematic check of every spec in cells/, beside its kit counterpart on the same benches.

Per cell and corner (typ: mos_tt 1.20 V 25 C, slow: mos_ss 1.08 V 125 C), on the step-1 netlist:
  - function: ngspice settles every input vector (its DC operating point, and a transient
    entering it from every vector one input away) to what the Verilog model gives in Icarus;
  - standby power per vector (every source, inputs included), ours and the kit counterpart's;
  - stall check: every restored tree root within NODE_MARGIN_V of its rail at every vector
    (the roots are the pass nodes that drive gates - the regenerator's inverter and, in CPL, the
    other rail's pull-up - so a root left a threshold below VDD leaks; inner tree nodes drive
    only sources and drains and are restored through the root);
  - delay at the datasheet point (verify.bench.datasheet_point: slew 0.174 ns, load 0.039 pF):
    every sensitised arc, rise and fall; the worst is what the table shows, ours and the kit counterpart's.
The kit counterpart is a named kit cell (verify.bench.KIT_CELL), else the kit cells that
Yosys/abc maps the same function to (verify.kit_map), so their leakage per vector is measured
summed. The benches themselves are verify.bench.

`python -m snippass.schematic [CELL ...]` writes build/schematic/<cell>/ (run folders),
build/schematic/figures.json and build/schematic/logic.md (docs/logic.md is its committed copy,
`--install` copies it), each atomically once every spec has passed: a wrong function or a
stalled node stops it with one line (exit 2), Ctrl-C with exit 130, and either leaves the last
good files in place. One line per cell and corner is printed as each ends.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from . import kit
from .errors import SnipError, StageError, cli_error, progress
from .fileio import write_text
from .logic import report
from .logic.spec import CellSpec, function_expr, load_spec, spec_names
from .verify import sim
from .verify.bench import (CORNERS, KIT_CELL, check_function, circuit_of, datasheet_point, kit_circuit,
                           measure, worst_arc)
from .views import logic_doc, verilog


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
    t0 = time.monotonic()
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
        progress(spec.name, corner, corner_figure(fig["corners"][corner]), time.monotonic() - t0)
        t0 = time.monotonic()
    return fig


def corner_figure(fc: dict) -> str:
    """The key figures of one corner against the kit counterpart: worst-vector standby power
    and worst arc, each with its ratio."""
    ours, theirs = max(fc["leakage_pw"].values()), max(fc["kit_leakage_pw"].values())
    arc, kit_arc = fc["worst_arc"]["ns"], fc["kit_worst_arc"]["ns"]
    return (f"worst vector {ours:.1f} pW (kit {theirs:.1f} pW, x{ours / theirs:.2f}), "
            f"worst arc {arc:.3f} ns (kit {kit_arc:.3f} ns, x{arc / kit_arc:.2f})")


def check_all(specs: list[CellSpec]) -> dict:
    figures = {"corners": list(CORNERS), "point": dict(zip(("slew_ns", "load_pf"), datasheet_point())),
               "cells": {}}
    for spec in specs:
        figures["cells"][spec.name] = check_cell(spec, kit.run_dir("schematic", spec.name))
    return figures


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
        specs = [load_spec(n) for n in names]  # bad names fail here, before anything is run
        figures = check_all(specs)
        text = logic_doc.logic_text(figures)
        write_text(results[0], json.dumps(figures, indent=1, sort_keys=True) + "\n")
        write_text(results[1], text)
        if args.install:
            results.append(write_text(kit.REPO / "docs" / "logic.md", text))
    except SnipError as e:
        return cli_error(e)
    except KeyboardInterrupt:
        cli_error(SnipError("interrupted; the last good outputs are kept"))
        return 130
    print(f"snippass: schematic check of {', '.join(names)} in {time.monotonic() - t0:.0f} s; outputs:")
    for path in results:
        print(f"  {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
