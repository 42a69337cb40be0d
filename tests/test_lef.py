import re

import gdstk
import klayout.db as kdb
import pytest

from evelm import antenna, build, draw, lef, ruletable, spice, template
from evelm.cells import ev_p_x1, schematic

GATE_LENGTH = 0.13


def macro_pins(text):
    """Macro -> pin -> the body of its PIN block, from a LEF text."""
    found = {}
    for macro in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.S | re.M):
        pins = re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", macro.group(2), re.S | re.M)
        found[macro.group(1)] = {pin.group(1): pin.group(2) for pin in pins}
    return found


def antenna_lines(body):
    """The Metal1 antenna lines of a PIN block as written, oxide model included."""
    return [line for line in body.splitlines()
            if re.match(r"\s*ANTENNA(GATE|DIFF)AREA \S+ LAYER Metal1 ;$", line) or "ANTENNAMODEL" in line]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    build.build(["all"], out)
    return out


def pin_body(built, cell, pin):
    return macro_pins((built / "lef" / f"{cell}.lef").read_text())[cell][pin]


def drawn_gds(directory, drop=(), extra=()):
    """ev_p_x1 as drawn, less the layers in drop, with the extra shapes or labels added."""
    rules = {name: entry["value"] for name, entry in ruletable.load_rules(build.RULES).items()}
    cell = ev_p_x1.build(template.load(), rules)
    if drop:
        cell.filter(list(drop), remove=True, polygons=True, paths=True, labels=True)
    for item in extra:
        cell.add(item)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = directory / "ev_p_x1.gds"
    library.write_gds(str(path))
    return path


def measured(path, name="ev_p_x1"):
    layout = kdb.Layout()
    layout.read(str(path))
    return antenna.measure(layout, layout.cell(name))


# our cells, against the drawn devices and diffusions

def test_pass_input_by_hand(built):
    # G of ev_e_x1 gates MN3 (0.3 um) and MP3 (0.45 um), and is the source of the transmission gate
    # MN2 and MP2 through the contact column at x = 2.28 um, which spans Activ from the gate edge
    # at 2.11 um to the island's end at 2.45 um in both rows
    gate = (0.3 + 0.45) * GATE_LENGTH
    n_row = (2.45 - 2.11) * (1.05 - 0.75)
    p_row = (2.45 - 2.11) * (2.825 - 2.375)
    assert gate == pytest.approx(0.0975)
    assert n_row + p_row == pytest.approx(0.255)
    assert antenna_lines(pin_body(built, "ev_e_x1", "G")) == [
        f"    ANTENNADIFFAREA {antenna.area_text(n_row + p_row)} LAYER Metal1 ;",
        "    ANTENNAMODEL OXIDE1 ;",
        f"      ANTENNAGATEAREA {antenna.area_text(gate)} LAYER Metal1 ;"]


def test_plain_input_by_hand(built):
    # Q of ev_p_x1 gates MN1 (0.3 um), MP1 (0.45 um) and MN2 (0.3 um) and reaches no diffusion
    assert antenna_lines(pin_body(built, "ev_p_x1", "Q")) == [
        "    ANTENNAMODEL OXIDE1 ;",
        f"      ANTENNAGATEAREA {antenna.area_text((0.3 + 0.45 + 0.3) * GATE_LENGTH)} LAYER Metal1 ;"]


def test_pin_without_gate_has_no_gate_area(built):
    # P of ev_p_x1 only feeds the transmission gate MN2 and MP2
    lines = antenna_lines(pin_body(built, "ev_p_x1", "P"))
    assert not [line for line in lines if "GATE" in line or "MODEL" in line]
    assert len(lines) == 1


def test_pin_on_two_diffusions_sums_both(tmp_path):
    # P's nMOS contact column is Activ 0.34 by 0.3 um, its pMOS one 0.34 by 0.45 um
    areas = measured(drawn_gds(tmp_path))["P"]
    assert areas.gate == 0
    assert areas.diffusion == pytest.approx(0.34 * 0.3 + 0.34 * 0.45)


def test_output_areas_by_hand(built):
    # X of ev_p_x1 is the drain of MN5 (Activ 0.34 by 0.5 um) and of MP5 (0.34 by 0.75 um); it drives no gate
    assert antenna_lines(pin_body(built, "ev_p_x1", "X")) == [
        f"    ANTENNADIFFAREA {antenna.area_text(0.34 * 0.5 + 0.34 * 0.75)} LAYER Metal1 ;"]


def test_every_signal_pin_has_an_area(built):
    for cell in ("ev_e_x1", "ev_p_x1"):
        for pin, body in macro_pins((built / "lef" / f"{cell}.lef").read_text())[cell].items():
            if pin in lef.POWER:
                assert not antenna_lines(body)
            else:
                assert antenna_lines(body), f"{cell} {pin}"


@pytest.mark.parametrize("cell", build.drawn())
def test_gate_areas_are_the_schematics_devices(built, cell):
    # every device a pin gates, width times length, as the schematic sizes it
    devices = spice.read(schematic(cell), cell).devices
    for pin, body in macro_pins((built / "lef" / f"{cell}.lef").read_text())[cell].items():
        if pin in lef.POWER:
            continue
        expected = sum(device.w_um * device.l_um for device in devices if device.gate == pin.lower())
        found = re.search(r"ANTENNAGATEAREA (\S+) LAYER Metal1", body)
        assert (float(found.group(1)) if found else 0.0) == pytest.approx(round(expected, 4), abs=1e-9), pin


def test_area_text_rounds_as_the_kit():
    assert antenna.area_text(0.20400001) == "0.204"
    assert antenna.area_text(0.24184999) == "0.2418"
    assert antenna.area_text(0.24185001) == "0.2419"
    assert antenna.lef_lines(antenna.Areas(0.00004, 0.00004)) == []
    assert antenna.lef_lines(antenna.Areas(0.00006, 0)) == [
        "    ANTENNAMODEL OXIDE1 ;", "      ANTENNAGATEAREA 0.0001 LAYER Metal1 ;"]


# bad input

@pytest.mark.parametrize("name, layer", list(antenna.LAYERS.items()))
def test_missing_layer_fails(tmp_path, name, layer):
    path = drawn_gds(tmp_path, drop=[layer])
    message = rf"the layout of ev_p_x1 has no {name} \({layer[0]}/{layer[1]}\)"
    with pytest.raises(antenna.AntennaError, match=message):
        measured(path)
    directions = {"X": "OUTPUT", "P": "INPUT", "Q": "INPUT"}
    with pytest.raises(lef.LefError, match=f"has no {name}"):
        lef.write(path, "ev_p_x1", build.SITE, directions, tmp_path / "ev_p_x1.lef")
    assert not (tmp_path / "ev_p_x1.lef").exists()


def test_label_off_metal_fails(tmp_path):
    stray = gdstk.Label("Z", (0.005, 1.9), layer=draw.METAL1_LABEL[0], texttype=draw.METAL1_LABEL[1])
    with pytest.raises(antenna.AntennaError, match="label Z of ev_p_x1 is on no Metal1"):
        measured(drawn_gds(tmp_path, extra=[stray]))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "ev_p_x1.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(lef.LefError, match=f"cannot read {path}"):
        lef.write(path, "ev_p_x1", build.SITE, {}, tmp_path / "ev_p_x1.lef")
    assert not (tmp_path / "ev_p_x1.lef").exists()


# the kit's own cells against the kit's LEF

def test_kit_cells_match_kit_lef():
    kit = template.kit_root()
    pins = macro_pins((kit / template.LEF).read_text())
    layout = kdb.Layout()
    layout.read(str(kit / template.GDS))
    compared, unmeasured = 0, set()
    for macro, bodies in pins.items():
        signal = {pin: body for pin, body in bodies.items() if "USE SIGNAL" in body}
        if not signal:
            continue
        areas = antenna.measure(layout, layout.cell(macro))
        for pin, body in signal.items():
            if pin not in areas:
                unmeasured.add((macro, pin))
                continue
            assert antenna.lef_lines(areas[pin]) == antenna_lines(body), f"{macro} {pin}"
            compared += 1
    # sdfbbp_1's D is a Metal2 pin, labelled on Metal2
    assert unmeasured == {("sg13g2_sdfbbp_1", "D")}
    assert compared == 282
