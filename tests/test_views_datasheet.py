"""Datasheet view: figures from a plain dict into Markdown, leakage limit applied per corner;
the tolerance a regenerated datasheet is held to."""
import copy

import pytest

from snippass.errors import SpecError
from snippass.views.datasheet import compare_numbers_text, write_datasheet

# TEST DATA: our numbers are made up; the kit typ numbers are sg13g2_xor2_1's Liberty values.
INFO = {
    "name": "leap_xor2_1",
    "description": "2-input XOR, LEAP pass-transistor style",
    "function": "X = A ^ B",
    "pins": [
        {"name": "A", "direction": "input", "use": "signal", "capacitance_pf": 0.004},
        {"name": "B", "direction": "input", "use": "signal", "capacitance_pf": 0.0041},
        {"name": "X", "direction": "output", "use": "signal"},
        {"name": "VDD", "direction": "inout", "use": "power"},
        {"name": "VSS", "direction": "inout", "use": "ground"},
    ],
    "transistors": 6,
    "width_sites": 6,
    "bound_sites": 5,
    "kit": {"name": "sg13g2_xor2_1", "transistors": 10, "width_sites": 8},
    "leakage": {
        "typ": {"conditions": "1.20 V 25 C", "vectors": [
            {"vector": "A=0 B=0", "ours_pw": 150.0, "kit_pw": 194.557},
            {"vector": "A=0 B=1", "ours_pw": 140.0, "kit_pw": 175.311},
            {"vector": "A=1 B=0", "ours_pw": 141.0, "kit_pw": 174.794},
            {"vector": "A=1 B=1", "ours_pw": 160.0, "kit_pw": 194.606}]},
        "slow": {"conditions": "1.08 V 125 C", "vectors": [
            {"vector": "A=0 B=0", "ours_pw": 5000.0, "kit_pw": 4000.0},
            {"vector": "A=1 B=1", "ours_pw": 3000.0, "kit_pw": 4500.0}]},
    },
    "delay": {"output": "X", "related_pin": "A", "corner": "typ", "slew_ns": 0.3294,
              "load_pf": 0.0648, "ours_rise_ns": 0.5, "ours_fall_ns": 0.3,
              "kit_rise_ns": 0.541445, "kit_fall_ns": 0.325972},
    "drc": "clean (0 items)",
    "lvs": "match",
}


def test_datasheet_content(tmp_path):
    text = write_datasheet(INFO, tmp_path / "leap_xor2_1.md").read_text()
    assert text.startswith("# leap_xor2_1\n")
    assert "**Function:** `X = A ^ B`" in text
    assert "| A | input | signal | 0.00400 |" in text
    assert "| Transistors | 6 | 10 |" in text
    assert "| Area (um^2) | 10.8864 | 14.5152 |" in text
    assert "| Width (sites of 0.48 um) | 6 | 8 |\n| Width bound (sites; snippass/layout/bound.py) | 5 | - |" in text
    assert "no vector of ours above the kit cell's worst vector at that corner" in text
    assert "| A=1 B=1 | 160.000 | 194.606 |" in text
    assert "Limit 194.606 pW: **pass**" in text
    assert "Limit 4500.000 pW: **MISS** (vector A=0 B=0 at 5000.000 pW)" in text
    assert text.index("### typ") < text.index("### slow")
    assert "| Rise (ns) | 0.5000 | 0.5414 |" in text
    assert "| LVS (kit deck and port check) | match |" in text


def test_limit_per_corner(tmp_path):
    ok = copy.deepcopy(INFO)
    ok["leakage"]["slow"]["vectors"][0]["ours_pw"] = 4500.0  # equal to the kit's worst: allowed
    text = write_datasheet(ok, tmp_path / "ok.md").read_text()
    assert "Limit 4500.000 pW: **pass**" in text and "MISS" not in text


def test_deterministic_and_order_free(tmp_path):
    a = write_datasheet(INFO, tmp_path / "a.md").read_bytes()
    shuffled = copy.deepcopy(INFO)
    shuffled["leakage"] = {"slow": INFO["leakage"]["slow"], "typ": INFO["leakage"]["typ"]}
    b = write_datasheet(shuffled, tmp_path / "b.md").read_bytes()
    assert a == b


def test_missing_key_is_named_and_nothing_written(tmp_path):
    bad = copy.deepcopy(INFO)
    del bad["leakage"]["slow"]
    with pytest.raises(SpecError, match="missing key leakage.slow"):
        write_datasheet(bad, tmp_path / "bad.md")
    assert not (tmp_path / "bad.md").exists()


# 1 % of the larger number or 1e-4, whichever is larger.
@pytest.mark.parametrize("a, b, same", [
    ("| Rise (ns) | 100.0 |", "| Rise (ns) | 101.0 |", True),     # 1 % of 101 is 1.01: inside
    ("| Rise (ns) | 100.0 |", "| Rise (ns) | 99.0 |", True),      # exactly 1 % of 100
    ("| Rise (ns) | 100.0 |", "| Rise (ns) | 101.02 |", False),   # + just past 1 %
    ("| Rise (ns) | 100.0 |", "| Rise (ns) | 98.99 |", False),    # - just past 1 %
    ("| Cap | 0.0001 |", "| Cap | 0.0002 |", True),               # exactly 1e-4 (1 % is far less)
    ("| Cap | 0.0001 |", "| Cap | 0.0 |", True),
    ("| Cap | 0.0001 |", "| Cap | 0.00021 |", False),            # + just past 1e-4
    ("| Cap | 0.0001 |", "| Cap | -0.00001 |", False),           # - just past 1e-4
    ("| Cap | 1e-4 |", "| Cap | 1.5e-4 |", True),
    ("| A=0 B=0 | 150.000 |", "| A=0 B=1 | 150.000 |", False),   # a word (here a small number) moved
    ("| Rise (ns) | 0.5000 |", "| Fall (ns) | 0.5000 |", False),
])
def test_compare_numbers_each_side(a, b, same):
    assert (compare_numbers_text(a, b) == []) is same
    assert (compare_numbers_text(b, a) == []) is same


def test_compare_numbers_names_the_line_and_counts():
    a = "# c\n| Rise (ns) | 100.0 |\n"
    assert compare_numbers_text(a, "# c\n| Rise (ns) | 103.0 |\n") == [
        "line 2: '| Rise (ns) | 100.0 |' vs '| Rise (ns) | 103.0 |'"]
    assert compare_numbers_text(a, a + "extra\n") == ["line counts differ: 2 vs 3"]


def test_regenerated_datasheet_compares_equal(tmp_path):
    text = write_datasheet(INFO, tmp_path / "a.md").read_text()
    moved = copy.deepcopy(INFO)
    moved["delay"]["ours_rise_ns"] *= 1.005
    assert compare_numbers_text(text, write_datasheet(moved, tmp_path / "b.md").read_text()) == []
    moved["delay"]["ours_rise_ns"] *= 1.02
    assert compare_numbers_text(text, write_datasheet(moved, tmp_path / "c.md").read_text()) != []
