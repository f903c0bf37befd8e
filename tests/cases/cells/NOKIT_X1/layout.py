from meso.draw import Cell, row
from meso.device import Device

SITES = 4
DEVICES = [
    Device("MN0", "nokit_nmos", w=0.54, l=0.13),
]


def needed_width() -> float:
    return 0.0


def draw(cell: Cell, gds: dict) -> None:
    row(cell, 0, False, 0, cell.width)
    cell.boundary()
