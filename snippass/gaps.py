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


def misses(figures: dict) -> dict[str, str]:
    """id -> what is missed, from build/figures.json (which also names the corners the build
    characterised)."""
    out = {}
    for c in KIT_CORNERS:
        if c not in figures["corners"]:
            out[f"corner/{c}"] = f"{c} corner not characterised"
    for name, f in sorted(figures["cells"].items()):
        for c, ok in sorted(f["leakage_ok"].items()):
            if not ok:
                worst = max(f["leakage_pw"][c].values())
                out[f"leakage/{name}/{c}"] = (f"worst vector {worst:.3f} pW above kit "
                                              f"{f['kit_cell']} worst {f['leakage_limit_pw'][c]:.3f} pW")
        d = f["delay"]
        worst = max(d["ours_rise_ns"] / d["kit_rise_ns"], d["ours_fall_ns"] / d["kit_fall_ns"])
        if worst > DELAY_LIMIT_X_KIT:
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
    fig = kit.BUILD / "figures.json"
    if fig.exists():
        for line in out_of_date(listed, misses(json.loads(fig.read_text()))):
            print(f"! {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
