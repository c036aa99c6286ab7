"""The cell width lower bound (snippass/layout/bound.py) on hand-made rows, on our chosen
designs and against every logic cell of the kit (snippass/layout/kit_cells.py)."""
import copy

import pytest

from snippass.errors import NoKitError
from snippass.layout.bound import (BoundDevice, devices_of, trail_cover, uncontacted_nets,
                                   width_bound)
from snippass.layout.kit_cells import (KitCell, bound_offenders, cdl_devices, compare,
                                       kit_cells, logic_cells)
from snippass.logic.netlist import cell_netlist
from snippass.logic.spec import load_spec
from snippass.rules import Rules, load_rules


def _rules(*, drc: dict | None = None, template: dict | None = None) -> Rules:
    """A copy of the rule table with some DRC values or template figures changed."""
    raw = copy.deepcopy(load_rules().raw)
    raw["drc"].update(drc or {})
    raw["template"].update(template or {})
    return Rules(raw)


def _chain(row: str, nets: list[str], l_um: list[float] | None = None) -> list[BoundDevice]:
    """Devices in series along `nets` (one gate per link, gates g0, g1, ...)."""
    l_um = l_um or [0.13] * (len(nets) - 1)
    return [BoundDevice(row, f"g{i}", (a, b), l_um[i])
            for i, (a, b) in enumerate(zip(nets, nets[1:]))]


# ---- the kit

def test_logic_cells_are_the_79_with_transistors():
    names = {c.name for c in logic_cells()}
    assert len(kit_cells()) == 84
    assert len(names) == 79
    assert set(kit_cells()) - names == {"sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4",
                                        "sg13g2_fill_8", "sg13g2_antennanp"}


def test_bound_never_above_kit_width():
    table = compare(logic_cells())
    equal = [c.cell for c in table if c.bound_sites == c.real_sites]
    assert bound_offenders(logic_cells()) == [], f"{len(equal)} of {len(table)} equal"


def test_bound_equals_kit_width_in_38_cells():
    table = {c.cell: c for c in compare(logic_cells())}
    equal = sorted(n for n, c in table.items() if c.bound_sites == c.real_sites)
    assert len(equal) == 38, equal
    # the routing, not the devices, sets mux2_1's width (KIT-NOTES)
    assert (table["sg13g2_mux2_1"].bound_sites, table["sg13g2_mux2_1"].real_sites) == (7, 10)


def test_kit_xor2_and_xnor2_at_their_real_8_sites():
    table = {c.cell: c for c in compare(logic_cells())}
    for name in ("sg13g2_xor2_1", "sg13g2_xnor2_1"):
        assert (table[name].bound_sites, table[name].real_sites) == (8, 8), name


def test_never_above_check_flags_a_damaged_bound():
    # contacted pitch, break pitch and edges 0.05-0.1 um too large: cells now exceed the kit
    damaged = _rules(drc={"Cnt_a": load_rules().Cnt_a + 0.05})
    offenders = bound_offenders(logic_cells(), damaged)
    assert offenders != []
    assert "sg13g2_inv_8 11>10" in offenders


def test_never_above_check_at_its_limit():
    # a cell exactly as wide as its bound passes; one site narrower is flagged
    devs = tuple(_chain("N", ["VSS", "Y"]) + _chain("P", ["VDD", "Y"]))
    sites = width_bound(list(devs), ports={"Y", "g0"}).sites
    site = load_rules().site_um
    at = KitCell("at", ("Y", "g0", "VDD", "VSS"), devs, sites * site)
    below = KitCell("below", at.ports, devs, (sites - 1) * site)
    assert bound_offenders([at]) == []
    assert bound_offenders([below]) == [f"below {sites}>{sites - 1}"]


def test_cdl_fingers_ports_and_lengths():
    block = (".SUBCKT c Y A VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
             "MN0 Y A VSS VSS sg13_lv_nmos m=2 w=1.0u l=170.00n ng=2\n"
             "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.0u l=1.000u ng=3\n"
             "DD1 VSS A dantenna m=1 w=780n l=780n\n.ENDS\n")
    ports, devs = cdl_devices(block)
    assert ports == ("Y", "A", "VDD", "VSS")
    assert [d.row for d in devs] == ["N"] * 4 + ["P"] * 3
    assert {d.l_um for d in devs if d.row == "N"} == {0.17}
    assert {d.l_um for d in devs if d.row == "P"} == {1.0}
    assert devs[0] == BoundDevice("N", "A", ("VSS", "Y"), 0.17)


def test_cdl_bad_device_lines_are_named():
    with pytest.raises(NoKitError, match="sg13_hv_nmos"):
        cdl_devices(".SUBCKT c Y A VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos m=1 l=130n ng=1\n.ENDS\n")
    with pytest.raises(NoKitError, match="ng="):
        cdl_devices(".SUBCKT c Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 l=130n\n.ENDS\n")
    with pytest.raises(NoKitError, match="unit"):
        cdl_devices(".SUBCKT c Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 l=130p ng=1\n.ENDS\n")


# ---- our chosen designs

@pytest.mark.parametrize("name", ["leap_xor2_1", "leap_xnor2_1"])
def test_chosen_xor2_xnor2_bound_9_sites(name):
    nl = cell_netlist(load_spec(name))
    devs = devices_of(nl)
    assert (sum(d.row == "N" for d in devs), sum(d.row == "P" for d in devs)) == (6, 5)
    b = width_bound(devs, ports=set(nl.ports))
    assert b.sites == 9
    assert b.width_um == pytest.approx(4.32, abs=1e-9)
    assert (b.rows["N"].breaks, b.rows["P"].breaks) == (1, 2)


def test_chosen_mux2_bound_9_sites_one_under_the_kit():
    """leap_mux2_1: 5 NMOS (S inverter, two pass devices, regenerator, output) and 4 PMOS; the
    N row's two breaks set 9 sites, one under sg13g2_mux2_1's 10."""
    nl = cell_netlist(load_spec("leap_mux2_1"))
    devs = devices_of(nl)
    assert (sum(d.row == "N" for d in devs), sum(d.row == "P" for d in devs)) == (5, 4)
    b = width_bound(devs, ports=set(nl.ports))
    assert (b.sites, b.rows["N"].breaks, b.rows["P"].breaks) == (9, 2, 1)
    assert b.width_um == pytest.approx(4.32, abs=1e-9)
    kit = {c.cell: c for c in compare(logic_cells())}["sg13g2_mux2_1"]
    assert b.sites < kit.real_sites == 10


# ---- hand-made rows on each side of the figures

def test_trail_cover():
    assert trail_cover([("a", "b"), ("b", "c")]) == 1                 # path
    assert trail_cover([("s", "a"), ("s", "b"), ("s", "c")]) == 2     # star of 3: 4 odd
    assert trail_cover([("a", "b"), ("b", "a")]) == 1                 # cycle: no odd vertex
    assert trail_cover([("a", "b"), ("c", "d")]) == 2                 # two components
    assert trail_cover([("a", "a")]) == 1                             # S = D


def test_one_more_break_crosses_a_site():
    shared = [BoundDevice("N", "A", ("Y", "VSS"), 0.13), BoundDevice("N", "B", ("VSS", "Z"), 0.13)]
    broken = [BoundDevice("N", "A", ("Y", "VSS"), 0.13), BoundDevice("N", "B", ("Z", "W"), 0.13)]
    ports = {"A", "B", "Y", "Z", "W"}
    a, b = width_bound(shared, ports=ports), width_bound(broken, ports=ports)
    assert (a.rows["N"].breaks, a.rows["N"].width_um, a.sites) == (0, pytest.approx(1.53), 4)
    assert (b.rows["N"].breaks, b.rows["N"].width_um, b.sites) == (1, pytest.approx(2.04), 5)


def test_uncontacted_pitch_on_and_off():
    stack = _chain("N", ["VSS", "m", "Y"])
    on = width_bound(stack, ports={"Y", "g0", "g1"})
    assert uncontacted_nets(stack, {"Y"}) == {"N": {"m"}, "P": set()}
    assert (on.rows["N"].width_um, on.sites) == (pytest.approx(1.33), 3)
    off_cases = {
        "port": (stack, {"Y", "m"}),
        "gate": (stack + [BoundDevice("P", "m", ("VDD", "Y"), 0.13)], {"Y"}),
        "third terminal": (stack + [BoundDevice("P", "g0", ("VDD", "m"), 0.13)], {"Y"}),
    }
    for why, (devs, ports) in off_cases.items():
        b = width_bound(devs, ports=ports)
        assert (b.rows["N"].width_um, b.sites) == (pytest.approx(1.53), 4), why
    # two terminals, one in each row: shared by no pair of gates
    split = [BoundDevice("N", "A", ("VSS", "m"), 0.13), BoundDevice("P", "B", ("m", "VDD"), 0.13)]
    assert uncontacted_nets(split, set()) == {"N": set(), "P": set()}


def test_uncontacted_pairs_no_more_than_shared_pairs():
    # a ring of two gates: both nets qualify, but only one pair of gates shares a diffusion
    ring = [BoundDevice("N", "A", ("m1", "m2"), 0.13), BoundDevice("N", "B", ("m2", "m1"), 0.13)]
    assert uncontacted_nets(ring, set()) == {"N": {"m1", "m2"}, "P": set()}
    assert width_bound(ring, ports=set()).rows["N"].width_um == pytest.approx(1.33)


def test_a_longer_gate_widens_the_row_across_a_site():
    # 5 gates, 1 uncontacted and 3 contacted pitches: 2.86 um, 0.02 um under 6 sites
    nets = ["VSS", "m", "x2", "x3", "x4", "Y"]
    ports = {"x2", "x3", "x4", "Y"}
    short = width_bound(_chain("N", nets), ports=ports)
    long = width_bound(_chain("N", nets, [0.13, 0.13, 0.17, 0.13, 0.13]), ports=ports)
    assert (short.rows["N"].width_um, short.sites) == (pytest.approx(2.86), 6)
    assert (long.rows["N"].width_um, long.sites) == (pytest.approx(2.90), 7)


def test_pmos_edge_0p515_nmos_edge_0p51():
    one_n, one_p = _chain("N", ["VSS", "Y"]), _chain("P", ["VDD", "Y"])
    assert width_bound(one_n, ports={"Y"}).rows["N"].width_um == pytest.approx(1.02)
    assert width_bound(one_p, ports={"Y"}).rows["P"].width_um == pytest.approx(1.03)
    # 7 gates in series, 6 uncontacted pitches: NMOS exactly 6 sites, PMOS 0.01 over
    nets = ["S", "m1", "m2", "m3", "m4", "m5", "m6", "Y"]
    n = width_bound(_chain("N", nets), ports={"S", "Y"})
    p = width_bound(_chain("P", nets), ports={"S", "Y"})
    assert (n.rows["N"].width_um, n.sites) == (pytest.approx(2.88), 6)
    assert (p.rows["P"].width_um, p.sites) == (pytest.approx(2.89), 7)


def test_pmos_edge_set_by_psd_when_it_reaches_less():
    # pSD reaching no further than the edge: the PMOS edge grows by psd_x_ext (0.07) per side
    one_p = _chain("P", ["VDD", "Y"])
    b = width_bound(one_p, ports={"Y"}, rules=_rules(template={"psd_x_ext_um": 0.0}))
    assert b.rows["P"].width_um == pytest.approx(1.17)


def test_rows_other_than_n_and_p_are_refused():
    with pytest.raises(ValueError, match="rows"):
        width_bound([BoundDevice("X", "A", ("a", "b"), 0.13)], ports=set())
