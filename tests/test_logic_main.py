"""`python -m snippass.logic`: what a designer reads, the JSON object, --order, --cdl, and bad
input (one line, exit status 2, no file left behind)."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

from snippass import kit
from snippass.logic import __main__ as cli
from snippass.logic import synth
from snippass.logic.netlist import cdl_text, cell_netlist
from snippass.logic.sizes import DEFAULTS
from snippass.logic.spec import load_spec

SPECS = Path(__file__).parent / "cases" / "specs"
FG = str(kit.CELLS / "leap_fg_1.yaml")  # the F/G cell of Logic families for cell design, 2.2.1, fig. 2.31


def run(*args):
    return subprocess.run([sys.executable, "-m", "snippass.logic", *map(str, args)],
                          capture_output=True, text=True, cwd=kit.REPO)


def test_text_report_of_the_chapter_fg_cell():
    p = run(FG)
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert "weights: X1 3/4, X2 1/2, X3 3/4" in lines
    assert "order: X3 X1 X2 (tie broken by fewest tree transistors)" in lines
    assert "  tried X1 X3 X2: 10 tree transistors" in lines
    assert "  F = OR(AND(X1, X3), AND(X2, ~X3))" in lines
    # the reduced diagram, one line per node: F = X3 ? X1 : X2 and G = X3 ? X1.X2' : X1
    assert ["  F -> #0", "  G -> #1", "  #0 X3: 0 -> X2, 1 -> X1", "  #1 X3: 0 -> X1, 1 -> #2",
            "  #2 X1: 0 -> 0, 1 -> X2'"] == [ln for ln in lines if ln.startswith(("  F ->", "  G ->", "  #"))]
    # the cell is built with its chosen buffered regenerator (sizes.CELL_DESIGNS): 2 x (2 + 2 + 1)
    # around the tree; the chapter's regenerator (2.2.2, fig. 2.32: inverter + keeper) gives 18
    assert lines[-1] == "transistors: 6 in the tree, 22 in all"
    assert len(cell_netlist(load_spec(FG), design=DEFAULTS[("leap", 1)]).devices) == 18


def test_json_object():
    p = run(FG, "--json")
    assert p.returncode == 0, p.stderr
    r = json.loads(p.stdout)
    assert r["name"] == "leap_fg_1" and r["family"] == "leap"
    assert r["order"] == ["X3", "X1", "X2"]
    assert r["weights"] == {"X1": "3/4", "X2": "1/2", "X3": "3/4"}
    assert (r["tree_transistors"], r["transistors"]) == (6, 22)
    assert r["circuit"]["gates"] == 5 and r["circuit"]["xor_gates"] == 0


def test_order_override_and_cdl(tmp_path):
    out = tmp_path / "xyz.cdl"
    p = run(SPECS / "chap_xyz.yaml", "--order", "Y,Z,X", "--cdl", out, "--json")
    assert p.returncode == 0, p.stderr
    r = json.loads(p.stdout)
    assert r["order"] == ["Y", "Z", "X"] and r["order_source"] == "override"
    assert r["tree_transistors"] == 6
    spec = load_spec(SPECS / "chap_xyz.yaml")
    assert out.read_text() == cdl_text(cell_netlist(spec, order=["Y", "Z", "X"]))


BAD = [
    ([SPECS / "bad_missing_row.yaml"], "lacks input vector"),
    ([SPECS / "bad_utf8.yaml"], "not UTF-8"),
    ([SPECS / "chap_xyz.yaml", "--order", "X,Y,W"], "names 'W', not an input"),
    ([SPECS / "chap_xyz.yaml", "--order", "X,Y"], "not a permutation"),
    ([SPECS / "no_such_spec.yaml"], "spec file not found"),
    (["leap_nosuch_9"], "unknown cell 'leap_nosuch_9'"),
    ([SPECS], "is a folder, not a file"),
    ([SPECS / "chap_xyz.yaml", "--order", ""], "order names '', not an input"),
    ([], "the following arguments are required: spec"),
    ([SPECS / "leap_tielo_1.yaml"], "an output is constant"),
]


@pytest.mark.parametrize("args,message", BAD, ids=[m for _, m in BAD])
def test_bad_input_is_one_line_and_writes_nothing(tmp_path, args, message):
    out = tmp_path / "out.cdl"
    p = run(*args, "--cdl", out)
    assert p.returncode == 2
    assert p.stdout == ""
    lines = p.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("snippass: ") and message in lines[0], p.stderr
    assert not out.exists() and list(tmp_path.iterdir()) == []


def test_unwritable_cdl_is_one_line(tmp_path):
    p = run(FG, "--cdl", tmp_path)  # a folder
    assert p.returncode == 2 and p.stderr.startswith("snippass: cannot write")
    assert len(p.stderr.splitlines()) == 1 and list(tmp_path.iterdir()) == []


def test_unreadable_spec_in_process(monkeypatch, capsys, tmp_path):
    def refuse(self):
        raise PermissionError(13, "Permission denied")
    monkeypatch.setattr(Path, "read_bytes", refuse)
    assert cli.main([FG, "--cdl", str(tmp_path / "o.cdl")]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("snippass: ") and "cannot read" in err
    assert list(tmp_path.iterdir()) == []


def test_weights_that_fail_do_not_stop_a_given_order(monkeypatch, capsys):
    # with an order given the netlist does not need the weights: the report says why they are
    # missing; without one, the failure is the command's
    monkeypatch.setattr(synth, "MAX_GATES", 4)  # F/G needs 5
    assert cli.main([FG, "--order", "X1,X2,X3", "--json"]) == 0
    r = json.loads(capsys.readouterr().out)
    assert "weights" not in r and "no circuit of up to 4 gates" in r["weights_error"]
    assert r["order"] == ["X1", "X2", "X3"] and r["tree_transistors"] == 10
    assert cli.main([FG, "--order", "X1,X2,X3"]) == 0
    assert "weights: not computed (leap_fg_1: exact synthesis found no circuit of up to 4 gates)" \
        in capsys.readouterr().out.splitlines()
    assert cli.main([FG]) == 2
    assert "no circuit of up to 4 gates" in capsys.readouterr().err
