"""Every view of lib/ lists each shipped cell's pins in its one declared order with the declared
directions (logic/spec.declared_pins: outputs, inputs, VDD, VSS, the kit's style
`X A B VDD VSS`): the CDL's .SUBCKT line and *.PININFO, the Verilog module header and its
input/output declarations, the LEF's PIN blocks and DIRECTIONs, each Liberty's pin groups
(signal pins only where a view has no rails). Planted damage in a copy of each view is named.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from snippass import build, kit
from snippass.logic.spec import declared_pins, load_spec
from snippass.verify import lvs

LIB_FILES = {"cdl": "snippass.cdl", "verilog": "snippass.v", "lef": "snippass.lef",
             **{f"liberty {c}": build.lib_file(c) for c in build.CORNERS}}
LEF_DIR = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}


def cdl_pins(text: str, cell: str) -> list[tuple[str, str]] | None:
    defs = lvs.subckt_headers(text).get(cell.upper())
    if not defs or len(defs) != 1:
        return None
    ports, pininfo = defs[0]
    dirs = dict(e.rsplit(":", 1) for e in pininfo if ":" in e)
    return [(p, dirs.get(p, "?")) for p in ports]


def verilog_pins(text: str, cell: str) -> list[tuple[str, str]] | None:
    m = re.search(rf"^module\s+{cell}\s*\(([^)]*)\);(.*?)^endmodule", text, re.M | re.S)
    if not m:
        return None
    dirs = {}
    for kind, names in re.findall(r"^\s*(input|output)\s+([^;]+);", m.group(2), re.M):
        dirs.update({n.strip(): "I" if kind == "input" else "O" for n in names.split(",")})
    return [(p.strip(), dirs.get(p.strip(), "?")) for p in m.group(1).split(",")]


def lef_pins(text: str, cell: str) -> list[tuple[str, str]] | None:
    m = re.search(rf"^MACRO\s+{cell}\s*$(.*?)^END\s+{cell}\s*$", text, re.M | re.S)
    if not m:
        return None
    return [(p, LEF_DIR.get(d, "?")) for p, d in
            re.findall(r"^\s*PIN\s+(\S+)\s*$\s*DIRECTION\s+(\S+)\s*;", m.group(1), re.M)]


def liberty_pins(text: str, cell: str) -> list[tuple[str, str]] | None:
    start = re.search(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)\s*{{", text, re.M)
    if not start:
        return None
    depth, i = 1, start.end()
    while depth and i < len(text):  # the cell group's body, to its closing brace
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    body = text[start.end():i]
    return [(p, {"input": "I", "output": "O"}.get(d, "?")) for p, d in
            re.findall(r"^\s{4}pin\s*\(\s*\"?(\w+)\"?\s*\)\s*{\s*direction\s*:\s*\"?(\w+)\"?\s*;", body, re.M)]


READERS = {"cdl": cdl_pins, "verilog": verilog_pins, "lef": lef_pins}


def disagreements(lib_dir: Path, cell: str) -> list[str]:
    """Each view whose pins of `cell` differ from the declared order or directions, named."""
    want = list(declared_pins(load_spec(cell)).items())
    signals = [(p, d) for p, d in want if d != "B"]
    out = []
    for view, name in LIB_FILES.items():
        path = lib_dir / name
        if not path.is_file():
            raise FileNotFoundError(f"{view}: no {path}")
        got = READERS.get(view, liberty_pins)(path.read_text(), cell)
        expect = want if view in ("cdl", "lef") else signals
        if got is None:
            out.append(f"{view} ({name}): no {cell}")
        elif got != expect:
            out.append(f"{view} ({name}): {cell} pins {got}, declared {expect}")
    return out


@pytest.mark.parametrize("cell", build.CELLS)
def test_every_view_has_the_declared_pin_order(cell):
    assert disagreements(kit.LIB, cell) == []


def test_declared_order_is_outputs_inputs_rails():
    spec = load_spec("leap_xnor2_1")
    assert list(declared_pins(spec).items()) == [("Y", "O"), ("A", "I"), ("B", "I"), ("VDD", "B"), ("VSS", "B")]


# ---------------------------------------------------------------- planted damage, one view each

CELL = build.CELLS[0]


def _swap_first(text: str, pattern: str, a: str, b: str) -> str:
    """Swap a and b inside the first match of pattern (a regex whose group 0 holds both)."""
    m = re.search(pattern, text, re.M | re.S)
    assert m, pattern
    seg = m.group(0).replace(a, "\0").replace(b, a).replace("\0", b)
    return text[:m.start()] + seg + text[m.end():]


def _damage(lib: Path, view: str) -> None:
    spec = load_spec(CELL)
    a, b, out = spec.inputs[0], spec.inputs[1], spec.outputs[0]
    if view == "cdl":
        p = lib / LIB_FILES["cdl"]
        p.write_text(_swap_first(p.read_text(), rf"^\.SUBCKT {CELL} [^\n]*", f" {a} ", f" {b} "))
    elif view == "verilog":
        p = lib / LIB_FILES["verilog"]
        p.write_text(_swap_first(p.read_text(), rf"^module {CELL} \([^)]*\)", f"{a}, {b}", f"{b}, {a}"))
    elif view == "lef":  # the output's DIRECTION made INPUT
        p = lib / LIB_FILES["lef"]
        p.write_text(_swap_first(p.read_text(), rf"^MACRO {CELL}$.*?PIN {out}\s+DIRECTION OUTPUT", "OUTPUT", "INPUT"))
    else:  # a Liberty file: its input pin groups in the other order
        p = lib / LIB_FILES[view]
        text = p.read_text()
        start = text.index(f"cell ({CELL})")
        ia, ib = text.index(f"    pin ({a})", start), text.index(f"    pin ({b})", start)
        p.write_text(text[:ia] + text[ia:ib].replace(f"pin ({a})", f"pin ({b})", 1)
                     + text[ib:].replace(f"pin ({b})", f"pin ({a})", 1))


@pytest.mark.parametrize("view", list(LIB_FILES))
def test_damaged_view_is_named_and_the_others_agree(tmp_path, view):
    for name in LIB_FILES.values():
        shutil.copy(kit.LIB / name, tmp_path / name)
    _damage(tmp_path, view)
    got = disagreements(tmp_path, CELL)
    assert len(got) == 1 and got[0].startswith(f"{view} ("), got


@pytest.mark.parametrize("view", ["cdl", "verilog", "lef", "liberty typ"])
def test_cell_missing_from_a_view_is_named(tmp_path, view):
    for name in LIB_FILES.values():
        shutil.copy(kit.LIB / name, tmp_path / name)
    p = tmp_path / LIB_FILES[view]
    p.write_text(p.read_text().replace(CELL, "other_cell"))
    assert disagreements(tmp_path, CELL) == [f"{view} ({LIB_FILES[view]}): no {CELL}"]


def test_missing_view_file_fails(tmp_path):
    for name in LIB_FILES.values():
        shutil.copy(kit.LIB / name, tmp_path / name)
    (tmp_path / LIB_FILES["lef"]).unlink()
    with pytest.raises(FileNotFoundError, match="lef"):
        disagreements(tmp_path, CELL)
