import os
from pathlib import Path

import pytest

from evelm import netlist

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def test_ev_p_x1_counts():
    counts = netlist.count(ROOT / "evelm/cells/ev_p_x1.spice", "ev_p_x1")
    assert counts == {"sg13_lv_nmos": 5, "sg13_lv_pmos": 4}


def test_kit_and2_counts():
    counts = netlist.count(KIT, "sg13g2_and2_1")
    assert counts == {"sg13_lv_nmos": 3, "sg13_lv_pmos": 3}


def test_sizes_in_um():
    sizes = {name: (w, l) for name, _, w, l in netlist.devices(KIT, "sg13g2_inv_1")}
    assert sizes == {"XN0": pytest.approx((0.74, 0.13)), "XP0": pytest.approx((1.12, 0.13))}


def test_missing_subckt_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.count(ROOT / "evelm/cells/ev_p_x1.spice", "ev_q_x1")


def test_unterminated_subckt_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt cut A VDD VSS\nMN1 A A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n")
    with pytest.raises(netlist.NetlistError):
        netlist.count(path, "cut")


def test_multiplier_refused(tmp_path):
    path = tmp_path / "m.spice"
    path.write_text(".subckt m2 A VDD VSS\nMN1 A A VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=2\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.count(path, "m2")


def test_missing_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.count(tmp_path / "absent.spice", "x")
