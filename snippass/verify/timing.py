"""What characterisation measures, as plain data: a cell's pins and function, its arcs with
their tables per (slew, load), input capacitance and leakage per input state.

Arcs: for every output and input, one arc per side-input state where the input flips the
output, with its timing sense. Tables hold delay and transition per output edge (50 % in to
50 % out, 20-80 % transition) and the internal energy per output edge (pJ, see
verify/characterise.py).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..errors import SpecError
from .sim import Corner, Vector, all_vectors

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")  # the output's edge, as Liberty names them
TABLES = TIMING_TABLES + POWER_TABLES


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


@dataclass(frozen=True)
class ArcPoint:
    """One arc at one (slew, load): both output edges, input charge per input edge."""
    cell_rise: float  # ns, output rising
    rise_transition: float
    cell_fall: float
    fall_transition: float
    cap_rise_pf: float  # input capacitance seen on the rising / falling input edge
    cap_fall_pf: float
    rise_power: float = 0.0  # pJ, internal energy of the output's rising / falling edge
    fall_power: float = 0.0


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

    def arc(self, *, pin: str, output: str, side: dict[str, int]) -> Arc:
        """The arc of `pin` to `output` with the side inputs at `side` (each other input 0/1)."""
        others = [p for p in self.info.inputs if p != pin]
        if pin not in self.info.inputs or sorted(side) != sorted(others) \
                or any(b not in (0, 1) for b in side.values()):
            raise SpecError(f"{self.info.name}: side inputs {side} for pin {pin} must set each of "
                            f"{others} to 0/1")
        side_t = tuple((p, int(side[p])) for p in others)  # Arc.side: the cell's input order
        for a in self.arcs:
            if a.related_pin == pin and a.output == output and a.side == side_t:
                return a
        raise SpecError(f"{self.info.name}: no arc {pin}->{output} with side inputs {side}")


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
