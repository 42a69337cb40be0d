"""evelm build: GDS, CDL and LEF of each cell from its generator."""

import importlib
from pathlib import Path

import gdstk

from evelm import lef, ruletable, spice, template
from evelm.cells import CELLS, HERE, schematic

SITE = "CoreSite"
RULES = Path(ruletable.__file__).with_name("rules.toml")


class BuildError(Exception):
    pass


class Rules(dict):
    """Rule values by entry; a generator asking for an entry the table lacks gets a BuildError."""

    def __init__(self, values, table):
        super().__init__(values)
        self.table = table

    def __missing__(self, name):
        raise BuildError(f"the rule table {self.table} has no entry {name}")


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


def build(names, out=Path("build")):
    names = resolve(names)
    try:
        kit = template.load()
        rules = Rules({name: entry["value"] for name, entry in ruletable.load_rules(RULES).items()}, RULES)
    except (template.KitError, ruletable.RuleError) as error:
        raise BuildError(str(error)) from None

    # everything goes to temporary names first, and is renamed only once every cell is built
    pending = []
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
            library.write_gds(str(temporary(gds)))

            text = schematic(name).read_text()
            pending.append(cdl)
            temporary(cdl).write_text(f"* written by evelm build from evelm/cells/{name}.spice\n{text}")

            outputs = dict(CELLS[name].outputs)
            directions = {port: "OUTPUT" if port in outputs else "INPUT"
                          for port in subckt.ports if port.lower() not in spice.RAILS}
            pending.append(abstract)
            lef.write(str(temporary(gds)), name, SITE, directions, temporary(abstract))
        for path in pending:
            temporary(path).replace(path)
    except (spice.SpiceError, lef.LefError, ValueError, OSError) as error:
        raise BuildError(str(error)) from None
    finally:
        for path in pending:
            temporary(path).unlink(missing_ok=True)
    return names
