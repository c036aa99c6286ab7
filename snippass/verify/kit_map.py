"""The kit cells a function takes when Yosys/abc maps it to the kit's standard cells, as a SPICE
subcircuit for our benches (so its leakage per vector is measured on the kit's own netlist).

The abc call follows OpenROAD-flow-scripts' synthesis for the ihp-sg13g2 platform
($FLOW_HOME/scripts/synth_preamble.tcl and synth.tcl), read from $FLOW_HOME at run time:
`abc -script $FLOW_HOME/scripts/abc_speed.script` (ABC_AREA defaults to 0, so the speed
script), `-dont_use` for each of the platform's DONT_USE_CELLS, and `-constr` with the
platform's ABC_DRIVER_CELL and ABC_LOAD_IN_FF; around it the same steps as synth.tcl
(setundef -zero; splitnets; opt_clean -purge; hilomap with the platform's tie cells; insbuf
with its MIN_BUF_CELL_AND_PORTS, so an output equal to an input becomes a buffer as in the
flow; check -assert -mapped). Differences, and why:
- No `-D`: ORFS passes `-D <ps>` only from a clock period in the design's SDC; one
  combinational function has no clock, so the flow would not pass it either.
- The Liberty is the kit's typ file (kit.stdcell_lib, revision 0.1.4), not the platform's
  bundled copy (0.1.3); on leap_fa_1, leap_xor2_1, leap_maj3_1 and leap_fg_1 both give the
  same cells.
- The design is read with plain read_verilog and synthesised with one `synth -flatten`
  instead of the flow's canonicalize step and two-part synth with `-extra-map
  lcu_kogge_stone.v`: that map only rewrites carry-lookahead cells from `+`, which the
  bitwise expressions written here never contain.

The script matters: abc's default one (plain `abc -liberty`) maps three of those four differently
(e.g. the full adder to 6 cells instead of 5).

Yosys runs with YOSYS_MAX_THREADS=1 in kit.tool_env (TMPDIR=/tmp and a set TERM, as the flow);
no time limit (abc ends on its own on these few-input functions).
"""
from __future__ import annotations

import re
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..errors import NoKitError, StageError
from ..fileio import write_text
from ..logic.spec import CellSpec, declared_pins, function_expr
from . import sim

PLATFORM = "ihp-sg13g2"
RAILS = ("VDD", "VSS")
WHY = "for its synthesis settings"


@dataclass(frozen=True)
class KitMapping:
    subckt: str                         # kit_<spec name>
    spice: Path                         # defines the subckt and .includes the kit's netlist
    ports: tuple[str, ...]              # outputs, inputs, VDD, VSS (as our cells)
    cells: tuple[tuple[str, int], ...]  # kit master -> instance count, sorted by master

    @property
    def summary(self) -> str:
        return cells_summary(self.cells)


def cells_summary(cells) -> str:
    """e.g. 'sg13g2_nor2_1 x2 + sg13g2_xnor2_1 x2'."""
    return " + ".join(f"{master} x{n}" for master, n in cells) or "no cells"


# ---------------------------------------------------------------- what the flow reads

@dataclass(frozen=True)
class FlowSettings:
    abc_script: Path
    dont_use: tuple[str, ...]
    driver_cell: str
    load_ff: str
    tiehi: tuple[str, str]          # cell, port
    tielo: tuple[str, str]
    min_buf: tuple[str, str, str]   # cell, input port, output port


def _make_var(text: str, name: str, where: Path) -> list[str]:
    """Words of one make variable as the platform's config.mk sets it (=, :=, ?=, +=)."""
    joined = re.sub(r"\\\n", " ", text)
    words: list[str] | None = None
    pattern = re.compile(r"^\s*(?:export\s+)?" + re.escape(name) + r"\s*(\+=|\?=|:=|=)(.*)$", re.M)
    for m in pattern.finditer(joined):
        op, value = m.group(1), m.group(2).split("#", 1)[0].split()
        if "$" in " ".join(value):
            raise NoKitError(f"{where}: {name} uses a make expansion this reader does not follow")
        if op == "+=":
            words = (words or []) + value
        elif op != "?=" or words is None:
            words = value
    if not words:
        raise NoKitError(f"{where}: {name} is not set")
    return words


def flow_settings() -> FlowSettings:
    config = kit.flow_file(f"platforms/{PLATFORM}/config.mk", WHY)
    text = config.read_text()

    def words(name: str, count: int | None = None) -> list[str]:
        w = _make_var(text, name, config)
        if count is not None and len(w) != count:
            raise NoKitError(f"{config}: {name} should have {count} word(s), has {w}")
        return w

    return FlowSettings(
        abc_script=kit.flow_file("scripts/abc_speed.script", WHY),
        dont_use=tuple(words("DONT_USE_CELLS")),
        driver_cell=words("ABC_DRIVER_CELL", 1)[0],
        load_ff=words("ABC_LOAD_IN_FF", 1)[0],
        tiehi=tuple(words("TIEHI_CELL_AND_PORT", 2)),
        tielo=tuple(words("TIELO_CELL_AND_PORT", 2)),
        min_buf=tuple(words("MIN_BUF_CELL_AND_PORTS", 3)),
    )


# ---------------------------------------------------------------- Yosys

def function_verilog(spec: CellSpec) -> str:
    ports = list(spec.inputs) + list(spec.outputs)
    lines = [f"// {spec.name}: one assign per output, from the spec's truth table",
             f"module {spec.name}({', '.join(ports)});"]
    lines += [f"  input {p};" for p in spec.inputs]
    lines += [f"  output {p};" for p in spec.outputs]
    lines += [f"  assign {o} = {function_expr(spec, o, 'verilog')};" for o in spec.outputs]
    return "\n".join(lines + ["endmodule"]) + "\n"


def yosys_script(spec: CellSpec, flow: FlowSettings, liberty: Path) -> str:
    dont_use = " ".join(f"-dont_use {c}" for c in flow.dont_use)
    return "\n".join([
        f"read_liberty -lib {liberty}",  # kit cells as blackboxes, so check -mapped knows them
        "read_verilog -sv func.v",
        f"hierarchy -check -top {spec.name}",
        f"synth -flatten -top {spec.name}",
        "opt -purge",
        "setundef -zero",
        f"abc -script {flow.abc_script} -liberty {liberty} {dont_use} -constr abc.constr",
        "splitnets",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {' '.join(flow.tiehi)} -locell {' '.join(flow.tielo)}",
        f"insbuf -buf {' '.join(flow.min_buf)}",
        "check -assert -mapped",
        f"tee -o stat.txt stat -liberty {liberty}",
        "write_verilog -noattr -noexpr -nohex -nodec mapped.v",
    ]) + "\n"


def _run_yosys(spec: CellSpec, run_dir: Path) -> str:
    """Map the spec in run_dir; return the text of mapped.v."""
    flow = flow_settings()
    liberty = kit.stdcell_lib(sim.corner_of("typ").liberty_name)
    (run_dir / "func.v").write_text(function_verilog(spec))
    (run_dir / "abc.constr").write_text(f"set_driving_cell {flow.driver_cell}\n"
                                        f"set_load {flow.load_ff}\n")
    (run_dir / "synth.ys").write_text(yosys_script(spec, flow, liberty))
    mapped, log = run_dir / "mapped.v", run_dir / "yosys.log"
    mapped.unlink(missing_ok=True)
    with open(log, "w") as out:
        proc = subprocess.run([kit.tool("yosys"), "-s", "synth.ys"], cwd=run_dir,
                              env=dict(kit.tool_env(), YOSYS_MAX_THREADS="1"),
                              stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT)
    if proc.returncode != 0 or not mapped.is_file():
        errors = [ln.strip() for ln in log.read_text(errors="replace").splitlines()
                  if "ERROR:" in ln]
        why = f": {errors[0]}" if errors else ""
        raise StageError(f"{spec.name}: Yosys failed (exit {proc.returncode}){why}; see {log}")
    return mapped.read_text()


# ---------------------------------------------------------------- mapped netlist -> SPICE

_NET = r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)"
_CONST = r"1'b[01]"
_CONST_NET = {"1'b0": "VSS", "1'b1": "VDD"}
_PIN = re.compile(r"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*(" + _NET + "|" + _CONST + r")?\s*\)")


@dataclass(frozen=True)
class Instance:
    name: str                 # Yosys instance name
    master: str               # kit cell
    pins: dict[str, str]      # kit pin -> Verilog net (or 1'b0 / 1'b1)


Assign = tuple[str, str]  # assign lhs = rhs
Cells = tuple[tuple[str, int], ...]


def parse_mapped(text: str, spec: CellSpec, where: Path) -> tuple[list[Instance], list[Assign]]:
    """Instances and `assign lhs = rhs` pairs of Yosys's structural Verilog of one module."""
    def bad(problem: str) -> StageError:
        return StageError(f"{spec.name}: cannot read mapped netlist {where}: {problem}")

    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    m = re.fullmatch(r"\s*module\s+(\S+?)\s*\((.*?)\)\s*;(.*)endmodule\s*", text, flags=re.S)
    if not m:
        raise bad("not one module")
    if m.group(1) != spec.name:
        raise bad(f"module is {m.group(1)!r}, not {spec.name!r}")
    header = [p.strip() for p in m.group(2).split(",")]
    if header != list(spec.inputs) + list(spec.outputs):
        raise bad(f"ports {header} are not {list(spec.inputs) + list(spec.outputs)}")
    declared: dict[str, set[str]] = {"input": set(), "output": set(), "wire": set()}
    instances, assigns = [], []
    for stmt in (s.strip() for s in m.group(3).split(";")):
        if not stmt:
            continue
        d = re.fullmatch(r"(input|output|wire)\s+(" + _NET + ")", stmt)
        a = re.fullmatch(r"assign\s+(" + _NET + r")\s*=\s*(" + _NET + "|" + _CONST + ")", stmt)
        c = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s+(" + _NET + r")\s*\((.*)\)", stmt, flags=re.S)
        if d:
            declared[d.group(1)].add(d.group(2))
        elif a:
            assigns.append((a.group(1), a.group(2)))
        elif c:
            found = _PIN.findall(c.group(3))
            pins = dict(found)
            if _PIN.sub("", c.group(3)).replace(",", "").strip() or len(pins) != len(found):
                raise bad(f"instance {c.group(2)} has connections that are not .PIN(net) once each")
            if "" in pins.values():
                raise bad(f"instance {c.group(2)} leaves pin(s) "
                          f"{', '.join(p for p, n in found if not n)} unconnected")
            instances.append(Instance(c.group(2), c.group(1), pins))
        else:
            raise bad(f"statement {' '.join(stmt.split())[:60]!r}")
    if declared["input"] != set(spec.inputs) or declared["output"] != set(spec.outputs):
        raise bad("input/output declarations differ from the spec's pins")
    known = declared["wire"] | declared["input"] | declared["output"] | set(_CONST_NET)
    used = [n for i in instances for n in i.pins.values()] + [n for a in assigns for n in a]
    undeclared = sorted(set(used) - known)
    if undeclared:
        raise bad(f"undeclared net(s) {', '.join(undeclared)}")
    if not instances and not assigns:
        raise bad("no cells")
    return instances, assigns


def _natural(name: str) -> list:
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name)]


def spice_text(spec: CellSpec, subckt: str, ports: tuple[str, ...], instances: list[Instance],
               assigns: list[Assign], where: Path) -> tuple[str, Cells]:
    """The subckt; instances sorted by (master, Yosys name), internal nets renamed n1, n2, ...
    in order of first use, so the text depends only on the mapping."""
    taken = {p.lower() for p in ports}  # ngspice folds case
    names: dict[str, str] = {p: p for p in ports if p not in RAILS}
    names.update(_CONST_NET)

    count = [0]

    def net(v: str) -> str:
        if v not in names:
            count[0] += 1
            while f"n{count[0]}".lower() in taken:
                count[0] += 1
            names[v] = f"n{count[0]}"
        return names[v]

    body = []
    instances = sorted(instances, key=lambda i: (i.master, _natural(i.name)))
    for k, inst in enumerate(instances, 1):
        _, kit_ports = kit.stdcell_subckt(inst.master)
        extra = sorted(set(inst.pins) - set(kit_ports))
        open_pins = [p for p in kit_ports if p not in RAILS and p not in inst.pins]
        if extra or open_pins:
            raise StageError(f"{spec.name}: instance {inst.name} ({inst.master}) in {where} "
                             f"has pins {extra or open_pins} that do not match the kit's "
                             f"ports {kit_ports}")
        conns = [p if p in RAILS else net(inst.pins[p]) for p in kit_ports]
        body.append(f"X{k} {' '.join(conns)} {inst.master}")
    # a direct connection (assign) is a 0 V source from the driven net to its driver
    for k, (lhs, rhs) in enumerate(sorted(assigns, key=lambda a: (_natural(a[0]), a[1])), 1):
        body.append(f"Vassign{k} {net(lhs)} {net(rhs)} 0")
    cells = tuple(sorted(Counter(i.master for i in instances).items()))
    text = "\n".join([
        f"* {subckt}: {spec.name} as Yosys/abc maps it to the {kit.KIT_NAME} standard cells",
        "* (abc call as OpenROAD-flow-scripts' synthesis; snippass.verify.kit_map)",
        f"* cells: {cells_summary(cells)}",
        f".include '{kit.stdcell_spice()}'",
        f".subckt {subckt} {' '.join(ports)}",
        *body,
        f".ends {subckt}",
    ]) + "\n"
    return text, cells


def map_to_kit(spec: CellSpec, run_dir: Path) -> KitMapping:
    """Map `spec` to kit cells in run_dir; the SPICE file appears only when all went well."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    subckt = f"kit_{spec.name}"
    spice = run_dir / f"{subckt}.spice"
    spice.unlink(missing_ok=True)  # a failed rerun must not leave the old one looking current
    ports = tuple(declared_pins(spec))
    mapped = _run_yosys(spec, run_dir)
    instances, assigns = parse_mapped(mapped, spec, run_dir / "mapped.v")
    text, cells = spice_text(spec, subckt, ports, instances, assigns, run_dir / "mapped.v")
    write_text(spice, text)
    return KitMapping(subckt=subckt, spice=spice, ports=ports, cells=cells)
