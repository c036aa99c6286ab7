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
from .boolexpr import truth
from .check_arcs import check_arcs, check_max_capacitance
from .check_docs import CellFacts, KitFacts, check_datasheet, check_readme_row
from .check_static import check_function, check_header, check_leakage, check_pin_caps
from .compare import Outcome, table_points
from .deck import GROUND, SUPPLY, Dut
from .docs_read import Datasheet, read_datasheet, read_readme
from .icarus import verilog_truth
from .kit_read import kit_cdl, kit_dut, kit_lib_cell, kit_macros, site_width_um
from .liberty_read import Library, LibCell, read_liberty
from .physical_read import lef_macros, subckts
from .report import clear_reports, summary, write_report
from .simulate import KitDut, Request, simulate

LIB_NAME = "snippass"


@dataclass
class Views:
    lib_dir: Path
    libraries: list[Library]
    cells: list[str]
    duts: dict[str, Dut]
    datasheets: dict[str, Datasheet | None]


def _need_file(path: Path, what: str) -> Path:
    if not path.is_file():
        raise BadInput(f"{what} {path} does not exist")
    return path


def read_views(lib_dir: Path, only: list[str]) -> Views:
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
    cells = only or known
    duts, datasheets = {}, {}
    for cell in cells:
        netlist = kit.BUILD / "pex" / cell / f"{cell}.pex.spice"
        if not netlist.is_file():
            raise BadInput(f"{cell}: no extracted netlist {netlist} (python -m snippass.build makes it)")
        sub = subckts(netlist).get(cell)
        if sub is None:
            raise BadInput(f"{cell}: {netlist} has no .subckt {cell}")
        if SUPPLY not in sub.ports or GROUND not in sub.ports:
            raise BadInput(f"{cell}: ports {list(sub.ports)} of {netlist.name} lack {SUPPLY} or {GROUND}")
        for lib in libraries:
            c = lib.cells.get(cell)
            if c is None:
                raise BadInput(f"{cell} is not in {lib.path.name}")
            pins = {p.name for p in c.inputs} | {o.name for o in c.outputs}
            ports = set(sub.ports) - {SUPPLY, GROUND}
            if pins != ports:
                raise BadInput(f"{cell}: {lib.path.name} pins {sorted(pins)} are not the netlist ports {sorted(ports)}")
        duts[cell] = Dut(netlist, cell, sub.ports)
        sheet = lib_dir / "datasheets" / f"{cell}.md"
        datasheets[cell] = read_datasheet(sheet, cell) if sheet.is_file() else None
    return Views(lib_dir, libraries, cells, duts, datasheets)


def _order(dut: Dut, names: set[str]) -> tuple[str, ...]:
    return tuple(p for p in dut.ports if p in names)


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
    for cell in v.cells:
        dut, sheet = v.duts[cell], v.datasheets[cell]
        for lib in v.libraries:
            c = lib.cells[cell]
            inputs = _order(dut, {p.name for p in c.inputs})
            outputs = _order(dut, {o.name for o in c.outputs})
            others = {}
            for o in c.outputs:
                if len(outputs) > 1 and o.min_capacitance_pf is None:
                    raise BadInput(f"{cell}: output {o.name} has no min_capacitance in {lib.path.name} "
                                   f"(its load while another output is timed)")
                others[o.name] = o.min_capacitance_pf or 0.0
            kd = kit_dut(sheet.kit_cell, inputs) if sheet and sheet.kit_cell else None
            out.append(Request(cell, lib.corner, dut, inputs, outputs, others, _discovery(c),
                               _cell_points(c, sheet, lib.corner.name, inputs),
                               kit.BUILD / "xcheck" / cell / lib.corner.name,
                               KitDut(*kd) if kd else None))
    return out


def run(v: Views, readme: Path, report_dir: Path) -> tuple[list[str], bool]:
    sims = simulate(requests_for(v))
    verilog = _need_file(v.lib_dir / f"{LIB_NAME}.v", "Verilog model")
    macros = lef_macros(_need_file(v.lib_dir / f"{LIB_NAME}.lef", "LEF"))
    cdl = subckts(_need_file(v.lib_dir / f"{LIB_NAME}.cdl", "CDL"))
    rows, unreadable = read_readme(_need_file(readme, "README"))
    kit_facts = KitFacts({k: s.devices for k, s in kit_cdl().items()}, kit_macros(), site_width_um())
    lines, ok = [], True

    def emit(label: str, o: Outcome, report: Path) -> None:
        nonlocal ok
        lines.extend(summary(label, o))
        write_report(report, label, o)
        ok = ok and not o.misses

    for cell in v.cells:
        dut = v.duts[cell]
        first = v.libraries[0].cells[cell]
        inputs = _order(dut, {p.name for p in first.inputs})
        outputs = _order(dut, {o.name for o in first.outputs})
        model = verilog_truth(verilog, cell, inputs, outputs, kit.BUILD / "xcheck" / cell / "verilog")
        model_by_name = {vec: dict(zip(outputs, vals)) for vec, vals in model.items()}
        by_corner = {lib.corner.name: sims[cell, lib.corner.name] for lib in v.libraries}
        for lib in v.libraries:
            c, s = lib.cells[cell], sims[cell, lib.corner.name]
            o = Outcome()
            for part in (check_header(lib.header), check_arcs(c, s, "timing"), check_arcs(c, s, "internal_power"),
                         check_max_capacitance(c, s, lib.default_max_transition_ns), check_pin_caps(c, s),
                         check_leakage(c, s), check_function(c, s, model_by_name)):
                o.merge(part)
            emit(f"{cell} {lib.corner.name}", o, report_dir / cell / lib.corner.name / "report.json")
        sheet = v.datasheets[cell]
        facts = CellFacts(cell, inputs, outputs, _truths(first, inputs), cdl[cell].devices if cell in cdl else None,
                          macros.get(cell))
        delay_cell = None
        if sheet and sheet.delay and sheet.kit_cell and sheet.delay.corner in by_corner:
            delay_cell = kit_lib_cell(by_corner[sheet.delay.corner].corner, sheet.kit_cell)
        docs = check_datasheet(sheet, facts, by_corner, kit_facts, delay_cell)
        docs.merge(check_readme_row(rows.get(cell), facts, kit_facts))
        emit(f"{cell} docs", docs, report_dir / cell / "docs" / "report.json")
    table = Outcome()
    for line in unreadable:
        table.expect(False, f"README shipped-cell row unreadable: {line}")
    known = set().union(*(lib.cells for lib in v.libraries))
    for name in sorted(rows):
        table.expect(name in known, f"README row {name}: no such cell in the Liberty files")
    emit("README.md", table, report_dir / "README.json")
    return lines, ok


def _truths(c: LibCell, inputs) -> dict:
    out = {}
    for o in c.outputs:
        try:
            out[o.name] = truth(o.function, inputs) if o.function else None
        except BadInput:
            out[o.name] = None  # check_function reports it
    return {k: t for k, t in out.items() if t is not None}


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
        views = read_views(args.lib_dir, args.cells)
        lines, ok = run(views, args.readme or args.lib_dir.resolve().parent / "README.md", args.report_dir)
    except SnipError as e:
        print(f"snippass: xcheck: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
