"""CI cross-check of a Liberty file: re-simulate one arc point and compare with its table.

The point is a grid point of the table (bilinear interpolation of a coarse grid is not what
is being checked). Pass: within 5 % or 2 ps, whichever is larger.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..errors import StageError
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


def _floats(attr) -> list[float]:
    text = ",".join(str(getattr(v, "value", v)) for v in (attr if isinstance(attr, list) else [attr]))
    return [float(x) for x in text.replace('"', "").replace("\\", "").split(",") if x.strip()]


def table_entry(lib_path: Path, cell: str, output: str, pin: str, when: str, table: str,
                i: int, j: int) -> tuple[float, float, float]:
    """(slew_ns, load_pf, value_ns) of one table entry in a Liberty file."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(Path(lib_path).read_text())
    group = lib.get_group("cell", cell)
    opin = next(p for p in group.get_groups("pin") if p.args[0] == output)
    for t in opin.get_groups("timing"):
        if str(t["related_pin"]).strip('"') == pin and str(t.get("when", "")).strip('"') == when:
            tab = t.get_group(table)
            values = tab.get_array("values")
            return _floats(tab["index_1"])[i], _floats(tab["index_2"])[j], float(values[i][j])
    raise StageError(f"{lib_path}: no arc {pin}->{output} when '{when}' in {cell}")


def check_arc(lib_path: Path, netlist: Path, ports: list[str], info: liberty.CellInfo, corner: str,
              run_dir: Path, *, pin: str, output: str, side: dict[str, int], table: str = "cell_rise",
              point: tuple[int, int] = (1, 1)) -> ArcCheck:
    when = "&".join(f"{'' if b else '!'}{p}" for p, b in sorted(side.items()))
    slew, load, value = table_entry(lib_path, info.name, output, pin, when, table, *point)
    sim = liberty.resimulate_arc(netlist, info.name, ports, info, corner, run_dir, pin=pin, output=output,
                                 side=side, slew_ns=slew, load_pf=load)
    return ArcCheck(table, slew, load, value, getattr(sim, table))
