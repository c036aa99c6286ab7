"""Atomic file output for every stage: write beside the target, then rename.

A stage that fails half-way never leaves a half-written file that looks like a good one: the
target either keeps its old content or gets the complete new one, and the temporary file is
removed on any error.
"""
from __future__ import annotations

import os
import tempfile
from collections.abc import Iterator
from contextlib import contextmanager
from pathlib import Path

_UMASK = os.umask(0)
os.umask(_UMASK)


@contextmanager
def atomic_path(path: str | Path) -> Iterator[Path]:
    """Yield a temporary path in the target's folder; on success it replaces `path`.

    The temporary name ends in `.tmp` (never in the target's suffix), so globs such as
    `*.gds` or `*.lib` never pick it up; writers that choose a format by suffix must name
    the format explicitly."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    os.close(fd)
    os.chmod(tmp, 0o666 & ~_UMASK)  # mkstemp makes 0600: give the file a plain file's mode
    try:
        yield Path(tmp)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


def write_text(path: str | Path, text: str) -> Path:
    """Write `text` (LF line ends) to `path` atomically; returns `path`."""
    with atomic_path(path) as tmp:
        with open(tmp, "w", newline="\n") as f:
            f.write(text)
    return Path(path)
