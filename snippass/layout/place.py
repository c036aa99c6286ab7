"""Device placement with OR-Tools CP-SAT: each transistor's slot and orientation in its row.

The cell is a row of slots (geometry.py) shared by the NMOS and the PMOS row. Each device takes
one slot of its row, source/drain either way round; two devices in neighbouring slots of a row
share their diffusion column, so they must have that net in common, else a slot stays empty
between them (a break). The two rows order their devices independently: poly turns outside
Activ (the router joins gates of one net at different x).

For a given width in sites the model fits the slots (each as wide as its longest gate needs)
into the cell and minimises what makes the router's work hard: each net's span in x (tree
roots and pass nodes weighted highest), the channel density (most nets spanning one x), a
strap (a net on one column in both rows) beside a gate of another net, a net crossing a strap
of another net (on poly if it is a gate net, else on Metal2), a gate with no free column beside
it, a straight gate beside a strap of another net (a poly wall beside a Metal1 wall: nothing
else passes there but on Metal2); less a bonus for a gate net shared by both rows in one slot
(one straight poly). A gate between two straps of other nets, or beside a strap on the cell
edge, is not allowed. The caller tries widths from the bound upwards, the best placements
first at each.
One worker, a fixed seed and a conflict limit: a run repeats exactly.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .geometry import Geometry

ENGINE = "cp-sat"  # the placer's name in layout.json and figures.json
ROWS = ("N", "P")
SUPPLIES = ("VDD", "VSS")
SEED = 1
MAX_CONFLICTS = 200_000      # per solve; a count, never a time
CANDIDATES_PER_WIDTH = 4     # placements offered to the router at one width, best first
EXTRA_SITES = 5              # widths tried above the lower bound
WEIGHT_PASS = 4              # per half-slot of span: tree roots and pass nodes
WEIGHT_SIGNAL = 1
WEIGHT_DENSITY = 12          # per net in the densest cut of the channel
BONUS_STRAIGHT_GATE = 30     # one poly for the N and P gate of a slot
PENALTY_STRAP_BESIDE_GATE = 3  # per side
PENALTY_NO_FREE_SIDE = 10   # a gate with no free column beside it
PENALTY_CROSS_POLY = 10      # a gate net crossing another net's strap (on poly)
PENALTY_CROSS_METAL2 = 40    # any other net crossing a strap (on Metal2)
PENALTY_WALL = 40            # a straight gate beside a strap of another net
SECONDS_DIGITS = 3           # wall time in the statistics (not part of any output)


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
class Slotted:
    dev: Dev
    slot: int
    left: str         # net on the contact column left of the gate
    right: str


@dataclass
class Placement:
    width_sites: int
    slot_w: list[int]                         # dbu, per slot
    rows: dict[str, dict[int, Slotted]]       # row -> slot -> device
    stats: dict = field(default_factory=dict)

    @property
    def slots(self) -> int:
        return len(self.slot_w)

    def column_x(self, g: Geometry, c: int) -> int:
        return g.edge + sum(self.slot_w[:c])

    def gate_x(self, g: Geometry, k: int) -> int:
        return self.column_x(g, k) + self.slot_w[k] // 2

    def column_net(self, row: str, c: int) -> str | None:
        left, right = self.rows[row].get(c - 1), self.rows[row].get(c)
        return (left.right if left else None) or (right.left if right else None)


def _orients(dev: Dev) -> list[tuple[str, str]]:
    a, b = dev.sd
    return [(a, b)] if a == b else [(a, b), (b, a)]


def _solve(devs: list[Dev], g: Geometry, sites: int, weights: dict[str, int],
           exclude: list[list[tuple[int, int, int]]]) -> tuple[Placement | None, dict]:
    budget = sites * g.site - 2 * g.edge
    nslots = budget // g.slot_min
    m = cp_model.CpModel()
    place: dict[tuple[int, int, int], cp_model.IntVar] = {}  # (device, slot, orientation)
    for i, dv in enumerate(devs):
        for k in range(nslots):
            for o in range(len(_orients(dv))):
                place[i, k, o] = m.new_bool_var(f"d{i}_s{k}_o{o}")
        m.add_exactly_one(place[i, k, o] for k in range(nslots) for o in range(len(_orients(dv))))
    active = [m.new_bool_var(f"act{k}") for k in range(nslots)]
    for k in range(nslots - 1):
        m.add_implication(active[k + 1], active[k])  # unused slots only at the right end
    slot_w = [m.new_int_var(0, budget, f"w{k}") for k in range(nslots)]
    for k in range(nslots):
        needs = [g.slot_min * active[k]]
        for row in ROWS:
            here = [place[i, k, o] for i, dv in enumerate(devs) if dv.row == row
                    for o in range(len(_orients(dv)))]
            m.add_at_most_one(here)
            for lit in here:
                m.add_implication(lit, active[k])
        for (i, kk, o), lit in place.items():
            if kk == k:
                needs.append(g.slot_width(devs[i].l_um) * lit)
        m.add_max_equality(slot_w[k], needs)  # as wide as its longest gate needs, no wider
    m.add(sum(slot_w) <= budget)
    # The net on each contact column of each row: devices either side must agree on it.
    nets = sorted({n for dv in devs for n in dv.sd + (dv.gate,)})
    column: dict[tuple[str, int, str], cp_model.IntVar] = {}
    for row in ROWS:
        for c in range(nslots + 1):
            causes: dict[str, list] = {}
            for i, dv in enumerate(devs):
                if dv.row != row:
                    continue
                for o, (left, right) in enumerate(_orients(dv)):
                    if c - 1 >= 0:
                        causes.setdefault(right, []).append(place[i, c - 1, o])
                    if c < nslots:
                        causes.setdefault(left, []).append(place[i, c, o])
            here = []
            for n, lits in sorted(causes.items()):
                v = m.new_bool_var(f"col_{row}{c}_{n}")
                for lit in lits:
                    m.add_implication(lit, v)
                m.add_bool_or(lits).only_enforce_if(v)
                column[row, c, n] = v
                here.append(v)
            m.add_at_most_one(here)

    # Wiring: each net's span in half-slot units (gate k at 2k+1, column c at 2c).
    cost = []
    spans = []
    nets_spanned = []
    for n in nets:
        w = weights.get(n, WEIGHT_SIGNAL)
        if n in SUPPLIES or not w:
            continue
        lo, hi = m.new_int_var(0, 2 * nslots, f"lo_{n}"), m.new_int_var(0, 2 * nslots, f"hi_{n}")
        m.add(lo <= hi)
        for (i, k, o), lit in place.items():
            if devs[i].gate == n:
                m.add(lo <= 2 * k + 1).only_enforce_if(lit)
                m.add(hi >= 2 * k + 1).only_enforce_if(lit)
        for (row, c, net), lit in column.items():
            if net == n:
                m.add(lo <= 2 * c).only_enforce_if(lit)
                m.add(hi >= 2 * c).only_enforce_if(lit)
        cost.append(w * (hi - lo))
        spans.append((lo, hi))
        nets_spanned.append(n)
    # Channel density: the most nets spanning one x; each needs a horizontal track there.
    density = m.new_int_var(0, len(spans), "density")
    inside_at = {}
    for x in range(2 * nslots + 1):
        inside = []
        for j, (lo, hi) in enumerate(spans):
            a, b, v = m.new_bool_var(f"l{j}_{x}"), m.new_bool_var(f"h{j}_{x}"), m.new_bool_var(f"in{j}_{x}")
            m.add(lo <= x).only_enforce_if(a)
            m.add(lo > x).only_enforce_if(a.Not())
            m.add(hi > x).only_enforce_if(b)
            m.add(hi <= x).only_enforce_if(b.Not())
            m.add_min_equality(v, [a, b])
            inside.append(v)
            inside_at[j, x] = v
        m.add(density >= sum(inside))
    cost.append(WEIGHT_DENSITY * density)
    span_in = {(nets_spanned[j], x): v for (j, x), v in inside_at.items()}
    # Routability: a gate contact sits in the channel on its gate's x, where Metal1 of both
    # neighbouring contact columns must be free; a net on one column in both rows (a strap)
    # crosses the channel there. A gate between two straps of other nets gets no contact.
    gate_here: dict[tuple[int, str], cp_model.IntVar] = {}
    any_gate = []
    for k in range(nslots):
        lits_k = [lit for (i, kk, o), lit in place.items() if kk == k]
        g_any = m.new_bool_var(f"gate_{k}")
        m.add_max_equality(g_any, lits_k) if lits_k else m.add(g_any == 0)
        any_gate.append(g_any)
        for n in nets:
            lits = [lit for (i, kk, o), lit in place.items() if kk == k and devs[i].gate == n]
            if lits:
                v = m.new_bool_var(f"gnet_{k}_{n}")
                m.add_max_equality(v, lits)
                gate_here[k, n] = v
    strap: dict[tuple[int, str], cp_model.IntVar] = {}
    for c in range(nslots + 1):
        for n in nets:
            if n not in SUPPLIES and ("N", c, n) in column and ("P", c, n) in column:
                v = m.new_bool_var(f"strap_{c}_{n}")
                m.add_min_equality(v, [column["N", c, n], column["P", c, n]])
                strap[c, n] = v
    penalty = []
    for k in range(nslots):
        sides = []
        for c in (k, k + 1):
            bad = m.new_bool_var(f"bad_{k}_{c}")
            for n in nets:
                if (c, n) in strap:
                    # a strap of net n beside a gate of another net
                    other = [v for (kk, gn), v in gate_here.items() if kk == k and gn != n]
                    for v in other:
                        m.add_bool_or([strap[c, n].Not(), v.Not(), bad])
            sides.append(bad)
            penalty.append(PENALTY_STRAP_BESIDE_GATE * bad)
        m.add_bool_or([sides[0].Not(), sides[1].Not()])
        # a strap on the cell's edge column has no room to step aside: no gate of another net
        # beside it
        m.add_implication(sides[0], active[k - 1]) if k else m.add(sides[0] == 0)
        m.add_implication(sides[1], active[k + 1]) if k + 1 < nslots else m.add(sides[1] == 0)
    # A net with terminals on both sides of a strap of another net crosses it: on poly if it
    # is a gate net, else on Metal2 (dear).
    gate_nets = {dv.gate for dv in devs}
    for (c, n), v in strap.items():
        for other in nets_spanned:
            if other == n or c == 0 or c == nslots:
                continue
            left, right = span_in[other, 2 * c - 1], span_in[other, 2 * c]
            cross = m.new_bool_var(f"cross_{c}_{n}_{other}")
            m.add_bool_or([v.Not(), left.Not(), right.Not(), cross])
            penalty.append((PENALTY_CROSS_POLY if other in gate_nets else PENALTY_CROSS_METAL2) * cross)
    # A column with no signal diffusion in either row is free in the channel: a gate beside
    # one can take its contact there (poly pad turned towards it), and wires can cross there.
    free = []
    for c in range(nslots + 1):
        v = m.new_bool_var(f"free_{c}")
        for (row, cc, n), lit in column.items():
            if cc == c and n not in SUPPLIES:
                m.add_implication(v, lit.Not())
        free.append(v)
    for k in range(nslots):
        reach = m.new_bool_var(f"reach_{k}")
        m.add_bool_or([free[k], free[k + 1]]).only_enforce_if(reach)
        no = m.new_bool_var(f"noreach_{k}")
        m.add_bool_or([reach, no]).only_enforce_if(any_gate[k])
        penalty.append(PENALTY_NO_FREE_SIDE * no)
    bonus = []
    for k in range(nslots):
        for n in nets:
            if n in SUPPLIES:
                continue
            both = []
            for row in ROWS:
                lits = [lit for (i, kk, o), lit in place.items() if kk == k and devs[i].row == row and devs[i].gate == n]
                if not lits:
                    break
                both.append(lits)
            if len(both) == 2:
                s = m.new_bool_var(f"straight_{k}_{n}")
                m.add_bool_or(both[0]).only_enforce_if(s)
                m.add_bool_or(both[1]).only_enforce_if(s)
                bonus.append(BONUS_STRAIGHT_GATE * s)
                # a straight gate is a poly wall across the cell, a strap a Metal1 wall: side
                # by side, other nets pass them only on Metal2
                for c in (k, k + 1):
                    for (cc, sn), v in strap.items():
                        if cc == c and sn != n:
                            wall = m.new_bool_var(f"wall_{k}_{n}_{c}_{sn}")
                            m.add_bool_or([s.Not(), v.Not(), wall])
                            penalty.append(PENALTY_WALL * wall)
    for chosen in exclude:  # placements already offered
        m.add_bool_or([place[key].Not() for key in chosen])
    m.minimize(sum(cost) + sum(penalty) - sum(bonus))

    solver = cp_model.CpSolver()
    solver.parameters.random_seed = SEED
    solver.parameters.num_workers = 1
    solver.parameters.max_number_of_conflicts = MAX_CONFLICTS
    t0 = time.monotonic()
    status = solver.solve(m)
    stats = {"sites": sites, "slots_max": nslots, "status": solver.status_name(status),
             "conflicts": solver.num_conflicts, "branches": solver.num_branches,
             "seconds": round(time.monotonic() - t0, SECONDS_DIGITS)}
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return None, stats
    stats["objective"] = int(solver.objective_value)
    rows: dict[str, dict[int, Slotted]] = {r: {} for r in ROWS}
    chosen = []
    for (i, k, o), lit in place.items():
        if solver.value(lit):
            left, right = _orients(devs[i])[o]
            rows[devs[i].row][k] = Slotted(devs[i], k, left, right)
            chosen.append((i, k, o))
    used = sum(solver.value(a) for a in active)
    widths = [solver.value(w) for w in slot_w[:used]]
    stats["chosen"] = sorted(chosen)
    return Placement(sites, widths, rows, stats), stats


def placements_at(devs: list[Dev], g: Geometry, *, sites: int, weights: dict[str, int],
                  log: list[dict]) -> list[Placement]:
    """The best CANDIDATES_PER_WIDTH placements at one width, best first (fewer if no more
    exist). Every solve's status and statistics are appended to `log`."""
    out: list[Placement] = []
    offered: list[list[tuple[int, int, int]]] = []
    for _ in range(CANDIDATES_PER_WIDTH):
        pl, stats = _solve(devs, g, sites, weights, offered)
        log.append(stats)
        if pl is None:
            break
        offered.append(stats["chosen"])
        out.append(pl)
    return out


def least_sites(devs: list[Dev], g: Geometry, bound) -> int:
    """The narrowest cell the slot model can hold: each row's devices in slots of their own
    width and the bound's fewest breaks as empty slots (it has no uncontacted pitch, so a row
    of series devices may need more than the bound)."""
    need = 0
    for row in ROWS:
        mine = [d for d in devs if d.row == row]
        if mine:
            need = max(need, 2 * g.edge + sum(g.slot_width(d.l_um) for d in mine)
                       + bound.rows[row].breaks * g.slot_min)
    return -(-need // g.site)
