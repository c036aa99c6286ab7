"""Functional simulation: settle every input vector in ngspice and read the outputs as bits.

Also the shared ngspice plumbing (corners, .spiceinit, deck header, parallel runs) that the
leakage and Liberty stages use. The circuit under test is any SPICE subcircuit file (our
schematic, Magic's extraction, or the kit's stdcell netlist) plus its subckt name and port order.
"""
from __future__ import annotations

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..errors import SpecError, StageError
from ..logic.spec import all_vectors  # noqa: F401  (re-exported: the benches' vector order)

SUPPLY_PORTS = ("VDD", "VPWR")
GROUND_PORTS = ("VSS", "VGND")
# A settled node between these fractions of VDD is neither 0 nor 1.
LOW_FRAC = 0.2
HIGH_FRAC = 0.8
SETTLE_NS = 3.0  # functional check: time after each vector's edges before outputs are read
EDGE_NS = 0.05  # functional check: input edges
GUARD_NS = 0.5  # ... and the earlier sample, which must already read the same bit


@dataclass(frozen=True)
class Corner:
    name: str
    model_section: str  # section of cornerMOSlv.lib
    vdd_v: float
    temp_c: float
    liberty_name: str  # as in the kit's Liberty file names


CORNERS: dict[str, Corner] = {
    "typ": Corner("typ", "mos_tt", 1.20, 25.0, "typ_1p20V_25C"),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0, "slow_1p08V_125C"),
    "fast": Corner("fast", "mos_ff", 1.32, -40.0, "fast_1p32V_m40C"),
}

Vector = tuple[int, ...]


def corner_of(corner: str | Corner) -> Corner:
    if isinstance(corner, Corner):
        return corner
    if corner not in CORNERS:
        raise SpecError(f"unknown corner '{corner}' (known: {', '.join(sorted(CORNERS))})")
    return CORNERS[corner]



def vector_str(vector: Vector) -> str:
    return "".join(str(b) for b in vector)


def fmt(x: float) -> str:
    """Fixed float formatting for decks and reports (byte-identical reruns)."""
    return format(x, ".6g")


# ---------------------------------------------------------------- kit data read at run time

def kit_pin_cap_pf(cell: str, pin: str, corner: str | Corner = "typ") -> float:
    """Input pin `capacitance` of a kit cell from the kit's Liberty (read with a regex: fast)."""
    c = corner_of(corner)
    text = kit.stdcell_lib(c.liberty_name).read_text()
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise StageError(f"cell {cell} not in kit Liberty {c.liberty_name}")
    m = re.compile(r"pin \(" + re.escape(pin) + r"\) \{[^}]*?\bcapacitance : ([0-9.eE+-]+);",
                   re.S).search(text, start)
    if not m:
        raise StageError(f"pin {pin} of {cell} has no capacitance in kit Liberty")
    return float(m.group(1))


def fanout_load_pf(corner: str | Corner = "typ", fanout: int = 4) -> float:
    """A realistic output load: `fanout` inputs of the kit's sg13g2_inv_1."""
    return fanout * kit_pin_cap_pf("sg13g2_inv_1", "A", corner)


# ---------------------------------------------------------------- deck plumbing

def write_spiceinit(folder: Path) -> None:
    """ngspice reads .spiceinit from its working directory: one thread, PSP OSDI models."""
    lines = ["set ngbehavior=hsa", "set num_threads=1"]
    for name in ("psp103.osdi", "psp103_nqs.osdi"):
        lines.append(f"osdi '{kit.kit_file(str(Path('libs.tech/ngspice/osdi') / name))}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def rails(ports: list[str] | tuple[str, ...]) -> tuple[str, str]:
    sup = [p for p in ports if p.upper() in SUPPLY_PORTS]
    gnd = [p for p in ports if p.upper() in GROUND_PORTS]
    if len(sup) != 1 or len(gnd) != 1:
        raise SpecError(f"ports {list(ports)} need exactly one supply (VDD) and one ground (VSS)")
    return sup[0], gnd[0]


def check_ports(ports, inputs, outputs) -> None:
    missing = [p for p in list(inputs) + list(outputs) if p not in ports]
    if missing:
        raise SpecError(f"pins {missing} are not ports of the subckt (ports: {list(ports)})")
    rails(ports)


def deck_header(netlist: Path, corner: Corner, title: str) -> list[str]:
    models = kit.kit_file("libs.tech/ngspice/models/cornerMOSlv.lib")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StageError(f"netlist {netlist} does not exist")
    return [
        f"* {title}",
        f".lib '{models}' {corner.model_section}",
        f".include '{netlist}'",
        f".temp {fmt(corner.temp_c)}",
        # gear: currents read from transients do not ring (trap rings by ~15 nA)
        ".options method=gear",
    ]


def dut_lines(subckt: str, ports, corner: Corner) -> list[str]:
    """The DUT as instance XDUT with top-level nets named like its ports, and the rails."""
    sup, gnd = rails(ports)
    return [
        f"V{sup} {sup} 0 {fmt(corner.vdd_v)}",
        f"V{gnd} {gnd} 0 0",
        f"XDUT {' '.join(ports)} {subckt}",
    ]


def control_block(analysis: str, results: list[tuple[str, str]], measures: list[str] = ()) -> list[str]:
    """Run, then write each result `name = value` to results.txt (one print each: a failed
    measure then only loses its own line, which read_results reports by name)."""
    lines = [".control", analysis]
    lines += list(measures)
    for name, expr in results:
        if expr != name:
            lines.append(f"let {name} = {expr}")
    for name, _ in results:
        lines.append(f"print {name} >> results.txt")
    lines += [".endc", ".end"]
    return lines


def run_ngspice(job_dir: Path) -> dict[str, float]:
    """Run job_dir/deck.sp in batch mode in job_dir; return results.txt as a dict."""
    write_spiceinit(job_dir)
    res = job_dir / "results.txt"
    if res.exists():
        res.unlink()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(job_dir / "ngspice.log", "w") as log:
        # no time limit: every deck is bounded by its own step counts; no standard input, so
        # ngspice can never sit waiting at a prompt
        proc = subprocess.run([kit.tool("ngspice"), "-b", "deck.sp"], cwd=job_dir, stdout=log,
                              stdin=subprocess.DEVNULL, stderr=subprocess.STDOUT, env=env)
    if proc.returncode != 0:
        raise StageError(f"ngspice failed (exit {proc.returncode}) in {job_dir}, see ngspice.log")
    return read_results(res)


def read_results(path: Path) -> dict[str, float]:
    out: dict[str, float] = {}
    if not path.exists():
        return out
    for line in path.read_text().splitlines():
        m = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)", line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def need(results: dict[str, float], names, job_dir: Path) -> None:
    missing = [n for n in names if n.lower() not in results]
    if missing:
        raise StageError(f"ngspice gave no value for {missing} in {job_dir} (see ngspice.log)")


def cpu_slots() -> int:
    """os.cpu_count(), narrowed to the CPUs this process may use (taskset, containers)."""
    n = os.cpu_count() or 1
    if hasattr(os, "sched_getaffinity"):
        n = min(n, len(os.sched_getaffinity(0)))
    return max(1, n)


def run_jobs(jobs: dict[str, list[str]], run_dir: Path) -> dict[str, dict[str, float]]:
    """Write each deck into run_dir/<job>/deck.sp and run them as parallel ngspice processes,
    at most cpu_slots() at once (each has one thread)."""
    run_dir = Path(run_dir)
    dirs = {}
    for name in sorted(jobs):
        d = run_dir / name
        d.mkdir(parents=True, exist_ok=True)
        (d / "deck.sp").write_text("\n".join(jobs[name]) + "\n")
        dirs[name] = d
    workers = max(1, min(cpu_slots(), len(dirs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_ngspice, d) for name, d in dirs.items()}
        return {name: futures[name].result() for name in sorted(futures)}


def input_sources(inputs, levels: dict[str, str]) -> list[str]:
    return [f"V{p} {p} 0 {levels[p]}" for p in inputs]


# ---------------------------------------------------------------- functional check

def to_bit(volts: float, vdd_v: float, what: str) -> int:
    if volts >= HIGH_FRAC * vdd_v:
        return 1
    if volts <= LOW_FRAC * vdd_v:
        return 0
    raise StageError(f"{what} settles at {volts:.3f} V: undefined "
                     f"(between {LOW_FRAC:.0%} and {HIGH_FRAC:.0%} of VDD={vdd_v} V)")


def settled_bit(end_v: float, before_v: float, vdd_v: float, what: str) -> int:
    """The bit at a sample; the sample GUARD_NS before must already read the same bit, else the
    output is still moving (both samples must be defined bits)."""
    bit = to_bit(end_v, vdd_v, what)
    if to_bit(before_v, vdd_v, f"{what} {GUARD_NS:g} ns before the sample") != bit:
        raise StageError(f"{what} is still moving at the sample")
    return bit


def toggle_walk(vec: Vector) -> list[Vector]:
    """The states one deck visits: vec (its DC operating point), then for each input low in vec
    that input raised and lowered again. Over the decks of all vectors every single-input
    toggle, rising and falling, is entered exactly once."""
    walk = [vec]
    for i in range(len(vec)):
        if not vec[i]:
            walk += [vec[:i] + (1,) + vec[i + 1:], vec]
    return walk


def _pwl(levels_v: list[float], segment_ns: float) -> str:
    """A source holding levels_v[k] from segment k on (each change an EDGE_NS ramp)."""
    pts = [(0.0, levels_v[0])]
    for k in range(1, len(levels_v)):
        if levels_v[k] != levels_v[k - 1]:
            pts += [(k * segment_ns, levels_v[k - 1]), (k * segment_ns + EDGE_NS, levels_v[k])]
    return "pwl(" + " ".join(f"{fmt(t)}n {fmt(v)}" for t, v in pts) + ")"


def settled_outputs(netlist: Path, subckt: str, ports, inputs, outputs, corner: str | Corner,
                    load_pf: float, run_dir: Path) -> dict[Vector, Vector]:
    """The settled output bits per input vector, with load_pf on each output. Every vector is
    read at its DC operating point and entered from each vector one input away (one deck per
    vector, toggle_walk): every output must move both ways, and every entry of a vector must
    give the same bits (a cell whose outputs depend on the previous vector is wrong)."""
    c = corner_of(corner)
    check_ports(ports, inputs, outputs)
    segment_ns = EDGE_NS + SETTLE_NS  # one state: its edges, then SETTLE_NS until the sample
    vectors = all_vectors(len(inputs))
    jobs = {}
    for vec in vectors:
        walk = toggle_walk(vec)
        levels = {p: _pwl([c.vdd_v if w[j] else 0.0 for w in walk], segment_ns)
                  for j, p in enumerate(inputs)}
        lines = deck_header(netlist, c, f"settled outputs {subckt} {vector_str(vec)} {c.name}")
        lines += dut_lines(subckt, ports, c) + input_sources(inputs, levels)
        lines += [f"CL{o} {o} 0 {fmt(load_pf)}p" for o in outputs]
        meas = []
        for k in range(len(walk)):
            t_ns = (k + 1) * segment_ns
            for j, o in enumerate(outputs):
                meas.append(f"meas tran s{k}o{j} find v({o}) at={fmt(t_ns)}n")
                # the earlier sample: the output must already be there (settled)
                meas.append(f"meas tran g{k}o{j} find v({o}) at={fmt(t_ns - GUARD_NS)}n")
        t_end = len(walk) * segment_ns
        lines += control_block(f"tran 2p {fmt(t_end + 0.05)}n 0 10p",
                               [(n, n) for n in _sample_names(len(walk), len(outputs))], meas)
        jobs[f"vec_{vector_str(vec)}_{c.name}"] = lines
    results = run_jobs(jobs, run_dir)
    dc: dict[Vector, Vector] = {}  # each vector's bits at its DC operating point
    entered: list[tuple[Vector, Vector, Vector]] = []  # (vector, entered from, bits)
    for vec in vectors:
        name = f"vec_{vector_str(vec)}_{c.name}"
        r = results[name]
        walk = toggle_walk(vec)
        need(r, _sample_names(len(walk), len(outputs)), Path(run_dir) / name)
        for k, state in enumerate(walk):
            where = (f"entered from {vector_str(walk[k - 1])}" if k else "at its DC operating point")
            bits = tuple(settled_bit(r[f"s{k}o{j}"], r[f"g{k}o{j}"], c.vdd_v,
                                     f"{subckt} output {o} at vector {vector_str(state)} {where} ({c.name})")
                         for j, o in enumerate(outputs))
            if k:
                entered.append((state, walk[k - 1], bits))
            else:
                dc[state] = bits
    # the first entry of each vector that disagrees with its DC operating point
    differ = {}
    for vec, prev, bits in entered:
        if bits != dc[vec] and vec not in differ:
            differ[vec] = (prev, bits)
    if differ:
        vec = min(differ)
        prev, bits = differ[vec]
        raise StageError(
            f"{subckt} ({c.name}) gives wrong outputs at vectors "
            f"{', '.join(vector_str(v) for v in sorted(differ))}: they depend on the previous vector "
            f"(at {vector_str(vec)}: {_bits_str(outputs, dc[vec])} at its DC operating point, "
            f"{_bits_str(outputs, bits)} entered from {vector_str(prev)})")
    return dc


def _sample_names(states: int, outputs: int) -> list[str]:
    """s<k>o<j>: output j at state k's sample; g<k>o<j>: GUARD_NS before it."""
    return [f"{s}{k}o{j}" for k in range(states) for j in range(outputs) for s in "sg"]


def _bits_str(outputs, bits: Vector) -> str:
    return ",".join(f"{o}={b}" for o, b in zip(outputs, bits))


def check_truth(got: dict[Vector, Vector], want: dict[Vector, Vector], what: str) -> None:
    """Raise naming every vector where `got` (settled outputs) differs from `want`."""
    bad = [v for v in want if got.get(v) != want[v]] + [v for v in got if v not in want]
    if bad:
        raise StageError(f"{what} gives wrong outputs at vectors "
                         f"{', '.join(vector_str(v) for v in bad)}")


def verilog_outputs(verilog_path: Path, module: str, inputs, outputs, run_dir: Path) -> dict[Vector, Vector]:
    """Run a Verilog model with Icarus over every input vector; return its outputs as bits.
    An x or z output is an error (the model must be fully specified)."""
    run_dir = Path(run_dir)
    verilog_path = Path(verilog_path).resolve()
    if not verilog_path.is_file():
        raise StageError(f"Verilog model {verilog_path} does not exist")
    vecs = all_vectors(len(inputs))
    tb = ["`timescale 1ns/1ps", "module snippass_tb;"]
    tb += [f"  reg {p};" for p in inputs] + [f"  wire {o};" for o in outputs]
    conns = ", ".join(f".{p}({p})" for p in list(inputs) + list(outputs))
    tb += [f"  {module} dut ({conns});", "  initial begin"]
    for vec in vecs:
        tb += ["    " + " ".join(f"{p} = 1'b{b};" for p, b in zip(inputs, vec)), "    #1;"]
        fmt_s = " ".join(["%b"] * len(outputs))
        tb.append(f'    $display("VEC {vector_str(vec)} {fmt_s}", {", ".join(outputs)});')
    tb += ["    $finish;", "  end", "endmodule"]
    (run_dir / "tb.v").write_text("\n".join(tb) + "\n")
    comp = subprocess.run([kit.tool("iverilog"), "-g2005", "-o", "tb.vvp", "tb.v", str(verilog_path)],
                          cwd=run_dir, capture_output=True, text=True)
    if comp.returncode != 0:
        raise StageError(f"iverilog failed on {verilog_path.name}: {comp.stderr.strip().splitlines()[:1]}")
    sim = subprocess.run([kit.tool("vvp"), "-n", "tb.vvp"], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "vvp.out").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise StageError(f"vvp failed on {verilog_path.name} (exit {sim.returncode})")
    out: dict[Vector, Vector] = {}
    for line in sim.stdout.splitlines():
        parts = line.split()
        if len(parts) == 2 + len(outputs) and parts[0] == "VEC":
            vec = tuple(int(ch) for ch in parts[1])
            if any(b not in ("0", "1") for b in parts[2:]):
                raise StageError(f"Verilog model {module} gives {parts[2:]} at vector {parts[1]}")
            out[vec] = tuple(int(b) for b in parts[2:])
    if set(out) != set(vecs):
        raise StageError(f"Verilog model {module} did not report every vector (see vvp.out)")
    return out
