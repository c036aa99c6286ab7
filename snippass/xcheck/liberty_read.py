"""Read a Liberty file (liberty-parser) into plain dataclasses: what each cell states.

Only what xcheck compares is kept. Every table is stored as [slew][load], whichever way its
template orders the two variables. A file that cannot be read, or a table whose axes cannot
be told, is BadInput; an attribute that is simply absent is None (the checks call it a miss).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import BadInput
from .corners import Corner, corner_at

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


@dataclass(frozen=True)
class Table:
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]  # [slew index][load index]

    def interpolate(self, slew_ns: float, load_pf: float) -> float:
        """Bilinear, extrapolating past the ends as STA does."""
        def bracket(xs, x):
            k = max(0, min(len(xs) - 2, sum(1 for v in xs if v <= x) - 1))
            return k, (x - xs[k]) / (xs[k + 1] - xs[k])
        i, u = bracket(self.slews_ns, slew_ns)
        j, w = bracket(self.loads_pf, load_pf)
        v = self.values
        return ((1 - u) * (1 - w) * v[i][j] + u * (1 - w) * v[i + 1][j]
                + (1 - u) * w * v[i][j + 1] + u * w * v[i + 1][j + 1])


@dataclass(frozen=True)
class ArcGroup:
    """One timing () or internal_power () group of an output pin."""
    related_pin: str
    when: str  # "" when unconditioned
    sdf_cond: str
    timing_sense: str  # "" in an internal_power group
    timing_type: str
    tables: dict[str, Table]

    def label(self, output: str, kind: str) -> str:
        cond = f' when "{self.when}"' if self.when else " (no when)"
        return f"{output}<-{self.related_pin} {kind}{cond}"


@dataclass(frozen=True)
class OutputPin:
    name: str
    function: str | None
    min_capacitance_pf: float | None
    max_capacitance_pf: float | None
    timing: tuple[ArcGroup, ...]
    power: tuple[ArcGroup, ...]


@dataclass(frozen=True)
class InputPin:
    name: str
    capacitance_pf: float | None
    rise_capacitance_pf: float | None
    fall_capacitance_pf: float | None
    max_transition_ns: float | None


@dataclass(frozen=True)
class LibCell:
    name: str
    area_um2: float | None
    cell_leakage_pw: float | None
    leakage_pw: tuple[tuple[str, float], ...]  # (when, value) as written
    outputs: tuple[OutputPin, ...]
    inputs: tuple[InputPin, ...]

    def input(self, name: str) -> InputPin:
        return next(p for p in self.inputs if p.name == name)


@dataclass(frozen=True)
class Library:
    path: Path
    corner: Corner
    default_max_transition_ns: float | None
    header: dict[str, str]  # units and thresholds as written
    cells: dict[str, LibCell]


def _text(v) -> str:
    if isinstance(v, list):
        return ",".join(_text(x) for x in v)
    return str(getattr(v, "value", v)).strip().strip('"')


def _num(group, name: str, where: str) -> float | None:
    v = group.get(name)
    if v is None:
        return None
    try:
        return float(_text(v))
    except ValueError:
        raise BadInput(f"{where}: {name} '{_text(v)}' is not a number") from None


def _axis(group, name: str) -> tuple[float, ...] | None:
    if group.get(name) is None:
        return None
    return tuple(float(x) for x in group.get_array(name).ravel())


def _table(tab, templates: dict, where: str) -> Table:
    tmpl = templates.get(str(tab.args[0]) if tab.args else "")
    variables = (tmpl[0], tmpl[1]) if tmpl else ("", "")
    idx1 = _axis(tab, "index_1") or (tmpl[2] if tmpl else None)
    idx2 = _axis(tab, "index_2") or (tmpl[3] if tmpl else None)
    if idx1 is None or idx2 is None or tab.get("values") is None:
        raise BadInput(f"{where}: table without index_1, index_2 or values")
    values = tab.get_array("values")
    if values.shape != (len(idx1), len(idx2)):
        raise BadInput(f"{where}: values {values.shape} do not fit the index ({len(idx1)}, {len(idx2)})")
    rows = tuple(tuple(float(x) for x in row) for row in values)
    if variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES:
        return Table(idx1, idx2, rows)
    if variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
        return Table(idx2, idx1, tuple(zip(*rows)))
    raise BadInput(f"{where}: template '{tab.args[0] if tab.args else ''}' does not give "
                   f"input transition and output load as its two variables")


def _arc_groups(pin, kind: str, names: tuple[str, ...], templates, where: str) -> tuple[ArcGroup, ...]:
    out = []
    for g in pin.get_groups(kind):
        rel = _text(g.get("related_pin", ""))
        tables = {}
        for name in names:
            found = g.get_groups(name)
            if len(found) > 1:
                raise BadInput(f"{where} {kind} related_pin {rel}: {len(found)} {name} tables")
            if found:
                tables[name] = _table(found[0], templates, f"{where} {kind} {rel} {name}")
        out.append(ArcGroup(rel, _text(g.get("when", "")), _text(g.get("sdf_cond", "")),
                            _text(g.get("timing_sense", "")), _text(g.get("timing_type", "")), tables))
    return tuple(out)


def _cell(c, templates: dict) -> LibCell:
    name = str(c.args[0])
    leak = []
    for g in c.get_groups("leakage_power"):
        value = _num(g, "value", f"{name} leakage_power")
        leak.append((_text(g.get("when", "")), value))
    outputs, inputs = [], []
    for p in c.get_groups("pin"):
        pname = str(p.args[0])
        where = f"{name} pin {pname}"
        direction = _text(p.get("direction", ""))
        if direction == "output":
            outputs.append(OutputPin(
                pname, _text(p["function"]) if p.get("function") is not None else None,
                _num(p, "min_capacitance", where), _num(p, "max_capacitance", where),
                _arc_groups(p, "timing", TIMING_TABLES, templates, where),
                _arc_groups(p, "internal_power", POWER_TABLES, templates, where)))
        elif direction == "input":
            inputs.append(InputPin(pname, _num(p, "capacitance", where), _num(p, "rise_capacitance", where),
                                   _num(p, "fall_capacitance", where), _num(p, "max_transition", where)))
        else:
            raise BadInput(f"{where}: direction '{direction}' (xcheck reads input and output pins)")
    return LibCell(name, _num(c, "area", name), _num(c, "cell_leakage_power", name), tuple(leak),
                   tuple(outputs), tuple(inputs))


def read_liberty(path: Path) -> Library:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise BadInput(f"{path}: cannot read ({e.__class__.__name__})") from None
    return read_liberty_text(text, path)


def read_liberty_text(text: str, path: Path) -> Library:
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(text)
    except Exception as e:  # liberty-parser raises its own parse errors
        first = str(e).splitlines()[0] if str(e) else type(e).__name__
        raise BadInput(f"{path}: not readable Liberty ({first})") from None
    where = Path(path).name
    vdd, temp = _num(lib, "nom_voltage", where), _num(lib, "nom_temperature", where)
    if vdd is None or temp is None:
        raise BadInput(f"{where}: no nom_voltage / nom_temperature")
    corner = corner_at(vdd, temp, where)
    opc_name = _text(lib.get("default_operating_conditions", ""))
    for opc in lib.get_groups("operating_conditions"):
        if str(opc.args[0]) == opc_name or not opc_name:
            v, t = _num(opc, "voltage", where), _num(opc, "temperature", where)
            if (v, t) != (vdd, temp):
                raise BadInput(f"{where}: operating_conditions {opc.args[0]} ({v} V {t} C) differ "
                               f"from nom_voltage/nom_temperature ({vdd} V {temp} C)")
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for t in lib.get_groups(kind):
            templates[str(t.args[0])] = (_text(t.get("variable_1", "")), _text(t.get("variable_2", "")),
                                         _axis(t, "index_1"), _axis(t, "index_2"))
    header = {a.name: _text(a.value) for a in lib.attributes}
    cells = {}
    for c in lib.get_groups("cell"):
        cell = _cell(c, templates)
        cells[cell.name] = cell
    return Library(path, corner, _num(lib, "default_max_transition", where), header, cells)
