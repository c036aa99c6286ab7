"""Checks of every figure a datasheet and the README's shipped-cell table state, against
xcheck's simulations, our LEF and CDL, and the kit's views. Pure functions."""
from __future__ import annotations

import re
from dataclasses import dataclass

from . import BadInput
from .boolexpr import Vector, all_vectors, state_of, truth, vector_text
from .check_static import measured_pin_caps
from .compare import CAP, LEAKAGE, TIME, Outcome, matches_rounded
from .corners import corner_named
from .docs_read import Datasheet, ReadmeRow
from .liberty_read import LibCell
from .physical_read import Macro
from .simulate import CornerSims


@dataclass(frozen=True)
class CellFacts:
    """What our views say about a cell, for the document checks."""
    cell: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    truth: dict[str, dict[Vector, int]]  # output -> Liberty function per vector (readable ones)
    transistors: int | None  # device lines in lib/snippass.cdl
    macro: Macro | None  # SIZE in lib/snippass.lef


@dataclass(frozen=True)
class KitFacts:
    devices: dict[str, int]  # kit cell -> device lines in the kit CDL
    macros: dict[str, Macro]  # kit cell -> SIZE in the kit LEF
    site_um: float


def _sites(width_um: float, site_um: float) -> int | None:
    n = width_um / site_um
    return round(n) if abs(n - round(n)) < 1e-6 else None


def _function(out: Outcome, text: str, facts: CellFacts, where: str) -> None:
    """`X = A ^ B` (`;` between outputs, Verilog operators) against the Liberty functions."""
    stated = {}
    for part in [p.strip() for p in text.split(";") if p.strip()]:
        m = re.fullmatch(r"(\w+)\s*=\s*(.+)", part)
        try:
            if not m:
                raise BadInput(f"'{part}' is not OUTPUT = EXPRESSION")
            stated[m.group(1)] = truth(m.group(2), facts.inputs, "verilog")
        except BadInput as e:
            out.expect(False, f"{where} function: {e}")
    out.expect(sorted(stated) == sorted(facts.outputs),
               f"{where} function names outputs {sorted(stated)}, the cell has {sorted(facts.outputs)}")
    for o, t in sorted(stated.items()):
        if o in facts.truth:
            bad = [vector_text(v) for v in all_vectors(len(facts.inputs)) if t[v] != facts.truth[o][v]]
            out.expect(not bad, f"{where} function of {o} differs from the Liberty function at vectors {bad}")


def _size(out: Outcome, what: str, stated: dict[str, str], transistors: int | None, macro: Macro | None,
          site_um: float, views: str) -> None:
    """stated: transistors / width_sites / width_um / area_um2 (each optional) as printed;
    views: whose CDL and LEF the figures are read from ("our", "the kit")."""
    if "transistors" in stated and out.expect(transistors is not None, f"{what}: not in {views} CDL"):
        out.expect(int(stated["transistors"]) == transistors,
                   f"{what} transistors: stated {stated['transistors']}, {views} CDL has {transistors}")
    if not {"width_sites", "width_um", "area_um2"} & set(stated):
        return
    if not out.expect(macro is not None, f"{what}: no macro in {views} LEF"):
        return
    sites = _sites(macro.width_um, site_um)
    if "width_sites" in stated:
        out.expect(sites is not None and int(stated["width_sites"]) == sites,
                   f"{what} width: stated {stated['width_sites']} sites, {views} LEF SIZE {macro.width_um:g} um "
                   f"is {macro.width_um / site_um:g} sites of {site_um:g} um")
    if "width_um" in stated:
        out.expect(matches_rounded(stated["width_um"], macro.width_um),
                   f"{what} width: stated {stated['width_um']} um, {views} LEF SIZE {macro.width_um:g} um")
    if "area_um2" in stated:
        area = macro.width_um * macro.height_um
        out.expect(matches_rounded(stated["area_um2"], area),
                   f"{what} area: stated {stated['area_um2']} um^2, {views} LEF SIZE gives {area:.6g} um^2")


def check_datasheet(ds: Datasheet | None, facts: CellFacts, sims: dict[str, CornerSims], kit: KitFacts,
                    kit_delay_cell: LibCell | None) -> Outcome:
    """sims: corner name -> simulations; kit_delay_cell: the kit cell at the delay's corner."""
    out = Outcome()
    name = f"datasheets/{facts.cell}.md"
    if not out.expect(ds is not None, f"{name}: missing"):
        return out
    for bad in ds.unreadable:
        out.expect(False, f"{name}: unreadable {bad}")
    if out.expect(ds.function is not None, f"{name}: no **Function:** line"):
        _function(out, ds.function, facts, name)
    typ = sims.get("typ")
    if ds.pin_caps is not None:
        out.expect(sorted(ds.pin_caps) == sorted(facts.inputs),
                   f"{name} pins: capacitance stated for {sorted(ds.pin_caps)}, the inputs are {sorted(facts.inputs)}")
    for pin, text in sorted((ds.pin_caps or {}).items()):
        caps = measured_pin_caps(typ, list(facts.outputs), pin) if typ and pin in facts.inputs else None
        if out.expect(caps is not None, f"{name} pin {pin} capacitance: no typ measurement of an input {pin}"):
            out.compare("capacitance", CAP, float(text), max(caps), f"{name} pin {pin} capacitance (max of rise, fall; typ)")
    ours = {k: v[0] for k, v in ds.size.items()}
    kits = {k: v[1] for k, v in ds.size.items()}
    _size(out, f"{name} size", ours, facts.transistors, facts.macro, kit.site_um, "our")
    if kits and out.expect(ds.kit_cell is not None, f"{name} size: kit figures without a kit cell name"):
        _size(out, f"{name} kit {ds.kit_cell} size", kits, kit.devices.get(ds.kit_cell),
              kit.macros.get(ds.kit_cell), kit.site_um, "the kit")
    if ds.bound_sites is not None and facts.macro is not None:
        # a lower bound of the width: never above the width the LEF states
        sites = _sites(facts.macro.width_um, kit.site_um)
        out.expect(sites is not None and int(ds.bound_sites) <= sites,
                   f"{name} width bound: stated {ds.bound_sites} sites, above the LEF width "
                   f"{facts.macro.width_um:g} um ({facts.macro.width_um / kit.site_um:g} sites)")
    for table in ds.leakage:
        _leakage_table(out, name, table, facts, sims)
    if ds.delay is not None:
        _delay(out, name, ds, facts, sims, kit_delay_cell)
    return out


def _leakage_table(out: Outcome, name: str, table, facts: CellFacts, sims: dict[str, CornerSims]) -> None:
    where = f"{name} leakage {table.corner}"
    corner = corner_named(table.corner)
    if not out.expect(corner is not None and table.corner in sims,
                      f"{where}: no simulated corner '{table.corner}' (a Liberty file of that corner)"):
        return
    m = re.fullmatch(r"([\d.]+) V (-?[\d.]+) C", table.conditions)
    out.expect(bool(m) and float(m.group(1)) == corner.vdd_v and float(m.group(2)) == corner.temp_c,
               f"{where}: conditions '{table.conditions}', corner {table.corner} is {corner.vdd_v:.2f} V {corner.temp_c:g} C")
    s = sims[table.corner]
    vectors = {vector_text(v): v for v in all_vectors(len(facts.inputs))}
    out.expect(sorted(table.rows) == sorted(vectors),
               f"{where}: vectors {sorted(table.rows)}, the cell has {sorted(vectors)}")
    for text, (ours, kit_pw) in sorted(table.rows.items()):
        if text not in vectors:
            continue
        v = vectors[text]
        out.compare("leakage", LEAKAGE, float(ours), s.dc[v].power_pw, f"{where} vector {text} (ours)")
        if out.expect(v in s.kit_dc, f"{where} vector {text} (kit): kit cell not simulated"):
            out.compare("leakage", LEAKAGE, float(kit_pw), s.kit_dc[v].power_pw, f"{where} vector {text} (kit)")
    if not table.rows:
        return
    worst_ours = max(float(r[0]) for r in table.rows.values())
    worst_kit = max(float(r[1]) for r in table.rows.values())
    if out.expect(table.worst is not None, f"{where}: no worst row"):
        out.expect(float(table.worst[0]) == worst_ours, f"{where} worst (ours) {table.worst[0]}, rows give {worst_ours:g}")
        out.expect(float(table.worst[1]) == worst_kit, f"{where} worst (kit) {table.worst[1]}, rows give {worst_kit:g}")
    if out.expect(table.limit_pw is not None, f"{where}: no limit line"):
        out.expect(float(table.limit_pw) == worst_kit, f"{where} limit {table.limit_pw} pW, kit worst is {worst_kit:g}")
        verdict = "pass" if worst_ours <= worst_kit else "MISS"
        out.expect(table.verdict == verdict, f"{where}: says {table.verdict}, rows give {verdict}")


def _delay(out: Outcome, name: str, ds: Datasheet, facts: CellFacts, sims: dict[str, CornerSims],
           kit_cell: LibCell | None) -> None:
    d = ds.delay
    where = f"{name} delay {d.pin}->{d.output} {d.corner}"
    if not out.expect(d.pin in facts.inputs and d.output in facts.outputs and d.corner in sims,
                      f"{where}: no such pin, output or simulated corner"):
        return
    out.expect(sorted(d.ours) == ["fall", "rise"],
               f"{where}: figures for {sorted(d.ours)}, not Rise (ns) and Fall (ns)")
    state = tuple((p, 0) for p in facts.inputs if p != d.pin)
    point = (float(d.slew_ns), float(d.load_pf))
    sim = sims[d.corner].arcs.get((d.output, d.pin, state), {}).get(point)
    if out.expect(sim is not None and sim.toggles, f"{where}: {d.pin} with the side inputs low does not "
                                                   f"toggle {d.output} in simulation"):
        for edge in sorted(d.ours):
            out.compare("delay", TIME, float(d.ours[edge]), sim.entries[f"cell_{edge}"],
                        f"{where} {edge} (ours, slew {d.slew_ns} ns, load {d.load_pf} pF)")
    if not d.kit:
        return
    groups = [] if kit_cell is None else [
        g for o in kit_cell.outputs if o.name == d.output for g in o.timing if g.related_pin == d.pin]
    side = [p for p, _ in state]
    match = [g for g in groups if g.when and state_of(g.when, side)[0] == state] or [
        g for g in groups if not g.when and all(not x.when for x in groups)]
    if not out.expect(len(match) == 1, f"{where} (kit {ds.kit_cell}): the kit Liberty has no single arc "
                                       f"{d.pin}->{d.output} with the side inputs low"):
        return
    for edge, text in sorted(d.kit.items()):
        value = match[0].tables[f"cell_{edge}"].interpolate(*point)
        out.expect(matches_rounded(text, value), f"{where} {edge} (kit {ds.kit_cell}): stated {text} ns, "
                                                 f"kit Liberty {value:.6g} ns")


def check_readme_row(row: ReadmeRow | None, facts: CellFacts, kit: KitFacts) -> Outcome:
    out = Outcome()
    where = f"README {facts.cell}"
    if not out.expect(row is not None, f"{where}: no row in the shipped-cell table"):
        return out
    _function(out, row.function, facts, where)
    _size(out, where, {"transistors": row.transistors, "width_sites": row.width_sites,
                       "width_um": row.width_um, "area_um2": row.area_um2},
          facts.transistors, facts.macro, kit.site_um, "our")
    if row.kit_cell is not None or row.kit_transistors is not None:
        kit_name = row.kit_cell
        if out.expect(kit_name is not None, f"{where}: kit transistor count without a kit cell"):
            stated = {"width_sites": row.kit_width_sites, "area_um2": row.kit_area_um2}
            if row.kit_transistors is not None:
                stated["transistors"] = row.kit_transistors
            _size(out, f"{where} kit {kit_name}", stated, kit.devices.get(kit_name), kit.macros.get(kit_name),
                  kit.site_um, "the kit")
    return out
