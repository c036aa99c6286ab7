"""Pin access of every cell of a LEF as OpenROAD's detailed router (DRT) sees it (issue 26).

A cell whose pin DRT cannot reach stops a user's ORFS run at global routing with
`[ERROR DRT-0073] No access point for <inst>/<pin>`. On ihp-sg13g2 the lowest routing layer
is Metal2, so a Metal1 pin is reached only by a Via1 from above, and what DRT finds depends on
the instance's class: DRT computes access points once per "unique instance", i.e. per master,
orientation and offset of the placement to the preferred-direction track patterns.

Where the class comes from (ihp-sg13g2; every figure is read at run time): rows and sites are
on a grid from the die origin (ORFS snaps the core to whole sites and rows) and so are the
tracks (make_tracks.tcl: offsets 0). Sites are 0.48 um and Metal2 (vertical) tracks 0.42 um
apart: a placement's x offset to them takes 7 values. Rows are 3.78 um and Metal1 (horizontal)
tracks 0.48 um apart: a row's y offset takes 8 values. A cell sits N or FN in an N row and FS
or S in an FS row (ORFS's detail_place.tcl runs optimize_mirroring, so the mirrored ones occur),
and a design may put either row orientation at any of the 8 offsets. So a cell with SYMMETRY
X Y has 4 x 8 x 7 = 224 classes, and the check places every one of them.

DRT's access points cannot be read per class from Python (dbMPin::getPinAccess is not wrapped)
but block.getAccessPoints() gives every point with its master pin. So the scratch LEF repeats
each cell's macro once per class under a name of its own (`<cell>__c<index>`, geometry
untouched) and the DEF places exactly one instance of each copy: a copy's points are exactly
its class's. The copies stand in rows beside each other and beside kit cells (kit cells keep
their names; they are the neighbours, never checked), so DRT's pattern step sees neighbours.
The check also counts the classes itself and compares with DRT's own count of unique
instances: a class model that is not DRT's fails the run.

The OpenROAD side is pin_access_or.py: the rows are shared out over OpenROAD runs of one
thread each (DRT finds a class's points from that instance alone and its patterns row by row,
so the split changes no figure). DRT needs about 2 s per class of our cells (0.2 to 0.8 s for
the kit's), so each shipped cell (224 classes) takes about 10 CPU minutes.

When a pin of some class has no access point, DRT prints DRT-0073 for it, goes on through
every class and then stops pin_access before it stores any point: the run's counts are then
known only where DRT-0073 names a pin (0); every other pin class of that run is "not measured",
which is a problem too. The verdict (PinAccessResult.problems) is empty only when every run
completed, DRT printed no error and no warning (but the tech LEF's, TECH_LEF_WARNINGS) and
every signal pin of every class has at least `min_access_points` access points.
"""
from __future__ import annotations

import json
import math
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..errors import NoKitError, SpecError, StageError
from ..fileio import write_text
from ..verify.sim import cpu_slots
from ..views.lef import read_lef_macros

HERE = Path(__file__).resolve().parent
DRIVER = HERE / "pin_access_or.py"
PLATFORM = "ihp-sg13g2"

# Fewest access points a signal pin may have in any class: the kit's own worst. Measured with
# this check (224 classes each, DRT of OpenROAD 26Q2): the 16 signal pins of sg13g2_inv_1,
# sg13g2_xor2_1, sg13g2_xnor2_1, sg13g2_mux2_1 and sg13g2_a21o_1 have at least 3 access points
# in every class, and all but sg13g2_xnor2_1 A have a class with exactly 3; no kit pin has 1 or
# 2 anywhere. A pin below 3 is harder for DRT to reach than any kit pin a design already
# routes; at 0 the flow stops (DRT-0073).
MIN_ACCESS_POINTS = 3

NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_xor2_1", "sg13g2_mux2_1")  # kit logic cells beside ours
FILLER = "sg13g2_fill_1"  # one site: sets the x offset of the next cell
COPY_SEP = "__c"  # a class copy of cell C is C__c<index>
DEF_NAME = "pin_access.def"
LEF_NAME = "classes.lef"
CONFIG_NAME = "pin_access_config.json"
LOG_NAME = "pin_access.log"
REPORT_NAME = "pin_access_report.txt"
JSON_NAME = "pin_access.json"
REPORT_HEADER = "# snippass pin access: pin MASTER PIN USE ACCESS_POINTS INSTANCES"
SUPPLY_USES = ("POWER", "GROUND")
ROW_ORIENTS = ("N", "FS")
MIRRORED = {"N": "FN", "FS": "S"}  # the same row, the cell flipped about its y axis
DBU = 1000  # DEF units per um (the tech LEF's DATABASE MICRONS)

# What DRT prints (log lines): any error; a no-access-point error (instance/pin); the count
# of unique instances it computed access points for; warnings about pin access patterns.
_DRT_ERROR = re.compile(r"\[ERROR DRT-\d+\].*")
_DRT_0073 = re.compile(r"\[ERROR DRT-0073\] No access point for ([^/\s]+)/(\S+?)(?: \((\S+)\))?\.?\s*$")
_DRT_WARNING = re.compile(r"\[WARNING DRT-\d+\].*")
# DRT warnings about the platform's tech LEF, printed by every ihp-sg13g2 run (ORFS's own
# included): they name a layer, never a cell or pin. Matched whole; any other DRT warning
# fails the check.
TECH_LEF_WARNINGS = (
    re.compile(r"\[WARNING DRT-0349\] LEF58_ENCLOSURE with no CUTCLASS is not supported\. "
               r"Skipping for layer \S+"),
)
_UNIQUE = re.compile(r"\[INFO DRT-0164\] Number of unique instances = (\d+)")
_FINISHED = re.compile(r"\[INFO DRT-0166\] Complete pin access\.")
_REPORT_LINE = re.compile(r"pin (\S+) (\S+) ([A-Z]+) (\d+) (\d+)")


@dataclass(frozen=True)
class InstanceClass:
    """One of DRT's unique-instance classes of a cell: orientation and the placement's offset
    to the Metal2 x tracks and to the Metal1 y tracks (nm, the row's y for the y offset)."""
    orient: str
    x_offset_nm: int
    y_offset_nm: int

    @property
    def label(self) -> str:
        return f"{self.orient} x+{self.x_offset_nm / DBU:.3f} y+{self.y_offset_nm / DBU:.3f}"


@dataclass(frozen=True)
class Grid:
    """Site, row and track pitches (nm) the classes come from."""
    site_nm: int
    row_nm: int
    x_pitch_nm: int  # Metal2 tracks (vertical), from make_tracks.tcl
    x_track0_nm: int
    y_pitch_nm: int  # Metal1 tracks (horizontal)
    y_track0_nm: int

    def x_offsets(self) -> int:
        """How many x offsets a site-grid placement takes to the x tracks."""
        return self.x_pitch_nm // math.gcd(self.site_nm, self.x_pitch_nm)

    def y_offsets(self) -> int:
        return self.y_pitch_nm // math.gcd(self.row_nm, self.y_pitch_nm)

    def x_offset(self, x_nm: int) -> int:
        return (x_nm - self.x_track0_nm) % self.x_pitch_nm

    def y_offset(self, y_nm: int) -> int:
        return (y_nm - self.y_track0_nm) % self.y_pitch_nm


@dataclass(frozen=True)
class Macro:
    name: str
    text: str  # the MACRO ... END name block as in the LEF
    width_nm: int
    height_nm: int
    symmetry: frozenset[str]
    signal_pins: tuple[str, ...]

    def orients(self) -> tuple[str, ...]:
        """Orientations a placer may give it in N and FS rows (LEF SYMMETRY X: flipped upside
        down, FS; Y: mirrored, FN; both: S)."""
        ok = {"N": True, "FN": "Y" in self.symmetry, "FS": "X" in self.symmetry,
              "S": {"X", "Y"} <= self.symmetry}
        return tuple(o for o in ("N", "FN", "FS", "S") if ok[o])


@dataclass(frozen=True)
class Placed:
    inst: str
    master: str
    x_nm: int
    y_nm: int
    orient: str
    cell: str = ""  # ours: the cell the copy stands for ("" for kit neighbours)
    instance_class: InstanceClass | None = None


@dataclass(frozen=True)
class Plan:
    site_nm: int
    die_nm: tuple[int, int]
    rows: tuple[tuple[str, int, int, str, int], ...]  # name, x, y, orient, sites
    placed: tuple[Placed, ...]

    def classes(self) -> dict[str, dict[str, InstanceClass]]:
        """cell -> copy master -> its class."""
        out: dict[str, dict[str, InstanceClass]] = {}
        for p in self.placed:
            if p.cell:
                out.setdefault(p.cell, {})[p.master] = p.instance_class
        return out

    def split(self, parts: int) -> list[Plan]:
        """The rows dealt out round-robin into `parts` plans (same die), each with its instances."""
        out = []
        for i in range(parts):
            rows = self.rows[i::parts]
            ys = {y for _, _, y, _, _ in rows}
            out.append(Plan(self.site_nm, self.die_nm, rows, tuple(p for p in self.placed if p.y_nm in ys)))
        return out

    def unique_instances(self, grid: Grid) -> int:
        """How many unique instances DRT should see: distinct master, orientation and track
        offsets over every instance placed (kit neighbours too)."""
        return len({(p.master, p.orient, grid.x_offset(p.x_nm), grid.y_offset(p.y_nm)) for p in self.placed})


@dataclass(frozen=True)
class Drt0073:
    """One `No access point` error of the log, mapped back to cell and class."""
    cell: str  # our cell, or the kit master of a neighbour
    pin: str
    where: str  # class label, or "neighbour <inst>"
    line: str


@dataclass
class PinAccessResult:
    lef: Path
    cells: tuple[str, ...]
    # cell -> signal pin -> class label -> access points; None: not measured (pin_access
    # stopped in that run before it stored any point)
    counts: dict[str, dict[str, dict[str, int | None]]]
    min_access_points: int
    drt_0073: list[Drt0073] = field(default_factory=list)
    drt_other: list[str] = field(default_factory=list)  # every other DRT error and warning
    stopped: list[str] = field(default_factory=list)  # "<run>: <message>" per run that stopped
    run_dir: Path = Path(".")
    seconds: float = 0.0

    def least(self) -> dict[str, dict[str, tuple[int | None, str]]]:
        """cell -> pin -> (fewest access points over its measured classes, the first class
        with that count); (None, "") when no class of the pin was measured."""
        out: dict[str, dict[str, tuple[int | None, str]]] = {}
        for cell, pins in sorted(self.counts.items()):
            out[cell] = {}
            for pin, by_class in sorted(pins.items()):
                measured = sorted((n, label) for label, n in by_class.items() if n is not None)
                out[cell][pin] = measured[0] if measured else (None, "")
        return out

    def problems(self) -> list[str]:
        """What stops a design from routing these cells, each naming cell and pin; [] passes."""
        out = []
        for cell in self.cells:
            if not self.counts.get(cell):
                out.append(f"{cell}: no signal pin in the pin-access report")
        for cell, pins in self.least().items():
            for pin, (n, label) in pins.items():
                by_class = self.counts[cell][pin]
                if n is not None and n < self.min_access_points:
                    short = sum(1 for v in by_class.values() if v is not None and v < self.min_access_points)
                    unmeasured = sum(1 for v in by_class.values() if v is None)
                    out.append(f"{cell} pin {pin}: {n} access points in class {label}, fewer than "
                               f"{self.min_access_points} (in {short} of {len(by_class)} classes"
                               + (f", {unmeasured} not measured" if unmeasured else "") + ")")
        errors: dict[tuple[str, str], list[Drt0073]] = {}
        for e in self.drt_0073:
            errors.setdefault((e.cell, e.pin), []).append(e)
        for (cell, pin), es in sorted(errors.items()):
            out.append(f"{cell} pin {pin}: DRT-0073 no access point in {len(es)} instance"
                       + "s" * (len(es) != 1) + f" (first: {es[0].where})")
        if self.stopped:
            total = sum(len(by_class) for pins in self.counts.values() for by_class in pins.values())
            unmeasured = sum(1 for pins in self.counts.values() for by_class in pins.values()
                             for v in by_class.values() if v is None)
            out.append(f"DRT pin_access stopped ({'; '.join(self.stopped)}): {unmeasured} of {total} "
                       "pin classes not measured")
        out += [f"DRT: {line}" for line in self.drt_other]
        return out

    def figures(self) -> dict[str, dict[str, int | None]]:
        """cell -> signal pin -> fewest access points over every class (for figures.json)."""
        return {cell: {pin: n for pin, (n, _) in pins.items()} for cell, pins in self.least().items()}

    def require(self) -> PinAccessResult:
        """Raise StageError naming the first problem (and how many there are); else self."""
        problems = self.problems()
        if problems:
            more = f" (+{len(problems) - 1} more; see {self.run_dir / JSON_NAME})" if len(problems) > 1 else ""
            raise StageError(f"pin access: {problems[0]}{more}")
        return self

    def summary(self) -> str:
        parts = []
        for cell, pins in self.least().items():
            pins_s = " ".join(f"{pin}:{'?' if n is None else n}" for pin, (n, _) in pins.items())
            n_classes = max((len(v) for v in self.counts[cell].values()), default=0)
            parts.append(f"{cell} {pins_s} ({n_classes} classes)")
        problems = self.problems()
        verdict = "pass" if not problems else f"FAIL ({len(problems)} problems)"
        return (f"pin access {verdict}: fewest access points per pin over its classes (? not measured), "
                f"at least {self.min_access_points} needed: " + "; ".join(parts))

    def to_json(self) -> dict:
        cells = {}
        for cell, pins in self.least().items():
            cells[cell] = {}
            for pin, (n, label) in pins.items():
                by_class = self.counts[cell][pin]
                values = [v for v in by_class.values() if v is not None]
                cells[cell][pin] = {"least": n, "class": label, "classes": len(by_class),
                                    "not_measured": len(by_class) - len(values),
                                    # [access points, how many classes have that many], fewest first
                                    "classes_by_access_points": [[v, values.count(v)]
                                                                 for v in sorted(set(values))]}
        return {"lef": str(self.lef), "min_access_points": self.min_access_points, "cells": cells,
                "drt_0073": [e.line for e in self.drt_0073], "drt_other": self.drt_other,
                "stopped": self.stopped, "problems": self.problems(), "seconds": round(self.seconds, 1)}


# ---- inputs --------------------------------------------------------------------------------

def _platform_file(rel: str, why: str) -> Path:
    return kit.flow_file(f"platforms/{PLATFORM}/{rel}", why)


def platform_routing_layers() -> tuple[str, str]:
    """MIN_ROUTING_LAYER and MAX_ROUTING_LAYER of the platform's config.mk."""
    path = _platform_file("config.mk", "for its routing layers")
    text = path.read_text()
    found = []
    for key in ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER"):
        m = re.search(rf"^\s*export\s+{key}\s*\??=\s*(\S+)\s*$", text, re.M)
        if not m:
            raise NoKitError(f"{path} sets no {key}")
        found.append(m.group(1))
    return found[0], found[1]


def read_tracks(path: Path) -> dict[str, dict[str, float]]:
    """Layer -> {x_offset, x_pitch, y_offset, y_pitch} (um) of every make_tracks line."""
    out = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0] != "make_tracks":
            continue
        opts = dict(zip(words[2::2], words[3::2]))
        try:
            out[words[1]] = {k: float(opts[f"-{k}"]) for k in ("x_offset", "x_pitch", "y_offset", "y_pitch")}
        except (KeyError, ValueError) as e:
            raise NoKitError(f"{path}: make_tracks line not understood: {line.strip()} ({e})") from None
    return out


def read_site(path: Path, site: str = "CoreSite") -> tuple[float, float]:
    m = re.search(rf"^\s*SITE\s+{site}\s*$(.*?)^\s*END\s+{site}\s*$", path.read_text(), re.M | re.S)
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1)) if m else None
    if not size:
        raise NoKitError(f"{path} has no SITE {site} with a SIZE")
    return float(size.group(1)), float(size.group(2))


def _nm(um: float) -> int:
    return int(round(um * DBU))


def platform_grid(tracks_tcl: Path, stdcell_lef: Path) -> Grid:
    tracks = read_tracks(tracks_tcl)
    for layer in ("Metal1", "Metal2"):
        if layer not in tracks:
            raise NoKitError(f"{tracks_tcl} makes no {layer} tracks")
    site_w, row_h = read_site(stdcell_lef)
    return Grid(site_nm=_nm(site_w), row_nm=_nm(row_h),
                x_pitch_nm=_nm(tracks["Metal2"]["x_pitch"]), x_track0_nm=_nm(tracks["Metal2"]["x_offset"]),
                y_pitch_nm=_nm(tracks["Metal1"]["y_pitch"]), y_track0_nm=_nm(tracks["Metal1"]["y_offset"]))


def read_macros(lef: Path, names: list[str] | tuple[str, ...]) -> dict[str, Macro]:
    """The named macros of a LEF: text, size, symmetry, signal pins. StageError when the LEF
    is missing or unreadable or lacks one of them."""
    lef = Path(lef)
    try:
        text = lef.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise StageError(f"pin access: LEF not readable: {lef} ({e.__class__.__name__})") from None
    parsed = read_lef_macros(lef)
    out = {}
    for name in names:
        m = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$.*?^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
        info = parsed.get(name)
        if m is None or info is None:
            raise StageError(f"pin access: cell {name} not in {lef}")
        if info.size_um is None:
            raise StageError(f"pin access: {name} in {lef} has no SIZE")
        sym = re.search(r"^\s*SYMMETRY\s+([^;]*);", m.group(0), re.M)
        pins = tuple(p for p in sorted(info.pins) if info.pin_use.get(p, "SIGNAL") not in SUPPLY_USES)
        out[name] = Macro(name=name, text=m.group(0), width_nm=_nm(info.size_um[0]),
                          height_nm=_nm(info.size_um[1]),
                          symmetry=frozenset(sym.group(1).split()) if sym else frozenset(), signal_pins=pins)
    return out


# ---- the placement -------------------------------------------------------------------------

def copy_name(cell: str, index: int) -> str:
    return f"{cell}{COPY_SEP}{index:03d}"


def plan_placement(cells: dict[str, Macro], kit_cells: dict[str, Macro], grid: Grid) -> Plan:
    """Rows holding one instance of every class of every cell, each beside kit cells or
    another of ours.

    Rows: two stacks of one row per y offset, the second stack with the opposite row
    orientation at each offset, one empty row between them (no rail of the one stack abuts
    the other). In each row, every cell in both of the row's orientations (as placed and
    mirrored) at every x offset, in pairs that abut (the second's x offset follows from the
    first's width) with a kit logic cell on the outer side of each; fill cells before a
    kit cell set the x offset.
    """
    for m in (*cells.values(), *kit_cells.values()):
        if m.height_nm != grid.row_nm or m.width_nm % grid.site_nm:
            raise StageError(f"pin access: {m.name} is {m.width_nm / DBU:g} x {m.height_nm / DBU:g} um, "
                             f"not whole sites of {grid.site_nm / DBU:g} x {grid.row_nm / DBU:g} um")
    n_y = grid.y_offsets()
    rows_a = [(k, ROW_ORIENTS[(k - 1) % 2]) for k in range(1, n_y + 1)]
    orient_at = {grid.y_offset(k * grid.row_nm): o for k, o in rows_a}
    rows_b = [(k, ROW_ORIENTS[1 - ROW_ORIENTS.index(orient_at[grid.y_offset(k * grid.row_nm)])])
              for k in range(n_y + 2, 2 * n_y + 2)]
    rows = rows_a + rows_b
    covered = {(o, grid.y_offset(k * grid.row_nm)) for k, o in rows}
    if len(covered) != len(ROW_ORIENTS) * n_y:
        raise StageError(f"pin access: rows cover {len(covered)} of {len(ROW_ORIENTS) * n_y} row classes")

    n_x = grid.x_offsets()
    sites_of = {m.name: m.width_nm // grid.site_nm for m in (*cells.values(), *kit_cells.values())}
    neighbours = [n for n in NEIGHBOURS if n in kit_cells]
    placed: list[Placed] = []
    class_index = {c: 0 for c in cells}
    n_kit = 0
    row_list = []
    width_sites = 0
    for k, row_orient in rows:
        y = k * grid.row_nm
        items = [(c, o, phase) for c in cells for o in cells[c].orients()
                 if o in (row_orient, MIRRORED[row_orient]) for phase in range(n_x)]
        # pairs: the second abuts the first, so its offset is the first's plus its width;
        # prefer the other cell, then the other orientation, as the partner
        groups = []
        while items:
            first = items.pop(0)
            want = (first[2] + sites_of[first[0]]) % n_x
            partners = [it for it in items if it[2] == want]
            partners.sort(key=lambda it: (it[0] == first[0], it[1] == first[1]))
            if partners:
                items.remove(partners[0])
                groups.append([first, partners[0]])
            else:
                groups.append([first])
        s = 1  # site index of the cursor (from the die's left edge)

        def put(master: str, orient: str, cell: str = "", instance_class: InstanceClass | None = None) -> None:
            nonlocal s, n_kit
            if cell:
                name = copy_name(cell, class_index[cell])
                class_index[cell] += 1
                placed.append(Placed(name, name, s * grid.site_nm, y, orient, cell, instance_class))
            else:
                placed.append(Placed(f"k{n_kit}", master, s * grid.site_nm, y, orient))
                n_kit += 1
            s += sites_of[master]

        for g, group in enumerate(groups):
            left = neighbours[g % len(neighbours)]
            # fill cells, then the left kit cell, so that our first cell lands at its offset
            fills = (group[0][2] - (s + sites_of[left])) % n_x
            for _ in range(fills):
                put(FILLER, row_orient)
            put(left, row_orient if g % 2 == 0 else MIRRORED[row_orient])
            for cell, orient, phase in group:
                if s % n_x != phase:
                    raise StageError(f"pin access: placement of {cell} missed its x offset")
                put(cell, orient, cell, InstanceClass(orient, grid.x_offset(s * grid.site_nm),
                                                      grid.y_offset(y)))
            put(neighbours[(g + 1) % len(neighbours)], row_orient)
        put(FILLER, row_orient)
        row_list.append((f"ROW_{k}", grid.site_nm, y, row_orient, s - 1))
        width_sites = max(width_sites, s + 1)
    die = (width_sites * grid.site_nm, (2 * n_y + 3) * grid.row_nm)
    plan = Plan(site_nm=grid.site_nm, die_nm=die, rows=tuple(row_list), placed=tuple(placed))
    for c, by_copy in plan.classes().items():
        classes = set(by_copy.values())
        expect = len(cells[c].orients()) * n_x * n_y
        if len(classes) != len(by_copy) or len(classes) != expect:
            raise StageError(f"pin access: {c} placed in {len(classes)} distinct classes "
                             f"({len(by_copy)} copies), expected {expect}")
    return plan


def write_def(plan: Plan, path: Path, design: str = "pin_access") -> Path:
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {design} ;",
             f"UNITS DISTANCE MICRONS {DBU} ;", f"DIEAREA ( 0 0 ) ( {plan.die_nm[0]} {plan.die_nm[1]} ) ;"]
    for name, x, y, orient, sites in plan.rows:
        lines.append(f"ROW {name} CoreSite {x} {y} {orient} DO {sites} BY 1 STEP {plan.site_nm} 0 ;")
    lines.append(f"COMPONENTS {len(plan.placed)} ;")
    lines += [f"- {p.inst} {p.master} + PLACED ( {p.x_nm} {p.y_nm} ) {p.orient} ;" for p in plan.placed]
    lines += ["END COMPONENTS", "END DESIGN"]
    return write_text(path, "\n".join(lines) + "\n")


def write_class_lef(source: Path, cells: dict[str, Macro], plan: Plan, path: Path) -> Path:
    """The LEF header of `source` and one renamed copy of a cell's macro per class."""
    text = Path(source).read_text()
    # the header ends at the first macro (a PROPERTYDEFINITIONS `MACRO name TYPE ;` line is no macro)
    header = text[:re.search(r"^\s*MACRO\s+\S+\s*$", text, re.M).start()]
    body = []
    for cell, copies in sorted(plan.classes().items()):
        src = cells[cell].text
        name = re.escape(cell)
        for copy in sorted(copies):
            body.append(re.sub(rf"^(\s*(?:MACRO|FOREIGN|END)\s+){name}\b", rf"\g<1>{copy}", src, flags=re.M))
    return write_text(path, header + "\n\n".join(body) + "\n\nEND LIBRARY\n")


# ---- OpenROAD's outputs --------------------------------------------------------------------

@dataclass(frozen=True)
class Report:
    """What the driver wrote: whether pin_access finished, and per master and signal pin the
    access points it stored and the master's instance count."""
    status: str  # "complete", or "stopped <message>"
    pins: dict[str, dict[str, tuple[int, int]]]

    @property
    def complete(self) -> bool:
        return self.status == "complete"


def read_report(path: Path) -> Report:
    """The driver's report. StageError for a missing or empty report, a line not understood,
    a master pin twice, or a report without its closing `end N` line (cut off)."""
    path = Path(path)
    if not path.is_file():
        raise StageError(f"pin access: OpenROAD wrote no report {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise StageError(f"pin access: report {path} is empty")
    if lines[0] != REPORT_HEADER:
        raise StageError(f"pin access: {path}:1: not a pin-access report: {lines[0][:80]!r}")
    status = re.fullmatch(r"status (complete|stopped \S.*)", lines[1]) if len(lines) > 1 else None
    if not status:
        raise StageError(f"pin access: {path}:2: no status line: {(lines[1:] or [''])[0][:80]!r}")
    out: dict[str, dict[str, tuple[int, int]]] = {}
    n_pins = 0
    for i, line in enumerate(lines[2:], 3):
        pin_line = _REPORT_LINE.fullmatch(line)
        end_line = re.fullmatch(r"end (\d+)", line)
        if pin_line:
            master, pin, _use, points, instances = pin_line.groups()
            if pin in out.get(master, {}):
                raise StageError(f"pin access: {path}:{i}: {master} pin {pin} reported twice")
            out.setdefault(master, {})[pin] = (int(points), int(instances))
            n_pins += 1
        elif end_line and i == len(lines):
            if int(end_line.group(1)) != n_pins:
                raise StageError(f"pin access: {path}:{i}: end line counts {end_line.group(1)} pins, "
                                 f"the report has {n_pins}")
            return Report(status.group(1), out)
        else:
            raise StageError(f"pin access: {path}:{i}: line not understood: {line[:80]!r}")
    raise StageError(f"pin access: report {path} has no end line (cut off)")


@dataclass(frozen=True)
class Log:
    no_access: list[Drt0073]  # DRT-0073 errors mapped to cell, pin and class
    other: list[str]  # every other DRT error and warning (the tech LEF's excepted)
    unique: int | None  # DRT's count of unique instances (DRT-0164), None if not printed
    finished: bool  # DRT printed that pin access completed (DRT-0166)


def read_log(log: Path, plan: Plan) -> Log:
    """What OpenROAD's log says about the run of `plan`."""
    by_inst = {p.inst: p for p in plan.placed}
    no_access, other, unique, finished = [], [], None, False
    for raw in Path(log).read_text(errors="replace").splitlines():
        line = raw.strip()
        m = _DRT_0073.search(line)
        if m and m.group(1) in by_inst:
            p = by_inst[m.group(1)]
            no_access.append(Drt0073(cell=p.cell or p.master, pin=m.group(2),
                                     where=p.instance_class.label if p.cell else f"neighbour {p.inst}", line=line))
        elif _DRT_ERROR.search(line) or (_DRT_WARNING.search(line)
                                         and not any(w.fullmatch(line) for w in TECH_LEF_WARNINGS)):
            other.append(line)
        u = _UNIQUE.search(line)
        if u:
            unique = int(u.group(1))
        finished = finished or _FINISHED.search(line) is not None
    return Log(no_access, other, unique, finished)


# ---- the check -----------------------------------------------------------------------------

@dataclass(frozen=True)
class _Part:
    """One OpenROAD run: some of the rows, in a folder of its own."""
    plan: Plan
    folder: Path

    @property
    def log(self) -> Path:
        return self.folder / LOG_NAME

    @property
    def report(self) -> Path:
        return self.folder / REPORT_NAME


def _run_part(openroad: str, part: _Part, lef: Path, ours: dict[str, Macro], lefs: list[Path],
              tracks_tcl: Path, layers: str) -> int:
    part.folder.mkdir(parents=True, exist_ok=True)
    for stale in (REPORT_NAME, LOG_NAME):  # an earlier run's outputs are no evidence
        (part.folder / stale).unlink(missing_ok=True)
    class_lef = write_class_lef(lef, ours, part.plan, part.folder / LEF_NAME)
    def_path = write_def(part.plan, part.folder / DEF_NAME)
    config = write_text(part.folder / CONFIG_NAME, json.dumps({
        "lefs": [*map(str, lefs), str(class_lef)], "def": str(def_path), "tracks_tcl": str(tracks_tcl),
        "signal_layers": layers, "clock_layers": layers, "report": str(part.report)}, indent=1) + "\n")
    with open(part.log, "w") as f:
        proc = subprocess.run([openroad, "-python", "-exit", "-threads", "1", str(DRIVER), str(config)],
                              cwd=part.folder, env=kit.tool_env(), stdout=f, stderr=subprocess.STDOUT)
    return proc.returncode


def check_pin_access(lef: Path, cells: list[str], run_dir: Path, *,
                     min_access_points: int = MIN_ACCESS_POINTS,
                     processes: int | None = None) -> PinAccessResult:
    """Every class of every cell of `lef` through DRT's pin_access, in `run_dir`.

    The rows are shared out over `processes` OpenROAD runs of one thread each (default: the
    cores this process may use), each in run_dir/part<i>/ (class LEF, DEF, config, log,
    report); DRT finds a class's access points from that instance alone and its patterns row
    by row, so the split changes no figure. run_dir/pin_access.json gets the fewest access
    points per pin and class, DRT's errors and the problems.
    Raises NoKitError when openroad or the platform is missing, StageError when the LEF is
    missing or lacks a cell, an OpenROAD run fails or its report is missing, cut off, not
    understood or lacks a cell or pin. The verdict is the result's problems() ([] passes)."""
    t0 = time.monotonic()
    cells = list(cells)
    if not cells:
        raise SpecError("pin access: no cells to check")
    if len(set(cells)) != len(cells):
        raise SpecError(f"pin access: cells named twice: {sorted(c for c in set(cells) if cells.count(c) > 1)}")
    if min_access_points < 1:
        raise SpecError(f"pin access: min_access_points {min_access_points} would pass a pin DRT cannot reach")
    lef = Path(lef)
    if not lef.is_file():
        raise StageError(f"pin access: LEF missing: {lef}")
    ours = read_macros(lef, cells)
    openroad = kit.tool("openroad")
    tech_lef = _platform_file("lef/sg13g2_tech.lef", "its tech LEF")
    stdcell_lef = _platform_file("lef/sg13g2_stdcell.lef", "its stdcell LEF")
    tracks_tcl = _platform_file("make_tracks.tcl", "its routing tracks")
    low, high = platform_routing_layers()
    try:
        kit_cells = read_macros(stdcell_lef, (*NEIGHBOURS, FILLER))
    except StageError as e:
        raise NoKitError(str(e).removeprefix("pin access: ")) from None
    grid = platform_grid(tracks_tcl, stdcell_lef)
    plan = plan_placement(ours, kit_cells, grid)
    n_parts = max(1, min(processes or cpu_slots(), len(plan.rows)))

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    run_dir = run_dir.resolve()
    (run_dir / JSON_NAME).unlink(missing_ok=True)
    parts = [_Part(p, run_dir / f"part{i}") for i, p in enumerate(plan.split(n_parts))]
    with ThreadPoolExecutor(max_workers=n_parts) as pool:
        codes = list(pool.map(lambda part: _run_part(openroad, part, lef, ours, [tech_lef, stdcell_lef],
                                                     tracks_tcl, f"{low}-{high}"), parts))
    for part, code in zip(parts, codes):
        if code != 0:
            raise StageError(f"pin access: OpenROAD failed (exit {code}); see {part.log}")

    counts: dict[str, dict[str, dict[str, int | None]]] = {}
    no_access: list[Drt0073] = []
    other: list[str] = []
    stopped: list[str] = []
    for part in parts:
        report = read_report(part.report)
        log = read_log(part.log, part.plan)
        for cell, copies in sorted(part.plan.classes().items()):
            for copy, instance_class in sorted(copies.items()):
                label = instance_class.label
                pins = report.pins.get(copy)
                if pins is None:
                    raise StageError(f"pin access: {cell} class {label} ({copy}) absent from {part.report}")
                if set(pins) != set(ours[cell].signal_pins):
                    missing = sorted(set(ours[cell].signal_pins) - set(pins))
                    extra = sorted(set(pins) - set(ours[cell].signal_pins))
                    raise StageError(f"pin access: {cell} ({copy}) in {part.report}: pins missing {missing}, "
                                     f"not in the LEF {extra}")
                named = {e.pin for e in log.no_access if e.cell == cell and e.where == label}
                for pin, (points, instances) in sorted(pins.items()):
                    if instances != 1:
                        raise StageError(f"pin access: {copy} has {instances} instances; a class copy is placed once")
                    # a stopped run stored no point: only DRT-0073's zeros are measured there
                    counts.setdefault(cell, {}).setdefault(pin, {})[label] = (
                        points if report.complete else 0 if pin in named else None)
        if log.unique is None:
            raise StageError(f"pin access: DRT printed no count of unique instances (DRT-0164); see {part.log}")
        expected_unique = part.plan.unique_instances(grid)
        if log.unique != expected_unique:
            raise StageError(f"pin access: DRT counted {log.unique} unique instances, the class model "
                             f"{expected_unique}; see {part.log}")
        if report.complete != log.finished:
            raise StageError(f"pin access: report status {report.status!r} but the log "
                             f"{'says' if log.finished else 'does not say'} pin access completed; see {part.log}")
        if not report.complete:
            stopped.append(f"{part.folder.name}: {report.status.removeprefix('stopped ')}")
        no_access += log.no_access
        other += [o for o in log.other if o not in other]
    result = PinAccessResult(lef=lef, cells=tuple(cells), counts=counts, min_access_points=min_access_points,
                             drt_0073=no_access, drt_other=other, stopped=stopped, run_dir=run_dir,
                             seconds=time.monotonic() - t0)
    write_text(run_dir / JSON_NAME, json.dumps(result.to_json(), indent=1, sort_keys=True) + "\n")
    return result


def main(argv: list[str] | None = None) -> int:
    """`python -m snippass.block.pin_access [--lef LEF] [--run-dir DIR] CELL...`: the check on
    its own. Prints the summary and every problem; exit 0 when it passes, else one line
    naming the first problem (or why it cannot run) and exit 2."""
    import argparse

    from ..errors import SnipError, cli_error
    ap = argparse.ArgumentParser(prog="snippass.block.pin_access", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+", help="cells of the LEF to check")
    ap.add_argument("--lef", type=Path, default=kit.LIB / "snippass.lef", help="default: lib/snippass.lef")
    ap.add_argument("--run-dir", type=Path, default=None, help="default: build/pin_access/<LEF name>/")
    args = ap.parse_args(argv)
    try:
        run_dir = args.run_dir if args.run_dir is not None else kit.run_dir("pin_access", args.lef.stem)
        result = check_pin_access(args.lef, args.cells, run_dir)
        print(result.summary())
        for problem in result.problems():
            print(f"  {problem}")
        result.require()
    except SnipError as e:
        return cli_error(e)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
