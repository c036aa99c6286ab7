"""xcheck: the independent bench passes the committed views, catches each kind of damaged
copy, holds every tolerance at its edge, and stops with one line on bad input.

The damaged copies run the whole xcheck on a copy of lib/ (and the README): the simulations
are cached in build/xcheck/ by deck text, so only a damage that moves a simulated point (a
new max_capacitance) simulates anything. A damage must add a miss naming the damaged entry
that the undamaged copy does not have.
"""
from __future__ import annotations

import ast
import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from snippass import kit
from snippass.xcheck import __main__ as xcheck_main
from snippass.xcheck import compare
from snippass.xcheck.check_arcs import check_arcs
from snippass.xcheck.corners import CORNERS
from snippass.xcheck.liberty_read import read_liberty_text
from snippass.xcheck.deck import ramp_times
from snippass.xcheck.measure import ArcSim, measure_arc
from snippass.xcheck.simulate import CornerSims

CELL = "leap_xor2_1"
TYP = "snippass_typ_1p20V_25C.lib"
PACKAGE = Path(xcheck_main.__file__).parent
FRAGMENT = Path(__file__).parent / "cases" / "xcheck" / "internal_power_fragment.lib"


# ---------------------------------------------------------------- independence

def test_xcheck_imports_only_kit_errors_fileio():
    allowed = {"kit", "errors", "fileio", "xcheck"}
    bad = []
    for path in sorted(PACKAGE.glob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level:
                # relative: level 1 is snippass.xcheck itself, level 2 is snippass
                if node.level == 1:
                    continue
                names = [node.module.split(".")[0]] if node.module else [a.name for a in node.names]
            elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("snippass"):
                parts = node.module.split(".")
                names = [parts[1]] if len(parts) > 1 else [a.name for a in node.names]
            elif isinstance(node, ast.Import):
                names = [a.name.split(".")[1] for a in node.names if a.name.startswith("snippass.")]
            else:
                continue
            bad += [f"{path.name} imports snippass.{n}" for n in names if n not in allowed]
    assert bad == []


# ---------------------------------------------------------------- running it

def _run(lib_dir: Path, report_dir: Path, *extra: str) -> tuple[int, list[str], str]:
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        rc = xcheck_main.main(["--lib-dir", str(lib_dir), "--report-dir", str(report_dir), *extra])
    return rc, out.getvalue().splitlines(), err.getvalue()


def _misses(lines: list[str]) -> set[str]:
    return {x[4:] for x in lines if x.startswith("  - ")}


def _copy(root: Path) -> Path:
    shutil.copytree(kit.LIB, root / "lib")
    shutil.copyfile(kit.REPO / "README.md", root / "README.md")
    return root / "lib"


@pytest.fixture(scope="module")
def baseline_run(tmp_path_factory) -> tuple[int, list[str]]:
    """Exit status and output of xcheck on an undamaged copy of lib/ and the README."""
    root = tmp_path_factory.mktemp("baseline")
    rc, lines, err = _run(_copy(root), root / "reports")
    assert rc in (0, 1), err
    return rc, lines


@pytest.fixture(scope="module")
def baseline(baseline_run) -> set[str]:
    """The misses of an undamaged copy (none once the committed views pass)."""
    return _misses(baseline_run[1])


def _damaged(tmp_path: Path, baseline: set[str], damage) -> list[str]:
    lib = _copy(tmp_path)
    damage(lib)
    rc, lines, err = _run(lib, tmp_path / "reports")
    assert rc == 1, (rc, err, lines[:5])
    return sorted(_misses(lines) - baseline)


def test_committed_views_pass(baseline_run):
    """The committed lib/ and README: one line for every cell of lib/*.lib at every corner, one
    for each cell's documents and one for the README table, all ok."""
    rc, lines = baseline_run
    cells = sorted({str(c.args[0]) for path in kit.LIB.glob("*.lib")
                    for c in parse_liberty(path.read_text()).get_groups("cell")})
    assert cells
    want = [f"{cell} {c.name}" for cell in cells for c in CORNERS] + [f"{cell} docs" for cell in cells]
    heads = [x for x in lines if x.startswith("xcheck ")]
    assert sorted(x[len("xcheck "):].split(":")[0] for x in heads) == sorted(want + ["README.md"])
    assert rc == 0 and all(x.endswith(": ok") for x in heads), "\n".join(lines[:60])


# ---------------------------------------------------------------- Liberty edits for the damage

def _edit_lib(lib: Path, edit) -> None:
    """Parse the typ Liberty, let `edit` change the leap_xor2_1 cell group, write it back."""
    path = lib / TYP
    parsed = parse_liberty(path.read_text())
    edit(parsed.get_group("cell", CELL))
    path.write_text(str(parsed))


def _s(v) -> str:
    return str(getattr(v, "value", v)).strip('"')


def _group(cell, kind: str, pin: str, when: str):
    x = next(p for p in cell.get_groups("pin") if p.args[0] == "X")
    return next(g for g in x.get_groups(kind) if _s(g["related_pin"]) == pin and _s(g.get("when", "")) == when)


def _replace(lib: Path, old: str, new: str, name: str = TYP) -> None:
    """The first `old` in CELL's part of the file (from its first mention on), else in the file."""
    path = lib / name
    text = path.read_text()
    start = text.find(CELL)
    at = text.find(old, start) if start >= 0 else -1
    at = at if at >= 0 else text.find(old)
    assert at >= 0, old
    path.write_text(text[:at] + new + text[at + len(old):])


def test_round_trip_of_the_edit_adds_no_miss(tmp_path, baseline):
    lib = _copy(tmp_path)
    _edit_lib(lib, lambda cell: None)
    rc, lines, err = _run(lib, tmp_path / "reports")
    assert _misses(lines) == baseline, sorted(_misses(lines) ^ baseline)


@pytest.mark.parametrize("kind, when, table", [("timing", "!B", "cell_rise"), ("internal_power", "B", "rise_power")])
def test_doubled_table_is_caught(tmp_path, baseline, kind, when, table):
    def edit(cell):
        t = _group(cell, kind, "A", when).get_group(table)
        t.set_array("values", t.get_array("values") * 2)
    new = _damaged(tmp_path, baseline, lambda lib: _edit_lib(lib, edit))
    assert any(m.startswith(f'X<-A {kind} when "{when}" {table}[') for m in new), new


@pytest.mark.parametrize("a, b", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")])
def test_swapped_tables_are_caught(tmp_path, baseline, a, b):
    def edit(cell):
        g = _group(cell, "timing", "A", "!B")
        ta, tb = g.get_group(a), g.get_group(b)
        va, vb = ta.get_array("values").copy(), tb.get_array("values").copy()
        ta.set_array("values", vb)
        tb.set_array("values", va)
    new = _damaged(tmp_path, baseline, lambda lib: _edit_lib(lib, edit))
    for table in (a, b):
        assert any(m.startswith(f'X<-A timing when "!B" {table}[') for m in new), (table, new)


def test_flipped_timing_sense_is_caught(tmp_path, baseline):
    damage = lambda lib: _replace(lib, 'timing_sense : positive_unate;\n        timing_type : combinational;\n'
                                       '        when : "!B";',
                                  'timing_sense : negative_unate;\n        timing_type : combinational;\n'
                                  '        when : "!B";')
    new = _damaged(tmp_path, baseline, damage)
    assert 'X<-A timing when "!B": timing_sense negative_unate, simulated positive_unate' in new, new


def test_non_unate_arc_with_the_min_over_states_is_caught(tmp_path, baseline):
    def edit(cell):
        low, high, plain = (_group(cell, "timing", "A", w) for w in ("!B", "B", ""))
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lo, hi = low.get_group(name).get_array("values"), high.get_group(name).get_array("values")
            plain.get_group(name).set_array("values", np.minimum(lo, hi))
    new = _damaged(tmp_path, baseline, lambda lib: _edit_lib(lib, edit))
    assert any(m.startswith("X<-A timing (no when) ") for m in new), new


def _scale_attr(group, name: str, factor: float) -> None:
    attr = next(a for a in group.attributes if a.name == name)
    attr.value = float(attr.value) * factor


def _pin(cell, name: str):
    return next(p for p in cell.get_groups("pin") if p.args[0] == name)


def test_halved_pin_capacitance_is_caught(tmp_path, baseline):
    new = _damaged(tmp_path, baseline, lambda lib: _edit_lib(lib, lambda c: _scale_attr(_pin(c, "A"), "capacitance", 0.5)))
    assert any(m.startswith("pin A capacitance:") for m in new), new


def test_doubled_leakage_state_is_caught(tmp_path, baseline):
    def edit(cell):
        _scale_attr(next(g for g in cell.get_groups("leakage_power") if _s(g["when"]) == "!A&B"), "value", 2)
    new = _damaged(tmp_path, baseline, lambda lib: _edit_lib(lib, edit))
    assert any(m.startswith('leakage_power when "!A&B":') for m in new), new


def test_area_off_the_lef_is_caught(tmp_path, baseline):
    new = _damaged(tmp_path, baseline, lambda lib: _edit_lib(lib, lambda c: _scale_attr(c, "area", 1.01)))
    assert any(m.startswith("area ") and "LEF SIZE" in m for m in new), new


def test_doubled_max_capacitance_is_caught(tmp_path, baseline):
    def edit(cell):
        _scale_attr(_pin(cell, "X"), "max_capacitance", 2.0)
    new = _damaged(tmp_path, baseline, lambda lib: _edit_lib(lib, edit))
    assert any(re.search(r"max_capacitance [\d.]+ pF: rise_transition", m) and "above default_max_transition" in m
               for m in new), new


def test_readme_row_with_an_escaped_pipe(tmp_path):
    """`\\|` inside a cell is an OR of the function, as GitHub shows it; an unescaped one splits
    the row, which then has too many cells and is reported unread, never passed over."""
    from snippass.xcheck.docs_read import read_readme
    head = "| cell | function | transistors | width | vs kit |\n|---|---|---|---|---|\n"
    row = "| `m` | X = (A1 & S) {} (A0 & !S) | 9 (kit: 12) | 9 sites, 4.32 um, 16.33 um^2 | - |\n"
    (tmp_path / "good.md").write_text(head + row.format("\\|"))
    rows, bad = read_readme(tmp_path / "good.md")
    assert rows["m"].function == "X = (A1 & S) | (A0 & !S)" and bad == []
    (tmp_path / "bad.md").write_text(head + row.format("|"))
    rows, bad = read_readme(tmp_path / "bad.md")
    assert rows == {} and len(bad) == 1


SIZE_TABLE = """# c

**Function:** `X = A`

## Size

| | c | k (kit) |
|---|---|---|
| Width (sites of 0.48 um) | 10 | 8 |
{bound}
"""


@pytest.mark.parametrize("bound_row, miss", [
    ("| Width bound (sites; snippass/layout/bound.py) | 10 | - |", None),     # equal to the width
    ("| Width bound (sites; snippass/layout/bound.py) | 9 | - |", None),
    ("| Width bound (sites; snippass/layout/bound.py) | 11 | - |",            # one over the width
     "datasheets/c.md width bound: stated 11 sites, above the LEF width 4.8 um (10 sites)"),
    ("| Width bound (sites; snippass/layout/bound.py) | 9 | 8 |",             # garbled: a kit figure
     "datasheets/c.md: unreadable size row 'Width bound (sites; snippass/layout/bound.py)': ['9', '8']"),
    ("| Width bound | 9 | - |",                                               # a row xcheck does not know
     "datasheets/c.md: unreadable size row 'Width bound': ['9', '-']"),
])
def test_datasheet_width_bound_row(tmp_path, bound_row, miss):
    """The bound is never above the width the LEF states; a size row xcheck cannot read is a
    miss, never passed over."""
    from snippass.xcheck.check_docs import CellFacts, KitFacts, check_datasheet
    from snippass.xcheck.docs_read import read_datasheet
    from snippass.xcheck.physical_read import Macro
    (tmp_path / "c.md").write_text(SIZE_TABLE.format(bound=bound_row))
    facts = CellFacts("c", ("A",), ("X",), {"X": {(0,): 0, (1,): 1}}, None, Macro(4.8, 3.78))
    kit_facts = KitFacts({}, {"k": Macro(3.84, 3.78)}, 0.48)
    out = check_datasheet(read_datasheet(tmp_path / "c.md"), facts, {}, kit_facts, None)
    assert out.misses == ([] if miss is None else [miss]), out.misses


def test_changed_datasheet_leakage_and_readme_width_are_caught(tmp_path, baseline):
    def damage(lib):
        sheet = lib / "datasheets" / f"{CELL}.md"
        text = sheet.read_text()
        row = next(x for x in text.splitlines() if x.startswith("| 01 | "))
        ours = row.split("|")[2].strip()
        sheet.write_text(text.replace(row, row.replace(ours, f"{float(ours) * 1.1:.3f}", 1), 1))
        readme = lib.parent / "README.md"
        line = next(x for x in readme.read_text().splitlines() if x.startswith(f"| `{CELL}`"))
        sites = line.split("|")[4].split()[0]
        readme.write_text(readme.read_text().replace(line, line.replace(f"{sites} sites", f"{int(sites) + 1} sites", 1)))
    new = _damaged(tmp_path, baseline, damage)
    assert any(m.startswith(f"datasheets/{CELL}.md leakage typ vector 01 (ours)") for m in new), new
    assert any(m.startswith(f"README {CELL} width: stated") for m in new), new


def test_when_that_is_no_side_state_is_caught(tmp_path, baseline):
    damage = lambda lib: _replace(lib, 'when : "!B";', 'when : "!A";')
    new = _damaged(tmp_path, baseline, damage)
    assert any('when "!A": when is not one level for each side input' in m for m in new), new


# Text damage to the other views and figures: (file under lib/, old, new, start of the miss).
TEXT_DAMAGE = [
    (TYP, 'time_unit : "1ns";', 'time_unit : "1ps";', "library time_unit is 1ps"),
    (TYP, 'function : "(A^B)";', 'function : "(A|B)";', 'X at vector 11: Liberty function "(A|B)" gives 1'),
    (TYP, "sdf_cond : \"(B == 1'b0)\";", "sdf_cond : \"(B == 1'b1)\";", 'X<-A timing when "!B": sdf_cond'),
    ("snippass.v", "assign X = (A^B);", "assign X = (A|B);", "X at vector 11: Verilog model gives 1"),
    (f"datasheets/{CELL}.md", "**pass**", "**MISS**", f"datasheets/{CELL}.md leakage typ: says MISS"),
    ("../README.md", "11 (kit: 10)", "11 (kit: 11)", f"README {CELL} kit sg13g2_xor2_1 transistors"),
]


@pytest.mark.parametrize("name, old, new, miss", TEXT_DAMAGE, ids=[d[3][:40] for d in TEXT_DAMAGE])
def test_text_damage_is_caught(tmp_path, baseline, name, old, new, miss):
    found = _damaged(tmp_path, baseline, lambda lib: _replace(lib, old, new, name))
    assert any(m.startswith(miss) for m in found), found


def _bump(path: Path, row_start: str, column: int, factor: float) -> None:
    """Scale the figure in one column of the first Markdown table row starting with row_start,
    printed with as many decimals as before."""
    lines = path.read_text().splitlines(keepends=True)
    k = next(i for i, x in enumerate(lines) if x.startswith(row_start))
    cells = lines[k].split("|")
    text = cells[column].strip()
    decimals = len(text.split(".")[1]) if "." in text else 0
    cells[column] = f" {float(text) * factor:.{decimals}f} "
    lines[k] = "|".join(cells)
    path.write_text("".join(lines))


# (datasheet row, column: 2 ours / 3 kit, start of the miss after the file name)
SHEET_DAMAGE = [
    ("| Rise (ns) |", 2, "delay A->X typ rise (ours"),
    ("| Fall (ns) |", 3, "delay A->X typ fall (kit"),
    ("| A | input |", 4, "pin A capacitance"),
    ("| Transistors |", 2, "size transistors"),
    ("| Transistors |", 3, "kit sg13g2_xor2_1 size transistors"),
    ("| Width (sites", 3, "kit sg13g2_xor2_1 size width"),
    ("| Area (um^2) |", 2, "size area"),
    ("| 10 |", 3, "leakage typ vector 10 (kit)"),
    ("| **worst** |", 2, "leakage typ worst (ours)"),
]


@pytest.mark.parametrize("row, column, miss", SHEET_DAMAGE, ids=[d[2] for d in SHEET_DAMAGE])
def test_datasheet_figure_damage_is_caught(tmp_path, baseline, row, column, miss):
    found = _damaged(tmp_path, baseline, lambda lib: _bump(lib / "datasheets" / f"{CELL}.md", row, column, 1.2))
    assert any(m.startswith(f"datasheets/{CELL}.md {miss}") for m in found), found


# A figure the datasheet shows but xcheck cannot read: (pattern, replacement, start of the
# miss after the file name).
SHEET_UNREADABLE = [
    (r"^\| Rise \(ns\) \|.*\n", "", " delay A->X typ: figures for ['fall']"),
    (r"^(\| A \| input \|.*\| )[\d.]+ \|$", r"\1- |", " pins: capacitance stated for ['B']"),
    (r"^(\| Transistors \|[^|]*\|)[^|]*\|$", r"\1", ": unreadable size row 'Transistors'"),
    (r"^### typ \((.*)\)$", r"### typ [\1]", ": unreadable leakage heading '### typ ["),
]


@pytest.mark.parametrize("pattern, new, miss", SHEET_UNREADABLE, ids=[d[2][1:31] for d in SHEET_UNREADABLE])
def test_unreadable_datasheet_figure_is_caught(tmp_path, baseline, pattern, new, miss):
    def damage(lib):
        sheet = lib / "datasheets" / f"{CELL}.md"
        text, n = re.subn(pattern, new, sheet.read_text(), count=1, flags=re.M)
        assert n == 1, pattern
        sheet.write_text(text)
    found = _damaged(tmp_path, baseline, damage)
    assert any(m.startswith(f"datasheets/{CELL}.md{miss}") for m in found), found


# ---------------------------------------------------------------- the arc checks on a fragment

def _fragment(text: str | None = None):
    lib = read_liberty_text(text or FRAGMENT.read_text(), FRAGMENT)
    return lib.cells["frag_xor2"]


def _fragment_sims(toggling_b1: bool = True) -> CornerSims:
    """Measurements equal to the fragment's `when` groups; B toggles nothing (not under test)."""
    cell = _fragment()
    sims = CornerSims(CORNERS[0], ("A", "B"), (0.02, 0.001))
    for g in cell.outputs[0].power:
        if not g.when:
            continue
        level = 1 if g.when == "B" else 0
        toggles = toggling_b1 or level == 0
        levels = (level, 1 - level, level) if toggles else (level, level, level)
        rise, fall = g.tables["rise_power"], g.tables["fall_power"]
        sims.arcs["X", "A", (("B", level),)] = {
            (s, ld): ArcSim(levels, 0.0, {"rise_power": rise.values[i][j], "fall_power": fall.values[i][j]}
                            if toggles else {})
            for i, s in enumerate(rise.slews_ns) for j, ld in enumerate(rise.loads_pf)}
    for level in (0, 1):
        sims.arcs["X", "B", (("A", level),)] = {(0.02, 0.001): ArcSim((0, 0, 0), 0.0)}
    return sims


def test_fragment_passes():
    out = check_arcs(_fragment(), _fragment_sims(), "internal_power")
    assert out.misses == [] and out.entries > 0


def test_fragment_doubled_table_is_caught():
    text = FRAGMENT.read_text().replace('"0.012, 0.011, 0.025", "0.010, 0.014, 0.035", "0.018, 0.025, 0.045"',
                                        '"0.024, 0.022, 0.050", "0.020, 0.028, 0.070", "0.036, 0.050, 0.090"')
    out = check_arcs(_fragment(text), _fragment_sims(), "internal_power")
    assert any(m.startswith('X<-A internal_power when "B" rise_power[') for m in out.misses), out.misses


def test_fragment_min_instead_of_max_is_caught():
    text = FRAGMENT.read_text().replace('"0.012, 0.012, 0.030", "0.011, 0.014, 0.035", "0.020, 0.025, 0.045"',
                                        '"0.010, 0.011, 0.025", "0.010, 0.013, 0.031", "0.018, 0.022, 0.040"')
    out = check_arcs(_fragment(text), _fragment_sims(), "internal_power")
    assert any(m.startswith("X<-A internal_power (no when) rise_power[") for m in out.misses), out.misses


def test_cell_without_internal_power_is_a_miss():
    text = FRAGMENT.read_text()
    text = text[:text.index("      internal_power ()")] + text[text.index("    }\n    pin (A)"):]
    out = check_arcs(_fragment(text), _fragment_sims(), "internal_power")
    assert any(m.startswith("X<-A internal_power: missing") for m in out.misses), out.misses


def _trimmed(n_slews: int, n_loads: int) -> str:
    """The fragment with every table cut to its first n_slews x n_loads entries."""
    def first(items: str, k: int) -> str:
        return ", ".join(items.split(", ")[:k])
    text = re.sub(r'index_1 \("([^"]*)"\)', lambda m: f'index_1 ("{first(m[1], n_slews)}")', FRAGMENT.read_text())
    text = re.sub(r'index_2 \("([^"]*)"\)', lambda m: f'index_2 ("{first(m[1], n_loads)}")', text)
    return re.sub(r"values \(([^)]*)\)", lambda m: "values (" + ", ".join(
        f'"{first(row, n_loads)}"' for row in re.findall(r'"([^"]*)"', m[1])[:n_slews]) + ")", text)


@pytest.mark.parametrize("n_slews, n_loads, passes", [(2, 3, False), (3, 2, False), (3, 3, True)])
def test_table_without_an_inside_point_is_a_miss(n_slews, n_loads, passes):
    cell = _fragment(_trimmed(n_slews, n_loads))
    assert len(cell.outputs[0].power[0].tables["rise_power"].slews_ns) == n_slews
    out = check_arcs(cell, _fragment_sims(), "internal_power")
    gate = [m for m in out.misses if m.endswith(f"{n_slews}x{n_loads} table has no inside point to check")]
    assert (out.misses == []) if passes else (gate == out.misses != []), out.misses


def test_when_state_that_does_not_toggle_is_caught():
    out = check_arcs(_fragment(), _fragment_sims(toggling_b1=False), "internal_power")
    assert any(m.startswith('X<-A internal_power when "B": side state "B" does not toggle X') for m in out.misses), \
        out.misses


# ---------------------------------------------------------------- measurement on a known waveform

def _pwl(t: np.ndarray, points: list[tuple[float, float]]) -> np.ndarray:
    return np.interp(t, [p[0] * 1e-9 for p in points], [p[1] for p in points])


def _pulse(t: np.ndarray, start_ns: float, stop_ns: float, amps: float) -> np.ndarray:
    return np.where((t >= start_ns * 1e-9) & (t <= stop_ns * 1e-9), amps, 0.0)


def test_measure_arc_on_a_synthetic_waveform():
    """An output that rises 0.2-0.4 ns after the input edge starts and falls 0.3-0.5 ns after
    the second one; VDD delivers 20 uA while it rises and 5 uA while it falls (above 0.1 nA
    static), the input 100 uA over each ramp."""
    vdd, load = 1.2, 0.002
    r = ramp_times(0.06, load, 1)  # 0.1 ns ramps
    t = np.linspace(0.0, r.t_end * 1e-9, 400001)
    static = -1e-10
    w = {"scale": t,
         "v(a)": _pwl(t, [(0, 0), (r.t1, 0), (r.t1 + 0.1, vdd), (r.t2, vdd), (r.t2 + 0.1, 0), (r.t_end, 0)]),
         "v(x)": _pwl(t, [(0, 0), (r.t1 + 0.2, 0), (r.t1 + 0.4, vdd), (r.t2 + 0.3, vdd), (r.t2 + 0.5, 0), (r.t_end, 0)]),
         "i(vvdd)": static + _pulse(t, r.t1 + 0.2, r.t1 + 0.4, -20e-6) + _pulse(t, r.t2 + 0.3, r.t2 + 0.5, -5e-6),
         "i(vvss)": np.full_like(t, -static),
         "i(va)": _pulse(t, r.t1, r.t1 + 0.1, -100e-6) + _pulse(t, r.t2, r.t2 + 0.1, 100e-6)}
    a = measure_arc(w, r, "A", "X", vdd, load, ((static, -static), (static, -static)))
    assert a.toggles and a.sense == "positive_unate"
    want = {"cell_rise": 0.25, "rise_transition": 0.12, "cell_fall": 0.35, "fall_transition": 0.12,
            # 20 uA x 0.2 ns x 1.2 V less C*VDD^2; the fall carries no load share
            "rise_power": 20e-6 * 0.2e-9 * vdd * 1e12 - load * vdd ** 2, "fall_power": 5e-6 * 0.2e-9 * vdd * 1e12}
    for name, value in want.items():
        assert a.entries[name] == pytest.approx(value, rel=2e-3), name
    assert a.cap_rise_pf == pytest.approx(100e-6 * 0.1e-9 / vdd * 1e12, rel=2e-3)
    assert a.cap_fall_pf == pytest.approx(100e-6 * 0.1e-9 / vdd * 1e12, rel=2e-3)
    # a supply current 2 nA off its DC value at the end of a window: not settled
    late = measure_arc(w, r, "A", "X", vdd, load, ((static + 2e-9, -static), (static, -static)))
    assert not late.settled and not late.toggles


# ---------------------------------------------------------------- tolerances at their edges

# Each case: (tolerance, stated, simulated, passes), the numbers written out by hand from each
# tolerance as stated (the comment over its group), not from the constants in
# snippass/xcheck/compare.py, so a changed constant fails here. "Relative" cases sit where the
# relative part is the larger one, "absolute" ones where the absolute floor is.
EDGES = [
    # 5 % or 2 ps
    ("TIME", 1.0, 1.05263157, True), ("TIME", 1.0, 1.05263159, False),  # +relative: 1/0.95
    ("TIME", 1.0, 0.95000001, True), ("TIME", 1.0, 0.94999999, False),  # -relative
    ("TIME", 0.010, 0.01199999, True), ("TIME", 0.010, 0.01200001, False),  # +absolute
    ("TIME", 0.010, 0.00800001, True), ("TIME", 0.010, 0.00799999, False),  # -absolute
    # 10 % (no absolute floor)
    ("CAP", 0.01, 0.011111111, True), ("CAP", 0.01, 0.011111112, False),
    ("CAP", 0.01, 0.0090000001, True), ("CAP", 0.01, 0.0089999999, False),
    ("CAP", 1e-9, 1.2e-9, False), ("CAP", 0.0, 1e-15, False),  # no absolute floor hides a tiny one
    # 2 % or 0.05 pW
    ("LEAKAGE", 100.0, 102.04081, True), ("LEAKAGE", 100.0, 102.04082, False),
    ("LEAKAGE", 100.0, 98.000001, True), ("LEAKAGE", 100.0, 97.999999, False),
    ("LEAKAGE", 1.0, 1.0499999, True), ("LEAKAGE", 1.0, 1.0500001, False),
    ("LEAKAGE", 1.0, 0.9500001, True), ("LEAKAGE", 1.0, 0.9499999, False),
    # 10 % or 0.0005 pJ
    ("ENERGY", 0.1, 0.1111111, True), ("ENERGY", 0.1, 0.1111112, False),
    ("ENERGY", 0.1, 0.09000001, True), ("ENERGY", 0.1, 0.08999999, False),
    ("ENERGY", 0.001, 0.0014999999, True), ("ENERGY", 0.001, 0.0015000001, False),
    ("ENERGY", 0.001, 0.0005000001, True), ("ENERGY", 0.001, 0.0004999999, False),
    # 0.1 % or 0.01 um^2
    ("AREA", 20.0, 20.020020, True), ("AREA", 20.0, 20.020021, False),  # +relative: 20/0.999
    ("AREA", 20.0, 19.980001, True), ("AREA", 20.0, 19.979999, False),
    ("AREA", 1.0, 1.0099999, True), ("AREA", 1.0, 1.0100001, False),
    ("AREA", 1.0, 0.9900001, True), ("AREA", 1.0, 0.9899999, False),
]


@pytest.mark.parametrize("name, stated, simulated, passes", EDGES)
def test_tolerance_edges(name, stated, simulated, passes):
    tol = getattr(compare, name)
    assert tol.ok(stated, simulated) is passes
    assert tol.ok(simulated, stated) is passes  # symmetric


def test_max_transition_limit_edges():
    assert compare.within_limit(2.5074, 2.5074)  # equal passes
    assert not compare.within_limit(2.5074001, 2.5074)


def test_rail_level_edges():
    # within 10 % of VDD (1.2 V: 0.12 V) of a rail
    assert compare.rail_level(0.1199999, 1.2) == 0 and compare.rail_level(1.0800001, 1.2) == 1
    assert compare.rail_level(0.1200001, 1.2) is None
    assert compare.rail_level(1.0799999, 1.2) is None


def test_settle_current_edges():
    # 1 nA
    assert compare.current_settled(0.9999999e-9) and compare.current_settled(-0.9999999e-9)
    assert not compare.current_settled(1.0000001e-9)
    assert not compare.current_settled(-1.0000001e-9)


def test_rounded_figure_edges():
    assert compare.matches_rounded("5.28", 5.285) and compare.matches_rounded("5.28", 5.275)
    assert not compare.matches_rounded("5.28", 5.2851)
    assert not compare.matches_rounded("5.28", 5.2749)
    assert compare.matches_rounded("11", 11.4999) and not compare.matches_rounded("11", 11.5001)


# ---------------------------------------------------------------- bad input

def _cli(*args: str, env: dict | None = None) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "snippass.xcheck", *args], cwd=kit.REPO, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, env=dict(os.environ, **(env or {})))


def _one_line(p: subprocess.CompletedProcess, *words: str) -> None:
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and all(w in lines[0] for w in words), p.stderr
    assert p.stdout == ""


def test_missing_lib_dir_is_one_line(tmp_path):
    _one_line(_cli("--lib-dir", str(tmp_path / "nolib"), "--report-dir", str(tmp_path / "r")), "nolib", "does not exist")


def test_unknown_cell_is_one_line(tmp_path):
    _one_line(_cli("--cells", "leap_nosuch_9", "--report-dir", str(tmp_path / "r")), "unknown cell", "leap_nosuch_9")


def test_unreadable_liberty_is_one_line(tmp_path):
    lib = _copy(tmp_path)
    (lib / TYP).write_text("library (broken) {\n  cell (x) {\n")
    _one_line(_cli("--lib-dir", str(lib), "--report-dir", str(tmp_path / "r")), TYP, "not readable Liberty")


def _stops_before_simulating(tmp_path: Path, monkeypatch, damage) -> str:
    """xcheck on a damaged copy: exit 2 with one line, nothing printed, nothing simulated."""
    def no_simulation(requests):
        raise AssertionError("simulated before every view was read")
    monkeypatch.setattr(xcheck_main, "simulate", no_simulation)
    lib = _copy(tmp_path)
    damage(lib)
    rc, lines, err = _run(lib, tmp_path / "reports")
    assert rc == 2 and lines == [] and len(err.strip().splitlines()) == 1, (rc, lines, err)
    return err


@pytest.mark.parametrize("name, what", [("snippass.v", "Verilog model"), ("snippass.lef", "LEF"),
                                        ("snippass.cdl", "CDL"), ("../README.md", "README")])
def test_missing_view_stops_before_simulating(tmp_path, monkeypatch, name, what):
    err = _stops_before_simulating(tmp_path, monkeypatch, lambda lib: (lib / name).unlink())
    assert f"{what} " in err and "does not exist" in err, err


def test_corners_that_disagree_on_pin_directions_stop(tmp_path, monkeypatch):
    fast = "snippass_fast_1p32V_m40C.lib"
    err = _stops_before_simulating(tmp_path, monkeypatch, lambda lib: _replace(
        lib, 'pin (B) {\n      direction : "input";', 'pin (B) {\n      direction : "output";', fast))
    assert "the Liberty files disagree on inputs and outputs" in err and fast in err, err


def test_cell_without_extracted_netlist_is_one_line(tmp_path):
    p = _cli("--cells", CELL, "--report-dir", str(tmp_path / "r"), env={"SNIPPASS_BUILD": str(tmp_path / "build")})
    _one_line(p, CELL, "no extracted netlist")
