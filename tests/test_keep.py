import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from evelm import spice

CASE = ROOT / "tests" / "cases" / "keep4"
ADDER = CASE / "elm_adder4_hybrid.v"
TOP = CASE / "keep4.v"
SCRIPT = ROOT / "views" / "tcl" / "evelm_keep.tcl"
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
# the nets of keep4.v on u_add's ports
PORT_NETS = {f"{bus}[{bit}]" for bus in ("a_q", "b_q", "sum") for bit in range(4)} | {"carry"}


def adder_cells():
    return re.findall(r"^\s*ev_\w+\s+(\w+)\s*\(", ADDER.read_text(), re.MULTILINE)


def adder_wires():
    return re.findall(r"^\s*wire\s+(\w+);", ADDER.read_text(), re.MULTILINE)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """keep4 as link_design reads it (cells u_add/NAME) and flattened by Yosys as ORFS writes it (u_add.NAME)."""
    assert shutil.which("yosys"), "yosys is not on PATH"
    kit = spice.kit_root() / KIT
    flat = tmp_path_factory.mktemp("keep4") / "keep4_flat.v"
    script = (f"read_liberty -lib {kit}/lib/sg13g2_stdcell_typ_1p20V_25C.lib; "
              f"read_liberty -lib {ROOT}/views/lib/evelm_typ_1p20V_25C.lib; read_verilog {ADDER} {TOP}; "
              f"hierarchy -check -top keep4; flatten; opt_clean -purge; write_verilog -noattr {flat}")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return {"/": [ADDER, TOP], ".": [flat]}


def keep(files, words, folder):
    """Source the keep script on keep4 with EVELM_KEEP set to words (unset for None); the finished run, the
    dont_touch cells with the nets on their VDD and VSS pins, and the dont_touch nets."""
    assert shutil.which("openroad"), "openroad is not on PATH"
    kit = spice.kit_root() / KIT
    lines = [f"read_lef {kit}/lef/sg13g2_tech.lef", f"read_lef {kit}/lef/sg13g2_stdcell.lef"]
    lines += [f"read_lef {path}" for path in sorted((ROOT / "views" / "lef").glob("*.lef"))]
    lines += [f"read_liberty {kit}/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
              f"read_liberty {ROOT}/views/lib/evelm_typ_1p20V_25C.lib"]
    lines += [f"read_verilog {path}" for path in files]
    lines += ["link_design keep4", f"source {SCRIPT}", """
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  if { [$inst isDoNotTouch] } {
    set supplies {}
    foreach supply {VDD VSS} {
      set net [[$inst findITerm $supply] getNet]
      lappend supplies [expr {$net == "NULL" ? "none" : [$net getName]}]
    }
    puts "cell [$inst getName] $supplies"
  }
}
foreach net [$block getNets] {
  if { [$net isDoNotTouch] } {
    puts "net [$net getName]"
  }
}"""]
    script = folder / "keep.tcl"
    script.write_text("\n".join(lines) + "\n")
    environment = {name: value for name, value in os.environ.items() if name != "EVELM_KEEP"}
    if words is not None:
        environment["EVELM_KEEP"] = words
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], env=environment,
                            capture_output=True, text=True, timeout=60)
    cells, nets = {}, set()
    for line in result.stdout.splitlines():
        words_of_line = line.split()
        if words_of_line[:1] == ["cell"]:
            cells[words_of_line[1]] = tuple(words_of_line[2:])
        elif words_of_line[:1] == ["net"]:
            nets.add(words_of_line[1])
    return result, cells, nets


def test_case_is_the_generators_adder():
    result = subprocess.run([sys.executable, "-m", "evelm.cli", "adder", "--bits", "4", "--style", "hybrid"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ADDER.read_text(), f"{ADDER} is stale; write it again with the command on its first line"


@pytest.mark.parametrize("separator", ["/", "."], ids=["hierarchical", "flattened"])
@pytest.mark.parametrize("words", ["u_add", "u_a*", "u_add u_a*"])
def test_keep_holds_the_adder_and_nothing_else(netlists, separator, words, tmp_path):
    result, cells, nets = keep(netlists[separator], words, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(adder_cells()) == 16 and len(adder_wires()) == 11
    assert sorted(cells) == sorted(f"u_add{separator}{name}" for name in adder_cells())
    assert sorted(nets) == sorted({f"u_add{separator}{wire}" for wire in adder_wires()} | PORT_NETS)
    unpowered = [name for name, supplies in cells.items() if supplies != ("VDD", "VSS")]
    assert not unpowered, f"kept cells off VDD or VSS: {unpowered}"
    assert "dont_touch on 16 cells and 11 inner nets of u_add" in result.stdout


@pytest.mark.parametrize("words, message", [
    (None, "EVELM_KEEP is unset or empty"),
    ("", "EVELM_KEEP is unset or empty"),
    ("  ", "EVELM_KEEP is unset or empty"),
    ("u_add u_mult", "no hierarchical instance of keep4 matches u_mult in EVELM_KEEP"),
    ("a_reg0", "no hierarchical instance of keep4 matches a_reg0 in EVELM_KEEP"),
])
def test_keep_refuses_words_that_name_nothing(netlists, words, message, tmp_path):
    result, cells, nets = keep(netlists["."], words, tmp_path)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not cells and not nets
