"""Read the figures a datasheet (lib/datasheets/<cell>.md) and the README's shipped-cell
table state, as the text printed (the checks know the printed rounding from it).

What a document does not state is simply absent; a row that should carry a figure but cannot
be read is kept in `unreadable` (the checks report it as a miss).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


@dataclass(frozen=True)
class LeakageTable:
    corner: str
    conditions: str  # e.g. "1.20 V 25 C"
    rows: dict[str, tuple[str, str]]  # vector -> (ours, kit)
    worst: tuple[str, str] | None
    limit_pw: str | None
    verdict: str | None  # "pass" / "MISS"


@dataclass(frozen=True)
class DelayPoint:
    pin: str
    output: str
    corner: str
    slew_ns: str
    load_pf: str
    ours: dict[str, str]  # "rise"/"fall" -> ns
    kit: dict[str, str]


@dataclass
class Datasheet:
    function: str | None = None
    kit_cell: str | None = None
    pin_caps: dict[str, str] | None = None  # pin -> pF; None without a Capacitance (pF) column
    size: dict[str, tuple[str, str]] = field(default_factory=dict)  # transistors/width_sites/area -> (ours, kit)
    bound_sites: str | None = None  # our width bound as stated (the kit column has none)
    leakage: list[LeakageTable] = field(default_factory=list)
    delay: DelayPoint | None = None
    unreadable: list[str] = field(default_factory=list)


def _cells(line: str) -> list[str]:
    """A Markdown table row's cells; `\\|` is a | inside a cell (as GitHub reads it)."""
    inner = re.sub(r"^\||(?<!\\)\|$", "", line.strip())
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", inner)]


def _is_rule(cells: list[str]) -> bool:
    """The |---|:--| line under a table's header."""
    return all(set(c) <= set("-: ") for c in cells)


def _sections(text: str, marker: str) -> list[tuple[str, list[str]]]:
    """(heading, body lines) for every heading that starts with `marker` ("## " / "### ")."""
    out: list[tuple[str, list[str]]] = []
    for line in text.splitlines():
        if line.startswith(marker):
            out.append((line[len(marker):].strip(), []))
        elif out:
            out[-1][1].append(line)
    return out


def _table(lines: list[str]) -> tuple[list[str], list[list[str]]]:
    """The header of the table among `lines`, and its rows without the |---| rule."""
    rows = [_cells(x) for x in lines if x.strip().startswith("|")]
    return (rows[0] if rows else []), [r for r in rows[1:] if not _is_rule(r)]


def _figures(row: list[str]) -> bool:
    """A label and two numbers (ours, the kit's)."""
    return len(row) == 3 and all(re.fullmatch(NUMBER, c) for c in row[1:])


SIZE_ROWS = {"Transistors": "transistors", "Width (sites of 0.48 um)": "width_sites", "Area (um^2)": "area_um2"}
BOUND_ROW = "Width bound (sites; snippass/layout/bound.py)"
NUMBER = r"-?\d+(?:\.\d+)?"
CAP_COLUMN = "Capacitance (pF)"


def read_datasheet(path: Path) -> Datasheet:
    ds = Datasheet()
    text = Path(path).read_text()
    m = re.search(r"^\*\*Function:\*\*\s*`([^`]*)`", text, re.M)
    ds.function = m.group(1) if m else None
    for head, body in _sections(text, "## "):
        header, rows = _table(body)
        if head == "Pins" and CAP_COLUMN in header:
            col = header.index(CAP_COLUMN)
            ds.pin_caps = {}
            for r in rows:
                value = r[col] if len(r) > col else "-"  # "-": none stated (check_datasheet wants each input's)
                if re.fullmatch(NUMBER, value):
                    ds.pin_caps[r[0]] = value
                elif value != "-":
                    ds.unreadable.append(f"pin {r[0]} capacitance: '{value}'")
        elif head == "Size":
            if len(header) == 3 and header[2].endswith(" (kit)"):
                ds.kit_cell = header[2][:-len(" (kit)")]
            for r in rows:
                if r[0] in SIZE_ROWS and _figures(r):
                    ds.size[SIZE_ROWS[r[0]]] = (r[1], r[2])
                elif r[0] == BOUND_ROW and len(r) == 3 and r[1].isdigit() and r[2] == "-":
                    ds.bound_sites = r[1]
                else:
                    ds.unreadable.append(f"size row '{r[0]}': {r[1:]}")
        elif head.startswith("Standby leakage"):
            _leakage(ds, body)
        elif head.startswith("Delay"):
            _delay(ds, head, body)
    return ds


def _leakage(ds: Datasheet, body: list[str]) -> None:
    for head, lines in _sections("\n".join(body), "### "):
        m = re.fullmatch(r"(\w+)(?: \((.*)\))?", head)
        if not m:
            ds.unreadable.append(f"leakage heading '### {head}'")
            continue
        rows, worst = {}, None
        for r in _table(lines)[1]:
            if not _figures(r):
                ds.unreadable.append(f"leakage {head} row {r}")
            elif r[0] == "**worst**":
                worst = (r[1], r[2])
            else:
                rows[r[0]] = (r[1], r[2])
        lim = re.search(r"^Limit (" + NUMBER + r") pW: \*\*(pass|MISS)\*\*", "\n".join(lines), re.M)
        ds.leakage.append(LeakageTable(m.group(1), m.group(2) or "", rows, worst,
                                       lim.group(1) if lim else None, lim.group(2) if lim else None))


def _delay(ds: Datasheet, head: str, body: list[str]) -> None:
    m = re.fullmatch(r"Delay \((\w+) -> (\w+), (\w+), input slew (" + NUMBER + r") ns, load (" + NUMBER + r") pF\)", head)
    if not m:
        ds.unreadable.append(f"delay heading '{head}'")
        return
    ours, kit = {}, {}
    for r in _table(body)[1]:
        edge = {"Rise (ns)": "rise", "Fall (ns)": "fall"}.get(r[0])
        if edge and _figures(r):
            ours[edge], kit[edge] = r[1], r[2]
        elif edge:
            ds.unreadable.append(f"delay row {r}")
    ds.delay = DelayPoint(m.group(1), m.group(2), m.group(3), m.group(4), m.group(5), ours, kit)


@dataclass(frozen=True)
class ReadmeRow:
    cell: str
    function: str
    transistors: str
    kit_transistors: str | None
    width_sites: str
    width_um: str
    area_um2: str
    kit_cell: str | None
    kit_width_sites: str | None
    kit_area_um2: str | None


README_HEADER = ["cell", "function", "transistors", "width", "vs kit"]


def read_readme(path: Path) -> tuple[dict[str, ReadmeRow], list[str]]:
    """The shipped-cell table (header `| cell | function | transistors | width | vs kit |`):
    rows by cell, and the rows that could not be read."""
    rows, bad, inside = {}, [], False
    for line in Path(path).read_text().splitlines():
        cells = _cells(line) if line.strip().startswith("|") else None
        inside = cells is not None and (inside or cells == README_HEADER)
        if inside and cells != README_HEADER and not _is_rule(cells):
            row = _readme_row(cells)
            if row is None:
                bad.append(line.strip())
            else:
                rows[row.cell] = row
    return rows, bad


def _readme_row(c: list[str]) -> ReadmeRow | None:
    if len(c) != 5:
        return None
    name = re.fullmatch(r"`(\w+)`", c[0])
    tr = re.fullmatch(r"(\d+)(?: \(kit: (\d+)\))?", c[2])
    width = re.fullmatch(r"(\d+) sites, (" + NUMBER + r") um, (" + NUMBER + r") um\^2", c[3])
    kit = re.fullmatch(r"`(\w+)`: (\d+) sites, (" + NUMBER + r") um\^2", c[4])
    if not (name and tr and width and (kit or c[4] in ("-", ""))):
        return None
    fn = c[1].strip("`")
    return ReadmeRow(name.group(1), fn, tr.group(1), tr.group(2), width.group(1), width.group(2),
                     width.group(3), kit.group(1) if kit else None, kit.group(2) if kit else None,
                     kit.group(3) if kit else None)
