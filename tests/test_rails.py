import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

import conftest
import rails
import study_rails
from conftest import ROOT, figures, point_name, run_all
from evelm import bench, ngspice, spice
from study_rails import SWING_LIMIT_MV, problems

BENCH = "benches/rails.py"
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "evelm" / "cells" / "ev_p_x1.spice"
WANG = CASES / "wang_xnor_nokeeper.spice"
FULL_ADDER = ROOT / "evelm" / "cells" / "ev_fa_x1.spice"

# weakest drive and most leakage (ss, 1.08 V, cold and hot), nominal, sharpest edges (ff, 1.32 V, cold)
POINTS = [("ss", 1.08, -40), ("ss", 1.08, 125), ("tt", 1.2, 25), ("ff", 1.32, -40)]
KIT_CELLS = ["sg13g2_xor2_1", "sg13g2_a21o_1"]


def command(cell, netlist, process, vdd, temp, directory):
    return [sys.executable, BENCH, "--cell", cell, "--netlist", str(netlist), "--schematic",
            str(netlist), "--corner", process, "--vdd", str(vdd), "--temp", str(temp),
            "--dir", str(directory)]


def kit_netlist(name, directory):
    path = directory / f"{name}.spice"
    path.write_text(spice.kit_cell(name).text())
    return path


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    work = tmp_path_factory.mktemp("rails")
    netlists = {name: kit_netlist(name, work) for name in KIT_CELLS}
    keys = [(cell, point) for cell in netlists for point in POINTS]
    commands = [command(cell, netlists[cell], *point, work / cell / point_name(*point)) for cell, point in keys]

    # the full adder's schematic at one point, run beside the kit cells
    keys.append(("ev_fa_x1", POINTS[2]))
    commands.append(command("ev_fa_x1", FULL_ADDER, *POINTS[2], work / "ev_fa_x1"))
    results = run_all(commands)
    return {(cell, point_name(*point)): result for (cell, point), result in zip(keys, results)}


# kit cells at the ends of the range, each edge from all three drivers

@pytest.mark.parametrize("point", [point_name(*point) for point in POINTS])
@pytest.mark.parametrize("cell", KIT_CELLS)
def test_kit_cell_meets_limits(sweep, cell, point):
    values = figures(sweep[(cell, point)])
    print(cell, point, values)
    assert {"X_low_mv", "X_high_mv", "gate_swing_mv", "settle_na"} <= set(values)
    assert problems(values) == []


def test_full_adder_meets_limits_on_both_outputs(sweep):
    values = figures(sweep[("ev_fa_x1", point_name(*POINTS[2]))])
    print("ev_fa_x1", values)
    assert list(values) == ["S_low_mv", "S_high_mv", "CO_low_mv", "CO_high_mv", "gate_swing_mv", "settle_na"]
    assert problems(values) == []


# the worst of each output, from records

def records(levels, vdd=1.2):
    """DC records of one vector per level pair (S, CO) and driver, and one edge and current record each."""
    found = []
    for number, pair in enumerate(levels):
        for driver in ("inv", "nand4", "nor4"):
            found += [(("dc", str(number), driver, "S"), pair[0]), (("dc", str(number), driver, "CO"), pair[1])]
    for driver in ("inv", "nand4", "nor4"):
        found += [(("edge", "0", driver, "a"), vdd), (("current", "0", driver), -1e-9)]
    return found


@pytest.mark.parametrize("levels", [[(0.002, 1.2), (0.001, 0.0), (1.2, 1.195)],
                                    [(1.2, 1.195), (0.001, 0.0), (0.002, 1.2)]])
def test_each_output_keeps_its_own_worst_in_either_order(levels):
    values = rails.figures_from(records(levels), 1.2, len(levels), 1, 1, ["S", "CO"])
    assert values["S_low_mv"] == pytest.approx(2.0)
    assert values["S_high_mv"] == pytest.approx(0.0)
    assert values["CO_low_mv"] == pytest.approx(0.0)
    assert values["CO_high_mv"] == pytest.approx(5.0)


def test_missing_level_of_the_second_output_fails():
    found = [record for record in records([(0.0, 1.2), (1.2, 0.0)]) if record[0][1:] != ("1", "nor4", "CO")]
    with pytest.raises(rails.BenchError, match="missing DC results"):
        rails.figures_from(found, 1.2, 2, 1, 1, ["S", "CO"])


def test_second_output_stuck_over_all_vectors_fails():
    with pytest.raises(rails.BenchError, match="output CO never goes low"):
        rails.figures_from(records([(0.0, 1.2), (1.2, 1.19)]), 1.2, 2, 1, 1, ["S", "CO"])


# cases that must fail

def run_one(cell, netlist, directory, process="tt", vdd=1.2, temp=25, **variables):
    return subprocess.run(command(cell, netlist, process, vdd, temp, directory), cwd=ROOT,
                          env=dict(os.environ, **variables), capture_output=True, text=True)


@pytest.mark.parametrize("process, vdd, temp, review_mv", [("tt", 1.2, 25, 380.0), ("ss", 1.08, 125, 359.0)])
def test_keeperless_wang_xnor_fails_swing(tmp_path, process, vdd, temp, review_mv):
    values = figures(run_one("wang_xnor_nokeeper", WANG, tmp_path, process, vdd, temp))
    print("wang_xnor_nokeeper", values)
    assert values["gate_swing_mv"] > SWING_LIMIT_MV
    # the design review's probe of the same core
    assert values["gate_swing_mv"] == pytest.approx(review_mv, rel=0.05)


def test_stuck_output_fails(tmp_path):
    result = run_one("stuck_high", CASES / "stuck_high.spice", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "output X never goes low over all input vectors" in result.stderr


def test_stuck_second_output_fails(tmp_path):
    result = run_one("stuck_carry", CASES / "stuck_carry.spice", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "output CO never goes low over all input vectors" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run_one("ev_p_x1", tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_garbled_model_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(SCHEMATIC.read_text().replace("sg13_lv_nmos", "sg13_lv_nmoz"))
    result = run_one("ev_p_x1", netlist, tmp_path / "run")
    assert result.returncode != 0
    assert result.stdout == ""


def test_failed_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(ngspice.header("tt", 25).replace("mos_tt", "mos_nokit"))
    result = run_one("ev_p_x1", SCHEMATIC, tmp_path / "run", SIGNOFF_HEADER=str(header))
    assert result.returncode != 0
    assert "ngspice" in result.stderr


def test_unknown_cell_fails(tmp_path):
    result = run_one("ev_nothing", SCHEMATIC, tmp_path)
    assert result.returncode != 0
    assert "no subcircuit ev_nothing" in result.stderr


# second source for the settle current

def test_settle_current_of_lone_inverter_is_its_leakage(tmp_path):
    netlist = kit_netlist("sg13g2_inv_1", tmp_path)
    values = figures(run_one("sg13g2_inv_1", netlist, tmp_path / "bench", "tt", 1.2, 125))

    # an inverter has no stack, so 5 ns after an edge it draws its DC leakage
    directory = ngspice.workdir(tmp_path / "leakage")
    deck = "\n".join([
        "* sg13g2_inv_1 leakage in both input states", ngspice.header("tt", 125).strip(),
        ".include sg13g2_stdcell.spice", "vdd vdd 0 1.2", "va a 0 0", "x1 y a vdd 0 sg13g2_inv_1",
        ""]) + ngspice.control(["op", "let leak = -i(vdd)", 'echo "LEAK low $&leak"',
                                "alter va dc = 1.2", "op", "let leak = -i(vdd)", 'echo "LEAK high $&leak"'])
    leakage = max(abs(value) for _, value in ngspice.run(directory, "leakage", deck, "LEAK"))
    print(f"settle {values['settle_na']:.3f} nA, leakage {1e9 * leakage:.3f} nA")
    assert values["settle_na"] == pytest.approx(1e9 * leakage, rel=0.10)


def test_signoff_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(ngspice.header("tt", 25))
    environment = dict(os.environ, SIGNOFF_NETLIST=str(SCHEMATIC), SIGNOFF_HEADER=str(header),
                       SIGNOFF_DIR=str(tmp_path / "work"), SIGNOFF_CORNER="typ_1p20V_25C",
                       SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25", SIGNOFF_SEED="1")
    result = subprocess.run([sys.executable, BENCH, "--cell", "ev_p_x1"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert problems(figures(result)) == []


def test_tools_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


# the study's judge of saved runs

PASSING = "X_low_mv = 0.000\nX_high_mv = 10.000\ngate_swing_mv = 50.000\nsettle_na = 5.651\n"


def saved_run(folder, text, name="tt_1p20V_25C"):
    path = folder / f"{name}.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize("old, new, expected", [
    ("", "", []),
    ("X_low_mv = 0.000", "X_low_mv = 10.001", ["X_low_mv 10.001 mV"]),
    ("X_high_mv = 10.000", "X_high_mv = 10.001", ["X_high_mv 10.001 mV"]),
    ("gate_swing_mv = 50.000", "gate_swing_mv = 50.001", ["gate_swing_mv 50.001 mV"]),
    ("X_high_mv = 10.000\n", "X_high_mv = 10.000\nCO_low_mv = 10.000\nCO_high_mv = 10.001\n",
     ["CO_high_mv 10.001 mV"]),
    ("X_high_mv = 10.000\n", "X_high_mv = 10.000\nCO_low_mv = 10.001\nCO_high_mv = 10.000\n",
     ["CO_low_mv 10.001 mV"]),
])
def test_study_run_against_limits(tmp_path, old, new, expected):
    assert study_rails.judge(saved_run(tmp_path, PASSING.replace(old, new))) == expected


@pytest.mark.parametrize("text", ["", PASSING[:30], PASSING.replace("50.000", "5O.000"),
                                  PASSING.replace("gate_swing_mv = 50.000\n", ""),
                                  PASSING.replace("X_low_mv = 0.000\nX_high_mv = 10.000\n", "")])
def test_garbled_study_run_fails(tmp_path, text):
    assert study_rails.judge(saved_run(tmp_path, text))


def test_missing_or_failed_study_run_fails(tmp_path):
    assert study_rails.judge(tmp_path / "absent.txt")
    path = saved_run(tmp_path, "")
    path.with_suffix(".err").write_text("rails.py: no subcircuit ev_nothing\n")
    assert study_rails.judge(path) == ["failed: rails.py: no subcircuit ev_nothing"]


def test_study_report(tmp_path):
    names = [study_rails.point_name(*point) for point in study_rails.POINTS]
    assert len(set(names)) == 27
    for cell in ("ev_pass", "ev_high", "ev_garbled"):
        (tmp_path / cell).mkdir()
        for name in names:
            saved_run(tmp_path / cell, PASSING, name)
    saved_run(tmp_path / "ev_high", PASSING.replace("X_high_mv = 10.000", "X_high_mv = 10.001"), names[4])
    saved_run(tmp_path / "ev_garbled", PASSING[:30], names[-1])
    assert study_rails.report(tmp_path, ["ev_pass"]) == []
    assert study_rails.report(tmp_path, ["ev_pass", "ev_high", "ev_garbled"]) == [
        f"ev_high {names[4]}: X_high_mv 10.001 mV", f"ev_garbled {names[-1]}: garbled line 'X_high_mv = 1'"]


# parallel runs of the sweeps

def test_job_count(monkeypatch):
    monkeypatch.setenv("JOBS", "3")
    assert conftest.jobs() == 3
    monkeypatch.delenv("JOBS")
    assert conftest.jobs() == os.cpu_count()


@pytest.mark.parametrize("text", ["0", "-2", "two", "1.5", ""])
def test_bad_job_count_fails(monkeypatch, text):
    monkeypatch.setenv("JOBS", text)
    with pytest.raises(pytest.UsageError, match="JOBS"):
        conftest.jobs()


# the step against the 20 ps runs of tests/cases/rails_reference.txt

REFERENCE = CASES / "rails_reference.txt"
COVERED = ["ev_fa_x1", "ev_ss_x1"]
STEP_TOLERANCE_MV = 0.1
STEP_TOLERANCE_SETTLE = 0.05


def reference_figures():
    lines = REFERENCE.read_text().splitlines()
    assert lines[0].startswith("# ") and "study_rails.py --reference" in lines[0]
    found = {}
    for line in lines[1:]:
        cell, point, name, value = line.split()
        found.setdefault((cell, point), {})[name] = float(value)
    return found


def bench_figures(cell, point, directory, **options):
    process, vdd, temp = point
    schematic = ROOT / "evelm" / "cells" / f"{cell}.spice"
    return rails.rails(cell, schematic, schematic, vdd, directory, corner=process, temperature=temp,
                       **options)


@pytest.fixture(scope="module")
def stepped(tmp_path_factory):
    """Figures at the reference points of the reference cells, and of the covered cells over both sets."""
    work = tmp_path_factory.mktemp("step")
    swept = list(study_rails.REFERENCE_CELLS)
    swept += [cell for cell in COVERED if cell not in swept]
    keys = [(cell, point, "all") for cell in swept for point in study_rails.REFERENCE_POINTS]
    keys += [(cell, point, "cover") for cell in COVERED for point in study_rails.REFERENCE_POINTS]

    def one(key):
        cell, point, edges = key
        return bench_figures(cell, point, work / edges / cell / point_name(*point), edges=edges)

    with ThreadPoolExecutor(max_workers=conftest.jobs()) as pool:
        results = list(pool.map(one, keys))
    return work, {(cell, point_name(*point), edges): figures
                  for (cell, point, edges), figures in zip(keys, results)}


def within(values, reference):
    """Figures of values that differ from reference by more than the step's tolerance."""
    assert list(values) == list(reference)
    return [f"{name} {values[name]:.4f} against {reference[name]:.4f}" for name in reference
            if abs(values[name] - reference[name]) > tolerance(name, reference[name])]


def tolerance(name, value):
    return STEP_TOLERANCE_SETTLE * value if name == "settle_na" else STEP_TOLERANCE_MV


@pytest.mark.parametrize("point", [point_name(*point) for point in study_rails.REFERENCE_POINTS])
@pytest.mark.parametrize("cell", study_rails.REFERENCE_CELLS)
def test_figures_hold_to_the_20_ps_run(stepped, cell, point):
    values = stepped[1][(cell, point, "all")]
    reference = reference_figures()[(cell, point)]
    print(cell, point, values, reference)
    assert within(values, reference) == []


def test_reference_covers_every_cell_and_point():
    assert set(reference_figures()) == {(cell, point_name(*point)) for cell in study_rails.REFERENCE_CELLS
                                        for point in study_rails.REFERENCE_POINTS}


def test_reference_run_gives_the_saved_figures(tmp_path):
    values = bench_figures("ev_p_x1", ("tt", 1.2, 25), tmp_path, reference=True)
    reference = reference_figures()[("ev_p_x1", "tt_1p20V_25C")]
    assert values == pytest.approx(reference, rel=1e-5, abs=1e-9)


@pytest.mark.parametrize("name, change", [("gate_swing_mv", 0.1001), ("X_high_mv", -0.1001),
                                          ("settle_na", 0.0501), ("settle_na", -0.0501)])
def test_step_tolerance_is_sharp(name, change):
    reference = {"X_low_mv": 0.0, "X_high_mv": 0.2, "gate_swing_mv": 0.05, "settle_na": 10.0}
    values = dict(reference)
    values[name] += change * (10.0 if name == "settle_na" else 1.0)
    assert len(within(values, reference)) == 1
    values[name] = reference[name] + 0.998 * change * (10.0 if name == "settle_na" else 1.0)
    assert within(values, reference) == []


# the covering set against the full sweep

@pytest.mark.parametrize("point", [point_name(*point) for point in study_rails.REFERENCE_POINTS])
@pytest.mark.parametrize("cell", COVERED)
def test_covering_set_holds_the_worst_figures(stepped, cell, point):
    work, found = stepped
    full, cover = found[(cell, point, "all")], found[(cell, point, "cover")]
    print(cell, point, full, cover)
    assert within(cover, full) == []
    # the set is smaller than the full sweep where the cell's nets allow it
    edges = (work / "cover" / cell / point / "rails.sp").read_text().count("\ntran ")
    assert edges < 24 if cell == "ev_ss_x1" else edges <= 24


@pytest.mark.parametrize("inputs, edges, expected", [(4, None, "all"), (5, None, "cover"),
                                                     (3, "cover", "cover"), (9, "all", "all")])
def test_edge_set(inputs, edges, expected):
    assert rails.edge_set(inputs, edges) == expected


def test_unknown_edge_set_fails(tmp_path):
    with pytest.raises(rails.BenchError, match="unknown edge set"):
        rails.edge_set(3, "some")
    result = subprocess.run(command("ev_p_x1", SCHEMATIC, "tt", 1.2, 25, tmp_path) + ["--edges", "some"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


# covering_edges from a made-up screen: inputs A and B, vectors 00, 01, 10 and 11 numbered 0 to 3, and
# edge 2 * vector + input (A 0, B 1)

def screen(levels, drops=(0.01,) * 4, rises=(0.01,) * 4, net="n"):
    return {(number, net): entry for number, entry in enumerate(zip(levels, drops, rises))}


B_NET = [0.0, 1.2, 0.0, 1.2]


@pytest.mark.parametrize("drops, rising", [((0.0, 0.01, 0.0, 0.03), 2 * 2 + 1),
                                           ((0.0, 0.03, 0.0, 0.01), 0 * 2 + 1),
                                           ((0.0, 0.02, 0.0, 0.02), 0 * 2 + 1)])
@pytest.mark.parametrize("rises, falling", [((0.02, 0.0, 0.01, 0.0), 1 * 2 + 1),
                                            ((0.01, 0.0, 0.02, 0.0), 3 * 2 + 1)])
def test_covering_set_takes_the_weakest_drive_in_either_order(drops, rising, rises, falling):
    # n follows B: B rises from 00 or 10 and falls from 01 or 11, and A never switches n; each direction
    # takes the edge whose end vector holds n least firmly, the first of a tie
    chosen = rails.covering_edges(["A", "B"], ["n"], screen(B_NET, drops, rises), 1.2)
    assert chosen == sorted([rising, falling])


def test_net_that_no_input_switches_adds_no_edge():
    assert rails.covering_edges(["A", "B"], ["n"], screen([1.2, 1.2, 1.2, 1.2]), 1.2) == []


@pytest.mark.parametrize("broken", ["missing", "nan", "garbled"])
def test_broken_screen_fails(broken):
    found = screen([0.0, 1.2, 1.2, 1.2])
    if broken == "missing":
        del found[(2, "n")]
    elif broken == "nan":
        found[(2, "n")] = (float("nan"), 0.0, 0.0)
    else:
        found[(2, "n")] = ("1.2", 0.0)
    with pytest.raises(rails.BenchError, match="DC screen of n at vector 2"):
        rails.covering_edges(["A", "B"], ["n"], found, 1.2)


def test_screen_records_missing_a_pull_fail():
    records = [(("level", "0", "n"), 0.0), (("down", "0", "n"), -0.01), (("up", "0", "n"), 0.01),
               (("level", "1", "n"), 1.2), (("down", "1", "n"), 1.1)]
    with pytest.raises(rails.BenchError, match="missing DC screen of n at vector 1"):
        rails.screen_of(records, ["n"], 2)
    screen_found = rails.screen_of(records + [(("up", "1", "n"), 1.2)], ["n"], 2)
    assert screen_found[(1, "n")] == pytest.approx((1.2, 0.1, 0.0))


# the check of an edge at half its step

def figures_of(swing, settle):
    return {("edge", "inv", "a"): swing, ("current", "inv"): settle}


@pytest.mark.parametrize("coarse, fine, agreed", [
    (figures_of(0.0, 1e-9), figures_of(0.05e-3 * 0.999, 1e-9), True),
    (figures_of(0.0, 1e-9), figures_of(0.05e-3 * 1.001, 1e-9), False),
    (figures_of(0.05e-3 * 1.001, 1e-9), figures_of(0.0, 1e-9), False),
    (figures_of(0.0, 1e-9), figures_of(0.0, 1e-9 + 0.02 * 10e-9 * 0.999), True),
    (figures_of(0.0, 1e-9), figures_of(0.0, 1e-9 + 0.02 * 10e-9 * 1.001), False),
    (figures_of(0.0, 1e-9 + 0.02 * 10e-9 * 1.001), figures_of(0.0, 1e-9), False),
])
def test_agreement_limits(coarse, fine, agreed):
    assert rails.agree(coarse, fine, 10e-9) is agreed


def test_runs_of_different_nets_fail():
    with pytest.raises(rails.BenchError, match="different nets"):
        rails.agree(figures_of(0.0, 1e-9), {("current", "inv"): 1e-9}, 1e-9)


def fake(values):
    """A simulate() that gives values[edge](step) for each run, and keeps the runs asked for."""
    asked = []

    def simulate(runs):
        asked.extend(runs)
        return {(edge, step): values[edge](step) for edge, step in runs}
    return simulate, asked


def converging(settle, swing=0.0, error=0.0):
    """Figures that differ from their limit by error times the step in units of STEP."""
    return lambda step: figures_of(swing, settle * (1 - error * step / rails.STEP))


def test_only_the_worst_edges_are_refined():
    # edge 2 holds the settle figure, edge 1 reads 9.5 nA at the step, within the margin, edge 0 holds the
    # swing, and edge 3 reads 0.5 nA, outside the margin
    simulate, asked = fake({0: converging(5e-9, swing=0.04), 1: converging(10e-9, error=0.05),
                            2: converging(10e-9), 3: converging(1e-9, error=0.5)})
    finest = rails.converge(simulate, [0, 1, 2, 3], 1.2)
    refined = sorted({edge for edge, step in asked if step < rails.STEP})
    assert refined == [0, 1, 2]
    assert finest[3][("current", "inv")] == pytest.approx(0.5e-9)
    # edge 1 moves 0.25 nA at the first halving, past 2% of 10 nA, and 0.125 nA at the second
    assert min(step for edge, step in asked if edge == 1) == rails.STEP / 4
    assert finest[1][("current", "inv")] == pytest.approx(9.875e-9)


def test_an_edge_just_outside_the_margin_is_not_refined():
    simulate, asked = fake({0: converging(10e-9), 1: converging(10e-9, error=0.1001)})
    rails.converge(simulate, [0, 1], 1.2)
    assert {edge for edge, step in asked if step < rails.STEP} == {0}
    simulate, asked = fake({0: converging(10e-9), 1: converging(10e-9, error=0.0999)})
    rails.converge(simulate, [0, 1], 1.2)
    assert {edge for edge, step in asked if step < rails.STEP} == {0, 1}


def test_an_edge_that_rises_to_the_worst_is_refined_too():
    # edge 1 reads 9.6 nA at the step, under edge 0's 10 nA, and 11.85 nA once converged
    simulate, asked = fake({0: converging(10e-9), 1: converging(12e-9, error=0.2)})
    finest = rails.converge(simulate, [0, 1], 1.2)
    assert finest[1][("current", "inv")] > finest[0][("current", "inv")]
    assert {edge for edge, step in asked if step < rails.STEP} == {0, 1}


@pytest.mark.parametrize("every", [False, True])
def test_edge_that_never_settles_fails(every):
    def swinging(step):
        return figures_of(0.0, (1 + 0.1 * (round(math.log2(rails.STEP / step)) % 2)) * 1e-9)

    simulate, _ = fake({0: swinging, 1: converging(0.5e-9)})
    with pytest.raises(rails.BenchError, match="still differs between largest steps of 7.8125 ps and 3.9"):
        rails.converge(simulate, [0, 1], 1.2, every)


@pytest.mark.parametrize("low, holds", [(0.0499, True), (0.0501, False)])
def test_study_holds_the_step_to_half_the_margin(low, holds):
    # edge 1 reads low at the step by a share of the 10 nA figure and converges at once after that
    def edge(step):
        return figures_of(0.0, 10e-9 * (1 - low) if step == rails.STEP else 10e-9)

    simulate, _ = fake({0: converging(10e-9), 1: edge})
    if holds:
        rails.converge(simulate, [0, 1], 1.2, every=True)
        return
    with pytest.raises(rails.BenchError, match="settle current 5.0% of the settle figure low"):
        rails.converge(simulate, [0, 1], 1.2, every=True)


@pytest.mark.parametrize("off, holds", [(0.0499e-3, True), (0.0501e-3, False)])
def test_study_holds_the_step_to_the_swing_tolerance(off, holds):
    results = {(0, rails.STEP): figures_of(off, 1e-9)}
    finest = {0: figures_of(0.0, 1e-9)}
    if holds:
        rails.step_holds(results, finest, 1e-9)
        return
    with pytest.raises(rails.BenchError, match="reads a 0.050 mV off its converged level"):
        rails.step_holds(results, finest, 1e-9)


def test_every_edge_is_checked_where_asked():
    simulate, asked = fake({0: converging(10e-9), 1: converging(1e-9, error=0.5)})
    rails.converge(simulate, [0, 1], 1.2, every=True)
    assert {edge for edge, step in asked if step < rails.STEP} == {0, 1}


@pytest.mark.parametrize("records, message", [
    ([(("edge", "0", "inv", "a"), 0.0)], "missing transient measurements of edge 3"),
    ([(("edge", "7", "inv", "a"), 0.0)], "unparsed transient record"),
    ([(("current", "0", "inv"), float("nan"))], "ngspice gave nan for edge 3"),
])
def test_broken_transient_records_fail(records, message):
    with pytest.raises(rails.BenchError, match=message):
        rails.transient_values(records, [(3, rails.STEP)], ["a"])


# records written beside the log

def test_records_file_holds_every_record(tmp_path):
    deck = "* records\nv1 a 0 1\nr1 a 0 1k\n" + ngspice.control(
        ["op", 'echo "MARK one $&v(a)"', 'echo "MARK two 2"'])
    assert bench.run(tmp_path, "marks", deck, "MARK") == [(("one",), 1.0), (("two",), 2.0)]


def test_garbled_record_fails(tmp_path):
    deck = "* records\nv1 a 0 1\nr1 a 0 1k\n" + ngspice.control(["op", 'echo "MARK one x1"'])
    with pytest.raises(ngspice.SimulationError, match="unparsed record"):
        bench.run(tmp_path, "marks", deck, "MARK")
