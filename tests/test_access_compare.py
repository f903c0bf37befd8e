import pytest

from conftest import CASES
from meso import access_compare

FOLDER = CASES / "access_compare"


def run(capsys, checker, points):
    try:
        access_compare.main([str(FOLDER / checker), "--points", str(FOLDER / points)])
        code = 0
    except SystemExit as stop:
        code = stop.code
    return code, capsys.readouterr().out


def test_points_match_within_the_tolerance(capsys):
    code, out = run(capsys, "checker.json", "points.txt")
    assert code == 0
    assert "INV_X1 A: both 2, OpenROAD only 0, checker only 0" in out


def test_points_past_the_tolerance_stay_apart(capsys):
    code, out = run(capsys, "checker.json", "points.txt")
    assert "INV_X1 Y: both 0, OpenROAD only 1, checker only 1" in out


def test_matching_is_the_same_either_way():
    ours, theirs = [(0.24, 2.31), (0.72, 2.31)], [(0.72, 2.315), (0.24, 2.31)]
    assert access_compare.compare(ours, theirs)[0] == access_compare.compare(list(reversed(ours)), theirs)[0][::-1]
    assert len(access_compare.compare(theirs, ours)[0]) == 2


@pytest.mark.parametrize("checker, points, message", [
    ("checker.json", "garbled.txt", "expected CELL PIN x y"),
    ("checker.json", "empty.txt", "no access points"),
    ("checker.json", "missing.txt", "No such file"),
    ("short_point.json", "points.txt", "not [x, y]"),
    ("missing.json", "points.txt", "No such file"),
])
def test_unreadable_input_fails(capsys, checker, points, message):
    code, _ = run(capsys, checker, points)
    assert isinstance(code, str) and message in code
