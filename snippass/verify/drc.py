"""Kit DRC: run the kit's run_drc.py on a GDS top cell and count violations from its report.

The deck's exit code is not trusted alone: the verdict is the number of items in the
`*_full.lyrdb` report (KIT-NOTES: count items, not categories). Run on several processes, the
deck logs a rule table that crashed and still exits 0 with the other tables' report: such a
log line fails the run. Processes x threads never exceed the cores given.
"""
from __future__ import annotations

import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..errors import StageError
from .sim import cpu_slots

# How the kit's run_drc.py reports a rule table whose KLayout run raised (parallel mode).
TABLE_CRASH = "generated an exception"


@dataclass(frozen=True)
class DrcResult:
    topcell: str
    errors: int
    by_rule: dict[str, int] = field(default_factory=dict)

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


def report_items(run_dir: Path, what: str = "DRC") -> dict[str, int]:
    """Violations per rule of the one `*_full.lyrdb` report in a DRC run folder."""
    reports = sorted(Path(run_dir).glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise StageError(f"{what}: {len(reports)} reports in {run_dir}, expected one")
    return count_items(reports[0])


def run_drc(gds: Path, topcell: str, run_dir: Path, *, cores: int | None = None) -> DrcResult:
    """Run the kit deck (no density: cells and small blocks are not density-filled) on
    `cores` processes of one thread each (default: every core this process may use)."""
    deck = kit.kit_file("libs.tech/klayout/tech/drc/run_drc.py")
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*_full.lyrdb"):  # a report left from an earlier run is no verdict
        old.unlink()
    procs = max(1, cores if cores is not None else cpu_slots())
    cmd = [kit.kit_python(), str(deck), f"--path={Path(gds).resolve()}", f"--topcell={topcell}",
           f"--run_dir={run_dir.resolve()}", "--no_density", f"--mp={procs}", "--density_thr=1"]
    log_path = run_dir / "drc.log"
    with open(log_path, "w") as log:
        proc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, cwd=run_dir)
    if TABLE_CRASH in log_path.read_text(errors="replace"):
        raise StageError(f"DRC of {topcell}: a rule table crashed ('{TABLE_CRASH}'); see {log_path}")
    by_rule = report_items(run_dir, f"DRC of {topcell} (exit {proc.returncode}); see {log_path}")
    return verdict(topcell, proc.returncode, by_rule)


def verdict(topcell: str, exit_code: int, by_rule: dict[str, int]) -> DrcResult:
    """The result from the report's items; the deck's exit code must agree with them (0 with
    no item, 1 with any: KIT-NOTES), else the run is off and raises."""
    result = DrcResult(topcell, sum(by_rule.values()), by_rule)
    if exit_code != (0 if result.clean else 1):
        raise StageError(f"DRC of {topcell}: exit {exit_code} disagrees with report ({result.errors} items)")
    return result
