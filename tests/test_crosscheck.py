import json
import math
import shutil
from dataclasses import replace

import pytest

from conftest import CASES
from meso import crosscheck
from meso.characterise import CharacteriseError, corners
from meso.crosscheck import CAPACITANCE, ENERGY, CrosscheckError, Outcome

HERE = CASES / "crosscheck"
RECORDS = HERE / "char"
DRAWN = {"VDD": 5.6715e-14, "VDDH": 3.3616e-13}   # no-load LSUP_X1 run at tt, both windows, in C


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
    monkeypatch.setattr(crosscheck, "check_energy", lambda corner: Outcome("energy", failures))
    assert crosscheck.main([]) == code


# NGSPICE
def test_input_capacitance_run(tt, scratch):
    outcome = crosscheck.check_capacitance(tt)
    assert outcome.failures == []
    assert "ratio 1.000" in outcome.line
    assert (scratch / "crosscheck" / "capacitance" / ".spiceinit").is_file()
