import re
import shutil
import time
from dataclasses import replace
from pathlib import Path

import pytest

from meso import characterise
from meso.characterise import CORE, FANOUTS, INVERTER, CellSpec, CharacteriseError, Job, Pin
from meso.template import ROOT, kit_root

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
WHERE = "INV_X1 A to Y at tt, slew 0.1 ns, fan-out 1"
REFERENCE_PF = 0.003
ISOLO = characterise.CELLS["ISOLO_X1"]
NOR2B = characterise.CELLS["sg13g2_nor2b_1"]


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
    def canned(job):
        if "qin_fall" in job.names:
            return reference_result(vdd)
        if "fo4_rise" in job.names:
            return {"fo4_rise": 7e-11, "fo4_fall": 6e-11, "vout_rise": vdd, "vout_fall": 0.0, "done": 1.0}
        return {"i_vdd": -1e-12, "done": 1.0}

    def run_all(jobs, workers=None):
        return [canned(job) for job in jobs]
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
        if "FO4" in job.where and "FO4" in passing:
            return {"fo4_rise": 7e-11, "fo4_fall": 6e-11, "vout_rise": vdd, "vout_fall": 0.0, "done": 1.0}
        raise CharacteriseError(f"{job.where}: ngspice exited with 1")
    return simulate


def test_failed_table_run_stops_characterise(monkeypatch, tt):
    monkeypatch.setattr(characterise, "simulate", failing_runs(tt["vdd"], passing=("reference", "leakage", "FO4")))
    with pytest.raises(CharacteriseError, match="INV_X1 A to Y at tt, slew 0.02 ns, fan-out 1: ngspice"):
        characterise.characterise(["INV_X1"], [tt])


def test_failed_fo4_run_stops_characterise(monkeypatch, tt):
    monkeypatch.setattr(characterise, "simulate", failing_runs(tt["vdd"], passing=("reference", "leakage")))
    with pytest.raises(CharacteriseError, match="INV_X1 FO4 chain at tt: ngspice"):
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


# MULTI-INPUT CELLS
def gate(function, names=("A", "B", "C")):
    pins = tuple(Pin(name, "input", "VDD", "VSS") for name in names) + (Pin("Y", "output", "VDD", "VSS", function),)
    return CellSpec("GATE_X1", pins, CORE, str(CASES / "absent.spice"))


def ports(spec):
    return [pin.name for pin in spec.pins] + list(spec.pg_pins)


@pytest.mark.parametrize("spec, arcs", [
    (ISOLO, [("D", "Y", "positive_unate"), ("ISO", "Y", "negative_unate")]),
    (NOR2B, [("A", "Y", "negative_unate"), ("B_N", "Y", "positive_unate")]),
])
def test_sense_from_the_function(spec, arcs):
    assert characterise.arcs_of(spec) == arcs


@pytest.mark.parametrize("spec, sides", [
    (ISOLO, {"D": [{"ISO": 0}], "ISO": [{"D": 1}]}),
    (NOR2B, {"A": [{"B_N": 1}], "B_N": [{"A": 0}]}),
])
def test_side_inputs_at_the_level_that_lets_the_arc_switch(spec, sides):
    assert {arc[0]: characterise.sides_of(spec, arc) for arc in characterise.arcs_of(spec)} == sides


@pytest.mark.parametrize("function, message", [
    ("A^B^C", "Y = A^B^C is not unate in A"),
    ("A&B", "input C moves no output"),
    ("A&!D", "function names 'D', which is not an input pin"),
    ("A&(B|C", "unbalanced parentheses"),
])
def test_function_that_cannot_be_sensitised_fails(function, message):
    with pytest.raises(CharacteriseError, match=f"GATE_X1.*: {re.escape(message)}"):
        characterise.arcs_of(gate(function))


@pytest.mark.parametrize("arc, side, held", [
    (("D", "Y", "positive_unate"), {"ISO": 0}, "VISO iso 0 0"),
    (("ISO", "Y", "negative_unate"), {"D": 1}, "VD d 0 1.2"),
])
def test_side_inputs_have_their_own_sources(tt, arc, side, held):
    deck, _ = characterise.transient(ISOLO, tt, ports(ISOLO), arc, 0.1, 0.01, side)
    lines = deck.splitlines()
    assert held in lines
    assert [line for line in lines if line.startswith(f"V{arc[0]} ")][0].startswith(f"V{arc[0]} {arc[0].lower()} 0 PWL(")
    for pin in ISOLO.inputs:
        assert len([line for line in lines if line.startswith(f"V{pin.name} {pin.name.lower()} 0 ")]) == 1
    assert "XDUT d iso y vdd vss ISOLO_X1" in lines


def side_of(job):
    return job.where.split(", fan-out 1")[1]


def test_static_current_of_the_state_the_bench_holds(monkeypatch, tt):
    # every state draws its own current, so each energy shows which state was taken off
    currents = {"!D&!ISO": 1e-6, "D&!ISO": 2e-6, "!D&ISO": 4e-6, "D&ISO": 8e-6}
    leaks = {("ISOLO_X1", "tt", state): {"i_vdd": -current, "done": 1.0} for state, current in currents.items()}
    setting = characterise.Corner(tt, REFERENCE_PF)
    jobs = characterise.table_jobs(ISOLO, setting, ports(ISOLO), [0.1])
    pending = {("ISOLO_X1", "tt") + key: (ISOLO, setting, runs) for key, runs in jobs.items() if key[2] == 0}
    drawn = {"q_vdd_rise": -50e-15, "q_vdd_fall": -50e-15}
    results = {", ISO=0": edge_result(vout_rise=1.2, vout_fall=0.0, **drawn), ", D=1": edge_result(**drawn)}
    monkeypatch.setattr(characterise, "run_all", lambda jobs: [results[side_of(job)] for job in jobs])
    tables = {}
    characterise.evaluate(pending, tables, leaks)

    def internal(current, load_pf=0.0):
        return (1.2 * (50e-15 - current * ISOLO.window_ns * 1e-9) - load_pf * 1e-12 * 1.2 ** 2) * 1e12

    data = tables[("ISOLO_X1", "tt", ("D", "Y", "positive_unate"), 0.1, 0)]
    assert data["rise"]["energy_pj"]["VDD"] == pytest.approx(internal(2e-6, REFERENCE_PF))
    assert data["fall"]["energy_pj"]["VDD"] == pytest.approx(internal(1e-6))
    enable = tables[("ISOLO_X1", "tt", ("ISO", "Y", "negative_unate"), 0.1, 0)]
    assert enable["fall"]["energy_pj"]["VDD"] == pytest.approx(internal(8e-6))
    assert enable["rise"]["energy_pj"]["VDD"] == pytest.approx(internal(2e-6, REFERENCE_PF))


def figures(rise, fall, rise_pf, fall_pf):
    return {"rise": {"delay_ns": rise[0], "slew_ns": rise[1], "energy_pj": {"VDD": rise[2]}},
            "fall": {"delay_ns": fall[0], "slew_ns": fall[1], "energy_pj": {"VDD": fall[2]}},
            "input_rise_pf": rise_pf, "input_fall_pf": fall_pf}


@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_side_state_is_kept(reverse):
    first = figures((0.05, 0.04, 0.001), (0.09, 0.07, 0.002), 0.003, 0.002)
    second = figures((0.08, 0.03, 0.003), (0.06, 0.05, 0.004), 0.002, 0.004)
    found = characterise.slowest([second, first] if reverse else [first, second])
    assert found["rise"] == second["rise"]
    assert found["fall"] == first["fall"]
    assert (found["input_rise_pf"], found["input_fall_pf"]) == (0.003, 0.004)


def test_every_side_state_runs_and_the_slowest_counts(monkeypatch, tt):
    spec = gate("A&(B|C)")
    setting = characterise.Corner(tt, REFERENCE_PF)
    jobs = characterise.table_jobs(spec, setting, ports(spec), [0.1])
    runs = jobs[(("A", "Y", "positive_unate"), 0.1, 0)]
    assert [side for side, _ in runs] == [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]
    assert len({job.folder for _, job in runs}) == 3
    for side, job in runs:
        for pin, level in side.items():
            assert f"V{pin} {pin.lower()} 0 {1.2 * level:g}" in job.deck.splitlines()

    delays = {", B=0, C=1": (30e-12, 60e-12), ", B=1, C=0": (50e-12, 20e-12), ", B=1, C=1": (40e-12, 40e-12)}

    def run_all(jobs):
        return [edge_result(vout_rise=1.2, vout_fall=0.0, delay_rise=delays[side_of(job)][0],
                            delay_fall=delays[side_of(job)][1]) for job in jobs]

    monkeypatch.setattr(characterise, "run_all", run_all)
    leaks = {("GATE_X1", "tt", characterise.when(state)): {"i_vdd": -1e-12, "done": 1.0}
             for state in characterise.states(spec)}
    key = ("GATE_X1", "tt", ("A", "Y", "positive_unate"), 0.1, 0)
    tables = {}
    characterise.evaluate({key: (spec, setting, runs)}, tables, leaks)
    assert (tables[key]["rise"]["delay_ns"], tables[key]["fall"]["delay_ns"]) == pytest.approx((0.05, 0.06))


def test_kit_nor2b_ports_map_to_its_pins():
    cdl = (kit_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl").read_text()
    found = characterise.subckt_ports(cdl, "sg13g2_nor2b_1")
    assert characterise.instance(NOR2B, found, {}) == "XDUT y a b_n vdd vss sg13g2_nor2b_1"


# FO4 CHAIN
def chain_lines(deck: str, prefix: str) -> list[str]:
    return [line for line in deck.splitlines() if line.startswith(prefix)]


def test_fo4_deck_of_an_inverter(tt):
    deck, names = characterise.fo4(characterise.CELLS["INV_X1"], tt, ["A", "Y", "VDD", "VSS"])
    assert len(chain_lines(deck, "XS")) == characterise.FO4_STAGES
    assert len(chain_lines(deck, "XL")) == (characterise.FO4_STAGES - 1) * (characterise.FO4_FANOUT - 1)
    assert "XS3 n2 n3 vdd vss INV_X1" in deck.splitlines()
    assert sum(" n3 " in f" {line} " for line in chain_lines(deck, "X")) == 1 + characterise.FO4_FANOUT
    measures = chain_lines(deck, "meas tran fo4")
    assert measures == [
        "meas tran fo4_fall trig v(n2) val=0.6 rise=1 td=0.1n targ v(n3) val=0.6 fall=1 td=0.1n",
        "meas tran fo4_rise trig v(n2) val=0.6 fall=1 td=2.1n targ v(n3) val=0.6 rise=1 td=2.1n",
    ]
    assert names == ["fo4_fall", "vout_fall", "fo4_rise", "vout_rise", "done"]


def test_fo4_deck_of_a_buffer(tt):
    deck, _ = characterise.fo4(characterise.CELLS["BUF_X4"], tt, ["A", "X", "VDD", "VSS"])
    assert "XL3_1 n3 d3_1 vdd vss BUF_X4" in deck.splitlines()
    assert chain_lines(deck, "meas tran fo4") == [
        "meas tran fo4_rise trig v(n2) val=0.6 rise=1 td=0.1n targ v(n3) val=0.6 rise=1 td=0.1n",
        "meas tran fo4_fall trig v(n2) val=0.6 fall=1 td=2.1n targ v(n3) val=0.6 fall=1 td=2.1n",
    ]


@pytest.mark.parametrize("rise_ns, fall_ns", [(0.07, 0.06), (0.06, 0.07)])
def test_fo4_figures_keep_each_edge(tt, rise_ns, fall_ns):
    result = {"fo4_rise": rise_ns * 1e-9, "fo4_fall": fall_ns * 1e-9, "vout_rise": 1.2, "vout_fall": 0.0}
    found = characterise.fo4_figures(characterise.CELLS["INV_X1"], tt, result, "chain")
    assert (found["rise_ns"], found["fall_ns"]) == (rise_ns, fall_ns)
    assert found["fanout"] == 4


@pytest.mark.parametrize("change, message", [
    ({"fo4_fall": 0.0}, "chain: delay of the output fall is 0 s"),
    ({"fo4_rise": -1e-12}, "chain: delay of the output rise is -1e-12 s"),
    ({"vout_rise": 1.2 - 0.0121}, "chain, output rise: output at 1.188 V"),
    ({"vout_fall": 0.0121}, "chain, output fall: output at 0.0121 V"),
])
def test_fo4_figures_refuse(tt, change, message):
    result = {"fo4_rise": 7e-11, "fo4_fall": 6e-11, "vout_rise": 1.2, "vout_fall": 0.0, **change}
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        characterise.fo4_figures(characterise.CELLS["INV_X1"], tt, result, "chain")


def test_fo4_needs_one_input_and_one_output(monkeypatch, tt):
    point_at(monkeypatch, "ISOLO_X1", CASES / "ISOLO_X1.spice")
    monkeypatch.setitem(characterise.CELLS, "ISOLO_X1", replace(characterise.CELLS["ISOLO_X1"], fo4=True))
    with pytest.raises(CharacteriseError, match="ISOLO_X1: a chain needs one input and one output"):
        characterise.characterise(["ISOLO_X1"], [tt])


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
    assert record["fo4"]["rise_ns"] > 0 and record["fo4"]["fall_ns"] > 0
    assert record["dont_use"] is False


def test_isolo_x1_at_tt(monkeypatch, tt, scratch):
    point_at(monkeypatch, "ISOLO_X1", CASES / "ISOLO_X1.spice")
    monkeypatch.setattr(characterise, "MAX_SLEWS", len(characterise.SLEWS_NS))
    monkeypatch.setattr(characterise, "area", lambda spec: 24.192)
    [record] = characterise.characterise(["ISOLO_X1"], [tt])

    assert [(arc["from"], arc["to"], arc["sense"]) for arc in record["arcs"]] == characterise.arcs_of(ISOLO)
    for arc in record["arcs"]:
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert all(len(row) == len(FANOUTS) and min(row) > 0 for row in arc[table])
    assert all(record["pins"][pin][f"{edge}_capacitance_pf"] > 0 for pin in ("D", "ISO") for edge in ("rise", "fall"))
    assert [state["when"] for state in record["leakage"]] == ["!D&!ISO", "D&!ISO", "!D&ISO", "D&ISO"]
    assert record["isolation_cell"] == {"enable_pin": "ISO", "data_pin": "D"}
    deck = (scratch / "char" / "tt" / "ISOLO_X1" / "ISO_Y_s0.1_f5_D1" / "run.sp").read_text()
    assert "VD d 0 1.2" in deck.splitlines()


# AREA
def test_area_from_the_built_lef(monkeypatch, tmp_path):
    folder = tmp_path / "build" / "lef"
    folder.mkdir(parents=True)
    (folder / "INV_X1.lef").write_text("MACRO INV_X1\n  SIZE 2.400 BY 5.040 ;\nEND INV_X1\n")
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    assert characterise.area(characterise.CELLS["INV_X1"]) == 12.096
    with pytest.raises(CharacteriseError, match="INV_X4: no SIZE in .*build/lef/INV_X4.lef"):
        characterise.area(characterise.CELLS["INV_X4"])


# ANALYSIS BROKEN OFF
END_OF_RUN = (' Reference value :  5.65400e-09doAnalyses: TRAN:  Timestep too small; time = 6.2e-09, '
              'timestep = 2.5e-24: trouble with node "vb_n#branch"\n')


def stopped_job(tmp_path, stop="6.2n"):
    return Job("chain", tmp_path, f"* deck\n.control\ntran 0.2p {stop} 0 2p\n.endc\n", [])


def test_timestep_at_the_stop_time_passes(tmp_path):
    characterise.stopped(stopped_job(tmp_path), "result done 1\n" + END_OF_RUN)


@pytest.mark.parametrize("stop, log, message", [
    ("6.3n", END_OF_RUN, r"chain: ngspice broke off the analysis at 6.2e-09 s \(Timestep too small\)"),
    ("6.2n", END_OF_RUN.replace("time = 6.2e-09", "time = 6.19e-09"), "at 6.19e-09 s"),
    ("6.2n", "doAnalyses: iteration limit reached\n", r"broke off the analysis \(iteration limit reached\)"),
])
def test_analysis_broken_off_fails(tmp_path, stop, log, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.stopped(stopped_job(tmp_path, stop), log)


def test_broken_off_run_without_tran_line_fails(tmp_path):
    job = Job("chain", tmp_path, "* deck\nop\n", [])
    with pytest.raises(CharacteriseError, match="broke off the analysis at 6.2e-09 s"):
        characterise.stopped(job, END_OF_RUN)
