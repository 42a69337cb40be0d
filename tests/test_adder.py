import json
from fractions import Fraction
from itertools import product
from pathlib import Path

import pytest

from conftest import judge, kit_models
from evelm import adder, cli, liberty, spice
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


def test_hybrid_x1_is_the_papers_cells_at_one_drive():
    text = adder.verilog(adder.build(8), "hybrid_x1")
    assert text.count("ev_e_x1 ") == 15 and text.count("ev_p_x1 ") == 13
    assert text.count("ev_g_x1 ") == 7 and text.count("ev_s_x1 ") == 5
    assert "ev_e_x2" not in text and "ev_ps_x1" not in text


def test_static_style_is_the_twins():
    text = adder.verilog(adder.build(8), "static")
    assert [text.count(f"{cell} ") for cell in ("ev_es_x1", "ev_ps_x1", "ev_gs_x1", "ev_ss_x1")] == [15, 13, 7, 5]


# the P cell of the hybrid adder, from the comparison bench's figures on the extracted netlists (make twins)

def saved_p_figures():
    library = liberty.read(ROOT / "views" / "lib" / "evelm_typ_1p20V_25C.lib")
    figures = {}
    for cell in ("ev_p_x1", "ev_ps_x1"):
        saved = json.loads((ROOT / "doc" / "study" / "twins" / f"{cell}.json").read_text())
        assert saved["cell"] == cell and saved["netlist"] == f"build/extracted/{cell}.spice"
        typ = next(record for record in saved["records"] if record["point"] == "typ_1p20V_25C")
        area = float(liberty.attribute(liberty.find(library, "cell", cell), "area"))
        figures[cell] = (typ["sides"][0]["figures"]["total_fj"][0], area)
    return figures


def test_hybrid_p_is_the_saved_winner_in_either_order():
    figures = saved_p_figures()
    assert figures["ev_ps_x1"][0] < figures["ev_p_x1"][0]
    for order in (["ev_p_x1", "ev_ps_x1"], ["ev_ps_x1", "ev_p_x1"]):
        assert adder.chosen_p({cell: figures[cell] for cell in order}) == adder.STYLES["hybrid"]["P"] == "ev_ps_x1"


@pytest.mark.parametrize("order", [0, 1])
def test_chosen_p_takes_energy_first_then_area(order):
    def given(pairs):
        return dict(pairs if order == 0 else reversed(pairs))

    assert adder.chosen_p(given([("big", (38.4, 20.0)), ("lean", (38.5, 9.0))])) == "big"
    assert adder.chosen_p(given([("big", (38.44, 20.0)), ("small", (38.36, 9.0))])) == "small"
    assert adder.chosen_p(given([("big", (38.4, 9.08)), ("small", (38.4, 9.07))])) == "small"


@pytest.mark.parametrize("figures", [{"one": (38.4, 9.0)}, {"a": (0.0, 9.0), "b": (38.4, 9.0)},
                                     {"a": (38.4, -1.0), "b": (38.4, 9.0)}, {"a": (float("nan"), 9.0), "b": (1, 9)}])
def test_chosen_p_refuses_bad_figures(figures):
    with pytest.raises(adder.AdderError):
        adder.chosen_p(figures)


def test_ripple_adder_chains_the_full_adders():
    text = adder.ripple_verilog(8)
    assert text.startswith("// written by evelm adder --bits 8 --style ripple\nmodule ripple_adder8 (a, b, cin, s, cout);")
    assert text.count("ev_fa_x1 ") == 8
    assert ".CI(cin)" in text and ".CO(cout)" in text and ".CO(c1)" in text and ".CI(c7)" in text


def test_hybrid_verilog_names_every_output():
    text = adder.verilog(adder.build(8), "hybrid")
    assert text.startswith("// written by evelm adder --bits 8 --style hybrid\nmodule elm_adder8_hybrid")
    assert all(f".X(s[{bit}])" in text for bit in range(8)) and ".X(cout)" in text
    assert text.count("ev_s_x1 ") == 5
    assert text.count("ev_e_x2 ") == 6
    assert text.count("ev_ps_x1 ") == 13 and "ev_p_x1 " not in text


@pytest.mark.parametrize("bits", [0, 1, 3, 6, 12])
def test_width_must_be_a_power_of_two_from_2(bits, tmp_path, capsys):
    out = tmp_path / "adder.v"
    assert cli.main(["adder", "--bits", str(bits), "--out", str(out)]) == 2
    assert "power of two" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("style", ["hybrid", "hybrid_x1", "static", "kit", "ripple"])
def test_widest_adder_adds_and_one_past_it_is_refused(style, tmp_path, capsys):
    import random

    widest = adder.MAX_BITS
    if style == "ripple":
        assert adder.ripple_verilog(widest).count("ev_fa_x1 ") == widest
    else:
        built = adder.build(widest)
        draw = random.Random(1)
        for _ in range(200):
            a, b = draw.getrandbits(widest), draw.getrandbits(widest)
            assert evaluate(built, a, b) == ((a + b) & ((1 << widest) - 1), (a + b) >> widest), (a, b)
        assert adder.verilog(built, style).startswith(f"// written by evelm adder --bits {widest} --style {style}")
    for bits in (2 * widest if style != "ripple" else widest + 1, 1 << 20):
        out = tmp_path / "adder.v"
        assert cli.main(["adder", "--bits", str(bits), "--style", style, "--out", str(out)]) == 2
        assert f"to {widest}" in capsys.readouterr().err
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


@pytest.mark.parametrize("style", ["hybrid", "hybrid_x1", "static", "kit", "ripple"])
def test_every_operand_pair_in_icarus(style, tmp_path):
    import subprocess

    if style == "ripple":
        # both carry-in values: the pair's index counts through 17 bits, the top one into cin
        (tmp_path / "adder.v").write_text(adder.ripple_verilog(8))
        bench = (TESTBENCH.replace("ADDER dut (", "reg cin;\n  ripple_adder8 dut (.cin(cin), ")
                 .replace("i < 65536", "i < 131072").replace("{a, b} = i", "{cin, a, b} = i")
                 .replace("a + b", "a + b + cin"))
    else:
        (tmp_path / "adder.v").write_text(adder.verilog(adder.build(8), style))
        bench = TESTBENCH.replace("ADDER", f"elm_adder8_{style}")
    (tmp_path / "tb.v").write_text(bench)
    sources = ["tb.v", "adder.v", *map(str, kit_models(tmp_path))]
    if style != "kit":
        sources.append(str(ROOT / "views" / "verilog" / "evelm.v"))
    subprocess.run(["iverilog", "-g2012", "-o", "sim.vvp", "-s", "tb", *sources], cwd=tmp_path, check=True)
    result = subprocess.run(["vvp", "-n", "sim.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    assert "wrong 0" in result.stdout
    if style == "ripple":
        assert bench.count("131072") == 1 and "a + b + cin" in bench


# pass pins on every net, within the driver's budget

def max_fanout():
    return float(liberty.kit_defaults("typ").attributes["default_max_fanout"])


def written_adder(style, bits):
    return adder.ripple_verilog(bits) if style == "ripple" else adder.verilog(adder.build(bits), style)


@pytest.mark.parametrize("bits", [8, 16])
@pytest.mark.parametrize("style", ["hybrid", "hybrid_x1", "static", "kit", "ripple"])
def test_every_net_holds_its_pass_pins_within_the_limits(style, bits):
    nets = adder.nets(written_adder(style, bits))
    assert all(f"a[{bit}]" in nets and f"b[{bit}]" in nets for bit in range(bits))
    over = adder.over_limit(written_adder(style, bits), max_fanout())
    detail = "; ".join(f"{net.name} from {net.driver}: " + ", ".join(f"{cell}.{pin}" for _, cell, pin in
                                                                      net.pass_pins()) for net in over[:3])
    judge(f"adder_pass_pins:{style}_{bits}", not over, f"{len(over)} nets over, {detail}")


def test_pass_pins_are_counted_on_each_net():
    nets = adder.nets(written_adder("hybrid_x1", 8))
    assert [(cell, pin) for _, cell, pin in nets["a[0]"].pass_pins()] == [("ev_e_x1", "PS"), ("ev_p_x1", "P")]
    assert nets["a[0]"].driver == "input a[0]" and nets["s[7]"].results == 1
    assert [(cell, pin) for _, cell, pin in nets["b[0]"].pass_pins()] == [("ev_e_x1", "G")]
    assert [(cell, pin) for _, cell, pin in adder.nets(written_adder("hybrid", 8))["b[0]"].pass_pins()] == \
        [("ev_e_x1", "G")]


def test_share_of_the_budget_at_the_limits():
    limits = {"ev_p_x1": {"P": 2}, "ev_e_x1": {"PS": 0, "G": 4}}
    net = adder.Net("n", "u_x.X", [("u1", "ev_p_x1", "P"), ("u2", "ev_p_x1", "P")])
    assert net.share(8, limits) == 1
    net.results = 1
    assert net.share(8, limits) == Fraction(9, 8)
    assert adder.Net("n", "u_x.X", [("u1", "ev_e_x1", "G"), ("u2", "ev_p_x1", "Q")]).share(8, limits) == \
        Fraction(3, 8)
    assert adder.Net("n", "u_x.X", [("u1", "ev_e_x1", "PS")]).share(8, limits) is None


@pytest.mark.parametrize("text, message", [
    ("module m (a, y);\n  input a;\n  output y;\n  ev_p_x1 u1 (.X(y), .P(a), .Q(a));\n"
     "  ev_p_x1 u2 (.X(y), .P(a), .Q(a));\nendmodule\n", "two drivers"),
    ("module m (a, y);\n  input a;\n  output y;\n  ev_p_x1 u1 (.X(y), .P(a), .Q(w));\nendmodule\n",
     "no driver for w"),
    ("module m (a, y);\n  input a;\n  output y;\n  ev_p_x1 u1 ();\nendmodule\n", "cannot read"),
])
def test_unreadable_netlist_fails(text, message):
    with pytest.raises(adder.AdderError, match=message):
        adder.nets(text)


def output_devices(cell, output):
    subckt = spice.kit_cell(cell)
    return sorted((device.kind, device.w_um) for device in subckt.devices if output.lower() in device.channel())


def test_operand_drivers_have_the_measured_drivers_output_stage():
    # the limits were measured with sg13g2_inv_1; the block's registers and the noise bench's buffers drive
    # the operands through the same output devices, so the limits apply to them as measured
    inverter = output_devices("sg13g2_inv_1", "Y")
    assert output_devices("sg13g2_dfrbpq_1", "Q") == output_devices("sg13g2_buf_1", "X") == inverter
