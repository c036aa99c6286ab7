"""The kit's Liberty files read at run time: one cell's group, one timing table, the table index.

Reference data for the benches (index points of our tables, the kit cell's delay beside ours);
nothing here writes or judges our own Liberty.
"""
from __future__ import annotations

import re

from .. import kit
from ..errors import StageError
from .sim import Corner, corner_of


def kit_cell_text(cell: str, corner: str | Corner) -> str:
    """One cell's group from the kit's Liberty (brace matched)."""
    text = kit.stdcell_lib(corner_of(corner).liberty_name).read_text()
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise StageError(f"cell {cell} not in the kit Liberty")
    depth, i = 0, text.index("{", start)
    while True:
        ch = text[i]
        depth += ch == "{"
        depth -= ch == "}"
        i += 1
        if depth == 0:
            return text[start:i]


def kit_cell_group(cell: str, corner: str | Corner):
    """The kit cell as a parsed liberty-parser group."""
    from liberty.parser import parse_liberty
    lib = parse_liberty("library (kit) {\n" + kit_cell_text(cell, corner) + "\n}\n")
    return lib.get_group("cell", cell)


def _floats(attr) -> list[float]:
    text = ",".join(str(getattr(v, "value", v)) for v in (attr if isinstance(attr, list) else [attr]))
    return [float(x) for x in text.replace('"', "").replace("\\", "").split(",") if x.strip()]


def arc_table(cell_group, output: str, pin: str, when: str, table: str):
    """(index_1, index_2, values) of one timing table of a parsed Liberty cell group: the arc
    with that `when`, or, where the cell states the pin's arc once for every state of the other
    inputs (a single arc without `when`, as the kit's mux2 does for A0 and A1), that arc."""
    opin = next((p for p in cell_group.get_groups("pin") if p.args[0] == output), None)
    arcs = [t for t in (opin.get_groups("timing") if opin is not None else [])
            if str(t["related_pin"]).strip('"') == pin]
    whens = [str(t.get("when", "")).strip('"') for t in arcs]
    pick = [t for t, w in zip(arcs, whens) if w == when] or (arcs if whens == [""] else [])
    if not pick:
        raise StageError(f"{cell_group.args[0]}: no arc {pin}->{output} when '{when}'")
    tab = pick[0].get_group(table)
    values = [[float(v) for v in row] for row in tab.get_array("values")]
    return _floats(tab["index_1"]), _floats(tab["index_2"]), values


def kit_index(cell: str, corner: str | Corner, pick) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """(slews_ns, loads_pf): the index points `pick` of the kit cell's delay tables."""
    text = kit_cell_text(cell, corner)
    i1 = re.search(r'cell_rise \(\w+\) \{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\)', text)
    if not i1:
        raise StageError(f"no cell_rise index in kit cell {cell}")
    slews = [float(x) for x in i1.group(1).split(",")]
    loads = [float(x) for x in i1.group(2).split(",")]
    return tuple(slews[k] for k in pick), tuple(loads[k] for k in pick)


def kit_table_value(cell: str, corner: str, pin: str, output: str, when: str, table: str,
                    slew_ns: float, load_pf: float) -> float:
    """A kit Liberty table entry at an exact index point."""
    i1, i2, vals = arc_table(kit_cell_group(cell, corner), output, pin, when, table)
    return vals[_index_of(i1, slew_ns)][_index_of(i2, load_pf)]


def _index_of(xs: list[float], x: float) -> int:
    for i, v in enumerate(xs):
        if abs(v - x) <= 1e-9 + 1e-6 * abs(x):
            return i
    raise StageError(f"{x} is not a kit table index point ({xs})")
