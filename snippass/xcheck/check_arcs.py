"""Checks of the arc groups of every output pin (timing and internal_power) and of
max_capacitance, against simulated side states and measurements. Pure functions.

Grouping (what the Liberty must say, from the simulated states of an (output, related pin)):
all toggling states of one sense -> one group without `when` holding the max over them; both
senses -> one group per state (`when` in the cell's input order, sdf_cond, its own sense)
plus one unconditioned non_unate group holding the max over all states.
"""
from __future__ import annotations

from .boolexpr import State, parse_sdf_cond, state_of, when_text
from .compare import ENERGY, TIME, Outcome, table_points, within_limit
from .liberty_read import POWER_TABLES, TIMING_TABLES, ArcGroup, LibCell
from .simulate import CornerSims

KINDS = {"timing": (TIMING_TABLES, TIME), "internal_power": (POWER_TABLES, ENERGY)}


def _state_text(state: State) -> str:
    return f'"{when_text(state)}"' if state else "(no side input)"


def _unsettled(out: Outcome, sims: CornerSims, output: str, pin: str) -> None:
    for state, sim in sorted(sims.at_discovery(output, pin).items()):
        out.expect(sim.settled, f"{output}<-{pin} side {_state_text(state)}: output not at a rail "
                                f"before the next edge even in the widest window")


def check_arcs(cell: LibCell, sims: CornerSims, kind: str) -> Outcome:
    """Every timing (kind="timing") or internal_power group of every output pin."""
    out = Outcome()
    for o in cell.outputs:
        groups = o.timing if kind == "timing" else o.power
        for g in groups:
            out.expect(g.related_pin in sims.inputs,
                       f"{g.label(o.name, kind)}: related_pin {g.related_pin} is no input of {cell.name}")
        for pin in sims.inputs:
            if kind == "timing":
                _unsettled(out, sims, o.name, pin)
            _pin_groups(out, sims, o.name, pin, [g for g in groups if g.related_pin == pin], kind)
    return out


def _pin_groups(out: Outcome, sims: CornerSims, output: str, pin: str, groups: list[ArcGroup],
                kind: str) -> None:
    label = f"{output}<-{pin} {kind}"
    toggling = sims.toggling(output, pin)
    if not toggling:
        out.expect(not groups, f"{label}: {len(groups)} group(s), but {pin} toggles {output} in no side state")
        return
    if not out.expect(bool(groups), f"{label}: missing ({pin} toggles {output} at "
                                    f"{', '.join(_state_text(s) for s in sorted(toggling))})"):
        return
    senses = set(toggling.values())
    mixed = len(senses) > 1
    plain = [g for g in groups if not g.when]
    conditioned = [g for g in groups if g.when]
    out.expect(len(plain) == 1, f"{label}: {len(plain)} groups without when, expected 1")
    if not mixed:
        out.expect(not conditioned, f"{label}: unate in simulation ({next(iter(senses))}), but written "
                                    f"with when groups {[g.when for g in conditioned]}")
    others = [p for p in sims.inputs if p != pin]
    written: list[State] = []
    for g in conditioned:
        state = _group_state(out, g, output, kind, others)
        if state is None:
            continue
        written.append(state)
        if not out.expect(state in toggling, f"{g.label(output, kind)}: side state {_state_text(state)} does "
                                             f"not toggle {output} in simulation (toggling: "
                                             f"{', '.join(_state_text(s) for s in sorted(toggling))})"):
            continue
        if kind == "timing":
            _timing_attrs(out, g, output, toggling[state])
            out.expect(parse_sdf_cond(g.sdf_cond) == dict(state),
                       f"{g.label(output, kind)}: sdf_cond \"{g.sdf_cond}\" does not state {_state_text(state)}")
        _tables(out, sims, g, output, [state], kind)
    if mixed:
        out.expect(sorted(set(written)) == sorted(toggling) and len(written) == len(set(written)),
                   f"{label}: when states written {[when_text(s) for s in written]}, simulation toggles "
                   f"{output} at {[when_text(s) for s in sorted(toggling)]}")
    for g in plain:
        if kind == "timing":
            _timing_attrs(out, g, output, "non_unate" if mixed else next(iter(senses)))
        _tables(out, sims, g, output, sorted(toggling), kind)


def _group_state(out: Outcome, g: ArcGroup, output: str, kind: str, others: list[str]) -> State | None:
    """The side state a `when` states, or None (and a miss) when it is not a full side state."""
    state, in_order = state_of(g.when, others)
    if not out.expect(state is not None,
                      f"{g.label(output, kind)}: when is not one level for each side input {others}"):
        return None
    out.expect(in_order, f"{g.label(output, kind)}: when not in the cell's input order (\"{when_text(state)}\")")
    return state


def _timing_attrs(out: Outcome, g: ArcGroup, output: str, sense: str) -> None:
    label = g.label(output, "timing")
    out.expect(g.timing_sense == sense, f"{label}: timing_sense {g.timing_sense or '(none)'}, simulated {sense}")
    out.expect(g.timing_type == "combinational", f"{label}: timing_type {g.timing_type or '(none)'}, not combinational")


def _tables(out: Outcome, sims: CornerSims, g: ArcGroup, output: str, states: list[State], kind: str) -> None:
    """Each table at its compared points against the max over `states`."""
    names, tol = KINDS[kind]
    label = g.label(output, kind)
    for name in names:
        table = g.tables.get(name)
        if not out.expect(table is not None, f"{label}: no {name} table"):
            continue
        n, m = len(table.slews_ns), len(table.loads_pf)
        out.expect(n >= 3 and m >= 3, f"{label} {name}: {n}x{m} table has no inside point to check")
        for i, j in table_points(n, m):
            point = (table.slews_ns[i], table.loads_pf[j])
            at = f"{label} {name}[{i}][{j}] (slew {point[0]:g} ns, load {point[1]:g} pF)"
            sim = [sims.arcs[output, g.related_pin, s][point] for s in states]
            if not out.expect(all(a.toggles for a in sim), f"{at}: output not at a rail before the next "
                                                           f"edge even in the widest window"):
                continue
            out.compare(name, tol, table.values[i][j], max(a.entries[name] for a in sim), at)


def check_max_capacitance(cell: LibCell, sims: CornerSims, default_max_transition_ns: float | None) -> Outcome:
    """At the related input's max_transition and the output's max_capacitance, every arc's
    output transitions stay within the library's default_max_transition."""
    out = Outcome()
    if not out.expect(default_max_transition_ns is not None, "library has no default_max_transition"):
        return out
    for o in cell.outputs:
        if not out.expect(o.max_capacitance_pf is not None, f"{o.name}: no max_capacitance"):
            continue
        for pin in sims.inputs:
            slew = cell.input(pin).max_transition_ns
            toggling = sims.toggling(o.name, pin)
            if not toggling or not out.expect(slew is not None, f"{pin}: no max_transition"):
                continue
            for state in sorted(toggling):
                sim = sims.arcs[o.name, pin, state][slew, o.max_capacitance_pf]
                at = (f"{o.name}<-{pin} side {_state_text(state)} at max_transition {slew:g} ns, "
                      f"max_capacitance {o.max_capacitance_pf:g} pF")
                if not out.expect(sim.toggles, f"{at}: output not at a rail before the next edge"):
                    continue
                for name in ("rise_transition", "fall_transition"):
                    v = sim.entries[name]
                    out.expect(within_limit(v, default_max_transition_ns),
                               f"{at}: {name} {v:.4g} ns above default_max_transition {default_max_transition_ns:g} ns")
    return out
