"""Verilog view: compiles with iverilog, delays equal the Liberty's, tampering is caught."""
import subprocess
from pathlib import Path

import pytest

from snippass import kit
from snippass.errors import SpecError
from snippass.views import verilog
from snippass.views.verilog import check_verilog_delays, read_verilog_paths, write_verilog

CASES = Path(__file__).parent / "cases"
LIB = CASES / "leap_xor2_1_test.lib"  # made-up test numbers, see its header
FUNCS = {"leap_xor2_1": {"X": "A ^ B"}}

# A at 10 ns, B held 0: conditional arc "if (B == 1'b0)" rise at the middle point = 0.41 ns.
BENCH = """`timescale 1ns/10ps
module tb;
  reg A, B; wire X;
  leap_xor2_1 dut (.X(X), .A(A), .B(B));
  integer i;
  initial begin
    for (i = 0; i < 4; i = i + 1) begin
      {A, B} = i; #5;
      if (X !== (A ^ B)) begin $display("FAIL function %b%b -> %b", A, B, X); $finish; end
    end
    A = 0; B = 0; #5;
    A = 1; #0.4;
    if (X !== 1'b0) begin $display("FAIL early %t", $realtime); $finish; end
    #0.02;
    if (X !== 1'b1) begin $display("FAIL late %t", $realtime); $finish; end
    $display("PASS");
    $finish;
  end
endmodule
"""


@pytest.fixture
def model(tmp_path):
    return write_verilog(["leap_xor2_1"], LIB, tmp_path / "cells.v", FUNCS)


def test_iverilog_compiles_and_simulates(model, tmp_path):
    tb = tmp_path / "tb.v"
    tb.write_text(BENCH)
    vvp = tmp_path / "tb.vvp"
    comp = subprocess.run([kit.tool("iverilog"), "-gspecify", "-o", str(vvp), str(model), str(tb)],
                          capture_output=True, text=True)
    assert comp.returncode == 0, comp.stderr
    run = subprocess.run([kit.tool("vvp"), "-n", str(vvp)], capture_output=True, text=True)
    assert "PASS" in run.stdout, run.stdout + run.stderr


def test_delays_equal_liberty(model):
    assert check_verilog_delays(model, LIB) == []
    paths = read_verilog_paths(model)["leap_xor2_1"]
    assert len(paths) == 12  # 6 arcs x 2 edges, as the kit writes sg13g2_xor2_1
    assert ("X", "A", "(B == 1'b0)", "posedge", 0.41, 0.39) in paths
    assert ("X", "A", "ifnone", "negedge", 0.42, 0.4) in paths
    # another documented point: slowest corner of the table
    other = write_verilog(["leap_xor2_1"], LIB, model.parent / "corner.v", FUNCS, point=(2, 2))
    assert check_verilog_delays(other, LIB, point=(2, 2)) == []
    assert check_verilog_delays(other, LIB) != []


def test_tampered_delay_fails(model, tmp_path):
    text = model.read_text()
    old = "(posedge B => (X : B)) = (0.46,0.44);"
    assert text.count(old) == 1
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(old, "(posedge B => (X : B)) = (0.46,0.45);"))
    problems = check_verilog_delays(bad, LIB)
    assert len(problems) == 2  # the missing Liberty arc and the extra Verilog path
    assert any("not in Verilog" in p for p in problems)
    # dropping an arc (the ifnone one) is caught too
    dropped = tmp_path / "dropped.v"
    dropped.write_text(text.replace("\t\tifnone\n\t\t\t(posedge A => (X : A)) = (0.42,0.4);\n", ""))
    assert any("cond=ifnone" in p for p in check_verilog_delays(dropped, LIB))


def test_deterministic(model, tmp_path):
    again = write_verilog(["leap_xor2_1"], LIB, tmp_path / "again.v", FUNCS)
    assert model.read_bytes() == again.read_bytes()


def test_wrong_function_is_refused(tmp_path):
    out = tmp_path / "wrong.v"
    with pytest.raises(SpecError, match="differs from Liberty"):
        write_verilog(["leap_xor2_1"], LIB, out, {"leap_xor2_1": {"X": "~(A ^ B)"}})
    assert not out.exists()


def test_liberty_cell_without_module_fails(model, tmp_path):
    empty = tmp_path / "empty.v"
    empty.write_text("// no modules\n")
    assert check_verilog_delays(empty, LIB) == ["leap_xor2_1: in the Liberty, no Verilog module"]


def test_function_model_runs_in_icarus_and_refuses_bad_functions(tmp_path):
    from snippass.verify import sim
    path = verilog.write_function_model("cpl_fa_1", ["A", "B", "CI"], ["S", "CO"],
                                        {"S": "A ^ B ^ CI", "CO": "(A & B) | (CI & (A ^ B))"},
                                        tmp_path / "fa.v")
    got = sim.verilog_outputs(path, "cpl_fa_1", ["A", "B", "CI"], ["S", "CO"], tmp_path)
    assert got == {v: ((v[0] + v[1] + v[2]) % 2, int(v[0] + v[1] + v[2] >= 2)) for v in got}
    assert "specify" not in path.read_text() and "module cpl_fa_1 (S, CO, A, B, CI);" in path.read_text()
    with pytest.raises(SpecError, match="unknown names"):
        verilog.write_function_model("x", ["A"], ["Y"], {"Y": "A & B"}, tmp_path / "x.v")
    with pytest.raises(SpecError, match="functions given for"):
        verilog.write_function_model("x", ["A"], ["Y"], {"Z": "A"}, tmp_path / "x.v")
    assert not (tmp_path / "x.v").exists()
