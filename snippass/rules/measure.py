"""Measure the row template of sg13g2_stdcell from the kit GDS and take DRC values from the deck.

`python -m snippass.rules.measure` rewrites snippass/rules/sg13g2.json; the test re-measures the
kit and compares, so the table can never drift from the installed kit. Figures in um.
"""
from __future__ import annotations

import json
import math
import re
import sys
from collections import Counter
from functools import reduce
from pathlib import Path

from .. import kit
from ..errors import NoKitError, SnipError, cli_error
from ..fileio import write_text
from .table import TABLE

# GDS layer numbers: the kit's names (libs.tech/klayout/tech/sg13g2.lyp).
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25), "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25), "NWell": (31, 0), "prBoundary": (189, 4),
}

# DRC values the generator uses, by the deck's JSON keys (rule_decks/sg13g2_tech_default.json).
DRC_KEYS = [
    "grid", "Act_a", "Act_b", "Act_c", "Act_d", "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Gat_e",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "pSD_c", "pSD_d", "NW_c", "NW_d", "NW_e",
    "M1_a", "M1_b", "M1_c", "M1_c1", "M1_d", "M1_e", "M1_e_w", "M1_e_cr",
    "V1_a", "V1_b", "V1_c", "V1_c1", "Mn_a", "Mn_b", "Mn_c", "Mn_d", "Mn_e", "Mn_e_w", "Mn_e_cr",
    "LU_a", "LU_b",
]
# Rules the JSON does not carry; their values are read from the maximal deck's rule texts.
MAXIMAL_RULES = ["M2.c1", "pSD.i", "pSD.j", "NW.f"]


def maximal_values(deck: Path) -> dict:
    found = dict(re.findall(r'output\("([\w.]+)", "[^"]*= ([\d.]+)"\)', deck.read_text()))
    missing = [r for r in MAXIMAL_RULES if r not in found]
    if missing:
        raise NoKitError(f"rules {missing} not found in {deck}")
    return {r.replace(".", "_"): float(found[r]) for r in MAXIMAL_RULES}


def _um(v: int, dbu: float) -> float:
    return round(v * dbu, 4)


def _mode(values) -> float:
    return Counter(values).most_common(1)[0][0]


def _found(values: list, what: str, gds: Path) -> list:
    """`values` if any; a kit GDS without them is damaged (NoKitError, not a reduce error)."""
    if not values:
        raise NoKitError(f"{gds}: no {what} found")
    return values


def measure_template(gds: Path) -> dict:
    import klayout.db as db

    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise NoKitError(f"{gds}: unreadable GDS ({str(e).splitlines()[0]})") from None
    dbu = ly.dbu
    idx = {k: ly.find_layer(*v) for k, v in LAYERS.items()}
    widths, heights, rails, nwell, psd_bot, psd_top, tap_bot, tap_top, tap_x = [], [], [], [], [], [], [], [], []
    for cell in ly.each_cell():
        if not cell.name.startswith("sg13g2_") or idx["prBoundary"] is None:
            continue
        bnd = cell.bbox_per_layer(idx["prBoundary"])
        if bnd.empty():
            continue
        w, h = bnd.width(), bnd.height()
        widths.append(w)
        heights.append(h)
        for s in cell.shapes(idx["Metal1.pin"]).each():
            b = s.bbox()
            if b.left == 0 and b.right == w and b.bottom < 0:  # VSS rail pin
                rails.append((b.bottom, b.top))
        nw = cell.bbox_per_layer(idx["NWell"])
        if not nw.empty():
            nwell.append((nw.left, nw.bottom, nw.right - w, nw.top))
        for s in cell.shapes(idx["pSD"]).each():
            b = s.bbox()
            (psd_bot if b.bottom < 0 else psd_top).append((b.left, b.bottom, b.right - w, b.top))
        for s in cell.shapes(idx["Activ"]).each():
            b = s.bbox()
            if b.left == 0 and b.right == w and b.bottom < 0:
                tap_bot.append((b.bottom, b.top))
            elif b.left == 0 and b.right == w and b.top > h:
                tap_top.append((b.bottom, b.top))
        for s in cell.shapes(idx["Cont"]).each():
            b = s.bbox()
            if b.bottom < 0 < b.top:
                tap_x.append(b.center().x)
    site = reduce(math.gcd, _found(widths, "sg13g2_ cell with a prBoundary", gds))
    height = _mode(heights)
    rail = _mode(_found(rails, "VSS rail pin", gds))
    nw = _mode(_found(nwell, "NWell", gds))
    pb, pt = _mode(_found(psd_bot, "tie pSD", gds)), _mode(_found(psd_top, "PMOS pSD", gds))
    tb, tt = _mode(_found(tap_bot, "VSS tie Activ", gds)), _mode(_found(tap_top, "VDD tie Activ", gds))
    steps = [x - min(tap_x) for x in tap_x if x != min(tap_x)]
    tap_pitch = reduce(math.gcd, _found(steps, "two tie contacts", gds))
    tap_offset = _mode([x % tap_pitch for x in tap_x])
    u = lambda v: _um(v, dbu)  # noqa: E731
    return {
        "dbu_um": dbu,
        "height_um": u(height),
        "site_um": u(site),
        "rail_half_width_um": u(rail[1]),                # rails centred on y=0 and y=height
        "nwell_bottom_um": u(nw[1]), "nwell_top_um": u(nw[3]), "nwell_x_ext_um": u(-nw[0]),
        "psd_tap_bottom_um": u(pb[1]), "psd_tap_top_um": u(pb[3]), "psd_x_ext_um": u(-pb[0]),
        "psd_pmos_bottom_um": u(pt[1]), "psd_pmos_top_um": u(pt[3]),
        "tap_vss_bottom_um": u(tb[0]), "tap_vss_top_um": u(tb[1]),
        "tap_vdd_bottom_um": u(tt[0]), "tap_vdd_top_um": u(tt[1]),
        "tap_cont_pitch_um": u(tap_pitch), "tap_cont_offset_um": u(tap_offset),
        "cells_measured": len(widths),
    }


def tech_lef_tracks(lef: Path) -> dict:
    """Routing pitches as the tech LEF states them (the flow's make_tracks.tcl is read separately)."""
    text = lef.read_text()
    out = {}
    for m in re.finditer(r"LAYER\s+(Metal\d)\s+TYPE\s+ROUTING\s*;(.*?)END\s+\1", text, re.S):
        body = m.group(2)
        d = re.search(r"DIRECTION\s+(\w+)", body)
        p = re.search(r"PITCH\s+([\d.]+)(?:\s+([\d.]+))?", body)
        w = re.search(r"\n\s*WIDTH\s+([\d.]+)", body)
        out[m.group(1)] = {"direction": d.group(1).lower(), "pitch_um": float(p.group(1)),
                           "width_um": float(w.group(1)) if w else None}
    return out


def flow_tracks(tcl: Path) -> dict:
    out = {}
    for m in re.finditer(r"make_tracks\s+(Metal\d)\s+-x_offset\s+([\d.]+)\s+-x_pitch\s+([\d.]+)"
                         r"\s+-y_offset\s+([\d.]+)\s+-y_pitch\s+([\d.]+)", tcl.read_text()):
        out[m.group(1)] = {"x_offset_um": float(m.group(2)), "x_pitch_um": float(m.group(3)),
                           "y_offset_um": float(m.group(4)), "y_pitch_um": float(m.group(5))}
    if not out:
        raise NoKitError(f"{tcl}: no make_tracks lines")
    return out


def measure() -> dict:
    deck = json.loads(kit.drc_rules_json().read_text())["drc_rules"]
    flow = kit.flow_file("platforms/ihp-sg13g2/make_tracks.tcl", "for the track pitches")
    return {
        "kit": kit.KIT_NAME,
        "layers": {k: list(v) for k, v in LAYERS.items()},
        "template": measure_template(kit.stdcell_gds()),
        "drc": {**{k: deck[k] for k in DRC_KEYS},
                **maximal_values(kit.kit_file("libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"))},
        "tracks_tech_lef": tech_lef_tracks(kit.kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")),
        "tracks_flow": flow_tracks(flow),
    }


def main() -> int:
    try:
        table = measure()
    except SnipError as e:
        return cli_error(e)
    text = json.dumps(table, indent=1, sort_keys=True) + "\n"
    write_text(TABLE, text)
    print(f"wrote {TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
