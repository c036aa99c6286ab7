"""Characterisation bench on the LEAP XOR2 schematic: complete, sane, repeatable tables, and
the same bench on the kit's own sg13g2_xor2_1 netlist against the kit's Liberty."""
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from snippass import kit
from snippass.errors import SpecError, StageError
from snippass.logic.spec import load_spec
from snippass.verify import characterise as ch
from snippass.verify import timing
from snippass.verify.kit_liberty import kit_cell_group
from snippass.views import liberty as lb

from liberty_data import made_up_timing

SCH = Path(__file__).parent / "cases" / "leap_xor2_1_sch.spice"
PORTS = ["X", "A", "B", "VDD", "VSS"]
SPEC = load_spec("leap_xor2_1")
AREA_UM2 = 12.7008  # any positive area: the bench does not use it


def info(area=AREA_UM2):
    return timing.info_from_spec(SPEC, area)


@pytest.fixture(scope="module")
def ours():
    rd = kit.run_dir("characterise", "leap_xor2_1_typ")
    t = ch.characterise(SCH, "leap_xor2_1", PORTS, info(), "typ", rd)
    return t, lb.write_liberty([t], "typ", rd / "ours.lib", library_name="snippass_typ_1p20V_25C")


def test_tables_are_complete_and_sane(ours):
    t, _ = ours
    assert len(t.slews_ns) >= 3 and len(t.loads_pf) >= 3
    assert {(a.related_pin, a.when, a.sense) for a in t.arcs} == {
        ("A", "!B", "positive_unate"), ("A", "B", "negative_unate"),
        ("B", "!A", "positive_unate"), ("B", "A", "negative_unate")}
    for a in t.arcs:
        assert set(a.tables) == set(timing.TABLES)
        for name in timing.TIMING_TABLES:
            v = np.array(a.tables[name])
            assert (v > 0).all()
            assert (np.diff(v, axis=1) > 0).all(), (a, name)  # more load, slower
        for name in timing.POWER_TABLES:
            # internal energy: tens of fJ per edge, without the load's share (0.3 pF x 1.2 V^2
            # = 0.432 pJ at the largest load): a load counted or taken twice is far outside
            v = np.array(a.tables[name])
            assert (np.abs(v) < 0.5 * 0.432).all(), (a.related_pin, a.when, name, v)
    for p in ("A", "B"):
        assert 0.002 < t.pin_cap_pf[p][0] < 0.02
    assert set(t.leakage_pw) == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert t.cell_leakage_pw == pytest.approx(sum(t.leakage_pw.values()) / 4)


def test_rerun_is_byte_identical(ours):
    rd = kit.run_dir("characterise", "leap_xor2_1_typ_rerun")
    t = ch.characterise(SCH, "leap_xor2_1", PORTS, info(), "typ", rd)
    path = lb.write_liberty([t], "typ", rd / "again.lib", library_name="snippass_typ_1p20V_25C")
    assert path.read_bytes() == ours[1].read_bytes()


def test_kit_xor_bench_matches_kit_tables():
    """Our bench on the kit's own sg13g2_xor2_1 netlist against the kit's Liberty: delay and
    transition within a few %, internal energy per cycle (rise + fall: the kit splits it
    between the edges its own way) within 20 %, input capacitance within 5 %."""
    rd = kit.run_dir("characterise", "sg13g2_xor2_1_typ")
    t = ch.characterise(kit.stdcell_spice(), "sg13g2_xor2_1", PORTS,
                        dataclasses.replace(info(14.5152), name="sg13g2_xor2_1"), "typ", rd)
    ref = kit_cell_group("sg13g2_xor2_1", "typ").get_group("pin", "X")
    pick = list(ch.INDEX_PICK)

    def kit_group(kind, a):
        return [g for g in ref.get_groups(kind) if str(g["related_pin"]).strip('"') == a.related_pin
                and str(g.get("when", "")).strip('"') == a.when][0]

    def kit_table(kind, a, name):
        return kit_group(kind, a).get_group(name).get_array("values")[pick][:, pick]

    for a in t.arcs:
        for name in timing.TIMING_TABLES:
            ratio = np.array(a.tables[name]) / kit_table("timing", a, name)
            assert abs(ratio.mean() - 1) < 0.04, (a.related_pin, a.when, name, ratio)
            assert (abs(ratio - 1) < 0.16).all(), (a.related_pin, a.when, name, ratio)
        cycle = sum(np.array(a.tables[n]) for n in timing.POWER_TABLES)
        ratio = cycle / sum(kit_table("internal_power", a, n) for n in timing.POWER_TABLES)
        assert abs(ratio.mean() - 1) < 0.10, (a.related_pin, a.when, ratio)
        assert (abs(ratio - 1) < 0.20).all(), (a.related_pin, a.when, ratio)
    # the fast-edge corner of the tables (where the input waveform shape matters least)
    a = [x for x in t.arcs if x.related_pin == "A" and x.when == "!B"][0]
    kit_rise = kit_group("timing", a).get_group("cell_rise").get_array("values")[pick][:, pick]
    assert abs(a.tables["cell_rise"][0][1] / kit_rise[0][1] - 1) < 0.05
    cap = float(kit_cell_group("sg13g2_xor2_1", "typ").get_group("pin", "A")["capacitance"])
    assert t.pin_cap_pf["A"][0] == pytest.approx(cap, rel=0.05)


# ---------------------------------------------------------------- the settle check, at its limit

DC = ((0.1, {"n0": 1.2}), (0.1, {"n0": 0.0}))  # after the rising, then the falling input edge


def _results(v1: float, v2: float, n1: float = 1.2, n2: float = 0.0) -> dict[str, float]:
    r = {n: 0.0 for n in ch.RESULT_NAMES}
    r.update(d1=1e-10, s1=1e-10, d2=1e-10, s2=1e-10, v1=v1, v2=v2, w1_0=n1, w2_0=n2)
    return r


def _point(r, sense="positive_unate", load_pf=0.01):
    return ch.arc_point(r, sense, 1.2, load_pf, (1.0, 1.0), DC, "t")


@pytest.mark.parametrize("v1,v2,ok", [
    (1.2 * 0.99 + 1e-9, 1.2 * 0.01 - 1e-9, True),  # just within 1 % of VDD of each rail
    (1.2 * 0.99 - 1e-6, 0.0, False),               # the high level a little short
    (1.2, 1.2 * 0.01 + 1e-6, False),               # the low level a little short
])
def test_output_settled_at_its_limit(v1, v2, ok):
    if ok:
        assert _point(_results(v1, v2)).cell_rise == pytest.approx(0.1)
    else:
        with pytest.raises(StageError, match="not settled"):
            _point(_results(v1, v2))


@pytest.mark.parametrize("n1,n2,ok", [
    (1.2 - 0.0099, 0.0099, True), (1.2 - 0.0101, 0.0, False), (1.2, 0.0101, False),
    (1.2 + 0.0099, -0.0099, True), (1.2 + 0.0101, 0.0, False), (1.2, -0.0101, False),
])
def test_watched_node_settled_at_its_limit(n1, n2, ok):
    """Each restored root within 10 mV of its DC level, above or below, after each edge."""
    if ok:
        _point(_results(1.2, 0.0, n1, n2))
    else:
        with pytest.raises(StageError, match="node n0 .* not settled"):
            _point(_results(1.2, 0.0, n1, n2))


def test_edges_and_energies_follow_the_sense():
    r = _results(0.0, 1.2, 0.0, 1.2)
    r.update(d1=1e-10, d2=3e-10, s1=2e-10, s2=4e-10, e1=-5e-15, e2=-8e-15)
    dc = (DC[1], DC[0])
    p = ch.arc_point(r, "negative_unate", 1.2, 0.01, (1.0, 2.0), dc, "t")
    assert (p.cell_rise, p.rise_transition, p.cell_fall, p.fall_transition) == pytest.approx((0.3, 0.4, 0.1, 0.2))
    # energy from VDD above the DC current (0.1 nA over 2 ns), less C*VDD^2 on the rising output
    assert p.rise_power == pytest.approx(1.2 * (8e-15 - 0.1e-9 * 2e-9) * 1e12 - 0.01 * 1.44)
    assert p.fall_power == pytest.approx(1.2 * (5e-15 - 0.1e-9 * 1e-9) * 1e12)


def test_arc_look_up():
    t = made_up_timing("leap_xor2_1")
    assert t.arc(pin="A", output="X", side={"B": 1}).sense == "negative_unate"
    with pytest.raises(SpecError, match="must set each"):
        t.arc(pin="A", output="X", side={"C": 1})
    with pytest.raises(SpecError, match="no arc A->Y"):
        t.arc(pin="A", output="Y", side={"B": 1})


def test_bad_spec_is_rejected():
    with pytest.raises(SpecError, match="must be positive"):
        info(area=0.0)
    with pytest.raises(SpecError, match="increasing"):
        ch.characterise(SCH, "leap_xor2_1", PORTS, info(), "typ", kit.run_dir("characterise", "bad"),
                        slews_ns=(0.2, 0.1), loads_pf=(0.01, 0.02))


def _rows(nodes_by_vector: dict) -> dict:
    from snippass.verify.leakage import LeakRow
    return {v: LeakRow(v, 1.0, 0.1, 0.0, nodes_v=dict(n)) for v, n in nodes_by_vector.items()}


@pytest.mark.parametrize("nodes_by_vector, ok", [
    ({(0, 0): {"n0": 0.0}, (0, 1): {"n0": 1.2}}, True),
    ({(0, 0): {}, (0, 1): {}}, False),                         # rows that watched nothing
    ({(0, 0): {"n0": 0.0}, (0, 1): {}}, False),                # one vector without the node
    ({(0, 0): {"n0": 0.0, "n1": 0.0}, (0, 1): {"n0": 1.2, "n1": 0.0}}, False),  # another node too
])
def test_standby_rows_must_watch_what_characterisation_waits_for(nodes_by_vector, ok):
    """Rows handed in from the standby stage are the settle check's reference: rows that watch
    other nodes than characterisation was asked to wait for stop it (else it waits for none)."""
    if ok:
        ch.check_rows_watch(_rows(nodes_by_vector), ("n0",), "c (typ)")
    else:
        with pytest.raises(StageError, match="characterisation waits for"):
            ch.check_rows_watch(_rows(nodes_by_vector), ("n0",), "c (typ)")
