"""Run the parity block through OpenROAD-flow-scripts (ihp-sg13g2) and sign it off.

Everything the flow needs is generated into the run folder (config.mk, Verilog, SDC, master
CDL); the flow runs with WORK_HOME = <run>/flow, so nothing is written into $FLOW_HOME.
Sign-off: kit DRC (no density) on 6_final.gds, kit LVS (deep) against 6_final.cdl plus the
CDL of every master used, and a count of tree-cell instances in the final netlist.
"""
from __future__ import annotations

import json
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .. import kit
from ..errors import NoKitError, SpecError, StageError
from ..fileio import write_text
from ..logic.spec import declared_pins, load_spec
from ..verify import sim
from ..verify.drc import DrcResult, run_drc
from ..verify.lvs import LvsResult, run_lvs
from .parity import Xor2Pins, parity_sdc, parity_verilog

HERE = Path(__file__).resolve().parent
PLATFORM = "ihp-sg13g2"
DESIGN = "parity16"
N_INPUTS = 16
SEED = 42
DIE_UM = 140
MARGIN_UM = 20  # core 100 um, 20 um inside the die (smallest that the platform PDN accepts)
PERIOD_NS = 4.0
IO_DELAY_NS = 0.5
MIN_SLACK_NS = 0.0  # sign-off: worst setup and hold slack at typ at least this (equal passes)


@dataclass(frozen=True)
class BlockResult:
    design: str
    cell: str
    cell_counts: dict[str, int]  # instance count per cell master in the final netlist
    drc: DrcResult
    lvs: LvsResult
    core_area_um2: float  # placeable core (rows), from the flow's final report
    cell_area_um2: float  # total standard-cell area placed
    setup_ws_ns: float  # worst setup slack at the typical corner
    hold_ws_ns: float
    run_dir: Path
    gds: Path
    cdl: Path
    netlist: Path
    seconds: dict[str, float] = field(default_factory=dict)  # wall time per step

    @property
    def tree_count(self) -> int:
        return self.cell_counts.get(self.cell, 0)

    def problems(self, expected_counts: dict[str, int]) -> list[str]:
        """Why the placed block is off: a master whose instance count is not the expected one
        (0: must be absent), or a worst setup or hold slack below MIN_SLACK_NS. Empty is good."""
        out = [f"{m}: {self.cell_counts.get(m, 0)} instances, expected {n}"
               for m, n in sorted(expected_counts.items()) if self.cell_counts.get(m, 0) != n]
        for kind, slack_ns in (("setup", self.setup_ws_ns), ("hold", self.hold_ws_ns)):
            if slack_ns < MIN_SLACK_NS:
                out.append(f"{kind} worst slack {slack_ns:.6f} ns below {MIN_SLACK_NS} ns")
        return out

    def summary(self) -> str:
        counts = ", ".join(f"{k}:{v}" for k, v in sorted(self.cell_counts.items()))
        times = ", ".join(f"{k} {v:.0f}s" for k, v in self.seconds.items())
        return (f"block {self.design} ({self.cell} x{self.tree_count}): {self.drc.summary()}; "
                f"{self.lvs.summary()}; core {self.core_area_um2:.0f} um2, cells {self.cell_area_um2:.0f} um2, "
                f"setup ws {self.setup_ws_ns:.3f} ns, hold ws {self.hold_ws_ns:.3f} ns; masters {counts}; {times}")


def flow_home() -> Path:
    """$FLOW_HOME: OpenROAD-flow-scripts' Makefile and the platform folder."""
    home = kit.flow_file("Makefile", "for the block flow").parent
    if not (home / "platforms" / PLATFORM).is_dir():
        raise NoKitError(f"FLOW_HOME has no platform {PLATFORM}")
    return home


def count_masters(netlist_v: Path) -> dict[str, int]:
    """Instances per master in the flow's final Verilog (`master inst (` lines)."""
    counts: dict[str, int] = {}
    body = netlist_v.read_text()
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", body, re.M):
        master = m.group(1)
        if master in ("module", "input", "output", "inout", "wire", "reg", "assign"):
            continue
        counts[master] = counts.get(master, 0) + 1
    return dict(sorted(counts.items()))


def _final_metrics(report_json: Path) -> dict[str, float]:
    keys = ("finish__design__core__area",
            "finish__design__instance__area__stdcell", "finish__timing__setup__ws",
            "finish__timing__hold__ws")
    if not report_json.is_file():
        raise StageError(f"block: flow wrote no {report_json}")
    data = json.loads(report_json.read_text())
    missing = [k for k in keys if k not in data]
    if missing:
        raise StageError(f"block: {report_json} lacks {missing}")
    return {k: float(data[k]) for k in keys}


def _check_inputs(cell: str, lef: Path | None, gds: Path | None, libs: dict[str, Path] | None,
                  cdl: Path | None) -> None:
    ours = [lef, gds, libs, cdl]
    if cell.startswith("sg13g2_"):
        if any(x is not None for x in ours):
            raise SpecError(f"block: kit cell {cell} takes no lef/gds/libs/cdl")
        return
    if any(x is None for x in ours):
        raise SpecError(f"block: cell {cell} needs lef, gds, libs and cdl")
    for p in (lef, gds, cdl, *libs.values()):
        if not Path(p).is_file():
            raise StageError(f"block: input file missing: {p}")
    bad = sorted(set(libs) - set(sim.CORNERS))
    if bad or "typ" not in libs:
        raise SpecError(f"block: libs corners must include 'typ' and be among {tuple(sim.CORNERS)}, got {sorted(libs)}")


def run_block(*, lef: Path | None = None, gds: Path | None = None, libs: dict[str, Path] | None = None,
              cdl: Path | None = None, run_dir: Path | None = None,
              cell: str = "leap_xor2_1") -> BlockResult:
    """Parity-16 tree of `cell` through ORFS, then DRC, deep LVS and an instance count.

    A kit cell (name starting sg13g2_) is run with lef/gds/libs/cdl left None.
    """
    _check_inputs(cell, lef, gds, libs, cdl)
    home = flow_home()
    kit_cdl = kit.stdcell_cdl()
    run_dir = Path(run_dir) if run_dir is not None else kit.run_dir("block", DESIGN)
    run_dir.mkdir(parents=True, exist_ok=True)
    run_dir = run_dir.resolve()
    cores = sim.cpu_slots()
    seconds: dict[str, float] = {}

    # --- generated inputs -------------------------------------------------------------
    verilog = write_text(run_dir / f"{DESIGN}.v", parity_verilog(design=DESIGN, cell=cell, pins=Xor2Pins(),
                                                            n_inputs=N_INPUTS))
    sdc = write_text(run_dir / f"{DESIGN}.sdc", parity_sdc(period_ns=PERIOD_NS, io_delay_ns=IO_DELAY_NS))
    kit_blocks = kit.cdl_subckts(kit_cdl.read_text())
    our_blocks = kit.cdl_subckts(Path(cdl).read_text()) if cdl else {}
    if cdl and cell not in our_blocks:
        raise SpecError(f"block: {cdl} has no .SUBCKT {cell}")
    clash = sorted(set(kit_blocks) & set(our_blocks))
    if clash:
        raise SpecError(f"block: our CDL redefines kit cells {clash}")
    masters = {**kit_blocks, **our_blocks}
    masters_cdl = write_text(run_dir / "masters.cdl", "".join(masters[k] for k in sorted(masters)))
    libs = libs or {}
    fields = dict(
        design=DESIGN, verilog=verilog, sdc=sdc, die_um=DIE_UM, margin_um=MARGIN_UM,
        core_hi_um=DIE_UM - MARGIN_UM, place_density="0.35",
        lefs=Path(lef).resolve() if lef else "", gds=Path(gds).resolve() if gds else "",
        typ_libs=Path(libs["typ"]).resolve() if "typ" in libs else "",
        slow_libs=Path(libs["slow"]).resolve() if "slow" in libs else "",
        fast_libs=Path(libs["fast"]).resolve() if "fast" in libs else "",
        masters_cdl=masters_cdl, dont_touch_tcl=HERE / "dont_touch.tcl", seed=SEED, num_cores=cores)
    config = write_text(run_dir / "config.mk", Template((HERE / "config.mk.in").read_text()).substitute(fields))

    # --- the flow ---------------------------------------------------------------------
    work = run_dir / "flow"
    work.mkdir(exist_ok=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    final_gds, final_cdl, final_v = results / "6_final.gds", results / "6_final.cdl", results / "6_final.v"
    make = [kit.tool("make"), "-f", str(home / "Makefile"), f"DESIGN_CONFIG={config}",
            f"FLOW_HOME={home}", f"WORK_HOME={work}"]
    t0 = time.monotonic()
    with open(run_dir / "flow.log", "w") as log:
        proc = subprocess.run([*make, "finish", str(final_cdl)], cwd=work, env=kit.tool_env(),
                              stdout=log, stderr=subprocess.STDOUT)
    seconds["flow"] = time.monotonic() - t0
    if proc.returncode != 0 or not (final_gds.is_file() and final_cdl.is_file() and final_v.is_file()):
        raise StageError(f"block: ORFS failed (exit {proc.returncode}); see {run_dir}/flow.log")

    cell_counts = count_masters(final_v)

    # --- LVS netlist: the flow's CDL + the masters it uses -----------------------------
    used = [m for m in cell_counts if m in masters]
    lvs_cdl = write_text(run_dir / f"{DESIGN}_lvs.cdl",
                     final_cdl.read_text() + "\n" + "".join(masters[m] for m in sorted(used)))

    # DRC and LVS read the same GDS into separate run folders: run them side by side
    # (LVS is one thread; DRC splits its deck over the remaining cores).
    def timed(name, fn, *args, **kw):
        t0 = time.monotonic()
        out = fn(*args, **kw)
        seconds[name] = time.monotonic() - t0
        return out

    drc_parts = max(1, cores - 1)
    with ThreadPoolExecutor(max_workers=2) as pool:
        drc_job = pool.submit(timed, "drc", run_drc, final_gds, DESIGN, run_dir / "drc", cores=drc_parts)
        # our cells' .SUBCKT lines are what OpenROAD's write_cdl read the instances' pin order from
        declared = {m: declared_pins(load_spec(m)) for m in used if m in our_blocks}
        lvs_job = pool.submit(timed, "lvs", run_lvs, final_gds, lvs_cdl, DESIGN, run_dir / "lvs",
                              declared=declared, deep=True)
        drc, lvs = drc_job.result(), lvs_job.result()

    metrics = _final_metrics(work / "logs" / PLATFORM / DESIGN / "base" / "6_report.json")
    return BlockResult(design=DESIGN, cell=cell, cell_counts=cell_counts, drc=drc, lvs=lvs,
                       core_area_um2=metrics["finish__design__core__area"],
                       cell_area_um2=metrics["finish__design__instance__area__stdcell"],
                       setup_ws_ns=metrics["finish__timing__setup__ws"],
                       hold_ws_ns=metrics["finish__timing__hold__ws"],
                       run_dir=run_dir, gds=final_gds, cdl=lvs_cdl, netlist=final_v, seconds=seconds)
