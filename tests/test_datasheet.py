import json
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import ROOT, fixture_lines
from evelm import bench, cli, compare, datasheet, liberty, ngspice, spice
from evelm.cells import CELLS, schematic

SHEETS = ROOT / "doc" / "datasheets"
PNG_LIMIT = 100_000


def refused(capsys, *words):
    err = capsys.readouterr().err
    assert err.startswith("evelm: ") and err.count("\n") == 1, err
    for word in words:
        assert word in err, err


@pytest.fixture
def netlists(tmp_path):
    """Our schematics and the kit's netlists stand in for the extraction, so these tests need no build."""
    folder = tmp_path / "netlists"
    folder.mkdir()
    (folder / "ev_p_x1.spice").write_text(schematic("ev_p_x1").read_text())
    for name in compare.kit_parts(compare.PAIR):
        (folder / f"{name}.spice").write_text(spice.kit_cell(name).text())
    return folder


def make_sheet(netlists, out, *arguments, cells=("ev_p_x1",)):
    return cli.main(["datasheet", *cells, *arguments, "--netlists", str(netlists), "--out", str(out),
                     "--runs", str(out.parent / "runs"), "--fanout", str(out.parent / "fanout.json"),
                     "--stamp", "a test run"])


# the winner of a figure

@pytest.mark.parametrize("ours, theirs, unit, expected", [
    (100.0, 100.1, "ps", "ours"),
    (100.1, 100.0, "ps", "kit"),
    # equal as shown, so neither wins; just past the shown precision, the lower one does
    (100.04, 100.0, "ps", None),
    (100.0, 100.04, "ps", None),
    (100.06, 100.0, "ps", "kit"),
    (100.0, 100.06, "ps", "ours"),
    (40.651, 40.659, "fJ", "ours"),
    (40.659, 40.651, "fJ", "kit"),
    (7, 7, "sites", None),
])
def test_winner_in_both_orders(ours, theirs, unit, expected):
    assert datasheet.winner(ours, theirs, unit) == expected


def test_losses_list_the_kit_wins_alone():
    figures = [datasheet.Figure("typ", "delay", "G rise", 112.8, 81.1, "ps"),
               datasheet.Figure("typ", "delay", "H rise", 107.3, 115.9, "ps"),
               datasheet.Figure("typ", "leakage", "G=0", 111.5, 111.5, "pW"),
               datasheet.Figure("", "width", "", 7, 6, "sites")]
    lines = datasheet.losses(figures)
    assert lines == ["* width: 7 against 6 sites (+17%)", "* typ, delay: G rise, 112.8 against 81.1 ps (+39%)"]


def test_percent_keeps_a_small_change():
    assert datasheet.percent(100.5, 100.0) == "+0.5%"
    assert datasheet.percent(99.5, 100.0) == "-0.5%"
    assert datasheet.percent(110.0, 100.0) == "+10%"


# Liberty's groups of an arc

def test_arc_group_takes_the_condition_that_holds():
    ours = liberty.find(liberty.read(ROOT / "views/lib/evelm_typ_1p20V_25C.lib"), "cell", "ev_fa_x1")
    group = datasheet.arc_group(ours, "S", "A", {"B": 1, "CI": 0})
    assert liberty.attribute(group, "when") == "(!B&CI)|(B&!CI)"
    # a pin of one sense has its one group, without `when`
    ours = liberty.find(liberty.read(ROOT / "views/lib/evelm_typ_1p20V_25C.lib"), "cell", "ev_g_x1")
    assert "when" not in datasheet.arc_group(ours, "X", "G", {"P": 0, "H": 1})
    kit = liberty.kit_cell("sg13g2_a21o_1")
    group = datasheet.arc_group(kit, "X", "B1", {"A1": 1, "A2": 0})
    assert liberty.attribute(group, "when") == "(A1 * !A2)"
    power = datasheet.arc_group(kit, "X", "B1", {"A1": 0, "A2": 1}, "internal_power")
    assert liberty.attribute(power, "when") == "(!A1 * A2)"


def test_arc_group_without_a_condition_falls_back():
    kit = liberty.kit_cell("sg13g2_and2_1")
    group = datasheet.arc_group(kit, "X", "A", {"B": 1})
    assert "when" not in group


def test_arc_group_of_a_pin_without_arcs_fails():
    kit = liberty.kit_cell("sg13g2_and2_1")
    with pytest.raises(liberty.LibertyError, match="0 timing groups from C"):
        datasheet.arc_group(kit, "X", "C", {"A": 1, "B": 1})


# the settle current

def dc_current(inverter, point, directory):
    """Supply current of a lone inverter at DC with the datasheet bench's driver and loads, A, by input level."""
    process, vdd, temperature = compare.POINTS[datasheet.POINTS[point]]
    directory = ngspice.workdir(directory)
    header = ngspice.header_file(directory, None, process, temperature)
    (directory / "library.spice").write_text(inverter.text(name="dut") + spice.kit_cell(bench.LOAD).text())
    lines = ["* lone inverter at DC", f".include {header}", ".include library.spice",
             f"vhi hi 0 {vdd}", f"vload load 0 {vdd}"]
    for level in (0, 1):
        lines += [f"vc{level} vc{level} 0 {vdd}", f"vd{level} vd{level} 0 {vdd}",
                  bench.driver(compare.DRIVER, f"xd{level}", f"a{level}", "0" if level else "hi", f"vd{level}"),
                  bench.instance(f"x{level}", inverter, {"a": f"a{level}", "y": f"y{level}", "vdd": f"vc{level}"},
                                 "dut")]
        lines += [bench.load(f"xl{level}_{number}", f"y{level}", "load") for number in range(compare.LOADS)]
    control = ["op"] + [f'echo "DC {level} $&i(vc{level})"' for level in (0, 1)]
    records = ngspice.run(directory, "dc", "\n".join(lines) + "\n\n" + ngspice.control(control), "DC")
    return {int(fields[0]): -value for fields, value in records}


@pytest.mark.parametrize("point", ["typ", "slow"])
def test_settle_current_of_a_lone_inverter_is_its_dc_current(tmp_path, point):
    # An inverter has no stack, so 5 ns after an edge it must be at DC. The loads' gate leakage runs through
    # its supply while the output is high, so the DC figure is taken with the same driver and loads.
    inverter = compare.kit_side(bench.LOAD)
    result = datasheet.bench([inverter], point, tmp_path / "bench")
    dc = dc_current(inverter.subckt, point, tmp_path / "dc")
    cycle, = result.cycles
    for edge, level in (("rise", 1), ("fall", 0)):
        print(f"{point} after the input {edge}s: {cycle.settle_na[edge]:.4f} nA, DC {1e9 * dc[level]:.4f} nA")
        assert cycle.settle_na[edge] == pytest.approx(1e9 * dc[level], rel=0.10)


def test_settle_current_is_left_out_where_the_run_is_short(tmp_path):
    result = compare.run([compare.kit_side(bench.LOAD)], datasheet.POINTS["typ"], tmp_path)
    cycle, = result.cycles
    assert cycle.settle_na == {}


# pass-pin fan-out limits

def write_fanout(path, data):
    path.write_text(json.dumps(data))
    return path


def edges(transistor, timed, reference=12.0, fails=False):
    return {edge: {"state": "Q=1", "transistor_ps": transistor, "opensta_ps": timed, "reference": "sg13g2_xor2_1 A",
                   "reference_pct": reference, "fails": fails} for edge in ("rise", "fall")}


GOOD = {"run": {"date": "2026-12-23", "ngspice": "ngspice-45", "opensta": "3.1.0"}, "cells": {"ev_p_x1": {"P": {
    "limit": 4, "corners": {"evelm_typ_1p20V_25C": {"counts": {"1": edges(60.0, 61.0),
                                                               "8": edges(150.0, 120.0, fails=True)}}}}}}}


def test_fanout_absent_reads_as_not_measured(tmp_path):
    assert datasheet.read_fanout(tmp_path / "absent.json") is None
    sheet = SimpleNamespace(cell="ev_p_x1", ours=compare.our_side("ev_p_x1", schematic("ev_p_x1")), fanout=None)
    assert datasheet.fanout_section(sheet) == ["The pass-pin fan-out limit of P is not measured yet.", ""]


def test_fanout_limits_are_tabled(tmp_path):
    fanout = datasheet.read_fanout(write_fanout(tmp_path / "fanout.json", GOOD))
    sheet = SimpleNamespace(cell="ev_p_x1", ours=compare.our_side("ev_p_x1", schematic("ev_p_x1")), fanout=fanout)
    text = "\n".join(datasheet.fanout_section(sheet))
    assert "make fanout, 2026-12-23, ngspice-45, OpenSTA 3.1.0" in text and "-20%" in text
    assert "+12.0% (sg13g2_xor2_1 A)" in text and "fails" in text and "passes" in text
    assert "not measured" not in text and "typ_1p20V_25C" in text
    assert "P    4" in text


def test_fanout_of_a_cell_without_pass_inputs(tmp_path):
    sheet = SimpleNamespace(cell="ev_g_x1", ours=compare.our_side("ev_g_x1", schematic("ev_g_x1")), fanout=None)
    assert "no pass input" in datasheet.fanout_section(sheet)[0]


@pytest.mark.parametrize("change, reason", [
    (lambda data: data.pop("run"), "no 'run'"),
    (lambda data: data.update(run="make fanout"), "must be mappings"),
    (lambda data: data["cells"]["ev_p_x1"]["P"].update(limit=-1), "is not a count"),
    (lambda data: data["cells"]["ev_p_x1"]["P"].update(limit=2.5), "is not a count"),
    (lambda data: data["cells"]["ev_p_x1"]["P"].update(limit=True), "is not a count"),
    (lambda data: data["cells"]["ev_p_x1"]["P"]["corners"]["evelm_typ_1p20V_25C"]["counts"].update({"0": edges(1, 1)}),
     "is not a count of pins"),
    (lambda data: data["cells"]["ev_p_x1"]["P"]["corners"]["evelm_typ_1p20V_25C"]["counts"]["8"]["fall"].update(
        opensta_ps="fast"), "is not a delay"),
    (lambda data: data["cells"]["ev_p_x1"]["P"]["corners"]["evelm_typ_1p20V_25C"]["counts"]["8"]["rise"].pop(
        "transistor_ps"), "no 'transistor_ps'"),
    (lambda data: data["cells"]["ev_p_x1"]["P"]["corners"]["evelm_typ_1p20V_25C"]["counts"]["1"]["fall"].update(
        reference_pct="slow"), "has no reference figure"),
    (lambda data: data["cells"]["ev_p_x1"]["P"]["corners"]["evelm_typ_1p20V_25C"]["counts"]["1"]["fall"].update(
        fails="no"), "has no reference figure"),
])
def test_garbled_fanout_fails(tmp_path, change, reason):
    data = json.loads(json.dumps(GOOD))
    change(data)
    with pytest.raises(datasheet.DatasheetError, match=reason):
        datasheet.read_fanout(write_fanout(tmp_path / "fanout.json", data))


def test_fanout_that_is_no_json_fails(tmp_path):
    path = tmp_path / "fanout.json"
    path.write_text('{"run": "cut short')
    with pytest.raises(datasheet.DatasheetError, match="cannot read the pass-pin fan-out limits"):
        datasheet.read_fanout(path)


# the command

def test_datasheet_of_one_cell(tmp_path, netlists, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    assert make_sheet(netlists, out, "--point", "typ") == 0
    assert sorted(path.name for path in out.iterdir()) == ["ev_p_x1.rst", "ev_p_x1_cycle.png",
                                                           "ev_p_x1_liberty.png"]
    text = (out / "ev_p_x1.rst").read_text()
    print(text)
    assert text.startswith(".. Generated by evelm datasheet (evelm/datasheet.py) from a test run. Do not edit.")
    lead = text.split("\nCell\n")[0]
    # the transmission-gate AND is slower than sg13g2_and2_1, and the opening lines must say so
    assert "sg13g2_and2_1 is better on these figures" in lead and "typ, delay: P rise" in lead
    assert "P    pass input  A" in text
    assert "The pass-pin fan-out limit of P is not measured yet." in text
    for name in ("ev_p_x1_cycle.png", "ev_p_x1_liberty.png"):
        assert f".. figure:: {name}" in text
        assert (out / name).read_bytes().startswith(b"\x89PNG") and (out / name).stat().st_size < PNG_LIMIT


def test_missing_kit_neighbour_names_the_extraction(tmp_path, netlists, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    (netlists / "sg13g2_and2_1.spice").unlink()
    out = tmp_path / "out"
    assert make_sheet(netlists, out, "--point", "typ") == 2
    refused(capsys, "sg13g2_and2_1", f"run signoff extract signoff/evelm.toml sg13g2_and2_1 --to {netlists} first")
    assert not out.exists()


def test_missing_cell_names_the_extraction(tmp_path, netlists, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    assert make_sheet(netlists, out, "--point", "typ", cells=("ev_p_x1", "ev_e_x1")) == 2
    refused(capsys, f"run signoff extract signoff/evelm.toml ev_e_x1 --to {netlists} first")
    assert not out.exists()


def test_failed_simulation_writes_nothing(tmp_path, netlists, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    stuck = schematic("ev_p_x1").read_text().replace("MN5 X nb VSS", "MN5 X VDD VSS")
    assert stuck != schematic("ev_p_x1").read_text()
    (netlists / "ev_p_x1.spice").write_text(stuck)
    out = tmp_path / "out"
    assert make_sheet(netlists, out, "--point", "typ") == 2
    refused(capsys, "ev_p_x1 at typ", "no X edge within")
    assert not out.exists()


def test_ngspice_failure_writes_nothing(tmp_path, netlists, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)

    def run(*arguments, **options):
        raise ngspice.SimulationError("ngspice (compare.log): doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(compare, "run", run)
    out = tmp_path / "out"
    out.mkdir()
    (out / "ev_p_x1.rst").write_text("the previous datasheet\n")
    assert make_sheet(netlists, out) == 2
    refused(capsys, "ev_p_x1 at", "Timestep too small")
    assert [path.name for path in out.iterdir()] == ["ev_p_x1.rst"]
    assert (out / "ev_p_x1.rst").read_text() == "the previous datasheet\n"


@pytest.mark.parametrize("arguments, words", [
    (["--point", "cold"], ["unknown point cold", "typ or slow"]),
    (["--jobs", "0"], ["--jobs 0"]),
])
def test_bad_options_fail(tmp_path, netlists, monkeypatch, capsys, arguments, words):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    assert make_sheet(netlists, out, *arguments) == 2
    refused(capsys, *words)
    assert not out.exists()


def test_unknown_cell_fails(tmp_path, netlists, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    assert make_sheet(netlists, out, cells=("ev_nothing",)) == 2
    refused(capsys, "unknown cell ev_nothing")
    assert not out.exists()


def test_outside_the_project_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["datasheet", "ev_p_x1"]) == 2
    refused(capsys, "evelm runs from the project's root")


def test_help_names_the_points(capsys):
    with pytest.raises(SystemExit):
        cli.main(["datasheet", "--help"])
    text = capsys.readouterr().out
    for name in datasheet.POINTS:
        assert name in text


# the committed datasheets

@pytest.mark.parametrize("cell", sorted(CELLS))
def test_committed_datasheet(cell):
    text = (SHEETS / f"{cell}.rst").read_text()
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by evelm datasheet (evelm/datasheet.py) from make datasheets, ")
    assert "ngspice-" in first
    assert "Pass-pin fan-out\n----------------" in text
    if cell in datasheet.HEAVY:
        assert f"Delay and transition into {datasheet.HEAVY[cell]} sg13g2_inv_1" in text
    for name in (f"{cell}_cycle.png", f"{cell}_liberty.png"):
        assert f".. figure:: {name}" in text
        assert (SHEETS / name).stat().st_size < PNG_LIMIT, f"{name} is over {PNG_LIMIT} bytes"


def test_no_stray_files_among_the_datasheets():
    expected = {f"{cell}{suffix}" for cell in CELLS for suffix in (".rst", "_cycle.png", "_liberty.png")}
    found = {path.name for path in SHEETS.iterdir()} - {"fanout.json"}
    assert found == expected


def test_default_out_is_under_build(monkeypatch, capsys):
    # the committed datasheets in doc/ are written only by make datasheets, which names its --out
    monkeypatch.chdir(ROOT)
    called = {}

    def make(cells, points, sources, runs, out, stamp, jobs):
        called["out"] = out
        return {}

    monkeypatch.setattr(datasheet, "make", make)
    assert cli.main(["datasheet", "ev_p_x1", "--stamp", "a test run"]) == 0
    assert called["out"] == Path("build/sheets")


# one run of each side, shared between the cells that face it

def sources_of(folder, cells):
    """Our schematics and the kit's netlists of cells, as sheet_figures.py writes them."""
    folder.mkdir(exist_ok=True)
    sheet_figures.netlists(folder, cells)
    return datasheet.Sources(folder, ROOT / "views" / "lef", ROOT / "views" / "lib", folder / "fanout.json")


def fake_figures(sides, point):
    """A Result whose figures tell their side's cell, pin and state apart, the pins read through the
    side's pin map, so that two maps of one cell give the same figure for the same arc."""
    edges, cycles, waves = [], [], {}
    for side in sides:
        for pin, state in side.arcs():
            own = {side.ports[other]: level for other, level in {**state, pin: 0}.items()}
            value = sum(ord(letter) for letter in side.label) + 10 * sorted(own).index(side.ports[pin]) + \
                sum(2 ** number * level for number, (_, level) in enumerate(sorted(own.items())))
            name = compare.state_name(state)
            edges.append(compare.Edge(side.label, pin, name, "rise", "fall", float(value), 2.0 * value, side.output))
            cycles.append(compare.Cycle(side.label, pin, name, float(value), 1.0, 3.0 * value, {"rise": 0.5}))
            waves[(side.label, pin, name)] = [value]
    return compare.Result(point, sides, edges, cycles, {}, waves)


def fake_leakage(sides, point, directory, options=()):
    return {(side.label, compare.state_name(state)): 1.0 + sum(state.values())
            for side in sides for state in bench.vectors(side.inputs)}


@pytest.fixture
def faked(monkeypatch):
    """The decks each run was given, by folder, with figures from fake_figures."""
    given = {}

    def transient(sides, point, directory, ramp=None, load_ff=None, loads=compare.LOADS):
        given[Path(directory).parent.name, Path(directory).name] = [side.label for side in sides]
        return fake_figures(sides, point)

    monkeypatch.setattr(datasheet, "transient", transient)
    monkeypatch.setattr(compare, "run_leakage", fake_leakage)
    return given


@pytest.mark.parametrize("cells", [("ev_e_x1", "ev_es_x1"), ("ev_es_x1", "ev_e_x1")])
def test_kit_side_runs_once_a_point_in_either_order(tmp_path, faked, cells):
    sources = sources_of(tmp_path / "netlists", cells)
    sides = {cell: datasheet.sides_of(cell, sources) for cell in cells}
    results = datasheet.measured(list(cells), ["typ"], sides, tmp_path / "runs", 1)
    first, second = cells
    assert faked == {(first, "typ_1p20V_25C"): [first, "sg13g2_xor2_1"], (second, "typ_1p20V_25C"): [second]}
    for cell in cells:
        result = results[cell, "typ", compare.LOADS]
        assert result.sides == sides[cell] and {edge.side for edge in result.edges} == {cell, "sg13g2_xor2_1"}
    kit = [[edge for edge in results[cell, "typ", compare.LOADS].edges if edge.side == "sg13g2_xor2_1"]
           for cell in cells]
    assert kit[0] == kit[1] and len(kit[0]) == 4


def test_kit_side_under_another_pin_map_takes_its_own_names(tmp_path, faked):
    # ev_e_x1 maps PS and G onto A and B of sg13g2_xor2_1; ev_s_x1 sets the same cell beside it on A and B
    cells = ("ev_e_x1", "ev_s_x1")
    sources = sources_of(tmp_path / "netlists", cells)
    sides = {cell: datasheet.sides_of(cell, sources) for cell in cells}
    results = datasheet.measured(list(cells), ["typ"], sides, tmp_path / "runs", 1)
    assert "sg13g2_xor2_1" not in faked["ev_s_x1", "typ_1p20V_25C"]
    mapped = {(edge.pin, edge.state): edge.delay_ps for edge in results["ev_e_x1", "typ", compare.LOADS].edges
              if edge.side == "sg13g2_xor2_1"}
    own = {(edge.pin, edge.state): edge.delay_ps for edge in results["ev_s_x1", "typ", compare.LOADS].edges
           if edge.side == "sg13g2_xor2_1"}
    assert sorted(mapped) == [("G", "PS=0"), ("G", "PS=1"), ("PS", "G=0"), ("PS", "G=1")]
    assert own == {("A", "B=0"): mapped["PS", "G=0"], ("A", "B=1"): mapped["PS", "G=1"],
                   ("B", "A=0"): mapped["G", "PS=0"], ("B", "A=1"): mapped["G", "PS=1"]}
    assert len(set(own.values())) == 4
    leakage = results["ev_s_x1", "typ", compare.LOADS].leakage
    assert leakage[("sg13g2_xor2_1", "A=1 B=0")] == 2.0 and leakage[("ev_s_x1", "PS=1 P=1 G=1")] == 4.0


def test_sides_of_two_cells_do_not_share(tmp_path):
    sources = sources_of(tmp_path / "netlists", ("ev_e_x1", "ev_p_x1"))
    xor, gate = datasheet.sides_of("ev_e_x1", sources)[1], datasheet.sides_of("ev_p_x1", sources)[1]
    with pytest.raises(datasheet.DatasheetError, match="not one cell under two pin maps"):
        datasheet.renaming(xor, gate)


# the bench against its figures before the savings

CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import sheet_figures  # noqa: E402

UNITS = {"delay_ps": "ps", "transition_ps": "ps", "input_transition_ps": "ps", "cell_fj": "fJ", "drivers_fj": "fJ",
         "peak_ua": "uA", "settle_rise_na": "nA", "settle_fall_na": "nA", "leakage_pw": "pW"}


def tolerance(kind, value):
    """One step of the shown precision, at which a figure is won; for the energies, currents and leakage,
    the 0.1% within which the comparison bench gives one kit cell twice the same figures if that is more.
    The settle current of kit_full_adder after B falls with A=1 and CI=0 (9.24 nA at typ) moves by 1.6 pA
    with the deck around it, more than its shown step of 1 pA."""
    unit = UNITS[kind]
    step = 10 ** -datasheet.DIGITS[unit]
    return step if unit == "ps" else max(step, 1e-3 * abs(value))


def saved_figures(path=CASES / "sheet_figures.tsv"):
    """{(point, cell, figure, side, pin, state, edge, output): value} of the bench before its savings."""
    found = {}
    for line in fixture_lines(path, sheet_figures.COMMAND):
        *key, value = line.split("\t")
        try:
            if len(key) != 8 or key[2] not in UNITS:
                raise ValueError
            found[tuple(key)] = float(value)
        except ValueError:
            raise ValueError(f"{path}: garbled line {line!r}") from None
    if not found:
        raise ValueError(f"{path} holds no figure")
    return found


def moved(old, new):
    """The keys of old whose figure in new is missing or further off than its tolerance, and new's keys
    that old lacks."""
    return sorted([key for key, value in old.items() if key not in new
                   or abs(new[key] - value) > tolerance(key[2], value)] + [key for key in new if key not in old])


@pytest.mark.parametrize("kind, value, expected", [("delay_ps", 120.0, 0.1), ("cell_fj", 5.0, 0.01),
                                                   ("cell_fj", 50.0, 0.05), ("settle_fall_na", 9.24, 0.00924),
                                                   ("settle_fall_na", 0.5, 0.001), ("leakage_pw", 800.0, 0.8)])
def test_tolerance_takes_the_larger_of_step_and_share(kind, value, expected):
    assert tolerance(kind, value) == pytest.approx(expected)


def test_a_figure_just_past_its_tolerance_moves():
    key = ("typ", "c", "delay_ps", "c", "A", "B=0", "rise", "X")
    other = ("typ", "c", "cell_fj", "c", "A", "B=0", "", "")
    old = {key: 120.0, other: 50.0}
    assert moved(old, {key: 120.09, other: 49.951}) == []
    assert moved(old, {key: 120.11, other: 50.0}) == [key]
    assert moved(old, {key: 119.89, other: 50.0}) == [key]
    assert moved(old, {key: 120.0, other: 49.94}) == [other]
    assert moved(old, {key: 120.0}) == [other]
    assert moved({key: 120.0}, old) == [other]


def test_garbled_or_empty_figures_fail(tmp_path):
    path = tmp_path / "figures.tsv"
    head = f"# {sheet_figures.COMMAND}\n"
    for body, words in (("typ\tc\tdelay_ps\tc\tA\tB=0\trise\t1.0\n", "garbled line"),
                        ("typ\tc\tspeed\tc\tA\tB=0\trise\tX\t1.0\n", "garbled line"),
                        ("typ\tc\tdelay_ps\tc\tA\tB=0\trise\tX\tfast\n", "garbled line"), ("", "holds no figure")):
        path.write_text(head + body)
        with pytest.raises(ValueError, match=words):
            saved_figures(path)
    path.write_text("typ\tc\tdelay_ps\tc\tA\tB=0\trise\tX\t1.0\n")
    with pytest.raises(ValueError, match="generating command"):
        saved_figures(path)


def test_bench_holds_its_figures_before_the_savings(tmp_path):
    old = saved_figures()
    new = {}
    for point, cells in sheet_figures.RUNS.items():
        sources = sources_of(tmp_path / "netlists", cells)
        sides = {cell: datasheet.sides_of(cell, sources) for cell in cells}
        results = datasheet.measured(list(cells), [point], sides, tmp_path / "runs", 2)
        for cell in cells:
            for *key, value in sheet_figures.rows(point, cell, results[cell, point, compare.LOADS]):
                new[tuple(str(field) for field in key)] = value
    steps = max(abs(new[key] - value) / 10 ** -datasheet.DIGITS[UNITS[key[2]]] for key, value in old.items()
                if key in new)
    print(f"largest change {steps:.2f} of a shown step over {len(old)} figures")
    assert moved(old, new) == []
