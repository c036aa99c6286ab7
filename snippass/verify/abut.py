"""Abutment test layouts: our cells in a row with themselves and kit cells, and two rows
mirrored about a shared rail, as a placer builds them. DRC runs on the result."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import kit
from ..rules import load_rules

KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_xor2_1", "sg13g2_xnor2_1")


def _row(top: kdb.Cell, cells: list[kdb.Cell], y: int, mirror_y: bool, prb: int) -> None:
    x = 0
    for i, c in enumerate(cells):
        w = c.bbox_per_layer(prb).width()
        flip_x = i % 2 == 1  # every other cell flipped left-right (SYMMETRY Y)
        if mirror_y:  # row below, sharing the VSS rail at y: MX, or R180 when also flipped
            t = kdb.Trans(kdb.Trans.R180, x + w, y) if flip_x else kdb.Trans(kdb.Trans.M0, x, y)
        else:
            t = kdb.Trans(kdb.Trans.M90, x + w, y) if flip_x else kdb.Trans(x, y)
        top.insert(kdb.CellInstArray(c.cell_index(), t))
        x += w


def abutment_gds(our_gds: Path, cells: list[str], out: Path) -> tuple[Path, str]:
    """One top cell: row 1 = ours x2, kit neighbours, ours; row 2 = the same mirrored in Y
    below, sharing the VSS rail. Returns (gds, topcell)."""
    r = load_rules()
    ly = kdb.Layout()
    ly.dbu = r.dbu_um
    ly.read(str(our_gds))
    ly.read(str(kit.stdcell_gds()))
    prb = ly.layer(*r.layer("prBoundary"))
    ours = [ly.cell(c) for c in cells]
    neighbours = [ly.cell(n) for n in KIT_NEIGHBOURS]
    seq = []
    for c in ours:
        seq += [c, c, *neighbours, c]
    top = ly.create_cell("abut_top")
    _row(top, seq, 0, False, prb)
    _row(top, list(reversed(seq)), 0, True, prb)
    # Keep only what the top cell uses, so DRC looks at nothing else.
    used = set(top.called_cells()) | {top.cell_index()}
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() not in used]:
        ly.delete_cell(ci)
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), opt)
    return out, "abut_top"
