"""Bad input at the command line: one line naming the problem, a failing status, and the last good
output left as it was."""
import os
import subprocess
import sys

from snippass import kit
from snippass.errors import NoKitError, StageError, cli_error

from test_build import LAST_GOOD, hashes


def _build(*args, env=None, build_dir=None):
    e = dict(os.environ, **(env or {}))
    e["SNIPPASS_BUILD"] = str(build_dir)
    return subprocess.run([sys.executable, "-m", "snippass.build", *args], capture_output=True, text=True,
                          cwd=kit.REPO, env=e)


def test_missing_kit_is_nokit_and_keeps_last_good(tmp_path):
    """A flow points at the last good outputs: a build that cannot start leaves them, and lib/,
    byte-identical."""
    b = tmp_path / "b"
    for rel, data in LAST_GOOD.items():
        (b / rel).parent.mkdir(parents=True, exist_ok=True)
        (b / rel).write_bytes(data)
    lib_before = hashes(kit.LIB)
    p = _build("--install", env={"PDK_ROOT": str(tmp_path / "nokit")}, build_dir=b)
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("snippass: nokit: ") and str(tmp_path / "nokit") in lines[0], p.stderr
    assert {str(f.relative_to(b)): f.read_bytes() for f in b.rglob("*") if f.is_file()} == LAST_GOOD
    assert hashes(kit.LIB) == lib_before


def test_schematic_missing_kit_keeps_last_good(tmp_path):
    last_good = {"schematic/figures.json": b'{"last": "good"}\n', "schematic/logic.md": b"last good\n"}
    b = tmp_path / "b"
    for rel, data in last_good.items():
        (b / rel).parent.mkdir(parents=True, exist_ok=True)
        (b / rel).write_bytes(data)
    docs = (kit.REPO / "docs" / "logic.md").read_bytes()
    p = subprocess.run([sys.executable, "-m", "snippass.schematic", "--install"], capture_output=True, text=True,
                       cwd=kit.REPO, env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"), SNIPPASS_BUILD=str(b)))
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("snippass: nokit: "), p.stderr
    assert {str(f.relative_to(b)): f.read_bytes() for f in b.rglob("*") if f.is_file()} == last_good
    assert (kit.REPO / "docs" / "logic.md").read_bytes() == docs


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
