"""The kit's standard cells as the width bound sees them: gate fingers from the kit CDL, real
width from the prBoundary in the kit GDS, and the check that the bound is never above it.

Logic cells are the cells with at least one MOS transistor: 79 of the kit's 84 (the fill
cells fill_1/2/4/8 have no device, antennanp only diodes). The two decap cells have MOS
gates and so count, though they compute nothing.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

import klayout.db as kdb

from .. import kit
from ..errors import NoKitError
from ..rules import Rules, load_rules
from .bound import ROW_OF_KIND, BoundDevice, width_bound

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
UNIT_UM = {"n": 1e-3, "u": 1.0}  # CDL length suffixes
LENGTH_DIGITS = 6                # um digits kept of a CDL length (1 pm)
DEVICE_FIELDS = 6                # name d g s b model


@dataclass(frozen=True)
class KitCell:
    name: str
    ports: tuple[str, ...]
    devices: tuple[BoundDevice, ...]   # one per gate finger (m * ng of each CDL device)
    width_um: float                    # prBoundary


def _param(words: list[str], key: str) -> str:
    for w in words:
        if w.lower().startswith(key + "="):
            return w.split("=", 1)[1]
    raise NoKitError(f"kit CDL device without {key}=: {' '.join(words)}")


def _length_um(value: str) -> float:
    scale = UNIT_UM
    if value[-1:].lower() not in scale:
        raise NoKitError(f"kit CDL length {value!r}: unit not n or u")
    return round(float(value[:-1]) * scale[value[-1].lower()], LENGTH_DIGITS)


def cdl_devices(block: str) -> tuple[tuple[str, ...], list[BoundDevice]]:
    """Ports (the .SUBCKT line) and gate fingers of one kit CDL subcircuit."""
    lines = block.splitlines()
    ports = tuple(lines[0].split()[2:])
    devices: list[BoundDevice] = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][:1].upper() != "M":
            continue
        _, d, g, s, _b, model = words[:DEVICE_FIELDS]
        if model not in MODELS:
            raise NoKitError(f"kit CDL transistor model {model} is neither of {sorted(MODELS)}")
        fingers = int(_param(words, "m")) * int(_param(words, "ng"))
        dev = BoundDevice(ROW_OF_KIND[MODELS[model]], g, (s, d), _length_um(_param(words, "l")))
        devices += [dev] * fingers
    return ports, devices


@lru_cache(maxsize=1)
def kit_cells() -> dict[str, KitCell]:
    """Every kit cell that is both in the CDL and the GDS, by name."""
    blocks = kit.cdl_subckts(kit.stdcell_cdl().read_text())
    ly = kdb.Layout()
    ly.read(str(kit.stdcell_gds()))
    boundary = ly.find_layer(*load_rules().layer("prBoundary"))
    if boundary is None:
        raise NoKitError("kit stdcell GDS has no prBoundary layer")
    cells = {}
    for name, block in blocks.items():
        cell = ly.cell(name)
        if cell is None:
            raise NoKitError(f"kit cell {name} is in the CDL but not in the GDS")
        box = cell.bbox_per_layer(boundary)
        if box.empty():
            raise NoKitError(f"kit cell {name} has no prBoundary")
        ports, devices = cdl_devices(block)
        cells[name] = KitCell(name, ports, tuple(devices), box.width() * ly.dbu)
    return cells


def logic_cells() -> list[KitCell]:
    return [c for c in kit_cells().values() if c.devices]


@dataclass(frozen=True)
class Comparison:
    cell: str
    bound_sites: int
    real_sites: int


def compare(cells: list[KitCell], rules: Rules | None = None) -> list[Comparison]:
    rules = rules or load_rules()
    site = rules.dbu(rules.site_um)
    out = []
    for c in cells:
        b = width_bound(list(c.devices), ports=set(c.ports), rules=rules)
        real = rules.dbu(c.width_um)
        if real % site:
            raise NoKitError(f"kit cell {c.name} is {c.width_um} um wide: not whole sites")
        out.append(Comparison(c.name, b.sites, real // site))
    return out


def bound_offenders(cells: list[KitCell], rules: Rules | None = None) -> list[str]:
    """The cells whose bound is above their real width ('name bound>real' in sites)."""
    return [f"{c.cell} {c.bound_sites}>{c.real_sites}" for c in compare(cells, rules)
            if c.bound_sites > c.real_sites]
