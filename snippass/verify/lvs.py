"""Kit LVS: run the kit's run_lvs.py and read the verdict from its log, never its exit code.

KIT-NOTES: run_lvs.py exits 0 even when netlists do not match; `--ignore_top_ports_mismatch`
is never passed, so a lost pin fails the top port check.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..errors import StageError

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"
STATUS_ROW = re.compile(r"^.*\|\s*Status\s*\|\s*(\S+)\s*\|\s*$", re.M)  # summary table row
LOG = "lvs_run.txt"  # the deck's output, kept in the run folder


@dataclass(frozen=True)
class LvsResult:
    topcell: str
    match: bool
    log: Path

    def summary(self) -> str:
        return f"LVS {self.topcell}: {'match' if self.match else 'MISMATCH'} ({self.log})"


def run_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path, *, deep: bool = False) -> LvsResult:
    deck = kit.kit_file("libs.tech/klayout/tech/lvs/run_lvs.py")
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [kit.kit_python(), str(deck), f"--layout={Path(gds).resolve()}", f"--netlist={Path(cdl).resolve()}",
           f"--topcell={topcell}", f"--run_dir={run_dir.resolve()}"]
    if deep:
        cmd.append("--run_mode=deep")
    log_path = run_dir / LOG
    with open(log_path, "w") as log:
        subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, cwd=run_dir)
    return LvsResult(topcell, read_verdict(log_path), log_path)


def read_verdict(log_path: Path) -> bool:
    """True for a match, False for a mismatch, read from the deck's log; no verdict raises.

    A match needs both the deck's "Congratulations" line and Status rows that all say PASS
    (a log cut before its summary table is no verdict); a mismatch line or any FAIL row is
    a mismatch."""
    text = Path(log_path).read_text(errors="replace")
    status = STATUS_ROW.findall(text)
    if MISMATCH in text or "FAIL" in status:
        return False
    if MATCH in text and status and all(s == "PASS" for s in status):
        return True
    raise StageError(f"LVS gave no verdict; see {log_path}")
