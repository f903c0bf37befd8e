import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from meso.template import ROOT, TRACKS, RuleError, edge_metal1_half, kit_root

CONFIG = ROOT / "signoff" / "meso.toml"
NEEDED_POINTS = 2
SUPPLY_USES = ("POWER", "GROUND")


class AccessError(Exception):
    pass


def kit_tech_lef() -> Path:
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError as error:
        raise AccessError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise AccessError(f"{where}: {text!r} is not a finite number")
    return value


def to_nm(text: str, where: str) -> int:
    return round(number(text, where) * 1000)


def um(value: int) -> str:
    return f"{value / 1000:.3f}"


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self) -> int:
        return min(self.x1 - self.x0, self.y1 - self.y0)

    @property
    def area(self) -> int:
        return (self.x1 - self.x0) * (self.y1 - self.y0)

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored(self, width: int) -> "Rect":
        return Rect(width - self.x1, self.y0, width - self.x0, self.y1)


def rect(words: list[str], where: str) -> Rect:
    x0, y0, x1, y1 = (to_nm(value, where) for value in words)
    return Rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def written(shape: Rect) -> str:
    return f"RECT {um(shape.x0)} {um(shape.y0)} {um(shape.x1)} {um(shape.y1)}"


def distance(a: Rect, b: Rect) -> float:
    dx = max(0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0, b.y0 - a.y1, a.y0 - b.y1)
    return math.hypot(dx, dy)


def run_length(a: Rect, b: Rect) -> int:
    """Parallel run length, negative when the shapes face no common edge."""
    return max(min(a.x1, b.x1) - max(a.x0, b.x0), min(a.y1, b.y1) - max(a.y0, b.y0))


def subtract(piece: Rect, cut: Rect) -> list[Rect]:
    if cut.x0 >= piece.x1 or cut.x1 <= piece.x0 or cut.y0 >= piece.y1 or cut.y1 <= piece.y0:
        return [piece]
    left, right = max(piece.x0, cut.x0), min(piece.x1, cut.x1)
    pieces = [
        Rect(piece.x0, piece.y0, left, piece.y1),
        Rect(right, piece.y0, piece.x1, piece.y1),
        Rect(left, piece.y0, right, max(piece.y0, cut.y0)),
        Rect(left, min(piece.y1, cut.y1), right, piece.y1),
    ]
    return [rest for rest in pieces if rest.x1 > rest.x0 and rest.y1 > rest.y0]


def covered(inner: Rect, shapes: list[Rect]) -> bool:
    rest = [inner]
    for shape in shapes:
        rest = [piece for part in rest for piece in subtract(part, shape)]
        if not rest:
            return True
    return False


# LEF TOKENS

def tokens(path: Path) -> list[str]:
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AccessError(f"cannot read {path}: {error}") from error
    found = []
    for line in text.splitlines():
        line = re.sub(r'"[^"]*"', lambda match: match.group(0).replace(" ", "\0").replace("#", "\1"), line)
        line = line.split("#", 1)[0].replace(";", " ; ")
        found += [word.replace("\0", " ").replace("\1", "#") for word in line.split()]
    return found


class Reader:
    def __init__(self, path: Path):
        self.path = path
        self.words = tokens(path)
        self.index = 0

    def fail(self, message: str) -> AccessError:
        return AccessError(f"{self.path}: {message}")

    def peek(self) -> str | None:
        return self.words[self.index] if self.index < len(self.words) else None

    def take(self) -> str:
        if self.index >= len(self.words):
            raise self.fail("ends inside a statement or block")
        word = self.words[self.index]
        self.index += 1
        return word

    def statement(self) -> list[str]:
        words = []
        while (word := self.take()) != ";":
            words.append(word)
        return words

    def skip_block(self) -> None:
        name = self.take()
        while not (self.take() == "END" and self.peek() == name):
            pass
        self.take()

    def block_end(self, name: str) -> None:
        word = self.take()
        if word != name:
            raise self.fail(f"END {word} closes block {name}")


# TECHNOLOGY LEF

@dataclass
class RoutingLayer:
    name: str
    kind: str = ""
    direction: str = ""
    width: int = 0
    area: int = 0
    spacing: int = 0
    run_lengths: list[int] = field(default_factory=list)
    table: list[tuple[int, list[int]]] = field(default_factory=list)

    def space(self, a: Rect, b: Rect) -> int:
        """Spacing that two shapes need, from the wider shape and their parallel run length."""
        needed = self.spacing
        if self.table:
            wide = max(a.width, b.width)
            run = run_length(a, b)
            row = max([index for index, (width, _) in enumerate(self.table) if wide > width] or [0])
            column = max([index for index, length in enumerate(self.run_lengths) if run > length] or [0])
            needed = max(needed, self.table[row][1][column])
        return needed


@dataclass(frozen=True)
class Via:
    name: str
    below: Rect
    above: Rect


@dataclass
class Technology:
    grid: int
    layers: dict[str, RoutingLayer]
    vias: dict[str, list[Via]]
    names: list[str] = field(default_factory=list)

    def layer(self, name: str) -> RoutingLayer:
        if name not in self.layers:
            raise AccessError(f"technology LEF has no routing layer {name}")
        found = self.layers[name]
        if not found.direction or not found.width or not (found.spacing or found.table):
            raise AccessError(f"technology LEF gives no direction, width or spacing for {name}")
        return found

    def cuts(self, name: str) -> list[Via]:
        if not self.vias.get(name):
            raise AccessError(f"technology LEF has no single-cut via definition on {name}")
        return self.vias[name]


def read_layer(reader: Reader, name: str) -> RoutingLayer:
    layer = RoutingLayer(name)
    while reader.peek() != "END":
        words = reader.statement()
        if not words:
            continue
        key = words[0].upper()
        if key == "TYPE":
            layer.kind = words[1].upper()
        elif key == "DIRECTION":
            layer.direction = words[1].upper()
        elif key == "WIDTH":
            layer.width = to_nm(words[1], f"{reader.path} {name} WIDTH")
        elif key == "AREA":
            layer.area = round(number(words[1], f"{reader.path} {name} AREA") * 1e6)
        elif key == "SPACING" and len(words) == 2:
            layer.spacing = to_nm(words[1], f"{reader.path} {name} SPACING")
        elif key == "SPACINGTABLE":
            read_spacing_table(layer, words[1:], reader)
    reader.take()
    reader.block_end(name)
    return layer


def read_spacing_table(layer: RoutingLayer, words: list[str], reader: Reader) -> None:
    if not words or words[0].upper() != "PARALLELRUNLENGTH":
        raise reader.fail(f"{layer.name}: spacing table kind {' '.join(words[:1])} is not read")
    position = 1
    while position < len(words) and words[position].upper() != "WIDTH":
        layer.run_lengths.append(to_nm(words[position], f"{reader.path} {layer.name} spacing table"))
        position += 1
    while position < len(words):
        row = words[position + 1:position + 2 + len(layer.run_lengths)]
        if words[position].upper() != "WIDTH" or len(row) != len(layer.run_lengths) + 1:
            raise reader.fail(f"{layer.name}: unreadable spacing table row {' '.join(row)}")
        where = f"{reader.path} {layer.name} spacing table"
        layer.table.append((to_nm(row[0], where), [to_nm(value, where) for value in row[1:]]))
        position += 2 + len(layer.run_lengths)
    if not layer.run_lengths or not layer.table:
        raise reader.fail(f"{layer.name}: empty spacing table")


def read_via(reader: Reader, name: str, order: list[str], cut_layers: set[str]) -> tuple[str, Via] | None:
    shapes: dict[str, list[Rect]] = {}
    current = None
    while reader.peek() != "END":
        words = reader.statement()
        key = words[0].upper() if words else ""
        if key == "LAYER":
            current = words[1]
            shapes.setdefault(current, [])
        elif key == "RECT":
            if current is None or len(words) != 5:
                raise reader.fail(f"via {name}: unreadable RECT {' '.join(words[1:])}")
            shapes[current].append(rect(words[1:], f"{reader.path} via {name}"))
    reader.take()
    reader.block_end(name)
    cuts = [layer for layer in shapes if layer in cut_layers]
    if len(cuts) != 1 or len(shapes[cuts[0]]) != 1 or len(shapes) != 3:
        return None
    cut = cuts[0]
    metals = sorted((layer for layer in shapes if layer != cut), key=lambda layer: order.index(layer) if layer in order else -1)
    if any(len(shapes[layer]) != 1 or layer not in order for layer in metals):
        return None
    return cut, Via(name, shapes[metals[0]][0], shapes[metals[1]][0])


def read_technology(path: Path) -> Technology:
    try:
        return read_technology_file(path)
    except (IndexError, ValueError) as error:
        raise AccessError(f"{path}: unreadable statement ({error})") from error


def read_technology_file(path: Path) -> Technology:
    reader = Reader(path)
    grid = 0
    layers: dict[str, RoutingLayer] = {}
    order: list[str] = []
    cut_layers: set[str] = set()
    vias: dict[str, list[Via]] = {}
    while (word := reader.peek()) is not None:
        key = word.upper()
        if key == "END" and reader.words[reader.index + 1:reader.index + 2] == ["LIBRARY"]:
            break
        if key in ("UNITS", "PROPERTYDEFINITIONS"):
            reader.take()
            while reader.take() != "END":
                pass
            reader.block_end(word)
        elif key == "LAYER":
            reader.take()
            layer = read_layer(reader, reader.take())
            order.append(layer.name)
            if layer.kind == "ROUTING":
                layers[layer.name] = layer
            elif layer.kind == "CUT":
                cut_layers.add(layer.name)
        elif key == "VIA":
            reader.take()
            name = reader.take()
            default = (reader.peek() or "").upper() == "DEFAULT"
            if default:
                reader.take()
            found = read_via(reader, name, order, cut_layers)
            if found and default:
                vias.setdefault(found[0], []).append(found[1])
        elif key in ("VIARULE", "SITE", "NONDEFAULTRULE", "MACRO"):
            reader.take()
            reader.skip_block()
        else:
            words = reader.statement()
            if key == "MANUFACTURINGGRID":
                grid = to_nm(words[1], f"{path} MANUFACTURINGGRID")
    if not grid:
        raise AccessError(f"{path}: no MANUFACTURINGGRID")
    if not layers:
        raise AccessError(f"{path}: no routing layer")
    return Technology(grid, layers, vias, order)


# CELL LEF

@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    shapes: dict[str, list[Rect]] = field(default_factory=dict)
    ports: list[dict[str, list[Rect]]] = field(default_factory=list)


@dataclass
class Macro:
    name: str
    width: int = 0
    height: int = 0
    pins: dict[str, Pin] = field(default_factory=dict)
    obstructions: dict[str, list[Rect]] = field(default_factory=dict)

    def mirrored(self) -> "Macro":
        def flip(shapes: dict[str, list[Rect]]) -> dict[str, list[Rect]]:
            return {layer: [rect.mirrored(self.width) for rect in rects] for layer, rects in shapes.items()}
        pins = {name: Pin(name, pin.use, flip(pin.shapes), [flip(port) for port in pin.ports]) for name, pin in self.pins.items()}
        return Macro(self.name, self.width, self.height, pins, flip(self.obstructions))


MACRO_STATEMENTS = ("CLASS", "FOREIGN", "SYMMETRY", "SITE", "PROPERTY", "SOURCE", "EEQ", "LEQ")
PIN_STATEMENTS = ("DIRECTION", "SHAPE", "MUSTJOIN", "PROPERTY", "TAPERRULE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY")


def read_geometry(reader: Reader, owner: str) -> dict[str, list[Rect]]:
    shapes: dict[str, list[Rect]] = {}
    current = None
    while reader.peek() != "END":
        words = reader.statement()
        key = words[0].upper() if words else ""
        if key == "LAYER" and len(words) >= 2:
            current = words[1]
            shapes.setdefault(current, [])
        elif key == "RECT" and len(words) == 5 and current:
            shapes[current].append(rect(words[1:], f"{reader.path} {owner}"))
        elif key == "CLASS":
            continue
        else:
            raise reader.fail(f"{owner}: geometry statement {' '.join(words)!r} is not read")
    reader.take()
    return shapes


def read_pin(reader: Reader, macro: str) -> Pin:
    pin = Pin(reader.take())
    while True:
        word = reader.take()
        if word == "END":
            reader.block_end(pin.name)
            return pin
        if word == "PORT":
            port = read_geometry(reader, f"{macro} pin {pin.name}")
            pin.ports.append(port)
            for layer, rects in port.items():
                pin.shapes.setdefault(layer, []).extend(rects)
            continue
        reader.index -= 1
        words = reader.statement()
        key = words[0].upper() if words else ""
        if key == "USE":
            pin.use = words[1].upper()
        elif key not in PIN_STATEMENTS and not key.startswith("ANTENNA"):
            raise reader.fail(f"{macro} pin {pin.name}: statement {' '.join(words)!r} is not read")


def read_macro(reader: Reader) -> Macro:
    macro = Macro(reader.take())
    while True:
        word = reader.take()
        if word == "END":
            reader.block_end(macro.name)
            break
        if word == "PIN":
            pin = read_pin(reader, macro.name)
            if pin.name in macro.pins:
                raise reader.fail(f"{macro.name}: pin {pin.name} twice")
            macro.pins[pin.name] = pin
            continue
        if word == "OBS":
            for layer, rects in read_geometry(reader, f"{macro.name} OBS").items():
                macro.obstructions.setdefault(layer, []).extend(rects)
            continue
        reader.index -= 1
        words = reader.statement()
        key = words[0].upper() if words else ""
        if key == "SIZE" and len(words) == 4 and words[2].upper() == "BY":
            macro.width = to_nm(words[1], f"{macro.name} SIZE")
            macro.height = to_nm(words[3], f"{macro.name} SIZE")
        elif key == "ORIGIN":
            if [float(value) for value in words[1:]] != [0.0, 0.0]:
                raise reader.fail(f"{macro.name}: ORIGIN {' '.join(words[1:])} is not read, only 0 0")
        elif key not in MACRO_STATEMENTS:
            raise reader.fail(f"{macro.name}: statement {' '.join(words)!r} is not read")
    if macro.width <= 0 or macro.height <= 0:
        raise reader.fail(f"{macro.name}: no SIZE")
    return macro


def read_cells(path: Path) -> dict[str, Macro]:
    try:
        return read_cell_file(path)
    except (IndexError, ValueError) as error:
        raise AccessError(f"{path}: unreadable statement ({error})") from error


def read_cell_file(path: Path) -> dict[str, Macro]:
    reader = Reader(path)
    macros = {}
    while (word := reader.peek()) is not None:
        key = word.upper()
        if key == "END" and reader.words[reader.index + 1:reader.index + 2] == ["LIBRARY"]:
            break
        reader.take()
        if key == "MACRO":
            macro = read_macro(reader)
            if macro.name in macros:
                raise reader.fail(f"MACRO {macro.name} twice")
            macros[macro.name] = macro
        elif key == "SITE":
            reader.skip_block()
        elif key in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE"):
            reader.statement()
        else:
            raise reader.fail(f"top-level statement {word!r} is not read")
    return macros


# TRACKS

@dataclass(frozen=True)
class Tracks:
    offset: int
    pitch: int

    def within(self, low: int, high: int) -> list[int]:
        first = -(-(low - self.offset) // self.pitch)
        positions = []
        position = self.offset + first * self.pitch
        while position <= high:
            positions.append(position)
            position += self.pitch
        return positions

    def mirror_safe(self, extent: int) -> bool:
        return (extent - 2 * self.offset) % self.pitch == 0


def read_tracks(path: Path, technology: Technology, needed: list[str]) -> dict[str, Tracks]:
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise AccessError(f"cannot read {path}: {error}") from error
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "make_tracks":
            continue
        if len(words) < 2 or len(words[2:]) % 2:
            raise AccessError(f"{path}: unreadable line {line.strip()!r}")
        name = words[1]
        options = dict(zip(words[2::2], words[3::2]))
        if name not in technology.layers:
            continue
        axis = "-y" if technology.layer(name).direction == "HORIZONTAL" else "-x"
        try:
            tracks = Tracks(to_nm(options[f"{axis}_offset"], f"{path} {name}"), to_nm(options[f"{axis}_pitch"], f"{path} {name}"))
        except KeyError as error:
            raise AccessError(f"{path}: {name} line has no {error.args[0]}") from error
        if tracks.pitch <= 0:
            raise AccessError(f"{path}: {name} pitch is not positive")
        if name in found:
            raise AccessError(f"{path}: two make_tracks lines for {name}")
        found[name] = tracks
    for name in needed:
        if name not in found:
            raise AccessError(f"{path}: no make_tracks line for {name}")
    return found


# PORT LISTS

def verilog_ports(path: Path, cell: str) -> tuple[list[str], list[str]]:
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AccessError(f"cannot read {path}: {error}") from error
    header = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\);", text, re.S)
    if not header:
        raise AccessError(f"{path}: no module {cell} with a port list")
    signals, supplies = [], []
    power = False
    for line in header.group(1).splitlines():
        line = line.split("//", 1)[0].strip()
        if line.startswith("`ifdef") and "USE_POWER_PINS" in line:
            power = True
        elif line.startswith("`endif"):
            power = False
        elif line:
            found = re.fullmatch(r"(input|output|inout)\s+(?:wire\s+)?(?:\[[^\]]*\]\s*)?(\w+)\s*,?", line)
            if not found:
                raise AccessError(f"{path}: port line {line!r} is not read")
            (supplies if power else signals).append(found.group(2))
    return signals, supplies


def cdl_ports(path: Path, cell: str) -> tuple[list[str], list[str]]:
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise AccessError(f"cannot read {path}: {error}") from error
    ports = None
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            ports = words[2:] if len(words) > 1 and words[1] == cell else None
        elif ports is not None and words[:1] == ["*.PININFO"]:
            signals, supplies = [], []
            for entry in words[1:]:
                name, _, kind = entry.rpartition(":")
                if kind not in ("I", "O", "B", "P", "G") or not name:
                    raise AccessError(f"{path}: .PININFO entry {entry!r} is not read")
                (supplies if kind in ("P", "G") else signals).append(name)
            if sorted(signals + supplies) != sorted(ports):
                raise AccessError(f"{path}: .PININFO of {cell} does not name the ports of its .subckt line")
            return signals, supplies
    raise AccessError(f"{path}: no .PININFO for {cell}")


# CONFIGURATION

@dataclass
class Listed:
    cell: str
    signals: list[str]
    supplies: list[str]
    source: Path


def expand(root: Path, pattern: str, cell: str) -> list[Path]:
    text = pattern.replace("{cell}", cell)
    if any(mark in text for mark in "*?["):
        found = sorted(root.glob(text))
        if not found:
            raise AccessError(f"no file matches {text}")
        return found
    return [root / text]


def read_configuration(path: Path, root: Path) -> tuple[list[Listed], list[Path]]:
    try:
        with path.open("rb") as stream:
            library = tomllib.load(stream)["library"]
        cells = library["cells"]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AccessError(f"cannot read {path}: {error}") from error
    except KeyError as error:
        raise AccessError(f"{path}: no library {error.args[0]}") from error
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise AccessError(f"{path}: library cells must be a list of names")
    if not cells:
        raise AccessError(f"{path}: the library lists no cells")
    patterns = library.get("lef")
    patterns = [patterns] if isinstance(patterns, str) else patterns
    if not patterns:
        raise AccessError(f"{path}: the library names no LEF")
    listed, lefs = [], []
    for cell in cells:
        for pattern in patterns:
            lefs += [found for found in expand(root, pattern, cell) if found not in lefs]
        verilog = library.get("verilog")
        schematic = library.get("schematic")
        if verilog and (root / verilog.replace("{cell}", cell)).is_file():
            source = root / verilog.replace("{cell}", cell)
            signals, supplies = verilog_ports(source, cell)
        elif schematic:
            source = root / schematic.replace("{cell}", cell)
            signals, supplies = cdl_ports(source, cell)
        else:
            raise AccessError(f"{path}: no Verilog or schematic gives the ports of {cell}")
        listed.append(Listed(cell, signals, supplies, source))
    return listed, lefs


# ACCESS POINTS

@dataclass(frozen=True)
class Point:
    x: int
    y: int
    via: str


class Checker:
    def __init__(self, technology: Technology, tracks: dict[str, Tracks]):
        self.technology = technology
        self.tracks = tracks
        self.metal1 = technology.layer("Metal1")
        self.metal2 = technology.layer("Metal2")
        if self.metal1.direction != "HORIZONTAL" or self.metal2.direction != "VERTICAL":
            raise AccessError("the checker reads horizontal Metal1 and vertical Metal2 only")
        if self.metal2.area <= 0:
            raise AccessError("technology LEF gives no minimum area (AREA) for Metal2")

    def landings(self, via: Via, x: int, y: int) -> list[Rect]:
        """Metal2 landing of a via, grown along the track to the minimum area: upwards, downwards and centred."""
        landing = via.above.moved(x, y)
        across, along = landing.x1 - landing.x0, landing.y1 - landing.y0
        grid = self.technology.grid
        length = along
        while across * length < self.metal2.area:
            length += grid
        grow = length - along
        centred = (grow // 2) // grid * grid
        return [Rect(landing.x0, landing.y0 - shift, landing.x1, landing.y1 - shift + grow) for shift in (0, grow, centred)]

    def neighbours(self, x: int, macro: Macro) -> list[Rect]:
        half = self.metal2.width // 2
        pitch = self.tracks["Metal2"].pitch
        return [Rect(x + side * pitch - half, -macro.height, x + side * pitch + half, 2 * macro.height) for side in (-1, 1)]

    def clear(self, landing: Rect, others: list[Rect], macro: Macro, x: int) -> bool:
        edge = -(-self.metal2.space(landing, landing) // 2 // self.technology.grid) * self.technology.grid
        if landing.x0 < edge or landing.y0 < edge or landing.x1 > macro.width - edge or landing.y1 > macro.height - edge:
            return False
        return all(distance(landing, other) >= self.metal2.space(landing, other) for other in others + self.neighbours(x, macro))

    def signal_points(self, macro: Macro, pin: Pin) -> list[Point]:
        shapes = pin.shapes.get("Metal1", [])
        others = [rect for name, other in macro.pins.items() if name != pin.name for rect in other.shapes.get("Metal2", [])]
        others += macro.obstructions.get("Metal2", [])
        points = []
        for x in self.tracks["Metal2"].within(0, macro.width):
            for y in self.tracks["Metal1"].within(0, macro.height):
                for via in self.technology.cuts("Via1"):
                    if not covered(via.below.moved(x, y), shapes):
                        continue
                    if any(self.clear(landing, others, macro, x) for landing in self.landings(via, x, y)):
                        points.append(Point(x, y, via.name))
                        break
        return points

    def supply_points(self, macro: Macro, pin: Pin) -> list[Point]:
        if "Metal3" not in self.tracks:
            raise AccessError(f"{macro.name} {pin.name}: a Metal2 supply pin needs Metal3 tracks for its Via2 landing")
        points = []
        for x in self.tracks["Metal2"].within(0, macro.width):
            for y in self.tracks["Metal3"].within(0, macro.height):
                via = next((via for via in self.technology.cuts("Via2") if covered(via.below.moved(x, y), pin.shapes["Metal2"])), None)
                if via:
                    points.append(Point(x, y, via.name))
        return points


@dataclass
class Result:
    cell: str
    pin: str
    kind: str
    points: list[Point]
    needed: int
    mirrored: list[Point] | None = None

    @property
    def tracks(self) -> list[int]:
        return sorted({point.x for point in self.points})

    @property
    def passed(self) -> bool:
        counts = [self.points] if self.mirrored is None else [self.points, self.mirrored]
        return all(len({point.x for point in found}) >= self.needed for found in counts)

    def line(self) -> str:
        tracks = ", ".join(um(x) for x in self.tracks) or "none"
        text = f"{self.cell} {self.pin}: {len(self.points)} {self.kind} points on {len(self.tracks)} Metal2 tracks (x = {tracks})"
        if self.mirrored is not None:
            text += f", mirrored {len(self.mirrored)} on {len({point.x for point in self.mirrored})}"
        return text


# PIN SHAPES

def touching(first: tuple[str, Rect], second: tuple[str, Rect]) -> bool:
    """Shapes on one layer join along a common edge of positive length, on two layers only where they overlap."""
    (layer, a), (other_layer, b) = first, second
    across = min(a.x1, b.x1) - max(a.x0, b.x0)
    along = min(a.y1, b.y1) - max(a.y0, b.y0)
    if layer != other_layer:
        return across > 0 and along > 0
    return across >= 0 and along >= 0 and (across > 0 or along > 0)


def groups(port: dict[str, list[Rect]]) -> list[list[tuple[str, Rect]]]:
    apart = [(layer, shape) for layer, shapes in port.items() for shape in shapes]
    found = []
    while apart:
        group = [apart.pop(0)]
        position = 0
        while position < len(group):
            joined = [shape for shape in apart if touching(group[position], shape)]
            apart = [shape for shape in apart if shape not in joined]
            group += joined
            position += 1
        found.append(group)
    return found


def check_ports(macro: Macro, pin: Pin) -> None:
    if not pin.ports:
        raise AccessError(f"{macro.name}: pin {pin.name} has no PORT")
    for index, port in enumerate(pin.ports, 1):
        found = groups(port)
        if not found:
            raise AccessError(f"{macro.name}: PORT {index} of pin {pin.name} holds no shape")
        if len(found) > 1:
            (layer, first), (other_layer, second) = found[0][0], found[1][0]
            raise AccessError(
                f"{macro.name}: PORT {index} of pin {pin.name} holds {len(found)} groups of shapes that do not touch "
                f"({layer} {written(first)} and {other_layer} {written(second)})")


@dataclass(frozen=True)
class Outside:
    cell: str
    pin: str
    layer: str
    shape: Rect
    reach: int
    allowed: int = 0
    obstruction: bool = False
    passed = False  # only misses are kept

    def line(self) -> str:
        limit = f", {um(self.allowed)} um allowed there" if self.allowed else ""
        return f"{self.cell} {self.pin}: {self.layer} shape reaches {um(self.reach)} um outside the cell{limit} ({written(self.shape)})"


def reaches(shape: Rect, macro: Macro) -> dict[str, int]:
    """How far a shape reaches past each edge of the cell, negative inside."""
    return {"left": -shape.x0, "bottom": -shape.y0, "right": shape.x1 - macro.width, "top": shape.y1 - macro.height}


def outside(macro: Macro, pin: Pin) -> Outside | None:
    """Shape of the pin that reaches furthest past the cell's SIZE box, beyond what a shared rail may."""
    worst = None
    for layer, shapes in pin.shapes.items():
        # A supply rail that spans the cell and is centred on the bottom or top edge is shared with the
        # abutting row, so shapes of its pin and layer may reach as far past that edge as the rail does.
        allowed = {"left": 0, "bottom": 0, "right": 0, "top": 0}
        rails = [shape for shape in shapes if pin.use in SUPPLY_USES and shape.x0 <= 0 and shape.x1 >= macro.width]
        for rail in rails:
            if rail.y0 + rail.y1 == 0:
                allowed["bottom"] = max(allowed["bottom"], -rail.y0)
            if rail.y0 + rail.y1 == 2 * macro.height:
                allowed["top"] = max(allowed["top"], rail.y1 - macro.height)
        for shape in shapes:
            sides = reaches(shape, macro)
            past = [reach for side, reach in sides.items() if reach > allowed[side]]
            if past and (worst is None or max(past) > worst.reach):
                worst = Outside(macro.name, pin.name, layer, shape, max(past))
    return worst


def obstructions_outside(macro: Macro, technology: Technology, edge_metal1: int) -> list[Outside]:
    """OBS shape of each layer that reaches furthest past the cell's SIZE box, beyond what its layer may."""
    found = []
    for layer, shapes in macro.obstructions.items():
        if layer not in technology.names:
            raise AccessError(f"{macro.name}: OBS layer {layer} is not a layer of the technology LEF")

        # Metal1 of the edge strips straddles the side edges and meets the same strip in every neighbour.
        side = edge_metal1 if layer == "Metal1" else 0
        allowed = {"left": side, "bottom": 0, "right": side, "top": 0}
        worst = None
        for shape in shapes:
            sides = reaches(shape, macro)
            for name, reach in sides.items():
                excess = reach - allowed[name]
                if excess > 0 and (worst is None or excess > worst.reach - worst.allowed):
                    worst = Outside(macro.name, "OBS", layer, shape, reach, allowed[name], obstruction=True)
        if worst:
            found.append(worst)
    return found


def check(config: Path, root: Path, tech: Path, tracks_path: Path,
          edge_metal1: int | None = None) -> tuple[list[Result | Outside], list[str]]:
    listed, lefs = read_configuration(config, root)
    technology = read_technology(tech)
    tracks = read_tracks(tracks_path, technology, ["Metal1", "Metal2"])
    checker = Checker(technology, tracks)
    if edge_metal1 is None:
        try:
            edge_metal1 = round(edge_metal1_half() * 1000)
        except RuleError as error:
            raise AccessError(f"no edge strip width from the row template ({error})") from error
    macros: dict[str, Macro] = {}
    for path in lefs:
        for name, macro in read_cells(path).items():
            if name in macros:
                raise AccessError(f"{name} is defined in more than one LEF ({path})")
            macros[name] = macro
    results, notes = [], []
    for entry in listed:
        if entry.cell not in macros:
            raise AccessError(f"{entry.cell} is listed in {config.name} but no LEF of {', '.join(str(path) for path in lefs)} holds it")
        macro = macros[entry.cell]
        mirror = None
        if not tracks["Metal2"].mirror_safe(macro.width):
            notes.append(f"{macro.name}: width {um(macro.width)} um is not a whole number of Metal2 pitches, so a mirrored placement sees other tracks; both placements are checked")
            mirror = macro.mirrored()
        if not tracks["Metal1"].mirror_safe(macro.height):
            raise AccessError(f"{macro.name}: height {um(macro.height)} um does not put the Metal1 tracks at the same places in a flipped row")
        unlisted = sorted(set(macro.pins) - set(entry.signals) - set(entry.supplies))
        if unlisted:
            raise AccessError(f"{macro.name}: LEF pin {', '.join(unlisted)} is not a port in {entry.source.name}")
        for name in entry.signals + entry.supplies:
            if name not in macro.pins:
                raise AccessError(f"{macro.name}: pin {name} from {entry.source.name} is not in the LEF")
            pin = macro.pins[name]
            supply = name in entry.supplies
            if supply != (pin.use in SUPPLY_USES):
                raise AccessError(f"{macro.name}: pin {name} is USE {pin.use} in the LEF but a {'supply' if supply else 'signal'} in {entry.source.name}")
            check_ports(macro, pin)
            if not supply:
                if "Metal1" not in pin.shapes:
                    raise AccessError(f"{macro.name}: signal pin {name} has no Metal1 shape")
                result = Result(macro.name, name, "Via1", checker.signal_points(macro, pin), NEEDED_POINTS)
                if mirror:
                    result.mirrored = checker.signal_points(mirror, mirror.pins[name])
                results.append(result)
            elif "Metal2" in pin.shapes:
                result = Result(macro.name, name, "Via2", checker.supply_points(macro, pin), 1)
                if mirror:
                    result.mirrored = checker.supply_points(mirror, mirror.pins[name])
                results.append(result)

            # Mirroring in x keeps a shape inside the cell exactly when it was inside, so one placement is enough.
            if found := outside(macro, pin):
                results.append(found)
        results += obstructions_outside(macro, technology, edge_metal1)
    return results, notes


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m meso.access")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--root", type=Path, default=None, help="folder the configuration's paths start from")
    parser.add_argument("--tech", type=Path, default=None)
    parser.add_argument("--tracks", type=Path, default=TRACKS)
    parser.add_argument("--json", type=Path, default=None, help="write the access points found")
    options = parser.parse_args(arguments)
    root = options.root or (ROOT if options.config.resolve() == CONFIG else options.config.parent)
    try:
        results, notes = check(options.config, root, options.tech or kit_tech_lef(), options.tracks)
    except AccessError as error:
        print(f"pin access: ERROR {error}")
        return 2
    for note in notes:
        print(f"note: {note}")
    for result in results:
        print(("MISS " if not result.passed else "") + result.line())
    if options.json:
        found = {}
        for result in results:
            if isinstance(result, Result):
                found.setdefault(result.cell, {})[result.pin] = [[point.x / 1000, point.y / 1000, point.via] for point in result.points]
        options.json.parent.mkdir(parents=True, exist_ok=True)
        options.json.write_text(json.dumps(found, indent=1) + "\n")
    obstructions = [result for result in results if isinstance(result, Outside) and result.obstruction]
    of_pins = [result for result in results if not (isinstance(result, Outside) and result.obstruction)]
    pins = {(result.cell, result.pin) for result in of_pins}
    misses = {(result.cell, result.pin) for result in of_pins if not result.passed}
    cells = len({cell for cell, _ in pins})
    print(f"pin access: {len(pins)} pins in {cells} cells, {len(misses)} missed, {len(obstructions)} OBS layers outside their cells")
    return 1 if misses or obstructions else 0


if __name__ == "__main__":
    sys.exit(main())
