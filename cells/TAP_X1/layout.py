from meso.draw import Box, Cell, ntap, ptap, row
from meso.template import ROW_HEIGHT, profile

SITES = 1
DEVICES = []


def needed_width() -> float:
    return 0.0


def draw(cell: Cell, gds: dict) -> None:
    shape = profile()
    half = shape.half_tap
    row(cell, 0, False, 0, cell.width, ptap_inner=False, ntap_inner=False)

    # one tap column, since two half strips one site apart leave less than Act.b between them
    ptap(cell, Box(-half, -half, cell.width + half, shape.ptap_inner_top))
    ntap(cell, Box(-half, shape.ntap_inner, cell.width + half, ROW_HEIGHT + half))
    cell.boundary()
