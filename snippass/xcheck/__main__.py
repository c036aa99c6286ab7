"""python -m snippass.xcheck [--lib-dir DIR] [--cells CELL ...]: re-simulate every committed
Liberty entry and every figure the datasheets and the README state.

Prints one line per cell and corner, one per cell's documents and one for the README table;
exit 0 when everything is within tolerance, 1 on any miss, 2 with one line on bad input.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..errors import SnipError
from . import BadInput
from .boolexpr import Vector
from .check_arcs import check_arcs, check_max_capacitance
from .check_docs import CellFacts, KitFacts, check_datasheet, check_readme_row
from .check_static import check_area, check_function, check_header, check_leakage, check_pin_caps, liberty_truths
from .compare import Outcome, table_points
from .corners import corner_named
from .deck import GROUND, SUPPLY, Dut
from .docs_read import Datasheet, ReadmeRow, read_datasheet, read_readme
from .icarus import verilog_truth
from .kit_read import kit_cdl, kit_dut, kit_lef, kit_lib_cell
from .liberty_read import Library, LibCell, read_liberty
from .physical_read import read_lef, subckts
from .report import clear_reports, summary, write_report
from .simulate import KitDut, Request, simulate

LIB_NAME = "snippass"


@dataclass(frozen=True)
class CellViews:
    """Everything read about one cell before anything is simulated."""
    facts: CellFacts
    dut: Dut
    sheet: Datasheet | None
    verilog: dict[Vector, dict[str, str]]  # vector -> output -> the value Icarus printed
    kit: KitDut | None  # the datasheet's kit cell on the DC bench
    kit_delay_cell: LibCell | None  # the kit cell's Liberty at the datasheet delay's corner


@dataclass(frozen=True)
class Views:
    libraries: list[Library]
    cells: dict[str, CellViews]
    readme: dict[str, ReadmeRow]
    readme_unreadable: list[str]
    kit: KitFacts


def _need_file(path: Path, what: str) -> Path:
    if not path.is_file():
        raise BadInput(f"{what} {path} does not exist")
    return path


def read_views(lib_dir: Path, only: list[str], readme: Path) -> Views:
    """Every view, document and kit file xcheck compares, read and checked for what the
    checks need (bad input stops here, before anything is simulated)."""
    if not lib_dir.is_dir():
        raise BadInput(f"lib dir {lib_dir} does not exist")
    paths = sorted(lib_dir.glob("*.lib"))
    if not paths:
        raise BadInput(f"no Liberty file (*.lib) in {lib_dir}")
    libraries = [read_liberty(p) for p in paths]
    seen: dict[str, Path] = {}
    for lib in libraries:
        if lib.corner.name in seen:
            raise BadInput(f"{lib.path.name} and {seen[lib.corner.name].name} are both corner {lib.corner.name}")
        seen[lib.corner.name] = lib.path
    known = sorted(set().union(*(lib.cells for lib in libraries)))
    unknown = [c for c in only if c not in known]
    if unknown:
        raise BadInput(f"unknown cell {', '.join(unknown)} (not in the Liberty files of {lib_dir})")
    verilog = _need_file(lib_dir / f"{LIB_NAME}.v", "Verilog model")
    macros, _ = read_lef(_need_file(lib_dir / f"{LIB_NAME}.lef", "LEF"))
    cdl = subckts(_need_file(lib_dir / f"{LIB_NAME}.cdl", "CDL"))
    rows, unreadable = read_readme(_need_file(readme, "README"))
    kit_facts = KitFacts({k: s.devices for k, s in kit_cdl().items()}, *kit_lef())
    cells = {}
    for cell in only or known:
        dut, inputs, outputs = _cell_pins(cell, libraries)
        sheet_path = lib_dir / "datasheets" / f"{cell}.md"
        sheet = read_datasheet(sheet_path) if sheet_path.is_file() else None
        facts = CellFacts(cell, inputs, outputs, liberty_truths(libraries[0].cells[cell], inputs)[0],
                          cdl[cell].devices if cell in cdl else None, macros.get(cell))
        model = verilog_truth(verilog, cell, inputs, outputs, kit.BUILD / "xcheck" / cell / "verilog")
        kit_cell = sheet.kit_cell if sheet else None
        delay_cell = None
        if kit_cell and sheet.delay and sheet.delay.corner in seen:
            delay_cell = kit_lib_cell(corner_named(sheet.delay.corner), kit_cell)
        cells[cell] = CellViews(facts, dut, sheet, {vec: dict(zip(outputs, vals)) for vec, vals in model.items()},
                                kit_dut(kit_cell, inputs) if kit_cell else None, delay_cell)
    return Views(libraries, cells, rows, unreadable, kit_facts)


def _cell_pins(cell: str, libraries: list[Library]) -> tuple[Dut, tuple[str, ...], tuple[str, ...]]:
    """The cell's extracted netlist, and its inputs and outputs in the netlist's port order
    (the same in every Liberty file)."""
    netlist = kit.BUILD / "pex" / cell / f"{cell}.pex.spice"
    if not netlist.is_file():
        raise BadInput(f"{cell}: no extracted netlist {netlist} (python -m snippass.build makes it)")
    sub = subckts(netlist).get(cell)
    if sub is None:
        raise BadInput(f"{cell}: {netlist} has no .subckt {cell}")
    if SUPPLY not in sub.ports or GROUND not in sub.ports:
        raise BadInput(f"{cell}: ports {list(sub.ports)} of {netlist.name} lack {SUPPLY} or {GROUND}")
    ports = set(sub.ports) - {SUPPLY, GROUND}
    pins = {}
    for lib in libraries:
        c = lib.cells.get(cell)
        if c is None:
            raise BadInput(f"{cell} is not in {lib.path.name}")
        ins, outs = {p.name for p in c.inputs}, {o.name for o in c.outputs}
        if ins | outs != ports:
            raise BadInput(f"{cell}: {lib.path.name} pins {sorted(ins | outs)} are not the netlist ports "
                           f"{sorted(ports)}")
        pins[lib.path.name] = (tuple(p for p in sub.ports if p in ins), tuple(p for p in sub.ports if p in outs))
    if len(set(pins.values())) > 1:
        raise BadInput(f"{cell}: the Liberty files disagree on inputs and outputs: "
                       + "; ".join(f"{n} inputs {list(i)} outputs {list(o)}" for n, (i, o) in pins.items()))
    return Dut(netlist, cell, sub.ports), *pins[libraries[0].path.name]


def _cell_points(c: LibCell, sheet: Datasheet | None, corner: str, inputs) -> dict[tuple[str, str], set]:
    points: dict[tuple[str, str], set] = {}
    for o in c.outputs:
        for g in o.timing + o.power:
            for t in g.tables.values():
                points.setdefault((o.name, g.related_pin), set()).update(
                    (t.slews_ns[i], t.loads_pf[j]) for i, j in table_points(len(t.slews_ns), len(t.loads_pf)))
        for p in inputs:
            if c.input(p).max_transition_ns is not None and o.max_capacitance_pf is not None:
                points.setdefault((o.name, p), set()).add((c.input(p).max_transition_ns, o.max_capacitance_pf))
    d = sheet.delay if sheet else None
    if d and d.corner == corner:
        points.setdefault((d.output, d.pin), set()).add((float(d.slew_ns), float(d.load_pf)))
    return points


def _discovery(c: LibCell) -> tuple[float, float]:
    tables = [t for o in c.outputs for g in o.timing for t in g.tables.values()]
    if not tables:
        raise BadInput(f"{c.name}: no delay table to take the smallest slew and load from")
    return min(min(t.slews_ns) for t in tables), min(min(t.loads_pf) for t in tables)


def requests_for(v: Views) -> list[Request]:
    out = []
    for cell, cv in v.cells.items():
        inputs, outputs = cv.facts.inputs, cv.facts.outputs
        for lib in v.libraries:
            c = lib.cells[cell]
            others = {}
            for o in c.outputs:
                if len(outputs) > 1 and o.min_capacitance_pf is None:
                    raise BadInput(f"{cell}: output {o.name} has no min_capacitance in {lib.path.name} "
                                   f"(its load while another output is timed)")
                others[o.name] = o.min_capacitance_pf or 0.0
            out.append(Request(cell, lib.corner, cv.dut, inputs, outputs, others, _discovery(c),
                               _cell_points(c, cv.sheet, lib.corner.name, inputs),
                               kit.BUILD / "xcheck" / cell / lib.corner.name, cv.kit))
    return out


def run(v: Views, report_dir: Path) -> tuple[list[str], bool]:
    sims = simulate(requests_for(v))
    lines, ok = [], True

    def emit(label: str, o: Outcome, report: Path) -> None:
        nonlocal ok
        lines.extend(summary(label, o))
        write_report(report, label, o)
        ok = ok and not o.misses

    for cell, cv in v.cells.items():
        by_corner = {lib.corner.name: sims[cell, lib.corner.name] for lib in v.libraries}
        for lib in v.libraries:
            c, s = lib.cells[cell], by_corner[lib.corner.name]
            o = Outcome()
            for part in (check_header(lib.header), check_area(c, cv.facts.macro), check_arcs(c, s, "timing"),
                         check_arcs(c, s, "internal_power"),
                         check_max_capacitance(c, s, lib.default_max_transition_ns), check_pin_caps(c, s),
                         check_leakage(c, s), check_function(c, s, cv.verilog)):
                o.merge(part)
            emit(f"{cell} {lib.corner.name}", o, report_dir / cell / lib.corner.name / "report.json")
        docs = check_datasheet(cv.sheet, cv.facts, by_corner, v.kit, cv.kit_delay_cell)
        docs.merge(check_readme_row(v.readme.get(cell), cv.facts, v.kit))
        emit(f"{cell} docs", docs, report_dir / cell / "docs" / "report.json")
    table = Outcome()
    for line in v.readme_unreadable:
        table.expect(False, f"README shipped-cell row unreadable: {line}")
    known = set().union(*(lib.cells for lib in v.libraries))
    for name in sorted(v.readme):
        table.expect(name in known, f"README row {name}: no such cell in the Liberty files")
    emit("README.md", table, report_dir / "README.json")
    return lines, ok


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m snippass.xcheck", description=__doc__.splitlines()[0])
    ap.add_argument("--lib-dir", type=Path, default=kit.LIB, help="the views to check (default: lib/)")
    ap.add_argument("--cells", nargs="+", default=[], help="only these cells")
    ap.add_argument("--readme", type=Path, default=None, help="default: README.md beside the lib dir")
    ap.add_argument("--report-dir", type=Path, default=kit.BUILD / "xcheck",
                    help="where report.json files go (default: build/xcheck/)")
    args = ap.parse_args(argv)
    clear_reports(args.report_dir)
    try:
        views = read_views(args.lib_dir, args.cells, args.readme or args.lib_dir.resolve().parent / "README.md")
        lines, ok = run(views, args.report_dir)
    except SnipError as e:
        print(f"snippass: xcheck: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
