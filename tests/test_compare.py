import json
import os
import re
import subprocess
import sys

import pytest

import study_tables
from conftest import PENDING, ROOT
from evelm import compare, liberty
from evelm.cells import CELLS

CHOSEN = ["ev_e_x1", "ev_g_x1", "ev_p_x1", "ev_s_x1", "ev_es_x1", "ev_gs_x1", "ev_ps_x1", "ev_ss_x1", "ev_e_x2", "ev_fa_x1"]
TYPICAL = "typ_1p20V_25C"
# words a plan:compare row must use for each figure it lists
WORDS = {"delay_ps": "delay", "carry_delay_ps": "carry", "transition_ps": "transition",
         "total_fj": "energy", "cell_fj": "cell energy", "drivers_fj": "driver energy",
         "peak_ua": "peak", "leakage_pw": "leakage"}


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    # the smallest schematic; make study runs all four at every point
    work = tmp_path_factory.mktemp("compare")
    result = run_bench("--cell", "ev_p_x1", "--point", "typ", "--save", str(work / "ev_p_x1.json"),
                       "--dir", str(work))
    assert result.returncode == 0, result.stderr
    return result.stdout, json.loads((work / "ev_p_x1.json").read_text())


def saved_study(cell):
    """Each point's report in the saved output of make study."""
    text = (ROOT / "doc" / "study" / f"{cell}.txt").read_text()
    blocks = re.split(r"^(?=point )", text, flags=re.M)[1:]
    return {block.split(":", 1)[0].removeprefix("point "): block.strip() for block in blocks}


# the smallest schematic and its kit cell at the typical point

def test_bench_runs_on_schematic(typical):
    stdout, saved = typical
    print(stdout)
    record, = saved["records"]
    labels = [side["label"] for side in record["sides"]]
    assert labels == ["ev_p_x1"] + [neighbour.name for neighbour in CELLS["ev_p_x1"].neighbours]
    assert "worst" in stdout and "leakage" in stdout
    # the check of the plan:compare rows reads the saved study, so it must match a fresh run
    assert stdout.strip() == saved_study("ev_p_x1")[TYPICAL], \
        "ev_p_x1 at typ differs from doc/study/ev_p_x1.txt; run make study"


def compare_rows():
    rows = {}
    for line in PENDING.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith("plan:compare:"):
            rows[words[0].removeprefix("plan:compare:")] = words[1] if len(words) > 1 else ""
    return rows


def saved_losses(cell, report):
    """(figure, kit cell, ours, theirs) wherever a report's worst lines put the cell behind a neighbour."""
    keys = {title: key for key, title, _unit in compare.FIGURES}
    found = []
    for line in report.partition("\nworst\n")[2].splitlines():
        match = re.fullmatch(r"  (.+) \[\w+\]: (.+)", line)
        # a two-output cell's lines per output count as the figure they break down
        title = match and re.sub(r"^delay to \w+, slowest$", "delay, slowest", match.group(1))
        title = title and re.sub(r"^delay from the carry input to \w+$", "delay from the carry input", title)
        title = title and re.sub(r"^transition of \w+, slowest$", "transition, slowest", title)
        assert match and title in keys, f"garbled line in doc/study/{cell}.txt: {line!r}"
        sides = [(label, float(value)) for label, value in re.findall(r"(\S+) (-?[\d.]+) \(", match.group(2))]
        assert len(sides) > 1, f"garbled line in doc/study/{cell}.txt: {line!r}"
        (_, ours), *others = sides
        found += [(keys[title], label, ours, value) for label, value in others if ours > value]
    return found


@pytest.mark.parametrize("cell", CHOSEN)
def test_every_loss_is_pending(cell):
    # make study's figures at every point, as saved in doc/study
    points = saved_study(cell)
    assert set(points) == set(compare.POINTS), f"doc/study/{cell}.txt holds {sorted(points)}"
    rows = compare_rows()
    for point, report in points.items():
        assert "\nworst\n" in report, f"doc/study/{cell}.txt has no worst figures at {point}"
        for key, kit, ours, theirs in saved_losses(cell, report):
            loss = f"{key} against {kit} at {point} ({ours:.2f} against {theirs:.2f})"
            assert cell in rows, f"{cell} loses {loss} but has no plan:compare row"
            assert WORDS[key] in rows[cell] and kit in rows[cell], \
                f"plan:compare:{cell} does not name {WORDS[key]}: {loss}"


# the bench against itself and against the kit's Liberty

def test_kit_cell_on_both_sides_is_equal(tmp_path):
    first, second = compare.kit_side("sg13g2_and2_1"), compare.kit_side("sg13g2_and2_1")
    second.label = "sg13g2_and2_1 again"
    result = compare.run([first, second], TYPICAL, tmp_path)
    edges = {(edge.side, edge.pin, edge.state, edge.edge): edge for edge in result.edges}
    cycles = {(cycle.side, cycle.pin, cycle.state): cycle for cycle in result.cycles}
    assert len(edges) == 8 and len(cycles) == 4
    for (side, *arc), edge in edges.items():
        if side == first.label:
            other = edges[(second.label, *arc)]
            assert edge.delay_ps == pytest.approx(other.delay_ps, abs=0.1)
            assert edge.transition_ps == pytest.approx(other.transition_ps, abs=0.1)
    for (side, *arc), cycle in cycles.items():
        if side == first.label:
            other = cycles[(second.label, *arc)]
            for figure in ("cell_fj", "drivers_fj", "peak_ua"):
                assert getattr(cycle, figure) == pytest.approx(getattr(other, figure), rel=1e-3)
    for (side, state), value in result.leakage.items():
        if side == first.label:
            assert value == pytest.approx(result.leakage[(second.label, state)], rel=1e-3)


# one index point of the typical Liberty: second transition, second load
TRANSITION_NS = 0.0966
LOAD_PF = 0.0234


def liberty_value(cell, pin, related, kind):
    return liberty.interpolate(*liberty.table(cell, pin, related, kind), TRANSITION_NS, LOAD_PF)


def test_and2_delay_and_transition_against_liberty(tmp_path):
    side = compare.kit_side("sg13g2_and2_1")
    result = compare.run([side], TYPICAL, tmp_path, TRANSITION_NS * 1e-9 / 0.6, LOAD_PF * 1e3)
    for edge in (edge for edge in result.edges if edge.pin == "A"):
        delay = 1e3 * liberty_value("sg13g2_and2_1", "X", "A", f"cell_{edge.output_edge}")
        transition = 1e3 * liberty_value("sg13g2_and2_1", "X", "A", f"{edge.output_edge}_transition")
        print(f"A {edge.edge}: delay {edge.delay_ps:.1f} against {delay:.1f} ps, "
              f"transition {edge.transition_ps:.1f} against {transition:.1f} ps")
        assert edge.delay_ps == pytest.approx(delay, rel=0.05)
        assert edge.transition_ps == pytest.approx(transition, rel=0.05)


def test_inverter_energy_against_liberty(tmp_path):
    side = compare.kit_side("sg13g2_inv_1")
    result = compare.run([side], TYPICAL, tmp_path, TRANSITION_NS * 1e-9 / 0.6, LOAD_PF * 1e3)
    cycle, = result.cycles
    internal = sum(liberty_value("sg13g2_inv_1", "Y", "A", kind) for kind in ("rise_power", "fall_power"))
    vdd = compare.POINTS[TYPICAL][1]
    expected = 1e3 * internal + 1e3 * LOAD_PF * vdd ** 2
    print(f"cell energy {cycle.cell_fj:.2f} fJ against {expected:.2f} fJ (internal {1e3 * internal:.2f} fJ)")
    assert cycle.cell_fj == pytest.approx(expected, rel=0.15)


# worst picks

def edge(delay, pin="A"):
    return compare.Edge("x", pin, "B=1", "rise", "rise", delay, 50.0)


def cycle(total, peak, pin="A"):
    return compare.Cycle("x", pin, "B=1", total - 5.0, 5.0, peak)


@pytest.mark.parametrize("delays", [(120.0, 80.0), (80.0, 120.0)])
def test_slowest_in_either_order(delays):
    edges = [edge(delay, pin) for delay, pin in zip(delays, "AB")]
    picked = compare.slowest(edges)
    assert picked.delay_ps == 120.0 and picked.pin == "AB"[delays.index(120.0)]


@pytest.mark.parametrize("values", [((40.0, 90.0), (30.0, 150.0)), ((30.0, 150.0), (40.0, 90.0))])
def test_largest_in_either_order(values):
    cycles = [cycle(total, peak, pin) for (total, peak), pin in zip(values, "AB")]
    assert compare.largest(cycles, "total_fj").total_fj == 40.0
    assert compare.largest(cycles, "peak_ua").peak_ua == 150.0


def test_nothing_to_pick_fails():
    with pytest.raises(compare.BenchError):
        compare.slowest([])
    with pytest.raises(compare.BenchError):
        compare.largest([], "total_fj")


# two outputs

FULL_ADDER = ROOT / "evelm" / "cells" / "ev_fa_x1.spice"


def test_kit_full_adder_adds():
    side = compare.full_adder_side()
    assert side.label == "kit_full_adder" and list(side.outputs) == ["S", "CO"]
    for levels in compare.bench.vectors(["A", "B", "CI"]):
        total = levels["A"] + levels["B"] + levels["CI"]
        assert side.outputs["S"](levels) == total % 2, levels
        assert side.outputs["CO"](levels) == int(total >= 2), levels
    text = side.subckt.text()
    assert text.count("sg13g2_xor2_1") == 2 and text.count("sg13g2_and2_1") == 1
    assert text.count("sg13g2_a21o_1") == 1


def test_every_arc_of_the_full_adder_on_the_bench():
    side = compare.our_side("ev_fa_x1", FULL_ADDER)
    arcs = side.arcs()
    assert len(arcs) == 12
    switched = {(pin, compare.state_name(state)): side.switching(pin, state) for pin, state in arcs}
    assert switched[("A", "B=0 CI=0")] == ["S"]
    assert switched[("A", "B=0 CI=1")] == ["S", "CO"]
    assert sum(len(outputs) for outputs in switched.values()) == 18


def test_both_outputs_loaded_and_written(tmp_path):
    side = compare.our_side("ev_fa_x1", FULL_ADDER)
    deck, _library, copies, leaks, _stop = compare.build_deck([side], tmp_path / "header.spice", 1.2)
    tag = copies[0][3]
    assert len(re.findall(rf"^xl_{tag}_\d \S+ {tag}_out load ", deck, re.M)) == compare.LOADS
    assert len(re.findall(rf"^xl_{tag}_co_\d \S+ {tag}_out_co load ", deck, re.M)) == compare.LOADS
    assert f"i(vd_{tag}) v({tag}_out_co)" in deck
    assert len(copies) == 12 and len(leaks) == 8


def test_deck_without_leakage_and_with_merged_loads(tmp_path):
    side = compare.our_side("ev_fa_x1", FULL_ADDER)
    deck, _library, copies, leaks, _stop = compare.build_deck([side], tmp_path / "header.spice", 1.2,
                                                              leakage=False, merged_loads=True)
    tag = copies[0][3]
    # each output's four loads are one instance at the multiplier 4
    assert re.findall(rf"^xl_{tag}(?:_co)? .*$", deck, re.M) == [
        f"xl_{tag} xl_{tag}_y {tag}_out load 0 sg13g2_inv_1 m={compare.LOADS}",
        f"xl_{tag}_co xl_{tag}_co_y {tag}_out_co load 0 sg13g2_inv_1 m={compare.LOADS}"]
    assert leaks == [] and "vl_" not in deck and "\nop\n" not in deck
    assert deck.rstrip().splitlines()[-4] == 'echo "COMPARE written 12"'


def test_leakage_deck_holds_every_state_of_every_side(tmp_path):
    sides = [compare.our_side("ev_fa_x1", FULL_ADDER), compare.kit_side("sg13g2_xor2_1")]
    deck, library, leaks = compare.leakage_deck(sides, tmp_path / "header.spice", 1.2)
    assert len(leaks) == 8 + 4 and len(re.findall(r"^xs[01]l\d ", deck, re.M)) == 12
    assert "\nop\n" in deck and "tran" not in deck
    assert ".subckt cell0 " in library and ".subckt cell1 " in library


def recorded(records):
    def run(directory, name, deck, marker):
        return records
    return run


def test_run_that_stops_short_of_its_waveforms_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(compare.ngspice, "run", recorded([(("written",), 3.0)]))
    with pytest.raises(compare.BenchError, match="did not get past the waveforms"):
        compare.run([compare.kit_side("sg13g2_and2_1")], TYPICAL, tmp_path, leakage=False)


def test_missing_leakage_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(compare.ngspice, "run", recorded([(("leak", "s0l0"), -1e-10)]))
    with pytest.raises(compare.BenchError, match="no leakage result for sg13g2_and2_1 A=0 B=1"):
        compare.run_leakage([compare.kit_side("sg13g2_and2_1")], TYPICAL, tmp_path)


def test_full_adder_netlist_without_its_carry_output_fails(tmp_path):
    netlist = tmp_path / "ev_fa_x1.spice"
    netlist.write_text(FULL_ADDER.read_text().replace(" CO ", " COUT ").replace("MN14 CO", "MN14 COUT")
                       .replace("MP14 CO", "MP14 COUT"))
    with pytest.raises(compare.BenchError, match="has outputs S, not S CO"):
        compare.our_side("ev_fa_x1", netlist)


def test_waveform_short_of_the_second_output_fails(tmp_path):
    path = tmp_path / "s0a0.dat"
    path.write_text("".join(f"{index}e-12 0 0 0 0\n" for index in range(20)))
    assert len(compare.read_waves(path)) == 5
    with pytest.raises(compare.BenchError, match="short or garbled"):
        compare.read_waves(path, 2)


@pytest.mark.parametrize("delays", [(120.0, 80.0), (80.0, 120.0)])
def test_each_output_keeps_its_own_slowest_in_either_order(delays):
    side = compare.our_side("ev_fa_x1", FULL_ADDER)
    side.carry = "CI"
    edges = [compare.Edge("ev_fa_x1", "CI", "A=0 B=1", "rise", "fall", delays[0], 30.0, "S"),
             compare.Edge("ev_fa_x1", "A", "B=0 CI=1", "rise", "rise", delays[1], 40.0, "CO"),
             compare.Edge("ev_fa_x1", "CI", "A=0 B=1", "rise", "rise", 60.0, 50.0, "CO")]
    cycles = [compare.Cycle("ev_fa_x1", "A", "B=1 CI=0", 5.0, 5.0, 100.0)]
    result = compare.Result(TYPICAL, [side], edges, cycles, {("ev_fa_x1", "A=0 B=0 CI=0"): 1.0})
    figures = compare.summary(result, side)
    assert figures["S_delay_ps"][0] == delays[0] and figures["CO_delay_ps"][0] == delays[1]
    assert figures["delay_ps"][0] == 120.0
    assert figures["S_transition_ps"][0] == 30.0 and figures["CO_transition_ps"][0] == 50.0
    assert figures["S_carry_delay_ps"][0] == delays[0] and figures["CO_carry_delay_ps"][0] == 60.0
    assert "delay to CO, slowest [ps]: ev_fa_x1 " in compare.report(result)


# bad input

def run_bench(*arguments, **variables):
    return subprocess.run([sys.executable, "benches/compare.py", *arguments], cwd=ROOT,
                          env=dict(os.environ, **variables), capture_output=True, text=True)


def test_unknown_cell_fails(tmp_path):
    result = run_bench("--cell", "ev_nothing", "--dir", str(tmp_path))
    assert result.returncode != 0 and result.stdout == ""
    assert "unknown cell ev_nothing" in result.stderr


@pytest.mark.parametrize("arguments, message", [(["--loads", "0"], "at least one load"),
                                                (["--loads", "8", "--load", "10"], "give one")])
def test_bad_load_fails(tmp_path, arguments, message):
    result = run_bench("--cell", "ev_p_x1", "--dir", str(tmp_path), *arguments)
    assert result.returncode == 2 and result.stdout == ""
    assert message in result.stderr


def test_more_loads_are_slower(tmp_path):
    inverter = compare.kit_side("sg13g2_inv_1")
    delays = [compare.slowest(compare.run([inverter], TYPICAL, tmp_path / str(loads), loads=loads).edges).delay_ps
              for loads in (1, 4)]
    assert delays[1] > 1.5 * delays[0]


def test_missing_kit_cell_fails(tmp_path):
    result = run_bench("--cell", "ev_p_x1", "--kit", "sg13g2_absent_1", "--dir", str(tmp_path))
    assert result.returncode != 0 and result.stdout == ""
    assert "no kit cell sg13g2_absent_1" in result.stderr


def test_missing_kit_fails(tmp_path):
    result = run_bench("--cell", "ev_p_x1", "--dir", str(tmp_path), PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0 and result.stdout == ""
    assert "PDK_ROOT" in result.stderr


def test_failed_simulation_fails(tmp_path):
    netlist = tmp_path / "ev_p_x1.spice"
    text = (ROOT / "evelm/cells/ev_p_x1.spice").read_text()
    netlist.write_text(text.replace(".ends", "R1 X VSS bogus\n.ends"))
    saved = tmp_path / "saved.json"
    result = run_bench("--cell", "ev_p_x1", "--netlist", str(netlist), "--point", "typ", "--save", str(saved),
                       "--dir", str(tmp_path / "run"))
    assert result.returncode != 0 and "worst" not in result.stdout
    assert "ngspice" in result.stderr
    assert "failed" in json.loads(saved.read_text())["records"][0]


def test_stuck_output_fails(tmp_path):
    netlist = tmp_path / "ev_p_x1.spice"
    text = (ROOT / "evelm/cells/ev_p_x1.spice").read_text()
    netlist.write_text(text.replace("MN5 X nb VSS", "MN5 X VDD VSS"))
    result = run_bench("--cell", "ev_p_x1", "--netlist", str(netlist), "--point", "typ", "--dir", str(tmp_path))
    assert result.returncode != 0 and "worst" not in result.stdout
    assert "no X edge within" in result.stderr


def test_netlist_with_other_inputs_fails(tmp_path):
    netlist = tmp_path / "ev_p_x1.spice"
    netlist.write_text((ROOT / "evelm/cells/ev_p_x1.spice").read_text().replace(" Q ", " R "))
    result = run_bench("--cell", "ev_p_x1", "--netlist", str(netlist), "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "its function reads" in result.stderr


# Liberty functions

@pytest.mark.parametrize("text, levels, expected", [
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),
    ("(A|B)&C", {"A": 1, "B": 0, "C": 0}, 0),
    ("!A^B", {"A": 0, "B": 1}, 0),
    ("A&B^C", {"A": 0, "B": 0, "C": 1}, 0),
    ("A^B&C", {"A": 1, "B": 0, "C": 0}, 0),
    ("((A1*A2)+B1)", {"A1": 1, "A2": 1, "B1": 0}, 1),
    ("A B'", {"A": 1, "B": 0}, 1),
])
def test_functions(text, levels, expected):
    logic, pins = liberty.expression(text)
    assert logic(levels) == expected
    assert sorted(pins) == sorted(levels)


@pytest.mark.parametrize("text", ["A&(B", "A&", "A#B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(liberty.LibertyError):
        liberty.expression(text)


# study tables

def write_run(path, cell, records):
    path.write_text(json.dumps({"cell": cell, "netlist": "x", "records": records}))


def test_study_tables_refuse_a_failed_chosen_cell(tmp_path):
    write_run(tmp_path / "ev_p_x1.json", "ev_p_x1", [{"point": TYPICAL, "devices": 9, "failed": "no X edge"}])
    write_run(tmp_path / "ev_p_x1_keeper.json", "ev_p_x1", [{"point": TYPICAL, "devices": 9, "failed": "no X edge"}])
    assert study_tables.main([str(tmp_path), str(tmp_path / "out"), "--stamp", "test", "ev_p_x1"]) == 1
    assert not (tmp_path / "out").exists()


def test_study_tables_refuse_a_missing_run(tmp_path):
    assert study_tables.main([str(tmp_path), str(tmp_path / "out"), "--stamp", "test", "ev_p_x1"]) == 1
    assert not (tmp_path / "out").exists()


def test_study_tables_refuse_a_topology_without_its_run(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "ev_p_x1_keeper.spice").write_text("* a topology whose run is missing\n")
    write_run(tmp_path / "ev_p_x1.json", "ev_p_x1", [{"point": TYPICAL, "devices": 9, "failed": "no X edge"}])
    assert study_tables.main([str(tmp_path), str(tmp_path / "out"), "--stamp", "test", "--netlists",
                              str(netlists), "ev_p_x1"]) == 1
    assert not (tmp_path / "out").exists()


def test_study_tables_of_a_cell_without_other_topologies(tmp_path):
    saved = json.loads((ROOT / "doc" / "study" / "twins" / "ev_ps_x1.json").read_text())
    write_run(tmp_path / "ev_ps_x1.json", "ev_ps_x1", saved["records"])
    assert study_tables.main([str(tmp_path), str(tmp_path / "out"), "--stamp", "test", "--netlists",
                              str(tmp_path), "ev_ps_x1"]) == 0
    text = (tmp_path / "out" / "ev_ps_x1.rst").read_text()
    assert "sg13g2_and2_1" in text and "Topologies tried" not in text
