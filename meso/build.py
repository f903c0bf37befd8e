import argparse
import importlib.util
import sys
from pathlib import Path
from types import ModuleType

from meso import lef
from meso.device import BuildError
from meso.draw import Cell
from meso.magic import generate
from meso.template import ROOT, ROW_HEIGHT, SITE_WIDTH, RuleError, check_width

CELLS = ["INV_X1", "INV_X4", "BUF_X4", "TAP_X1", "LSUP_X1", "ISOLO_X1"]
GDS_DIR = ROOT / "build" / "gds"
LEF_DIR = ROOT / "build" / "lef"


def recipe(name: str) -> ModuleType:
    path = ROOT / "cells" / name / "layout.py"
    if not path.is_file():
        raise BuildError(f"{name}: no layout recipe at {path}")
    spec = importlib.util.spec_from_file_location(f"recipe_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build(name: str) -> Path:
    gds_path, lef_path = GDS_DIR / f"{name}.gds", LEF_DIR / f"{name}.lef"
    for stale in (gds_path, lef_path):
        stale.unlink(missing_ok=True)
    try:
        return draw(name, gds_path, lef_path)
    except RuleError as error:
        message = str(error)
        raise RuleError(message if message.startswith(f"{name}:") else f"{name}: {message}") from error


def draw(name: str, gds_path: Path, lef_path: Path) -> Path:
    module = recipe(name)
    devices = generate(name, getattr(module, "DEVICES", []))
    rows = getattr(module, "ROWS", 1)
    cell = Cell(name, round(module.SITES * SITE_WIDTH, 3), round(rows * ROW_HEIGHT, 3))
    module.draw(cell, devices)
    check_width(name, cell.width, module.needed_width())
    staged_gds, staged_lef = gds_path.with_suffix(".staged"), lef_path.with_suffix(".staged")
    try:
        cell.save(staged_gds)
        lef.write(cell, staged_lef)
        staged_gds.replace(gds_path)
        staged_lef.replace(lef_path)
    except OSError as error:
        for path in (staged_gds, staged_lef, gds_path, lef_path):
            path.unlink(missing_ok=True)
        raise BuildError(f"{name}: could not write its views: {error}") from error
    return gds_path


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m meso.build")
    parser.add_argument("cells", nargs="*", default=CELLS)
    arguments = parser.parse_args(argv)
    failed = 0
    for name in arguments.cells:
        try:
            path = build(name)
            print(f"built {name}: {path.relative_to(ROOT)}")
        except (BuildError, RuleError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
        except Exception as error:
            print(f"error: {name}: {type(error).__name__}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
