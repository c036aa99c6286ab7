"""`make` = `python -m snippass.build`: every shipped cell from its truth table to its views.

Stages per cell, each a plain function writing into build/<stage>/<cell>/:
  netlist -> layout -> drc -> lvs -> pex -> sim (+ leakage) -> liberty
then library-wide: gds, abutment DRC, kit XOR, views (cdl, lef, lib, v, datasheets), the
pin-access check of the LEF (OpenROAD, block/pin_access.py), figures.json. A failing stage raises StageError: the build stops with one line naming it.
The block (OpenROAD) is a test of its own (tests/test_block.py, snippass/block/).
`--install` copies the views into lib/ (the committed copies).
The netlists and layouts of all cells come first, the layouts side by side (the placer is
single-threaded; each cell's routings share the cores); then the cells build one after another,
each stage spreading its own jobs over the cores. Each stage prints one line as it ends (its
figure and wall time).

The outputs (build/gds/snippass.gds, build/views/, build/figures.json and, with --install,
lib/) are written into build/release.partial/ and put in place only once every stage has
passed: a build that stops (a missing kit, a failed stage, Ctrl-C) leaves the last good ones
as they were. The run folders build/<stage>/<cell>/ are working folders, not outputs.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import sys
import time
import multiprocessing
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .errors import SnipError, StageError, cli_error, progress
from .fileio import atomic_path, write_text
from .layout.draw import CellLayout
from .layout.gds import layout_cell, merge_gds
from .logic.netlist import Netlist, cell_netlist, write_cdl, write_cdl_library, write_spice
from .logic.sizes import design_of
from .logic.spec import CellSpec, declared_pins, function_expr, load_spec
from .verify import (abut, bench, characterise, drc, kit_liberty, leakage, lvs, netmap, pex, sim, timing,
                     xor_kit)
from .views import datasheet, lef, liberty, verilog
from .block import pin_access

# The library: the cells `make` ships (each measured against its kit cell, bench.KIT_CELL).
CELLS = ("leap_xor2_1", "leap_xnor2_1", "leap_mux2_1")
CORNERS = tuple(sim.CORNERS)  # every corner the benches know: the kit's 1.2 V corners
LIB_NAME = "snippass"
FANOUT = 4


def views_dir() -> Path:
    return kit.BUILD / "views"


def library_gds() -> Path:
    """build/gds/snippass.gds: every cell of the library (never committed)."""
    return kit.BUILD / "gds" / f"{LIB_NAME}.gds"


def figures_json() -> Path:
    return kit.BUILD / "figures.json"


def staging_dir() -> Path:
    """Where a build writes its outputs (gds/, views/, figures.json, laid out as in build/)
    until every stage has passed."""
    return kit.BUILD / "release.partial"


def lib_file(corner: str) -> str:
    return f"{LIB_NAME}_{sim.corner_of(corner).liberty_name}.lib"


@dataclass
class CellResult:
    name: str
    kit_cell: str
    spec: CellSpec
    netlist: Netlist
    cdl: Path
    gds: Path
    pex: Path
    width_um: float
    height_um: float
    transistors: int
    drc_items: int                                  # from the kit deck's report (0: the build stops otherwise)
    lvs: str                                        # "match" (the build stops otherwise)
    placer: str                                     # the layout engines that drew it
    router: str
    bound_sites: int = 0                            # the width bound (layout/bound.py)
    metal2_um2: float = 0.0                         # Metal2 the cell takes from the block router
    timing: dict = field(default_factory=dict)      # corner -> CellTiming
    leak: dict = field(default_factory=dict)        # corner -> {vector: LeakRow}
    kit_leak: dict = field(default_factory=dict)
    settled: dict = field(default_factory=dict)     # corner -> {vector: outputs}


def drawn_netlist(spec: CellSpec) -> Netlist:
    """The netlist a shipped cell is drawn from: its chosen design (sizes.CELL_DESIGNS)."""
    return cell_netlist(spec)


def stage_netlist(spec: CellSpec) -> tuple[Netlist, Path, Path]:
    d = kit.run_dir("netlist", spec.name)
    nl = drawn_netlist(spec)
    cdl, spice = d / f"{spec.name}.cdl", d / f"{spec.name}.spice"
    write_cdl(nl, cdl)
    write_spice(nl, spice)
    return nl, cdl, spice


def stage_signoff(spec: CellSpec, gds: Path, cdl: Path) -> tuple[int, str]:
    """Kit DRC and LVS of one cell, side by side (each its own run folder; LVS takes one core,
    DRC the rest), each reported as it ends. LVS also checks the CDL's .SUBCKT line and
    *.PININFO against the spec's declared pins. Raises unless DRC is clean and LVS matches;
    returns (DRC items, LVS verdict)."""
    name = spec.name
    t0 = time.monotonic()
    with ThreadPoolExecutor(2) as ex:
        f_drc = ex.submit(drc.run_drc, gds, name, kit.run_dir("drc", name), cores=sim.cpu_slots() - 1)
        f_lvs = ex.submit(lvs.run_lvs, gds, cdl, name, kit.run_dir("lvs", name),
                          declared={name: declared_pins(spec)})
        for job in as_completed((f_drc, f_lvs)):
            r = job.result()
            if job is f_drc:
                progress(name, "drc", f"{r.errors} items", time.monotonic() - t0)
                if not r.clean:
                    raise StageError(r.summary())
            else:
                progress(name, "lvs", "match" if r.match else "MISMATCH"
                         + (f" ({'; '.join(r.port_problems)})" if r.port_problems else ""), time.monotonic() - t0)
                if not r.match:
                    raise StageError(r.summary())
    return f_drc.result().errors, "match"


def stage_pex(nl: Netlist, gds: Path, cdl: Path) -> Path:
    t0 = time.monotonic()
    out = pex.extract(gds, cdl, nl.name, kit.run_dir("pex", nl.name))
    if not netmap.rename_nets(out, nl):
        raise StageError(f"extracted netlist of {nl.name} is not the schematic circuit")
    out = pex.sort_capacitors(out)
    cards = [ln[:1].upper() for ln in out.read_text().splitlines()]
    progress(nl.name, "pex", f"{cards.count('X') + cards.count('M')} devices, {cards.count('C')} capacitors",
             time.monotonic() - t0)
    return out


def stage_sim(res: CellResult) -> None:
    """Settled outputs and standby leakage on the extracted netlist, ours and the kit's."""
    nl, spec = res.netlist, res.spec
    kit_sp, kit_ports = kit.stdcell_subckt(res.kit_cell)
    for c in CORNERS:
        t0 = time.monotonic()
        load = sim.fanout_load_pf(c, FANOUT)
        res.settled[c] = sim.settled_outputs(res.pex, nl.name, list(nl.ports), spec.inputs, spec.outputs,
                                             c, load, kit.run_dir("sim", f"{nl.name}/{c}"))
        res.leak[c] = leakage.standby(res.pex, nl.name, list(nl.ports), spec.inputs, c,
                                      kit.run_dir("leakage", f"{nl.name}/{c}"), watch_nodes=nl.pass_nodes)
        res.kit_leak[c] = leakage.standby(kit_sp, res.kit_cell, kit_ports, spec.inputs, c,
                                          kit.run_dir("leakage", f"{res.kit_cell}/{c}"))
        # a pass node off its rail is a stall: the cell is broken. Leakage above the kit cell's
        # worst vector is a missed limit, judged with the others in the gap list (limits.py).
        stalls = leakage.stall_check(res.leak[c], sim.corner_of(c).vdd_v)
        if stalls:
            raise StageError(f"{nl.name} {c}: " + "; ".join(stalls))
        sim.check_truth(res.settled[c], res.spec.table, f"{nl.name} {c}: extracted netlist")
        ours, theirs = (max(r.power_pw for r in rows.values()) for rows in (res.leak[c], res.kit_leak[c]))
        progress(nl.name, f"sim {c}", f"function ok, worst vector {ours:.1f} pW (kit {theirs:.1f} pW)",
                 time.monotonic() - t0)


def stage_liberty(res: CellResult) -> None:
    spec = res.spec
    info = timing.info_from_spec(spec, round(res.width_um * res.height_um, 4))
    for c in CORNERS:
        t0 = time.monotonic()
        res.timing[c] = characterise.characterise(res.pex, spec.name, list(res.netlist.ports), info, c,
                                             kit.run_dir("liberty", f"{spec.name}/{c}"),
                                             watch_nodes=res.netlist.pass_nodes, leakage_rows=res.leak[c])
        progress(spec.name, f"liberty {c}", f"{len(res.timing[c].arcs)} arcs", time.monotonic() - t0)


def _layout_job(nl: Netlist, workers: int):
    t0 = time.monotonic()
    gds, info = layout_cell(nl, kit.run_dir("layout", nl.name), workers=workers)
    return gds, info, time.monotonic() - t0


def stage_layouts(netlists: list[Netlist]) -> dict[str, tuple[Path, CellLayout]]:
    """Every cell's layout, side by side in processes of their own (each with its share of
    the cores for its routings); each reported as it ends. The first failure stops the build."""
    cores = sim.cpu_slots()
    workers = max(1, cores // len(netlists))
    out = {}
    with ProcessPoolExecutor(min(cores, len(netlists)), mp_context=multiprocessing.get_context("fork")) as ex:
        jobs = {ex.submit(_layout_job, nl, workers): nl.name for nl in netlists}
        try:
            for job in as_completed(jobs):
                gds, info, seconds = job.result()
                progress(jobs[job], "layout", f"{info.width_sites} sites (bound {info.bound_sites}), "
                         f"{info.width_um:g} um, Metal2 {info.metal2_um2:g} um2", seconds)
                out[jobs[job]] = gds, info
        except BaseException:
            for job in jobs:
                job.cancel()
            raise
    return out


def build_cell(name: str, nl: Netlist, cdl: Path, gds: Path, info: CellLayout) -> CellResult:
    spec = load_spec(name)
    drc_items, lvs_verdict = stage_signoff(spec, gds, cdl)
    res = CellResult(name=name, kit_cell=bench.KIT_CELL[name], spec=spec, netlist=nl, cdl=cdl, gds=gds,
                     pex=stage_pex(nl, gds, cdl), width_um=info.width_um, height_um=info.height_um,
                     transistors=info.transistors, drc_items=drc_items, lvs=lvs_verdict,
                     placer=info.placer, router=info.router, bound_sites=info.bound_sites,
                     metal2_um2=info.metal2_um2)
    stage_sim(res)
    stage_liberty(res)
    return res


def stage_library(results: list[CellResult], staged: Path) -> dict:
    """Library GDS, abutment DRC, kit XOR, every view and figures.json, into `staged` (a fresh
    folder laid out as build/: gds/, views/, figures.json); publish() puts them in place."""
    if staged.exists():  # left by a build that was killed
        shutil.rmtree(staged)
    out = staged / "views"
    (out / "datasheets").mkdir(parents=True)
    names = [r.name for r in results]
    t0 = time.monotonic()
    gds = merge_gds([r.gds for r in results], staged / "gds" / f"{LIB_NAME}.gds")
    progress("library", "gds", f"{len(names)} cell" + "s" * (len(names) != 1), time.monotonic() - t0)
    t0 = time.monotonic()
    ab_gds, ab_top = abut.abutment_gds(gds, names, kit.run_dir("drc", "abutment") / "abutment.gds")
    ab = drc.run_drc(ab_gds, ab_top, ab_gds.parent)
    progress("library", "abutment drc", f"{ab.errors} items", time.monotonic() - t0)
    if not ab.clean:
        raise StageError("abutment " + ab.summary())
    t0 = time.monotonic()
    copies = xor_kit.xor_against_kit(gds, names)
    if copies:
        raise StageError(f"cells equal to kit cells: {copies}")
    progress("library", "kit xor", "no copy", time.monotonic() - t0)
    t0 = time.monotonic()
    write_cdl_library([r.netlist for r in results], out / f"{LIB_NAME}.cdl")
    pin_dirs = {r.name: lef.pin_dirs_of(declared_pins(r.spec)) for r in results}
    lef.write_lef(gds, names, out / f"{LIB_NAME}.lef", pin_dirs)
    problems = lef.check_lef(out / f"{LIB_NAME}.lef", gds)
    if problems:
        raise StageError(f"LEF check: {problems[0]}")
    progress("library", "lef", f"{len(names)} macro" + "s" * (len(names) != 1), time.monotonic() - t0)
    # every pin of every cell reachable by OpenROAD's detailed router, in every instance class
    access = pin_access.check_pin_access(out / f"{LIB_NAME}.lef", names, kit.run_dir("pin_access", "library"))
    access.require()
    progress("library", "pin access", ", ".join(
        f"{c} " + " ".join(f"{p}:{n}" for p, n in pins.items()) for c, pins in access.figures().items())
        + f" (least access points per pin, at least {access.min_access_points})", access.seconds)
    t0 = time.monotonic()
    # one max_capacitance per output, good at every corner
    max_cap = {r.name: liberty.max_capacitance_pf([r.timing[c] for c in CORNERS]) for r in results}
    for c in CORNERS:
        liberty.write_liberty([r.timing[c] for r in results], c, out / lib_file(c),
                              library_name=lib_file(c)[:-4], max_cap_pf=max_cap)
    funcs = {r.name: {o: function_expr(r.spec, o, "verilog") for o in r.spec.outputs} for r in results}
    verilog.write_verilog(names, out / lib_file("typ"), out / f"{LIB_NAME}.v", funcs)
    problems = verilog.check_verilog_delays(out / f"{LIB_NAME}.v", out / lib_file("typ"))
    if problems:
        raise StageError(f"Verilog delays: {problems[0]}")
    figures = {"corners": list(CORNERS), "cells": {}}
    for r in results:
        fig = cell_figures(r)
        fig["access_points"] = access.figures()[r.name]  # least over every instance class, per pin
        figures["cells"][r.name] = fig
        datasheet.write_datasheet(datasheet_info(r, fig), out / "datasheets" / f"{r.name}.md")
    write_text(staged / "figures.json", json.dumps(figures, indent=1, sort_keys=True) + "\n")
    progress("library", "views", f"cdl, {len(CORNERS)} liberty, verilog, {len(names)} datasheet"
             + "s" * (len(names) != 1), time.monotonic() - t0)
    return figures


def publish(staged: Path, *, install_lib: bool) -> list[Path]:
    """Put a passed build's outputs in place, each by rename: a reader sees the last good
    library GDS, views folder and figures, or the new ones, never a half-written one. Then,
    with install_lib, the views into lib/. Returns the paths published."""
    final, old = views_dir(), views_dir().with_name("views.old")
    if old.exists():
        shutil.rmtree(old)
    if final.exists():
        final.rename(old)
    (staged / "views").rename(final)
    if old.exists():
        shutil.rmtree(old)
    library_gds().parent.mkdir(parents=True, exist_ok=True)
    os.replace(staged / "gds" / library_gds().name, library_gds())
    os.replace(staged / "figures.json", figures_json())
    shutil.rmtree(staged)
    done = [library_gds(), views_dir(), figures_json()]
    if install_lib:
        install()
        done.append(kit.LIB)
    return done


def cell_figures(r: CellResult) -> dict:
    """Every figure the datasheet shows and the gap list judges, as plain data."""
    vec = sim.vector_str
    leak = {c: {vec(v): round(row.power_pw, 3) for v, row in sorted(r.leak[c].items())} for c in CORNERS}
    kleak = {c: {vec(v): round(row.power_pw, 3) for v, row in sorted(r.kit_leak[c].items())} for c in CORNERS}
    return {
        "name": r.name, "kit_cell": r.kit_cell, "family": r.spec.family, "drive": r.spec.drive,
        "function": {o: function_expr(r.spec, o, "liberty") for o in r.spec.outputs},
        "inputs": list(r.spec.inputs), "outputs": list(r.spec.outputs),
        "transistors": r.transistors,
        "drc_items": r.drc_items, "lvs": r.lvs, "placer": r.placer, "router": r.router,
        # drawn with the design the sizing study chose for it (else a gap-list row)
        "chosen_design": r.netlist.devices == cell_netlist(r.spec).devices,
        "regenerator": r.netlist.regenerator,
        "chosen_regenerator": design_of(r.name, r.spec.family, r.spec.drive).regenerator,
        "width_um": round(r.width_um, 3), "height_um": round(r.height_um, 3),
        "width_sites": int(round(r.width_um / _site_um())),
        "bound_sites": r.bound_sites, "kit_width_sites": _kit_width_sites(r.kit_cell),
        "metal2_um2": r.metal2_um2,
        "area_um2": round(r.width_um * r.height_um, 4),
        "leakage_pw": leak, "kit_leakage_pw": kleak,
        "delay": delay_point(r),
        "settled": {c: {vec(v): "".join(map(str, o)) for v, o in sorted(r.settled[c].items())} for c in CORNERS},
        "pass_nodes_v": {c: {vec(v): {n: round(x, 4) for n, x in row.nodes_v.items()}
                             for v, row in sorted(r.leak[c].items())} for c in CORNERS},
    }


def delay_point(r: CellResult, corner: str = "typ") -> dict:
    """The delay arc every datasheet shows: first input to first output, other inputs low, at
    characterise.DATASHEET_POINT (a point on both our grid and the kit's)."""
    t = r.timing[corner]
    pin, out = r.spec.inputs[0], r.spec.outputs[0]
    side = {p: 0 for p in r.spec.inputs if p != pin}
    (si, li), arc = characterise.DATASHEET_POINT, t.arc(pin=pin, output=out, side=side)
    slew, load = t.slews_ns[si], t.loads_pf[li]
    when = "&".join(f"!{p}" for p in side)
    ours = {k: arc.tables[k][si][li] for k in ("cell_rise", "cell_fall")}
    kit_v = {k: kit_liberty.kit_table_value(r.kit_cell, corner, pin, out, when, k, slew, load)
             for k in ("cell_rise", "cell_fall")}
    return {"output": out, "related_pin": pin, "corner": corner, "when": when, "slew_ns": slew,
            "load_pf": load, "ours_rise_ns": ours["cell_rise"], "ours_fall_ns": ours["cell_fall"],
            "kit_rise_ns": kit_v["cell_rise"], "kit_fall_ns": kit_v["cell_fall"]}


def datasheet_info(r: CellResult, fig: dict) -> dict:
    """The datasheet's dict (views/datasheet.py documents the keys) from the cell figures."""
    kit_tr = kit.stdcell_cell_cdl(r.kit_cell)[1]
    kit_w = _kit_width_sites(r.kit_cell)
    leak = {}
    for c in CORNERS:
        cc = sim.corner_of(c)
        leak[c] = {"conditions": f"{cc.vdd_v:.2f} V {cc.temp_c:g} C",
                   "vectors": [{"vector": v, "ours_pw": fig["leakage_pw"][c][v],
                                "kit_pw": fig["kit_leakage_pw"][c][v]} for v in sorted(fig["leakage_pw"][c])]}
    caps = r.timing["typ"].pin_cap_pf
    # in the declared order, the .SUBCKT line's; as the LEF states them
    pins = [{"name": p, "direction": direction.lower(), "use": use.lower(),
             **({"capacitance_pf": max(caps[p])} if direction == "INPUT" else {})}
            for p, (direction, use) in lef.pin_dirs_of(declared_pins(r.spec)).items()]
    funcs = "; ".join(f"{o} = {function_expr(r.spec, o, 'verilog')}" for o in r.spec.outputs)
    return {"name": r.name, "description": f"{r.spec.family.upper()} pass-transistor cell, drive {r.spec.drive}.",
            "function": funcs, "pins": pins, "transistors": r.transistors,
            "width_sites": fig["width_sites"], "bound_sites": fig["bound_sites"],
            "kit": {"name": r.kit_cell, "transistors": kit_tr, "width_sites": kit_w},
            "leakage": leak, "delay": fig["delay"],
            # the build stops before this point unless both are clean (stage_signoff)
            "drc": "clean (0 items)", "lvs": "match, ports in the declared order"}


def _kit_width_sites(cell: str) -> int:
    import klayout.db as kdb
    from .rules import load_rules
    r = load_rules()
    ly = kdb.Layout()
    ly.read(str(kit.stdcell_gds()))
    box = ly.cell(cell).bbox_per_layer(ly.layer(*r.layer("prBoundary")))
    return int(round(box.width() * ly.dbu / r.site_um))


def _site_um() -> float:
    from .rules import load_rules
    return load_rules().site_um


def install() -> None:
    """Copy the published views into lib/ (what is committed), each file atomically."""
    src = views_dir()
    for f in sorted(src.rglob("*")):
        if f.is_file():
            with atomic_path(kit.LIB / f.relative_to(src)) as tmp:
                shutil.copyfile(f, tmp)


def build(cells: list[str]) -> list[CellResult]:
    unknown = [c for c in cells if c not in CELLS]
    if unknown:
        raise SnipError(f"unknown cell(s): {', '.join(unknown)} (known: {', '.join(CELLS)})")
    kit.pdk_root()
    netlists = {}
    for c in cells:
        t0 = time.monotonic()
        netlists[c] = stage_netlist(load_spec(c))
        progress(c, "netlist", f"{len(netlists[c][0].devices)} transistors", time.monotonic() - t0)
    layouts = stage_layouts([nl for nl, _, _ in netlists.values()])
    return [build_cell(c, netlists[c][0], netlists[c][1], *layouts[c]) for c in cells]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="snippass.build", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cells to build (default: the whole library)")
    ap.add_argument("--install", action="store_true", help="copy views into lib/")
    args = ap.parse_args(argv)
    t0 = time.monotonic()
    staged = staging_dir()
    try:
        results = build(args.cells or list(CELLS))
        stage_library(results, staged)
        published = publish(staged, install_lib=args.install)
    except SnipError as e:
        return cli_error(e)
    except KeyboardInterrupt:
        cli_error(SnipError("interrupted; the last good outputs are kept"))
        return 130
    finally:
        if staged.exists():
            shutil.rmtree(staged)
    print(f"snippass: built {', '.join(r.name for r in results)} in {time.monotonic() - t0:.0f} s; outputs:")
    for path in published:
        print(f"  {path}/" if path.is_dir() else f"  {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
