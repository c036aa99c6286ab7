"""Magic C-only parasitic extraction (pex.tcl beside this file).

R extraction (extresist) crashes on the kit's antenna diodes (KIT-NOTES), so this is C only.
A Tcl error inside a Magic batch stops it silently: success is judged by the output file.
"""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from .. import kit
from ..errors import StageError

TCL = Path(__file__).with_name("pex.tcl")


def extract(gds: Path, cdl: Path, cell: str, run_dir: Path) -> Path:
    """Write run_dir/<cell>.pex.spice: devices sg13_lv_nmos/pmos with w/l/ad/as/pd/ps + C."""
    rc = kit.kit_file("libs.tech/magic/ihp-sg13g2.magicrc")
    out = run_dir / f"{cell}.pex.spice"
    out.unlink(missing_ok=True)  # success is judged by this file: never by an earlier run's
    # netgen/magic will not read a file named .cdl: give Magic a .spice copy.
    cdl_copy = run_dir / f"{cell}.schematic.spice"
    cdl_copy.write_text(Path(cdl).read_text())
    script = run_dir / "run.tcl"
    script.write_text(
        f"set gds {{{Path(gds).resolve()}}}\nset cdl {{{cdl_copy.resolve()}}}\n"
        f"set cell {cell}\nset out {{{out.resolve()}}}\nsource {{{TCL}}}\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root().parent))
    # setarch -R: no address randomisation, so the C lines come out in the same order every run.
    cmd = [kit.tool("setarch"), os.uname().machine, "-R", kit.tool("magic"), "-dnull", "-noconsole",
           "-rcfile", str(rc), str(script)]
    with open(run_dir / "magic.log", "w") as log:
        subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, cwd=run_dir, env=env,
                       stdin=subprocess.DEVNULL)
    if not out.exists() or ".subckt" not in out.read_text().lower():
        raise StageError(f"extraction of {cell} wrote no netlist; see {run_dir}/magic.log")
    return out


def sort_capacitors(path: Path) -> Path:
    """Rewrite the coupling capacitors of an extracted netlist in one canonical order (nets
    sorted within each line, lines sorted, renumbered). Magic's order follows its memory
    layout, which changes with the run folder's path even under setarch -R; ngspice's sums
    then differ in the 7th digit, enough to flip a Liberty figure's last printed digit."""
    lines = Path(path).read_text().splitlines()
    caps = [ln.split() for ln in lines if ln[:1] in ("C", "c")]
    if any(len(c) != 4 for c in caps):
        raise StageError(f"{path}: a capacitor line is not 'Cn a b value'")
    first = next((k for k, ln in enumerate(lines) if ln[:1] in ("C", "c")), None)
    if first is None:
        return Path(path)
    ordered = sorted((*sorted(c[1:3]), c[3]) for c in caps)
    rest = [ln for ln in lines if ln[:1] not in ("C", "c")]
    new = [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(ordered)]
    Path(path).write_text("\n".join(rest[:first] + new + rest[first:]) + "\n")
    return Path(path)
