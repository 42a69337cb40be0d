"""evelm build: GDS, CDL and LEF of each cell from its generator."""

import importlib
from pathlib import Path

import gdstk

from evelm import lef, ruletable, spice, template
from evelm.cells import CELLS, HERE, schematic

SITE = "CoreSite"


class BuildError(Exception):
    pass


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


def build(names, out=Path("build")):
    names = resolve(names)
    try:
        kit = template.load()
        rules = {name: entry["value"] for name, entry in ruletable.load_rules().items()}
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
            library.write_gds(str(gds) + ".tmp")
            pending.append(gds)

            text = schematic(name).read_text()
            Path(str(cdl) + ".tmp").write_text(f"* written by evelm build from evelm/cells/{name}.spice\n{text}")
            pending.append(cdl)

            output = CELLS[name].output
            directions = {port: "OUTPUT" if port == output else "INPUT"
                          for port in subckt.ports if port.lower() not in spice.RAILS}
            lef.write(str(gds) + ".tmp", name, SITE, directions, Path(str(abstract) + ".tmp"))
            pending.append(abstract)
    except (spice.SpiceError, lef.LefError, ValueError, OSError) as error:
        for path in pending:
            Path(str(path) + ".tmp").unlink(missing_ok=True)
        raise BuildError(str(error)) from None
    for path in pending:
        Path(str(path) + ".tmp").replace(path)
    return names
