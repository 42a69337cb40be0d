"""LEF abstract of a drawn cell: pins' Metal1 as PORT with their antenna areas, the rest of Metal1 as OBS."""

import klayout.db as kdb

from evelm import antenna
from evelm.draw import BOUNDARY, METAL1, METAL1_PIN

POWER = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def rectangles(region, dbu):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        box = polygon.bbox().to_dtype(dbu)
        boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def write(gds, name, site, directions, path):
    """directions: pin name -> INPUT or OUTPUT; supplies are found by name."""
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"cannot read {gds}: {str(error).splitlines()[0]}") from None
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds} has no cell {name}")
    dbu = layout.dbu
    outline = region(layout, cell, BOUNDARY).bbox().to_dtype(dbu)
    if outline.empty():
        raise LefError(f"{name} has no prBoundary")

    pins_region = region(layout, cell, METAL1_PIN).merged()
    ports = {}
    for pin, point in antenna.labels(layout, cell).items():
        touched = [polygon for polygon in pins_region.each() if polygon.inside(kdb.Point(point.x, point.y))]
        if not touched:
            raise LefError(f"label {pin} of {name} is on no pin shape")
        net = kdb.Region()
        for polygon in touched:
            net.insert(polygon)
        # every pin shape of the net, found by touching
        ports[pin] = pins_region.interacting(net)
    missing = (set(directions) | set(POWER)) - set(ports)
    if missing:
        raise LefError(f"{name} has no pin for {', '.join(sorted(missing))}")
    obstruction = region(layout, cell, METAL1) - pins_region
    try:
        areas = antenna.measure(layout, cell)
    except antenna.AntennaError as error:
        raise LefError(str(error)) from None

    lines = [f"# written by evelm build from the drawn layout of {name}", "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {outline.width():g} BY {outline.height():g} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    for pin in list(directions) + [pin for pin in POWER if pin in ports]:
        if pin in POWER:
            lines += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {POWER[pin]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"  PIN {pin}", f"    DIRECTION {directions[pin]} ;", "    USE SIGNAL ;"]
            lines += antenna.lef_lines(areas[pin])
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {left:g} {bottom:g} {right:g} {top:g} ;"
                  for left, bottom, right, top in rectangles(ports[pin], dbu)]
        lines += ["    END", f"  END {pin}"]
    lines += ["  OBS", "    LAYER Metal1 ;"]
    lines += [f"      RECT {left:g} {bottom:g} {right:g} {top:g} ;"
              for left, bottom, right, top in rectangles(obstruction, dbu)]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
