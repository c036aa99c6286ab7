"""Measure `wrdata` waveforms with numpy: crossings, integrals, settled levels.

ngspice's source current is positive into the source's + node, so a source that delivers
current reads negative: delivered power is -V*I.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import StageError
from .compare import current_settled, rail_level
from .deck import GROUND, SUPPLY, Ramp


def read_wave(path: Path) -> dict[str, np.ndarray]:
    """Columns of a `wrdata` file (wr_vecnames, wr_singlescale) by lower-case name; the
    first column, the scale, is kept as `scale`."""
    try:
        head, *rows = Path(path).read_text().splitlines()
        names = head.split()
        data = np.loadtxt(rows, ndmin=2)
    except (OSError, ValueError) as e:
        raise StageError(f"{path}: unreadable waveform ({e})") from None
    if data.shape[1] != len(names):
        raise StageError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    cols = {"scale": data[:, 0]}
    cols.update({n.lower(): data[:, k] for k, n in enumerate(names) if k})
    return cols


def _col(w: dict[str, np.ndarray], name: str) -> np.ndarray:
    if name.lower() not in w:
        raise StageError(f"waveform has no {name}")
    return w[name.lower()]


@dataclass(frozen=True)
class DcPoint:
    power_pw: float  # static power delivered by every source
    volts: dict[str, float]  # every port
    rail_a: tuple[float, float]  # currents of the VDD and VSS sources


def dc_point(w: dict[str, np.ndarray], ports: tuple[str, ...], inputs: tuple[str, ...]) -> DcPoint:
    volts = {p: float(_col(w, f"v({p})")[0]) for p in ports}
    power = sum(-volts[p] * float(_col(w, f"i(v{p})")[0]) for p in (SUPPLY, GROUND, *inputs))
    rails = (float(_col(w, f"i(v{SUPPLY})")[0]), float(_col(w, f"i(v{GROUND})")[0]))
    return DcPoint(power * 1e12, volts, rails)


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, t_from: float) -> float | None:
    """First time at or after t_from that v crosses `level` going up (rising) or down."""
    d = (v - level) if rising else (level - v)
    k = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) & (t[1:] >= t_from))[0]
    if not len(k):
        return None
    i = k[0]
    return float(t[i] + (t[i + 1] - t[i]) * (-d[i]) / (d[i + 1] - d[i]))


def integral(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Trapezoid integral of y over [a, b] (the bounds interpolated)."""
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    return float(np.trapezoid(np.interp(tt, t, y), tt))


SENSES = {1: "positive_unate", 0: "negative_unate"}  # output level after the input rises


@dataclass(frozen=True)
class ArcSim:
    """One related-pin ramp up then down at one slew and load, side inputs held."""
    levels: tuple[int | None, int | None, int | None]  # output at t1, t2, end (None: not at a rail)
    residual_a: float  # largest |rail current - its DC value| at the end of either window
    entries: dict[str, float] = field(default_factory=dict)  # Liberty name -> ns / pJ
    cap_rise_pf: float = 0.0
    cap_fall_pf: float = 0.0

    @property
    def settled(self) -> bool:
        # at a rail before each edge and at the end, back where it started, currents static
        return (None not in self.levels and self.levels[0] == self.levels[2]
                and current_settled(self.residual_a))

    @property
    def toggles(self) -> bool:
        return self.settled and self.levels[0] != self.levels[1]

    @property
    def sense(self) -> str | None:
        return SENSES[self.levels[1]] if self.toggles else None


def measure_arc(w: dict[str, np.ndarray], r: Ramp, pin: str, output: str, vdd: float, load_pf: float,
                static_a: tuple[tuple[float, float], tuple[float, float]]) -> ArcSim:
    """static_a: the DC (VDD, VSS) source currents at the input vector after the rising
    edge, and after the falling edge."""
    t = w["scale"]
    vin, vout = _col(w, f"v({pin})"), _col(w, f"v({output})")
    s = 1e-9
    t1, t2, t_end = r.t1 * s, r.t2 * s, r.t_end * s
    levels = tuple(rail_level(float(np.interp(x, t, vout)), vdd) for x in (t1, t2, t_end))
    rails = (_col(w, f"i(v{SUPPLY})"), _col(w, f"i(v{GROUND})"))
    residual = max(abs(float(np.interp(at, t, rails[k])) - dc[k])
                   for at, dc in ((t2, static_a[0]), (t_end, static_a[1])) for k in (0, 1))
    base = ArcSim(levels, residual)
    if not base.toggles:
        return base
    i_supply = -_col(w, f"i(v{SUPPLY})")  # drawn from VDD
    i_in = -_col(w, f"i(v{pin})")  # delivered into the input
    entries: dict[str, float] = {}
    for start, stop, in_rising in ((t1, t2, True), (t2, t_end, False)):
        out_rising = (levels[1] == 1) == in_rising
        t_in = crossing(t, vin, 0.5 * vdd, in_rising, start)
        t_mid = crossing(t, vout, 0.5 * vdd, out_rising, start)
        lo, hi = (0.2 * vdd, 0.8 * vdd) if out_rising else (0.8 * vdd, 0.2 * vdd)
        t_lo, t_hi = crossing(t, vout, lo, out_rising, start), crossing(t, vout, hi, out_rising, start)
        if None in (t_in, t_mid, t_lo, t_hi):
            raise StageError(f"{output}<-{pin}: output settled but a threshold crossing is missing")
        edge = "rise" if out_rising else "fall"
        entries[f"cell_{edge}"] = (t_mid - t_in) / s
        entries[f"{edge}_transition"] = (t_hi - t_lo) / s
        settled_a = float(np.interp(stop, t, i_supply))
        energy_pj = vdd * integral(t, i_supply - settled_a, start, stop) * 1e12
        # the load's share C*VDD^2 comes from VDD on an output rise only
        entries[f"{edge}_power"] = energy_pj - (load_pf * vdd * vdd if out_rising else 0.0)
    q_rise = integral(t, i_in, t1, t2)
    q_fall = -integral(t, i_in, t2, t_end)
    return ArcSim(levels, residual, entries, q_rise / vdd * 1e12, q_fall / vdd * 1e12)
