"""Plan, run and measure every simulation xcheck needs for a set of cells and corners.

Per cell and corner: every side state of every (output, related pin) at the discovery point
(smallest table slew and load) tells which states toggle the output and how; each toggling
state is then simulated at every point the checks compare; every input vector gets a DC
operating point (ours, and the datasheet's kit cell's). A transient that has not settled
before the next edge (output at its rail, VDD and VSS currents at their DC values) is rerun
with a wider window (deck.WINDOW_FACTORS).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .boolexpr import State, Vector, all_vectors, bits, side_states, vector_text
from .corners import Corner
from .deck import WAVE_FILE, WINDOW_FACTORS, Dut, Ramp, dc_deck, fmt, ramp_times, tran_deck
from .measure import ArcSim, DcPoint, dc_point, measure_arc, read_wave
from .runner import Job, run_jobs

Point = tuple[float, float]  # (slew_ns, load_pf)
ArcKey = tuple[str, str, State]  # (output, related pin, side state)


@dataclass(frozen=True)
class KitDut:
    """The datasheet's kit cell on the same DC bench; `inputs` in the order that matches ours."""
    dut: Dut
    inputs: tuple[str, ...]


@dataclass(eq=False)
class Request:
    """What to simulate for one cell at one corner."""
    cell: str
    corner: Corner
    dut: Dut
    inputs: tuple[str, ...]  # the cell's input order
    outputs: tuple[str, ...]
    other_load_pf: dict[str, float]  # output -> its load while another output is timed
    discovery: Point
    points: dict[tuple[str, str], set[Point]]  # (output, pin) -> points for every toggling state
    folder: Path
    kit: KitDut | None = None


@dataclass
class CornerSims:
    corner: Corner
    inputs: tuple[str, ...]
    discovery: Point
    arcs: dict[ArcKey, dict[Point, ArcSim]] = field(default_factory=dict)
    dc: dict[Vector, DcPoint] = field(default_factory=dict)
    kit_dc: dict[Vector, DcPoint] = field(default_factory=dict)

    def at_discovery(self, output: str, pin: str) -> dict[State, ArcSim]:
        return {k[2]: v[self.discovery] for k, v in self.arcs.items() if k[:2] == (output, pin)}

    def toggling(self, output: str, pin: str) -> dict[State, str]:
        """side state -> simulated timing_sense, for the states that toggle the output."""
        return {s: a.sense for s, a in self.at_discovery(output, pin).items() if a.toggles}


@dataclass(frozen=True)
class _Arc:
    req: Request
    output: str
    pin: str
    state: State
    point: Point

    def loads(self, load_pf: float) -> dict[str, float]:
        return {o: (load_pf if o == self.output else self.req.other_load_pf[o]) for o in self.req.outputs}

    def folder(self, k: int) -> Path:
        slew, load = self.point
        name = f"{self.output}-{self.pin}-{bits(self.state)}-s{fmt(slew)}-l{fmt(load)}-w{WINDOW_FACTORS[k]}"
        return self.req.folder / name

    def ramp(self, k: int) -> Ramp:
        slew, load = self.point
        return ramp_times(slew, max(self.loads(load).values()), WINDOW_FACTORS[k])

    def job(self, k: int) -> Job:
        slew, load = self.point
        return Job(self.folder(k), tran_deck(self.req.dut, self.req.corner, self.req.inputs, self.pin,
                                             dict(self.state), self.loads(load), slew, self.ramp(k)))

    def vector(self, level: int) -> Vector:
        return tuple(level if p == self.pin else dict(self.state)[p] for p in self.req.inputs)

    def measure(self, k: int, dc: dict[Vector, DcPoint]) -> ArcSim:
        static = (dc[self.vector(1)].rail_a, dc[self.vector(0)].rail_a)
        return measure_arc(read_wave(self.folder(k) / WAVE_FILE), self.ramp(k), self.pin, self.output,
                           self.req.corner.vdd_v, self.point[1], static)


def _run_arcs(arcs: list[_Arc], dc: dict[tuple[str, str], dict[Vector, DcPoint]]) -> dict[_Arc, ArcSim]:
    """Every arc at the first window; the unsettled ones again at each wider window.
    dc: (cell, corner) -> DC points of our cell (the settled currents)."""
    done: dict[_Arc, ArcSim] = {}
    todo = list(arcs)
    for k in range(len(WINDOW_FACTORS)):
        run_jobs([a.job(k) for a in todo])
        again = []
        for a in todo:
            done[a] = a.measure(k, dc[a.req.cell, a.req.corner.name])
            if not done[a].settled:
                again.append(a)
        todo = again
        if not todo:
            break
    return done


def _dc_jobs(req: Request) -> dict[tuple[str, Vector], Job]:
    jobs = {}
    for vec in all_vectors(len(req.inputs)):
        jobs["ours", vec] = Job(req.folder / f"dc-{vector_text(vec)}",
                                dc_deck(req.dut, req.corner, req.inputs, vec))
        if req.kit:
            jobs["kit", vec] = Job(req.folder / f"kit-dc-{vector_text(vec)}",
                                   dc_deck(req.kit.dut, req.corner, req.kit.inputs, vec))
    return jobs


def simulate(requests: list[Request]) -> dict[tuple[str, str], CornerSims]:
    """(cell, corner name) -> CornerSims, all cells and corners sharing the CPUs."""
    out = {(r.cell, r.corner.name): CornerSims(r.corner, r.inputs, r.discovery) for r in requests}
    first = [_Arc(r, o, p, s, r.discovery) for r in requests for o in r.outputs
             for p in r.inputs for s in side_states(r.inputs, p)]
    dc = {(r, key): job for r in requests for key, job in _dc_jobs(r).items()}
    run_jobs(list(dc.values()))
    for (r, (who, vec)), job in dc.items():
        sims = out[r.cell, r.corner.name]
        if who == "ours":
            sims.dc[vec] = dc_point(read_wave(job.folder / WAVE_FILE), r.dut.ports, r.inputs)
        else:
            sims.kit_dc[vec] = dc_point(read_wave(job.folder / WAVE_FILE), r.kit.dut.ports, r.kit.inputs)
    ours_dc = {key: s.dc for key, s in out.items()}
    found = _run_arcs(first, ours_dc)
    second = []
    for a, sim in found.items():
        if sim.toggles:
            second += [_Arc(a.req, a.output, a.pin, a.state, p)
                       for p in sorted(a.req.points.get((a.output, a.pin), ())) if p != a.req.discovery]
    found.update(_run_arcs(second, ours_dc))
    for a, sim in found.items():
        out[a.req.cell, a.req.corner.name].arcs.setdefault((a.output, a.pin, a.state), {})[a.point] = sim
    return out

