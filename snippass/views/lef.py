"""LEF macros from our cell layouts, in the kit's sg13g2_stdcell.lef style.

The kit LEF (read at run time, never copied) shows the convention followed here:
  - a PIN's PORT is the whole Metal1 polygon that the net's 8/2 pin shape sits on (e.g. the
    X pin of sg13g2_xor2_1 lists the full output wire, not only the 8/2 box), so a router may
    land anywhere on that wire;
  - rails are pins (USE POWER/GROUND, SHAPE ABUTMENT, NETEXPR) with the rail and the stubs
    that hang off it, rail running 0.22 um outside the prBoundary as drawn;
  - every other Metal1 (and Metal2/Via1, if any) goes to OBS.
Rectangles come from a horizontal-slab split of each merged polygon, so they do not overlap
(the kit's tool writes overlapping maximal rectangles; the covered area is the same).
ANTENNA* figures are not written yet.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..errors import SpecError, UnknownCellError
from ..fileio import write_text
from ..rules import load_rules

_R = load_rules()  # layers and the row template come from the one rule table
BOUNDARY = _R.layer("prBoundary")
METAL1 = _R.layer("Metal1")
METAL1_PIN = _R.layer("Metal1.pin")
METAL1_TEXT = _R.layer("Metal1.text")
VIA1 = _R.layer("Via1")
METAL2 = _R.layer("Metal2")
ROW_HEIGHT_DBU = _R.dbu(_R.height_um)
SITE_WIDTH_DBU = _R.dbu(_R.site_um)
OBS_LAYERS = (("Metal1", METAL1), ("Via1", VIA1), ("Metal2", METAL2))
USES = ("SIGNAL", "POWER", "GROUND", "CLOCK", "ANALOG")
RAIL_USES = {"VDD": "POWER", "VSS": "GROUND"}  # the kit's rail pins, in every macro
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
PININFO_DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}  # CDL *.PININFO letter -> LEF

Rect = tuple[int, int, int, int]  # x1, y1, x2, y2 in dbu (1 nm)


@dataclass
class CellPins:
    """What a cell layout says about its abstract: boundary, pin regions per net, obstructions."""
    name: str
    width_dbu: int
    height_dbu: int
    ports: dict[str, db.Region] = field(default_factory=dict)      # net -> Metal1 region
    pin_shapes: dict[str, db.Region] = field(default_factory=dict)  # net -> 8/2 region
    obs: dict[str, db.Region] = field(default_factory=dict)         # LEF layer -> region
    upper: dict[str, dict[str, db.Region]] = field(default_factory=dict)  # net -> Via1/Metal2 of its port


def _um(v_dbu: int) -> str:
    """Fixed LEF number format: micrometres, no trailing zeros, like the kit ('0.855', '4')."""
    s = f"{v_dbu / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _region(layout: db.Layout, cell: db.Cell, ld: tuple[int, int]) -> db.Region:
    li = layout.find_layer(*ld)
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def _labels(layout: db.Layout, cell: db.Cell) -> list[tuple[str, db.Point]]:
    li = layout.find_layer(*METAL1_TEXT)
    if li is None:
        return []
    out = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, db.Point(t.x, t.y)))
        it.next()
    return sorted(out, key=lambda p: (p[0], p[1].x, p[1].y))


def _rects(region: db.Region) -> list[Rect]:
    """Non-overlapping rectangles covering a Manhattan region, in a fixed order."""
    if not region.non_rectilinear().is_empty():
        raise SpecError("non-Manhattan shape cannot be written as LEF RECTs")
    out = []
    for p in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        b = p.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def read_cell_pins(layout: db.Layout, cell_name: str) -> CellPins:
    """Pins and obstructions of one cell; raises SpecError on unlabelled pins or shorts."""
    if not layout.has_cell(cell_name):
        raise UnknownCellError(f"cell {cell_name} not in layout")
    cell = layout.cell(cell_name)
    if abs(layout.dbu - 0.001) > 1e-12:  # everything below is in nm
        raise SpecError(f"{cell_name}: GDS database unit must be 1 nm, got {layout.dbu} um")
    bnd = _region(layout, cell, BOUNDARY)
    if bnd.count() != 1 or not bnd.is_box():
        raise SpecError(f"{cell_name}: needs exactly one prBoundary box on 189/4")
    b = bnd.bbox()
    if (b.left, b.bottom) != (0, 0):
        raise SpecError(f"{cell_name}: prBoundary must start at (0,0), got ({b.left},{b.bottom})")
    if b.top != ROW_HEIGHT_DBU or b.right % SITE_WIDTH_DBU:
        raise SpecError(f"{cell_name}: prBoundary {b.right}x{b.top} nm is not n*480 x 3780")

    m1 = _region(layout, cell, METAL1)
    pins = _region(layout, cell, METAL1_PIN)
    labels = _labels(layout, cell)
    pin_shapes: dict[str, db.Region] = {}
    for poly in pins.each():
        names = sorted({n for n, pt in labels if poly.inside(pt)})
        if len(names) != 1:
            raise SpecError(f"{cell_name}: pin shape at {poly.bbox()} has labels {names or 'none'}")
        pin_shapes.setdefault(names[0], db.Region()).insert(poly)
    for n, pt in labels:
        if n not in pin_shapes:
            raise SpecError(f"{cell_name}: label {n} at ({pt.x},{pt.y}) is not on a 8/2 pin shape")

    for net in sorted(pin_shapes):
        if not (pin_shapes[net] - m1).is_empty():
            raise SpecError(f"{cell_name}: pin shape of {net} on 8/2 is not on Metal1 8/0")
    ports: dict[str, db.Region] = {}
    for net in sorted(pin_shapes):
        ports[net] = m1.interacting(pin_shapes[net])
    # A pin net that goes on through Via1 and Metal2 brings them into its PORT: the block
    # router may reach it there (and they are no obstruction to the net itself).
    vias, m2 = _region(layout, cell, VIA1), _region(layout, cell, METAL2)
    upper: dict[str, dict[str, db.Region]] = {}
    for net in sorted(ports):
        v2, m22 = db.Region(), db.Region()
        for _ in range(8):  # a few hops suffice in a cell
            v_new = vias.interacting(ports[net]) + vias.interacting(m22)
            m_new = m2.interacting(v_new)
            p_new = ports[net] + m1.interacting(v_new)
            if v_new.merged().count() == v2.merged().count() and m_new.merged().count() == m22.merged().count():
                break
            v2, m22, ports[net] = v_new.merged(), m_new.merged(), p_new.merged()
        upper[net] = {"Via1": v2, "Metal2": m22}
    nets = sorted(ports)
    for i, a in enumerate(nets):
        for other in nets[i + 1:]:
            if not (ports[a] & ports[other]).is_empty():
                raise SpecError(f"{cell_name}: pins {a} and {other} share Metal1 (short)")
    all_ports = db.Region()
    for r in ports.values():
        all_ports += r
    obs = {"Metal1": (m1 - all_ports).merged()}
    for lef_name, ld in OBS_LAYERS[1:]:
        taken = db.Region()
        for u in upper.values():
            taken += u[lef_name]
        obs[lef_name] = (_region(layout, cell, ld) - taken).merged()
    return CellPins(cell_name, b.right, b.top, ports, pin_shapes, obs, upper)


def _macro_lines(cp: CellPins, dirs: dict[str, tuple[str, str]]) -> list[str]:
    missing = sorted(set(cp.ports) - set(dirs))
    extra = sorted(set(dirs) - set(cp.ports))
    if missing or extra:
        raise SpecError(f"{cp.name}: pin_dirs and layout pins differ "
                        f"(no direction for {missing}, no shape for {extra})")
    L = [f"MACRO {cp.name}",
         "  CLASS CORE ;",
         "  ORIGIN 0 0 ;",
         f"  FOREIGN {cp.name} 0 0 ;",
         f"  SIZE {_um(cp.width_dbu)} BY {_um(cp.height_dbu)} ;",
         "  SYMMETRY X Y ;",
         "  SITE CoreSite ;"]
    # in the order of `dirs`: the cell's declared order (outputs, inputs, VDD, VSS), as every view
    for net in dirs:
        direction, use = dirs[net]
        if direction not in DIRECTIONS or use not in USES:
            raise SpecError(f"{cp.name}.{net}: bad direction/use {direction}/{use}")
        L += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in RAIL_USES.values():
            L += ["    SHAPE ABUTMENT ;", f'    NETEXPR "{net} {net}!" ;']
        L += ["    PORT", "      LAYER Metal1 ;"]
        L += [f"        RECT {' '.join(_um(v) for v in r)} ;" for r in _rects(cp.ports[net])]
        for layer in ("Via1", "Metal2"):
            rects = _rects(cp.upper.get(net, {}).get(layer, db.Region()))
            if rects:
                L += [f"      LAYER {layer} ;"] + [f"        RECT {' '.join(_um(v) for v in r)} ;" for r in rects]
        L += ["    END", f"  END {net}"]
    obs_lines = []
    for lef_name, _ in OBS_LAYERS:
        rects = _rects(cp.obs[lef_name])
        if rects:
            obs_lines.append(f"    LAYER {lef_name} ;")
            obs_lines += [f"      RECT {' '.join(_um(v) for v in r)} ;" for r in rects]
    if obs_lines:
        L += ["  OBS"] + obs_lines + ["  END"]
    L.append(f"END {cp.name}")
    return L



def pin_dirs_of(declared: dict[str, str]) -> dict[str, tuple[str, str]]:
    """A cell's declared pins (pin -> *.PININFO letter, logic/spec.declared_pins) as write_lef's
    (DIRECTION, USE), in the same order: the rails are INOUT POWER / GROUND."""
    return {p: (PININFO_DIRECTIONS[d], RAIL_USES[p] if d == "B" else "SIGNAL") for p, d in declared.items()}


def write_lef(gds_path: str | Path, cells: list[str], path: str | Path,
              pin_dirs: dict[str, dict[str, tuple[str, str]]]) -> Path:
    """Write one LEF 5.8 file with a MACRO per cell (sorted by name); returns the path.

    pin_dirs[cell][pin] = (DIRECTION, USE), e.g. ("INPUT", "SIGNAL"), ("INOUT", "POWER"), in the
    order the macro lists its pins (the cell's declared order, logic/spec.declared_pins).
    The site CoreSite and the layers come from the kit's tech LEF, which the flow reads first.
    """
    layout = db.Layout()
    layout.read(str(gds_path))
    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for name in sorted(set(cells)):
        if name not in pin_dirs:
            raise SpecError(f"{name}: no pin_dirs entry")
        out += _macro_lines(read_cell_pins(layout, name), pin_dirs[name]) + [""]
    out.append("END LIBRARY")
    path = Path(path)
    write_text(path, "\n".join(out) + "\n")
    return path


# ---- reading LEF back (ours or the kit's) -------------------------------------------------

@dataclass
class LefMacro:
    name: str
    size_um: tuple[float, float] | None = None
    pins: dict[str, dict[str, list[tuple[float, ...]]]] = field(default_factory=dict)  # pin->layer->rects
    pin_use: dict[str, str] = field(default_factory=dict)
    pin_dir: dict[str, str] = field(default_factory=dict)
    pin_shape: dict[str, str] = field(default_factory=dict)
    obs: dict[str, list[tuple[float, ...]]] = field(default_factory=dict)


def read_lef_macros(path: str | Path) -> dict[str, LefMacro]:
    """Enough of a LEF reader for MACRO SIZE, PIN/PORT and OBS rectangles (all in um)."""
    macros: dict[str, LefMacro] = {}
    m: LefMacro | None = None
    pin: str | None = None
    in_obs = False
    layer = None
    in_props = False
    for raw in Path(path).read_text().splitlines():
        tok = raw.split("#", 1)[0].replace(";", " ").split()
        if not tok:
            continue
        k = tok[0]
        if k == "PROPERTYDEFINITIONS" or in_props:  # its MACRO lines are not macros
            in_props = tok != ["END", "PROPERTYDEFINITIONS"]
        elif k == "MACRO":
            m = macros.setdefault(tok[1], LefMacro(tok[1]))
            pin, in_obs, layer = None, False, None
        elif m is None:
            continue
        elif k == "END" and len(tok) > 1 and tok[1] == m.name:
            m = None
        elif k == "SIZE":
            m.size_um = (float(tok[1]), float(tok[3]))
        elif k == "PIN":
            pin, layer = tok[1], None
            m.pins.setdefault(pin, {})
        elif k == "END" and pin is not None and len(tok) > 1 and tok[1] == pin:
            pin = None
        elif k == "DIRECTION" and pin:
            m.pin_dir[pin] = tok[1]
        elif k == "USE" and pin:
            m.pin_use[pin] = tok[1]
        elif k == "SHAPE" and pin:
            m.pin_shape[pin] = tok[1]
        elif k == "OBS":
            in_obs, layer = True, None
        elif k == "END" and in_obs and len(tok) == 1:
            in_obs = False
        elif k == "LAYER" and (pin or in_obs) and len(tok) == 2:
            layer = tok[1]
        elif k == "RECT" and layer:
            r = tuple(float(v) for v in tok[1:5])
            (m.obs if in_obs else m.pins[pin]).setdefault(layer, []).append(r)
    return macros


def rail_problems(path: str | Path) -> list[str]:
    """Rails of every macro as the kit's LEF has them: a VDD pin with USE POWER and a VSS pin
    with USE GROUND, each SHAPE ABUTMENT (the rails run across the cell edge and join the
    neighbour's), and no other pin POWER or GROUND. [] means every macro has them."""
    macros = read_lef_macros(path)
    problems = [] if macros else [f"{Path(path).name}: no MACRO"]
    for name, mac in sorted(macros.items()):
        for pin, use in RAIL_USES.items():
            if pin not in mac.pins:
                problems.append(f"{name}: no {pin} pin")
                continue
            if mac.pin_use.get(pin) != use:
                problems.append(f"{name}.{pin}: USE {mac.pin_use.get(pin)}, expected {use}")
            if mac.pin_shape.get(pin) != "ABUTMENT":
                problems.append(f"{name}.{pin}: SHAPE {mac.pin_shape.get(pin)}, expected ABUTMENT")
        for pin in sorted(set(mac.pins) - set(RAIL_USES)):
            if mac.pin_use.get(pin) in RAIL_USES.values():
                problems.append(f"{name}.{pin}: USE {mac.pin_use[pin]} on a pin that is not a rail")
    return problems


def _rect_region(rects: list[tuple[float, ...]]) -> db.Region:
    reg = db.Region()
    for x1, y1, x2, y2 in rects:
        reg.insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    return reg.merged()


def check_lef(lef_path: str | Path, gds_path: str | Path) -> list[str]:
    """Problems between a LEF and the GDS it claims to describe; [] means consistent.

    Per macro: SIZE equals the prBoundary; the same set of pins; every Metal1 pin RECT lies on
    Metal1 of that net (the polygon under the net's 8/2 pin shape); every 8/2 pin shape is
    covered by the net's RECTs.
    """
    layout = db.Layout()
    layout.read(str(gds_path))
    problems = []
    for name, mac in sorted(read_lef_macros(lef_path).items()):
        if not layout.has_cell(name):
            problems.append(f"{name}: macro has no GDS cell")
            continue
        try:
            cp = read_cell_pins(layout, name)
        except (SpecError, UnknownCellError) as e:
            problems.append(f"{name}: {e}")
            continue
        size = (round(mac.size_um[0] * 1000), round(mac.size_um[1] * 1000)) if mac.size_um else None
        if size != (cp.width_dbu, cp.height_dbu):
            problems.append(f"{name}: SIZE {mac.size_um} differs from prBoundary "
                            f"{_um(cp.width_dbu)} x {_um(cp.height_dbu)}")
        for p in sorted(set(cp.ports) - set(mac.pins)):
            problems.append(f"{name}: pin {p} in GDS is missing from LEF")
        for p in sorted(set(mac.pins) - set(cp.ports)):
            problems.append(f"{name}: LEF pin {p} has no labelled pin shape in GDS")
        for p in sorted(set(mac.pins) & set(cp.ports)):
            rects = mac.pins[p].get("Metal1", [])
            if not rects:
                problems.append(f"{name}.{p}: no Metal1 RECT")
                continue
            for r in rects:
                if not (_rect_region([r]) - cp.ports[p]).is_empty():
                    problems.append(f"{name}.{p}: RECT {' '.join(f'{v:g}' for v in r)} "
                                    f"not on Metal1 of net {p}")
            if not (cp.pin_shapes[p] - _rect_region(rects)).is_empty():
                problems.append(f"{name}.{p}: 8/2 pin shape not covered by LEF RECTs")
    return problems
