"""Draw a cell with klayout.db: row template, devices, the routed Metal1 / GatPoly, pins.

`draw_cell(netlist, layout)` asks the CP-SAT placer (place.py) for placements from the width
bound (bound.py) upwards and the z3 router (route.py) to route each over its grid (grid.py),
until one routes; then draws it into a new cell of `layout`. Every figure comes from Geometry
(geometry.py), itself derived from the rule table.
"""
from __future__ import annotations

import multiprocessing
import os
from dataclasses import dataclass, field

import klayout.db as kdb

from ..errors import StageError
from ..logic.netlist import Netlist
from ..rules import load_rules
from .bound import devices_of, width_bound
from .geometry import Geometry, make_geometry
from .grid import Frame, activ_rects, frame_of, problem_of
from .place import ENGINE as PLACER, EXTRA_SITES, Dev, Placement, WEIGHT_PASS, least_sites, placements_at
from .route import ENGINE as ROUTER, Problem, Routing, is_access, route

UM_DIGITS = 4  # um figures in reports: 0.1 nm, finer than the 5 nm grid
LAYER_NAMES = {"m1": "Metal1", "poly": "GatPoly", "cont": "Cont", "m2": "Metal2", "via": "Via1"}


@dataclass(frozen=True)
class CellLayout:
    name: str
    width_um: float
    height_um: float
    width_sites: int
    bound_sites: int                  # the width bound (bound.py)
    transistors: int
    placer: str                       # the engines that drew it (place.ENGINE, route.ENGINE)
    router: str
    metal2_um2: float                 # Metal2 the cell takes from the block router
    gate_contacts: tuple[tuple[str, int, int], ...] = ()   # (net, x, y) dbu: Cont on GatPoly
    placement_log: tuple[dict, ...] = ()                   # every CP-SAT solve
    routing_log: tuple[dict, ...] = ()                     # every z3 routing tried
    pins: dict = field(default_factory=dict)               # net -> (x, y) dbu: its label on the pin piece


def _devs(netlist: Netlist) -> list[Dev]:
    return [Dev(d.name, "N" if d.kind == "nmos" else "P", d.g, (d.s, d.d), d.w_um, d.l_um)
            for d in netlist.devices]


def _shapes(p: Problem, used: dict[tuple, str]) -> dict[str, list[tuple[tuple, str, tuple]]]:
    """The drawn shapes of a routing by layer: every used element but the virtual access
    elements (room kept for the block router's via, route.py)."""
    out: dict[str, list] = {}
    for key, net in used.items():
        if is_access(key):
            continue
        for layer, rects in p.elements[key].shapes.items():
            for r in rects:
                out.setdefault(layer, []).append((r, net, key))
    return out


def _region(items) -> kdb.Region:
    reg = kdb.Region()
    for r, _, _ in items:
        reg.insert(kdb.Box(*r))
    return reg.merged()


CONDUCTORS = ("m1", "via", "m2")  # what a LEF port joins: Metal1, Via1, Metal2 (views/lef.py)


def pin_piece(p: Problem, used: dict[tuple, str], net: str):
    """The pin of an I/O net: the net's Metal1, Via1 and Metal2 joined to its access elements
    (the block router lands there; the LEF port holds all of it, views/lef.py), drawn on one of
    its Metal1 polygons; (polygon, label point), or None when the net has no access element,
    they lie on pieces apart, or the piece has no Metal1."""
    keys = sorted(k for k, n in used.items() if n == net and not is_access(k)
                  and any(layer in p.elements[k].shapes for layer in CONDUCTORS))
    stretches = [k for k, n in sorted(used.items()) if n == net and is_access(k)]
    if not stretches:
        return None
    boxes = {k: [(layer, kdb.Box(*r)) for layer in CONDUCTORS for r in p.elements[k].shapes.get(layer, [])]
             for k in keys}
    root = {k: k for k in keys}

    def find(k):
        while root[k] != k:
            root[k] = root[root[k]]
            k = root[k]
        return k

    for i, a in enumerate(keys):
        for b in keys[i + 1:]:
            if any(la == lb and ba.touches(bb) for la, ba in boxes[a] for lb, bb in boxes[b]):
                root[find(a)] = find(b)
    homes = {find(e) for k in stretches for e in p.elements[k].needs}
    if len(homes) != 1:
        return None
    home = homes.pop()
    m1 = [box for k in keys if find(k) == home for layer, box in boxes[k] if layer == "m1"]
    if not m1:
        return None
    poly = next(kdb.Region(m1).merged().each())
    label = next(box for box in m1 if kdb.Region(poly).interacting(kdb.Region(box)).count()).center()
    return poly, (label.x, label.y)


def check_routing(p: Problem, used: dict[tuple, str]) -> list[tuple[str, list[tuple]]]:
    """KLayout's space, width and area checks on the merged routed layers; then, for each
    access element taken, the space and width checks again with its via drawn in (the via the
    block router may drop there breaks no rule), and all of an I/O net's access elements on
    one Metal1 piece, its pin. Each problem with the elements behind it."""
    problems = []
    drawn = _shapes(p, used)
    for layer, items in sorted(drawn.items()):
        reg = _region(items)

        def keys_in(box: kdb.Box) -> list[tuple]:
            b = box.enlarged(1, 1)
            return sorted({k for r, _, k in items if kdb.Box(*r).touches(b)})

        space = p.space.get(layer)
        found = []
        if space:
            found += [("space", ep.bbox()) for ep in reg.space_check(space).each()]
        if layer in p.width:
            found += [("width", ep.bbox()) for ep in reg.width_check(p.width[layer]).each()]
        for kind, box in found:
            problems.append((f"{layer} {kind}", keys_in(box)))
        if layer in p.area:
            for poly in reg.each():
                if poly.area() < p.area[layer]:
                    inside = kdb.Region(poly)
                    keys = sorted({k for r, _, k in items if inside.interacting(kdb.Region(kdb.Box(*r))).count()})
                    problems.append((f"{layer} area", keys))
    for acc in sorted(k for k in used if is_access(k)):
        for layer, rects in sorted(p.elements[acc].shapes.items()):
            items = drawn.get(layer, []) + [(r, used[acc], acc) for r in rects]
            reg = _region(items)
            via = kdb.Region([kdb.Box(*r) for r in rects])
            found = []
            if p.space.get(layer):
                found += list(reg.space_check(p.space[layer]).each())
            if layer in p.width:
                found += list(reg.width_check(p.width[layer]).each())
            for ep in found:
                box = ep.bbox().enlarged(1, 1)
                if not via.interacting(kdb.Region(box)).count():
                    continue  # not the via's: the checks above report it
                keys = sorted({k for r, _, k in items if kdb.Box(*r).touches(box)} | {acc})
                problems.append((f"access {layer}", keys))
    for net in sorted(set(p.io_nets) & set(used.values())):
        if pin_piece(p, used, net) is None:
            problems.append((f"access {net}", sorted(k for k, n in used.items() if n == net and is_access(k))))
    return problems


class _Painter:
    def __init__(self, layout: kdb.Layout, cell: kdb.Cell):
        self.layout, self.cell = layout, cell
        self.rules = load_rules()
        self.regions: dict[str, kdb.Region] = {}

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> None:
        self.regions.setdefault(layer, kdb.Region()).insert(kdb.Box(x0, y0, x1, y1))

    def label(self, layer: str, text: str, x: int, y: int) -> None:
        li = self.layout.layer(*self.rules.layer(layer))
        self.cell.shapes(li).insert(kdb.Text(text, kdb.Trans(x, y)))

    def flush(self) -> None:
        # Merged polygons: one shape per connected piece, as a hand-drawn cell would have.
        for name in sorted(self.regions):
            li = self.layout.layer(*self.rules.layer(name))
            self.cell.shapes(li).insert(self.regions[name].merged())


def _routed(netlist: Netlist, pl: Placement, blame: bool = False):
    """Route one placement (a worker's job): (frame, problem, routing), or the error and the
    solver's statistics as a dict."""
    g = make_geometry()
    devs = _devs(netlist)
    fr = frame_of(pl, g, max(d.w_um for d in devs if d.row == "N"), max(d.w_um for d in devs if d.row == "P"))
    try:
        prob = problem_of(netlist.name, pl, g, fr, io_nets=tuple(netlist.inputs) + tuple(netlist.outputs),
                          pass_nets=tuple(netlist.pass_nodes))
        rt = route(prob, lambda used: check_routing(prob, used), blame=blame)
    except StageError as e:
        return {"error": str(e), **getattr(e, "stats", {})}
    return fr, prob, rt


def _routed_job(job):
    return _routed(*job)


def _route_cell(netlist: Netlist, g: Geometry, first_sites: int, workers: int):
    """Widths from the bound up; at each, the placer's best candidates routed side by side
    (one process each, as many as the CPU affinity allows) and the first that routes, in the
    placer's order, taken: the same result however many cores."""
    devs = _devs(netlist)
    weights = {n: WEIGHT_PASS for n in netlist.pass_nodes}
    place_log: list[dict] = []
    route_log: list[dict] = []
    last, first = "no placement", None
    for sites in range(first_sites, first_sites + EXTRA_SITES + 1):
        cands = placements_at(devs, g, sites=sites, weights=weights, log=place_log)
        if not cands:
            continue
        first = first or cands[0]
        with multiprocessing.get_context("fork").Pool(min(workers, len(cands))) as pool:
            # results in the placer's order; at the first that routes the rest are stopped
            for i, res in enumerate(pool.imap(_routed_job, [(netlist, pl) for pl in cands])):
                if isinstance(res, dict):
                    route_log.append({"sites": sites, "candidate": i, **res})
                    last = res["error"]
                    continue
                pool.terminate()
                fr, prob, rt = res
                route_log.append({"sites": sites, "candidate": i, **rt.stats})
                return cands[i], fr, prob, rt, place_log, route_log
    if first is not None:  # which net: asked once, of the best placement at the narrowest width
        res = _routed(netlist, first, blame=True)
        last = res["error"] if isinstance(res, dict) else last
    raise StageError(f"no routable placement up to {first_sites + EXTRA_SITES} sites ({last})")


def draw_cell(netlist: Netlist, layout: kdb.Layout, *, workers: int | None = None) -> CellLayout:
    """`workers`: processes for the routings (default: one per core of the CPU affinity)."""
    g = make_geometry()
    workers = workers or max(1, len(os.sched_getaffinity(0)))
    bound = width_bound(devices_of(netlist), ports=set(netlist.ports))
    try:
        pl, fr, prob, rt, place_log, route_log = _route_cell(netlist, g, max(bound.sites, least_sites(
            _devs(netlist), g, bound)), workers)
    except StageError as e:
        raise StageError(f"layout {netlist.name}: {e}") from None
    cell = layout.create_cell(netlist.name)
    p = _Painter(layout, cell)
    _template(p, g, fr.width)
    _devices(p, g, pl, fr)
    for layer, items in _shapes(prob, rt.used).items():
        for r, _, _ in items:
            p.box(LAYER_NAMES[layer], *r)
    pins = _pins(p, prob, rt, netlist, g)
    metal2 = p.regions.get("Metal2", kdb.Region()).merged().area() * g.r.dbu_um ** 2
    p.flush()
    r = g.r
    contacts = tuple(sorted((net, fr.xs[k[1]], fr.ys[k[2]]) for k, net in rt.used.items() if k[0] == "ct"))
    return CellLayout(netlist.name, round(fr.width * r.dbu_um, UM_DIGITS), round(g.height * r.dbu_um, UM_DIGITS),
                      pl.width_sites, bound.sites, len(netlist.devices), PLACER, ROUTER, round(metal2, UM_DIGITS), contacts,
                      tuple(place_log), tuple(route_log), pins)


def _devices(p: _Painter, g: Geometry, pl: Placement, fr: Frame) -> None:
    for rect in activ_rects(pl, g, fr):
        p.box("Activ", *rect)


def _pins(p: _Painter, prob: Problem, rt: Routing, netlist: Netlist, g: Geometry) -> dict:
    """Each I/O net's pin: the Metal1 piece holding its access elements (check_routing made
    sure of one)."""
    pins = {}
    for net in tuple(netlist.inputs) + tuple(netlist.outputs):
        poly, (x, y) = pin_piece(prob, rt.used, net)
        p.regions.setdefault("Metal1.pin", kdb.Region()).insert(poly)
        p.label("Metal1.text", net, x, y)
        pins[net] = (x, y)
    width = prob.elements["rail", "VSS"].shapes["m1"][0][2]
    for net, y in (("VSS", 0), ("VDD", g.height)):
        p.label("Metal1.text", net, width // 2, y)
    return pins


def _template(p: _Painter, g: Geometry, width: int) -> None:
    """Rails, ties, wells and implants exactly where the kit's cells have them."""
    r, d = g.r, g.d
    p.box("prBoundary", 0, 0, width, g.height)
    for y in (0, g.height):
        p.box("Metal1", 0, y - g.rail_half, width, y + g.rail_half)
        p.box("Metal1.pin", 0, y - g.rail_half, width, y + g.rail_half)
    p.box("Activ", 0, d(r.tap_vss_bottom_um), width, d(r.tap_vss_top_um))
    p.box("Activ", 0, d(r.tap_vdd_bottom_um), width, d(r.tap_vdd_top_um))
    pitch, off = d(r.tap_cont_pitch_um), d(r.tap_cont_offset_um)
    for x in range(off, width, pitch):
        for y in (0, g.height):
            p.box("Cont", x - g.cont // 2, y - g.cont // 2, x + g.cont // 2, y + g.cont // 2)
    ex = d(r.psd_x_ext_um)
    p.box("pSD", -ex, d(r.psd_tap_bottom_um), width + ex, d(r.psd_tap_top_um))
    p.box("pSD", -ex, d(r.psd_pmos_bottom_um), width + ex, d(r.psd_pmos_top_um))
    nx = d(r.nwell_x_ext_um)
    p.box("NWell", -nx, d(r.nwell_bottom_um), width + nx, d(r.nwell_top_um))
