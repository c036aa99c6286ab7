"""One line per cell and corner (and per cell's documents), and report.json beside the runs."""
from __future__ import annotations

import json
from pathlib import Path

from ..fileio import write_text
from .compare import Outcome


def summary(label: str, o: Outcome) -> list[str]:
    """`xcheck <label>: N entries, largest deviation k x %, ...: ok` (or `: n MISSES` and one
    indented line per miss)."""
    devs = ", ".join(f"{k} {v:.1f} %" for k, v in o.worst_pct.items())
    count = f"{o.entries} entr{'y' if o.entries == 1 else 'ies'}"
    head = f"xcheck {label}: {count}" + (f", largest deviation {devs}" if devs else "")
    if not o.misses:
        return [head + ": ok"]
    return [head + f": {len(o.misses)} MISS{'ES' if len(o.misses) > 1 else ''}"] + [f"  - {m}" for m in o.misses]


def clear_reports(report_dir: Path) -> None:
    """Remove the reports of an earlier run, so a run that stops early leaves none that look current."""
    for old in list(report_dir.glob("*/*/report.json")) + [report_dir / "README.json"]:
        old.unlink(missing_ok=True)


def write_report(path: Path, label: str, o: Outcome) -> None:
    data = {"check": label, "entries": o.entries, "ok": not o.misses,
            "largest_deviation_pct": {k: round(v, 3) for k, v in o.worst_pct.items()}, "misses": o.misses}
    write_text(path, json.dumps(data, indent=1) + "\n")
