"""Liberty writer: characterised cells (verify.timing.CellTiming) into one library per corner,
in the kit's style (header, units, thresholds, operating conditions, table templates).

Non-unate arcs (XOR): as the kit does, one `when` arc per side-input state with its own
timing_sense (positive_unate / negative_unate, plus sdf_cond), and one unconditional
non_unate arc holding the worst (largest) value of those states per table entry. OpenSTA
reads both; with no case analysis it times through the worst, with `when` known it can pick.
internal_power follows the same grouping (rise_power / fall_power: the output's edge).
max_capacitance: the largest load at which no output transition exceeds max_transition, at
the slowest input edge and every corner given.
"""
from __future__ import annotations

from pathlib import Path

from ..errors import SpecError, StageError
from ..fileio import write_text
from ..verify.characterise import MIN_LOAD_PF
from ..verify.sim import Corner, corner_of, fmt
from ..verify.timing import POWER_TABLES, TIMING_TABLES, Arc, CellTiming, when_expr

# The kit's limits: every input takes up to this transition, and every output must keep its
# own transition within it (the kit's default_max_transition).
MAX_TRANSITION_NS = 2.5074
# max_capacitance is this fraction of the load where the tables reach MAX_TRANSITION_NS:
# room for the tables' linear interpolation between index points.
MAX_CAP_MARGIN = 0.95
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
    ("default_max_transition", None),  # MAX_TRANSITION_NS,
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


# ---------------------------------------------------------------- writing

def _row(xs) -> str:
    return ", ".join(fmt(x) for x in xs)


def _worst(arcs: list[Arc]) -> dict[str, tuple[tuple[float, ...], ...]]:
    """Per table entry the largest value over the arcs (the unconditioned arc's tables)."""
    names = arcs[0].tables
    return {t: tuple(tuple(max(a.tables[t][i][j] for a in arcs) for j in range(len(arcs[0].tables[t][i])))
                     for i in range(len(arcs[0].tables[t]))) for t in names}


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


def _group_lines(group: str, pin: str, tables, names, tmpl: str, idx, *, attrs=(), when: str = ""
                 ) -> list[str]:
    """One timing or internal_power group: related_pin, its attributes, `when`, its tables."""
    ind = "      "
    lines = [f"{ind}{group} () {{", f'{ind}  related_pin : "{pin}";']
    lines += [f"{ind}  {key} : {val};" for key, val in attrs]
    if when:
        lines.append(f'{ind}  when : "{when}";')
    for t in names:
        lines += _table_lines(t, tmpl, *idx, tables[t], ind + "  ")
    lines.append(f"{ind}}}")
    return lines


def _template_name(cell: CellTiming, kind: str = "delay") -> str:
    return f"snippass_{kind}_{len(cell.slews_ns)}x{len(cell.loads_pf)}_{_grid_id(cell)}"


def _grid_id(cell: CellTiming) -> str:
    # short stable id of the index values so cells on different grids get different templates
    s = _row(cell.slews_ns) + "|" + _row(cell.loads_pf)
    return format(sum((k + 1) * ord(ch) for k, ch in enumerate(s)) % 100000, "05d")


def _row_limit(loads, row, limit: float) -> float:
    """The largest load at which the (increasing) row stays within limit, linear between points."""
    if row[0] > limit:
        return 0.0
    for j in range(len(row) - 1):
        if row[j + 1] > limit:
            return loads[j] + (limit - row[j]) / (row[j + 1] - row[j]) * (loads[j + 1] - loads[j])
    return loads[-1]


def max_capacitance_pf(timings: list[CellTiming], max_transition_ns: float = MAX_TRANSITION_NS
                       ) -> dict[str, float]:
    """Per output, the largest load where every output transition of every arc, at every table
    slew up to the slowest and every corner given, stays within max_transition_ns, times
    MAX_CAP_MARGIN and rounded down to 0.1 fF."""
    out: dict[str, float] = {}
    for t in timings:
        if t.slews_ns[-1] < max_transition_ns:
            raise SpecError(f"{t.info.name}: tables end at {t.slews_ns[-1]} ns, below the max "
                            f"transition {max_transition_ns} ns")
        for a in t.arcs:
            for name in ("rise_transition", "fall_transition"):
                for row in a.tables[name]:
                    x = _row_limit(t.loads_pf, row, max_transition_ns)
                    out[a.output] = min(out.get(a.output, x), x)
    for o, x in out.items():
        cap = int(x * MAX_CAP_MARGIN * 1e4) / 1e4
        if cap < MIN_LOAD_PF:
            raise StageError(f"output {o} exceeds the {max_transition_ns} ns max transition "
                             f"at {MIN_LOAD_PF} pF")
        out[o] = cap
    return out


def cell_lines(cell: CellTiming, max_cap_pf: dict[str, float]) -> list[str]:
    info = cell.info
    tmpl, ptmpl = _template_name(cell), _template_name(cell, "power")
    idx = (cell.slews_ns, cell.loads_pf)
    L = [f"  cell ({info.name}) {{", f"    area : {fmt(info.area_um2)};"]
    L.append(f"    cell_leakage_power : {fmt(cell.cell_leakage_pw)};")
    for vec in sorted(cell.leakage_pw):
        L += ["    leakage_power () {", f"      value : {fmt(cell.leakage_pw[vec])};",
              f'      when : "{when_expr(list(zip(info.inputs, vec)))}";', "    }"]
    for out in info.outputs:
        L += [f"    pin ({out}) {{", '      direction : "output";',
              f'      function : "{info.functions[out]}";',
              f"      min_capacitance : {fmt(MIN_LOAD_PF)};",
              f"      max_capacitance : {fmt(max_cap_pf[out])};"]
        power = []
        for pin in info.inputs:
            arcs = [a for a in cell.arcs if a.related_pin == pin and a.output == out]
            if not arcs:
                continue
            if len({a.sense for a in arcs}) == 1:
                # unate: one arc, worst over side states, no condition (as the kit's and2/or2)
                groups = [(_worst(arcs), arcs[0].sense, "", "")]
            else:
                groups = [(a.tables, a.sense, a.when, a.sdf_cond) for a in arcs]
                groups.append((_worst(arcs), "non_unate", "", ""))
            for tables, sense, when, sdf_cond in groups:
                attrs = [("sdf_cond", f'"{sdf_cond}"')] if sdf_cond else []
                attrs += [("timing_sense", sense), ("timing_type", "combinational")]
                L += _group_lines("timing", pin, tables, TIMING_TABLES, tmpl, idx, attrs=attrs, when=when)
                power += _group_lines("internal_power", pin, tables, POWER_TABLES, ptmpl, idx, when=when)
        L += power + ["    }"]
    for pin in info.inputs:
        rise, fall = cell.pin_cap_pf[pin]
        L += [f"    pin ({pin}) {{", '      direction : "input";',
              f"      max_transition : {fmt(MAX_TRANSITION_NS)};",
              f"      capacitance : {fmt((rise + fall) / 2)};",
              f"      rise_capacitance : {fmt(rise)};",
              f"      fall_capacitance : {fmt(fall)};", "    }"]
    L.append("  }")
    return L


def kit_library_name(corner: Corner) -> str:
    return f"sg13g2_stdcell_{corner.liberty_name}"


def write_liberty(cells: list[CellTiming], corner: str | Corner, path: Path,
                  library_name: str = "snippass_typ_1p20V_25C",
                  max_cap_pf: dict[str, dict[str, float]] | None = None) -> Path:
    """Write one Liberty library (kit header, units and operating conditions), atomically.
    max_cap_pf: cell -> output -> max_capacitance (from every corner's tables: the build's);
    by default from this corner's tables alone."""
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
        elif key == "default_max_transition":
            L.append(f"  default_max_transition : {fmt(MAX_TRANSITION_NS)};")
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
        # the kit's variables: delay tables by net transition, power tables by transition time
        for group, kind, var1 in (("lu_table_template", "delay", "input_net_transition"),
                                  ("power_lut_template", "power", "input_transition_time")):
            L += [f"  {group} ({_template_name(x, kind)}) {{", f"    variable_1 : {var1};",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{_row(x.slews_ns)}");', f'    index_2 ("{_row(x.loads_pf)}");', "  }"]
    for x in sorted(cells, key=lambda x: x.info.name):
        caps = (max_cap_pf or {}).get(x.info.name) or max_capacitance_pf([x])
        L += cell_lines(x, caps)
    L.append("}")
    return write_text(path, "\n".join(L) + "\n")
