"""The kit's Liberty read at run time (verify/kit_liberty.py): which kit arc a datasheet point
is set beside."""
import pytest

from snippass.errors import StageError
from snippass.verify.kit_liberty import arc_table, kit_cell_group, kit_table_value


def test_a_pin_stated_once_for_every_state_gives_that_arc():
    """sg13g2_mux2_1 states A0->X once, without `when`: any state of A1 and S reads that arc."""
    group = kit_cell_group("sg13g2_mux2_1", "typ")
    once = arc_table(group, "X", "A0", "", "cell_rise")
    slew, load = once[0][2], once[1][2]  # an index point of the kit's tables
    assert arc_table(group, "X", "A0", "!A1&!S", "cell_rise") == once
    assert kit_table_value("sg13g2_mux2_1", "typ", "A0", "X", "!A1&!S", "cell_fall", slew, load) == \
        kit_table_value("sg13g2_mux2_1", "typ", "A0", "X", "", "cell_fall", slew, load)


def test_a_pin_stated_per_state_gives_only_those_states():
    """S->X is stated per state of A0 and A1 (and once more without `when`): a state it does not
    state is an error, never the unconditioned arc; a stated one is read as written."""
    group = kit_cell_group("sg13g2_mux2_1", "typ")
    with pytest.raises(StageError, match="no arc S->X when '!A0&!A1'"):
        arc_table(group, "X", "S", "!A0&!A1", "cell_rise")
    assert arc_table(group, "X", "S", "(!A0 * A1)", "cell_rise") != arc_table(group, "X", "S", "(A0 * !A1)", "cell_rise")


def test_no_such_pin_is_an_error():
    with pytest.raises(StageError, match="no arc B->X"):
        arc_table(kit_cell_group("sg13g2_mux2_1", "typ"), "X", "B", "", "cell_rise")
