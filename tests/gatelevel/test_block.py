import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import kit_models
from evelm import liberty, spice

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "evelm_block" / "base"
NETLIST = RESULTS / "6_final.v"
STA = ROOT / "build" / "block" / "sta"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
FAST = "fast_1p32V_m40C"
MODELS = ROOT / "views" / "verilog" / "evelm.v"
FAULT = ROOT / "tests" / "faults" / "wrong_sum.patch"
PAIRS = 1 << 16
CHECKED = {"hybrid": PAIRS, "hybrid_x1": PAIRS, "static": PAIRS, "kit": PAIRS, "yosys": PAIRS, "ripple": 2 * PAIRS}


def simulate(harness, build, summary):
    """Run the cocotb harness in folder harness on the routed netlist, its JSON summary going to file
    summary; (tests, failures)."""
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
                    results_xml=str(results), seed=1, extra_env={"ADDER_SUMMARY": str(summary)})
    except SystemExit:
        # under pytest the runner exits on a failed test; the results file still says which
        pass
    return get_results(results)


def read_summary(path):
    """The harness's summary, one entry for each adder of CHECKED and no other, each with its counts."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"the harness wrote no summary {path}")
    try:
        summary = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"summary {path} is not JSON: {error}") from None
    if not isinstance(summary, dict) or summary.keys() != CHECKED.keys():
        names = sorted(summary) if isinstance(summary, dict) else type(summary).__name__
        raise ValueError(f"summary {path} has adders {names}, not {sorted(CHECKED)}")
    for name, entry in summary.items():
        counts = [entry.get(key) for key in ("checked", "wrong")] if isinstance(entry, dict) else [None]
        if not all(type(count) is int for count in counts):
            raise ValueError(f"summary {path} has no whole-number checked and wrong counts for {name}")
    return summary


def test_every_operand_pair_on_the_routed_netlist(tmp_path, record_property):
    summary = tmp_path / "summary.json"
    start = time.monotonic()
    tests, failures = simulate(HERE, tmp_path / "build", summary)
    seconds = time.monotonic() - start
    record_property("wall_time_s", round(seconds, 1))
    print(f"exhaustive run on the routed netlist: {seconds:.1f} s")

    counts = {name: (entry["checked"], entry["wrong"]) for name, entry in read_summary(summary).items()}
    assert counts == {name: (pairs, 0) for name, pairs in CHECKED.items()}
    assert (tests, failures) == (1, 0)


def test_planted_wrong_yosys_sum_fails(tmp_path):
    harness = tmp_path / "harness"
    shutil.copytree(HERE, harness / "tests" / "gatelevel", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=harness, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    summary = tmp_path / "summary.json"
    tests, failures = simulate(harness / "tests" / "gatelevel", tmp_path / "build", summary)
    assert (tests, failures) == (1, 1)
    adders = read_summary(summary)
    assert {name: (entry["checked"], entry["wrong"]) for name, entry in adders.items()} == \
        {name: (pairs, int(name == "yosys")) for name, pairs in CHECKED.items()}
    assert [(case["a"], case["b"], case["cin"], case["got"]) for case in adders["yosys"]["first_wrong"]] == \
        [(200, 100, 0, 300)]


GOOD_SUMMARY = {name: {"checked": pairs, "wrong": 0, "first_wrong": []} for name, pairs in CHECKED.items()}


@pytest.mark.parametrize("text", [
    None,
    "",
    '{"hybrid": {"checked": 65536',
    "[]",
    json.dumps({name: entry for name, entry in GOOD_SUMMARY.items() if name != "ripple"}),
    json.dumps(dict(GOOD_SUMMARY, adder9={"checked": PAIRS, "wrong": 0})),
    json.dumps(dict(GOOD_SUMMARY, kit={"checked": PAIRS})),
    json.dumps(dict(GOOD_SUMMARY, static={"checked": "65536", "wrong": 0})),
    json.dumps(dict(GOOD_SUMMARY, yosys=None)),
], ids=["missing", "empty", "cut short", "not an object", "no ripple", "unknown adder", "no wrong count",
        "checked as text", "null entry"])
def test_summary_reader_refuses_a_missing_or_garbled_summary(tmp_path, text):
    path = tmp_path / "summary.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises((FileNotFoundError, ValueError)):
        read_summary(path)


def test_summary_reader_takes_a_whole_summary(tmp_path):
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(GOOD_SUMMARY))
    assert read_summary(path) == GOOD_SUMMARY


# the block's own scripts

SRC = ROOT / "build" / "block" / "src"
NETLISTS = {"u_hybrid": "elm_adder8_hybrid.v", "u_hybrid_x1": "elm_adder8_hybrid_x1.v",
            "u_static": "elm_adder8_static.v", "u_kit": "elm_adder8_kit.v", "u_yosys": "yosys_adder8.v",
            "u_ripple": "ripple_adder8.v"}


def check_adder(odb, adders):
    pairs = " ".join(f"{instance}={netlist}" for instance, netlist in adders.items())
    environment = dict(os.environ, FINAL_ODB=str(odb), ADDERS=pairs)
    return subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "block" / "check_adder.tcl")],
                          env=environment, capture_output=True, text=True)


def written(**changed):
    """Every adder's netlist as written, with those named in changed replaced."""
    return {instance: changed.get(instance, SRC / name) for instance, name in NETLISTS.items()}


def test_check_adder_passes_the_block():
    result = check_adder(RESULTS / "6_final.odb", written())
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count(" cells as written (") == len(NETLISTS)


@pytest.mark.parametrize("instance, old, new, named", [
    ("u_hybrid", "ev_s_x1 u_ps7_7_0", "ev_e_x1 u_ps7_7_0", "u_hybrid.u_ps7_7_0 is ev_s_x1, not ev_e_x1"),
    ("u_yosys", "sg13g2_xor2_1 u_", "sg13g2_xnor2_1 u_", "is sg13g2_xor2_1, not sg13g2_xnor2_1"),
    ("u_ripple", ".CI(c3)", ".CI(c2)", "inner net c2 of u_ripple joins"),
])
def test_check_adder_sees_a_changed_adder(tmp_path, instance, old, new, named):
    text = (SRC / NETLISTS[instance]).read_text()
    changed = tmp_path / "adder.v"
    changed.write_text(text.replace(old, new, 1))
    assert changed.read_text() != text
    result = check_adder(RESULTS / "6_final.odb", written(**{instance: changed}))
    assert result.returncode != 0
    assert named in result.stdout, result.stdout + result.stderr


def test_check_adder_sees_a_cell_missing_from_the_netlist(tmp_path):
    lines = (SRC / NETLISTS["u_static"]).read_text().splitlines(keepends=True)
    changed = tmp_path / "adder.v"
    changed.write_text("".join(line for line in lines if " u_G_3_0 " not in line))
    result = check_adder(RESULTS / "6_final.odb", written(u_static=changed))
    assert result.returncode != 0
    assert "u_static.u_G_3_0 (ev_gs_x1) is inside u_static but not in its netlist" in result.stdout


def test_check_adder_sees_our_cells_outside_the_adders():
    adders = {instance: netlist for instance, netlist in written().items() if instance != "u_ripple"}
    result = check_adder(RESULTS / "6_final.odb", adders)
    assert result.returncode != 0
    assert "8 cells of ours outside the adders" in result.stdout


@pytest.mark.parametrize("adders", [{}, {"u_hybrid": ""}])
def test_check_adder_refuses_no_or_empty_adders(tmp_path, adders):
    empty = tmp_path / "empty.v"
    empty.write_text("module empty;\nendmodule\n")
    result = check_adder(RESULTS / "6_final.odb", {name: empty for name in adders})
    assert result.returncode != 0
    assert "ADDERS names no" in result.stdout + result.stderr or "holds no cell instance" in result.stdout + result.stderr


def test_check_adder_without_a_database_fails(tmp_path):
    assert check_adder(tmp_path / "none.odb", written()).returncode != 0


def run_sta(tmp_path, corner, check, spef=RESULTS / "6_final.spef"):
    kit = spice.kit_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    environment = dict(os.environ, CORNER=corner, CHECK=check, OUT=str(tmp_path), NETLIST=str(NETLIST),
                       SPEF=str(spef), SDC=str(RESULTS / "6_final.sdc"),
                       LIBERTY=f"{kit}/sg13g2_stdcell_{corner}.lib {ROOT}/views/lib/evelm_{corner}.lib")
    return subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "block" / "sta.tcl")], env=environment,
                          capture_output=True, text=True)


def test_sta_without_parasitics_fails(tmp_path):
    result = run_sta(tmp_path, CORNERS[0], "setup", tmp_path / "none.spef")
    assert result.returncode != 0 and "none.spef" in result.stdout + result.stderr


def test_sta_refuses_an_unknown_check(tmp_path):
    result = run_sta(tmp_path, FAST, "removal")
    assert result.returncode != 0 and "CHECK is removal, not setup or hold" in result.stdout + result.stderr
    assert not list(tmp_path.iterdir())


def test_hold_at_fast_names_every_adder_and_the_block(tmp_path):
    result = run_sta(tmp_path, FAST, "hold")
    assert result.returncode == 0, result.stdout + result.stderr
    styles = [instance.removeprefix("u_") for instance in NETLISTS]
    lines = [line for line in result.stdout.splitlines() if line.startswith(("hold of", "clock at"))]
    assert [line.split()[2] for line in lines[:-1]] == styles
    assert lines[-1].startswith(f"clock at {FAST}: worst hold slack ")
    assert sorted(path.name for path in tmp_path.glob("*.json")) == sorted(
        [f"{style}_hold.json" for style in styles] + ["hold.json"])


ROW = re.compile(r"^\s*(?:([0-9.]+)\s+)?([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+([v^])\s+(\S+)\s+\((\w+)\)$")


def stages(report):
    """(cell, input pin, input slew, output pin, output edge, load, delay) of every cell of a full path report."""
    rows = [ROW.match(line).groups() for line in report.splitlines() if ROW.match(line)]
    found = []
    for before, after in zip(rows, rows[1:]):
        if before[0] is None and after[0] is not None and before[5].split("/")[0] == after[5].split("/")[0]:
            found.append((after[6], before[5].split("/")[1], float(before[1]), after[5].split("/")[1],
                          "rise" if after[4] == "^" else "fall", float(after[0]), float(after[2])))
    return found


def table_delay(library, cell, pin, output, edge, slew, load):
    """Delay of the timing group without `when` from pin to output, at slew and load, from a Liberty library."""
    group_of_pin = liberty.find(liberty.find(library, "cell", cell), "pin", output)
    for group in group_of_pin.get_groups("timing"):
        if liberty.attribute(group, "related_pin") == pin and "when" not in group:
            table = liberty.lookup_table(library, liberty.find(group, f"cell_{edge}"))
            return liberty.interpolate(*table, slew, load)
    raise AssertionError(f"{cell} has no timing group from {pin} to {output} without when")


# the adders with our cells on their S7 paths, and how many stages of ours each path has at least
OURS = {"hybrid": 4, "hybrid_x1": 4, "static": 4, "ripple": 8}


@pytest.mark.parametrize("adder", OURS)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_s7_path_cells_against_our_tables(adder, corner, edge):
    """Each of our cells on the S7 path, recomputed from our Liberty at the slew and load OpenSTA gives."""
    library = liberty.read(ROOT / "views" / "lib" / f"evelm_{corner}.lib")
    report = (STA / corner / f"{adder}_s7_{edge}.txt").read_text()
    ours = [stage for stage in stages(report) if stage[0].startswith("ev_")]
    assert len(ours) >= OURS[adder]
    for cell, pin, slew, output, output_edge, load, delay in ours:
        expected = table_delay(library, cell, pin, output, output_edge, slew, load)
        assert delay == pytest.approx(expected, rel=0.01, abs=0.0005), (cell, pin, output, output_edge)


if __name__ == "__main__":
    sys.exit(pytest.main([__file__, "-q"]))
