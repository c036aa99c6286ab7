"""Sizing study helpers that need no simulator: the design grids, the leakage gate, the summary
and the command's errors; and the choices it made are what the cells are built with."""
import pytest

from snippass import sizing_study
from snippass.logic.sizes import CELL_DESIGNS, DEFAULTS, REGENERATORS, check_design, design_of
from snippass.logic.spec import load_spec, spec_names


@pytest.mark.parametrize("regen", sorted(sizing_study.GRIDS))
def test_every_grid_design_is_valid_and_named_once(regen):
    designs = sizing_study.designs(regen)
    n = 1
    for group in sizing_study.GRIDS[regen].values():
        n *= len(group)
    assert len(designs) == n
    family = REGENERATORS[regen][0]
    for name, d in designs.items():
        check_design(d, family, name)  # roles exactly the regenerator's, sizes in LIMITS
        assert name.startswith(regen[:3] + "_")
    # every option of every group is used, so the grid is what the names say
    for group in sizing_study.GRIDS[regen].values():
        for opt in group:
            assert any(f"_{opt}_" in f"{name}_" for name in designs), opt


def test_every_spec_has_a_scanned_design():
    """A cell in cells/ is built with its own scanned design, and that design is on its grid."""
    for name in spec_names():
        spec = load_spec(name)
        assert name in CELL_DESIGNS, f"{name}: no scanned design (python -m snippass.sizing_study {name})"
        d = design_of(name, spec.family, spec.drive)
        assert d in sizing_study.designs(d.regenerator).values(), name
    assert set(CELL_DESIGNS) <= set(spec_names())
    assert DEFAULTS[("leap", 1)].regenerator == "inverter" and DEFAULTS[("cpl", 1)].regenerator == "cross"


@pytest.mark.parametrize("argv,words", [
    (["nosuch"], "unknown cell 'nosuch'"),
    (["cpl_xor2_1", "--regenerator", "inverter"], "regenerator 'inverter' is not one of family cpl's (cross)"),
    (["leap_xor2_1", "--regenerator", "latch"], "regenerator 'latch' is not one of family leap's"),
])
def test_bad_arguments_are_one_line(argv, words, capsys):
    assert sizing_study.main(argv) == 2
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("snippass: ") and words in err and err.count("\n") == 1


KIT_PW = {"typ": [120.0, 185.9], "slow": [1236.1, 900.0]}


@pytest.mark.parametrize("typ, slow, stall, ok", [
    (185.9, 1236.1, [], True),          # exactly the kit's worst vector at both corners
    (185.91, 1236.1, [], False),        # just past at typ
    (185.9, 1236.11, [], False),        # just past at slow
    (100.0, 500.0, ["vector 00: node n0 high at 1.0 V"], False),  # a stalled root never fits
])
def test_leakage_gate_each_side(typ, slow, stall, ok):
    ours = {"typ": [50.0, typ], "slow": [slow, 400.0]}  # the worst vector decides
    assert sizing_study.fits(ours, KIT_PW, stall) is ok


def test_a_failed_bench_is_shown_as_skipped():
    d = sizing_study.designs("cross")
    rows = [{"name": n, "design": d[n], "leak": {"typ": [100.0], "slow": [500.0]}, "fits": True,
             "arc": {}, "func": {}} for n in sorted(d)[:2]]
    rows[1]["error"] = "cpl_xor2_1 arc A->X: output at 0.600 V, not settled to 1 after the edge"
    res = {"cell": "cpl_xor2_1", "kit": "sg13g2_xor2_1", "limit": {"typ": 185.9, "slow": 1236.1},
           "kit_arc": {c: {"ns": 0.352, "where": "A->X (B=0) rise"} for c in ("typ", "slow")},
           "rows": rows, "ranked": [], "chosen": None}
    lines = sizing_study.summary_lines(res)
    skipped = [x for x in lines if x.startswith("skipped: ")]
    assert skipped == [f"skipped: {rows[1]['name']}: {rows[1]['error']}"]
    del rows[1]["error"]
    assert not any(x.startswith("skipped") for x in sizing_study.summary_lines(res))
