"""Device placement: a gate matrix of alternating diffusion (D) and gate (G) columns.

Every NMOS sits in the N row, every PMOS in the P row. An NMOS and a PMOS with the same gate
net share one G column (one straight poly strip). Neighbouring devices in a row share a D
column when they have a source/drain net in common (diffusion sharing); otherwise the row is
broken by an empty G column. The order of columns is found by a bounded branch-and-bound
search (fewest columns, ties broken by the order in which candidates are tried, so the result
is deterministic). The CP-SAT placer replaces this in a later issue.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..errors import StageError

ENGINE = "gate-matrix"  # the placer's name in layout.json and figures.json
ROWS = ("N", "P")
SEARCH_LIMIT = 200_000  # branch-and-bound nodes; a count, never a time


@dataclass(frozen=True)
class Dev:
    """One transistor as placement sees it."""
    name: str
    row: str          # 'N' | 'P'
    gate: str
    sd: tuple[str, str]
    w_um: float
    l_um: float


@dataclass(frozen=True)
class GateSlot:
    dev: Dev
    left: str         # net on the D column left of the gate
    right: str


@dataclass
class Placement:
    """columns[k] for k even is a D column, odd a G column.

    d_nets[row][k]: the net on D column k of that row (None: no diffusion there).
    gates[row][k]: the GateSlot on G column k of that row (None: no device; "pass": no
    device, but the row's diffusion runs on through the column).
    contact[row][k]: whether D column k of that row carries contacts.
    """
    ncols: int
    d_nets: dict[str, list[str | None]] = field(default_factory=dict)
    gates: dict[str, list[GateSlot | None]] = field(default_factory=dict)
    contact: dict[str, list[bool]] = field(default_factory=dict)


def _items(devs: list[Dev]) -> list[tuple[Dev | None, Dev | None]]:
    """Pair each NMOS with a PMOS of the same gate net (in name order); others stay single."""
    pmos = [d for d in devs if d.row == "P"]
    items: list[tuple[Dev | None, Dev | None]] = []
    for n in (d for d in devs if d.row == "N"):
        mate = next((p for p in pmos if p.gate == n.gate), None)
        if mate is not None:
            pmos.remove(mate)
        items.append((n, mate))
    items.extend((None, p) for p in pmos)
    return items


def _orientations(dev: Dev) -> list[GateSlot]:
    a, b = dev.sd
    return [GateSlot(dev, a, b)] if a == b else [GateSlot(dev, a, b), GateSlot(dev, b, a)]


def place(devs: list[Dev]) -> Placement:
    """Fewest-column placement of `devs` (see module docstring)."""
    items = _items(devs)
    best: dict = {"cols": None, "seq": None}
    budget = [SEARCH_LIMIT]

    # A step appends one item: either straight after the current D column, or after a gap
    # (empty G column + new D column). `state[row]` is the net at the open right end of the
    # row's diffusion, or None when the row has no open diffusion.
    def extend(seq: list, state: dict[str, str | None], used: frozenset, cols: int) -> None:
        budget[0] -= 1
        if budget[0] < 0:
            return
        if best["cols"] is not None and cols + 2 * (len(items) - len(used)) >= best["cols"]:
            return
        if len(used) == len(items):
            best["cols"], best["seq"] = cols, list(seq)
            return
        for i, (n, p) in enumerate(items):
            if i in used:
                continue
            opts_n = _orientations(n) if n else [None]
            opts_p = _orientations(p) if p else [None]
            for on in opts_n:
                for op in opts_p:
                    pair = {"N": on, "P": op}
                    shares = all(pair[r] is None or state[r] is None or pair[r].left == state[r] for r in ROWS)
                    gap = 0 if shares else 2
                    new_state = {r: (pair[r].right if pair[r] else None) for r in ROWS}
                    seq.append((gap, pair))
                    extend(seq, new_state, used | {i}, cols + gap + 2)
                    seq.pop()

    extend([], {"N": None, "P": None}, frozenset(), 1)
    if best["seq"] is None:
        raise StageError(f"placement: no solution within {SEARCH_LIMIT} search nodes")
    return _columns(best["seq"], best["cols"])


def _columns(seq: list, ncols: int) -> Placement:
    pl = Placement(ncols,
                   {r: [None] * ncols for r in ROWS},
                   {r: [None] * ncols for r in ROWS},
                   {r: [False] * ncols for r in ROWS})
    k = 0  # current D column
    state: dict[str, str | None] = {"N": None, "P": None}
    for gap, pair in seq:
        if gap:
            # Rows whose next device continues the open net carry their diffusion across the
            # empty G column (no contact needed on the far side); the others end here.
            for r in ROWS:
                if state[r] is not None and pair[r] is not None and pair[r].left == state[r]:
                    pl.d_nets[r][k + 2] = state[r]
                    pl.gates[r][k + 1] = "pass"  # diffusion without a gate
                else:
                    state[r] = None
            k += 2
        for r in ROWS:
            slot = pair[r]
            if slot is None:
                state[r] = None
                continue
            if pl.d_nets[r][k] is None:  # else reached through a pass-through: no contact of its own
                pl.d_nets[r][k] = slot.left
                pl.contact[r][k] = True
            pl.gates[r][k + 1] = slot
            pl.d_nets[r][k + 2] = slot.right
            pl.contact[r][k + 2] = True
            state[r] = slot.right
        k += 2
    return pl
