"""Device sizes and regenerator choice of each cell: the outcome of the sizing study.

A cell's design is its regenerator (how the tree roots are restored and the pins driven) and
one (width_um, length_um) per device role. The roles, by regenerator:

  LEAP 'inverter' (Logic families for cell design, 2.2.2, fig. 2.32): the tree carries the
           complement; out_inv (root -> pin), keeper PMOS gated by the pin.
  LEAP 'buffer': the tree carries the function; regen_inv (root -> its complement, skewed low
           because the root rises only to VDD-Vth), keeper gated by regen_inv's output, then
           out_inv drives the pin.
  CPL 'cross' (the chapter, 2.2.2, fig. 2.33a): a tree per rail; pullup PMOS on each root
           gated by the other rail's root (cross-coupled); out_inv on the complement rail
           drives the pin.
  every design: in_inv (the complements the trees need), pass (tree NMOS).

Chosen per cell from measured scans (snippass/sizing_study.py, docs/sizing.md); a cell
with no entry of its own takes its family's default.
"""
from __future__ import annotations

from collections.abc import Mapping
from dataclasses import dataclass

from ..errors import SpecError

ROLE_KIND = {"in_inv_n": "nmos", "in_inv_p": "pmos", "out_inv_n": "nmos", "out_inv_p": "pmos",
             "regen_inv_n": "nmos", "regen_inv_p": "pmos", "pass": "nmos", "keeper": "pmos",
             "pullup": "pmos"}

_COMMON = ("in_inv_n", "in_inv_p", "out_inv_n", "out_inv_p", "pass")
# regenerator -> (family, roles it sizes)
REGENERATORS: dict[str, tuple[str, tuple[str, ...]]] = {
    "inverter": ("leap", _COMMON + ("keeper",)),
    "buffer": ("leap", _COMMON + ("regen_inv_n", "regen_inv_p", "keeper")),
    "cross": ("cpl", _COMMON + ("pullup",)),
}
# Devices that restore a tree root (weak pull-ups the tree must overcome).
RESTORING_ROLES = ("keeper", "pullup")

# Size limits per device kind, um: W >= 0.30 (a contact fits), W up to what the row height
# leaves (NMOS 0.74, PMOS 1.12), 0.13 <= L <= 0.20; W and L on a 0.01 um grid.
LIMITS = {"nmos": {"w": (0.30, 0.74), "l": (0.13, 0.20)},
          "pmos": {"w": (0.30, 1.12), "l": (0.13, 0.20)}}


def size_problem(role: str, w_um: float, l_um: float) -> str:
    """'' when (W, L) fits LIMITS for the role's device kind, else what is wrong."""
    lim = LIMITS[ROLE_KIND[role]]
    (w0, w1), (l0, l1) = lim["w"], lim["l"]
    on_grid = all(abs(x * 100 - round(x * 100)) <= 1e-6 for x in (w_um, l_um))
    if w0 <= w_um <= w1 and l0 <= l_um <= l1 and on_grid:
        return ""
    return f"w={w_um} l={l_um} outside {w0}<=w<={w1}, {l0}<=l<={l1} (0.01 grid)"


def regenerators_of(family: str) -> list[str]:
    """The regenerators a family can be built with, in REGENERATORS order."""
    return [r for r, (fam, _) in REGENERATORS.items() if fam == family]


@dataclass(frozen=True)
class Design:
    regenerator: str
    sizes: Mapping[str, tuple[float, float]]  # role -> (width_um, length_um)


def check_design(design: Design, family: str, where: str) -> None:
    """Raise SpecError unless the design fits the family, sizes exactly its roles, in LIMITS."""
    if design.regenerator not in REGENERATORS:
        raise SpecError(f"{where}: unknown regenerator {design.regenerator!r} "
                        f"(known: {', '.join(REGENERATORS)})")
    fam, roles = REGENERATORS[design.regenerator]
    if fam != family:
        raise SpecError(f"{where}: regenerator {design.regenerator!r} is for family {fam}, not {family}")
    if sorted(design.sizes) != sorted(roles):
        raise SpecError(f"{where}: sizes give roles {sorted(design.sizes)}, "
                        f"regenerator {design.regenerator!r} needs {sorted(roles)}")
    for role in roles:
        problem = size_problem(role, *design.sizes[role])
        if problem:
            raise SpecError(f"{where}: role {role}: {problem}")


# Family defaults: a new cell is drawn with these until a scan of its own says otherwise.
DEFAULTS: dict[tuple[str, int], Design] = {
    ("leap", 1): Design("inverter", {
        # input inverters only drive pass gates and tree leaves: minimum width, least leakage
        "in_inv_n": (0.30, 0.13), "in_inv_p": (0.30, 0.13),
        # output inverter skewed low: its input (the root) rises only to about VDD-Vth, so a
        # strong NMOS (longer L: lower Vth in this kit) and a narrow PMOS trip earlier
        "out_inv_n": (0.74, 0.17), "out_inv_p": (0.40, 0.13),
        # tree NMOS: widest the row allows; L 0.17 lowers Vth, so the root rises higher/faster
        "pass": (0.74, 0.17),
        # keeper: minimum width, L 0.20, so the tree (through a 0.30 um input inverter) pulls
        # the root low against it at every corner and slew; it still restores to VDD
        "keeper": (0.30, 0.20)}),
    ("cpl", 1): Design("cross", {
        "in_inv_n": (0.30, 0.13), "in_inv_p": (0.30, 0.13),
        "out_inv_n": (0.60, 0.13), "out_inv_p": (0.60, 0.13),
        "pass": (0.50, 0.13),
        "pullup": (0.30, 0.13)}),
}


def _leap_buffer(in_w, regen_n, keeper_l, out_n, out_p, pass_wl) -> Design:
    """A buffered LEAP design from the options the sizing grid scans (W/L in um)."""
    return Design("buffer", {"in_inv_n": (in_w, 0.13), "in_inv_p": (in_w, 0.13),
                             "regen_inv_n": regen_n, "regen_inv_p": (0.30, 0.13),
                             "keeper": (0.30, keeper_l), "out_inv_n": (out_n, 0.13),
                             "out_inv_p": (out_p, 0.13), "pass": pass_wl})


def _cpl_cross(in_w, out_n, out_p) -> Design:
    return Design("cross", {"in_inv_n": (in_w, 0.13), "in_inv_p": (in_w, 0.13),
                            "out_inv_n": (out_n, 0.13), "out_inv_p": (out_p, 0.13),
                            "pass": (0.30, 0.13), "pullup": (0.30, 0.13)})


# Per-cell choices: the scan's winner (python -m snippass.sizing_study CELL; docs/sizing.md).
# LEAP: the buffered regenerator wins every cell (its first inverter trips at the degraded root
# and the keeper closes the loop one stage earlier, the second inverter drives the load).
CELL_DESIGNS: dict[str, Design] = {
    "leap_xor2_1": _leap_buffer(0.30, (0.50, 0.17), 0.20, 0.50, 0.80, (0.74, 0.13)),
    "leap_xnor2_1": _leap_buffer(0.30, (0.74, 0.17), 0.20, 0.60, 1.00, (0.74, 0.13)),
    "leap_mux2_1": _leap_buffer(0.50, (0.74, 0.17), 0.13, 0.60, 1.00, (0.74, 0.17)),
    "leap_maj3_1": _leap_buffer(0.30, (0.50, 0.17), 0.13, 0.30, 0.60, (0.50, 0.13)),
    "leap_fg_1": _leap_buffer(0.50, (0.74, 0.17), 0.13, 0.60, 1.00, (0.74, 0.13)),
    # CPL: minimum pass devices and pull-ups (least leakage, least load on the rails), the
    # widest single-finger output inverter; the full adder's many leaves want strong inputs
    "cpl_xor2_1": _cpl_cross(0.30, 0.50, 1.00),
    "cpl_fa_1": _cpl_cross(0.74, 0.50, 1.00),
}


def design_of(name: str, family: str, drive: int) -> Design:
    """The cell's own design, else its family's default for the drive."""
    design = CELL_DESIGNS.get(name) or DEFAULTS.get((family, drive))
    if design is None:
        raise SpecError(f"{name}: no device sizes for family {family} drive {drive}")
    check_design(design, family, name)
    return design
