from pathlib import Path

import pytest

from evelm import cli, noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# the block's parasitics

def test_spef_nets_pins_and_picofarads():
    nets = noise.read_spef(CASES / "noise_small.spef")
    assert sorted(nets) == ["a_tiny[0]", "sum_tiny[0]", "u_tiny.p0"]
    assert nets["a_tiny[0]"].capacitance == pytest.approx(1.55774e-15)
    assert nets["u_tiny.p0"].pins == [("u_tiny.u_p0", "X", "O", "ev_e_x1"), ("u_tiny.u_s0", "A", "I", "sg13g2_inv_1")]


@pytest.mark.parametrize("case, message", [("noise_bad_unit.spef", "C_UNIT"), ("noise_garbled.spef", "unparsed"),
                                           ("none.spef", "cannot read")])
def test_bad_spef_fails(case, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_spef(CASES / case)


def test_adder_needs_every_operand_and_result():
    with pytest.raises(noise.NoiseError, match="1 operand and 1 result nets, not 16 and 9"):
        noise.adder(noise.read_spef(CASES / "noise_small.spef"), "tiny")


def test_adder_net_into_a_foreign_pin_fails():
    with pytest.raises(noise.NoiseError, match="tiny_out.flop\\[0\\].r/CLK"):
        noise.adder(noise.read_spef(CASES / "noise_foreign.spef"), "tiny")


def test_style_not_in_the_block_fails():
    with pytest.raises(noise.NoiseError, match="no cell of u_nokit"):
        noise.adder(noise.read_spef(CASES / "noise_small.spef"), "nokit")


def test_cell_without_extracted_netlist_names_it(tmp_path):
    with pytest.raises(noise.NoiseError, match="sg13g2_xor2_1 has no extracted netlist .*signoff extract"):
        noise.subckt(tmp_path, "sg13g2_xor2_1")


# stimuli

def test_sequence_is_fixed_and_holds_the_all_bits_step():
    pairs = noise.sequence()
    assert pairs == noise.sequence() and len(pairs) == 64
    assert pairs[noise.STEP_AT:noise.STEP_AT + 2] == [(0, 0), (0xFF, 0xFF)]
    assert noise.sequence(seed=2) != pairs


def test_pattern_holds_a_and_toggles_b0():
    pairs = noise.stimulus_pairs("pattern")
    assert {a for a, _ in pairs} == {0x7F} and [b for _, b in pairs] == [0, 1, 0, 1, 0]
    levels = noise.operand_levels(pairs)
    assert levels["b0"] == [0, 1, 0, 1, 0] and levels["a6"] == [1] * 5 and levels["a7"] == [0] * 5


def test_unknown_stimulus_fails():
    with pytest.raises(noise.NoiseError, match="unknown stimulus"):
        noise.stimulus_pairs("random")


# waveform figures, on shapes whose figures follow from their geometry

def triangle(height=100e-6, base=100e-12, start=1e-9, step=1e-12):
    """A current triangle on a flat floor: its charge is height * base / 2."""
    times = [start + index * step for index in range(-50, int(base / step) + 51)]
    values = [max(0.0, height * (1 - abs(time - start - base / 2) / (base / 2))) for time in times]
    return times, values


def test_triangle_peak_charge_and_half_width():
    times, values = triangle()
    assert noise.peak(times, values)[0] == pytest.approx(100e-6)
    charge = noise.integral(times, values, times[0], times[-1])
    assert charge == pytest.approx(100e-6 * 100e-12 / 2, rel=1e-3)
    height, pulse_charge, width = noise.pulse(times, values, times[0], times[-1])
    assert height == pytest.approx(100e-6) and pulse_charge == pytest.approx(charge, rel=1e-6)
    assert width == pytest.approx(50e-12, rel=1e-3)
    # the triangle's own peak from its charge over the width at half height
    assert pulse_charge / width == pytest.approx(100e-6, rel=1e-3)


def test_pulse_stops_at_the_next_hump_either_side():
    times = [0.9e-9 + index * 1e-12 for index in range(400)]
    first = [max(0.0, 100e-6 * (1 - abs(time - 1.05e-9) / 50e-12)) for time in times]
    second = [max(0.0, 60e-6 * (1 - abs(time - 1.15e-9) / 50e-12)) for time in times]
    for values in ([a + b for a, b in zip(first, second)], [a + b for a, b in zip(second, first)][::-1]):
        height, charge, width = noise.pulse(times, values, times[0], times[-1])
        assert height == pytest.approx(100e-6, rel=0.01)
        # the taller pulse alone, 5 fC, not the 8 fC of both
        assert charge == pytest.approx(5e-15, rel=0.02) and width == pytest.approx(50e-12, rel=0.02)


@pytest.mark.parametrize("order", [0, 1])
def test_peak_takes_the_larger_in_either_order(order):
    values = [1.0, 3.0, 2.0] if order == 0 else [2.0, 3.0, 1.0][::-1]
    assert noise.peak([0.0, 1.0, 2.0], values) == (3.0, 1.0)
    first_higher = [0.0, 5.0, 0.0, 4.0, 0.0]
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    shape = first_higher if order == 0 else first_higher[::-1]
    assert noise.peak(times, shape)[0] == 5.0


def test_derivatives_of_a_ramp():
    times = [index * 1e-12 for index in range(201)]
    values = [0.0 if time < 50e-12 else min(1e-3, (time - 50e-12) * 1e7) for time in times]
    # 1e7 A/s for 100 ps, so 1 mA, then flat
    assert noise.derivative(times, values) == pytest.approx(1e7, rel=1e-6)
    assert noise.windowed_derivative(times, values, window=50e-12) == pytest.approx(1e7, rel=1e-6)
    assert noise.windowed_derivative(times, values, window=200e-12) == pytest.approx(1e-3 / 200e-12, rel=0.01)


def test_sample_outside_the_run_fails():
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.sample([0.0, 1.0], [0.0, 1.0], 2.0)


def test_transitions_count_full_swings_only():
    times = list(range(9))
    values = [0.0, 1.2, 0.0, 0.5, 0.0, 1.2, 1.2, 0.0, 0.0]
    assert noise.transitions(times, values, 1.2) == (2, 2)


def test_crossings_both_ways():
    assert noise.crossings([0.0, 1.0, 2.0], [0.0, 1.2, 0.0], 0.6) == pytest.approx([0.5, 1.5])


def test_wrdata_columns_must_match(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1\n 1 2\n 2 3\n")
    assert noise.read_columns(good, 1)[1] == [[0.0, 1.0, 2.0], [1.0, 2.0, 3.0]]
    with pytest.raises(noise.NoiseError, match="not time and 2"):
        noise.read_columns(good, 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1\n 1 x\n 2 3\n")
    with pytest.raises(noise.NoiseError, match="unparsed"):
        noise.read_columns(garbled, 1)


# the report's comparisons

def table(hybrid_peak, kit_peak):
    keys = [key for key, _title, _unit in noise.FIGURES]
    figures = {key: 1.0 for key in keys}
    return {("hybrid", "typ"): dict(figures, peak_idd_ua=hybrid_peak),
            ("kit", "typ"): dict(figures, peak_idd_ua=kit_peak),
            ("yosys", "typ"): dict(figures, peak_idd_ua=1000.0)}


@pytest.mark.parametrize("hybrid_peak, kit_peak, verdict", [(90.0, 100.0, "wins"), (110.0, 100.0, "does not win")])
def test_summary_says_whether_hybrid_wins_in_either_order(hybrid_peak, kit_peak, verdict):
    found = noise.summary(table(hybrid_peak, kit_peak), ["typ"])
    assert found.startswith(f"The hybrid adder {verdict} on supply current")
    assert "10% lower than the kit adder's at typ" in found or "10% higher than the kit adder's at typ" in found


def test_losses_become_pending_rows():
    rows = noise.pending_rows(table(110.0, 100.0), ["typ"])
    assert list(rows) == ["plan:noise:kit"]
    assert "peak IDD 10.0% higher at typ" in rows["plan:noise:kit"]
    assert noise.pending_rows(table(90.0, 100.0), ["typ"]) == {}


def test_winner_of_each_figure_in_either_order():
    found = table(90.0, 100.0)
    assert "peak IDD: hybrid;" in noise.winners(found, ["hybrid", "kit"], "typ")
    assert "peak IDD: hybrid;" in noise.winners(found, ["kit", "hybrid"], "typ")


# bad input

def test_unknown_style_or_design_fails_without_output(tmp_path, capsys):
    out = tmp_path / "noise"
    assert cli.main(["noise", "adder8", "--style", "nokit", "--out", str(out)]) == 2
    assert "unknown style nokit" in capsys.readouterr().err
    assert cli.main(["noise", "adder16", "--out", str(out)]) == 2
    assert "unknown design adder16" in capsys.readouterr().err
    assert not (out / "noise.rst").exists()


@pytest.mark.parametrize("after, early", [(0.03, True), (0.5, False), (-0.05, False)])
def test_peak_placed_against_the_all_bits_step(after, early):
    run = {"peak_at_ns": 100.0 + after, "step": {"at_ns": 100.0}}
    done = {noise.Run("hybrid", "typ", "sequence").name: run}
    said = noise.where_peaks(done, ["hybrid"], ["typ"])
    assert said.startswith("Every style's peak IDD comes within 100 ps") == early
    assert early or f"hybrid at typ ({after:+.2f} ns)" in said
