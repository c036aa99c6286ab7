"""The gap list: every figure not yet met, in GAPS.md (the one list; CI prints it).

A row's first cell is its id. `misses(figures)` computes which ids the current build misses;
the test requires the two sets to be equal, so a missed figure without a row fails CI, and so
does a row whose figure is now met (stale). No release while a row remains.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from . import kit

GAPS = kit.REPO / "GAPS.md"
KIT_CORNERS = ("typ", "slow", "fast")  # the kit's 1.2 V Liberty corners
# Team delay limit: at the datasheet point, no edge slower than this multiple of the kit cell.
DELAY_LIMIT_X_KIT = 2.0


def leakage_limit_pw(kit_pw) -> float:
    """Team leakage limit at a corner: the kit cell's worst input vector there."""
    return max(kit_pw)


def leakage_ok(ours_pw, kit_pw) -> bool:
    """No vector of ours above the limit (equal is allowed)."""
    return max(ours_pw) <= leakage_limit_pw(kit_pw)


def rows(path: Path = GAPS) -> dict[str, str]:
    out = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^\|\s*`([^`]+)`\s*\|(.*)\|\s*$", line)
        if m:
            out[m.group(1)] = m.group(2).strip()
    return out


def delay_ok(ours_ns: float, kit_ns: float) -> bool:
    """Within the team delay limit (exactly DELAY_LIMIT_X_KIT times the kit is allowed)."""
    return ours_ns <= DELAY_LIMIT_X_KIT * kit_ns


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
    """id -> what is missed, from build/figures.json (which also names the corners the build
    characterised) and, when given, the schematic check's figures."""
    out = schematic_misses(schematic) if schematic is not None else {}
    for c in KIT_CORNERS:
        if c not in figures["corners"]:
            out[f"corner/{c}"] = f"{c} corner not characterised"
    for name, f in sorted(figures["cells"].items()):
        if not f["chosen_design"]:
            out[f"design/{name}"] = (f"drawn with the {f['regenerator']} regenerator, not the chosen "
                                     f"{f['chosen_regenerator']} design (docs/sizing.md)")
        for c in sorted(f["leakage_pw"]):
            ours, theirs = f["leakage_pw"][c].values(), f["kit_leakage_pw"][c].values()
            if not leakage_ok(ours, theirs):
                out[f"leakage/{name}/{c}"] = (f"worst vector {max(ours):.3f} pW above kit "
                                              f"{f['kit_cell']} worst {leakage_limit_pw(theirs):.3f} pW")
        d = f["delay"]
        worst = max(d["ours_rise_ns"] / d["kit_rise_ns"], d["ours_fall_ns"] / d["kit_fall_ns"])
        if not (delay_ok(d["ours_rise_ns"], d["kit_rise_ns"]) and delay_ok(d["ours_fall_ns"], d["kit_fall_ns"])):
            out[f"delay/{name}/{d['corner']}"] = (f"{d['related_pin']}->{d['output']} {worst:.2f}x the kit "
                                                   f"{f['kit_cell']} (limit {DELAY_LIMIT_X_KIT}x)")
    return out


def out_of_date(listed: dict[str, str], now: dict[str, str]) -> list[str]:
    """Why the list is not current: a missed figure without a row, or a row whose figure is met."""
    return ([f"missed but not listed: {k}: {now[k]}" for k in sorted(set(now) - set(listed))]
            + [f"listed but now met (stale row): {k}" for k in sorted(set(listed) - set(now))])


def main() -> int:
    listed = rows()
    print("== Gap list (GAPS.md): figures not yet met; no release while a row remains ==")
    if not listed:
        print("(empty)")
    for k, v in listed.items():
        print(f"- {k}: {v}")
    fig, sch = kit.BUILD / "figures.json", kit.BUILD / "schematic" / "figures.json"
    missing = [p for p in (fig, sch) if not p.exists()]
    for p in missing:
        print(f"! {p} missing: the gap list cannot be checked")
    if not missing:
        now = misses(json.loads(fig.read_text()), json.loads(sch.read_text()))
        for line in out_of_date(listed, now):
            print(f"! {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
