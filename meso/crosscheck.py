import argparse
import bisect
import functools
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from meso import characterise
from meso.characterise import (CELLS, EDGE_START_NS, FO4_FANOUT, FO4_MEASURED, FO4_STAGES, OWN, REFERENCE, SLEWS_NS,
                               STEP_PS, CharacteriseError, Job, corners, end_time, header, instance, netlist_path,
                               preamble, pulse, read_netlist, simulate, subckt_ports)
from meso.template import ROOT

OUT = ROOT / "build" / "crosscheck"
CHAR = characterise.OUT
WAVES = "waves.txt"
CORNER = "tt"

ENERGY_CELL = "LSUP_X1"
ENERGY_SLEW_NS = SLEWS_NS[1]
ENERGY_FANOUT = 5
ENERGY_BENCH = ROOT / "benches" / "lsup_energy.sp"
ENERGY_FIGURES = ("energy_fj", "energy_vdd_fj")


class CrosscheckError(Exception):
    pass


@dataclass(frozen=True)
class Band:
    below_pct: float
    above_pct: float

    def admits(self, characterised: float, rebuilt: float) -> bool:
        if characterised <= 0:
            return False
        return 1 - self.below_pct / 100 <= rebuilt / characterised <= 1 + self.above_pct / 100


CAPACITANCE = Band(2.0, 2.0)

# The no-load run draws more VDDH charge than a loaded one, because a loaded X stays near the rail of the
# output device that is switching off, which cuts its overlap current. At tt the rebuilt total is 8 % above
# the record, so the band is one-sided. A record without the C*V^2 subtraction comes out 4 % below the
# rebuilt total and one with the subtraction made twice 24 % above it.
ENERGY = Band(1.0, 15.0)

# The bench runs at the record's fan-out-5 load. At 13.9 fF against a record at 13.95 fF it came out 0.02 % above
# the record, and a load C*V^2 left in moved the total by 14 %, rise energy used for fall the VDD share by 18 %.
CYCLE_ENERGY = Band(2.0, 2.0)


@dataclass
class Outcome:
    line: str
    failures: list[str] = field(default_factory=list)


# WAVES
def read_wrdata(path: Path, names: list[str]) -> dict[str, list[float]]:
    if not path.is_file():
        raise CrosscheckError(f"{path}: ngspice wrote no wrdata file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise CrosscheckError(f"{path}: the wrdata file is empty")
    wanted = ["time", *names]
    (_, heading), *rows = lines
    if [word.lower() for word in heading] != wanted:
        raise CrosscheckError(f"{path}: columns {' '.join(heading)}, expected {' '.join(wanted)}")
    if len(rows) < 2:
        raise CrosscheckError(f"{path}: fewer than two time points")

    columns: list[list[float]] = [[] for _ in wanted]
    for number, words in rows:
        if len(words) != len(wanted):
            raise CrosscheckError(f"{path} line {number}: {len(words)} columns, expected {len(wanted)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CrosscheckError(f"{path} line {number}: not a number in {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise CrosscheckError(f"{path} line {number}: {' '.join(words)}")
        for column, value in zip(columns, values):
            column.append(value)

    times = columns[0]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise CrosscheckError(f"{path}: time runs backwards")
    return dict(zip(wanted, columns))


def value_at(times: list[float], values: list[float], at: float) -> float:
    if not times[0] <= at <= times[-1]:
        raise CrosscheckError(f"no sample at {at * 1e9:g} ns, "
                              f"the run covers {times[0] * 1e9:g} to {times[-1] * 1e9:g} ns")
    index = bisect.bisect_left(times, at)
    if times[index] == at:
        return values[index]
    before, after = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - before) / (after - before)


def integral(times: list[float], values: list[float], start: float, end: float) -> float:
    first, last = bisect.bisect_right(times, start), bisect.bisect_left(times, end)
    points = [(start, value_at(times, values, start)), *zip(times[first:last], values[first:last]),
              (end, value_at(times, values, end))]
    return sum((later - earlier) * (low + high) / 2 for (earlier, low), (later, high) in zip(points, points[1:]))


def windows(cell: str) -> dict[str, tuple[float, float]]:
    width = CELLS[cell].window_ns * 1e-9
    start = EDGE_START_NS * 1e-9
    return {"rise": (start, start + width), "fall": (start + width, start + 2 * width)}


# DECKS
def control(cell: str, vectors: list[str]) -> list[str]:
    stop = EDGE_START_NS + 2 * CELLS[cell].window_ns
    return [
        ".control",
        f"tran {STEP_PS / 10:g}p {end_time(stop):.6g}n 0 {STEP_PS:g}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {WAVES} {' '.join(vectors)}",
        'echo "result done 1"',
        "quit",
        ".endc",
        ".end",
        "",
    ]


def capacitance_deck(corner: dict, ports: list[str]) -> str:
    spec = CELLS[REFERENCE[0]]
    return "\n".join([
        *preamble(spec, corner, f"{spec.name} input charge at {corner['name']}, driving one {spec.name}"),
        f"VA a 0 {pulse(corner['vdd'], spec, SLEWS_NS[1])}",
        instance(spec, ports, {}),
        instance(spec, ports, {"A": "y", "Y": "yload"}, name="XLOAD"),
        *control(spec.name, ["v(a)", "i(va)"]),
    ])


def energy_deck(corner: dict, ports: list[str]) -> str:
    spec = CELLS[ENERGY_CELL]
    return "\n".join([
        *preamble(spec, corner, f"{spec.name} supply charge at {corner['name']}, slew {ENERGY_SLEW_NS:g} ns, X unloaded"),
        f"VA a 0 {pulse(corner['vdd'], spec, ENERGY_SLEW_NS)}",
        instance(spec, ports, {}),
        *control(spec.name, ["v(a)", "v(x)", "i(vvdd)", "i(vvddh)"]),
    ])


def run(check: str, where: str, deck: str, names: list[str]) -> dict[str, list[float]]:
    folder = OUT / check

    # A wave file left by an earlier run would otherwise pass for this one
    (folder / WAVES).unlink(missing_ok=True)

    simulate(Job(where, folder, deck, ["done"]))
    return read_wrdata(folder / WAVES, names)


# RECORDS
def read_record(cell: str, corner_name: str) -> dict:
    path = CHAR / corner_name / f"{cell}.json"
    if not path.is_file():
        raise CrosscheckError(f"{cell}: no record at {path}; run make models")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise CrosscheckError(f"{path}: {error}") from error


def point(record: dict) -> tuple[int, int]:
    slews = [index for index, slew in enumerate(record["slews_ns"]) if math.isclose(slew, ENERGY_SLEW_NS)]
    fanouts = record["reference"]["fanouts"]
    if not slews or ENERGY_FANOUT not in fanouts:
        raise CrosscheckError(f"{record['cell']}: the record has no slew {ENERGY_SLEW_NS:g} ns "
                              f"or no fan-out {ENERGY_FANOUT}")
    return slews[0], fanouts.index(ENERGY_FANOUT)


# INPUT CAPACITANCE
def input_charges(waves: dict[str, list[float]]) -> dict[str, tuple[float, float]]:
    times = waves["time"]
    found = {}
    for edge, (start, end) in windows(REFERENCE[0]).items():
        # ngspice counts source current from + through the source, so the charge into A is -i(va)
        charge = -integral(times, waves["i(va)"], start, end)
        swing = value_at(times, waves["v(a)"], end) - value_at(times, waves["v(a)"], start)
        found[edge] = (charge, swing)
    return found


def compare_capacitance(records: dict[str, dict], charges: dict[str, tuple[float, float]], corner: dict) -> Outcome:
    failures = []
    for edge, (_, swing) in charges.items():
        if swing == 0:
            raise CrosscheckError(f"A does not move over the {edge} window")
    entering, leaving = charges["rise"][0], charges["fall"][0]
    if entering <= 0:
        failures.append(f"{entering * 1e15:.4g} fC flows into A on the rising edge, expected a charge above 0")
    if leaving >= 0:
        failures.append(f"{leaving * 1e15:.4g} fC flows into A on the falling edge, expected a charge below 0")
    rise, fall = (charge / swing * 1e12 for charge, swing in (charges["rise"], charges["fall"]))
    rebuilt = max(rise, fall)

    # reference capacitance
    cell = REFERENCE[0]
    characterised = records[cell]["reference"]["capacitance_pf"]
    ratio = rebuilt / characterised if characterised > 0 else math.inf
    for name, record in records.items():
        given = record["reference"]["capacitance_pf"]
        if not CAPACITANCE.admits(given, rebuilt):
            failures.append(f"{name} record gives {given * 1e3:.4g} fF for {cell} {REFERENCE[1]}, "
                            f"charge over swing gives {rebuilt * 1e3:.4g} fF")

    # fan-out loads
    worst = 1.0
    for name, record in records.items():
        fanouts, loads = record["reference"]["fanouts"], record["loads_pf"]
        if len(fanouts) != len(loads):
            failures.append(f"{name} record has {len(loads)} loads for {len(fanouts)} fan-outs")
            continue
        for fanout, load in zip(fanouts, loads):
            share = fanout * rebuilt / load if load > 0 else math.inf
            worst = max(worst, share, key=lambda value: abs(value - 1))
            if not CAPACITANCE.admits(load, fanout * rebuilt):
                failures.append(f"{name} record loads fan-out {fanout} with {load * 1e3:.4g} fF, "
                                f"expected {fanout * rebuilt * 1e3:.4g} fF")

    loads = ", ".join(f"{load * 1e3:.4g}" for load in records[cell]["loads_pf"])
    line = (f"{cell} input capacitance at {corner['name']}: characterised {characterised * 1e3:.4g} fF, "
            f"charge over swing {rise * 1e3:.4g} fF rising, {fall * 1e3:.4g} fF falling, ratio {ratio:.3f}; "
            f"loads {loads} fF in {len(records)} records, worst ratio {worst:.3f}")
    return Outcome(line, failures)


def check_capacitance(corner: dict) -> Outcome:
    records = {cell: read_record(cell, corner["name"]) for cell in OWN}
    spec = CELLS[REFERENCE[0]]
    ports = subckt_ports(read_netlist(spec), spec.name)
    waves = run("capacitance", f"{spec.name} input charge at {corner['name']}", capacitance_deck(corner, ports),
                ["v(a)", "i(va)"])
    try:
        return compare_capacitance(records, input_charges(waves), corner)
    except (KeyError, IndexError, TypeError) as error:
        raise CrosscheckError(f"a record at {corner['name']} lacks {error}") from error


# ENERGY BY SUPPLY
def supply_charges(waves: dict[str, list[float]], corner: dict) -> dict[str, float]:
    times = waves["time"]
    spans = windows(ENERGY_CELL)
    high = corner["params"]["vddh"]
    for edge, target in (("rise", high), ("fall", 0.0)):
        level = value_at(times, waves["v(x)"], spans[edge][1])
        if abs(level - target) > characterise.SETTLE_PCT / 100 * high:
            raise CrosscheckError(f"{ENERGY_CELL} without load: X at {level:.4g} V at the end of the {edge} "
                                  f"window, expected {target:g} V")

    # Leakage is left in, because over both windows it is about 0.1 fJ of a 1.2 pJ total.
    drawn = {}
    for pin in ("VDD", "VDDH"):
        current = waves[f"i(v{pin.lower()})"]
        drawn[pin] = -sum(integral(times, current, start, end) for start, end in spans.values())
    return drawn


def compare_energy(record: dict, drawn: dict[str, float], corner: dict) -> Outcome:
    slew, fanout = point(record)
    arc = record["arcs"][0]
    load_pf = record["loads_pf"][fanout]
    levels = {"VDD": corner["vdd"], "VDDH": corner["params"]["vddh"]}

    def internal(pin: str) -> float:
        return sum(arc[f"{edge}_energy_pj"][pin][slew][fanout] for edge in ("rise", "fall"))

    switching = load_pf * levels["VDDH"] ** 2
    characterised = internal("VDDH") + switching
    short = levels["VDDH"] * drawn["VDDH"] * 1e12
    rebuilt = switching + short
    core = levels["VDD"] * drawn["VDD"] * 1e12
    failures = []
    if not ENERGY.admits(characterised, rebuilt):
        failures.append(f"{record['cell']} VDDH energy: characterised {characterised:.4g} pJ, "
                        f"rebuilt {rebuilt:.4g} pJ, outside {-ENERGY.below_pct:g} to +{ENERGY.above_pct:g} %")
    if internal("VDD") >= internal("VDDH"):
        failures.append(f"{record['cell']} record draws {internal('VDD'):.4g} pJ from VDD and "
                        f"{internal('VDDH'):.4g} pJ from VDDH, expected the VDD share to be the smaller")
    if core >= short:
        failures.append(f"{record['cell']} without load draws {core:.4g} pJ from VDD and {short:.4g} pJ from VDDH, "
                        "expected the VDD share to be the smaller")

    line = (f"{record['cell']} VDDH energy at {corner['name']}, slew {ENERGY_SLEW_NS:g} ns, fan-out {ENERGY_FANOUT}: "
            f"characterised {characterised:.4g} pJ, rebuilt {rebuilt:.4g} pJ "
            f"(C*VDDH^2 {switching:.4g} + VDDH*Qsc {short:.4g}), ratio {rebuilt / characterised:.3f}; "
            f"VDD {internal('VDD'):.4g} pJ characterised, {core:.4g} pJ without load")
    return Outcome(line, failures)


def check_energy(corner: dict) -> Outcome:
    record = read_record(ENERGY_CELL, corner["name"])
    spec = CELLS[ENERGY_CELL]
    ports = subckt_ports(read_netlist(spec), spec.name)
    waves = run("energy", f"{spec.name} supply charge at {corner['name']}", energy_deck(corner, ports),
                ["v(a)", "v(x)", "i(vvdd)", "i(vvddh)"])
    try:
        return compare_energy(record, supply_charges(waves, corner), corner)
    except (KeyError, IndexError, TypeError) as error:
        raise CrosscheckError(f"{ENERGY_CELL} record at {corner['name']} lacks {error}") from error


# ENERGY PER CYCLE
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
LOAD = re.compile(r"^\s*\.param\s+cload\s*=", re.I)


def bench_deck(corner: dict, text: str, load_pf: float) -> str:
    """The bench with the corner's supplies and the record's load in place of its own cload."""
    spec = CELLS[ENERGY_CELL]
    if not text.strip():
        raise CrosscheckError(f"{ENERGY_BENCH} is empty")
    title, *body = text.splitlines()
    params = {"vdd": corner["vdd"], **corner.get("params", {})}
    loads = [index for index, line in enumerate(body) if LOAD.match(line)]
    if len(loads) != 1:
        raise CrosscheckError(f"{ENERGY_BENCH} sets cload on {len(loads)} lines, expected one .param line")
    body[loads[0]] = f".param cload = {load_pf * 1e3:.6g}f"

    # The bench feeds its own supplies, so preamble() and its supply sources are left out
    return "\n".join([
        title,
        header(corner),
        *(f".param {name}={value:g}" for name, value in params.items()),
        f".include {netlist_path(spec)}",
        *body,
        "",
    ])


def read_figures(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    if not path.is_file():
        raise CrosscheckError(f"{path}: ngspice wrote no log")
    found: dict[str, float] = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        name, value = match.groups()
        try:
            figure = float(value)
        except ValueError:
            raise CrosscheckError(f"{path} line {number}: {name} is not a number ({value!r})") from None
        if not math.isfinite(figure):
            raise CrosscheckError(f"{path} line {number}: {name} is {value}")
        if name in found:
            raise CrosscheckError(f"{path} line {number}: {name} printed twice")
        found[name] = figure
    missing = [name for name in names if name not in found]
    if missing:
        raise CrosscheckError(f"{path}: the bench printed no {', '.join(missing)}")
    return found


def run_bench(corner: dict, load_pf: float) -> dict[str, float]:
    if not ENERGY_BENCH.is_file():
        raise CrosscheckError(f"no bench at {ENERGY_BENCH}")
    deck = bench_deck(corner, ENERGY_BENCH.read_text(), load_pf)
    read_netlist(CELLS[ENERGY_CELL])
    folder = OUT / "cycle_energy"
    (folder / "run.log").unlink(missing_ok=True)
    simulate(Job(f"{ENERGY_BENCH.name} on {ENERGY_CELL} at {corner['name']}", folder, deck, []))
    return read_figures(folder / "run.log", ENERGY_FIGURES)


def compare_cycle_energy(record: dict, figures: dict[str, float], corner: dict) -> Outcome:
    slew, fanout = point(record)
    arc = record["arcs"][0]

    def internal(pins: tuple[str, ...]) -> float:
        return 1e3 * sum(arc[f"{edge}_energy_pj"][pin][slew][fanout] for edge in ("rise", "fall") for pin in pins)

    characterised = internal(("VDD", "VDDH"))
    core = internal(("VDD",))
    bench, bench_core = figures["energy_fj"], figures["energy_vdd_fj"]
    failures = []
    for name, given, found in (("energy per cycle", characterised, bench), ("VDD energy per cycle", core, bench_core)):
        if not CYCLE_ENERGY.admits(given, found):
            failures.append(f"{record['cell']} {name}: characterised {given:.4g} fJ, {ENERGY_BENCH.stem} bench "
                            f"{found:.4g} fJ, outside -{CYCLE_ENERGY.below_pct:g} to +{CYCLE_ENERGY.above_pct:g} %")

    def ratio(given: float, found: float) -> float:
        return found / given if given > 0 else math.inf

    line = (f"{record['cell']} energy per cycle at {corner['name']}, slew {ENERGY_SLEW_NS:g} ns, "
            f"fan-out {ENERGY_FANOUT}: characterised {characterised:.4g} fJ, {ENERGY_BENCH.stem} bench {bench:.4g} fJ, "
            f"ratio {ratio(characterised, bench):.4f}; VDD {core:.4g} fJ characterised, {bench_core:.4g} fJ "
            f"on the bench, ratio {ratio(core, bench_core):.4f}")
    return Outcome(line, failures)


def check_cycle_energy(corner: dict) -> Outcome:
    record = read_record(ENERGY_CELL, corner["name"])
    try:
        figures = run_bench(corner, record["loads_pf"][point(record)[1]])
        return compare_cycle_energy(record, figures, corner)
    except (KeyError, IndexError, TypeError) as error:
        raise CrosscheckError(f"{ENERGY_CELL} record at {corner['name']} lacks {error}") from error


# FO4 DELAY FROM THE WAVES
# The chain is written again and its delays are read from the waves, with each edge named by the way the
# output moves. Swapped edges of INV_X1 differ by 5 %, and the two readings of one run by less than 0.1 %.
FO4 = Band(2.0, 2.0)
FO4_CELLS = [name for name in OWN if CELLS[name].fo4]


def chain_deck(cell: str, corner: dict, ports: list[str]) -> tuple[str, list[str]]:
    spec = CELLS[cell]
    (source,), (target,) = [pin.name for pin in spec.inputs], [pin.name for pin in spec.outputs]
    lines = [
        *preamble(spec, corner, f"{cell} chain at {corner['name']}, each stage loaded by {FO4_FANOUT} copies, waves"),
        f"VS s0 0 {pulse(corner['vdd'], spec, SLEWS_NS[1])}",
    ]
    for stage in range(1, FO4_STAGES + 1):
        lines.append(instance(spec, ports, {source: f"s{stage - 1}", target: f"s{stage}"}, name=f"XC{stage}"))
        spares = FO4_FANOUT - 1 if stage < FO4_STAGES else 0
        lines += [instance(spec, ports, {source: f"s{stage}", target: f"spare{stage}_{copy}"}, name=f"XP{stage}_{copy}")
                  for copy in range(spares)]
    vectors = [f"v(s{FO4_MEASURED - 1})", f"v(s{FO4_MEASURED})"]
    return "\n".join([*lines, *control(cell, vectors)]), vectors


def crossings(times: list[float], values: list[float], level: float, start: float, end: float) -> list[tuple[float, str]]:
    found = []
    for index in range(1, len(times)):
        if not start <= times[index] <= end:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if before * after < 0 or (after == 0 and before != 0):
            at = times[index - 1] + before / (before - after) * (times[index] - times[index - 1])
            found.append((at, "rise" if after > before else "fall"))
    return found


def chain_delays(waves: dict[str, list[float]], cell: str, corner: dict) -> dict[str, float]:
    """Delay of the measured stage for each output edge, named by the way its output crosses half VDD."""
    times, level = waves["time"], corner["vdd"] / 2
    into, out = waves[f"v(s{FO4_MEASURED - 1})"], waves[f"v(s{FO4_MEASURED})"]
    found: dict[str, float] = {}
    for window, (start, end) in windows(cell).items():
        first, second = crossings(times, into, level, start, end), crossings(times, out, level, start, end)
        if len(first) != 1 or len(second) != 1:
            raise CrosscheckError(f"{cell} chain, {window} window: stage {FO4_MEASURED} input crosses half VDD "
                                  f"{len(first)} times and its output {len(second)} times, expected once each")
        (entering, _), (leaving, edge) = first[0], second[0]
        if edge in found:
            raise CrosscheckError(f"{cell} chain: the output moves the same way ({edge}) in both windows")
        found[edge] = leaving - entering
    return found


def compare_fo4(record: dict, delays: dict[str, float], corner: dict) -> Outcome:
    chain = record["fo4"]
    if chain is None:
        raise CrosscheckError(f"{record['cell']} record at {corner['name']} has no FO4 figures")
    failures = []
    for edge in ("rise", "fall"):
        characterised, rebuilt = chain[f"{edge}_ns"] * 1e-9, delays[edge]
        if not FO4.admits(characterised, rebuilt):
            failures.append(f"{record['cell']} FO4 {edge}: characterised {characterised * 1e12:.4g} ps, "
                            f"from the waves {rebuilt * 1e12:.4g} ps, outside {-FO4.below_pct:g} to +{FO4.above_pct:g} %")
    line = (f"{record['cell']} FO4 at {corner['name']}: characterised rise {chain['rise_ns'] * 1e3:.4g} ps, "
            f"fall {chain['fall_ns'] * 1e3:.4g} ps; from the waves rise {delays['rise'] * 1e12:.4g} ps, "
            f"fall {delays['fall'] * 1e12:.4g} ps")
    return Outcome(line, failures)


def check_fo4(corner: dict, cell: str) -> Outcome:
    record = read_record(cell, corner["name"])
    spec = CELLS[cell]
    deck, vectors = chain_deck(cell, corner, subckt_ports(read_netlist(spec), cell))
    waves = run(f"fo4_{cell}", f"{cell} chain at {corner['name']}", deck, vectors)
    try:
        return compare_fo4(record, chain_delays(waves, cell, corner), corner)
    except (KeyError, TypeError) as error:
        raise CrosscheckError(f"{cell} record at {corner['name']} lacks {error}") from error


# COMMAND
def main(argv: list[str] | None = None) -> int:
    argparse.ArgumentParser(prog="python3 -m meso.crosscheck").parse_args(argv)
    try:
        corner = next((found for found in corners() if found["name"] == CORNER), None)
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if corner is None:
        print(f"error: no corner {CORNER} in {characterise.LIMITS}", file=sys.stderr)
        return 1

    failed = False
    checks = [check_capacitance, check_energy, check_cycle_energy,
              *(functools.partial(check_fo4, cell=cell) for cell in FO4_CELLS)]
    for check in checks:
        try:
            outcome = check(corner)
        except (CrosscheckError, CharacteriseError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        print(outcome.line)
        for failure in outcome.failures:
            print(f"mismatch: {failure}", file=sys.stderr)
        failed = failed or bool(outcome.failures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
