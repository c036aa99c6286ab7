"""The rule table equals a fresh measurement of the kit, and the generator has no private spacings."""
import ast
import json
from pathlib import Path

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
