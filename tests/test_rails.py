import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, figures, judge, point_name, run_all, stale_rows
from evelm import ngspice, spice

BENCH = "benches/rails.py"
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "evelm" / "cells" / "ev_p_x1.spice"
CELLS = ["ev_e_x1", "ev_g_x1", "ev_p_x1", "ev_s_x1"]
WANG = CASES / "wang_xnor_nokeeper.spice"
RAIL_LIMIT_MV = 10.0
SWING_LIMIT_MV = 50.0

# both sign-off corners at every supply and temperature point of the locked rows
POINTS = [(process, vdd, temp) for process in ("tt", "ss")
          for temp in (-40, 25, 125) for vdd in (1.08, 1.2, 1.32)]
KIT_CELLS = ["sg13g2_and2_1", "sg13g2_xor2_1"]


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
    netlists.update({cell: ROOT / "evelm" / "cells" / f"{cell}.spice" for cell in CELLS})
    keys = [(cell, point) for cell in netlists for point in POINTS]
    results = run_all([command(cell, netlists[cell], *point, work / cell / point_name(*point))
                       for cell, point in keys])
    return {(cell, point_name(*point)): result for (cell, point), result in zip(keys, results)}


def problems(values):
    found = [f"{name} {value:.3f} mV" for name, value in values.items()
             if name.endswith(("_low_mv", "_high_mv")) and value > RAIL_LIMIT_MV]
    if values["gate_swing_mv"] > SWING_LIMIT_MV:
        found.append(f"gate swing {values['gate_swing_mv']:.3f} mV")
    return found


# kit cells and our schematics at all eighteen points, each edge from all three drivers

@pytest.mark.parametrize("point", [point_name(*point) for point in POINTS])
@pytest.mark.parametrize("cell", KIT_CELLS)
def test_kit_cell_meets_limits(sweep, cell, point):
    values = figures(sweep[(cell, point)])
    print(cell, point, values)
    assert {"X_low_mv", "X_high_mv", "gate_swing_mv", "settle_na"} <= set(values)
    assert problems(values) == []


@pytest.mark.parametrize("point", [point_name(*point) for point in POINTS])
@pytest.mark.parametrize("cell", CELLS)
def test_schematic(sweep, cell, point):
    values = figures(sweep[(cell, point)])
    found = problems(values)
    judge(f"rails:{cell}/{point}", not found, ", ".join(found))


def test_no_stale_miss_rows():
    keys = [f"rails:{cell}/{point_name(*point)}" for cell in CELLS for point in POINTS]
    assert stale_rows("rails:", keys) == []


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
