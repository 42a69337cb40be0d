import os
import shutil
import subprocess
import sys

import pytest

import flip_margin
from conftest import ROOT, figures, judge, point_name, run_all, stale_rows
from evelm import bench, ngspice, spice

BENCH = "benches/flip_margin.py"
CASES = ROOT / "tests" / "cases"
LIMIT_MV = 100.0
POINTS = [(process, vdd, temp) for process in ngspice.PROCESSES
          for vdd in (1.08, 1.32) for temp in (-40, 125)]
# The chosen cells carry no keeper, so the bench is held to the keeper topologies of the study.
DESIGNS = {
    "ev_p_x1_keeper": ("ev_p_x1", ROOT / "benches/study/ev_p_x1_keeper.spice"),
    "ev_p_x1_long_keeper": ("ev_p_x1_long_keeper", CASES / "ev_p_x1_long_keeper.spice"),
}


def command(design, process, vdd, temp, directory):
    return bench_command(*DESIGNS[design], process, vdd, temp, directory)


def bench_command(cell, netlist, process, vdd, temp, directory):
    return [sys.executable, BENCH, "--cell", cell, "--netlist", str(netlist), "--corner", process,
            "--vdd", str(vdd), "--temp", str(temp), "--dir", str(directory)]


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    work = tmp_path_factory.mktemp("flip")
    keys = [(design, point) for design in DESIGNS for point in POINTS]
    results = run_all([command(design, *point, work / design / point_name(*point))
                       for design, point in keys])
    return {(design, point_name(*point)): result for (design, point), result in zip(keys, results)}


def case_lines(result, prefix):
    return [line for line in result.stdout.splitlines() if line.startswith(prefix)]


# every corner, supply and temperature end

@pytest.mark.parametrize("margin", ["flip", "restore"])
@pytest.mark.parametrize("point", [point_name(*point) for point in POINTS])
@pytest.mark.parametrize("design", DESIGNS)
def test_margin(sweep, design, point, margin):
    result = sweep[(design, point)]
    value = figures(result)[f"{margin}_margin_mv"]
    worst = case_lines(result, f"worst {margin}")
    print(design, point, worst)
    judge(f"{margin}_margin:{design}/{point}", value >= LIMIT_MV, f"{worst[0][6:]}")


@pytest.mark.parametrize("margin", ["flip", "restore"])
def test_no_stale_miss_rows(margin):
    keys = [f"{margin}_margin:{design}/{point_name(*point)}" for design in DESIGNS for point in POINTS]
    assert stale_rows(f"{margin}_margin:", keys) == []


def test_every_driver_and_edge_reported(sweep):
    result = sweep[("ev_p_x1_keeper", "ss_1p08V_125C")]
    for driver, pins in bench.PASS_FANOUT.items():
        assert case_lines(result, f"flip n: P=0 from {driver} ({pins} pins), Q=1")
        assert case_lines(result, f"restore n: P rising from {driver} ({pins} pins), Q=1")
        assert case_lines(result, f"restore n: Q rising from {driver} ({pins} pins), P=1")
    assert case_lines(result, "keeper MPK on n, gated by nb, restores a degraded high")


# second sources

def run_in_process(design, process, vdd, temp, directory):
    cell, netlist = DESIGNS[design]
    directory = ngspice.workdir(directory)
    header = directory / "header.spice"
    header.write_text(ngspice.header(process, temp))
    return flip_margin.run(spice.read(netlist, cell), vdd, directory, header)


def find(cases, text):
    found = [case for case in cases if case.line().startswith(text)]
    assert len(found) == 1, text
    return found[0].margin_mv


def test_against_separate_deck(tmp_path):
    # the same two cases from a deck written apart from the bench
    directory = ngspice.workdir(tmp_path / "reference")
    (directory / "header.spice").write_text(ngspice.header("ss", -40))
    deck = (CASES / "ev_p_x1_long_keeper_margins.sp").read_text()
    records = dict(ngspice.run(directory, "reference", deck, "REF"))
    trip = records[("trip",)]
    flip_reference = 1e3 * (trip - records[("flip_node",)])
    restore_reference = 1e3 * (records[("restore_node",)] - trip)

    _, _, flips, restores = run_in_process("ev_p_x1_long_keeper", "ss", 1.08, -40, tmp_path / "bench")
    flip = find(flips, "flip n: P=0 from sg13g2_inv_1 (4 pins), Q=1")
    restore = find(restores, "restore n: P rising from sg13g2_inv_1 (4 pins), Q=1")
    print(f"flip {flip:.1f} against {flip_reference:.1f}, restore {restore:.1f} against {restore_reference:.1f}")
    assert flip == pytest.approx(flip_reference, abs=2.0)
    assert restore == pytest.approx(restore_reference, abs=2.0)


@pytest.mark.parametrize("design, process, vdd, temp, review_mv", [
    ("ev_p_x1_keeper", "ss", 1.08, 125, 285.0),
    ("ev_p_x1_keeper", "sf", 1.08, -40, -63.0),
    ("ev_p_x1_long_keeper", "sf", 1.08, -40, 401.0),
])
def test_one_pin_against_design_review(monkeypatch, tmp_path, design, process, vdd, temp, review_mv):
    # the design review measured one pass pin on sg13g2_nand4_1
    monkeypatch.setitem(bench.PASS_FANOUT, "sg13g2_nand4_1", 1)
    _, _, flips, _ = run_in_process(design, process, vdd, temp, tmp_path)
    margin = find(flips, "flip n: P=0 from sg13g2_nand4_1 (1 pins), Q=1")
    assert margin == pytest.approx(review_mv, abs=3.0)


# worst pick

def make_case(margin, driver="sg13g2_inv_1", node="n", side="Q=1"):
    return flip_margin.Case(margin, "flip", node, driver, "P=0", side)


@pytest.mark.parametrize("margins", [(150.0, 90.0, 120.0), (90.0, 150.0, 120.0), (120.0, 150.0, 90.0)])
def test_worst_is_least_in_any_order(margins):
    drivers = list(bench.PASS_FANOUT)
    cases = [make_case(margin, driver) for margin, driver in zip(margins, drivers)]
    picked = flip_margin.worst(cases)
    assert picked.margin_mv == 90.0
    assert picked.driver == drivers[margins.index(90.0)]


@pytest.mark.parametrize("first, second", [(40.0, -10.0), (-10.0, 40.0)])
def test_worst_of_copies_and_keepers(first, second):
    cases = [make_case(first), make_case(second), make_case(70.0, node="m"), make_case(5.0, side="Q=0")]
    reduced = flip_margin.worst_of_copies(cases)
    assert sorted(case.margin_mv for case in reduced) == [-10.0, 5.0, 70.0]
    assert flip_margin.worst(reduced).margin_mv == -10.0


def test_worst_of_nothing_fails():
    with pytest.raises(flip_margin.BenchError):
        flip_margin.worst([])


# bad input

def failure(tmp_path, cell, netlist, **variables):
    result = subprocess.run(bench_command(cell, netlist, "tt", 1.2, 25, tmp_path / "run"), cwd=ROOT,
                            env=dict(os.environ, **variables), capture_output=True, text=True)
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout
    return result.stderr.strip()


def test_no_keeper_fails(tmp_path):
    netlist = tmp_path / "and2.spice"
    netlist.write_text(spice.kit_cell("sg13g2_and2_1").text())
    assert "no keeper found in sg13g2_and2_1" in failure(tmp_path, "sg13g2_and2_1", netlist)


@pytest.mark.parametrize("cell", ["ev_e_x1", "ev_g_x1", "ev_p_x1", "ev_s_x1"])
def test_chosen_cells_carry_no_keeper(tmp_path, cell):
    assert f"no keeper found in {cell}" in failure(tmp_path, cell, ROOT / "evelm/cells" / f"{cell}.spice")


def test_keeper_on_a_node_its_stage_does_not_read_fails(tmp_path):
    message = failure(tmp_path, "ev_p_x1_misread", CASES / "ev_p_x1_misread.spice")
    assert "MPK holds n from nb, whose stage reads m and not n" in message


def test_garbled_netlist_fails(tmp_path):
    message = failure(tmp_path, "ev_p_x1", CASES / "ev_p_x1_garbled.spice")
    assert "cannot read device line" in message


def test_missing_netlist_fails(tmp_path):
    assert "cannot read" in failure(tmp_path, "ev_p_x1", tmp_path / "absent.spice")


def test_failed_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(ngspice.header("tt", 25).replace("mos_tt", "mos_nokit"))
    assert "ngspice" in failure(tmp_path, *DESIGNS["ev_p_x1_keeper"], SIGNOFF_HEADER=str(header))


def test_tools_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
