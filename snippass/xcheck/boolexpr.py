"""Input vectors and states, and boolean function strings as Liberty (`!A`, `A'`, `*`/`&`,
`+`/`|`, `^`) and Verilog (`~A`, `&`, `|`, `^`, `1'b0`) write them, evaluated over the vectors;
how Liberty writes a state (`when`, `sdf_cond`).

Precedence follows each language: Liberty binds ^ before AND before OR; Verilog binds AND
before ^ before OR. Juxtaposition (AND by a space) is not read: it is an error.
"""
from __future__ import annotations

import re

from . import BadInput

Vector = tuple[int, ...]  # levels of the inputs in the cell's order, first the most significant
State = tuple[tuple[str, int], ...]  # (pin, level) in the cell's input order, e.g. (("B", 0),)

_TOKEN = re.compile(r"\s*(1'b[01]|[A-Za-z_][A-Za-z0-9_]*|[01]|[!~'&*|+^()])")
# binary operators from loosest to tightest
_LEVELS = {
    "liberty": (("|", "+"), ("&", "*"), ("^",)),
    "verilog": (("|", "+"), ("^",), ("&", "*")),
}
_OPS = {"|": "or", "+": "or", "&": "and", "*": "and", "^": "xor"}


def _tokens(text: str) -> list[str]:
    out, pos = [], 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise BadInput(f"function '{text}': cannot read from '{text[pos:]}'")
        out.append(m.group(1))
        pos = m.end()
    return out


def parse(text: str, syntax: str = "liberty"):
    """The expression as nested tuples: ('var', name) / ('const', 0|1) / ('not', e) /
    (op, a, b)."""
    toks = _tokens(text)
    levels = _LEVELS[syntax]
    k = 0

    def peek():
        return toks[k] if k < len(toks) else None

    def binary(level: int):
        nonlocal k
        if level == len(levels):
            return unary()
        left = binary(level + 1)
        while peek() in levels[level]:
            op = _OPS[toks[k]]
            k += 1
            left = (op, left, binary(level + 1))
        return left

    def unary():
        nonlocal k
        tok = peek()
        if tok is None:
            raise BadInput(f"function '{text}' ends early")
        k += 1
        if tok in ("!", "~"):
            node = ("not", unary())
        elif tok == "(":
            node = binary(0)
            if peek() != ")":
                raise BadInput(f"function '{text}': missing ')'")
            k += 1
        elif tok in ("0", "1", "1'b0", "1'b1"):
            node = ("const", int(tok[-1]))
        elif re.fullmatch(r"[A-Za-z_]\w*", tok):
            node = ("var", tok)
        else:
            raise BadInput(f"function '{text}': unexpected '{tok}'")
        while peek() == "'":  # Liberty's postfix NOT
            k += 1
            node = ("not", node)
        return node

    tree = binary(0)
    if k != len(toks):
        raise BadInput(f"function '{text}': unexpected '{toks[k]}'")
    return tree


def variables(tree) -> set[str]:
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(variables(t) for t in tree[1:]))


def evaluate(tree, levels: dict[str, int]) -> int:
    kind = tree[0]
    if kind == "var":
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    a, b = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


def truth(text: str, inputs: tuple[str, ...], syntax: str = "liberty") -> dict[Vector, int]:
    """Output per input vector (vectors over `inputs`, first input the most significant)."""
    tree = parse(text, syntax)
    unknown = variables(tree) - set(inputs)
    if unknown:
        raise BadInput(f"function '{text}' names {sorted(unknown)}, not inputs {list(inputs)}")
    return {v: evaluate(tree, dict(zip(inputs, v))) for v in all_vectors(len(inputs))}


def all_vectors(n: int) -> list[Vector]:
    """Every vector of n inputs, all-low first."""
    return [tuple((k >> (n - 1 - i)) & 1 for i in range(n)) for k in range(2 ** n)]


def vector_text(vec: Vector) -> str:
    """`01`: a vector as a datasheet row, a file name and a message print it."""
    return "".join(map(str, vec))


def side_states(inputs: tuple[str, ...], pin: str) -> list[State]:
    """Every state of the inputs other than `pin`, in input order, all-low first."""
    others = [p for p in inputs if p != pin]
    return [tuple(zip(others, vec)) for vec in all_vectors(len(others))]


def when_text(state: State) -> str:
    """`A&!C`: the pins in the order given, `!` for a low one."""
    return "&".join(p if b else f"!{p}" for p, b in state)


def bits(state: State) -> str:
    """`A1C0`: a state as part of a file name."""
    return "".join(f"{p}{b}" for p, b in state) or "none"


def state_of(when: str, pins: tuple[str, ...] | list[str]) -> tuple[State | None, bool]:
    """The state a `when` (`A&!C`) gives `pins`, and whether it lists them in their order;
    (None, False) unless it is one plain literal for each pin."""
    levels: dict[str, int] = {}
    for lit in when.replace(" ", "").split("&"):
        m = re.fullmatch(r"(!?)([A-Za-z_]\w*)", lit)
        if not m or m.group(2) in levels:
            return None, False
        levels[m.group(2)] = 0 if m.group(1) else 1
    if sorted(levels) != sorted(pins):
        return None, False
    state = tuple((p, levels[p]) for p in pins)
    return state, when == when_text(state)


def parse_sdf_cond(text: str) -> dict[str, int] | None:
    """`(A == 1'b1) && (C == 1'b0)` -> {A: 1, C: 0}; None when it is anything else."""
    out: dict[str, int] = {}
    for term in text.split("&&"):
        m = re.fullmatch(r"\s*\(\s*([A-Za-z_]\w*)\s*==\s*1'b([01])\s*\)\s*", term)
        if not m or m.group(1) in out:
            return None
        out[m.group(1)] = int(m.group(2))
    return out
