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
        assert any(re.match(rf"{re.escape(liberty.name)} fanout buffered: BUF_X4 \d+, ISOLO_X1 64$", line)
                   for line in lines)
    assert lines[-1] == "synthesis: 20 runs on 2 Liberty files, 0 failed, 2 listed misses"


def test_shifter_and_tap_never_map(capsys, tmp_path):
    _, lines = run(capsys, tmp_path, *LIBRARIES)
    assert not [line for line in lines if "LSUP_X1" in line or "TAP_X1" in line]
    assert [line.split(": ")[0].split()[-2:] for line in lines if line.startswith("LISTED MISS ")] == [
        ["nand_bus", "buffered"], ["nand_bus", "buffered"]]


# MISSES

def test_unlisted_extra_cell_is_a_miss(capsys, tmp_path):
    code, lines = run(capsys, tmp_path, TYPICAL, cases="unlisted.toml")
    assert code == 1
    assert re.match(r"MISS \S+ fanout buffered: BUF_X4 \d+, ISOLO_X1 64; BUF_X4 not allowed here$", lines[0])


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


def test_relative_case_list_maps(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(SYNTHESIS.parent)
    code = synthesis.main([str(TYPICAL), "--cases", "synthesis/inverter.toml", "--work", str(tmp_path)])
    assert code == 0, capsys.readouterr().out


def test_missing_yosys_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, lines = run(capsys, tmp_path, TYPICAL, cases="inverter.toml")
    assert (code, lines) == (2, ["synthesis: ERROR yosys is not on PATH"])


# RUNS WITHOUT A TERMINAL

def long_folder(tmp_path, length=100):
    folder = tmp_path / "scratch"
    folder = folder / ("s" * max(1, length - len(str(folder)) - 1))
    folder.mkdir(parents=True)
    assert len(str(folder)) >= length
    return folder


@pytest.mark.parametrize("long_base", [False, True])
def test_long_paths_without_terminal_map(capsys, tmp_path, monkeypatch, long_base):
    folder = long_folder(tmp_path)
    for name in ("TERM", "COLUMNS", "LINES"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("TMPDIR", str(folder))
    if long_base:
        monkeypatch.setattr(synthesis, "SCRATCH_BASE", folder)
    code = synthesis.main([str(TYPICAL), "--cases", str(SYNTHESIS / "inverter.toml"), "--work", str(folder / "work")])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0, lines
    assert lines[0] == f"{TYPICAL.name} inverter default: INV_X1 1"


def test_scratch_line_fits_readline_screen(tmp_path):
    scratch = synthesis.SCRATCH_BASE / "meso-abc-12345678"
    echoed = f"abc 100> source {scratch}/yosys-abc-123456/abc.script"
    assert len(echoed) < 79
    environment = synthesis.yosys_environment(tmp_path)
    assert environment["TMPDIR"] == str(tmp_path) and int(environment["COLUMNS"]) >= 1000


@pytest.mark.parametrize("cases, summary", [
    ("inverter.toml", "synthesis: 1 runs on 1 Liberty files, 1 failed, 0 listed misses"),
    ("listed_passes.toml", "synthesis: 1 runs on 1 Liberty files, 1 failed, 0 listed misses"),
])
def test_yosys_that_never_exits_is_a_failed_case(capsys, tmp_path, monkeypatch, cases, summary):
    monkeypatch.setenv("PATH", f"{SYNTHESIS / 'never_exits'}:{synthesis.os.environ['PATH']}")
    monkeypatch.setattr(synthesis, "YOSYS_LIMIT_S", 1)
    code, lines = run(capsys, tmp_path, TYPICAL, cases=cases)
    assert code == 1
    assert lines == [f"MISS {TYPICAL.name} inverter default: Yosys did not finish within 1 s and was stopped", summary]
    pid = int((tmp_path / TYPICAL.stem / "inverter_default" / "stand_in.pid").read_text())
    with pytest.raises(ProcessLookupError):
        synthesis.os.kill(pid, 0)
