import math
import sys
from itertools import product

import pytest

from conftest import ROOT
from evelm import liberty

sys.path.insert(0, str(ROOT / "tests" / "cases"))

import char_full  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
FIXTURE = ROOT / "tests" / "cases" / "char_full_typ.txt"
LIBRARY = "evelm_typ_1p20V_25C.lib"
DELAY_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_FACTOR = 1.35


def close(ours, full):
    """Within signoff's arcs tolerance, 5% or 2 ps, in ns."""
    return abs(ours - full) <= 0.002 or abs(ours - full) <= 0.05 * abs(full)


@pytest.fixture(scope="module")
def full():
    digests, cells = char_full.read(FIXTURE)
    for cell, expected in digests.items():
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"no extracted netlist {path}; run make lib first")
        if char_full.digest(path) != expected:
            pytest.fail(f"{path} is not the netlist of {FIXTURE.name}; make its full run again "
                        f"({char_full.COMMAND[2:]}, from a Liberty of one group a side state)")
    return cells


@pytest.fixture(scope="module")
def screened():
    """The typical Liberty of make lib, screened, which must be newer than the code and netlists behind it."""
    path = ROOT / "build" / "lib" / LIBRARY
    if not path.is_file():
        pytest.fail(f"no {path}; run make lib first")
    sources = [ROOT / "evelm" / "char.py", ROOT / "evelm" / "views.py",
               *(EXTRACTED / f"{cell}.spice" for cell in char_full.CELLS)]
    stale = [source for source in sources if source.stat().st_mtime > path.stat().st_mtime]
    if stale:
        pytest.fail(f"{path} is older than {stale[0]}; run make lib again")
    return liberty.read(path)


def groups(library, cell):
    """(output, related pin, group, `when` or None) of every timing group of a cell."""
    found = []
    for pin in liberty.output_pins(liberty.find(library, "cell", cell)):
        for part in pin.get_groups("timing"):
            condition = liberty.attribute(part, "when") if "when" in part else None
            found.append((liberty.plain(pin.args[0]), liberty.attribute(part, "related_pin"), part, condition))
    return found


def allowed(entries, condition):
    if condition is None:
        return entries
    test = liberty.expression(condition)[0]
    return [entry for entry in entries if test(entry["side"])]


def slowest(entries, edge, row, column):
    return max(entries, key=lambda entry: entry["tables"][f"cell_{edge}"][row][column])


@pytest.mark.parametrize("cell", char_full.CELLS)
def test_every_entry_within_5_percent_or_2_ps_of_the_full_run(full, screened, cell):
    misses, count = [], 0
    for output, pin, part, condition in groups(screened, cell):
        entries = allowed(full[cell][output][pin], condition)
        assert entries, f"{cell} {pin} to {output} when {condition} allows no side state of the full run"
        senses = {entry["sense"] for entry in entries}
        assert liberty.attribute(part, "timing_sense") == (senses.pop() if len(senses) == 1 else "non_unate")
        for kind in DELAY_KINDS:
            edge = kind.split("_")[-1] if kind.startswith("cell") else kind.split("_")[0]
            rows = liberty.lookup_table(screened, liberty.find(part, kind))[2]
            for row, column in product(range(7), range(7)):
                expected = slowest(entries, edge, row, column)["tables"][kind][row][column]
                count += 1
                if not close(rows[row][column], expected):
                    misses.append(f"{pin} to {output} when {condition} {kind} at ({row}, {column}): "
                                  f"{rows[row][column]:g} against {expected:g} ns")
    assert count, f"{cell} has no timing entry"
    assert not misses, f"{len(misses)} of {count} entries miss:\n" + "\n".join(misses)


@pytest.mark.parametrize("cell", char_full.CELLS)
def test_energy_within_the_arcs_factor_of_the_full_run(full, screened, cell):
    misses, count = [], 0
    for pin in liberty.output_pins(liberty.find(screened, "cell", cell)):
        output = liberty.plain(pin.args[0])
        for part in pin.get_groups("internal_power"):
            related = liberty.attribute(part, "related_pin")
            condition = liberty.attribute(part, "when") if "when" in part else None
            entries = allowed(full[cell][output][related], condition)
            ours = [liberty.lookup_table(screened, liberty.find(part, kind))[2]
                    for kind in ("rise_power", "fall_power")]
            for row, column in product(range(7), range(7)):
                expected = sum(entry["tables"][f"{edge}_power"][row][column]
                               for entry in entries for edge in ("rise", "fall")) / len(entries)
                total = ours[0][row][column] + ours[1][row][column]
                count += 1
                assert expected > 0, f"{cell} {related} to {output}: full run's energy at ({row}, {column}) <= 0"
                if not (total > 0 and abs(math.log(total / expected)) <= math.log(ENERGY_FACTOR)):
                    misses.append(f"{related} to {output} when {condition} at ({row}, {column}): "
                                  f"{total:g} against {expected:g} pJ")
    assert count, f"{cell} has no internal_power entry"
    assert not misses, f"{len(misses)} of {count} entries miss:\n" + "\n".join(misses)


# the fixture itself

def test_fixture_starts_with_its_command():
    assert FIXTURE.read_text().splitlines()[0] == char_full.COMMAND


@pytest.mark.parametrize("change", ["cut", "letter", "no command"])
def test_garbled_fixture_fails(tmp_path, change):
    text = FIXTURE.read_text()
    if change == "cut":
        text = text[:len(text) // 2]
    elif change == "letter":
        text = text.replace("0.095988", "0.O95988", 1)
    else:
        text = text.split("\n", 1)[1]
    path = tmp_path / "fixture.txt"
    path.write_text(text)
    with pytest.raises(char_full.FixtureError):
        char_full.read(path)


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(char_full.FixtureError, match="cannot read"):
        char_full.read(tmp_path / "none.txt")


# the check itself

@pytest.mark.parametrize("ours, full, passes", [(0.1049, 0.1, True), (0.1051, 0.1, False), (0.0951, 0.1, True),
                                                (0.0949, 0.1, False), (0.0219, 0.02, True), (0.0221, 0.02, False)])
def test_tolerance_is_5_percent_or_2_ps(ours, full, passes):
    assert close(ours, full) == passes


def entry(side, delay):
    return {"side": side, "tables": {"cell_rise": [[delay]]}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_full_run_takes_the_slowest_state_the_when_allows(order):
    states = [entry({"B": 0}, 0.2), entry({"B": 1}, 0.1)]
    both = [states[order[0]], states[order[1]]]
    assert slowest(allowed(both, None), "rise", 0, 0) is states[0]
    assert slowest(allowed(both, "B"), "rise", 0, 0) is states[1]
