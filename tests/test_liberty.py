import re
from pathlib import Path

import pytest

from evelm import build, char, liberty, views
from evelm.cells import schematic

ROOT = Path(__file__).resolve().parents[1]
OURS = ROOT / "views" / "lib" / "evelm_typ_1p20V_25C.lib"


# the kit's typical file

def test_inverter_function_area_and_one_delay():
    assert liberty.output("sg13g2_inv_1") == ("Y", "!(A)")
    assert liberty.area("sg13g2_inv_1") == 5.4432
    index_1, index_2, rows = liberty.table("sg13g2_inv_1", "Y", "A", "cell_fall")
    # third row, fourth column of the file's cell_fall from A
    assert (index_1[2], index_2[3], rows[2][3]) == (0.174, 0.0648, 0.259858)


def test_header_and_delay_template():
    corner = char.corner("typ")
    assert corner.attributes == {
        "time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1uA", "leakage_power_unit": "1pW",
        "pulling_resistance_unit": "1kohm", "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
        "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
        "slew_lower_threshold_pct_rise": "20", "slew_lower_threshold_pct_fall": "20",
        "slew_upper_threshold_pct_rise": "80", "slew_upper_threshold_pct_fall": "80",
        "slew_derate_from_library": "1", "nom_process": "1", "nom_temperature": "25", "nom_voltage": "1.2",
        "default_max_transition": "2.5074", "default_max_capacitance": "0.3"}
    assert corner.transitions == (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    assert corner.loads == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    assert (corner.time_unit, corner.capacitance_unit, corner.leakage_unit) == (1e-9, 1e-12, 1e-12)


def test_fast_corner_takes_its_own_conditions():
    corner = char.corner("fast")
    assert (corner.library, corner.process, corner.vdd, corner.temp) == ("evelm_fast_1p32V_m40C", "ff", 1.32, -40.0)
    assert corner.transitions == char.corner("typ").transitions


# failures

@pytest.mark.parametrize("reader, arguments, message", [
    (liberty.output, ("sg13g2_nope_1",), "has no cell (sg13g2_nope_1)"),
    (liberty.function, ("sg13g2_inv_1", "Z"), "has no pin (Z)"),
    (liberty.function, ("sg13g2_inv_1", "A"), "sg13g2_inv_1 pin A has no function"),
    (liberty.table, ("sg13g2_inv_1", "Y", "B", "cell_rise"), "has no cell_rise table from B"),
])
def test_missing_part_fails(reader, arguments, message):
    with pytest.raises(liberty.LibertyError, match=re.escape(message)):
        reader(*arguments)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text('library (broken) {\n  time_unit : "1ns";\n  cell (x) {\n    area 1;\n  }\n}\n')
    with pytest.raises(liberty.LibertyError, match="cannot parse .*broken.lib: line 4") as error:
        liberty.read(path)
    assert "\n" not in str(error.value)
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.read(tmp_path / "absent.lib")


def test_unreadable_numbers_fail(tmp_path):
    path = tmp_path / "numbers.lib"
    path.write_text('library (numbers) {\n  cell_rise (t) {\n    index_1 ("1, 2");\n    index_2 ("1");\n'
                    '    values ("1", "x");\n  }\n}\n')
    library = liberty.read(path)
    with pytest.raises(liberty.LibertyError, match="cannot read values as numbers"):
        liberty.lookup_table(library, liberty.find(library, "cell_rise"))


def test_a_rewritten_file_is_read_again(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text("library (first) {\n}\n")
    assert liberty.read(path) is liberty.read(path)
    path.write_text("library (second_name) {\n}\n")
    assert liberty.read(path).args == ["second_name"]


# our own Liberty read back

def test_our_typical_liberty_gives_the_committed_specify_delays():
    library = liberty.read(OURS)
    # cell_rise and cell_fall of the file's first ev_e_x1 timing group, second row, third column
    assert views.delays(library, "ev_e_x1")[0] == ("PS", "G == 1'b0", "positive_unate", 0.245383, 0.244017)
    targets = [char.target(name, schematic(name), ROOT / "views" / "lef" / f"{name}.lef") for name in build.drawn()]
    text = views.verilog_text(OURS, targets, char.corner("typ"))
    assert text == (ROOT / "views" / "verilog" / "evelm.v").read_text()
