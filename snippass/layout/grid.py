"""The routing space of a placed cell: the elements the z3 router chooses from (route.py).

x positions: every contact column and gate centre of the placement (half a slot apart), and
beside each gate the place of a gate contact turned towards a free column.
y tracks: the NMOS and PMOS contact rows and the tracks between them (geometry.py).
Fixed elements: the rails, each diffusion's contact stack (Cont + Metal1), each gate's poly
strip from its Activ to the first track past its end cap where poly clears every Activ.
Free elements: Metal1 nodes and edges everywhere, GatPoly nodes and edges and gate contacts
(each with its Metal1 endcaps along or across the track) wherever they keep Gat.d / Cnt.e
from every Activ, drops from the
outermost tracks onto the rails (supplies only), horizontal Metal2 on every track with Via1
to Metal1 (priced high: the router takes it only where Metal1 and poly cannot do). A net may use the grid over its own terminals'
x span and one slot either side.
Access elements (virtual, route.py): for each I/O net, the platform's Via1 swept along a
vertical Metal1 edge or a horizontal run between two columns or gate centres; the block
router's candidate via positions along a pin are its tracks and half-tracks (Metal1 in y,
Metal2 in x, from the flow's make_tracks), so a stretch of length L holds at least
floor(L / half-pitch) of them in any row phase.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import StageError
from .geometry import Geometry, round_up
from .place import ROWS, SUPPLIES, Placement
from .route import CONTACT_COST, METAL2_COST, POLY_COST, VIA_COST, Element, Problem, rect_gap

SPAN_MARGIN = 4   # x positions a net may reach beyond its terminals (one slot)
METAL2 = True     # Metal2 and Via1 offered to the router (priced high: route.METAL2_COST)
# Access points each I/O pin keeps for the block router in every row phase and orientation;
# at least what the pin-access check (block/pin_access.py) asks of every pin.
ACCESS_POINTS = 3


@dataclass(frozen=True)
class Frame:
    """Where everything is (dbu): the cell width, the x positions and the tracks."""
    width: int
    xs: tuple[int, ...]              # contact columns, gate centres and the contact offsets beside them
    kinds: tuple[str, ...]           # per x: 'c' contact column, 'g' gate centre, 'q' beside a gate
    col_xi: tuple[int, ...]          # index into xs of contact column c
    gate_xi: tuple[int, ...]         # index into xs of the gate of slot k
    ys: tuple[int, ...]              # tracks, bottom to top (Metal1, Metal2, GatPoly where legal)
    stacks: dict[tuple[str, int], tuple[str, int]]   # (row, column) -> (net, contacts)


def frame_of(pl: Placement, g: Geometry, wn_max_um: float, wp_max_um: float) -> Frame:
    width = pl.width_sites * g.site
    slot_w = _widened(pl, g, width - 2 * g.edge - sum(pl.slot_w))
    used = 2 * g.edge + sum(slot_w)
    x0 = g.edge + (width - used) // 2 // g.grid * g.grid  # spare room shared by both edges
    # a gate contact may sit g.contact_offset beside its gate (poly pad towards a free
    # column), its Metal1 then clear of a strap on the far column (the kit does the same)
    xs, kinds, col_xi, gate_xi = [], [], [], []
    x, q = x0, g.contact_offset
    for w in slot_w:
        col_xi.append(len(xs))
        xs.append(x)
        kinds.append("c")
        xg = x + w // 2
        gate_xi.append(len(xs) + 1)
        xs += [xg - q, xg, xg + q]
        kinds += ["q", "g", "q"]
        x += w
    col_xi.append(len(xs))
    xs.append(x)
    kinds.append("c")
    ys = g.tracks(wn_max_um, wp_max_um)
    stacks = {}
    for row in ROWS:
        for c in range(pl.slots + 1):
            net = pl.column_net(row, c)
            if net is None:
                continue
            ws = [s.dev.w_um for s in (pl.rows[row].get(c - 1), pl.rows[row].get(c)) if s is not None]
            # shared by two devices: contacts where both diffusions are (the narrower one)
            stacks[row, c] = (net, g.contacts_in(min(ws)))
    return Frame(width, tuple(xs), tuple(kinds), tuple(col_xi), tuple(gate_xi), tuple(ys), stacks)


def activ_rects(pl: Placement, g: Geometry, fr: Frame) -> list[tuple[int, int, int, int]]:
    """Activ of each device. Where two devices share a contact column the contacts sit where
    both diffusions are; the wider diffusion steps back to Gat.d from the narrower gate."""
    out = []
    for row in ROWS:
        for k, s in pl.rows[row].items():
            w = g.d(s.dev.w_um)
            y0, y1 = (g.yn0, g.yn0 + w) if row == "N" else (g.yp1 - w, g.yp1)
            ends = []
            for c, side in ((k, -1), (k + 1, +1)):
                mate = pl.rows[row].get(k - 1 if side < 0 else k + 1)
                x = fr.xs[fr.col_xi[c]] + side * g.act_ext
                if mate is not None and g.d(mate.dev.w_um) < w:
                    x = fr.xs[fr.gate_xi[mate.slot]] - side * (g.d(mate.dev.l_um) // 2 + g.gat_d)
                ends.append(x)
            out.append((ends[0], y0, ends[1], y1))
    return out


def _widened(pl: Placement, g: Geometry, spare: int) -> list[int]:
    """Slot widths with the spare room of the cell spent where routing needs it: a gate slot
    widened so that Metal1 on its gate column clears Metal1 on both contact columns becomes a
    routing column of its own. Gates beside a strap (a net on one column in both rows) first."""
    widths = list(pl.slot_w)
    free = round_up(2 * (g.m1_w + g.m1_space), 2 * g.grid)  # gate column a Metal1 pitch from each side
    straps = {c for c in range(pl.slots + 1) if pl.column_net("N", c) and pl.column_net("N", c) == pl.column_net("P", c)
              and pl.column_net("N", c) not in SUPPLIES}
    has_gate = [any(k in pl.rows[r] for r in ROWS) for k in range(pl.slots)]
    order = sorted(range(pl.slots), key=lambda k: (-(has_gate[k] and (k in straps or k + 1 in straps)),
                                                   -has_gate[k], k))
    for k in order:
        extra = free - widths[k]
        if extra <= 0 or extra > spare:
            continue
        widths[k] += extra
        spare -= extra
    return widths


def _box(x: int, y: int, hw: int, hh: int) -> tuple[int, int, int, int]:
    return (x - hw, y - hh, x + hw, y + hh)


def access_steps(g: Geometry) -> tuple[int, int]:
    """Spacing of the block router's candidate via positions along a pin: its on- and
    half-track positions, half the flow's Metal2 pitch in x and half its Metal1 pitch in y."""
    tracks = g.r.raw["tracks_flow"]
    return g.d(tracks["Metal2"]["x_pitch_um"]) // 2, g.d(tracks["Metal1"]["y_pitch_um"]) // 2


def problem_of(name: str, pl: Placement, g: Geometry, fr: Frame, *, io_nets: tuple[str, ...],
               pass_nets: tuple[str, ...]) -> Problem:
    xs, ys = fr.xs, fr.ys
    m1h, ph, ch = g.m1_w // 2, g.poly_w // 2, g.cont // 2
    E: dict[tuple, Element] = {}

    # terminals: x index span of each net
    where: dict[str, list[int]] = {}
    gate_nets = set()
    for (row, c), (net, _) in fr.stacks.items():
        where.setdefault(net, []).append(fr.col_xi[c])
    for row in ROWS:
        for k, s in pl.rows[row].items():
            where.setdefault(s.dev.gate, []).append(fr.gate_xi[k])
            gate_nets.add(s.dev.gate)
    # a supply on a diffusion of the far row (a pass device's VDD leaf in the NMOS row) routes
    # like a signal to its rail; otherwise supplies only drop onto their rails
    far = {"VDD": "N", "VSS": "P"}
    signal = sorted(n for n in where if n not in SUPPLIES
                    or any(net == n and row == far[n] for (row, c), (net, _) in fr.stacks.items()))
    span = {n: (min(v) - SPAN_MARGIN, max(v) + SPAN_MARGIN) for n, v in where.items()}

    def nets_at(*xis: int, gates_only: bool = False) -> tuple[str, ...]:
        return tuple(n for n in signal if (not gates_only or n in gate_nets)
                     and all(span[n][0] <= xi <= span[n][1] for xi in xis))

    stack_at: dict[tuple[int, int], str] = {}
    contact_at: set[tuple[int, int]] = set()
    for (row, c), (net, count) in fr.stacks.items():
        rows_y = g.contact_rows(row, count)
        for yi, y in enumerate(ys):
            if min(rows_y) <= y <= max(rows_y):  # a track between two contacts is inside the stack
                stack_at[fr.col_xi[c], yi] = net
        contact_at |= {(fr.col_xi[c], ys.index(y)) for y in rows_y}

    # Metal1 grid (the offsets beside the gates only where a gate contact may go: not beside
    # a contact stack of the neighbouring column on that track)
    kinds = fr.kinds

    def by_stack(xi: int, yi: int) -> bool:
        return any((c, yi) in stack_at for c in (xi - 1, xi + 1) if 0 <= c < len(xs) and kinds[c] == "c")

    nodes_on = {yi: [xi for xi in range(len(xs)) if kinds[xi] != "q" or not by_stack(xi, yi)]
                for yi in range(len(ys))}
    for yi, y in enumerate(ys):
        for xi in nodes_on[yi]:
            x = xs[xi]
            net = stack_at.get((xi, yi))
            if net:
                shapes = {"m1": [_box(x, y, g.m1_pad_half, ch)]}
                if (xi, yi) in contact_at:
                    shapes["cont"] = [_box(x, y, ch, ch)]
                E["n", xi, yi] = Element(("n", xi, yi), shapes, (net,), fixed=net)
            else:
                E["n", xi, yi] = Element(("n", xi, yi), {"m1": [_box(x, y, m1h, m1h)]}, nets_at(xi))
        for a, b in zip(nodes_on[yi], nodes_on[yi][1:]):
            E["h", a, yi] = Element(("h", a, yi), {"m1": [(xs[a] - m1h, y - m1h, xs[b] + m1h, y + m1h)]},
                                    nets_at(a, b), needs=(("n", a, yi), ("n", b, yi)), cost=xs[b] - xs[a])
    for xi, x in enumerate(xs):
        if kinds[xi] == "q":
            continue
        for yi in range(len(ys) - 1):
            a, b = stack_at.get((xi, yi)), stack_at.get((xi, yi + 1))
            key = ("v", xi, yi)
            if a and a == b:  # inside one contact stack
                E[key] = Element(key, {"m1": [(x - g.m1_pad_half, ys[yi], x + g.m1_pad_half, ys[yi + 1])]}, (a,), fixed=a)
            else:
                E[key] = Element(key, {"m1": [(x - m1h, ys[yi] - m1h, x + m1h, ys[yi + 1] + m1h)]}, nets_at(xi),
                                 needs=(("n", xi, yi), ("n", xi, yi + 1)), cost=ys[yi + 1] - ys[yi])
    # rails and the drops onto them
    rails = {"VSS": (0, 0), "VDD": (g.height, len(ys) - 1)}
    for net, (y, yi) in rails.items():
        E["rail", net] = Element(("rail", net), {"m1": [(0, y - g.rail_half, fr.width, y + g.rail_half)]}, (net,), fixed=net)
        for xi in fr.col_xi:
            x = xs[xi]
            lo, hi = sorted((y, ys[yi]))
            E["drop", xi, net] = Element(("drop", xi, net), {"m1": [(x - m1h, lo - m1h * (lo != y), x + m1h, hi + m1h * (hi != y))]},
                                         (net,), needs=(("n", xi, yi), ("rail", net)), cost=hi - lo)
    # GatPoly, gate contacts, gate strips: poly keeps Gat.d and a gate contact Cnt.e from
    # every Activ (a poly shape on Activ would be a transistor)
    activ = activ_rects(pl, g, fr)
    r = g.r

    def clear(rect, space) -> bool:
        return all(rect_gap(rect, a) >= space for a in activ)

    pad = g.poly_pad // 2
    fixed_poly: dict[tuple, str] = {}
    for row in ROWS:
        for k, s in pl.rows[row].items():
            gx = fr.gate_xi[k]
            x, hl = xs[gx], g.d(s.dev.l_um) // 2
            w = g.d(s.dev.w_um)
            # the strip ends on the first track past its end cap where poly is clear of Activ
            if row == "N":
                top = g.yn0 + w
                order = [yi for yi, y in enumerate(ys) if y + ph >= top + g.gat_c]
            else:
                bot = g.yp1 - w
                order = [yi for yi, y in reversed(list(enumerate(ys))) if y - ph <= bot - g.gat_c]
            end = next((yi for yi in order if clear(_box(x, ys[yi], ph, ph), g.gat_d)), None)
            if end is None:
                raise StageError(f"{name}: no track for the gate of {s.dev.name}")
            rect = (x - hl, g.yn0 - g.gat_c, x + hl, ys[end] + ph) if row == "N" else \
                (x - hl, ys[end] - ph, x + hl, g.yp1 + g.gat_c)
            if fixed_poly.get(("pn", gx, end), s.dev.gate) != s.dev.gate:
                raise StageError(f"{name}: the gates of slot {k} meet on one track")
            fixed_poly["pn", gx, end] = s.dev.gate
            E["gate", s.dev.name] = Element(("gate", s.dev.name), {"poly": [rect]}, (s.dev.gate,), fixed=s.dev.gate)
    poly_ok = {}
    for xi, x in enumerate(xs):
        for yi, y in enumerate(ys):
            key = ("pn", xi, yi)
            net = fixed_poly.get(key)
            if net:
                E[key] = Element(key, {"poly": [_box(x, y, ph, ph)]}, (net,), fixed=net)
                poly_ok[xi, yi] = True
                continue
            if not clear(_box(x, y, ph, ph), g.gat_d):
                continue
            poly_ok[xi, yi] = True
            E[key] = Element(key, {"poly": [_box(x, y, ph, ph)]}, nets_at(xi, gates_only=True))
    for (xi, yi) in sorted(poly_ok):
        x, y = xs[xi], ys[yi]
        key = ("pn", xi, yi)
        pad_box = _box(x, y, pad, pad)
        # a pad near a gate strip: of another net, kept apart by the spacing clauses; of its
        # own net, joined to it without a notch (route.py)
        if clear(pad_box, g.gat_d) and clear(_box(x, y, ch, ch), g.d(r.Cnt_e)) \
                and ("n", xi, yi) in E:
            # Metal1 endcaps along the track (clear of the tracks above and below) or across
            # it (narrow in x: clear of a strap on the far column); the router picks one
            for end, m1 in (("h", _box(x, y, g.m1_pad_half, ch)), ("v", _box(x, y, ch, g.m1_pad_half))):
                E["ct", xi, yi, end] = Element(("ct", xi, yi, end), {"cont": [_box(x, y, ch, ch)], "poly": [pad_box],
                                                                    "m1": [m1]},
                                               nets_at(xi, gates_only=True), needs=(("n", xi, yi), key), cost=CONTACT_COST)
        right = next((b for b in range(xi + 1, len(xs)) if (b, yi) in poly_ok), None)
        if right is not None and right == xi + 1:
            rect = (x - ph, y - ph, xs[right] + ph, y + ph)
            if clear(rect, g.gat_d):
                E["ph", xi, yi] = Element(("ph", xi, yi), {"poly": [rect]}, nets_at(xi, right, gates_only=True),
                                          needs=(key, ("pn", right, yi)), cost=POLY_COST * (xs[right] - x))
        if kinds[xi] != "q" and (xi, yi + 1) in poly_ok:
            rect = (x - ph, y - ph, x + ph, ys[yi + 1] + ph)
            if clear(rect, g.gat_d):
                E["pv", xi, yi] = Element(("pv", xi, yi), {"poly": [rect]}, nets_at(xi, gates_only=True),
                                          needs=(key, ("pn", xi, yi + 1)), cost=POLY_COST * (ys[yi + 1] - y))
    # Metal2: horizontal wires on the tracks, Via1 down to Metal1 (dear: Metal2 in a cell is
    # taken from the block router)
    m2h, vh = g.m2_w // 2, g.via // 2
    m2_x = [xi for xi in range(len(xs)) if kinds[xi] != "q"] if METAL2 else []
    for xi in m2_x:
        x = xs[xi]
        for yi, y in enumerate(ys):
            E["m2n", xi, yi] = Element(("m2n", xi, yi), {"m2": [_box(x, y, m2h, m2h)]}, nets_at(xi))
            E["via", xi, yi] = Element(("via", xi, yi), {"via": [_box(x, y, vh, vh)],
                                                         "m1": [_box(x, y, vh + g.via_m1_end, vh + g.via_m1_side)],
                                                         "m2": [_box(x, y, vh + g.via_m2_end, m2h)]},
                                       nets_at(xi), needs=(("n", xi, yi), ("m2n", xi, yi)), cost=VIA_COST)
    for a, b in zip(m2_x, m2_x[1:]):
        for yi, y in enumerate(ys):
            E["m2h", a, yi] = Element(("m2h", a, yi), {"m2": [(xs[a] - m2h, y - m2h, xs[b] + m2h, y + m2h)]},
                                      nets_at(a, b), needs=(("m2n", a, yi), ("m2n", b, yi)),
                                      cost=METAL2_COST * (xs[b] - xs[a]))
    _access(E, g, fr, nodes_on, io_nets)

    roots = {"VSS": ("rail", "VSS"), "VDD": ("rail", "VDD")}
    for key, e in E.items():
        if e.fixed and e.fixed not in roots:
            roots[e.fixed] = key
    r = g.r
    return Problem(
        name=name, elements=E,
        space={"m1": g.m1_space, "poly": g.poly_space, "cont": g.d(r.Cnt_b), "m2": g.d(r.Mn_b),
               "via": g.d(r.V1_b)},
        width={"m1": g.m1_w, "poly": g.poly_w, "m2": g.m2_w},
        area={"m1": int(round(r.M1_d / r.dbu_um ** 2)), "poly": int(round(r.Gat_e / r.dbu_um ** 2)),
              "m2": int(round(r.Mn_d / r.dbu_um ** 2))},
        cut_layers=("cont", "via"), nets=tuple(signal) + tuple(n for n in SUPPLIES if n in where and n not in signal),
        io_nets=io_nets, pass_nets=pass_nets, roots=roots, rail_space=g.m1_rail_space,
        rails=(("rail", "VSS"), ("rail", "VDD")), access_points=ACCESS_POINTS)


ACCESS_RUN = 2   # Metal1 / Metal2 segments one access element may span


def _access(E: dict[tuple, Element], g: Geometry, fr: Frame, nodes_on: dict[int, list[int]],
            io_nets: tuple[str, ...]) -> None:
    """Access elements of the I/O nets (route.py).

    On Metal1: one of the platform's Via1 swept along a run of one or two vertical edges or
    horizontal segments (between columns and gate centres) of the net, its Metal1 along the
    run (Via1_YY / Via1_YX on a vertical run, Via1_XX / Via1_XY on a horizontal one) and its
    Metal2 either way (the block router tries each); ends from V1.c, V1.c1, Mn.c, M2.c1. The
    via centre keeps back from the run's ends so that its Metal1 never passes the wire's own
    end, and a run promises floor(room / step) access points. On Metal2: the net's own
    horizontal Metal2 (part of its LEF pin), where a Via2 lands inside the wire (nothing on
    Metal3 in a cell). Every shape stays half a spacing inside the cell's side edges, so that
    a neighbour's metal may come as close as the rules let it."""
    xs, ys, kinds = fr.xs, fr.ys, fr.kinds
    step_x, step_y = access_steps(g)
    r = g.r
    vh, m1h = g.via // 2, g.m1_w // 2
    m1_end, m1_side = vh + g.via_m1_end, vh + g.via_m1_side
    m2_end, m2_side = vh + g.via_m2_end, g.m2_w // 2
    back = max(0, m1_end - m1h)  # the via's Metal1 end no further than the wire's
    inset = {"m1": round_up(g.m1_space // 2, g.grid), "m2": round_up(g.d(r.Mn_b) // 2, g.grid),
             "via": round_up(g.d(r.V1_b) // 2, g.grid)}

    def inside(shapes) -> bool:
        return all(inset[layer] <= rect[0] and rect[2] <= fr.width - inset[layer]
                   for layer, rects in shapes.items() for rect in rects)

    def nets_of(run) -> tuple[str, ...]:
        e0 = E[run[0]]
        cands = (e0.fixed,) if e0.fixed else e0.nets
        return tuple(n for n in cands if n in io_nets and all(
            E[k].fixed == n or (not E[k].fixed and n in E[k].nets) for k in run))

    def via_run(key, x0, y0, x1, y1, run, step):
        # (x0, y0)-(x1, y1): the run's wire centre line; the via centre keeps `back` inside it
        vertical = x0 == x1
        length = (y1 - y0 if vertical else x1 - x0) - 2 * back
        points, nets = length // step, nets_of(run)
        if points <= 0 or not nets:
            return
        if vertical:
            y0, y1 = y0 + back, y1 - back
        else:
            x0, x1 = x0 + back, x1 - back
        m1x, m1y = (m1_side, m1_end) if vertical else (m1_end, m1_side)
        for m2_dir, (m2x, m2y) in (("v", (m2_side, m2_end)), ("h", (m2_end, m2_side))):
            shapes = {"m1": [(x0 - m1x, y0 - m1y, x1 + m1x, y1 + m1y)],
                      "m2": [(x0 - m2x, y0 - m2y, x1 + m2x, y1 + m2y)],
                      "via": [(x0 - vh, y0 - vh, x1 + vh, y1 + vh)]}
            if inside(shapes):
                E[key + (m2_dir,)] = Element(key + (m2_dir,), shapes, nets, needs=run, access_points=points)

    for xi, x in enumerate(xs):
        for yi in range(len(ys)):
            for n in range(1, ACCESS_RUN + 1):
                run = tuple(("v", xi, yj) for yj in range(yi, yi + n))
                if all(k in E for k in run):
                    via_run(("acc", "v", xi, yi, n), x, ys[yi], x, ys[yi + n], run, step_y)
    for yi, y in enumerate(ys):
        stops = [xi for xi in nodes_on[yi] if kinds[xi] != "q"]
        for i, a in enumerate(stops):
            for n in range(1, ACCESS_RUN + 1):
                if i + n >= len(stops):
                    break
                b = stops[i + n]
                run = tuple(("h", u, yi) for u in nodes_on[yi] if a <= u < b)
                if all(k in E for k in run):
                    via_run(("acc", "h", a, yi, n), xs[a], y, xs[b], y, run, step_x)
    m2 = {(k[1], k[2]): k for k in E if k[0] == "m2h"}
    for (a, yi), first in sorted(m2.items()):
        run, y = [first], ys[yi]
        while len(run) <= ACCESS_RUN:
            b = E[run[-1]].needs[1][1]
            room = xs[b] - xs[a] - 2 * max(0, m2_end - m2_side)  # the Via2's Metal2 end inside the wire
            shapes = {"m2": [(xs[a] - m2_side, y - m2_side, xs[b] + m2_side, y + m2_side)]}
            nets = nets_of(tuple(run))
            if room // step_x > 0 and nets and inside(shapes):
                key = ("acc", "m2", a, yi, len(run))
                E[key] = Element(key, shapes, nets, needs=tuple(run), access_points=room // step_x)
            if (b, yi) not in m2:
                break
            run.append(m2[b, yi])
