"""Sizing scan of one cell at schematic level: which design (regenerator + sizes) to ship.

The goal (issue 6): every input vector's standby power below the kit counterpart's worst vector
at typ and at slow, the function right and every restored root at a rail at both corners, and
then the best (smallest) worst-arc delay at the datasheet point at typ. A scan is the product of
the options in GRIDS for the regenerator (its groups set every role):
  1. every design: standby power per vector at typ and slow, stall check (cheap: DC only);
  2. designs within the leakage limit: every arc at the datasheet point at typ;
  3. the fastest TOP of those: the function at typ and slow (transient, and DC from step 1) and
     the arcs at slow; the first that passes everything is the choice.
A design whose bench fails (StageError) is listed as skipped, with the error.
Run: `python -m snippass.sizing_study CELL [--regenerator R]` -> build/sizing/<cell>/<design>/
and a Markdown summary on stdout (fixed formatting: reruns print the same bytes).
"""
from __future__ import annotations

import argparse
import itertools

from . import kit, limits
from .errors import SnipError, SpecError, StageError, cli_error
from .logic.netlist import cell_netlist
from .logic.sizes import REGENERATORS, Design, check_design, regenerators_of
from .logic.spec import load_spec
from .verify import bench
from .verify.bench import CORNERS

TOP = 5
# option groups more than one grid uses
_PASS_LEAP = {"pa50": {"pass": (0.50, 0.13)}, "pa74": {"pass": (0.74, 0.13)},
              "pa74L17": {"pass": (0.74, 0.17)}}
_KEEPER = {"kL13": {"keeper": (0.30, 0.13)}, "kL20": {"keeper": (0.30, 0.20)}}
_IN = {"min": {"in_inv_n": (0.30, 0.13), "in_inv_p": (0.30, 0.13)},
       "in50": {"in_inv_n": (0.50, 0.13), "in_inv_p": (0.50, 0.13)},
       "in74": {"in_inv_n": (0.74, 0.13), "in_inv_p": (0.74, 0.13)}}

# regenerator -> {option group: {option name: {role: (W, L)}}}; a design takes one option per
# group. Names: n/p = NMOS/PMOS width x100, L = length x100.
GRIDS: dict[str, dict[str, dict[str, dict[str, tuple[float, float]]]]] = {
    "inverter": {
        "in": _IN,
        "out_n": {"on50": {"out_inv_n": (0.50, 0.13)}, "on74": {"out_inv_n": (0.74, 0.13)},
                  "on74L17": {"out_inv_n": (0.74, 0.17)}},
        "out_p": {"op30": {"out_inv_p": (0.30, 0.13)}, "op40": {"out_inv_p": (0.40, 0.13)},
                  "op60": {"out_inv_p": (0.60, 0.13)}},
        "pass": _PASS_LEAP,
        "keeper": _KEEPER,
    },
    "buffer": {
        "in": _IN,
        "regen_n": {"rn30": {"regen_inv_n": (0.30, 0.13)}, "rn50L17": {"regen_inv_n": (0.50, 0.17)},
                    "rn74L17": {"regen_inv_n": (0.74, 0.17)}},
        "regen_p": {"rp30": {"regen_inv_p": (0.30, 0.13)}, "rp30L20": {"regen_inv_p": (0.30, 0.20)}},
        "out": {"o30_40": {"out_inv_n": (0.30, 0.13), "out_inv_p": (0.40, 0.13)},
                "o30_60": {"out_inv_n": (0.30, 0.13), "out_inv_p": (0.60, 0.13)},
                "o50_80": {"out_inv_n": (0.50, 0.13), "out_inv_p": (0.80, 0.13)},
                "o60_100": {"out_inv_n": (0.60, 0.13), "out_inv_p": (1.00, 0.13)}},
        "pass": _PASS_LEAP,
        "keeper": _KEEPER,
    },
    "cross": {
        "in": _IN,
        "pass": {"pa30": {"pass": (0.30, 0.13)}, "pa50": {"pass": (0.50, 0.13)},
                 "pa74": {"pass": (0.74, 0.13)}, "pa50L17": {"pass": (0.50, 0.17)}},
        "pullup": {"pu30": {"pullup": (0.30, 0.13)}, "pu30L20": {"pullup": (0.30, 0.20)},
                   "pu50": {"pullup": (0.50, 0.13)}},
        "out": {"o30_40": {"out_inv_n": (0.30, 0.13), "out_inv_p": (0.40, 0.13)},
                "o60_60": {"out_inv_n": (0.60, 0.13), "out_inv_p": (0.60, 0.13)},
                "o40_80": {"out_inv_n": (0.40, 0.13), "out_inv_p": (0.80, 0.13)},
                "o50_100": {"out_inv_n": (0.50, 0.13), "out_inv_p": (1.00, 0.13)}},
    },
}


def designs(regenerator: str) -> dict[str, Design]:
    """Every design of the regenerator's grid, by name (option names joined by '_')."""
    if regenerator not in GRIDS:
        raise SpecError(f"unknown regenerator {regenerator!r} (known: {', '.join(GRIDS)})")
    family = REGENERATORS[regenerator][0]
    groups = GRIDS[regenerator]
    out = {}
    for pick in itertools.product(*(sorted(g.items()) for g in groups.values())):
        sizes = {}
        for _, opt in pick:
            sizes.update(opt)
        d = Design(regenerator, sizes)
        check_design(d, family, "sizing grid")  # every role of the regenerator set by the grid
        out["_".join([regenerator[:3]] + [name for name, _ in pick])] = d
    return out


def fits(leak_pw: dict, kit_pw: dict, stall: list[str]) -> bool:
    """Step 1's gate: no stalled root, and limits.leakage_ok at every corner (corner -> pW per
    vector, ours and the kit counterpart's)."""
    return not stall and all(limits.leakage_ok(leak_pw[c], kit_pw[c]) for c in kit_pw)


def _pw(rows) -> list[float]:
    return [r.power_pw for r in rows.values()]


def scan(cell: str, regenerators: list[str], top: int = TOP) -> dict:
    """The three steps above; returns plain data for the summary (and the tests)."""
    spec = load_spec(cell)
    base = kit.run_dir("sizing", cell)
    theirs = bench.kit_circuit(spec, base / "_kit")
    kit_fig = {c: bench.measure(theirs, c, base / "_kit" / c) for c in CORNERS}
    kit_pw = {c: _pw(kit_fig[c]["leak"]) for c in CORNERS}
    limit = {c: limits.leakage_limit_pw(kit_pw[c]) for c in CORNERS}
    kit_arc = {c: bench.worst_arc(kit_fig[c]["arcs"]) for c in CORNERS}
    rows = []
    for regen in regenerators:
        for name, design in designs(regen).items():
            d = base / name
            ours = bench.circuit_of(cell_netlist(spec, design=design), d)
            standby = {c: bench.standby(ours, c, d / c / "leak") for c in CORNERS}
            row = {"name": name, "design": design, "circuit": ours, "standby": standby,
                   "leak": {c: _pw(standby[c]) for c in CORNERS},
                   "stall": [f for c in CORNERS for f in bench.stall_flags(standby[c], c)],
                   "arc": {}, "func": {}}
            row["fits"] = fits(row["leak"], kit_pw, row["stall"])
            if row["fits"]:
                try:
                    arcs = bench.arcs_at_point(ours, spec.table, "typ", d / "typ" / "arcs", standby["typ"])
                    row["arc"]["typ"] = bench.worst_arc(arcs)
                except StageError as e:
                    row["error"] = str(e)
            rows.append(row)
    ranked = sorted((r for r in rows if "typ" in r["arc"]), key=lambda r: (r["arc"]["typ"]["ns"], r["name"]))
    chosen = None
    for r in ranked[:top]:
        d, ours = base / r["name"], r["circuit"]
        try:
            for c in CORNERS:
                try:
                    bench.check_function(ours, bench.settled(ours, c, d / c / "func"), r["standby"][c],
                                         spec.table, c)
                    r["func"][c] = True
                except StageError:
                    r["func"][c] = False
            arcs = bench.arcs_at_point(ours, spec.table, "slow", d / "slow" / "arcs", r["standby"]["slow"])
            r["arc"]["slow"] = bench.worst_arc(arcs)
        except StageError as e:
            r["error"] = str(e)
            continue
        if chosen is None and all(r["func"].values()):
            chosen = r
    return {"cell": cell, "kit": theirs.label, "limit": limit, "kit_arc": kit_arc, "rows": rows,
            "ranked": ranked[:top], "chosen": chosen}


def summary_lines(res: dict) -> list[str]:
    lim, ka = res["limit"], res["kit_arc"]
    fits = [r for r in res["rows"] if r["fits"]]
    lines = [f"{res['cell']}: {len(res['rows'])} designs, {len(fits)} within the leakage limit "
             f"(kit {res['kit']}: worst vector {lim['typ']:.1f} pW typ / {lim['slow']:.1f} pW slow; "
             f"worst arc {ka['typ']['ns']:.3f} ns typ / {ka['slow']['ns']:.3f} ns slow)", ""]
    best_per = {}
    for r in sorted(res["rows"], key=lambda r: (r["arc"].get("typ", {}).get("ns", 9e9), r["name"])):
        best_per.setdefault(r["design"].regenerator, r)
    lines += ["| design | leak typ / slow worst (pW) | worst arc typ (ns) | worst arc slow (ns) | func typ/slow |",
              "|---|---|---|---|---|"]
    shown = list(res["ranked"]) + [r for r in best_per.values() if r not in res["ranked"]]
    for r in shown:
        arc = {c: (f"{r['arc'][c]['ns']:.3f} ({r['arc'][c]['where']})" if c in r["arc"] else "-")
               for c in CORNERS}
        func = "/".join({True: "ok", False: "FAIL"}.get(r["func"].get(c), "-") for c in CORNERS)
        leak = " / ".join(f"{max(r['leak'][c]):.1f}" for c in CORNERS)
        lines.append(f"| {r['name']} | {leak} | {arc['typ']} | {arc['slow']} | {func} |")
    c = res["chosen"]
    lines += [""] + [f"skipped: {r['name']}: {r['error']}" for r in res["rows"] if "error" in r]
    lines += [f"chosen: {c['name'] if c else 'none'}"]
    if c:
        lines.append("sizes: " + ", ".join(f"{role} {w:.2f}/{l:.2f}" for role, (w, l) in sorted(c["design"].sizes.items())))
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="snippass.sizing_study", description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--regenerator", action="append", help="regenerators to scan (default: the family's)")
    ap.add_argument("--top", type=int, default=TOP)
    a = ap.parse_args(argv)
    try:
        spec = load_spec(a.cell)
        own = regenerators_of(spec.family)
        regens = a.regenerator or own
        for r in regens:
            if r not in own:
                raise SpecError(f"regenerator {r!r} is not one of family {spec.family}'s ({', '.join(own)})")
        kit.pdk_root()
        lines = summary_lines(scan(a.cell, regens, a.top))
    except SnipError as e:
        return cli_error(e)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
