"""Tolerances, and what every check returns.

A check is a pure function: parsed views + simulated measurements -> Outcome (how many
entries it compared, the largest relative deviation per entry type, one line per miss).
"""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Tol:
    """Pass when |a-b| <= max(rel * max(|a|, |b|), abs_): whichever is larger."""
    rel: float
    abs_: float
    unit: str

    def ok(self, a: float, b: float) -> bool:
        return abs(a - b) <= max(self.rel * max(abs(a), abs(b)), self.abs_)


TIME = Tol(0.05, 0.002, "ns")  # delays and transitions: 5 % or 2 ps
CAP = Tol(0.10, 0.0, "pF")  # input pin capacitance: 10 %
LEAKAGE = Tol(0.02, 0.05, "pW")  # standby power: 2 % or 0.05 pW
ENERGY = Tol(0.10, 0.0005, "pJ")  # internal_power: 10 % or 0.0005 pJ
AREA = Tol(0.001, 0.01, "um^2")  # Liberty area against the LEF SIZE: 0.1 % or 0.01 um^2
# A node counts as settled at a rail (and a DC output as a logic level) within this fraction
# of VDD of it.
RAIL_FRAC = 0.10
# A transient has settled before the next edge when, besides the output being at its rail,
# the VDD and VSS currents are within this of their DC values at the new input vector: every
# internal node is then still too (a keeper still pulling a pass node up is not). It bounds
# the error of the supply energy: 1 nA x VDD x a 50 ns window is 0.00007 pJ.
SETTLE_CURRENT_A = 1e-9


def deviation_pct(a: float, b: float) -> float:
    """|a-b| relative to the larger magnitude, in %."""
    big = max(abs(a), abs(b))
    return 0.0 if big == 0 else 100.0 * abs(a - b) / big


def rail_level(volts: float, vdd_v: float) -> int | None:
    """1 or 0 when within RAIL_FRAC*VDD of that rail, else None (not settled / no level)."""
    if abs(volts - vdd_v) <= RAIL_FRAC * vdd_v:
        return 1
    if abs(volts) <= RAIL_FRAC * vdd_v:
        return 0
    return None


def current_settled(residual_a: float) -> bool:
    return abs(residual_a) <= SETTLE_CURRENT_A


def matches_rounded(text: str, value: float) -> bool:
    """A figure printed with k decimals equals `value` rounded to k decimals (half a unit of
    the last printed digit either way)."""
    decimals = len(text.split(".")[1]) if "." in text else 0
    return abs(float(text) - value) <= 0.5 * 10.0 ** -decimals + 1e-12


@dataclass
class Outcome:
    entries: int = 0
    worst_pct: dict[str, float] = field(default_factory=dict)  # entry type -> largest deviation
    misses: list[str] = field(default_factory=list)

    def compare(self, kind: str, tol: Tol, stated: float, simulated: float, what: str) -> None:
        """Count one entry; a miss line when it is off by more than `tol`."""
        self.entries += 1
        dev = deviation_pct(stated, simulated)
        self.worst_pct[kind] = max(self.worst_pct.get(kind, 0.0), dev)
        if not tol.ok(stated, simulated):
            self.misses.append(f"{what}: stated {stated:.6g} {tol.unit}, simulated {simulated:.6g} {tol.unit} "
                               f"({dev:.1f} %, tolerance {100 * tol.rel:g} % or {tol.abs_:g} {tol.unit})")

    def expect(self, ok: bool, miss: str) -> bool:
        """Count one entry that is right or wrong (a state, a sense, a count)."""
        self.entries += 1
        if not ok:
            self.misses.append(miss)
        return ok

    def merge(self, other: Outcome) -> None:
        self.entries += other.entries
        for k, v in other.worst_pct.items():
            self.worst_pct[k] = max(self.worst_pct.get(k, 0.0), v)
        self.misses += other.misses


def table_points(n_slews: int, n_loads: int) -> list[tuple[int, int]]:
    """Entries compared in an n_slews x n_loads table: the four corners and the inside points
    (1, 1) and (n-2, m-2). A table with no inside point has fewer than 3 rows or columns."""
    last_i, last_j = n_slews - 1, n_loads - 1
    points = [(0, 0), (0, last_j), (last_i, 0), (last_i, last_j)]
    if n_slews >= 3 and n_loads >= 3:
        points += [(1, 1), (last_i - 1, last_j - 1)]
    return sorted(set(points))


def within_limit(value: float, limit: float) -> bool:
    """A limit is met when the value does not exceed it (equal passes)."""
    return value <= limit
