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
    cell: str
    function: str | None = None
    kit_cell: str | None = None
    pin_caps: dict[str, str] = field(default_factory=dict)  # input pin -> pF
    size: dict[str, tuple[str, str]] = field(default_factory=dict)  # transistors/width_sites/area -> (ours, kit)
    leakage: list[LeakageTable] = field(default_factory=list)
    delay: DelayPoint | None = None
    unreadable: list[str] = field(default_factory=list)


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def _sections(text: str, marker: str) -> list[tuple[str, list[str]]]:
    """(heading, body lines) for every heading that starts with `marker` ("## " / "### ")."""
    out: list[tuple[str, list[str]]] = []
    for line in text.splitlines():
        if line.startswith(marker):
            out.append((line[len(marker):].strip(), []))
        elif line.startswith("#" * (len(marker) - 1) + " ") and len(marker) > 3:
            out.append(("", []))  # a higher heading ends a sub-section
        elif out:
            out[-1][1].append(line)
    return out


def _rows(lines: list[str]) -> list[list[str]]:
    """Table rows without the header and the |---| rule."""
    rows = [_cells(x) for x in lines if x.strip().startswith("|")]
    return [r for r in rows[1:] if not all(set(c) <= set("-: ") for c in r)]


SIZE_ROWS = {"Transistors": "transistors", "Width (sites of 0.48 um)": "width_sites", "Area (um^2)": "area_um2"}
NUMBER = r"-?\d+(?:\.\d+)?"


def read_datasheet(path: Path, cell: str) -> Datasheet:
    ds = Datasheet(cell)
    text = Path(path).read_text()
    m = re.search(r"^\*\*Function:\*\*\s*`([^`]*)`", text, re.M)
    ds.function = m.group(1) if m else None
    for head, body in _sections(text, "## "):
        if head == "Pins":
            header = next((_cells(x) for x in body if x.strip().startswith("|")), [])
            if "Capacitance (pF)" in header:
                col = header.index("Capacitance (pF)")
                for r in _rows(body):
                    if len(r) > col and r[col] != "-":
                        _keep(ds, r[col], f"pin {r[0]} capacitance", lambda v, p=r[0]: ds.pin_caps.__setitem__(p, v))
        elif head == "Size":
            header = next((_cells(x) for x in body if x.strip().startswith("|")), [])
            if len(header) == 3 and header[2].endswith(" (kit)"):
                ds.kit_cell = header[2][:-len(" (kit)")]
            for r in _rows(body):
                if r[0] in SIZE_ROWS and len(r) == 3:
                    if re.fullmatch(NUMBER, r[1]) and re.fullmatch(NUMBER, r[2]):
                        ds.size[SIZE_ROWS[r[0]]] = (r[1], r[2])
                    else:
                        ds.unreadable.append(f"size row '{r[0]}': {r[1:]}")
        elif head.startswith("Standby leakage"):
            _leakage(ds, body)
        elif head.startswith("Delay"):
            _delay(ds, head, body)
    return ds


def _keep(ds: Datasheet, value: str, what: str, store) -> None:
    if re.fullmatch(NUMBER, value):
        store(value)
    else:
        ds.unreadable.append(f"{what}: '{value}'")


def _leakage(ds: Datasheet, body: list[str]) -> None:
    for head, lines in _sections("\n".join(body), "### "):
        m = re.fullmatch(r"(\w+)(?: \((.*)\))?", head)
        if not m:
            continue
        rows, worst = {}, None
        for r in _rows(lines):
            if len(r) != 3:
                ds.unreadable.append(f"leakage {head} row {r}")
            elif not (re.fullmatch(NUMBER, r[1]) and re.fullmatch(NUMBER, r[2])):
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
    for r in _rows(body):
        edge = {"Rise (ns)": "rise", "Fall (ns)": "fall"}.get(r[0])
        if edge and len(r) == 3 and re.fullmatch(NUMBER, r[1]) and re.fullmatch(NUMBER, r[2]):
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
        if not line.strip().startswith("|"):
            inside = False
            continue
        cells = _cells(line)
        if cells == README_HEADER:
            inside = True
            continue
        if not inside or all(set(c) <= set("-: ") for c in cells):
            continue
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
