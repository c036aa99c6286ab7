"""No kit cell equals ours: geometric XOR of each of our cells against every kit cell.

Layers compared: Activ 1/0, GatPoly 5/0, Metal1 8/0, flattened and merged, with both cells
placed with their prBoundary (189/4) lower-left corner at (0,0). Our cell is tried as drawn
and in the three other placements a row allows (mirrored in X, in Y, and both), since a
flipped kit cell is still the kit's cell. A pair whose XOR is empty on all three layers is a
copy. Every kit cell is compared, not only those of the same width, so a copy whose boundary
was widened is still compared (its rails then differ in Metal1, so it is not reported).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .. import kit
from ..errors import SpecError, UnknownCellError
from ..rules import load_rules

LAYERS = {n: load_rules().layer(n) for n in ("Activ", "GatPoly", "Metal1")}
BOUNDARY = load_rules().layer("prBoundary")


def _read(path: str | Path) -> db.Layout:
    ly = db.Layout()
    ly.read(str(path))
    if abs(ly.dbu - 0.001) > 1e-12:
        raise SpecError(f"{path}: database unit must be 1 nm, got {ly.dbu} um")
    return ly


def _layer_region(ly: db.Layout, cell: db.Cell, ld: tuple[int, int]) -> db.Region:
    li = ly.find_layer(*ld)
    return db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()


def _boundary(ly: db.Layout, cell: db.Cell) -> db.Box | None:
    b = _layer_region(ly, cell, BOUNDARY)
    return None if b.is_empty() else b.bbox()


def _shapes(ly: db.Layout, cell: db.Cell, box: db.Box) -> dict[str, db.Region]:
    to_origin = db.Trans(-box.left, -box.bottom)
    return {name: _layer_region(ly, cell, ld).transformed(to_origin) for name, ld in LAYERS.items()}


def _placements(box: db.Box) -> list[db.Trans]:
    w, h = box.width(), box.height()
    return [db.Trans(db.Trans.R0, 0, 0),
            db.Trans(db.Trans.M0, 0, h),      # mirrored in X (flipped row)
            db.Trans(db.Trans.M90, w, 0),     # mirrored in Y
            db.Trans(db.Trans.R180, w, h)]


def xor_against_kit(gds_path: str | Path, cells: list[str],
                    kit_gds: str | Path | None = None) -> list[tuple[str, str]]:
    """(our_cell, kit_cell) pairs that are geometrically identical on Activ, GatPoly and
    Metal1 (in any of the four row placements); [] means none of ours copies a kit cell.

    kit_gds defaults to the kit's sg13g2_stdcell.gds under $PDK_ROOT (read, never copied).
    """
    ours_ly = _read(gds_path)
    kit_ly = _read(kit_gds if kit_gds is not None else kit.stdcell_gds())
    kit_cells = []
    for c in kit_ly.each_cell():
        box = _boundary(kit_ly, c)
        if box is not None:
            kit_cells.append((c.name, box, _shapes(kit_ly, c, box)))
    if not kit_cells:
        raise SpecError(f"{kit_gds}: no kit cell with a prBoundary 189/4")
    kit_cells.sort(key=lambda k: k[0])

    copies = []
    for name in sorted(set(cells)):
        if not ours_ly.has_cell(name):
            raise UnknownCellError(f"cell {name} not in {gds_path}")
        cell = ours_ly.cell(name)
        box = _boundary(ours_ly, cell)
        if box is None:
            raise SpecError(f"{name}: no prBoundary on 189/4")
        mine = _shapes(ours_ly, cell, box)
        variants = [{k: r.transformed(t) for k, r in mine.items()} for t in _placements(box)]
        for kit_name, _, theirs in kit_cells:
            for v in variants:
                if all((v[k] ^ theirs[k]).is_empty() for k in LAYERS):
                    copies.append((name, kit_name))
                    break
    return copies
