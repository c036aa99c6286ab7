"""Bad input at the command line: one line naming the problem, a failing status, no output."""
import os
import subprocess
import sys

from snippass import kit
from snippass.errors import NoKitError, StageError, cli_error


def _build(*args, env=None, build_dir=None):
    e = dict(os.environ, **(env or {}))
    e["SNIPPASS_BUILD"] = str(build_dir)
    return subprocess.run([sys.executable, "-m", "snippass.build", *args], capture_output=True, text=True,
                          cwd=kit.REPO, env=e)


def test_missing_kit_is_nokit(tmp_path):
    # what an earlier good build left must not look current after a failed one
    stale = [tmp_path / "b" / "views" / "snippass.lef", tmp_path / "b" / "figures.json",
             tmp_path / "b" / "gds" / "snippass.gds"]
    for f in stale:
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text("old\n")
    p = _build(env={"PDK_ROOT": str(tmp_path / "nowhere")}, build_dir=tmp_path / "b")
    assert p.returncode != 0
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "nokit" in lines[0], p.stderr
    assert not any(f.exists() for f in stale), [str(f) for f in stale if f.exists()]


def test_unknown_cell_is_one_line(tmp_path):
    p = _build("leap_nosuch_9", build_dir=tmp_path / "b")
    assert p.returncode != 0
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "unknown cell" in lines[0] and "leap_nosuch_9" in lines[0], p.stderr


def test_cli_error_is_one_line_and_status_2(capsys):
    assert cli_error(StageError("leap_xor2_1 typ: vector 01: node n0 high")) == 2
    assert cli_error(NoKitError("PDK_ROOT is not set"), tool="xyz") == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err == "snippass: leap_xor2_1 typ: vector 01: node n0 high\nxyz: nokit: PDK_ROOT is not set\n"
