"""Markdown datasheet per cell (lib/datasheets/<cell>.md), rendered with jinja2.

All figures arrive in one plain dict; this module only formats them and applies the
specification's leakage limit (no vector of ours above the kit cell's worst vector at that
corner).
compare_numbers_text is the tolerance a regenerated datasheet is held to.
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import Any

import jinja2

from ..errors import SpecError
from ..fileio import write_text
from ..limits import leakage_limit_pw
from ..rules import load_rules
from .liberty_compare import within

SITE_WIDTH_UM = load_rules().site_um
ROW_HEIGHT_UM = load_rules().height_um
CORNER_ORDER = ("typ", "slow", "fast")
TEMPLATES = Path(__file__).parent / "templates"
# A regenerated datasheet matches the committed one when its words are equal and every number
# is within DATASHEET_REL of the larger, or DATASHEET_ABS, whichever is larger (reruns move
# simulated figures in their last digits).
DATASHEET_REL = 0.01
DATASHEET_ABS = 1e-4
NUMBER = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")


def _fmt(value: Any, digits: int) -> str:
    if value is None:
        return "-"
    return f"{float(value):.{digits}f}"


def _need(d: dict, key: str, where: str) -> Any:
    if not isinstance(d, dict) or key not in d:
        raise SpecError(f"datasheet: missing key {where}{key}")
    return d[key]


def _corners(cell: dict) -> list[dict]:
    leak = _need(cell, "leakage", "")
    for must in ("typ", "slow"):
        _need(leak, must, "leakage.")
    names = sorted(leak, key=lambda n: (CORNER_ORDER.index(n) if n in CORNER_ORDER else 99, n))
    out = []
    for name in names:
        corner = leak[name]
        vectors = _need(corner, "vectors", f"leakage.{name}.")
        if not vectors:
            raise SpecError(f"datasheet: leakage.{name}.vectors is empty")
        for i, v in enumerate(vectors):
            for k in ("vector", "ours_pw"):
                _need(v, k, f"leakage.{name}.vectors[{i}].")
        kit_vals = [v["kit_pw"] for v in vectors if v.get("kit_pw") is not None]
        kit_worst = corner.get("kit_worst_pw", leakage_limit_pw(kit_vals) if kit_vals else None)
        if kit_worst is None:
            raise SpecError(f"datasheet: no kit leakage at {name} to set the limit")
        worst = max(vectors, key=lambda v: (v["ours_pw"], v["vector"]))
        out.append({"name": name, "conditions": corner.get("conditions", ""),
                    "vectors": vectors, "kit_worst": kit_worst,
                    "ours_worst": worst["ours_pw"], "ours_worst_vector": worst["vector"],
                    "passed": worst["ours_pw"] <= kit_worst})
    return out


def render_datasheet(cell_info: dict) -> str:
    """The datasheet text; see write_datasheet for the keys."""
    c = cell_info
    for k in ("name", "function", "pins", "transistors", "width_sites", "bound_sites", "kit", "delay", "drc", "lvs"):
        _need(c, k, "")
    for k in ("name", "transistors", "width_sites"):
        _need(c["kit"], k, "kit.")
    d = c["delay"]
    for k in ("output", "related_pin", "corner", "slew_ns", "load_pf",
              "ours_rise_ns", "ours_fall_ns", "kit_rise_ns", "kit_fall_ns"):
        _need(d, k, "delay.")
    for i, p in enumerate(c["pins"]):
        for k in ("name", "direction", "use"):
            _need(p, k, f"pins[{i}].")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             trim_blocks=True, lstrip_blocks=True,
                             autoescape=False)
    env.filters["fmt"] = _fmt
    ctx = {"c": {"description": "", **c}, "d": d, "corners": _corners(c),
           "has_cap": any("capacitance_pf" in p for p in c["pins"]),
           "area": c["width_sites"] * SITE_WIDTH_UM * ROW_HEIGHT_UM,
           "kit_area": c["kit"]["width_sites"] * SITE_WIDTH_UM * ROW_HEIGHT_UM}
    return env.get_template("datasheet.md.j2").render(**ctx)


def write_datasheet(cell_info: dict, path: str | Path) -> Path:
    """Write the Markdown datasheet (normally lib/datasheets/<name>.md) and return its path.

    cell_info keys (units in the names; floats are printed with fixed digits):
      name: str                 our cell, e.g. "leap_xor2_1"
      description: str          optional one-line text
      function: str             e.g. "X = A ^ B"
      pins: [ {name, direction, use, capacitance_pf (optional)} ]   in the order to print
      transistors: int
      width_sites: int          area = width_sites * 0.48 um * 3.78 um
      bound_sites: int          the width bound (layout/bound.py), printed beside the width
      kit: {name, transistors, width_sites}                 the kit's equivalent cell
      leakage: {corner: {conditions (optional str, e.g. "1.20 V 25 C"),
                         vectors: [ {vector: str, ours_pw: float, kit_pw: float|None} ],
                         kit_worst_pw (optional; default max of kit_pw)}}
               corners "typ" and "slow" are required; printed typ, slow, fast, then others
      delay: {output, related_pin, corner, slew_ns, load_pf,
              ours_rise_ns, ours_fall_ns, kit_rise_ns, kit_fall_ns}
      drc: str, lvs: str         status text, e.g. "clean (0 items)", "match"
    """
    text = render_datasheet(cell_info)
    path = Path(path)
    write_text(path, text)
    return path


def compare_numbers_text(a: str, b: str, *, rel: float = DATASHEET_REL,
                         abs_tol: float = DATASHEET_ABS) -> list[str]:
    """Where two texts differ, line by line: words must be equal, numbers within rel of the
    larger or abs_tol, whichever is larger. Empty means the same."""
    out = []
    lines_a, lines_b = a.splitlines(), b.splitlines()
    for k, (la, lb) in enumerate(zip(lines_a, lines_b)):
        same_words = NUMBER.split(la) == NUMBER.split(lb)  # so the numbers pair up one to one
        if not (same_words and all(within(float(x), float(y), rel, abs_tol)
                                   for x, y in zip(NUMBER.findall(la), NUMBER.findall(lb)))):
            out.append(f"line {k + 1}: {la!r} vs {lb!r}")
    if len(lines_a) != len(lines_b):
        out.append(f"line counts differ: {len(lines_a)} vs {len(lines_b)}")
    return out
