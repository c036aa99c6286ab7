"""Routing with z3: every net of a placed cell on Metal1, GatPoly and Metal2, spaced by the
rule table.

The routing space is a set of elements, each a few rectangles on named layers ('m1', 'poly',
'cont', 'm2', 'via'): grid points and the edges joining neighbouring ones on Metal1, GatPoly
(where it clears every Activ) and Metal2, gate contacts joining poly and Metal1, Via1 joining
Metal1 and Metal2, drops from the outermost tracks onto the rails, and the fixed pieces the
devices bring (contact stacks, gate strips, rails); see grid.py.

The model (pure SAT, z3's finite-domain solver):
  - each net is a set of paths, one from its root piece to each of its other pieces: a path's
    ends have degree one, every other point degree zero or two; so a net is one piece; an I/O
    net may add one stub, a path from its root to a free end, to hold its access room;
  - an element carries the net of a path through it, and at most one net;
  - two elements closer than their layer's spacing carry one net (or one is unused); cuts
    (Cont, Via1) closer than their spacing are never both used; one net's elements closer than
    the spacing but apart are joined by an element touching both that leaves no notch;
  - each I/O net keeps room for the block router's Via1 (its pin model): access elements, each
    the Metal1, Via1 and Metal2 of the platform's Via1 swept along a stretch of the net's
    Metal1, are virtual (never drawn) but spaced from every other net like real metal; a net's
    access elements must promise at least Problem.access_points access points, whatever the
    track phase of the row it is placed in (grid.py). An I/O net's own Via1 and Metal2 join its
    LEF pin (views/lef.py), where the block router may reach it too.
What the model leaves open is checked on each result and turned into clauses before z3 solves
again: a loop a path left beside it (forbidden), and KLayout's space, width, area and access checks
on the merged layers (the elements behind a violation are forbidden together, or a piece too
small must grow); never by loosening a rule. Among legal routings the weighted wire length is
lowered in bounded rounds: pass nodes weigh most, Metal2 and Via1 cost most (Metal1 first).
Fixed seed, conflicts limited by count: a run repeats exactly. An unroutable placement is a
one-line error naming the cell and, where one net alone cannot be connected, the net.
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field

import klayout.db as kdb
import z3

from ..errors import StageError

ENGINE = "z3"  # the router's name in layout.json and figures.json
SEED = 1
MAX_CONFLICTS = 1_000_000   # per z3 check; a count, never a time
IMPROVE_ROUNDS = 12         # shorter-wiring rounds after the first legal routing
MAX_LAZY = 2000             # loop and geometry clauses added after solving, per placement
POLY_COST = 1               # a um of GatPoly costs as much as one of Metal1 (short hops)
CONTACT_COST = 300          # nm of Metal1 a gate contact is worth
METAL2_COST = 4             # a um of Metal2 costs four of Metal1: the block router needs it
VIA_COST = 1000             # nm of Metal1 a Via1 is worth
PASS_WEIGHT = 4
COST_UNIT = 10              # nm per unit of the wiring cost (small PB coefficients)
SECONDS_DIGITS = 3          # wall time in the statistics (not part of any output)

Rect = tuple[int, int, int, int]


def is_access(key: tuple) -> bool:
    """An access element: virtual room for the block router's Via1, never drawn."""
    return key[0] == "acc"


@dataclass
class Element:
    key: tuple
    shapes: dict[str, list[Rect]]
    nets: tuple[str, ...]           # nets allowed on it
    fixed: str | None = None        # the net it carries whatever happens
    needs: tuple[tuple, ...] = ()   # elements that carry its net whenever it is used
    cost: int = 0                   # nm
    access_points: int = 0          # virtual: a Via1 landing stretch promising this many access points


@dataclass
class Problem:
    """What the router is given: elements, the rule figures, the nets and their roles."""
    name: str
    elements: dict[tuple, Element]
    space: dict[str, int]           # layer -> minimum spacing (cuts: any two)
    width: dict[str, int]
    area: dict[str, int]            # layer -> minimum area (nm^2)
    cut_layers: tuple[str, ...]
    nets: tuple[str, ...]
    io_nets: tuple[str, ...]
    pass_nets: tuple[str, ...]
    roots: dict[str, tuple]         # net -> a fixed element of it
    rail_space: int = 0             # Metal1 to the rails (wide metal)
    rails: tuple[tuple, ...] = ()
    access_points: int = 0          # access points each I/O net's access elements must promise


@dataclass
class Routing:
    used: dict[tuple, str]                           # element key -> net
    stats: dict = field(default_factory=dict)


def rect_gap(a: Rect, b: Rect) -> float:
    """Euclidean distance between two rectangles; 0 when they touch or overlap."""
    ax0, ay0, ax1, ay1 = a
    bx0, by0, bx1, by1 = b
    return math.hypot(max(bx0 - ax1, ax0 - bx1, 0), max(by0 - ay1, ay0 - by1, 0))


def pieces(keys: list[tuple], touch: dict[tuple, set]) -> list[set]:
    """`keys` split into sets of elements that touch one another, in the order of `keys`."""
    left, out = set(keys), []
    for start in keys:
        if start not in left:
            continue
        piece, todo = {start}, [start]
        left.discard(start)
        while todo:
            k = todo.pop()
            for f in touch[k]:
                if f in left:
                    left.discard(f)
                    piece.add(f)
                    todo.append(f)
        out.append(piece)
    return out


class _Space:
    """Which elements touch (one net's path may step between them) and which may not carry
    different nets (closer than a spacing) or be used at all together (cuts)."""

    def __init__(self, p: Problem):
        self.p = p
        E = p.elements
        self.touch: dict[tuple, set] = {k: set() for k in E}
        self.clash: dict[tuple, set] = {k: {k} for k in E}     # not two different nets
        self.cut_clash: dict[tuple, set] = {k: set() for k in E}
        self.near: dict[tuple, set] = {k: set() for k in E}      # closer than spacing, apart
        reach = max(max(p.space.values()), p.rail_space)
        items = sorted(((r[0], key, layer, r) for key, e in E.items() for layer, rects in e.shapes.items()
                        for r in rects), key=lambda t: (t[0], t[1], t[2]))
        for i, (_, ka, la, ra) in enumerate(items):
            for x1, kb, lb, rb in items[i + 1:]:
                if x1 > ra[2] + reach:
                    break
                if la != lb or ka == kb:
                    continue
                both_access = is_access(ka) and is_access(kb)
                gap = rect_gap(ra, rb)
                space = p.rail_space if la == "m1" and (ka in p.rails or kb in p.rails) else p.space[la]
                if gap == 0:
                    self.touch[ka].add(kb)
                    self.touch[kb].add(ka)
                if gap < space:
                    if la in p.cut_layers and both_access:
                        continue  # one Via1 per pin: two landing stretches are never both taken
                    (self.cut_clash if la in p.cut_layers else self.clash)[ka].add(kb)
                    (self.cut_clash if la in p.cut_layers else self.clash)[kb].add(ka)
                    if gap > 0 and la not in p.cut_layers and not both_access:
                        self.near[ka].add(kb)
                        self.near[kb].add(ka)
        # one net's elements closer than a spacing: joined cleanly only by an element touching
        # both whose union with them leaves no notch
        self.joins: dict[tuple, list] = {}
        self._notch_free: dict[tuple, bool] = {}
        for a in E:
            for b in self.near[a]:
                if b > a:
                    # an access element is never drawn: it joins nothing
                    self.joins[a, b] = [c for c in sorted(self.touch[a] & self.touch[b])
                                        if not is_access(c) and self._clean(a, b, c)]
        # elements a net may never use: next to another net's fixed pieces
        self._allowed: dict[str, dict[tuple, bool]] = {}
        self.blocked: dict[str, set] = {n: set() for n in p.nets}
        for k, e in E.items():
            if e.fixed:
                for n in p.nets:
                    if n != e.fixed:
                        self.blocked[n] |= self.clash[k] | self.cut_clash[k]

    def _clean(self, a: tuple, b: tuple, c: tuple) -> bool:
        E = self.p.elements
        for layer in set(E[a].shapes) & set(E[b].shapes):
            if layer in self.p.cut_layers:
                continue
            rects = sorted(r for k in (a, b, c) for r in E[k].shapes.get(layer, []))
            # the same shapes recur all over the grid: judged once per shape, wherever it lies
            x0, y0 = min(r[0] for r in rects), min(r[1] for r in rects)
            shape = (layer, tuple((l - x0, b - y0, r - x0, t - y0) for l, b, r, t in rects))
            if shape not in self._notch_free:
                reg = kdb.Region()
                for r in shape[1]:
                    reg.insert(kdb.Box(*r))
                self._notch_free[shape] = reg.merged().space_check(self.p.space[layer]).is_empty()
            if not self._notch_free[shape]:
                return False
        return True

    def allowed(self, key: tuple, net: str) -> bool:
        """The net may use the element, and every element it needs."""
        memo = self._allowed.setdefault(net, {})
        if key not in memo:
            e = self.p.elements[key]
            memo[key] = e.fixed == net or (not e.fixed and net in e.nets and key not in self.blocked[net]
                                           and all(self.allowed(k, net) for k in e.needs))
        return memo[key]

    def terminals(self, net: str) -> list[set]:
        """The net's fixed pieces, each a set of touching fixed elements."""
        return pieces(sorted(k for k, e in self.p.elements.items() if e.fixed == net), self.touch)


NODE_KINDS = ("n", "pn", "m2n")   # grid points; every other free element joins two of them


def _or(lits) -> str:
    return "false" if not lits else lits[0] if len(lits) == 1 else f"(or {' '.join(lits)})"


def _not(lit: str) -> str:
    return {"true": "false", "false": "true"}.get(lit, f"(not {lit})")


class _Model:
    """One Boolean per element and net it may carry, and per path and edge: each net is a
    set of paths from its root piece to each of its other pieces (a path: its ends of degree
    one, every other point of degree zero or two), so a net is one piece by construction;
    an I/O net's stub (_stub) is one more path, from the root to an end of its own choosing.
    The spacing rules above are clauses on the elements the paths use. The clauses are
    written as SMT-LIB text and parsed by z3 at once (building them one by one through z3's
    Python API took most of a routing's time); literals are variable names, or true / false."""

    def __init__(self, sp: _Space, only_nets: tuple[str, ...] = ()):
        self.sp, self.p = sp, sp.p
        p, E = self.p, self.p.elements
        nets = only_nets or p.nets
        self.nets = nets
        self.s = z3.SolverFor("QF_FD")
        self.s.set("random_seed", SEED)
        self.s.set("max_conflicts", MAX_CONFLICTS)
        self._vars: dict[str, z3.BoolRef] = {}
        names: list[str] = []
        text: list[str] = []

        def add(lit: str) -> None:
            text.append(f"(assert {lit})")

        def new(name: str) -> str:
            names.append(name)
            return name

        net_no = {n: i for i, n in enumerate(p.nets)}
        # vertices: free grid points and each net's fixed pieces
        group_of: dict[tuple, tuple] = {}
        self.groups: dict[str, list[set]] = {}
        for n in p.nets:
            self.groups[n] = sp.terminals(n)
            for i, g in enumerate(self.groups[n]):
                for k in g:
                    group_of[k] = ("group", n, i)
        edges: dict[tuple, tuple] = {}
        for key, e in E.items():
            if e.fixed or key[0] in NODE_KINDS or is_access(key):
                continue
            ends = tuple(dict.fromkeys(group_of.get(k, k) for k in e.needs))
            if len(ends) == 2:
                edges[key] = ends
        index = {key: i for i, key in enumerate(E)}
        self.use: dict[tuple, dict[str, str]] = {}
        self.used: dict[tuple, str] = {}
        self.path: dict[str, list[dict[tuple, str]]] = {}
        for n in nets:
            root = group_of[p.roots[n]]
            sinks = [("group", n, i) for i in range(len(self.groups[n])) if ("group", n, i) != root]
            ok = [k for k in edges if sp.allowed(k, n)]
            self.path[n] = []
            for j, sink in enumerate(sinks):
                x = {k: new(f"x{net_no[n]}_{j}_{index[k]}") for k in ok}
                self.path[n].append(x)
                incident: dict[tuple, list] = {}
                for k in ok:
                    for v in edges[k]:
                        incident.setdefault(v, []).append(x[k])
                for v, lits in incident.items():
                    if v in (root, sink):
                        add(f"((_ pbeq 1{' 1' * len(lits)}) {' '.join(lits)})")
                    else:
                        add(f"((_ at-most 2) {' '.join(lits)})")
                        for l in lits:
                            add(_or([_not(l)] + [m for m in lits if m != l]))
                for v in (root, sink):
                    if v not in incident:
                        add("false")  # an end nothing reaches
            if n in p.io_nets:  # room for the block router's via off the net's own paths
                self.path[n].append(self._stub(root, ok, edges, add, new, f"s{net_no[n]}"))
        for i, (key, e) in enumerate(E.items()):
            if is_access(key):
                continue  # below, once the elements it needs have their literals
            if e.fixed:
                self.use[key] = {e.fixed: "true"}
                self.used[key] = "true"
                continue
            lits = {}
            for n in nets:
                if not sp.allowed(key, n):
                    continue
                if key in edges:
                    through = [x[key] for x in self.path[n] if key in x]
                else:  # a grid point: used where an edge of the net ends on it
                    through = [x[k] for x in self.path[n] for k in x if key in edges[k]]
                if through:
                    u = new(f"u{i}_{net_no[n]}")
                    add(f"(= {u} {_or(through)})")
                    lits[n] = u
            self.use[key] = lits
            if lits:
                self.used[key] = new(f"used{i}")
                add(f"(= {self.used[key]} {_or(list(lits.values()))})")
                if len(lits) > 1:
                    add(f"((_ at-most 1) {' '.join(lits.values())})")
            else:
                self.used[key] = "false"
        # access elements: taken by a net only where the net runs along the whole stretch
        for i, (key, e) in enumerate(E.items()):
            if not is_access(key):
                continue
            lits = {}
            for n in nets:
                if n not in p.io_nets or not sp.allowed(key, n):
                    continue
                a = new(f"a{i}_{net_no[n]}")
                for k in e.needs:
                    add(_or([_not(a), self.use[k].get(n, "false")]))
                lits[n] = a
            self.use[key] = lits
            self.used[key] = new(f"used{i}") if lits else "false"
            if lits:
                add(f"(= {self.used[key]} {_or(list(lits.values()))})")
                if len(lits) > 1:
                    add(f"((_ at-most 1) {' '.join(lits.values())})")
        for key in E:
            for f in sorted(sp.clash[key]):
                if f <= key:
                    continue
                for n, lit in self.use[key].items():
                    add(_or([_not(lit), _not(self.used[f]), self.use[f].get(n, "false")]))
                for n, lit in self.use[f].items():
                    if n not in self.use[key]:
                        add(_or([_not(lit), _not(self.used[key])]))
            for f in sorted(sp.cut_clash[key]):
                if f > key:
                    add(_or([_not(self.used[key]), _not(self.used[f])]))
            for f in sorted(sp.near[key]):
                if f <= key:
                    continue
                for n in set(self.use[key]) & set(self.use[f]):
                    add(_or([_not(self.use[key][n]), _not(self.use[f][n])]
                            + [self.use[b].get(n, "false") for b in sp.joins[key, f]]))
        # each I/O net: access elements promising at least p.access_points access points
        for n in p.io_nets:
            if n in nets and p.access_points > 0:
                terms = [(E[k].access_points, self.use[k][n]) for k in E if is_access(k) and n in self.use[k]]
                if not terms:
                    add("false")  # no room for the block router's via anywhere along the net
                else:
                    add(f"((_ pbge {p.access_points} {' '.join(str(w) for w, _ in terms)}) "
                        f"{' '.join(l for _, l in terms)})")
        self.s.from_string("".join(f"(declare-const {v} Bool)" for v in names) + "".join(text))

    @staticmethod
    def _stub(root: tuple, ok: list[tuple], edges: dict, add, new, prefix: str) -> dict[tuple, str]:
        """The literals of an I/O net's stub: a path from its root piece (degree at most one)
        to a free end (the one other point of degree one), so that its room for the block
        router's via need not lie on the paths joining its pieces. A net of one piece (a pass
        device's diffusion input) has no such path and would otherwise hold no wire beyond its
        contact stack. Taken only where the access room needs it (its wiring cost keeps it
        short)."""
        x = {k: new(f"{prefix}_{i}") for i, k in enumerate(ok)}
        incident: dict[tuple, list] = {}
        for k in ok:
            for v in edges[k]:
                incident.setdefault(v, []).append(x[k])
        ends = []
        for j, (v, lits) in enumerate(incident.items()):
            if v == root:
                add(f"((_ at-most 1) {' '.join(lits)})")
                continue
            end = new(f"{prefix}_end{j}")
            ends.append(end)
            add(f"((_ at-most 2) {' '.join(lits)})")
            for l in lits:  # degree one only at the end
                add(_or([_not(l), end] + [m for m in lits if m != l]))
            add(_or([_not(end)] + lits))
            add(f"(=> {end} ((_ at-most 1) {' '.join(lits)}))")
        if ends:
            add(f"((_ at-most 1) {' '.join(ends)})")
        add(f"(= {_or(incident.get(root, []))} {_or(ends)})")
        return x

    def var(self, lit: str) -> z3.BoolRef:
        """The z3 expression of a literal."""
        if lit not in self._vars:
            self._vars[lit] = z3.BoolVal(lit == "true") if lit in ("true", "false") else z3.Bool(lit)
        return self._vars[lit]

    def u(self, key: tuple, net: str) -> z3.BoolRef:
        return self.var(self.use[key].get(net, "false"))

    def read(self) -> dict[tuple, str]:
        m = self.s.model()
        out = {}
        for key, lits in self.use.items():
            for n, lit in lits.items():
                if n in self.nets and z3.is_true(m.eval(self.var(lit), model_completion=True)):
                    out[key] = n
                    break
        return out

    def cost_terms(self) -> list[tuple[z3.BoolRef, int]]:
        return [(self.var(lit), self.weight(k, n)) for k, e in self.p.elements.items() if not e.fixed and e.cost
                for n, lit in self.use[k].items()]

    def weight(self, key: tuple, net: str) -> int:
        w = PASS_WEIGHT if net in self.p.pass_nets else 1
        return max(1, self.p.elements[key].cost * w // COST_UNIT)

    def apart(self, used: dict[tuple, str]) -> list[tuple[str, set]]:
        """Pieces of a net apart from the one holding its root (loops a path left behind)."""
        out = []
        for n in self.nets:
            comps = pieces(sorted(k for k, m in used.items() if m == n and not is_access(k)), self.sp.touch)
            root = self.p.roots.get(n)
            out += [(n, c) for c in comps if root not in c]
        return out

    def check(self, stats: dict, assume=()) -> z3.CheckSatResult:
        stats["checks"] += 1
        r = self.s.check(*assume)
        st = self.s.statistics()
        # z3 counts over the solver's life: the total so far, not a sum of totals
        stats["conflicts"] = sum(int(st.get_key_value(k)) for k in st.keys() if k.endswith("conflicts"))
        return r


def _legal(model: _Model, check_geometry, stats: dict, assume=()) -> dict[tuple, str] | None:
    """A routing with every net in one piece that passes the geometry checks, or None."""
    while True:
        verdict = model.check(stats, assume)
        stats["last_status"] = str(verdict)
        if verdict != z3.sat:
            return None
        used = model.read()
        loops = model.apart(used)
        if loops:  # a loop a path left beside it: forbid that loop (subtour elimination)
            stats["cuts"] += len(loops)
            m = model.s.model()
            for n, comp in loops:
                for x in model.path[n]:
                    lits = [model.var(x[k]) for k in sorted(comp)
                            if k in x and z3.is_true(m.eval(model.var(x[k]), model_completion=True))]
                    if lits:
                        model.s.add(z3.Or(*[z3.Not(l) for l in lits]))
        else:
            problems = check_geometry(used)
            if not problems:
                return used
            stats["repairs"] += len(problems)
            for kind, keys in problems:
                lits = [model.u(k, used[k]) for k in keys if not model.p.elements[k].fixed]
                if kind.endswith(" area"):
                    # the piece grows by an element of its net and layer
                    net, layer = used[keys[0]], kind.split()[0]
                    more = sorted({f for k in keys for f in model.sp.touch[k] if f not in keys and net in model.use[f]
                                   and layer in model.p.elements[f].shapes and not is_access(f)})
                    model.s.add(z3.Or(*[z3.Not(x) for x in lits], *[model.u(f, net) for f in more]))
                elif lits:
                    model.s.add(z3.Not(z3.And(*lits)))
                else:
                    raise StageError(f"routing {model.p.name}: fixed geometry breaks {kind} ({', '.join(map(str, keys))})")
        if stats["cuts"] + stats["repairs"] > MAX_LAZY:
            stats["last_status"] = "lazy-clause limit"
            return None


def route(p: Problem, check_geometry, *, blame: bool = False) -> Routing:
    """Route `p`. `check_geometry(used) -> [(kind, keys)]` judges drawn elements (KLayout
    checks on the merged layers, and the access elements of the I/O nets present). With `blame`, a
    failure names the first net that cannot be connected alone (one more solve per net)."""
    t0 = time.monotonic()
    sp = _Space(p)
    model = _Model(sp)
    stats = {"elements": len(p.elements), "nets": len(p.nets), "checks": 0, "conflicts": 0,
             "cuts": 0, "repairs": 0, "improve_rounds": 0}
    best = _legal(model, check_geometry, stats)
    if best is None:
        stats["seconds"] = round(time.monotonic() - t0, SECONDS_DIGITS)
        why = _blame(sp, check_geometry, stats) if blame else (
            "the nets cannot all be routed together" if stats.get("last_status") == "unsat"
            else f"no routing within the limits ({stats.get('last_status')})")
        err = StageError(f"routing {p.name}: {why}")
        err.stats = stats  # the solver's status and counts, for the cell's run folder
        raise err
    terms = model.cost_terms()
    cost = sum(model.weight(k, n) for k, n in best.items() if not p.elements[k].fixed and p.elements[k].cost)
    while stats["improve_rounds"] < IMPROVE_ROUNDS:
        stats["improve_rounds"] += 1
        guard = z3.Bool(f"cheaper{stats['improve_rounds']}")
        model.s.add(z3.Implies(guard, z3.PbLe(terms, cost - 1)))
        better = _legal(model, check_geometry, stats, [guard])
        if better is None:
            break
        best = better
        cost = sum(model.weight(k, n) for k, n in best.items() if not p.elements[k].fixed and p.elements[k].cost)
    stats["cost"] = cost
    stats["seconds"] = round(time.monotonic() - t0, SECONDS_DIGITS)
    return Routing(best, stats)


def _blame(sp: _Space, check_geometry, stats: dict) -> str:
    """Which net cannot be routed: the first that fails alone, the others' fixed pieces kept."""
    if stats.get("last_status") != "unsat":
        return f"no routing within the limits ({stats.get('last_status')})"
    for n in sp.p.nets:
        alone = _Model(sp, only_nets=(n,))
        if _legal(alone, lambda used: [], {"checks": 0, "conflicts": 0, "cuts": 0, "repairs": 0}) is None:
            return f"net {n} cannot be connected"
    return "the nets cannot all be routed together"
