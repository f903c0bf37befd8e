import functools
import itertools
import json
import math
import re

import pytest

from conftest import CASES
from meso import access, template
from meso.access import Rect

ACCESS = CASES / "access"
TECH = ACCESS / "tech"
TRACKS = ACCESS / "tracks"


def run(capsys, case, *options):
    config = ACCESS / case if case.endswith(".toml") else ACCESS / case / "meso.toml"
    code = access.main(["--config", str(config), *map(str, options)])
    return code, capsys.readouterr().out.splitlines()


@functools.cache
def kit():
    return access.read_technology(access.kit_tech_lef())


@functools.cache
def found(case):
    results, _ = access.check(ACCESS / case / "meso.toml", ACCESS / case, access.kit_tech_lef(), template.TRACKS)
    return {result.cell: [(point.x, point.y, point.via) for point in result.points] for result in results}


# PASS AND MISS

@pytest.mark.parametrize("case, options, code, line", [
    ("two_points", (), 0, "TWO_X1 A: 2 Via1 points on 2 Metal2 tracks (x = 0.240, 0.720)"),
    ("one_point", (), 1, "MISS ONE_X1 A: 1 Via1 points on 1 Metal2 tracks (x = 0.240)"),
    ("same_track", (), 1, "MISS SAME_X1 A: 2 Via1 points on 1 Metal2 tracks (x = 0.720)"),
    ("obs_at_spacing", (), 0, "OBS_X1 A: 2 Via1 points on 2 Metal2 tracks (x = 0.720, 1.200)"),
    ("obs_left_inside", (), 1, "MISS OBS_X1 A: 1 Via1 points on 1 Metal2 tracks (x = 1.200)"),
    ("obs_right_inside", (), 1, "MISS OBS_X1 A: 1 Via1 points on 1 Metal2 tracks (x = 0.720)"),
    ("edge_at_limit", ("--tracks", ACCESS / "edge_at_limit" / "tracks.tcl"), 0, "EDGE_X1 A: 2 Via1 points on 2 Metal2 tracks (x = 0.205, 0.685)"),
    ("edge_inside_limit", ("--tracks", ACCESS / "edge_inside_limit" / "tracks.tcl"), 1, "MISS EDGE_X1 A: 1 Via1 points on 1 Metal2 tracks (x = 0.680)"),
    ("supply_via2", (), 0, "SUPPLY_X1 VDDH: 10 Via2 points on 1 Metal2 tracks (x = 1.200)"),
    ("supply_narrow", (), 1, "MISS SUPPLY_X1 VDDH: 0 Via2 points on 0 Metal2 tracks (x = none)"),
    ("cdl_ports", (), 0, "CDL_X1 Y: 2 Via1 points on 2 Metal2 tracks (x = 0.240, 0.720)"),
    ("two_points", ("--tech", TECH / "small.lef"), 0, "TWO_X1 A: 2 Via1 points on 2 Metal2 tracks (x = 0.240, 0.720)"),
    ("port_split", (), 0, "PORT_X1 A: 4 Via1 points on 2 Metal2 tracks (x = 0.240, 0.720)"),
    ("port_edge", (), 0, "PORT_X1 A: 2 Via1 points on 2 Metal2 tracks (x = 0.240, 0.720)"),
])
def test_case_result(capsys, case, options, code, line):
    result, lines = run(capsys, case, *options)
    assert result == code
    assert line in lines


def test_miss_names_cell_pin_and_points(capsys):
    assert run(capsys, "one_point") == (1, [
        "MISS ONE_X1 A: 1 Via1 points on 1 Metal2 tracks (x = 0.240)",
        "pin access: 1 pins in 1 cells, 1 missed, 0 OBS layers outside their cells",
    ])


def test_points_written_as_json(capsys, tmp_path):
    points = tmp_path / "points.json"
    assert run(capsys, "two_points", "--json", points)[0] == 0
    assert json.loads(points.read_text()) == {"TWO_X1": {"A": [[0.24, 2.73, "Via1_XY"], [0.72, 2.73, "Via1_XX"]]}}


def test_ports_from_cdl_without_verilog():
    case = ACCESS / "cdl_ports"
    [listed], _ = access.read_configuration(case / "meso.toml", case)
    assert not (case / "verilog").exists()
    assert (listed.source.name, listed.signals, listed.supplies) == ("CDL_X1.cdl", ["A", "Y"], ["VDD", "VSS"])


# CELL BOUNDARY

@pytest.mark.parametrize("case, code, line", [
    ("pin_outside", 1, "MISS INV_X1 A: Metal1 shape reaches 0.160 um outside the cell (RECT -0.160 2.415 0.150 3.580)"),
    ("left_edge", 0, None),
    ("left_past", 1, "MISS EDGE_X1 A: Metal1 shape reaches 0.005 um outside the cell (RECT -0.005 2.625 0.865 2.835)"),
    ("right_past", 1, "MISS EDGE_X1 A: Metal1 shape reaches 0.005 um outside the cell (RECT 0.575 2.625 1.445 2.835)"),
    ("rail_centred", 0, None),
    ("rail_off_centre", 1, "MISS RAIL_X1 VSS: Metal1 shape reaches 0.300 um outside the cell (RECT 0.000 -0.300 1.440 0.140)"),
    ("rail_top_off_centre", 1, "MISS RAIL_X1 VDD: Metal1 shape reaches 0.225 um outside the cell (RECT 0.000 4.820 1.440 5.265)"),
    ("rail_short", 1, "MISS RAIL_X1 VSS: Metal1 shape reaches 0.220 um outside the cell (RECT 0.005 -0.220 1.440 0.220)"),
    ("rail_past_right", 1, "MISS RAIL_X1 VDD: Metal1 shape reaches 0.005 um outside the cell (RECT 0.000 4.820 1.445 5.260)"),
    ("stub_at_rail", 0, None),
    ("stub_past_rail", 1, "MISS STUB_X1 VSS: Metal1 shape reaches 0.225 um outside the cell (RECT 0.575 -0.225 0.865 0.500)"),
    ("stub_other_layer", 1, "MISS STUB_X1 VSS: Metal2 shape reaches 0.100 um outside the cell (RECT 1.095 -0.100 1.305 0.500)"),
])
def test_shape_outside_cell(capsys, case, code, line):
    result, lines = run(capsys, case)
    assert result == code
    assert [found for found in lines if found.startswith("MISS ")] == ([line] if line else [])


def test_outside_miss_beside_access_points(capsys):
    assert run(capsys, "pin_outside") == (1, [
        "INV_X1 A: 4 Via1 points on 2 Metal2 tracks (x = 0.240, 0.720)",
        "MISS INV_X1 A: Metal1 shape reaches 0.160 um outside the cell (RECT -0.160 2.415 0.150 3.580)",
        "INV_X1 Y: 3 Via1 points on 2 Metal2 tracks (x = 1.200, 1.680)",
        "pin access: 2 pins in 1 cells, 1 missed, 0 OBS layers outside their cells",
    ])


@pytest.mark.parametrize("case, summary", [
    ("rail_off_centre", "pin access: 2 pins in 1 cells, 1 missed, 0 OBS layers outside their cells"),   # rail pin has no access line
    ("stub_other_layer", "pin access: 2 pins in 1 cells, 1 missed, 0 OBS layers outside their cells"),  # Via2 line and outside line for VSS
    ("largest_reach", "pin access: 2 pins in 2 cells, 2 missed, 0 OBS layers outside their cells"),
])
def test_outside_pin_counted_once(capsys, case, summary):
    assert run(capsys, case)[1][-1] == summary


@pytest.mark.parametrize("cell", ["LEFT_FIRST_X1", "RIGHT_FIRST_X1"])
def test_outside_names_furthest_shape(capsys, cell):
    code, lines = run(capsys, "largest_reach")
    assert code == 1
    assert f"MISS {cell} A: Metal1 shape reaches 0.010 um outside the cell (RECT 0.575 1.785 1.450 1.995)" in lines


@pytest.mark.parametrize("shape", [
    Rect(-10, 2625, 865, 5045),  # left further than top
    Rect(-5, 2625, 865, 5050),   # top further than left
    Rect(575, -5, 1450, 200),    # right further than bottom
    Rect(575, -10, 1445, 200),   # bottom further than right
])
def test_outside_takes_furthest_side(shape):
    pin = access.Pin("A", shapes={"Metal1": [shape]})
    assert access.outside(access.Macro("EDGE_X1", 1440, 5040), pin).reach == 10


@pytest.mark.parametrize("case, lef", [
    ("pin_outside", "INV_X1.lef"),
    ("rail_centred", "RAIL_X1.lef"),
    ("rail_past_right", "RAIL_X1.lef"),
    ("stub_past_rail", "STUB_X1.lef"),
])
def test_mirrored_placement_keeps_reach(case, lef):
    [macro] = access.read_cells(ACCESS / case / lef).values()
    mirror = macro.mirrored()
    for name, pin in macro.pins.items():
        found, flipped = access.outside(macro, pin), access.outside(mirror, mirror.pins[name])
        assert (found and found.reach) == (flipped and flipped.reach)
        assert (found and found.shape.mirrored(macro.width)) == (flipped and flipped.shape)


# OBSTRUCTIONS

def test_obstructions_on_each_edge_pass(capsys):
    code, lines = run(capsys, "obs_on_edges")
    assert code == 0
    assert lines[-1] == "pin access: 1 pins in 1 cells, 0 missed, 0 OBS layers outside their cells"


def test_obstructions_just_past_each_edge(capsys):
    code, lines = run(capsys, "obs_past_edges")
    assert code == 1
    assert [line for line in lines if line.startswith("MISS ")] == [
        "MISS M2_LEFT_X1 OBS: Metal2 shape reaches 0.005 um outside the cell (RECT -0.005 4.200 0.195 4.600)",
        "MISS M2_RIGHT_X1 OBS: Metal2 shape reaches 0.005 um outside the cell (RECT 1.245 0.600 1.445 1.200)",
        "MISS M2_BOTTOM_X1 OBS: Metal2 shape reaches 0.005 um outside the cell (RECT 0.600 -0.005 0.800 0.395)",
        "MISS M2_TOP_X1 OBS: Metal2 shape reaches 0.005 um outside the cell (RECT 0.600 4.645 0.800 5.045)",
        "MISS M3_TOP_X1 OBS: Metal3 shape reaches 0.005 um outside the cell (RECT 0.000 4.845 1.440 5.045)",
        "MISS M1_LEFT_X1 OBS: Metal1 shape reaches 0.085 um outside the cell, 0.080 um allowed there (RECT -0.085 0.220 0.075 2.025)",
        "MISS M1_RIGHT_X1 OBS: Metal1 shape reaches 0.085 um outside the cell, 0.080 um allowed there (RECT 1.365 0.220 1.525 2.025)",
        "MISS M1_BOTTOM_X1 OBS: Metal1 shape reaches 0.005 um outside the cell (RECT 0.600 -0.005 0.800 0.200)",
    ]
    assert lines[-1] == "pin access: 8 pins in 8 cells, 0 missed, 8 OBS layers outside their cells"


def test_shifter_metal2_below_its_row_is_a_miss(capsys):
    # LSUP_X1's LEF as committed at 12cdd1b
    code, lines = run(capsys, "obs_below_row")
    assert code == 1
    assert "MISS LSUP_X1 OBS: Metal2 shape reaches 0.145 um outside the cell (RECT 9.260 -0.145 9.460 3.630)" in lines


@pytest.mark.parametrize("layer, shapes, reach, allowed", [
    ("Metal2", [Rect(600, -5, 800, 400), Rect(600, -10, 800, 400)], 10, 0),
    ("Metal2", [Rect(600, -10, 800, 400), Rect(600, -5, 800, 400)], 10, 0),
    ("Metal1", [Rect(-90, 220, 70, 2025), Rect(600, -5, 800, 200)], 90, 80),   # 10 past the strip, 5 past the rail edge
    ("Metal1", [Rect(600, -5, 800, 200), Rect(-90, 220, 70, 2025)], 90, 80),
    ("Metal1", [Rect(-85, 220, 75, 2025), Rect(600, -10, 800, 200)], 10, 0),   # 5 past the strip, 10 past the rail edge
    ("Metal1", [Rect(600, -10, 800, 200), Rect(-85, 220, 75, 2025)], 10, 0),
])
def test_obstruction_furthest_past_its_allowance(layer, shapes, reach, allowed):
    macro = access.Macro("OBS_X1", 1440, 5040, obstructions={layer: shapes})
    [found] = access.obstructions_outside(macro, kit(), 80)
    assert (found.reach, found.allowed) == (reach, allowed)


def test_obstruction_on_unknown_layer_fails():
    macro = access.Macro("OBS_X1", 1440, 5040, obstructions={"Metal9": [Rect(0, 0, 100, 100)]})
    with pytest.raises(access.AccessError, match="OBS_X1: OBS layer Metal9 is not a layer of the technology LEF"):
        access.obstructions_outside(macro, kit(), 80)


def test_edge_strip_allowance_from_row_template():
    assert round(template.edge_metal1_half() * 1000) == 80


def test_missing_row_template_fails(capsys, monkeypatch):
    def missing():
        raise template.RuleError("kit rule values not found")
    monkeypatch.setattr(access, "edge_metal1_half", missing)
    code, lines = run(capsys, "two_points")
    assert (code, lines) == (2, ["pin access: ERROR no edge strip width from the row template (kit rule values not found)"])


# PORT SHAPES

@pytest.mark.parametrize("first, second, joined", [
    (("Metal1", Rect(0, 0, 100, 100)), ("Metal1", Rect(100, 50, 200, 150)), True),    # common edge
    (("Metal1", Rect(0, 0, 100, 100)), ("Metal1", Rect(100, 100, 200, 200)), False),  # corner only
    (("Metal1", Rect(0, 0, 100, 100)), ("Metal1", Rect(105, 0, 200, 100)), False),    # 5 nm apart
    (("Metal1", Rect(0, 0, 100, 100)), ("Metal2", Rect(100, 0, 200, 100)), False),    # edge on another layer
    (("Metal1", Rect(0, 0, 100, 100)), ("Metal2", Rect(95, 0, 200, 100)), True),      # overlap on another layer
])
def test_shapes_touch(first, second, joined):
    assert access.touching(first, second) == access.touching(second, first) == joined


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_port_joined_through_middle_shape(order):
    shapes = [Rect(0, 0, 100, 100), Rect(100, 0, 200, 100), Rect(200, 0, 300, 100)]
    assert len(access.groups({"Metal1": [shapes[index] for index in order]})) == 1


# VIA AND LANDING CHOICE

@pytest.mark.parametrize("cell, via", [
    ("WIDE_X1", "Via1_XX"),   # Metal1 exactly 0.29 x 0.21
    ("SHORT_X1", None),       # 0.205 tall
    ("TALL_X1", "Via1_YX"),   # Metal1 exactly 0.21 x 0.29
    ("THIN_X1", None),        # 0.205 wide
    ("SPLIT_X1", "Via1_XX"),  # landing across two abutting rectangles
    ("GAP_X1", None),         # 5 nm gap under the landing, one PORT each side
])
def test_via_fits_metal1(cell, via):
    assert found("via_fit_ports")[cell] == ([(720, 2730, via)] if via else [])


@pytest.mark.parametrize("cell, kept", [
    ("ABOVE_FAR_X1", True),   # upward landing blocked
    ("BELOW_FAR_X1", True),   # downward landing blocked
    ("ABOVE_NEAR_X1", True),  # only the downward landing clear
    ("BELOW_NEAR_X1", True),  # only the upward landing clear
    ("BOTH_FAR_X1", True),    # only the centred landing clear
    ("BOTH_NEAR_X1", False),  # only Via1_XX_s fits between, too close to the neighbour tracks
])
def test_landing_grown_each_way(cell, kept):
    assert found("landings")[cell] == ([(720, 2730, "Via1_XX")] if kept else [])


# MIRRORED PLACEMENT

def test_mirrored_placement_checked(capsys):
    code, lines = run(capsys, "mirrored")
    assert code == 1
    assert lines[0].startswith("note: MIRROR_X1: width 1.680 um is not a whole number of Metal2 pitches")
    assert lines[1:4] == [
        "MISS MIRROR_X1 A: 2 Via1 points on 2 Metal2 tracks (x = 0.240, 0.720), mirrored 1 on 1",
        "MISS MIRROR_X1 B: 1 Via1 points on 1 Metal2 tracks (x = 1.200), mirrored 2 on 2",
        "MIRROR_X1 Y: 3 Via1 points on 3 Metal2 tracks (x = 0.240, 0.720, 1.200), mirrored 2 on 2",
    ]


# SPACING RULES

@pytest.mark.parametrize("first, second, spacing", [
    (Rect(0, 0, 200, 1500), Rect(410, 0, 610, 1500), 210),
    (Rect(0, 0, 400, 1500), Rect(610, 0, 810, 1500), 240),
    (Rect(0, 0, 400, 1500), Rect(610, 1000, 810, 1500), 210),  # run of 0.5 um
    (Rect(0, 0, 390, 1500), Rect(600, 0, 800, 1500), 210),  # 0.39 wide is not wider than 0.39
    (Rect(0, 0, 400, 1000), Rect(610, 0, 810, 1000), 210),  # a run of 1.0 um is not more than 1.0
    (Rect(0, 0, 10005, 12000), Rect(10105, 0, 10305, 12000), 600),
    (Rect(0, 0, 10000, 12000), Rect(10100, 0, 10300, 12000), 240),
    (Rect(0, 0, 10005, 12000), Rect(10105, 0, 10305, 5000), 240),
])
def test_metal2_spacing_from_wider_shape(first, second, spacing):
    metal2 = kit().layer("Metal2")
    assert metal2.space(first, second) == metal2.space(second, first) == spacing


def test_corner_distance_is_euclidean():
    landing = Rect(620, 2155, 820, 2875)
    corner = Rect(970, 3025, 1170, 3225)
    assert access.distance(landing, corner) == access.distance(corner, landing) == pytest.approx(math.hypot(150, 150))


# INPUT ERRORS

@pytest.mark.parametrize("case, options, message", [
    ("two_points", ("--tracks", TRACKS / "no_metal2.tcl"), "no make_tracks line for Metal2"),
    ("two_points", ("--tracks", TRACKS / "no_metal1.tcl"), "no make_tracks line for Metal1"),
    ("supply_via2", ("--tracks", TRACKS / "no_metal3.tcl"), "SUPPLY_X1 VDDH: a Metal2 supply pin needs Metal3 tracks"),
    ("empty_lef", (), "EMPTY_X1 is listed in meso.toml but no LEF of .*EMPTY_X1.lef holds it"),
    ("cell_missing", (), "GONE_X1 is listed in meso.toml but no LEF of .*TWO_X1.lef holds it"),
    ("no_pins", (), "NOPIN_X1: pin A from NOPIN_X1.v is not in the LEF"),
    ("pin_missing", (), "PORT_X1: pin Y from PORT_X1.v is not in the LEF"),
    ("use_mismatch", (), "MISMATCH_X1: pin VSS is USE SIGNAL in the LEF but a supply in MISMATCH_X1.v"),
    ("garbled/number.toml", (), "number.lef GARBLED_X1 pin A: '0.8G5' is not a number"),
    ("garbled/statement.toml", (), "statement.lef: GARBLED_X1 pin A: statement 'USR SIGNAL' is not read"),
    ("garbled/cut_off.toml", (), "cut_off.lef: ends inside a statement or block"),
    ("garbled/config.toml", (), "cannot read .*config.toml"),
    ("missing/meso.toml", (), "cannot read .*missing/meso.toml"),
    ("two_points", ("--tech", TECH / "bad_number.lef"), "Metal2 WIDTH: '0.2O' is not a number"),
    ("two_points", ("--tech", TECH / "cut_off.lef"), "cut_off.lef: ends inside a statement or block"),
    ("two_points", ("--tech", TECH / "missing.lef"), "cannot read .*missing.lef"),
    ("garbled/infinity.toml", (), "infinity.lef GARBLED_X1 pin A: 'inf' is not a finite number"),
    ("two_points", ("--tech", TECH / "no_area.lef"), "no minimum area .* for Metal2"),
    ("two_points", ("--tracks", TRACKS / "duplicate_metal2.tcl"), "two make_tracks lines for Metal2"),
    ("twice", (), "TWO_X1.lef: MACRO TWO_X1 twice"),
    ("twice_across", (), "TWO_X1 is defined in more than one LEF"),
    ("cells_string", (), "library cells must be a list of names"),
    ("unlisted_pin", (), "TWO_X1: LEF pin B is not a port in TWO_X1.v"),
    ("pininfo_short", (), ".PININFO of CDL_X1 does not name the ports of its .subckt line"),
    ("port_apart", (), r"PORT_X1: PORT 1 of pin A holds 2 groups of shapes that do not touch \(Metal1 RECT 0.095 2.625 0.865 2.835 and Metal1 RECT 0.095 1.785 0.865 1.995\)"),
    ("port_corner", (), r"PORT_X1: PORT 1 of pin A holds 2 groups .* and Metal1 RECT 0.865 2.835 1.345 3.045"),
    ("port_gap", (), r"PORT_X1: PORT 1 of pin A holds 2 groups .* and Metal1 RECT 0.870 2.705 1.345 2.915"),
    ("garbled_rect", (), r"GARBLED_X1.lef: GARBLED_X1 pin A: geometry statement 'RECT 0.095 1.785 0.865' is not read"),
    ("port_missing/empty.toml", (), "PORT_X1: PORT 1 of pin VSS holds no shape"),
    ("port_missing/none.toml", (), "PORT_X1: pin VSS has no PORT"),
    ("via_fit", (), "GAP_X1: PORT 1 of pin A holds 2 groups .* 0.715 2.835 and Metal1 RECT 0.720 2.625"),
    ("obs_garbled", (), r"cells.lef: OBS_X1 OBS: geometry statement 'RECT 0.600 0.000 0.800' is not read"),
])
def test_input_error(capsys, case, options, message):
    code, lines = run(capsys, case, *options)
    assert code == 2
    assert len(lines) == 1 and re.search(message, lines[0]) and lines[0].startswith("pin access: ERROR ")


def test_missing_kit_fails(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code, lines = run(capsys, "two_points")
    assert code == 2
    assert re.search(r"ERROR cannot read .*nokit/ihp-sg13g2/.*sg13g2_tech.lef", lines[0])




# PROJECT VIEWS

def test_project_views_pass(capsys):
    assert access.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    for pin in ("INV_X1 A", "INV_X1 Y", "LSUP_X1 A", "LSUP_X1 X"):
        line = next(line for line in lines if line.startswith(pin + ": "))
        assert int(re.search(r"on (\d+) Metal2 tracks", line).group(1)) >= 2
