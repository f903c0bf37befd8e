import math

import pytest

from conftest import CASES
from meso import benchdeck
from meso.benchdeck import BenchError
from meso.characterise import spiceinit
from meso.template import ROOT, kit_root

HERE = CASES / "benches"
POWERUP = ROOT / "benches" / "lsup_powerup.sp"


def case(name):
    return (HERE / name).read_text()


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """The settings that signoff gives a command, with the kit's compiled models loaded by ngspice."""
    (tmp_path / ".spiceinit").write_text(spiceinit())
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))

    def settings(header, netlist):
        header_path = tmp_path / "header.spice"
        header_path.write_text(header.replace("/opt/pdk/ihp-sg13g2", str(kit_root())))
        monkeypatch.setenv("SIGNOFF_HEADER", str(header_path))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(HERE / netlist))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        return tmp_path
    return settings


def run_case(folder, deck, header, netlist):
    return benchdeck.simulate(benchdeck.run_deck(deck, header, HERE / netlist), folder)


# MODEL SECTIONS
@pytest.mark.parametrize("section", ["ff", "sf", "fs"])
def test_section_replaces_both_mos_lines(section):
    before = case("header.spice").splitlines()
    expected = [line.replace("mos_tt", f"mos_{section}") if "cornerMOS" in line else line for line in before]
    assert benchdeck.with_section(case("header.spice"), section).splitlines() == expected


@pytest.mark.parametrize("section", ["xx", "mos_ff", "FF", ""])
def test_unknown_section_refused(section):
    with pytest.raises(BenchError, match="unknown MOS section"):
        benchdeck.with_section(case("header.spice"), section)


@pytest.mark.parametrize("name, problem", [
    ("header_no_hv.spice", "0 .lib lines for cornerMOShv.lib"),
    ("header_no_lv.spice", "0 .lib lines for cornerMOSlv.lib"),
    ("header_twice.spice", "2 .lib lines for cornerMOSlv.lib"),
    ("header_mismatch.spice", "line 3 names no plain MOS section"),
])
def test_header_refused(name, problem):
    with pytest.raises(BenchError, match=problem):
        benchdeck.with_section(case(name), "ff")


# THRESHOLD SHIFT
@pytest.mark.parametrize("name, count", [("extracted.spice", 8), ("schematic.spice", 7)])
def test_every_hv_pmos_gate_shifted(name, count):
    before = case(name).splitlines()
    after = benchdeck.shifted_gates(case(name), 0.25).splitlines()
    sources = [line.split() for line in after if line.startswith("Vgate_")]
    assert len(sources) == count
    assert len(after) == len(before) + count

    pmos = [line.split() for line in before if "sg13_hv_pmos" in line]
    shifted = [line.split() for line in after if "sg13_hv_pmos" in line]
    for old, new, source in zip(pmos, shifted, sources):
        assert new[:2] + new[3:] == old[:2] + old[3:]
        assert new[2] == f"gate_{old[0]}"
        assert source == [f"Vgate_{old[0]}", new[2], old[2], "0.25"]


@pytest.mark.parametrize("name", ["extracted.spice", "schematic.spice"])
def test_other_lines_unchanged(name):
    kept = [line for line in case(name).splitlines() if "sg13_hv_pmos" not in line]
    after = benchdeck.shifted_gates(case(name), 0.25).splitlines()
    assert [line for line in after if "sg13_hv_pmos" not in line and not line.startswith("Vgate_")] == kept


@pytest.mark.parametrize("name, problem", [
    ("no_hv_pmos.spice", "no sg13_hv_pmos"),
    ("continuation.spice", "line 6 continues the line above"),
    ("three_nodes.spice", "line 5 is no hv PMOS"),
    ("bare_setting.spice", "line 5 is no hv PMOS"),
    ("subckt_named.spice", "line 3 is no hv PMOS"),
    ("name_taken.spice", "gate_X1 or Vgate_X1 is already a name"),
])
def test_netlist_refused(name, problem):
    with pytest.raises(BenchError, match=problem):
        benchdeck.shifted_gates(case(name), 0.25)


@pytest.mark.parametrize("shift_v", [0.0, -0.25, math.nan])
def test_shift_must_be_positive(shift_v):
    with pytest.raises(BenchError, match="positive voltage"):
        benchdeck.shifted_gates(case("extracted.spice"), shift_v)


def test_shift_weakens_the_pmos(signoff_run):
    folder = signoff_run(case("header.spice"), "one_pmos.spice")
    deck = case("pmos_current.sp")
    header = (folder / "header.spice").read_text()
    shifted = folder / "shifted.spice"
    shifted.write_text(benchdeck.shifted_gates(case("one_pmos.spice"), 0.25))

    def current(gate_v, netlist):
        figures = benchdeck.simulate(benchdeck.run_deck(deck, header + f".param vg={gate_v}\n", netlist), folder)
        return float(dict(figures)["id_ua"])

    plain = current(2.3, HERE / "one_pmos.spice")
    assert current(2.3, shifted) < plain
    assert math.isclose(current(2.3, shifted), current(2.55, HERE / "one_pmos.spice"), rel_tol=1e-6)


# FIGURES
def test_figures_read():
    text = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nx_v = 1.5e-3\nworks = 1\n"
    assert benchdeck.figures(text) == [("x_v", "1.5e-3"), ("works", "1")]


@pytest.mark.parametrize("text, problem", [
    ("Doing analysis at TEMP = 25.000000\n", "no figure"),
    ("", "no figure"),
    ("x_v = \n", "x_v as '', not a number"),
    ("x_v = $&x_v\n", "not a number"),
    ("x_v = 1 2\n", "not a number"),
    ("x_v = inf\n", "x_v as inf"),
])
def test_figures_refused(text, problem):
    with pytest.raises(BenchError, match=problem):
        benchdeck.figures(text)


# RUNS
def test_deck_without_title_refused():
    with pytest.raises(BenchError, match="no title line"):
        benchdeck.run_deck(case("empty.sp"), case("params.spice"), HERE / "one_pmos.spice")


def test_run_echoes_figures(tmp_path):
    assert run_case(tmp_path, case("divider.sp"), case("params.spice"), "one_pmos.spice") == [("middle_v", "0.6")]
    assert (tmp_path / "run.log").is_file()


@pytest.mark.parametrize("deck, problem", [
    ("silent.sp", "printed no figure"),
    ("unknown_cell.sp", "ngspice exited with 1"),
    ("failed_measure.sp", "ngspice says"),
    ("not_a_number.sp", "middle_v as nan"),
])
def test_failed_run_refused(tmp_path, deck, problem):
    with pytest.raises(BenchError, match=problem):
        run_case(tmp_path, case(deck), case("params.spice"), "one_pmos.spice")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice did not start"):
        run_case(tmp_path, case("divider.sp"), case("params.spice"), "one_pmos.spice")


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_setting_fails(signoff_run, monkeypatch, name):
    signoff_run(case("header.spice"), "extracted.spice")
    monkeypatch.delenv(name)
    with pytest.raises(BenchError, match=f"{name} is not set"):
        benchdeck.run(HERE / "divider.sp", section="ff")


def test_missing_deck_fails(signoff_run):
    signoff_run(case("header.spice"), "extracted.spice")
    with pytest.raises(BenchError, match="cannot read"):
        benchdeck.run(HERE / "no_such_deck.sp", section="ff")


def test_missing_netlist_fails(signoff_run, monkeypatch):
    signoff_run(case("header.spice"), "extracted.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(HERE / "no_such_netlist.spice"))
    with pytest.raises(BenchError, match="cannot read"):
        benchdeck.run(HERE / "divider.sp", shift_v=0.25)


def test_section_command(signoff_run, capsys):
    folder = signoff_run(case("header.spice"), "extracted.spice")
    assert benchdeck.main(["section", "fs", str(HERE / "divider.sp")]) == 0
    assert capsys.readouterr().out == "middle_v = 0.54\n"
    deck = (folder / "run.sp").read_text()
    assert "cornerMOSlv.lib mos_fs" in deck and "cornerMOShv.lib mos_fs" in deck and "mos_tt" not in deck


def test_section_command_refuses_header(signoff_run, capsys):
    signoff_run(case("header_no_hv.spice"), "extracted.spice")
    assert benchdeck.main(["section", "ff", str(HERE / "divider.sp")]) == 1
    assert "0 .lib lines for cornerMOShv.lib" in capsys.readouterr().err


def test_margin_command(signoff_run, capsys):
    folder = signoff_run(case("header.spice"), "extracted.spice")
    assert benchdeck.main(["margin", "0.25", str(HERE / "divider.sp")]) == 0
    assert capsys.readouterr().out == "middle_v = 0.54\n"
    assert str(folder / "shifted.spice") in (folder / "run.sp").read_text()
    assert (folder / "shifted.spice").read_text().count("Vgate_") == 8


def test_margin_command_refuses_netlist(signoff_run, capsys):
    signoff_run(case("header.spice"), "no_hv_pmos.spice")
    assert benchdeck.main(["margin", "0.25", str(HERE / "divider.sp")]) == 1
    assert "no sg13_hv_pmos" in capsys.readouterr().err


# POWER-UP DECK
def powerup(folder, early, late, ending):
    header = f".param vdd=1.2\n.param vddh=3.3\n.param early={early} late={late} ending={ending}\n"
    return {name: float(value) for name, value in run_case(folder, POWERUP.read_text(), header, "powerup_cell.spice")}


@pytest.mark.parametrize("early, late", [(0.2, 0.1), (0.1, 0.2)])
def test_powerup_peak_of_each_cell(tmp_path, early, late):
    found = powerup(tmp_path, early, late, 0)
    assert math.isclose(found["x_fast_max_v"], early, rel_tol=1e-6)
    assert math.isclose(found["x_slow_max_v"], late, rel_tol=1e-6)


@pytest.mark.parametrize("ending, expected", [(0.329, 0.329), (0.331, 3.3)])
def test_powerup_high_end_reads_as_vddh(tmp_path, ending, expected):
    found = powerup(tmp_path, 0.2, 0.1, ending)
    assert math.isclose(found["x_fast_max_v"], expected, rel_tol=1e-6)
    assert math.isclose(found["x_slow_max_v"], expected, rel_tol=1e-6)
