from meso.draw import Box, Cell, activ_length, gate_pad_width, landing, lv_nmos_low, pad_height, pad_reach, row
from meso.device import Device
from meso.template import PIN_ARM_TRACKS, profile, rule, track

SITES = 7
OFFSET = 0.23               # gate contact nearer the Activ than pad_offset(), so four fingers fit in 7 sites

# The PMOS fingers fill the height between their gate pad and the rail ntap1 strip's implant.
DEVICES = [
    Device("MN0", "sg13_lv_nmos", w=2.56, l=0.13, nf=4, gate="none"),
    Device("MP0", "sg13_lv_pmos", w=3.64, l=0.13, nf=4, gate="none"),
]


# DIMENSIONS

def activ_left() -> float:
    return round(profile().half_tap + rule("Gat.d") + gate_pad_width() / 2 + OFFSET, 3)


def pmos_low() -> float:
    """Lowest PMOS Activ, set by its gate pad rather than by pSD."""
    return round(profile().ntap_inner_top + pad_reach(OFFSET) + rule("Gat.d"), 3)


def needed_width() -> float:
    return activ_left() + activ_length(DEVICES[0]) + rule("Act.b") + profile().half_tap


# DRAWING

def arm(cell: Cell, net: str, level: float, first: int) -> None:
    pad = pad_height() / 2
    cell.pin(net, "Metal1", Box(round(track("Metal2", first) - landing(), 3), round(level - pad, 3),
                                round(track("Metal2", first + 1) + landing(), 3), round(level + pad, 3)))


def draw(cell: Cell, gds: dict) -> None:
    row(cell, 0, False, 0, cell.width)

    # devices
    x = activ_left()
    nmos = cell.place(DEVICES[0], gds["MN0"], x, lv_nmos_low())
    pmos = cell.place(DEVICES[1], gds["MP0"], x, pmos_low())
    cell.add("pSD", pmos.activ.grown(rule("pSD.c"), rule("pSD.i")))

    # supplies
    for column in nmos.columns[0::2]:
        cell.box("Metal1", column.x0, 0, column.x1, column.y1)
    for column in pmos.columns[0::2]:
        cell.box("Metal1", column.x0, column.y0, column.x1, cell.height)

    # input
    low = cell.gate_pad(nmos, "top", "left", OFFSET)
    high = cell.gate_pad(pmos, "bottom", "left", OFFSET)
    cell.pin("A", "Metal1", Box(low.x0, low.y0, low.x1, high.y1))
    arm(cell, "A", track("Metal1", PIN_ARM_TRACKS[0]), 0)

    # output, drains joined past the middle source column
    width, space = rule("M1.a"), rule("M1.b")
    inner, outer = nmos.columns[1], nmos.columns[3]
    bottom = round(nmos.columns[2].y1 + space, 3)
    cell.pin("Y", "Metal1", Box(inner.x0, inner.y0, inner.x1, round(bottom + width, 3)))
    cell.pin("Y", "Metal1", Box(inner.x0, bottom, outer.x1, round(bottom + width, 3)))
    inner, outer = pmos.columns[1], pmos.columns[3]
    top = round(pmos.columns[2].y0 - space, 3)
    cell.pin("Y", "Metal1", Box(inner.x0, round(top - width, 3), inner.x1, inner.y1))
    cell.pin("Y", "Metal1", Box(inner.x0, round(top - width, 3), outer.x1, top))
    cell.pin("Y", "Metal1", Box(outer.x0, nmos.columns[3].y0, outer.x1, outer.y1))
    arm(cell, "Y", track("Metal1", PIN_ARM_TRACKS[1]), 4)
    cell.boundary()
