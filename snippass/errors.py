"""One exception type per kind of bad input; the CLI prints each as one line. And the one
progress line a driver prints as each stage ends."""
from __future__ import annotations

import sys


class SnipError(Exception):
    """Base: printed as `snippass: <message>` and exit status 2."""


class NoKitError(SnipError):
    """The process kit is missing or incomplete (reported as `nokit`)."""

    def __init__(self, what: str):
        super().__init__(f"nokit: {what}")


class SpecError(SnipError):
    """A cell spec (truth table) is malformed."""


class UnknownCellError(SnipError):
    """A cell name is not in cells/."""


class StageError(SnipError):
    """A sign-off stage failed (DRC, LVS, simulation, ...)."""


def cli_error(e: SnipError, *, tool: str = "snippass") -> int:
    """A command's bad input or failed stage: one line `tool: e` on stderr; exit status 2."""
    print(f"{tool}: {e}", file=sys.stderr)
    return 2


def progress(cell: str, stage: str, figure: str, seconds: float) -> None:
    """One line as a stage of a cell ends (its key figure and wall time), printed at once: the
    drivers' only progress report (`make` runs for minutes)."""
    print(f"{cell} {stage}: {figure} ({seconds:.0f} s)", flush=True)
