"""The gap list: GAPS.md, the one list of what is not yet met or not yet built (CI prints it).

Two sources of rows, each keyed by its id (a row's first cell):
  - a figure the build or the schematic check measured that misses the specification's limit
    (snippass/limits.py) or a shipped cell wider than its width bound (layout/bound.py):
    `misses(figures, schematic)`;
  - an item of the release plan (docs/release_plan.yaml) whose evidence is missing:
    `release_plan.missing()`.
`python -m snippass.gaps` prints the list with what each row waits for, and exits 1 when the
list is not current both ways: a missed item without a row, or a row whose item is now met.
No release while a row remains.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from . import kit, release_plan
from .limits import DELAY_LIMIT_X_KIT, delay_ok, leakage_limit_pw, leakage_ok

GAPS = kit.REPO / "GAPS.md"


def rows(path: Path = GAPS) -> dict[str, str]:
    out = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^\|\s*`([^`]+)`\s*\|(.*)\|\s*$", line)
        if m:
            out[m.group(1)] = m.group(2).strip()
    return out


def schematic_misses(schematic: dict) -> dict[str, str]:
    """id -> what is missed at schematic level (build/schematic/figures.json): every spec in
    cells/, drawn or not, against its kit counterpart at each corner it was checked at."""
    out = {}
    for name, f in sorted(schematic["cells"].items()):
        for c, fc in sorted(f["corners"].items()):
            ours, theirs = fc["leakage_pw"].values(), fc["kit_leakage_pw"].values()
            if not leakage_ok(ours, theirs):
                out[f"schematic/leakage/{name}/{c}"] = (
                    f"worst vector {max(ours):.1f} pW above {f['kit']['label']} worst "
                    f"{leakage_limit_pw(theirs):.1f} pW (schematic)")
            a, k = fc["worst_arc"], fc["kit_worst_arc"]
            if not delay_ok(a["ns"], k["ns"]):
                out[f"schematic/delay/{name}/{c}"] = (
                    f"worst arc {a['where']} {a['ns']:.3f} ns, {a['ns'] / k['ns']:.2f}x "
                    f"{f['kit']['label']} {k['ns']:.3f} ns at the datasheet point (limit "
                    f"{DELAY_LIMIT_X_KIT}x, schematic)")
    return out


def misses(figures: dict, schematic: dict | None = None) -> dict[str, str]:
    """id -> which limit a measured figure misses, from build/figures.json and, when given, the
    schematic check's figures."""
    out = schematic_misses(schematic) if schematic is not None else {}
    for name, f in sorted(figures["cells"].items()):
        for c in sorted(f["leakage_pw"]):
            ours, theirs = f["leakage_pw"][c].values(), f["kit_leakage_pw"][c].values()
            if not leakage_ok(ours, theirs):
                out[f"leakage/{name}/{c}"] = (f"worst vector {max(ours):.3f} pW above kit "
                                              f"{f['kit_cell']} worst {leakage_limit_pw(theirs):.3f} pW")
        if f.get("bound_sites") and f["width_sites"] > f["bound_sites"]:
            out[f"width/{name}"] = (f"{f['width_sites']} sites, over its bound {f['bound_sites']} "
                                    f"(kit {f['kit_cell']} {f.get('kit_width_sites', '?')})")
        d = f["delay"]
        worst = max(d["ours_rise_ns"] / d["kit_rise_ns"], d["ours_fall_ns"] / d["kit_fall_ns"])
        if not (delay_ok(d["ours_rise_ns"], d["kit_rise_ns"]) and delay_ok(d["ours_fall_ns"], d["kit_fall_ns"])):
            out[f"delay/{name}/{d['corner']}"] = (f"{d['related_pin']}->{d['output']} {worst:.2f}x the kit "
                                                   f"{f['kit_cell']} (limit {DELAY_LIMIT_X_KIT}x)")
    return out


def release_plan_misses(world: release_plan.World | None = None,
                        items: list[dict] | None = None) -> dict[str, str]:
    """id -> what an item of the release plan still waits for, for every item not yet proven."""
    return {k: "waits for: " + "; ".join(v) for k, v in release_plan.missing(world, items).items() if v}


def out_of_date(listed: dict[str, str], now: dict[str, str]) -> list[str]:
    """Why the list is not current: a missed item without a row, or a row whose item is met."""
    return ([f"missed but not listed: {k}: {now[k]}" for k in sorted(set(now) - set(listed))]
            + [f"listed but now met (stale row): {k}" for k in sorted(set(listed) - set(now))])


def current(world: release_plan.World | None = None) -> tuple[dict[str, str], list[str]]:
    """(id -> what is missed now, files the judgement needs but could not read)."""
    world = world or release_plan.World()
    now = release_plan_misses(world)
    unreadable = []
    paths = {"figures": world.build / "figures.json", "schematic": world.build / "schematic" / "figures.json"}
    for p in paths.values():
        if not p.is_file():
            unreadable.append(f"{p} missing: the measured figures cannot be judged")
    if not unreadable:
        now.update(misses(*(json.loads(p.read_text()) for p in paths.values())))
    return now, unreadable


def main(path: Path | None = None, world: release_plan.World | None = None) -> int:
    listed = rows(path or GAPS)
    now, unreadable = current(world)
    print(f"== Gap list (GAPS.md): {len(listed)} rows; no release while a row remains ==")
    if not listed:
        print("(empty)")
    for k, v in listed.items():
        print(f"- {k}: {v}")
        if k in now and now[k].startswith("waits for"):
            print(f"    {now[k]}")
    problems = unreadable + out_of_date(listed, now)
    for line in problems:
        print(f"! {line}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
