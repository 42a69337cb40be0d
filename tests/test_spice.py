import pytest

from conftest import ROOT
from evelm import spice

SCHEMATIC = ROOT / "benches/study/ev_p_x1_keeper.spice"
CELLS = ROOT / "evelm/cells"


def write(tmp_path, text):
    path = tmp_path / "case.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("cell, nmos, pmos", [("ev_e_x1", 4, 4), ("ev_g_x1", 4, 4), ("ev_p_x1", 5, 4),
                                              ("ev_s_x1", 6, 6), ("ev_es_x1", 6, 6), ("ev_gs_x1", 4, 4),
                                              ("ev_ps_x1", 3, 3), ("ev_ss_x1", 9, 9)])
def test_device_totals(cell, nmos, pmos):
    path = CELLS / f"{cell}.spice"
    assert spice.count(path, cell) == {"sg13_lv_nmos": nmos, "sg13_lv_pmos": pmos}
    # second source: the device lines of the file itself
    lines = [line for line in path.read_text().splitlines() if line[:1].upper() == "M"]
    assert len(lines) == nmos + pmos


def test_kit_and2_counts():
    counts = spice.count(spice.kit_root() / spice.KIT_CELLS, "sg13g2_and2_1")
    assert counts == {"sg13_lv_nmos": 3, "sg13_lv_pmos": 3}


def test_sizes_in_um():
    sizes = {device.name: (device.w_um, device.l_um) for device in spice.kit_cell("sg13g2_inv_1").devices}
    assert sizes == {"XN0": pytest.approx((0.74, 0.13)), "XP0": pytest.approx((1.12, 0.13))}


def test_nets_and_ports():
    subckt = spice.read(SCHEMATIC, "ev_p_x1")
    assert subckt.ports == ["X", "P", "Q", "VDD", "VSS"]
    keeper = next(device for device in subckt.devices if device.name == "MPK")
    assert (keeper.drain, keeper.gate, keeper.source, keeper.kind) == ("n", "nb", "vdd", "p")
    assert keeper.across("n") == "vdd" and keeper.across("nb") is None
    assert subckt.gate_nets() == ["q", "qb", "n", "nb"]


def test_text_runs_every_device_as_a_subcircuit():
    text = spice.read(SCHEMATIC, "ev_p_x1").text("ev_p_x1_open", ["KG"], {"MPK": "kg"})
    again = spice.parse(text, "ev_p_x1_open")
    assert again.ports[-1] == "KG"
    assert all(device.name.startswith("X") for device in again.devices)
    assert next(device for device in again.devices if device.name == "XMPK").gate == "kg"


def test_continuation_lines_and_capacitors(tmp_path):
    path = write(tmp_path, ".subckt c1 A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos\n+ w=0.5u l=0.13u\n"
                           "Cw0 A Y 0.12f\n.ends\n")
    subckt = spice.read(path, "c1")
    assert subckt.devices[0].w_um == pytest.approx(0.5)
    assert subckt.others == ["Cw0 A Y 0.12f"]


def test_missing_subckt_fails():
    with pytest.raises(spice.SpiceError, match="no subcircuit ev_q_x1"):
        spice.read(SCHEMATIC, "ev_q_x1")


def test_unterminated_subckt_fails(tmp_path):
    path = write(tmp_path, ".subckt cut A VDD VSS\nMN1 A A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n")
    with pytest.raises(spice.SpiceError, match="no .ends"):
        spice.read(path, "cut")


def test_multiplier_refused(tmp_path):
    path = write(tmp_path, ".subckt m2 A VDD VSS\nMN1 A A VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=2\n.ends\n")
    with pytest.raises(spice.SpiceError, match="m=2"):
        spice.read(path, "m2")


@pytest.mark.parametrize("line", [
    "MN1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u",
    "MN1 A A VSS VSS sg13_lv_nmoz w=0.5u l=0.13u",
    "MN1 A A VSS VSS sg13_lv_nmos w=half l=0.13u",
    "Q1 A A VSS npn",
])
def test_garbled_line_fails(tmp_path, line):
    path = write(tmp_path, f".subckt g A VDD VSS\n{line}\n.ends\n")
    with pytest.raises(spice.SpiceError):
        spice.read(path, "g")


def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.read(tmp_path / "absent.spice", "x")
