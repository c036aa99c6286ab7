"""XOR against the kit: a renamed (or flipped) kit cell is caught, a drawn cell is not."""
import klayout.db as db
import pytest

from snippass import kit
from snippass.errors import UnknownCellError
from snippass.verify.xor_kit import xor_against_kit


def _copy_kit_cell(kit_name: str, new_name: str, layout: db.Layout, trans=None) -> None:
    src = db.Layout()
    src.read(str(kit.stdcell_gds()))
    tmp = layout.create_cell(new_name + "_src")
    tmp.copy_tree(src.cell(kit_name))
    top = layout.create_cell(new_name)
    top.insert(db.CellInstArray(tmp.cell_index(), trans or db.Trans()))
    top.flatten(True)


def _drawn_cell(layout: db.Layout, name: str) -> None:
    """A small test cell drawn here: 2 sites, rails, one device's Activ/GatPoly, a Metal1 strap."""
    c = layout.create_cell(name)
    L = {k: layout.layer(*v) for k, v in
         {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "bnd": (189, 4)}.items()}
    c.shapes(L["bnd"]).insert(db.Box(0, 0, 960, 3780))
    c.shapes(L["Metal1"]).insert(db.Box(0, -220, 960, 220))
    c.shapes(L["Metal1"]).insert(db.Box(0, 3560, 960, 4000))
    c.shapes(L["Metal1"]).insert(db.Box(600, 700, 830, 3100))
    c.shapes(L["Activ"]).insert(db.Box(200, 450, 760, 1100))
    c.shapes(L["Activ"]).insert(db.Box(200, 2300, 760, 3300))
    c.shapes(L["GatPoly"]).insert(db.Box(430, 300, 560, 3450))


@pytest.fixture
def gds(tmp_path):
    ly = db.Layout()
    ly.dbu = 0.001
    _copy_kit_cell("sg13g2_xor2_1", "leap_xor2_1", ly)
    # the same kit cell flipped in X and moved back onto its row: still the kit's cell
    _copy_kit_cell("sg13g2_nand2_1", "leap_nand2_1", ly, db.Trans(db.Trans.M0, 0, 3780))
    _drawn_cell(ly, "leap_test_1")
    p = tmp_path / "ours.gds"
    ly.write(str(p))
    return p


def test_copy_is_caught(gds):
    assert xor_against_kit(gds, ["leap_xor2_1"], kit.stdcell_gds()) == [("leap_xor2_1", "sg13g2_xor2_1")]


def test_flipped_copy_is_caught(gds):
    assert xor_against_kit(gds, ["leap_nand2_1"]) == [("leap_nand2_1", "sg13g2_nand2_1")]


def test_drawn_cell_is_not_a_copy(gds):
    assert xor_against_kit(gds, ["leap_test_1"], kit.stdcell_gds()) == []


def test_all_together_sorted(gds):
    assert xor_against_kit(gds, ["leap_test_1", "leap_xor2_1", "leap_nand2_1"]) == [
        ("leap_nand2_1", "sg13g2_nand2_1"), ("leap_xor2_1", "sg13g2_xor2_1")]


def test_unknown_cell(gds):
    with pytest.raises(UnknownCellError, match="leap_nope"):
        xor_against_kit(gds, ["leap_nope"])
