from meso.draw import (Box, Cell, edge_band, edge_contact_height, lv_nmos_low, lv_pmos_low, ntap, pad_height, ptap,
                       rail_contacts, row, tie_strip, via, wire)
from meso.device import Device
from meso.template import (PIN_ARM_TRACKS, RAIL_WIDTH, ROW_HEIGHT, SITE_WIDTH, SUPPLY_PIN_INSET, SUPPLY_PIN_WIDTH,
                           nearest_track, profile, rule, track)

ROWS = 2
HEIGHT = ROWS * ROW_HEIGHT

# The VDD-off pull-up MP7, MP6 and MP5 shares one Activ with MP2, in series from MP2's source to N1.
DEVICES = [
    Device("MN0", "sg13_lv_nmos", w=2.52, l=0.13, nf=4, gate="none"),
    Device("MP0", "sg13_lv_pmos", w=3.84, l=0.13, nf=6, gate="none"),
    Device("MN0B", "sg13_lv_nmos", w=1.68, l=0.13, nf=2, gate="none"),
    Device("MP0B", "sg13_lv_pmos", w=2.56, l=0.13, nf=4, gate="none"),
    Device("MN1", "sg13_hv_nmos", w=6.0, l=0.45, nf=2, gate="none"),
    Device("MN2", "sg13_hv_nmos", w=6.0, l=0.45, nf=2, gate="none"),
    Device("MN5", "sg13_hv_nmos", w=0.30, l=0.45, gate="none"),
    Device("MP4", "sg13_hv_pmos", w=0.60, l=0.45, nf=2, gate="none"),
    Device("MP1", "sg13_hv_pmos", w=0.30, l=0.45, gate="none"),
    Device("MP2+MP7+MP6+MP5", "sg13_hv_pmos", w=1.60, l=0.45, nf=4, gate="none"),
    Device("MP3", "sg13_hv_pmos", w=2.30, l=0.45, gate="none"),
    Device("MN4", "sg13_hv_nmos", w=1.20, l=0.45, nf=2, gate="none"),
    Device("MN3", "sg13_hv_nmos", w=0.88, l=0.45, gate="none"),
]
BY_NAME = {device.name: device for device in DEVICES}
CHAIN = "MP2+MP7+MP6+MP5"


# DIMENSIONS

def activ_length(device: Device) -> float:
    """Activ length of a device along its row, contacts at both ends and between fingers."""
    end = rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")
    between = 2 * rule("Cnt.f") + rule("Cnt.a")
    return round(2 * end + device.nf * device.l + (device.nf - 1) * between, 3)


def hv_margin() -> float:
    """Activ of a thick-oxide device to an outside ring, across its source and drain."""
    return rule("TGO.a") + rule("TGO.b")


def hv_gate_margin() -> float:
    """Activ of a thick-oxide device to an outside ring, along its gates."""
    return rule("TGO.c") + rule("TGO.b")


def lv_column() -> float:
    lv = [BY_NAME[name] for name in ("MN0", "MP0", "MN0B", "MP0B")]
    return profile().tap + 2 * rule("Act.b") + max(activ_length(device) for device in lv)


def island_width() -> float:
    """hv island NWell width: ring enclosure, ring, thick-oxide margin, then two devices side by side."""
    ring = rule("HG.e") + rule("HG.a") + hv_margin()
    lower = activ_length(BY_NAME["MP4"]) + rule("Act.b") + activ_length(BY_NAME["MP1"])
    upper = activ_length(BY_NAME[CHAIN]) + rule("Act.b") + activ_length(BY_NAME["MP3"])
    return 2 * ring + max(lower, upper)


def nmos_column() -> float:
    """Latch pull-down column: two rings, the pull-down and MN5 beside it, with thick-oxide margins."""
    devices = activ_length(BY_NAME["MN1"]) + rule("Act.b") + activ_length(BY_NAME["MN5"])
    return 2 * rule("HG.a") + 2 * hv_margin() + devices


def needed_width() -> float:
    """Left edge band, NWell spacing, pull-down column, island, HW.a gap and right edge band, summed."""
    shape = profile()
    band = shape.half_tap + rule("HG.e")
    left = lv_column() + band + rule("NW.f")
    right = rule("HW.a") + band
    return left + nmos_column() + rule("NW.f") + island_width() + right


def on_track(x: float) -> float:
    """First Metal2 track at or right of x."""
    pitch, offset = SITE_WIDTH, track("Metal2", 0)
    steps = -(-round((x - offset) / pitch, 6) // 1)
    return round(offset + steps * pitch, 3)


def column_centre() -> float:
    return rule("Cnt.c") + rule("Cnt.a") / 2


def column_pitch(device: Device) -> float:
    return round(device.l + 2 * rule("Cnt.f") + rule("Cnt.a"), 3)


def snap_sites(x: float) -> float:
    return round(-(-round(x / SITE_WIDTH, 6) // 1) * SITE_WIDTH, 3)


class Plan:
    """Column edges (x) and row levels (y) of the cell, in um."""

    def __init__(self):
        shape = profile()
        half, tap = shape.half_tap, shape.tap
        band = half + rule("HG.e")
        self.lv = snap_sites(lv_column())

        # pull-down column
        self.column_left = round(self.lv + band + rule("NW.f"), 3)
        self.column_inner = round(self.column_left + tap, 3)
        self.pulldown_x = round(self.column_inner + hv_margin(), 3)
        self.mn5_x = round(self.pulldown_x + activ_length(BY_NAME["MN1"]) + rule("Act.b"), 3)
        self.column_right = round(self.mn5_x + activ_length(BY_NAME["MN5"]) + hv_margin(), 3)

        # hv island, MP4's drain on a Metal2 track
        ring = rule("HG.e") + rule("HG.a") + hv_margin()
        drain = column_centre() + column_pitch(BY_NAME["MP4"])
        lowest = self.column_right + tap + rule("NW.f") + ring
        self.island_x = round(on_track(lowest + drain) - drain, 3)
        self.island_left = round(self.island_x - ring, 3)
        self.island_right = round(self.island_left + island_width(), 3)
        self.gap_strip = round(self.island_right + rule("NW.f"), 3)
        self.width = snap_sites(self.island_right + rule("HW.a") + band)

        # levels
        rail_low, rail_high = ROW_HEIGHT - RAIL_WIDTH / 2, ROW_HEIGHT + RAIL_WIDTH / 2
        pad = rule("V1.a") / 2 + rule("V1.c")
        small = BY_NAME["MP1"].finger
        self.lower = round(rail_low - rule("M1.b") - pad - small / 2, 3)
        self.upper = round(rail_high + rule("M1.b") + pad - small / 2, 3)
        self.ring_low = round(self.lower - hv_gate_margin() - tap, 3)
        self.nwell_low = round(self.ring_low - rule("HG.e"), 3)
        top = self.upper + max(BY_NAME[name].finger for name in (CHAIN, "MP3"))
        self.ring_high = round(top + hv_gate_margin(), 3)
        self.nwell_high = round(self.ring_high + tap + rule("HG.e"), 3)
        self.under_strip = round(self.nwell_low - rule("NW.f") - tap, 3)
        self.floor = round(half + hv_gate_margin(), 3)
        self.ceiling = round(HEIGHT - half - hv_gate_margin(), 3)


SITES = round(Plan().width / SITE_WIDTH)


# DRAWING

def inverter_columns(cell: Cell, nmos, pmos, to_rail_low: bool) -> None:
    """Sources of an lv inverter to its rails: NMOS sources to VSS, PMOS sources to VDD."""
    vss = 0.0 if to_rail_low else HEIGHT
    for column in nmos.columns[::2]:
        cell.box("Metal1", column.x0, min(vss, column.y0), column.x1, max(vss, column.y1))
    for column in pmos.columns[::2]:
        cell.box("Metal1", column.x0, min(ROW_HEIGHT, column.y0), column.x1, max(ROW_HEIGHT, column.y1))


def drain_join(cell: Cell, nmos, pmos, level: float, left: float) -> None:
    """Every drain column of an lv inverter down or up to one Metal1 bar at level, reaching left to x = left."""
    half = rule("M1.a") / 2
    right = left
    for column in nmos.columns[1::2] + pmos.columns[1::2]:
        cell.box("Metal1", column.x0, min(level, column.y0), column.x1, max(level, column.y1))
        right = max(right, column.x1)
    cell.box("Metal1", left, level - half, right, level + half)


def draw(cell: Cell, gds: dict) -> None:
    plan = Plan()
    shape = profile()
    half, tap = shape.half_tap, shape.tap
    width = cell.width
    rail_low, rail_high = ROW_HEIGHT - RAIL_WIDTH / 2, ROW_HEIGHT + RAIL_WIDTH / 2
    wire_half = rule("M1.a") / 2
    landing = rule("V1.a") / 2 + rule("V1.c1")
    lift = edge_contact_height()

    # RAILS AND EDGES
    for y, net in ((0.0, "VSS"), (ROW_HEIGHT, "VDD"), (HEIGHT, "VSS")):
        cell.pin(net, "Metal1", Box(0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2))
    row(cell, 0, False, 0, plan.lv, rails=False)
    row(cell, ROW_HEIGHT, True, 0, plan.lv, rails=False)
    for y in (0.0, HEIGHT):
        ptap(cell, Box(plan.lv - half, y - half, width + half, y + half))
        rail_contacts(cell, y, plan.lv, width)
    edge_band(cell, width, HEIGHT)

    # P-SUBSTRATE RINGS
    for x in (plan.column_left, plan.gap_strip):
        ptap(cell, Box(x, -half, x + tap, HEIGHT + half))
        tie_strip(cell, x + tap / 2, lift, rail_low - rule("M1.b") - rule("M1.c1"))
        tie_strip(cell, x + tap / 2, rail_high + rule("M1.b") + rule("M1.c1"), HEIGHT - lift)
        for y0, y1 in ((0.0, lift), (HEIGHT - lift, HEIGHT)):
            cell.box("Metal1", round(x + tap / 2 - rule("Cnt.a") / 2, 3), y0, round(x + tap / 2 + rule("Cnt.a") / 2, 3), y1)
    ptap(cell, Box(plan.column_right, plan.under_strip, plan.column_right + tap, HEIGHT + half))
    ptap(cell, Box(plan.column_right, plan.under_strip, plan.gap_strip + tap, plan.under_strip + tap))

    # a strip over the island only where the top rail strip lies farther than HG.d from it
    above = None
    if HEIGHT - half - plan.nwell_high > rule("HG.d"):
        above = round(plan.nwell_high + rule("NW.f"), 3)
        ptap(cell, Box(plan.column_right, above, plan.gap_strip + tap, above + tap))
    cell.text("TEXT", "sub!", plan.gap_strip + tap / 2, 0)

    # NWELL ISLAND
    island = Box(plan.island_left, plan.nwell_low, plan.island_right, plan.nwell_high)
    cell.add("NWell", island)
    cell.text("TEXT", "well", island.xc, plan.ring_low + tap / 2)
    inset = rule("HG.e")
    ring = Box(island.x0 + inset, plan.ring_low, island.x1 - inset, plan.ring_high + tap)
    for strip in (Box(ring.x0, ring.y0, ring.x1, ring.y0 + tap), Box(ring.x0, ring.y1 - tap, ring.x1, ring.y1),
                  Box(ring.x0, ring.y0, ring.x0 + tap, ring.y1), Box(ring.x1 - tap, ring.y0, ring.x1, ring.y1)):
        ntap(cell, strip)
    ring_bars = (round(ring.y0 + tap / 2, 3), round(ring.y1 - tap / 2, 3))
    for y in ring_bars:
        cell.contacts(Box(ring.x0 + 0.1, round(y - rule("Cnt.a") / 2, 3), ring.x1 - 0.1, round(y + rule("Cnt.a") / 2, 3)))
    inner = Box(ring.x0 + tap, ring.y0 + tap, ring.x1 - tap, ring.y1 - tap)
    cell.add("ThickGateOx", inner.grown(-rule("TGO.b")))
    cell.add("pSD", inner.grown(-rule("pSD.d1")))

    # THICK-OXIDE NMOS ZONE
    zone = Box(plan.column_inner, half, plan.column_right, HEIGHT - half).grown(-rule("TGO.b"))
    cell.add("ThickGateOx", zone)
    cell.add("ThickGateOx", Box(zone.x0, zone.y0, round(plan.gap_strip - rule("TGO.b"), 3), round(plan.under_strip - rule("TGO.b"), 3)))

    # LV INVERTERS
    pmos_low, nmos_low = lv_pmos_low(), lv_nmos_low()
    right = round(plan.lv - half - rule("Act.b"), 3)
    left = round(half + rule("Act.b"), 3)
    mn0, mp0, mn0b, mp0b = (BY_NAME[name] for name in ("MN0", "MP0", "MN0B", "MP0B"))
    n0 = cell.place(mn0, gds["MN0"], right - activ_length(mn0), nmos_low)
    p0 = cell.place(mp0, gds["MP0"], right - activ_length(mp0), pmos_low)
    n0b = cell.place(mn0b, gds["MN0B"], left, HEIGHT - nmos_low - mn0b.finger)
    p0b = cell.place(mp0b, gds["MP0B"], left, HEIGHT - pmos_low - mp0b.finger)
    for device in (p0, p0b):
        cell.add("pSD", device.activ.grown(rule("pSD.c"), rule("pSD.i")))
    inverter_columns(cell, n0, p0, True)
    inverter_columns(cell, n0b, p0b, False)

    # input inverter, gate contacts at its right end
    contact_low = cell.gate_bar(n0, "top", n0.columns[-1].xc)
    contact_high = cell.gate_bar(p0, "bottom", p0.columns[-1].xc)
    a_strap = Box(n0.columns[-1].x0, contact_low.y0, n0.columns[-1].x1, contact_high.y1)
    cell.pin("A", "Metal1", a_strap)
    arm = nearest_track("Metal1", (shape.ptap_inner_top + shape.ntap_inner) / 2)
    cell.pin("A", "Metal1", Box(a_strap.x0, arm - pad_height() / 2, on_track(plan.lv) + landing, arm + pad_height() / 2))
    first = track("Metal2", 0)
    join = round(shape.ntap_inner - rule("M1.b") - wire_half, 3)
    drain_join(cell, n0, p0, join, first - landing)

    # second inverter, gate contacts at its left end
    contact_low = cell.gate_bar(p0b, "top", p0b.columns[0].xc)
    contact_high = cell.gate_bar(n0b, "bottom", n0b.columns[0].xc)
    b_strap = Box(p0b.columns[0].x0, contact_low.y0, p0b.columns[0].x1, contact_high.y1)
    cell.add("Metal1", b_strap)
    drain_join(cell, n0b, p0b, round(HEIGHT - join, 3), p0b.columns[1].x0)

    # A_N up to the second inverter, on the upper row's arm track, which clears the ring tie below it
    level = round(HEIGHT - track("Metal1", PIN_ARM_TRACKS[1]), 3)
    via(cell, first, join)
    via(cell, first, level)
    cell.box("Metal1", first, level - pad_height() / 2, b_strap.x1, level + pad_height() / 2)
    wire(cell, "Metal2", first, join, first, level)

    # LATCH PULL-DOWNS
    # Sources outside and the drain shared in the middle, which keeps N1 and N2 light.
    bar = rule("Gat.d") + rule("Cnt.d") + rule("Cnt.a") / 2
    n1_line = round(plan.upper + BY_NAME[CHAIN].finger + bar, 3)
    n2_line = round(plan.lower - bar, 3)
    mn2, mn1, mn5 = (BY_NAME[name] for name in ("MN2", "MN1", "MN5"))
    n2 = cell.place(mn2, gds["MN2"], plan.pulldown_x, plan.floor)
    n1 = cell.place(mn1, gds["MN1"], plan.pulldown_x, plan.ceiling - mn1.finger)
    n5 = cell.place(mn5, gds["MN5"], plan.mn5_x, round(n1_line + bar, 3))
    gate_n2 = cell.gate_bar(n2, "bottom", n2.columns[1].xc)
    gate_n1 = cell.gate_bar(n1, "top", n1.columns[1].xc)
    gate_n5 = cell.gate_bar(n5, "bottom", n5.gates[0].xc)
    for column in (n2.columns[0], n2.columns[2]):
        cell.box("Metal1", column.x0, 0, column.x1, column.y1)
    for column in (n1.columns[0], n1.columns[2], n5.columns[0]):
        cell.box("Metal1", column.x0, column.y0, column.x1, HEIGHT)
    drain = n2.columns[1]
    cell.box("Metal1", drain.x0, drain.y0, drain.x1, n2_line + wire_half)
    drain = n1.columns[1]
    cell.box("Metal1", drain.x0, n1_line - wire_half, drain.x1, drain.y1)

    # A_N and A_B across to the pull-down gates, in Metal2
    column = n0.columns[1]
    low = round(column.y0 + rule("V1.a") / 2 + rule("V1.c1"), 3)
    via(cell, column.xc, low)
    via(cell, gate_n2.xc, gate_n2.yc, reach=-0.15)
    wire(cell, "Metal2", column.xc, low, gate_n2.xc, low)
    wire(cell, "Metal2", gate_n2.xc, low, gate_n2.xc, gate_n2.yc)
    column = n0b.columns[1]
    high = round(column.y1 - rule("V1.a") / 2 - rule("V1.c1"), 3)
    via(cell, column.xc, high)
    via(cell, gate_n1.xc, gate_n1.yc, reach=-0.15)
    wire(cell, "Metal2", column.xc, high, gate_n1.xc, high)
    wire(cell, "Metal2", gate_n1.xc, high, gate_n1.xc, gate_n1.yc)

    # ISLAND DEVICES
    x = plan.island_x
    space = rule("Act.b")
    mp4, mp1, chain, mp3 = (BY_NAME[name] for name in ("MP4", "MP1", CHAIN, "MP3"))
    p4 = cell.place(mp4, gds["MP4"], x, plan.lower)
    p1 = cell.place(mp1, gds["MP1"], x + activ_length(mp4) + space, plan.lower)
    pc = cell.place(chain, gds[CHAIN], x, plan.upper)
    p3 = cell.place(mp3, gds["MP3"], pc.activ.x1 + space, plan.upper)
    t0 = on_track(p4.columns[1].x0)
    t = {index: round(t0 + index * SITE_WIDTH, 3) for index in range(-4, 12)}

    # N2 along the lower gate line, N1 along the upper one
    lower_gates = []
    for placed in (p4, p1):
        for gate in placed.gates:
            lower_gates.append(cell.gate_bar(placed.finger(gate), "bottom", gate.xc))
    n1_contact = cell.gate_bar(pc.finger(pc.gates[0]), "top", pc.gates[0].xc)
    assert (lower_gates[0].yc, n1_contact.yc) == (n2_line, n1_line), "gate lines off their planned levels"
    cell.box("Metal1", n2.columns[1].x0, n2_line - wire_half, lower_gates[-1].x1, n2_line + wire_half)
    cell.box("Metal1", n1.columns[1].x0, n1_line - wire_half, n1_contact.x1, n1_line + wire_half)

    # MN5: gate on the N1 line, drain down to N2
    drain = n5.columns[1]
    via(cell, drain.xc, drain.yc, reach=-0.15)
    via(cell, drain.xc, n2_line)
    wire(cell, "Metal2", drain.xc, n2_line, drain.xc, drain.yc)

    # N2 from MP2's drain down to the lower line
    drain = pc.columns[0]
    cell.box("Metal1", drain.x0, round(drain.yc - pad_height() / 2, 3), t[-1] + landing, round(drain.yc + pad_height() / 2, 3))
    via(cell, t[-1], drain.yc)
    via(cell, t[-1], n2_line)
    wire(cell, "Metal2", t[-1], n2_line, t[-1], drain.yc)

    # N1: the upper line up to the top line, MP1's drain up to the pull-up's end
    top_gate = cell.gate_bar(p3, "top", p3.gates[0].xc)
    top_line = top_gate.yc
    west = t[-3]
    via(cell, west, n1_line, reach=0.15)
    via(cell, west, top_line)
    wire(cell, "Metal2", west, n1_line, west, top_line)
    cell.box("Metal1", west - landing, top_line - wire_half, top_gate.x1, top_line + wire_half)
    end = pc.columns[-1]
    cell.box("Metal1", end.x0, end.y0, end.x1, top_line)
    rise = on_track(end.x0)
    drain = p1.columns[1]
    cell.box("Metal1", drain.x0, round(drain.yc - pad_height() / 2, 3), rise + landing, round(drain.yc + pad_height() / 2, 3))
    via(cell, rise, drain.yc)
    via(cell, rise, end.yc, reach=0.14)
    wire(cell, "Metal2", rise, drain.yc, rise, end.yc)

    # VDD-off pull-up: MP7 and MP6 as diodes, MP5's gate on VDD
    step = rule("M1.b") + 2 * wire_half
    diode_low = round(n1_line + step, 3)
    diode_high = round(diode_low + step, 3)
    gate_vdd = round(diode_high + wire_half + rule("M1.b") + pad_height() / 2, 3)
    for gate, column, level in ((pc.gates[1], pc.columns[2], diode_low), (pc.gates[2], pc.columns[3], diode_high)):
        contact = cell.gate_riser(gate, level)
        cell.box("Metal1", column.x0, column.y0, column.x1, level + wire_half)
        cell.box("Metal1", contact.x0, level - wire_half, column.x1, level + wire_half)

    # MP5's gate keeps M2.b from the Metal2 of MP1's drain
    jumper = round(rise - rule("M2.a") - rule("M2.b"), 3)
    cell.gate_riser(pc.gates[3], gate_vdd, jumper)
    via(cell, jumper, gate_vdd, reach=-0.15)
    via(cell, jumper, ROW_HEIGHT)
    wire(cell, "Metal2", jumper, ROW_HEIGHT, jumper, gate_vdd)

    # VDDH: ring bars, both source bars and MP3's source
    vddh = on_track(p3.columns[0].x1)
    for y in ring_bars:
        via(cell, vddh, y)
    source = p3.columns[0]
    cell.box("Metal1", source.x0, source.yc - pad_height() / 2, vddh + landing, source.yc + pad_height() / 2)
    via(cell, vddh, source.yc)
    cell.pin("VDDH", "Metal2", Box(vddh - SUPPLY_PIN_WIDTH / 2, SUPPLY_PIN_INSET, vddh + SUPPLY_PIN_WIDTH / 2, HEIGHT - SUPPLY_PIN_INSET))
    a, b = p4.columns[2], p1.columns[0]
    cell.box("Metal1", a.x0, round(a.yc - pad_height() / 2, 3), b.x1, round(a.yc + pad_height() / 2, 3))
    via(cell, t[2], a.yc)
    via(cell, t[2], ring_bars[0])
    wire(cell, "Metal2", t[2], ring_bars[0], t[2], a.yc)
    level = pc.columns[1].yc
    via(cell, t[0], level, reach=0.15)
    via(cell, t[0], ring_bars[1])
    wire(cell, "Metal2", t[0], level, t[0], ring_bars[1])

    # The tie runs M1.e below the rail, because it runs alongside the wide rail for over a micron.
    source = p4.columns[0]
    tie = round(ring.x0 + tap / 2, 3)
    level = round(rail_low - rule("M1.e") - rule("Cnt.a") / 2, 3)
    cell.contact(tie, level)
    cell.box("Metal1", tie - rule("Cnt.a") / 2 - rule("M1.c1"), level - wire_half, source.x1, level + wire_half)

    # X from MP3's drain
    drain = p3.columns[1]
    x_track = on_track(drain.x0)
    cell.pin("X", "Metal1", drain)
    arm = nearest_track("Metal1", drain.y1 - 0.6)
    cell.pin("X", "Metal1", Box(drain.x0, arm - pad_height() / 2, round(x_track + 2 * SITE_WIDTH + landing, 3), arm + pad_height() / 2))
    x_level = round(drain.y0 + 0.6, 3)
    cell.box("Metal1", drain.x0, x_level - pad_height() / 2, x_track + landing, x_level + pad_height() / 2)
    via(cell, x_track, x_level)

    # OUTPUT PULL-DOWNS UNDER THE ISLAND
    mn4, mn3 = BY_NAME["MN4"], BY_NAME["MN3"]
    offset = column_centre() + column_pitch(mn4)
    n4 = cell.place(mn4, gds["MN4"], round(t[0] - offset, 3), plan.floor)
    n3 = cell.place(mn3, gds["MN3"], round(x_track - offset, 3), plan.floor)
    k4 = cell.gate_bar(n4, "bottom", t[-1])
    k3 = cell.gate_bar(n3, "bottom", n3.gates[0].xc)

    # N2 down to MN4's gate, N2B to MN3's gate and up to MP4's drain
    via(cell, t[-1], k4.yc, reach=-0.15)
    wire(cell, "Metal2", t[-1], k4.yc, t[-1], n2_line)
    d4 = n4.columns[1]
    cell.box("Metal1", d4.x0, k3.y0, d4.x1, d4.y0)
    cell.box("Metal1", d4.x0, k3.y0, k3.x1, k3.y1)
    via(cell, t[0], d4.yc)
    via(cell, t[0], p4.columns[1].yc, reach=0.15)
    wire(cell, "Metal2", t[0], d4.yc, t[0], p4.columns[1].yc)

    # X down to MN3's drain
    d3 = n3.columns[1]
    via(cell, x_track, d3.yc)
    wire(cell, "Metal2", x_track, d3.yc, x_track, x_level)

    # VSSH sources
    channel = round(plan.under_strip - rule("M1.b") - 2 * wire_half - 0.05, 3)
    vssh = on_track(n3.columns[0].x0)
    sources = (n4.columns[0], n4.columns[2], n3.columns[0])
    for source in sources:
        cell.box("Metal1", source.x0, source.y0, source.x1, channel + wire_half)
    cell.box("Metal1", sources[0].x0, channel - wire_half, vssh + landing, channel + wire_half)
    via(cell, vssh, channel)
    cell.pin("VSSH", "Metal2", Box(vssh - SUPPLY_PIN_WIDTH / 2, SUPPLY_PIN_INSET, vssh + SUPPLY_PIN_WIDTH / 2, HEIGHT - SUPPLY_PIN_INSET))

    # VSS ties of the ring beside, under and above the island
    x0 = plan.column_right
    tie_strip(cell, x0 + tap / 2, plan.under_strip + 0.1, round(n2_line - wire_half - rule("M1.b") - rule("M1.c1"), 3))
    top_tie = plan.nwell_high if above is None else above + 0.1
    tie_strip(cell, x0 + tap / 2, top_tie, HEIGHT - lift)
    cell.box("Metal1", x0 + tap / 2 - rule("Cnt.a") / 2, HEIGHT - lift, x0 + tap / 2 + rule("Cnt.a") / 2, HEIGHT)
    for y in [plan.under_strip + tap / 2] + ([] if above is None else [above + tap / 2]):
        cell.contacts(Box(x0 + tap + 0.1, y - rule("Cnt.a") / 2, plan.gap_strip - 0.1, y + rule("Cnt.a") / 2))
    tie = on_track(x0)
    strip_y = plan.under_strip + tap / 2
    via(cell, tie, 0)
    via(cell, tie, strip_y, reach=-0.2)
    wire(cell, "Metal2", tie, 0, tie, strip_y)
    cell.boundary()
