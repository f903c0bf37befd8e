import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from meso.liberty import Function, LibertyError

TYPICAL_SLEW = 0.1
AXES = ("input_net_transition", "total_output_net_capacitance")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# parent and argument count of every group meso.liberty writes
GROUPS = {
    "library": ("file", 1),
    "operating_conditions": ("library", 1),
    "lu_table_template": ("library", 1),
    "power_lut_template": ("library", 1),
    "cell": ("library", 1),
    "pg_pin": ("cell", 1),
    "leakage_power": ("cell", 0),
    "pin": ("cell", 1),
    "timing": ("pin", 0),
    "internal_power": ("pin", 0),
    **{table: ("timing", 1) for table in TABLES},
    "rise_power": ("internal_power", 1),
    "fall_power": ("internal_power", 1),
}
TOKEN = re.compile(r"""
    (?P<space>[ \t\r]+|\\\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\n]*")
  | (?P<word>[A-Za-z0-9_.+\-]+)
  | (?P<mark>[(){}:;,])
""", re.VERBOSE | re.DOTALL)


@dataclass
class Group:
    kind: str
    arguments: list[str]
    line: int
    attributes: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def children(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def named(self, kind: str) -> dict[str, "Group"]:
        found = {}
        for group in self.children(kind):
            if group.arguments[0] in found:
                raise LibertyError(f"{kind} {group.arguments[0]} appears twice (line {group.line})")
            found[group.arguments[0]] = group
        return found

    def attribute(self, name: str, where: str) -> str:
        if name not in self.attributes:
            raise LibertyError(f"{where}: {self.kind} group at line {self.line} has no {name}")
        return self.attributes[name]


# LIBERTY READER

def tokens(text: str, source: str) -> list[tuple[str, str, int]]:
    found, line, position = [], 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{source} line {line}: cannot read {text[position:position + 20]!r}")
        kind, value = match.lastgroup, match.group()
        if kind in ("word", "string", "mark"):
            found.append((kind, value.strip('"') if kind == "string" else value, line))
        line += value.count("\n")
        position = match.end()
    return found


class Reader:
    def __init__(self, text: str, source: str):
        self.source = source
        self.tokens = tokens(text, source)
        self.index = 0

    def fail(self, message: str) -> LibertyError:
        line = self.tokens[min(self.index, len(self.tokens) - 1)][2] if self.tokens else 1
        return LibertyError(f"{self.source} line {line}: {message}")

    def peek(self) -> tuple[str, str, int] | None:
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, kind: str, value: str | None = None) -> str:
        token = self.peek()
        if token is None or token[0] != kind or (value is not None and token[1] != value):
            expected = value or kind
            raise self.fail(f"expected {expected}, found {token[1] if token else 'the end of the file'}")
        self.index += 1
        return token[1]

    def value(self) -> str:
        token = self.peek()
        if token is None or token[0] not in ("word", "string"):
            raise self.fail(f"expected a value, found {token[1] if token else 'the end of the file'}")
        self.index += 1
        return token[1]

    def arguments(self) -> list[str]:
        self.take("mark", "(")
        values = []
        while self.peek() and self.peek()[1] != ")":
            if values:
                self.take("mark", ",")
            values.append(self.value())
        self.take("mark", ")")
        return values

    def statement(self, parent: Group) -> None:
        line = self.peek()[2]
        name = self.take("word")
        if self.peek() and self.peek()[1] == ":":
            self.take("mark", ":")
            if name in parent.attributes:
                raise self.fail(f"{name} given twice in {parent.kind} group")
            parent.attributes[name] = self.value()
            self.take("mark", ";")
            return
        arguments = self.arguments()
        if self.peek() and self.peek()[1] == ";":
            self.take("mark", ";")
            parent.complex.setdefault(name, []).append(arguments)
            return
        if GROUPS.get(name, (None,))[0] != parent.kind:
            raise self.fail(f"unexpected {name} group in {parent.kind} group")
        if len(arguments) != GROUPS[name][1]:
            raise self.fail(f"{name} group with {len(arguments)} arguments")
        group = Group(name, arguments, line)
        self.take("mark", "{")
        while self.peek() and self.peek()[1] != "}":
            self.statement(group)
        self.take("mark", "}")
        parent.groups.append(group)

    def library(self) -> Group:
        top = Group("file", [], 1)
        if self.peek() is None:
            raise self.fail("the file is empty")
        self.statement(top)
        if self.peek() is not None:
            raise self.fail("text after the end of the library group")
        if not top.groups or top.groups[0].kind != "library":
            raise self.fail("the file does not hold a library group")
        return top.groups[0]


def read_library(path: Path) -> Group:
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path.name}: cannot read the library: {error}") from error
    return Reader(text, path.name).library()


# TABLES

def axis(table: Group, name: str, where: str) -> list[float]:
    entries = table.complex.get(name)
    if not entries or len(entries) != 1 or len(entries[0]) != 1:
        raise LibertyError(f"{where}: {table.kind} table at line {table.line} has no single {name}")
    values = numbers(entries[0][0], where)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{where}: {name} of the table at line {table.line} does not rise strictly")
    return values


def numbers(text: str, where: str) -> list[float]:
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a list of numbers") from None


def typical(library: Group, table: Group, where: str) -> float:
    template = library.named("lu_table_template").get(table.arguments[0])
    if template is None:
        raise LibertyError(f"{where}: {table.kind} at line {table.line} names no known lu_table_template")
    variables = tuple(template.attributes.get(f"variable_{number}") for number in (1, 2))
    if variables != AXES:
        raise LibertyError(f"{where}: template {template.arguments[0]} is indexed by {variables}, not {AXES}")

    slews, loads = axis(table, "index_1", where), axis(table, "index_2", where)
    values = table.complex.get("values", [])
    if len(values) != 1:
        raise LibertyError(f"{where}: {table.kind} table at line {table.line} has no single values")
    rows = [numbers(row, where) for row in values[0]]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{where}: {table.kind} at line {table.line} is not {len(slews)} x {len(loads)}")
    if len(loads) % 2 == 0:
        raise LibertyError(f"{where}: {table.kind} has {len(loads)} loads, so there is no middle fan-out")
    # The loads are fan-outs 1, 5 and 11 of the reference inverter, so fan-out 5 is the middle one.
    slew = min(range(len(slews)), key=lambda index: abs(slews[index] - TYPICAL_SLEW))
    return rows[slew][len(loads) // 2]


# MODULES

def delay(value: float) -> str:
    return f"{value:.6g}"


def module(library: Group, cell: Group, source: str) -> str:
    name = cell.arguments[0]
    supplies = list(cell.named("pg_pin"))
    pins = cell.named("pin")
    directions = {pin: group.attribute("direction", f"{name} pin {pin}") for pin, group in pins.items()}
    unknown = sorted(pin for pin, direction in directions.items() if direction not in ("input", "output"))
    if unknown:
        raise LibertyError(f"{name}: pin {unknown[0]} is neither input nor output")
    inputs = [pin for pin, direction in directions.items() if direction == "input"]
    for pin, group in pins.items():
        for rail in ("related_power_pin", "related_ground_pin"):
            if group.attribute(rail, f"{name} pin {pin}") not in supplies:
                raise LibertyError(f"{name}: {rail} of pin {pin} is not a pg_pin of the cell")

    ports = [f"  inout {supply}" for supply in supplies]
    signals = [f"  {directions[pin]} {pin}" for pin in pins]
    lines = [
        f"// Generated by meso.verilog from {source}; do not edit",
        "`timescale 1ns/1ps",
        "",
        "`celldefine",
        f"module {name} (",
    ]
    if supplies:
        separators = [","] * (len(ports) - 1) + ["," if signals else ""]
        lines += ["`ifdef USE_POWER_PINS", *(port + mark for port, mark in zip(ports, separators)), "`endif"]
    lines += [*(signal + "," for signal in signals[:-1]), *signals[-1:], ");"]

    body, paths = [], []
    for pin, group in pins.items():
        if directions[pin] != "output":
            continue
        where = f"{name} pin {pin}"
        expression = Function(group.attribute("function", where), inputs, where).verilog()
        body.append(f"  assign {pin} = {expression};")
        for timing in group.children("timing"):
            source_pin = timing.attribute("related_pin", where)
            sense = timing.attribute("timing_sense", where)
            if source_pin not in inputs or sense not in ("positive_unate", "negative_unate", "non_unate"):
                raise LibertyError(f"{where}: cannot write the arc from {source_pin!r} ({sense})")
            edges = []
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.children(kind)
                if len(tables) != 1:
                    raise LibertyError(f"{where}: arc from {source_pin} has {len(tables)} {kind} tables")
                edges.append(delay(typical(library, tables[0], f"{where} {kind}")))
            # Verilog path delays are given by the output edge, so a negative arc is written like a positive one.
            paths.append(f"    ({source_pin} => {pin}) = ({edges[0]}, {edges[1]});")

    if body:
        lines += ["", *body]
    if paths:
        lines += ["", "  specify", *paths, "  endspecify"]
    lines += ["", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_modules(lib: Path, names: list[str], folder: Path) -> list[Path]:
    library = read_library(lib)
    cells = library.named("cell")
    missing = [name for name in names if name not in cells]
    if missing:
        raise LibertyError(f"{missing[0]}: no such cell in {lib.name}")
    texts = {name: module(library, cells[name], lib.name) for name in names}

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = folder / f"{name}.v"
        partial = path.with_suffix(".partial")
        partial.write_text(text)
        partial.replace(path)
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m meso.verilog")
    parser.add_argument("--lib", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        paths = write_modules(arguments.lib, arguments.cells, arguments.out)
    except LibertyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
