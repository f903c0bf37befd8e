from meso.device import BuildError, Device
from meso.draw import Box, Cell, Placed, activ_length, column_pitch, landing, lv_nmos_low, lv_pmos_high, pad_height, row
from meso.template import PIN_ARM_TRACKS, profile, rule, snap, track

SITES = 9

# Both stages share one Activ a side, the first stage (A to A_N) on the left, sources shared between them.
DEVICES = [
    Device("MN0+MN1", "sg13_lv_nmos", w=5.1, l=0.13, nf=6, gate="none"),
    Device("MP0+MP1", "sg13_lv_pmos", w=4.74, l=0.13, nf=6, gate="none"),
]
FIRST = 2                   # fingers of the first stage, at the left end of each Activ


# DIMENSIONS

def strap() -> float:
    return rule("M1.a") / 2


def pad() -> float:
    return rule("Cnt.a") / 2 + rule("Cnt.d")


def upright() -> float:
    """Half height of a contact's Metal1 cover with its endcaps above and below."""
    return rule("Cnt.a") / 2 + rule("M1.c1")


def contact_depth() -> float:
    """Activ edge to the centre of an A_N gate contact, M1.b clear of the columns (which stop Cnt.c inside the Activ)."""
    return round(rule("M1.b") + upright() - rule("Cnt.c"), 3)


def contact_shift() -> float:
    """Shared source column to the A_N gate contact: Gat.b from the last A gate, and M1.b from the X strap."""
    low = DEVICES[0].l / 2 - column_pitch(DEVICES[0]) / 2 + rule("Gat.b") + pad()
    high = column_pitch(DEVICES[0]) - strap() - rule("M1.b") - rule("Cnt.a") / 2
    if low > high + 1e-6:
        raise BuildError(f"BUF_X4: no room for the A_N gate contact ({low:.3f} to {high:.3f} um past the column)")
    return round(high, 3)


def pmos_low() -> float:
    """Lowest PMOS Activ whose A_N gate pad keeps Gat.d to the inner ntap1 strip."""
    return round(profile().ntap_inner_top + rule("Gat.d") + pad() + contact_depth(), 3)


def nmos_high() -> float:
    return round(profile().ptap_inner - rule("Gat.d") - pad() - contact_depth(), 3)


def activ_left() -> float:
    return round(profile().half_tap + rule("Act.b"), 3)


def needed_width() -> float:
    return round(activ_left() + activ_length(DEVICES[0]) + rule("Act.b") + profile().half_tap, 3)


# DRAWING

def vertical(cell: Cell, x: float, y0: float, y1: float, net: str | None = None) -> Box:
    shape = Box(round(x - strap(), 3), round(min(y0, y1), 3), round(x + strap(), 3), round(max(y0, y1), 3))
    return cell.pin(net, "Metal1", shape) if net else cell.add("Metal1", shape)


def arm(cell: Cell, net: str, level: float, first: int, last: int, reach: float | None = None) -> None:
    """A pin arm over Metal2 tracks first to last, reaching left to x = reach where it must meet a strap."""
    half = pad_height() / 2
    left = round(track("Metal2", first) - landing(), 3)
    left = left if reach is None else min(left, reach)
    cell.pin(net, "Metal1", Box(left, round(level - half, 3), round(track("Metal2", last) + landing(), 3),
                                round(level + half, 3)))


def output_gates(cell: Cell, placed: Placed, x: float, side: str) -> Box:
    """Join the output fingers by a Gat.a bar beside the Activ and contact it at x, contact_depth() off the Activ.

    Returns the contact's Metal1 cover, upright so that it keeps M1.b to the X strap.
    """
    activ = placed.activ
    gates = placed.gates[FIRST:]
    space, width = rule("Gat.d"), rule("Gat.a")
    if side == "top":
        low, centre = round(activ.y1 + space, 3), round(activ.y1 + contact_depth(), 3)
    else:
        low, centre = round(activ.y0 - space - width, 3), round(activ.y0 - contact_depth(), 3)
    half = pad()
    cell.box("GatPoly", round(x - half, 3), low, gates[-1].x1, round(low + width, 3))
    cell.box("GatPoly", round(x - half, 3), round(centre - half, 3), round(x + half, 3), round(centre + half, 3))
    cell.contact(x, centre, endcap="y")
    cover = upright()
    return Box(round(x - rule("Cnt.a") / 2, 3), round(centre - cover, 3), round(x + rule("Cnt.a") / 2, 3),
               round(centre + cover, 3))


def draw(cell: Cell, gds: dict) -> None:
    row(cell, 0, False, 0, cell.width)

    # devices
    nmos_device, pmos_device = DEVICES
    if lv_nmos_low() + nmos_device.finger > nmos_high() + 1e-6:
        raise BuildError(f"{cell.name}: NMOS fingers of {nmos_device.finger} um leave no room for the gate contacts")
    if pmos_low() + pmos_device.finger > lv_pmos_high() + 1e-6:
        raise BuildError(f"{cell.name}: PMOS fingers of {pmos_device.finger} um leave no room for the gate contacts")
    x = activ_left()
    nmos = cell.place(nmos_device, gds[nmos_device.name], x, lv_nmos_low())
    pmos = cell.place(pmos_device, gds[pmos_device.name], x, round(lv_pmos_high() - pmos_device.finger, 3))
    cell.add("pSD", pmos.activ.grown(rule("pSD.c"), rule("pSD.i")))

    # supplies on the even columns
    for column in nmos.columns[0::2]:
        cell.box("Metal1", column.x0, 0, column.x1, column.y1)
    for column in pmos.columns[0::2]:
        cell.box("Metal1", column.x0, column.y0, column.x1, cell.height)

    # A, contacted over the outer source column
    source = nmos.columns[0].xc
    first_n = Placed(nmos.device, nmos.activ, [], nmos.gates[:FIRST], [])
    first_p = Placed(pmos.device, pmos.activ, [], pmos.gates[:FIRST], [])
    low = cell.gate_bar(first_n, "top", source)
    high = cell.gate_bar(first_p, "bottom", source)
    vertical(cell, source, low.y0, high.y1, "A")
    arm(cell, "A", track("Metal1", PIN_ARM_TRACKS[0]), 0, 1)

    # A_N, from the first-stage drains to the output gates past the shared source
    shared = nmos.columns[FIRST].xc
    contact_x = round(shared + contact_shift(), 3)
    low = output_gates(cell, nmos, contact_x, "top")
    high = output_gates(cell, pmos, contact_x, "bottom")
    drain = nmos.columns[1].xc
    vertical(cell, drain, nmos.columns[1].y1, low.yc)
    vertical(cell, drain, high.yc, pmos.columns[1].y0)
    for contact in (low, high):
        cell.box("Metal1", round(drain - strap(), 3), round(contact.yc - strap(), 3), contact.x1,
                 round(contact.yc + strap(), 3))

    # A_N crosses the channel midway between the A and X straps to keep its coupling to both small
    first_x = nmos.columns[FIRST + 1].xc
    vertical(cell, snap((source + first_x) / 2), low.yc, high.yc)

    # X, a strap on each drain column of the output stage
    for index in range(FIRST + 1, len(nmos.columns), 2):
        bottom, top = nmos.columns[index], pmos.columns[index]
        vertical(cell, bottom.xc, bottom.y0, top.y1, "X")
        cell.pin("X", "Metal1", bottom)
        cell.pin("X", "Metal1", top)
    arm(cell, "X", track("Metal1", PIN_ARM_TRACKS[1]), 4, 6, round(first_x - strap(), 3))
    cell.boundary()
