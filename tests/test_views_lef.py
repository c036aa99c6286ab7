"""LEF view: kit cells through write_lef must give the kit's own pin areas; check_lef catches damage."""
from pathlib import Path

import klayout.db as db
import pytest

from snippass import kit
from snippass.errors import SpecError
from snippass.views.lef import _rect_region, check_lef, rail_problems, read_lef_macros, write_lef

RAILS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
KIT_DIRS = {
    "sg13g2_inv_1": {"A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"), **RAILS},
    "sg13g2_xor2_1": {"A": ("INPUT", "SIGNAL"), "B": ("INPUT", "SIGNAL"),
                      "X": ("OUTPUT", "SIGNAL"), **RAILS},
}


def _kit_lef() -> Path:
    return kit.kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")


def _kit_cells_gds(tmp_path: Path) -> Path:
    """The two kit cells, read from the kit at run time, into a tmp GDS (never into the repo)."""
    src = db.Layout()
    src.read(str(kit.stdcell_gds()))
    out = db.Layout()
    out.dbu = src.dbu
    for name in KIT_DIRS:
        c = out.create_cell(name)
        c.copy_tree(src.cell(name))
    p = tmp_path / "kit_cells.gds"
    out.write(str(p))
    return p


@pytest.fixture
def ours(tmp_path):
    gds = _kit_cells_gds(tmp_path)
    lef = write_lef(gds, list(KIT_DIRS), tmp_path / "out.lef", KIT_DIRS)
    return gds, lef


def test_kit_cells_match_kit_lef(ours):
    _, lef = ours
    mine = read_lef_macros(lef)
    theirs = read_lef_macros(_kit_lef())
    for name in KIT_DIRS:
        a, b = mine[name], theirs[name]
        assert a.size_um == b.size_um
        assert sorted(a.pins) == sorted(b.pins)
        for pin in a.pins:
            assert a.pin_dir[pin] == b.pin_dir[pin]
            assert a.pin_use[pin] == b.pin_use[pin]
            xor = _rect_region(a.pins[pin]["Metal1"]) ^ _rect_region(b.pins[pin]["Metal1"])
            assert xor.is_empty(), f"{name}.{pin} pin area differs from kit LEF"
        xor = _rect_region(a.obs.get("Metal1", [])) ^ _rect_region(b.obs.get("Metal1", []))
        assert xor.is_empty(), f"{name} OBS differs from kit LEF"


def test_check_lef_passes_on_our_output(ours):
    gds, lef = ours
    assert check_lef(lef, gds) == []


# sg13g2_sdfbbp_1 has its D pin on Metal2 (10/2); our cells keep pins on Metal1 8/2 only.
METAL2_PIN_CELLS = {"sg13g2_sdfbbp_1"}


def test_whole_kit_library_round_trip(tmp_path):
    """Every Metal1-pin kit cell: our LEF has the kit LEF's pin and OBS areas, and the kit's
    own LEF passes check_lef (no false alarms)."""
    kit_lef = read_lef_macros(_kit_lef())
    names = sorted(set(kit_lef) - METAL2_PIN_CELLS)
    assert len(names) > 80
    problems = check_lef(_kit_lef(), kit.stdcell_gds())
    assert problems == ["sg13g2_sdfbbp_1: LEF pin D has no labelled pin shape in GDS"]
    dirs = {n: {p: (kit_lef[n].pin_dir[p], kit_lef[n].pin_use[p]) for p in kit_lef[n].pins}
            for n in names}
    mine = read_lef_macros(write_lef(kit.stdcell_gds(), names, tmp_path / "all.lef", dirs))
    for n in names:
        a, b = mine[n], kit_lef[n]
        assert a.size_um == b.size_um, n
        for pin in b.pins:
            xor = _rect_region(a.pins[pin]["Metal1"]) ^ _rect_region(b.pins[pin]["Metal1"])
            assert xor.is_empty(), f"{n}.{pin}"
        for layer in ("Metal1", "Via1", "Metal2"):
            xor = _rect_region(a.obs.get(layer, [])) ^ _rect_region(b.obs.get(layer, []))
            assert xor.is_empty(), f"{n} OBS {layer}"


def test_write_lef_is_deterministic(ours, tmp_path):
    gds, lef = ours
    again = write_lef(gds, list(reversed(list(KIT_DIRS))), tmp_path / "again.lef", KIT_DIRS)
    assert lef.read_bytes() == again.read_bytes()


def _damage(lef: Path, out: Path, old: str, new: str) -> Path:
    text = lef.read_text()
    assert text.count(old) == 1
    out.write_text(text.replace(old, new))
    return out


def test_check_lef_catches_moved_pin(ours, tmp_path):
    gds, lef = ours
    # move the A pin of the inverter 0.5 um to the right, off its Metal1
    bad = _damage(lef, tmp_path / "moved.lef", "RECT 0.31 1.52 0.625 1.85 ;",
                  "RECT 0.81 1.52 1.125 1.85 ;")
    problems = check_lef(bad, gds)
    assert any("sg13g2_inv_1.A: RECT" in p and "not on Metal1 of net A" in p for p in problems)
    assert any("sg13g2_inv_1.A: 8/2 pin shape not covered" in p for p in problems)


def test_check_lef_catches_size_and_missing_pin(ours, tmp_path):
    gds, lef = ours
    bad = _damage(lef, tmp_path / "size.lef", "SIZE 3.84 BY 3.78", "SIZE 4.32 BY 3.78")
    assert any("sg13g2_xor2_1: SIZE" in p for p in check_lef(bad, gds))
    text = lef.read_text()
    start = text.index("  PIN B\n")
    end = text.index("  END B\n") + len("  END B\n")
    (tmp_path / "nopin.lef").write_text(text[:start] + text[end:])
    assert "sg13g2_xor2_1: pin B in GDS is missing from LEF" in check_lef(tmp_path / "nopin.lef", gds)


def test_write_lef_rejects_bad_pin_dirs(ours, tmp_path):
    gds, _ = ours
    dirs = {"sg13g2_inv_1": {"A": ("INPUT", "SIGNAL"), **RAILS}}
    with pytest.raises(SpecError, match="no direction for \\['Y'\\]"):
        write_lef(gds, ["sg13g2_inv_1"], tmp_path / "x.lef", dirs)
    assert not (tmp_path / "x.lef").exists()


# ---- rails: USE POWER/GROUND and SHAPE ABUTMENT on VDD and VSS of every macro -------------

def test_kit_lef_rails_pass():
    """The convention is the kit's: every one of its macros passes rail_problems."""
    assert len(read_lef_macros(_kit_lef())) > 80
    assert rail_problems(_kit_lef()) == []


def test_committed_lef_rails():
    """lib/snippass.lef itself (not only its equality with the regenerated file)."""
    assert read_lef_macros(kit.LIB / "snippass.lef")
    assert rail_problems(kit.LIB / "snippass.lef") == []


def test_our_writer_gives_kit_rails(ours):
    _, lef = ours
    assert rail_problems(lef) == []


def _rail_block(text: str, pin: str) -> tuple[int, int]:
    """Start and end of the first macro's PIN block of a rail."""
    start = text.index(f"  PIN {pin}\n")
    return start, text.index(f"  END {pin}\n", start)


@pytest.fixture
def committed_lef() -> tuple[str, str]:
    """lib/snippass.lef's text and its first macro's name, to damage copies of."""
    return (kit.LIB / "snippass.lef").read_text(), next(iter(read_lef_macros(kit.LIB / "snippass.lef")))


def test_rail_without_abutment_fails(tmp_path, committed_lef):
    text, cell = committed_lef
    for pin in ("VDD", "VSS"):
        start, end = _rail_block(text, pin)
        block = text[start:end]
        assert block.count("    SHAPE ABUTMENT ;\n") == 1
        bad = tmp_path / f"no_abutment_{pin}.lef"
        bad.write_text(text[:start] + block.replace("    SHAPE ABUTMENT ;\n", "") + text[end:])
        assert rail_problems(bad) == [f"{cell}.{pin}: SHAPE None, expected ABUTMENT"]


def test_rail_uses_swapped_fail(tmp_path, committed_lef):
    text, cell = committed_lef
    (vs, ve), (gs, ge) = _rail_block(text, "VDD"), _rail_block(text, "VSS")
    assert ve < gs  # VDD's block comes before VSS's
    vdd, vss = text[vs:ve], text[gs:ge]
    assert "USE POWER ;" in vdd and "USE GROUND ;" in vss
    bad = tmp_path / "swapped.lef"
    bad.write_text(text[:vs] + vdd.replace("USE POWER ;", "USE GROUND ;") + text[ve:gs]
                   + vss.replace("USE GROUND ;", "USE POWER ;") + text[ge:])
    assert rail_problems(bad) == [f"{cell}.VDD: USE GROUND, expected POWER",
                                  f"{cell}.VSS: USE POWER, expected GROUND"]


def test_rail_use_on_a_signal_pin_or_a_missing_rail_fails(tmp_path, committed_lef):
    text, cell = committed_lef
    bad = tmp_path / "signal_power.lef"
    bad.write_text(text.replace("USE SIGNAL ;", "USE POWER ;", 1))
    first = text[text.index("USE SIGNAL ;") - 200:text.index("USE SIGNAL ;")].rsplit("PIN ", 1)[1].split()[0]
    assert rail_problems(bad) == [f"{cell}.{first}: USE POWER on a pin that is not a rail"]
    start, end = _rail_block(text, "VSS")
    (tmp_path / "no_vss.lef").write_text(text[:start] + text[end + len("  END VSS\n"):])
    assert rail_problems(tmp_path / "no_vss.lef") == [f"{cell}: no VSS pin"]
    (tmp_path / "empty.lef").write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    assert rail_problems(tmp_path / "empty.lef") == ["empty.lef: no MACRO"]


def test_pin_dirs_of_declared_pins_keeps_the_order():
    from snippass.logic.spec import declared_pins, load_spec
    from snippass.views.lef import pin_dirs_of
    got = pin_dirs_of(declared_pins(load_spec("leap_xnor2_1")))
    assert list(got.items()) == [("Y", ("OUTPUT", "SIGNAL")), ("A", ("INPUT", "SIGNAL")), ("B", ("INPUT", "SIGNAL")),
                                 ("VDD", ("INOUT", "POWER")), ("VSS", ("INOUT", "GROUND"))]
