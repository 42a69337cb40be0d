"""Every figure of the datasheet bench as it ran before its savings, for tests/test_datasheet.py to hold
the bench to: each cell and its kit neighbours in one deck, with the leakage copies and an operating point
in the same deck, four separate sg13g2_inv_1 loads on each output, and Gear integration alone. ev_g_x1 and
ev_gs_x1 at typ and ev_p_x1 and ev_ps_x1 at slow, on their schematics and the kit's netlists.

    .venv/bin/python tests/cases/sheet_figures.py > tests/cases/sheet_figures.tsv
"""

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from evelm import compare, datasheet, spice  # noqa: E402
from evelm.cells import schematic  # noqa: E402

COMMAND = ".venv/bin/python tests/cases/sheet_figures.py > tests/cases/sheet_figures.tsv"
RUNS = {"typ": ("ev_g_x1", "ev_gs_x1"), "slow": ("ev_p_x1", "ev_ps_x1")}
OPTIONS = (".option method=gear",)


def netlists(folder, cells):
    """Our schematics and the kit's netlists, as tests/test_datasheet.py's netlists fixture has them."""
    for cell in cells:
        (folder / f"{cell}.spice").write_text(schematic(cell).read_text())
        for neighbour in datasheet.CELLS[cell].neighbours:
            for part in compare.kit_parts(neighbour.name):
                (folder / f"{part}.spice").write_text(spice.kit_cell(part).text())


def rows(point, cell, result):
    """(point, cell, kind, side, pin, state, edge, output, value) of every figure of a cell's run."""
    found = []
    for edge in result.edges:
        where = (edge.side, edge.pin, edge.state, edge.edge, edge.output)
        found += [("delay_ps", *where, edge.delay_ps), ("transition_ps", *where, edge.transition_ps),
                  ("input_transition_ps", *where, edge.input_transition_ps)]
    for cycle in result.cycles:
        where = (cycle.side, cycle.pin, cycle.state, "", "")
        found += [("cell_fj", *where, cycle.cell_fj), ("drivers_fj", *where, cycle.drivers_fj),
                  ("peak_ua", *where, cycle.peak_ua)]
        found += [(f"settle_{edge}_na", cycle.side, cycle.pin, cycle.state, edge, "", value)
                  for edge, value in cycle.settle_na.items()]
    found += [("leakage_pw", side, "", state, "", "", value) for (side, state), value in result.leakage.items()]
    return [(point, cell, *row) for row in found]


def main():
    folder = Path(tempfile.mkdtemp(prefix="sheet_figures_"))
    (folder / "netlists").mkdir()
    print(f"# {COMMAND}")
    for point, cells in RUNS.items():
        netlists(folder / "netlists", cells)
        sources = datasheet.Sources(folder / "netlists", ROOT / "views" / "lef", ROOT / "views" / "lib",
                                    folder / "fanout.json")
        for cell in cells:
            sides = datasheet.sides_of(cell, sources)
            result = compare.run(sides, datasheet.POINTS[point], folder / cell / point,
                                 half=datasheet.HALF_PERIOD, options=OPTIONS)
            for row in rows(point, cell, result):
                print("\t".join(str(value) for value in row[:-1]) + f"\t{row[-1]!r}")


if __name__ == "__main__":
    main()
