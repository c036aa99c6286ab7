"""Made-up characterisation data for the Liberty writer and comparer tests (no simulation)."""
from snippass.logic.spec import load_spec
from snippass.verify import sim, timing

SLEWS = (0.0186, 0.174, 0.6408, 2.5074)  # the kit's xor2_1 index points 0, 2, 4, 6
LOADS = (0.001, 0.039, 0.108, 0.3)


def _tables(scale: float, slope_ns_per_pf: float) -> dict:
    """Made-up tables: delay and transition grow with slew and load (delay by the arc's scale);
    energies of a few fJ."""
    def grid(f):
        return tuple(tuple(round(f(s, c), 6) for c in LOADS) for s in SLEWS)
    tran = grid(lambda s, c: 0.02 + 0.1 * s + slope_ns_per_pf * c)
    return {"cell_rise": grid(lambda s, c: scale * (0.05 + 0.3 * s + 4 * c)), "rise_transition": tran,
            "cell_fall": grid(lambda s, c: scale * (0.04 + 0.2 * s + 3 * c)), "fall_transition": tran,
            "rise_power": grid(lambda s, c: scale * (0.004 + 0.001 * s)),
            "fall_power": grid(lambda s, c: scale * (0.005 + 0.001 * s))}


def made_up_timing(spec_name: str, corner: str = "typ", slope_ns_per_pf: float = 8.0) -> timing.CellTiming:
    """A CellTiming of a spec's function with made-up tables (arcs differ by a scale)."""
    info = timing.info_from_spec(load_spec(spec_name), 10.0)
    arcs = tuple(timing.Arc(pin, out, side, sense, _tables(1 + 0.1 * k, slope_ns_per_pf))
                 for k, (pin, out, side, sense) in enumerate(timing.sensitised_arcs(info)))
    n = len(info.inputs)
    leak = {v: 100.0 + k for k, v in enumerate(sim.all_vectors(n))}
    return timing.CellTiming(info, sim.corner_of(corner), SLEWS, LOADS, arcs,
                             {p: (0.004, 0.005) for p in info.inputs}, leak, sum(leak.values()) / len(leak))
