"""Schematic benches of one circuit at one corner - ours, a kit cell, or the kit cells Yosys/abc
maps a function to: settled outputs, standby per vector (with its DC outputs and restored roots),
the stall check, and every sensitised arc at the datasheet point. The schematic check
(snippass.schematic) and the sizing study both measure through here.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..logic.netlist import Netlist, write_spice
from ..logic.spec import CellSpec
from . import characterise, kit_map, leakage, sim, timing

# Kit counterparts by name (pins in the same order as ours); a cell not named here is measured
# against the kit cells Yosys/abc maps its function to.
KIT_CELL = {"leap_xor2_1": "sg13g2_xor2_1", "cpl_xor2_1": "sg13g2_xor2_1",
            "leap_xnor2_1": "sg13g2_xnor2_1", "leap_mux2_1": "sg13g2_mux2_1",
            "leap_maj3_1": "sg13g2_a21o_1"}
CORNERS = ("typ", "slow")  # where the schematic check and the sizing study judge a design
LOAD_FANOUT = 4  # functional check: each output loaded with 4 kit inv_1 inputs


def datasheet_point(corner: str = "typ") -> tuple[float, float]:
    """(slew_ns, load_pf) of our tables at characterise.DATASHEET_POINT."""
    (si, li), (slews, loads) = characterise.DATASHEET_POINT, characterise.table_index(corner)
    return slews[si], loads[li]


@dataclass(frozen=True)
class Circuit:
    """A SPICE subcircuit on the benches: ours, a kit cell, or a kit mapping."""
    label: str
    netlist: Path
    subckt: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    transistors: int
    pass_nodes: tuple[str, ...] = ()


def circuit_of(nl: Netlist, run_dir: Path) -> Circuit:
    """One of our netlists on the benches (its SPICE written into run_dir)."""
    sp = write_spice(nl, Path(run_dir) / f"{nl.name}.spice")
    return Circuit(nl.name, sp, nl.name, nl.ports, nl.inputs, nl.outputs, len(nl.devices), nl.pass_nodes)


def kit_circuit(spec: CellSpec, run_dir: Path) -> Circuit:
    """The kit counterpart of a spec: its named kit cell, else abc's mapping of the function."""
    name = KIT_CELL.get(spec.name)
    if name is None:
        m = kit_map.map_to_kit(spec, Path(run_dir))
        count = sum(kit.stdcell_cell_cdl(c)[1] * k for c, k in m.cells)
        return Circuit(m.summary, m.spice, m.subckt, tuple(m.ports), tuple(spec.inputs),
                       tuple(spec.outputs), count)
    pins, count = kit.stdcell_cell_cdl(name)
    path, ports = kit.stdcell_subckt(name)
    ins = tuple(p for p in ports if pins.get(p) == "I")
    outs = tuple(p for p in ports if pins.get(p) == "O")
    return Circuit(name, path, name, tuple(ports), ins, outs, count)


def settled(c: Circuit, corner: str, run_dir: Path) -> dict:
    return sim.settled_outputs(c.netlist, c.subckt, list(c.ports), c.inputs, c.outputs, corner,
                               sim.fanout_load_pf(corner, LOAD_FANOUT), run_dir)


def standby(c: Circuit, corner: str, run_dir: Path) -> dict:
    return leakage.standby(c.netlist, c.subckt, list(c.ports), c.inputs, corner, run_dir,
                           watch_nodes=c.pass_nodes, outputs=c.outputs)


def dc_outputs(c: Circuit, rows: dict, corner: str) -> dict:
    """The outputs' bits in each vector's DC operating point (a floating node shows here, where
    a transient from one previous state may still hold the right charge)."""
    vdd = sim.corner_of(corner).vdd_v
    return {v: tuple(sim.to_bit(r.outputs_v[o], vdd, f"{c.label} output {o} at vector "
                                f"{sim.vector_str(v)} ({corner}, DC)") for o in c.outputs)
            for v, r in rows.items()}


def stall_flags(rows: dict, corner: str) -> list[str]:
    """Restored roots (the watched nodes of `standby`) left between the rails: a threshold below
    VDD when nothing restores them."""
    return leakage.stall_check(rows, sim.corner_of(corner).vdd_v)


def arcs_at_point(c: Circuit, truth: dict, corner: str, run_dir: Path, rows: dict) -> dict:
    """Every sensitised arc of the circuit's own function at the datasheet point; rows: its
    `standby` at this corner (the DC levels each edge must settle to)."""
    info = timing.CellInfo(c.subckt, c.inputs, c.outputs, dict(truth), {}, 1.0)
    slew, load = datasheet_point(corner)
    return characterise.arcs_at_point(c.netlist, c.subckt, list(c.ports), info, corner, run_dir,
                                      slew_ns=slew, load_pf=load, watch_nodes=c.pass_nodes,
                                      leakage_rows=rows)


def worst_arc(points: dict) -> dict:
    """The slowest edge over every arc: {ns, where} ('A->X (B=0) fall')."""
    worst = None
    for (pin, out, side), p in sorted(points.items()):
        for edge, ns in (("rise", p.cell_rise), ("fall", p.cell_fall)):
            if worst is None or ns > worst[0]:
                state = ",".join(f"{q}={b}" for q, b in side)
                worst = (ns, f"{pin}->{out} ({state}) {edge}")
    return {"ns": round(worst[0], 4), "where": worst[1]}


def check_function(c: Circuit, settled_bits: dict, rows: dict, model: dict, corner: str) -> None:
    """Raise unless both the transient (settled_bits) and the DC operating points (standby rows)
    give the model's outputs at every vector."""
    sim.check_truth(settled_bits, model, f"{c.label} {corner}: schematic vs Verilog model")
    sim.check_truth(dc_outputs(c, rows, corner), model, f"{c.label} {corner} DC: schematic vs Verilog model")


def measure(c: Circuit, corner: str, run_dir: Path, *, truth: dict | None = None) -> dict:
    """One circuit at one corner: settled outputs, standby rows, stall flags, arcs at the point.
    truth: the function to sensitise arcs with (default: what the circuit settles to)."""
    run_dir = Path(run_dir)
    got = settled(c, corner, run_dir / "func")
    rows = standby(c, corner, run_dir / "leak")
    return {"settled": got, "leak": rows, "stall": stall_flags(rows, corner),
            "arcs": arcs_at_point(c, truth if truth is not None else got, corner, run_dir / "arcs", rows)}
