"""Shared fixtures. Sign-off tests read what `python -m snippass.build` and
`python -m snippass.schematic` wrote into build/ (`make test` runs both first); a missing kit
fails every test with `nokit`."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from snippass import kit
from snippass.fileio import write_text

# Every test's outcome in this run, by node id from the repo root: build/tests/outcomes.json is
# the evidence the gap list reads for the release plan's `tests` items (snippass/release_plan.py).
_OUTCOMES: dict[str, str] = {}
_ROOT: list[Path] = []


def pytest_configure(config):
    _ROOT[:] = [Path(config.rootpath)]


def pytest_sessionstart(session):
    # an earlier run's outcomes are no evidence for this one, even if this run stops early
    (kit.BUILD / "tests" / "outcomes.json").unlink(missing_ok=True)


def pytest_runtest_logreport(report):
    """Passed only when setup, call and teardown all passed."""
    path, _, rest = report.nodeid.partition("::")
    nodeid = f"{(_ROOT[0] / path).resolve().relative_to(kit.REPO).as_posix()}::{rest}"
    if report.failed or report.skipped:
        _OUTCOMES[nodeid] = "failed"
    elif report.when == "call" and _OUTCOMES.get(nodeid) != "failed":
        _OUTCOMES[nodeid] = "passed"


def pytest_sessionfinish(session, exitstatus):
    write_text(kit.BUILD / "tests" / "outcomes.json",
               json.dumps({"tests": dict(sorted(_OUTCOMES.items()))}, indent=1) + "\n")


@pytest.fixture(scope="session", autouse=True)
def _kit_present():
    kit.pdk_root()  # raises NoKitError ("nokit: ...") and so fails the test; never skips


@pytest.fixture(scope="session")
def figures() -> dict:
    path = kit.BUILD / "figures.json"
    assert path.exists(), f"{path} missing: the build failed or was not run (make test runs it)"
    return json.loads(path.read_text())


@pytest.fixture(scope="session")
def schematic_figures() -> dict:
    path = kit.BUILD / "schematic" / "figures.json"
    assert path.exists(), f"{path} missing: the schematic check failed or was not run (make test runs it)"
    return json.loads(path.read_text())


@pytest.fixture(scope="session")
def views() -> Path:
    return kit.BUILD / "views"


@pytest.fixture(scope="session")
def built_cells(figures) -> list[str]:
    return sorted(figures["cells"])
