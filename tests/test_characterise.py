import re
import shutil
import time
from dataclasses import replace
from pathlib import Path

import pytest

from meso import characterise
from meso.characterise import CORE, FANOUTS, INVERTER, CellSpec, CharacteriseError, Job, Pin
from meso.template import ROOT

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
WHERE = "INV_X1 A to Y at tt, slew 0.1 ns, fan-out 1"
REFERENCE_PF = 0.003


@pytest.fixture(autouse=True)
def scratch(tmp_path, monkeypatch):
    """Job folders and the INV_X1 netlist in tmp_path, so no test writes to build/."""
    netlist = tmp_path / "INV_X1.spice"
    shutil.copy(ROOT / characterise.CELLS["INV_X1"].netlist, netlist)
    monkeypatch.setattr(characterise, "OUT", tmp_path / "char")
    point_at(monkeypatch, "INV_X1", netlist)
    return tmp_path


@pytest.fixture
def tt():
    return next(corner for corner in characterise.corners() if corner["name"] == "tt")


def point_at(monkeypatch, cell, path):
    monkeypatch.setitem(characterise.CELLS, cell, replace(characterise.CELLS[cell], netlist=str(path)))


def reference_result(vdd, rise_pf=REFERENCE_PF, fall_pf=REFERENCE_PF):
    return {"qin_rise": -rise_pf * 1e-12 * vdd, "qin_fall": fall_pf * 1e-12 * vdd, "done": 1.0}


def canned_runs(vdd):
    def run_all(jobs, workers=None):
        return [reference_result(vdd) if "qin_fall" in job.names else {"i_vdd": -1e-12, "done": 1.0} for job in jobs]
    return run_all


def flat_tables(asked, input_pf=None):
    def evaluate(pending, tables, leaks):
        for key in pending:
            asked.add(key[3])
            figures = {"delay_ns": 0.05, "slew_ns": 0.05, "energy_pj": {"VDD": 0.001}}
            capacitance = input_pf[key[2][1]] if input_pf else REFERENCE_PF
            tables[key] = {"rise": dict(figures), "fall": dict(figures),
                           "input_rise_pf": capacitance, "input_fall_pf": capacitance}
    return evaluate


STATIC = {"rise": {"VDD": 1e-12}, "fall": {"VDD": 1e-12}}


def edge_result(**changes):
    result = {}
    for edge, vout, charge in (("rise", 0.0, -3.6e-15), ("fall", 1.2, 3.6e-15)):
        result |= {f"delay_{edge}": 20e-12, f"slew_{edge}": 30e-12, f"vout_{edge}": vout,
                   f"qin_{edge}": charge, f"q_vdd_{edge}": -5e-15}
    return result | changes


# MISSING INPUTS
def test_missing_reference_netlist(monkeypatch, tt, tmp_path):
    point_at(monkeypatch, "INV_X1", tmp_path / "absent.spice")
    with pytest.raises(CharacteriseError, match="INV_X1: no netlist at .*absent.spice"):
        characterise.characterise(["INV_X1"], [tt])


def test_missing_cell_netlist(monkeypatch, tt, tmp_path):
    monkeypatch.setitem(characterise.CELLS, "GHOST_X1",
                        CellSpec("GHOST_X1", INVERTER, CORE, str(tmp_path / "absent.spice")))
    monkeypatch.setattr(characterise, "run_all", canned_runs(tt["vdd"]))
    with pytest.raises(CharacteriseError, match="GHOST_X1: no netlist"):
        characterise.characterise(["GHOST_X1"], [tt])


def test_missing_port(monkeypatch, tt):
    point_at(monkeypatch, "INV_X1", CASES / "INV_X1_no_Y.spice")
    with pytest.raises(CharacteriseError, match="INV_X1: port Y is missing"):
        characterise.characterise(["INV_X1"], [tt])


def test_port_that_is_no_pin(monkeypatch, tt):
    point_at(monkeypatch, "INV_X1", CASES / "INV_X1_extra_port.spice")
    with pytest.raises(CharacteriseError, match="INV_X1: .* has port VNW, which is no pin"):
        characterise.characterise(["INV_X1"], [tt])


def test_ports_on_continuation_line():
    text = (CASES / "INV_X1_wrapped.spice").read_text()
    assert characterise.subckt_ports(text, "INV_X1") == ["A", "Y", "VDD", "VSS"]


# NGSPICE RUNS
@pytest.mark.parametrize("deck, names", [("unknown_model.sp", ["done"]), ("late_measure.sp", ["late", "done"])])
def test_failed_run_names_the_job(tmp_path, deck, names):
    job = Job(WHERE, tmp_path / "job", (CASES / deck).read_text(), names)
    with pytest.raises(CharacteriseError, match=re.escape(WHERE)):
        characterise.simulate(job)


def test_malformed_line_fails_the_run(tmp_path):
    job = Job(WHERE, tmp_path / "job", (CASES / "malformed_line.sp").read_text(), ["done"])
    with pytest.raises(CharacteriseError, match=re.escape(WHERE)):
        characterise.simulate(job)


def failing_runs(vdd, passing=("reference",)):
    def simulate(job):
        if "reference" in job.where:
            return reference_result(vdd)
        if "leakage" in job.where and "leakage" in passing:
            return {"i_vdd": -1e-12, "done": 1.0}
        raise CharacteriseError(f"{job.where}: ngspice exited with 1")
    return simulate


def test_failed_table_run_stops_characterise(monkeypatch, tt):
    monkeypatch.setattr(characterise, "simulate", failing_runs(tt["vdd"], passing=("reference", "leakage")))
    with pytest.raises(CharacteriseError, match="INV_X1 A to Y at tt, slew 0.02 ns, fan-out 1: ngspice"):
        characterise.characterise(["INV_X1"], [tt])


def test_failed_leakage_run_stops_characterise(monkeypatch, tt):
    monkeypatch.setattr(characterise, "simulate", failing_runs(tt["vdd"]))
    monkeypatch.setattr(characterise, "evaluate", flat_tables(set()))
    with pytest.raises(CharacteriseError, match="INV_X1 leakage at tt, !A: ngspice"):
        characterise.characterise(["INV_X1"], [tt])


def test_failed_run_cancels_the_queue(monkeypatch, tmp_path):
    ran = []

    def simulate(job):
        if job.where == "first":
            raise CharacteriseError("first: ngspice exited with 1")
        time.sleep(0.01)
        ran.append(job.where)
        return {}

    monkeypatch.setattr(characterise, "simulate", simulate)
    jobs = [Job("first" if index == 0 else f"run {index}", tmp_path, "", []) for index in range(40)]
    with pytest.raises(CharacteriseError, match="first"):
        characterise.run_all(jobs, workers=1)
    assert len(ran) < 10


# RESULT LINES
@pytest.mark.parametrize("text, problem", [
    ("result delay_rise abc\nresult done 1\n", "delay_rise is not a number"),
    ("result delay_rise\nresult done 1\n", "measure delay_rise failed"),
    ("result delay_rise \nresult done 1\n", "measure delay_rise failed"),
    ("result delay_rise 2e-11 3e-11\nresult done 1\n", "garbled"),
    ("result surplus 1\nresult delay_rise 2e-11\nresult done 1\n", "surplus, which no measure asked for"),
    ("result delay_rise 2e-11\nresult delay_rise 3e-11\nresult done 1\n", "delay_rise printed twice"),
    ("result delay_rise nan\nresult done 1\n", "delay_rise is nan"),
    ("result done 1\n", "printed no delay_rise"),
])
def test_parse_refuses(text, problem):
    with pytest.raises(CharacteriseError, match=re.escape(f"{WHERE}: ") + ".*" + problem):
        characterise.parse(text, ["delay_rise", "done"], WHERE)


def test_parse_reads_values():
    found = characterise.parse("Circuit: INV_X1\nresult delay_rise 2.5e-11\nresult done 1\n", ["delay_rise", "done"], WHERE)
    assert found == {"delay_rise": 2.5e-11, "done": 1.0}


# WORST-CASE PICKS
@pytest.mark.parametrize("rise_pf, fall_pf", [(0.002, 0.003), (0.003, 0.002)])
def test_reference_takes_the_larger_capacitance(monkeypatch, tt, rise_pf, fall_pf):
    monkeypatch.setattr(characterise, "run_all", lambda jobs: [reference_result(tt["vdd"], rise_pf, fall_pf)])
    [setting] = characterise.reference_capacitance([tt])
    assert setting.reference_pf == pytest.approx(0.003)
    assert setting.loads_pf == pytest.approx([fanout * 0.003 for fanout in FANOUTS])


@pytest.mark.parametrize("rise_pf, fall_pf", [(0.0, 0.003), (0.003, -0.001)])
def test_reference_refuses_no_capacitance(monkeypatch, tt, rise_pf, fall_pf):
    monkeypatch.setattr(characterise, "run_all", lambda jobs: [reference_result(tt["vdd"], rise_pf, fall_pf)])
    with pytest.raises(CharacteriseError, match="INV_X1 at tt: input capacitance"):
        characterise.reference_capacitance([tt])


@pytest.mark.parametrize("y_pf, z_pf", [
    (0.002, 0.003),
    (0.003, 0.002),
])
def test_pin_takes_the_larger_capacitance(monkeypatch, tt, y_pf, z_pf):
    pins = INVERTER + (Pin("Z", "output", "VDD", "VSS", "A"),)
    monkeypatch.setitem(characterise.CELLS, "DUAL_X1", CellSpec("DUAL_X1", pins, CORE, str(CASES / "DUAL_X1.spice")))
    monkeypatch.setattr(characterise, "run_all", canned_runs(tt["vdd"]))
    monkeypatch.setattr(characterise, "evaluate", flat_tables(set(), {"Y": y_pf, "Z": z_pf}))
    monkeypatch.setattr(characterise, "area", lambda spec: 1.0)
    [record] = characterise.characterise(["DUAL_X1"], [tt])
    assert record["pins"]["A"]["rise_capacitance_pf"] == pytest.approx(0.003)
    assert record["pins"]["A"]["fall_capacitance_pf"] == pytest.approx(0.003)


# LIMITS
@pytest.mark.parametrize("value, target", [(0.0119, 0.0), (1.2 - 0.0119, 1.2)])
def test_settled_inside(value, target):
    characterise.settled(value, target, 1.2, WHERE)


@pytest.mark.parametrize("value, target", [(0.0121, 0.0), (1.2 - 0.0121, 1.2)])
def test_settled_past(value, target):
    with pytest.raises(CharacteriseError, match=re.escape(WHERE)):
        characterise.settled(value, target, 1.2, WHERE)


@pytest.mark.parametrize("centre, error, bent", [
    (0.1, 0.0021, True),    # past 2 % and past 1 ps
    (0.1, 0.0019, False),   # past 1 ps only
    (0.02, 0.0011, True),
    (0.02, 0.0009, False),  # past 2 % only
])
def test_bends(centre, error, bent):
    line = centre - error
    assert characterise.bends([0.01, line - 0.01], [0.01, centre], [0.01, line + 0.01]) is bent


@pytest.mark.parametrize("name", ["delay", "slew"])
@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_edge_figures_refuse_no_time(tt, name, value):
    spec = characterise.CELLS["INV_X1"]
    with pytest.raises(CharacteriseError, match=re.escape(WHERE) + f": {name} of the output fall"):
        characterise.edge_figures(spec, tt, ("A", "Y", "negative_unate"), 0.003, edge_result(**{f"{name}_rise": value}), WHERE, STATIC)


@pytest.mark.parametrize("name", ["delay", "slew"])
def test_edge_figures_take_short_time(tt, name):
    spec = characterise.CELLS["INV_X1"]
    figures = characterise.edge_figures(spec, tt, ("A", "Y", "negative_unate"), 0.003,
                                        edge_result(**{f"{name}_rise": 1e-15}), WHERE, STATIC)
    assert figures["fall"][f"{name}_ns"] == pytest.approx(1e-6)
    assert figures["input_rise_pf"] == pytest.approx(REFERENCE_PF)


# SLEW REFINEMENT
def refine(monkeypatch, tt, limit):
    asked = set()
    monkeypatch.setattr(characterise, "MAX_SLEWS", limit)
    monkeypatch.setattr(characterise, "run_all", canned_runs(tt["vdd"]))
    monkeypatch.setattr(characterise, "evaluate", flat_tables(asked))
    monkeypatch.setattr(characterise, "bent", lambda *args: True)
    [record] = characterise.characterise(["INV_X1"], [tt])
    return record["slews_ns"], asked


@pytest.mark.parametrize("limit", [4, 5, 7])
def test_refinement_stops_at_max_slews(monkeypatch, tt, limit):
    slews, asked = refine(monkeypatch, tt, limit)
    assert len(slews) == limit
    assert slews == sorted(slews)


@pytest.mark.parametrize("limit", [
    5,
    4,
    7,
])
def test_refinement_runs_only_kept_slews(monkeypatch, tt, limit):
    slews, asked = refine(monkeypatch, tt, limit)
    assert asked == set(slews)


# NGSPICE END TO END
def test_inv_x1_at_tt(tt):
    [record] = characterise.characterise(["INV_X1"], [tt])

    slews = record["slews_ns"]
    assert slews == sorted(slews) and slews[0] == 0.02
    assert {0.02, 0.1, 0.4} <= set(slews) and len(slews) <= characterise.MAX_SLEWS
    reference = record["reference"]["capacitance_pf"]
    assert reference > 0
    assert record["loads_pf"] == pytest.approx([fanout * reference for fanout in FANOUTS], rel=1e-4)
    [arc] = record["arcs"]
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert len(arc[table]) == len(slews)
        assert all(len(row) == len(FANOUTS) and min(row) > 0 for row in arc[table])
    assert [state["when"] for state in record["leakage"]] == ["!A", "A"]
