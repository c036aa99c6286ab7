"""Liberty writer on made-up characterisation data (no simulation): the kit's header and
grouping, internal_power as the kit writes it, max_capacitance at its limit, OpenSTA reads it."""
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from snippass import kit
from snippass.errors import StageError
from snippass.verify import characterise as ch
from snippass.verify import sim, timing
from snippass.views import liberty as lb

from liberty_data import LOADS, SLEWS, made_up_timing

def test_header_matches_kit_liberty(tmp_path):
    for corner in ("typ", "slow"):
        c = sim.corner_of(corner)
        path = lb.write_liberty([made_up_timing("leap_xor2_1", corner)], corner, tmp_path / f"{corner}.lib",
                                library_name=f"snippass_{c.liberty_name}")
        kit_text = kit.stdcell_lib(c.liberty_name).read_text()[:20000]
        text = path.read_text()
        for key, _ in lb.HEADER_ATTRS:
            pat = re.compile(r"^  " + key + r"\s*[:(][^\n]*$", re.M)
            mine, theirs = pat.search(text), pat.search(kit_text)
            assert mine and theirs and mine.group(0) == theirs.group(0), key
        opc = re.search(r"operating_conditions \((\w+)\) \{([^}]*)\}", kit_text)
        mine = re.search(r"operating_conditions \((\w+)\) \{([^}]*)\}", text)
        assert mine.group(1) == opc.group(1)
        assert mine.group(2).split() == opc.group(2).split()


def _groups(path: Path, cell: str, output: str, kind: str) -> list:
    pin = parse_liberty(path.read_text()).get_group("cell", cell).get_group("pin", output)
    return pin.get_groups(kind)


def _key(g) -> tuple[str, str]:
    return str(g["related_pin"]).strip('"'), str(g.get("when", "")).strip('"')


def test_non_unate_pin_groups_as_the_kit(tmp_path):
    """XOR: per pin one group per side state and an unconditioned one holding the max, for
    timing and for internal_power alike (the kit's sg13g2_xor2_1 does the same)."""
    t = made_up_timing("leap_xor2_1")
    path = lb.write_liberty([t], "typ", tmp_path / "x.lib")
    want = {("A", "!B"), ("A", "B"), ("A", ""), ("B", "!A"), ("B", "A"), ("B", "")}
    for kind in ("timing", "internal_power"):
        assert {_key(g) for g in _groups(path, "leap_xor2_1", "X", kind)} == want, kind
    power = {_key(g): g for g in _groups(path, "leap_xor2_1", "X", "internal_power")}
    for pin in ("A", "B"):
        arcs = [a for a in t.arcs if a.related_pin == pin]
        for name in timing.POWER_TABLES:
            got = power[pin, ""].get_group(name).get_array("values")
            assert got[2][1] == pytest.approx(max(a.tables[name][2][1] for a in arcs), rel=1e-5)
            assert str(power[pin, ""].get_group(name).args[0]).startswith("snippass_power_4x4_")
    assert "power_lut_template (snippass_power_4x4_" in path.read_text()
    assert "variable_1 : input_transition_time;" in path.read_text()


def test_unate_pin_has_one_group_holding_the_max(tmp_path):
    t = made_up_timing("leap_maj3_1")
    path = lb.write_liberty([t], "typ", tmp_path / "m.lib")
    for kind in ("timing", "internal_power"):
        assert sorted(_key(g) for g in _groups(path, "leap_maj3_1", "X", kind)) == [("A", ""), ("B", ""), ("C", "")]
    g = {_key(x): x for x in _groups(path, "leap_maj3_1", "X", "timing")}[("B", "")]
    arcs = [a for a in t.arcs if a.related_pin == "B"]
    assert len(arcs) == 2 and str(g["timing_sense"]) == "positive_unate"
    assert g.get_group("cell_fall").get_array("values")[3][3] == pytest.approx(
        max(a.tables["cell_fall"][3][3] for a in arcs), rel=1e-5)


# ---------------------------------------------------------------- max_capacitance at its limit

def test_max_capacitance_keeps_output_transition_within_max_transition():
    # transition at 2.5074 ns slew: 0.27074 + 8 * load ns; it reaches 2.5074 between the loads
    # 0.108 and 0.3 at 0.279583 pF (linear); x 0.95 margin, down to 0.1 fF: 0.2656 pF
    assert lb.max_capacitance_pf([made_up_timing("leap_xor2_1")]) == {"X": 0.2656}
    # the slowest corner decides: a steeper slope gives a smaller load for every corner
    slow = made_up_timing("leap_xor2_1", "slow", slope_ns_per_pf=12.0)
    assert lb.max_capacitance_pf([made_up_timing("leap_xor2_1"), slow])["X"] < 0.2656


@pytest.mark.parametrize("row,want", [
    ((1.0, 2.0, 2.5074, 3.0), 0.108),             # reaches the limit exactly at an index point
    ((1.0, 2.0, 2.5074 + 1e-9, 3.0), None),       # just past it: below that point
    ((2.5074, 2.6, 2.7, 2.8), 0.001),             # exactly at the limit at the smallest load
    ((1.0, 1.1, 1.2, 2.5074), 0.3),               # exactly at the limit at the largest load
])
def test_row_limit_at_the_boundary(row, want):
    got = lb._row_limit(LOADS, row, lb.MAX_TRANSITION_NS)
    if want is None:
        assert 0.039 < got < 0.108
    else:
        assert got == pytest.approx(want)


def test_output_that_cannot_drive_even_the_smallest_load_is_an_error():
    t = made_up_timing("leap_xor2_1", slope_ns_per_pf=8.0)
    bad = timing.Arc("A", "X", (("B", 0),), "positive_unate",
                     {**t.arcs[0].tables, "rise_transition": tuple((2.6,) * 4 for _ in SLEWS)})
    with pytest.raises(StageError, match="max transition"):
        lb.max_capacitance_pf([timing.CellTiming(t.info, t.corner, SLEWS, LOADS, (bad,), t.pin_cap_pf,
                                                 t.leakage_pw, t.cell_leakage_pw)])


def test_written_max_capacitance_and_max_transition(tmp_path):
    path = lb.write_liberty([made_up_timing("leap_xor2_1")], "typ", tmp_path / "x.lib",
                            max_cap_pf={"leap_xor2_1": {"X": 0.2}})
    cell = parse_liberty(path.read_text()).get_group("cell", "leap_xor2_1")
    assert float(cell.get_group("pin", "X")["max_capacitance"]) == 0.2
    assert float(cell.get_group("pin", "A")["max_transition"]) == lb.MAX_TRANSITION_NS
    assert ch.MIN_LOAD_PF == float(cell.get_group("pin", "X")["min_capacitance"])


def test_opensta_reads_and_times_it(tmp_path):
    path = lb.write_liberty([made_up_timing("leap_xor2_1"), made_up_timing("leap_maj3_1")], "typ",
                            tmp_path / "x.lib")
    (tmp_path / "top.v").write_text("module top (input a, input b, output y);\n"
                                    "  leap_xor2_1 u0 (.A(a), .B(b), .X(y));\nendmodule\n")
    (tmp_path / "read.tcl").write_text(
        f"read_liberty {path}\nread_verilog top.v\nlink_design top\n"
        "set_input_transition 0.1 [all_inputs]\nset_load 0.02 [all_outputs]\n"
        "report_checks -unconstrained -from a -to y -digits 4\nreport_power\nexit\n")
    p = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", "read.tcl"],
                       stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=tmp_path)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    assert "warning" not in log.lower() and "error" not in log.lower(), log
    assert "u0/X" in log and "data arrival time" in log, log
    assert re.search(r"Internal", log), log
