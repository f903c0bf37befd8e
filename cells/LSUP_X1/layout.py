from meso.draw import (Box, Cell, edge_band, edge_contact_height, lv_nmos_low, lv_pmos_low, ntap, pad_height, ptap,
                       rail_contacts, row, tie_strip, via, wire)
from meso.device import Device
from meso.template import (RAIL_WIDTH, ROW_HEIGHT, SITE_WIDTH, SUPPLY_PIN_INSET, SUPPLY_PIN_WIDTH,
                           nearest_track, profile, rule, snap_up, track)

ROWS = 2
HEIGHT = ROWS * ROW_HEIGHT

# The starter is folded: the diodes MPS1 and MPS2 share one Activ in the upper island row, and MPS3 sits
# in the lower row beside MP1.
DEVICES = [
    Device("MN0", "sg13_lv_nmos", w=1.5, l=0.13, nf=2, gate="none"),
    Device("MP0", "sg13_lv_pmos", w=2.2, l=0.13, nf=4, gate="none"),
    Device("MN1", "sg13_hv_nmos", w=6.0, l=0.45, nf=2, gate="none"),
    Device("MN2", "sg13_hv_nmos", w=6.0, l=0.45, nf=2, gate="none"),
    Device("MN5", "sg13_hv_nmos", w=0.30, l=0.45, gate="none"),
    Device("MNF", "sg13_hv_nmos", w=0.30, l=0.45, gate="none"),
    Device("MNK", "sg13_hv_nmos", w=0.30, l=0.45, gate="none"),
    Device("MP4", "sg13_hv_pmos", w=0.60, l=0.45, nf=2, gate="none"),
    Device("MP1", "sg13_hv_pmos", w=0.30, l=0.45, gate="none"),
    Device("MP2", "sg13_hv_pmos", w=0.40, l=0.45, gate="none"),
    Device("MPS1+MPS2", "sg13_hv_pmos", w=0.60, l=2.0, nf=2, gate="none"),
    Device("MPS3", "sg13_hv_pmos", w=0.30, l=2.0, gate="none"),
    Device("MP3", "sg13_hv_pmos", w=1.20, l=0.45, gate="none"),
    Device("MN4", "sg13_hv_nmos", w=1.20, l=0.45, nf=2, gate="none"),
    Device("MN3", "sg13_hv_nmos", w=0.60, l=0.45, gate="none"),
]
BY_NAME = {device.name: device for device in DEVICES}
DIODES = "MPS1+MPS2"

# Upper island row height, kept above MP3's own width so that the two diode levels fit between the N1 line
# and MP3's gate line.
UPPER_ROW = 2.30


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
    lv = [BY_NAME[name] for name in ("MN0", "MP0")]
    return profile().tap + 2 * rule("Act.b") + max(activ_length(device) for device in lv)


def island_width() -> float:
    """hv island NWell width: ring enclosure, ring, thick-oxide margin, then two devices side by side."""
    ring = rule("HG.e") + rule("HG.a") + hv_margin()
    lower = sum(activ_length(BY_NAME[name]) for name in ("MP4", "MP1", "MPS3")) + 2 * rule("Act.b")
    upper = sum(activ_length(BY_NAME[name]) for name in ("MP2", DIODES, "MP3")) + 2 * rule("Act.b")
    return 2 * ring + max(lower, upper)


def nmos_column() -> float:
    """Latch pull-down column: two rings, the pull-down and MN5, MNF and MNK beside it, with thick-oxide margins."""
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


def track_at_or_left(x: float) -> float:
    """Last Metal2 track at or left of x."""
    found = on_track(x)
    return found if found <= x + 1e-6 else round(found - SITE_WIDTH, 3)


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
        top = self.upper + max(UPPER_ROW, BY_NAME["MP3"].finger)
        self.ring_high = round(top + hv_gate_margin(), 3)
        self.nwell_high = round(self.ring_high + tap + rule("HG.e"), 3)
        self.under_strip = round(self.nwell_low - rule("NW.f") - tap, 3)
        self.floor = round(half + hv_gate_margin(), 3)
        self.ceiling = round(HEIGHT - half - hv_gate_margin(), 3)


SITES = round(Plan().width / SITE_WIDTH)


# DRAWING

def inverter_columns(cell: Cell, nmos, pmos) -> None:
    """Sources of the lv inverter to its rails: NMOS sources to VSS, PMOS sources to VDD."""
    for column in nmos.columns[::2]:
        cell.box("Metal1", column.x0, 0.0, column.x1, column.y1)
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

    # LV INVERTER
    # The A strap is centred on a Metal2 track, so the pin keeps two access points beside A's own riser.
    pmos_low, nmos_low = lv_pmos_low(), lv_nmos_low()
    mn0, mp0 = BY_NAME["MN0"], BY_NAME["MP0"]
    right = round(track_at_or_left(plan.lv - half - rule("Act.b") - column_centre()) + column_centre(), 3)
    n0 = cell.place(mn0, gds["MN0"], round(right - activ_length(mn0), 3), nmos_low)
    p0 = cell.place(mp0, gds["MP0"], round(right - activ_length(mp0), 3), pmos_low)
    cell.add("pSD", p0.activ.grown(rule("pSD.c"), rule("pSD.i")))
    inverter_columns(cell, n0, p0)

    # gate contacts at the right end
    contact_low = cell.gate_bar(n0, "top", n0.columns[-1].xc)
    contact_high = cell.gate_bar(p0, "bottom", p0.columns[-1].xc)
    a_strap = Box(n0.columns[-1].x0, contact_low.y0, n0.columns[-1].x1, contact_high.y1)
    cell.pin("A", "Metal1", a_strap)
    arm = nearest_track("Metal1", (shape.ptap_inner_top + shape.ntap_inner) / 2)
    riser = on_track(plan.lv)
    cell.pin("A", "Metal1", Box(a_strap.x0, arm - pad_height() / 2, riser + landing, arm + pad_height() / 2))
    join = round(shape.ntap_inner - rule("M1.b") - wire_half, 3)
    drain_join(cell, n0, p0, join, p0.columns[1].x0)

    # LATCH PULL-DOWNS
    # Sources outside and the drain shared in the middle, which keeps N1 and N2 light.
    bar = rule("Gat.d") + rule("Cnt.d") + rule("Cnt.a") / 2
    n1_line = round(plan.upper + BY_NAME["MP2"].finger + bar, 3)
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

    # A_N across to MN2's gate, A up and across to MN1's gate, in Metal2
    column = n0.columns[1]
    low = round(column.y0 + rule("V1.a") / 2 + rule("V1.c1"), 3)
    via(cell, column.xc, low)
    via(cell, gate_n2.xc, gate_n2.yc, reach=-0.15)
    wire(cell, "Metal2", column.xc, low, gate_n2.xc, low)
    wire(cell, "Metal2", gate_n2.xc, low, gate_n2.xc, gate_n2.yc)
    high = round(HEIGHT - nmos_low - rule("V1.a") / 2 - rule("V1.c1"), 3)
    via(cell, riser, arm)
    via(cell, gate_n1.xc, gate_n1.yc, reach=-0.15)
    wire(cell, "Metal2", riser, arm, riser, high)
    wire(cell, "Metal2", riser, high, gate_n1.xc, high)
    wire(cell, "Metal2", gate_n1.xc, high, gate_n1.xc, gate_n1.yc)

    # VDD DETECTOR PULL-DOWNS
    # MNK on the floor and MNF under the N2 line, both in MN5's column. K runs in Metal1 under the island,
    # midway between the strip under the island and the ring.
    k_level = round((plan.under_strip + tap + plan.ring_low) / 2, 3)
    mnk, mnf = BY_NAME["MNK"], BY_NAME["MNF"]
    nk = cell.place(mnk, gds["MNK"], plan.mn5_x, plan.floor)
    nf = cell.place(mnf, gds["MNF"], plan.mn5_x, round(k_level + wire_half + rule("M1.b"), 3))
    assert nf.columns[1].y0 >= round(k_level + wire_half + rule("M1.b"), 3), "MNF's drain too close to the K level"
    cell.box("Metal1", nk.columns[0].x0, 0, nk.columns[0].x1, nk.columns[0].y1)
    cell.box("Metal1", nk.columns[1].x0, nk.columns[1].y0, nk.columns[1].x1, k_level + wire_half)

    # MNK's gate contact sits beyond its drain, where its via landing can grow to the Metal1 area
    n2_riser = n5.columns[1].xc
    beside = max(nk.columns[1].x1 + rule("M1.b") + landing, n2_riser + rule("M2.a") + rule("M2.b"))
    gate_k = cell.gate_bar(nk, "bottom", round(beside, 3))
    via(cell, gate_k.xc, gate_k.yc)
    bottom = RAIL_WIDTH / 2 + rule("M1.b")
    top = snap_up(bottom + rule("M1.d") / (2 * landing) + rule("grid"))
    cell.box("Metal1", gate_k.xc - landing, bottom, gate_k.xc + landing, top)
    via(cell, gate_k.xc, ROW_HEIGHT)
    wire(cell, "Metal2", gate_k.xc, gate_k.yc, gate_k.xc, ROW_HEIGHT)
    gate_f = cell.gate_bar(nf, "bottom", nf.gates[0].xc)
    source, drain = nf.columns
    cell.box("Metal1", drain.x0, drain.y0, drain.x1, n2_line + wire_half)
    cell.box("Metal1", n2.columns[2].x0, round(source.yc - wire_half, 3), source.x1, round(source.yc + wire_half, 3))

    # ISLAND DEVICES
    x = plan.island_x
    space = rule("Act.b")
    mp4, mp1, mps3, mp2, diodes, mp3 = (BY_NAME[name] for name in ("MP4", "MP1", "MPS3", "MP2", DIODES, "MP3"))
    p4 = cell.place(mp4, gds["MP4"], x, plan.lower)
    p1 = cell.place(mp1, gds["MP1"], x + activ_length(mp4) + space, plan.lower)
    ps3 = cell.place(mps3, gds["MPS3"], p1.activ.x1 + space, plan.lower)
    p2 = cell.place(mp2, gds["MP2"], x, plan.upper)
    ps = cell.place(diodes, gds[DIODES], p2.activ.x1 + space, plan.upper)
    p3 = cell.place(mp3, gds["MP3"], ps.activ.x1 + space, round(plan.upper + UPPER_ROW - mp3.finger, 3))
    t0 = on_track(p4.columns[1].x0)
    t = {index: round(t0 + index * SITE_WIDTH, 3) for index in range(-4, 12)}

    # N2 along the lower gate line, N1 along the upper one
    lower_gates = []
    for placed in (p4, p1):
        for gate in placed.gates:
            lower_gates.append(cell.gate_bar(placed.finger(gate), "bottom", gate.xc))
    n1_contact = cell.gate_bar(p2, "top", p2.gates[0].xc)
    assert (lower_gates[0].yc, n1_contact.yc) == (n2_line, n1_line), "gate lines off their planned levels"
    cell.box("Metal1", n2.columns[1].x0, n2_line - wire_half, lower_gates[-1].x1, n2_line + wire_half)
    cell.box("Metal1", n1.columns[1].x0, n1_line - wire_half, n1_contact.x1, n1_line + wire_half)

    # MN5: gate on the N1 line, drain down to N2
    drain = n5.columns[1]
    via(cell, drain.xc, drain.yc, reach=-0.15)
    via(cell, drain.xc, n2_line)
    wire(cell, "Metal2", drain.xc, n2_line, drain.xc, drain.yc)

    # N2 from MP2's drain down to the lower line
    drain = p2.columns[0]
    cell.box("Metal1", drain.x0, round(drain.yc - pad_height() / 2, 3), t[-1] + landing, round(drain.yc + pad_height() / 2, 3))
    via(cell, t[-1], drain.yc)
    via(cell, t[-1], n2_line)
    wire(cell, "Metal2", t[-1], n2_line, t[-1], drain.yc)

    # N1: the upper line up to the top line, MP1's drain up to the top line
    top_gate = cell.gate_bar(p3, "top", p3.gates[0].xc)
    top_line = top_gate.yc
    west = t[-3]
    via(cell, west, n1_line, reach=0.15)
    via(cell, west, top_line)
    wire(cell, "Metal2", west, n1_line, west, top_line)
    cell.box("Metal1", west - landing, top_line - wire_half, top_gate.x1, top_line + wire_half)
    drain = p1.columns[1]
    rise = track_at_or_left(drain.xc)
    cell.box("Metal1", drain.x0, round(drain.yc - pad_height() / 2, 3), rise + landing, round(drain.yc + pad_height() / 2, 3))
    via(cell, rise, drain.yc)
    via(cell, rise, top_line)
    wire(cell, "Metal2", rise, drain.yc, rise, top_line)

    # STARTER DIODES MPS1 AND MPS2
    step = rule("M1.b") + 2 * wire_half
    diode_low = round(n1_line + step, 3)
    diode_high = round(diode_low + step, 3)
    for gate, column, level in ((ps.gates[0], ps.columns[1], diode_low), (ps.gates[1], ps.columns[2], diode_high)):
        contact = cell.gate_riser(gate, level)
        cell.box("Metal1", column.x0, column.y0, column.x1, level + wire_half)
        cell.box("Metal1", contact.x0, level - wire_half, column.x1, level + wire_half)

    # MPS3: gate on VDD, source up to MPS2's drain
    gate = cell.gate_bar(ps3, "bottom", ps3.gates[0].xc)
    via(cell, gate.xc, gate.yc, reach=0.15)
    via(cell, gate.xc, ROW_HEIGHT)
    wire(cell, "Metal2", gate.xc, gate.yc, gate.xc, ROW_HEIGHT)
    s2_low, s2_high = ps3.columns[1], ps.columns[-1]
    cell.box("Metal1", s2_low.x0, round(s2_low.yc - pad_height() / 2, 3), s2_high.xc + landing,
             round(s2_low.yc + pad_height() / 2, 3))
    via(cell, s2_high.xc, s2_low.yc)
    via(cell, s2_high.xc, s2_high.yc, reach=-0.15)
    wire(cell, "Metal2", s2_high.xc, s2_low.yc, s2_high.xc, s2_high.yc)

    # K from MPS3's drain down to the K level and across to MNF's gate
    end = ps3.columns[0]
    via(cell, end.xc, end.yc, reach=0.15)
    via(cell, end.xc, k_level)
    wire(cell, "Metal2", end.xc, k_level, end.xc, end.yc)
    cell.box("Metal1", gate_f.x0, k_level - wire_half, end.xc + landing, k_level + wire_half)

    # VDDH: ring bars, both source bars, the starter's source and MP3's source
    vddh = nearest_track("Metal2", p3.columns[0].xc)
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
    level = p2.columns[1].yc
    via(cell, t[0], level, reach=0.15)
    via(cell, t[0], ring_bars[1])
    wire(cell, "Metal2", t[0], level, t[0], ring_bars[1])
    a, b = p2.columns[1], ps.columns[0]
    cell.box("Metal1", a.x0, round(b.yc - wire_half, 3), b.x1, round(b.yc + wire_half, 3))

    # The tie runs M1.e below the rail, because it runs alongside the wide rail for over a micron.
    source = p4.columns[0]
    tie = round(ring.x0 + tap / 2, 3)
    level = round(rail_low - rule("M1.e") - rule("Cnt.a") / 2, 3)
    cell.contact(tie, level)
    cell.box("Metal1", tie - rule("Cnt.a") / 2 - rule("M1.c1"), level - wire_half, source.x1, level + wire_half)

    # X from MP3's drain, the arm on the drain's middle track
    drain = p3.columns[1]
    x_track = on_track(drain.x0)
    cell.pin("X", "Metal1", drain)
    x_level = nearest_track("Metal1", drain.yc)
    arm_end = round(x_track + 2 * SITE_WIDTH + landing, 3)
    cell.pin("X", "Metal1", Box(drain.x0, x_level - pad_height() / 2, arm_end, x_level + pad_height() / 2))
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
    vssh = round(vddh + SITE_WIDTH, 3)
    assert n3.columns[0].x1 < vssh < x_track, "VSSH track off MN3's source"
    sources = (n4.columns[0], n4.columns[2], n3.columns[0])
    for source in sources:
        cell.box("Metal1", source.x0, source.y0, source.x1, channel + wire_half)
    cell.box("Metal1", sources[0].x0, channel - wire_half, vssh + landing, channel + wire_half)
    via(cell, vssh, channel, reach=-0.15)
    cell.pin("VSSH", "Metal2", Box(vssh - SUPPLY_PIN_WIDTH / 2, SUPPLY_PIN_INSET, vssh + SUPPLY_PIN_WIDTH / 2, HEIGHT - SUPPLY_PIN_INSET))

    # VSS ties of the ring beside, under and above the island
    x0 = plan.column_right
    clear = wire_half + rule("M1.b") + rule("M1.c1")
    tie_strip(cell, x0 + tap / 2, plan.under_strip + 0.1, round(k_level - clear, 3))
    upper = round(k_level + clear, 3)
    tie_strip(cell, x0 + tap / 2, upper, round(n2_line - clear, 3))
    top_tie = plan.nwell_high if above is None else above + 0.1
    tie_strip(cell, x0 + tap / 2, top_tie, HEIGHT - lift)
    cell.box("Metal1", x0 + tap / 2 - rule("Cnt.a") / 2, HEIGHT - lift, x0 + tap / 2 + rule("Cnt.a") / 2, HEIGHT)
    for y in [plan.under_strip + tap / 2] + ([] if above is None else [above + tap / 2]):
        cell.contacts(Box(x0 + tap + 0.1, y - rule("Cnt.a") / 2, plan.gap_strip - rule("M1.b"), y + rule("Cnt.a") / 2))
    # The rail via sits above the edge, so its Metal2 keeps half of M2.b to the cell in the row below.
    tie = on_track(x0)
    strip_y = plan.under_strip + tap / 2
    rail_via = snap_up(rule("M2.b") / 2 + rule("V1.a") / 2 + rule("M2.c1"))
    via(cell, tie, rail_via)
    via(cell, tie, strip_y, reach=-0.2)
    wire(cell, "Metal2", tie, rail_via, tie, strip_y)

    # The K level cuts the strip beside the column, so its upper part reaches VSS over the same Metal2
    level = round(upper + rule("Cnt.a") / 2, 3)
    via(cell, tie, level, reach=-0.2)
    wire(cell, "Metal2", tie, strip_y, tie, level)
    cell.boundary()
