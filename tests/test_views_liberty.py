"""Liberty characterisation of the LEAP XOR2 schematic, checked by OpenSTA, by a rerun, by an
off-grid re-simulation and against the kit's own xor2_1 tables."""
import dataclasses
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from snippass import kit
from snippass.errors import SpecError
from snippass.logic.spec import load_spec
from snippass.verify.sim import fmt
from snippass.views import liberty as lb

CASES = Path(__file__).parent / "cases"
SCH = CASES / "leap_xor2_1_sch.spice"
PORTS = ["X", "A", "B", "VDD", "VSS"]
SPEC = load_spec("leap_xor2_1")
AREA_UM2 = 12.7008  # placeholder until the layout stage gives the real one
LIBNAME = {"typ": "snippass_typ_1p20V_25C", "slow": "snippass_slow_1p08V_125C"}


def info(area=AREA_UM2):
    return lb.info_from_spec(SPEC, area)


@pytest.fixture(scope="module")
def ours():
    """Characterise at typ and slow; write one Liberty per corner."""
    out = {}
    for corner in ("typ", "slow"):
        rd = kit.run_dir("liberty", f"leap_xor2_1_{corner}")
        t = lb.characterise(SCH, "leap_xor2_1", PORTS, info(), corner, rd)
        path = lb.write_liberty([t], corner, rd / f"{LIBNAME[corner]}.lib", library_name=LIBNAME[corner])
        out[corner] = (t, path)
    return out


def test_tables_are_complete_and_sane(ours):
    t, _ = ours["typ"]
    assert len(t.slews_ns) >= 3 and len(t.loads_pf) >= 3
    assert {(a.related_pin, a.when, a.sense) for a in t.arcs} == {
        ("A", "!B", "positive_unate"), ("A", "B", "negative_unate"),
        ("B", "!A", "positive_unate"), ("B", "A", "negative_unate")}
    for a in t.arcs:
        for name in lb.TABLES:
            v = np.array(a.tables[name])
            assert (v > 0).all()
            assert (np.diff(v, axis=1) > 0).all(), (a, name)  # more load, slower
    for p in ("A", "B"):
        assert 0.002 < t.pin_cap_pf[p][0] < 0.02
    assert set(t.leakage_pw) == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert t.cell_leakage_pw == pytest.approx(sum(t.leakage_pw.values()) / 4)


def test_header_matches_kit_liberty(ours):
    for corner in ("typ", "slow"):
        kit_text = kit.stdcell_lib(ours[corner][0].corner.liberty_name).read_text()[:20000]
        text = ours[corner][1].read_text()
        for key, _ in lb.HEADER_ATTRS:
            pat = re.compile(r"^  " + key + r"\s*[:(][^\n]*$", re.M)
            mine, theirs = pat.search(text), pat.search(kit_text)
            assert mine and theirs and mine.group(0) == theirs.group(0), key
        opc = re.search(r"operating_conditions \((\w+)\) \{([^}]*)\}", kit_text)
        mine = re.search(r"operating_conditions \((\w+)\) \{([^}]*)\}", text)
        assert mine.group(1) == opc.group(1)
        assert mine.group(2).split() == opc.group(2).split()


def run_sta(tmp: Path, libs, script: str = "") -> str:
    tcl = tmp / "read.tcl"
    tcl.write_text("".join(f"read_liberty {p}\n" for p in libs) + script + "exit\n")
    p = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)],
                       stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=tmp)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout + p.stderr


def test_opensta_reads_and_times_it(ours):
    rd = kit.run_dir("liberty_sta", "leap_xor2_1")
    (rd / "top.v").write_text("module top (input a, input b, output y);\n"
                              "  leap_xor2_1 u0 (.A(a), .B(b), .X(y));\nendmodule\n")
    for corner in ("typ", "slow"):
        log = run_sta(rd, [ours[corner][1]],
                      "read_verilog top.v\nlink_design top\n"
                      "set_input_transition 0.1 [all_inputs]\nset_load 0.02 [all_outputs]\n"
                      "report_checks -unconstrained -from a -to y -digits 4\n")
        assert "warning" not in log.lower() and "error" not in log.lower(), log
        assert "u0/X" in log and "data arrival time" in log, log


def test_rerun_is_byte_identical(ours):
    rd = kit.run_dir("liberty", "leap_xor2_1_typ_rerun")
    t = lb.characterise(SCH, "leap_xor2_1", PORTS, info(), "typ", rd)
    path = lb.write_liberty([t], "typ", rd / "again.lib", library_name=LIBNAME["typ"])
    assert path.read_bytes() == ours["typ"][1].read_bytes()
    assert lb.compare_liberty(path, ours["typ"][1]) == []


def test_compare_liberty_finds_a_changed_figure(ours, tmp_path):
    text = ours["typ"][1].read_text()
    t = ours["typ"][0]
    arc = t.arcs[0]
    old = fmt(arc.tables["cell_fall"][1][2])
    assert text.count(old) == 1
    changed = tmp_path / "changed.lib"
    changed.write_text(text.replace(old, fmt(float(old) * 1.03)))
    diff = lb.compare_liberty(changed, ours["typ"][1])
    assert len(diff) == 1 and "cell_fall[1][2]" in diff[0]
    # within 1 % is not a mismatch
    changed.write_text(text.replace(old, fmt(float(old) * 1.005)))
    assert lb.compare_liberty(changed, ours["typ"][1]) == []


def test_compare_liberty_finds_what_only_one_side_has(ours, tmp_path):
    """A leakage state, an arc or a pin gained or lost is a difference whichever file has it."""
    text = ours["typ"][1].read_text()
    start = text.index("    leakage_power () {")
    less = tmp_path / "less.lib"
    less.write_text(text[:start] + text[text.index("    }\n", start) + 6:])
    for a, b, side in ((less, ours["typ"][1], "again.lib"), (ours["typ"][1], less, "again.lib")):
        diff = lb.compare_liberty(a, b)
        assert any("leakage_power when" in d and "only in" in d for d in diff), diff
    renamed = tmp_path / "renamed.lib"
    renamed.write_text(text.replace("pin (B)", "pin (C)"))
    diff = lb.compare_liberty(ours["typ"][1], renamed)
    assert any("pin B: only in" in d for d in diff) and any("pin C: only in" in d for d in diff), diff


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_resimulated_arc_lies_on_its_table(ours, corner):
    t, _ = ours[corner]
    rd = kit.run_dir("liberty_resim", f"leap_xor2_1_{corner}")
    # on a grid point (the CI check) and off the grid (table interpolation is good enough)
    for slew, load in ((t.slews_ns[1], t.loads_pf[2]), (0.3, 0.07)):
        p = lb.resimulate_arc(SCH, "leap_xor2_1", PORTS, info(), corner, rd, pin="A", output="X",
                              side={"B": 1}, slew_ns=slew, load_pf=load)
        for name in lb.TABLES:
            tv = lb.table_value(t, pin="A", output="X", side={"B": 1}, table=name,
                                slew_ns=slew, load_pf=load)
            assert lb.within(getattr(p, name), tv, 0.05, 0.002), (slew, load, name, getattr(p, name), tv)


def test_kit_xor_bench_matches_kit_tables():
    """Our bench on the kit's own sg13g2_xor2_1 netlist against the kit's Liberty."""
    rd = kit.run_dir("liberty", "sg13g2_xor2_1_typ")
    t = lb.characterise(kit.stdcell_spice(), "sg13g2_xor2_1", PORTS,
                        dataclasses.replace(info(14.5152), name="sg13g2_xor2_1"), "typ", rd)
    ref = lb.kit_cell_group("sg13g2_xor2_1", "typ").get_group("pin", "X")
    pick = list(lb.INDEX_PICK)
    for a in t.arcs:
        tg = [g for g in ref.get_groups("timing")
              if str(g["related_pin"]).strip('"') == a.related_pin
              and str(g.get("when", "")).strip('"') == a.when][0]
        for name in lb.TABLES:
            kit_v = tg.get_group(name).get_array("values")[pick][:, pick]
            ratio = np.array(a.tables[name]) / kit_v
            assert abs(ratio.mean() - 1) < 0.04, (a.related_pin, a.when, name, ratio)
            assert (abs(ratio - 1) < 0.16).all(), (a.related_pin, a.when, name, ratio)
    # the fast-edge corner of the tables (where the input waveform shape matters least)
    a = [x for x in t.arcs if x.related_pin == "A" and x.when == "!B"][0]
    tg = [g for g in ref.get_groups("timing") if str(g.get("when", "")).strip('"') == "!B"][0]
    kit_rise = tg.get_group("cell_rise").get_array("values")[pick][:, pick]
    assert abs(a.tables["cell_rise"][0][1] / kit_rise[0][1] - 1) < 0.05
    cap = float(lb.kit_cell_group("sg13g2_xor2_1", "typ").get_group("pin", "A")["capacitance"])
    assert t.pin_cap_pf["A"][0] == pytest.approx(cap, rel=0.05)


def test_bad_spec_is_rejected():
    with pytest.raises(SpecError, match="must be positive"):
        info(area=0.0)
    with pytest.raises(SpecError, match="must set each"):
        lb.resimulate_arc(SCH, "leap_xor2_1", PORTS, info(), "typ", kit.run_dir("liberty", "bad"),
                          pin="A", output="X", side={"C": 1}, slew_ns=0.1, load_pf=0.01)
    with pytest.raises(SpecError, match="not sensitised"):
        lb.resimulate_arc(SCH, "leap_xor2_1", PORTS, info(), "typ", kit.run_dir("liberty", "bad"),
                          pin="A", output="Y", side={"B": 1}, slew_ns=0.1, load_pf=0.01)
