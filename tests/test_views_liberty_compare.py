"""Committed-vs-regenerated Liberty comparison at its tolerances: each kind of figure just
inside and just past its relative and its absolute limit, both ways."""
import dataclasses

import pytest

from snippass.views import liberty as lb
from snippass.views import liberty_compare as lc

from liberty_data import made_up_timing


def _with(t, *, table=None, value=None, cap=None, leak=None):
    """A copy of the made-up timing with one figure set: a table entry [0][0] of the first arc
    (A->X when !B), A's rise capacitance, or the leakage of vector 00."""
    arcs = list(t.arcs)
    if table:
        tables = dict(arcs[0].tables)
        rows = [list(r) for r in tables[table]]
        rows[0][0] = value
        tables[table] = tuple(tuple(r) for r in rows)
        arcs[0] = dataclasses.replace(arcs[0], tables=tables)
    caps = dict(t.pin_cap_pf)
    if cap is not None:
        caps["A"] = (cap, caps["A"][1])
    leakage = dict(t.leakage_pw)
    if leak is not None:
        leakage[(0, 0)] = leak
    return dataclasses.replace(t, arcs=tuple(arcs), pin_cap_pf=caps, leakage_pw=leakage)


def _compare(tmp_path, a, b) -> list[str]:
    pa = lb.write_liberty([a], "typ", tmp_path / "a.lib", max_cap_pf={"leap_xor2_1": {"X": 0.2}})
    pb = lb.write_liberty([b], "typ", tmp_path / "b.lib", max_cap_pf={"leap_xor2_1": {"X": 0.2}})
    return lc.compare_liberty(pa, pb)


# (what, base, other, passes): REL = 1 % of the larger value, or the absolute limit when larger
CASES = [
    # delay 1 ns: 1 % governs (10 ps > 0.5 ps)
    ("cell_rise", 1.0, 1.0101, True), ("cell_rise", 1.0, 1.0102, False),
    ("cell_rise", 1.0, 0.9901, True), ("cell_rise", 1.0, 0.9899, False),
    # delay 10 ps: 0.5 ps governs (1 % = 0.1 ps)
    ("cell_rise", 0.01, 0.0104, True), ("cell_rise", 0.01, 0.0106, False),
    ("cell_rise", 0.01, 0.0096, True), ("cell_rise", 0.01, 0.0094, False),
    # transitions as delays
    ("fall_transition", 1.0, 1.0102, False), ("fall_transition", 0.01, 0.0094, False),
    # internal energy 0.01 pJ: 1 % governs; 0.1 fJ: 1e-5 pJ governs
    ("rise_power", 0.01, 0.0101, True), ("rise_power", 0.01, 0.01011, False),
    ("rise_power", 0.01, 0.0099, True), ("rise_power", 0.01, 0.00989, False),
    ("fall_power", 0.0001, 0.000109, True), ("fall_power", 0.0001, 0.000111, False),
    ("fall_power", 0.0001, 0.000091, True), ("fall_power", 0.0001, 0.000089, False),
    # pin capacitance 4 fF: 1 % governs; 0.4 fF: 1e-5 pF governs
    ("cap", 0.004, 0.00404, True), ("cap", 0.004, 0.0040405, False),
    ("cap", 0.004, 0.003961, True), ("cap", 0.004, 0.0039595, False),
    ("cap", 0.0004, 0.000409, True), ("cap", 0.0004, 0.000411, False),
    ("cap", 0.0004, 0.000391, True), ("cap", 0.0004, 0.000389, False),
    # leakage: 1 % only, however small
    ("leak", 100.0, 101.0, True), ("leak", 100.0, 101.02, False),
    ("leak", 100.0, 99.0, True), ("leak", 100.0, 98.99, False),
    ("leak", 0.001, 0.00101, True), ("leak", 0.001, 0.001011, False),
]


@pytest.mark.parametrize("what,base,other,passes", CASES)
def test_tolerance_at_its_limit(tmp_path, what, base, other, passes):
    t = made_up_timing("leap_xor2_1")
    if what in ("cap", "leak"):
        a, b = _with(t, **{what: base}), _with(t, **{what: other})
    else:
        a, b = _with(t, table=what, value=base), _with(t, table=what, value=other)
    diff = _compare(tmp_path, a, b)
    assert (diff == []) == passes, diff


def test_max_capacitance_and_area_are_compared(tmp_path):
    t = made_up_timing("leap_xor2_1")
    pa = lb.write_liberty([t], "typ", tmp_path / "a.lib", max_cap_pf={"leap_xor2_1": {"X": 0.2}})
    pb = lb.write_liberty([t], "typ", tmp_path / "b.lib", max_cap_pf={"leap_xor2_1": {"X": 0.21}})
    assert any("max_capacitance" in d for d in lc.compare_liberty(pa, pb))
    info = dataclasses.replace(t.info, area_um2=10.2)
    pc = lb.write_liberty([dataclasses.replace(t, info=info)], "typ", tmp_path / "c.lib",
                          max_cap_pf={"leap_xor2_1": {"X": 0.2}})
    assert any("area" in d for d in lc.compare_liberty(pa, pc))


def _without_first(text: str, group: str) -> str:
    """The Liberty text without the first group opening with `group` (braces matched)."""
    start = text.index(group)
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            return text[:text.rindex("\n", 0, start) + 1] + text[i + 1:]


def test_what_only_one_side_has_is_a_difference(tmp_path):
    """A leakage state, an internal_power group or a pin gained or lost is a difference
    whichever file has it."""
    t = made_up_timing("leap_xor2_1")
    full = lb.write_liberty([t], "typ", tmp_path / "full.lib")
    text = full.read_text()
    for group, key in (("leakage_power () {", "leakage_power when"),
                       ("internal_power () {", "internal_power")):
        less = tmp_path / "less.lib"
        less.write_text(_without_first(text, group))
        for a, b in ((less, full), (full, less)):
            diff = lc.compare_liberty(a, b)
            assert any(key in d and "only in" in d for d in diff), (key, diff)
    renamed = tmp_path / "renamed.lib"
    renamed.write_text(text.replace("pin (B)", "pin (C)"))
    diff = lc.compare_liberty(full, renamed)
    assert any("pin B: only in" in d for d in diff) and any("pin C: only in" in d for d in diff), diff
