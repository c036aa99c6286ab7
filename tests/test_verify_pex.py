"""Extracted netlists in one canonical capacitor order, whatever order Magic wrote."""
import pytest

from snippass.errors import StageError
from snippass.verify.pex import sort_capacitors

HEAD = ".subckt c X A VDD VSS\nX0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"


def test_two_magic_orders_give_the_same_file(tmp_path):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text(HEAD + "C0 X A 0.1f\nC1 VDD X 0.2f\nC2 A VSS 0.3f\n.ends\n")
    b.write_text(HEAD + "C0 VSS A 0.3f\nC1 A X 0.1f\nC2 X VDD 0.2f\n.ends\n")
    assert sort_capacitors(a).read_text() == sort_capacitors(b).read_text()
    assert a.read_text().splitlines()[2:] == ["C0 A VSS 0.3f", "C1 A X 0.1f", "C2 VDD X 0.2f", ".ends"]


def test_a_malformed_capacitor_line_is_an_error(tmp_path):
    a = tmp_path / "a.spice"
    a.write_text(HEAD + "C0 X A\n.ends\n")
    with pytest.raises(StageError, match="capacitor line"):
        sort_capacitors(a)
