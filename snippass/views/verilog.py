"""Verilog simulation models in the style of the kit's sg13g2_stdcell.v.

Per cell: `timescale 1ns/10ps, `celldefine, a module with outputs first, the function as one
`assign` per output (checked against the Liberty `function` over all input vectors), and a
`specify` block with one (rise, fall) pair per Liberty timing arc, for posedge and negedge of
the related pin, as the kit writes them. Conditional arcs become `if (<sdf_cond>)` paths; an
unconditional arc beside conditional ones (the non-unate XOR arc) becomes `ifnone`.

Delay point: cell_rise / cell_fall are read at one table entry, by default the middle one of
each axis (index len//2: for the kit's 7x7 tables slew 0.3294 ns, load 0.0648 pF). The point
used is written in each module's header comment. Numbers are written as Python's shortest
round-trip form of the Liberty value, so the check can compare them exactly.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import sympy
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from ..errors import SpecError, UnknownCellError
from ..fileio import write_text

Point = tuple[int, int] | None  # (index_1 position, index_2 position); None = middle


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    cond: str | None      # Verilog condition, or None
    kind: str             # "if", "ifnone" or "plain"
    rise_ns: float
    fall_ns: float
    slew_ns: float
    load_pf: float


def _s(v) -> str:
    return v.value if isinstance(v, EscapedString) else str(v).strip('"')


def read_liberty(path: str | Path) -> Group:
    return parse_liberty(Path(path).read_text())


def _cell(lib: Group, name: str) -> Group:
    cells = [g for g in lib.get_groups("cell") if _s(g.args[0]) == name]
    if len(cells) != 1:
        raise UnknownCellError(f"cell {name} not in Liberty")
    return cells[0]


def _pins(cell: Group, direction: str) -> list[str]:
    return sorted(_s(p.args[0]) for p in cell.get_groups("pin") if _s(p["direction"]) == direction)


def _when_to_verilog(when: str) -> str:
    return "(" + when.replace("!", "~").replace("*", "&").replace("+", "|") + ")"


def _table_value(t: Group, point: Point) -> tuple[float, float, float]:
    vals = t.get_array("values")
    i1 = t.get_array("index_1").ravel()
    i2 = t.get_array("index_2").ravel()
    i, j = point if point is not None else (len(i1) // 2, len(i2) // 2)
    if not (0 <= i < len(i1) and 0 <= j < len(i2)):
        raise SpecError(f"delay point {point} outside a {len(i1)}x{len(i2)} table")
    return float(vals[i][j]), float(i1[i]), float(i2[j])


def liberty_arcs(cell: Group, point: Point = None) -> list[Arc]:
    """The combinational delay arcs of a Liberty cell, in file order, read at `point`."""
    arcs = []
    for pin in cell.get_groups("pin"):
        if _s(pin["direction"]) != "output":
            continue
        out = _s(pin.args[0])
        groups = [t for t in pin.get_groups("timing")
                  if _s(t.get("timing_type", "combinational")) == "combinational"]
        conditional = {_s(t["related_pin"]) for t in groups if "when" in t or "sdf_cond" in t}
        for t in groups:
            rel = _s(t["related_pin"])
            if "sdf_cond" in t:
                cond, kind = _s(t["sdf_cond"]), "if"
            elif "when" in t:
                cond, kind = _when_to_verilog(_s(t["when"])), "if"
            else:
                cond, kind = None, ("ifnone" if rel in conditional else "plain")
            rise, slew, load = _table_value(t.get_group("cell_rise"), point)
            fall, slew_f, load_f = _table_value(t.get_group("cell_fall"), point)
            if (slew, load) != (slew_f, load_f):
                raise SpecError(f"{out}<-{rel}: cell_rise and cell_fall index differ at {point}")
            arcs.append(Arc(out, rel, cond, kind, rise, fall, slew, load))
    return arcs


_VEXPR_OK = re.compile(r"^[A-Za-z0-9_\s~&|^()']*$")


def _eval_verilog(expr: str, env: dict[str, int]) -> int:
    """Value of a Verilog bitwise expression (~ & | ^, 1'b0/1'b1) for 0/1 inputs."""
    if not _VEXPR_OK.match(expr):
        raise SpecError(f"expression {expr!r}: only ~ & | ^ ( ) and pin names are supported")
    py = expr.replace("1'b0", "0").replace("1'b1", "1")
    if "'" in py:
        raise SpecError(f"expression {expr!r}: bad literal")
    names = set(re.findall(r"[A-Za-z_]\w*", py))
    if names - set(env):
        raise SpecError(f"expression {expr!r}: unknown names {sorted(names - set(env))}")
    return eval(py, {"__builtins__": {}}, dict(env)) & 1  # ints: ~x & 1 is not x


def _eval_liberty(func: str, env: dict[str, int]) -> int:
    f = parse_boolean_function(func)
    return int(bool(f.subs({sympy.Symbol(k): bool(v) for k, v in env.items()})))


def _check_function(cell: str, out: str, expr: str, lib_func: str | None, inputs: list[str]) -> None:
    if lib_func is None:
        raise SpecError(f"{cell}.{out}: Liberty has no function to check {expr!r} against")
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        env = dict(zip(inputs, bits))
        if _eval_verilog(expr, env) != _eval_liberty(lib_func, env):
            raise SpecError(f"{cell}.{out}: {expr!r} differs from Liberty {lib_func!r} at {env}")


def _num(v: float) -> str:
    return repr(float(v))


def _module(name: str, cell: Group, funcs: dict[str, str], point: Point, description: str) -> list[str]:
    outs, ins = _pins(cell, "output"), _pins(cell, "input")
    if sorted(funcs) != outs:
        raise SpecError(f"{name}: functions given for {sorted(funcs)}, Liberty outputs are {outs}")
    for o in outs:
        pin = next(p for p in cell.get_groups("pin") if _s(p.args[0]) == o)
        lib_func = _s(pin["function"]) if "function" in pin else None
        _check_function(name, o, funcs[o], lib_func, ins)
    arcs = liberty_arcs(cell, point)
    pts = sorted({(a.slew_ns, a.load_pf) for a in arcs})
    where = ", ".join(f"slew {_num(s)} ns / load {_num(c)} pF" for s, c in pts) or "no arcs"
    L = [f"// type: {re.sub(r'_[0-9]+$', '', name)}",
         "`timescale 1ns/10ps",
         "`celldefine",
         "//*****************************************************************",
         "//   technology       : SG13G2",
         f"//   module name      : {name}",
         f"//   cell_description : {description}",
         f"//   specify delays   : Liberty cell_rise/cell_fall at {where}",
         "//*****************************************************************",
         "",
         f"module {name} ({', '.join(outs + ins)});",
         "",
         f"\toutput {', '.join(outs)};",
         f"\tinput {', '.join(ins)};",
         "",
         "\t// Function",
         ""]
    L += [f"\tassign {o} = {funcs[o]};" for o in outs]
    L += ["", "\t// Timing", "", "\tspecify"]
    for a in arcs:
        delay = f"({_num(a.rise_ns)},{_num(a.fall_ns)})"
        for edge in ("posedge", "negedge"):
            path = f"({edge} {a.related} => ({a.output} : {a.related})) = {delay};"
            if a.kind == "if":
                L += [f"\t\tif ({a.cond})", f"\t\t\t{path}"]
            elif a.kind == "ifnone":
                L += ["\t\tifnone", f"\t\t\t{path}"]
            else:
                L += [f"\t\t{path}"]
    L += ["\tendspecify", "", "endmodule", "`endcelldefine", ""]
    return L


def write_function_model(name: str, inputs: list[str], outputs: list[str], functions: dict[str, str],
                         path: str | Path) -> Path:
    """The functional part of a cell's model (no specify block), for a cell that has no Liberty
    yet: the same `assign` lines write_verilog writes, outputs first as the kit does."""
    if sorted(functions) != sorted(outputs):
        raise SpecError(f"{name}: functions given for {sorted(functions)}, outputs are {sorted(outputs)}")
    for o in outputs:  # every name in the expression must be an input
        _eval_verilog(functions[o], dict.fromkeys(inputs, 0))
    L = ["`timescale 1ns/10ps", "`celldefine", f"module {name} ({', '.join(list(outputs) + list(inputs))});",
         f"\toutput {', '.join(outputs)};", f"\tinput {', '.join(inputs)};", ""]
    L += [f"\tassign {o} = {functions[o]};" for o in outputs]
    L += ["", "endmodule", "`endcelldefine", ""]
    return write_text(Path(path), "\n".join(L))


def write_verilog(cells: list[str], liberty_path: str | Path, path: str | Path,
                  functions: dict[str, dict[str, str]], *, point: Point = None) -> Path:
    """One Verilog file with a module per cell (sorted by name).

    functions[cell][output] is a Verilog expression over the input pins (~ & | ^ ( )), e.g.
    {"leap_xor2_1": {"X": "A ^ B"}}; it must equal the Liberty `function` on every vector.
    point: (index_1, index_2) positions of the delay tables; None = the middle entry.
    """
    lib = read_liberty(liberty_path)
    out = []
    for name in sorted(set(cells)):
        if name not in functions:
            raise SpecError(f"{name}: no functions entry")
        out += _module(name, _cell(lib, name), functions[name], point,
                       "snip-pass pass-transistor cell") + [""]
    path = Path(path)
    write_text(path, "\n".join(out))
    return path


_PATH_RE = re.compile(
    r"(?:(?P<if>if\s*\((?P<cond>.*)\))|(?P<ifnone>ifnone))?\s*"
    r"\(\s*(?P<edge>posedge|negedge)\s+(?P<rel>\w+)\s*=>\s*\(\s*(?P<out>\w+)\s*:\s*\w+\s*\)\s*\)"
    r"\s*=\s*\(\s*(?P<rise>[-+0-9.eE]+)\s*,\s*(?P<fall>[-+0-9.eE]+)\s*\)\s*;")


def read_verilog_paths(path: str | Path) -> dict[str, list[tuple]]:
    """module -> [(output, related, condition-or-'ifnone'-or-None, edge, rise, fall)]."""
    text = re.sub(r"//.*", "", Path(path).read_text())
    mods = {}
    for m in re.finditer(r"module\s+(\w+)\s*\(.*?endmodule", text, re.S):
        spec = re.search(r"specify(.*?)endspecify", m.group(0), re.S)
        body = " ".join(spec.group(1).split()) if spec else ""
        paths = []
        for stmt in body.split(";"):
            stmt = stmt.strip()
            if not stmt:
                continue
            p = _PATH_RE.fullmatch(stmt + ";")
            if not p:
                paths.append(("?", stmt, None, None, None, None))
                continue
            cond = p["cond"].strip() if p["if"] else ("ifnone" if p["ifnone"] else None)
            paths.append((p["out"], p["rel"], cond, p["edge"], float(p["rise"]), float(p["fall"])))
        mods[m.group(1)] = paths
    return mods


def check_verilog_delays(verilog_path: str | Path, liberty_path: str | Path, *,
                         point: Point = None) -> list[str]:
    """Problems where the Verilog specify paths differ from the Liberty arcs; [] = equal.

    Every Liberty combinational arc must appear once per edge with exactly the table value at
    `point` (same default as write_verilog), under the same condition; nothing extra.
    """
    lib = read_liberty(liberty_path)
    modules = read_verilog_paths(verilog_path)
    problems = [f"{name}: in the Liberty, no Verilog module" for name in
                sorted({str(c.args[0]).strip('"') for c in lib.get_groups("cell")} - set(modules))]
    for name, paths in sorted(modules.items()):
        try:
            cell = _cell(lib, name)
        except UnknownCellError as e:
            problems.append(f"{name}: {e}")
            continue
        want = []
        for a in liberty_arcs(cell, point):
            cond = a.cond if a.kind == "if" else ("ifnone" if a.kind == "ifnone" else None)
            for edge in ("posedge", "negedge"):
                want.append((a.output, a.related, cond, edge, a.rise_ns, a.fall_ns))
        got = list(paths)
        for w in want:
            if w in got:
                got.remove(w)
            else:
                problems.append(f"{name}: Liberty arc {w[1]}->{w[0]} {w[3]} cond={w[2]} "
                                f"(rise {w[4]}, fall {w[5]}) not in Verilog")
        for g in got:
            problems.append(f"{name}: Verilog path {g[1]}->{g[0]} {g[3]} cond={g[2]} "
                            f"(rise {g[4]}, fall {g[5]}) has no equal Liberty arc")
    return problems
