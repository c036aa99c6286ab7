"""One damaged entry anywhere in a committed Liberty table fails `make test`, inside points
included.

Two checks read the committed tables:
  - xcheck (`make xcheck`, snippass/xcheck/compare.py table_points) re-simulates, on its own
    bench, only 6 of the 16 entries of each 4x4 table: the four corners [0][0], [0][3], [3][0],
    [3][3] and the inside points [1][1], [2][2], at its own tolerances (times 5 % or 2 ps,
    energies 10 % or 0.5 fJ);
  - liberty_compare (tests/test_signoff.py::test_committed_liberty_within_tolerance) compares
    all 16 entries of every table against the build's regeneration in build/views/, at 1 % or
    0.5 ps (times) and 1 % or 1e-5 pJ (energies). It alone sees the other 10 entries.

Here every committed lib/*.lib is damaged in N copies (N = entries per table, 16): copy k moves
entry (k + t) mod N of table t (tables of every timing and internal_power group, in file order)
just past liberty_compare's tolerance, away from the regenerated value: by 2 % or by twice the
absolute limit (1 ps, 2e-5 pJ), whichever is larger. compare_liberty must name exactly the
damaged entries, so across the copies every position of every table is shown caught once. A
copy with every entry moved by 0.5 % toward the regenerated value passes (the test is not
vacuous). One parse is about 12 ms; the 3 x 16 comparisons take about a second.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from snippass import build, kit
from snippass.verify.timing import POWER_TABLES, TIMING_TABLES
from snippass.views import liberty_compare as lc

LIBS = [build.lib_file(c) for c in build.CORNERS]
GROUP_TABLES = {"timing": (TIMING_TABLES, lc.ABS_NS), "internal_power": (POWER_TABLES, lc.ABS_PJ)}
# the text of one table's values: `values ( \ "a, b", \ "c, d" \ );`
VALUES_RE = re.compile(r"values \((.*?)\);", re.S)
PAST_REL, PAST_ABS_FACTOR = 2 * lc.REL, 2  # just past: 2 % or twice the absolute limit
INSIDE_REL = 0.005  # half the relative limit


@dataclass(frozen=True)
class Table:
    what: str  # as compare_liberty names it, without [i][j]
    span: tuple[int, int]  # where its values (...) text lies in the file
    committed: list[list[float]]
    regenerated: list[list[float]]
    abs_tol: float


def _groups(lib_text: str):
    """(what, table group, absolute limit) of every table of every timing and internal_power
    group, in file order."""
    lib = parse_liberty(lib_text)
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for g in pin.groups:
                if g.group_name not in GROUP_TABLES:
                    continue
                names, abs_tol = GROUP_TABLES[g.group_name]
                for t in g.groups:
                    if t.group_name in names:
                        what = (f"{lc._s(cell.args[0])} {lc._s(pin.args[0])} {g.group_name} "
                                f"{lc._arc_key(g)} {t.group_name}")
                        yield what, t, abs_tol


def _tables(committed: Path, regenerated: Path) -> list[Table]:
    text = committed.read_text()
    spans = [m.span(1) for m in VALUES_RE.finditer(text)]
    ours = list(_groups(text))
    theirs = {what: t for what, t, _ in _groups(regenerated.read_text())}
    assert len(spans) == len(ours) > 0, f"{committed.name}: every values() is a timing or power table"
    assert len({w for w, _, _ in ours}) == len(ours), f"{committed.name}: two tables share a name"
    tables = []
    for (start, end), (what, t, abs_tol) in zip(spans, ours):
        values = t.get_array("values").tolist()
        assert _numbers(text[start:end]) == values, f"{what}: text and parse disagree"
        regenerated_values = theirs[what].get_array("values").tolist()
        tables.append(Table(what, (start, end), values, regenerated_values, abs_tol))
    return tables


def _numbers(values_text: str) -> list[list[float]]:
    return [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', values_text)]


def _values_text(rows: list[list[float]]) -> str:
    """A values() body in the writer's layout, one quoted row a line."""
    lines = ['            "' + ", ".join(f"{v:.9g}" for v in r) + '"' for r in rows]
    return " \\\n" + ", \\\n".join(lines) + " \\\n          "


def _write(text: str, tables: list[Table], new: dict[int, list[list[float]]], path: Path) -> Path:
    """The committed text with the values of tables new's keys replaced."""
    out, at = [], 0
    for k in sorted(new):
        start, end = tables[k].span
        out += [text[at:start], _values_text(new[k])]
        at = end
    path.write_text("".join(out) + text[at:])
    return path


def _past(c: float, r: float, abs_tol: float) -> float:
    step = max(PAST_REL * abs(c), PAST_ABS_FACTOR * abs_tol)
    return c + step if c >= r else c - step


def _inside(c: float, r: float) -> float:
    return c + INSIDE_REL * abs(c) if c <= r else c - INSIDE_REL * abs(c)


def _named(diff: list[str]) -> set[str]:
    return {d.split(": ", 1)[0] for d in diff}


@pytest.mark.parametrize("lib", LIBS)
def test_every_table_entry_damaged_once_is_named(views, tmp_path, lib):
    committed, regenerated = kit.LIB / lib, views / lib
    text = committed.read_text()
    tables = _tables(committed, regenerated)
    unchanged = {ti: t.committed for ti, t in enumerate(tables)}
    assert _write(text, tables, unchanged, tmp_path / lib).read_text() == text  # only damage differs
    n_entries = max(len(t.committed) * len(t.committed[0]) for t in tables)
    seen: dict[str, set[tuple[int, int]]] = {t.what: set() for t in tables}
    for k in range(n_entries):
        new, want = {}, set()
        for ti, t in enumerate(tables):
            cols = len(t.committed[0])
            i, j = divmod((k + ti) % (len(t.committed) * cols), cols)
            rows = [list(r) for r in t.committed]
            rows[i][j] = _past(rows[i][j], t.regenerated[i][j], t.abs_tol)
            new[ti] = rows
            want.add(f"{t.what}[{i}][{j}]")
            seen[t.what].add((i, j))
        damaged = _write(text, tables, new, tmp_path / f"{k}_{lib}")
        diff = lc.compare_liberty(damaged, regenerated)
        named = _named(diff)
        assert named == want and len(diff) == len(want), \
            f"copy {k}: not named {sorted(want - named)}; named, not damaged {sorted(named - want)}"
    for t in tables:
        assert len(seen[t.what]) == len(t.committed) * len(t.committed[0]), t.what


@pytest.mark.parametrize("lib", LIBS)
def test_every_entry_moved_just_inside_passes(views, tmp_path, lib):
    committed, regenerated = kit.LIB / lib, views / lib
    tables = _tables(committed, regenerated)
    new = {ti: [[_inside(c, r) for c, r in zip(rc, rr)] for rc, rr in zip(t.committed, t.regenerated)]
           for ti, t in enumerate(tables)}
    damaged = _write(committed.read_text(), tables, new, tmp_path / lib)
    assert _tables(damaged, regenerated)[0].committed != tables[0].committed  # it did move
    assert lc.compare_liberty(damaged, regenerated) == []
