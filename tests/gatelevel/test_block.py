import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import kit_models
from evelm import liberty, spice

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "evelm_block" / "base"
NETLIST = RESULTS / "6_final.v"
ADDER = ROOT / "build" / "block" / "src" / "elm_adder8_hybrid.v"
STA = ROOT / "build" / "block" / "sta"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
MODELS = ROOT / "views" / "verilog" / "evelm.v"
FAULT = ROOT / "tests" / "faults" / "wrong_sum.patch"


def simulate(harness, build):
    """Run the cocotb harness in folder harness on the routed netlist; (tests, failures)."""
    from cocotb_tools.runner import get_results, get_runner

    if not NETLIST.is_file():
        raise FileNotFoundError(f"no routed netlist {NETLIST}; run make block first")
    build.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[NETLIST, MODELS, *kit_models(build)], hdl_toplevel="evelm_block",
                 build_dir=build, build_args=["-gspecify"], timescale=("1ns", "1ps"), always=True)
    results = build / "results.xml"
    try:
        runner.test(hdl_toplevel="evelm_block", test_module="adder_pairs", test_dir=harness, build_dir=build,
                    results_xml=str(results), seed=1)
    except SystemExit:
        # under pytest the runner exits on a failed test; the results file still says which
        pass
    return get_results(results)


def test_every_operand_pair_on_the_routed_netlist(tmp_path):
    tests, failures = simulate(HERE, tmp_path)
    assert (tests, failures) == (1, 0)


def test_planted_wrong_sum_fails(tmp_path):
    harness = tmp_path / "harness"
    shutil.copytree(HERE, harness / "tests" / "gatelevel", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=harness, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    tests, failures = simulate(harness / "tests" / "gatelevel", tmp_path / "build")
    assert (tests, failures) == (1, 1)



# the block's own scripts

def check_adder(odb, netlist):
    environment = dict(os.environ, FINAL_ODB=str(odb), ADDER_NETLIST=str(netlist))
    return subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "block" / "check_adder.tcl")],
                          env=environment, capture_output=True, text=True)


def test_check_adder_passes_the_block():
    result = check_adder(RESULTS / "6_final.odb", ADDER)
    assert result.returncode == 0, result.stdout + result.stderr


def test_check_adder_sees_a_changed_cell(tmp_path):
    changed = tmp_path / "adder.v"
    text = ADDER.read_text()
    changed.write_text(text.replace("ev_s_x1 u_ps7_7_0", "ev_e_x1 u_ps7_7_0"))
    assert changed.read_text() != text
    result = check_adder(RESULTS / "6_final.odb", changed)
    assert result.returncode != 0
    assert "u_adder.u_ps7_7_0" in result.stdout + result.stderr


def test_check_adder_without_a_database_fails(tmp_path):
    assert check_adder(tmp_path / "none.odb", ADDER).returncode != 0


def test_sta_without_parasitics_fails(tmp_path):
    kit = spice.kit_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    environment = dict(os.environ, CORNER=CORNERS[0], OUT=str(tmp_path), NETLIST=str(NETLIST),
                       SPEF=str(tmp_path / "none.spef"), SDC=str(RESULTS / "6_final.sdc"),
                       LIBERTY=f"{kit}/sg13g2_stdcell_{CORNERS[0]}.lib {ROOT}/views/lib/evelm_{CORNERS[0]}.lib")
    result = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "block" / "sta.tcl")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "none.spef" in result.stdout + result.stderr


ROW = re.compile(r"^\s*(?:([0-9.]+)\s+)?([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+([v^])\s+(\S+)\s+\((\w+)\)$")


def stages(report):
    """(cell, input pin, input slew, output edge, load, delay) of every cell of a full path report."""
    rows = [ROW.match(line).groups() for line in report.splitlines() if ROW.match(line)]
    found = []
    for before, after in zip(rows, rows[1:]):
        if before[0] is None and after[0] is not None and before[5].split("/")[0] == after[5].split("/")[0]:
            found.append((after[6], before[5].split("/")[1], float(before[1]), "rise" if after[4] == "^" else "fall",
                          float(after[0]), float(after[2])))
    return found


def table_delay(library, cell, pin, edge, slew, load):
    """Delay of the timing group without `when` from pin, at slew and load, from a Liberty library."""
    output = liberty.find(liberty.find(library, "cell", cell), "pin", "X")
    for group in output.get_groups("timing"):
        if liberty.attribute(group, "related_pin") == pin and "when" not in group:
            table = liberty.lookup_table(library, liberty.find(group, f"cell_{edge}"))
            return liberty.interpolate(*table, slew, load)
    raise AssertionError(f"{cell} has no timing group from {pin} without when")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_s7_path_cells_against_our_tables(corner, edge):
    """Each of our cells on the S7 path, recomputed from our Liberty at the slew and load OpenSTA gives."""
    library = liberty.read(ROOT / "views" / "lib" / f"evelm_{corner}.lib")
    ours = [stage for stage in stages((STA / corner / f"s7_{edge}.txt").read_text()) if stage[0].startswith("ev_")]
    assert len(ours) >= 4
    for cell, pin, slew, output, load, delay in ours:
        expected = table_delay(library, cell, pin, output, slew, load)
        assert delay == pytest.approx(expected, rel=0.01, abs=0.0005), (cell, pin, output)


if __name__ == "__main__":
    sys.exit(pytest.main([__file__, "-q"]))
