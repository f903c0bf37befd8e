import importlib.util
import math
import re
import tomllib

import klayout.db as db
import pytest

from conftest import CASES
from meso import build, harden, template

HARDEN = CASES / "harden"
BUILT = template.ROOT / "build" / "gds"
COUNT = re.compile(r", \d+ violations?$")
FIRST_FIGURE = re.compile(r" (\d+\.\d+) um")


def load_recipes():
    spec = importlib.util.spec_from_file_location("harden_recipes", HARDEN / "recipes.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


recipes = load_recipes()


def fill(layout, cell, sketch):
    for name, shape in sketch.shapes:
        number, datatype = sketch.moved.get(name) or template.layer(name)
        target = cell.shapes(layout.layer(number, datatype))
        if len(shape) == 4:
            target.insert(db.DBox(*shape))
        else:
            target.insert(db.DPolygon([db.DPoint(x, y) for x, y in shape]))
    for name, text, x, y in sketch.labels:
        number, datatype = sketch.moved.get(name) or template.layer(name)
        cell.shapes(layout.layer(number, datatype)).insert(db.DText(text, db.DTrans(x, y)))


def draw(sketch, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    fill(layout, layout.create_cell(sketch.name), sketch)
    path = folder / f"{sketch.name}.gds"
    layout.write(str(path))
    return path


def run(capsys, *paths, rules=None, config=None):
    options = [str(path) for path in paths]
    if rules:
        options += ["--rules", str(rules)]
    if config:
        options += ["--config", str(config)]
    code = harden.main(options)
    return code, capsys.readouterr().out.splitlines()


def check(capsys, tmp_path, sketch, rules=None):
    return run(capsys, draw(sketch, tmp_path), rules=rules)


def violations(lines):
    return [line for line in lines if line.split(" ", 1)[0] in harden.ORDER and not COUNT.search(line)]


def count_line(lines, rule):
    [line] = [line for line in lines if line.startswith(f"{rule} ") and COUNT.search(line)]
    return line


def figures(lines, rule):
    return sorted(float(FIRST_FIGURE.search(line).group(1)) for line in violations(lines) if line.startswith(f"{rule} "))


def island_stack(name):
    stack = tomllib.loads((CASES / "islands" / f"{name}.toml").read_text())
    heights = [stack[step["width"]] if "width" in step else sum(template.rule(rule) for rule in step["rules"]) for step in stack["step"]]
    return stack, heights


# A CLEAN FRAME

def test_frame_is_clean(capsys, tmp_path):
    code, lines = check(capsys, tmp_path, recipes.frame())
    assert code == 0
    assert violations(lines) == []
    assert [line.split(" ", 1)[0] for line in lines[:7]] == list(harden.ORDER)
    assert lines[-2].startswith("FRAME_X1: clean, 7 rules run (")
    assert lines[-1] == "harden: 1 file, 0 violations, 0 not checked"


def test_counts_name_what_was_looked_at(capsys, tmp_path):
    _, lines = check(capsys, tmp_path, recipes.frame())
    assert count_line(lines, "HW.a") == "HW.a FRAME_X1: 1 well (VDD 1), 0 pairs of different potential, least space none, 0 violations"
    assert count_line(lines, "HG.a") == "HG.a FRAME_X1: 2 taps (2 rings), least width 0.36 um, 0 violations"
    assert count_line(lines, "HG.c") == "HG.c FRAME_X1: 2 devices (1 NMOS, 1 PMOS, 0 across a well edge), 0 violations"
    assert count_line(lines, "HG.e").startswith("HG.e FRAME_X1: 1 ntap1 tap outside ThickGateOx (0 inside, not judged), least enclosure 0.40 um")


def test_block_with_instances_is_flattened(capsys, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    child = layout.create_cell("FRAME_X1")
    fill(layout, child, recipes.frame())
    top = layout.create_cell("BLOCK")
    for x in (0, 3000):
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(x, 0)))
    path = tmp_path / "block.gds"
    layout.write(str(path))
    code, lines = run(capsys, path)
    assert code == 0, "\n".join(lines)
    assert count_line(lines, "HG.c").startswith("HG.c BLOCK: 4 devices (2 NMOS, 2 PMOS")


# EACH RULE AT ITS LIMIT

LIMITS = [
    ("HW.a", lambda: recipes.wells("LIMIT_X1", right=2.0), []),
    ("HW.a", lambda: recipes.wells("LIMIT_X1", right=1.995),
     ["HW.a LIMIT_X1: VDD and VDDH NWell 1.995 um apart, below 2.00, at (4.397, 3.98) um"]),
    ("HG.a", lambda: recipes.frame("LIMIT_X1", ptap_widths=(0.36, 0.36, 0.36, 0.36)), []),
    ("HG.a", lambda: recipes.frame("LIMIT_X1", ptap_widths=(0.36, 0.36, 0.36, 0.355)),
     ["HG.a LIMIT_X1: ring Activ 0.355 um wide, below 0.36, at (1.50, 2.022) um"]),
    ("HG.b", lambda: recipes.spurs("LIMIT_X1", right=3.0), []),
    ("HG.b", lambda: recipes.spurs("LIMIT_X1", right=3.005),
     ["HG.b LIMIT_X1: ptap1 ring point 3.005 um along the Activ from its nearest VSS contact, above 3.00, at (6.165, 0.70) um"]),
    ("HG.c", lambda: recipes.frame("LIMIT_X1", ptap_gap=0.0), []),
    ("HG.c", lambda: recipes.frame("LIMIT_X1", ptap_gap=0.005),
     ["HG.c LIMIT_X1: NMOS Activ at (1.50, 1.10) um is not inside a closed ptap1 ring",
      "HL.a LIMIT_X1: NMOS Activ at (1.50, 1.10) um has no enclosing ptap1 ring to measure to"]),
    ("HG.d", lambda: recipes.lone_island("LIMIT_X1", gaps=(1.0, 1.0, 1.0, 1.0)), []),
    ("HG.d", lambda: recipes.lone_island("LIMIT_X1", gaps=(1.0, 1.0, 1.0, 1.005)),
     ["HG.d LIMIT_X1: hv island NWell edge 1.005 um from its ptap1 ring, above 1.00, at (0.005, 3.04) um"]),
    ("HG.e", lambda: recipes.frame("LIMIT_X1", enclosure=(0.40, 0.40, 0.40, 0.40)), []),
    ("HG.e", lambda: recipes.frame("LIMIT_X1", enclosure=(0.40, 0.395, 0.40, 0.40)),
     ["HG.e LIMIT_X1: NWell encloses ntap1 by 0.395 um, below 0.40, at (1.50, 2.722) um"]),
    ("HL.a", lambda: recipes.large("LIMIT_X1", [10.0]), []),
    ("HL.a", lambda: recipes.large("LIMIT_X1", [10.01]),
     ["HL.a LIMIT_X1: NMOS Activ point 5.005 um from its ptap1 ring, above 5.00, at (5.365, 5.365) um"]),
]


@pytest.mark.parametrize("rule, sketch, expected", LIMITS, ids=[f"{rule}-{'fail' if found else 'pass'}" for rule, _, found in LIMITS])
def test_rule_at_its_limit(capsys, tmp_path, rule, sketch, expected):
    code, lines = check(capsys, tmp_path, sketch())
    assert violations(lines) == expected
    assert code == (1 if expected else 0)


@pytest.mark.parametrize("enclosure", [0.24, 0.395])
def test_ntap_enclosure_of_kit_value_fails(capsys, tmp_path, enclosure):
    code, lines = check(capsys, tmp_path, recipes.frame("ENCLOSED_X1", enclosure=(enclosure,) * 4))
    assert code == 1
    assert figures(lines, "HG.e") == [enclosure]
    assert {line.split(" ", 1)[0] for line in violations(lines)} == {"HG.e"}


def test_ring_inside_thick_oxide_is_left_to_the_kit(capsys, tmp_path):
    code, lines = check(capsys, tmp_path, recipes.lone_island("OXIDE_X1", enclosure=0.24, oxide_over_ring=True))
    assert code == 0, "\n".join(lines)
    assert count_line(lines, "HG.e") == "HG.e OXIDE_X1: 0 ntap1 taps outside ThickGateOx (1 inside, not judged), least enclosure none, 0 violations"
    code, lines = check(capsys, tmp_path, recipes.lone_island("OXIDE_X1", enclosure=0.24))
    assert code == 1
    assert figures(lines, "HG.e") == [0.24]


def test_planted_narrow_ring_line(capsys, tmp_path):
    """The planted fault draws the left strip of the island's ntap1 ring in LSUP_X1 one grid step narrower."""
    path = BUILT / "LSUP_X1.gds"
    assert path.is_file(), f"{path} is missing"
    plan = build.recipe("LSUP_X1").Plan()
    tap = template.rule("HG.a")
    right = round((plan.island_left + template.rule("HG.e") + tap) * 1000)
    low, high = round((plan.ring_low + tap) * 1000), round(plan.ring_high * 1000)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    activ = layout.layer(*template.layer("Activ"))
    narrowed = db.Region(top.shapes(activ)) - db.Region(db.Box(right - 5, low, right, high))
    top.shapes(activ).clear()
    top.shapes(activ).insert(narrowed)
    target = tmp_path / "LSUP_X1.gds"
    layout.write(str(target))
    _, lines = run(capsys, target)
    assert [line for line in violations(lines) if line.startswith("HG.a")] == [
        "HG.a LSUP_X1: ring Activ 0.355 um wide, below 0.36, at (10.537, 6.04) um"]


# WORST OF TWO IN EITHER ORDER

ORDERS = [
    ("HW.a", lambda first, second: recipes.wells("ORDER_X1", left=first, right=second), (1.99, 1.995), [1.99, 1.995], "least space 1.99 um"),
    ("HG.a", lambda first, second: recipes.frame("ORDER_X1", ptap_widths=(first, 0.36, second, 0.36)), (0.35, 0.355), [0.35, 0.355],
     "least width 0.35 um"),
    ("HG.b", lambda first, second: recipes.spurs("ORDER_X1", left=first, right=second), (3.05, 3.1), [3.05, 3.1], "greatest distance 3.10 um"),
    ("HG.d", lambda first, second: recipes.lone_island("ORDER_X1", gaps=(first, 1.0, second, 1.0)), (1.01, 1.02), [1.02],
     "greatest gap 1.02 um"),
    ("HG.e", lambda first, second: recipes.frame("ORDER_X1", enclosure=(first, 0.40, second, 0.40)), (0.39, 0.395), [0.39, 0.395],
     "least enclosure 0.39 um"),
    ("HL.a", lambda first, second: recipes.large("ORDER_X1", [2 * first, 2 * second]), (5.005, 5.015), [5.005, 5.015],
     "greatest distance 5.015 um"),
]


@pytest.mark.parametrize("rule, sketch, sizes, found, worst", ORDERS, ids=[order[0] for order in ORDERS])
@pytest.mark.parametrize("swap", [False, True], ids=["in order", "swapped"])
def test_worst_of_two_in_either_order(capsys, tmp_path, rule, sketch, sizes, found, worst, swap):
    first, second = sizes[::-1] if swap else sizes
    code, lines = check(capsys, tmp_path, sketch(first, second))
    assert code == 1
    assert figures(lines, rule) == found
    assert {line.split(" ", 1)[0] for line in violations(lines)} == {rule}
    assert worst in count_line(lines, rule)


# DISTANCE ALONG THE RING

def test_distance_is_taken_along_the_ring(capsys, tmp_path):
    """Contacts on the bottom strip only: the top strip is 2.34 um away in a straight line but farther round the ring."""
    code, lines = check(capsys, tmp_path, recipes.frame("DETOUR_X1", ptap_height=2.6, ptap_contacts="bottom"))
    assert code == 1
    assert violations(lines) == ["HG.b DETOUR_X1: ptap1 ring point 3.178 um along the Activ from its nearest VSS contact, above 3.00, at (1.50, 2.60) um"]


def test_distance_round_a_bend_is_straight_past_the_corner(capsys, tmp_path):
    code, lines = check(capsys, tmp_path, recipes.elbow("ELBOW_X1"))
    expected = math.ceil((2.48 + math.hypot(0.36, 2.14)) * 1000) / 1000
    assert code == 1
    assert figures(lines, "HG.b") == [expected]
    assert "at (3.00, 2.50) um" in violations(lines)[0]


@pytest.mark.parametrize("joined", [True, False], ids=["joined", "floating"])
def test_contact_counts_only_when_its_metal_reaches_the_supply(capsys, tmp_path, joined):
    """The spur end is 2.9 um from the bar at its root, and farther than 3.0 um from every ring contact."""
    code, lines = check(capsys, tmp_path, recipes.spurs("FLOAT_X1", right=2.9, joined=joined))
    if joined:
        assert (code, violations(lines)) == (0, [])
    else:
        assert code == 1
        assert [figure > 3.0 for figure in figures(lines, "HG.b")] == [True]


def test_ring_without_contacts_fails(capsys, tmp_path):
    code, lines = check(capsys, tmp_path, recipes.frame("BARE_X1", ptap_contacts="none"))
    assert code == 1
    assert violations(lines) == ["HG.b BARE_X1: ptap1 Activ at (1.50, 1.10) um has no contact to a labelled net"]


def test_ring_joining_two_supplies_fails(capsys, tmp_path):
    code, lines = check(capsys, tmp_path, recipes.shorted("SHORT_X1"))
    assert code == 1
    assert violations(lines) == [
        "HW.a SHORT_X1: NWell at (1.50, 3.98) um has no potential, its ntap1 reaches VDD and VDDH",
        "HG.b SHORT_X1: ntap1 Activ at (1.50, 3.98) um joins VDD and VDDH through its contacts",
    ]


# CLOSURE

def test_pmos_outside_a_closed_ntap_ring_fails(capsys, tmp_path):
    code, lines = check(capsys, tmp_path, recipes.frame("OPEN_X1", ntap_gap=0.005))
    assert code == 1
    assert violations(lines) == [
        "HG.c OPEN_X1: PMOS Activ at (1.50, 3.98) um is not inside a closed ntap1 ring of its own NWell",
        "HL.a OPEN_X1: PMOS Activ at (1.50, 3.98) um has no enclosing ntap1 ring to measure to",
    ]


def test_mos_across_the_well_edge_fails(capsys, tmp_path):
    code, lines = check(capsys, tmp_path, recipes.frame("ACROSS_X1", enclosure=(0.40, -1.0, 0.40, 0.40)))
    assert code == 1
    assert "HG.c ACROSS_X1: MOS Activ at (1.50, 3.98) um crosses the NWell edge" in violations(lines)


def test_activ_that_is_neither_mos_nor_tap_is_named(capsys, tmp_path):
    sketch = recipes.frame("DIODE_X1")
    sketch.box("Activ", 4.0, 0.5, 4.5, 1.0)
    code, lines = check(capsys, tmp_path, sketch)
    assert code == 0
    assert lines[0] == "note DIODE_X1: Activ at (4.25, 0.75) um is neither a MOS nor a ptap1 or ntap1 tap, so no rule judges it"


# ISLAND STACKS

def test_first_island_stack_fails(capsys, tmp_path):
    code, lines = check(capsys, tmp_path, recipes.stacked_island("FIRST_X1", *island_stack("first"), template.rule))
    assert code == 1
    assert figures(lines, "HG.e") == [0.24]
    assert figures(lines, "HW.a") == [1.32]
    assert {line.split(" ", 1)[0] for line in violations(lines)} == {"HW.a", "HG.e"}


def test_corrected_island_stack_passes(capsys, tmp_path):
    code, lines = check(capsys, tmp_path, recipes.stacked_island("CORRECTED_X1", *island_stack("corrected"), template.rule))
    assert code == 0, "\n".join(lines)
    assert count_line(lines, "HG.d") == "HG.d CORRECTED_X1: 1 hv island, greatest gap 0.24 um, 0 violations"
    assert "least space 2.00 um" in count_line(lines, "HW.a")


# INPUT THAT CANNOT BE JUDGED

def test_empty_top_cell_is_not_checked(capsys, tmp_path):
    layout = db.Layout()
    layout.create_cell("EMPTY_X1")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    code, lines = run(capsys, path)
    assert code == 2
    assert "ERROR EMPTY_X1: no Activ, so there is nothing to check" in lines
    assert not any("clean" in line for line in lines)


def test_gds_without_cells_is_not_checked(capsys, tmp_path):
    path = tmp_path / "nothing.gds"
    db.Layout().write(str(path))
    code, lines = run(capsys, path)
    assert code == 2
    assert lines[0] == f"ERROR {path}: the GDS holds no cell"


def test_gds_without_labels_is_not_checked(capsys, tmp_path):
    code, lines = check(capsys, tmp_path, recipes.frame("BLIND_X1", labelled=False))
    assert code == 2
    assert "ERROR BLIND_X1: no label on Metal1.text or Metal2.text sits on a net" in lines


def test_nwell_on_a_wrong_layer_is_not_checked(capsys, tmp_path):
    sketch = recipes.frame("MOVED_X1")
    sketch.moved["NWell"] = (32, 0)
    code, lines = check(capsys, tmp_path, sketch)
    assert code == 2
    assert "ERROR MOVED_X1: 2 MOS devices but no NWell" in lines
    assert lines[-2].startswith("MOVED_X1: not checked, no rule run")


def test_mos_without_any_ring_is_not_checked(capsys, tmp_path):
    sketch = recipes.Sketch("RINGLESS_X1")
    recipes.mos(sketch, "NMOS", 0, 0, 1.0, 0.5)
    sketch.box("NWell", 3.0, 0, 5.0, 2.0)
    sketch.box("Metal1", 0, -1.0, 1.0, -0.8)
    sketch.label("Metal1.text", "VSS", 0.5, -0.9)
    code, lines = check(capsys, tmp_path, sketch)
    assert code == 2
    assert "ERROR RINGLESS_X1: 1 MOS device but no closed tap ring" in lines


def test_non_manhattan_tap_is_not_checked(capsys, tmp_path):
    code, lines = check(capsys, tmp_path, recipes.chamfered("SLANTED_X1"))
    assert code == 2
    assert any(line.startswith("ERROR SLANTED_X1: ptap1 Activ at") and line.endswith("is not Manhattan") for line in lines)
    assert not any("clean" in line for line in lines)


def test_missing_and_unreadable_gds_are_not_checked(capsys, tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a stream file at all")
    code, lines = run(capsys, tmp_path / "absent.gds", garbage)
    assert code == 2
    assert lines[0] == f"ERROR {tmp_path / 'absent.gds'}: no such GDS file"
    assert lines[2].startswith(f"ERROR {garbage}: unreadable GDS")
    assert lines[-1] == "harden: 2 files, 0 violations, 2 not checked"


def test_two_top_cells_are_not_checked(capsys, tmp_path):
    layout = db.Layout()
    layout.create_cell("A_X1")
    layout.create_cell("B_X1")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    code, lines = run(capsys, path)
    assert code == 2
    assert lines[0] == f"ERROR {path}: the GDS has 2 top cells (A_X1, B_X1)"


def test_one_bad_file_keeps_the_others_checked(capsys, tmp_path):
    good = draw(recipes.frame(), tmp_path)
    code, lines = run(capsys, tmp_path / "absent.gds", good)
    assert code == 2
    assert any(line.startswith("FRAME_X1: clean") for line in lines)
    assert lines[-1] == "harden: 2 files, 0 violations, 1 not checked"


def test_a_crash_is_not_a_pass(capsys, tmp_path, monkeypatch):
    def broken(self, name):
        raise ZeroDivisionError("planted")
    monkeypatch.setattr(harden.Deck, "island_gap", broken)
    code, lines = check(capsys, tmp_path, recipes.frame())
    assert code == 2
    assert "ERROR FRAME_X1: the deck failed (ZeroDivisionError: planted)" in lines
    assert lines[-2].startswith("FRAME_X1: not checked, 4 of 7 rules run")


# RULE TABLE AND CONFIGURATION

def test_rule_table_is_read():
    rules = harden.read_rules(harden.RULES)
    assert rules == {"HW.a": 2.0, "HG.a": 0.36, "HG.b": 3.0, "HG.c": "closed", "HG.d": 1.0, "HG.e": 0.40, "HL.a": 5.0}


@pytest.mark.parametrize("table, message", [
    ("rules_garbled.toml", "unreadable rule table"),
    ("rules_unknown.toml", "rule HG.f is not known to the deck"),
    ("rules_text_value.toml", "rule HG.b needs a positive length, not 'three'"),
    ("rules_missing.toml", "rule HL.a is missing"),
    ("rules_unit.toml", "rule HG.a is in 'nm', not 'um'"),
    ("absent.toml", "rule table not found"),
])
def test_bad_rule_table_stops_the_deck(capsys, tmp_path, table, message):
    code, lines = run(capsys, draw(recipes.frame(), tmp_path), rules=HARDEN / table)
    assert code == 2
    assert len(lines) == 1 and lines[0].startswith("harden: ERROR") and message in lines[0]


def test_rule_values_come_from_the_table(capsys, tmp_path):
    code, lines = run(capsys, draw(recipes.frame(), tmp_path), rules=HARDEN / "rules_tight.toml")
    assert code == 1
    assert figures(lines, "HG.a") == [0.36, 0.36]


def test_cells_come_from_the_configuration(capsys, tmp_path):
    draw(recipes.frame(), tmp_path)
    config = tmp_path / "meso.toml"
    config.write_text('[library]\ncells = ["FRAME_X1"]\nlayout = "{cell}.gds"\n')
    code, lines = run(capsys, config=config)
    assert code == 0
    assert lines[-2] == f"FRAME_X1: clean, 7 rules run ({tmp_path / 'FRAME_X1.gds'})"


def test_default_files_are_the_library_cells():
    files = harden.library_files(harden.CONFIG, template.ROOT)
    assert BUILT / "INV_X1.gds" in files and BUILT / "LSUP_X1.gds" in files


@pytest.mark.parametrize("text, message", [
    ("[library\n", "unreadable configuration"),
    ("[other]\n", "has no [library] table"),
    ('[library]\ncells = ["A_X1"]\n', "layout must be a path pattern"),
    ('[library]\ncells = []\nlayout = "{cell}.gds"\n', "cells must be a list of cell names"),
])
def test_bad_configuration_stops_the_deck(capsys, tmp_path, text, message):
    config = tmp_path / "meso.toml"
    config.write_text(text)
    code, lines = run(capsys, config=config)
    assert code == 2
    assert message in lines[0]


# BUILT CELLS

@pytest.mark.parametrize("cell", build.CELLS)
def test_built_cell_is_there(cell):
    assert (BUILT / f"{cell}.gds").is_file(), f"build/gds/{cell}.gds is missing"


@pytest.mark.parametrize("cell", build.CELLS)
def test_built_cell_passes(capsys, cell):
    path = BUILT / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing"
    code, lines = run(capsys, path)
    assert code == 0, "\n".join(lines)

