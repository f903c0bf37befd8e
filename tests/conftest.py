from pathlib import Path

import pytest

from meso import build, magic, pcell, template

CASES = Path(__file__).resolve().parent / "cases"
RECIPES = sorted(path.parent.name for path in (template.ROOT / "cells").glob("*/layout.py"))

CACHED = (template.kit_rules, template.hardening_rules, template.kit_layers, template.tracks, template.profile)


def clear_caches() -> None:
    for function in CACHED:
        function.cache_clear()


@pytest.fixture
def fresh_rules():
    """Rule tables read again, before and after a test that points them elsewhere."""
    clear_caches()
    yield
    clear_caches()


@pytest.fixture
def build_dirs(tmp_path, monkeypatch):
    """GDS and LEF written to a scratch folder, so a test never touches build/."""
    gds, lef = tmp_path / "gds", tmp_path / "lef"
    monkeypatch.setattr(build, "GDS_DIR", gds)
    monkeypatch.setattr(build, "LEF_DIR", lef)
    return gds, lef


@pytest.fixture
def case_cells(monkeypatch):
    """Recipes taken from tests/cases/cells instead of cells/."""
    monkeypatch.setattr(build, "ROOT", CASES)


@pytest.fixture
def scratch_devices(tmp_path, monkeypatch):
    folder = tmp_path / "devices"
    monkeypatch.setattr(magic, "DEVICE_DIR", folder)
    monkeypatch.setattr(pcell, "DEVICE_DIR", folder)
    return folder
