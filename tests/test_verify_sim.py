"""Functional simulation of schematics against Verilog models and truth tables, every vector:
the LEAP XOR2, and the step-1 netlists of the worked cases of Logic families for cell design,
2.2.1."""
import dataclasses
from pathlib import Path

import pytest
import yaml

from snippass import kit
from snippass.errors import StageError
from snippass.logic.netlist import cell_netlist, write_spice
from snippass.logic.spec import CellSpec, load_spec
from snippass.verify import leakage, sim

CASES = Path(__file__).parent / "cases"
SPEC = yaml.safe_load((kit.CELLS / "leap_xor2_1.yaml").read_text())
PORTS = ["X", "A", "B", "VDD", "VSS"]


def spec_truth():
    rows = [r.split(":") for r in SPEC["truth_table"]]
    return {tuple(int(c) for c in i): tuple(int(c) for c in o) for i, o in rows}


def test_corners():
    assert sim.CORNERS["typ"].model_section == "mos_tt" and sim.CORNERS["typ"].vdd_v == 1.20
    assert sim.CORNERS["slow"].model_section == "mos_ss" and sim.CORNERS["slow"].temp_c == 125.0
    assert sim.CORNERS["slow"].liberty_name == "slow_1p08V_125C"


def test_fanout_load_from_kit_liberty():
    load = sim.fanout_load_pf("typ", 4)
    assert 0.005 < load < 0.03  # 4 x sg13g2_inv_1 A (~2.9 fF each)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_schematic_matches_verilog(corner):
    spice = sim.settled_outputs(CASES / "leap_xor2_1_sch.spice", "leap_xor2_1", PORTS,
                                SPEC["inputs"], SPEC["outputs"], corner, sim.fanout_load_pf(corner),
                                kit.run_dir("sim", f"leap_xor2_1_{corner}"))
    model = sim.verilog_outputs(CASES / "leap_xor2_1_func.v", "leap_xor2_1", SPEC["inputs"],
                                SPEC["outputs"], kit.run_dir("sim", f"leap_xor2_1_v_{corner}"))
    assert spice == model
    assert spice == spec_truth()
    assert len(spice) == 4


def test_kit_xor_matches_same_model():
    spice = sim.settled_outputs(kit.stdcell_spice(), "sg13g2_xor2_1", PORTS, SPEC["inputs"],
                                SPEC["outputs"], "typ", sim.fanout_load_pf(),
                                kit.run_dir("sim", "sg13g2_xor2_1"))
    model = sim.verilog_outputs(CASES / "leap_xor2_1_func.v", "leap_xor2_1", SPEC["inputs"],
                                SPEC["outputs"], kit.run_dir("sim", "sg13g2_xor2_1_v"))
    assert spice == model


def test_undefined_output_is_an_error():
    with pytest.raises(StageError, match="undefined"):
        sim.settled_outputs(CASES / "divider_buf.spice", "divider_buf", ["X", "A", "VDD", "VSS"],
                            ["A"], ["X"], "typ", 0.01, kit.run_dir("sim", "divider_buf"))


def test_bad_ports_and_missing_netlist():
    with pytest.raises(Exception, match="not ports"):
        sim.settled_outputs(CASES / "leap_xor2_1_sch.spice", "leap_xor2_1", PORTS, ["A", "C"],
                            ["X"], "typ", 0.01, kit.run_dir("sim", "bad_ports"))
    with pytest.raises(StageError, match="does not exist"):
        sim.settled_outputs(CASES / "nope.spice", "leap_xor2_1", PORTS, ["A", "B"], ["X"], "typ",
                            0.01, kit.run_dir("sim", "bad_netlist"))


def test_every_vector_is_entered_from_each_neighbour_both_ways():
    assert sim.toggle_walk((0, 1)) == [(0, 1), (1, 1), (0, 1)]
    assert sim.toggle_walk((1, 1)) == [(1, 1)]
    # over all decks: every single-input toggle (u -> u with input i flipped), both directions,
    # each exactly once
    entries = [(w[k - 1], w[k]) for v in sim.all_vectors(3) for w in [sim.toggle_walk(v)]
               for k in range(1, len(w))]
    assert sorted(entries) == sorted((u, u[:i] + (1 - u[i],) + u[i + 1:]) for u in sim.all_vectors(3)
                                     for i in range(3))


SLOWPIN = "leap_xor2_1_slowpin"


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_regenerator_that_cannot_flip_is_caught(corner):
    # damaged copy of leap_xor2_1_sch: the pin behind 1 GOhm onto 1 pF. Its DC operating points
    # are the truth table (and entering each vector from its complement, the old check, never
    # makes an XOR's output move); entering 01 from 00 reads the 0 it had, and so on (00 is
    # entered only from 01 and 10 after the stuck output stayed 0, so it reads right).
    rows = leakage.standby(CASES / f"{SLOWPIN}_sch.spice", SLOWPIN, PORTS, SPEC["inputs"], corner,
                           kit.run_dir("sim", f"{SLOWPIN}_dc_{corner}"), outputs=SPEC["outputs"])
    vdd = sim.CORNERS[corner].vdd_v
    assert {v: (sim.to_bit(r.outputs_v["X"], vdd, "X"),) for v, r in rows.items()} == spec_truth()
    with pytest.raises(StageError) as e:
        sim.settled_outputs(CASES / f"{SLOWPIN}_sch.spice", SLOWPIN, PORTS, SPEC["inputs"],
                            SPEC["outputs"], corner, sim.fanout_load_pf(corner),
                            kit.run_dir("sim", f"{SLOWPIN}_{corner}"))
    assert str(e.value) == (f"{SLOWPIN} ({corner}) gives wrong outputs at vectors 01, 10, 11: they "
                            "depend on the previous vector (at 01: X=1 at its DC operating point, "
                            "X=0 entered from 00)")


# tests/cases/late_buf.spice: X = A through an ideal line of delay td. Its delays sit 10 ps either
# side of the earlier sample (and of the sample) for these constants:
def test_late_buf_fixture_fits_the_guard():
    assert (sim.SETTLE_NS, sim.EDGE_NS, sim.GUARD_NS) == (3.0, 0.05, 0.5)
    guard_ns = sim.EDGE_NS + sim.SETTLE_NS - sim.GUARD_NS  # after the input edge starts
    assert 2.49 + sim.EDGE_NS == pytest.approx(guard_ns - 0.01)   # edge over just before it
    assert 2.56 == pytest.approx(guard_ns + 0.01)                 # edge starts just after it
    assert 3.06 == pytest.approx(sim.EDGE_NS + sim.SETTLE_NS + 0.01)  # ... just after the sample


def _late_buf(name):
    return sim.settled_outputs(CASES / "late_buf.spice", name, ["X", "A", "VDD", "VSS"], ["A"], ["X"],
                               "typ", sim.fanout_load_pf(), kit.run_dir("sim", name))


def test_output_settled_just_inside_the_guard_passes():
    assert _late_buf("late_buf_2p49") == {(0,): (0,), (1,): (1,)}


def test_output_still_moving_at_the_guard_is_an_error():
    with pytest.raises(StageError) as e:
        _late_buf("late_buf_2p56")
    assert str(e.value) == "late_buf_2p56 output X at vector 1 entered from 0 (typ) is still moving at the sample"


def test_output_later_than_the_sample_is_an_error():
    with pytest.raises(StageError) as e:
        _late_buf("late_buf_3p06")
    assert str(e.value) == ("late_buf_3p06 (typ) gives wrong outputs at vectors 0, 1: they depend on "
                            "the previous vector (at 0: X=0 at its DC operating point, X=1 entered from 1)")


def test_verilog_x_output_is_an_error(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text("module bad (input A, input B, output X);\nendmodule\n")
    with pytest.raises(StageError, match="gives"):
        sim.verilog_outputs(bad, "bad", ["A", "B"], ["X"], kit.run_dir("sim", "bad_verilog"))


# ---------------------------------------------------------------- step-1 netlists (issue 5)

def _settle(nl, spec, corner, tag):
    d = kit.run_dir("sim", f"{nl.name}_{tag}_{corner}")
    spice = write_spice(nl, d / f"{nl.name}.spice")
    return sim.settled_outputs(spice, nl.name, list(nl.ports), spec.inputs, spec.outputs, corner,
                               sim.fanout_load_pf(corner), d / "run")


@pytest.mark.parametrize("order", [None, ("Y", "Z", "X")], ids=["weights", "worse"])
def test_chapter_xyz_netlists_simulate_to_the_table(order):
    # fig. 2.29: 4 tree transistors under the weight order, 6 under (Y, Z, X); both work
    spec = load_spec(CASES / "specs" / "chap_xyz.yaml")
    nl = cell_netlist(spec, order=order)
    assert sum(d.role == "pass" for d in nl.devices) == (4 if order is None else 6)
    sim.check_truth(_settle(nl, spec, "typ", "-".join(order or ["w"])), spec.table, "chap_xyz")


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_fg_step1_netlist_matches_the_chapter_through_verilog(corner):
    spec = load_spec("leap_fg_1")
    nl = cell_netlist(spec)
    spice = _settle(nl, spec, corner, "step1")
    model = sim.verilog_outputs(CASES / "leap_fg_1_func.v", "leap_fg_1", spec.inputs, spec.outputs,
                                kit.run_dir("sim", f"leap_fg_1_v_{corner}"))
    assert len(spice) == 8
    sim.check_truth(spice, model, f"leap_fg_1 {corner}")
    sim.check_truth(model, spec.table, "leap_fg_1 Verilog model")


def _swap_nets(nl, a, b):
    """The netlist with nets a and b (and their complements a_n, b_n) exchanged at every device:
    the two pins wired the wrong way round."""
    swap = {a: b, b: a, f"{a}_n": f"{b}_n", f"{b}_n": f"{a}_n"}
    devs = tuple(dataclasses.replace(d, d=swap.get(d.d, d.d), g=swap.get(d.g, d.g), s=swap.get(d.s, d.s))
                 for d in nl.devices)
    return dataclasses.replace(nl, devices=devs)


def test_planted_fault_x1_x3_swapped_is_caught_naming_the_vectors():
    spec = load_spec("leap_fg_1")
    bad = _swap_nets(cell_netlist(spec), "X1", "X3")
    got = _settle(bad, spec, "typ", "x1x3")
    # the swapped cell computes the spec with X1 and X3 exchanged
    expect_bad = [v for v in spec.table if spec.table[v] != spec.table[(v[2], v[1], v[0])]]
    assert expect_bad  # F and G are not symmetric in X1, X3
    with pytest.raises(StageError) as e:
        sim.check_truth(got, spec.table, "leap_fg_1 schematic")
    assert str(e.value) == ("leap_fg_1 schematic gives wrong outputs at vectors "
                            + ", ".join(sim.vector_str(v) for v in expect_bad))


@pytest.mark.parametrize("row,output", [(2, 0), (4, 1)])
def test_a_spec_off_by_one_row_is_caught_through_simulation(row, output):
    # a damaged copy of the spec (one output bit of one row flipped) builds a netlist that
    # ngspice settles to the damaged table: the check against the chapter's model names the row
    spec = load_spec("leap_fg_1")
    vec = sim.all_vectors(3)[row]
    bits = list(spec.table[vec])
    bits[output] ^= 1
    damaged = dataclasses.replace(spec, table={**spec.table, vec: tuple(bits)})
    got = _settle(cell_netlist(damaged), damaged, "typ", f"row{row}")
    model = sim.verilog_outputs(CASES / "leap_fg_1_func.v", "leap_fg_1", spec.inputs, spec.outputs,
                                kit.run_dir("sim", f"leap_fg_1_v_row{row}"))
    with pytest.raises(StageError, match=f"wrong outputs at vectors {sim.vector_str(vec)}$"):
        sim.check_truth(got, model, "damaged leap_fg_1")
    sim.check_truth(got, damaged.table, "damaged leap_fg_1")


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_shared_node_netlist_simulates_to_the_table(corner):
    # G's root is a node inside F's tree: both keepers sit on a node the trees share
    spec = load_spec(CASES / "specs" / "leap_share_1.yaml")
    sim.check_truth(_settle(cell_netlist(spec), spec, corner, "shared"), spec.table, "leap_share_1")


def test_two_outputs_of_one_function_simulate_with_one_keeper():
    table = {v: (v[0] ^ v[1],) * 2 for v in sim.all_vectors(2)}
    spec = CellSpec("leap_same_1", "leap", 1, ["A", "B"], ["X", "Y"], ["A", "B"], table)
    nl = cell_netlist(spec)
    assert sum(d.role == "keeper" for d in nl.devices) == 1
    for corner in ("typ", "slow"):
        sim.check_truth(_settle(nl, spec, corner, "same"), spec.table, f"leap_same_1 {corner}")


# Settle thresholds: a 1 is at least 80 % of VDD, a 0 at most 20 %, at each kit supply.
@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
@pytest.mark.parametrize("volts_of, bit", [
    (lambda vdd: 0.8 * vdd, 1),                    # exactly 80 %: a 1
    (lambda vdd: vdd, 1),
    (lambda vdd: 0.8 * vdd - 1e-9, None),          # just below: undefined
    (lambda vdd: 0.8 * vdd * (1 - 1e-9), None),
    (lambda vdd: 0.2 * vdd, 0),                    # exactly 20 %: a 0
    (lambda vdd: 0.0, 0),
    (lambda vdd: 0.2 * vdd + 1e-9, None),          # just above: undefined
    (lambda vdd: 0.2 * vdd * (1 + 1e-9), None),
], ids=["high", "vdd", "high-abs", "high-rel", "low", "zero", "low-abs", "low-rel"])
def test_to_bit_each_side(vdd, volts_of, bit):
    volts = volts_of(vdd)
    if bit is None:
        with pytest.raises(StageError, match="undefined"):
            sim.to_bit(volts, vdd, "X")
    else:
        assert sim.to_bit(volts, vdd, "X") == bit


@pytest.mark.parametrize("end_v, before_v, bit", [
    (1.2, 1.2, 1), (0.0, 0.0, 0),
    (1.2, 0.96, 1),           # the earlier sample just reads 1 already
    (0.0, 0.24, 0),           # ... just reads 0 already
    (1.2, 0.0, "moving"),     # was 0, is 1
    (0.0, 1.2, "moving"),     # was 1, is 0
    (1.2, 0.96 - 1e-9, "undefined"),   # the earlier sample between the thresholds
    (0.0, 0.24 + 1e-9, "undefined"),
])
def test_settled_bit_needs_the_earlier_sample_to_agree(end_v, before_v, bit):
    if isinstance(bit, str):
        with pytest.raises(StageError, match=bit):
            sim.settled_bit(end_v, before_v, 1.2, "X")
    else:
        assert sim.settled_bit(end_v, before_v, 1.2, "X") == bit
