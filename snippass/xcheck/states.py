"""Side-input states and how Liberty writes them (`when`, `sdf_cond`).

A state is a tuple of (pin, level) in the cell's input order, e.g. (("B", 0),).
"""
from __future__ import annotations

import re

State = tuple[tuple[str, int], ...]


def when_text(state: State) -> str:
    """`A&!C`: the pins in the order given, `!` for a low one."""
    return "&".join(p if b else f"!{p}" for p, b in state)


def bits(state: State) -> str:
    """`A1C0`: a state as part of a file name."""
    return "".join(f"{p}{b}" for p, b in state) or "none"


def parse_when(text: str) -> dict[str, int] | None:
    """`A&!C` -> {A: 1, C: 0}; None when it is not a plain product of pin literals."""
    out: dict[str, int] = {}
    for lit in text.replace(" ", "").split("&"):
        m = re.fullmatch(r"(!?)([A-Za-z_]\w*)", lit)
        if not m or m.group(2) in out:
            return None
        out[m.group(2)] = 0 if m.group(1) else 1
    return out


def parse_sdf_cond(text: str) -> dict[str, int] | None:
    """`(A == 1'b1) && (C == 1'b0)` -> {A: 1, C: 0}; None when it is anything else."""
    out: dict[str, int] = {}
    for term in text.split("&&"):
        m = re.fullmatch(r"\s*\(\s*([A-Za-z_]\w*)\s*==\s*1'b([01])\s*\)\s*", term)
        if not m or m.group(1) in out:
            return None
        out[m.group(1)] = int(m.group(2))
    return out


def side_states(inputs: tuple[str, ...], pin: str) -> list[State]:
    """Every state of the inputs other than `pin`, in input order, all-low first."""
    others = [p for p in inputs if p != pin]
    n = len(others)
    return [tuple((p, (k >> (n - 1 - i)) & 1) for i, p in enumerate(others)) for k in range(2 ** n)]
