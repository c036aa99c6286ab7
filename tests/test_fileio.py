"""Atomic writes: the new file has a plain file's mode (the umask's), and a failed write leaves
the old content and no temporary file."""
import os

import pytest

from snippass.fileio import atomic_path, write_text


def test_written_file_has_the_umask_mode(tmp_path):
    umask = os.umask(0)
    os.umask(umask)
    p = write_text(tmp_path / "a.txt", "x\n")
    assert p.stat().st_mode & 0o777 == 0o666 & ~umask


def test_failed_write_keeps_the_old_file(tmp_path):
    p = write_text(tmp_path / "a.txt", "old\n")
    with pytest.raises(RuntimeError):
        with atomic_path(p) as tmp:
            tmp.write_text("half")
            raise RuntimeError("stage failed")
    assert p.read_text() == "old\n" and sorted(x.name for x in tmp_path.iterdir()) == ["a.txt"]
