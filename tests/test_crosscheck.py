import json
import math
import shutil
from dataclasses import replace

import numpy
import pytest

from conftest import CASES
from meso import crosscheck
from meso.characterise import CharacteriseError, corners
from meso.crosscheck import CAPACITANCE, CYCLE_ENERGY, ENERGY, CrosscheckError, Outcome

HERE = CASES / "crosscheck"
RECORDS = HERE / "char"
DRAWN = {"VDD": 5.6715e-14, "VDDH": 3.3616e-13}   # no-load LSUP_X1 run at tt, both windows, in C
BENCH = {"energy_fj": 1087.86, "energy_vdd_fj": 68.274}   # lsup_energy.sp on the extracted LSUP_X1 at tt
LOAD_PF = 0.0139


@pytest.fixture(autouse=True)
def scratch(tmp_path, monkeypatch):
    """Decks and wave files in tmp_path, records from tests/cases/crosscheck."""
    monkeypatch.setattr(crosscheck, "OUT", tmp_path / "crosscheck")
    monkeypatch.setattr(crosscheck, "CHAR", RECORDS)
    return tmp_path


@pytest.fixture
def tt():
    return next(corner for corner in corners() if corner["name"] == "tt")


def record(cell):
    return json.loads((RECORDS / "tt" / f"{cell}.json").read_text())


# BANDS
@pytest.mark.parametrize("band, ratio, admitted", [
    (CAPACITANCE, 1.0199, True), (CAPACITANCE, 1.0201, False),
    (CAPACITANCE, 0.9801, True), (CAPACITANCE, 0.9799, False),
    (ENERGY, 1.1499, True), (ENERGY, 1.1501, False),
    (ENERGY, 0.9901, True), (ENERGY, 0.9899, False),
    (CYCLE_ENERGY, 1.0199, True), (CYCLE_ENERGY, 1.0201, False),
    (CYCLE_ENERGY, 0.9801, True), (CYCLE_ENERGY, 0.9799, False),
])
def test_band_edges(band, ratio, admitted):
    assert band.admits(2.0, 2.0 * ratio) is admitted


def test_band_refuses_non_positive_figure():
    assert not CAPACITANCE.admits(0.0, 0.0)
    assert not ENERGY.admits(-1.0, -1.0)


# TRAPEZOID
def test_integral_of_linear_ramp():
    slope = 3e6
    times = [0.0, 0.3e-9, 0.35e-9, 1.1e-9, 2.0e-9, 2.05e-9, 4.0e-9]
    current = [slope * time for time in times]
    start, end = 0.2e-9, 2.02e-9
    expected = slope * (end ** 2 - start ** 2) / 2
    assert math.isclose(crosscheck.integral(times, current, start, end), expected, rel_tol=1e-12)


def test_integral_outside_the_run_fails():
    with pytest.raises(CrosscheckError, match="the run covers 0 to 1 ns"):
        crosscheck.integral([0.0, 1e-9], [1.0, 1.0], 0.5e-9, 2e-9)


# WAVE FILES
def test_missing_wave_file(tmp_path):
    with pytest.raises(CrosscheckError, match="no wrdata file"):
        crosscheck.read_wrdata(tmp_path / "waves.txt", ["v(a)", "i(va)"])


def test_empty_wave_file(tmp_path):
    (tmp_path / "waves.txt").write_text("\n")
    with pytest.raises(CrosscheckError, match="empty"):
        crosscheck.read_wrdata(tmp_path / "waves.txt", ["v(a)", "i(va)"])


@pytest.mark.parametrize("name, message", [
    ("not_a_number.txt", "line 3: not a number"),
    ("short_row.txt", "line 3: 2 columns, expected 3"),
    ("wrong_vector.txt", "columns time v.a. i.vb."),
    ("time_backwards.txt", "time runs backwards"),
])
def test_garbled_wave_file(name, message):
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.read_wrdata(HERE / name, ["v(a)", "i(va)"])


# INPUT CAPACITANCE
def linear_charges(farads, volts=1.2):
    return {"rise": (farads * volts, volts), "fall": (-farads * volts, -volts)}


def test_capacitance_matching_records_pass(tt):
    records = {cell: record(cell) for cell in crosscheck.OWN}
    outcome = crosscheck.compare_capacitance(records, linear_charges(2.795e-15), tt)
    assert outcome.failures == []
    assert "characterised 2.789 fF, charge over swing 2.795 fF rising, 2.795 fF falling, ratio 1.002" in outcome.line


@pytest.mark.parametrize("farads", [2.789e-15 * 2, 2.789e-15 / 2])
def test_capacitance_factor_of_two_fails(tt, farads):
    records = {cell: record(cell) for cell in crosscheck.OWN}
    outcome = crosscheck.compare_capacitance(records, linear_charges(farads), tt)
    assert len(outcome.failures) == len(records) * 4


def test_charge_leaving_on_rising_edge_fails(tt):
    charges = {edge: (-charge, swing) for edge, (charge, swing) in linear_charges(2.789e-15).items()}
    outcome = crosscheck.compare_capacitance({"INV_X1": record("INV_X1")}, charges, tt)
    assert any("into A on the rising edge" in failure for failure in outcome.failures)
    assert any("into A on the falling edge" in failure for failure in outcome.failures)


def test_wrong_load_fails(tt):
    wrong = record("LSUP_X1")
    wrong["loads_pf"][2] = wrong["loads_pf"][1]
    records = {"INV_X1": record("INV_X1"), "LSUP_X1": wrong}
    outcome = crosscheck.compare_capacitance(records, linear_charges(2.789e-15), tt)
    assert outcome.failures == ["LSUP_X1 record loads fan-out 11 with 13.95 fF, expected 30.68 fF"]


# ENERGY BY SUPPLY
def at_point(changed, edge, pin):
    slew, fanout = crosscheck.point(changed)
    return changed["arcs"][0][f"{edge}_energy_pj"][pin][slew], fanout


def scaled(edge, factor):
    def change(changed, tt):
        row, fanout = at_point(changed, edge, "VDDH")
        row[fanout] *= factor
    return change


def swapped(changed, tt):
    for edge in ("rise", "fall"):
        table = changed["arcs"][0][f"{edge}_energy_pj"]
        table["VDD"], table["VDDH"] = table["VDDH"], table["VDD"]


def switching(extra):
    def change(changed, tt):
        row, fanout = at_point(changed, "rise", "VDDH")
        row[fanout] += extra * changed["loads_pf"][fanout] * tt["params"]["vddh"] ** 2
    return change


def test_energy_of_record_passes(tt):
    outcome = crosscheck.compare_energy(record("LSUP_X1"), DRAWN, tt)
    assert outcome.failures == []
    assert "characterised 1.171 pJ, rebuilt 1.261 pJ" in outcome.line


@pytest.mark.parametrize("change", [
    scaled("rise", 2), scaled("fall", 2), scaled("rise", 0.5), scaled("fall", 0.5),
    swapped, switching(1), switching(-1),
], ids=["rise_doubled", "fall_doubled", "rise_halved", "fall_halved", "supplies_swapped",
        "load_energy_left_in", "load_energy_twice"])
def test_wrong_energy_record_fails(tt, change):
    wrong = record("LSUP_X1")
    change(wrong, tt)
    assert crosscheck.compare_energy(wrong, DRAWN, tt).failures


# Listed in signoff/pending: the internal VDDH energy falls with load, so the band can't be narrow
# enough to see half of the load's C*V^2 missing.
@pytest.mark.xfail(strict=True, reason="listed miss, crosscheck:half_load_energy in signoff/pending")
def test_half_load_energy_left_in_fails(tt):
    wrong = record("LSUP_X1")
    switching(0.5)(wrong, tt)
    assert crosscheck.compare_energy(wrong, DRAWN, tt).failures


def test_swapped_supplies_show_in_vdd_share(tt):
    wrong = record("LSUP_X1")
    swapped(wrong, tt)
    failures = crosscheck.compare_energy(wrong, DRAWN, tt).failures
    assert any("expected the VDD share to be the smaller" in failure for failure in failures)


# ENERGY PER CYCLE
def characterised(changed, pins=("VDD", "VDDH")):
    slew, fanout = crosscheck.point(changed)
    tables = changed["arcs"][0]
    return 1e3 * sum(tables[f"{edge}_energy_pj"][pin][slew][fanout] for edge in ("rise", "fall") for pin in pins)


def bench_at(total_ratio, core_ratio):
    found = record("LSUP_X1")
    return {"energy_fj": characterised(found) * total_ratio,
            "energy_vdd_fj": characterised(found, ("VDD",)) * core_ratio}


def with_edge(source, target):
    def change(changed, tt):
        slew, fanout = crosscheck.point(changed)
        tables = changed["arcs"][0]
        for pin in ("VDD", "VDDH"):
            tables[f"{target}_energy_pj"][pin][slew][fanout] = tables[f"{source}_energy_pj"][pin][slew][fanout]
    return change


def scaled_all(factor):
    def change(changed, tt):
        slew, fanout = crosscheck.point(changed)
        for edge in ("rise", "fall"):
            for row in changed["arcs"][0][f"{edge}_energy_pj"].values():
                row[slew][fanout] *= factor
    return change


def test_cycle_energy_of_record_passes(tt):
    outcome = crosscheck.compare_cycle_energy(record("LSUP_X1"), BENCH, tt)
    assert outcome.failures == []
    assert outcome.line == ("LSUP_X1 energy per cycle at tt, slew 0.1 ns, fan-out 5: characterised 1088 fJ, "
                            "lsup_energy bench 1088 fJ, ratio 1.0002; VDD 68.27 fJ characterised, 68.27 fJ on the "
                            "bench, ratio 1.0000")


@pytest.mark.parametrize("total, core, failed", [
    (1.0199, 1.0, []), (1.0201, 1.0, ["energy per cycle"]),
    (0.9801, 1.0, []), (0.9799, 1.0, ["energy per cycle"]),
    (1.0, 1.0199, []), (1.0, 1.0201, ["VDD energy per cycle"]),
    (1.0, 0.9801, []), (1.0, 0.9799, ["VDD energy per cycle"]),
])
def test_cycle_energy_band_edges(tt, total, core, failed):
    failures = crosscheck.compare_cycle_energy(record("LSUP_X1"), bench_at(total, core), tt).failures
    assert [failure.split(":")[0].removeprefix("LSUP_X1 ") for failure in failures] == failed


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_cycle_energy_factor_of_two_fails(tt, factor):
    assert len(crosscheck.compare_cycle_energy(record("LSUP_X1"), bench_at(factor, factor), tt).failures) == 2
    wrong = record("LSUP_X1")
    scaled_all(factor)(wrong, tt)
    assert len(crosscheck.compare_cycle_energy(wrong, BENCH, tt).failures) == 2


# The two edges draw 544.0 and 543.7 fJ in all, so one edge used for both leaves the total within 0.03 %,
# and only the VDD share (27.9 fJ rising, 40.4 fJ falling) shows it.
@pytest.mark.parametrize("change", [with_edge("rise", "fall"), with_edge("fall", "rise")],
                         ids=["rise_used_for_fall", "fall_used_for_rise"])
def test_cycle_energy_one_edge_twice_fails(tt, change):
    wrong = record("LSUP_X1")
    change(wrong, tt)
    failures = crosscheck.compare_cycle_energy(wrong, BENCH, tt).failures
    assert len(failures) == 1
    assert failures[0].startswith("LSUP_X1 VDD energy per cycle: characterised")


def test_cycle_energy_load_left_in_record_fails(tt):
    wrong = record("LSUP_X1")
    switching(1)(wrong, tt)
    failures = crosscheck.compare_cycle_energy(wrong, BENCH, tt).failures
    assert failures == ["LSUP_X1 energy per cycle: characterised 1240 fJ, lsup_energy bench 1088 fJ, "
                        "outside -2 to +2 %"]


def test_cycle_energy_load_left_in_bench_fails(tt):
    load = dict(BENCH, energy_fj=BENCH["energy_fj"] + 13.9e-15 * tt["params"]["vddh"] ** 2 * 1e15)
    assert crosscheck.compare_cycle_energy(record("LSUP_X1"), load, tt).failures


def test_cycle_energy_record_without_table_fails(monkeypatch, tt):
    wrong = record("LSUP_X1")
    del wrong["arcs"][0]["fall_energy_pj"]
    monkeypatch.setattr(crosscheck, "read_record", lambda cell, corner: wrong)
    monkeypatch.setattr(crosscheck, "run_bench", lambda corner, load_pf: BENCH)
    with pytest.raises(CrosscheckError, match="LSUP_X1 record at tt lacks 'fall_energy_pj'"):
        crosscheck.check_cycle_energy(tt)


def test_cycle_energy_without_record_fails(monkeypatch, tmp_path, tt):
    monkeypatch.setattr(crosscheck, "CHAR", tmp_path / "char")
    with pytest.raises(CrosscheckError, match="LSUP_X1: no record at"):
        crosscheck.check_cycle_energy(tt)


@pytest.mark.parametrize("bench, message", [
    ("absent.sp", "no bench at .*absent.sp"),
    ("bench_empty.sp", "bench_empty.sp is empty"),
])
def test_cycle_energy_without_bench_fails(monkeypatch, tt, bench, message):
    monkeypatch.setattr(crosscheck, "ENERGY_BENCH", HERE / bench)
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.run_bench(tt, LOAD_PF)


def test_bench_deck_takes_header_and_cell(tt):
    deck = crosscheck.bench_deck(tt, crosscheck.ENERGY_BENCH.read_text(), LOAD_PF).splitlines()
    assert deck[0].startswith("LSUP_X1 internal energy")
    assert ".temp 25" in deck
    assert [line for line in deck if line.startswith(".param v")] == [".param vdd=1.2", ".param vddh=3.3"]
    netlist = crosscheck.netlist_path(crosscheck.CELLS["LSUP_X1"])
    assert deck.index(f".include {netlist}") < deck.index("VDD vdd 0 {vdd}")
    assert [line for line in deck if "cload =" in line] == [".param cload = 13.9f", ".csparam cload = {cload}"]


def test_bench_deck_takes_the_record_load(tt):
    deck = crosscheck.bench_deck(tt, crosscheck.ENERGY_BENCH.read_text(), 0.0313852).splitlines()
    assert [line for line in deck if line.startswith(".param cload")] == [".param cload = 31.3852f"]


@pytest.mark.parametrize("lines, count", [([], 0), ([".param cload = 13.9f", ".PARAM cload=20f"], 2)])
def test_bench_without_one_load_line_fails(tt, lines, count):
    text = "\n".join(["LSUP_X1 bench", *lines, "XDUT a x vdd vss vddh vssh LSUP_X1", ".end"])
    with pytest.raises(CrosscheckError, match=f"sets cload on {count} lines, expected one .param line"):
        crosscheck.bench_deck(tt, text, LOAD_PF)


@pytest.mark.parametrize("name, message", [
    ("energy_garbled.txt", r"line 2: energy_fj is not a number \('1087.86 fJ'\)"),
    ("energy_not_finite.txt", "line 2: energy_fj is nan"),
    ("energy_twice.txt", "line 4: energy_fj printed twice"),
    ("energy_vdd_missing.txt", "the bench printed no energy_vdd_fj"),
])
def test_garbled_bench_log_fails(name, message):
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.read_figures(HERE / name, crosscheck.ENERGY_FIGURES)


def test_stale_bench_log_is_not_read(monkeypatch, scratch, tt):
    stale = scratch / "crosscheck" / "cycle_energy" / "run.log"
    stale.parent.mkdir(parents=True)
    shutil.copy(HERE / "energy_stale.txt", stale)
    monkeypatch.setattr(crosscheck, "simulate", lambda job: {})
    with pytest.raises(CrosscheckError, match="ngspice wrote no log"):
        crosscheck.run_bench(tt, LOAD_PF)


def stand_in(monkeypatch, name):
    spec = crosscheck.CELLS["LSUP_X1"]
    monkeypatch.setitem(crosscheck.CELLS, "LSUP_X1", replace(spec, netlist=str(HERE / name)))


# 10 fF at 1.2 V from VDD and 20 fF at 3.3 V from VDDH, with the load's own C*V^2 and 1 uA of static current
# while A is high taken off
def test_bench_on_known_charges(monkeypatch, tt):
    stand_in(monkeypatch, "lsup_switches.spice")
    for load_pf in (LOAD_PF, 0.0314):
        figures = crosscheck.run_bench(tt, load_pf)
        assert math.isclose(figures["energy_vdd_fj"], 10 * 1.2 ** 2, rel_tol=2e-3)
        assert math.isclose(figures["energy_fj"], 10 * 1.2 ** 2 + 20 * 3.3 ** 2, rel_tol=2e-3)


@pytest.mark.parametrize("name", ["lsup_stuck.spice", "lsup_stuck_high.spice"])
def test_bench_withholds_energy_when_x_does_not_switch(monkeypatch, scratch, tt, name):
    stand_in(monkeypatch, name)
    with pytest.raises(CrosscheckError, match="the bench printed no energy_fj, energy_vdd_fj"):
        crosscheck.run_bench(tt, LOAD_PF)
    assert "no energy is printed" in (scratch / "crosscheck" / "cycle_energy" / "run.log").read_text()


# FO4 FROM THE WAVES
def chain_waves(into: list[tuple[float, float]], out: list[tuple[float, float]]) -> dict[str, list[float]]:
    """Piecewise-linear waves of the measured stage, sampled every picosecond over both windows."""
    times = [index * 1e-12 for index in range(4200)]

    def sample(corners_of):
        return [float(value) for value in numpy.interp(times, *zip(*corners_of))]

    return {"time": times, "v(s2)": sample(into), "v(s3)": sample(out)}


# s2 rises through 0.6 V at 500 ps and falls at 2500 ps; s3 answers 72 ps and 69 ps later
INVERTER_WAVES = chain_waves([(0, 0), (0.45e-9, 0), (0.55e-9, 1.2), (2.45e-9, 1.2), (2.55e-9, 0), (4.2e-9, 0)],
                             [(0, 1.2), (0.522e-9, 1.2), (0.622e-9, 0), (2.519e-9, 0), (2.619e-9, 1.2), (4.2e-9, 1.2)])


def fo4_record(rise_ps, fall_ps):
    return {"cell": "INV_X1", "fo4": {"fanout": 4, "stage": 3, "rise_ns": rise_ps / 1e3, "fall_ns": fall_ps / 1e3}}


def test_chain_delays_name_edges_by_the_output(tt):
    found = crosscheck.chain_delays(INVERTER_WAVES, "INV_X1", tt)
    assert found["fall"] == pytest.approx(72e-12, abs=1e-15)
    assert found["rise"] == pytest.approx(69e-12, abs=1e-15)


@pytest.mark.parametrize("rise_ps, fall_ps", [(69.0, 72.0), (72.0, 69.0)])
def test_fo4_record_with_swapped_edges_fails(tt, rise_ps, fall_ps):
    outcome = crosscheck.compare_fo4(fo4_record(rise_ps, fall_ps), {"rise": 69e-12, "fall": 72e-12}, tt)
    assert len(outcome.failures) == (0 if rise_ps < fall_ps else 2)


@pytest.mark.parametrize("ratio, failed", [(1.0199, False), (1.0201, True), (0.9801, False), (0.9799, True), (2.0, True)])
def test_fo4_band_edges(tt, ratio, failed):
    outcome = crosscheck.compare_fo4(fo4_record(69.0, 72.0), {"rise": 69e-12 * ratio, "fall": 72e-12}, tt)
    assert bool(outcome.failures) == failed
    assert all("INV_X1 FO4 rise" in failure for failure in outcome.failures)


def test_fo4_record_without_figures_fails(tt):
    with pytest.raises(CrosscheckError, match="INV_X1 record at tt has no FO4 figures"):
        crosscheck.compare_fo4({"cell": "INV_X1", "fo4": None}, {"rise": 1e-11, "fall": 1e-11}, tt)


@pytest.mark.parametrize("out, message", [
    ([(0, 1.2), (4.2e-9, 1.2)], "output 0 times"),
    ([(0, 1.2), (0.522e-9, 1.2), (0.622e-9, 0), (0.7e-9, 1.2), (0.8e-9, 0), (2.519e-9, 0), (2.619e-9, 1.2), (4.2e-9, 1.2)],
     "output 3 times"),
])
def test_chain_without_one_clean_edge_fails(tt, out, message):
    waves = chain_waves([(0, 0), (0.45e-9, 0), (0.55e-9, 1.2), (2.45e-9, 1.2), (2.55e-9, 0), (4.2e-9, 0)], out)
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.chain_delays(waves, "INV_X1", tt)


def test_chain_deck_loads_every_stage_but_the_last(tt):
    deck, vectors = crosscheck.chain_deck("BUF_X4", tt, ["A", "X", "VDD", "VSS"])
    lines = deck.splitlines()
    assert vectors == ["v(s2)", "v(s3)"]
    assert sum(line.startswith("XC") for line in lines) == crosscheck.FO4_STAGES
    assert sum(line.startswith("XP") for line in lines) == (crosscheck.FO4_STAGES - 1) * (crosscheck.FO4_FANOUT - 1)
    assert sum(line.split()[1] == "s3" for line in lines if line.startswith("X")) == crosscheck.FO4_FANOUT


# COMMAND
def test_missing_record_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(crosscheck, "CHAR", tmp_path / "char")
    assert crosscheck.main([]) == 1
    assert "INV_X1: no record at" in capsys.readouterr().err


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    spec = crosscheck.CELLS["LSUP_X1"]
    monkeypatch.setitem(crosscheck.CELLS, "LSUP_X1", replace(spec, netlist=str(tmp_path / "absent.spice")))
    monkeypatch.setattr(crosscheck, "check_capacitance", lambda corner: Outcome("capacitance", []))
    assert crosscheck.main([]) == 1
    assert "LSUP_X1: no netlist at" in capsys.readouterr().err


def test_failed_ngspice_run_fails(monkeypatch, capsys):
    def simulate(job):
        raise CharacteriseError(f"{job.where}: ngspice exited with 1")
    monkeypatch.setattr(crosscheck, "simulate", simulate)
    assert crosscheck.main([]) == 1
    assert "INV_X1 input charge at tt: ngspice exited with 1" in capsys.readouterr().err


def test_stale_wave_file_is_not_read(monkeypatch, scratch, capsys):
    stale = scratch / "crosscheck" / "capacitance" / "waves.txt"
    stale.parent.mkdir(parents=True)
    shutil.copy(HERE / "short_row.txt", stale)
    monkeypatch.setattr(crosscheck, "simulate", lambda job: {"done": 1.0})
    assert crosscheck.main([]) == 1
    assert "ngspice wrote no wrdata file" in capsys.readouterr().err


@pytest.mark.parametrize("failures, code", [([], 0), (["too far"], 1)])
def test_mismatch_sets_exit_code(monkeypatch, failures, code):
    monkeypatch.setattr(crosscheck, "check_capacitance", lambda corner: Outcome("capacitance", []))
    monkeypatch.setattr(crosscheck, "check_energy", lambda corner: Outcome("energy", []))
    monkeypatch.setattr(crosscheck, "check_cycle_energy", lambda corner: Outcome("cycle energy", failures))
    monkeypatch.setattr(crosscheck, "check_fo4", lambda corner, cell: Outcome(f"{cell} FO4", []))
    assert crosscheck.main([]) == code


# NGSPICE
def test_input_capacitance_run(monkeypatch, tt, scratch):
    monkeypatch.setattr(crosscheck, "CHAR", crosscheck.characterise.OUT)
    outcome = crosscheck.check_capacitance(tt)
    assert outcome.failures == []
    assert "ratio 1.000" in outcome.line
    assert (scratch / "crosscheck" / "capacitance" / ".spiceinit").is_file()


def test_fo4_run_on_the_built_records(monkeypatch, tt, scratch):
    monkeypatch.setattr(crosscheck, "CHAR", crosscheck.characterise.OUT)
    outcome = crosscheck.check_fo4(tt, "BUF_X4")
    assert outcome.failures == []
    assert (scratch / "crosscheck" / "fo4_BUF_X4" / "waves.txt").is_file()
