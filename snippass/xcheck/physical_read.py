"""Sizes and device counts from LEF and CDL, port orders from SPICE netlists (ours and the
kit's), read as plain text."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import BadInput


@dataclass(frozen=True)
class Macro:
    width_um: float
    height_um: float


def read_lef(path: Path) -> tuple[dict[str, Macro], float | None]:
    """MACRO name -> SIZE of every macro in a LEF file, and the width of its SITE CoreSite
    (None when it defines none)."""
    text = _read(path)
    macros = {}
    for m in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.S | re.M):
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(2), re.M)
        if size:
            macros[m.group(1)] = Macro(float(size.group(1)), float(size.group(2)))
    site = re.search(r"^\s*SITE\s+CoreSite\b.*?SIZE\s+([\d.]+)\s+BY", text, re.S | re.M)
    return macros, float(site.group(1)) if site else None


@dataclass(frozen=True)
class Subckt:
    ports: tuple[str, ...]
    pin_dirs: dict[str, str]  # from *.PININFO (CDL), e.g. A -> I
    devices: int  # device lines (M or X) of the body


def subckts(path: Path) -> dict[str, Subckt]:
    """Every .subckt of a SPICE or CDL file (case-insensitive keywords, `+` continuation)."""
    lines = []
    for raw in _read(path).splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out, name, ports, dirs, devices = {}, None, (), {}, 0
    for line in lines:
        parts = line.split()
        if not parts:
            continue
        key = parts[0].lower()
        if key == ".subckt" and len(parts) > 1:
            name, ports, dirs, devices = parts[1], tuple(p for p in parts[2:] if "=" not in p), {}, 0
        elif name and key == ".ends":
            out[name] = Subckt(ports, dirs, devices)
            name = None
        elif name and parts[0].upper() == "*.PININFO":
            dirs.update(p.rsplit(":", 1) for p in parts[1:] if ":" in p)
        elif name and parts[0][0] in "MmXx":
            devices += 1
    return out


def _read(path: Path) -> str:
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise BadInput(f"{path}: cannot read ({e.__class__.__name__})") from None
