import re
from pathlib import Path

import pytest

from conftest import CASES
from meso import synthesis
from meso.synthesis import Case, Outcome

SYNTHESIS = CASES / "synthesis"
LIBRARIES = sorted((Path(__file__).resolve().parent.parent / "lib").glob("*.lib"))
TYPICAL = next(path for path in LIBRARIES if "_tt_" in path.name)


def run(capsys, tmp_path, *liberties, cases="logic.toml"):
    code = synthesis.main([*map(str, liberties), "--cases", str(SYNTHESIS / cases), "--work", str(tmp_path)])
    return code, capsys.readouterr().out.splitlines()


# COMMITTED LIBERTY FILES

def test_both_corners_map_with_abc(capsys, tmp_path):
    assert len(LIBRARIES) == 2
    code, lines = run(capsys, tmp_path, *LIBRARIES)
    assert code == 0, lines
    for liberty in LIBRARIES:
        assert f"{liberty.name} inverter default: INV_X1 1" in lines
        assert f"{liberty.name} and_not default: ISOLO_X1 1" in lines
        assert f"{liberty.name} buffers default: no cells" in lines
        assert f"{liberty.name} buffers buffered: no cells" in lines
    assert lines[-1] == "synthesis: 16 runs on 2 Liberty files, 0 failed, 2 listed misses"


def test_shifter_and_tap_only_in_the_listed_miss(capsys, tmp_path):
    _, lines = run(capsys, tmp_path, *LIBRARIES)
    for line in lines:
        if "LSUP_X1" in line or "TAP_X1" in line:
            assert line.startswith("LISTED MISS ") and "fanout buffered" in line and "TAP_X1" not in line


# MISSES

def test_shifter_as_buffer_is_a_miss_when_not_listed(capsys, tmp_path):
    code, lines = run(capsys, tmp_path, TYPICAL, cases="unlisted.toml")
    assert code == 1
    assert re.match(r"MISS \S+ fanout buffered: .*LSUP_X1 \d+; LSUP_X1 not allowed here$", lines[0])


def test_required_cell_not_used_is_a_miss(capsys, tmp_path):
    code, lines = run(capsys, tmp_path, TYPICAL, cases="required_missing.toml")
    assert code == 1
    assert lines[0] == f"MISS {TYPICAL.name} inverter default: INV_X1 1; ISOLO_X1 not used"


def test_listed_miss_that_passes_fails(capsys, tmp_path):
    code, lines = run(capsys, tmp_path, TYPICAL, cases="listed_passes.toml")
    assert code == 1
    assert lines[0].startswith("LISTED MISS NOW PASSES ") and "synthesis:none" in lines[0]


@pytest.mark.parametrize("cells, missing, extra", [
    ({"INV_X1": 1}, [], []),
    ({"INV_X1": 0}, ["INV_X1"], []),
    ({"INV_X1": 1, "LSUP_X1": 1}, [], ["LSUP_X1"]),
    ({"LSUP_X1": 1, "INV_X1": 1}, [], ["LSUP_X1"]),
    ({"TAP_X1": 2, "LSUP_X1": 1}, ["INV_X1"], ["LSUP_X1", "TAP_X1"]),
    ({"LSUP_X1": 1, "TAP_X1": 2}, ["INV_X1"], ["LSUP_X1", "TAP_X1"]),
])
def test_outcome_judges_cells(cells, missing, extra):
    outcome = Outcome(TYPICAL, Case("inverter", "default", ["INV_X1"], ["INV_X1"]), cells)
    assert (outcome.missing, outcome.extra, outcome.passed) == (missing, extra, not missing and not extra)


# INPUTS THAT CANNOT BE USED

@pytest.mark.parametrize("liberty, message", [
    (SYNTHESIS / "no_index.lib", r"no_index\.lib: Yosys with ABC stopped on module inverter \(exit 1, ERROR: ABC failed"),
    (CASES / "liberty" / "garbled.lib", r"garbled\.lib: Yosys with ABC stopped on module inverter"),
    (SYNTHESIS / "missing.lib", r"missing\.lib: no such Liberty file"),
])
def test_unreadable_liberty_fails_naming_it(capsys, tmp_path, liberty, message):
    code, lines = run(capsys, tmp_path, liberty, cases="inverter.toml")
    assert code == 2 and len(lines) == 1
    assert re.search(message, lines[0]) and lines[0].startswith("synthesis: ERROR ")


def test_template_with_index_values_is_read(capsys, tmp_path):
    assert run(capsys, tmp_path, TYPICAL, cases="inverter.toml")[0] == 0


@pytest.mark.parametrize("cases, message", [
    ("unknown_script.toml", "case 1: script 'fast' is not one of default, buffered"),
    ("required_not_allowed.toml", "case 1: required cell INV_X1 is not allowed"),
    ("missing_netlist.toml", "missing.v is missing"),
    ("no_cases.toml", "no case"),
    ("garbled.toml", "unreadable case list"),
    ("absent.toml", "unreadable case list"),
    ("unknown_module.toml", "stopped on module multiplier"),
])
def test_unusable_case_list_fails(capsys, tmp_path, cases, message):
    code, lines = run(capsys, tmp_path, TYPICAL, cases=cases)
    assert code == 2 and message in lines[0]


def test_missing_yosys_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, lines = run(capsys, tmp_path, TYPICAL, cases="inverter.toml")
    assert (code, lines) == (2, ["synthesis: ERROR yosys is not on PATH"])
