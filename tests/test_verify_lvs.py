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
