"""The specification's limits, in one place: what a cell must meet beside its kit counterpart.

The gap list (snippass.gaps) judges every figure with these; the datasheets and the sizing study
state and use the same functions.
"""
from __future__ import annotations

# At the datasheet point, no edge slower than this multiple of the kit cell's.
DELAY_LIMIT_X_KIT = 2.0


def leakage_limit_pw(kit_pw) -> float:
    """Leakage limit at a corner: the kit cell's worst input vector there."""
    return max(kit_pw)


def leakage_ok(ours_pw, kit_pw) -> bool:
    """No vector of ours above the limit (equal is allowed)."""
    return max(ours_pw) <= leakage_limit_pw(kit_pw)


def delay_ok(ours_ns: float, kit_ns: float) -> bool:
    """Within the delay limit (exactly DELAY_LIMIT_X_KIT times the kit is allowed)."""
    return ours_ns <= DELAY_LIMIT_X_KIT * kit_ns
