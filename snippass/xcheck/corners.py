"""The three kit corners, and which one a Liberty file is (from its nominal conditions).

xcheck's own copy of the corner facts (verify/sim.py has the characterisation's): it imports
nothing of the benches it checks."""
from __future__ import annotations

from dataclasses import dataclass

from . import BadInput


@dataclass(frozen=True)
class Corner:
    name: str
    model_section: str  # section of cornerMOSlv.lib
    vdd_v: float
    temp_c: float
    kit_lib_suffix: str  # the kit's Liberty file of the same conditions


CORNERS = (
    Corner("typ", "mos_tt", 1.20, 25.0, "typ_1p20V_25C"),
    Corner("slow", "mos_ss", 1.08, 125.0, "slow_1p08V_125C"),
    Corner("fast", "mos_ff", 1.32, -40.0, "fast_1p32V_m40C"),
)


def corner_at(vdd_v: float, temp_c: float, where: str) -> Corner:
    """The corner with these nominal conditions; anything else is no corner xcheck knows."""
    for c in CORNERS:
        if abs(c.vdd_v - vdd_v) < 1e-9 and abs(c.temp_c - temp_c) < 1e-9:
            return c
    raise BadInput(f"{where}: {vdd_v} V {temp_c} C is no kit corner "
                   f"(known: {', '.join(f'{c.name} {c.vdd_v} V {c.temp_c:g} C' for c in CORNERS)})")


def corner_named(name: str) -> Corner | None:
    return next((c for c in CORNERS if c.name == name), None)
