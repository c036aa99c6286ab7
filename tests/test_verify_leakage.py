"""Standby leakage per vector, the keeper check, and the bench against the kit's Liberty."""
import re
from pathlib import Path

import pytest

from snippass import kit
from snippass.verify import leakage, sim
from snippass.verify.kit_liberty import kit_cell_group

CASES = Path(__file__).parent / "cases"
PORTS = ["X", "A", "B", "VDD", "VSS"]
INPUTS = ["A", "B"]


def rows_of(netlist, subckt, corner, tag, watch=()):
    return leakage.standby(netlist, subckt, PORTS, INPUTS, corner,
                           kit.run_dir("leakage", f"{tag}_{corner}"), watch_nodes=watch)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_keeperless_pass_node_is_flagged(corner):
    vdd = sim.CORNERS[corner].vdd_v
    good = rows_of(CASES / "leap_xor2_1_sch.spice", "leap_xor2_1", corner, "sch", ("P",))
    bad = rows_of(CASES / "leap_xor2_1_nokeeper_sch.spice", "leap_xor2_1", corner, "nokeeper", ("P",))
    assert leakage.stall_check(good, vdd) == []
    flags = leakage.stall_check(bad, vdd)
    # P is high (XNOR) at 00 and 11: both vectors flagged, node visibly below VDD
    assert any(f.startswith("vector 00: node P high") for f in flags)
    assert any(f.startswith("vector 11: node P high") for f in flags)
    assert all(bad[v].nodes_v["P"] < vdd - 0.1 for v in [(0, 0), (1, 1)])
    # the half-on output inverter draws far more than the kept cell
    limit = 2 * max(r.i_vdd_na for r in good.values())
    assert leakage.stall_check(good, vdd, i_vdd_limit_na=limit) == []
    assert any("supply current" in f for f in leakage.stall_check(bad, vdd, i_vdd_limit_na=limit))


def test_totals_add_up():
    rows = rows_of(CASES / "leap_xor2_1_sch.spice", "leap_xor2_1", "typ", "sch_sum", ("P", "An", "Bn"))
    for vec, r in rows.items():
        # gate leakage drawn from inputs held high is counted, and only then
        assert (r.input_power_pw > 0) == any(vec), (vec, r.input_power_pw)
        assert r.power_pw > r.input_power_pw > -1e-9
        assert r.nodes_v["An"] == pytest.approx(1.2 * (1 - vec[0]), abs=0.01)


def kit_liberty_leakage(corner):
    cell = kit_cell_group("sg13g2_xor2_1", corner)
    out = {}
    for g in cell.get_groups("leakage_power"):
        lits = dict((m.group(2), 0 if m.group(1) else 1)
                    for m in re.finditer(r"(!?)([A-Z])", str(g["when"]).strip('"')))
        out[(lits["A"], lits["B"])] = float(g["value"])
    return out


@pytest.mark.parametrize("corner,lo,hi", [("typ", 0.92, 0.98), ("slow", 0.96, 1.02)])
def test_kit_xor_bench_matches_kit_liberty(corner, lo, hi):
    rows = rows_of(kit.stdcell_spice(), "sg13g2_xor2_1", corner, "kit")
    lib = kit_liberty_leakage(corner)
    assert set(lib) == set(rows)
    for vec in rows:
        assert lo <= rows[vec].power_pw / lib[vec] <= hi, (vec, rows[vec].power_pw, lib[vec])


def test_margin_is_checked():
    with pytest.raises(Exception, match="node_margin_v"):
        leakage.stall_check({}, 1.2, node_margin_v=0.7)


@pytest.mark.parametrize("volts, flagged", [
    (1.15, False), (1.1499, True),    # high side: VDD - 0.05 V is restored, a little below is not
    (0.05, False), (0.0501, True),    # low side: within 0.05 V of 0 passes, a little above fails
    (1.2, False), (0.0, False),
])
def test_stall_margin_each_side(volts, flagged):
    rows = {(0, 1): leakage.LeakRow((0, 1), 100.0, 0.05, 0.0, {"n0": volts})}
    flags = leakage.stall_check(rows, 1.2)
    assert bool(flags) is flagged, flags
    if flagged:
        assert flags[0].startswith("vector 01: node n0")


@pytest.mark.parametrize("vdd", [1.08, 1.32])
@pytest.mark.parametrize("offset_v, flagged", [
    (0.05, False), (0.0501, True),    # high side, VDD - 0.05 V at the slow and fast supplies
])
def test_stall_margin_follows_vdd(vdd, offset_v, flagged):
    rows = {(1, 1): leakage.LeakRow((1, 1), 100.0, 0.05, 0.0, {"n0": vdd - offset_v})}
    assert bool(leakage.stall_check(rows, vdd)) is flagged


@pytest.mark.parametrize("i_vdd_na, flagged", [
    (2.0, False),                          # equal to the cap
    (2.0 - 1e-9, False),
    (2.0 + 1e-9, True),                    # absolute tiny above
    (2.0 * (1 + 1e-9), True),              # relative tiny above
])
def test_supply_current_cap_each_side(i_vdd_na, flagged):
    rows = {(0, 0): leakage.LeakRow((0, 0), 100.0, i_vdd_na, 0.0, {"n0": 1.2})}
    flags = leakage.stall_check(rows, 1.2, i_vdd_limit_na=2.0)
    assert bool(flags) is flagged, flags
    if flagged:
        assert flags == [f"vector 00: supply current {i_vdd_na:.3f} nA above 2.0 nA"]


@pytest.mark.parametrize("margin_v, ok", [(0.0, False), (1e-6, True), (0.599, True), (0.6, False)])
def test_margin_lies_between_0_and_half_vdd(margin_v, ok):
    rows = {(0, 0): leakage.LeakRow((0, 0), 100.0, 0.05, 0.0, {"n0": 1.2})}
    if ok:
        assert leakage.stall_check(rows, 1.2, node_margin_v=margin_v) == []
    else:
        with pytest.raises(Exception, match="node_margin_v"):
            leakage.stall_check(rows, 1.2, node_margin_v=margin_v)
