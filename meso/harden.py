import argparse
import heapq
import math
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

import klayout.db as db
import numpy as np

from meso.template import ROOT, RuleError, layer

CONFIG = ROOT / "signoff" / "meso.toml"
RULES = ROOT / "rules" / "hardening.toml"
ORDER = ("HW.a", "HG.a", "HG.b", "HG.c", "HG.d", "HG.e", "HL.a")
CLOSED = "closed"
LABEL_LAYERS = {"Metal1.text": "Metal1", "Metal2.text": "Metal2"}

# HG.b, HG.d and HL.a take their distances at points of the 5 nm grid. HG.b cuts each tap Activ into rectangles
# of at most 1 um on the grid, in which a path runs straight, and lets a path pass from one rectangle to the next
# at every grid point of their shared edge. A path that crosses between two grid points is taken through the
# nearer one, which makes it longer by under 1 nm, never shorter.
SAMPLE = 0.005
PIECE = 1.0

# Points are first taken every eight grid steps. A distance changes no faster than the position, so a coarse
# cell is sampled again on the grid only when its corners plus half its diagonal reach the limit or the
# greatest distance found so far.
COARSE = 8

# Width, space and enclosure are measured out to twice the rule value, so the least one can be printed on a pass.
REACH = 2.0

TOLERANCE = 1e-6     # dbu, for floating-point distances compared with a limit
CHUNK = 2_000_000    # point-target pairs a numpy step holds


class DeckError(Exception):
    pass


# RULE TABLE AND CONFIGURATION

def load_toml(path: Path, what: str) -> dict:
    if not path.is_file():
        raise DeckError(f"{what} not found at {path}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DeckError(f"unreadable {what} {path}: {error}") from error


def read_rules(path: Path) -> dict:
    table = load_toml(path, "rule table")
    unknown = sorted(set(table) - set(ORDER))
    if unknown:
        raise DeckError(f"{path.name}: rule {', '.join(unknown)} is not known to the deck")
    missing = [name for name in ORDER if name not in table]
    if missing:
        raise DeckError(f"{path.name}: rule {', '.join(missing)} is missing")
    rules = {}
    for name in ORDER:
        entry = table[name]
        if not isinstance(entry, dict) or "value" not in entry:
            raise DeckError(f"{path.name}: rule {name} has no value")
        value = entry["value"]
        if name == "HG.c":
            if value != CLOSED:
                raise DeckError(f"{path.name}: rule HG.c must be {CLOSED!r}, not {value!r}")
            rules[name] = value
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DeckError(f"{path.name}: rule {name} needs a positive length, not {value!r}")
        if entry.get("unit") != "um":
            raise DeckError(f"{path.name}: rule {name} is in {entry.get('unit')!r}, not 'um'")
        rules[name] = float(value)
    return rules


def library_files(config: Path, root: Path) -> list[Path]:
    table = load_toml(config, "configuration")
    library = table.get("library")
    if not isinstance(library, dict):
        raise DeckError(f"{config.name} has no [library] table")
    cells, pattern = library.get("cells"), library.get("layout")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise DeckError(f"{config.name}: [library] cells must be a list of cell names")
    if not isinstance(pattern, str) or "{cell}" not in pattern:
        raise DeckError(f"{config.name}: [library] layout must be a path pattern with {{cell}}")
    return [root / pattern.format(cell=cell) for cell in cells]


# NUMBERS

def um(value: float) -> str:
    whole, _, fraction = f"{value + 0.0:.3f}".rstrip("0").partition(".")
    return f"{whole}.{fraction.ljust(2, '0')}"


def at(point, dbu: float) -> str:
    return f"({um(point[0] * dbu)}, {um(point[1] * dbu)}) um"


def ceiling(value: float, dbu: float) -> float:
    """A greatest figure in um, rounded up to the dbu so that it never prints at the limit it exceeds."""
    return math.ceil(value - TOLERANCE) * dbu


def floor(value: float, dbu: float) -> float:
    return math.floor(value + TOLERANCE) * dbu


def plural(count: int, word: str) -> str:
    return f"{count} {word}" + ("" if count == 1 else "s")


# GEOMETRY HELPERS

def boxes_of(polygon, where: str) -> list[tuple[int, int, int, int]]:
    found = []
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        if not piece.is_box():
            raise DeckError(f"{where} is not Manhattan")
        box = piece.bbox()
        found.append((box.left, box.bottom, box.right, box.top))
    return found


def grid(low: int, high: int, step: int) -> np.ndarray:
    """Grid positions from low to high, both ends included."""
    first = -(-low // step) * step
    inner = np.arange(first, high + 1, step, dtype=np.float64)
    return np.unique(np.concatenate(([low], inner, [high])).astype(np.float64))


def box_points(box, step: int) -> np.ndarray:
    xs, ys = grid(int(box[0]), int(box[2]), step), grid(int(box[1]), int(box[3]), step)
    mesh_x, mesh_y = np.meshgrid(xs, ys)
    return np.column_stack((mesh_x.ravel(), mesh_y.ravel()))


def edge_points(polygon, step: int) -> np.ndarray:
    found = []
    for edge in polygon.each_edge():
        length = max(abs(edge.dx()), abs(edge.dy()))
        count = max(1, -(-length // step))
        fractions = np.linspace(0.0, 1.0, count + 1)
        found.append(np.column_stack((edge.p1.x + fractions * edge.dx(), edge.p1.y + fractions * edge.dy())))
    return np.concatenate(found)


def segments(polygon) -> np.ndarray:
    return np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in polygon.each_edge()], dtype=np.float64)


def distance_to_segments(points: np.ndarray, lines: np.ndarray) -> np.ndarray:
    best = np.full(len(points), np.inf)
    step = max(1, CHUNK // max(1, len(lines)))
    ax, ay = lines[:, 0], lines[:, 1]
    dx, dy = lines[:, 2] - ax, lines[:, 3] - ay
    length = np.maximum(dx * dx + dy * dy, 1e-12)
    for start in range(0, len(points), step):
        px = points[start:start + step, 0:1]
        py = points[start:start + step, 1:2]
        t = np.clip(((px - ax) * dx + (py - ay) * dy) / length, 0.0, 1.0)
        gap = np.hypot(px - (ax + t * dx), py - (ay + t * dy))
        best[start:start + step] = gap.min(axis=1)
    return best


def distance_to_boxes(points: np.ndarray, boxes: np.ndarray) -> np.ndarray:
    best = np.full(len(points), np.inf)
    if not len(boxes):
        return best
    step = max(1, CHUNK // len(boxes))
    for start in range(0, len(points), step):
        px = points[start:start + step, 0:1]
        py = points[start:start + step, 1:2]
        gap_x = np.maximum(np.maximum(boxes[:, 0] - px, 0.0), px - boxes[:, 2])
        gap_y = np.maximum(np.maximum(boxes[:, 1] - py, 0.0), py - boxes[:, 3])
        best[start:start + step] = np.hypot(gap_x, gap_y).min(axis=1)
    return best


def distance_through(points: np.ndarray, nodes: np.ndarray, reached: np.ndarray) -> np.ndarray:
    """Least of reached + straight distance to each node, for points that see every node."""
    best = np.full(len(points), np.inf)
    finite = np.isfinite(reached)
    nodes, reached = nodes[finite], reached[finite]
    if not len(nodes):
        return best
    step = max(1, CHUNK // len(nodes))
    for start in range(0, len(points), step):
        chunk = points[start:start + step]
        dx, dy = chunk[:, 0:1] - nodes[:, 0], chunk[:, 1:2] - nodes[:, 1]
        best[start:start + step] = (np.sqrt(dx * dx + dy * dy) + reached).min(axis=1)
    return best


def worst_places(edge_pairs: db.EdgePairs, limit: int) -> list[tuple[float, tuple[float, float]]]:
    """Edge pairs closer than limit, grouped by place, each place with its least distance and centre."""
    close = [pair for pair in edge_pairs.each() if pair.distance() < limit]
    if not close:
        return []
    clusters = db.Region([pair.bbox().enlarged(1, 1) for pair in close]).merged()
    places = []
    for cluster in clusters.each():
        bounds = cluster.bbox()
        members = [pair for pair in close if bounds.contains(pair.bbox().center())]
        worst = min(members, key=lambda pair: pair.distance())
        centre = worst.bbox().center()
        places.append((worst.distance(), (centre.x, centre.y)))
    return sorted(places, key=lambda place: (place[1][1], place[1][0]))


def least_distance(edge_pairs: db.EdgePairs) -> float | None:
    distances = [pair.distance() for pair in edge_pairs.each()]
    return min(distances) if distances else None


def centre(polygon) -> tuple[float, float]:
    box = polygon.bbox()
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def inside_point(polygon) -> db.Point:
    piece = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)[0].bbox()
    return piece.center()


# RING DISTANCE (HG.b)

@dataclass
class RingMap:
    """Geodesic distance from the supply contacts over one tap Activ."""

    pieces: list
    nodes: np.ndarray
    piece_nodes: list
    node_pieces: list
    sources: list
    reached: np.ndarray = None


def ring_map(polygon, contacts: list, piece_length: int, step: int, where: str) -> RingMap:
    pieces = []
    for x0, y0, x1, y1 in boxes_of(polygon, where):
        xs, ys = cuts(x0, x1, piece_length, step), cuts(y0, y1, piece_length, step)
        for column in range(len(xs) - 1):
            for row in range(len(ys) - 1):
                pieces.append((xs[column], ys[row], xs[column + 1], ys[row + 1]))

    # crossings between pieces that share an edge
    vertical, horizontal = defaultdict(lambda: ([], [])), defaultdict(lambda: ([], []))
    for index, (x0, y0, x1, y1) in enumerate(pieces):
        vertical[x1][0].append((y0, y1, index))
        vertical[x0][1].append((y0, y1, index))
        horizontal[y1][0].append((x0, x1, index))
        horizontal[y0][1].append((x0, x1, index))
    nodes, node_pieces = [], []
    piece_nodes = [[] for _ in pieces]
    for lines, upright in ((vertical, True), (horizontal, False)):
        for position, (ends, starts) in lines.items():
            for low, high, first, second in shared_spans(ends, starts):
                for value in grid(low, high, step):
                    node = len(nodes)
                    nodes.append((position, value) if upright else (value, position))
                    node_pieces.append((first, second))
                    piece_nodes[first].append(node)
                    piece_nodes[second].append(node)

    # contact parts inside each piece
    sources = [[] for _ in pieces]
    buckets = defaultdict(list)
    for index, piece in enumerate(pieces):
        for key in bucket_keys(piece, piece_length):
            buckets[key].append(index)
    for contact in contacts:
        for index in {index for key in bucket_keys(contact, piece_length) for index in buckets.get(key, [])}:
            x0, y0, x1, y1 = pieces[index]
            part = (max(x0, contact[0]), max(y0, contact[1]), min(x1, contact[2]), min(y1, contact[3]))
            if part[0] <= part[2] and part[1] <= part[3]:
                sources[index].append(part)
    return RingMap(pieces, np.array(nodes, dtype=np.float64).reshape(-1, 2), [np.array(found, dtype=np.int64) for found in piece_nodes],
                   node_pieces, [np.array(found, dtype=np.float64).reshape(-1, 4) for found in sources])


def cuts(low: int, high: int, length: int, step: int) -> list[int]:
    """Positions that cut low to high into parts of at most length, on the grid where it allows."""
    count = max(1, -(-(high - low) // length))
    inner = [low + round((high - low) * index / count / step) * step for index in range(1, count)]
    return sorted({low, high, *(position for position in inner if low < position < high)})


def shared_spans(ends: list, starts: list):
    """Overlaps of two sorted sets of disjoint intervals on one line."""
    ends, starts = sorted(ends), sorted(starts)
    first = second = 0
    while first < len(ends) and second < len(starts):
        a0, a1, a = ends[first]
        b0, b1, b = starts[second]
        low, high = max(a0, b0), min(a1, b1)
        if high > low:
            yield low, high, a, b
        if a1 < b1:
            first += 1
        else:
            second += 1


def bucket_keys(box, size: int):
    for column in range(box[0] // size, box[2] // size + 1):
        for row in range(box[1] // size, box[3] // size + 1):
            yield column, row


def settle(ring: RingMap, rounds: int) -> None:
    """Distances at the crossings, relaxed piece by piece from the contacts outwards.

    A piece is taken again only for the crossings that improved since, because inside one rectangle a path
    through one of its own crossings is never shorter than the straight one.
    """
    reached = np.full(len(ring.nodes), np.inf)
    changed = [set() for _ in ring.pieces]
    for index, own in enumerate(ring.piece_nodes):
        if len(own) and len(ring.sources[index]):
            direct = distance_to_boxes(ring.nodes[own], ring.sources[index])
            better = direct < reached[own]
            reached[own[better]] = direct[better]
    for node in np.nonzero(np.isfinite(reached))[0]:
        for index in ring.node_pieces[node]:
            changed[index].add(int(node))
    pending = {index: min(reached[list(nodes)]) for index, nodes in enumerate(changed) if nodes}
    queue = [(key, index) for index, key in pending.items()]
    heapq.heapify(queue)
    done = 0
    while queue:
        key, index = heapq.heappop(queue)
        if pending.get(index) != key:
            continue
        del pending[index]
        done += 1
        if done > rounds:
            raise DeckError(f"HG.b distances did not settle within {rounds} piece updates")
        start = np.fromiter(changed[index], dtype=np.int64)
        changed[index].clear()
        own = ring.piece_nodes[index]
        through = distance_through(ring.nodes[own], ring.nodes[start], reached[start])
        better = through < reached[own] - TOLERANCE
        for node, value in zip(own[better], through[better]):
            reached[node] = value
            for other in ring.node_pieces[node]:
                if other == index:
                    continue
                changed[other].add(int(node))
                if value < pending.get(other, math.inf):
                    pending[other] = value
                    heapq.heappush(queue, (value, other))
    ring.reached = reached


def ring_field(ring: RingMap, index: int, points: np.ndarray) -> np.ndarray:
    own = ring.piece_nodes[index]
    return np.minimum(distance_to_boxes(points, ring.sources[index]), distance_through(points, ring.nodes[own], ring.reached[own]))


@dataclass
class Survey:
    greatest: float
    point: np.ndarray
    over: list       # (bounds, greatest, point) of each box with points above the limit


def survey(boxes: list, evaluate, step: int, limit: float) -> Survey:
    """Greatest of a 1-Lipschitz distance over boxes, and where it passes the limit."""
    coarse = COARSE * step
    slack = coarse / math.sqrt(2)
    rough = []
    for index, box in enumerate(boxes):
        xs, ys = grid(box[0], box[2], coarse), grid(box[1], box[3], coarse)
        mesh_x, mesh_y = np.meshgrid(xs, ys)
        points = np.column_stack((mesh_x.ravel(), mesh_y.ravel()))
        values = evaluate(index, points)
        rough.append((xs, ys, values.reshape(len(ys), len(xs)), points, values))
    result = Survey(-math.inf, None, [])
    for _, _, _, points, values in rough:
        worst = int(np.argmax(values))
        if values[worst] > result.greatest:
            result.greatest, result.point = float(values[worst]), points[worst]
    threshold = min(limit, result.greatest) - TOLERANCE

    # fine grid in every coarse cell that could hold the greatest or a point past the limit
    for index, (xs, ys, table, _, _) in enumerate(rough):
        corners = np.maximum.reduce([table[:-1, :-1], table[1:, :-1], table[:-1, 1:], table[1:, 1:]])
        rows, columns = np.nonzero(corners + slack >= threshold)
        if not len(rows):
            continue
        points = np.concatenate([box_points((xs[column], ys[row], xs[column + 1], ys[row + 1]), step) for row, column in zip(rows, columns)])
        values = evaluate(index, points)
        worst = int(np.argmax(values))
        if values[worst] > result.greatest:
            result.greatest, result.point = float(values[worst]), points[worst]
        over = values > limit + TOLERANCE
        if over.any():
            far = points[over]
            bounds = db.Box(int(far[:, 0].min()), int(far[:, 1].min()), int(far[:, 0].max()), int(far[:, 1].max()))
            peak = int(np.argmax(np.where(over, values, -np.inf)))
            result.over.append((bounds.enlarged(step, step), float(values[peak]), points[peak]))
    return result


# LAYOUT

@dataclass
class Tap:
    polygon: db.Polygon
    kind: str                      # ptap1 or ntap1
    contacts: list = field(default_factory=list)   # (box, labels)
    well: int | None = None

    @property
    def labels(self) -> set:
        return set().union(*(labels for _, labels in self.contacts))


@dataclass
class Device:
    polygon: db.Polygon
    kind: str                      # NMOS or PMOS
    hv: bool
    well: int | None = None


@dataclass
class Hole:
    polygon: db.Polygon
    tap: int
    area: int


class Cell:
    def __init__(self, path: Path):
        self.path = path
        layout = db.Layout()
        if not path.is_file():
            raise DeckError(f"{path}: no such GDS file")
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise DeckError(f"{path}: unreadable GDS ({error})") from error
        tops = layout.top_cells()
        if not tops:
            raise DeckError(f"{path}: the GDS holds no cell")
        if len(tops) > 1:
            raise DeckError(f"{path}: the GDS has {len(tops)} top cells ({', '.join(sorted(cell.name for cell in tops))})")
        top = tops[0]
        top.flatten(True)
        self.layout, self.top, self.name, self.dbu = layout, top, top.name, layout.dbu
        self.regions = {}
        for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "NWell", "pSD", "ThickGateOx"):
            self.regions[name] = db.Region(top.begin_shapes_rec(self.index(name))).merged()
        self.notes = []
        self.classify()
        self.connect()

    def index(self, name: str) -> int:
        try:
            number, datatype = layer(name)
        except RuleError as error:
            raise DeckError(str(error)) from error
        return self.layout.layer(number, datatype)

    def length(self, value: float) -> int:
        return round(value / self.dbu)

    def place(self, point) -> str:
        return at(point, self.dbu)

    # devices, taps, wells and rings
    def classify(self) -> None:
        activ, poly, nwell = self.regions["Activ"], self.regions["GatPoly"], self.regions["NWell"]
        psd, oxide = self.regions["pSD"], self.regions["ThickGateOx"]
        self.wells = list(nwell.each())
        mos = activ.overlapping(poly)
        taps = activ.not_overlapping(poly)
        self.crossing = list(mos.overlapping(nwell).not_inside(nwell).each())
        self.devices = []
        for kind, region in (("NMOS", mos.outside(nwell)), ("PMOS", mos.inside(nwell))):
            for polygon in region.each():
                device = Device(polygon, kind, not db.Region(polygon).overlapping(oxide).is_empty())
                if kind == "PMOS":
                    device.well = self.well_of(polygon)
                self.devices.append(device)
        self.taps = []
        ptap = taps.inside(psd).outside(nwell)
        ntap = taps.inside(nwell).outside(psd)
        for kind, region in (("ptap1", ptap), ("ntap1", ntap)):
            for polygon in region.each():
                tap = Tap(polygon, kind)
                if kind == "ntap1":
                    tap.well = self.well_of(polygon)
                self.taps.append(tap)
        for polygon in (taps - ptap - ntap).each():
            self.notes.append(f"Activ at {self.place(centre(polygon))} is neither a MOS nor a ptap1 or ntap1 tap, so no rule judges it")
        self.holes = []
        for index, tap in enumerate(self.taps):
            for hole in range(tap.polygon.holes()):
                shape = db.Polygon(list(tap.polygon.each_point_hole(hole)))
                self.holes.append(Hole(shape, index, shape.area()))

    def well_of(self, polygon) -> int | None:
        region = db.Region(polygon)
        for index, well in enumerate(self.wells):
            if polygon.bbox().inside(well.bbox()) and not region.inside(db.Region(well)).is_empty():
                return index
        return None

    def enclosing(self, polygon, kind: str, well: int | None = None) -> Hole | None:
        """Innermost hole of a ring of the given tap type that holds the polygon."""
        region = db.Region(polygon)
        found = []
        for hole in self.holes:
            tap = self.taps[hole.tap]
            if tap.kind != kind or (kind == "ntap1" and tap.well != well):
                continue
            if polygon.bbox().inside(hole.polygon.bbox()) and not region.inside(db.Region(hole.polygon)).is_empty():
                found.append(hole)
        return min(found, key=lambda hole: hole.area) if found else None

    # supply labels of every tap contact
    def connect(self) -> None:
        flat = db.RecursiveShapeIterator(self.layout, self.top, [])
        netlist = db.LayoutToNetlist(flat)
        conductors = {name: netlist.make_layer(self.index(name), name) for name in ("Cont", "Metal1", "Via1", "Metal2")}
        texts = {name: netlist.make_text_layer(self.index(name), name) for name in LABEL_LAYERS}
        for conductor in conductors.values():
            netlist.connect(conductor)
        for lower, upper in (("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2")):
            netlist.connect(conductors[lower], conductors[upper])
        for text, metal in LABEL_LAYERS.items():
            netlist.connect(conductors[metal], texts[text])
        netlist.extract_netlist()

        labels = defaultdict(set)
        for text, metal in LABEL_LAYERS.items():
            for shape in self.top.shapes(self.index(text)).each():
                if not shape.is_text():
                    continue
                position = shape.text.trans.disp
                net = netlist.probe_net(conductors[metal], db.Point(position.x, position.y))
                if net is not None:
                    labels[net.cluster_id].add(shape.text.string)
        self.labelled_nets = len(labels)

        contacts = self.regions["Cont"]
        for tap in self.taps:
            for polygon in contacts.overlapping(db.Region(tap.polygon)).each():
                net = netlist.probe_net(conductors["Cont"], inside_point(polygon))
                names = frozenset(labels.get(net.cluster_id, ())) if net is not None else frozenset()
                for box in boxes_of(polygon, f"Cont at {self.place(centre(polygon))}"):
                    tap.contacts.append((box, names))

    def preconditions(self) -> list[str]:
        """Reasons this file cannot be judged: a wrong layer map must not pass as a clean cell."""
        problems = []
        if self.regions["Activ"].is_empty():
            problems.append("no Activ, so there is nothing to check")
        if self.devices and not self.wells:
            problems.append(f"{plural(len(self.devices), 'MOS device')} but no NWell")
        if self.devices and not self.holes:
            problems.append(f"{plural(len(self.devices), 'MOS device')} but no closed tap ring")
        if not self.regions["Activ"].is_empty() and not self.labelled_nets:
            problems.append("no label on Metal1.text or Metal2.text sits on a net")
        return problems


# RULES

class Deck:
    def __init__(self, cell: Cell, rules: dict):
        self.cell = cell
        self.rules = rules
        self.violations = []
        self.counts = []

    def limit(self, name: str) -> int:
        return self.cell.length(self.rules[name])

    def flag(self, name: str, text: str) -> None:
        self.violations.append(f"{name} {self.cell.name}: {text}")

    def count(self, name: str, text: str, before: int) -> None:
        found = len(self.violations) - before
        self.counts.append(f"{name} {self.cell.name}: {text}, {plural(found, 'violation')}")

    def run(self) -> None:
        for name, method in zip(ORDER, (self.well_space, self.ring_width, self.ring_distance, self.ring_closure,
                                        self.island_gap, self.ring_enclosure, self.device_distance)):
            method(name)

    def well_space(self, name: str) -> None:
        before = len(self.violations)
        cell, value = self.cell, self.rules[name]
        groups = defaultdict(list)
        for index, well in enumerate(cell.wells):
            taps = [tap for tap in cell.taps if tap.kind == "ntap1" and tap.well == index]
            labels = set().union(*(tap.labels for tap in taps))
            where = f"NWell at {cell.place(centre(well))}"
            if len(labels) == 1:
                groups[labels.pop()].append(well)
            elif not taps:
                self.flag(name, f"{where} has no ntap1, so it has no potential")
            elif not labels:
                self.flag(name, f"{where} has no potential, its ntap1 reaches no labelled net")
            else:
                self.flag(name, f"{where} has no potential, its ntap1 reaches {' and '.join(sorted(labels))}")
        least = None
        pairs = list(combinations(sorted(groups), 2))
        for first, second in pairs:
            found = db.Region(groups[first]).separation_check(db.Region(groups[second]), self.cell.length(REACH * value))
            measured = least_distance(found)
            if measured is not None:
                least = measured if least is None else min(least, measured)
            for distance, point in worst_places(found, self.limit(name)):
                self.flag(name, f"{first} and {second} NWell {um(floor(distance, cell.dbu))} um apart, below {um(value)}, at {cell.place(point)}")
        potentials = ", ".join(f"{label} {len(wells)}" for label, wells in sorted(groups.items()))
        least_text = "none" if not pairs else f"above {um(REACH * value)} um" if least is None else f"{um(floor(least, cell.dbu))} um"
        self.count(name, f"{plural(len(cell.wells), 'well')} ({potentials or 'none with a potential'}), "
                         f"{plural(len(pairs), 'pair')} of different potential, least space {least_text}", before)

    def ring_width(self, name: str) -> None:
        before = len(self.violations)
        cell, value = self.cell, self.rules[name]
        taps = db.Region([tap.polygon for tap in cell.taps])
        found = taps.width_check(cell.length(REACH * value))
        for distance, point in worst_places(found, self.limit(name)):
            self.flag(name, f"ring Activ {um(floor(distance, cell.dbu))} um wide, below {um(value)}, at {cell.place(point)}")
        least = least_distance(found)
        rings = sum(1 for tap in cell.taps if tap.polygon.holes())
        least_text = f"{um(floor(least, cell.dbu))} um" if least is not None else f"above {um(REACH * value)} um"
        self.count(name, f"{plural(len(cell.taps), 'tap')} ({plural(rings, 'ring')}), least width {least_text}", before)

    def ring_distance(self, name: str) -> None:
        before = len(self.violations)
        cell, value = self.cell, self.rules[name]
        limit = self.limit(name)
        step, piece = cell.length(SAMPLE), cell.length(PIECE)
        greatest, used = None, 0
        for tap in cell.taps:
            where = f"{tap.kind} Activ at {cell.place(centre(tap.polygon))}"
            labels = tap.labels
            if not labels:
                self.flag(name, f"{where} has no contact to a labelled net")
                greatest = math.inf
                continue
            if len(labels) > 1:
                self.flag(name, f"{where} joins {' and '.join(sorted(labels))} through its contacts")
                continue
            supply = next(iter(labels))
            contacts = [box for box, names in tap.contacts if supply in names]
            used += len(contacts)
            ring = ring_map(tap.polygon, contacts, piece, step, where)
            settle(ring, 50 * len(ring.pieces) + 100)
            found = survey(ring.pieces, lambda index, points: ring_field(ring, index, points), step, limit)
            greatest = found.greatest if greatest is None else max(greatest, found.greatest)
            for distance, point in merge_places(found.over):
                if math.isinf(distance):
                    self.flag(name, f"{tap.kind} ring point at {cell.place(point)} is not reached from any {supply} contact")
                else:
                    self.flag(name, f"{tap.kind} ring point {um(ceiling(distance, cell.dbu))} um along the Activ from its nearest "
                                    f"{supply} contact, above {um(value)}, at {cell.place(point)}")
        greatest_text = "none" if greatest is None else "unbounded" if math.isinf(greatest) else f"{um(ceiling(greatest, cell.dbu))} um"
        self.count(name, f"{plural(len(cell.taps), 'tap')}, {plural(used, 'supply contact')}, greatest distance {greatest_text}", before)

    def ring_closure(self, name: str) -> None:
        before = len(self.violations)
        cell = self.cell
        for polygon in cell.crossing:
            self.flag(name, f"MOS Activ at {cell.place(centre(polygon))} crosses the NWell edge")
        for device in cell.devices:
            kind = "ptap1" if device.kind == "NMOS" else "ntap1"
            if cell.enclosing(device.polygon, kind, device.well) is None:
                own = " of its own NWell" if device.kind == "PMOS" else ""
                self.flag(name, f"{device.kind} Activ at {cell.place(centre(device.polygon))} is not inside a closed {kind} ring{own}")
        nmos = sum(1 for device in cell.devices if device.kind == "NMOS")
        self.count(name, f"{plural(len(cell.devices) + len(cell.crossing), 'device')} ({nmos} NMOS, {len(cell.devices) - nmos} PMOS, "
                         f"{len(cell.crossing)} across a well edge)", before)

    def island_gap(self, name: str) -> None:
        before = len(self.violations)
        cell, value = self.cell, self.rules[name]
        islands = sorted({device.well for device in cell.devices if device.kind == "PMOS" and device.hv and device.well is not None})
        greatest = None
        for index in islands:
            well = cell.wells[index]
            hole = cell.enclosing(well, "ptap1")
            if hole is None:
                self.flag(name, f"hv island at {cell.place(centre(well))} has no ptap1 ring around it")
                continue
            points = edge_points(well, cell.length(SAMPLE))
            gaps = distance_to_segments(points, segments(hole.polygon))
            worst = int(np.argmax(gaps))
            greatest = gaps[worst] if greatest is None else max(greatest, gaps[worst])
            if gaps[worst] > self.limit(name) + TOLERANCE:
                self.flag(name, f"hv island NWell edge {um(ceiling(gaps[worst], cell.dbu))} um from its ptap1 ring, above {um(value)}, "
                                f"at {cell.place(points[worst])}")
        greatest_text = "none" if greatest is None else f"{um(ceiling(greatest, cell.dbu))} um"
        self.count(name, f"{plural(len(islands), 'hv island')}, greatest gap {greatest_text}", before)

    def ring_enclosure(self, name: str) -> None:
        before = len(self.violations)
        cell, value = self.cell, self.rules[name]
        ntap = db.Region([tap.polygon for tap in cell.taps if tap.kind == "ntap1"])
        thick = ntap.inside(cell.regions["ThickGateOx"])
        judged = ntap - thick
        found = cell.regions["NWell"].enclosing_check(judged, cell.length(REACH * value))
        for distance, point in worst_places(found, self.limit(name)):
            self.flag(name, f"NWell encloses ntap1 by {um(floor(distance, cell.dbu))} um, below {um(value)}, at {cell.place(point)}")
        least = least_distance(found)
        least_text = f"{um(floor(least, cell.dbu))} um" if least is not None else "none" if judged.is_empty() else f"above {um(REACH * value)} um"
        self.count(name, f"{plural(judged.count(), 'ntap1 tap')} outside ThickGateOx ({thick.count()} inside, not judged), "
                         f"least enclosure {least_text}", before)

    def device_distance(self, name: str) -> None:
        before = len(self.violations)
        cell, value = self.cell, self.rules[name]
        greatest = None
        for device in cell.devices:
            kind = "ptap1" if device.kind == "NMOS" else "ntap1"
            hole = cell.enclosing(device.polygon, kind, device.well)
            if hole is None:
                self.flag(name, f"{device.kind} Activ at {cell.place(centre(device.polygon))} has no enclosing {kind} ring to measure to")
                continue
            lines = segments(hole.polygon)
            found = survey(boxes_of(device.polygon, f"{device.kind} Activ"), lambda index, points: distance_to_segments(points, lines),
                           cell.length(SAMPLE), self.limit(name))
            greatest = found.greatest if greatest is None else max(greatest, found.greatest)
            if found.over:
                self.flag(name, f"{device.kind} Activ point {um(ceiling(found.greatest, cell.dbu))} um from its {kind} ring, above {um(value)}, "
                                f"at {cell.place(found.point)}")
        greatest_text = "none" if greatest is None else f"{um(ceiling(greatest, cell.dbu))} um"
        self.count(name, f"{plural(len(cell.devices), 'device')}, greatest distance {greatest_text}", before)


def merge_places(places: list) -> list[tuple[float, tuple[float, float]]]:
    if not places:
        return []
    clusters = db.Region([bounds for bounds, _, _ in places]).merged()
    merged = []
    for cluster in clusters.each():
        bounds = cluster.bbox()
        members = [(distance, point) for box, distance, point in places if bounds.contains(box.center())]
        distance, point = max(members, key=lambda member: member[0])
        merged.append((distance, (float(point[0]), float(point[1]))))
    return sorted(merged, key=lambda place: (place[1][1], place[1][0]))


# DRIVER

def check_file(path: Path, rules: dict) -> tuple[int, int, list[str]]:
    """Exit code, violation count and printed lines of one GDS file."""
    try:
        cell = Cell(path)
    except DeckError as error:
        return 2, 0, [f"ERROR {error}", f"{path}: not checked"]
    except Exception as error:
        return 2, 0, [f"ERROR {path}: the deck failed reading it ({type(error).__name__}: {error})", f"{path}: not checked"]
    lines = [f"note {cell.name}: {note}" for note in cell.notes]
    problems = cell.preconditions()
    if problems:
        lines += [f"ERROR {cell.name}: {problem}" for problem in problems]
        return 2, 0, lines + [f"{cell.name}: not checked, no rule run ({path})"]
    deck = Deck(cell, rules)
    try:
        deck.run()
    except Exception as error:
        reason = str(error) if isinstance(error, (DeckError, RuleError)) else f"the deck failed ({type(error).__name__}: {error})"
        lines += deck.violations + deck.counts + [f"ERROR {cell.name}: {reason}"]
        return 2, len(deck.violations), lines + [f"{cell.name}: not checked, {len(deck.counts)} of {len(ORDER)} rules run ({path})"]
    lines += deck.violations + deck.counts
    found = len(deck.violations)
    if found:
        return 1, found, lines + [f"{cell.name}: {plural(found, 'violation')}, {len(ORDER)} rules run ({path})"]
    return 0, 0, lines + [f"{cell.name}: clean, {len(ORDER)} rules run ({path})"]


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m meso.harden")
    parser.add_argument("gds", nargs="*", type=Path, help="GDS files, by default every cell of [library] in the configuration")
    parser.add_argument("--rules", type=Path, default=RULES)
    parser.add_argument("--config", type=Path, default=CONFIG)
    options = parser.parse_args(arguments)
    root = ROOT if options.config.resolve() == CONFIG else options.config.parent
    try:
        rules = read_rules(options.rules)
        files = options.gds or library_files(options.config, root)
    except DeckError as error:
        print(f"harden: ERROR {error}")
        return 2
    worst, violations, unchecked = 0, 0, 0
    for path in files:
        code, found, lines = check_file(path, rules)
        for line in lines:
            print(line)
        worst = max(worst, code)
        violations += found
        unchecked += code == 2
    print(f"harden: {plural(len(files), 'file')}, {plural(violations, 'violation')}, {unchecked} not checked")
    return worst


if __name__ == "__main__":
    sys.exit(main())
