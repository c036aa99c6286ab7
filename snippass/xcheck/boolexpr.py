"""Boolean function strings as Liberty (`!A`, `A'`, `*`/`&`, `+`/`|`, `^`) and Verilog
(`~A`, `&`, `|`, `^`, `1'b0`) write them, evaluated over input vectors.

Precedence follows each language: Liberty binds ^ before AND before OR; Verilog binds AND
before ^ before OR. Juxtaposition (AND by a space) is not read: it is an error.
"""
from __future__ import annotations

import re

from . import BadInput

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


def truth(text: str, inputs: tuple[str, ...], syntax: str = "liberty") -> dict[tuple[int, ...], int]:
    """Output per input vector (vectors over `inputs`, first input the most significant)."""
    tree = parse(text, syntax)
    unknown = variables(tree) - set(inputs)
    if unknown:
        raise BadInput(f"function '{text}' names {sorted(unknown)}, not inputs {list(inputs)}")
    return {v: evaluate(tree, dict(zip(inputs, v))) for v in all_vectors(len(inputs))}


def all_vectors(n: int) -> list[tuple[int, ...]]:
    return [tuple((k >> (n - 1 - i)) & 1 for i in range(n)) for k in range(2 ** n)]
