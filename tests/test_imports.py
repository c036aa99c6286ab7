"""Imports run one way: logic <- rules <- layout <- verify <- views <- block <- drivers.
A module may import its own layer, any earlier one, and the base modules (kit, errors, fileio,
limits: paths, errors, atomic writes, the specification's limits). The release plan's evidence
and the gap list read what every stage made, so they come last."""
import ast
from pathlib import Path

import snippass

PACKAGE = Path(snippass.__file__).parent
BASE = {"kit", "errors", "fileio", "limits"}
LAYERS = ["logic", "rules", "layout", "verify", "views", "block",
          "schematic", "sizing_study", "xcheck", "build", "release_plan", "gaps"]


def _layer(parts: tuple[str, ...]) -> str:
    return parts[0].removesuffix(".py")


def _imports(path: Path) -> set[str]:
    """First component under snippass of every import in the file (relative ones resolved)."""
    rel = path.relative_to(PACKAGE).with_suffix("").parts
    out = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                base = list(rel[:len(rel) - node.level])
                mod = base + (node.module.split(".") if node.module else [])
                names = [mod + [a.name] for a in node.names] if not mod else [mod]
            elif node.module and node.module.startswith("snippass."):
                names = [node.module.split(".")[1:]]
            else:
                continue
            out |= {n[0] for n in names if n}
        elif isinstance(node, ast.Import):
            out |= {a.name.split(".")[1] for a in node.names if a.name.startswith("snippass.")}
    return out


def test_every_module_belongs_to_a_layer():
    tops = {p.relative_to(PACKAGE).parts[0].removesuffix(".py") for p in PACKAGE.glob("*")
            if p.suffix == ".py" or (p.is_dir() and (p / "__init__.py").exists())}
    assert tops - {"__init__", "__main__"} <= BASE | set(LAYERS), tops - BASE - set(LAYERS)


def test_imports_run_one_way():
    bad = []
    for path in sorted(PACKAGE.rglob("*.py")):
        own = _layer(path.relative_to(PACKAGE).parts)
        if own in BASE or own == "__init__":
            allowed = BASE
        else:
            allowed = BASE | set(LAYERS[:LAYERS.index(own) + 1])
        for name in sorted(_imports(path) - allowed):
            bad.append(f"{path.relative_to(PACKAGE)} imports {name}")
    assert bad == []
