from pathlib import Path

import pytest

from evelm import char, liberty, views
from evelm.cells import schematic

ROOT = Path(__file__).resolve().parents[1]


def cell(name):
    return char.target(name, schematic(name), ROOT / "views" / "lef" / f"{name}.lef")


def g_arcs():
    """The three side states of ev_g_x1's G, all positive unate."""
    arcs = [arc for arc in cell("ev_g_x1").arcs() if arc.pin == "G"]
    assert len(arcs) == 3 and len({arc.group for arc in arcs}) == 1
    return arcs


# the choice at the screening point

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_slower_of_two_unequal_states_is_kept_alone(order):
    arcs = g_arcs()[:2]
    figures = {arcs[order[0]]: (100e-12, 30e-12), arcs[order[1]]: (80e-12, 30e-12)}
    assert char.choose(figures, arcs) == [arcs[order[0]]]


@pytest.mark.parametrize("share, kept", [(char.TIE - 0.001, True), (char.TIE + 0.001, False)])
def test_a_state_just_inside_the_tie_runs_too(share, kept):
    slow, other, _ = g_arcs()
    figures = {slow: (100e-12, 30e-12), other: ((1 - share) * 100e-12, 40e-12)}
    assert char.choose(figures, [slow, other]) == ([slow, other] if kept else [slow])


@pytest.mark.parametrize("delay_share, transition_share, kept", [
    (char.SAME_DELAY - 0.001, char.SAME_TRANSITION - 0.001, False),
    (char.SAME_DELAY + 0.001, char.SAME_TRANSITION - 0.001, True),
    (char.SAME_DELAY - 0.001, char.SAME_TRANSITION + 0.001, True),
    (char.SAME_DELAY - 0.001, -char.SAME_TRANSITION - 0.001, True),
])
def test_only_a_twin_of_the_slowest_is_left_out(delay_share, transition_share, kept):
    slow, other, _ = g_arcs()
    figures = {slow: (100e-12, 30e-12), other: ((1 - delay_share) * 100e-12, (1 + transition_share) * 30e-12)}
    assert char.choose(figures, [slow, other]) == ([slow, other] if kept else [slow])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_tie_with_unequal_transitions_runs_both(order):
    arcs = g_arcs()[:2]
    figures = {arcs[order[0]]: (100e-12, 30e-12), arcs[order[1]]: (100e-12, 34e-12)}
    assert sorted(char.choose(figures, arcs), key=arcs.index) == arcs


def test_a_tie_with_equal_transitions_runs_one():
    arcs = g_arcs()[:2]
    figures = {arc: (100e-12, 30e-12) for arc in arcs}
    assert len(char.choose(figures, arcs)) == 1


def test_a_missing_state_fails():
    arcs = g_arcs()
    figures = {arc: (100e-12, 30e-12) for arc in arcs[:2]}
    with pytest.raises(char.CharError, match="no screening figure for side state P=1 H=0"):
        char.choose(figures, arcs)


@pytest.mark.parametrize("figure", [(0.0, 30e-12), (100e-12, -1e-12), (float("nan"), 30e-12)])
def test_a_figure_that_is_not_positive_fails(figure):
    arcs = g_arcs()[:2]
    figures = {arcs[0]: (100e-12, 30e-12), arcs[1]: figure}
    with pytest.raises(char.CharError, match="not positive"):
        char.choose(figures, arcs)


def test_no_state_fails():
    with pytest.raises(char.CharError):
        char.choose({}, [])


def test_each_edge_keeps_its_own_slowest():
    target = cell("ev_g_x1")
    slow_first, slow_second, third = g_arcs()
    items = [char.Item(number, "arc", target, dict(arc.side), pin="G", arc=arc)
             for number, arc in enumerate((slow_first, slow_second, third), 1)]
    # delay and transition of the first and second edge, then charges and levels
    values = {1: [100e-12, 50e-12, 30e-12, 30e-12, 0, 0, 0, 0],
              2: [50e-12, 100e-12, 30e-12, 30e-12, 0, 0, 0, 0],
              3: [60e-12, 60e-12, 30e-12, 30e-12, 0, 0, 0, 0]}
    kept = char.chosen_arcs([target], items, values)
    singles = {("ev_g_x1", arc): 0 for arc in target.arcs() if arc.pin != "G"}
    assert kept == {("ev_g_x1", slow_first): 1, ("ev_g_x1", slow_second): 2, **singles}


def test_only_shared_groups_are_screened():
    target = cell("ev_g_x1")
    items = char.screen_plan([target], char.corner("typ"))
    assert [item.arc for item in items] == g_arcs()
    assert {(item.row, item.column) for item in items} == {char.SCREEN}


# the written groups

def tables(number, size=7):
    return {kind: [[number + 0.1 * position + 0.01 * row + 0.001 * column for column in range(size)]
                   for row in range(size)] for position, kind in enumerate(liberty.TABLES)}


def written(tmp_path, name, arcs):
    corner = char.corner("typ")
    target = cell(name)
    result = char.Result(target)
    for state in target.states():
        result.leakage[char.state_key(state)] = 100.0
    for pin in target.inputs:
        result.capacitance[pin] = ([0.002], [0.002])
    result.arcs.update(arcs)
    path = tmp_path / "typ.lib"
    path.write_text(views.liberty_text({name: result}, corner, "test"))
    return liberty.read(path), liberty.find(liberty.find(liberty.read(path), "cell", name), "pin", "X")


def test_a_unate_pin_has_one_group_of_its_slowest_run_state(tmp_path):
    target = cell("ev_g_x1")
    first, second, third = g_arcs()
    arcs = {arc: tables(number) for number, arc in enumerate(target.arcs()) if arc != third}
    library, pin = written(tmp_path, "ev_g_x1", arcs)
    groups = [part for part in pin.get_groups("timing") if liberty.attribute(part, "related_pin") == "G"]
    assert len(groups) == 1 and "when" not in groups[0]
    assert liberty.attribute(groups[0], "timing_sense") == "positive_unate"
    # the later arc's tables are the larger at every entry
    number = max(target.arcs().index(first), target.arcs().index(second))
    rows = liberty.lookup_table(library, liberty.find(groups[0], "cell_fall"))[2]
    assert rows[2][3] == pytest.approx(number + 0.1 + 0.023)
    # the power of the two states run
    power = [part for part in pin.get_groups("internal_power") if liberty.attribute(part, "related_pin") == "G"]
    assert len(power) == 1
    numbers = [target.arcs().index(first), target.arcs().index(second)]
    assert liberty.lookup_table(library, liberty.find(power[0], "fall_power"))[2][2][3] == \
        pytest.approx(sum(numbers) / 2 + 0.5 + 0.023)


def test_a_sense_group_allows_every_state_of_its_sense(tmp_path):
    target = cell("ev_s_x1")
    positive = [arc for arc in target.arcs() if arc.pin == "PS" and arc.sense == "positive_unate"]
    assert len(positive) == 3
    # the first positive state was screened out
    arcs = {arc: tables(number) for number, arc in enumerate(target.arcs()) if arc != positive[0]}
    library, pin = written(tmp_path, "ev_s_x1", arcs)
    groups = [part for part in pin.get_groups("timing") if liberty.attribute(part, "related_pin") == "PS"]
    conditions = [liberty.attribute(part, "when") if "when" in part else None for part in groups]
    assert conditions == ["(!P&!G)|(!P&G)|(P&!G)", "P&G", None]
    test = liberty.expression(conditions[0])[0]
    assert [test(dict(arc.side)) for arc in target.arcs() if arc.pin == "PS"] == [1, 1, 1, 0]
    assert [liberty.attribute(part, "timing_sense") for part in groups] == \
        ["positive_unate", "negative_unate", "non_unate"]
    assert liberty.attribute(groups[0], "sdf_cond") == \
        "(P == 1'b0 && G == 1'b0) || (P == 1'b0 && G == 1'b1) || (P == 1'b1 && G == 1'b0)"


def test_a_sense_without_a_run_state_fails(tmp_path):
    target = cell("ev_s_x1")
    arcs = {arc: tables(number) for number, arc in enumerate(target.arcs())
            if not (arc.pin == "PS" and arc.sense == "negative_unate")}
    with pytest.raises(char.CharError, match="PS to X \\(negative_unate\\) has no side state .* rise edge"):
        written(tmp_path, "ev_s_x1", arcs)


def test_slowest_carries_every_table_of_the_slower_state():
    slow = ([[2.0]], [[20.0]], [[0.5]])
    fast = ([[1.0]], [[99.0]], [[0.9]])
    assert char.slowest([slow, fast]) == slow
    assert char.slowest([fast, slow]) == slow


def test_twin_cells_are_screened_apart():
    # ev_g_x1 and ev_gs_x1 have equal arcs, so the choice is kept by cell
    twins = [cell("ev_g_x1"), cell("ev_gs_x1")]
    items = char.screen_plan(twins, char.corner("typ"))
    assert len(items) == 6
    values = {}
    for item in items:
        own = (item.target.name == "ev_g_x1") == (item.arc == g_arcs()[0])
        values[item.number] = [100e-12 if own else 50e-12] * 2 + [30e-12] * 2 + [0] * 4
    kept = char.chosen_arcs(twins, items, values)
    assert kept[("ev_g_x1", g_arcs()[0])] == 0 and ("ev_g_x1", g_arcs()[1]) not in kept
    assert ("ev_gs_x1", g_arcs()[0]) not in kept and kept[("ev_gs_x1", g_arcs()[1])] == 0


# a run read for one edge

def one_edge(read):
    corner = char.corner("typ")
    target = cell("ev_g_x1")
    arcs = {(target.name, arc): read for arc in target.arcs()}
    items = char.plan([target], corner, [(2, 3)], arcs=arcs)
    return corner, target, items


def test_a_run_read_for_the_first_edge_stops_after_it():
    corner, target, items = one_edge(1)
    item = next(item for item in items if item.kind == "arc")
    assert char.edges(item, corner.vdd) == [(0, 0), (char.START, 0), (char.START + item.ramp, corner.vdd)]
    assert item.stop == pytest.approx(item.second)
    assert char.measures(item, corner)[-1] == f'echo "EVC {item.number} $&d1 $&s1 $&q1 $&v1"'


def test_a_run_read_for_the_second_edge_runs_both():
    corner, target, items = one_edge(2)
    item = next(item for item in items if item.kind == "arc")
    assert len(char.edges(item, corner.vdd)) == 5 and item.stop > item.second
    assert char.measures(item, corner)[-1].endswith('$&q1 $&q2 $&v1 $&v2"')


@pytest.mark.parametrize("read, kinds", [(1, {"cell_rise", "rise_transition", "rise_power"}),
                                         (2, {"cell_fall", "fall_transition", "fall_power"})])
def test_a_run_read_for_one_edge_fills_that_edge_alone(read, kinds):
    corner, target, items = one_edge(read)
    values = {}
    for item in items:
        if item.kind == "leakage":
            values[item.number] = [-50e-12]
        elif item.kind == "capacitance":
            values[item.number] = [-2e-15 * corner.vdd, 2e-15 * corner.vdd]
        elif read == 1:
            values[item.number] = [50e-12, 30e-12, -20e-15, corner.vdd]
        else:
            values[item.number] = [50e-12, 60e-12, 30e-12, 40e-12, -20e-15, -1e-15, corner.vdd, 0.0]
    tables = char.assemble(items, values, corner)["ev_g_x1"].arcs
    assert all(set(found) == kinds for found in tables.values())


def test_a_run_of_one_edge_with_both_edges_in_its_log_fails():
    corner, target, items = one_edge(1)
    item = next(item for item in items if item.kind == "arc")
    log = f"EVB {item.number}\nEVC {item.number} 1e-10 1e-10 3e-11 3e-11 -1e-14 -1e-14 1.2 0\n"
    with pytest.raises(char.CharError, match="garbled"):
        char.parse(log, [item])


def test_a_group_takes_each_edge_from_the_states_run_for_it(tmp_path):
    target = cell("ev_g_x1")
    first, second, third = g_arcs()
    arcs = {}
    for number, arc in enumerate(target.arcs()):
        found = tables(number)
        if arc == first:
            found = {kind: rows for kind, rows in found.items() if "rise" in kind}
        elif arc == second:
            found = {kind: rows for kind, rows in found.items() if "fall" in kind}
        if arc != third:
            arcs[arc] = found
    library, pin = written(tmp_path, "ev_g_x1", arcs)
    group = next(part for part in pin.get_groups("timing") if liberty.attribute(part, "related_pin") == "G")
    numbers = {kind: target.arcs().index(arc) for kind, arc in (("cell_rise", first), ("cell_fall", second))}
    for kind, number in numbers.items():
        offset = liberty.TABLES.index(kind) * 0.1
        assert liberty.lookup_table(library, liberty.find(group, kind))[2][1][1] == \
            pytest.approx(number + offset + 0.011)
