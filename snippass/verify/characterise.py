"""Liberty (NLDM) characterisation bench in ngspice: every sensitised arc at every table point.

Bench: the input under test is an ideal linear ramp whose 20-80 % time equals the table slew;
the side inputs are held at a sensitising state; the output carries the table load, every
other output the minimum load. Delay is 50 % in to 50 % out, transition 20-80 %. Each
simulation does the rising and then the falling input edge; each edge's window lasts until
the circuit has settled: the output within SETTLED_FRAC of its rail and every watched node
(the restored tree roots) within SETTLED_NODE_V of its DC value at the new input state (a
root still being restored by its keeper would change the next edge), else the point is rerun
with a longer window.
Input capacitance is the charge the input source delivers over an edge / VDD.
Internal energy of an output edge: the energy drawn from VDD over its window above the DC
supply current, less C_load*VDD^2 when the output rises (what the supply gives the load).
VDD alone, not a mean with the ground's charge: in a pass-transistor cell part of the supply's
charge leaves through the inputs' drivers. On the kit's own xor2_1 netlist, rise + fall per
cycle lands within about 15 % of the kit's internal_power tables (the kit splits a cycle's
energy between the two edges differently).
"""
from __future__ import annotations

from pathlib import Path

from ..errors import SpecError, StageError
from . import leakage
from .kit_liberty import kit_index
from .sim import (Corner, check_ports, control_block, corner_of, deck_header, dut_lines, fmt,
                  input_sources, need, rails, run_jobs)
from .timing import TABLES, Arc, ArcPoint, CellInfo, CellTiming, sensitised_arcs

# What each arc bench measures per input edge k: delay, transition, input charge, output
# level at the window's end, supply charge over the window (and each watched node's level).
RESULT_NAMES = ("d1", "s1", "d2", "s2", "q1", "q2", "v1", "v2", "e1", "e2")
# Positions taken from the kit's 7-point xor2_1 index (first, middle ones, last): 4x4 tables
# covering the kit's whole range, so no extrapolation inside the kit's limits.
INDEX_PICK = (0, 2, 4, 6)
INDEX_CELL = "sg13g2_xor2_1"
# The datasheet point: (slew, load) positions in our tables, the second of each (the kit's
# index 2: 0.174 ns, 0.039 pF at typ), a point on both our grid and the kit's.
DATASHEET_POINT = (1, 1)
MIN_LOAD_PF = 0.001  # every output not under test; the pins' min_capacitance
# At the end of each edge's window the output must sit within this fraction of VDD of its
# rail, and each watched node within SETTLED_NODE_V of its DC level.
SETTLED_FRAC = 0.01
SETTLED_NODE_V = 0.01
SETTLE_SCALES = (1.0, 4.0, 16.0, 64.0)  # window retries for points that had not settled


def table_index(corner: str | Corner) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """(slews_ns, loads_pf) of our tables: INDEX_PICK of the kit's xor2_1 index."""
    return kit_index(INDEX_CELL, corner, INDEX_PICK)


def _tmax_ps(load_pf: float) -> float:
    """Largest time step: ~20 points over the expected output edge (breakpoints catch the
    input ramp), 1 ps at the smallest loads where the input charge is integrated."""
    return min(20.0, max(1.0, (0.02 + 8.0 * load_pf) * 1000.0 / 20.0))


def edge_times(slew_ns: float, load_pf: float, settle_scale: float = 1.0) -> tuple[float, ...]:
    """(t1, ramp, t2, tstop) in ns: rising edge at t1, falling at t2, each with time for the
    output to settle (widened on retry for slow cells)."""
    ramp = slew_ns / 0.6  # full 0-100 % ramp of a linear edge with 20-80 % = slew
    settle = settle_scale * (0.5 + 2.0 * ramp + 30.0 * load_pf)
    t1 = 0.2
    t2 = t1 + ramp + settle
    return t1, ramp, t2, t2 + ramp + settle


def _node_result(tag: str, k: int) -> str:
    return f"w{tag}_{k}"


def arc_deck(netlist: Path, subckt: str, ports, info: CellInfo, corner: Corner, pin: str,
             output: str, side, sense: str, slew_ns: float, load_pf: float,
             settle_scale: float = 1.0, watch_nodes=()) -> list[str]:
    vdd = corner.vdd_v
    sup, _ = rails(ports)
    t1, ramp, t2, tstop = edge_times(slew_ns, load_pf, settle_scale)
    sidemap = dict(side)
    levels = {}
    for p in info.inputs:
        if p == pin:
            levels[p] = (f"pwl(0 0 {fmt(t1)}n 0 {fmt(t1 + ramp)}n {fmt(vdd)} "
                         f"{fmt(t2)}n {fmt(vdd)} {fmt(t2 + ramp)}n 0)")
        else:
            levels[p] = fmt(vdd if sidemap[p] else 0.0)
    lines = deck_header(netlist, corner, f"arc {subckt} {pin}->{output} side "
                        f"{''.join(str(b) for _, b in side)} slew {fmt(slew_ns)} load {fmt(load_pf)}")
    lines += dut_lines(subckt, ports, corner) + input_sources(info.inputs, levels)
    lines += [f"CL{o} {o} 0 {fmt(load_pf if o == output else MIN_LOAD_PF)}p" for o in info.outputs]
    e1, e2 = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    h, lo, hi = fmt(vdd / 2), fmt(0.2 * vdd), fmt(0.8 * vdd)
    meas = []
    for tag, t, ein, eout in (("1", t1, "rise", e1), ("2", t2, "fall", e2)):
        td = f"td={fmt(t)}n"
        a, b = (lo, hi) if eout == "rise" else (hi, lo)
        meas.append(f"meas tran d{tag} trig v({pin}) val={h} {ein}=1 {td} "
                    f"targ v({output}) val={h} {eout}=1 {td}")
        meas.append(f"meas tran s{tag} trig v({output}) val={a} {eout}=1 {td} "
                    f"targ v({output}) val={b} {eout}=1 {td}")
    for tag, start, end in (("1", t1, t2), ("2", t2, tstop)):
        meas.append(f"meas tran q{tag} integ i(V{pin}) from={fmt(start)}n to={fmt(end)}n")
        meas.append(f"meas tran e{tag} integ i(V{sup}) from={fmt(start)}n to={fmt(end)}n")
        # the output must have settled at a rail before each next edge
        end_at = fmt(end if tag == "1" else end - 0.001)
        meas.append(f"meas tran v{tag} find v({output}) at={end_at}n")
        meas += [f"meas tran {_node_result(tag, k)} find v(xdut.{n}) at={end_at}n"
                 for k, n in enumerate(watch_nodes)]
    res = [(n, n) for n in RESULT_NAMES]
    res += [(_node_result(t, k), _node_result(t, k)) for t in "12" for k in range(len(watch_nodes))]
    lines += control_block(f"tran 1p {fmt(tstop)}n 0 {fmt(_tmax_ps(load_pf))}p", res, meas)
    return lines


def arc_point(r: dict[str, float], sense: str, vdd: float, load_pf: float,
              windows_ns: tuple[float, float], dc: tuple, where: str) -> ArcPoint:
    """One ArcPoint from a bench's results (SI units), checking the circuit settled.
    dc: per edge, (DC supply current in nA, {watched node: DC volts}) of the state after it."""
    want1 = 1 if sense == "positive_unate" else 0
    for k, want in (("1", want1), ("2", 1 - want1)):
        if abs(r[f"v{k}"] - want * vdd) > SETTLED_FRAC * vdd:
            raise StageError(f"{where}: output at {r[f'v{k}']:.3f} V, not settled to {want} after the edge")
        for n, (node, dc_v) in enumerate(sorted(dc[int(k) - 1][1].items())):
            if abs(r[_node_result(k, n)] - dc_v) > SETTLED_NODE_V:
                raise StageError(f"{where}: node {node} at {r[_node_result(k, n)]:.4f} V at the window's "
                                 f"end, DC {dc_v:.4f} V: not settled")
    d1, s1, d2, s2 = r["d1"] * 1e9, r["s1"] * 1e9, r["d2"] * 1e9, r["s2"] * 1e9
    if min(s1, s2) <= 0:
        raise StageError(f"{where}: non-positive output transition")
    caps = (-r["q1"] / vdd * 1e12, r["q2"] / vdd * 1e12)
    # energy from VDD above the DC supply current per window, in pJ (a source's current is
    # negative when it delivers)
    e = [vdd * (-r[f"e{k}"] - dc[int(k) - 1][0] * 1e-9 * w_ns * 1e-9) * 1e12
         for k, w_ns in zip("12", windows_ns)]
    load_pj = load_pf * vdd * vdd  # what the supply gives the load on a rising output
    if sense == "positive_unate":
        return ArcPoint(d1, s1, d2, s2, *caps, rise_power=e[0] - load_pj, fall_power=e[1])
    return ArcPoint(d2, s2, d1, s1, *caps, rise_power=e[1] - load_pj, fall_power=e[0])


def _job(pin, output, side, si, li) -> str:
    return f"arc_{pin}_{output}_{''.join(str(b) for _, b in side)}_s{si}_l{li}"


def _dc_after_edges(info: CellInfo, pin: str, side, rows: dict) -> tuple:
    """(DC supply current in nA, {watched node: volts}) with the pin high (after the rising
    edge), then low."""
    out = []
    for level in (1, 0):
        state = dict(side, **{pin: level})
        row = rows[tuple(state[p] for p in info.inputs)]
        out.append((row.i_vdd_na, dict(row.nodes_v)))
    return tuple(out)


def _run_points(netlist, subckt, ports, info, c: Corner, points: dict, rows: dict,
                run_dir: Path) -> dict:
    """points: job name -> (pin, output, side, sense, slew_ns, load_pf); rows: the standby rows
    (leakage.standby) of the same netlist and corner, whose watched nodes are watched here too.
    Runs them in parallel; a point that has
    not settled (or a measure missing) is rerun with a longer window, so slow pass-transistor
    edges get the time they need without slowing every run."""
    watch = next(iter(rows.values())).nodes_v
    done, todo, errors = {}, dict(points), {}
    for k, scale in enumerate(SETTLE_SCALES):
        jobs = {name: arc_deck(netlist, subckt, ports, info, c, *args, settle_scale=scale,
                               watch_nodes=sorted(watch))
                for name, args in todo.items()}
        results = run_jobs(jobs, run_dir / f"try{k}")
        retry = {}
        for name, args in sorted(todo.items()):
            where = f"{subckt} {name} ({c.name})"
            try:
                need(results[name], RESULT_NAMES, run_dir / f"try{k}" / name)
                t1, _, t2, tstop = edge_times(args[4], args[5], scale)
                done[name] = arc_point(results[name], args[3], c.vdd_v, args[5], (t2 - t1, tstop - t2),
                                       _dc_after_edges(info, args[0], args[2], rows), where)
            except StageError as e:
                retry[name], errors[name] = args, e
        if not retry:
            return done
        todo = retry
    raise StageError(f"{len(todo)} arc points never settled, first: {errors[sorted(todo)[0]]}")


def characterise(netlist: Path, subckt: str, ports, info: CellInfo, corner: str | Corner,
                 run_dir: Path, *, slews_ns=None, loads_pf=None, watch_nodes=(),
                 leakage_rows: dict | None = None) -> CellTiming:
    """All arcs x slews x loads (parallel ngspice processes), pin capacitance and leakage.
    watch_nodes: internal nodes that must have settled before each next edge (the restored
    tree roots); leakage_rows: the standby rows of the same netlist and corner with those
    nodes watched, if already simulated."""
    c = corner_of(corner)
    check_ports(ports, info.inputs, info.outputs)
    if slews_ns is None or loads_pf is None:
        ks, kl = table_index(c)
        slews_ns = ks if slews_ns is None else slews_ns
        loads_pf = kl if loads_pf is None else loads_pf
    slews_ns, loads_pf = tuple(float(s) for s in slews_ns), tuple(float(x) for x in loads_pf)
    if len(slews_ns) < 2 or len(loads_pf) < 2 or sorted(set(slews_ns)) != list(slews_ns) \
            or sorted(set(loads_pf)) != list(loads_pf) or slews_ns[0] <= 0 or loads_pf[0] <= 0:
        raise SpecError("table indices must be increasing, positive, at least 2 points each")
    done, rows = _grid(netlist, subckt, ports, info, c, slews_ns, loads_pf, watch_nodes, leakage_rows,
                       Path(run_dir))
    arcs = []
    caps: dict[str, list[tuple[float, float]]] = {p: [] for p in info.inputs}
    for pin, out, side, sense in sensitised_arcs(info):
        # input cap from the sharpest edge into the lightest load (least Miller smearing)
        sharpest = done[pin, out, side, 0, 0]
        caps[pin].append((sharpest.cap_rise_pf, sharpest.cap_fall_pf))
        tables = {t: tuple(tuple(getattr(done[pin, out, side, si, li], t) for li in range(len(loads_pf)))
                           for si in range(len(slews_ns))) for t in TABLES}
        arcs.append(Arc(pin, out, side, sense, tables))
    pin_cap = {}
    for p in info.inputs:
        if not caps[p]:
            raise StageError(f"{info.name}: input {p} has no sensitised arc")
        pin_cap[p] = (max(x[0] for x in caps[p]), max(x[1] for x in caps[p]))
    leak = {v: rows[v].power_pw for v in sorted(rows)}
    return CellTiming(info, c, slews_ns, loads_pf, tuple(arcs), pin_cap, leak,
                      leakage.cell_leakage_pw(rows))


def arcs_at_point(netlist: Path, subckt: str, ports, info: CellInfo, corner: str | Corner,
                  run_dir: Path, *, slew_ns: float, load_pf: float, watch_nodes=(),
                  leakage_rows: dict | None = None) -> dict[tuple, ArcPoint]:
    """Every sensitised arc at one (slew, load) point: (pin, output, side) -> ArcPoint.
    watch_nodes and leakage_rows as for characterise."""
    c = corner_of(corner)
    check_ports(ports, info.inputs, info.outputs)
    done, _ = _grid(netlist, subckt, ports, info, c, (slew_ns,), (load_pf,), watch_nodes, leakage_rows,
                    Path(run_dir))
    return {key[:3]: p for key, p in done.items()}


def check_rows_watch(rows: dict, watch_nodes, where: str) -> None:
    """The standby rows given must have watched exactly the nodes characterisation waits for:
    rows that watched none would let every edge start before the roots settled."""
    for v, row in sorted(rows.items()):
        if set(row.nodes_v) != set(watch_nodes):
            raise StageError(f"{where}: standby rows watch {sorted(row.nodes_v)} at vector "
                             f"{''.join(map(str, v))}, characterisation waits for {sorted(watch_nodes)}")


def _grid(netlist, subckt, ports, info: CellInfo, c: Corner, slews_ns, loads_pf, watch_nodes,
          leakage_rows, run_dir: Path) -> tuple[dict, dict]:
    """Every sensitised arc at every (slew, load): ({(pin, output, side, si, li): ArcPoint},
    the standby rows used for the settle check)."""
    rows = leakage_rows or leakage.standby(netlist, subckt, ports, info.inputs, c, run_dir / "leakage",
                                           watch_nodes=watch_nodes)
    check_rows_watch(rows, watch_nodes, f"{subckt} ({c.name})")
    keys = {}
    for pin, out, side, sense in sensitised_arcs(info):
        for si, s in enumerate(slews_ns):
            for li, ld in enumerate(loads_pf):
                keys[_job(pin, out, side, si, li)] = ((pin, out, side, si, li), (pin, out, side, sense, s, ld))
    done = _run_points(netlist, subckt, ports, info, c, {j: v[1] for j, v in keys.items()}, rows,
                       run_dir / "arcs")
    return {keys[j][0]: p for j, p in done.items()}, rows
