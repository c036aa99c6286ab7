"""Kit DRC: run the kit's run_drc.py on a GDS top cell and count violations from its report.

The deck's exit code is not trusted alone: the verdict is the number of items in the
`*_full.lyrdb` report (KIT-NOTES: count items, not categories).
"""
from __future__ import annotations

import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..errors import StageError


@dataclass(frozen=True)
class DrcResult:
    topcell: str
    errors: int
    by_rule: dict[str, int] = field(default_factory=dict)
    report: Path | None = None

    @property
    def clean(self) -> bool:
        return self.errors == 0

    def summary(self) -> str:
        rules = ", ".join(f"{k}:{v}" for k, v in sorted(self.by_rule.items()))
        return f"DRC {self.topcell}: {self.errors} errors" + (f" ({rules})" if rules else "")


def count_items(lyrdb: Path) -> dict[str, int]:
    """Violations per rule category in a KLayout report database."""
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("drc")
    db.load(str(lyrdb))
    counts: dict[str, int] = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def run_drc(gds: Path, topcell: str, run_dir: Path, *, extra_args: tuple[str, ...] = ()) -> DrcResult:
    """Run the kit deck (no density: cells and small blocks are not density-filled)."""
    deck = kit.kit_file("libs.tech/klayout/tech/drc/run_drc.py")
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [kit.kit_python(), str(deck), f"--path={Path(gds).resolve()}", f"--topcell={topcell}",
           f"--run_dir={run_dir.resolve()}", "--no_density", *extra_args]
    with open(run_dir / "drc.log", "w") as log:
        proc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, cwd=run_dir)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not reports:
        raise StageError(f"DRC of {topcell} wrote no report (exit {proc.returncode}); see {run_dir}/drc.log")
    by_rule = count_items(reports[0])
    result = DrcResult(topcell, sum(by_rule.values()), by_rule, reports[0])
    # The deck's exit code must agree with the report; if not, something is off in the run.
    if (proc.returncode != 0) != (not result.clean):
        raise StageError(f"DRC of {topcell}: exit {proc.returncode} disagrees with report ({result.errors} items)")
    return result
