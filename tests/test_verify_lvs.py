"""The LVS verdict read from the kit deck's log (its exit code says nothing).

tests/cases/lvs/match.txt and mismatch.txt are trimmed logs of the kit's run_lvs.py on
build/layout/leap_xor2_1/leap_xor2_1.gds against the cell's CDL, and against a copy with
MN3's gate moved from A to A_n (first two lines, then from the comparison to the end).
"""
from pathlib import Path

import pytest

from snippass.errors import StageError
from snippass.verify import lvs

CASES = Path(__file__).parent / "cases" / "lvs"
MATCH_LOG = (CASES / "match.txt").read_text()
MISMATCH_LOG = (CASES / "mismatch.txt").read_text()


def _verdict(tmp_path, text):
    log = tmp_path / lvs.LOG
    log.write_text(text)
    return lvs.read_verdict(log)


def _cut_before(text, marker):
    """The log as a run stopped just before the first line holding marker would leave it."""
    return text[:text.index(marker)].rsplit("\n", 1)[0] + "\n"


def test_match_log_is_a_match(tmp_path):
    assert _verdict(tmp_path, MATCH_LOG) is True


def test_mismatch_log_is_a_mismatch(tmp_path):
    assert _verdict(tmp_path, MISMATCH_LOG) is False


def test_fail_row_beats_congratulations(tmp_path):
    text = MATCH_LOG.replace("| Status           | PASS", "| Status           | FAIL")
    assert text != MATCH_LOG
    assert _verdict(tmp_path, text) is False


@pytest.mark.parametrize("text", [
    "",
    _cut_before(MATCH_LOG, "Starting SG13G2 LVS Comparison"),          # stopped before comparing
    _cut_before(MATCH_LOG, "Important Summary"),                       # match line, no Status row
    _cut_before(MATCH_LOG, "| Status "),
    MATCH_LOG.replace("Congratulations! Netlists match.", "LVS done."),  # PASS row, no match line
    MATCH_LOG.replace("| Status           | PASS   ", "| Status           | UNKNOWN"),
], ids=["empty", "before-compare", "before-summary", "before-status", "no-match-line", "unknown-status"])
def test_no_verdict_raises(tmp_path, text):
    with pytest.raises(StageError, match="no verdict"):
        _verdict(tmp_path, text)


def test_mismatch_cut_before_summary_is_still_a_mismatch(tmp_path):
    assert _verdict(tmp_path, _cut_before(MISMATCH_LOG, "Important Summary")) is False


# ---------------------------------------------------------------- the port check

XOR2 = {"X": "O", "A": "I", "B": "I", "VDD": "B", "VSS": "B"}
CDL = """* a test CDL written for this file
.SUBCKT leap_xor2_1 X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 X A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
"""


def test_declared_ports_pass():
    assert lvs.port_problems(CDL, {"leap_xor2_1": XOR2}) == []


def test_continuation_and_case_are_read_as_spice_does():
    text = CDL.replace(".SUBCKT leap_xor2_1 X A B VDD VSS", ".subckt LEAP_XOR2_1 x a\n+ b VDD\n+ vss")
    assert lvs.port_problems(text, {"leap_xor2_1": XOR2}) == []


def test_kit_cell_ports_against_its_own_order():
    from snippass import kit
    text = kit.stdcell_cdl().read_text()
    mux = {"X": "O", "A0": "I", "A1": "I", "S": "I", "VDD": "B", "VSS": "B"}
    assert lvs.port_problems(text, {"sg13g2_mux2_1": mux}) == []
    swapped = {"X": "O", "S": "I", "A1": "I", "A0": "I", "VDD": "B", "VSS": "B"}
    assert lvs.port_problems(text, {"sg13g2_mux2_1": swapped}) == [
        "sg13g2_mux2_1: .SUBCKT ports X A0 A1 S VDD VSS, declared X S A1 A0 VDD VSS"]


@pytest.mark.parametrize("text,problem", [
    (CDL.replace("X A B VDD", "X B A VDD"), "leap_xor2_1: .SUBCKT ports X B A VDD VSS, declared X A B VDD VSS"),
    (CDL.replace("X A B VDD", "A X B VDD"), "leap_xor2_1: .SUBCKT ports A X B VDD VSS, declared X A B VDD VSS"),
    (CDL.replace("VDD VSS\n", "VSS VDD\n"), "leap_xor2_1: .SUBCKT ports X A B VSS VDD, declared X A B VDD VSS"),
    (CDL.replace("X A B VDD VSS", "X A B VDD"), "leap_xor2_1: .SUBCKT ports X A B VDD, declared X A B VDD VSS"),
    (CDL.replace("X A B VDD VSS", "X A B C VDD VSS"), "leap_xor2_1: .SUBCKT ports X A B C VDD VSS, declared"),
    (CDL.replace("A:I B:I", "A:O B:I"), "leap_xor2_1: *.PININFO A:O, declared A:I"),
    (CDL.replace("X:O", "X:I"), "leap_xor2_1: *.PININFO X:I, declared X:O"),
    (CDL.replace("VDD:B", "VDD:I"), "leap_xor2_1: *.PININFO VDD:I, declared VDD:B"),
    (CDL.replace(" B:I", ""), "leap_xor2_1: *.PININFO lacks B"),
    (CDL.replace("B:I", "B:I A:I"), "leap_xor2_1: *.PININFO gives A twice"),
    (CDL.replace("B:I", "B:I C:I"), "leap_xor2_1: *.PININFO names C, not a declared pin"),
    (CDL.replace("B:I", "B:I C"), "leap_xor2_1: *.PININFO entry 'C' is not PIN:DIRECTION"),
    (CDL.replace("*.PININFO A:I B:I X:O VDD:B VSS:B\n", ""), "leap_xor2_1: no *.PININFO line"),
    (CDL.replace("leap_xor2_1", "leap_xnor2_1"), "leap_xor2_1: no .SUBCKT definition"),
    (CDL + CDL, "leap_xor2_1: 2 .SUBCKT definitions"),
    ("", "leap_xor2_1: no .SUBCKT definition"),
], ids=["inputs-swapped", "input-output-swapped", "rails-swapped", "port-lost", "port-extra",
        "input-as-output", "output-as-input", "rail-as-input", "pininfo-lacks-pin", "pininfo-twice",
        "pininfo-unknown-pin", "pininfo-garbled", "no-pininfo", "no-subckt", "two-subckts", "empty"])
def test_each_port_problem_is_named(text, problem):
    got = lvs.port_problems(text, {"leap_xor2_1": XOR2})
    assert len(got) == 1 and got[0].startswith(problem), got


def test_only_the_declared_cells_are_checked():
    other = CDL.replace("leap_xor2_1", "other_cell").replace("X A B VDD", "B A X VDD")
    assert lvs.port_problems(CDL + other, {"leap_xor2_1": XOR2}) == []
    # one failing cell among passing ones is named, and only it
    assert lvs.port_problems(CDL + other, {"leap_xor2_1": XOR2, "other_cell": XOR2}) == [
        "other_cell: .SUBCKT ports B A X VDD VSS, declared X A B VDD VSS"]
    assert lvs.port_problems(other + CDL, {"other_cell": XOR2, "leap_xor2_1": XOR2}) == [
        "other_cell: .SUBCKT ports B A X VDD VSS, declared X A B VDD VSS"]


# ---------------------------------------------------------------- the verdict: deck AND ports

@pytest.fixture
def deck_says(monkeypatch):
    """run_lvs with the kit deck replaced by one writing a committed log (match or mismatch)."""
    def use(log_text):
        def fake_run(cmd, stdout, **kw):
            stdout.write(log_text)
        monkeypatch.setattr(lvs.subprocess, "run", fake_run)
    return use


@pytest.mark.parametrize("log,ports_ok,match", [
    ("match", True, True), ("match", False, False), ("mismatch", True, False), ("mismatch", False, False)])
def test_verdict_is_the_deck_and_the_ports(deck_says, tmp_path, log, ports_ok, match):
    deck_says(MATCH_LOG if log == "match" else MISMATCH_LOG)
    cdl = tmp_path / "c.cdl"
    cdl.write_text(CDL if ports_ok else CDL.replace("X A B VDD", "X B A VDD"))
    res = lvs.run_lvs(tmp_path / "c.gds", cdl, "leap_xor2_1", tmp_path / "lvs", declared={"leap_xor2_1": XOR2})
    assert res.match is match and res.deck_match is (log == "match") and (res.port_problems == ()) is ports_ok
    summary = res.summary()
    assert ("MISMATCH" in summary) is (not match)
    assert (".SUBCKT ports X B A VDD VSS" in summary) is (not ports_ok)
    assert ("the kit deck's compare fails" in summary) is (log == "mismatch")


def test_no_deck_verdict_raises_even_with_good_ports(deck_says, tmp_path):
    deck_says(_cut_before(MATCH_LOG, "Important Summary"))
    cdl = tmp_path / "c.cdl"
    cdl.write_text(CDL)
    with pytest.raises(StageError, match="no verdict"):
        lvs.run_lvs(tmp_path / "c.gds", cdl, "leap_xor2_1", tmp_path / "lvs", declared={"leap_xor2_1": XOR2})


def test_tolerance_is_klayouts_default_for_the_kit_mos():
    """The kit's deck sets equal_parameters only on non-MOS classes (its MOS classes get
    KLayout's default delegate: 1e-6 relative, 0 absolute); a deck that starts setting one
    for the MOS classes changes the setup, and this constant must follow."""
    from snippass import kit
    decks = kit.kit_file("libs.tech/klayout/tech/lvs")
    setters = [(p.name, ln.strip()) for p in sorted(decks.rglob("*.lvs"))
               for ln in p.read_text().splitlines() if "equal_parameters" in ln and not ln.strip().startswith("#")]
    assert setters and all(name == "custom_devices.lvs" for name, _ in setters), setters
    assert "tolerance(" not in "".join(p.read_text() for p in decks.rglob("*.lvs"))
    assert (lvs.MOS_WL_RELATIVE_TOLERANCE, lvs.MOS_WL_ABSOLUTE_TOLERANCE_UM) == (1e-6, 0.0)
