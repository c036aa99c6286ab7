"""Two Liberty files compared figure by figure: the committed library against its regeneration.

Times within REL or ABS_NS (whichever is larger), capacitances within REL or ABS_PF, internal
energies within REL or ABS_PJ, leakage and area within REL. A cell, pin, leakage state, arc or
internal_power group that only one file has is a difference too.
"""
from __future__ import annotations

from pathlib import Path

from ..verify.sim import fmt
from ..verify.timing import POWER_TABLES, TIMING_TABLES

REL = 0.01
ABS_NS = 0.0005
ABS_PF = 1e-5
ABS_PJ = 1e-5


def within(a: float, b: float, rel: float, abs_tol: float) -> bool:
    """|a-b| within rel of the larger magnitude or within abs_tol, whichever is larger."""
    return abs(a - b) <= max(rel * max(abs(a), abs(b)), abs_tol)


def _s(v) -> str:
    return str(getattr(v, "value", v)).strip('"')


def _f(v) -> float:
    return float(_s(v))


def _arc_key(t) -> tuple[str, str, str]:
    return (_s(t["related_pin"]), _s(t.get("when", "")), _s(t.get("timing_sense", "")))


def compare_liberty(a_path: Path, b_path: Path, *, rel: float = REL, abs_ns: float = ABS_NS,
                    abs_pf: float = ABS_PF, abs_pj: float = ABS_PJ) -> list[str]:
    """Every figure of library a against b (see the module's tolerances). Returns one line per
    mismatch, and one per group that only one of the two files has (either way round)."""
    from liberty.parser import parse_liberty
    la = parse_liberty(Path(a_path).read_text())
    lb = parse_liberty(Path(b_path).read_text())
    names = (Path(a_path).name, Path(b_path).name)
    out: list[str] = []

    def cmp(what, x, y, tol_abs):
        if x is None or y is None:
            if (x is None) != (y is None):
                out.append(f"{what}: {x} vs {y}")
            return
        x, y = _f(x), _f(y)
        if not within(x, y, rel, tol_abs):
            out.append(f"{what}: {fmt(x)} vs {fmt(y)}")

    def tables_equal(what, ga, gb, tol_abs):
        if len(ga) != 1 or len(gb) != 1:
            out.append(f"{what}: missing")
            return
        for idx in ("index_1", "index_2"):
            if ga[0].get_array(idx).tolist() != gb[0].get_array(idx).tolist():
                out.append(f"{what} {idx} differs")
        va, vb = ga[0].get_array("values"), gb[0].get_array("values")
        if va.shape != vb.shape:
            out.append(f"{what}: shape {va.shape} vs {vb.shape}")
            return
        for (i, j), x in sorted(((ij, float(v)) for ij, v in _cells2d(va))):
            y = float(vb[i][j])
            if not within(x, y, rel, tol_abs):
                out.append(f"{what}[{i}][{j}]: {fmt(x)} vs {fmt(y)}")

    def pairs(what, groups_a, groups_b, key):
        """(key, group of a, group of b) for keys in both; a line for a key in one only."""
        ga, gb = {key(g): g for g in groups_a}, {key(g): g for g in groups_b}
        for k in sorted(set(ga) ^ set(gb), key=str):
            out.append(f"{what} {k}: only in {names[0] if k in ga else names[1]}")
        return [(k, ga[k], gb[k]) for k in sorted(set(ga) & set(gb), key=str)]

    for name, ca, cb in pairs("cell", la.get_groups("cell"), lb.get_groups("cell"), lambda c: _s(c.args[0])):
        cmp(f"{name} area", ca.get("area"), cb.get("area"), 0.0)
        cmp(f"{name} cell_leakage_power", ca.get("cell_leakage_power"), cb.get("cell_leakage_power"), 0.0)
        for w, ga, gb in pairs(f"{name} leakage_power when", ca.get_groups("leakage_power"),
                               cb.get_groups("leakage_power"), lambda g: _s(g["when"])):
            cmp(f"{name} leakage_power when {w}", ga["value"], gb["value"], 0.0)
        for pn, pa, pb in pairs(f"{name} pin", ca.get_groups("pin"), cb.get_groups("pin"),
                                lambda p: _s(p.args[0])):
            if _s(pa.get("function", "")) != _s(pb.get("function", "")):
                out.append(f"{name} pin {pn} function: {pa.get('function')} vs {pb.get('function')}")
            for attr in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
                cmp(f"{name} pin {pn} {attr}", pa.get(attr), pb.get(attr), abs_pf)
            cmp(f"{name} pin {pn} max_transition", pa.get("max_transition"), pb.get("max_transition"), 0.0)
            for group, tables, tol in (("timing", TIMING_TABLES, abs_ns), ("internal_power", POWER_TABLES, abs_pj)):
                for k, ta, tb in pairs(f"{name} {pn} {group}", pa.get_groups(group), pb.get_groups(group),
                                       _arc_key):
                    for t in tables:
                        tables_equal(f"{name} {pn} {group} {k} {t}", ta.get_groups(t), tb.get_groups(t), tol)
    return out


def _cells2d(arr):
    for i in range(arr.shape[0]):
        for j in range(arr.shape[1]):
            yield (i, j), arr[i][j]
