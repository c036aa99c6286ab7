"""Every table of figures in README.md and docs/*.md names the run that made it.

A table is a line starting with `|` followed by a separator row (`|---|...`), outside fenced code
blocks; its first line (the header) names it in messages. It holds figures when any body cell
(the rows after the separator) contains a digit.

Its caption is the paragraph directly above it: from the line above the table, blank lines are
skipped, then every consecutive non-blank line is taken upwards up to (not including) a blank
line, a heading (`#`), a code fence, a table row or the start of the file. The caption must be a
run line in one of two forms:

- generated: a command in backticks (`make ...`, `python -m ...`, `.venv/bin/python -m ...`),
  the word "written" or "generated" (any case) and a re-check ("checked", "checks",
  "re-checked", "re-checks", "re-simulated", "re-simulates" or "regeneration");
- measured by hand: a command in backticks, a commit ("commit <7 to 40 hex digits>") and a
  number of cores ("<N> cores").

Every hash named as "commit <hash>" must be a commit of this repository
(`git cat-file -e <hash>^{commit}` run in the repository), whichever form the caption takes.
A file that cannot be read is a failure, never a pass.
"""
from __future__ import annotations

import re
import subprocess
from functools import cache
from pathlib import Path

from snippass import kit

# The files whose figures must name their runs; docs/*.md is listed at test time so that a new
# document is checked too.
NAMED_DOCS = ("README.md", "docs/logic.md", "docs/sizing.md")

SEPARATOR = re.compile(r"^\s*\|(\s*:?-{3,}:?\s*\|)+\s*$")
FENCE = re.compile(r"^\s*(```|~~~)")
COMMAND = re.compile(r"`(?:make\b|(?:\.venv/bin/)?python3? -m [\w.]+)[^`]*`")
WRITTEN = re.compile(r"\b(?:written|generated)\b", re.I)
RECHECK = re.compile(r"\b(?:re-)?check(?:ed|s)\b|\bre-simulat(?:ed|es)\b|\bregeneration\b", re.I)
COMMIT = re.compile(r"\bcommits? ([0-9a-f]{7,40})\b")
CORES = re.compile(r"\b\d+ cores?\b")


@cache
def is_commit(sha: str) -> bool:
    """git itself missing raises (the check cannot run, so the test fails); outside a git
    repository every hash is reported as not a commit."""
    done = subprocess.run(["git", "cat-file", "-e", f"{sha}^{{commit}}"], cwd=kit.REPO,
                          capture_output=True, text=True)
    return done.returncode == 0


def tables(text: str) -> list[tuple[int, str, list[str], list[str]]]:
    """(line number of the header, header line, caption lines, body lines) of every table
    outside code fences."""
    lines = text.splitlines()
    fenced, in_fence = set(), False
    for i, line in enumerate(lines):
        if FENCE.match(line):
            in_fence = not in_fence
            fenced.add(i)
        elif in_fence:
            fenced.add(i)
    found, i = [], 0
    while i < len(lines) - 1:
        if (i not in fenced and lines[i].lstrip().startswith("|") and i + 1 not in fenced
                and SEPARATOR.match(lines[i + 1])):
            end = i + 2
            while end < len(lines) and end not in fenced and lines[end].lstrip().startswith("|"):
                end += 1
            found.append((i + 1, lines[i].strip(), caption(lines, i, fenced), lines[i + 2:end]))
            i = end
        else:
            i += 1
    return found


def caption(lines: list[str], first: int, fenced: set[int]) -> list[str]:
    """The paragraph directly above line `first` (the rule in the module docstring)."""
    j = first - 1
    while j >= 0 and not lines[j].strip():
        j -= 1
    out = []
    while (j >= 0 and lines[j].strip() and j not in fenced
           and not lines[j].lstrip().startswith(("#", "|"))):
        out.insert(0, lines[j])
        j -= 1
    return out


def holds_figures(body: list[str]) -> bool:
    return any(ch.isdigit() for row in body for ch in row)


def run_line_problems(text: str) -> list[str]:
    """Why a caption is not a run line; empty when it is one."""
    if not text.strip():
        return ["no caption paragraph above it"]
    bad = [f"commit {sha} is not a commit of this repository"
           for sha in COMMIT.findall(text) if not is_commit(sha)]
    if bad:
        return bad
    has_command = bool(COMMAND.search(text))
    if has_command and WRITTEN.search(text) and RECHECK.search(text):
        return []
    if has_command and COMMIT.search(text) and CORES.search(text):
        return []
    why = []
    if not has_command:
        why.append("names no command in backticks")
    if not (WRITTEN.search(text) and RECHECK.search(text)):
        why.append("does not say it is written or generated and what re-checks it")
    if not COMMIT.search(text):
        why.append("names no commit")
    if not CORES.search(text):
        why.append("names no number of cores")
    return why


def tables_without_run(text: str, path: str) -> list[str]:
    """One message per table of figures whose caption is not a run line, naming the file and
    the table's first line (and its line number: several tables may share a header)."""
    out = []
    for lineno, header, cap, body in tables(text):
        if holds_figures(body):
            why = run_line_problems(" ".join(line.strip() for line in cap))
            if why:
                out.append(f"{path} line {lineno}: table '{header}': no run line ({'; '.join(why)})")
    return out


def file_problems(path: Path) -> list[str]:
    """tables_without_run of a file; a file that is not there is a problem, not a pass."""
    if not path.is_file():
        return [f"{path}: missing, so its tables cannot be checked"]
    return tables_without_run(path.read_text(), path.relative_to(kit.REPO).as_posix()
                              if path.is_relative_to(kit.REPO) else str(path))


def doc_paths() -> list[Path]:
    return [kit.REPO / "README.md"] + sorted((kit.REPO / "docs").glob("*.md"))


# ---- the real files

def test_named_docs_are_checked():
    """The listing finds the documents named here (a wrong glob would check nothing)."""
    found = {p.relative_to(kit.REPO).as_posix() for p in doc_paths()}
    assert set(NAMED_DOCS) <= found, sorted(found)


def test_every_figures_table_names_its_run():
    problems = [m for p in doc_paths() for m in file_problems(p)]
    assert problems == []


def test_each_named_doc_holds_figure_tables():
    """The table reader sees the tables these files hold (a reader that found none would pass
    every file)."""
    for rel in NAMED_DOCS:
        found = [h for _, h, _, body in tables((kit.REPO / rel).read_text()) if holds_figures(body)]
        assert found, f"{rel}: no table of figures found"


# ---- planted cases

TABLE = "| cell | width |\n|---|---|\n| `x` | 10 |\n"
HEADER = "| cell | width |"


def _doc(caption_text: str, table: str = TABLE) -> str:
    return f"# Doc\n\nIntro paragraph with `make` written and checked.\n\n{caption_text}\n\n{table}"


# _doc puts the table's first line on line 7
WHERE = f"docs/planted.md line 7: table '{HEADER}': no run line ("


def test_figures_without_run_line_fail():
    msgs = tables_without_run(_doc("The widths:"), "docs/planted.md")
    assert len(msgs) == 1
    assert msgs[0].startswith(WHERE)
    assert "names no command in backticks" in msgs[0]


def test_figures_under_a_heading_without_caption_fail():
    msgs = tables_without_run(f"Text `make` written, checked.\n\n## Widths\n\n{TABLE}", "README.md")
    assert msgs == [f"README.md line 5: table '{HEADER}': no run line (no caption paragraph above it)"]


def test_commit_not_in_repository_fails():
    assert not is_commit("0000000")
    cap = "Measured by `python -m snippass.block.pin_access`, commit 0000000, 8 cores."
    msgs = tables_without_run(_doc(cap), "docs/planted.md")
    assert msgs == [WHERE + "commit 0000000 is not a commit of this repository)"]


def test_a_bad_commit_fails_even_in_a_generated_caption():
    msgs = tables_without_run(_doc("Written by `make`, re-checked by `make xcheck` (commit 0000000)."),
                              "docs/planted.md")
    assert msgs == [WHERE + "commit 0000000 is not a commit of this repository)"]


def test_commit_without_cores_fails():
    assert is_commit("54d201f")
    msgs = tables_without_run(_doc("Measured by `python -m snippass.block.pin_access`, commit 54d201f."),
                              "docs/planted.md")
    assert len(msgs) == 1 and msgs[0].startswith(WHERE)
    assert "names no number of cores" in msgs[0]
    assert "names no command" not in msgs[0] and "names no commit" not in msgs[0]


def test_cores_without_command_fails():
    msgs = tables_without_run(_doc("Measured at commit 54d201f on 8 cores."), "docs/planted.md")
    assert len(msgs) == 1 and msgs[0].startswith(WHERE)
    assert "names no command in backticks" in msgs[0]
    assert "names no number of cores" not in msgs[0] and "names no commit" not in msgs[0]


def test_written_without_recheck_fails():
    msgs = tables_without_run(_doc("Written by `make`."), "docs/planted.md")
    assert len(msgs) == 1 and msgs[0].startswith(WHERE)
    assert "and what re-checks it" in msgs[0]


def test_table_without_numbers_needs_no_run_line():
    table = "| file | what |\n|---|---|\n| `a.lef` | abstracts |\n"
    assert tables_without_run(_doc("The files:", table), "docs/planted.md") == []


def test_generated_table_naming_command_and_recheck_passes():
    cap = "Generated by `python -m snippass.schematic --install` (CI checks it equals its regeneration)."
    assert tables_without_run(_doc(cap), "docs/planted.md") == []


def test_measured_table_naming_command_commit_and_cores_passes():
    cap = "Measured by `python -m snippass.block.pin_access --lef L CELL...`, commit 54d201f, 8 cores:"
    assert tables_without_run(_doc(cap), "docs/planted.md") == []


def test_run_line_must_be_in_the_paragraph_right_above():
    """A run line two paragraphs up does not name this table's run."""
    text = (f"# Doc\n\nWritten by `make`, checked by `make xcheck`.\n\nThe widths:\n\n{TABLE}")
    assert len(tables_without_run(text, "docs/planted.md")) == 1


def test_tables_in_code_fences_are_not_tables():
    text = f"# Doc\n\n```\n{TABLE}```\n"
    assert tables(text) == []


def test_every_figures_table_of_a_file_is_checked():
    """Two tables: the second, without a run line, fails alone."""
    good = "Measured by `make`, commit 54d201f, 8 cores:"
    other = "| pin | points |\n|---|---|\n| A | 3 |\n"
    msgs = tables_without_run(_doc(good) + f"\nMore figures:\n\n{other}", "README.md")
    assert msgs == ["README.md line 13: table '| pin | points |': no run line "
                    "(names no command in backticks; "
                    "does not say it is written or generated and what re-checks it; "
                    "names no commit; names no number of cores)"]


def test_missing_file_fails(tmp_path):
    for name in ("README.md", "docs/logic.md"):
        path = tmp_path / name
        assert file_problems(path) == [f"{path}: missing, so its tables cannot be checked"]
