"""Pin access (issue 26): every class of every shipped cell through OpenROAD's DRT, as ORFS's
global_route.tcl runs it. The committed LEF, a planted damaged copy, the verdict each side of
its limit, the least over classes, and every way the check cannot run.

Two OpenROAD runs of the whole check (module fixtures: the committed LEF, the damaged copy);
the driver faults run OpenROAD without DRT's pin_access (a few seconds each)."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from snippass import build, kit
from snippass.block import pin_access as pa
from snippass.block.pin_access import (MIN_ACCESS_POINTS, Drt0073, PinAccessResult, check_pin_access,
                                       read_log, read_report)
from snippass.errors import NoKitError, SpecError, StageError

CASES = Path(__file__).parent / "cases" / "pin_access"
LEF = kit.LIB / f"{build.LIB_NAME}.lef"
CLASSES = 224  # 4 orientations x 8 Metal1 y offsets x 7 Metal2 x offsets (pin_access.py)
DAMAGED_CELL, DAMAGED_PIN = "leap_xor2_1", "X"
DAMAGE_NOTE = (f"# DELIBERATE TEST BUG (tests/test_block_pin_access.py): {DAMAGED_CELL} pin {DAMAGED_PIN} "
               "shrunk to a 0.16 x 0.16 um Metal1 square under a Metal2 OBS bar;\n"
               "# no Via1 can land on it, so the pin-access check must fail naming that cell and pin.\n")


def damage_lef(src: Path, dst: Path, cell: str, pin: str) -> Path:
    """A copy of `src` whose `cell` has `pin` shrunk to a 0.16 x 0.16 um Metal1 square (centred
    in the pin's largest rectangle) under a Metal2 OBS rectangle 0.2 um wider on every side."""
    text = src.read_text()
    macro = re.search(rf"^MACRO {cell}\s*$.*?^END {cell}\s*$", text, re.M | re.S).group(0)
    pin_block = re.search(rf"^(\s*)PIN {pin}\s*$.*?^\s*END {pin}\s*$", macro, re.M | re.S)
    rects = [tuple(map(float, r)) for r in
             re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", pin_block.group(0))]
    x1, y1, x2, y2 = max(rects, key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
    cx, cy = (round((x1 + x2) / 2 / 0.005) * 0.005, round((y1 + y2) / 2 / 0.005) * 0.005)

    def box(half: float) -> str:
        return f"RECT {cx - half:.3f} {cy - half:.3f} {cx + half:.3f} {cy + half:.3f} ;"

    head = pin_block.group(0)[:pin_block.group(0).index("PORT")]
    new_pin = f"{head}PORT\n      LAYER Metal1 ;\n        {box(0.08)}\n    END\n  END {pin}"
    new_macro = macro.replace(pin_block.group(0), f"{pin_block.group(1)}{new_pin.lstrip()}")
    bar = f"    LAYER Metal2 ;\n      {box(0.28)}\n"
    if re.search(r"^  OBS\s*$", new_macro, re.M):
        new_macro = re.sub(r"^(  OBS\s*\n)", lambda m: m.group(1) + bar, new_macro, count=1, flags=re.M)
    else:
        new_macro = re.sub(rf"^(END {cell}\s*)$", lambda m: f"  OBS\n{bar}  END\n{m.group(1)}", new_macro,
                           flags=re.M)
    dst.write_text(DAMAGE_NOTE + text.replace(macro, new_macro))
    return dst


@pytest.fixture(scope="module")
def shipped() -> PinAccessResult:
    """The committed LEF as is, every shipped cell."""
    return check_pin_access(LEF, list(build.CELLS), kit.run_dir("pin_access", build.LIB_NAME))


@pytest.fixture(scope="module")
def damaged(tmp_path_factory) -> PinAccessResult:
    folder = tmp_path_factory.mktemp("pin_access_damaged")
    lef = damage_lef(LEF, folder / "damaged.lef", DAMAGED_CELL, DAMAGED_PIN)
    return check_pin_access(lef, [DAMAGED_CELL], folder / "run")


@pytest.fixture(scope="module")
def shipped_plan() -> pa.Plan:
    """The placement the check makes for the shipped cells (no OpenROAD)."""
    stdcell = pa._platform_file("lef/sg13g2_stdcell.lef", "its stdcell LEF")
    grid = pa.platform_grid(pa._platform_file("make_tracks.tcl", "its tracks"), stdcell)
    return pa.plan_placement(pa.read_macros(LEF, build.CELLS),
                             pa.read_macros(stdcell, (*pa.NEIGHBOURS, pa.FILLER)), grid)


# ---- the committed LEF (1) ------------------------------------------------------------------

def test_committed_lef_has_pin_access_in_every_class(shipped):
    """Until the router fix lands this fails naming leap_xnor2_1 pin A (issue 26)."""
    assert shipped.problems() == [], shipped.summary() + "\n" + "\n".join(shipped.problems())


def test_committed_lef_every_pin_measured_in_every_class(shipped):
    for cell in build.CELLS:
        signal_pins = pa.read_macros(LEF, [cell])[cell].signal_pins
        assert sorted(shipped.counts[cell]) == sorted(signal_pins)
        for pin, by_class in shipped.counts[cell].items():
            assert len(by_class) == CLASSES, (cell, pin)
            unmeasured = sorted(label for label, n in by_class.items() if n is None)
            assert unmeasured == [], f"{cell} pin {pin}: {len(unmeasured)} classes not measured"


def test_committed_lef_json_has_the_least_per_pin(shipped):
    data = json.loads((shipped.run_dir / pa.JSON_NAME).read_text())
    assert data["min_access_points"] == MIN_ACCESS_POINTS
    assert data["problems"] == shipped.problems()
    least = {cell: {pin: v["least"] for pin, v in pins.items()} for cell, pins in data["cells"].items()}
    assert least == shipped.figures()
    assert sorted(least) == sorted(build.CELLS)


# ---- a planted damaged copy (2) -------------------------------------------------------------

def test_damaged_copy_says_it_is_a_test_bug(tmp_path):
    lef = damage_lef(LEF, tmp_path / "damaged.lef", DAMAGED_CELL, DAMAGED_PIN)
    assert lef.read_text().startswith("# DELIBERATE TEST BUG")
    pins = pa.read_macros(lef, [DAMAGED_CELL])[DAMAGED_CELL].signal_pins
    assert pins == pa.read_macros(LEF, [DAMAGED_CELL])[DAMAGED_CELL].signal_pins


def test_damaged_pin_fails_naming_cell_and_pin(damaged):
    problems = damaged.problems()
    prefix = f"{DAMAGED_CELL} pin {DAMAGED_PIN}:"
    assert any(p.startswith(prefix) for p in problems), problems
    # DRT names the pin in every class, and the counts say 0 there
    no_access = {e.where for e in damaged.drt_0073 if (e.cell, e.pin) == (DAMAGED_CELL, DAMAGED_PIN)}
    assert len(no_access) == CLASSES
    assert damaged.least()[DAMAGED_CELL][DAMAGED_PIN][0] == 0
    with pytest.raises(StageError, match=rf"^pin access: {prefix}"):
        damaged.require()


# ---- the verdict each side of its limit (3) and the least over classes (4) ------------------

CELL = "leap_xor2_1"
C1, C2, C3 = "N x+0.000 y+0.000", "FS x+0.060 y+0.420", "S x+0.360 y+0.120"


def _result(counts, *, drt_0073=(), other=(), stopped=(), cells=None) -> PinAccessResult:
    return PinAccessResult(lef=Path("x.lef"), cells=tuple(cells or counts), counts=counts,
                           min_access_points=MIN_ACCESS_POINTS, drt_0073=list(drt_0073),
                           drt_other=list(other), stopped=list(stopped))


@pytest.mark.parametrize("least, passes", [
    (MIN_ACCESS_POINTS - 1, False),  # just past the limit
    (MIN_ACCESS_POINTS, True),       # at the limit: passes
    (MIN_ACCESS_POINTS + 1, True),   # just inside
    (0, False),
])
def test_verdict_each_side_of_the_limit(least, passes):
    result = _result({CELL: {"A": {C1: least, C2: MIN_ACCESS_POINTS + 5}}})
    if passes:
        assert result.problems() == []
        assert result.require() is result
    else:
        assert result.problems() == [f"{CELL} pin A: {least} access points in class {C1}, fewer than "
                                     f"{MIN_ACCESS_POINTS} (in 1 of 2 classes)"]
        with pytest.raises(StageError, match=f"^pin access: {CELL} pin A: "):
            result.require()


def test_the_failing_class_and_pin_are_named_the_others_not():
    result = _result({CELL: {"A": {C1: 9, C2: 9, C3: 9},
                             "B": {C1: 9, C2: MIN_ACCESS_POINTS - 1, C3: 9},
                             "X": {C1: 9, C2: 9, C3: 9}}})
    problems = result.problems()
    assert len(problems) == 1
    assert problems[0].startswith(f"{CELL} pin B: {MIN_ACCESS_POINTS - 1} access points in class {C2},")
    assert "(in 1 of 3 classes)" in problems[0]


@pytest.mark.parametrize("values", [(1, 9), (9, 1)])
def test_the_verdict_takes_the_least_over_classes(values):
    """Unequal counts in both orders: taking the most (or the first) would pass."""
    by_class = dict(zip((C1, C2), values))
    result = PinAccessResult(lef=Path("x.lef"), cells=(CELL,), counts={CELL: {"A": by_class}},
                             min_access_points=5)
    weakest = C1 if values[0] == 1 else C2
    assert result.least() == {CELL: {"A": (1, weakest)}}
    assert result.figures() == {CELL: {"A": 1}}
    assert result.problems() == [f"{CELL} pin A: 1 access points in class {weakest}, fewer than 5 "
                                 "(in 1 of 2 classes)"]


def test_drt_errors_fail_even_with_enough_points():
    enough = {CELL: {"A": {C1: 9}}}
    line = f"[ERROR DRT-0073] No access point for {CELL}__c000/A ({CELL}__c000)."
    assert _result(enough, drt_0073=[Drt0073(CELL, "A", C1, line)]).problems() == [
        f"{CELL} pin A: DRT-0073 no access point in 1 instance (first: {C1})"]
    warning = "[WARNING DRT-0999] something about pin access patterns"
    assert _result(enough, other=[warning]).problems() == [f"DRT: {warning}"]


def test_a_stopped_run_is_a_problem_and_leaves_counts_unmeasured():
    result = _result({CELL: {"A": {C1: 0, C2: None}, "B": {C1: None, C2: None}}},
                     stopped=["part0: DRT-0073"])
    assert result.least() == {CELL: {"A": (0, C1), "B": (None, "")}}
    assert result.figures() == {CELL: {"A": 0, "B": None}}
    assert result.problems() == [
        f"{CELL} pin A: 0 access points in class {C1}, fewer than {MIN_ACCESS_POINTS} "
        "(in 1 of 2 classes, 1 not measured)",
        "DRT pin_access stopped (part0: DRT-0073): 3 of 4 pin classes not measured"]
    assert "B:?" in result.summary()


def test_a_cell_without_pins_in_the_report_is_a_problem():
    assert _result({}, cells=[CELL]).problems() == [f"{CELL}: no signal pin in the pin-access report"]


# ---- the placement: every class once, beside neighbours ------------------------------------

def test_plan_places_every_class_of_every_cell_once(shipped_plan):
    classes = shipped_plan.classes()
    assert sorted(classes) == sorted(build.CELLS)
    for cell, by_copy in classes.items():
        kinds = set(by_copy.values())
        assert len(by_copy) == len(kinds) == CLASSES
        assert {k.orient for k in kinds} == {"N", "FN", "FS", "S"}
        assert len({k.x_offset_nm for k in kinds}) == 7 and len({k.y_offset_nm for k in kinds}) == 8
        assert len({(k.orient, k.x_offset_nm, k.y_offset_nm) for k in kinds}) == 4 * 7 * 8


def test_every_copy_abuts_ours_or_a_kit_logic_cell_on_both_sides(shipped_plan):
    width = {m.name: m.width_nm for m in pa.read_macros(LEF, build.CELLS).values()}
    stdcell = pa._platform_file("lef/sg13g2_stdcell.lef", "its stdcell LEF")
    width |= {m.name: m.width_nm for m in pa.read_macros(stdcell, (*pa.NEIGHBOURS, pa.FILLER)).values()}
    master = {}
    for p in shipped_plan.placed:
        master[(p.y_nm, p.x_nm)] = p.cell or p.master
    beside_ours = 0
    for p in shipped_plan.placed:
        if not p.cell:
            continue
        left = [m for (y, x), m in master.items() if y == p.y_nm and x + width[m] == p.x_nm]
        right = master.get((p.y_nm, p.x_nm + width[p.cell]))
        assert len(left) == 1 and left[0] != pa.FILLER, p
        assert right is not None and right != pa.FILLER, p
        beside_ours += left[0] in build.CELLS or right in build.CELLS
    assert beside_ours == len(build.CELLS) * CLASSES  # each copy has ours on one side


def test_split_deals_out_whole_rows(shipped_plan):
    parts = shipped_plan.split(3)
    assert sorted(r for part in parts for r in part.rows) == sorted(shipped_plan.rows)
    assert sorted(p.inst for part in parts for p in part.placed) == sorted(p.inst for p in shipped_plan.placed)


def test_log_lines_map_to_cell_pin_and_class(shipped_plan, tmp_path):
    copy, instance_class = sorted(shipped_plan.classes()["leap_xnor2_1"].items())[5]
    neighbour = next(p for p in shipped_plan.placed if p.master == "sg13g2_inv_1")
    lines = ["[INFO DRT-0164] Number of unique instances = 1234.",
             "[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported. Skipping for layer Via1",
             "[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported. Skipping for cell x",
             f"[ERROR DRT-0073] No access point for {copy}/A ({copy}).",
             f"[ERROR DRT-0073] No access point for {neighbour.inst}/Y (sg13g2_inv_1).",
             "[ERROR DRT-0073] No access point for nobody/A (nothing).",
             "[INFO DRT-0166] Complete pin access."]
    (tmp_path / "log").write_text("\n".join(lines) + "\n")
    log = read_log(tmp_path / "log", shipped_plan)
    assert log.unique == 1234 and log.finished
    assert [(e.cell, e.pin, e.where) for e in log.no_access] == [
        ("leap_xnor2_1", "A", instance_class.label), ("sg13g2_inv_1", "Y", f"neighbour {neighbour.inst}")]
    # the tech LEF's layer warning is the platform's; the same code about anything else is not
    assert log.other == [lines[2], lines[5]]


# ---- every way the check cannot run (5) -----------------------------------------------------

def _one_line(e: pytest.ExceptionInfo) -> str:
    text = str(e.value)
    assert "\n" not in text
    return text


def test_missing_openroad_is_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NoKitError) as e:
        check_pin_access(LEF, [CELL], tmp_path / "run")
    assert _one_line(e) == "nokit: tool 'openroad' not on PATH"


def test_missing_flow_is_nokit(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(NoKitError) as e:
        check_pin_access(LEF, [CELL], tmp_path / "run")
    assert _one_line(e).startswith("nokit: FLOW_HOME is not set")


def test_missing_lef(tmp_path):
    with pytest.raises(StageError) as e:
        check_pin_access(tmp_path / "none.lef", [CELL], tmp_path / "run")
    assert _one_line(e) == f"pin access: LEF missing: {tmp_path / 'none.lef'}"


def test_unreadable_lef(tmp_path):
    lef = tmp_path / "binary.lef"
    lef.write_bytes(b"\xff\xfe\x00MACRO")
    with pytest.raises(StageError) as e:
        check_pin_access(lef, [CELL], tmp_path / "run")
    assert _one_line(e).startswith(f"pin access: LEF not readable: {lef}")


def test_cell_not_in_lef(tmp_path):
    with pytest.raises(StageError) as e:
        check_pin_access(LEF, [CELL, "leap_nope_1"], tmp_path / "run")
    assert _one_line(e) == f"pin access: cell leap_nope_1 not in {LEF}"


@pytest.mark.parametrize("cells, min_points", [([], MIN_ACCESS_POINTS), ([CELL, CELL], MIN_ACCESS_POINTS),
                                                ([CELL], 0)])
def test_bad_arguments(tmp_path, cells, min_points):
    with pytest.raises(SpecError) as e:
        check_pin_access(LEF, cells, tmp_path / "run", min_access_points=min_points)
    _one_line(e)


def _report_lines() -> list[str]:
    return (CASES / "report.txt").read_text().splitlines()


def test_committed_report_case_reads():
    report = read_report(CASES / "report.txt")
    assert report.complete
    assert report.pins[f"{CELL}__c000"] == {"A": (4, 1), "B": (4, 1), "X": (5, 1)}
    assert report.pins["sg13g2_inv_1"]["A"] == (606, 40)


@pytest.mark.parametrize("damage, message", [
    (lambda ls: ls[:3] + ["pin leap_xor2_1__c000 B SIGNAL four 1"] + ls[4:], r":4: line not understood"),
    (lambda ls: ls[:3] + ["pin leap_xor2_1__c000 B SIGNAL 4"] + ls[4:], r":4: line not understood"),
    (lambda ls: ls[:5] + [""] + ls[5:], r":6: line not understood"),
    (lambda ls: ls[:-1], r"has no end line \(cut off\)"),
    (lambda ls: ls[:-1] + ["end 7"], r"end line counts 7 pins, the report has 8"),
    (lambda ls: ls + ["pin x A SIGNAL 1 1"], r"line not understood"),
    (lambda ls: ls[:3] + ls[2:], r"leap_xor2_1__c000 pin A reported twice"),
    (lambda ls: ls[:1] + ls[2:], r":2: no status line"),
    (lambda ls: ls[1:], r":1: not a pin-access report"),
    (lambda ls: [], r"is empty"),
])
def test_damaged_report_fails_with_one_line(tmp_path, damage, message):
    path = tmp_path / "report.txt"
    lines = damage(_report_lines())
    path.write_text("\n".join(lines) + "\n" if lines else "")
    with pytest.raises(StageError, match=message) as e:
        read_report(path)
    _one_line(e)


def test_missing_report(tmp_path):
    with pytest.raises(StageError, match="OpenROAD wrote no report") as e:
        read_report(tmp_path / "none.txt")
    _one_line(e)


# Faults planted in a copy of the driver. Each copy also skips DRT's pin_access (its Tcl
# command becomes a no-op), so OpenROAD only reads the LEFs and the DEF: a few seconds.
SKIP_PIN_ACCESS = ('tcl(design, "pin_access -verbose 1")', 'tcl(design, "set skipped 1")')
DRIVER_FAULTS = {
    "crash": ('    report = config["report"]\n',
              '    raise RuntimeError("deliberate test bug: the driver crashes")\n',
              r"^pin access: OpenROAD failed \(exit 1\); see .*part0/pin_access\.log$"),
    "no report": ("    os.replace(tmp, report)\n", "    os.remove(tmp)  # deliberate test bug\n",
                  r"^pin access: OpenROAD wrote no report .*part0/pin_access_report\.txt$"),
    "garbled line": ('{use} {points[', '{use} x{points[', r"line not understood: 'pin .* SIGNAL x\d+ 1'$"),
    "cut off": (', f"end {len(lines)}"]', "]", r"has no end line \(cut off\)$"),
    "pin left out": ("if use in SUPPLY_USES:", 'if use in SUPPLY_USES or mterm.getName() == "X":',
                     r"pins missing \['X'\], not in the LEF \[\]$"),
    "pin_access not run": ("", "", r"DRT printed no count of unique instances \(DRT-0164\)"),
    "tracks fail": ("must(design, f\"source {{{config['tracks_tcl']}}}\")",
                    'must(design, "source /nonexistent/make_tracks.tcl")  # deliberate test bug',
                    r"^pin access: OpenROAD failed \(exit 1\)"),
}


@pytest.mark.parametrize("fault", sorted(DRIVER_FAULTS))
def test_driver_faults_fail_with_one_line(fault, monkeypatch, tmp_path):
    old, new, message = DRIVER_FAULTS[fault]
    text = pa.DRIVER.read_text()
    for a, b in (SKIP_PIN_ACCESS, (old, new)):
        if a:
            assert text.count(a) == 1, f"the patch no longer applies: {a!r}"
            text = text.replace(a, b)
    patched = tmp_path / "pin_access_or.py"
    patched.write_text(text)
    monkeypatch.setattr(pa, "DRIVER", patched)
    with pytest.raises(StageError, match=message) as e:
        check_pin_access(LEF, [CELL], tmp_path / "run", processes=1)
    _one_line(e)


def test_cli_bad_input_is_one_line_and_exit_2(tmp_path, capsys):
    assert pa.main(["--lef", str(tmp_path / "none.lef"), "--run-dir", str(tmp_path / "run"), CELL]) == 2
    err = capsys.readouterr().err
    assert err == f"snippass: pin access: LEF missing: {tmp_path / 'none.lef'}\n"
