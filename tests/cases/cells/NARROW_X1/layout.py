from meso.draw import Cell, row
from meso.template import SITE_WIDTH

SITES = 3
DEVICES = []


def needed_width() -> float:
    return (SITES + 1) * SITE_WIDTH


def draw(cell: Cell, gds: dict) -> None:
    row(cell, 0, False, 0, cell.width)
    cell.boundary()
