"""The kit's own views, for the figures a datasheet or the README states about the kit cell:
its Liberty (one cell at a time), LEF sizes and site, CDL device counts, SPICE netlist."""
from __future__ import annotations

import functools

from .. import kit
from . import BadInput
from .corners import Corner
from .deck import Dut
from .liberty_read import LibCell, read_liberty_text
from .physical_read import Macro, Subckt, read_lef, subckts
from .simulate import KitDut


@functools.cache
def _kit_lib_text(suffix: str) -> str:
    return kit.stdcell_lib(suffix).read_text()


def kit_lib_cell(corner: Corner, cell: str) -> LibCell | None:
    """One kit cell of the kit's Liberty at this corner (header + that cell's group only:
    parsing the whole file would take long)."""
    text = _kit_lib_text(corner.kit_lib_suffix)
    first = text.find("\n  cell (")
    start = text.find(f"\n  cell ({cell})")
    if first < 0 or start < 0:
        return None
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            break
    lib = read_liberty_text(text[:first] + text[start:i] + "\n}\n", kit.stdcell_lib(corner.kit_lib_suffix))
    return lib.cells.get(cell)


@functools.cache
def kit_lef() -> tuple[dict[str, Macro], float]:
    """MACRO name -> SIZE, and the width of the core site."""
    path = kit.kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
    macros, site_um = read_lef(path)
    if site_um is None:
        raise BadInput(f"{path}: no SITE CoreSite with a SIZE")
    return macros, site_um


@functools.cache
def kit_cdl() -> dict[str, Subckt]:
    return subckts(kit.stdcell_cdl())


@functools.cache
def _kit_spice() -> dict[str, Subckt]:
    return subckts(kit.stdcell_spice())


def kit_dut(cell: str, our_inputs: tuple[str, ...]) -> KitDut | None:
    """The kit cell's SPICE netlist as a DUT, with its inputs in the order matching ours: by
    name when the names agree, else by position in the kit's port order. None when the kit
    has no such cell or a different number of inputs."""
    spice, cdl = _kit_spice().get(cell), kit_cdl().get(cell)
    if spice is None or cdl is None:
        return None
    kit_inputs = tuple(p for p in spice.ports if cdl.pin_dirs.get(p) == "I")
    if len(kit_inputs) != len(our_inputs):
        return None
    if set(kit_inputs) == set(our_inputs):
        kit_inputs = our_inputs
    return KitDut(Dut(kit.stdcell_spice(), cell, spice.ports), kit_inputs)
