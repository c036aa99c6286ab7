"""Draw a cell with klayout.db: row template, devices, Metal1/Metal2 routing, pins.

`draw_cell(netlist, layout)` places (place.py), routes (route.py) and draws into a new cell of
`layout`. Every figure comes from Geometry (geometry.py), itself derived from the rule table.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from ..logic.netlist import Netlist
from ..rules import load_rules
from .geometry import Geometry, make_geometry
from .place import ENGINE as PLACER, Dev, GateSlot, Placement, place
from .route import ENGINE as ROUTER, Pin, Routing, route

SUPPLIES = {"VSS": "bottom", "VDD": "top"}
UM_DIGITS = 4  # um figures in reports: 0.1 nm, finer than the 5 nm grid


@dataclass(frozen=True)
class CellLayout:
    name: str
    width_um: float
    height_um: float
    ncols: int
    transistors: int
    placer: str                                   # the engines that drew it (place.ENGINE, route.ENGINE)
    router: str
    vias: tuple[tuple[str, int, int], ...] = ()   # (net, x, y) in dbu: where each net changes layer


def _devs(netlist: Netlist) -> list[Dev]:
    return [Dev(d.name, "N" if d.kind == "nmos" else "P", d.g, (d.s, d.d), d.w_um, d.l_um)
            for d in netlist.devices]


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


def _row_span(g: Geometry, row: str, w: int) -> tuple[int, int]:
    return (g.yn0, g.yn0 + w) if row == "N" else (g.yp1 - w, g.yp1)


def _pad(g: Geometry, pl: Placement, col: int, row: str) -> tuple[int, int]:
    other = "P" if row == "N" else "N"
    o = pl.gates[other][col]
    mine = pl.gates[row][col]
    if isinstance(o, GateSlot) and o.dev.gate == mine.dev.gate:
        return g.pad_mid
    return g.pad_lo if row == "N" else g.pad_hi


def _diff_height(g: Geometry, pl: Placement, row: str, col: int) -> int:
    ws = [g.d(s.dev.w_um) for c in (col - 1, col + 1) if 0 <= c < pl.ncols
          for s in [pl.gates[row][c]] if isinstance(s, GateSlot)]
    return max(ws)


def draw_cell(netlist: Netlist, layout: kdb.Layout) -> CellLayout:
    devs = _devs(netlist)
    g = make_geometry(max(d.w_um for d in devs if d.row == "N"), max(d.w_um for d in devs if d.row == "P"),
                      max(d.l_um for d in devs))
    pl = place(devs)
    width = g.width(pl.ncols)
    cell = layout.create_cell(netlist.name)
    p = _Painter(layout, cell)
    r = g.r
    d = g.d
    _template(p, g, width)

    pins: list[Pin] = []
    for row in ("N", "P"):
        for c in range(0, pl.ncols, 2):
            net = pl.d_nets[row][c]
            if net is None:
                continue
            if pl.contact[row][c]:
                lo, hi = _row_span(g, row, _diff_height(g, pl, row, c))
                ys = g.contacts(lo, hi, from_top=(row == "P"))
                x = g.x(c)
                for y in ys:
                    p.box("Cont", x - g.cont // 2, y, x + g.cont // 2, y + g.cont)
                pins.append(Pin(net, c, min(ys) - d(r.M1_c1), max(ys) + g.cont + d(r.M1_c1)))
        for c in range(1, pl.ncols, 2):
            slot = pl.gates[row][c]
            if slot is None:
                continue
            lo_x, hi_x = g.x(c - 1) - g.act_ext, g.x(c + 1) + g.act_ext
            if slot == "pass":  # diffusion carried across an empty gate column
                w = min(_diff_height(g, pl, row, c - 1), _diff_height(g, pl, row, c + 1))
                p.box("Activ", lo_x, *_row_span(g, row, w)[:1], hi_x, _row_span(g, row, w)[1])
                continue
            a0, a1 = _row_span(g, row, d(slot.dev.w_um))
            p.box("Activ", lo_x, a0, hi_x, a1)
            x, half_l = g.x(c), d(slot.dev.l_um) // 2
            pad = _pad(g, pl, c, row)
            if row == "N":
                p.box("GatPoly", x - half_l, a0 - d(r.Gat_c), x + half_l, pad[1])
            else:
                p.box("GatPoly", x - half_l, pad[0], x + half_l, a1 + d(r.Gat_c))
            p.box("GatPoly", x - g.pad_w // 2, pad[0], x + g.pad_w // 2, pad[1])
            cy = pad[0] + d(r.Cnt_d)
            p.box("Cont", x - g.cont // 2, cy, x + g.cont // 2, cy + g.cont)
            pins.append(Pin(slot.dev.gate, c, cy - d(r.M1_c1), cy + g.cont + d(r.M1_c1)))
    # One pin per (net, column, extent): a shared gate pad appears once.
    pins = sorted(set(pins), key=lambda q: (q.col, q.lo, q.net))

    io = tuple(netlist.inputs) + tuple(netlist.outputs)
    rt = route(pins, SUPPLIES, pl.ncols, width, g, io_nets=io)
    _wires(p, g, rt, io)
    p.flush()
    _labels(p, g, rt, io, width)
    vias = tuple((n, g.x(c), y) for n, c, y in sorted(rt.vias))
    return CellLayout(netlist.name, round(width * r.dbu_um, UM_DIGITS), round(g.height * r.dbu_um, UM_DIGITS), pl.ncols,
                      len(devs), PLACER, ROUTER, vias)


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


def _pin_piece(rt: Routing, net: str) -> tuple[int, int, int]:
    """The longest Metal1 piece of a net: its pin (one shape and label per pin, as the kit)."""
    pieces = [(hi - lo, c, lo, hi) for c, ps in rt.m1.items() for n, lo, hi in ps if n == net]
    _, c, lo, hi = max(pieces, key=lambda t: (t[0], -t[1]))
    return c, lo, hi


def _wires(p: _Painter, g: Geometry, rt: Routing, io: tuple[str, ...]) -> None:
    for c, pieces in rt.m1.items():
        x = g.x(c)
        for net, lo, hi in pieces:
            p.box("Metal1", x - g.wm1 // 2, lo, x + g.wm1 // 2, hi)
    for net in io:
        c, lo, hi = _pin_piece(rt, net)
        p.box("Metal1.pin", g.x(c) - g.wm1 // 2, lo, g.x(c) + g.wm1 // 2, hi)
    for net, y, lo, hi in rt.m2:
        p.box("Metal2", lo, y - g.wm2 // 2, hi, y + g.wm2 // 2)
    for net, c, y in rt.vias:
        x = g.x(c)
        p.box("Via1", x - g.via // 2, y - g.via // 2, x + g.via // 2, y + g.via // 2)


def _labels(p: _Painter, g: Geometry, rt: Routing, io: tuple[str, ...], width: int) -> None:
    p.label("Metal1.text", "VSS", width // 2, 0)
    p.label("Metal1.text", "VDD", width // 2, g.height)
    for net in io:
        c, lo, hi = _pin_piece(rt, net)
        p.label("Metal1.text", net, g.x(c), (lo + hi) // 2)
