import sys
from pathlib import Path

import pytest

from conftest import jobs
from evelm import char, cli, liberty, spice, views
from evelm.cells import schematic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import char_abort  # noqa: E402


def quiet(line):
    pass


def e_cell():
    return char.target("ev_e_x1", schematic("ev_e_x1"), ROOT / "views" / "lef" / "ev_e_x1.lef")


# the time step

def test_step_within_1_ps_of_a_2_ps_run(tmp_path):
    corner = char.corner("typ")
    cell = e_cell()
    points = [(3, 3), (1, 2)]
    capped = [item for item in char.plan([cell], corner, points) if item.kind == "arc" and item.pin == "PS"]
    fine = [item for item in char.plan([cell], corner, points) if item.kind == "arc" and item.pin == "PS"]
    for item in fine:
        item.step = 2e-12
    # beyond the 20 ps cap that the step had before
    assert any(item.step > 20e-12 for item in capped)

    first = char.simulate_all(capped, corner, jobs(), tmp_path / "capped", quiet)
    second = char.simulate_all(fine, corner, jobs(), tmp_path / "fine", quiet)
    for item in capped:
        for coarse, reference in zip(first[item.number][:4], second[item.number][:4]):
            assert abs(coarse - reference) < 1e-12, item.describe()


# the grid with midpoints

def test_midpoints_lie_between_the_kit_values():
    assert char.midpoints([0.001, 0.0234, 0.039]) == [0.001, 0.0122, 0.0234, 0.0312, 0.039]
    kit, fine = char.corner("typ"), char.corner("typ", between=True)
    assert fine.transitions[::2] == kit.transitions
    assert fine.loads[:5] == (0.001, 0.0038, 0.0066, 0.0094, 0.0122)
    assert fine.loads[5::2] == kit.loads[1:]


@pytest.mark.parametrize("value, positions", [(0.039, [2]), (0.0312, [1, 2]), (0.001, [0]), (0.3, [6])])
def test_kit_positions(value, positions):
    assert char.kit_positions(char.corner("typ").loads, value) == positions


@pytest.mark.parametrize("value", [0.0009, 0.31])
def test_value_outside_the_kit_index_fails(value):
    with pytest.raises(char.CharError, match="outside the kit's index"):
        char.kit_positions(char.corner("typ").loads, value)


def test_midpoint_takes_the_longest_window_and_the_smallest_step_around_it():
    kit, fine = char.corner("typ"), char.corner("typ", between=True)
    reference = "sg13g2_xor2_1"
    # point (3, 8) of the fine grid lies between kit rows 1 and 2 and kit columns 2 and 3
    windows = [char.settling(kit, reference, row, column) - kit.ramp(kit.transitions[row])
               for row in (1, 2) for column in (2, 3)]
    assert min(windows) < max(windows)
    window = char.settling(fine, reference, 3, 8) - fine.ramp(fine.transitions[3])
    assert window == pytest.approx(max(windows))
    steps = [char.step(kit, reference, row, column, 1.0) for row in (1, 2) for column in (2, 3)]
    assert min(steps) < max(steps)
    assert char.step(fine, reference, 3, 8, 1.0) == pytest.approx(min(steps))


# the slowest side state

SLOW = ([[2.0, 3.0]], [[20.0, 30.0]])
FAST = ([[1.0, 1.0]], [[99.0, 99.0]])


@pytest.mark.parametrize("states", [[SLOW, FAST], [FAST, SLOW]])
def test_slowest_takes_the_slower_state_in_either_order(states):
    assert char.slowest(states) == SLOW


def test_slowest_picks_each_entry_on_its_own():
    first = ([[2.0, 1.0]], [[20.0, 10.0]])
    second = ([[1.0, 3.0]], [[11.0, 33.0]])
    assert char.slowest([first, second]) == ([[2.0, 3.0]], [[20.0, 33.0]])
    assert char.slowest([second, first]) == ([[2.0, 3.0]], [[20.0, 33.0]])


def test_slowest_of_nothing_fails():
    with pytest.raises(char.CharError):
        char.slowest([])


# sg13g2_inv_1 against the kit's own Liberty

@pytest.mark.parametrize("name", ["typ", "fast"])
def test_inv_1_delay_and_energy_against_the_kit_liberty(tmp_path, name):
    corner = char.corner(name)
    cell = char.target("sg13g2_inv_1", spice.kit_root() / spice.KIT_CELLS, corner_name=name)
    # Off the table's diagonal: where the input and output edges are alike, the kit's delays lie up to
    # 12% above a straight ramp's, at both corners (Characterisation, Grid and waveforms).
    delay_point, energy_point = (1, 6), (1, 3)
    items = char.plan([cell], corner, [delay_point, energy_point])
    values = char.simulate_all(items, corner, jobs(), tmp_path, quiet)
    (arc, tables), = char.assemble(items, values, corner)["sg13g2_inv_1"].arcs.items()
    assert arc.sense == "negative_unate"

    # rise and fall differ by 14% to 18% here, so a swap shows
    row, column = delay_point
    for kind in ("cell_rise", "cell_fall"):
        kit = liberty.table("sg13g2_inv_1", "Y", "A", kind, name)[2][row][column]
        assert tables[kind][row][column] == pytest.approx(kit, rel=0.05), kind

    # the kit splits a cycle's internal energy between the edges otherwise, so the sum is compared
    row, column = energy_point
    ours = tables["rise_power"][row][column] + tables["fall_power"][row][column]
    kit = sum(liberty.table("sg13g2_inv_1", "Y", "A", kind, name)[2][row][column]
              for kind in ("rise_power", "fall_power"))
    assert ours == pytest.approx(kit, rel=0.10)


# ngspice aborts

def replay(*logs):
    answers = [(CASES / log).read_text() for log in logs]

    def runner(directory, name, text):
        return answers.pop(0)
    return runner


def test_captured_abort_is_detected_and_retried(tmp_path):
    cell, corner, items = char_abort.items(char_abort.CASES["char_abort"])
    first = (CASES / "char_abort.log").read_text()
    values, aborted = char.parse(first, items)
    assert aborted == {items[0].number}

    lines = []
    session = char.Session(tmp_path, cell, items)
    values = char.run_session(session, corner, lines.append, replay("char_abort.log", "char_abort_retry.log"))
    assert sorted(values) == [item.number for item in items]
    assert len(lines) == 1 and lines[0].startswith("retry:") and "21.0020 ns" in lines[0]
    assert items[0].stop == pytest.approx(21e-9 + 2e-12)


def test_two_aborts_fail_the_run(tmp_path):
    cell, corner, items = char_abort.items(char_abort.CASES["char_abort_twice"])
    session = char.Session(tmp_path, cell, items)
    with pytest.raises(char.CharError, match="aborted twice"):
        char.run_session(session, corner, quiet, replay("char_abort_twice.log", "char_abort_twice_retry.log"))


def test_garbled_measurement_fails():
    _, _, items = char_abort.items(char_abort.CASES["char_abort"])
    text = (CASES / "char_abort_retry.log").read_text()
    garbled = text.replace("EVC 9 2.90655E-10", "EVC 9 2.90655E-1O")
    assert garbled != text
    with pytest.raises(char.CharError, match="garbled"):
        char.parse(garbled, items[:1])


def test_short_measurement_line_fails():
    _, _, items = char_abort.items(char_abort.CASES["char_abort"])
    text = (CASES / "char_abort_retry.log").read_text()
    cut = "\n".join(line.rsplit(" ", 1)[0] if line.startswith("EVC") else line for line in text.splitlines())
    with pytest.raises(char.CharError, match="garbled"):
        char.parse(cut, items[:1])


def test_failed_measure_fails():
    _, _, items = char_abort.items(char_abort.CASES["char_abort"])
    text = (CASES / "char_abort_retry.log").read_text()
    failed = text.replace("EVC 9", " meas tran d1 trig v(in_a) val=0.6 rise=1 failed!\nEVC 9")
    with pytest.raises(char.CharError, match="failed"):
        char.parse(failed, items[:1])


def test_missing_point_fails():
    _, _, items = char_abort.items(char_abort.CASES["char_abort"])
    with pytest.raises(char.CharError, match="nothing for"):
        char.parse((CASES / "char_abort_retry.log").read_text(), items)


# views

def fake_result(cell, corner):
    """Tables whose every entry says which arc, edge and point it is, so a misread entry shows."""
    result = char.Result(cell)
    for state in cell.states():
        result.leakage[char.state_key(state)] = 100.0
    for pin in cell.inputs:
        result.capacitance[pin] = ([0.002, 0.003], [0.0025, 0.0028])
    size = range(len(corner.transitions)), range(len(corner.loads))
    for number, arc in enumerate(cell.arcs()):
        result.arcs[arc] = {kind: [[number + 0.1 * position + 0.01 * row + 0.001 * column for column in size[1]]
                                   for row in size[0]]
                            for position, kind in enumerate(liberty.TABLES)}
    return result


def test_specify_delays_are_the_typical_tables_at_the_stated_point(tmp_path):
    corner = char.corner("typ")
    cell = e_cell()
    result = fake_result(cell, corner)
    path = tmp_path / "typ.lib"
    path.write_text(views.liberty_text({cell.name: result}, corner, "test"))
    text = views.verilog_text(path, [cell], corner)
    assert "input transition 0.0966 ns and load 0.039 pF" in text

    row, column = views.SPECIFY_POINT
    for number, arc in enumerate(cell.arcs()):
        rise, fall = number + 0.01 * row + 0.001 * column, number + 0.1 + 0.01 * row + 0.001 * column
        condition = views.sdf_cond([arc.side])
        polarity = "+=>" if arc.sense == "positive_unate" else "-=>"
        assert f"if ({condition}) ({arc.pin} {polarity} X) = ({rise:.4f}, {fall:.4f});" in text

    # without a when, the slowest state at each entry: here the higher-numbered arc of each pin
    numbers = {pin: max(n for n, arc in enumerate(cell.arcs()) if arc.pin == pin) for pin in cell.inputs}
    for pin, number in numbers.items():
        rise, fall = number + 0.01 * row + 0.001 * column, number + 0.1 + 0.01 * row + 0.001 * column
        assert f"ifnone ({pin} => X) = ({rise:.4f}, {fall:.4f});" in text


def test_one_input_cell_has_one_timing_and_one_power_group(tmp_path):
    corner = char.corner("typ")
    cell = char.target("sg13g2_inv_1", spice.kit_root() / spice.KIT_CELLS)
    path = tmp_path / "typ.lib"
    path.write_text(views.liberty_text({cell.name: fake_result(cell, corner)}, corner, "test"))
    pin = liberty.find(liberty.find(liberty.read(path), "cell", "sg13g2_inv_1"), "pin", "Y")
    assert len(pin.get_groups("timing")) == 1 and len(pin.get_groups("internal_power")) == 1
    assert "when" not in pin.get_groups("timing")[0]
    assert views.verilog_text(path, [cell], corner).count("ifnone (A -=> Y)") == 1


def test_unsimulated_entry_fails():
    corner = char.corner("typ")
    cell = e_cell()
    result = fake_result(cell, corner)
    next(iter(result.arcs.values()))["cell_rise"][2][3] = None
    with pytest.raises(char.CharError, match="not simulated"):
        views.liberty_text({cell.name: result}, corner, "test")


def test_arcs_of_the_s_cell():
    cell = char.target("ev_s_x1", schematic("ev_s_x1"), ROOT / "views" / "lef" / "ev_s_x1.lef")
    arcs = cell.arcs()
    senses = {(arc.pin, arc.side): arc.sense for arc in arcs}
    assert len(arcs) == 8
    assert senses[("PS", (("P", 1), ("G", 1)))] == "negative_unate"
    assert senses[("PS", (("P", 0), ("G", 1)))] == "positive_unate"
    assert ("P", (("PS", 0), ("G", 0))) not in senses


# the command

def test_unknown_cell_fails_and_writes_nothing(tmp_path, capsys):
    assert cli.main(["char", "nokit_x1", "--corner", "typ", "--out", str(tmp_path)]) == 2
    assert "nokit_x1" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_unknown_corner_fails(tmp_path, capsys):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "ev_e_x1.spice").write_text(schematic("ev_e_x1").read_text())
    argv = ["char", "ev_e_x1", "--corner", "nokit", "--netlists", str(netlists), "--lef", str(ROOT / "views" / "lef"),
            "--out", str(tmp_path)]
    assert cli.main(argv) == 2
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_missing_netlist_fails(tmp_path, capsys):
    argv = ["char", "ev_e_x1", "--corner", "typ", "--netlists", str(tmp_path), "--out", str(tmp_path)]
    assert cli.main(argv) == 2
    assert "cannot read" in capsys.readouterr().err


def test_missing_lef_fails(tmp_path, capsys):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "ev_e_x1.spice").write_text(schematic("ev_e_x1").read_text())
    argv = ["char", "ev_e_x1", "--corner", "typ", "--netlists", str(netlists), "--lef", str(tmp_path),
            "--out", str(tmp_path)]
    assert cli.main(argv) == 2
    assert "cannot read" in capsys.readouterr().err


# results

def one_point():
    corner = char.corner("typ")
    cell = e_cell()
    items = char.plan([cell], corner, [(0, 0)])
    values = {}
    for item in items:
        if item.kind == "leakage":
            values[item.number] = [-50e-12]
        elif item.kind == "capacitance":
            values[item.number] = [-2e-15 * corner.vdd, 2e-15 * corner.vdd]
        else:
            rising = item.arc.sense == "positive_unate"
            high, low = (corner.vdd, 0.0) if rising else (0.0, corner.vdd)
            values[item.number] = [50e-12, 60e-12, 30e-12, 40e-12, -20e-15, -1e-15, high, low]
    return corner, items, values


def test_assembled_point_reads_edges_by_sense():
    corner, items, values = one_point()
    results = char.assemble(items, values, corner)["ev_e_x1"]
    for arc, tables in results.arcs.items():
        first, second = ("cell_rise", "cell_fall") if arc.sense == "positive_unate" else ("cell_fall", "cell_rise")
        assert tables[first][0][0] == pytest.approx(0.050)
        assert tables[second][0][0] == pytest.approx(0.060)
    assert results.capacitance["PS"][0] == [pytest.approx(0.002)] * 2


def test_own_load_is_read_off_the_rising_edge_in_the_run():
    corner = char.corner("typ")
    cell = e_cell()
    item = next(item for item in char.plan([cell], corner, [(0, 0)]) if item.kind == "arc")
    lines = char.measures(item, corner)
    rising = "q1" if item.arc.sense == "positive_unate" else "q2"
    assert "let supply_less_load = i(vvdd) + i(vcl)" in lines
    assert [line.split()[4] for line in lines if line.startswith("meas tran q")] == \
        ["supply_less_load" if line.startswith(f"meas tran {rising}") else "i(vvdd)"
         for line in lines if line.startswith("meas tran q")]


def test_energy_is_the_charge_less_leakage():
    corner, items, values = one_point()
    results = char.assemble(items, values, corner)["ev_e_x1"]
    for arc, tables in results.arcs.items():
        item = next(item for item in items if item.arc == arc)
        leak = 50e-12 * corner.vdd
        first = 20e-15 * corner.vdd - leak * (item.second - char.START)
        second = 1e-15 * corner.vdd - leak * (item.stop - item.second)
        rise, fall = (first, second) if arc.sense == "positive_unate" else (second, first)
        assert tables["rise_power"][0][0] == pytest.approx(rise / 1e-12)
        assert tables["fall_power"][0][0] == pytest.approx(fall / 1e-12)


@pytest.mark.parametrize("share, settled", [(0.0199, True), (0.0201, False)])
def test_output_must_settle_within_2_percent_of_the_swing(share, settled):
    corner, items, values = one_point()
    item = next(item for item in items if item.kind == "arc" and item.arc.sense == "positive_unate")
    values[item.number][6] = corner.vdd * (1 - share)
    if settled:
        char.assemble(items, values, corner)
    else:
        with pytest.raises(char.CharError, match="not settled"):
            char.assemble(items, values, corner)


def test_input_charge_of_the_wrong_sign_fails():
    corner, items, values = one_point()
    item = next(item for item in items if item.kind == "capacitance")
    values[item.number][0] = 1e-18
    with pytest.raises(char.CharError, match="wrong sign"):
        char.assemble(items, values, corner)


@pytest.mark.parametrize("text, base, scale", [('"1ns"', "s", 1e-9), ("1pW", "W", 1e-12), ("1pf", "f", 1e-12),
                                               ('"1V"', "V", 1.0)])
def test_units(text, base, scale):
    assert char.unit(text, base) == scale


@pytest.mark.parametrize("text", ['"10ps"', '"1xs"', '"ns"', ""])
def test_garbled_unit_fails(text):
    with pytest.raises(char.CharError, match="cannot read unit"):
        char.unit(text, "s")


# two outputs

CARRY = "(A&B)|(CI&(A|B))"


def fake_lef(folder, name="ev_fa_x1"):
    path = folder / f"{name}.lef"
    path.write_text(f"MACRO {name}\n  SIZE 10.56 BY 3.78 ;\nEND {name}\n")
    return path


def full_adder(tmp_path):
    return char.target("ev_fa_x1", schematic("ev_fa_x1"), fake_lef(tmp_path))


def test_arcs_of_the_full_adder(tmp_path):
    cell = full_adder(tmp_path)
    assert cell.inputs == ["A", "B", "CI"]
    assert cell.reference == "sg13g2_xor2_1"
    arcs = cell.arcs()
    assert len(arcs) == 18

    # S is non-unate in every input: each side state a unate half, two of each sense per input
    to_sum = [arc for arc in arcs if arc.output == "S"]
    assert len(to_sum) == 12
    for pin in cell.inputs:
        senses = [arc.sense for arc in to_sum if arc.pin == pin]
        assert sorted(senses) == ["negative_unate"] * 2 + ["positive_unate"] * 2
    senses = {(arc.pin, arc.side): arc.sense for arc in to_sum}
    assert senses[("A", (("B", 0), ("CI", 0)))] == "positive_unate"
    assert senses[("A", (("B", 1), ("CI", 0)))] == "negative_unate"

    # CO moves with an input only while the other two differ
    to_carry = {(arc.pin, arc.side) for arc in arcs if arc.output == "CO"}
    assert {arc.sense for arc in arcs if arc.output == "CO"} == {"positive_unate"}
    assert to_carry == {("A", (("B", 0), ("CI", 1))), ("A", (("B", 1), ("CI", 0))),
                        ("B", (("A", 0), ("CI", 1))), ("B", (("A", 1), ("CI", 0))),
                        ("CI", (("A", 0), ("B", 1))), ("CI", (("A", 1), ("B", 0)))}


def test_second_output_without_a_port_fails(tmp_path):
    subckt = spice.read(schematic("ev_e_x1"), "ev_e_x1")
    with pytest.raises(char.CharError, match="has no port CO"):
        char.Target("ev_e_x1", "X", "PS^G", schematic("ev_e_x1"), subckt.ports, "sg13g2_xor2_1", 1.0,
                    subckt.text(), more=(("CO", "PS&G"),))


def test_output_without_an_arc_fails():
    path = CASES / "fa_stuck_carry.spice"
    subckt = spice.read(path, "fa_stuck_carry")
    cell = char.Target("fa_stuck_carry", "S", "A^B^CI", path, subckt.ports, "sg13g2_xor2_1", 1.0, subckt.text(),
                       more=(("CO", "A&!A"),))
    with pytest.raises(char.CharError, match="A&!A has no arc"):
        cell.arcs()


def stuck_carry():
    path = CASES / "fa_stuck_carry.spice"
    subckt = spice.read(path, "fa_stuck_carry")
    return char.Target("fa_stuck_carry", "S", "A^B^CI", path, subckt.ports, "sg13g2_xor2_1", 1.0, subckt.text(),
                       more=(("CO", CARRY),))


def test_output_that_does_not_switch_under_its_side_state_fails(tmp_path):
    corner = char.corner("typ")
    cell = stuck_carry()
    items = [item for item in char.plan([cell], corner, [(0, 0)])
             if item.kind == "arc" and item.arc.output == "CO" and item.pin == "B"][:1]
    with pytest.raises(char.CharError, match=r"arc B to CO with A=0 CI=1 .*: CO does not switch under this side"):
        char.simulate_all(items, corner, 1, tmp_path, quiet)


def test_arc_loads_its_own_output_by_the_table_and_the_other_by_the_smallest(tmp_path):
    corner = char.corner("typ")
    cell = full_adder(tmp_path)
    items = char.plan([cell], corner, [(2, 5)])
    carry = next(item for item in items if item.kind == "arc" and item.arc.output == "CO")
    total = next(item for item in items if item.kind == "arc" and item.arc.output == "S")
    smallest, table = corner.loads[0] * 1e-12, corner.loads[5] * 1e-12
    assert smallest < table

    text = char.deck(cell, corner, [carry, total])
    assert "X1 out out_co in_a in_b in_ci vdd vss ev_fa_x1" in text
    assert "CL out cl 1f" in text and "CL_CO out_co cl_co 1f" in text
    assert "VCL cl 0 0" in text and "VCL_CO cl_co 0 0" in text
    first, second = text.split('echo "EVB')[1:3]
    assert f"alter @cl[capacitance] = {smallest:.6g}" in first
    assert f"alter @cl_co[capacitance] = {table:.6g}" in first
    assert "targ v(out_co)" in first and "v(out)" not in first
    assert f"alter @cl[capacitance] = {table:.6g}" in second
    assert f"alter @cl_co[capacitance] = {smallest:.6g}" in second


def test_load_energy_of_the_other_output_comes_off_its_edge(tmp_path):
    corner = char.corner("typ")
    cell = full_adder(tmp_path)
    items = char.plan([cell], corner, [(0, 4)])
    # A rising with B=0 and CI=1: S falls and CO rises; A falling: S rises and CO falls
    item = next(item for item in items if item.kind == "arc" and item.arc.output == "S"
                and item.pin == "A" and item.arc.side == (("B", 0), ("CI", 1)))
    vdd = corner.vdd
    charged = char.loads_charged(item, corner)
    assert charged[1] == pytest.approx(corner.loads[0] * 1e-12 * vdd ** 2)
    # S's own load is read in the run
    assert charged[0] == 0

    # A rising with B=0 and CI=0 moves S alone
    item = next(item for item in items if item.kind == "arc" and item.arc.output == "S"
                and item.pin == "A" and item.arc.side == (("B", 0), ("CI", 0)))
    charged = char.loads_charged(item, corner)
    assert charged[1] == 0 and charged[0] == 0


def fake_values(items, corner):
    values = {}
    for item in items:
        if item.kind == "leakage":
            values[item.number] = [-50e-12]
        elif item.kind == "capacitance":
            values[item.number] = [-2e-15 * corner.vdd, 2e-15 * corner.vdd]
        else:
            rising = item.arc.sense == "positive_unate"
            high, low = (corner.vdd, 0.0) if rising else (0.0, corner.vdd)
            values[item.number] = [50e-12, 60e-12, 30e-12, 40e-12, -20e-15, -1e-15, high, low]
    return values


def test_full_adder_views_through_a_fake_run(tmp_path):
    corner = char.corner("typ")
    cell = full_adder(tmp_path)
    items = char.plan([cell], corner, None)

    def runner(directory, name, text):
        """ngspice's answer to every item of the deck, from the items' own plan."""
        numbers = [int(line.split()[2].strip('"')) for line in text.splitlines() if line.startswith('echo "EVB')]
        mine = [item for item in items if item.number in numbers]
        answers = fake_values(mine, corner)
        return "".join(f"EVB {number}\nEVC {number} {' '.join(f'{value:.6E}' for value in answers[number])}\n"
                       for number in numbers)

    values = char.simulate_all(items, corner, 2, tmp_path / "run", quiet, runner)
    result = char.assemble(items, values, corner)["ev_fa_x1"]
    assert len(result.arcs) == 18 and len(result.leakage) == 8

    path = tmp_path / "typ.lib"
    text = views.liberty_text({cell.name: result}, corner, "test")
    path.write_text(text)
    library = liberty.read(path)
    body = liberty.find(library, "cell", "ev_fa_x1")
    pins = {liberty.plain(pin.args[0]): pin for pin in liberty.output_pins(body)}
    assert list(pins) == ["S", "CO"]
    assert liberty.attribute(pins["S"], "function") == "A^B^CI"
    assert liberty.attribute(pins["CO"], "function") == CARRY

    # per input: S has a group for each sense with its when and one without, CO of one sense one without
    for output, count, merged in (("S", 9, "non_unate"), ("CO", 3, "positive_unate")):
        groups = pins[output].get_groups("timing")
        assert len(groups) == count
        assert len(pins[output].get_groups("internal_power")) == count
        plain = [group for group in groups if "when" not in group]
        assert [liberty.attribute(group, "timing_sense") for group in plain] == [merged] * 3
    whens = [liberty.attribute(group, "when") for group in pins["S"].get_groups("timing") if "when" in group]
    assert whens[:2] == ["(!B&!CI)|(B&CI)", "(!B&CI)|(B&!CI)"] and len(whens) == 6

    verilog = views.verilog_text(path, [cell], corner)
    assert "module ev_fa_x1 (S, CO, A, B, CI);" in verilog
    assert "  output S, CO;" in verilog
    assert "  assign S = A^B^CI;" in verilog and f"  assign CO = {CARRY};" in verilog
    paths = [line for line in verilog.splitlines() if "=>" in line]
    assert len(paths) == 9 + 3
    assert "    if ((A == 1'b0 && CI == 1'b1) || (A == 1'b1 && CI == 1'b0)) (B -=> S) = (0.0600, 0.0500);" in verilog
    assert "    ifnone (CI => S) = (0.0600, 0.0600);" in verilog
    assert "    ifnone (CI +=> CO) = (0.0500, 0.0600);" in verilog
