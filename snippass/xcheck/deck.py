"""SPICE decks of xcheck's own benches: a DC operating point per input vector, and an input
ramp up then down with the side inputs held, writing waveforms with `wrdata`.

Every deck names the netlist's sha256 in a comment, so a new netlist never reuses an old run.
"""
from __future__ import annotations

import functools
import hashlib
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from .boolexpr import vector_text
from .corners import Corner

SUPPLY, GROUND = "VDD", "VSS"
WAVE_FILE = "wave.txt"
FIRST_EDGE_NS = 0.05  # the first input edge starts here, from the DC operating point
# Time after each input ramp for the cell to settle: base + per ramp + per pF of load, times a
# window factor. Sized so a weak output is near its rail at factor 1 (the supply energy needs
# the whole tail); a run that has not settled (measure.ArcSim.settled) is rerun at the next.
SETTLE_BASE_NS = 1.0
SETTLE_PER_RAMP = 2.0
SETTLE_NS_PER_PF = 50.0
WINDOW_FACTORS = (1, 3, 9, 27)


def fmt(x: float) -> str:
    return format(x, ".6g")


def spiceinit_text() -> str:
    """One thread, the kit's PSP103 models (ngspice reads .spiceinit beside the deck)."""
    osdi = [kit.kit_file(f"libs.tech/ngspice/osdi/{n}") for n in ("psp103.osdi", "psp103_nqs.osdi")]
    return "\n".join(["set ngbehavior=hsa", "set num_threads=1"] + [f"osdi '{p}'" for p in osdi]) + "\n"


@dataclass(frozen=True)
class Dut:
    netlist: Path
    subckt: str
    ports: tuple[str, ...]

    @functools.cached_property
    def sha256(self) -> str:
        """Hashed once per Dut: every deck of it names the same netlist."""
        return hashlib.sha256(Path(self.netlist).read_bytes()).hexdigest()


def _head(dut: Dut, corner: Corner, title: str) -> list[str]:
    models = kit.kit_file("libs.tech/ngspice/models/cornerMOSlv.lib")
    return [f"* xcheck {title}",
            f"* netlist sha256 {dut.sha256}",
            f".lib '{models}' {corner.model_section}",
            f".include '{Path(dut.netlist).resolve()}'",
            f".temp {fmt(corner.temp_c)}",
            ".options method=gear",  # currents are integrated: trap rings
            f"V{SUPPLY} {SUPPLY} 0 {fmt(corner.vdd_v)}",
            f"V{GROUND} {GROUND} 0 0",
            f"XDUT {' '.join(dut.ports)} {dut.subckt}"]


def _sources(inputs) -> list[str]:
    """The voltage sources whose currents a deck writes: the rails, then the inputs."""
    return [f"V{SUPPLY}", f"V{GROUND}"] + [f"V{p}" for p in inputs]


def dc_deck(dut: Dut, corner: Corner, inputs: tuple[str, ...], vector: tuple[int, ...]) -> str:
    """Inputs held at `vector`; the operating point of every port and every source's current.
    (Outputs are left open: a load capacitor carries no DC current.)"""
    lines = _head(dut, corner, f"dc {dut.subckt} {vector_text(vector)} {corner.name}")
    lines += [f"V{p} {p} 0 {fmt(corner.vdd_v * b)}" for p, b in zip(inputs, vector)]
    probes = [f"v({p})" for p in dut.ports] + [f"i({s})" for s in _sources(inputs)]
    lines += [".control", "op", "set wr_vecnames", "set wr_singlescale",
              f"wrdata {WAVE_FILE} {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Ramp:
    """Times of a two-edge transient (ns): rise from t1, fall from t2, end at t_end; `window`
    is the factor (WINDOW_FACTORS) its settle times were made with."""
    ramp_ns: float
    t1: float
    t2: float
    t_end: float
    window: float


def ramp_times(slew_ns: float, load_pf: float, factor: float) -> Ramp:
    ramp = slew_ns / 0.6  # full 0-100 % of a linear edge whose 20-80 % is the slew
    settle = factor * (SETTLE_BASE_NS + SETTLE_PER_RAMP * ramp + SETTLE_NS_PER_PF * load_pf)
    t1 = FIRST_EDGE_NS
    t2 = t1 + ramp + settle
    return Ramp(ramp, t1, t2, t2 + ramp + settle, factor)


def max_step_ps(load_pf: float) -> float:
    """Largest time step: ~40 points over the quickest output edge this load allows."""
    return min(10.0, max(1.0, (0.03 + 10.0 * load_pf) * 1000.0 / 40.0))


def tran_deck(dut: Dut, corner: Corner, inputs: tuple[str, ...], pin: str, side: dict[str, int],
              loads_pf: dict[str, float], slew_ns: float, r: Ramp) -> str:
    """`pin` ramps up at r.t1 and down at r.t2; the other inputs are held at `side`; each
    output carries its load from loads_pf."""
    vdd = fmt(corner.vdd_v)
    title = (f"tran {dut.subckt} {pin} side {''.join(f'{p}{b}' for p, b in side.items())} "
             f"slew {fmt(slew_ns)} loads {' '.join(f'{o}={fmt(c)}' for o, c in loads_pf.items())} "
             f"window {fmt(r.window)} {corner.name}")
    lines = _head(dut, corner, title)
    for p in inputs:
        if p == pin:
            lines.append(f"V{p} {p} 0 pwl(0 0 {fmt(r.t1)}n 0 {fmt(r.t1 + r.ramp_ns)}n {vdd} "
                         f"{fmt(r.t2)}n {vdd} {fmt(r.t2 + r.ramp_ns)}n 0)")
        else:
            lines.append(f"V{p} {p} 0 {fmt(corner.vdd_v * side[p])}")
    lines += [f"C{o} {o} 0 {fmt(c)}p" for o, c in loads_pf.items()]
    step = max_step_ps(max(loads_pf.values()))
    lines += [".control", f"tran {fmt(min(1.0, step))}p {fmt(r.t_end)}n 0 {fmt(step)}p",
              "set wr_vecnames", "set wr_singlescale",
              f"wrdata {WAVE_FILE} {' '.join(f'v({p})' for p in dut.ports)} "
              f"{' '.join(f'i({s})' for s in _sources(inputs))}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"
