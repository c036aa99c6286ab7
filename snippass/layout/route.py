"""Routing on two layers: vertical Metal1 wires on the columns, horizontal Metal2 rows.

Each column carries Metal1 wire pieces (`Seg`). A pin is a piece that must exist (contacts
on diffusion, a gate pad contact). A signal net whose pins lie in one column is joined by
Metal1 alone; otherwise it takes one Metal2 row, and each of its pins grows along its column
to a via on that row. Supply pins grow to their rail. A depth-first search assigns rows
(nets in a fixed order, rows by Metal1 length added), checking Metal1 spacing per column and
Metal2 spacing per row after every step; it stops after a fixed count of nodes. The z3
router replaces this in a later issue.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import StageError
from .geometry import Geometry

ENGINE = "columns"  # the router's name in layout.json and figures.json
SEARCH_LIMIT = 100_000  # depth-first nodes; a count, never a time


@dataclass(frozen=True)
class Pin:
    net: str
    col: int
    lo: int
    hi: int


@dataclass
class Routing:
    m1: dict[int, list[tuple[str, int, int]]]        # column -> (net, lo, hi)
    m2: list[tuple[str, int, int, int]]              # (net, y, x_lo, x_hi)
    vias: list[tuple[str, int, int]]                 # (net, col, y)


def _merge(pieces: list[tuple[str, int, int]], g: Geometry) -> list[tuple[str, int, int]] | None:
    """Join same-net pieces closer than M1 spacing, meet the area rule, check spacing.

    Returns the final pieces of one column, or None when two nets come too close.
    """
    space = g.d(g.r.M1_b)
    out: list[list] = []
    for net, lo, hi in sorted(pieces, key=lambda p: (p[1], p[2], p[0])):
        same = [p for p in out if p[0] == net and lo - p[2] < space and p[1] - hi < space]
        if same:
            s = same[0]
            s[1], s[2] = min(s[1], lo), max(s[2], hi)
        else:
            out.append([net, lo, hi])
    out.sort(key=lambda p: p[1])
    for i, p in enumerate(out):
        short = g.m1_min_len - (p[2] - p[1])
        if short > 0:
            # Grow towards the side with room; rails never need it.
            up_room = (out[i + 1][1] - space - p[2]) if i + 1 < len(out) else short
            grow_up = min(short, max(up_room, 0))
            p[2] += grow_up
            p[1] -= short - grow_up
    for a, b in zip(out, out[1:]):
        if b[1] - a[2] < space:  # pieces grown for area now too close (same net or not)
            return None
    return [tuple(p) for p in out]


def _m2_ok(spans: list[tuple[str, int, int, int]], g: Geometry) -> bool:
    space = g.d(g.r.Mn_b)
    by_row: dict[int, list] = {}
    for net, y, lo, hi in spans:
        by_row.setdefault(y, []).append((lo, hi, net))
    for items in by_row.values():
        items.sort()
        for (alo, ahi, an), (blo, bhi, bn) in zip(items, items[1:]):
            if blo - ahi < space:
                return False
    return True


def _vias_apart(cols: list[int], g: Geometry) -> bool:
    """Vias of one net share a row: neighbouring columns would put them closer than V1.b."""
    cols = sorted(cols)
    return all(g.x(b) - g.x(a) - g.via >= g.d(g.r.V1_b) for a, b in zip(cols, cols[1:]))


def _m2_span(net: str, y: int, cols: list[int], g: Geometry, width: int) -> tuple[str, int, int, int]:
    lo = g.x(min(cols)) - g.via_m2_end
    hi = g.x(max(cols)) + g.via_m2_end
    short = g.m2_min_len - (hi - lo)
    if short > 0:
        lo -= short // 2
        hi += short - short // 2
        edge = g.d(g.r.Mn_b) // 2
        if lo < edge:  # keep half a spacing from the cell edge for abutment
            hi += edge - lo
            lo = edge
        if hi > width - edge:
            lo -= hi - (width - edge)
            hi = width - edge
    return (net, y, lo, hi)


def route(pins: list[Pin], supplies: dict[str, str], ncols: int, width: int, g: Geometry,
          io_nets: tuple[str, ...] = ()) -> Routing:
    """supplies: {'VSS': 'bottom', 'VDD': 'top'}. io_nets: pins grown as long as room allows."""
    fixed: dict[int, list] = {c: [] for c in range(ncols)}
    rails = {"bottom": (-g.rail_half, g.rail_half), "top": (g.height - g.rail_half, g.height + g.rail_half)}
    for c in range(ncols):
        for net, side in supplies.items():
            fixed[c].append((net, *rails[side]))
    by_net: dict[str, list[Pin]] = {}
    for p in pins:
        if p.net in supplies:
            lo, hi = rails[supplies[p.net]]
            fixed[p.col].append((p.net, min(p.lo, lo), max(p.hi, hi)))
        else:
            by_net.setdefault(p.net, []).append(p)
    for c in range(ncols):
        if _merge(fixed[c], g) is None:
            raise StageError(f"routing: supply wires collide in column {c}")

    rows = g.m2_rows()
    nets = sorted(by_net, key=lambda n: (-len({p.col for p in by_net[n]}), n))
    options: dict[str, list] = {}
    for n in nets:
        ps = by_net[n]
        cols = sorted({p.col for p in ps})
        opts = []
        if len(cols) == 1:
            lo, hi = min(p.lo for p in ps), max(p.hi for p in ps)
            opts.append((0, None, [(ps[0].col, lo, hi)]))
        else:
            for y in rows:
                vlo, vhi = y - g.via_m1_end, y + g.via_m1_end
                pieces, cost = [], 0
                for c in cols:
                    cp = [p for p in ps if p.col == c]
                    lo, hi = min(p.lo for p in cp), max(p.hi for p in cp)
                    nlo, nhi = min(lo, vlo), max(hi, vhi)
                    cost += (nhi - nlo) - (hi - lo)
                    pieces.append((c, nlo, nhi))
                opts.append((cost, y, pieces))
        opts.sort(key=lambda o: (o[0], -1 if o[1] is None else o[1]))
        options[n] = opts

    state = {"nodes": 0, "result": None}

    def columns_ok(m1: dict[int, list], touched: set[int]) -> bool:
        return all(_merge(m1[c], g) is not None for c in touched)

    def dfs(i: int, m1: dict[int, list], m2: list, chosen: dict) -> bool:
        state["nodes"] += 1
        if state["nodes"] > SEARCH_LIMIT:
            return False
        if i == len(nets):
            state["result"] = (m1, m2, dict(chosen))
            return True
        n = nets[i]
        for cost, y, pieces in options[n]:
            m1n = {c: list(v) for c, v in m1.items()}
            for c, lo, hi in pieces:
                m1n[c].append((n, lo, hi))
            if not columns_ok(m1n, {c for c, _, _ in pieces}):
                continue
            m2n = list(m2)
            if y is not None and not _vias_apart([c for c, _, _ in pieces], g):
                continue
            if y is not None:
                m2n.append(_m2_span(n, y, [c for c, _, _ in pieces], g, width))
                if not _m2_ok(m2n, g):
                    continue
            chosen[n] = y
            if dfs(i + 1, m1n, m2n, chosen):
                return True
            del chosen[n]
        return False

    m1_start = {c: list(v) for c, v in fixed.items()}
    if not dfs(0, m1_start, [], {}):
        why = "search limit" if state["nodes"] > SEARCH_LIMIT else "no legal assignment"
        raise StageError(f"routing: {why} for nets {', '.join(nets)}")
    m1, m2, chosen = state["result"]
    final = {c: _merge(m1[c], g) for c in range(ncols)}
    _grow_io(final, io_nets, g)
    vias = [(n, c, y) for n, y in chosen.items() if y is not None
            for c in sorted({p.col for p in by_net[n]})]
    return Routing(final, m2, vias)


def _grow_io(m1: dict[int, list], io_nets: tuple[str, ...], g: Geometry) -> None:
    """Lengthen I/O pin wires to all the free room in their column: more access points."""
    space = g.d(g.r.M1_b)
    for c, pieces in m1.items():
        pieces.sort(key=lambda p: p[1])
        for i, (net, lo, hi) in enumerate(pieces):
            if net not in io_nets:
                continue
            below = pieces[i - 1][2] + space if i > 0 else lo
            above = pieces[i + 1][1] - space if i + 1 < len(pieces) else hi
            pieces[i] = (net, min(lo, below), max(hi, above))
