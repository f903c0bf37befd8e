from meso.draw import Box, Cell, lv_nmos_low, lv_pmos_low, pad_height, row
from meso.device import Device
from meso.template import PIN_ARM_TRACKS, profile, rule, track

SITES = 10

# Left to right: output inverter, NAND2 (D next to Y_N in the NMOS stack), ISO inverter.
DEVICES = [
    Device("MN3", "sg13_lv_nmos", w=0.54, l=0.13, gate="none"),
    Device("MP3", "sg13_lv_pmos", w=0.80, l=0.13, gate="none"),
    Device("MN1+MN2", "sg13_lv_nmos", w=1.08, l=0.13, nf=2, gate="none"),
    Device("MP1+MP2", "sg13_lv_pmos", w=1.60, l=0.13, nf=2, gate="none"),
    Device("MN0", "sg13_lv_nmos", w=0.54, l=0.13, gate="none"),
    Device("MP0", "sg13_lv_pmos", w=0.80, l=0.13, gate="none"),
]
BY_NAME = {device.name: device for device in DEVICES}


# DIMENSIONS

def cover() -> float:
    """Half width of a contact's Metal1 cover, across its endcaps."""
    return rule("Cnt.a") / 2 + rule("M1.c1")


def strap() -> float:
    return rule("M1.a") / 2


def landing() -> float:
    """Half width of a Via1 landing in Metal1, along the track."""
    return rule("V1.a") / 2 + rule("V1.c1")


def activ_length(device: Device) -> float:
    end = rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")
    between = 2 * rule("Cnt.f") + rule("Cnt.a")
    return round(2 * end + device.nf * device.l + (device.nf - 1) * between, 3)


def first_column(x: float) -> float:
    return round(x + rule("Cnt.c") + rule("Cnt.a") / 2, 3)


def column_pitch(device: Device) -> float:
    return round(device.l + 2 * rule("Cnt.f") + rule("Cnt.a"), 3)


class Plan:
    """Activ edges and the x of every vertical Metal1 run, in um."""

    def __init__(self):
        space = rule("M1.b")
        self.output_x = round(profile().half_tap + rule("Act.b"), 3)
        output_source = round(first_column(self.output_x) + column_pitch(BY_NAME["MN3"]), 3)

        # Y_N rises beside the output inverter's source column, then D's NMOS gate contact
        self.riser = round(output_source + cover() + space + strap(), 3)
        self.d_contact = round(self.riser + strap() + space + cover(), 3)
        self.nand_column = round(self.d_contact + cover() + space + strap(), 3)
        self.nand_x = round(self.nand_column - first_column(0), 3)
        self.iso_x = round(self.nand_x + activ_length(BY_NAME["MN1+MN2"]) + rule("Act.b"), 3)
        self.end = round(self.iso_x + activ_length(BY_NAME["MN0"]), 3)

        # Y_N crosses the channel between the arms of Y and D
        self.y_n_wall = round(track("Metal2", 1) + landing() + space + strap(), 3)


def needed_width() -> float:
    return Plan().end + rule("Act.b") + profile().half_tap


# DRAWING

def supply_columns(cell: Cell, nmos_column: Box, pmos_column: Box) -> None:
    cell.box("Metal1", nmos_column.x0, 0, nmos_column.x1, nmos_column.y1)
    cell.box("Metal1", pmos_column.x0, pmos_column.y0, pmos_column.x1, cell.height)


def vertical(cell: Cell, x: float, y0: float, y1: float, net: str | None = None) -> Box:
    shape = Box(round(x - strap(), 3), y0, round(x + strap(), 3), y1)
    return cell.pin(net, "Metal1", shape) if net else cell.add("Metal1", shape)


def draw(cell: Cell, gds: dict) -> None:
    plan = Plan()
    row(cell, 0, False, 0, cell.width)
    nmos_y, pmos_y = lv_nmos_low(), lv_pmos_low()

    # devices
    n3 = cell.place(BY_NAME["MN3"], gds["MN3"], plan.output_x, nmos_y)
    p3 = cell.place(BY_NAME["MP3"], gds["MP3"], plan.output_x, pmos_y)
    nand_n = cell.place(BY_NAME["MN1+MN2"], gds["MN1+MN2"], plan.nand_x, nmos_y)
    nand_p = cell.place(BY_NAME["MP1+MP2"], gds["MP1+MP2"], plan.nand_x, pmos_y)
    n0 = cell.place(BY_NAME["MN0"], gds["MN0"], plan.iso_x, nmos_y)
    p0 = cell.place(BY_NAME["MP0"], gds["MP0"], plan.iso_x, pmos_y)
    cell.add("pSD", Box(p3.activ.x0, p3.activ.y0, p0.activ.x1, p0.activ.y1).grown(rule("pSD.c"), rule("pSD.i")))

    # supplies
    supply_columns(cell, n3.columns[1], p3.columns[1])
    supply_columns(cell, nand_n.columns[2], nand_p.columns[0])
    cell.box("Metal1", nand_p.columns[2].x0, nand_p.columns[2].y0, nand_p.columns[2].x1, cell.height)
    supply_columns(cell, n0.columns[1], p0.columns[1])

    # gate contacts, each beside its finger over a column that leaves the other way
    d_gate, iso_n_gate = nand_n.gates
    y_n_low = cell.gate_bar(n3, "top", n3.columns[1].xc)
    y_n_high = cell.gate_bar(p3, "bottom", p3.columns[1].xc)
    d_low = cell.gate_bar(nand_n.finger(d_gate), "top", plan.d_contact)
    d_high = cell.gate_bar(nand_p.finger(nand_p.gates[0]), "bottom", nand_p.columns[0].xc)
    iso_n_low = cell.gate_bar(nand_n.finger(iso_n_gate), "top", nand_n.columns[2].xc)
    iso_n_high = cell.gate_bar(nand_p.finger(nand_p.gates[1]), "bottom", nand_p.columns[2].xc)
    iso_low = cell.gate_bar(n0, "top", n0.columns[1].xc)
    iso_high = cell.gate_bar(p0, "bottom", p0.columns[1].xc)

    pad = pad_height() / 2
    arm, upper_arm = (track("Metal1", index) for index in PIN_ARM_TRACKS)

    # Y_N: NAND drains, round under D's gate contact, to the output inverter's gates
    low_bar = track("Metal1", 1)
    drain = nand_n.columns[0]
    cell.box("Metal1", round(plan.riser - strap(), 3), low_bar - pad, drain.x1, low_bar + pad)
    vertical(cell, plan.riser, low_bar - pad, y_n_low.y1)
    cell.box("Metal1", y_n_low.x0, y_n_low.y0, round(plan.riser + strap(), 3), y_n_low.y1)
    vertical(cell, plan.y_n_wall, y_n_low.y0, y_n_high.y1)
    cell.box("Metal1", y_n_high.x0, y_n_high.y0, round(plan.y_n_wall + strap(), 3), y_n_high.y1)
    vertical(cell, drain.xc, drain.y0, d_low.y1)
    middle = nand_p.columns[1]
    cell.box("Metal1", round(drain.xc - strap(), 3), d_low.y0, round(middle.xc + strap(), 3), d_low.y1)
    vertical(cell, middle.xc, d_low.y0, middle.y1)

    # ISO_N: ISO inverter drains to the NAND's second gate
    for drain, contact in ((n0.columns[0], iso_n_low), (p0.columns[0], iso_n_high)):
        cell.box("Metal1", drain.x0, min(drain.y0, contact.y0), drain.x1, max(drain.y1, contact.y1))
        cell.box("Metal1", contact.x0, contact.y0, drain.x1, contact.y1)
    vertical(cell, iso_n_low.xc, iso_n_low.y0, iso_n_high.y1)

    # D
    d_left = round(track("Metal2", 3) - landing(), 3)
    d_right = round(track("Metal2", 4) + landing(), 3)
    vertical(cell, d_low.xc, d_low.y0, arm + pad, "D")
    vertical(cell, d_high.xc, arm - pad, d_high.y1, "D")
    for level in (arm, upper_arm):
        cell.pin("D", "Metal1", Box(d_left, level - pad, d_right, level + pad))

    # ISO
    vertical(cell, iso_low.xc, iso_low.y0, iso_high.y1, "ISO")
    for level in (arm, upper_arm):
        cell.pin("ISO", "Metal1", Box(round(track("Metal2", SITES - 2) - landing(), 3), level - pad,
                                      round(track("Metal2", SITES - 1) + landing(), 3), level + pad))

    # Y
    low, high = n3.columns[0], p3.columns[0]
    cell.pin("Y", "Metal1", Box(low.x0, low.y0, low.x1, high.y1))
    for level in (arm, upper_arm):
        cell.pin("Y", "Metal1", Box(round(track("Metal2", 0) - landing(), 3), level - pad,
                                    round(track("Metal2", 1) + landing(), 3), level + pad))
    cell.boundary()
