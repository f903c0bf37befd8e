import argparse
import itertools
import json
import math
import re
import sys
from pathlib import Path

SHARED = ("library", "corner", "thresholds", "reference", "loads_pf", "voltages")
SENSES = ("positive_unate", "negative_unate", "non_unate")
SHIFTS = ("LH", "HL", "HL_LH")
PG_TYPES = ("primary_power", "primary_ground", "backup_power", "backup_ground", "internal_power", "internal_ground")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = (("rise_energy_pj", "rise_power"), ("fall_energy_pj", "fall_power"))


class LibertyError(Exception):
    pass


def field(cell: str, data, key: str, where: str = "record", kind: type | None = None):
    if not isinstance(data, dict) or key not in data:
        raise LibertyError(f"{cell}: {where} has no {key}")
    if kind is not None and not isinstance(data[key], kind):
        raise LibertyError(f"{cell}: {key} of {where} is not a {kind.__name__}")
    return data[key]


def finite(cell: str, value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, int | float) or not math.isfinite(value):
        raise LibertyError(f"{cell}: {where} holds {value!r}, not a finite number")
    return value


def number(value: float) -> str:
    return f"{value:.12g}"


def numbers(values: list[float]) -> str:
    return ", ".join(number(value) for value in values)


def axis(cell: str, record: dict, key: str) -> list[float]:
    values = field(cell, record, key)
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{cell}: {key} is not a list of numbers")
    values = [finite(cell, value, key) for value in values]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{cell}: {key} does not rise strictly")
    return values


def pair(cell: str, data: dict, key: str, where: str) -> str:
    values = field(cell, data, key, where, list)
    if len(values) != 2:
        raise LibertyError(f"{cell}: {key} of {where} is not a pair of numbers")
    return ", ".join(number(finite(cell, value, key)) for value in values)


def supply(cell: str, name: str, pg_pins: dict, where: str) -> str:
    if name not in pg_pins:
        raise LibertyError(f"{cell}: {where} names {name!r}, which is not a pg_pin of the cell")
    return name


def cell_name(record: dict, index: int) -> str:
    name = record.get("cell") if isinstance(record, dict) else None
    return name if isinstance(name, str) else f"record {index}"


def quoted(text: str) -> str:
    return f'"{text}"'


def group(head: str, body: list[str]) -> list[str]:
    return [f"{head} {{", *(f"  {line}" for line in body), "}"]


# FUNCTIONS

class Function:
    """Liberty function of input pins; inversion binds first, then XOR, then AND, then OR."""

    def __init__(self, text: str, inputs: list[str], where: str):
        self.where = where
        self.inputs = list(inputs)
        self.tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S", text)
        self.index = 0
        if not self.tokens:
            raise self.fail("empty function")
        self.tree = self.disjunction()
        if self.peek() is not None:
            raise self.fail(f"cannot read the function from {self.peek()!r} on")

    def fail(self, message: str) -> LibertyError:
        return LibertyError(f"{self.where}: {message}")

    def peek(self) -> str | None:
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    # parsing
    def disjunction(self) -> tuple:
        terms = [self.conjunction()]
        while self.peek() in ("|", "+"):
            self.index += 1
            terms.append(self.conjunction())
        return terms[0] if len(terms) == 1 else ("|", terms)

    def conjunction(self) -> tuple:
        terms = [self.exclusive()]
        while self.peek() is not None and self.peek() not in ("|", "+", ")"):
            if self.peek() in ("&", "*"):
                self.index += 1
            terms.append(self.exclusive())
        return terms[0] if len(terms) == 1 else ("&", terms)

    def exclusive(self) -> tuple:
        terms = [self.inversion()]
        while self.peek() == "^":
            self.index += 1
            terms.append(self.inversion())
        return terms[0] if len(terms) == 1 else ("^", terms)

    def inversion(self) -> tuple:
        if self.peek() == "!":
            self.index += 1
            return ("!", self.inversion())
        term = self.operand()
        while self.peek() == "'":
            self.index += 1
            term = ("!", term)
        return term

    def operand(self) -> tuple:
        token = self.peek()
        self.index += 1
        if token is None:
            raise self.fail("the function ends early")
        if token == "(":
            inner = self.disjunction()
            if self.peek() != ")":
                raise self.fail("unbalanced parentheses in function")
            self.index += 1
            return inner
        if token in ("0", "1"):
            return ("const", int(token))
        if token in self.inputs:
            return ("pin", token)
        raise self.fail(f"function names {token!r}, which is not an input pin")

    # reading
    def value(self, state: dict[str, int]) -> int:
        def evaluate(node: tuple) -> int:
            kind, inner = node
            if kind == "const":
                return inner
            if kind == "pin":
                return state[inner]
            if kind == "!":
                return 1 - evaluate(inner)
            values = [evaluate(term) for term in inner]
            if kind == "&":
                return int(all(values))
            if kind == "|":
                return int(any(values))
            return sum(values) % 2
        return evaluate(self.tree)

    def verilog(self) -> str:
        def render(node: tuple) -> str:
            kind, inner = node
            if kind == "const":
                return f"1'b{inner}"
            if kind == "pin":
                return inner
            if kind == "!":
                return f"~{render(inner)}"
            return f"({f' {kind} '.join(render(term) for term in inner)})"
        return render(self.tree)

    def sides(self, pin: str) -> list[dict[str, int]]:
        """States of the other inputs in which pin moves the output."""
        others = [name for name in self.inputs if name != pin]
        found = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            if self.value(side | {pin: 0}) != self.value(side | {pin: 1}):
                found.append(side)
        return found

    def sense(self, pin: str) -> str | None:
        """Timing sense of pin, or None where it never moves the output."""
        rising = {self.value(side | {pin: 1}) for side in self.sides(pin)}
        if not rising:
            return None
        if len(rising) == 2:
            return "non_unate"
        return "positive_unate" if rising == {1} else "negative_unate"


# TABLES

class Grid:
    """Slew and load axes of one cell, with the template that carries them."""

    def __init__(self, cell: str, record: dict):
        self.cell = cell
        self.slews = axis(cell, record, "slews_ns")
        self.loads = axis(cell, record, "loads_pf")
        self.template = f"{len(self.slews)}x{len(self.loads)}"

    @property
    def index(self) -> tuple[tuple[float, ...], tuple[float, ...]]:
        return tuple(self.slews), tuple(self.loads)

    def values(self, table, where: str) -> list[list[float]]:
        rows, columns = len(self.slews), len(self.loads)
        shape_ok = isinstance(table, list) and len(table) == rows
        shape_ok = shape_ok and all(isinstance(row, list) and len(row) == columns for row in table)
        if not shape_ok:
            raise LibertyError(f"{self.cell}: {where} is not a {rows} x {columns} table (slews x loads)")
        return [[finite(self.cell, value, where) for value in row] for row in table]

    def table(self, name: str, kind: str, table, where: str) -> list[str]:
        rows = self.values(table, where)
        lines = [f'"{numbers(row)}"' for row in rows]
        values = [f"values ({lines[0]}, \\", *(f"        {line}, \\" for line in lines[1:-1])]
        if len(lines) > 1:
            values.append(f"        {lines[-1]});")
        else:
            values[0] = f"values ({lines[0]});"
        return group(f"{name} ({kind}_{self.template})", [
            f'index_1 ("{numbers(self.slews)}");',
            f'index_2 ("{numbers(self.loads)}");',
            *values,
        ])


def name_templates(grids: list[Grid]) -> list[Grid]:
    """Give each index set one template, named by its shape and numbered where shapes repeat."""
    def shape(index):
        return len(index[0]), len(index[1])

    indices = sorted({grid.index for grid in grids}, key=lambda index: (shape(index), index))
    names = {}
    for index in indices:
        alike = [other for other in indices if shape(other) == shape(index)]
        size = "{}x{}".format(*shape(index))
        names[index] = size if len(alike) == 1 else f"{size}_{alike.index(index) + 1}"
    for grid in grids:
        grid.template = names[grid.index]
    return [next(grid for grid in grids if grid.index == index) for index in indices]


def templates(grids: list[Grid]) -> list[str]:
    # ABC's Liberty reader stops with signal 11 on a template without index values.
    # OpenSTA stops in report_power on a power table indexed by input_net_transition.
    kinds = (
        ("delay", "lu_table_template", "input_net_transition"),
        ("energy", "power_lut_template", "input_transition_time"),
    )
    lines = []
    for kind, keyword, slew in kinds:
        for grid in grids:
            lines += group(f"{keyword} ({kind}_{grid.template})", [
                f"variable_1 : {slew};",
                "variable_2 : total_output_net_capacitance;",
                f'index_1 ("{numbers(grid.slews)}");',
                f'index_2 ("{numbers(grid.loads)}");',
            ])
    return lines


# LEAKAGE

def cell_leakage(cell: str, states: list) -> float:
    totals = []
    for state in states:
        supplies = field(cell, state, "power_nw", "leakage state", dict)
        totals.append(sum(finite(cell, value, f"leakage of {name}") for name, value in supplies.items()))
    return max(totals)


def leakage(cell: str, states: list, pg_pins: dict) -> list[str]:
    lines = []
    for state in states:
        when = field(cell, state, "when", "leakage state", str)
        where = f"leakage when {when}"
        supplies = field(cell, state, "power_nw", where, dict)
        if not supplies:
            raise LibertyError(f"{cell}: {where} names no supply")
        for name, value in supplies.items():
            lines += group("leakage_power ()", [
                f"when : {quoted(when)};",
                f"related_pg_pin : {supply(cell, name, pg_pins, where)};",
                f"value : {number(finite(cell, value, f'{where} on {name}'))};",
            ])
    if states:
        lines.insert(0, f"cell_leakage_power : {number(cell_leakage(cell, states))};")
    return lines


# PINS

def input_pin(cell: str, name: str, pin: dict, shifter, isolation: dict[str, str]) -> list[str]:
    rise = finite(cell, field(cell, pin, "rise_capacitance_pf", f"pin {name}"), f"pin {name} capacitance")
    fall = finite(cell, field(cell, pin, "fall_capacitance_pf", f"pin {name}"), f"pin {name} capacitance")
    lines = [
        f"capacitance : {number(max(rise, fall))};",
        f"rise_capacitance : {number(rise)};",
        f"fall_capacitance : {number(fall)};",
    ]
    if shifter and shifter["data_pin"] == name:
        lines += ["level_shifter_data_pin : true;", f"input_signal_level : {pin['power']};"]
    if name in isolation:
        lines.append(f"{isolation[name]} : true;")
    return lines


def output_pin(cell: str, name: str, pin: dict, arcs: list, grid: Grid, pg_pins: dict, inputs: list[str]) -> list[str]:
    function = field(cell, pin, "function", f"pin {name}", str)
    if not arcs:
        raise LibertyError(f"{cell}: output pin {name} has no arc")
    logic = Function(function, inputs, f"{cell} pin {name}")
    sources = [arc["from"] for arc in arcs]
    for source in inputs:
        if logic.sense(source) and source not in sources:
            raise LibertyError(f"{cell}: output pin {name} has no arc from {source}, which its function {function} reads")
    lines = [
        f"function : {quoted(function)};",
        f'power_down_function : "!{pin["power"]} + {pin["ground"]}";',
    ]
    for arc in arcs:
        source = arc["from"]
        where = f"arc {source} to {name}"
        sense = field(cell, arc, "sense", where)
        if sense not in SENSES:
            raise LibertyError(f"{cell}: {where} has sense {sense!r}, not one of {', '.join(SENSES)}")
        if sense != logic.sense(source):
            raise LibertyError(f"{cell}: {where} is {sense}, but the function {function} "
                               f"makes it {logic.sense(source) or 'no arc'}")
        body = [
            f"related_pin : {quoted(source)};",
            f"timing_sense : {sense};",
            "timing_type : combinational;",
        ]
        for table in TABLES:
            body += grid.table(table, "delay", field(cell, arc, table, where), f"{table} of {where}")
        lines += group("timing ()", body)
    for arc in arcs:
        source = arc["from"]
        where = f"arc {source} to {name}"
        rise, fall = (field(cell, arc, key, where, dict) for key, _ in ENERGIES)
        if rise.keys() != fall.keys():
            raise LibertyError(f"{cell}: {where} has rise and fall energies for different supplies")
        for rail in rise:
            body = [f"related_pin : {quoted(source)};", f"related_pg_pin : {supply(cell, rail, pg_pins, where)};"]
            for key, attribute in ENERGIES:
                body += grid.table(attribute, "energy", arc[key][rail], f"{key} {rail} of {where}")
            lines += group("internal_power ()", body)
    return lines


def pin_group(cell: str, name: str, pin: dict, record: dict, grid: Grid, isolation: dict[str, str]) -> list[str]:
    where = f"pin {name}"
    pg_pins = record["pg_pins"]
    direction = field(cell, pin, "direction", where)
    lines = [
        f"direction : {direction};",
        f"related_power_pin : {supply(cell, field(cell, pin, 'power', where, str), pg_pins, where)};",
        f"related_ground_pin : {supply(cell, field(cell, pin, 'ground', where, str), pg_pins, where)};",
    ]
    # limits at the edges of the characterised tables, so that no tool extrapolates
    if direction == "input":
        lines += [f"max_transition : {number(grid.slews[-1])};"]
        lines += input_pin(cell, name, pin, record["level_shifter"], isolation)
    elif direction == "output":
        arcs = [arc for arc in record["arcs"] if arc["to"] == name]
        inputs = [source for source, found in record["pins"].items()
                  if field(cell, found, "direction", f"pin {source}") == "input"]
        lines += [f"max_capacitance : {number(grid.loads[-1])};"]
        lines += output_pin(cell, name, pin, arcs, grid, pg_pins, inputs)
    else:
        raise LibertyError(f"{cell}: pin {name} has direction {direction!r}, not input or output")
    return group(f"pin ({name})", lines)


# CELLS

def check_arcs(cell: str, pins: dict, arcs: list) -> None:
    for arc in arcs:
        source, target = field(cell, arc, "from", "arc", str), field(cell, arc, "to", "arc", str)
        if field(cell, pins.get(source), "direction", f"pin {source}") != "input":
            raise LibertyError(f"{cell}: arc {source} to {target} does not start at an input pin")
        if field(cell, pins.get(target), "direction", f"pin {target}") != "output":
            raise LibertyError(f"{cell}: arc {source} to {target} does not end at an output pin")


def isolation_pins(cell: str, record: dict, pins: dict) -> dict[str, str]:
    """Isolation attribute of the enable and the data pin, by pin name."""
    isolation = field(cell, record, "isolation_cell")
    if isolation is None:
        return {}
    if not isinstance(isolation, dict):
        raise LibertyError(f"{cell}: isolation_cell is neither null nor a table")
    found = {}
    for role in ("enable_pin", "data_pin"):
        name = field(cell, isolation, role, "isolation_cell", str)
        pin = pins.get(name)
        if not isinstance(pin, dict) or pin.get("direction") != "input":
            raise LibertyError(f"{cell}: isolation_cell names {name} as its {role.replace('_', ' ')}, "
                               "which is not an input pin")
        if name in found:
            raise LibertyError(f"{cell}: isolation_cell names {name} as both enable and data pin")
        found[name] = f"isolation_cell_{role}"

    # the enable pin must hold every output at one of its levels
    enable = isolation["enable_pin"]
    directions = {name: field(cell, pin, "direction", f"pin {name}") for name, pin in pins.items()}
    inputs = [name for name, direction in directions.items() if direction == "input"]
    others = [name for name in inputs if name != enable]
    for name, pin in pins.items():
        if directions[name] != "output":
            continue
        logic = Function(field(cell, pin, "function", f"pin {name}", str), inputs, f"{cell} pin {name}")
        held = [level for level in (0, 1)
                if len({logic.value(dict(zip(others, levels)) | {enable: level})
                        for levels in itertools.product((0, 1), repeat=len(others))}) == 1]
        if not held:
            raise LibertyError(f"{cell}: output {name} = {pin['function']} follows its other inputs "
                               f"at either level of the enable pin {enable}")
    return found


def cell_group(cell: str, record: dict, voltages: dict, grid: Grid) -> list[str]:
    area = finite(cell, field(cell, record, "area_um2"), "area_um2")
    pg_pins = field(cell, record, "pg_pins", kind=dict)
    pins = field(cell, record, "pins", kind=dict)
    shifter = field(cell, record, "level_shifter")
    if shifter is not None and not isinstance(shifter, dict):
        raise LibertyError(f"{cell}: level_shifter is neither null nor a table")
    lines = [f"area : {number(area)};"]

    dont_use = record.get("dont_use", False)
    if not isinstance(dont_use, bool):
        raise LibertyError(f"{cell}: dont_use is {dont_use!r}, not true or false")
    if field(cell, record, "physical_only", kind=bool):
        if pins:
            raise LibertyError(f"{cell}: a physical-only cell has signal pins")
        lines += ["dont_use : true;", "dont_touch : true;"]
    elif dont_use:
        lines.append("dont_use : true;")
    if shifter is not None:
        data_pin = field(cell, shifter, "data_pin", "level_shifter", str)
        if field(cell, pins.get(data_pin), "direction", f"pin {data_pin}") != "input":
            raise LibertyError(f"{cell}: level shifter data pin {data_pin} is not an input pin")
        shift = field(cell, shifter, "type", "level_shifter")
        if shift not in SHIFTS:
            raise LibertyError(f"{cell}: level shifter type {shift!r} is not one of {', '.join(SHIFTS)}")
        lines += [
            "is_level_shifter : true;",
            f"level_shifter_type : {shift};",
            f"input_voltage_range ({pair(cell, shifter, 'input_voltage_range', 'level_shifter')});",
            f"output_voltage_range ({pair(cell, shifter, 'output_voltage_range', 'level_shifter')});",
        ]
    isolation = isolation_pins(cell, record, pins)
    if isolation:
        lines.append("is_isolation_cell : true;")

    for name, pg_type in pg_pins.items():
        if name not in voltages:
            raise LibertyError(f"{cell}: pg_pin {name} has no entry in voltages")
        if pg_type not in PG_TYPES:
            raise LibertyError(f"{cell}: pg_pin {name} has pg_type {pg_type!r}")
        body = [f"voltage_name : {name};", f"pg_type : {pg_type};"]
        if name == "VDD" and "VDDH" in pg_pins:
            body.append("std_cell_main_rail : true;")
        lines += group(f"pg_pin ({name})", body)

    lines += leakage(cell, field(cell, record, "leakage", kind=list), pg_pins)
    check_arcs(cell, pins, field(cell, record, "arcs", kind=list))
    for name, pin in pins.items():
        lines += pin_group(cell, name, pin, record, grid, isolation)
    return group(f"cell ({cell})", lines)


# LIBRARY

def check_shared(records: list[dict]) -> None:
    first = cell_name(records[0], 0)
    for index, record in enumerate(records):
        cell = cell_name(record, index)
        field(cell, record, "cell", kind=str)
        for key in SHARED:
            if field(cell, record, key) != records[0].get(key):
                raise LibertyError(f"{cell}: {key} differs from that of {first} (records of mixed corners)")


def header(records: list[dict]) -> list[str]:
    first = records[0]
    cell, thresholds, reference = first["cell"], first["thresholds"], first["reference"]
    corner = field(cell, first["corner"], "name", "corner")
    delay, low, high = (number(thresholds[key]) for key in ("delay_pct", "slew_low_pct", "slew_high_pct"))
    fanouts = [number(finite(cell, fanout, "fanouts")) for fanout in field(cell, reference, "fanouts", "reference", list)]
    reference_pin = f"{field(cell, reference, 'cell', 'reference')} input {field(cell, reference, 'pin', 'reference')}"
    capacitance = number(finite(cell, field(cell, reference, "capacitance_pf", "reference"), "capacitance_pf"))
    lines = [
        f"/* Generated by meso.liberty from the characterisation records of corner {corner}; do not edit */",
        "/*",
        f" * Delays are measured at {delay} % and slews from {low} to {high} % of the supply that powers each pin.",
    ]
    for record in records:
        shifter = record["level_shifter"]
        if shifter:
            data = record["pins"][shifter["data_pin"]]["power"]
            outputs = sorted({pin["power"] for pin in record["pins"].values() if pin["direction"] == "output"})
            lines.append(f" * The input edges of {record['cell']} swing {data}"
                         f" and its output edges swing {', '.join(outputs)}.")
    lines += [
        f" * Loads are fan-outs {', '.join(fanouts)} of {reference_pin}, which is {capacitance} pF at this corner,",
        f" * so the tables are indexed by {numbers(first['loads_pf'])} pF.",
        " */",
    ]
    return lines


def library_group(records: list[dict]) -> list[str]:
    first = records[0]
    cell = first["cell"]
    name = field(cell, first, "library", kind=str)
    corner, thresholds, voltages = first["corner"], first["thresholds"], first["voltages"]
    voltage = number(finite(cell, field(cell, corner, "vdd", "corner"), "corner vdd"))
    temperature = number(finite(cell, field(cell, corner, "temp", "corner"), "corner temp"))
    delay, low, high = (
        number(finite(cell, field(cell, thresholds, key, "thresholds"), key))
        for key in ("delay_pct", "slew_low_pct", "slew_high_pct")
    )

    lines = [
        "delay_model : table_lookup;",
        'time_unit : "1ns";',
        "capacitive_load_unit (1, pf);",
        'voltage_unit : "1V";',
        'current_unit : "1uA";',
        'leakage_power_unit : "1nW";',
        'pulling_resistance_unit : "1kohm";',
        "",
        *(f"input_threshold_pct_{edge} : {delay};" for edge in ("rise", "fall")),
        *(f"output_threshold_pct_{edge} : {delay};" for edge in ("rise", "fall")),
        *(f"slew_lower_threshold_pct_{edge} : {low};" for edge in ("rise", "fall")),
        *(f"slew_upper_threshold_pct_{edge} : {high};" for edge in ("rise", "fall")),
        "slew_derate_from_library : 1;",
        "",
        "nom_process : 1;",
        f"nom_voltage : {voltage};",
        f"nom_temperature : {temperature};",
        *group(f"operating_conditions ({name})", [
            "process : 1;",
            f"voltage : {voltage};",
            f"temperature : {temperature};",
        ]),
        f"default_operating_conditions : {name};",
        "",
    ]
    if not isinstance(voltages, dict):
        raise LibertyError(f"{cell}: voltages is not a table")
    for supply_name, value in sorted(voltages.items()):
        lines.append(f"voltage_map ({supply_name}, {number(finite(cell, value, f'voltage of {supply_name}'))});")
    lines.append("")

    grids = [Grid(record["cell"], record) for record in records]
    lines += templates(name_templates(grids))
    for record, grid in zip(records, grids):
        lines += ["", *cell_group(record["cell"], record, voltages, grid)]
    return group(f"library ({name})", lines)


def write_library(records: list[dict], path: Path) -> Path:
    if not records:
        raise LibertyError("no characterisation records to write")
    check_shared(records)
    names = [record["cell"] for record in records]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LibertyError(f"{repeated[0]}: more than one record for this cell")
    records = sorted(records, key=lambda record: record["cell"])

    body = library_group(records)
    lines = [*header(records), *body, ""]
    text = "\n".join(line.rstrip() for line in lines)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(path)
    return path


def read_record(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LibertyError(f"{path.name}: unreadable characterisation record: {error}") from error


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m meso.liberty")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("records", type=Path, nargs="+")
    arguments = parser.parse_args(argv)
    try:
        path = write_library([read_record(path) for path in arguments.records], arguments.out)
    except LibertyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
