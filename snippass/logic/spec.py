"""Cell specs: a truth table in YAML, loaded and checked strictly.

A spec file looks like cells/leap_xor2_1.yaml: name, family, drive, inputs, outputs and
truth_table rows "bits:outbits" (input bits in `inputs` order, then the output bits). `order`
(the OBDD's variable order, root first) is optional: when present it overrides the weight
heuristic (order.py).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from .. import kit
from ..errors import SpecError, UnknownCellError

FAMILIES = ("leap", "cpl")
KEYS = ("name", "family", "drive", "inputs", "outputs", "truth_table")
OPTIONAL_KEYS = ("order",)
RESERVED = ("VDD", "VSS")
_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
_ROW = re.compile(r"([01]*):([01]*)\Z")


@dataclass(frozen=True)
class CellSpec:
    name: str
    family: str
    drive: int
    inputs: list[str]
    outputs: list[str]
    order: list[str] | None   # None: the weight heuristic chooses
    table: dict[tuple[int, ...], tuple[int, ...]]
    path: str = ""

    def output_column(self, output: str) -> dict[tuple[int, ...], int]:
        """Input vector (in `inputs` order) -> value of one output."""
        if output not in self.outputs:
            raise SpecError(f"{self.name}: no output named {output!r}")
        k = self.outputs.index(output)
        return {v: self.table[v][k] for v in vectors(self)}


# The cell's one declared pin order, the kit's style (`.SUBCKT sg13g2_xor2_1 X A B VDD VSS`):
# outputs, inputs, then the rails. Every positional use reads it (the CDL's .SUBCKT line, the
# Verilog module header, the block netlist written against lib/snippass.cdl, our benches), and
# the LEF and Liberty list their pins in it; the LVS stage checks the CDL against it.
def declared_pins(spec: CellSpec) -> dict[str, str]:
    """Pin -> *.PININFO direction (I, O, or B for the rails), in the declared order (outputs,
    inputs, VDD, VSS)."""
    return {**{p: "O" for p in spec.outputs}, **{p: "I" for p in spec.inputs}, **{r: "B" for r in RESERVED}}


def vectors(spec: CellSpec) -> list[tuple[int, ...]]:
    """All input vectors of a spec in truth-table order."""
    return all_vectors(len(spec.inputs))


def all_vectors(n_inputs: int) -> list[tuple[int, ...]]:
    """Every input vector in a fixed order: counting up, first input is the most significant bit.
    The one enumeration of vectors that specs, benches and views share."""
    return list(itertools.product((0, 1), repeat=n_inputs))


class _StrictLoader(yaml.SafeLoader):
    """SafeLoader that refuses duplicate mapping keys (plain PyYAML keeps the last silently)."""


def _no_duplicates(loader, node, deep=False):
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if isinstance(key, (list, dict, set)):
            raise SpecError(f"a list or mapping used as a key (line {key_node.start_mark.line + 1})")
        if key in seen:
            raise SpecError(f"duplicate key {key!r} (line {key_node.start_mark.line + 1})")
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


_StrictLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _no_duplicates)


def _resolve(name_or_path: str | Path) -> Path:
    s = str(name_or_path)
    if "/" in s or s.endswith((".yaml", ".yml")):
        p = Path(s)
        if p.is_dir():
            raise UnknownCellError(f"spec path is a folder, not a file: {p}")
        if not p.is_file():
            raise UnknownCellError(f"spec file not found: {p}")
        return p
    if not _IDENT.match(s):
        raise UnknownCellError(f"not a cell name: {s!r}")
    p = kit.CELLS / f"{s}.yaml"
    if not p.is_file():
        raise UnknownCellError(f"unknown cell {s!r} (no {p})")
    return p


def _names(where: str, key: str, value) -> list[str]:
    if not isinstance(value, list) or not value:
        raise SpecError(f"{where}: '{key}' must be a non-empty list of pin names")
    for n in value:
        if not isinstance(n, str) or not _IDENT.match(n):
            raise SpecError(f"{where}: '{key}' has an illegal name {n!r}")
        if n.upper() in RESERVED:
            raise SpecError(f"{where}: '{key}' uses reserved name {n!r}")
    folded = [n.upper() for n in value]
    dup = sorted({n for n in value if folded.count(n.upper()) > 1})
    if dup:
        raise SpecError(f"{where}: '{key}' repeats {', '.join(dup)} (names are case-insensitive)")
    return list(value)


def load_spec(name_or_path: str | Path) -> CellSpec:
    """Read and check a spec; a bare name is looked up as cells/<name>.yaml."""
    path = _resolve(name_or_path)
    where = str(path)
    try:
        raw = path.read_bytes()
    except OSError as e:
        raise SpecError(f"{where}: cannot read ({e.strerror or e})") from None
    try:
        data = yaml.load(raw.decode("utf-8"), Loader=_StrictLoader)
    except UnicodeDecodeError as e:
        raise SpecError(f"{where}: not UTF-8 text (byte {e.start})") from None
    except SpecError as e:
        raise SpecError(f"{where}: {e}") from None
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        line = f" at line {mark.line + 1}" if mark else ""
        raise SpecError(f"{where}: not valid YAML{line}") from None
    if not isinstance(data, dict):
        raise SpecError(f"{where}: top level must be a mapping")
    missing = [k for k in KEYS if k not in data]
    if missing:
        raise SpecError(f"{where}: missing key(s) {', '.join(missing)}")
    extra = sorted(str(k) for k in data if k not in KEYS + OPTIONAL_KEYS)
    if extra:
        raise SpecError(f"{where}: unknown key(s) {', '.join(extra)}")

    name = data["name"]
    if not isinstance(name, str) or not _IDENT.match(name):
        raise SpecError(f"{where}: illegal cell name {name!r}")
    if name != path.stem:
        raise SpecError(f"{where}: name {name!r} does not match the file name {path.stem!r}")
    family = data["family"]
    if family not in FAMILIES:
        raise SpecError(f"{where}: unknown family {family!r} (known: {', '.join(FAMILIES)})")
    drive = data["drive"]
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise SpecError(f"{where}: drive must be a positive integer, got {drive!r}")

    inputs = _names(where, "inputs", data["inputs"])
    outputs = _names(where, "outputs", data["outputs"])
    clash = sorted({i for i in inputs for o in outputs if i.upper() == o.upper()})
    if clash:
        raise SpecError(f"{where}: {', '.join(clash)} is both input and output")
    order = data.get("order")
    if order is not None:
        order = check_order(order, inputs, where)

    rows = data["truth_table"]
    if not isinstance(rows, list):
        raise SpecError(f"{where}: truth_table must be a list of \"bits:outbits\" strings")
    table: dict[tuple[int, ...], tuple[int, ...]] = {}
    for i, row in enumerate(rows, 1):
        if not isinstance(row, str):
            # unquoted 10:1 is read by YAML 1.1 as a base-60 number
            raise SpecError(f"{where}: truth_table row {i} ({row!r}) must be a quoted \"bits:outbits\" string")
        m = _ROW.match(row.strip())
        if not m:
            raise SpecError(f"{where}: truth_table row {i} {row!r} is not \"bits:outbits\" with 0/1 bits")
        ib, ob = m.group(1), m.group(2)
        if len(ib) != len(inputs) or len(ob) != len(outputs):
            raise SpecError(f"{where}: truth_table row {i} {row!r} needs {len(inputs)} input and "
                            f"{len(outputs)} output bit(s)")
        vec = tuple(int(c) for c in ib)
        if vec in table:
            raise SpecError(f"{where}: truth_table row {i} repeats input vector {ib}")
        table[vec] = tuple(int(c) for c in ob)
    want = all_vectors(len(inputs))
    lacking = ["".join(map(str, v)) for v in want if v not in table]
    if lacking:
        more = f" (+{len(lacking) - 4} more)" if len(lacking) > 4 else ""
        raise SpecError(f"{where}: truth_table lacks input vector(s) {', '.join(lacking[:4])}{more}")
    table = {v: table[v] for v in want}  # fixed key order
    return CellSpec(name=name, family=family, drive=drive, inputs=inputs, outputs=outputs,
                    order=order, table=table, path=where)


def spec_names() -> list[str]:
    """Every spec in cells/, by name."""
    return sorted(p.stem for p in kit.CELLS.glob("*.yaml"))


def check_order(order, inputs: list[str], where: str) -> list[str]:
    """An order must list every input once (spec files and --order alike)."""
    if not isinstance(order, list):
        raise SpecError(f"{where}: order {order!r} is not a permutation of inputs {inputs!r}")
    if not all(isinstance(x, str) for x in order):
        raise SpecError(f"{where}: order {order!r} must list input names (quote names YAML reads "
                        f"as other types)")
    unknown = [x for x in order if x not in inputs]
    if unknown:
        raise SpecError(f"{where}: order names {', '.join(map(repr, unknown))}, not an input "
                        f"of {inputs!r}")
    if sorted(order) != sorted(inputs):
        raise SpecError(f"{where}: order {order!r} is not a permutation of inputs {inputs!r}")
    return list(order)


# ---------------------------------------------------------------------------------------------
# Boolean expression of one output (Liberty `function`, Verilog assign)

_SYNTAX = {
    "liberty": {"not": "!", "and": "*", "or": "+", "xor": "^", "0": "0", "1": "1"},
    "verilog": {"not": "~", "and": "&", "or": "|", "xor": "^", "0": "1'b0", "1": "1'b1"},
}
_COVER_LIMIT = 20000  # combinations tried for an exact cover before falling back to greedy


def _support(col: dict[tuple[int, ...], int], n: int) -> list[int]:
    dep = []
    for i in range(n):
        if any(col[v] != col[v[:i] + (1 - v[i],) + v[i + 1:]] for v in col):
            dep.append(i)
    return dep


def _primes(ones: set[tuple[int, ...]], n: int) -> list[tuple]:
    """Prime implicants as cubes (tuple of 0/1/None), by brute force over all 3^n cubes."""
    implicants = []
    for cube in itertools.product((0, 1, None), repeat=n):
        pts = itertools.product(*[(0, 1) if c is None else (c,) for c in cube])
        if all(p in ones for p in pts):
            implicants.append(cube)
    imp = set(implicants)

    def widened(c):
        for i, x in enumerate(c):
            if x is not None and c[:i] + (None,) + c[i + 1:] in imp:
                return True
        return False
    return [c for c in implicants if not widened(c)]


def _covers(cube, v) -> bool:
    return all(c is None or c == b for c, b in zip(cube, v))


def _min_sop(ones: set[tuple[int, ...]], n: int) -> list[tuple]:
    if not ones:
        return []
    primes = _primes(ones, n)
    # fewer literals first, then terms over earlier inputs, plain before negated literals
    key = lambda c: (sum(x is not None for x in c), [{1: 0, 0: 1, None: 2}[x] for x in c])
    primes.sort(key=key)
    # greedy first: an upper bound, and the answer if the exact search is too big
    left, greedy = set(ones), []
    while left:
        best = max(primes, key=lambda c: (sum(_covers(c, v) for v in left), -key(c)[0]))
        greedy.append(best)
        left -= {v for v in left if _covers(best, v)}
    tried = 0
    for k in range(1, len(greedy)):
        best_k = None
        for combo in itertools.combinations(primes, k):
            tried += 1
            if tried > _COVER_LIMIT:
                # a k-term cover found before the limit still beats the longer greedy one
                return sorted(best_k[1] if best_k else greedy, key=key)
            if all(any(_covers(c, v) for c in combo) for v in ones):
                lits = sum(key(c)[0] for c in combo)
                if best_k is None or lits < best_k[0]:
                    best_k = (lits, combo)
        if best_k:
            return sorted(best_k[1], key=key)
    return sorted(greedy, key=key)


def _sop_text(cubes, names, s) -> tuple[str, int, bool]:
    """(text, literal count, already wrapped); products in parentheses, as the kit writes."""
    terms = []
    for c in cubes:
        lits = [names[i] if x == 1 else s["not"] + names[i] for i, x in enumerate(c) if x is not None]
        terms.append(lits)
    n_lits = sum(len(t) for t in terms)
    if len(terms) == 1:
        t = terms[0]
        if len(t) == 1:
            return t[0], n_lits, False
        return "(" + s["and"].join(t) + ")", n_lits, True
    parts = [t[0] if len(t) == 1 else "(" + s["and"].join(t) + ")" for t in terms]
    return s["or"].join(parts), n_lits, False


def function_expr(spec: CellSpec, output: str, syntax: str = "liberty") -> str:
    """A boolean expression for one output: XOR/XNOR when it is a parity, else a minimal SOP
    of the function or of its complement (whichever has fewer literals)."""
    if syntax not in _SYNTAX:
        raise SpecError(f"unknown expression syntax {syntax!r} (liberty or verilog)")
    s = _SYNTAX[syntax]
    col = spec.output_column(output)
    n = len(spec.inputs)
    dep = _support(col, n)
    if not dep:
        return s[str(col[(0,) * n])]
    names = [spec.inputs[i] for i in dep]
    # restrict to the support
    sub = {}
    for v, val in col.items():
        sub[tuple(v[i] for i in dep)] = val
    parity = _parity_form(sub, names, s)
    if parity:
        return parity
    m = len(dep)
    ones = {v for v, val in sub.items() if val}
    zeros = {v for v, val in sub.items() if not val}
    direct, n_d, _ = _sop_text(_min_sop(ones, m), names, s)
    inner, n_c, wrapped = _sop_text(_min_sop(zeros, m), names, s)
    comp = s["not"] + (inner if wrapped else "(" + inner + ")")
    # fewer literals wins; then fewer negations; then the complemented form (kit: !(A), !(A*B))
    if (n_c, comp.count(s["not"])) <= (n_d, direct.count(s["not"])):
        return comp
    return direct


def _parity_form(sub: dict[tuple[int, ...], int], names: list[str], s: dict) -> str | None:
    """`(A^B)`, `!(A^B)` or a product of literals times a parity, e.g. `(X*(Y^Z))`; None if
    the function is not of that shape. `sub` is over the function's support only."""
    n = len(names)
    ones = [v for v, x in sub.items() if x]
    if not ones:
        return None
    # literals implied by f = 1: f = (their product) * g(other variables)
    fixed = {i: ones[0][i] for i in range(n) if all(v[i] == ones[0][i] for v in ones)}
    rest = [i for i in range(n) if i not in fixed]
    if len(rest) < 2:
        return None
    g = {}
    for v, x in sub.items():
        if all(v[i] == b for i, b in fixed.items()):
            g[tuple(v[i] for i in rest)] = x
    par = {v: sum(v) % 2 for v in g}
    if g == par:
        xor = "(" + s["xor"].join(names[i] for i in rest) + ")"
    elif all(g[v] != par[v] for v in g):
        xor = s["not"] + "(" + s["xor"].join(names[i] for i in rest) + ")"
    else:
        return None
    if not fixed:
        return xor
    lits = [names[i] if b else s["not"] + names[i] for i, b in sorted(fixed.items())]
    return "(" + s["and"].join(lits + [xor]) + ")"
