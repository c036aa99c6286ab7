"""Shared fixtures. Sign-off tests read what `python -m snippass.build` and
`python -m snippass.schematic` wrote into build/ (`make test` runs both first); a missing kit
fails every test with `nokit`."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from snippass import kit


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
