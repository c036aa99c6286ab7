"""The DRC verdict: items counted from the report, the deck's exit code agreeing with them;
a report left by an earlier run is never read, and a rule table that crashed in the kit's
parallel mode fails the run even though the deck exits 0."""
import sys

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from snippass.errors import StageError
from snippass.verify import drc

# Stands in for the kit's run_drc.py: copies FAKE_LYRDB as the report into --run_dir, logs
# what FAKE_LOG says and exits FAKE_EXIT (0 unless set, as the real deck does after a table
# crashed under --mp).
FAKE_DECK = """
import os, shutil, sys
run_dir = [a.split("=", 1)[1] for a in sys.argv if a.startswith("--run_dir=")][0]
shutil.copy(os.environ["FAKE_LYRDB"], os.path.join(run_dir, "cell_full.lyrdb"))
print(os.environ["FAKE_LOG"])
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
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


@pytest.mark.parametrize("by_rule, exit_code, errors", [
    ({}, 0, 0),                          # no item, exit 0: clean
    ({"M1.b": 1}, 1, 1),                 # one item, exit 1: one error
    ({"M1.b": 2, "Cnt.a": 1}, 1, 3),     # items are counted over every rule
])
def test_verdict_counts_items(by_rule, exit_code, errors):
    result = drc.verdict("cell", exit_code, by_rule)
    assert result.errors == errors
    assert result.clean is (errors == 0)


@pytest.mark.parametrize("by_rule, exit_code", [
    ({}, 1),              # the deck says violations, the report has none
    ({"M1.b": 1}, 0),     # the deck says clean, the report has one item
    ({"M1.b": 1}, 2),     # an exit that is neither clean nor violations
    ({}, 2),
])
def test_verdict_exit_code_must_agree_with_report(by_rule, exit_code):
    with pytest.raises(StageError, match=f"exit {exit_code} disagrees"):
        drc.verdict("cell", exit_code, by_rule)


def test_crash_line_anywhere_in_the_log_fails(fake_deck, monkeypatch):
    monkeypatch.setenv("FAKE_LOG", "table metal1 done\nERROR | via1 generated an exception: x\ntable metal2 done")
    with pytest.raises(StageError, match="crashed"):
        drc.run_drc(fake_deck / "x.gds", "cell", fake_deck / "run")


def _one_item_report(path):
    db = rdb.ReportDatabase("drc")
    db.create_item(db.create_cell("cell").rdb_id(), db.create_category("M1.b").rdb_id())
    db.save(str(path))
    return path


def test_run_drc_one_item_exit_1_is_one_error(fake_deck, monkeypatch):
    monkeypatch.setenv("FAKE_LOG", "all tables done")
    monkeypatch.setenv("FAKE_LYRDB", str(_one_item_report(fake_deck / "one.lyrdb")))
    monkeypatch.setenv("FAKE_EXIT", "1")
    result = drc.run_drc(fake_deck / "x.gds", "cell", fake_deck / "run")
    assert (result.clean, result.errors, result.by_rule) == (False, 1, {"M1.b": 1})


def test_run_drc_one_item_exit_0_raises(fake_deck, monkeypatch):
    monkeypatch.setenv("FAKE_LOG", "all tables done")
    monkeypatch.setenv("FAKE_LYRDB", str(_one_item_report(fake_deck / "one.lyrdb")))
    with pytest.raises(StageError, match="exit 0 disagrees with report"):
        drc.run_drc(fake_deck / "x.gds", "cell", fake_deck / "run")


def _report(path, items_by_rule):
    """A KLayout report database as the kit deck writes it: one category per rule, one item
    per violation (each with its marker box), all in one cell."""
    db = rdb.ReportDatabase("drc")
    cell = db.create_cell("cell")
    for rule, n in items_by_rule.items():
        cat = db.create_category(rule)
        for k in range(n):
            item = db.create_item(cell.rdb_id(), cat.rdb_id())
            item.add_value(kdb.DBox(k, 0, k + 0.1, 0.1))
    db.save(str(path))
    return path


def test_several_items_in_one_category_are_each_counted(fake_deck, monkeypatch):
    """Counting categories (or items of the first category only) would give 2 or 3, not 5."""
    report = _report(fake_deck / "five.lyrdb", {"M1.b": 3, "Cnt.a": 2})
    assert drc.count_items(report) == {"M1.b": 3, "Cnt.a": 2}
    monkeypatch.setenv("FAKE_LOG", "all tables done")
    monkeypatch.setenv("FAKE_LYRDB", str(report))
    monkeypatch.setenv("FAKE_EXIT", "1")
    result = drc.run_drc(fake_deck / "x.gds", "cell", fake_deck / "run")
    assert (result.clean, result.errors) == (False, 5)
    assert result.by_rule == {"M1.b": 3, "Cnt.a": 2}
