"""LVS: the kit's run_lvs.py, its verdict read from its log (never its exit code), and the
ports of the CDL checked against each cell's declared pins.

KIT-NOTES: run_lvs.py exits 0 even when netlists do not match; `--ignore_top_ports_mismatch`
is never passed, so a lost pin fails the top port check. The kit's deck ignores the `.SUBCKT`
port order and `*.PININFO` (header swaps A<->B, A<->X, VDD<->VSS all match), yet the port order
is what every positional use of the CDL reads (the block netlist written against
lib/snippass.cdl, a user's SPICE deck, our benches). So the verdict is a match only when the
deck matches AND every declared cell's `.SUBCKT` line lists its pins in the declared order AND
its `*.PININFO` gives every pin, once, with its declared direction.
"""
from __future__ import annotations

import re
import subprocess
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..errors import StageError

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"
STATUS_ROW = re.compile(r"^.*\|\s*Status\s*\|\s*(\S+)\s*\|\s*$", re.M)  # summary table row
LOG = "lvs_run.txt"  # the deck's output, kept in the run folder

# The LVS setup's tolerance on W and L of sg13_lv_nmos / sg13_lv_pmos. The kit's deck sets none
# for its MOS4 classes ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs: only
# rule_decks/custom_devices.lvs sets equal_parameters, on its inductor, 5 %, and diode, 1 %,
# classes; rule_decks/custom_reader.lvs makes the MOS classes plain DeviceClassMOS4Transistor),
# so KLayout's default compare delegate applies to the primary parameters W and L: KLayout's
# src/db/db/dbDeviceClass.cc, `default_relative_tolerance = 1e-6` of the two values' mean and
# `default_absolute_tolerance = 0.0`. tests/test_lvs_damage.py damages one device of every
# shipped cell just inside (x(1 + REL/2)) and just past (x(1 + 2 REL)) it.
MOS_WL_RELATIVE_TOLERANCE = 1e-6
MOS_WL_ABSOLUTE_TOLERANCE_UM = 0.0


@dataclass(frozen=True)
class LvsResult:
    topcell: str
    deck_match: bool                     # the kit deck's own verdict
    log: Path
    port_problems: tuple[str, ...] = ()  # .SUBCKT order / *.PININFO against the declared pins

    @property
    def match(self) -> bool:
        return self.deck_match and not self.port_problems

    def summary(self) -> str:
        why = ([] if self.deck_match else ["the kit deck's compare fails"]) + list(self.port_problems)
        return f"LVS {self.topcell}: " + (f"MISMATCH: {'; '.join(why)}" if why else "match") + f" ({self.log})"


def run_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path, *,
            declared: Mapping[str, Mapping[str, str]], deep: bool = False) -> LvsResult:
    """Kit LVS of `topcell` in `gds` against `cdl`, plus the port check of every cell of
    `declared` (cell -> {pin: I/O/B} in the declared order, logic/spec.declared_pins) in `cdl`.
    Both run always; either failing is a mismatch."""
    deck = kit.kit_file("libs.tech/klayout/tech/lvs/run_lvs.py")
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [kit.kit_python(), str(deck), f"--layout={Path(gds).resolve()}", f"--netlist={Path(cdl).resolve()}",
           f"--topcell={topcell}", f"--run_dir={run_dir.resolve()}"]
    if deep:
        cmd.append("--run_mode=deep")
    log_path = run_dir / LOG
    with open(log_path, "w") as log:
        subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, cwd=run_dir)
    return LvsResult(topcell, read_verdict(log_path), log_path,
                     tuple(port_problems(Path(cdl).read_text(errors="replace"), declared)))


def read_verdict(log_path: Path) -> bool:
    """True for a match, False for a mismatch, read from the deck's log; no verdict raises.

    A match needs both the deck's "Congratulations" line and Status rows that all say PASS
    (a log cut before its summary table is no verdict); a mismatch line or any FAIL row is
    a mismatch."""
    text = Path(log_path).read_text(errors="replace")
    status = STATUS_ROW.findall(text)
    if MISMATCH in text or "FAIL" in status:
        return False
    if MATCH in text and status and all(s == "PASS" for s in status):
        return True
    raise StageError(f"LVS gave no verdict; see {log_path}")


def subckt_headers(cdl_text: str) -> dict[str, list[tuple[list[str], list[str]]]]:
    """Upper-cased .SUBCKT name -> every definition's (ports, *.PININFO entries), read as
    plain text: `+` continues the line before; every *.PININFO line of the body counts."""
    out: dict[str, list[tuple[list[str], list[str]]]] = {}
    lines = cdl_text.splitlines()
    i = 0
    while i < len(lines):
        words = lines[i].split()
        if not words or words[0].upper() != ".SUBCKT":
            i += 1
            continue
        if len(words) < 2:
            raise StageError(f"LVS port check: a .SUBCKT line with no name: {lines[i]!r}")
        header = words[1:]
        i += 1
        while i < len(lines) and lines[i].startswith("+"):
            header += lines[i][1:].split()
            i += 1
        ports = [w for w in header[1:] if "=" not in w]  # parameters (w=...) are not ports
        pininfo: list[str] = []
        while i < len(lines) and not (lines[i].split()[:1] and lines[i].split()[0].upper() == ".ENDS"):
            body = lines[i].split()
            if body and body[0].upper() == "*.PININFO":
                pininfo += body[1:]
            i += 1
        out.setdefault(header[0].upper(), []).append((ports, pininfo))
    return out


def port_problems(cdl_text: str, declared: Mapping[str, Mapping[str, str]]) -> list[str]:
    """What is wrong with each declared cell's .SUBCKT line and *.PININFO in a CDL text
    (names compared upper-cased, as SPICE does); an empty list when nothing is."""
    found = subckt_headers(cdl_text)
    problems = []
    for cell, pins in declared.items():
        defs = found.get(cell.upper(), [])
        if len(defs) != 1:
            problems.append(f"{cell}: {'no' if not defs else len(defs)} .SUBCKT definition"
                            + ("s" if len(defs) > 1 else ""))
            continue
        ports, pininfo = defs[0]
        want = [p.upper() for p in pins]
        if [p.upper() for p in ports] != want:
            problems.append(f"{cell}: .SUBCKT ports {' '.join(ports)}, declared {' '.join(pins)}")
        if not pininfo:
            problems.append(f"{cell}: no *.PININFO line")
            continue
        given: dict[str, str] = {}
        for entry in pininfo:
            name, sep, direction = entry.rpartition(":")
            if not sep or not name or not direction:
                problems.append(f"{cell}: *.PININFO entry {entry!r} is not PIN:DIRECTION")
            elif name.upper() in given:
                problems.append(f"{cell}: *.PININFO gives {name} twice")
            else:
                given[name.upper()] = direction.upper()
        dirs = {p.upper(): d.upper() for p, d in pins.items()}
        for name, direction in given.items():
            if name not in dirs:
                problems.append(f"{cell}: *.PININFO names {name}, not a declared pin")
            elif direction != dirs[name]:
                problems.append(f"{cell}: *.PININFO {name}:{direction}, declared {name}:{dirs[name]}")
        missing = [p for p in pins if p.upper() not in given]
        if missing:
            problems.append(f"{cell}: *.PININFO lacks {' '.join(missing)}")
    return problems
