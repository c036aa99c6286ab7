"""Standby leakage per input vector (DC operating point), and the stall check for pass nodes.

Power follows the kit's Liberty convention: total power from every source, i.e. VDD*I(VDD)
plus the power drawn from inputs held high (gate leakage is a large share at typ).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..errors import SpecError
from .sim import (Corner, Vector, all_vectors, check_ports, control_block, corner_of, deck_header,
                  dut_lines, fmt, input_sources, need, rails, run_jobs, vector_str)


@dataclass(frozen=True)
class LeakRow:
    vector: Vector
    power_pw: float  # total static power from all sources
    i_vdd_na: float  # current drawn from the supply
    input_power_pw: float  # part of power_pw drawn from inputs held high
    nodes_v: dict[str, float] = field(default_factory=dict)  # watched internal nodes
    outputs_v: dict[str, float] = field(default_factory=dict)  # the cell's outputs, if asked


def standby(netlist: Path, subckt: str, ports, inputs, corner: str | Corner, run_dir: Path,
            watch_nodes=(), outputs=()) -> dict[Vector, LeakRow]:
    """DC operating point of every input vector (one ngspice process each, run in parallel).
    watch_nodes are subckt-internal net names (e.g. 'P'); read as v(xdut.P). outputs are ports
    whose DC voltage is read too (a DC state has no memory: a node left floating shows)."""
    c = corner_of(corner)
    check_ports(ports, inputs, ())
    sup, _ = rails(ports)
    jobs = {}
    for vec in all_vectors(len(inputs)):
        levels = {p: fmt(c.vdd_v if b else 0.0) for p, b in zip(inputs, vec)}
        lines = deck_header(netlist, c, f"standby {subckt} {vector_str(vec)} {c.name}")
        lines += dut_lines(subckt, ports, c) + input_sources(inputs, levels)
        # a source's current is positive flowing into its + node from the circuit side, so
        # power delivered by a source is -V*I
        res = [("p_vdd", f"-v({sup})*i(V{sup})"), ("i_vdd", f"-i(V{sup})")]
        res += [(f"p_in{i}", f"-v({p})*i(V{p})") for i, p in enumerate(inputs)]
        res += [(f"n{i}", f"v(xdut.{n})") for i, n in enumerate(watch_nodes)]
        res += [(f"o{i}", f"v({o})") for i, o in enumerate(outputs)]
        lines += control_block("op", res)
        jobs[f"leak_{vector_str(vec)}_{c.name}"] = lines
    results = run_jobs(jobs, Path(run_dir))
    rows: dict[Vector, LeakRow] = {}
    for vec in all_vectors(len(inputs)):
        name = f"leak_{vector_str(vec)}_{c.name}"
        r = results[name]
        need(r, ["p_vdd", "i_vdd"] + [f"p_in{i}" for i in range(len(inputs))]
             + [f"n{i}" for i in range(len(watch_nodes))] + [f"o{i}" for i in range(len(outputs))],
             Path(run_dir) / name)
        p_in = sum(r[f"p_in{i}"] for i in range(len(inputs)))
        rows[vec] = LeakRow(
            vector=vec,
            power_pw=(r["p_vdd"] + p_in) * 1e12,
            i_vdd_na=r["i_vdd"] * 1e9,
            input_power_pw=p_in * 1e12,
            nodes_v={n: r[f"n{i}"] for i, n in enumerate(watch_nodes)},
            outputs_v={o: r[f"o{i}"] for i, o in enumerate(outputs)},
        )
    return rows


# Standby node check: a pass node that should be high must sit within this of VDD (and a low
# one within this of 0).
NODE_MARGIN_V = 0.05


def stall_check(rows: dict[Vector, LeakRow], vdd_v: float, node_margin_v: float = NODE_MARGIN_V,
                i_vdd_limit_na: float | None = None) -> list[str]:
    """Flag vectors where a watched pass node is degraded or the supply current is too high.

    A node above VDD/2 should be high and so within node_margin_v of VDD (a pass node left at
    VDD-Vth without a keeper fails this); a node below VDD/2 should be within the margin of 0.
    i_vdd_limit_na, if given, caps the supply current (the half-on inverter behind a degraded
    node draws ~50x more at typ). Returns one message per problem; empty means clean."""
    if node_margin_v <= 0 or node_margin_v >= vdd_v / 2:
        raise SpecError(f"node_margin_v={node_margin_v} must lie between 0 and VDD/2")
    flags = []
    for vec in sorted(rows):
        row = rows[vec]
        v = vector_str(vec)
        for node in sorted(row.nodes_v):
            volts = row.nodes_v[node]
            if volts >= vdd_v / 2 and volts < vdd_v - node_margin_v:
                flags.append(f"vector {v}: node {node} high at {volts:.3f} V, below VDD-{node_margin_v} V")
            elif volts < vdd_v / 2 and volts > node_margin_v:
                flags.append(f"vector {v}: node {node} low at {volts:.3f} V, above {node_margin_v} V")
        if i_vdd_limit_na is not None and row.i_vdd_na > i_vdd_limit_na:
            flags.append(f"vector {v}: supply current {row.i_vdd_na:.3f} nA above {i_vdd_limit_na} nA")
    return flags


def cell_leakage_pw(rows: dict[Vector, LeakRow]) -> float:
    """Mean over all input vectors (equal state probabilities), as cell_leakage_power."""
    return sum(r.power_pw for r in rows.values()) / len(rows)
