"""Sizing study helpers that need no simulator: candidate tables and resized netlists."""
import pytest

from snippass.errors import SpecError
from snippass.logic import sizing_study
from snippass.logic.netlist import ROLES, SIZES, size_problem
from snippass.logic.spec import load_spec


def test_candidates_are_complete_and_in_limits():
    for name, sizes in sizing_study.CANDIDATES.items():
        assert sorted(sizes) == sorted(ROLES), name
        for role, (w, l) in sizes.items():
            assert size_problem(role, w, l) == "", (name, role)
    # the shipped sizes are one of the studied candidates
    assert SIZES[("leap", 1)] in sizing_study.CANDIDATES.values()


def test_sized_netlist_resizes_by_role():
    spec = load_spec("leap_xor2_1")
    sizes = sizing_study.CANDIDATES["orig"]
    nl = sizing_study.sized_netlist(spec, sizes)
    assert all((d.w_um, d.l_um) == sizes[d.role] for d in nl.devices)
    with pytest.raises(SpecError, match="w=0.25"):
        sizing_study.sized_netlist(spec, dict(sizes, keeper=(0.25, 0.13)))
    with pytest.raises(SpecError, match="w=0.8"):
        sizing_study.sized_netlist(spec, dict(sizes, out_inv_n=(0.80, 0.13)))
    with pytest.raises(SpecError, match="need"):
        sizing_study.sized_netlist(spec, {"pass": (0.74, 0.13)})


@pytest.mark.parametrize("argv,words", [(["nosuch"], "unknown candidates ['nosuch']"),
                                        (["--cell", "nosuch"], "no kit reference cell for nosuch")])
def test_bad_arguments_are_one_line(argv, words, capsys):
    assert sizing_study.main(argv) == 2
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("snippass: ") and words in err and err.count("\n") == 1
