"""The DRC verdict: a report left by an earlier run is never read, and a rule table that
crashed in the kit's parallel mode fails the run even though the deck exits 0."""
import sys

import klayout.rdb as rdb
import pytest

from snippass.errors import StageError
from snippass.verify import drc

# Stands in for the kit's run_drc.py: writes an empty report into --run_dir, logs what
# FAKE_LOG says and exits 0, as the real deck does after a table crashed under --mp.
FAKE_DECK = """
import os, shutil, sys
run_dir = [a.split("=", 1)[1] for a in sys.argv if a.startswith("--run_dir=")][0]
shutil.copy(os.environ["FAKE_LYRDB"], os.path.join(run_dir, "cell_full.lyrdb"))
print(os.environ["FAKE_LOG"])
"""


@pytest.fixture
def fake_deck(tmp_path, monkeypatch):
    deck = tmp_path / "run_drc.py"
    deck.write_text(FAKE_DECK)
    empty = tmp_path / "empty.lyrdb"
    rdb.ReportDatabase("drc").save(str(empty))
    monkeypatch.setenv("FAKE_LYRDB", str(empty))
    monkeypatch.setattr(drc.kit, "kit_file", lambda rel: deck)
    monkeypatch.setattr(drc.kit, "kit_python", lambda: sys.executable)
    return tmp_path


def test_clean_run_is_clean(fake_deck, monkeypatch):
    monkeypatch.setenv("FAKE_LOG", "all tables done")
    assert drc.run_drc(fake_deck / "x.gds", "cell", fake_deck / "run").clean


def test_crashed_table_fails_the_run(fake_deck, monkeypatch):
    monkeypatch.setenv("FAKE_LOG", "ERROR | metal1 generated an exception: boom")
    with pytest.raises(StageError, match="crashed"):
        drc.run_drc(fake_deck / "x.gds", "cell", fake_deck / "run")


def test_report_of_an_earlier_run_is_not_read(fake_deck, monkeypatch):
    monkeypatch.setenv("FAKE_LOG", "all tables done")
    run = fake_deck / "run"
    run.mkdir()
    (run / "old_full.lyrdb").write_text("left by an earlier run")
    assert drc.run_drc(fake_deck / "x.gds", "cell", run).clean
    assert [p.name for p in run.glob("*_full.lyrdb")] == ["cell_full.lyrdb"]


def test_folder_without_report_is_an_error(tmp_path):
    with pytest.raises(StageError, match="0 reports"):
        drc.report_items(tmp_path)
