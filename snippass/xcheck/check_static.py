"""Checks of input pin capacitance, standby leakage, the logic function (DC levels, Liberty
`function`, Verilog model), the area and the header. Pure functions."""
from __future__ import annotations

from . import BadInput
from .boolexpr import Vector, all_vectors, state_of, truth, vector_text, when_text
from .compare import AREA, CAP, LEAKAGE, Outcome, rail_level
from .liberty_read import LibCell
from .physical_read import Macro
from .simulate import CornerSims


def measured_pin_caps(sims: CornerSims, outputs: list[str], pin: str) -> tuple[float, float] | None:
    """(rise, fall) input capacitance of `pin`: the max over every side state in which it
    toggles an output, at the discovery point (smallest slew and load); None if it toggles none."""
    caps = [a for o in outputs for a in sims.at_discovery(o, pin).values() if a.toggles]
    if not caps:
        return None
    return max(a.cap_rise_pf for a in caps), max(a.cap_fall_pf for a in caps)


def check_pin_caps(cell: LibCell, sims: CornerSims) -> Outcome:
    out = Outcome()
    outputs = [o.name for o in cell.outputs]
    for p in cell.inputs:
        caps = measured_pin_caps(sims, outputs, p.name)
        if not out.expect(caps is not None, f"pin {p.name}: toggles no output, no capacitance measured"):
            continue
        rise, fall = caps
        for name, stated, sim in (("rise_capacitance", p.rise_capacitance_pf, rise),
                                  ("fall_capacitance", p.fall_capacitance_pf, fall),
                                  ("capacitance", p.capacitance_pf, (rise + fall) / 2)):
            if out.expect(stated is not None, f"pin {p.name}: no {name}"):
                out.compare(name, CAP, stated, sim, f"pin {p.name} {name}")
    return out


def check_leakage(cell: LibCell, sims: CornerSims) -> Outcome:
    """One leakage_power per input vector (`when` over all inputs in order) and
    cell_leakage_power as their mean, against the DC power of every source."""
    out = Outcome()
    inputs = sims.inputs
    written: dict[Vector, float] = {}
    for when, value in cell.leakage_pw:
        state, in_order = state_of(when, inputs)
        if not out.expect(state is not None,
                          f"leakage_power when \"{when}\": not one level for each input {list(inputs)}"):
            continue
        out.expect(in_order, f"leakage_power when \"{when}\": not in the cell's input order")
        vec = tuple(b for _, b in state)
        if out.expect(vec not in written, f"leakage_power when \"{when}\": written twice"):
            written[vec] = value
    for vec in all_vectors(len(inputs)):
        w = when_text(tuple(zip(inputs, vec)))
        if out.expect(vec in written and written[vec] is not None, f"leakage_power when \"{w}\": missing"):
            out.compare("leakage_power", LEAKAGE, written[vec], sims.dc[vec].power_pw, f"leakage_power when \"{w}\"")
    mean = sum(sims.dc[v].power_pw for v in all_vectors(len(inputs))) / 2 ** len(inputs)
    if out.expect(cell.cell_leakage_pw is not None, "no cell_leakage_power"):
        out.compare("leakage_power", LEAKAGE, cell.cell_leakage_pw, mean, "cell_leakage_power")
    return out


def liberty_truths(cell: LibCell, inputs: tuple[str, ...]) -> tuple[dict[str, dict[Vector, int]], dict[str, str]]:
    """Output -> its Liberty `function` per vector over `inputs`, and output -> the miss line
    for an output whose function is missing or unreadable."""
    truths, problems = {}, {}
    for o in cell.outputs:
        if o.function is None:
            problems[o.name] = f"pin {o.name}: no function"
            continue
        try:
            truths[o.name] = truth(o.function, inputs)
        except BadInput as e:
            problems[o.name] = f"pin {o.name} function: {e}"
    return truths, problems


def check_function(cell: LibCell, sims: CornerSims, verilog: dict[Vector, dict[str, str]]) -> Outcome:
    """At every vector the DC output level equals the Liberty `function` and the Verilog
    model (verilog: vector -> output -> the value Icarus printed)."""
    out = Outcome()
    vdd = sims.corner.vdd_v
    truths, problems = liberty_truths(cell, sims.inputs)
    for o in cell.outputs:
        out.expect(o.name not in problems, problems.get(o.name, ""))
        lib = truths.get(o.name)
        for vec in all_vectors(len(sims.inputs)):
            v = sims.dc[vec].volts[o.name]
            level = rail_level(v, vdd)
            at = f"{o.name} at vector {vector_text(vec)}"
            if not out.expect(level is not None, f"{at}: DC level {v:.3f} V is no logic level"):
                continue
            if lib is not None:
                out.expect(lib[vec] == level, f"{at}: Liberty function \"{o.function}\" gives {lib[vec]}, "
                                              f"DC simulation {level}")
            out.expect(verilog[vec][o.name] == str(level), f"{at}: Verilog model gives {verilog[vec][o.name]}, "
                                                      f"DC simulation {level}")
    return out


def check_area(cell: LibCell, macro: Macro | None) -> Outcome:
    """Liberty `area` against width x height of the cell's SIZE in our LEF."""
    out = Outcome()
    if (out.expect(cell.area_um2 is not None, "no area")
            and out.expect(macro is not None, f"no MACRO {cell.name} with a SIZE in the LEF")):
        lef = macro.width_um * macro.height_um
        out.expect(AREA.ok(cell.area_um2, lef), f"area {cell.area_um2:g} um^2, LEF SIZE {macro.width_um:g} x "
                                                f"{macro.height_um:g} = {lef:.6g} um^2 (tolerance "
                                                f"{100 * AREA.rel:g} % or {AREA.abs_:g} um^2)")
    return out


# What the bench measures, as the header must state it (units the tables are read in).
HEADER = {"time_unit": "1ns", "capacitive_load_unit": "1,pf", "leakage_power_unit": "1pw",
          "voltage_unit": "1v", "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
          "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
          "slew_lower_threshold_pct_rise": "20", "slew_lower_threshold_pct_fall": "20",
          "slew_upper_threshold_pct_rise": "80", "slew_upper_threshold_pct_fall": "80"}
# Liberty's default when the attribute is absent
OPTIONAL = {"slew_derate_from_library": "1"}


def _norm(text: str) -> str:
    text = text.replace(" ", "").lower()
    try:
        return format(float(text), "g")
    except ValueError:
        return text


def check_header(header: dict[str, str]) -> Outcome:
    out = Outcome()
    for key, want in HEADER.items():
        got = header.get(key)
        out.expect(got is not None and _norm(got) == want, f"library {key} is {got}, the bench measures {want}")
    for key, want in OPTIONAL.items():
        got = header.get(key, want)
        out.expect(_norm(got) == want, f"library {key} is {got}, the bench measures {want}")
    return out
