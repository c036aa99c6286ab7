"""Where the IHP SG13G2 kit and the tools live. Every path into $PDK_ROOT goes through here.

A missing or incomplete kit raises NoKitError (one line starting with `nokit:`), never a
quiet pass.
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path

from .errors import NoKitError

KIT_NAME = "ihp-sg13g2"
REPO = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("SNIPPASS_BUILD", REPO / "build"))
CELLS = REPO / "cells"
LIB = REPO / "lib"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKitError("PDK_ROOT is not set")
    kit = Path(root) / KIT_NAME
    if not kit.is_dir():
        raise NoKitError(f"{kit} does not exist (PDK_ROOT={root})")
    return kit


def kit_file(rel: str) -> Path:
    """A file inside the kit, e.g. kit_file('libs.tech/klayout/tech/drc/run_drc.py')."""
    p = pdk_root() / rel
    if not p.exists():
        raise NoKitError(f"kit file missing: {p}")
    return p


def stdcell_gds() -> Path:
    return kit_file("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def stdcell_spice() -> Path:
    return kit_file("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def stdcell_subckt(cell: str) -> tuple[Path, list[str]]:
    """The kit's SPICE netlist file and the port order of one of its cells."""
    path = stdcell_spice()
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) > 2 and parts[0].lower() == ".subckt" and parts[1] == cell:
            return path, parts[2:]
    raise NoKitError(f"kit cell {cell} not in {path}")


def stdcell_cdl() -> Path:
    return kit_file("libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")


def cdl_subckts(text: str) -> dict[str, str]:
    """Subcircuit blocks of a CDL/SPICE text by name (upper-case .SUBCKT ... .ENDS)."""
    blocks: dict[str, str] = {}
    current: list[str] | None = None
    name = ""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            name, current = words[1], [line]
        elif current is not None:
            current.append(line)
            if words and words[0].upper() == ".ENDS":
                blocks[name] = "\n".join(current) + "\n"
                current = None
    return blocks


def stdcell_cell_cdl(cell: str) -> tuple[dict[str, str], int]:
    """A kit cell's pins from its CDL `*.PININFO` line (name -> I/O/B) and its device count."""
    path = stdcell_cdl()
    block = cdl_subckts(path.read_text()).get(cell)
    if block is None:
        raise NoKitError(f"kit cell {cell} not in {path}")
    pins, devices = {}, 0
    for body in block.splitlines()[1:]:
        if body.startswith("*.PININFO"):
            pins.update(p.rsplit(":", 1) for p in body.split()[1:])
        elif body[:1] in ("M", "X"):
            devices += 1
    return pins, devices


def stdcell_lib(corner: str) -> Path:
    return kit_file(f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib")


def drc_rules_json() -> Path:
    return kit_file("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")


def flow_file(rel: str, why: str) -> Path:
    """A file of OpenROAD-flow-scripts ($FLOW_HOME), e.g. flow_file('scripts/abc_speed.script',
    'for its abc script'): no default path, no empty fallback."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise NoKitError(f"FLOW_HOME is not set (OpenROAD-flow-scripts, {why})")
    path = Path(home) / rel
    if not path.is_file():
        raise NoKitError(f"flow file missing: {path} (FLOW_HOME={home})")
    return path


def tool_env() -> dict[str, str]:
    """The environment for Yosys/abc and the flow: TMPDIR=/tmp and a set TERM (abc hangs on a
    long TMPDIR, and where TERM is unset or dumb: KIT-NOTES)."""
    env = dict(os.environ, TMPDIR="/tmp")
    if env.get("TERM", "dumb") in ("", "dumb"):
        env["TERM"] = "xterm"
    return env


def kit_python() -> str:
    """The Python that has klayout and runs the kit's run_drc.py / run_lvs.py (only $PYTHON_EXE:
    another python3 on PATH may lack klayout)."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise NoKitError("PYTHON_EXE is not set (the kit's Python with klayout)")
    if not Path(exe).is_file() or not os.access(exe, os.X_OK):
        raise NoKitError(f"PYTHON_EXE={exe} is not an executable file (the kit's Python with klayout)")
    return exe


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise NoKitError(f"tool '{name}' not on PATH")
    return path


def run_dir(stage: str, cell: str) -> Path:
    """One run folder per stage and cell, wiped fresh: build/<stage>/<cell>/."""
    d = BUILD / stage / cell
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d
