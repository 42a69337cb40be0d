import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "rails.py"
SCHEMATIC = ROOT / "evelm" / "cells" / "ev_p_x1.spice"
WANG = ROOT / "tests" / "cases" / "wang_xnor_nokeeper.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / (
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

RAIL_LIMIT_MV = 10.0
SWING_LIMIT_MV = 50.0



def run_bench(*args, directory):
    return subprocess.run([sys.executable, str(BENCH), *args, "--dir", str(directory)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[\d.]+)", line)
        assert match, f"unexpected line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def kit_subckt(name, directory):
    lines = KIT.read_text().splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    end = lines.index(".ends", start)
    path = directory / f"{name}.spice"
    path.write_text("\n".join(lines[start:end + 1]) + "\n")
    return path


def assert_within_limits(values):
    rails = {name: value for name, value in values.items()
             if name.endswith("_low_mv") or name.endswith("_high_mv")}
    assert rails
    assert all(value <= RAIL_LIMIT_MV for value in rails.values()), values
    assert values["gate_swing_mv"] <= SWING_LIMIT_MV, values


# kit cells

@pytest.mark.parametrize("cell", ["sg13g2_and2_1", "sg13g2_xor2_1"])
def test_kit_cell_meets_limits(cell, tmp_path):
    netlist = kit_subckt(cell, tmp_path)
    values = figures(run_bench("--cell", cell, "--netlist", str(netlist),
                               "--schematic", str(netlist), directory=tmp_path / "run"))
    print(cell, values)
    assert_within_limits(values)
    assert "settle_na" in values


# degraded node probe

def test_keeperless_wang_xnor_fails_swing(tmp_path):
    values = figures(run_bench("--cell", "wang_xnor_nokeeper", "--netlist", str(WANG),
                               "--schematic", str(WANG), directory=tmp_path))
    print("wang_xnor_nokeeper", values)
    assert values["gate_swing_mv"] > SWING_LIMIT_MV


# ev_p_x1 schematic as netlist

@pytest.mark.parametrize("corner, vdd", [("typ", "1.2"), ("slow", "1.08")])
def test_ev_p_x1_meets_limits(corner, vdd, tmp_path):
    values = figures(run_bench("--cell", "ev_p_x1", "--netlist", str(SCHEMATIC),
                               "--schematic", str(SCHEMATIC), "--corner", corner, "--vdd", vdd,
                               directory=tmp_path))
    print("ev_p_x1", corner, values)
    assert_within_limits(values)


def test_signoff_environment(tmp_path):
    header = tmp_path / "header.spice"
    models = KIT.parents[3] / "libs.tech/ngspice/models/cornerMOSlv.lib"
    header.write_text(f".lib {models} mos_tt\n.temp 25\n")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(SCHEMATIC), SIGNOFF_HEADER=str(header),
                       SIGNOFF_DIR=str(tmp_path / "work"), SIGNOFF_CORNER="typ",
                       SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25", SIGNOFF_SEED="1")
    result = subprocess.run([sys.executable, "benches/rails.py", "--cell", "ev_p_x1",
                             "--schematic", "evelm/cells/ev_p_x1.spice"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert_within_limits(figures(result))


# failures

def test_missing_netlist_fails(tmp_path):
    result = run_bench("--cell", "ev_p_x1", "--netlist", str(tmp_path / "absent.spice"),
                       "--schematic", str(SCHEMATIC), directory=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_garbled_model_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(SCHEMATIC.read_text().replace("sg13_lv_nmos", "sg13_lv_nmoz"))
    result = run_bench("--cell", "ev_p_x1", "--netlist", str(netlist),
                       "--schematic", str(SCHEMATIC), directory=tmp_path / "run")
    assert result.returncode != 0
    assert result.stdout == ""


def test_unknown_cell_fails(tmp_path):
    result = run_bench("--cell", "ev_nothing", "--netlist", str(SCHEMATIC),
                       "--schematic", str(SCHEMATIC), directory=tmp_path)
    assert result.returncode != 0


def test_tools_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert KIT.is_file(), f"no kit netlist at {KIT}"
