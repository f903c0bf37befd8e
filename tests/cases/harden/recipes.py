from dataclasses import dataclass, field

TAP = 0.36
CONTACT = 0.16
PITCH = 0.8          # greatest contact spacing along a strip
INSET = 0.2          # first and last contact centre from a strip end
GATE = 0.13
GATE_OUT = 0.18      # poly beyond the Activ
IMPLANT = 0.1        # pSD around a PMOS Activ
TAP_IMPLANT = 0.03   # pSD around a ptap1 strip
OXIDE = 0.27         # ThickGateOx inside an hv island's ntap1 ring
ENCLOSURE = 0.40
SPACE = 0.32         # ptap1 ring to NWell


@dataclass
class Sketch:
    name: str
    shapes: list = field(default_factory=list)     # (layer, (x0, y0, x1, y1)) in um
    labels: list = field(default_factory=list)     # (layer, text, x, y)
    moved: dict = field(default_factory=dict)      # layer drawn on another (layer, datatype)

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))))

    def polygon(self, layer, points):
        self.shapes.append((layer, tuple((round(x, 4), round(y, 4)) for x, y in points)))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, round(x, 4), round(y, 4)))


# PARTS

def contacts(sketch, x0, y0, x1, y1):
    """Contacts on the centre line of a strip, at both ends and at most PITCH apart, under a Metal1 cover."""
    along_x = x1 - x0 >= y1 - y0
    low, high = (x0, x1) if along_x else (y0, y1)
    middle = (y0 + y1) / 2 if along_x else (x0 + x1) / 2
    first, last = low + INSET, high - INSET
    count = max(1, -int(-(last - first) // PITCH)) if last > first else 0
    places = [first + (last - first) * index / count for index in range(count + 1)] if count else [(low + high) / 2]
    half = CONTACT / 2
    for place in places:
        x, y = (place, middle) if along_x else (middle, place)
        sketch.box("Cont", x - half, y - half, x + half, y + half)
    sketch.box("Metal1", x0, y0, x1, y1)


def strip(sketch, kind, x0, y0, x1, y1, contacted=True):
    sketch.box("Activ", x0, y0, x1, y1)
    if kind == "ptap1":
        sketch.box("pSD", x0 - TAP_IMPLANT, y0 - TAP_IMPLANT, x1 + TAP_IMPLANT, y1 + TAP_IMPLANT)
    if contacted:
        contacts(sketch, x0, y0, x1, y1)


def ring(sketch, kind, x0, y0, x1, y1, net, left=TAP, bottom=TAP, right=TAP, top=TAP, contacted="all", gap=(0.0, 0.0)):
    """A ring of four strips with the net label on its lower left corner; contacted is all, bottom or none.

    gap (bottom, top) opens the bottom or top strip at its middle by that much.
    """
    middle = (x0 + x1) / 2
    for low, high, opening, used in ((y0, y0 + bottom, gap[0], contacted in ("all", "bottom")), (y1 - top, y1, gap[1], contacted == "all")):
        if opening:
            strip(sketch, kind, x0, low, middle - opening / 2, high, used)
            strip(sketch, kind, middle + opening / 2, low, x1, high, used)
        else:
            strip(sketch, kind, x0, low, x1, high, used)
    strip(sketch, kind, x0, y0, x0 + left, y1, contacted == "all")
    strip(sketch, kind, x1 - right, y0, x1, y1, contacted == "all")
    if contacted == "none":
        sketch.box("Metal1", x0, y0, x1, y0 + bottom)
    sketch.label("Metal1.text", net, x0 + left / 2, y0 + bottom / 2)


def mos(sketch, kind, x0, y0, x1, y1):
    sketch.box("Activ", x0, y0, x1, y1)
    middle = (x0 + x1) / 2
    sketch.box("GatPoly", middle - GATE / 2, y0 - GATE_OUT, middle + GATE / 2, y1 + GATE_OUT)
    if kind == "PMOS":
        sketch.box("pSD", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)


def tie_well(sketch, x0, y0, net, size=1.5):
    """An NWell holding only an ntap1 ring, its lower left NWell corner at (x0, y0)."""
    sketch.box("NWell", x0, y0, x0 + size + 2 * ENCLOSURE, y0 + size + 2 * ENCLOSURE)
    ring(sketch, "ntap1", x0 + ENCLOSURE, y0 + ENCLOSURE, x0 + ENCLOSURE + size, y0 + ENCLOSURE + size, net)


# ONE-ROW FRAME

def frame(name="FRAME_X1", width=3.0, ptap_height=2.2, enclosure=(ENCLOSURE,) * 4, ptap_widths=(TAP,) * 4,
          ptap_contacts="all", ntap_contacts="all", ptap_gap=0.0, ntap_gap=0.0, labelled=True):
    """A one-row cell: NMOS in a ptap1 ring below, PMOS in an ntap1 ring inside the NWell above.

    enclosure and ptap_widths are (left, bottom, right, top); a gap opens the top strip of the ptap1 ring or
    the bottom strip of the ntap1 ring at the middle of the cell.
    """
    sketch = Sketch(name)
    left, bottom, right, top = ptap_widths
    ring(sketch, "ptap1", 0, 0, width, ptap_height, "VSS", left, bottom, right, top, ptap_contacts, gap=(0.0, ptap_gap))
    mos(sketch, "NMOS", 1.0, 0.7, 2.0, 1.5)

    ntap_low = ptap_height + SPACE + ENCLOSURE
    ntap_high = ntap_low + 2.12
    ring(sketch, "ntap1", 0, ntap_low, width, ntap_high, "VDD", contacted=ntap_contacts, gap=(ntap_gap, 0.0))
    e_left, e_bottom, e_right, e_top = enclosure
    sketch.box("NWell", -e_left, ntap_low - e_bottom, width + e_right, ntap_high + e_top)
    mos(sketch, "PMOS", 1.0, ntap_low + 0.68, 2.0, ntap_low + 1.44)
    if not labelled:
        sketch.labels = []
    return sketch


def shorted(name, width=3.0):
    """The frame with one more contact on the top strip of its ntap1 ring, under a Metal1 pad labelled VDDH."""
    sketch = frame(name, width, ntap_contacts="bottom")
    y = 2.2 + SPACE + ENCLOSURE + 2.12 - TAP / 2
    half = CONTACT / 2
    sketch.box("Cont", width / 2 - half, y - half, width / 2 + half, y + half)
    sketch.box("Metal1", width / 2 - 0.2, y - half, width / 2 + 0.2, y + half)
    sketch.label("Metal1.text", "VDDH", width / 2, y)
    return sketch


def chamfered(name, width=3.0):
    """The frame with a 45 degree ptap1 corner added to the outside of its ring."""
    sketch = frame(name, width)
    sketch.polygon("Activ", [(width, 0.0), (width + 0.5, 0.0), (width, 0.5)])
    sketch.polygon("pSD", [(width, -0.03), (width + 0.57, -0.03), (width, 0.54)])
    return sketch


def elbow(name):
    """An L of ptap1 with one contact bar across the end of its foot; its far corner lies round the bend."""
    sketch = Sketch(name)
    strip(sketch, "ptap1", 0, 0, 3.0, TAP, contacted=False)
    strip(sketch, "ptap1", 3.0 - TAP, 0, 3.0, 2.5, contacted=False)
    sketch.box("Cont", 0, 0, CONTACT, TAP)
    sketch.box("Metal1", 0, 0, CONTACT, TAP)
    sketch.label("Metal1.text", "VSS", CONTACT / 2, TAP / 2)
    return sketch


def spur(sketch, x0, reach, y0=0.7, to_right=True, joined=True):
    """A ptap1 strip off the side of the frame's ring, with one contact bar across its root.

    The far end of the spur lies reach from the bar, straight along it. A bar that is not joined sits 20 nm out
    from the ring under a Metal1 cover of its own, since shapes that touch are connected.
    """
    offset = 0.0 if joined else 0.02
    length = offset + CONTACT + reach
    x1 = x0 + length if to_right else x0 - length
    low, high = min(x0, x1), max(x0, x1)
    sketch.box("Activ", low, y0, high, y0 + TAP)
    sketch.box("pSD", low - TAP_IMPLANT, y0 - TAP_IMPLANT, high + TAP_IMPLANT, y0 + TAP + TAP_IMPLANT)
    bar = (x0 + offset, x0 + offset + CONTACT) if to_right else (x0 - offset - CONTACT, x0 - offset)
    sketch.box("Cont", bar[0], y0, bar[1], y0 + TAP)
    cover = ((x0 - TAP, bar[1]) if to_right else (bar[0], x0 + TAP)) if joined else bar
    sketch.box("Metal1", cover[0], y0, cover[1], y0 + TAP)


def spurs(name, left=None, right=None, width=3.0, joined=True):
    sketch = frame(name, width)
    if left is not None:
        spur(sketch, 0.0, left, to_right=False, joined=joined)
    if right is not None:
        spur(sketch, width, right, to_right=True, joined=joined)
    return sketch


def wells(name, left=None, right=None, width=3.0, net="VDDH"):
    """The frame with a well of another potential beside it, left or right, at the given NWell spaces."""
    sketch = frame(name, width)
    low = 2.2 + SPACE
    size = 1.5 + 2 * ENCLOSURE
    if left is not None:
        tie_well(sketch, -ENCLOSURE - left - size, low, net)
    if right is not None:
        tie_well(sketch, width + ENCLOSURE + right, low, net)
    return sketch


# LARGE RINGS

def large(name, holes):
    """NMOS Activ across the centre of each square ptap1 ring hole, rings side by side; a PMOS row above."""
    sketch = Sketch(name)
    x = 0.0
    tallest = max(holes)
    for hole in holes:
        outer = hole + 2 * TAP
        ring(sketch, "ptap1", x, 0, x + outer, outer, "VSS")
        centre_x, centre_y = x + TAP + hole / 2, TAP + hole / 2
        mos(sketch, "NMOS", centre_x - 1.0, centre_y - 0.5, centre_x + 1.0, centre_y + 0.5)
        x += outer
    ntap_low = tallest + 2 * TAP + SPACE + ENCLOSURE
    ring(sketch, "ntap1", 0, ntap_low, 3.0, ntap_low + 2.12, "VDD")
    sketch.box("NWell", -ENCLOSURE, ntap_low - ENCLOSURE, 3.0 + ENCLOSURE, ntap_low + 2.12 + ENCLOSURE)
    mos(sketch, "PMOS", 1.0, ntap_low + 0.68, 2.0, ntap_low + 1.44)
    return sketch


# HV ISLANDS

def island(sketch, x0, y0, enclosure=ENCLOSURE, margin=0.61, pmos_width=0.30, length=1.0, gaps=(0.24,) * 4,
           oxide_over_ring=False, net="VDDH"):
    """An hv island with its lower left NWell corner at (x0, y0): ntap1 ring, thick-oxide PMOS, ptap1 ring outside.

    gaps are the spaces (left, bottom, right, top) from the island's NWell to the ptap1 ring. Returns the NWell box.
    """
    ring_low = (x0 + enclosure, y0 + enclosure)
    inner = (ring_low[0] + TAP, ring_low[1] + TAP)
    device = (inner[0] + margin, inner[1] + margin)
    top_inner = (device[0] + length + margin, device[1] + pmos_width + margin)
    ring_high = (top_inner[0] + TAP, top_inner[1] + TAP)
    well = (x0, y0, ring_high[0] + enclosure, ring_high[1] + enclosure)
    sketch.box("NWell", *well)
    ring(sketch, "ntap1", ring_low[0], ring_low[1], ring_high[0], ring_high[1], net)
    sketch.box("Activ", device[0], device[1], device[0] + length, device[1] + pmos_width)
    middle = device[0] + length / 2
    sketch.box("GatPoly", middle - 0.225, device[1] - GATE_OUT, middle + 0.225, device[1] + pmos_width + GATE_OUT)
    sketch.box("pSD", inner[0] + TAP_IMPLANT, inner[1] + TAP_IMPLANT, top_inner[0] - TAP_IMPLANT, top_inner[1] - TAP_IMPLANT)
    if oxide_over_ring:
        sketch.box("ThickGateOx", well[0] + 0.1, well[1] + 0.1, well[2] - 0.1, well[3] - 0.1)
    else:
        sketch.box("ThickGateOx", inner[0] + OXIDE, inner[1] + OXIDE, top_inner[0] - OXIDE, top_inner[1] - OXIDE)
    left, bottom, right, top = gaps
    ring(sketch, "ptap1", well[0] - left - TAP, well[1] - bottom - TAP, well[2] + right + TAP, well[3] + top + TAP, "VSS")
    return well


def lone_island(name, **options):
    sketch = Sketch(name)
    island(sketch, 0, 0, **options)
    return sketch


def stacked_island(name, stack: dict, heights: list, rules) -> Sketch:
    """An island stack of tests/cases/islands drawn in its rows, from the heights of its seven steps.

    One row: the island sits NW.f above the VSS rail strip, under the VDD NWell of the flipped row above.
    Two rows: the island is centred on the shared VDD line, with a VDD NWell HW.a to its left.
    """
    sketch = Sketch(name)
    row = stack["row_height"]
    enclosure, ring_width, margin = heights[0], heights[1], heights[2]
    gap = rules("NW.f")
    if abs(ring_width - TAP) > 1e-9:
        raise ValueError(f"ring width {ring_width} is not {TAP}")
    total = sum(heights)
    if stack["rows"] == 1:
        bottom = TAP / 2 + gap
        well = island(sketch, 0, bottom, enclosure, margin, stack["pmos_width"], gaps=(gap,) * 4)
        beyond = TAP / 2 + rules("HG.e")
        tie_well(sketch, well[0], row - beyond, "VDD", size=1.5)
    else:
        bottom = row - total / 2
        well = island(sketch, 0, bottom, enclosure, margin, stack["pmos_width"], gaps=(gap,) * 4)
        size = 1.5 + 2 * ENCLOSURE
        tie_well(sketch, well[0] - rules("HW.a") - size, row - size / 2, "VDD", size=1.5)
    assert abs(well[3] - well[1] - total) < 1e-6
    return sketch
