"""evelm build: GDS, CDL and LEF of each cell from its generator, and the CDL library."""

import datetime
import importlib
from collections import Counter
from pathlib import Path

import gdstk

from evelm import lef, ruletable, spice, template
from evelm.cells import CELLS, HERE, schematic

SITE = "CoreSite"
LIBRARY_CDL = "evelm.cdl"
RULES = Path(ruletable.__file__).with_name("rules.toml")
# GDS headers carry this time and not the build's, so two builds of a cell are equal byte for byte
STAMP = datetime.datetime(1970, 1, 1)


class BuildError(Exception):
    pass


class Rules(dict):
    """Rule values by entry; a generator asking for an entry the table lacks gets a BuildError."""

    def __init__(self, values, table):
        super().__init__(values)
        self.table = table

    def __missing__(self, name):
        raise BuildError(f"the rule table {self.table} has no entry {name}")


def shape_key(polygon):
    """Layer, datatype and points in nm, read from the least point in the direction of the lesser
    neighbour, so a shape drawn from another corner or the other way round has the same key."""
    points = [(round(x * 1000), round(y * 1000)) for x, y in polygon.points]
    start = points.index(min(points))
    forward = points[start:] + points[:start]
    backward = forward[:1] + forward[:0:-1]
    return polygon.layer, polygon.datatype, min(tuple(forward), tuple(backward))


def duplicates(cell):
    """Shapes of a gdstk cell drawn more than once, as {shape key: count}; labels are not shapes."""
    counts = Counter(shape_key(polygon) for polygon in cell.get_polygons(depth=0))
    return {key: count for key, count in counts.items() if count > 1}


def duplicates_in(gds):
    """duplicates() of every cell of a GDS file, by cell name, for the cells that have any."""
    if not Path(gds).is_file():
        raise BuildError(f"no GDS file {gds}")
    try:
        library = gdstk.read_gds(str(gds))
    except OSError:
        raise BuildError(f"cannot read {gds} as GDS") from None
    found = {cell.name: duplicates(cell) for cell in library.cells}
    return {name: shapes for name, shapes in found.items() if shapes}


def drawn():
    """Cells that have a generator, in name order."""
    return sorted(name for name in CELLS if (HERE / f"{name}.py").is_file())


def resolve(names):
    if names == ["all"]:
        return drawn()
    for name in names:
        if name not in CELLS:
            raise BuildError(f"unknown cell {name}; the library has {', '.join(sorted(CELLS))}")
        if name not in drawn():
            raise BuildError(f"{name} has no generator yet (evelm/cells/{name}.py)")
    return names


def temporary(path):
    return Path(str(path) + ".tmp")


def pin_info(name, ports):
    """The kit's *.PININFO line: inputs, outputs, then supplies, each in port order."""
    outputs = [output for output, _ in CELLS[name].outputs]
    kinds = {port: "B" if port.lower() in spice.RAILS else "O" if port in outputs else "I" for port in ports}
    return "*.PININFO " + " ".join(f"{port}:{kind}" for kind in "IOB" for port in ports if kinds[port] == kind)


def cdl_library(schematics):
    """One CDL library of {name: (subckt, schematic text)}: each schematic as written, its .SUBCKT line on
    the LEF's port order with the kit's pin directions after it."""
    lines = ["* written by evelm build from evelm/cells/CELL.spice, every drawn cell's schematic", ""]
    for name, (subckt, text) in sorted(schematics.items()):
        heading = False
        for line in text.splitlines():
            words = line.split()
            keyword = words[0].lower() if words else ""
            if keyword == ".subckt":
                if words[1:2] != [name]:
                    raise BuildError(f"the schematic of {name} holds a subckt {' '.join(words[1:2])}; "
                                     "the library takes the cell's own alone")
                lines += [f".SUBCKT {name} {' '.join(subckt.ports)}", pin_info(name, subckt.ports)]
                heading = True
            elif not (heading and line.startswith("+")):
                heading = False
                lines.append(".ENDS" if keyword == ".ends" else line)
        lines.append("")
    return "\n".join(lines)


def build(names, out=Path("build")):
    names = resolve(names)
    try:
        kit = template.load()
        rules = Rules({name: entry["value"] for name, entry in ruletable.load_rules(RULES).items()}, RULES)
    except (template.KitError, ruletable.RuleError) as error:
        raise BuildError(str(error)) from None

    # everything goes to temporary names first, and is renamed only once every cell is built
    pending = []
    schematics = {}
    try:
        for name in names:
            generator = importlib.import_module(f"evelm.cells.{name}")
            subckt = spice.read(schematic(name), name)
            cell = generator.build(kit, rules)

            gds = out / "gds" / f"{name}.gds"
            cdl = out / "cdl" / f"{name}.cdl"
            abstract = out / "lef" / f"{name}.lef"
            for path in (gds, cdl, abstract):
                path.parent.mkdir(parents=True, exist_ok=True)
            library = gdstk.Library(unit=1e-6, precision=1e-9)
            library.add(cell)
            pending.append(gds)
            library.write_gds(str(temporary(gds)), timestamp=STAMP)

            text = schematic(name).read_text()
            pending.append(cdl)
            temporary(cdl).write_text(f"* written by evelm build from evelm/cells/{name}.spice\n{text}")

            outputs = dict(CELLS[name].outputs)
            directions = {port: "OUTPUT" if port in outputs else "INPUT"
                          for port in subckt.ports if port.lower() not in spice.RAILS}
            pending.append(abstract)
            lef.write(str(temporary(gds)), name, SITE, directions, temporary(abstract))
            schematics[name] = (subckt, text)

        # the library, only from a build of every drawn cell
        if sorted(names) == drawn():
            library_cdl = out / "cdl" / LIBRARY_CDL
            pending.append(library_cdl)
            temporary(library_cdl).write_text(cdl_library(schematics))
        for path in pending:
            temporary(path).replace(path)
    except (spice.SpiceError, lef.LefError, ValueError, OSError) as error:
        raise BuildError(str(error)) from None
    finally:
        for path in pending:
            temporary(path).unlink(missing_ok=True)
    return names
