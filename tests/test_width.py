import klayout.db as db
import pytest

from conftest import RECIPES
from meso import build
from meso.template import DBU, SITE_WIDTH, RuleError, check_width, layer


def drawn_width(path) -> float:
    """Width of the cell boundary in a built GDS, in um."""
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer("prBoundary.boundary"))
    shapes = db.Region() if index is None else db.Region(layout.top_cell().begin_shapes_rec(index))
    assert not shapes.is_empty(), f"{path.name} has no cell boundary"
    return shapes.bbox().width() * DBU


@pytest.mark.parametrize("name", RECIPES)
def test_drawn_width_covers_rules(build_dirs, name):
    path = build.build(name)
    module = build.recipe(name)
    width, needed = drawn_width(path), module.needed_width()
    check_width(name, width, needed)
    assert width >= needed - DBU / 2
    assert width == pytest.approx(module.SITES * SITE_WIDTH), f"{name} boundary does not match its {module.SITES} sites"


# CASES AROUND THE LIMIT

def test_exact_width_passes(build_dirs, case_cells):
    path = build.build("EXACT_X1")
    assert drawn_width(path) == pytest.approx(build.recipe("EXACT_X1").needed_width())


@pytest.mark.parametrize("name, needed", [("NARROW_X1", "1.920"), ("SHORT_X1", "1.445")])
def test_narrow_recipe_fails_width_check(build_dirs, case_cells, name, needed):
    with pytest.raises(RuleError, match=rf"{name}: drawn width 1.440 um is narrower than the {needed} um"):
        build.build(name)


def test_cell_without_boundary_fails(build_dirs, case_cells):
    path = build.build("UNBOUNDED_X1")
    with pytest.raises(AssertionError, match="UNBOUNDED_X1.gds has no cell boundary"):
        drawn_width(path)
