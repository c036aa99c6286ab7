"""Functional simulation of the LEAP XOR2 schematic against a Verilog model, every vector."""
from pathlib import Path

import pytest
import yaml

from snippass import kit
from snippass.errors import StageError
from snippass.verify import sim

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


def test_verilog_x_output_is_an_error(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text("module bad (input A, input B, output X);\nendmodule\n")
    with pytest.raises(StageError, match="gives"):
        sim.verilog_outputs(bad, "bad", ["A", "B"], ["X"], kit.run_dir("sim", "bad_verilog"))
