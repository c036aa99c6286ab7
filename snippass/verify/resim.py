"""CI cross-check of a Liberty file: re-simulate one arc point and compare with its table.

The point is a grid point of the table (bilinear interpolation of a coarse grid is not what
is being checked). Pass: within 5 % or 2 ps, whichever is larger.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..views import liberty

REL, ABS_NS = 0.05, 0.002


@dataclass(frozen=True)
class ArcCheck:
    table: str
    slew_ns: float
    load_pf: float
    table_ns: float
    sim_ns: float

    @property
    def ok(self) -> bool:
        return liberty.within(self.table_ns, self.sim_ns, REL, ABS_NS)

    def summary(self) -> str:
        return (f"{self.table} at {self.slew_ns} ns / {self.load_pf} pF: table {self.table_ns:.4f} ns, "
                f"re-simulated {self.sim_ns:.4f} ns -> {'ok' if self.ok else 'MISMATCH'}")


def table_entry(lib_path: Path, cell: str, output: str, pin: str, when: str, table: str,
                i: int, j: int) -> tuple[float, float, float]:
    """(slew_ns, load_pf, value_ns) of one table entry in a Liberty file."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(Path(lib_path).read_text())
    slews, loads, values = liberty.arc_table(lib.get_group("cell", cell), output, pin, when, table)
    return slews[i], loads[j], values[i][j]


def check_arc(lib_path: Path, netlist: Path, ports: list[str], info: liberty.CellInfo, corner: str,
              run_dir: Path, *, pin: str, output: str, side: dict[str, int], table: str = "cell_rise",
              point: tuple[int, int] = (1, 1)) -> ArcCheck:
    when = liberty.when_expr(liberty.side_state(info.inputs, pin, side))
    slew, load, value = table_entry(lib_path, info.name, output, pin, when, table, *point)
    sim = liberty.resimulate_arc(netlist, info.name, ports, info, corner, run_dir, pin=pin, output=output,
                                 side=side, slew_ns=slew, load_pf=load)
    return ArcCheck(table, slew, load, value, getattr(sim, table))
