from meso.draw import Cell, row

SITES = 2
DEVICES = []


def needed_width() -> float:
    return 0.0


def draw(cell: Cell, gds: dict) -> None:
    row(cell, 0, False, 0, cell.width)
    cell.box("Metal1", 0.24, 1.0, 0.24, 2.0)
    cell.boundary()
