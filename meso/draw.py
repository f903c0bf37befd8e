from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from meso.device import BuildError, Device
from meso.template import (DBU, PIN_ARM_TRACKS, RAIL_WIDTH, ROW_HEIGHT, SITE_WIDTH, layer, nm, profile, rule, snap, snap_up,
                           track)

DEVICE_LAYERS_DROPPED = ("NWell", "pSD", "nSD", "ThickGateOx")


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self) -> float:
        return round(self.x1 - self.x0, 3)

    @property
    def height(self) -> float:
        return round(self.y1 - self.y0, 3)

    @property
    def xc(self) -> float:
        return round((self.x0 + self.x1) / 2, 4)

    @property
    def yc(self) -> float:
        return round((self.y0 + self.y1) / 2, 4)

    def grown(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(round(self.x0 - dx, 3), round(self.y0 - dy, 3), round(self.x1 + dx, 3), round(self.y1 + dy, 3))

    @staticmethod
    def of(box: db.Box) -> "Box":
        return Box(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)

    def db(self) -> db.Box:
        return db.Box(nm(round(self.x0, 3)), nm(round(self.y0, 3)), nm(round(self.x1, 3)), nm(round(self.y1, 3)))


@dataclass
class Placed:
    """A device as placed: its Activ, S/D columns left to right, gates and gate contact metal."""

    device: Device
    activ: Box
    columns: list[Box] = field(default_factory=list)
    gates: list[Box] = field(default_factory=list)
    gate_metal: list[Box] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.device.name

    def finger(self, gate: Box) -> "Placed":
        """A view of one finger, for a gate bar of its own."""
        return Placed(self.device, self.activ, [], [gate], [])


class Cell:
    def __init__(self, name: str, width: float, height: float = ROW_HEIGHT):
        self.name = name
        self.width = width
        self.height = height
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.pins: dict[str, list[tuple[str, Box]]] = {}

    def index(self, name: str) -> int:
        number, datatype = layer(name)
        return self.layout.layer(number, datatype)

    def box(self, layer_name: str, x0: float, y0: float, x1: float, y1: float) -> Box:
        shape = Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if shape.width <= 0 or shape.height <= 0:
            raise BuildError(f"{self.name}: empty {layer_name} box {shape}")
        self.top.shapes(self.index(layer_name)).insert(shape.db())
        return shape

    def add(self, layer_name: str, shape: Box) -> Box:
        return self.box(layer_name, shape.x0, shape.y0, shape.x1, shape.y1)

    def region(self, layer_name: str) -> db.Region:
        return db.Region(self.top.begin_shapes_rec(self.index(layer_name))).merged()

    def text(self, layer_name: str, string: str, x: float, y: float) -> None:
        self.top.shapes(self.index(layer_name)).insert(db.Text(string, db.Trans(nm(snap(x)), nm(snap(y)))))

    # DEVICES

    def place(self, device: Device, gds: Path, x: float, y: float) -> Placed:
        """Place a generated device with the lower left corner of its Activ at (x, y)."""
        source = db.Layout()
        source.read(str(gds))
        top = source.top_cell()
        top.flatten(True)
        activ_index = source.find_layer(*layer("Activ"))
        if activ_index is None:
            raise BuildError(f"{self.name}: device {device.name} has no Activ in {gds.name}")
        activ = db.Region(top.shapes(activ_index)).merged()
        if activ.count() != 1:
            raise BuildError(f"{self.name}: device {device.name} has {activ.count()} Activ shapes")
        origin = activ.bbox()
        shift = db.Trans(nm(x) - origin.left, nm(y) - origin.bottom)
        dropped = {layer(name) for name in DEVICE_LAYERS_DROPPED}
        for index in source.layer_indexes():
            info = source.get_info(index)
            if (info.layer, info.datatype) in dropped:
                continue
            target = self.layout.layer(info.layer, info.datatype)
            for shape in top.shapes(index).each():
                if shape.is_text():
                    continue
                self.top.shapes(target).insert(shape.polygon.transformed(shift))
        placed = Placed(device, Box.of(origin.transformed(shift)))
        metal = db.Region(top.shapes(source.find_layer(*layer("Metal1")))).merged().transformed(shift)
        poly = db.Region(top.shapes(source.find_layer(*layer("GatPoly")))).merged().transformed(shift)
        activ_box = placed.activ.db()
        for piece in sorted(metal.each(), key=lambda polygon: polygon.bbox().left):
            bounds = piece.bbox()
            if bounds.bottom < activ_box.top and bounds.top > activ_box.bottom:
                placed.columns.append(Box.of(bounds))
            else:
                placed.gate_metal.append(Box.of(bounds))
        gates = poly & db.Region(activ_box)
        placed.gates = sorted((Box.of(piece.bbox()) for piece in gates.each()), key=lambda gate: gate.x0)
        if len(placed.columns) != device.nf + 1 or len(placed.gates) != device.nf:
            raise BuildError(f"{self.name}: device {device.name} has {len(placed.columns)} S/D columns and {len(placed.gates)} gates")
        return placed

    def gate_bar(self, placed: Placed, side: str, contact_x: float | None = None) -> Box:
        """Join the gates of a device by a poly bar beside its Activ and contact it once.

        Returns the contact's Metal1 cover. The bar sits Gat.d off the Activ, so the contact keeps Cnt.e.
        """
        activ = placed.activ
        size, enclosure = rule("Cnt.a"), rule("Cnt.d")
        height = size + 2 * enclosure
        if side == "top":
            low = round(activ.y1 + rule("Gat.d"), 3)
        else:
            low = round(activ.y0 - rule("Gat.d") - height, 3)
        left = min(gate.x0 for gate in placed.gates)
        right = max(gate.x1 for gate in placed.gates)
        x = placed.gates[0].xc if contact_x is None else contact_x
        left = min(left, round(x - size / 2 - enclosure, 3))
        right = max(right, round(x + size / 2 + enclosure, 3))
        self.box("GatPoly", left, low, right, round(low + height, 3))
        for gate in placed.gates:
            if side == "top":
                self.box("GatPoly", gate.x0, activ.y1, gate.x1, low)
            else:
                self.box("GatPoly", gate.x0, round(low + height, 3), gate.x1, activ.y0)
        centre = round(low + height / 2, 3)
        self.contact(x, centre, endcap="x")
        half = size / 2 + rule("M1.c1")
        return Box(round(x - half, 3), round(centre - size / 2, 3), round(x + half, 3), round(centre + size / 2, 3))

    def gate_pad(self, placed: Placed, bar: str, side: str, offset: float | None = None) -> Box:
        """Join the gates of a device by a poly bar beside its Activ and contact it on a pad past its left or right end.

        Returns the contact's Metal1 cover, drawn upright for a vertical strap. With no contact above or below the
        Activ, the finger may be as long as the implant rules allow. A contact nearer the Activ than pad_offset()
        moves away from it along the bar's side by pad_lift(offset), so its Metal1 clears the end column's corner.
        """
        activ = placed.activ
        size, enclosure = rule("Cnt.a"), rule("Cnt.d")
        pad = size + 2 * enclosure
        offset = pad_offset() if offset is None else offset
        if bar == "top":
            low = round(activ.y1 + rule("Gat.d"), 3)
            high = round(low + rule("Gat.a"), 3)
            pad_high = max(high, round(activ.y1 + pad_reach(offset), 3))
            pad_low = round(pad_high - pad, 3)
        else:
            high = round(activ.y0 - rule("Gat.d"), 3)
            low = round(high - rule("Gat.a"), 3)
            pad_low = min(low, round(activ.y0 - pad_reach(offset), 3))
            pad_high = round(pad_low + pad, 3)
        x = round(activ.x0 - offset if side == "left" else activ.x1 + offset, 3)
        left = min(min(gate.x0 for gate in placed.gates), round(x - pad / 2, 3))
        right = max(max(gate.x1 for gate in placed.gates), round(x + pad / 2, 3))
        self.box("GatPoly", left, low, right, high)
        self.box("GatPoly", round(x - pad / 2, 3), pad_low, round(x + pad / 2, 3), pad_high)
        for gate in placed.gates:
            if bar == "top":
                self.box("GatPoly", gate.x0, activ.y1, gate.x1, low)
            else:
                self.box("GatPoly", gate.x0, high, gate.x1, activ.y0)
        centre = round((pad_low + pad_high) / 2, 3)
        self.contact(x, centre, endcap="y")
        cover = size / 2 + rule("M1.c1")
        return Box(round(x - size / 2, 3), round(centre - cover, 3), round(x + size / 2, 3), round(centre + cover, 3))

    def gate_riser(self, gate: Box, level: float, contact_x: float | None = None) -> Box:
        """Run one gate finger up in poly from its Activ to a contact centred at level, for a diode or a jumper.

        Returns the contact's Metal1 cover.
        """
        size, enclosure = rule("Cnt.a"), rule("Cnt.d")
        x = gate.xc if contact_x is None else contact_x
        half = size / 2 + enclosure
        self.box("GatPoly", gate.x0, gate.y1, gate.x1, round(level + half, 3))
        self.box("GatPoly", round(min(gate.x0, x - half), 3), round(level - half, 3), round(max(gate.x1, x + half), 3),
                 round(level + half, 3))
        self.contact(x, level, endcap="x")
        cover = size / 2 + rule("M1.c1")
        return Box(round(x - cover, 3), round(level - size / 2, 3), round(x + cover, 3), round(level + size / 2, 3))

    # CONTACTS AND VIAS

    def contacts(self, area: Box) -> list[Box]:
        """Fill an area with a centred row or column of contacts at the kit's pitch."""
        size, space = rule("Cnt.a"), rule("Cnt.b")
        found = []
        columns = max(1, int((area.width - size) // (size + space)) + 1)
        rows = max(1, int((area.height - size) // (size + space)) + 1)
        x0 = area.xc - ((columns - 1) * (size + space) + size) / 2
        y0 = area.yc - ((rows - 1) * (size + space) + size) / 2
        for column in range(columns):
            for row in range(rows):
                x = round(x0 + column * (size + space), 3)
                y = round(y0 + row * (size + space), 3)
                found.append(self.box("Cont", x, y, x + size, y + size))
        left = min(box.x0 for box in found)
        bottom = min(box.y0 for box in found)
        right = max(box.x1 for box in found)
        top = max(box.y1 for box in found)
        endcap = rule("M1.c1")
        if right - left >= top - bottom:
            self.box("Metal1", left - endcap, bottom, right + endcap, top)
        else:
            self.box("Metal1", left, bottom - endcap, right, top + endcap)
        return found

    def contact(self, x: float, y: float, endcap: str = "x") -> Box:
        """One contact centred at (x, y) with its Metal1 cover."""
        half, cap = rule("Cnt.a") / 2, rule("M1.c1")
        cut = self.box("Cont", x - half, y - half, x + half, y + half)
        if endcap == "x":
            self.box("Metal1", x - half - cap, y - half, x + half + cap, y + half)
        else:
            self.box("Metal1", x - half, y - half - cap, x + half, y + half + cap)
        return cut

    def via1(self, x: float, y: float) -> Box:
        half = rule("V1.a") / 2
        cut = self.box("Via1", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - half - rule("V1.c1"), y - half - rule("V1.c"), x + half + rule("V1.c1"), y + half + rule("V1.c"))
        self.box("Metal2", x - half - rule("M2.c"), y - half - rule("M2.c1"), x + half + rule("M2.c"), y + half + rule("M2.c1"))
        return cut

    # LABELS AND PINS

    def pin(self, net: str, layer_name: str, shape: Box) -> Box:
        self.add(layer_name, shape)
        self.add(f"{layer_name}.pin", shape)
        self.text(f"{layer_name}.text", net, shape.xc, shape.yc)
        self.pins.setdefault(net, []).append((layer_name, shape))
        return shape

    def boundary(self) -> None:
        self.box("prBoundary.boundary", 0, 0, self.width, self.height)

    def save(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)


# DEVICE ROWS

def activ_length(device: Device) -> float:
    """Activ length of a device along its row, contacts at both ends and between fingers."""
    end = rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")
    between = 2 * rule("Cnt.f") + rule("Cnt.a")
    return round(2 * end + device.nf * device.l + (device.nf - 1) * between, 3)


def column_pitch(device: Device) -> float:
    return round(device.l + 2 * rule("Cnt.f") + rule("Cnt.a"), 3)


def landing() -> float:
    """Half width of a Via1 landing in Metal1, along the track."""
    return round(rule("V1.a") / 2 + rule("V1.c1"), 3)


def gate_pad_width() -> float:
    return rule("Cnt.a") + 2 * rule("Cnt.d")


# ROW FRAME

def edge_contact_height() -> float:
    """Centre of an edge-strip contact, one contact space above the rail contacts of any row across the rail."""
    return round(rule("Cnt.a") + rule("Cnt.b"), 3)


def ring_tie_heights() -> tuple[float, float]:
    """Centres of the edge-strip contacts beside the inner ptap1 and ntap1 strips.

    They keep HG.b on the inner strips, which carry no contacts of their own. Their Metal1 runs down the
    cell edge, so it must clear a pin arm on Metal1 track 5 (below it) or 6 (above it) that reaches the edge.
    """
    reach = rule("M1.b") + rule("M1.c1") + rule("Cnt.a") / 2 + pad_height() / 2
    return round(track("Metal1", PIN_ARM_TRACKS[0]) - reach, 3), round(track("Metal1", PIN_ARM_TRACKS[1]) + reach, 3)


def ptap(cell: Cell, strip: Box) -> None:
    cell.add("Activ", strip)
    cell.add("pSD", strip.grown(rule("pSD.c1")))
    cell.add("Substrate", strip)


def ntap(cell: Cell, strip: Box) -> None:
    cell.add("Activ", strip)


def edge_contact(cell: Cell, x: float, rail: float, inward: float) -> None:
    """A contact on an edge strip at height inward, its Metal1 run to the rail at height rail."""
    cut = cell.contact(x, inward, endcap="y")
    cell.box("Metal1", cut.x0, min(rail, inward), cut.x1, max(rail, inward))


def lv_nmos_low() -> float:
    """Lowest lv NMOS Activ in a row: pSD.j from the rail ptap1 strip's implant."""
    return profile().half_tap + rule("pSD.c1") + rule("pSD.j")


def lv_pmos_low() -> float:
    """Lowest lv PMOS Activ in a row, with a gate contact between it and the inner ntap1 strip."""
    return snap_up(profile().ntap_inner_top + rule("Gat.d") + rule("Cnt.d") + rule("Cnt.a") + rule("Cnt.e"))


def pad_offset() -> float:
    """Distance from an Activ end to the centre of a gate contact beside it.

    Cnt.e to the Activ, and M1.b from the contact's Metal1 to the end column's, which covers its contacts by
    M1.c1 on every side.
    """
    size = rule("Cnt.a")
    return round(max(rule("Cnt.e") + size / 2, rule("M1.b") + rule("M1.c1") - rule("Cnt.c") + size / 2), 3)


def pad_lift(offset: float) -> float:
    """How far a gate contact at offset from an Activ end sits past the Activ's edge along the bar, centre to edge.

    Nearer than pad_offset(), the contact's Metal1 keeps M1.b to the end column's Metal1 corner diagonally. The
    generated devices cover each column's contacts by M1.c1 across the finger and stop its Metal1 Cnt.c inside the
    Activ along it.
    """
    size = rule("Cnt.a")
    if offset < rule("Cnt.e") + size / 2 - 1e-6:
        raise BuildError(f"a gate contact {offset} um from the Activ breaks Cnt.e")
    centre = rule("Gat.d") + rule("Gat.a") - size / 2 - rule("Cnt.d")
    across = round(offset - size / 2 + rule("Cnt.c") - rule("M1.c1"), 3)
    if across >= rule("M1.b"):
        return round(centre, 3)
    upright = size / 2 + rule("M1.c1")
    clear = snap_up((rule("M1.b") ** 2 - across ** 2) ** 0.5 - rule("Cnt.c") + upright)
    return round(max(centre, clear), 3)


def pad_reach(offset: float) -> float:
    """Far edge of a gate pad from the Activ edge."""
    return round(pad_lift(offset) + rule("Cnt.a") / 2 + rule("Cnt.d"), 3)


def lv_nmos_high() -> float:
    """Highest lv NMOS Activ in a row with its gate contact beside it: pSD.j below the inner ptap1 strip's implant."""
    return round(profile().ptap_inner - rule("pSD.c1") - rule("pSD.j"), 3)


def lv_pmos_beside_low() -> float:
    """Lowest lv PMOS Activ with its gate contact beside it: pSD.i and pSD.d1 above the inner ntap1 strip."""
    return snap_up(profile().ntap_inner_top + rule("pSD.d1") + rule("pSD.i"))


def lv_pmos_high() -> float:
    """Highest lv PMOS Activ in a row: pSD.i and pSD.d1 below the rail ntap1 strip."""
    return round(ROW_HEIGHT - profile().half_tap - rule("pSD.d1") - rule("pSD.i"), 3)


def row(cell: Cell, y: float, flipped: bool, left: float, right: float, nwell: bool = True, ptap_inner: bool = True,
        ntap_inner: bool = True, rails: bool = True) -> None:
    """Rails, ptap1 and ntap1 rings and the lv NWell band of one row between x = left and x = right.

    A row that is not flipped has VSS at y and VDD at y + ROW_HEIGHT; a flipped row has VDD at y.
    """
    shape = profile()
    half = shape.half_tap

    def at(offset: float) -> float:
        return round(y + offset if not flipped else y + ROW_HEIGHT - offset, 3)

    def span(low: float, high: float) -> tuple[float, float]:
        first, second = at(low), at(high)
        return min(first, second), max(first, second)

    # rails
    rail = RAIL_WIDTH
    for offset, net in ((0.0, "VSS"), (ROW_HEIGHT, "VDD")):
        low, high = span(offset - rail / 2, offset + rail / 2)
        if rails:
            cell.pin(net, "Metal1", Box(left, low, right, high))

    # ptap1 ring
    ptap_strips = []
    low, high = span(-half, half)
    ptap_strips.append(Box(left - half, low, right + half, high))
    top = shape.ptap_inner_top
    for x in (left, right):
        low, high = span(-half, top)
        ptap_strips.append(Box(x - half, low, x + half, high))
    if ptap_inner:
        low, high = span(shape.ptap_inner, top)
        ptap_strips.append(Box(left - half, low, right + half, high))
    for strip in ptap_strips:
        ptap(cell, strip)
    cell.text("TEXT", "sub!", left, at(0))

    # ntap1 ring
    ntap_strips = []
    low, high = span(ROW_HEIGHT - half, ROW_HEIGHT + half)
    ntap_strips.append(Box(left - half, low, right + half, high))
    for x in (left, right):
        low, high = span(shape.ntap_inner, ROW_HEIGHT + half)
        ntap_strips.append(Box(x - half, low, x + half, high))
    if ntap_inner:
        low, high = span(shape.ntap_inner, shape.ntap_inner_top)
        ntap_strips.append(Box(left - half, low, right + half, high))
    for strip in ntap_strips:
        ntap(cell, strip)
    if nwell:
        low, high = span(shape.nwell_bottom, ROW_HEIGHT + shape.nwell_beyond)
        cell.box("NWell", left - shape.nwell_beyond, low, right + shape.nwell_beyond, high)
        cell.text("TEXT", "well", left, at(ROW_HEIGHT))

    # rail and edge contacts
    lift = edge_contact_height()
    for offset in (0.0, ROW_HEIGHT):
        rail_contacts(cell, at(offset), left, right)
        inward = lift if offset == 0.0 else ROW_HEIGHT - lift
        for x in (left, right):
            edge_contact(cell, x, at(offset), at(inward))

    # ring ties beside the inner strips
    ptap_tie, ntap_tie = ring_tie_heights()
    for x in (left, right):
        if ptap_inner:
            edge_contact(cell, x, at(0.0), at(ptap_tie))
        if ntap_inner:
            edge_contact(cell, x, at(ROW_HEIGHT), at(ntap_tie))


# SHIFTER HELPERS

def via(cell: Cell, x: float, y: float, reach: float = 0.0) -> None:
    """Via1 at (x, y); reach widens its Metal1 landing to the left (negative) or right to keep M1.d."""
    cell.via1(x, y)
    if reach:
        half = rule("V1.a") / 2 + rule("V1.c1")
        low = round(y - rule("V1.a") / 2 - rule("V1.c"), 3)
        high = round(y + rule("V1.a") / 2 + rule("V1.c"), 3)
        cell.box("Metal1", round(x - half + min(reach, 0), 3), low, round(x + half + max(reach, 0), 3), high)


def pad_height() -> float:
    return rule("V1.a") + 2 * rule("V1.c")


def wire(cell: Cell, layer_name: str, x0: float, y0: float, x1: float, y1: float) -> Box:
    """A straight wire between two centre points, Metal1 or Metal2 at its minimum width."""
    half = (rule("M1.a") if layer_name == "Metal1" else rule("M2.a")) / 2
    shape = Box(round(min(x0, x1) - half, 3), round(min(y0, y1) - half, 3), round(max(x0, x1) + half, 3),
                round(max(y0, y1) + half, 3))
    return cell.add(layer_name, shape)


def edge_band(cell: Cell, x: float, height: float) -> None:
    """Edge profile of a double-height cell at x: ptap1 below and above, ntap1 in the lv NWell band."""
    shape = profile()
    half = shape.half_tap
    ptap(cell, Box(x - half, -half, x + half, shape.ptap_inner_top))
    ptap(cell, Box(x - half, height - shape.ptap_inner_top, x + half, height + half))
    ntap(cell, Box(x - half, shape.ntap_inner, x + half, height - shape.ntap_inner))
    cell.box("NWell", x - shape.nwell_beyond, shape.nwell_bottom, x + shape.nwell_beyond, height - shape.nwell_bottom)
    cell.text("TEXT", "well", x, ROW_HEIGHT)
    lift = edge_contact_height()
    ptap_tie, ntap_tie = ring_tie_heights()
    for rail, inward in ((0.0, lift), (ROW_HEIGHT, ROW_HEIGHT - lift), (ROW_HEIGHT, ROW_HEIGHT + lift),
                         (height, height - lift), (0.0, ptap_tie), (ROW_HEIGHT, ntap_tie),
                         (ROW_HEIGHT, height - ntap_tie), (height, height - ptap_tie)):
        edge_contact(cell, x, rail, inward)


def rail_contacts(cell: Cell, y: float, left: float, right: float) -> None:
    steps = round((right - left) / SITE_WIDTH)
    for step in range(1, steps):
        cell.contact(round(left + step * SITE_WIDTH, 3), y)


def tie_strip(cell: Cell, centre: float, y0: float, y1: float) -> None:
    """Contacts up a vertical strip centred at x = centre, in a Metal1 strap that ends at y0 and y1."""
    size, space = rule("Cnt.a"), rule("Cnt.b")
    count = int((y1 - y0 - size) // (size + space)) + 1
    for index in range(count):
        y = round(y0 + size / 2 + index * (size + space), 3)
        cell.box("Cont", centre - size / 2, y - size / 2, centre + size / 2, y + size / 2)
    cell.box("Metal1", centre - size / 2, y0 - rule("M1.c1"), centre + size / 2, y1 + rule("M1.c1"))
