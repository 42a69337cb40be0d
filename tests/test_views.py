import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from evelm import build, char, liberty, spice, views
from evelm.cells import CELLS, FOOTPRINTS, schematic
from test_char import fake_result

CORNERS = ("typ", "slow")


def written(corner_name, folder, names=None):
    """Our Liberty of the drawn cells at one corner, on fake tables."""
    corner = char.corner(corner_name)
    results = {}
    for name in names or build.drawn():
        cell = char.target(name, schematic(name), ROOT / "views" / "lef" / f"{name}.lef")
        results[name] = fake_result(cell, corner)
    path = folder / f"{corner.library}.lib"
    path.write_text(views.liberty_text(results, corner, "test"))
    return path


def footprints(library):
    return {liberty.plain(cell.args[0]): liberty.attribute(cell, "cell_footprint")
            for cell in library.get_groups("cell")}


# library defaults

@pytest.mark.parametrize("corner", CORNERS)
def test_header_holds_every_kit_default(tmp_path, corner):
    kit = liberty.read(liberty.kit_lib(corner))
    ours = liberty.read(written(corner, tmp_path, ["ev_p_x1"]))
    keys = [attribute.name for attribute in kit.attributes
            if attribute.name.startswith("default_") and attribute.name != "default_operating_conditions"]
    assert len(keys) == 15
    for key in keys + ["in_place_swap_mode"]:
        assert liberty.attribute(ours, key) == liberty.attribute(kit, key), key
    assert liberty.attribute(ours, "default_operating_conditions") == char.corner(corner).library

    # the selection and every wire load it names, default included, line for line as the kit writes them
    _, kit_groups = liberty.header(liberty.kit_lib(corner))
    _, our_groups = liberty.header(tmp_path / f"{char.corner(corner).library}.lib")
    selection = kit_groups[("wire_load_selection", "4_metls_routing")]
    named = {line.split(",")[-1].strip(" );") for line in selection[1:-1]} | {"1k"}
    assert len(named) == 11
    assert {key for key in our_groups if key[0].startswith("wire_load")} == \
        {("wire_load", name) for name in named} | {("wire_load_selection", "4_metls_routing")}
    for key, lines in our_groups.items():
        if key[0].startswith("wire_load"):
            assert lines == kit_groups[key]


def copy_of_kit(tmp_path, monkeypatch, old, new):
    text = liberty.kit_lib("typ").read_text()
    assert old in text
    path = tmp_path / "kit.lib"
    path.write_text(text.replace(old, new, 1))
    monkeypatch.setattr(liberty, "kit_lib", lambda corner: path)
    return path


@pytest.mark.parametrize("old, new, message", [
    ('  default_wire_load_selection : "4_metls_routing";\n', "", "has no default_wire_load_selection"),
    ('  wire_load ("2k") {', '  wire_load ("2000") {', r"has no wire_load \(2k\)"),
    ("  default_max_fanout : 8;\n  default_max_transition : 2.5074;",
     "  default_max_fanout : 8; default_max_transition : 2.5074;", "cannot copy default_max_fanout"),
    ("    wire_load_from_area (635, 3175, 0_5k);", "    wire_load_from_area (635, 3175);",
     "cannot read 'wire_load_from_area"),
    ("  in_place_swap_mode : match_footprint;\n", "", "has no in_place_swap_mode"),
])
def test_kit_header_without_a_default_fails(tmp_path, monkeypatch, old, new, message):
    copy_of_kit(tmp_path, monkeypatch, old, new)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.kit_defaults("typ")


def test_unclosed_header_group_fails(tmp_path):
    path = tmp_path / "open.lib"
    path.write_text('library (open) {\n  wire_load ("1k") {\n    area : 0.36;\n  wire_load ("2k") {\n  }\n')
    with pytest.raises(liberty.LibertyError, match="wire_load on line 2 is not closed"):
        liberty.header(path)


def test_char_fails_on_a_kit_header_without_defaults(tmp_path, monkeypatch):
    corner = char.corner("typ")
    copy_of_kit(tmp_path, monkeypatch, '  default_wire_load : "1k";\n', "")
    with pytest.raises(char.CharError, match="has no default_wire_load"):
        views.liberty_text({}, corner, "test")


# footprints

def test_footprints_cover_every_cell_once():
    members = [name for names in FOOTPRINTS.values() for name in names]
    assert sorted(members) == sorted(CELLS)


def test_one_footprint_is_one_function_on_the_same_pins():
    def signature(name):
        return CELLS[name].outputs, tuple(spice.read(schematic(name), name).ports)

    signatures = {shared: {signature(name) for name in names} for shared, names in FOOTPRINTS.items()}
    assert all(len(found) == 1 for found in signatures.values())
    assert len({found.pop() for found in signatures.values()}) == len(FOOTPRINTS)


def test_written_footprints(tmp_path):
    found = footprints(liberty.read(written("typ", tmp_path)))
    assert found["ev_e_x1"] == found["ev_e_x2"] == found["ev_es_x1"] == "ev_e"
    assert found["ev_g_x1"] == found["ev_gs_x1"] == "ev_g"
    assert found["ev_p_x1"] == found["ev_ps_x1"] == "ev_p"
    assert found["ev_s_x1"] == found["ev_ss_x1"] == "ev_s"
    assert found["ev_fa_x1"] == "ev_fa"
    assert len(set(found.values())) == 5


def test_kit_cell_takes_the_kit_footprint():
    assert views.cell_footprint("sg13g2_xor2_1", char.corner("typ")) == "xor2"


@pytest.mark.parametrize("table, message", [
    ({"ev_e": ("ev_e_x1",)}, "ev_p_x1 has no footprint: ev_p_x1 is in 0 footprints"),
    ({"ev_e": ("ev_e_x1",), "ev_p": ("ev_p_x1", "ev_e_x1")},
     "ev_e_x1 has no footprint: ev_e_x1 is in 2 footprints"),
])
def test_cell_in_no_footprint_or_two_fails(tmp_path, monkeypatch, table, message):
    monkeypatch.setattr("evelm.cells.FOOTPRINTS", table)
    with pytest.raises(char.CharError, match=message):
        written("typ", tmp_path, ["ev_e_x1", "ev_p_x1"])
    assert not list(tmp_path.iterdir())


# OpenSTA

def sta_reads(paths, folder):
    assert shutil.which("sta"), "sta is not on PATH"
    script = folder / "read.tcl"
    script.write_text("".join(f"read_liberty {path}\n" for path in paths))
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                          text=True, timeout=120)


def test_opensta_reads_the_written_liberty_without_warning(tmp_path):
    result = sta_reads([written(corner, tmp_path) for corner in CORNERS], tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "" and result.stderr.strip() == ""


def test_opensta_reads_the_committed_liberty_without_warning(tmp_path):
    result = sta_reads(sorted((ROOT / "views" / "lib").glob("*.lib")), tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "" and result.stderr.strip() == ""


def test_opensta_warning_is_seen(tmp_path):
    # a default wire load that the file does not hold, which OpenSTA warns about and goes on
    path = written("typ", tmp_path, ["ev_p_x1"])
    path.write_text(path.read_text().replace('default_wire_load : "1k";', 'default_wire_load : "2000";'))
    result = sta_reads([path], tmp_path)
    assert result.returncode == 0 and "default_wire_load 2000 not found" in result.stdout + result.stderr


# the CDL library

@pytest.fixture(scope="module")
def built_all(tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    build.build(["all"], out)
    return out


def subckt_lines(text):
    """Name -> (ports, PININFO words) of every .SUBCKT of a CDL text."""
    found = {}
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.startswith(".SUBCKT "):
            name, *ports = line.split()[1:]
            assert name not in found, f"{name} twice"
            info = lines[number + 1].split()
            assert info[0] == "*.PININFO"
            found[name] = (ports, info[1:])
    return found


def lef_pins(path):
    return re.findall(r"^  PIN (\S+)\n    DIRECTION (\w+) ;", path.read_text(), re.M)


def test_library_holds_every_cell_once_in_lef_and_liberty_order(built_all):
    text = (built_all / "cdl" / build.LIBRARY_CDL).read_text()
    assert text.startswith("* written by evelm build")
    found = subckt_lines(text)
    assert sorted(found) == build.drawn()
    assert text.count(".ENDS") == len(found)

    kit_direction = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}
    library = liberty.read(ROOT / "views" / "lib" / "evelm_typ_1p20V_25C.lib")
    for name, (ports, info) in found.items():
        pins = lef_pins(built_all / "lef" / f"{name}.lef")
        assert ports == [pin for pin, _ in pins], name
        signal = [liberty.plain(pin.args[0]) for pin in liberty.find(library, "cell", name).get_groups("pin")]
        assert signal == [port for port in ports if port not in ("VDD", "VSS")], name
        # inputs, outputs and supplies in turn, as the kit writes them
        assert info == [f"{pin}:{kind}" for kind in "IOB" for pin, direction in pins
                        if kit_direction[direction] == kind], name


def test_library_devices_are_the_schematics(built_all):
    path = built_all / "cdl" / build.LIBRARY_CDL
    for name in build.drawn():
        ours, schematic_subckt = spice.read(path, name), spice.read(schematic(name), name)
        assert ours.ports == schematic_subckt.ports
        assert ours.devices == schematic_subckt.devices


def test_one_cell_writes_no_library(tmp_path):
    build.build(["ev_p_x1"], tmp_path)
    assert not (tmp_path / "cdl" / build.LIBRARY_CDL).exists()


def test_pin_info_of_the_full_adder():
    assert build.pin_info("ev_fa_x1", ["S", "CO", "A", "B", "CI", "VDD", "VSS"]) == \
        "*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B"


def test_schematic_with_a_second_subckt_fails():
    subckt = spice.read(schematic("ev_p_x1"), "ev_p_x1")
    text = schematic("ev_p_x1").read_text() + ".subckt helper A Y\n.ends helper\n"
    with pytest.raises(build.BuildError, match="the schematic of ev_p_x1 holds a subckt helper"):
        build.cdl_library({"ev_p_x1": (subckt, text)})


def test_continued_subckt_line_is_written_once():
    subckt = spice.read(schematic("ev_p_x1"), "ev_p_x1")
    text = schematic("ev_p_x1").read_text().replace(".subckt ev_p_x1 X P Q VDD VSS",
                                                    ".subckt ev_p_x1 X P\n+ Q VDD VSS")
    lines = build.cdl_library({"ev_p_x1": (subckt, text)}).splitlines()
    position = lines.index(".SUBCKT ev_p_x1 X P Q VDD VSS")
    assert lines[position + 1] == "*.PININFO P:I Q:I X:O VDD:B VSS:B" and not lines[position + 2].startswith("+")
