import os
import shutil
import subprocess
import sys

import pytest

import conftest
import rails
import study_rails
from conftest import ROOT, figures, point_name, run_all
from evelm import ngspice, spice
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
