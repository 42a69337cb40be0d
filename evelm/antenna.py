"""Antenna areas of a drawn cell's pins: the gate and the diffusion that each pin's Metal1 reaches."""

from dataclasses import dataclass

import klayout.db as kdb

from evelm.draw import ACTIV, CONT, GATPOLY, METAL1, METAL1_LABEL

LAYERS = {"Activ": ACTIV, "GatPoly": GATPOLY, "Cont": CONT, "Metal1": METAL1}


class AntennaError(Exception):
    pass


@dataclass(frozen=True)
class Areas:
    """Square microns on the pin's net: gate poly over Activ, and Activ outside the gates."""

    gate: float
    diffusion: float


def labels(layout, cell):
    """Label text -> position of every Metal1 label in the cell itself."""
    index = layout.find_layer(*METAL1_LABEL)
    if index is None:
        return {}
    return {shape.text_string: shape.text.trans.disp for shape in cell.shapes(index).each() if shape.is_text()}


def measure(layout, cell):
    """Areas of every labelled net of the cell, by label."""
    # A layer may be empty in one cell (the kit's antenna diode has no GatPoly), but a layout without it
    # at all is not one of this kit's.
    missing = [f"{name} ({layer[0]}/{layer[1]})" for name, layer in LAYERS.items()
               if layout.find_layer(*layer) is None]
    if missing:
        raise AntennaError(f"the layout of {cell.name} has no {', '.join(missing)}; "
                           "its antenna areas cannot be measured")

    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_layer(layout.find_layer(*layer), name) for name, layer in LAYERS.items()}
    gate = layers["GatPoly"] & layers["Activ"]
    diffusion = layers["Activ"] - layers["GatPoly"]
    extractor.register(gate, "gate")
    extractor.register(diffusion, "diffusion")

    # gates join their poly, source and drain join Cont; gate and diffusion only touch
    for layer in (layers["GatPoly"], layers["Cont"], layers["Metal1"], gate, diffusion):
        extractor.connect(layer)
    extractor.connect(gate, layers["GatPoly"])
    extractor.connect(layers["GatPoly"], layers["Cont"])
    extractor.connect(diffusion, layers["Cont"])
    extractor.connect(layers["Cont"], layers["Metal1"])
    extractor.extract_netlist()

    square = layout.dbu ** 2
    found = {}
    for pin, point in labels(layout, cell).items():
        net = extractor.probe_net(layers["Metal1"], kdb.Point(point.x, point.y))
        if net is None:
            raise AntennaError(f"label {pin} of {cell.name} is on no Metal1")
        found[pin] = Areas(extractor.shapes_of_net(net, gate, True).merged().area() * square,
                           extractor.shapes_of_net(net, diffusion, True).merged().area() * square)
    return found


def area_text(value):
    """Square microns to four places, as the kit's LEF writes them (0.204, not 0.2040)."""
    return f"{value:.4f}".rstrip("0").rstrip(".")


def lef_lines(areas):
    """A signal pin's antenna lines in the kit's form; a pin with no gate or no diffusion gets no line for it."""
    lines = []
    if round(areas.diffusion, 4) > 0:
        lines.append(f"    ANTENNADIFFAREA {area_text(areas.diffusion)} LAYER Metal1 ;")
    if round(areas.gate, 4) > 0:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {area_text(areas.gate)} LAYER Metal1 ;"]
    return lines
