from meso.draw import Cell, row
from meso.template import SITE_WIDTH, rule

SITES = 3
DEVICES = []


def needed_width() -> float:
    return SITES * SITE_WIDTH + rule("grid")


def draw(cell: Cell, gds: dict) -> None:
    row(cell, 0, False, 0, cell.width)
    cell.boundary()
