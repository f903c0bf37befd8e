from meso.draw import (Box, Cell, activ_length, gate_pad_width, landing, lv_nmos_low, lv_pmos_beside_low, pad_height,
                       pad_offset, row)
from meso.device import Device
from meso.template import PIN_ARM_TRACKS, profile, rule, track

SITES = 5

DEVICES = [
    Device("MN0", "sg13_lv_nmos", w=1.6, l=0.13, nf=2, gate="none"),
    Device("MP0", "sg13_lv_pmos", w=1.84, l=0.13, nf=2, gate="none"),
]


def activ_left() -> float:
    """Gate pads between the edge strip and the Activ."""
    return round(profile().half_tap + rule("Gat.d") + gate_pad_width() / 2 + pad_offset(), 3)


def needed_width() -> float:
    return activ_left() + activ_length(DEVICES[0]) + rule("Act.b") + profile().half_tap


def draw(cell: Cell, gds: dict) -> None:
    row(cell, 0, False, 0, cell.width)

    # devices, drains shared in the middle
    x = activ_left()
    nmos = cell.place(DEVICES[0], gds["MN0"], x, lv_nmos_low())
    pmos = cell.place(DEVICES[1], gds["MP0"], x, lv_pmos_beside_low())
    cell.add("pSD", pmos.activ.grown(rule("pSD.c"), rule("pSD.i")))

    # supplies
    for column in (nmos.columns[0], nmos.columns[2]):
        cell.box("Metal1", column.x0, 0, column.x1, column.y1)
    for column in (pmos.columns[0], pmos.columns[2]):
        cell.box("Metal1", column.x0, column.y0, column.x1, cell.height)

    # input, contacted beside the Activ on the left
    low = cell.gate_pad(nmos, "top", "left")
    high = cell.gate_pad(pmos, "bottom", "left")
    pad = pad_height() / 2
    arm = track("Metal1", PIN_ARM_TRACKS[0])
    cell.pin("A", "Metal1", Box(low.x0, low.y0, low.x1, high.y1))
    cell.pin("A", "Metal1", Box(round(track("Metal2", 0) - landing(), 3), arm - pad,
                                round(track("Metal2", 1) + landing(), 3), arm + pad))

    # output, one strap between the drain columns
    drain_low, drain_high = nmos.columns[1], pmos.columns[1]
    cell.pin("Y", "Metal1", Box(drain_low.x0, drain_low.y0, drain_low.x1, drain_high.y1))
    arm = track("Metal1", PIN_ARM_TRACKS[1])
    cell.pin("Y", "Metal1", Box(round(track("Metal2", 2) - landing(), 3), arm - pad,
                                round(track("Metal2", 3) + landing(), 3), arm + pad))
    cell.boundary()
