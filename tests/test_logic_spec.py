"""Spec loading, strict checks and the boolean expression of an output."""
import itertools
import re
from pathlib import Path

import pytest

from snippass import kit
from snippass.errors import SpecError, UnknownCellError
from snippass.logic import spec as spec_module
from snippass.logic.spec import function_expr, load_spec, vectors

SPECS = Path(__file__).parent / "cases" / "specs"


def spec_of(name: str):
    """A cell spec from cells/, else a test spec from tests/cases/specs/ (shared by the
    test_logic_* modules)."""
    path = kit.CELLS / f"{name}.yaml"
    return load_spec(path if path.exists() else SPECS / f"{name}.yaml")


def test_xor2_loads_by_name():
    s = load_spec("leap_xor2_1")
    assert (s.name, s.family, s.drive) == ("leap_xor2_1", "leap", 1)
    assert s.inputs == ["A", "B"] and s.outputs == ["X"] and s.order is None
    assert s.table == {(0, 0): (0,), (0, 1): (1,), (1, 0): (1,), (1, 1): (0,)}


def test_vectors_fixed_order():
    s = spec_of("leap_mux2_1")
    assert vectors(s) == list(itertools.product((0, 1), repeat=3))
    assert list(s.table) == vectors(s)


def test_unknown_cell():
    with pytest.raises(UnknownCellError, match="no_such_cell"):
        load_spec("no_such_cell")


def test_a_folder_is_not_a_spec(tmp_path):
    (tmp_path / "x.yaml").mkdir()
    with pytest.raises(UnknownCellError, match="is a folder, not a file"):
        load_spec(tmp_path / "x.yaml")


def test_unreadable_spec_is_one_line(monkeypatch):
    # root reads files whatever their mode, so the failed read is planted
    def refuse(self):
        raise PermissionError(13, "Permission denied")
    monkeypatch.setattr(Path, "read_bytes", refuse)
    with pytest.raises(SpecError, match=r"chap_xyz.yaml: cannot read \(Permission denied\)$"):
        load_spec(SPECS / "chap_xyz.yaml")


def test_order_is_optional_and_checked():
    assert load_spec(SPECS / "chap_xyz.yaml").order is None
    assert load_spec(SPECS / "chap_xyz_worse.yaml").order == ["Y", "Z", "X"]
    with pytest.raises(SpecError, match="order names '', not an input"):
        spec_module.check_order(["X", "", "Z"], ["X", "Y", "Z"], "w")


BAD = {
    "bad_dup_row": "repeats input vector 01",
    "bad_missing_row": "lacks input vector",
    "bad_bits": "not \"bits:outbits\"",
    "bad_width": "needs 2 input and 1 output",
    "bad_family": "unknown family 'pmos'",
    "bad_order": "order names 'C', not an input",
    "bad_order_dup": "not a permutation",
    "bad_vdd_pin": "reserved name 'VDD'",
    "bad_pin_name": "illegal name '2B'",
    "bad_in_out": "both input and output",
    "bad_drive": "drive must be a positive integer",
    "bad_name_mismatch": "does not match the file name",
    "bad_unquoted": "must be a quoted",
    "bad_extra_key": "unknown key",
    "bad_dup_key": "duplicate key 'family'",
    "bad_order_type": "order ['A', True] must list input names",
    "bad_utf8": "not UTF-8 text (byte 73)",
    "bad_list_key": "a list or mapping used as a key (line 5)",
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_malformed_spec_one_line_error(case):
    path = SPECS / f"{case}.yaml"
    with pytest.raises(SpecError) as e:
        load_spec(path)
    msg = str(e.value)
    assert "\n" not in msg
    assert msg.startswith(str(path) + ": ")
    assert BAD[case] in msg


def _eval(expr: str, env: dict) -> int:
    """Evaluate a Liberty expression with Python operators (^ only appears between names)."""
    py = expr.replace("!", " not ").replace("*", " and ").replace("+", " or ")
    return int(bool(eval(py, {}, dict(env))))


@pytest.mark.parametrize("name,expected", [
    ("leap_and2_1", "(A*B)"),
    ("leap_xnor2_1", "!(A^B)"),
    ("leap_inv_1", "!(A)"),
    ("leap_mux2_1", "(A0*!S)+(A1*S)"),
    ("leap_maj3_1", "(A*B)+(A*C)+(B*C)"),
    ("chap_xyz", "(X*(Y^Z))"),
    ("leap_nand3b_1", "!(!A_N*A*B)"),
    ("leap_buf_1", "A"),
    ("leap_tielo_1", "0"),
])
def test_function_expr_liberty(name, expected):
    s = spec_of(name)
    assert function_expr(s, s.outputs[0]) == expected


def test_function_expr_xor_and_verilog():
    s = load_spec("leap_xor2_1")
    assert function_expr(s, "X") == "(A^B)"
    assert function_expr(s, "X", syntax="verilog") == "(A^B)"
    x = spec_of("leap_xnor2_1")
    assert function_expr(x, "Y", syntax="verilog") == "~(A^B)"
    t = load_spec(SPECS / "leap_tielo_1.yaml")
    assert function_expr(t, "Y", syntax="verilog") == "1'b0"


@pytest.mark.parametrize("name", ["leap_and2_1", "leap_xnor2_1", "leap_mux2_1", "leap_ha_1",
                                  "chap_xyz", "leap_maj3_1", "leap_nand3b_1", "leap_inv_1"])
def test_function_expr_matches_table(name):
    s = spec_of(name)
    for out in s.outputs:
        expr = function_expr(s, out)
        assert re.fullmatch(r"[A-Za-z0-9_!*+^() ]+", expr)
        for v in vectors(s):
            env = dict(zip(s.inputs, v))
            assert _eval(expr, env) == s.table[v][s.outputs.index(out)], (out, v, expr)


def test_min_sop_keeps_a_cover_found_before_the_limit(monkeypatch):
    # A^B + B^C (all but 000 and 111): 6 primes, greedy takes 4, three suffice. Combinations of
    # 1 and 2 primes are 21 tries; the first 3-prime cover is the 8th of 20. With the limit hit
    # after that cover, the 3-term cover is returned, not the greedy 4-term one.
    ones = set(itertools.product((0, 1), repeat=3)) - {(0, 0, 0), (1, 1, 1)}
    monkeypatch.setattr(spec_module, "_COVER_LIMIT", 21 + 8)
    cover = spec_module._min_sop(ones, 3)
    assert len(cover) == 3
    assert {v for v in itertools.product((0, 1), repeat=3)
            if any(spec_module._covers(c, v) for c in cover)} == ones
    # a limit hit before any smaller cover still gives the greedy (correct) cover
    monkeypatch.setattr(spec_module, "_COVER_LIMIT", 21)
    assert len(spec_module._min_sop(ones, 3)) == 4
