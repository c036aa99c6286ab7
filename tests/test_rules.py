"""The rule table equals a fresh measurement of the kit, and the generator has no private spacings."""
import ast
import json
from pathlib import Path

import klayout.db as kdb
import pytest

from snippass.errors import NoKitError
from snippass.rules import load_rules, measure

LAYOUT = Path(measure.__file__).resolve().parent.parent / "layout"


def test_table_matches_kit():
    committed = json.loads(measure.TABLE.read_text())
    assert measure.measure() == committed, "kit changed or table stale: run python -m snippass.rules.measure"


def test_template_figures():
    r = load_rules()
    assert (r.height_um, r.site_um, r.rail_half_width_um) == (3.78, 0.48, 0.22)
    assert r.cells_measured > 50


def _numeric_literals(path: Path) -> list[tuple[int, object]]:
    """Numbers in code other than 0, 1, 2 (halving, indexing); module-level UPPER_CASE
    constants (search budgets) are named settings, not spacings."""
    tree = ast.parse(path.read_text())
    allowed_lines = set()
    for node in tree.body:
        if isinstance(node, ast.Assign) and all(isinstance(t, ast.Name) and t.id.isupper() for t in node.targets):
            allowed_lines.update(range(node.lineno, node.end_lineno + 1))
    out = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool) and node.value not in (0, 1, 2) \
                and node.lineno not in allowed_lines:
            out.append((node.lineno, node.value))
    return out


def test_no_spacing_literal_in_generator():
    found = {p.name: _numeric_literals(p) for p in sorted(LAYOUT.glob("*.py"))}
    assert not any(found.values()), f"numbers in the generator that belong in the rule table: {found}"


def test_damaged_kit_gds_is_nokit(tmp_path):
    empty, no_boundary, junk = tmp_path / "empty.gds", tmp_path / "nobnd.gds", tmp_path / "junk.gds"
    kdb.Layout().write(str(empty))
    ly = kdb.Layout()
    cell = ly.create_cell("sg13g2_inv_1")
    cell.shapes(ly.layer(*measure.LAYERS["Activ"])).insert(kdb.Box(0, 0, 480, 3780))
    ly.write(str(no_boundary))
    junk.write_text("not a GDS")
    for gds, words in [(empty, "no sg13g2_ cell with a prBoundary"),
                       (no_boundary, "no sg13g2_ cell with a prBoundary"), (junk, "unreadable GDS")]:
        with pytest.raises(NoKitError, match=words):
            measure.measure_template(gds)


@pytest.mark.parametrize("flow_home", [None, "nowhere"])
def test_track_pitches_need_the_flow(flow_home, monkeypatch, tmp_path, capsys):
    if flow_home is None:
        monkeypatch.delenv("FLOW_HOME", raising=False)
    else:
        monkeypatch.setenv("FLOW_HOME", str(tmp_path / flow_home))
    with pytest.raises(NoKitError, match="FLOW_HOME"):
        measure.measure()
    # the command says so in one line and leaves the committed table alone
    before = measure.TABLE.read_bytes()
    assert measure.main() == 2
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("snippass: nokit: ") and err.count("\n") == 1
    assert measure.TABLE.read_bytes() == before


def test_missing_kit_is_one_line(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    assert measure.main() == 2
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("snippass: nokit: ") and err.count("\n") == 1
