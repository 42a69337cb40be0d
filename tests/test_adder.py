from itertools import product
from pathlib import Path

import pytest

from conftest import kit_models
from evelm import adder, cli, liberty
from evelm.cells import CELLS

ROOT = Path(__file__).resolve().parents[1]


def evaluate(built, a, b):
    """The adder's outputs for operands a and b, from each cell's function."""
    levels = {}
    for bit in range(built.bits):
        levels[f"a[{bit}]"], levels[f"b[{bit}]"] = (a >> bit) & 1, (b >> bit) & 1
    functions = {kind: liberty.expression(CELLS[cell].function)[0] for kind, cell in adder.STYLES["hybrid"].items()}
    for instance in built.instances:
        levels[instance.output] = functions[instance.kind]({pin: levels[net] for pin, net in instance.inputs()})
    *sums, carry = [levels[net] for net in built.outputs]
    return sum(level << bit for bit, level in enumerate(sums)), carry


def test_8_bit_cell_counts():
    assert adder.build(8).counts() == {"E": 15, "P": 13, "G": 7, "S": 5}


def test_8_bit_critical_path():
    built = adder.build(8)
    assert adder.critical_path(built) == ["b[0]", "g0", "G_1_0", "G_3_0", built.outputs[7]]
    assert built.driver(built.outputs[7]).kind == "S"


def test_8_bit_fanout_of_the_leaf_xors():
    built = adder.build(8)
    assert [built.fanout(f"p{bit}") for bit in range(8)] == [1, 2, 3, 3, 3, 3, 4, 3]


def test_leaf_drive_follows_fanout():
    built = adder.build(8)
    cells = {instance.output: adder.cell_of(built, instance, "hybrid") for instance in built.instances}
    assert cells["p0"] == cells["p1"] == "ev_e_x1"
    assert all(cells[f"p{bit}"] == "ev_e_x2" for bit in range(2, 8))
    assert sum(cell == "ev_e_x1" for cell in cells.values()) == 15 - 6


@pytest.mark.parametrize("bits", [2, 4, 8])
def test_every_operand_pair_adds(bits):
    built = adder.build(bits)
    for a, b in product(range(1 << bits), repeat=2):
        assert evaluate(built, a, b) == ((a + b) & ((1 << bits) - 1), (a + b) >> bits), (a, b)


def test_16_bit_counts_and_path_depth():
    built = adder.build(16)
    counts = built.counts()
    assert counts["G"] == 15 and counts["E"] == 16 + 15
    assert len(adder.critical_path(built)) == 2 + 4


def test_kit_style_splits_the_s_cell():
    text = adder.verilog(adder.build(8), "kit")
    assert text.count("sg13g2_xor2_1 ") == 15 + 5
    assert text.count("sg13g2_and2_1 ") == 13 + 5
    assert text.count("sg13g2_a21o_1 ") == 7
    assert "ev_" not in text


def test_hybrid_verilog_names_every_output():
    text = adder.verilog(adder.build(8), "hybrid")
    assert text.startswith("// written by evelm adder --bits 8 --style hybrid\nmodule elm_adder8_hybrid")
    assert all(f".X(s[{bit}])" in text for bit in range(8)) and ".X(cout)" in text
    assert text.count("ev_s_x1 ") == 5
    assert text.count("ev_e_x2 ") == 6


@pytest.mark.parametrize("bits", [0, 1, 3, 6, 12])
def test_width_must_be_a_power_of_two_from_2(bits, tmp_path, capsys):
    out = tmp_path / "adder.v"
    assert cli.main(["adder", "--bits", str(bits), "--out", str(out)]) == 2
    assert "power of two" in capsys.readouterr().err
    assert not out.exists()


def test_unknown_style_fails():
    with pytest.raises(adder.AdderError, match="unknown style"):
        adder.verilog(adder.build(2), "nokit")


TESTBENCH = """`timescale 1ns/1ps
module tb;
  reg [7:0] a, b;
  wire [7:0] s;
  wire cout;
  integer i, wrong;
  ADDER dut (.a(a), .b(b), .s(s), .cout(cout));
  initial begin
    wrong = 0;
    for (i = 0; i < 65536; i = i + 1) begin
      {a, b} = i;
      #1;
      if ({cout, s} !== a + b) wrong = wrong + 1;
    end
    $display("wrong %0d", wrong);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("style", ["hybrid", "kit"])
def test_every_operand_pair_in_icarus(style, tmp_path):
    import subprocess

    (tmp_path / "adder.v").write_text(adder.verilog(adder.build(8), style))
    (tmp_path / "tb.v").write_text(TESTBENCH.replace("ADDER", f"elm_adder8_{style}"))
    sources = ["tb.v", "adder.v", *map(str, kit_models(tmp_path))]
    if style == "hybrid":
        sources.append(str(ROOT / "views" / "verilog" / "evelm.v"))
    subprocess.run(["iverilog", "-g2012", "-o", "sim.vvp", "-s", "tb", *sources], cwd=tmp_path, check=True)
    result = subprocess.run(["vvp", "-n", "sim.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    assert "wrong 0" in result.stdout
