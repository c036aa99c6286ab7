"""The release plan as data (docs/release_plan.yaml): every item of the mission, and what is
still missing for each, read from what the build and the tests produced.

`missing(world)` gives item id -> the evidence it still waits for (empty list: proven). An item
with missing evidence is a row of the gap list (snippass.gaps). A `World` says where the
evidence lives (build/, lib/, the layout package), so a test can point it at a made-up one.
"""
from __future__ import annotations

import ast
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import kit
from .block.flow import MIN_SLACK_NS
from .build import CORNERS, LIB_NAME, lib_file
from .errors import SnipError, SpecError
from .logic.spec import load_spec
from .xcheck.boolexpr import truth

RELEASE_PLAN = kit.REPO / "docs" / "release_plan.yaml"
XCHECK_PARTS = CORNERS + ("docs",)
SIGNOFF_TESTS = "tests/test_signoff.py"
GATE_SIM_VECTORS = 10_000  # random vectors the block's gate-level simulation runs at least
KINDS = ("cell", "layout", "liberty", "temperatures", "tests", "block")


@dataclass(frozen=True)
class World:
    """Where the evidence is: the build folder, the shipped views and the layout package."""
    build: Path = field(default_factory=lambda: kit.BUILD)
    lib: Path = field(default_factory=lambda: kit.LIB)
    layout_pkg: Path = kit.REPO / "snippass" / "layout"

    def json(self, rel: str) -> dict | None:
        path = self.build / rel
        return json.loads(path.read_text()) if path.is_file() else None

    def figures(self) -> dict:
        return self.json("figures.json") or {"cells": {}}

    def shipped(self) -> list[str]:
        """The cells the build made (build/figures.json)."""
        return sorted(self.figures()["cells"])

    def outcomes(self) -> dict[str, str]:
        """Test node id (from the repo root) -> 'passed' / 'failed', of the last test run."""
        return (self.json("tests/outcomes.json") or {}).get("tests", {})

    def lib_text(self, name: str) -> str:
        path = self.lib / name
        return path.read_text() if path.is_file() else ""


def load_items(path: Path = RELEASE_PLAN) -> list[dict]:
    """The release plan's items, each with an id, a `what` and exactly one evidence kind."""
    items = yaml.safe_load(Path(path).read_text())["items"]
    seen = set()
    for it in items:
        kinds = [k for k in KINDS if k in it]
        if set(it) - {"id", "what", *KINDS} or len(kinds) != 1 or not it.get("what"):
            raise SpecError(f"{path}: item {it.get('id')!r} needs an id, a what and one of {', '.join(KINDS)}")
        if it["id"] in seen:
            raise SpecError(f"{path}: item {it['id']} twice")
        seen.add(it["id"])
    return items


# ---------------------------------------------------------------- evidence kinds

def tests_missing(world: World, test_ids: list[str]) -> list[str]:
    """Each test (a node id, a test function and all its parameters, or a file and all its tests)
    passed in the last run."""
    outcomes = world.outcomes()
    out = []
    for tid in test_ids:
        ran = {n: o for n, o in outcomes.items() if n == tid or n.startswith((tid + "[", tid + "::"))}
        if not ran:
            out.append(f"test {tid} has not run")
        elif any(o != "passed" for o in ran.values()):
            out.append(f"test {tid} did not pass")
    return out


def _function_missing(name: str, want: dict) -> list[str]:
    """The spec cells/<name>.yaml has the item's pins and computes its function."""
    try:
        spec = load_spec(name)
    except SnipError:
        return [f"no spec cells/{name}.yaml"]
    if set(spec.inputs) != set(want["inputs"]) or set(spec.outputs) != set(want["function"]):
        return [f"cells/{name}.yaml pins {spec.inputs} -> {spec.outputs}, the release plan says "
                f"{want['inputs']} -> {list(want['function'])}"]
    return [f"cells/{name}.yaml output {o} is not {expr}" for o, expr in want["function"].items()
            if truth(expr, tuple(spec.inputs)) != spec.output_column(o)]


def _views_missing(world: World, name: str) -> list[str]:
    """In every view of lib/: CDL, LEF, the three Liberty files, Verilog, datasheet."""
    patterns = {f"{LIB_NAME}.cdl": rf"^\.SUBCKT {name}\s", f"{LIB_NAME}.lef": rf"^MACRO {name}\s*$",
                f"{LIB_NAME}.v": rf"^module {name}\b"}
    patterns.update({lib_file(c): rf"^\s*cell \({name}\)" for c in CORNERS})
    out = [f"not in lib/{f}" for f, p in patterns.items() if not re.search(p, world.lib_text(f), re.M)]
    if not (world.lib / "datasheets" / f"{name}.md").is_file():
        out.append(f"no lib/datasheets/{name}.md")
    return out


def _signoff_missing(world: World, name: str, fig: dict) -> list[str]:
    out = []
    if not fig.get("chosen_design"):
        out.append(f"drawn with the {fig.get('regenerator')} regenerator, not its chosen "
                   f"{fig.get('chosen_regenerator')} design (logic/sizes.py)")
    if fig.get("drc_items") != 0:
        out.append(f"kit DRC {fig.get('drc_items')} items")
    if fig.get("lvs") != "match":
        out.append(f"LVS {fig.get('lvs')}")
    table = {"".join(map(str, v)): "".join(map(str, o)) for v, o in load_spec(name).table.items()}
    for c in CORNERS:
        if fig.get("settled", {}).get(c) != table:
            out.append(f"extracted function at {c} not the spec's")
    for part in XCHECK_PARTS:
        report = world.json(f"xcheck/{name}/{part}/report.json")
        if not (report and report.get("ok")):
            out.append(f"xcheck {part} " + ("not run" if report is None else "missed"))
    return out


def cell_missing(world: World, ev: dict) -> list[str]:
    """The first of `names` that is proven, else what the most advanced candidate waits for."""
    figures = world.figures()["cells"]
    best = None
    for name in ev["names"]:
        out = _function_missing(name, ev)
        if not out:
            if name not in figures:
                out = [f"{name} not built (snippass/build.py CELLS)"]
            else:
                out = (_signoff_missing(world, name, figures[name]) + _views_missing(world, name)
                       + tests_missing(world, [SIGNOFF_TESTS]))
        if not out:
            return []
        rank = (name in figures, not out[0].startswith("no spec"))
        if best is None or rank > best[0]:
            best = (rank, out)
    return best[1]


def engines_named(layout_pkg: Path) -> set[str]:
    """The values of every module-level ENGINE constant in the layout package."""
    out = set()
    for path in sorted(Path(layout_pkg).glob("*.py")):
        for node in ast.parse(path.read_text()).body:
            if (isinstance(node, ast.Assign) and any(getattr(t, "id", "") == "ENGINE" for t in node.targets)
                    and isinstance(node.value, ast.Constant)):
                out.add(node.value.value)
    return out


def layout_missing(world: World, ev: dict) -> list[str]:
    want = {ev["placer"], ev["router"]}
    figures = world.figures()["cells"]
    out = [] if figures else ["no shipped cell"]
    for name, f in sorted(figures.items()):
        if (f.get("placer"), f.get("router")) != (ev["placer"], ev["router"]):
            out.append(f"{name} placed by {f.get('placer')} and routed by {f.get('router')}")
    named = engines_named(world.layout_pkg)
    if named != want:
        out.append(f"snippass/layout/ names engines {sorted(named)}, not only {sorted(want)}")
    return out


def liberty_missing(world: World, ev: dict) -> list[str]:
    text = world.lib_text(ev["file"])
    if not text:
        return [f"no lib/{ev['file']}"]
    cells = world.shipped()
    return [f"{n} not in lib/{ev['file']}" for n in cells if not re.search(rf"^\s*cell \({n}\)", text, re.M)]


def temperatures_missing(world: World, ev: dict) -> list[str]:
    sweep = world.json("corners/temperature.json")
    if sweep is None:
        return ["no build/corners/temperature.json"]
    out = []
    for n in world.shipped():
        got = {float(t) for t in sweep.get("cells", {}).get(n, {})}
        lack = [t for t in ev["temps_c"] if float(t) not in got]
        if lack:
            out.append(f"{n} not at {lack} C")
    return out


# Conditions on build/block/figures.json, the block's record:
#   designs [names], masters {cell: count}, corners {typ|slow|fast: {setup_ws_ns, hold_ws_ns}},
#   drc_items, lvs, gate_sim {vectors, mismatches}, kit_only {corners: {c: {setup_ws_ns}},
#   cell_area_um2, leakage_pw}.
def _block_rtl(block: dict, shipped: list[str]) -> list[str]:
    lack = {"adder8", "parity16"} - set(block.get("designs", []))
    return [f"no {d} in the block" for d in sorted(lack)]


def _block_every_cell(block: dict, shipped: list[str]) -> list[str]:
    masters = block.get("masters", {})
    return ([] if shipped else ["no shipped cell"]) + [f"no {n} instance" for n in shipped if masters.get(n, 0) < 1]


def _slack_missing(corners: dict, where: str) -> list[str]:
    out = []
    for c, kinds in (("typ", ("setup",)), ("slow", ("setup",)), ("fast", ("setup", "hold"))):
        for k in kinds:
            ws = corners.get(c, {}).get(f"{k}_ws_ns")
            if ws is None or ws < MIN_SLACK_NS:
                out.append(f"{where} {k} slack at {c}: {ws}")
    return out


def _block_corners(block: dict, shipped: list[str]) -> list[str]:
    return _slack_missing(block.get("corners", {}), "block")


def _block_gate_sim(block: dict, shipped: list[str]) -> list[str]:
    g = block.get("gate_sim", {})
    out = []
    if g.get("vectors", 0) < GATE_SIM_VECTORS:
        out.append(f"gate-level simulation of {g.get('vectors', 0)} vectors (at least {GATE_SIM_VECTORS})")
    if g.get("mismatches", 1) != 0:
        out.append(f"gate-level simulation mismatches: {g.get('mismatches')}")
    return out


def _block_signoff(block: dict, shipped: list[str]) -> list[str]:
    return ([] if block.get("drc_items") == 0 else [f"merged GDS DRC {block.get('drc_items')} items"]) + \
           ([] if block.get("lvs") == "match" else [f"merged GDS LVS {block.get('lvs')}"])


def _block_kit_only(block: dict, shipped: list[str]) -> list[str]:
    k = block.get("kit_only")
    if not k:
        return ["no kit-only run"]
    out = [f"kit-only {key} missing" for key in ("cell_area_um2", "leakage_pw") if key not in k]
    return out + [f"kit-only setup slack at {c} missing" for c in CORNERS
                  if k.get("corners", {}).get(c, {}).get("setup_ws_ns") is None]


BLOCK_CONDITIONS = {"rtl": _block_rtl, "every_cell": _block_every_cell, "corners": _block_corners,
                    "gate_sim": _block_gate_sim, "signoff": _block_signoff, "kit_only": _block_kit_only}


def block_missing(world: World, conditions: list[str]) -> list[str]:
    block = world.json("block/figures.json")
    if block is None:
        return ["no build/block/figures.json"]
    shipped = world.shipped()
    return [x for c in conditions for x in BLOCK_CONDITIONS[c](block, shipped)]


EVIDENCE = {"cell": cell_missing, "layout": layout_missing, "liberty": liberty_missing,
            "temperatures": temperatures_missing, "tests": tests_missing, "block": block_missing}


def missing(world: World | None = None, items: list[dict] | None = None) -> dict[str, list[str]]:
    """Item id -> the evidence it still waits for ([] when proven)."""
    world = world or World()
    items = load_items() if items is None else items
    out = {}
    for it in items:
        kind = next(k for k in KINDS if k in it)
        out[it["id"]] = EVIDENCE[kind](world, it[kind])
    return out
