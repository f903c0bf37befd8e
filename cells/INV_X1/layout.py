from meso.draw import Box, Cell, lv_nmos_low, lv_pmos_low, pad_height, row
from meso.device import Device
from meso.template import PIN_ARM_TRACKS, profile, rule, track

SITES = 4

DEVICES = [
    Device("MN0", "sg13_lv_nmos", w=0.54, l=0.13, gate="top"),
    Device("MP0", "sg13_lv_pmos", w=0.80, l=0.13, gate="bottom"),
]


def needed_width() -> float:
    device = 2 * (rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")) + DEVICES[0].l
    return profile().tap + 2 * rule("Act.b") + device


def draw(cell: Cell, gds: dict) -> None:
    shape = profile()
    width = cell.width
    row(cell, 0, False, 0, width)

    # devices
    x = shape.half_tap + rule("Act.b")
    nmos = cell.place(DEVICES[0], gds["MN0"], x, lv_nmos_low())
    pmos = cell.place(DEVICES[1], gds["MP0"], x, lv_pmos_low())
    cell.add("pSD", pmos.activ.grown(rule("pSD.c"), rule("pSD.i")))

    # supplies
    source, drain = nmos.columns
    cell.box("Metal1", source.x0, 0, source.x1, source.y1)
    source, drain = pmos.columns
    cell.box("Metal1", source.x0, source.y0, source.x1, cell.height)

    # input
    gate_low, gate_high = nmos.gate_metal[0], pmos.gate_metal[0]
    strap = Box(round(gate_low.x1 - 2 * rule("Cnt.a") + rule("V1.c"), 3), gate_low.y0, gate_low.x1, gate_high.y1)
    pad = pad_height() / 2
    arm = track("Metal1", PIN_ARM_TRACKS[0])
    cell.pin("A", "Metal1", strap)
    cell.pin("A", "Metal1", Box(track("Metal2", 0) - rule("V1.a") / 2 - rule("V1.c1"), arm - pad, strap.x1, arm + pad))

    # output
    column_x = round(nmos.columns[1].x1 + rule("M1.b"), 3)
    low_track, high_track = track("Metal1", 1), track("Metal1", 9)
    strap = Box(column_x, low_track - pad, column_x + rule("M1.a"), high_track + pad)
    cell.pin("Y", "Metal1", strap)
    for column, level in ((nmos.columns[1], low_track), (pmos.columns[1], high_track)):
        cell.pin("Y", "Metal1", Box(column.x0, level - pad, strap.x1, level + pad))
        cell.pin("Y", "Metal1", column)
    arm = track("Metal1", PIN_ARM_TRACKS[1])
    last = track("Metal2", SITES - 1)
    cell.pin("Y", "Metal1", Box(strap.x0, arm - pad, last + rule("V1.a") / 2 + rule("V1.c1"), arm + pad))
    cell.boundary()
