"""Sizing study of a LEAP cell on its schematic: leakage, keeper check, function and delay.

Each candidate is a full role -> (width_um, length_um) table (the roles of netlist.ROLES). For
every candidate, at typ and slow: standby leakage per vector (leakage.standby, with the pass
nodes watched and stall_check applied), settled outputs with a fanout-4 inv_1 load, and the
delay tables (liberty.characterise, 4x4 kit index) compared point by point with the kit cell's
tables from the same bench. The kit cell is measured once per corner.

Run: `python -m snippass.logic.sizing_study [--cell leap_xor2_1] [--quick] [NAME ...]`
(--quick: leakage, stall and function only, plus the datasheet point at typ). Results go to
build/sizing/<cell>/<candidate>/ and a Markdown table to stdout (fixed formatting, so reruns
print the same bytes). Parallel ngspice jobs follow the CPU affinity (taskset -c 0-5 for 6).
"""
from __future__ import annotations

import argparse
import dataclasses
import sys
from pathlib import Path

from .. import kit
from ..errors import SnipError, SpecError, StageError
from ..verify import leakage, sim
from ..views import liberty
from .netlist import ROLES, Netlist, cell_netlist, size_problem, write_spice
from .spec import load_spec

KIT_CELL = {"leap_xor2_1": "sg13g2_xor2_1"}
CORNERS = ("typ", "slow")
# The datasheet point: A -> X with B = 0, kit's 3rd slew / 3rd load index at typ.
POINT = {"pin": "A", "output": "X", "side": {"B": 0}, "slew_ns": 0.174, "load_pf": 0.039}


def _c(in_n, in_p, out_n, out_p, pas, keeper) -> dict[str, tuple[float, float]]:
    """A candidate from (width_um, length_um) pairs in ROLES order."""
    return dict(zip(ROLES, (in_n, in_p, out_n, out_p, pas, keeper)))


# What was tried (docs/sizing.md has the measured table). Widths in um, multiples of 0.01.
# The wide scans that led here (single-role changes, L of the pass and output NMOS) are in
# docs/sizing.md; these are the candidates kept for the full table comparison.
CANDIDATES: dict[str, dict[str, tuple[float, float]]] = {
    "orig": _c((0.74, 0.13), (1.12, 0.13), (0.74, 0.13), (1.12, 0.13), (0.74, 0.13), (0.30, 0.13)),
    "in_min": _c((0.30, 0.13), (0.30, 0.13), (0.74, 0.13), (1.12, 0.13), (0.74, 0.13), (0.30, 0.13)),
    "skew_p50": _c((0.30, 0.13), (0.30, 0.13), (0.74, 0.13), (0.50, 0.13), (0.74, 0.13), (0.30, 0.13)),
    "nL17_pL15_p50": _c((0.30, 0.13), (0.30, 0.13), (0.74, 0.17), (0.50, 0.13), (0.74, 0.15), (0.30, 0.13)),
    "nL15_pL17_p50": _c((0.30, 0.13), (0.30, 0.13), (0.74, 0.15), (0.50, 0.13), (0.74, 0.17), (0.30, 0.13)),
    "nL17_pL17_p40": _c((0.30, 0.13), (0.30, 0.13), (0.74, 0.17), (0.40, 0.13), (0.74, 0.17), (0.30, 0.13)),
    "nL20_pL15_p40": _c((0.30, 0.13), (0.30, 0.13), (0.74, 0.20), (0.40, 0.13), (0.74, 0.15), (0.30, 0.13)),
    "in40_nL17_pL17_p40": _c((0.40, 0.13), (0.40, 0.13), (0.74, 0.17), (0.40, 0.13), (0.74, 0.17),
                             (0.30, 0.13)),
    "nL17_pL15_p30": _c((0.30, 0.13), (0.30, 0.13), (0.74, 0.17), (0.30, 0.13), (0.74, 0.15), (0.30, 0.13)),
    "nL17_pL15_p74": _c((0.30, 0.13), (0.30, 0.13), (0.74, 0.17), (0.74, 0.13), (0.74, 0.15), (0.30, 0.13)),
    "nL17_pL15_p112": _c((0.30, 0.13), (0.30, 0.13), (0.74, 0.17), (1.12, 0.13), (0.74, 0.15), (0.30, 0.13)),
    "nL17_pL15_p50_kL20": _c((0.30, 0.13), (0.30, 0.13), (0.74, 0.17), (0.50, 0.13), (0.74, 0.15),
                             (0.30, 0.20)),
    "nL15_pL17_p50_kL20": _c((0.30, 0.13), (0.30, 0.13), (0.74, 0.15), (0.50, 0.13), (0.74, 0.17),
                             (0.30, 0.20)),
    "nL17_pL17_p40_kL20": _c((0.30, 0.13), (0.30, 0.13), (0.74, 0.17), (0.40, 0.13), (0.74, 0.17),
                             (0.30, 0.20)),
    "nL17_pL17_p50_kL20": _c((0.30, 0.13), (0.30, 0.13), (0.74, 0.17), (0.50, 0.13), (0.74, 0.17),
                             (0.30, 0.20)),
    "nL15_pL17_p40_kL20": _c((0.30, 0.13), (0.30, 0.13), (0.74, 0.15), (0.40, 0.13), (0.74, 0.17),
                             (0.30, 0.20)),
    "p74": _c((0.30, 0.13), (0.30, 0.13), (0.74, 0.13), (0.74, 0.13), (0.74, 0.13), (0.30, 0.13)),
}


def sized_netlist(spec, sizes: dict[str, tuple[float, float]]) -> Netlist:
    """The cell's netlist with every device resized by role."""
    if sorted(sizes) != sorted(ROLES):
        raise SpecError(f"sizes give roles {sorted(sizes)}, need {sorted(ROLES)}")
    for role, (w, l) in sizes.items():
        problem = size_problem(role, w, l)
        if problem:
            raise SpecError(f"role {role}: {problem}")
    nl = cell_netlist(spec)
    devs = tuple(dataclasses.replace(d, w_um=sizes[d.role][0], l_um=sizes[d.role][1])
                 for d in nl.devices)
    return dataclasses.replace(nl, devices=devs)


def measure(netlist: Path, subckt: str, ports, spec, run_dir: Path, *, quick: bool,
            watch=()) -> dict:
    """Every figure of one circuit (ours or the kit's) at both corners."""
    info = liberty.info_from_spec(spec, 1.0)  # area is not what the study compares
    out: dict = {"leak": {}, "stall": {}, "func": {}, "timing": {}}
    for c in CORNERS:
        rows = leakage.standby(netlist, subckt, ports, spec.inputs, c, run_dir / f"leak_{c}",
                               watch_nodes=watch)
        out["leak"][c] = {v: rows[v].power_pw for v in sorted(rows)}
        out["stall"][c] = leakage.stall_check(rows, sim.corner_of(c).vdd_v)
        try:
            got = sim.settled_outputs(netlist, subckt, ports, spec.inputs, spec.outputs, c,
                                      sim.fanout_load_pf(c, 4), run_dir / f"func_{c}")
            out["func"][c] = got == spec.table
        except StageError:
            out["func"][c] = False
        if not quick:
            try:
                out["timing"][c] = liberty.characterise(netlist, subckt, ports, info, c,
                                                        run_dir / f"lib_{c}")
            except StageError:
                out["timing"][c] = None
    p = liberty.resimulate_arc(netlist, subckt, ports, info, "typ", run_dir / "point", **POINT)
    out["point"] = (p.cell_rise, p.cell_fall)
    return out


def worst_ratio(ours: liberty.CellTiming | None, kit_t: liberty.CellTiming) -> tuple[float, str]:
    """Largest ours/kit over every delay entry (cell_rise, cell_fall) of every arc, and where.
    The kit arc with the same pin and side state is the reference (its worst arc if none)."""
    if ours is None:
        return float("inf"), "not characterised"
    worst, where = 0.0, ""
    for a in ours.arcs:
        ref = [k for k in kit_t.arcs if k.related_pin == a.related_pin and k.side == a.side]
        for t in ("cell_rise", "cell_fall"):
            for i, row in enumerate(a.tables[t]):
                for j, x in enumerate(row):
                    y = ref[0].tables[t][i][j] if ref else max(k.tables[t][i][j] for k in kit_t.arcs)
                    if x / y > worst:
                        side = "".join(f"{p}={b}" for p, b in a.side)
                        worst = x / y
                        where = (f"{a.related_pin}({side}) {t} slew {ours.slews_ns[i]:g} "
                                 f"load {ours.loads_pf[j]:g}: {x:.3f}/{y:.3f}")
    return worst, where


def _f(x: float, nd: int = 1) -> str:
    return "inf" if x == float("inf") else f"{x:.{nd}f}"


def study(cell: str, names, *, quick: bool) -> list[str]:
    """Measure the kit cell and each named candidate; return the Markdown table lines."""
    if cell not in KIT_CELL:
        raise SpecError(f"no kit reference cell for {cell} (known: {', '.join(KIT_CELL)})")
    spec = load_spec(cell)
    kit_sp, kit_ports = kit.stdcell_subckt(KIT_CELL[cell])
    kit_m = measure(kit_sp, KIT_CELL[cell], kit_ports, spec, kit.run_dir("sizing", f"{cell}/_kit"),
                    quick=quick)
    lines = ["| candidate | sizes (W/L um: in n, in p, out n, out p, pass, keeper) | leak typ worst (pW) "
             "| leak slow worst (pW) | stall | func typ/slow | A->X rise/fall typ (ns) "
             "| worst delay / kit typ | worst delay / kit slow |",
             "|" + "---|" * 9]
    kt, ks = max(kit_m["leak"]["typ"].values()), max(kit_m["leak"]["slow"].values())
    lines.append(f"| kit {KIT_CELL[cell]} | - | {_f(kt)} | {_f(ks)} | - | - | "
                 f"{kit_m['point'][0]:.3f}/{kit_m['point'][1]:.3f} | 1 | 1 |")
    for name in names:
        sizes = CANDIDATES[name]
        nl = sized_netlist(spec, sizes)
        d = kit.run_dir("sizing", f"{cell}/{name}")
        sp = write_spice(nl, d / f"{cell}.spice")
        watch = sorted({x.d for x in nl.devices if x.role == "keeper"})
        m = measure(sp, cell, list(nl.ports), spec, d, quick=quick, watch=watch)
        lt, ls = max(m["leak"]["typ"].values()), max(m["leak"]["slow"].values())
        sz = ", ".join(f"{sizes[r][0]:.2f}/{sizes[r][1]:.2f}" for r in ROLES)
        stall = "clean" if not (m["stall"]["typ"] or m["stall"]["slow"]) else \
            (m["stall"]["typ"] + m["stall"]["slow"])[0]
        func = "/".join("ok" if m["func"][c] else "FAIL" for c in CORNERS)
        ratios = []
        for c in CORNERS:
            if quick:
                ratios.append("-")
                continue
            r, where = worst_ratio(m["timing"][c], kit_m["timing"][c])
            ratios.append(f"{_f(r, 2)} ({where})")
        lines.append(f"| {name} | {sz} | {_f(lt)} | {_f(ls)} | {stall} | {func} | "
                     f"{m['point'][0]:.3f}/{m['point'][1]:.3f} | {ratios[0]} | {ratios[1]} |")
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("names", nargs="*", help="candidates (default: all)")
    ap.add_argument("--cell", default="leap_xor2_1")
    ap.add_argument("--quick", action="store_true")
    a = ap.parse_args(argv)
    names = a.names or list(CANDIDATES)
    try:
        bad = [n for n in names if n not in CANDIDATES]
        if bad:
            raise SpecError(f"unknown candidates {bad} (known: {', '.join(CANDIDATES)})")
        lines = study(a.cell, names, quick=a.quick)
    except SnipError as e:
        print(f"snippass: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
