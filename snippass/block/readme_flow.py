"""The README's how-to tried as a new user would: a small behavioural design through
OpenROAD-flow-scripts (ihp-sg13g2) with only what the README's "Use it in your design" block names.

Nothing is instantiated by hand and nothing steers the flow beyond that block: synthesis alone
decides whether our cells are used, and pin access, routing and the final GDS must accept them.
The block's exports are read from the README itself, so this run follows the README when it
changes; a README without the block, or with a line the reader does not understand, stops it.

Everything is written into one run folder (build/block/readme_flow/); the flow runs with
WORK_HOME = <run>/flow, so nothing is written into $FLOW_HOME.
"""
from __future__ import annotations

import json
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..errors import SpecError, StageError
from ..fileio import write_text
from ..verify import sim
from .flow import PLATFORM, count_masters, flow_home
from .parity import parity_sdc

README = kit.REPO / "README.md"
HOWTO_HEADING = "Use it in your design"
CHECKOUT_VAR = "SNIPPASS"  # the README's name for "paths to this checkout"
RUN_NAME = "readme_flow"
DESIGN = "readme_mix"
WIDTH = 8
SEED = 42
DIE_UM = 140
MARGIN_UM = 20  # core 100 um, 20 um inside the die (a 50 um core fails in the platform PDN)
PLACE_DENSITY = "0.35"
PERIOD_NS = 4.0
IO_DELAY_NS = 0.5
# Every ORFS design sets these; nothing else may join the README's variables in the config.
DESIGN_VARS = ("DESIGN_NAME", "PLATFORM", "VERILOG_FILES", "SDC_FILE", "DIE_AREA", "CORE_AREA",
               "PLACE_DENSITY", "OR_SEED", "NUM_CORES")
ROUTE_DRC_KEY = "detailedroute__route__drc_errors"

_EXPORT = re.compile(r"^export\s+([A-Za-z_]\w*)\s*=\s*(.*)$")


@dataclass(frozen=True)
class ReadmeFlowResult:
    design: str
    exit_status: int
    run_dir: Path
    config: Path
    gds: Path  # 6_final.gds (may be missing when the flow failed)
    netlist: Path  # 6_final.v
    cell_counts: dict[str, int]  # instances per master in 6_final.v ({} when it is missing)
    error_lines: tuple[str, ...]  # every `[ERROR` line of the flow's logs, `<log>: <line>`
    route_drc_errors: int | None  # detailed-route DRC violations; None: no figure was found
    route_drc_source: str  # where that figure was read, or why none was
    cores: int
    seconds: float

    def problems(self, cells: tuple[str, ...] | list[str]) -> list[str]:
        """Why the run falls short of the README's promise; empty is good. A figure that could
        not be read is a problem, never a zero."""
        out = []
        if self.exit_status != 0:
            out.append(f"flow exit status {self.exit_status} (see {self.run_dir / 'flow.log'})")
        if not self.gds.is_file():
            out.append(f"no {self.gds.name}: {self.gds}")
        out += [f"flow error: {line}" for line in self.error_lines]
        if not self.netlist.is_file():
            out.append(f"no {self.netlist.name}: {self.netlist}")
        out += [f"{c}: no instance in {self.netlist.name}" for c in cells if self.cell_counts.get(c, 0) == 0]
        if self.route_drc_errors is None:
            out.append(f"no detailed-route DRC count: {self.route_drc_source}")
        elif self.route_drc_errors != 0:
            out.append(f"detailed route: {self.route_drc_errors} DRC violations ({self.route_drc_source})")
        return out

    def summary(self, cells: tuple[str, ...] | list[str]) -> str:
        ours = ", ".join(f"{c}:{self.cell_counts.get(c, 0)}" for c in cells)
        drc = "?" if self.route_drc_errors is None else str(self.route_drc_errors)
        return (f"readme flow {self.design}: exit {self.exit_status}, {len(self.error_lines)} [ERROR lines, "
                f"route DRC {drc}, {sum(self.cell_counts.values())} instances ({ours}); "
                f"{self.cores} cores, {self.seconds:.0f} s")


# --- the README's how-to ------------------------------------------------------------------

def howto_block(text: str) -> str:
    """The first code block of the README's "Use it in your design" section."""
    m = re.search(rf"^## {re.escape(HOWTO_HEADING)}\b.*?$(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not m:
        raise SpecError(f"README has no section '## {HOWTO_HEADING}'")
    code = re.search(r"^```[\w-]*\n(.*?)^```", m.group(1), re.M | re.S)
    if not code:
        raise SpecError(f"README section '{HOWTO_HEADING}' has no code block")
    return code.group(1)


def howto_exports(text: str) -> dict[str, str]:
    """NAME -> value of every `export NAME = value` line of the how-to block, as written.

    Blank lines and comment lines are passed over; a trailing `# ...` ends a value (as in make).
    Any other line, a name set twice or a block with no export stops with one line naming it:
    what is not understood is not quietly left out of the user's config."""
    exports: dict[str, str] = {}
    for n, line in enumerate(howto_block(text).splitlines(), 1):
        bare = line.split("#", 1)[0].strip()
        if not bare:
            continue
        m = _EXPORT.match(bare)
        if not m or m.group(2).endswith("\\"):
            raise SpecError(f"README how-to line {n} is not `export NAME = value`: {line.strip()!r}")
        name, value = m.group(1), m.group(2).strip()
        if name in exports:
            raise SpecError(f"README how-to sets {name} twice")
        exports[name] = value
    if not exports:
        raise SpecError(f"README section '{HOWTO_HEADING}' code block exports nothing")
    return exports


def resolve_checkout(exports: dict[str, str], *, repo: Path | None = None,
                     build: Path | None = None) -> dict[str, str]:
    """The exports with $(SNIPPASS) made this checkout: `$(SNIPPASS)/build/...` is the build
    folder (kit.BUILD, which SNIPPASS_BUILD may move; the README's build/ is where `make` writes),
    any other `$(SNIPPASS)/...` is the checkout (kit.REPO). Every path so named must exist (the
    README says to run `make` first); any other `$(...)` or `${...}` is not something a user of
    this checkout could fill in, so it stops."""
    repo = Path(repo if repo is not None else kit.REPO).resolve()
    build = Path(build if build is not None else kit.BUILD).resolve()
    prefix = f"$({CHECKOUT_VAR})/"
    out: dict[str, str] = {}
    for name, value in exports.items():
        words = []
        for word in value.split():
            if word.startswith(prefix + "build/"):
                word = str(build / word[len(prefix + "build/"):])
                path = Path(word)
            elif word.startswith(prefix):
                word = str(repo / word[len(prefix):])
                path = Path(word)
            else:
                path = None
            if "$(" in word or "${" in word:
                raise SpecError(f"README how-to {name}: '{word}' names a variable other than $({CHECKOUT_VAR})/")
            if path is not None and not path.is_file():
                raise StageError(f"README how-to {name}: {path} does not exist (the README says run `make` first)")
            words.append(word)
        out[name] = " ".join(words)
    return out


# --- generated design and config ----------------------------------------------------------

def readme_verilog(*, design: str = DESIGN, width: int = WIDTH) -> str:
    """Registered inputs a, b, c, s -> x = a ^ b, y = a ~^ c (xnor), m = s ? b : a (a 2:1
    mux per bit), eq = (b == c) -> registered outputs. Plain behavioural Verilog: no cell named,
    so synthesis picks every gate."""
    if not design.isidentifier():
        raise SpecError(f"readme flow: '{design}' is not a plain Verilog identifier")
    if width < 2:
        raise SpecError(f"readme flow: width must be at least 2, got {width}")
    msb = width - 1
    return "\n".join([
        f"module {design} (clk, a, b, c, s, x, y, m, eq);",
        "  input clk;",
        f"  input [{msb}:0] a, b, c, s;",
        f"  output reg [{msb}:0] x, y, m;",
        "  output reg eq;",
        f"  reg [{msb}:0] a_q, b_q, c_q, s_q;",
        "  always @(posedge clk) begin",
        "    a_q <= a;",
        "    b_q <= b;",
        "    c_q <= c;",
        "    s_q <= s;",
        "  end",
        "  always @(posedge clk) begin",
        "    x <= a_q ^ b_q;",
        "    y <= a_q ~^ c_q;",
        "    m <= (s_q & b_q) | (~s_q & a_q);",
        "    eq <= b_q == c_q;",
        "  end",
        "endmodule",
        "",
    ])


def design_vars(*, design: str, verilog: Path, sdc: Path, cores: int) -> dict[str, str]:
    """The ordinary variables every ORFS design sets, nothing more."""
    hi = DIE_UM - MARGIN_UM
    return {"DESIGN_NAME": design, "PLATFORM": PLATFORM, "VERILOG_FILES": str(verilog),
            "SDC_FILE": str(sdc), "DIE_AREA": f"0 0 {DIE_UM} {DIE_UM}",
            "CORE_AREA": f"{MARGIN_UM} {MARGIN_UM} {hi} {hi}", "PLACE_DENSITY": PLACE_DENSITY,
            "OR_SEED": str(SEED), "NUM_CORES": str(cores)}


def config_text(readme: dict[str, str], design: dict[str, str]) -> str:
    """config.mk: the README's exports as the README orders them, then the design's. Only the
    README's names and DESIGN_VARS are allowed; a README name that is also a design variable
    keeps the README's value (the user follows the README)."""
    extra = sorted(set(design) - set(DESIGN_VARS))
    if extra:
        raise SpecError(f"readme flow config: {extra} are neither the README's nor design variables")
    missing = sorted(set(DESIGN_VARS) - set(design))
    if missing:
        raise SpecError(f"readme flow config: design variables {missing} missing")
    lines = ["# Generated by snippass.block.readme_flow: the README's how-to, then the design.", ""]
    lines += [f"export {k} = {v}" for k, v in readme.items()]
    lines += [""] + [f"export {k} = {v}" for k, v in design.items() if k not in readme]
    return "\n".join(lines) + "\n"


# --- the flow's verdict ---------------------------------------------------------------------

def error_lines(run_dir: Path, log_dir: Path) -> tuple[str, ...]:
    """Every line with `[ERROR` in the make output (flow.log) and every stage log, once each,
    as `<log>: <line>`."""
    logs = [run_dir / "flow.log", *sorted(log_dir.rglob("*.log"))]
    seen: dict[str, str] = {}
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            if "[ERROR" in line and line.strip() not in seen:
                seen[line.strip()] = f"{log.name}: {line.strip()}"
    return tuple(seen.values())


def route_drc_errors(log_dir: Path) -> tuple[int | None, str]:
    """Detailed-route DRC violations from the route stage's metrics JSON (5_2_route.json), and
    where they were read; (None, why) when the file or the key is missing."""
    path = log_dir / "5_2_route.json"
    if not path.is_file():
        return None, f"{path} missing"
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        return None, f"{path} unreadable: {e}"
    if ROUTE_DRC_KEY not in data:
        return None, f"{path} has no {ROUTE_DRC_KEY}"
    return int(data[ROUTE_DRC_KEY]), f"{path.name} {ROUTE_DRC_KEY}"


def run_readme_flow(*, readme: Path = README, run_dir: Path | None = None,
                    cores: int | None = None) -> ReadmeFlowResult:
    """The README's how-to on a small XOR/XNOR/MUX/compare design, through ORFS to `finish`
    (6_final.gds). The result holds what the flow left; `problems()` judges it."""
    exports = resolve_checkout(howto_exports(Path(readme).read_text()))
    slots = sim.cpu_slots()
    cores = slots if cores is None else cores
    if not 1 <= cores <= slots:
        raise SpecError(f"readme flow: cores must be 1..{slots} (the CPU affinity), got {cores}")
    home = flow_home()
    run_dir = Path(run_dir) if run_dir is not None else kit.run_dir("block", RUN_NAME)
    run_dir.mkdir(parents=True, exist_ok=True)
    run_dir = run_dir.resolve()

    verilog = write_text(run_dir / f"{DESIGN}.v", readme_verilog())
    sdc = write_text(run_dir / f"{DESIGN}.sdc", parity_sdc(period_ns=PERIOD_NS, io_delay_ns=IO_DELAY_NS))
    config = write_text(run_dir / "config.mk",
                        config_text(exports, design_vars(design=DESIGN, verilog=verilog, sdc=sdc, cores=cores)))

    work = run_dir / "flow"
    work.mkdir(exist_ok=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    log_dir = work / "logs" / PLATFORM / DESIGN / "base"
    make = [kit.tool("make"), "-f", str(home / "Makefile"), f"DESIGN_CONFIG={config}",
            f"FLOW_HOME={home}", f"WORK_HOME={work}", "finish"]
    t0 = time.monotonic()
    with open(run_dir / "flow.log", "w") as log:
        proc = subprocess.run(make, cwd=work, env=kit.tool_env(), stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - t0

    netlist = results / "6_final.v"
    drc, drc_source = route_drc_errors(log_dir)
    return ReadmeFlowResult(design=DESIGN, exit_status=proc.returncode, run_dir=run_dir, config=config,
                            gds=results / "6_final.gds", netlist=netlist,
                            cell_counts=count_masters(netlist) if netlist.is_file() else {},
                            error_lines=error_lines(run_dir, log_dir), route_drc_errors=drc,
                            route_drc_source=drc_source, cores=cores, seconds=seconds)
