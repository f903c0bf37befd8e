import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from meso.liberty import Function, LibertyError
from meso.template import ROOT, kit_root

LIMITS = ROOT / "signoff" / "meso.limits.toml"
OUT = ROOT / "build" / "char"
LIBRARY = "meso_sg13g2"

THRESHOLDS = {"delay_pct": 50, "slew_low_pct": 10, "slew_high_pct": 90}
SLEWS_NS = (0.02, 0.1, 0.4)
FANOUTS = (1, 5, 11)
MAX_SLEWS = 7               # refinement stops at this many slew points
BEND_PCT = 2.0              # a midpoint further than this from the straight line is kept
BEND_PS = 1.0
SETTLE_PCT = 1.0            # output within this share of its swing at the end of each window
STEP_PS = 2.0               # ngspice 45 aborted 23 of 30 shifter runs at their stop time with 1 ps, none with 2 ps
EDGE_START_NS = 0.1
REFERENCE = ("INV_X1", "A")
FO4_FANOUT = 4
FO4_STAGES = 5              # the third stage is measured, the fourth loads it as it loads the second
FO4_MEASURED = 3


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    power: str
    ground: str
    function: str = ""


@dataclass(frozen=True)
class CellSpec:
    name: str
    pins: tuple[Pin, ...]
    pg_pins: dict[str, str]
    netlist: str
    window_ns: float = 2.0
    renamed: dict[str, str] = field(default_factory=dict)   # netlist port to pin name
    level_shifter: dict | None = None
    isolation: dict | None = None
    physical_only: bool = False
    source: str = "extracted"
    kit: bool = False
    fo4: bool = False           # a chain of the cell, each stage driving four copies of itself
    dont_use: bool = False

    @property
    def inputs(self) -> list[Pin]:
        return [pin for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self) -> list[Pin]:
        return [pin for pin in self.pins if pin.direction == "output"]

    def pin(self, name: str) -> Pin:
        return next(pin for pin in self.pins if pin.name == name)


CORE = {"VDD": "primary_power", "VSS": "primary_ground"}
TWO_SUPPLY = {"VDD": "primary_power", "VSS": "primary_ground", "VDDH": "primary_power", "VSSH": "primary_ground"}
INVERTER = (Pin("A", "input", "VDD", "VSS"), Pin("Y", "output", "VDD", "VSS", "!A"))

BUFFER = (Pin("A", "input", "VDD", "VSS"), Pin("X", "output", "VDD", "VSS", "A"))

# LSUP_X1 reads as a buffer to ABC, which ignores is_level_shifter, so it is kept out of mapping.
CELLS = {
    "INV_X1": CellSpec("INV_X1", INVERTER, CORE, "build/extracted/INV_X1.spice", fo4=True),
    "INV_X4": CellSpec("INV_X4", INVERTER, CORE, "build/extracted/INV_X4.spice", fo4=True),
    "BUF_X4": CellSpec("BUF_X4", BUFFER, CORE, "build/extracted/BUF_X4.spice", fo4=True),
    "TAP_X1": CellSpec("TAP_X1", (), CORE, "build/extracted/TAP_X1.spice", physical_only=True),
    "LSUP_X1": CellSpec(
        "LSUP_X1", (Pin("A", "input", "VDD", "VSS"), Pin("X", "output", "VDDH", "VSSH", "A")), TWO_SUPPLY,
        "build/extracted/LSUP_X1.spice", window_ns=6.0, dont_use=True,
        level_shifter={"type": "LH", "data_pin": "A", "input_voltage_range": [1.08, 1.32],
                       "output_voltage_range": [3.0, 3.6]},
    ),
    "ISOLO_X1": CellSpec(
        "ISOLO_X1",
        (Pin("D", "input", "VDD", "VSS"), Pin("ISO", "input", "VDD", "VSS"), Pin("Y", "output", "VDD", "VSS", "D&!ISO")),
        CORE, "build/extracted/ISOLO_X1.spice", window_ns=3.0, isolation={"enable_pin": "ISO", "data_pin": "D"},
    ),
    "sg13g2_inv_1": CellSpec("sg13g2_inv_1", INVERTER, CORE, "build/extracted/sg13g2_inv_1.spice", kit=True, fo4=True),
    "sg13g2_inv_4": CellSpec("sg13g2_inv_4", INVERTER, CORE, "build/extracted/sg13g2_inv_4.spice", kit=True, fo4=True),
    "sg13g2_buf_4": CellSpec("sg13g2_buf_4", BUFFER, CORE, "build/extracted/sg13g2_buf_4.spice", kit=True, fo4=True),
    "sg13g2_nor2b_1": CellSpec(
        "sg13g2_nor2b_1",
        (Pin("A", "input", "VDD", "VSS"), Pin("B_N", "input", "VDD", "VSS"), Pin("Y", "output", "VDD", "VSS", "!(A|!B_N)")),
        CORE, "build/extracted/sg13g2_nor2b_1.spice", window_ns=3.0, kit=True,
    ),
    # The IO library's CDL is the only view of this cell that signoff extract can't match, so it is
    # simulated as drawn in the schematic, with its body tap taken as a wire to vss.
    "sg13g2_LevelUp": CellSpec(
        "sg13g2_LevelUp", (Pin("A", "input", "VDD", "VSS"), Pin("X", "output", "VDDH", "VSS", "A")),
        {"VDD": "primary_power", "VSS": "primary_ground", "VDDH": "primary_power"},
        "build/char/netlists/sg13g2_LevelUp.spice", window_ns=6.0,
        renamed={"i": "A", "o": "X", "vdd": "VDD", "iovdd": "VDDH", "vss": "VSS"},
        source="schematic", kit=True,
    ),
}
OWN = ["INV_X1", "INV_X4", "BUF_X4", "TAP_X1", "LSUP_X1", "ISOLO_X1"]
KIT = ["sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_buf_4", "sg13g2_nor2b_1", "sg13g2_LevelUp"]


# CORNERS
def corners(path: Path = LIMITS) -> list[dict]:
    try:
        found = tomllib.loads(path.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read the corners of {path}: {error}") from error
    if not found:
        raise CharacteriseError(f"{path} names no corner")
    for corner in found:
        if "vddh" not in corner.get("params", {}):
            raise CharacteriseError(f"corner {corner.get('name')} of {path} has no vddh")
    return found


def library_name(corner: dict) -> str:
    def volts(value: float) -> str:
        return f"{value:.2f}".replace(".", "p") + "V"
    return f"{LIBRARY}_{corner['name']}_{volts(corner['vdd'])}_{volts(corner['params']['vddh'])}_{corner['temp']:g}C"


def voltages(corner: dict) -> dict[str, float]:
    return {"VDD": corner["vdd"], "VSS": 0.0, "VDDH": corner["params"]["vddh"], "VSSH": 0.0}


def header(corner: dict) -> str:
    models = kit_root() / "libs.tech/ngspice/models"
    process = corner["process"]
    extremes = {key: corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{extremes['res']}",
        f".lib {models}/cornerCAP.lib cap_{extremes['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{extremes['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
    ]
    return "\n".join(lines)


# NETLISTS
def netlist_path(spec: CellSpec) -> Path:
    return ROOT / spec.netlist


def subckt_ports(text: str, cell: str) -> list[str]:
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise CharacteriseError(f"{cell}: the netlist has no .subckt {cell}")


def instance(spec: CellSpec, ports: list[str], nodes: dict[str, str], name: str = "XDUT") -> str:
    wanted = [pin.name for pin in spec.pins] + list(spec.pg_pins)
    named = [spec.renamed.get(port, port) for port in ports]
    missing = [pin for pin in wanted if pin not in named]
    if missing:
        raise CharacteriseError(f"{spec.name}: port {', '.join(missing)} is missing from {spec.netlist}")
    unknown = [port for port in named if port not in wanted]
    if unknown:
        raise CharacteriseError(f"{spec.name}: {spec.netlist} has port {', '.join(unknown)}, which is no pin of the cell")
    return f"{name} " + " ".join(nodes.get(pin, pin.lower()) for pin in named) + f" {spec.name}"


def kit_levelup(path: Path) -> None:
    cdl = kit_root() / "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"
    lines, inside = [], False
    for line in cdl.read_text().splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", "sg13g2_LevelUp"]:
            inside = True
        if not inside:
            continue
        if words and words[0].startswith("M"):
            words = ["X" + words[0]] + [("vss" if word == "sub!" else word) for word in words[1:]]
            line = " ".join(words)
        elif words and words[0].startswith("XR") and "ptap1" in words:
            continue
        lines.append(line)
        if words and words[0].upper() == ".ENDS":
            break
    if not inside or not lines[-1].upper().startswith(".ENDS"):
        raise CharacteriseError(f"sg13g2_LevelUp: no complete .SUBCKT sg13g2_LevelUp in {cdl}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* sg13g2_LevelUp from {cdl}, MOS lines as subcircuit calls\n" + "\n".join(lines) + "\n")


# DECKS
@dataclass
class Job:
    where: str
    folder: Path
    deck: str
    names: list[str]


def supplies(spec: CellSpec, corner: dict) -> list[str]:
    levels = voltages(corner)
    return [f"V{pin} {pin.lower()} 0 {levels[pin]:g}" for pin in spec.pg_pins]


def end_time(last_ns: float) -> float:
    return last_ns + EDGE_START_NS


def ramp(slew_ns: float) -> float:
    return slew_ns * 100.0 / (THRESHOLDS["slew_high_pct"] - THRESHOLDS["slew_low_pct"])


def pulse(high: float, spec: CellSpec, slew_ns: float) -> str:
    full = ramp(slew_ns)
    rise_at = EDGE_START_NS
    fall_at = EDGE_START_NS + spec.window_ns
    return f"PWL(0 0 {rise_at:g}n 0 {rise_at + full:.6g}n {high:g} {fall_at:g}n {high:g} {fall_at + full:.6g}n 0)"


def preamble(spec: CellSpec, corner: dict, title: str) -> list[str]:
    return [f"* {title}", header(corner), f".include {netlist_path(spec)}", *supplies(spec, corner)]


def transient(spec: CellSpec, corner: dict, ports: list[str], arc: tuple[str, str, str],
              slew_ns: float, load_pf: float, side: dict[str, int]) -> tuple[str, list[str]]:
    source, target, sense = arc
    levels = voltages(corner)
    high_in = levels[spec.pin(source).power]
    high_out = levels[spec.pin(target).power]
    window = spec.window_ns
    rise_at, fall_at = EDGE_START_NS, EDGE_START_NS + window
    stop = EDGE_START_NS + 2 * window
    finish = end_time(stop)
    out = target.lower()
    low_pct, high_pct, delay_pct = (THRESHOLDS[key] / 100 for key in ("slew_low_pct", "slew_high_pct", "delay_pct"))
    input_edges = {"rise": (rise_at, fall_at), "fall": (fall_at, stop)}
    title = f"{spec.name} {source} to {target} at {corner['name']}, slew {slew_ns:g} ns, load {load_pf:.6g} pF"
    lines = [
        *preamble(spec, corner, title + held(side)),
        f"V{source} {source.lower()} 0 {pulse(high_in, spec, slew_ns)}",
        *(f"V{pin} {pin.lower()} 0 {levels[spec.pin(pin).power] * value:g}" for pin, value in side.items()),
        instance(spec, ports, {}),
        f"CLOAD {out} 0 {load_pf:.6g}p",
        ".control",
        f"tran {STEP_PS / 10:g}p {finish:.6g}n 0 {STEP_PS:g}p",
    ]
    names = []

    def measure(name: str, text: str) -> None:
        lines.append(f"meas tran {name} {text}")
        names.append(name)

    for edge, (start, end) in input_edges.items():
        output_edge = edge if sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
        measure(f"delay_{edge}",
                f"trig v({source.lower()}) val={delay_pct * high_in:.6g} {edge}=1 td={start}n "
                f"targ v({out}) val={delay_pct * high_out:.6g} {output_edge}=1 td={start}n")
        first, second = (low_pct, high_pct) if output_edge == "rise" else (high_pct, low_pct)
        measure(f"slew_{edge}",
                f"trig v({out}) val={first * high_out:.6g} {output_edge}=1 td={start}n "
                f"targ v({out}) val={second * high_out:.6g} {output_edge}=1 td={start}n")
        measure(f"vout_{edge}", f"find v({out}) at={end:.6g}n")
        measure(f"qin_{edge}", f"integ i(v{source.lower()}) from={start}n to={end:.6g}n")
        for pin in spec.pg_pins:
            if spec.pg_pins[pin] == "primary_power":
                measure(f"q_{pin.lower()}_{edge}", f"integ i(v{pin.lower()}) from={start}n to={end:.6g}n")
    lines += [f'echo "result {name} $&{name}"' for name in names]
    lines += ['echo "result done 1"', "quit", ".endc", ".end", ""]
    return "\n".join(lines), names + ["done"]


def leakage(spec: CellSpec, corner: dict, ports: list[str], state: dict[str, int]) -> tuple[str, list[str]]:
    levels = voltages(corner)
    lines = [
        *preamble(spec, corner, f"{spec.name} leakage at {corner['name']}, " + " ".join(f"{pin}={value}" for pin, value in state.items())),
        *(f"V{pin} {pin.lower()} 0 {levels[spec.pin(pin).power] * value:g}" for pin, value in state.items()),
        instance(spec, ports, {}),
        ".control",
        "op",
    ]
    names = []
    for pin in spec.pg_pins:
        if spec.pg_pins[pin] == "primary_power":
            name = f"i_{pin.lower()}"
            lines += [f"let {name} = i(v{pin.lower()})", f'echo "result {name} $&{name}"']
            names.append(name)
    lines += ['echo "result done 1"', "quit", ".endc", ".end", ""]
    return "\n".join(lines), names + ["done"]


def reference(corner: dict, ports: list[str]) -> tuple[str, list[str]]:
    spec = CELLS[REFERENCE[0]]
    high = corner["vdd"]
    window = spec.window_ns
    fall_at = EDGE_START_NS + window
    lines = [
        *preamble(spec, corner, f"{spec.name} input capacitance at {corner['name']}, driving one {spec.name}"),
        f"VA a 0 {pulse(high, spec, SLEWS_NS[1])}",
        instance(spec, ports, {}),
        instance(spec, ports, {"A": "y", "Y": "yload"}, name="XLOAD"),
        ".control",
        f"tran {STEP_PS / 10:g}p {end_time(EDGE_START_NS + 2 * window):.6g}n 0 {STEP_PS:g}p",
        f"meas tran qin_rise integ i(va) from={EDGE_START_NS}n to={fall_at}n",
        f"meas tran qin_fall integ i(va) from={fall_at}n to={EDGE_START_NS + 2 * window}n",
        'echo "result qin_rise $&qin_rise"',
        'echo "result qin_fall $&qin_fall"',
        'echo "result done 1"',
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), ["qin_rise", "qin_fall", "done"]


def fo4(spec: CellSpec, corner: dict, ports: list[str]) -> tuple[str, list[str]]:
    """A chain of the cell from a ramp, each stage driving the next and three more copies of the cell."""
    (source,), (target,) = [pin.name for pin in spec.inputs], [pin.name for pin in spec.outputs]
    levels = voltages(corner)
    high = levels[spec.pin(source).power]
    sense = arcs_of(spec)[0][2]
    window = spec.window_ns
    rise_at, fall_at = EDGE_START_NS, EDGE_START_NS + window
    stop = EDGE_START_NS + 2 * window
    nodes = ["in"] + [f"n{stage}" for stage in range(1, FO4_STAGES + 1)]
    lines = [
        *preamble(spec, corner, f"{spec.name} in a chain at {corner['name']}, each stage driving {FO4_FANOUT} copies"),
        f"VIN in 0 {pulse(high, spec, SLEWS_NS[1])}",
    ]
    for stage in range(1, FO4_STAGES + 1):
        lines.append(instance(spec, ports, {source: nodes[stage - 1], target: nodes[stage]}, name=f"XS{stage}"))
        if stage < FO4_STAGES:
            lines += [instance(spec, ports, {source: nodes[stage], target: f"d{stage}_{copy}"}, name=f"XL{stage}_{copy}")
                      for copy in range(1, FO4_FANOUT)]
    lines += [".control", f"tran {STEP_PS / 10:g}p {end_time(stop):.6g}n 0 {STEP_PS:g}p"]

    names = []
    into, out = nodes[FO4_MEASURED - 1], nodes[FO4_MEASURED]
    flips = 0 if sense == "positive_unate" else 1
    for edge, (start, end) in {"rise": (rise_at, fall_at), "fall": (fall_at, stop)}.items():
        other = "fall" if edge == "rise" else "rise"
        in_edge = edge if (flips * (FO4_MEASURED - 1)) % 2 == 0 else other
        out_edge = edge if (flips * FO4_MEASURED) % 2 == 0 else other
        lines.append(f"meas tran fo4_{out_edge} trig v({into}) val={high / 2:.6g} {in_edge}=1 td={start}n "
                     f"targ v({out}) val={high / 2:.6g} {out_edge}=1 td={start}n")
        lines.append(f"meas tran vout_{out_edge} find v({out}) at={end:.6g}n")
        names += [f"fo4_{out_edge}", f"vout_{out_edge}"]
    lines += [f'echo "result {name} $&{name}"' for name in names]
    lines += ['echo "result done 1"', "quit", ".endc", ".end", ""]
    return "\n".join(lines), names + ["done"]


def fo4_figures(spec: CellSpec, corner: dict, result: dict[str, float], where: str) -> dict:
    high = voltages(corner)[spec.pin(spec.outputs[0].name).power]
    found = {}
    for edge in ("rise", "fall"):
        settled(result[f"vout_{edge}"], high if edge == "rise" else 0.0, high, f"{where}, output {edge}")
        if result[f"fo4_{edge}"] <= 0:
            raise CharacteriseError(f"{where}: delay of the output {edge} is {result[f'fo4_{edge}']:.4g} s")
        found[f"{edge}_ns"] = round(result[f"fo4_{edge}"] * 1e9, 6)
    return {"fanout": FO4_FANOUT, "stage": FO4_MEASURED, **found}


# RUNS
RESULT = re.compile(r"^result (\w+) (\S+)\s*$")


def parse(text: str, names: list[str], where: str) -> dict[str, float]:
    found: dict[str, float] = {}
    for line in text.splitlines():
        if not line.startswith("result"):
            continue
        match = RESULT.match(line)
        if not match and line.split()[1:2] and len(line.split()) == 2:
            raise CharacteriseError(f"{where}: measure {line.split()[1]} failed")
        if not match:
            raise CharacteriseError(f"{where}: garbled result line {line!r}")
        name, value = match.groups()
        if name not in names:
            raise CharacteriseError(f"{where}: ngspice printed {name}, which no measure asked for")
        try:
            number = float(value)
        except ValueError:
            raise CharacteriseError(f"{where}: {name} is not a number ({value!r})") from None
        if not math.isfinite(number):
            raise CharacteriseError(f"{where}: {name} is {value}")
        if name in found:
            raise CharacteriseError(f"{where}: {name} printed twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"{where}: ngspice printed no {', '.join(missing)}")
    return found


def spiceinit() -> str:
    folder = kit_root() / "libs.tech/ngspice/osdi"
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise CharacteriseError(f"no compiled device models in {folder}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {model}" for model in models), ""])


def simulate(job: Job) -> dict[str, float]:
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / ".spiceinit").write_text(spiceinit())
    deck = job.folder / "run.sp"
    deck.write_text(job.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=job.folder, capture_output=True, text=True,
                                env=environment, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise CharacteriseError(f"{job.where}: ngspice did not start: {error}") from error
    log = result.stdout + result.stderr
    (job.folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise CharacteriseError(f"{job.where}: ngspice exited with {result.returncode}, see {job.folder / 'run.log'}")
    stopped(job, log)

    # ngspice drops a line it can't read with a warning and goes on without it
    for line in log.splitlines():
        if re.match(r"\s*(warning|error)\b", line, re.I):
            raise CharacteriseError(f"{job.where}: ngspice says {line.strip()!r}, see {job.folder / 'run.log'}")
    return parse(result.stdout, job.names, job.where)


ABORT = re.compile(r"doAnalyses: *(?:TRAN: *)?(.*?)(?:; time = (\S+?),.*)?$", re.M)
TRAN = re.compile(r"^\s*tran\s+\S+\s+([0-9.eE+-]+)n\b", re.M)


def stopped(job: Job, log: str) -> None:
    """Fail a run whose analysis ngspice broke off before its stop time.

    ngspice 45 can end a transient that has reached its stop time with "Timestep too small", its time a
    fraction of a femtosecond short of the stop, and every measure then holds. The decks end with quit,
    so that this does not set the exit code, and any other break-off fails here.
    """
    for match in ABORT.finditer(log):
        reason, time = match.group(1).strip(), match.group(2)
        stop = TRAN.search(job.deck)
        if reason == "Timestep too small" and time and stop:
            if abs(float(time) - float(stop.group(1)) * 1e-9) <= 1e-15:
                continue
        where = f" at {time} s" if time else ""
        raise CharacteriseError(f"{job.where}: ngspice broke off the analysis{where} ({reason}), "
                                f"see {job.folder / 'run.log'}")


def run_all(jobs: list[Job], workers: int | None = None) -> list[dict[str, float]]:
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        return list(pool.map(simulate, jobs))


# FIGURES
def settled(value: float, target: float, swing: float, where: str) -> None:
    if abs(value - target) > SETTLE_PCT / 100 * swing:
        raise CharacteriseError(f"{where}: output at {value:.4g} V at the end of the window, "
                                f"not within {SETTLE_PCT:g} % of {target:g} V")


def bends(low: list[float], middle: list[float], high: list[float]) -> bool:
    """True where a midpoint lies off the straight line between its neighbours by more than the bend limits."""
    for below, centre, above in zip(low, middle, high, strict=True):
        error = abs(centre - (below + above) / 2)
        if error > BEND_PCT / 100 * abs(centre) and error > BEND_PS * 1e-3:
            return True
    return False


def edge_figures(spec: CellSpec, corner: dict, arc: tuple[str, str, str], load_pf: float,
                 result: dict[str, float], where: str, static: dict[str, dict[str, float]]) -> dict:
    """Figures of both input edges; static holds the supply currents of the state after each edge."""
    source, target, sense = arc
    levels = voltages(corner)
    high_out = levels[spec.pin(target).power]
    window = spec.window_ns * 1e-9
    figures = {}
    for edge in ("rise", "fall"):
        output_edge = edge if sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
        settled(result[f"vout_{edge}"], high_out if output_edge == "rise" else 0.0, high_out, f"{where}, input {edge}")
        for name in ("delay", "slew"):
            if result[f"{name}_{edge}"] <= 0:
                raise CharacteriseError(f"{where}: {name} of the output {output_edge} is {result[f'{name}_{edge}']:.4g} s")
        energies = {}
        for pin, kind in spec.pg_pins.items():
            if kind != "primary_power":
                continue
            volts = levels[pin]
            drawn = -result[f"q_{pin.lower()}_{edge}"]
            energy = volts * (drawn - static[edge][pin] * window)
            if pin == spec.pin(target).power and output_edge == "rise":
                energy -= load_pf * 1e-12 * volts ** 2
            energies[pin] = energy * 1e12
        figures[output_edge] = {
            "delay_ns": result[f"delay_{edge}"] * 1e9,
            "slew_ns": result[f"slew_{edge}"] * 1e9,
            "energy_pj": energies,
        }
        swing = levels[spec.pin(source).power]
        charge = -result[f"qin_{edge}"] if edge == "rise" else result[f"qin_{edge}"]
        if charge <= 0:
            raise CharacteriseError(f"{where}: input charge of the {edge} edge is {charge:.4g} C")
        figures[f"input_{edge}_pf"] = charge / swing * 1e12
    return figures


def leakage_power(spec: CellSpec, corner: dict, result: dict[str, float]) -> dict[str, float]:
    levels = voltages(corner)
    return {pin: -result[f"i_{pin.lower()}"] * levels[pin] * 1e9
            for pin, kind in spec.pg_pins.items() if kind == "primary_power"}


def states(spec: CellSpec) -> list[dict[str, int]]:
    names = [pin.name for pin in spec.inputs]
    return [{name: (index >> bit) & 1 for bit, name in enumerate(names)} for index in range(2 ** len(names))]


def when(state: dict[str, int]) -> str:
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def held(side: dict[str, int]) -> str:
    return "".join(f", {pin}={value}" for pin, value in side.items())


def logic(spec: CellSpec, output: Pin) -> Function:
    try:
        return Function(output.function, [pin.name for pin in spec.inputs], f"{spec.name} pin {output.name}")
    except LibertyError as error:
        raise CharacteriseError(str(error)) from None


def arcs_of(spec: CellSpec) -> list[tuple[str, str, str]]:
    found = []
    for output in spec.outputs:
        function = logic(spec, output)
        for pin in spec.inputs:
            sense = function.sense(pin.name)
            if sense == "non_unate":
                raise CharacteriseError(f"{spec.name}: {output.name} = {output.function} is not unate in {pin.name}, "
                                        "and the benches measure unate arcs only")
            if sense:
                found.append((pin.name, output.name, sense))
    for pin in spec.inputs:
        if not any(arc[0] == pin.name for arc in found):
            raise CharacteriseError(f"{spec.name}: input {pin.name} moves no output, so no bench can measure it")
    return found


def sides_of(spec: CellSpec, arc: tuple[str, str, str]) -> list[dict[str, int]]:
    """Levels of the other inputs at which the arc switches, one table run for each."""
    return logic(spec, spec.pin(arc[1])).sides(arc[0])


def slowest(figures: list[dict]) -> dict:
    """Figures of the side state with the longest delay for each output edge, and the largest input capacitance."""
    combined = {edge: max((found[edge] for found in figures), key=lambda item: item["delay_ns"])
                for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        combined[f"input_{edge}_pf"] = max(found[f"input_{edge}_pf"] for found in figures)
    return combined


# CHARACTERISATION
class Corner:
    def __init__(self, corner: dict, reference_pf: float):
        self.corner = corner
        self.reference_pf = reference_pf
        self.loads_pf = [fanout * reference_pf for fanout in FANOUTS]


def job_folder(corner: dict, cell: str, label: str) -> Path:
    return OUT / corner["name"] / cell / label


def reference_capacitance(corners_found: list[dict]) -> list[Corner]:
    spec = CELLS[REFERENCE[0]]
    ports = subckt_ports(read_netlist(spec), spec.name)
    jobs = []
    for corner in corners_found:
        deck, names = reference(corner, ports)
        jobs.append(Job(f"{spec.name} reference capacitance at {corner['name']}",
                        job_folder(corner, spec.name, "reference"), deck, names))
    found = []
    for corner, result in zip(corners_found, run_all(jobs)):
        rise = -result["qin_rise"] / corner["vdd"]
        fall = result["qin_fall"] / corner["vdd"]
        if rise <= 0 or fall <= 0:
            raise CharacteriseError(f"{spec.name} at {corner['name']}: input capacitance {rise:.3g} F rising, {fall:.3g} F falling")
        found.append(Corner(corner, max(rise, fall) * 1e12))
    return found


def read_netlist(spec: CellSpec) -> str:
    path = netlist_path(spec)
    if spec.name == "sg13g2_LevelUp" and not path.is_file():
        kit_levelup(path)
    if not path.is_file():
        raise CharacteriseError(f"{spec.name}: no netlist at {path}; run signoff extract signoff/meso.toml {spec.name}")
    return path.read_text()


def table_jobs(spec: CellSpec, setting: Corner, ports: list[str], slews: list[float]) -> dict:
    jobs = {}
    for arc in arcs_of(spec):
        sides = sides_of(spec, arc)
        for slew in slews:
            for index, load in enumerate(setting.loads_pf):
                runs = []
                for side in sides:
                    where = (f"{spec.name} {arc[0]} to {arc[1]} at {setting.corner['name']}, slew {slew:g} ns, "
                             f"fan-out {FANOUTS[index]}{held(side)}")
                    deck, names = transient(spec, setting.corner, ports, arc, slew, load, side)
                    label = f"{arc[0]}_{arc[1]}_s{slew:g}_f{FANOUTS[index]}"
                    label += "".join(f"_{pin}{value}" for pin, value in side.items())
                    runs.append((side, Job(where, job_folder(setting.corner, spec.name, label), deck, names)))
                jobs[(arc, slew, index)] = runs
    return jobs


def characterise(names: list[str], corners_found: list[dict]) -> list[dict]:
    specs = [CELLS[name] for name in names]
    ports = {spec.name: subckt_ports(read_netlist(spec), spec.name) for spec in specs}
    settings = reference_capacitance(corners_found)

    # base grid and leakage
    slews = {(spec.name, setting.corner["name"]): sorted(SLEWS_NS) for spec in specs for setting in settings}
    tables: dict = {}
    pending = {}
    for spec in specs:
        for setting in settings:
            for key, runs in table_jobs(spec, setting, ports[spec.name], list(SLEWS_NS)).items():
                pending[(spec.name, setting.corner["name"]) + key] = (spec, setting, runs)
    leak_jobs = {}
    for spec in specs:
        for setting in settings:
            for state in ([] if spec.physical_only else states(spec)):
                deck, names_printed = leakage(spec, setting.corner, ports[spec.name], state)
                where = f"{spec.name} leakage at {setting.corner['name']}, {when(state)}"
                leak_jobs[(spec.name, setting.corner["name"], when(state))] = Job(
                    where, job_folder(setting.corner, spec.name, f"leak_{when(state).replace('!', 'n').replace('&', '_')}"),
                    deck, names_printed)
    fo4_jobs = {}
    for spec in specs:
        if not spec.fo4:
            continue
        if len(spec.inputs) != 1 or len(spec.outputs) != 1:
            raise CharacteriseError(f"{spec.name}: a chain needs one input and one output")
        for setting in settings:
            deck, names_printed = fo4(spec, setting.corner, ports[spec.name])
            fo4_jobs[(spec.name, setting.corner["name"])] = Job(
                f"{spec.name} FO4 chain at {setting.corner['name']}", job_folder(setting.corner, spec.name, "fo4"),
                deck, names_printed)
    results = run_all(list(leak_jobs.values()) + list(fo4_jobs.values()))
    leaks = dict(zip(leak_jobs, results[:len(leak_jobs)]))
    corner_of = {setting.corner["name"]: setting.corner for setting in settings}
    chains = {key: fo4_figures(CELLS[key[0]], corner_of[key[1]], result, fo4_jobs[key].where)
              for key, result in zip(fo4_jobs, results[len(leak_jobs):])}
    evaluate(pending, tables, leaks)

    # slew points where the tables bend
    tried: set = set()
    while True:
        segments = {}
        for spec in specs:
            for setting in settings:
                key = (spec.name, setting.corner["name"])
                points = slews[key]
                untried = [(low, high) for low, high in zip(points, points[1:]) if (key, low, high) not in tried]
                untried.sort(key=lambda segment: (segment[0] - segment[1], segment[0]))
                segments[key] = untried[:MAX_SLEWS - len(points)]
        pending = {}
        for spec in specs:
            for setting in settings:
                key = (spec.name, setting.corner["name"])
                for low, high in segments.get(key, []):
                    for job_key, runs in table_jobs(spec, setting, ports[spec.name], [midpoint(low, high)]).items():
                        pending[key + job_key] = (spec, setting, runs)
        if not pending:
            break
        evaluate(pending, tables, leaks)
        for spec in specs:
            for setting in settings:
                key = (spec.name, setting.corner["name"])
                added = []
                for low, high in segments.get(key, []):
                    tried.add((key, low, high))
                    if any(bent(tables, key, arc, low, midpoint(low, high), high) for arc in arcs_of(spec)):
                        added.append(midpoint(low, high))
                slews[key] = sorted(slews[key] + added)

    return [record(spec, setting, slews[(spec.name, setting.corner["name"])], tables, leaks,
                   chains.get((spec.name, setting.corner["name"])))
            for spec in specs for setting in settings]


def midpoint(low: float, high: float) -> float:
    return round((low + high) / 2, 6)


def evaluate(pending: dict, tables: dict, leaks: dict) -> None:
    runs = [(key, side, job) for key in pending for side, job in pending[key][2]]
    results = run_all([job for _, _, job in runs])
    found: dict = {}
    for (key, side, job), result in zip(runs, results):
        spec, setting, _ = pending[key]
        arc, slew, index = key[2:]

        # static current of the state the bench holds after each edge
        static = {}
        for edge, level in (("rise", 1), ("fall", 0)):
            state = {pin.name: (level if pin.name == arc[0] else side[pin.name]) for pin in spec.inputs}
            drawn = leaks[(spec.name, setting.corner["name"], when(state))]
            static[edge] = {pin: -drawn[f"i_{pin.lower()}"] for pin, kind in spec.pg_pins.items() if kind == "primary_power"}
        figures = edge_figures(spec, setting.corner, arc, setting.loads_pf[index], result, job.where, static)
        found.setdefault(key, []).append(figures)
    for key, candidates in found.items():
        tables[key] = slowest(candidates)


def bent(tables: dict, key: tuple, arc: tuple, low: float, middle: float, high: float) -> bool:
    count = len(FANOUTS)
    for edge in ("rise", "fall"):
        for name in ("delay_ns", "slew_ns"):
            values = [[tables[key + (arc, slew, index)][edge][name] for index in range(count)] for slew in (low, middle, high)]
            if bends(*values):
                return True
    return False


def record(spec: CellSpec, setting: Corner, slews: list[float], tables: dict, leaks: dict,
           chain: dict | None = None) -> dict:
    corner = setting.corner
    key = (spec.name, corner["name"])
    count = len(FANOUTS)
    middle = SLEWS_NS[1]
    pins, arcs = {}, []
    for pin in spec.pins:
        pins[pin.name] = {"direction": pin.direction, "power": pin.power, "ground": pin.ground}
        if pin.direction == "output":
            pins[pin.name]["function"] = pin.function
    for arc in arcs_of(spec):
        source, target, sense = arc

        def grid(edge: str, name: str) -> list[list[float]]:
            return [[round(tables[key + (arc, slew, index)][edge][name], 6) for index in range(count)] for slew in slews]

        def energy(edge: str) -> dict[str, list[list[float]]]:
            return {pin: [[round(tables[key + (arc, slew, index)][edge]["energy_pj"][pin], 8) for index in range(count)]
                          for slew in slews]
                    for pin, kind in spec.pg_pins.items() if kind == "primary_power"}

        arcs.append({
            "from": source, "to": target, "sense": sense,
            "cell_rise": grid("rise", "delay_ns"), "cell_fall": grid("fall", "delay_ns"),
            "rise_transition": grid("rise", "slew_ns"), "fall_transition": grid("fall", "slew_ns"),
            "rise_energy_pj": energy("rise"), "fall_energy_pj": energy("fall"),
        })
        at_middle = tables[key + (arc, middle, 0)]
        for edge in ("rise", "fall"):
            name = f"{edge}_capacitance_pf"
            pins[source][name] = max(pins[source].get(name, 0.0), round(at_middle[f"input_{edge}_pf"], 7))
    leakage_states = []
    for state in states(spec):
        if spec.physical_only:
            break
        power = leakage_power(spec, corner, leaks[(spec.name, corner["name"], when(state))])
        leakage_states.append({"when": when(state), "power_nw": {pin: round(value, 6) for pin, value in power.items()}})
    return {
        "cell": spec.name,
        "corner": corner,
        "library": library_name(corner),
        "source": spec.source,
        "netlist": spec.netlist,
        "thresholds": THRESHOLDS,
        "reference": {"cell": REFERENCE[0], "pin": REFERENCE[1], "capacitance_pf": round(setting.reference_pf, 7),
                      "fanouts": list(FANOUTS)},
        "slews_ns": slews,
        "loads_pf": [round(load, 7) for load in setting.loads_pf],
        "voltages": voltages(corner),
        "area_um2": area(spec),
        "pg_pins": dict(spec.pg_pins),
        "pins": pins,
        "arcs": arcs,
        "leakage": leakage_states,
        "level_shifter": spec.level_shifter,
        "isolation_cell": spec.isolation,
        "physical_only": spec.physical_only,
        "dont_use": spec.dont_use,
        "fo4": chain,
    }


def area(spec: CellSpec) -> float:
    if spec.kit:
        return kit_area(spec.name)
    path = ROOT / "build" / "lef" / f"{spec.name}.lef"
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text() if path.is_file() else "", re.M)
    if not match:
        raise CharacteriseError(f"{spec.name}: no SIZE in {path}")
    return round(float(match[1]) * float(match[2]), 4)


def kit_area(cell: str) -> float:
    lef = kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    macro = re.search(rf"^MACRO {cell}\s*$(.*?)^END {cell}\s*$", lef.read_text(), re.M | re.S)
    size = macro and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[1], re.M)
    if size:
        return round(float(size[1]) * float(size[2]), 4)

    # The IO library's LEF leaves the level shifters out, so their outline comes from the GDS.
    import klayout.db as db
    gds = kit_root() / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
    layout = db.Layout()
    layout.read(str(gds))
    found = layout.cell(cell)
    if found is None:
        raise CharacteriseError(f"{cell}: not in {lef} or {gds}")
    box = found.dbbox()
    return round(box.width() * box.height(), 4)


# OUTPUT
def write(records: list[dict], folder: Path = OUT) -> list[Path]:
    written = []
    for item in records:
        path = folder / item["corner"]["name"] / f"{item['cell']}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(item, indent=1) + "\n")
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m meso.characterise")
    parser.add_argument("cells", nargs="*", help="default: the library's cells")
    parser.add_argument("--kit", action="store_true", help="the kit's cells that the comparison report needs")
    args = parser.parse_args(argv)
    names = args.cells or (KIT if args.kit else OWN)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"error: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        records = characterise(names, corners())
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in write(records):
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
