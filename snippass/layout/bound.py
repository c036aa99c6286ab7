"""The cell width lower bound: each row's gates at the rule table's minimum pitches with the
fewest diffusion breaks its devices allow, the cell as wide as its longer row, ceil to sites.

A row's width is its two edge distances plus one pitch per neighbouring pair of gates; each term
is a rule-table minimum for its kind, and the gate-length halves (L/2 at an edge, (Li+Lj)/2 in
a pitch) add up to the row's total L in any order, so no order has to be guessed. No layout has
fewer breaks than the minimum Euler-trail cover of the row's diffusion multigraph minus 1, and
each extra break turns a shared pitch (0.51 or 0.31) into a break pitch (1.02), so the fewest
breaks is cheapest; an uncontacted pitch needs a net with exactly two S/D terminals, which sits
between at most one pair of gates, so there are at most as many as such nets.
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass

from ..logic.netlist import Netlist
from ..rules import Rules, load_rules

ROWS = ("N", "P")
ROW_OF_KIND = {"nmos": "N", "pmos": "P"}
SUPPLIES = {"VDD", "VSS"}


@dataclass(frozen=True)
class BoundDevice:
    """One gate finger as the bound sees it."""
    row: str             # 'N' | 'P'
    gate: str
    sd: tuple[str, str]  # source/drain nets
    l_um: float


@dataclass(frozen=True)
class RowBound:
    gates: int
    breaks: int          # diffusion breaks: minimum Euler-trail cover of the row's multigraph - 1
    width_um: float      # outermost gate centres at the edge distance, neighbours at the pitches


@dataclass(frozen=True)
class WidthBound:
    sites: int           # ceil(max row width / site)
    width_um: float      # sites * site
    rows: dict[str, RowBound]


def devices_of(netlist: Netlist) -> list[BoundDevice]:
    return [BoundDevice(ROW_OF_KIND[d.kind], d.g, (d.s, d.d), d.l_um) for d in netlist.devices]


def trail_cover(edges: list[tuple[str, str]]) -> int:
    """Fewest trails covering every edge of the multigraph once: per connected component
    max(1, odd-degree vertices / 2)."""
    parent: dict[str, str] = {}

    def root(v: str) -> str:
        while parent.setdefault(v, v) != v:
            v = parent[v]
        return v

    degree: dict[str, int] = defaultdict(int)
    for a, b in edges:
        degree[a] += 1
        degree[b] += 1
        parent[root(a)] = root(b)
    odd: dict[str, int] = defaultdict(int)
    for v, n in degree.items():
        odd[root(v)] += n % 2
    return sum(max(1, k // 2) for k in odd.values())


def uncontacted_nets(devices: list[BoundDevice], ports: set[str]) -> dict[str, set[str]]:
    """Per row, the nets that may sit uncontacted between two gates: internal (not a port, not
    a supply, on no gate) with exactly two S/D terminals, of two devices in that row."""
    terminals: dict[str, list[tuple[str, int]]] = defaultdict(list)
    for i, dev in enumerate(devices):
        for net in dev.sd:
            terminals[net].append((dev.row, i))
    gated = {dev.gate for dev in devices}
    out: dict[str, set[str]] = {row: set() for row in ROWS}
    for net, terms in terminals.items():
        if net in ports or net in SUPPLIES or net in gated or len(terms) != 2:
            continue
        (row_a, dev_a), (row_b, dev_b) = terms
        if row_a == row_b and dev_a != dev_b:  # one device's S=D is no pair of gates
            out[row_a].add(net)
    return out


def _pitches_dbu(rules: Rules) -> dict[str, int]:
    """The L-free parts of each spacing, in dbu (the bound adds the row's total L)."""
    d = rules.dbu
    near = d(rules.Cnt_f) + d(rules.Cnt_a) + d(rules.Cnt_c)
    return {
        "contacted": 2 * d(rules.Cnt_f) + d(rules.Cnt_a),
        "uncontacted": d(rules.Gat_b),
        "break": 2 * near + d(rules.Act_b),
        # both edges together: Act.b/2 each side; PMOS also pSD.c past the P+ Activ while pSD
        # reaches only psd_x_ext past the cell edge
        "edges_N": 2 * near + d(rules.Act_b),
        "edges_P": 2 * (d(rules.Cnt_f) + d(rules.Cnt_a))
        + max(2 * d(rules.Cnt_c) + d(rules.Act_b),
              2 * (d(rules.Cnt_c) + d(rules.pSD_c) - d(rules.psd_x_ext_um))),
    }


def row_bound(devices: list[BoundDevice], row: str, uncontacted: int, rules: Rules) -> RowBound:
    """One row: `uncontacted` is how many nets of the row qualify for the uncontacted pitch."""
    mine = [dev for dev in devices if dev.row == row]
    if not mine:
        return RowBound(0, 0, 0.0)
    p = _pitches_dbu(rules)
    breaks = trail_cover([dev.sd for dev in mine]) - 1
    shared = len(mine) - 1 - breaks
    free = min(uncontacted, shared)
    width = (sum(rules.dbu(dev.l_um) for dev in mine) + p[f"edges_{row}"]
             + breaks * p["break"] + (shared - free) * p["contacted"] + free * p["uncontacted"])
    return RowBound(len(mine), breaks, width * rules.dbu_um)


def width_bound(devices: list[BoundDevice], *, ports: set[str],
                rules: Rules | None = None) -> WidthBound:
    rules = rules or load_rules()
    bad = sorted({dev.row for dev in devices} - set(ROWS))
    if bad:
        raise ValueError(f"device rows {bad}: only {ROWS}")
    free = uncontacted_nets(devices, ports)
    rows = {row: row_bound(devices, row, len(free[row]), rules) for row in ROWS}
    site = rules.dbu(rules.site_um)
    widest = max(rules.dbu(r.width_um) for r in rows.values())
    sites = -(-widest // site)
    return WidthBound(sites, sites * site * rules.dbu_um, rows)
