import tomllib

import pytest

from conftest import CASES
from meso import build
from meso.template import ROW_HEIGHT, profile, rule


def stack(name: str) -> tuple[dict, float]:
    case = tomllib.loads((CASES / "islands" / f"{name}.toml").read_text())
    height = 0.0
    for step in case["step"]:
        if "width" in step:
            height += case[step["width"]]
        else:
            height += sum(rule(item) for item in step["rules"])
    return case, round(height, 3)


def test_first_stack_fails_in_one_row():
    case, height = stack("first")
    assert height == pytest.approx(2.72)
    bottom = profile().half_tap + rule("NW.f")
    above = ROW_HEIGHT - profile().nwell_beyond - (bottom + height)
    mirrored = 2 * bottom
    assert above < rule("NW.b1")
    assert mirrored < rule("NW.b1")


def test_corrected_stack_fits_the_double_row():
    case, height = stack("corrected")
    assert height == pytest.approx(3.04)
    bottom = ROW_HEIGHT - height / 2
    assert case["rows"] == 2
    assert bottom >= rule("HW.a") / 2


def test_drawn_island_keeps_its_spacings():
    recipe = build.recipe("LSUP_X1")
    plan = recipe.Plan()
    band = profile().nwell_beyond
    assert plan.nwell_low >= rule("HW.a") / 2
    assert recipe.HEIGHT - plan.nwell_high >= rule("HW.a") / 2
    assert plan.island_left - (plan.lv + band) >= rule("HW.a")
    assert (plan.width - band) - plan.island_right >= rule("HW.a")


@pytest.mark.parametrize("name", ["first", "corrected"])
def test_garbled_stack_fails(tmp_path, monkeypatch, name):
    import conftest
    folder = tmp_path / "islands"
    folder.mkdir()
    (folder / f"{name}.toml").write_text("row_height = 5.04\n[[step]]\nlayer = 'ring'\nrules = ['HG.x']\n")
    monkeypatch.setattr(conftest, "CASES", tmp_path)
    monkeypatch.setitem(globals(), "CASES", tmp_path)
    with pytest.raises(Exception, match="HG.x"):
        stack(name)
