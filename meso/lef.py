from pathlib import Path

import klayout.db as db

from meso.template import DBU, SITE

ROUTING = ("Metal1", "Metal2")
SUPPLIES = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND", "VSSH": "GROUND"}
DIRECTIONS = {"A": "INPUT", "D": "INPUT", "ISO": "INPUT", "EN": "INPUT", "X": "OUTPUT", "Y": "OUTPUT"}


def rect(box: db.Box) -> str:
    return f"RECT {box.left * DBU:.3f} {box.bottom * DBU:.3f} {box.right * DBU:.3f} {box.top * DBU:.3f} ;"


def rectangles(region: db.Region) -> list[db.Box]:
    pieces = region.merged().decompose_trapezoids(db.Polygon.TD_simple)
    return sorted((piece.bbox() for piece in pieces), key=lambda box: (box.bottom, box.left))


def write(cell, path: Path) -> None:
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {cell.width:.3f} BY {cell.height:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    covered = {name: db.Region() for name in ROUTING}
    for net in sorted(cell.pins, key=lambda name: (name in SUPPLIES, name)):
        use = SUPPLIES.get(net, "SIGNAL")
        lines += [f"  PIN {net}", f"    DIRECTION {DIRECTIONS.get(net, 'INOUT')} ;", f"    USE {use} ;"]
        if net in ("VDD", "VSS"):
            lines.append("    SHAPE ABUTMENT ;")

        # One PORT for each connected group, because a LEF reader takes the shapes of
        # one PORT as joined. Shapes that meet at a corner only are kept apart.
        for name in ROUTING:
            shapes = db.Region([box.db() for layer_name, box in cell.pins[net] if layer_name == name]).merged(True, 0)
            covered[name] += shapes
            groups = sorted(shapes.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
            for polygon in groups:
                lines += ["    PORT", f"      LAYER {name} ;"]
                lines += [f"        {rect(piece)}" for piece in rectangles(db.Region(polygon))]
                lines.append("    END")
        lines.append(f"  END {net}")
    obstruction = []
    for name in ROUTING:
        rest = cell.region(name) - covered[name]
        if rest.is_empty():
            continue
        obstruction.append(f"    LAYER {name} ;")
        obstruction += [f"      {rect(piece)}" for piece in rectangles(rest)]
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text("\n".join(lines))
    partial.replace(path)


def write_site(path: Path) -> None:
    from meso.template import ROW_HEIGHT, SITE_WIDTH
    lines = [
        "VERSION 5.8 ;",
        "",
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {SITE_WIDTH:.3f} BY {ROW_HEIGHT:.3f} ;",
        f"END {SITE}",
        "",
        "END LIBRARY",
        "",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
