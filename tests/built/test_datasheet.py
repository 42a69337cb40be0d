import pytest

from conftest import ROOT
from evelm import compare, datasheet, liberty
from evelm.cells import CELLS

EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = ROOT / "views" / "lib" / "evelm_typ_1p20V_25C.lib"
# The datasheet's own point (sg13g2_inv_1 driving, four sg13g2_inv_1 loading) lies on no grid point of the
# tables, and the inverter's edge is no ramp. So the bench is run with ideal ramps of the second transition
# and a capacitor of the second load of the tables, a grid point of both axes, where Liberty needs no
# interpolation and states what the bench measures.
ROW, COLUMN = 1, 1
# ev_fa_x1's Liberty loads the output that is not timed by the smallest load, the bench loads both alike
SINGLE = [cell for cell in CELLS if not CELLS[cell].more]


@pytest.fixture(scope="module")
def grid_run(tmp_path_factory):
    library = liberty.read(LIBERTY)
    template = liberty.find(library, "lu_table_template", "delay_7x7")
    transition, load = liberty.index(template, "index_1")[ROW], liberty.index(template, "index_2")[COLUMN]
    for cell in SINGLE:
        if not (EXTRACTED / f"{cell}.spice").is_file():
            pytest.fail(f"no extracted netlist of {cell}; run make lib first")
    sides = [compare.our_side(cell, EXTRACTED / f"{cell}.spice") for cell in SINGLE]
    result = datasheet.bench(sides, "typ", tmp_path_factory.mktemp("grid"), transition, 1e3 * load)
    return library, result, load


def table_value(library, group, kind):
    _index_1, _index_2, rows = liberty.lookup_table(library, liberty.find(group, kind))
    return rows[ROW][COLUMN]


@pytest.mark.parametrize("cell", SINGLE)
def test_delay_and_transition_match_our_liberty(grid_run, cell):
    library, result, _load = grid_run
    body = liberty.find(library, "cell", cell)
    edges = [edge for edge in result.edges if edge.side == cell]
    assert edges
    # A group holds the slowest of the states that its `when` allows, so each is held to the slowest
    # edge on the bench among those states.
    found = {}
    for edge in edges:
        group = datasheet.arc_group(body, edge.output, edge.pin, datasheet.state_of(edge.state))
        found.setdefault((edge.pin, edge.output_edge, id(group)), (group, []))[1].append(edge)
    for group, members in found.values():
        edge = max(members, key=lambda member: member.delay_ps)
        delay = 1e3 * table_value(library, group, f"cell_{edge.output_edge}")
        transition = 1e3 * table_value(library, group, f"{edge.output_edge}_transition")
        print(f"{cell} {edge.pin} {edge.edge} {edge.state}, slowest of {len(members)}: delay {edge.delay_ps:.1f} "
              f"against {delay:.1f} ps, transition {edge.transition_ps:.1f} against {transition:.1f} ps")
        assert edge.delay_ps == pytest.approx(delay, rel=0.05)
        assert edge.transition_ps == pytest.approx(transition, rel=0.05)


@pytest.mark.parametrize("cell", SINGLE)
def test_cycle_energy_matches_our_liberty(grid_run, cell):
    # Liberty's internal power leaves out the load's C V^2 on the charging edge and the leakage, both of
    # which are in the cycle's energy on the bench; the leakage is a thousandth of a fJ here
    library, result, load = grid_run
    _process, vdd, _temperature = compare.POINTS[datasheet.POINTS["typ"]]
    side = next(side for side in result.sides if side.label == cell)
    body = liberty.find(library, "cell", cell)
    half = datasheet.HALF_PERIOD
    cycles = [cycle for cycle in result.cycles if cycle.side == cell]
    assert cycles
    for cycle in cycles:
        state = datasheet.state_of(cycle.state)
        group = datasheet.arc_group(body, "X", cycle.pin, state, "internal_power")
        internal = 1e3 * (table_value(library, group, "rise_power") + table_value(library, group, "fall_power"))
        leakage = [result.leakage[(cell, compare.state_name({pin: {**state, cycle.pin: level}[pin]
                                                            for pin in side.inputs}))] for level in (0, 1)]
        # low before the rise and after the fall, high between them
        leaked = 1e-12 * 1e15 * (leakage[0] * (compare.EDGE_AT + half) + leakage[1] * half)
        expected = internal + 1e3 * load * vdd ** 2 + leaked
        print(f"{cell} {cycle.pin} {cycle.state}: {cycle.cell_fj:.2f} against {expected:.2f} fJ "
              f"(internal power {internal:.2f} fJ)")
        assert cycle.cell_fj == pytest.approx(expected, rel=0.05)
