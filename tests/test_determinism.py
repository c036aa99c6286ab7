"""A second build from source, in its own folder, gives byte-identical GDS, LEF and Liberty."""
import os
import subprocess
import sys

from snippass import build, kit


def test_second_build_is_byte_identical(tmp_path):
    env = dict(os.environ, SNIPPASS_BUILD=str(tmp_path / "again"))
    p = subprocess.run([sys.executable, "-m", "snippass.build"], cwd=kit.REPO, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    again = tmp_path / "again"
    files = ["views/snippass.lef", "views/snippass.cdl", "gds/snippass.gds"]
    files += [f"views/{build.lib_file(c)}" for c in build.CORNERS]
    for f in files:
        assert (again / f).read_bytes() == (kit.BUILD / f).read_bytes(), f
