"""Kit mapping: a spec through Yosys/abc onto the kit's cells, as a SPICE circuit on our benches."""
from pathlib import Path

import pytest

from snippass import kit
from snippass.errors import NoKitError, StageError
from snippass.logic.spec import load_spec
from snippass.verify import kit_map, leakage, sim

SPECS = Path(__file__).parent / "cases" / "specs"
FA = SPECS / "leap_fa_1.yaml"
# What the ORFS-style abc call gives on this machine (Yosys 0.69, kit 0.3.0 typ Liberty):
# recorded so that a tool or kit change that moves the mapping shows up here.
FA_CELLS = (("sg13g2_a21oi_1", 1), ("sg13g2_nor2_1", 2), ("sg13g2_xnor2_1", 2))


@pytest.fixture(scope="module")
def fa():
    spec = load_spec(FA)
    return spec, kit_map.map_to_kit(spec, kit.run_dir("kit_map", "leap_fa_1"))


def test_fa_maps_to_kit_cells(fa):
    spec, m = fa
    print(f"{spec.name} -> {m.summary}")
    assert m.subckt == "kit_leap_fa_1"
    assert m.ports == ("S", "CO", "A", "B", "CI", "VDD", "VSS")
    assert m.cells == FA_CELLS
    assert m.summary == "sg13g2_a21oi_1 x1 + sg13g2_nor2_1 x2 + sg13g2_xnor2_1 x2"
    text = m.spice.read_text()
    assert f".include '{kit.stdcell_spice()}'" in text
    assert ".subckt kit_leap_fa_1 S CO A B CI VDD VSS" in text
    assert sum(line.startswith("X") for line in text.splitlines()) == 5
    assert not any(m.spice.parent.glob("*.tmp"))


def test_fa_circuit_is_the_truth_table_and_leaks(fa):
    spec, m = fa
    got = sim.settled_outputs(m.spice, m.subckt, m.ports, spec.inputs, spec.outputs, "typ",
                              sim.fanout_load_pf("typ", 4), kit.run_dir("kit_map", "fa_truth"))
    sim.check_truth(got, spec.table, m.subckt)
    rows = leakage.standby(m.spice, m.subckt, m.ports, spec.inputs, "typ",
                           kit.run_dir("kit_map", "fa_leak"))
    assert sorted(rows) == sim.all_vectors(3)
    for vec, row in rows.items():
        print(f"{sim.vector_str(vec)}: {row.power_pw:.1f} pW")
        assert row.power_pw > 0


def test_xor2_is_one_kit_cell():
    m = kit_map.map_to_kit(load_spec("leap_xor2_1"), kit.run_dir("kit_map", "leap_xor2_1"))
    assert m.cells == (("sg13g2_xor2_1", 1),)
    assert m.ports == ("X", "A", "B", "VDD", "VSS")


def test_damaged_copy_fails_at_a_named_vector(fa, tmp_path):
    spec, m = fa
    lines = m.spice.read_text().splitlines()
    # swap the nets on A1 and B1 of the a21oi: CO becomes A | B.CI, wrong at 100 only
    k = next(i for i, line in enumerate(lines) if line.endswith(" sg13g2_a21oi_1"))
    _, kit_ports = kit.stdcell_subckt("sg13g2_a21oi_1")
    words = lines[k].split()
    a1, b1 = 1 + kit_ports.index("A1"), 1 + kit_ports.index("B1")
    assert words[a1] != words[b1]
    words[a1], words[b1] = words[b1], words[a1]
    lines[k] = " ".join(words)
    bad = tmp_path / "kit_leap_fa_1_damaged.spice"
    bad.write_text("\n".join(lines) + "\n")
    got = sim.settled_outputs(bad, m.subckt, m.ports, spec.inputs, spec.outputs, "typ",
                              sim.fanout_load_pf("typ", 4), tmp_path / "sim")
    with pytest.raises(StageError, match=r"wrong outputs at vectors 100$"):
        sim.check_truth(got, spec.table, m.subckt)


def test_rerun_is_byte_identical(fa):
    spec, m = fa
    again = kit_map.map_to_kit(spec, kit.run_dir("kit_map", "leap_fa_1_again"))
    assert (again.subckt, again.ports, again.cells) == (m.subckt, m.ports, m.cells)
    for name in ("func.v", "synth.ys", "abc.constr", "mapped.v", again.spice.name):
        first, second = m.spice.parent / name, again.spice.parent / name
        assert second.read_bytes() == first.read_bytes(), name


def test_direct_connection_is_a_zero_volt_source(tmp_path):
    """An `assign` (the flow buffers them, but a netlist may keep one) still simulates."""
    spec = load_spec(SPECS / "leap_buf_1.yaml")
    mapped = ("module leap_buf_1(A, X);\n  input A;\n  wire A;\n  output X;\n  wire X;\n"
              "  assign X = A;\nendmodule\n")
    instances, assigns = kit_map.parse_mapped(mapped, spec, tmp_path / "mapped.v")
    ports = ("X", "A", "VDD", "VSS")
    text, cells = kit_map.spice_text(spec, "kit_leap_buf_1", ports, instances, assigns,
                                     tmp_path / "mapped.v")
    assert cells == ()
    assert "Vassign1 X A 0" in text.splitlines()
    path = tmp_path / "kit_leap_buf_1.spice"
    path.write_text(text)
    got = sim.settled_outputs(path, "kit_leap_buf_1", ports, spec.inputs, spec.outputs, "typ",
                              sim.fanout_load_pf("typ", 4), tmp_path / "sim")
    sim.check_truth(got, spec.table, "kit_leap_buf_1")


def test_unparsable_netlist_is_one_line(fa, tmp_path):
    spec, m = fa
    text = (m.spice.parent / "mapped.v").read_text()
    text = text.replace("endmodule", "always @(A) x = 1;\nendmodule")
    with pytest.raises(StageError) as e:
        kit_map.parse_mapped(text, spec, tmp_path / "mapped.v")
    msg = str(e.value)
    assert "\n" not in msg and "always" in msg
    assert msg.startswith("leap_fa_1: cannot read mapped netlist")


def test_yosys_failure_is_one_line_and_leaves_no_spice(monkeypatch):
    spec = load_spec("leap_xor2_1")
    run = kit.run_dir("kit_map", "yosys_fails")
    stale = run / "kit_leap_xor2_1.spice"
    stale.write_text("* an older, good-looking result\n")
    real_tool = kit.tool
    monkeypatch.setattr(kit, "tool",
                        lambda name: "/bin/false" if name == "yosys" else real_tool(name))
    with pytest.raises(StageError) as e:
        kit_map.map_to_kit(spec, run)
    msg = str(e.value)
    assert "\n" not in msg
    assert msg.startswith("leap_xor2_1: Yosys failed (exit 1)")
    assert msg.endswith(f"see {run / 'yosys.log'}")
    assert not stale.exists() and not any(run.glob("*.spice*"))


def test_flow_home_missing_is_nokit(monkeypatch, tmp_path):
    spec = load_spec("leap_xor2_1")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(NoKitError, match=r"^nokit: FLOW_HOME is not set"):
        kit_map.map_to_kit(spec, tmp_path / "a")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(NoKitError, match=r"^nokit: flow file missing: .*/ihp-sg13g2/config.mk \(FLOW_HOME=.*\)$"):
        kit_map.map_to_kit(spec, tmp_path / "b")


@pytest.mark.parametrize("term, want", [(None, "xterm"), ("", "xterm"), ("dumb", "xterm"),
                                        ("screen", "screen")])
def test_tool_env_sets_tmpdir_and_term(term, want, monkeypatch, tmp_path):
    """abc hangs on a long TMPDIR and where TERM is unset or dumb (KIT-NOTES)."""
    monkeypatch.setenv("TMPDIR", str(tmp_path / ("long" * 20)))
    if term is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", term)
    env = kit.tool_env()
    assert env["TMPDIR"] == "/tmp" and env["TERM"] == want
