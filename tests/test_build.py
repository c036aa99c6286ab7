"""The build driver: a build that stops (a failed stage, Ctrl-C) leaves the last good outputs and
lib/ byte-identical; a passed one publishes them; one progress line per stage; the figures the
gap list reads."""
import hashlib
import json
import re
import shutil

import pytest

from snippass import build, kit, schematic
from snippass.errors import StageError
from snippass.layout import place, route

# What an earlier good build left: a flow points at these.
LAST_GOOD = {"gds/snippass.gds": b"last good gds\n", "views/snippass.lef": b"last good lef\n",
             "views/datasheets/leap_xor2_1.md": b"last good datasheet\n", "figures.json": b'{"last": "good"}\n'}


def hashes(root) -> dict[str, str]:
    return {str(f.relative_to(root)): hashlib.sha256(f.read_bytes()).hexdigest()
            for f in sorted(root.rglob("*")) if f.is_file()}


@pytest.fixture
def last_good(tmp_path, monkeypatch):
    """kit.BUILD at a tmp folder holding last-good outputs, kit.LIB at a tmp copy of lib/;
    returns (build folder, lib folder, their hashes before the run)."""
    b, lib = tmp_path / "build", tmp_path / "lib"
    for rel, data in LAST_GOOD.items():
        (b / rel).parent.mkdir(parents=True, exist_ok=True)
        (b / rel).write_bytes(data)
    shutil.copytree(kit.LIB, lib)
    monkeypatch.setattr(kit, "BUILD", b)
    monkeypatch.setattr(kit, "LIB", lib)
    return b, lib, (hashes(b), hashes(lib))


def assert_kept(b, lib, before) -> None:
    outputs = {rel: h for rel, h in hashes(b).items() if rel in LAST_GOOD}
    assert outputs == before[0], "last good outputs changed"
    assert hashes(lib) == before[1], "lib/ changed"
    assert not build.staging_dir().exists()
    assert sorted(p.name for p in (b / "views").iterdir()) == ["datasheets", "snippass.lef"]
    assert not (b / "views.old").exists()


def test_lvs_mismatch_midway_keeps_last_good(last_good, monkeypatch, capsys):
    """Real netlist, layout, DRC and LVS; the CDL loses its keeper PMOS, so the kit LVS finds a
    real mismatch: one line, exit 2, nothing published."""
    b, lib, before = last_good
    real = build.stage_netlist

    def keeper_lost(spec):
        nl, cdl, spice = real(spec)
        keeper = next(d.name for d in nl.devices if d.role == "keeper")
        cdl.write_text("".join(ln for ln in cdl.read_text().splitlines(True) if not ln.startswith(keeper + " ")))
        return nl, cdl, spice

    monkeypatch.setattr(build, "stage_netlist", keeper_lost)
    assert build.main(["--install"]) == 2
    out, err = capsys.readouterr()
    assert len(err.splitlines()) == 1 and "LVS leap_xor2_1: MISMATCH" in err, err
    assert_kept(b, lib, before)
    # progress: one line per stage as it ends, its figure and wall time
    lines = out.splitlines()
    for want in (r"leap_xor2_1 netlist: 11 transistors \(\d+ s\)",
                 r"leap_xor2_1 layout: \d+ sites \(bound 9\), [\d.]+ um, Metal2 [\d.]+ um2 \(\d+ s\)",
                 r"leap_xor2_1 lvs: MISMATCH \(\d+ s\)"):
        assert any(re.fullmatch(want, ln) for ln in lines), (want, out)
    assert not any(ln.startswith("leap_xor2_1 pex") for ln in lines), out


def test_interrupt_keeps_last_good(last_good, monkeypatch, capsys):
    """Ctrl-C in a stage after the netlist stage: exit 130, one line, nothing published."""
    b, lib, before = last_good

    def interrupted(*args, **kw):
        raise KeyboardInterrupt

    monkeypatch.setattr(build, "layout_cell", interrupted)
    assert build.main(["--install"]) == 130
    out, err = capsys.readouterr()
    assert err == "snippass: interrupted; the last good outputs are kept\n", err
    assert "leap_xor2_1 netlist: 11 transistors" in out
    assert_kept(b, lib, before)


@pytest.mark.parametrize("failure", [StageError("abutment DRC abutment: 1 errors"), KeyboardInterrupt()])
def test_library_stage_failure_keeps_last_good(last_good, monkeypatch, capsys, failure):
    """A failure in the library stage after its GDS was written to the staging folder."""
    b, lib, before = last_good
    monkeypatch.setattr(build, "build", lambda cells: [])
    staged_gds = []

    def abutment_fails(gds, names, out):
        staged_gds.append(gds.read_bytes())  # the new library GDS exists, but only staged
        raise failure

    monkeypatch.setattr(build.abut, "abutment_gds", abutment_fails)
    assert build.main(["--install"]) == (130 if isinstance(failure, KeyboardInterrupt) else 2)
    _, err = capsys.readouterr()
    assert len(err.splitlines()) == 1, err
    assert staged_gds and staged_gds[0] != LAST_GOOD["gds/snippass.gds"]
    assert_kept(b, lib, before)


def test_publish_swaps_outputs_in_and_installs(last_good):
    """A passed build: the staged outputs replace the last good ones and the views go to lib/."""
    b, lib, _ = last_good
    staged = build.staging_dir()
    new = {"gds/snippass.gds": b"new gds\n", "views/snippass.lef": b"new lef\n",
           "views/snippass.cdl": b"new cdl\n", "figures.json": b"{}\n"}
    for rel, data in new.items():
        (staged / rel).parent.mkdir(parents=True, exist_ok=True)
        (staged / rel).write_bytes(data)
    done = build.publish(staged, install_lib=True)
    assert done == [build.library_gds(), build.views_dir(), build.figures_json(), lib]
    assert {rel: (b / rel).read_bytes() for rel in new} == new
    assert sorted(p.name for p in build.views_dir().iterdir()) == ["snippass.cdl", "snippass.lef"]
    assert (lib / "snippass.lef").read_bytes() == b"new lef\n" and (lib / "snippass.cdl").read_bytes() == b"new cdl\n"
    assert not staged.exists() and not (b / "views.old").exists()
    assert not [p for p in lib.rglob("*.tmp")]


def test_figures_name_signoff_and_engines(figures):
    for name, f in figures["cells"].items():
        assert f["drc_items"] == 0 and f["lvs"] == "match", name
        assert (f["placer"], f["router"]) == (place.ENGINE, route.ENGINE), name
        layout = json.loads((kit.BUILD / "layout" / name / "layout.json").read_text())
        assert (layout["placer"], layout["router"]) == (place.ENGINE, route.ENGINE), name


# The schematic check keeps build/schematic/figures.json, logic.md and docs/logic.md likewise.
SCHEMATIC_LAST_GOOD = {"schematic/figures.json": b'{"last": "good"}\n', "schematic/logic.md": b"last good\n"}


@pytest.fixture
def schematic_last_good(tmp_path, monkeypatch):
    b = tmp_path / "build"
    for rel, data in SCHEMATIC_LAST_GOOD.items():
        (b / rel).parent.mkdir(parents=True, exist_ok=True)
        (b / rel).write_bytes(data)
    monkeypatch.setattr(kit, "BUILD", b)
    docs = kit.REPO / "docs" / "logic.md"
    return b, docs, docs.read_bytes()


def test_schematic_failure_midway_keeps_last_good(schematic_last_good, monkeypatch, capsys):
    """The first spec checked for real, the second fails: one line, exit 2, nothing replaced."""
    b, docs, docs_before = schematic_last_good
    real = schematic.check_cell

    def second_fails(spec, run_dir):
        if spec.name == "leap_xnor2_1":
            raise StageError("leap_xnor2_1 typ: planted failure")
        return real(spec, run_dir)

    monkeypatch.setattr(schematic, "check_cell", second_fails)
    assert schematic.main(["leap_xor2_1", "leap_xnor2_1", "--install"]) == 2
    out, err = capsys.readouterr()
    assert err == "snippass: leap_xnor2_1 typ: planted failure\n", err
    assert {rel: (b / rel).read_bytes() for rel in SCHEMATIC_LAST_GOOD} == SCHEMATIC_LAST_GOOD
    assert docs.read_bytes() == docs_before
    for corner in ("typ", "slow"):
        want = (rf"leap_xor2_1 {corner}: worst vector \d+\.\d pW \(kit \d+\.\d pW, x\d+\.\d\d\), "
                rf"worst arc \d+\.\d{{3}} ns \(kit \d+\.\d{{3}} ns, x\d+\.\d\d\) \(\d+ s\)")
        assert any(re.fullmatch(want, ln) for ln in out.splitlines()), (want, out)


def test_schematic_interrupt_keeps_last_good(schematic_last_good, monkeypatch, capsys):
    b, docs, docs_before = schematic_last_good

    def interrupted(spec, run_dir):
        raise KeyboardInterrupt

    monkeypatch.setattr(schematic, "check_cell", interrupted)
    assert schematic.main(["--install"]) == 130
    _, err = capsys.readouterr()
    assert err == "snippass: interrupted; the last good outputs are kept\n", err
    assert {rel: (b / rel).read_bytes() for rel in SCHEMATIC_LAST_GOOD} == SCHEMATIC_LAST_GOOD
    assert docs.read_bytes() == docs_before
