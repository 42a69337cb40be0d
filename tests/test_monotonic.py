from dataclasses import dataclass
from pathlib import Path

import pytest

from evelm import liberty

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = {"typ": "evelm_typ_1p20V_25C.lib", "slow": "evelm_slow_1p08V_125C.lib",
             "fast": "evelm_fast_1p32V_m40C.lib"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LOAD = "total_output_net_capacitance"

# An entry may not be below the one at the next smaller load, with no allowance: the values are printed to
# six digits, rounding keeps their order, and the runs repeat exactly, so any fall is one ngspice gave.

# With G high and PS rising slowly, the pass node of ev_e_x1 and ev_e_x2 follows PS through the nmos with
# G on its gate only to a threshold below VDD, 0.58 V at typ, and waits there until psb falls and the pmos
# lifts it. The output inverter is half on at that level: at 1 fF X sags through 80% during the wait and
# only then falls fast, while 23.4 fF holds X near the rail until n is lifted. The waveforms cross each
# threshold once, so the transition is the edge's own; ev_es_x1, whose inner node swings full, has none.
SHELF = "pass node held a threshold below VDD until psb falls; 1 fF sags through 80% in the wait"
EXCEPTIONS = {
    ("typ", "ev_e_x1", "PS", "G", "fall_transition", 2.5074, 0.001, 0.0234): SHELF,
    ("typ", "ev_e_x2", "PS", "G", "fall_transition", 2.5074, 0.001, 0.0234): SHELF,
    ("fast", "ev_e_x1", "PS", "G", "fall_transition", 1.263, 0.001, 0.0234): SHELF,
    ("fast", "ev_e_x1", "PS", "G", "fall_transition", 2.5074, 0.001, 0.0234): SHELF,
    ("fast", "ev_e_x2", "PS", "G", "fall_transition", 1.263, 0.001, 0.0234): SHELF,
    ("fast", "ev_e_x2", "PS", "G", "fall_transition", 2.5074, 0.001, 0.0234): SHELF,
    ("fast", "ev_e_x2", "PS", "G", "fall_transition", 2.5074, 0.0234, 0.039): SHELF,
}


@dataclass(frozen=True)
class Fall:
    cell: str
    related: str
    when: str
    table: str
    transition: float
    loads: tuple
    values: tuple

    def key(self, corner):
        return (corner, self.cell, self.related, self.when, self.table, self.transition, *self.loads)

    def __str__(self):
        when = f" when {self.when}" if self.when else ""
        return (f"{self.cell} {self.related}{when} {self.table} at {self.transition:g}: {self.values[0]:g} at "
                f"{self.loads[0]:g} to {self.values[1]:g} at {self.loads[1]:g}")


def loads(library, table):
    """The table's index of loads, which must be its template's index_2 and ascend."""
    template = liberty.find(library, "lu_table_template", liberty.plain(table.args[0]))
    if liberty.attribute(template, "variable_2") != LOAD:
        raise liberty.LibertyError(f"{liberty.label(template)}: index_2 is not {LOAD}")
    index = liberty.lookup_table(library, table)[1]
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise liberty.LibertyError(f"{liberty.label(table)}: loads {index} do not ascend")
    return index


def falls(path):
    """Every delay and transition entry of a Liberty file below its neighbour at the next smaller load."""
    library = liberty.read(path)
    found, count = [], 0
    for cell in library.get_groups("cell"):
        for pin in liberty.output_pins(cell):
            for timing in pin.get_groups("timing"):
                related = liberty.attribute(timing, "related_pin")
                when = liberty.attribute(timing, "when") if "when" in timing else ""
                for table in [table for kind in TABLES for table in timing.get_groups(kind)]:
                    index = loads(library, table)
                    transitions, _, rows = liberty.lookup_table(library, table)
                    count += 1
                    for transition, row in zip(transitions, rows):
                        for position in range(1, len(row)):
                            if row[position] < row[position - 1]:
                                found.append(Fall(liberty.plain(cell.args[0]), related, when, table.group_name,
                                                  transition, tuple(index[position - 1:position + 1]),
                                                  tuple(row[position - 1:position + 1])))
    if not count:
        raise liberty.LibertyError(f"{path} has no delay or transition table")
    return found


# our library

@pytest.mark.parametrize("corner", LIBRARIES)
def test_delay_and_transition_do_not_fall_as_the_load_grows(corner):
    found = falls(ROOT / "views" / "lib" / LIBRARIES[corner])
    unlisted = [fall for fall in found if fall.key(corner) not in EXCEPTIONS]
    assert not unlisted, f"{len(unlisted)} entries fall as the load grows:\n" + "\n".join(map(str, unlisted))


@pytest.mark.parametrize("corner", LIBRARIES)
def test_every_listed_exception_still_falls(corner):
    found = {fall.key(corner) for fall in falls(ROOT / "views" / "lib" / LIBRARIES[corner])}
    stale = [key for key in EXCEPTIONS if key[0] == corner and key not in found]
    assert not stale, f"listed but no longer falling, drop the rows: {stale}"


@pytest.mark.parametrize("corner", LIBRARIES)
def test_the_kit_tables_do_not_fall_as_the_load_grows(corner):
    assert falls(liberty.kit_lib(corner)) == []


# the check itself

MADE_UP = """library (made_up) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : %s;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (made_up_inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ("0.02, 0.05, 0.3", "0.03, 0.06, 0.31", "0.1, %s, 0.4");
        }
      }
    }
  }
}
"""


def made_up(folder, entry, variable=LOAD):
    path = Path(folder) / "made_up.lib"
    path.write_text(MADE_UP % (variable, entry))
    return path


def test_entry_one_printed_digit_below_its_neighbour_fails(tmp_path):
    found = falls(made_up(tmp_path, "0.0999999"))
    assert [(fall.cell, fall.table, fall.transition, fall.loads) for fall in found] == [
        ("made_up_inv", "cell_rise", 1.0, (0.001, 0.01))]


def test_entry_equal_to_its_neighbour_passes(tmp_path):
    assert falls(made_up(tmp_path, "0.1")) == []


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        falls(tmp_path / "none.lib")


@pytest.mark.parametrize("text", ["0.1O", "0.1, 0.2"], ids=["letter", "extra entry"])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(liberty.LibertyError, match="cannot read values as numbers"):
        falls(made_up(tmp_path, text))


def test_cut_liberty_fails(tmp_path):
    path = made_up(tmp_path, "0.1")
    path.write_text(path.read_text()[:-40])
    with pytest.raises(liberty.LibertyError, match="cannot parse"):
        falls(path)


def test_table_whose_loads_are_not_its_second_index_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="index_2 is not"):
        falls(made_up(tmp_path, "0.1", variable="input_net_transition"))


def test_liberty_without_a_table_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library (empty) {\n  time_unit : "1ns";\n}\n')
    with pytest.raises(liberty.LibertyError, match="has no delay or transition table"):
        falls(path)
