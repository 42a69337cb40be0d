import json
import re
from pathlib import Path

import pytest

import block_table
from evelm import adder, liberty, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_s7_delay_is_arrival_less_launch():
    # data arrives at 1.117 ns and the operand register's Q at 0.4832 ns, slack 2.059 ns
    delay, slack = block_table.path_figures(CASES / "sta_s7_path.json")
    assert delay == pytest.approx(1.117 - 0.4832, abs=1e-9)
    assert slack == pytest.approx(2.059, abs=1e-9)


@pytest.mark.parametrize("case", ["sta_two_paths.json", "sta_garbled.json", "none.json"])
def test_a_path_report_that_is_not_one_path_fails(case):
    with pytest.raises(block_table.TableError):
        block_table.path_figures(CASES / case)


def kit_sizes():
    """Width times height of each kit cell, from the kit's LEF."""
    text = (spice.kit_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    sizes = {}
    for macro in text.split("\nMACRO ")[1:]:
        width, height = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", macro).groups()
        sizes[macro.split()[0]] = float(width) * float(height)
    return sizes


def test_kit_adder_by_hand(tmp_path):
    netlist = tmp_path / "kit.v"
    netlist.write_text(adder.verilog(adder.build(8), "kit"))
    cells = block_table.instances(netlist)

    # 20 XOR2 of ten devices, 18 AND2 of six and 7 A21O of eight
    assert sum(block_table.devices(cell) for cell in cells) == 20 * 10 + 18 * 6 + 7 * 8
    sizes = kit_sizes()
    by_hand = 20 * sizes["sg13g2_xor2_1"] + 18 * sizes["sg13g2_and2_1"] + 7 * sizes["sg13g2_a21o_1"]
    areas = liberty.areas([spice.kit_root() / block_table.KIT_LIB.format(corner="typ_1p20V_25C")])
    assert sum(areas[cell] for cell in cells) == pytest.approx(by_hand, rel=1e-4)


def test_our_cells_count_every_device():
    assert block_table.devices("ev_e_x2") == 10
    assert block_table.devices("ev_fa_x1") == 28


def test_netlist_without_cells_fails(tmp_path):
    empty = tmp_path / "empty.v"
    empty.write_text("module nothing (a);\n  input a;\nendmodule\n")
    with pytest.raises(block_table.TableError, match="no cell instance"):
        block_table.instances(empty)
    with pytest.raises(block_table.TableError):
        block_table.instances(tmp_path / "none.v")


def test_unknown_cell_has_no_schematic():
    with pytest.raises(block_table.TableError, match="nokit_xor2_1"):
        block_table.devices("nokit_xor2_1")


def figures(area, typ, slow):
    row = {"area": area}
    for corner, delay in (("typ_1p20V_25C", typ), ("slow_1p08V_125C", slow)):
        row[corner, "rise"], row[corner, "fall"] = delay, delay - 0.01
    return row


@pytest.mark.parametrize("order", [0, 1])
def test_least_area_and_delay_in_either_order(order):
    rows = [("small", figures(500.0, 0.70, 1.10)), ("quick", figures(520.0, 0.60, 1.00))]
    found = dict(rows if order == 0 else reversed(rows))
    assert block_table.least(found, "area") == "small"
    assert block_table.least(found, "typ_1p20V_25C") == "quick"
    assert "quick at both corners" in block_table.speed(found, "both")


@pytest.mark.parametrize("order", [0, 1])
def test_fastest_by_the_slower_edge(order):
    # rising faster but falling slower loses to an even pair
    uneven, even = figures(500.0, 0.60, 1.0), figures(500.0, 0.64, 1.0)
    uneven["typ_1p20V_25C", "fall"] = 0.65
    rows = [("uneven", uneven), ("even", even)]
    found = dict(rows if order == 0 else reversed(rows))
    assert block_table.least(found, "typ_1p20V_25C") == "even"
    assert block_table.least(found, "area") in ("uneven and even", "even and uneven")


def test_corners_with_different_winners_are_each_named():
    found = {"one": figures(500.0, 0.60, 1.10), "two": figures(500.0, 0.70, 1.00)}
    assert block_table.speed(found, "both") == ("Of both, the fastest by the slower edge of S7 is one at typ "
                                                 "and two at slow.")


def test_missing_reports_fail_without_writing(tmp_path, capsys):
    out = tmp_path / "table.rst"
    code = block_table.main(["--src", str(tmp_path), "--sta", str(tmp_path), "--stamp", "none", str(out)])
    assert code == 2 and "block_table:" in capsys.readouterr().err
    assert not out.exists()


# hold at fast

def one_path(slack_ns, endpoint="hybrid_out.flop[0].r/D", start="hybrid_in.flop[8].r/Q"):
    return {"type": "check", "startpoint": start, "endpoint": endpoint, "data_arrival_time": 0.5e-9,
            "required_time": 0.5e-9 - slack_ns * 1e-9, "slack": slack_ns * 1e-9,
            "source_path": [{"pin": start, "arrival": 0.3e-9}, {"pin": endpoint, "arrival": 0.5e-9}]}


def write_report(path, *checks):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"checks": list(checks)}))


def fake_block(tmp_path, hold):
    """Every adder's netlist as evelm adder writes it (the Yosys one a lone kit cell), and make sta's reports,
    with hold slacks from hold by adder."""
    src, sta = tmp_path / "src", tmp_path / "sta"
    src.mkdir()
    for style in adder.STYLES:
        (src / f"elm_adder8_{style}.v").write_text(adder.verilog(adder.build(8), style))
    (src / "ripple_adder8.v").write_text(adder.ripple_verilog(8))
    (src / "yosys_adder8.v").write_text("module yosys_adder8 (a);\n  sg13g2_xor2_1 u_0 (.A(a));\nendmodule\n")
    for corner in block_table.CORNERS:
        for name in block_table.ADDERS:
            for report in ("s7_rise", "s7_fall", "setup"):
                write_report(sta / corner / f"{name}_{report}.json", one_path(1.0))
    for corner in block_table.HOLD_CORNERS:
        for name in block_table.ADDERS:
            write_report(sta / corner / f"{name}_hold.json", one_path(hold[name], f"{name}_out.flop[0].r/D"))
        write_report(sta / corner / "hold.json", one_path(0.7, "static_out.flop[6].r/RESET_B"),
                     one_path(min(hold.values()), "kit_out.flop[0].r/D"))
    return src, sta


def test_hold_column_at_fast(tmp_path):
    hold = {name: 0.1 + 0.01 * number for number, name in enumerate(block_table.ADDERS)}
    src, sta = fake_block(tmp_path, hold)
    out = tmp_path / "table.rst"
    assert block_table.main(["--src", str(src), "--sta", str(sta), "--stamp", "test", str(out)]) == 0
    lines = out.read_text().splitlines()
    header = next(line for line in lines if line.startswith("adder"))
    assert header.split("  ")[-1].strip() == "hold slack fast ns"
    for name, slack in hold.items():
        row = next(line for line in lines if line.split()[:1] == [name])
        assert row.split()[-1] == f"{slack:.3f}"
    assert "The block's worst hold slack is 0.100 ns at fast, into kit_out.flop[0].r/D." in out.read_text()


def test_missing_hold_report_fails_without_writing(tmp_path, capsys):
    src, sta = fake_block(tmp_path, {name: 0.2 for name in block_table.ADDERS})
    (sta / "fast_1p32V_m40C" / "ripple_hold.json").unlink()
    out = tmp_path / "table.rst"
    assert block_table.main(["--src", str(src), "--sta", str(sta), "--stamp", "test", str(out)]) == 2
    assert "ripple_hold.json" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("order", [0, 1])
def test_least_slack_of_the_groups_in_either_order(tmp_path, order):
    checks = [one_path(0.301, "a/D"), one_path(0.299, "b/D")]
    write_report(tmp_path / "hold.json", *(checks if order == 0 else reversed(checks)))
    slack, endpoint = block_table.least_slack(tmp_path / "hold.json")
    assert (round(slack, 6), endpoint) == (0.299, "b/D")


@pytest.mark.parametrize("text", ['{"checks": []}', '{"checks": [{"slack": 1e-10}]}', '{"checks": ', ""])
def test_least_slack_of_an_empty_or_garbled_report_fails(tmp_path, text):
    (tmp_path / "hold.json").write_text(text)
    with pytest.raises(block_table.TableError):
        block_table.least_slack(tmp_path / "hold.json")
