"""Liberty (NLDM) characterisation with ngspice, and a Liberty writer/comparer.

Bench: the input under test is an ideal linear ramp whose 20-80 % time equals the table slew;
the side inputs are held at a sensitising state; the output carries the table load. Delay is
50 % in to 50 % out, transition 20-80 %. Each simulation does the rising and the falling
input edge. Input capacitance is the charge the input source delivers over an edge / VDD.

Non-unate arcs (XOR): as the kit does, one `when` arc per side-input state with its own
timing_sense (positive_unate / negative_unate, plus sdf_cond), and one unconditional
non_unate arc holding the worst (largest) value of those states per table entry. OpenSTA
reads both; with no case analysis it times through the worst, with `when` known it can pick.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..errors import SpecError, StageError
from ..fileio import write_text
from ..verify import leakage
from ..verify.sim import (Corner, Vector, all_vectors, check_ports, control_block, corner_of,
                          deck_header, dut_lines, fmt, input_sources, need, run_jobs)

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# What each arc bench measures: delay/slew per edge, input charge per edge, output level after.
RESULT_NAMES = ("d1", "s1", "d2", "s2", "q1", "q2", "v1", "v2")
# Positions taken from the kit's 7-point xor2_1 index (first, middle ones, last): 4x4 tables
# covering the kit's whole range, so no extrapolation inside the kit's limits.
INDEX_PICK = (0, 2, 4, 6)
# Header values of the kit's Liberty (units, thresholds, defaults); checked against the kit's
# file by tests/test_views_liberty.py.
HEADER_ATTRS = (
    ("delay_model", "table_lookup"),
    ("capacitive_load_unit", None),  # complex attribute, written separately
    ("current_unit", '"1uA"'),
    ("leakage_power_unit", '"1pW"'),
    ("pulling_resistance_unit", '"1kohm"'),
    ("time_unit", '"1ns"'),
    ("voltage_unit", '"1V"'),
    ("default_cell_leakage_power", "0"),
    ("default_fanout_load", "1"),
    ("default_inout_pin_cap", "0.006"),
    ("default_input_pin_cap", "0.006"),
    ("default_leakage_power_density", "0"),
    ("default_max_capacitance", "0.3"),
    ("default_max_fanout", "8"),
    ("default_max_transition", "2.5074"),
    ("default_output_pin_cap", "0"),
    ("in_place_swap_mode", "match_footprint"),
    ("input_threshold_pct_fall", "50"),
    ("input_threshold_pct_rise", "50"),
    ("nom_process", "1"),
    ("nom_temperature", None),  # from the corner
    ("nom_voltage", None),
    ("output_threshold_pct_fall", "50"),
    ("output_threshold_pct_rise", "50"),
    ("slew_derate_from_library", "1"),
    ("slew_lower_threshold_pct_fall", "20"),
    ("slew_lower_threshold_pct_rise", "20"),
    ("slew_upper_threshold_pct_fall", "80"),
    ("slew_upper_threshold_pct_rise", "80"),
)
MIN_LOAD_PF = 0.001


# ---------------------------------------------------------------- data

@dataclass(frozen=True)
class CellInfo:
    """What characterisation needs from the spec: pins, truth table, function, area."""
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    truth: dict[Vector, Vector]
    functions: dict[str, str]  # output -> Liberty function string, e.g. "(A^B)"
    area_um2: float


def info_from_spec(spec, area_um2: float) -> CellInfo:
    """CellInfo of a loaded CellSpec (snippass.logic.spec), its function from the truth table."""
    from ..logic.spec import function_expr
    if area_um2 <= 0:
        raise SpecError(f"{spec.name}: area_um2={area_um2} must be positive")
    return CellInfo(spec.name, tuple(spec.inputs), tuple(spec.outputs), dict(spec.table),
                    {o: function_expr(spec, o, "liberty") for o in spec.outputs}, area_um2)


def when_expr(pins: list[tuple[str, int]] | tuple[tuple[str, int], ...]) -> str:
    """Liberty `when` of input levels, in the order given (the cell's input order):
    [("A", 1), ("B", 0)] -> "A&!B". The one place such a string is built."""
    return "&".join(p if b else f"!{p}" for p, b in pins)


def side_state(inputs, pin: str, side: dict[str, int]) -> tuple[tuple[str, int], ...]:
    """The side inputs of an arc in the cell's input order (what `Arc.side` holds)."""
    return tuple((p, int(side[p])) for p in inputs if p != pin and p in side)


@dataclass(frozen=True)
class ArcPoint:
    cell_rise: float  # ns, output rising
    rise_transition: float
    cell_fall: float
    fall_transition: float
    cap_rise_pf: float  # input capacitance seen on the rising / falling input edge
    cap_fall_pf: float


@dataclass(frozen=True)
class Arc:
    related_pin: str
    output: str
    side: tuple[tuple[str, int], ...]  # sensitising state of the other inputs
    sense: str  # positive_unate / negative_unate
    tables: dict[str, tuple[tuple[float, ...], ...]]  # TABLES -> [slew][load]

    @property
    def when(self) -> str:
        return when_expr(self.side)

    @property
    def sdf_cond(self) -> str:
        return " && ".join(f"({p} == 1'b{b})" for p, b in self.side)


@dataclass(frozen=True)
class CellTiming:
    info: CellInfo
    corner: Corner
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    arcs: tuple[Arc, ...]
    pin_cap_pf: dict[str, tuple[float, float]]  # input -> (rise, fall)
    leakage_pw: dict[Vector, float]
    cell_leakage_pw: float = field(default=0.0)


# ---------------------------------------------------------------- kit reference data

def kit_cell_text(cell: str, corner: str | Corner) -> str:
    """One cell's group from the kit's Liberty (brace matched), read at run time."""
    text = kit.stdcell_lib(corner_of(corner).liberty_name).read_text()
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise StageError(f"cell {cell} not in the kit Liberty")
    depth, i = 0, text.index("{", start)
    while True:
        ch = text[i]
        depth += ch == "{"
        depth -= ch == "}"
        i += 1
        if depth == 0:
            return text[start:i]


def kit_cell_group(cell: str, corner: str | Corner):
    from liberty.parser import parse_liberty
    lib = parse_liberty("library (kit) {\n" + kit_cell_text(cell, corner) + "\n}\n")
    return lib.get_group("cell", cell)


def _floats(attr) -> list[float]:
    text = ",".join(str(getattr(v, "value", v)) for v in (attr if isinstance(attr, list) else [attr]))
    return [float(x) for x in text.replace('"', "").replace("\\", "").split(",") if x.strip()]


def arc_table(cell_group, output: str, pin: str, when: str, table: str):
    """(index_1, index_2, values) of one timing table of a parsed Liberty cell group."""
    opin = next((p for p in cell_group.get_groups("pin") if p.args[0] == output), None)
    for t in (opin.get_groups("timing") if opin is not None else []):
        if str(t["related_pin"]).strip('"') == pin and str(t.get("when", "")).strip('"') == when:
            tab = t.get_group(table)
            values = [[float(v) for v in row] for row in tab.get_array("values")]
            return _floats(tab["index_1"]), _floats(tab["index_2"]), values
    raise StageError(f"{cell_group.args[0]}: no arc {pin}->{output} when '{when}'")


def kit_index(cell: str = "sg13g2_xor2_1", corner: str | Corner = "typ",
              pick=INDEX_PICK) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """(slews_ns, loads_pf): a subset of the kit's delay-table index for `cell`."""
    text = kit_cell_text(cell, corner)
    i1 = re.search(r'cell_rise \(\w+\) \{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\)', text)
    if not i1:
        raise StageError(f"no cell_rise index in kit cell {cell}")
    slews = [float(x) for x in i1.group(1).split(",")]
    loads = [float(x) for x in i1.group(2).split(",")]
    return tuple(slews[k] for k in pick), tuple(loads[k] for k in pick)


# ---------------------------------------------------------------- arcs and benches

def sensitised_arcs(info: CellInfo) -> list[tuple[str, str, tuple[tuple[str, int], ...], str]]:
    """(pin, output, side state, sense) for every side state where the pin flips the output."""
    arcs = []
    for out_i, out in enumerate(info.outputs):
        for pin_i, pin in enumerate(info.inputs):
            others = [p for p in info.inputs if p != pin]
            for side_bits in all_vectors(len(others)):
                side = dict(zip(others, side_bits))
                vec = [0] * len(info.inputs)
                for k, p in enumerate(info.inputs):
                    if p != pin:
                        vec[k] = side[p]
                lo = info.truth[tuple(vec)][out_i]
                vec[pin_i] = 1
                hi = info.truth[tuple(vec)][out_i]
                if lo != hi:
                    arcs.append((pin, out, tuple(zip(others, side_bits)),
                                 "positive_unate" if hi else "negative_unate"))
    if not arcs:
        raise SpecError(f"{info.name}: no input changes any output")
    return arcs


def _tmax_ps(load_pf: float) -> float:
    """Largest time step: ~20 points over the expected output edge (breakpoints catch the
    input ramp), 1 ps at the smallest loads where the input charge is integrated."""
    return min(20.0, max(1.0, (0.02 + 8.0 * load_pf) * 1000.0 / 20.0))


def arc_deck(netlist: Path, subckt: str, ports, info: CellInfo, corner: Corner, pin: str,
             output: str, side, sense: str, slew_ns: float, load_pf: float,
             settle_scale: float = 1.0) -> list[str]:
    vdd = corner.vdd_v
    ramp = slew_ns / 0.6  # full 0-100 % ramp of a linear edge with 20-80 % = slew
    # time for the output to settle after each edge; widened on retry for slow cells
    settle = settle_scale * (0.5 + 2.0 * ramp + 30.0 * load_pf)
    t1 = 0.2
    t2 = t1 + ramp + settle
    tstop = t2 + ramp + settle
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
    meas.append(f"meas tran q1 integ i(V{pin}) from={fmt(t1)}n to={fmt(t2)}n")
    meas.append(f"meas tran q2 integ i(V{pin}) from={fmt(t2)}n to={fmt(tstop)}n")
    # the output must have settled at a rail before each next edge
    meas.append(f"meas tran v1 find v({output}) at={fmt(t2)}n")
    meas.append(f"meas tran v2 find v({output}) at={fmt(tstop - 0.001)}n")
    res = [(n, n) for n in RESULT_NAMES]
    lines += control_block(f"tran 1p {fmt(tstop)}n 0 {fmt(_tmax_ps(load_pf))}p", res, meas)
    return lines


def _point(r: dict[str, float], sense: str, vdd: float, where: str) -> ArcPoint:
    want1 = 1 if sense == "positive_unate" else 0
    for key, want in (("v1", want1), ("v2", 1 - want1)):
        if abs(r[key] - want * vdd) > 0.1 * vdd:
            raise StageError(f"{where}: output at {r[key]:.3f} V, not settled to {want} after the edge")
    d1, s1, d2, s2 = r["d1"] * 1e9, r["s1"] * 1e9, r["d2"] * 1e9, r["s2"] * 1e9
    if min(s1, s2) <= 0:
        raise StageError(f"{where}: non-positive output transition")
    caps = (-r["q1"] / vdd * 1e12, r["q2"] / vdd * 1e12)
    if sense == "positive_unate":
        return ArcPoint(d1, s1, d2, s2, *caps)
    return ArcPoint(d2, s2, d1, s1, *caps)


def _job(pin, output, side, si, li) -> str:
    return f"arc_{pin}_{output}_{''.join(str(b) for _, b in side)}_s{si}_l{li}"


SETTLE_SCALES = (1.0, 4.0, 16.0)  # retries for points whose output had not settled


def _run_points(netlist, subckt, ports, info, c: Corner, points: dict, run_dir: Path) -> dict:
    """points: job name -> (pin, output, side, sense, slew_ns, load_pf). Runs them in parallel;
    a point whose output has not settled (or a measure missing) is rerun with a longer window,
    so slow pass-transistor edges get the time they need without slowing every run."""
    done, todo, errors = {}, dict(points), {}
    for k, scale in enumerate(SETTLE_SCALES):
        jobs = {name: arc_deck(netlist, subckt, ports, info, c, *args, settle_scale=scale)
                for name, args in todo.items()}
        results = run_jobs(jobs, run_dir / f"try{k}")
        retry = {}
        for name, args in sorted(todo.items()):
            where = f"{subckt} {name} ({c.name})"
            try:
                need(results[name], RESULT_NAMES, run_dir / f"try{k}" / name)
                done[name] = _point(results[name], args[3], c.vdd_v, where)
            except StageError as e:
                retry[name], errors[name] = args, e
        if not retry:
            return done
        todo = retry
    raise StageError(f"{len(todo)} arc points never settled, first: {errors[sorted(todo)[0]]}")


def characterise(netlist: Path, subckt: str, ports, info: CellInfo, corner: str | Corner,
                 run_dir: Path, *, slews_ns=None, loads_pf=None,
                 leakage_rows: dict[Vector, leakage.LeakRow] | None = None) -> CellTiming:
    """All arcs x slews x loads (parallel ngspice processes), pin capacitance and leakage
    (leakage_rows: the standby rows of the same netlist and corner, if already simulated)."""
    c = corner_of(corner)
    check_ports(ports, info.inputs, info.outputs)
    if slews_ns is None or loads_pf is None:
        ks, kl = kit_index("sg13g2_xor2_1", c)
        slews_ns = ks if slews_ns is None else slews_ns
        loads_pf = kl if loads_pf is None else loads_pf
    slews_ns, loads_pf = tuple(float(s) for s in slews_ns), tuple(float(x) for x in loads_pf)
    if len(slews_ns) < 2 or len(loads_pf) < 2 or sorted(set(slews_ns)) != list(slews_ns) \
            or sorted(set(loads_pf)) != list(loads_pf) or slews_ns[0] <= 0 or loads_pf[0] <= 0:
        raise SpecError("table indices must be increasing, positive, at least 2 points each")
    run_dir = Path(run_dir)
    specs = sensitised_arcs(info)
    points = {}
    for pin, out, side, sense in specs:
        for si, s in enumerate(slews_ns):
            for li, ld in enumerate(loads_pf):
                points[_job(pin, out, side, si, li)] = (pin, out, side, sense, s, ld)
    done = _run_points(netlist, subckt, ports, info, c, points, run_dir / "arcs")
    arcs = []
    caps: dict[str, list[tuple[float, float]]] = {p: [] for p in info.inputs}
    for pin, out, side, sense in specs:
        grid = {}
        for si in range(len(slews_ns)):
            for li in range(len(loads_pf)):
                grid[si, li] = done[_job(pin, out, side, si, li)]
        # input cap from the sharpest edge into the lightest load (least Miller smearing)
        caps[pin].append((grid[0, 0].cap_rise_pf, grid[0, 0].cap_fall_pf))
        tables = {t: tuple(tuple(getattr(grid[si, li], t) for li in range(len(loads_pf)))
                           for si in range(len(slews_ns))) for t in TABLES}
        arcs.append(Arc(pin, out, side, sense, tables))
    pin_cap = {}
    for p in info.inputs:
        if not caps[p]:
            raise StageError(f"{info.name}: input {p} has no sensitised arc")
        pin_cap[p] = (max(x[0] for x in caps[p]), max(x[1] for x in caps[p]))
    rows = leakage_rows or leakage.standby(netlist, subckt, ports, info.inputs, c, run_dir / "leakage")
    leak = {v: rows[v].power_pw for v in sorted(rows)}
    return CellTiming(info, c, slews_ns, loads_pf, tuple(arcs), pin_cap, leak,
                      leakage.cell_leakage_pw(rows))


def _side_tuple(info: CellInfo, pin: str, side: dict[str, int]) -> tuple[tuple[str, int], ...]:
    others = [p for p in info.inputs if p != pin]
    if pin not in info.inputs or sorted(side) != sorted(others) or any(b not in (0, 1) for b in side.values()):
        raise SpecError(f"{info.name}: side inputs {side} for pin {pin} must set each of {others} to 0/1")
    return side_state(info.inputs, pin, side)


def resimulate_arc(netlist: Path, subckt: str, ports, info: CellInfo, corner: str | Corner,
                   run_dir: Path, *, pin: str, output: str, side: dict[str, int],
                   slew_ns: float, load_pf: float) -> ArcPoint:
    """One arc at one (slew, load) point, e.g. off the table grid, for the CI cross-check."""
    c = corner_of(corner)
    side_t = _side_tuple(info, pin, side)
    match = [a for a in sensitised_arcs(info) if a[0] == pin and a[1] == output and a[2] == side_t]
    if not match:
        raise SpecError(f"{info.name}: {pin}->{output} is not sensitised with side inputs {side}")
    name = "resim_" + _job(pin, output, side_t, 0, 0)
    return _run_points(netlist, subckt, ports, info, c,
                       {name: (pin, output, side_t, match[0][3], slew_ns, load_pf)}, Path(run_dir))[name]


def arcs_at_point(netlist: Path, subckt: str, ports, info: CellInfo, corner: str | Corner,
                  run_dir: Path, *, slew_ns: float, load_pf: float) -> dict[tuple, ArcPoint]:
    """Every sensitised arc at one (slew, load) point: (pin, output, side) -> ArcPoint."""
    c = corner_of(corner)
    check_ports(ports, info.inputs, info.outputs)
    specs = sensitised_arcs(info)
    points = {_job(pin, out, side, 0, 0): (pin, out, side, sense, slew_ns, load_pf)
              for pin, out, side, sense in specs}
    done = _run_points(netlist, subckt, ports, info, c, points, Path(run_dir))
    return {(pin, out, side): done[_job(pin, out, side, 0, 0)] for pin, out, side, _ in specs}


def _interp(xs, x):
    """Bracketing index and weight (linear, extrapolating at the ends like STA)."""
    k = max(0, min(len(xs) - 2, sum(1 for v in xs if v <= x) - 1))
    return k, (x - xs[k]) / (xs[k + 1] - xs[k])


def table_value(timing: CellTiming, *, pin: str, output: str, side: dict[str, int], table: str,
                slew_ns: float, load_pf: float) -> float:
    """Bilinear look-up in one arc's table, as an STA tool would do it."""
    side_t = _side_tuple(timing.info, pin, side)
    arc = [a for a in timing.arcs if a.related_pin == pin and a.output == output and a.side == side_t]
    if not arc or table not in TABLES:
        raise SpecError(f"no arc {pin}->{output} side {side} table {table}")
    t = arc[0].tables[table]
    i, u = _interp(timing.slews_ns, slew_ns)
    j, v = _interp(timing.loads_pf, load_pf)
    return ((1 - u) * (1 - v) * t[i][j] + u * (1 - v) * t[i + 1][j]
            + (1 - u) * v * t[i][j + 1] + u * v * t[i + 1][j + 1])


def within(a: float, b: float, rel: float, abs_ns: float) -> bool:
    return abs(a - b) <= max(rel * max(abs(a), abs(b)), abs_ns)


# ---------------------------------------------------------------- writing

def _row(xs) -> str:
    return ", ".join(fmt(x) for x in xs)


def _worst(arcs: list[Arc]) -> dict[str, tuple[tuple[float, ...], ...]]:
    return {t: tuple(tuple(max(a.tables[t][i][j] for a in arcs) for j in range(len(arcs[0].tables[t][i])))
                     for i in range(len(arcs[0].tables[t]))) for t in TABLES}


def _table_lines(name: str, template: str, slews, loads, values, ind: str) -> list[str]:
    lines = [f"{ind}{name} ({template}) {{",
             f'{ind}  index_1 ("{_row(slews)}");',
             f'{ind}  index_2 ("{_row(loads)}");',
             f"{ind}  values ( \\"]
    for k, row in enumerate(values):
        end = ", \\" if k < len(values) - 1 else " \\"
        lines.append(f'{ind}    "{_row(row)}"{end}')
    lines += [f"{ind}  );", f"{ind}}}"]
    return lines


def _timing_lines(pin, tables, sense, when, sdf_cond, tmpl, slews, loads) -> list[str]:
    ind = "      "
    lines = [f"{ind}timing () {{", f'{ind}  related_pin : "{pin}";']
    if sdf_cond:
        lines.append(f'{ind}  sdf_cond : "{sdf_cond}";')
    lines += [f"{ind}  timing_sense : {sense};", f"{ind}  timing_type : combinational;"]
    if when:
        lines.append(f'{ind}  when : "{when}";')
    for t in TABLES:
        lines += _table_lines(t, tmpl, slews, loads, tables[t], ind + "  ")
    lines.append(f"{ind}}}")
    return lines


def _template_name(cell: CellTiming) -> str:
    return f"snippass_delay_{len(cell.slews_ns)}x{len(cell.loads_pf)}_{_grid_id(cell)}"


def _grid_id(cell: CellTiming) -> str:
    # short stable id of the index values so cells on different grids get different templates
    s = _row(cell.slews_ns) + "|" + _row(cell.loads_pf)
    return format(sum((k + 1) * ord(ch) for k, ch in enumerate(s)) % 100000, "05d")


def cell_lines(cell: CellTiming) -> list[str]:
    info = cell.info
    tmpl = _template_name(cell)
    L = [f"  cell ({info.name}) {{", f"    area : {fmt(info.area_um2)};"]
    L.append(f"    cell_leakage_power : {fmt(cell.cell_leakage_pw)};")
    for vec in sorted(cell.leakage_pw):
        L += ["    leakage_power () {", f"      value : {fmt(cell.leakage_pw[vec])};",
              f'      when : "{when_expr(list(zip(info.inputs, vec)))}";', "    }"]
    for out in info.outputs:
        L += [f"    pin ({out}) {{", '      direction : "output";',
              f'      function : "{info.functions[out]}";',
              f"      min_capacitance : {fmt(MIN_LOAD_PF)};",
              f"      max_capacitance : {fmt(cell.loads_pf[-1])};"]
        for pin in info.inputs:
            arcs = [a for a in cell.arcs if a.related_pin == pin and a.output == out]
            if not arcs:
                continue
            senses = {a.sense for a in arcs}
            if len(senses) == 1:
                # unate: one arc, worst over side states, no condition (as the kit's and2/or2)
                L += _timing_lines(pin, _worst(arcs), arcs[0].sense, "", "", tmpl,
                                   cell.slews_ns, cell.loads_pf)
                continue
            for a in arcs:
                L += _timing_lines(pin, a.tables, a.sense, a.when, a.sdf_cond, tmpl,
                                   cell.slews_ns, cell.loads_pf)
            L += _timing_lines(pin, _worst(arcs), "non_unate", "", "", tmpl,
                               cell.slews_ns, cell.loads_pf)
        L.append("    }")
    for pin in info.inputs:
        rise, fall = cell.pin_cap_pf[pin]
        L += [f"    pin ({pin}) {{", '      direction : "input";',
              f"      max_transition : {fmt(cell.slews_ns[-1])};",
              f"      capacitance : {fmt((rise + fall) / 2)};",
              f"      rise_capacitance : {fmt(rise)};",
              f"      fall_capacitance : {fmt(fall)};", "    }"]
    L.append("  }")
    return L


def kit_library_name(corner: Corner) -> str:
    return f"sg13g2_stdcell_{corner.liberty_name}"


def write_liberty(cells: list[CellTiming], corner: str | Corner, path: Path,
                  library_name: str = "snippass_typ_1p20V_25C") -> Path:
    """Write one Liberty library (kit header, units and operating conditions), atomically."""
    c = corner_of(corner)
    if not cells:
        raise SpecError("write_liberty needs at least one cell")
    names = [x.info.name for x in cells]
    if len(set(names)) != len(names):
        raise SpecError(f"duplicate cells in library: {names}")
    for x in cells:
        if x.corner != c:
            raise SpecError(f"cell {x.info.name} was characterised at {x.corner.name}, not {c.name}")
    opc = kit_library_name(c)
    L = [f"library ({library_name}) {{",
         f'  comment : "snip-pass cells, characterised with ngspice (PSP103, {c.model_section}, '
         f'{fmt(c.vdd_v)} V, {fmt(c.temp_c)} C)";']
    for key, val in HEADER_ATTRS:
        if key == "capacitive_load_unit":
            L.append("  capacitive_load_unit (1,pf);")
        elif key == "nom_temperature":
            L.append(f"  nom_temperature : {fmt(c.temp_c)};")
        elif key == "nom_voltage":
            L.append(f"  nom_voltage : {fmt(c.vdd_v)};")
        else:
            L.append(f"  {key} : {val};")
    L += [f"  operating_conditions ({opc}) {{", "    process : 1;",
          f"    temperature : {fmt(c.temp_c)};", f"    voltage : {fmt(c.vdd_v)};", "  }",
          f"  default_operating_conditions : {opc};"]
    seen = set()
    for x in sorted(cells, key=lambda x: x.info.name):
        t = _template_name(x)
        if t in seen:
            continue
        seen.add(t)
        L += [f"  lu_table_template ({t}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{_row(x.slews_ns)}");', f'    index_2 ("{_row(x.loads_pf)}");', "  }"]
    for x in sorted(cells, key=lambda x: x.info.name):
        L += cell_lines(x)
    L.append("}")
    return write_text(path, "\n".join(L) + "\n")


# ---------------------------------------------------------------- comparing

def _s(v) -> str:
    return str(getattr(v, "value", v)).strip('"')


def _f(v) -> float:
    return float(_s(v))


def _arc_key(t) -> tuple[str, str, str]:
    return (_s(t["related_pin"]), _s(t.get("when", "")), _s(t.get("timing_sense", "")))


def compare_liberty(a_path: Path, b_path: Path, *, rel: float = 0.01, abs_ns: float = 0.0005,
                    abs_pf: float = 1e-5) -> list[str]:
    """Every figure of library a against b: times within rel or abs_ns, the rest within rel
    (caps also within abs_pf). Returns one line per mismatch, and one per cell, pin, leakage
    state or arc that only one of the two files has (either way round)."""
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
            for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
                cmp(f"{name} pin {pn} {attr}", pa.get(attr), pb.get(attr), abs_pf)
            for k, ta, tb in pairs(f"{name} {pn} arc", pa.get_groups("timing"), pb.get_groups("timing"),
                                   _arc_key):
                for t in TABLES:
                    ga, gb = ta.get_groups(t), tb.get_groups(t)
                    if len(ga) != 1 or len(gb) != 1:
                        out.append(f"{name} {pn} arc {k} {t}: missing")
                        continue
                    for idx in ("index_1", "index_2"):
                        if ga[0].get_array(idx).tolist() != gb[0].get_array(idx).tolist():
                            out.append(f"{name} {pn} arc {k} {t} {idx} differs")
                    va, vb = ga[0].get_array("values"), gb[0].get_array("values")
                    if va.shape != vb.shape:
                        out.append(f"{name} {pn} arc {k} {t}: shape {va.shape} vs {vb.shape}")
                        continue
                    for (i, j), x in sorted(((ij, float(v)) for ij, v in _cells2d(va))):
                        y = float(vb[i][j])
                        if not within(x, y, rel, abs_ns):
                            out.append(f"{name} {pn} arc {k} {t}[{i}][{j}]: {fmt(x)} vs {fmt(y)}")
    return out


def _cells2d(arr):
    for i in range(arr.shape[0]):
        for j in range(arr.shape[1]):
            yield (i, j), arr[i][j]
