import pytest

from meso import build, lef
from meso.device import BuildError
from meso.template import ROOT, RuleError


def stale_views(folders, name):
    for folder, suffix in zip(folders, (".gds", ".lef")):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}{suffix}").write_text("stale")


def assert_nothing_left(folders, name):
    gds, lef_dir = folders
    left = [path.name for path in (gds / f"{name}.gds", lef_dir / f"{name}.lef") if path.exists()]
    left += [path.name for folder in folders for path in folder.glob(f"{name}.partial*")]
    assert not left, f"failed build of {name} left {left}"


# RECIPES

@pytest.mark.parametrize("name", build.CELLS)
def test_every_listed_cell_has_a_recipe(name):
    assert (ROOT / "cells" / name / "layout.py").is_file(), f"{name} is listed in meso.build.CELLS but has no cells/{name}/layout.py"


def test_missing_recipe_names_the_cell(build_dirs):
    with pytest.raises(BuildError, match="NOKIT_X9: no layout recipe"):
        build.build("NOKIT_X9")


def test_main_reports_the_failed_cell(build_dirs, capsys):
    assert build.main(["NOKIT_X9"]) == 1
    assert "NOKIT_X9" in capsys.readouterr().err


def test_case_recipe_builds(build_dirs, case_cells):
    path = build.build("EXACT_X1")
    gds, lef_dir = build_dirs
    assert path == gds / "EXACT_X1.gds" and path.stat().st_size > 0
    assert "MACRO EXACT_X1" in (lef_dir / "EXACT_X1.lef").read_text()


# FAILED BUILDS

@pytest.mark.parametrize("name, error, message", [
    ("NOKIT_X9", BuildError, "NOKIT_X9: no layout recipe"),
    ("NOKIT_X1", BuildError, "NOKIT_X1: device MN0 names an unknown model nokit_nmos"),
    ("EMPTY_X1", BuildError, "EMPTY_X1: empty Metal1 box"),
    ("NARROW_X1", RuleError, "NARROW_X1: drawn width 1.440 um is narrower"),
    ("SHORT_X1", RuleError, "SHORT_X1: drawn width 1.440 um is narrower"),
])
def test_failed_build_leaves_no_views(build_dirs, case_cells, scratch_devices, name, error, message):
    stale_views(build_dirs, name)
    with pytest.raises(error, match=message):
        build.build(name)
    assert_nothing_left(build_dirs, name)


def test_magic_failure_leaves_no_views(build_dirs, scratch_devices, tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "magic").write_text("#!/bin/sh\nexit 0\n")
    (folder / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    stale_views(build_dirs, "INV_X1")
    with pytest.raises(BuildError, match="INV_X1: Magic wrote no GDS"):
        build.build("INV_X1")
    assert_nothing_left(build_dirs, "INV_X1")


def test_lef_failure_leaves_no_gds(build_dirs, case_cells, monkeypatch):
    def full_disk(cell, path):
        raise OSError(28, "No space left on device", str(path))

    monkeypatch.setattr(lef, "write", full_disk)
    with pytest.raises(BuildError, match="EXACT_X1: could not write its views"):
        build.build("EXACT_X1")
    assert_nothing_left(build_dirs, "EXACT_X1")


def test_missing_rule_names_the_cell(build_dirs, case_cells):
    with pytest.raises(RuleError, match=r"^NORULE_X1: rule HG\.x is missing from hardening\.toml"):
        build.build("NORULE_X1")
    assert_nothing_left(build_dirs, "NORULE_X1")


def test_main_reports_the_cell_of_a_missing_rule(build_dirs, case_cells, capsys):
    assert build.main(["NORULE_X1"]) == 1
    assert "error: NORULE_X1: rule HG.x is missing" in capsys.readouterr().err
