import json
import re
import shutil
import subprocess
import sys

import pytest

import test_views
from conftest import ROOT, fixture_lines
from evelm import fanout, liberty, ngspice, spice, views
from evelm.cells import CELLS, PASS_PINS, schematic
from test_char import fake_result
from test_views import sta_reads, written

SAVED = ROOT / fanout.OUT


# pass inputs

def test_pass_inputs_of_every_cell():
    assert {name: fanout.schematic_pass_inputs(name) for name in CELLS} == {
        "ev_e_x1": ["PS", "G"], "ev_e_x2": ["PS", "G"], "ev_p_x1": ["P"], "ev_s_x1": ["PS"],
        "ev_g_x1": [], "ev_fa_x1": [], "ev_es_x1": [], "ev_gs_x1": [], "ev_ps_x1": [], "ev_ss_x1": []}


SMALL = """.subckt small X A B C D VDD VSS
MN1 X A n VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 n B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 C B X VDD sg13_lv_pmos w=0.64u l=0.13u
MP2 X B VDD D sg13_lv_pmos w=0.64u l=0.13u
.ends
"""


def test_pass_input_reaches_a_source_or_a_drain_not_a_gate_or_a_bulk():
    # C reaches a drain; A and B drive gates only, and D is a bulk
    assert fanout.pass_inputs(spice.parse(SMALL, "small"), ["X"]) == ["C"]
    swapped = SMALL.replace("MP1 C B X VDD", "MP1 X B C VDD")
    assert fanout.pass_inputs(spice.parse(swapped, "small"), ["X"]) == ["C"]


def test_pass_inputs_of_an_unknown_cell_fail():
    with pytest.raises(fanout.FanoutError, match="unknown cell nokit_x1"):
        fanout.schematic_pass_inputs("nokit_x1")


# agreement

@pytest.mark.parametrize("transistor, sta, share", [(100.0, 110.0, 0.10), (100.0, 90.0, -0.10), (80.0, 100.0, 0.25)])
def test_error_is_a_share_of_the_transistor_level_delay(transistor, sta, share):
    assert fanout.error(transistor, sta) == pytest.approx(share)


@pytest.mark.parametrize("transistor, sta", [(0.0, 100.0), (100.0, -1.0), (float("nan"), 100.0)])
def test_error_refuses_a_delay_not_above_0(transistor, sta):
    with pytest.raises(fanout.FanoutError, match="above 0"):
        fanout.error(transistor, sta)


# the rule and the search

# the kit's inputs as they might read, OpenSTA over ngspice on each edge
KIT = {"sg13g2_xor2_1 A": {"rise": 0.25, "fall": 0.18}, "sg13g2_xor2_1 B": {"rise": 0.13, "fall": 0.20},
       "sg13g2_and2_1 A": {"rise": 0.12, "fall": 0.15}}


def reading(count, rise, fall, references=KIT):
    return fanout.Reading(count, {"rise": rise, "fall": fall}, references)


def recorded(errors, references=KIT, asked_log=None):
    """A measure over recorded figures: errors is {count: (rise, fall)}."""
    def measure(counts):
        if asked_log is not None:
            asked_log.append(counts)
        return {count: reading(count, *errors[count], references) for count in counts if count in errors}
    return measure


def test_within_10_points_of_the_slowest_reference_keeps_its_limit():
    # +34% against xor2_1 A's +25% on the rise edge is 9 points: inside, although 34% is far from ngspice
    errors = {count: (0.34, 0.29) for count in range(1, 9)}
    limit = fanout.search(recorded(errors))
    assert limit.count == 8 and limit.open
    assert limit.reason() == "within both bounds at every count tried, up to 8"


def test_11_points_over_at_two_copies_gives_1():
    errors = {count: (0.20, 0.10) for count in range(1, 9)}
    errors[2] = (0.20, 0.31)
    limit = fanout.search(recorded(errors))
    assert limit.count == 1 and not limit.open
    assert limit.reason() == ("first fails at 2 copies, 11.0 points slower than sg13g2_xor2_1 B (+31.0% against "
                              "+20.0%) on the fall edge")


def test_6_percent_fast_at_one_copy_gives_0():
    errors = {count: (0.02, -0.06) for count in range(1, 9)}
    limit = fanout.search(recorded(errors))
    assert limit.count == 0 and limit.reason() == "first fails at 1 copy, 6.0% fast on the fall edge"


def test_failing_at_two_and_passing_at_four_and_eight_still_gives_1():
    errors = {count: (0.10, 0.10) for count in range(1, 9)}
    errors[2] = (0.40, 0.10)
    asked = []
    assert fanout.search(recorded(errors, asked_log=asked)).count == 1
    assert asked == [(1, 2, 4, 8)]


def test_failing_at_3_pins_bisects_to_2_and_at_5_to_4():
    for fails_from, limit, asks in ((3, 2, [(1, 2, 4, 8), (3,)]), (5, 4, [(1, 2, 4, 8), (6,), (5,)])):
        errors = {count: ((0.50 if count >= fails_from else 0.20), 0.10) for count in range(1, 9)}
        asked = []
        assert fanout.search(recorded(errors, asked_log=asked)).count == limit
        assert asked == asks


@pytest.mark.parametrize("rise, fall, fails", [(0.3501, 0.10, True), (0.35, 0.10, False), (0.10, 0.3001, True),
                                               (0.10, 0.30, False), (-0.0501, 0.10, True), (-0.05, 0.10, False),
                                               (0.10, -0.0501, True)])
def test_just_past_each_bound_fails(rise, fall, fails):
    assert reading(1, rise, fall).fails() == fails


def test_the_slowest_reference_is_the_same_in_either_order():
    backwards = dict(reversed(list(KIT.items())))
    for edge, name, value in (("rise", "sg13g2_xor2_1 A", 0.25), ("fall", "sg13g2_xor2_1 B", 0.20)):
        assert fanout.slowest_reference(KIT, edge) == fanout.slowest_reference(backwards, edge) == (name, value)
    swapped = {"sg13g2_xor2_1 A": KIT["sg13g2_xor2_1 B"], "sg13g2_xor2_1 B": KIT["sg13g2_xor2_1 A"],
               "sg13g2_and2_1 A": KIT["sg13g2_and2_1 A"]}
    assert fanout.slowest_reference(swapped, "rise") == ("sg13g2_xor2_1 B", 0.25)


@pytest.mark.parametrize("references, message", [({}, "no reference input"),
                                                 ({"sg13g2_xor2_1 A": {"rise": 0.1}}, "no fall figure"),
                                                 ({"sg13g2_xor2_1 A": {"rise": "x", "fall": 0.1}}, "no rise figure"),
                                                 ({"sg13g2_xor2_1 A": {"rise": float("nan"), "fall": 0.1}},
                                                  "no rise figure")])
def test_a_missing_or_garbled_reference_fails(references, message):
    with pytest.raises(fanout.FanoutError, match=message):
        reading(1, 0.1, 0.1, references).fails()


@pytest.mark.parametrize("rise", [None, "0.1", True])
def test_a_missing_or_garbled_pin_figure_fails(rise):
    with pytest.raises(fanout.FanoutError, match="no rise figure at 1 copies"):
        fanout.Reading(1, {"rise": rise, "fall": 0.1}, KIT).fails()


def test_search_without_a_figure_or_with_bad_counts_fails():
    errors = {count: (0.1, 0.1) for count in (1, 2, 4)}
    with pytest.raises(fanout.FanoutError, match="no figure for 8 copies"):
        fanout.search(recorded(errors))
    with pytest.raises(fanout.FanoutError, match="1 or more"):
        fanout.search(recorded(errors), counts=(0, 1, 2))


def test_slowest_state_is_taken_per_edge_in_either_order():
    cases = fanout.pin_cases("ev_e_x1", "PS", ["PS", "G"])
    assert [case.state for case in cases] == [{"G": 0}, {"G": 1}]
    taken = {(0, 1): {"rise": (200e-12, 230e-12), "fall": (150e-12, 151e-12)},
             (1, 1): {"rise": (180e-12, 181e-12), "fall": (160e-12, 200e-12)}}
    errors, states = fanout.edge_errors(cases, taken, 1)
    assert states == {"rise": 0, "fall": 1} and errors == pytest.approx({"rise": 0.15, "fall": 0.25})
    swapped = {(0, 1): taken[1, 1], (1, 1): taken[0, 1]}
    errors, states = fanout.edge_errors(cases, swapped, 1)
    assert states == {"rise": 1, "fall": 0} and errors == pytest.approx({"rise": 0.15, "fall": 0.25})


def test_kit_reference_inputs_take_their_function_from_the_kit():
    cases = fanout.pin_cases("sg13g2_xor2_1", "A", ["A", "B"])
    assert [case.state for case in cases] == [{"B": 0}, {"B": 1}]
    assert [case.state for case in fanout.pin_cases("sg13g2_and2_1", "A", ["A", "B"])] == [{"B": 1}]


# the deck and the netlist

def folder_of(tmp_path, cells=("ev_p_x1",)):
    folder = tmp_path / "netlists"
    folder.mkdir()
    (folder / "sg13g2_inv_1.spice").write_text(spice.kit_cell("sg13g2_inv_1").text())
    for cell in cells:
        shutil.copy(schematic(cell), folder / f"{cell}.spice")
    return folder


def test_deck_and_netlist_hold_every_copy_and_load(tmp_path):
    folder = folder_of(tmp_path)
    cases = fanout.pin_cases("ev_p_x1", "P", ["P", "Q"])
    assert [case.state for case in cases] == [{"Q": 1}]
    # the driver inverts: its rising input takes P low, and X with it
    assert cases[0].switched(True) == [("X", False)] and cases[0].switched(False) == [("X", True)]
    netlists = fanout.netlists("ev_p_x1", folder)
    deck = fanout.spice_deck(cases, (2,), netlists, tmp_path / "header.spice", 1.2, 1e-10)
    # the two copies are one instance at the multiplier 2, and their eight loads one at 8
    assert re.findall(r"^xc_.*$", deck, re.M) == ["xc_s0n2 s0n2_x s0n2_drive vdd vdd 0 ev_p_x1 m=2"]
    assert re.findall(r"^xl_.*$", deck, re.M) == [f"xl_s0n2_x s0n2_x_l s0n2_x vdd 0 sg13g2_inv_1 m={2 * fanout.LOADS}"]
    assert len(re.findall(r"^meas tran d_s0n2_x_rise trig v\(in\) val=0.6 rise=1 .* fall=1", deck, re.M)) == 1
    assert len(re.findall(r"^meas tran d_s0n2_x_fall trig v\(in\) val=0.6 fall=1 .* rise=1", deck, re.M)) == 1
    text = fanout.verilog(cases, (2,))
    assert text.count("ev_p_x1 xc_s0n2_") == 2 and ".Q(1'b1)" in text
    assert text.count("sg13g2_inv_1 xl_s0n2_") == 2 * fanout.LOADS


def test_run_ends_a_tail_after_the_falling_input(tmp_path):
    deck = fanout.spice_deck(fanout.pin_cases("ev_p_x1", "P", ["P", "Q"]), (1,),
                             fanout.netlists("ev_p_x1", folder_of(tmp_path)), tmp_path / "header.spice", 1.2, 1e-10)
    stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
    assert stop == pytest.approx(fanout.EDGE_AT + fanout.HALF_PERIOD + fanout.TAIL)


def fake_timer(directory, script):
    names = re.findall(r"FANOUT (\S+) \[arrival", script)
    return {name: 110e-12 for name in names}


def fake_simulator(directory, deck):
    names = re.findall(r"^meas tran (\S+) ", deck, re.M)
    return {name: 100e-12 for name in names}


def test_figures_pair_each_copy_and_edge(tmp_path):
    where = fanout.setting("typ")
    cases = fanout.pin_cases("ev_p_x1", "P", ["P", "Q"])
    taken = fanout.figures(cases, (1, 2), where, folder_of(tmp_path), [where.kit], tmp_path / "run",
                           fake_simulator, fake_timer)
    assert taken == {(0, 1): {"rise": (100e-12, 110e-12), "fall": (100e-12, 110e-12)},
                     (0, 2): {"rise": (100e-12, 110e-12), "fall": (100e-12, 110e-12)}}


# the kit's inputs reading as ngspice does, so that the fake figures' +10% sits just inside the bound
EXACT = {name: {count: {"rise": 0.0, "fall": 0.0} for count in fanout.REFERENCE_COUNTS} for name in KIT}


def run_pin(tmp_path, folder=None, simulator=fake_simulator, references=EXACT):
    folder = folder or folder_of(tmp_path)
    return fanout.measure_pin("ev_p_x1", "P", fanout.setting("typ"), tmp_path / "run", references, folder,
                              simulator=simulator, timer=fake_timer)


def test_a_pin_without_its_reference_figures_fails(tmp_path):
    short = {name: {count: edges for count, edges in counts.items() if count != 4} for name, counts in EXACT.items()}
    with pytest.raises(fanout.FanoutError, match="no reference figure at 4 copies"):
        run_pin(tmp_path, references=short)


def test_reference_inputs_are_measured_at_every_count(tmp_path):
    folder = folder_of(tmp_path, cells=())
    (folder / "sg13g2_xor2_1.spice").write_text(spice.kit_cell("sg13g2_xor2_1").text())
    errors, cases, _taken = fanout.measure_reference("sg13g2_xor2_1", "A", fanout.setting("typ"), tmp_path / "run",
                                                     folder, simulator=fake_simulator, timer=fake_timer)
    assert sorted(errors) == list(range(1, 9)) and len(cases) == 2
    assert errors[8] == pytest.approx({"rise": 0.1, "fall": 0.1})


def test_missing_netlist_fails_with_the_command_that_makes_it(tmp_path):
    folder = folder_of(tmp_path, cells=())
    with pytest.raises(fanout.FanoutError, match=r"no netlist .*ev_p_x1.spice .*signoff extract signoff/evelm.toml "
                                                 r"ev_p_x1"):
        run_pin(tmp_path, folder)


def test_garbled_netlist_fails(tmp_path):
    folder = folder_of(tmp_path)
    shutil.copy(ROOT / "tests" / "cases" / "ev_p_x1_garbled.spice", folder / "ev_p_x1.spice")
    with pytest.raises(fanout.FanoutError):
        fanout.netlists("ev_p_x1", folder)


def failing(message, after=None):
    calls = []

    def simulator(directory, deck):
        calls.append(deck)
        if after is None or len(calls) <= after:
            raise ngspice.SimulationError(message)
        return fake_simulator(directory, deck)
    return simulator, calls


def test_failed_simulation_fails_with_its_message(tmp_path):
    simulator, calls = failing("ngspice exited with 1 (run/fanout.log)")
    with pytest.raises(fanout.FanoutError, match=r"the simulation failed: ngspice exited with 1"):
        run_pin(tmp_path, simulator=simulator)
    assert len(calls) == 1


def test_abort_is_tried_once_more_one_step_later(tmp_path):
    simulator, calls = failing("doAnalyses: TRAN:  Timestep too small; time = 6.2e-09", after=1)
    limit, _, _ = run_pin(tmp_path, simulator=simulator)
    assert limit.count == 8 and limit.open
    stops = [float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1)) for deck in calls[:2]]
    assert stops[1] - stops[0] == pytest.approx(fanout.STEP)


def test_second_abort_fails(tmp_path):
    simulator, calls = failing("doAnalyses: TRAN:  Timestep too small; time = 6.2e-09")
    with pytest.raises(fanout.FanoutError, match="Timestep too small"):
        run_pin(tmp_path, simulator=simulator)
    assert len(calls) == 2


def test_opensta_warning_fails(tmp_path):
    (tmp_path / "fanout.v").write_text("module fanout (a);\n  input a;\nendmodule\n")
    with pytest.raises(fanout.FanoutError, match="OpenSTA failed"):
        fanout.time_it(tmp_path, "read_liberty nokit.lib\n")


# the command

@pytest.mark.parametrize("arguments, message", [
    (["nokit_x1"], "unknown cell nokit_x1"), (["--jobs", "0"], "at least one ngspice run"),
    (["--corner", ""], "no corner"), (["--corner", "nokit"], "nokit"),
])
def test_bad_input_fails_and_writes_nothing(tmp_path, capsys, arguments, message):
    out = tmp_path / "fanout.json"
    assert fanout.main([*arguments, "--out", str(out), "--work", str(tmp_path / "work")]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_missing_netlist_fails_the_command_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "fanout.json"
    folder = folder_of(tmp_path, cells=())
    assert fanout.main(["ev_p_x1", "--netlists", str(folder), "--out", str(out),
                        "--work", str(tmp_path / "work")]) == 2
    assert "run signoff extract signoff/evelm.toml ev_p_x1" in capsys.readouterr().err
    assert not out.exists()


# the saved figures and the package's limits

def test_committed_limits_are_the_measured_ones():
    assert fanout.limits(SAVED) == PASS_PINS
    assert {cell: list(pins) for cell, pins in PASS_PINS.items()} == \
        {cell: fanout.schematic_pass_inputs(cell) for cell in CELLS if fanout.schematic_pass_inputs(cell)}


def test_saved_figures_name_their_generator_and_run():
    data = json.loads(SAVED.read_text())
    assert data["generator"].startswith(fanout.GENERATOR)
    assert set(data["run"]) >= {"date", "ngspice", "opensta", "wall_s", "cpu_s"}


def test_saved_limits_follow_from_the_saved_figures():
    data = json.loads(SAVED.read_text())
    assert set(data["references"]) == {"evelm_typ_1p20V_25C", "evelm_slow_1p08V_125C"}
    for cell, pins in data["cells"].items():
        for pin, entry in pins.items():
            corners = entry["corners"]
            assert set(corners) == set(data["references"])
            for library, result in corners.items():
                kit = {name: {int(count): {edge: figures[edge]["error_pct"] / 100 for edge in ("rise", "fall")}
                              for count, figures in counts.items()}
                       for name, counts in data["references"][library].items()}
                assert sorted(kit) == sorted(fanout.reference_name(*item) for item in fanout.REFERENCES)
                errors = {int(count): (figures["rise"]["error_pct"] / 100, figures["fall"]["error_pct"] / 100)
                          for count, figures in result["counts"].items()}
                assert set(errors) >= set(fanout.COUNTS), (cell, pin)
                measure = lambda counts: {count: fanout.Reading(count, dict(zip(("rise", "fall"), errors[count])),
                                                                {name: kit[name][count] for name in kit})
                                          for count in counts}
                limit = fanout.search(measure)
                assert (limit.count, limit.open) == (result["limit"], result["open"]), (cell, pin)
                for count, figures in result["counts"].items():
                    assert figures["fails"] == limit.readings[int(count)].fails()
            assert entry["limit"] == min(result["limit"] for result in corners.values())


def test_unreadable_limits_fail(tmp_path):
    path = tmp_path / "fanout.json"
    path.write_text('{"cells": {"ev_p_x1": {"P": {}}}}')
    with pytest.raises(fanout.FanoutError, match="cannot read the limits"):
        fanout.limits(path)
    with pytest.raises(fanout.FanoutError, match="cannot read the limits"):
        fanout.limits(tmp_path / "none.json")


# the limits in Liberty

@pytest.mark.parametrize("limit, share", [(1, 8), (2, 4), (3, 2.66666), (8, 1), (0, 9)])
def test_fanout_load_lets_the_limit_through_and_no_more(monkeypatch, limit, share):
    monkeypatch.setitem(PASS_PINS, "ev_p_x1", {"P": limit})
    assert views.fanout_load("ev_p_x1", "P", 8.0) == share
    assert limit * share <= 8 < (limit + 1) * share
    assert views.fanout_load("ev_p_x1", "Q", 8.0) is None


@pytest.mark.parametrize("limit", [-1, "2", 1.5])
def test_fanout_load_refuses_a_bad_limit(monkeypatch, limit):
    monkeypatch.setitem(PASS_PINS, "ev_p_x1", {"P": limit})
    with pytest.raises(views.CharError, match="whole number"):
        views.fanout_load("ev_p_x1", "P", 8.0)


def pin_attributes(path, cell):
    library = liberty.read(path)
    found = {}
    for pin in liberty.find(library, "cell", cell).get_groups("pin"):
        name = liberty.plain(pin.args[0])
        found[name] = liberty.attribute(pin, "fanout_load") if "fanout_load" in pin else None
    return found


def test_written_liberty_carries_fanout_load_on_pass_pins_alone(tmp_path):
    for corner in liberty.CORNER_FILES:
        path = written(corner, tmp_path)
        for cell in CELLS:
            expected = {pin: ((8 / PASS_PINS[cell][pin] if PASS_PINS[cell][pin] else 9)
                              if pin in PASS_PINS.get(cell, {}) else None)
                        for pin in pin_attributes(path, cell)}
            assert pin_attributes(path, cell) == pytest.approx(expected), (corner, cell)


def check_fanout(tmp_path, copies, limit, monkeypatch):
    """OpenSTA's max fanout check of sg13g2_inv_1 driving copies of ev_p_x1's P, with P's limit as given."""
    monkeypatch.setitem(PASS_PINS, "ev_p_x1", {"P": limit})
    tmp_path.mkdir()
    ours = written("typ", tmp_path, ["ev_p_x1"])
    lines = ["module top (a, q, y);", "  input a, q;", f"  output [{copies - 1}:0] y;", "  wire n;",
             "  sg13g2_inv_1 d (.A(a), .Y(n));"]
    lines += [f"  ev_p_x1 c{copy} (.P(n), .Q(q), .X(y[{copy}]));" for copy in range(copies)]
    (tmp_path / "top.v").write_text("\n".join(lines + ["endmodule"]) + "\n")
    (tmp_path / "check.tcl").write_text(f"read_liberty {liberty.kit_lib('typ')}\nread_liberty {ours}\n"
                                        "read_verilog top.v\nlink_design top\n"
                                        "report_check_types -max_fanout -violators\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "check.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and "Warning" not in result.stdout + result.stderr, result.stdout
    return result.stdout


def test_opensta_flags_one_copy_of_a_pin_whose_limit_is_0(tmp_path, monkeypatch):
    assert re.search(r"^d/Y\s+8\s+9\s+.*\(VIOLATED\)$", check_fanout(tmp_path / "one", 1, 0, monkeypatch), re.M)


@pytest.mark.parametrize("limit", [1, 3])
def test_opensta_flags_one_copy_past_the_limit(tmp_path, monkeypatch, limit):
    assert "VIOLATED" not in check_fanout(tmp_path / "within", limit, limit, monkeypatch)
    report = check_fanout(tmp_path / "past", limit + 1, limit, monkeypatch)
    assert re.search(r"^d/Y\s+8\s+\S+\s+-\S+ \(VIOLATED\)$", report, re.M), report


def test_opensta_reads_the_limits_without_warning(tmp_path):
    result = sta_reads([written(corner, tmp_path) for corner in liberty.CORNER_FILES], tmp_path)
    assert result.returncode == 0 and result.stdout.strip() == "" and result.stderr.strip() == ""


def quick_result(cell, corner):
    """Fake tables at 1 ps, so that ABC takes our cells."""
    result = fake_result(cell, corner)
    for tables in result.arcs.values():
        for kind, rows in tables.items():
            tables[kind] = [[0.001 for _ in values] for values in rows]
    return result


YOSYS = """read_liberty -lib {kit}
read_liberty -lib {ours}
read_verilog fan.v
synth -top fan -flatten
abc -D 1000 -liberty {ours} -liberty {kit} {dont_use}
opt_clean -purge
write_verilog -noattr mapped.v
"""


def test_abc_maps_past_the_limit_and_opensta_finds_it(tmp_path, monkeypatch):
    # Yosys reads fanout_load without complaint, but ABC's library keeps no fanout_load, so it maps
    # eight XORs of one input onto one net; OpenSTA's max fanout check after synthesis is what catches it.
    assert shutil.which("yosys"), "yosys is not on PATH"
    monkeypatch.setitem(PASS_PINS, "ev_e_x1", {"PS": 1, "G": 1})
    monkeypatch.setattr(test_views, "fake_result", quick_result)
    ours = written("typ", tmp_path)
    (tmp_path / "fan.v").write_text("module fan (a, b, y);\n  input a;\n  input [7:0] b;\n  output [7:0] y;\n"
                                    "  wire n;\n  sg13g2_buf_1 drive (.A(a), .X(n));\n  assign y = {8{n}} ^ b;\n"
                                    "endmodule\n")
    kit_xors = "-dont_use sg13g2_xor2_1 -dont_use sg13g2_xnor2_1"
    (tmp_path / "fan.ys").write_text(YOSYS.format(kit=liberty.kit_lib("typ"), ours=ours, dont_use=kit_xors))
    result = subprocess.run(["yosys", "-q", "-l", "yosys.log", "fan.ys"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    mapped = (tmp_path / "mapped.v").read_text()
    pass_nets = re.findall(r"ev_e_x1 \S+ \([^;]*?\.PS\(([^)]+)\)", mapped, re.S)
    assert len(pass_nets) == 8 and len(set(pass_nets)) == 1

    (tmp_path / "check.tcl").write_text(f"read_liberty {liberty.kit_lib('typ')}\nread_liberty {ours}\n"
                                        "read_verilog mapped.v\nlink_design fan\n"
                                        "report_check_types -max_fanout -violators\n")
    report = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "check.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120).stdout
    assert re.search(r"^drive/X\s+8\s+64\s+-56 \(VIOLATED\)$", report, re.M), report


# the bench against its delays before the savings

CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import fanout_copies  # noqa: E402


def separate_copies(path=CASES / "fanout_copies.tsv"):
    """{(cell, pin, corner, case index, count, edge): s} of the bench before its savings."""
    found = {}
    for line in fixture_lines(path, fanout_copies.COMMAND):
        fields = line.split("\t")
        try:
            cell, pin, corner, index, count, edge, value = fields
            found[cell, pin, corner, int(index), int(count), edge] = float(value)
        except ValueError:
            raise ValueError(f"{path}: garbled line {line!r}") from None
    if not found:
        raise ValueError(f"{path} holds no delay")
    return found


def nearest_bound(data):
    """The distance in points of the saved reading nearest either bound of the rule."""
    distances = []
    for pins in data["cells"].values():
        for entry in pins.values():
            for corner in entry["corners"].values():
                for edges in corner["counts"].values():
                    for edge in ("rise", "fall"):
                        error, reference = edges[edge]["error_pct"], edges[edge]["reference_pct"]
                        distances += [abs(error - reference - 100 * fanout.SLOWER), abs(error + 100 * fanout.FASTER)]
    if not distances:
        raise ValueError("no saved reading")
    return min(distances)


def share_of(data):
    """The largest change in a delay, as a share, that moves no saved verdict. A share s moves an error e by
    (1 + e) s, under 1.5 s for every error below +50%, and a reading is the pin's error less the
    reference's, so each may move by a third of the reading nearest a bound."""
    return nearest_bound(data) / 100 / 3


def drifted(old, new, share):
    """The keys of old whose delay in new is missing or differs by more than share."""
    return sorted(key for key, value in old.items() if key not in new or abs(new[key] / value - 1) > share)


def reading_at(error, reference):
    return {"cells": {"x": {"P": {"corners": {"typ": {"counts": {"1": {
        edge: {"error_pct": error, "reference_pct": reference} for edge in ("rise", "fall")}}}}}}}}


@pytest.mark.parametrize("readings, nearest", [(((35.5, 25.0), (-4.2, 20.0)), 0.5),
                                               (((-4.2, 20.0), (35.5, 25.0)), 0.5)])
def test_nearest_bound_in_either_order(readings, nearest):
    data = {"cells": {f"c{number}": reading_at(*reading)["cells"]["x"] for number, reading in enumerate(readings)}}
    assert nearest_bound(data) == pytest.approx(nearest)


def test_a_delay_just_past_the_share_drifts():
    old = {"a": 100e-12, "b": 200e-12}
    assert drifted(old, {"a": 100.09e-12, "b": 199.82e-12}, 1e-3) == []
    assert drifted(old, {"a": 100.11e-12, "b": 200e-12}, 1e-3) == ["a"]
    assert drifted(old, {"a": 100e-12, "b": 199.78e-12}, 1e-3) == ["b"]
    assert drifted(old, {"a": 100e-12}, 1e-3) == ["b"]


def test_garbled_or_empty_delays_fail(tmp_path):
    path = tmp_path / "copies.tsv"
    path.write_text(f"# {fanout_copies.COMMAND}\nev_e_x2\tG\ttyp\t0\t1\trise\n")
    with pytest.raises(ValueError, match="garbled line"):
        separate_copies(path)
    path.write_text(f"# {fanout_copies.COMMAND}\n")
    with pytest.raises(ValueError, match="holds no delay"):
        separate_copies(path)
    path.write_text("ev_e_x2\tG\ttyp\t0\t1\trise\t1e-10\n")
    with pytest.raises(ValueError, match="generating command"):
        separate_copies(path)


def runnable(folder):
    """The netlists of fanout_copies.py, whose cells are subcircuit calls as in the extracted netlists."""
    folder.mkdir()
    fanout_copies.netlists(folder)
    return folder


def test_merged_copies_hold_the_delays_of_separate_copies(tmp_path):
    old = separate_copies()
    folder = runnable(tmp_path / "netlists")
    new = {}
    for cell, pin, corner in dict.fromkeys(key[:3] for key in old):
        where = fanout.setting(corner)
        counts = sorted({key[4] for key in old if key[:3] == (cell, pin, corner)})
        taken = fanout.figures(fanout.cases_of(cell, pin, folder), counts, where, folder, [where.kit],
                               tmp_path / f"{cell}_{pin}_{corner}", timer=fake_timer)
        new.update({(cell, pin, corner, index, count, edge): pair[0]
                    for (index, count), edges in taken.items() for edge, pair in edges.items()})
    share = share_of(json.loads(SAVED.read_text()))
    worst = max(abs(new[key] / value - 1) for key, value in old.items() if key in new)
    print(f"largest change {100 * worst:.4f}% against {100 * share:.3f}%")
    assert drifted(old, new, share) == []


def test_crossing_after_the_end_of_the_run_fails(tmp_path, monkeypatch):
    # the output crosses some 150 ps after the falling input's own crossing, past a run that ends at 100 ps
    folder = runnable(tmp_path / "netlists")
    where = fanout.setting("typ")
    monkeypatch.setattr(fanout, "TAIL", 100e-12)
    with pytest.raises(fanout.FanoutError, match="out of interval"):
        fanout.figures(fanout.cases_of("sg13g2_xor2_1", "A", folder), (1,), where, folder, [where.kit],
                       tmp_path / "run", timer=fake_timer)
