"""Layout stage: one GDS per cell in its run folder, then one library GDS of all cells."""
from __future__ import annotations

import json
from dataclasses import asdict
from pathlib import Path

import klayout.db as kdb

from ..fileio import atomic_path, write_text
from ..logic.netlist import Netlist
from ..rules import load_rules
from .draw import CellLayout, draw_cell


def _new_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = load_rules().dbu_um
    return ly


def _write(ly: kdb.Layout, path: Path) -> None:
    # Fixed timestamps so the same layout gives the same bytes; the format is named because
    # the temporary file's suffix is not .gds.
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    with atomic_path(path) as tmp:
        ly.write(str(tmp), opt)


def layout_cell(netlist: Netlist, run_dir: Path, *, workers: int | None = None) -> tuple[Path, CellLayout]:
    """`workers`: processes for the routings (default: one per core of the CPU affinity)."""
    ly = _new_layout()
    info = draw_cell(netlist, ly, workers=workers)
    gds = run_dir / f"{netlist.name}.gds"
    _write(ly, gds)
    # the solvers' status and statistics beside the cell (seconds vary from run to run: they
    # stay out of the GDS and the views)
    write_text(run_dir / "layout.json", json.dumps(asdict(info), indent=1, sort_keys=True, default=str) + "\n")
    return gds, info


def merge_gds(cells: list[Path], out: Path) -> Path:
    ly = _new_layout()
    for path in cells:
        ly.read(str(path))
    out.parent.mkdir(parents=True, exist_ok=True)
    _write(ly, out)
    return out
