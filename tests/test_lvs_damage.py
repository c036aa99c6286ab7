"""Damaged CDL copies of every shipped cell, caught by the LVS stage alone (snippass/verify/lvs.py).

Each case edits a copy of the cell's step-1 CDL (build/netlist/<cell>/<cell>.cdl, the netlist
the build ran LVS against) and runs the LVS stage on the cell's drawn GDS
(build/layout/<cell>/<cell>.gds); the assertion is on the LVS verdict, never a later stage.
- One device's W, then its L, scaled just past the setup's tolerance (x(1 + 2 REL)) must fail
  and just inside it (x(1 + REL/2)) must match, REL = lvs.MOS_WL_RELATIVE_TOLERANCE (the kit
  deck sets none for its MOS classes, so KLayout's default applies; see lvs.py). The absolute
  tolerance is lvs.MOS_WL_ABSOLUTE_TOLERANCE_UM = 0: one grid step (1 nm, the layout's
  database unit) past it must fail; just inside it is the undamaged netlist, which matches.
- In the `.SUBCKT` line: two inputs swapped, an input swapped with the output, VDD swapped with
  VSS; in `*.PININFO`: one input's direction flipped to O. The kit's deck matches all four (it
  reads neither); the port check names each.
All cases of all cells run once, side by side (one thread per LVS run), in a module fixture.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from snippass import build, kit
from snippass.logic.spec import declared_pins, load_spec
from snippass.verify import lvs, sim

REL = lvs.MOS_WL_RELATIVE_TOLERANCE
ABS_PAST_UM = lvs.MOS_WL_ABSOLUTE_TOLERANCE_UM + 0.001  # one database unit past it
SIZE_CASES = {  # case -> (parameter, factor, added um, matches)
    "w_just_past": ("w", 1 + 2 * REL, 0.0, False),
    "w_just_inside": ("w", 1 + REL / 2, 0.0, True),
    "l_just_past": ("l", 1 + 2 * REL, 0.0, False),
    "l_just_inside": ("l", 1 + REL / 2, 0.0, True),
    "w_grid_step_past_absolute": ("w", 1.0, ABS_PAST_UM, False),
    "l_grid_step_past_absolute": ("l", 1.0, ABS_PAST_UM, False),
}
UNIT_NM = {"n": 1.0, "u": 1e3}  # CDL length suffixes, in nm
PORT_CASES = ("inputs_swapped", "input_output_swapped", "vdd_vss_swapped", "pininfo_direction_flipped")
_NUMBER = re.compile(r"([0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)\Z")


def _scaled(cdl: str, param: str, factor: float, add_um: float = 0.0) -> tuple[str, str]:
    """The CDL with the first device's `param` (w or l) times factor plus add_um; and that
    device's name."""
    lines = cdl.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln[:1] in ("M", "m"))
    words = lines[i].split()
    j = next(k for k, w in enumerate(words) if w.lower().startswith(param + "="))
    num, unit = _NUMBER.match(words[j].split("=", 1)[1]).groups()
    nm = float(num) * UNIT_NM[unit.lower()] * factor + add_um * 1e3
    words[j] = f"{param}={nm:.12g}n"
    lines[i] = " ".join(words)
    return "\n".join(lines) + "\n", words[0]


def _header_swapped(cdl: str, a: str, b: str) -> str:
    lines = cdl.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.upper().startswith(".SUBCKT "))
    words = lines[i].split()
    ia, ib = words.index(a), words.index(b)
    words[ia], words[ib] = b, a
    lines[i] = " ".join(words)
    return "\n".join(lines) + "\n"


def _pininfo_flipped(cdl: str, pin: str) -> str:
    out, n = re.subn(rf"(^\*\.PININFO\b.*\s){pin}:I\b", rf"\g<1>{pin}:O", cdl, count=1, flags=re.M)
    assert n == 1, f"no {pin}:I in the *.PININFO line"
    return out


def damaged_cdl(cell: str, case: str, cdl: str) -> str:
    spec = load_spec(cell)
    if case in SIZE_CASES:
        param, factor, add_um, _ = SIZE_CASES[case]
        return _scaled(cdl, param, factor, add_um)[0]
    if case == "inputs_swapped":
        return _header_swapped(cdl, spec.inputs[0], spec.inputs[1])
    if case == "input_output_swapped":
        return _header_swapped(cdl, spec.inputs[0], spec.outputs[0])
    if case == "vdd_vss_swapped":
        return _header_swapped(cdl, "VDD", "VSS")
    if case == "pininfo_direction_flipped":
        return _pininfo_flipped(cdl, spec.inputs[0])
    raise KeyError(case)


CASES = [(cell, case) for cell in build.CELLS for case in (*SIZE_CASES, *PORT_CASES)]


@pytest.fixture(scope="module")
def verdicts(tmp_path_factory) -> dict[tuple[str, str], lvs.LvsResult]:
    root = tmp_path_factory.mktemp("lvs_damage")

    def one(cell: str, case: str) -> lvs.LvsResult:
        d = root / cell / case
        d.mkdir(parents=True)
        cdl = kit.BUILD / "netlist" / cell / f"{cell}.cdl"
        damaged = damaged_cdl(cell, case, cdl.read_text())
        assert damaged != cdl.read_text(), (cell, case)
        path = d / f"{cell}.cdl"
        path.write_text(damaged)
        return lvs.run_lvs(kit.BUILD / "layout" / cell / f"{cell}.gds", path, cell, d / "lvs",
                           declared={cell: declared_pins(load_spec(cell))})

    with ThreadPoolExecutor(sim.cpu_slots()) as ex:
        jobs = {key: ex.submit(one, *key) for key in CASES}
        return {key: job.result() for key, job in jobs.items()}


@pytest.mark.parametrize("cell,case", [c for c in CASES if c[1] in SIZE_CASES])
def test_device_size_damage_by_lvs_alone(verdicts, cell, case):
    res = verdicts[cell, case]
    matches = SIZE_CASES[case][3]
    assert res.match is matches, res.summary()
    assert res.deck_match is matches and res.port_problems == (), res.summary()
    if not matches:  # the deck's log pairs the device and names the parameter mismatch
        assert lvs.MISMATCH in res.log.read_text(), res.log


@pytest.mark.parametrize("cell,case", [c for c in CASES if c[1] in PORT_CASES])
def test_port_damage_by_lvs_alone(verdicts, cell, case):
    res = verdicts[cell, case]
    spec = load_spec(cell)
    assert res.match is False, res.summary()
    named = {
        "inputs_swapped": f".SUBCKT ports {spec.outputs[0]} {spec.inputs[1]} {spec.inputs[0]}",
        "input_output_swapped": f".SUBCKT ports {spec.inputs[0]} {spec.outputs[0]}",
        "vdd_vss_swapped": "VSS VDD, declared",
        "pininfo_direction_flipped": f"*.PININFO {spec.inputs[0]}:O, declared {spec.inputs[0]}:I",
    }[case]
    assert len(res.port_problems) == 1 and named in res.port_problems[0], res.port_problems
    assert named in res.summary()  # the build's one-line error is this summary


def test_scaled_device_is_the_first_and_only_one_changed():
    cdl = (kit.BUILD / "netlist" / build.CELLS[0] / f"{build.CELLS[0]}.cdl").read_text()
    out, device = _scaled(cdl, "w", 1 + 2 * REL)
    changed = [(a, b) for a, b in zip(cdl.splitlines(), out.splitlines()) if a != b]
    assert len(changed) == 1 and changed[0][1].startswith(device + " ")
    old = float(re.search(r"\bw=([0-9.]+)n", changed[0][0]).group(1))
    new = float(re.search(r"\bw=([0-9.eE+-]+)n", changed[0][1]).group(1))
    assert new / old == pytest.approx(1 + 2 * REL, rel=1e-9)


def test_grid_step_is_added_to_the_first_device_only():
    cdl = (kit.BUILD / "netlist" / build.CELLS[0] / f"{build.CELLS[0]}.cdl").read_text()
    out, device = _scaled(cdl, "l", 1.0, ABS_PAST_UM)
    changed = [(a, b) for a, b in zip(cdl.splitlines(), out.splitlines()) if a != b]
    assert len(changed) == 1 and changed[0][1].startswith(device + " ")
    old = float(re.search(r"\bl=([0-9.]+)n", changed[0][0]).group(1))
    new = float(re.search(r"\bl=([0-9.eE+-]+)n", changed[0][1]).group(1))
    assert new - old == pytest.approx(1.0, abs=1e-9)
