from meso.draw import Cell, row
from meso.template import rule

SITES = 4
DEVICES = []


def needed_width() -> float:
    return rule("HG.x")


def draw(cell: Cell, gds: dict) -> None:
    row(cell, 0, False, 0, cell.width)
    cell.boundary()
