import re
import sys
from pathlib import Path

import pytest

from evelm import cli, noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import noise_tiny  # noqa: E402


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


def test_steepest_rise_of_a_ramp_on_the_grid():
    times = [index * 1e-12 for index in range(201)]
    values = [0.0 if time < 50e-12 else min(1e-3, (time - 50e-12) * 1e7) for time in times]
    # 1e7 A/s for 100 ps, so 1 mA, then flat
    gridded = noise.on_grid(times, values, 0.0, 200e-12)
    assert len(gridded) == 201
    assert noise.steepest_rise(gridded, 10e-12) == pytest.approx(1e7, rel=1e-6)
    assert noise.steepest_rise(gridded, 50e-12) == pytest.approx(1e7, rel=1e-6)
    assert noise.steepest_rise(gridded, 200e-12) == pytest.approx(1e-3 / 200e-12, rel=1e-6)


def test_a_step_between_close_solver_points_reads_by_its_window():
    # 10 uA between two points 0.02 ps apart: 500 mA/ns between the points, 1 mA/ns over 10 ps
    times = [0.0, 100e-12, 100.02e-12, 200e-12]
    values = [0.0, 0.0, 10e-6, 10e-6]
    gridded = noise.on_grid(times, values, 0.0, 200e-12)
    assert noise.steepest_rise(gridded, 10e-12) * 1e-6 == pytest.approx(1.0, rel=0.01)
    assert noise.steepest_rise(gridded, 50e-12) * 1e-6 == pytest.approx(0.2, rel=0.01)


@pytest.mark.parametrize("window", [0.4e-12, 300e-12])
def test_a_window_that_does_not_fit_fails(window):
    gridded = noise.on_grid([0.0, 200e-12], [0.0, 1.0], 0.0, 200e-12)
    with pytest.raises(noise.NoiseError, match="does not fit"):
        noise.steepest_rise(gridded, window)


def test_grid_outside_the_run_fails():
    with pytest.raises(noise.NoiseError, match="outside the run"):
        noise.on_grid([0.0, 1e-9], [0.0, 1.0], 0.0, 2e-9)


def test_rms_of_a_square_and_a_sine():
    import math

    assert noise.rms([2.0, -2.0, 2.0, -2.0]) == pytest.approx(2.0)
    sine = [3.0 * math.sin(2 * math.pi * index / 100) for index in range(1000)]
    assert noise.rms(sine) == pytest.approx(3.0 / math.sqrt(2), rel=1e-6)


def test_spectrum_of_two_tones():
    import math

    import numpy

    # 2 uA at 1 GHz and 0.5 uA at 12 GHz on a 1 ps grid over 100 ns, on a 7 uA floor
    times = numpy.arange(100000) * 1e-12
    current = 7e-6 + 2e-6 * numpy.sin(2 * math.pi * 1e9 * times) + 0.5e-6 * numpy.sin(2 * math.pi * 12e9 * times)
    frequencies, amplitudes = noise.spectrum(current)
    assert frequencies[-1] <= 10e9 and frequencies[0] > 0
    assert frequencies[amplitudes.argmax()] == pytest.approx(1e9)
    assert amplitudes.max() == pytest.approx(2e-6, rel=1e-3)
    assert amplitudes[frequencies > 2e9].max() < 1e-9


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


def test_bands_add_the_power_of_their_tones():
    import math

    import numpy

    # 2 uA at 1.05 GHz and 1 uA at 1.07 GHz in one band, 3 uA at 9.95 GHz in the last, 5 uA past the top
    frequencies = numpy.array([1.05e9, 1.07e9, 9.95e9, 10.5e9])
    amplitudes = numpy.array([2e-6, 1e-6, 3e-6, 5e-6])
    edges, levels = noise.bands(frequencies, amplitudes)
    assert len(edges) == 100 and edges[10] == pytest.approx(1e9)
    assert levels[10] == pytest.approx(math.sqrt((4e-12 + 1e-12) / 2))
    assert levels[99] == pytest.approx(3e-6 / math.sqrt(2))
    assert levels.sum() == pytest.approx(levels[10] + levels[99])


# the adder's share of the supply current

def test_share_takes_the_positive_branches_for_idd_and_the_negative_for_iss():
    tap_vdd, tap_vss = [1.0, 2.0, 3.0], [0.5, 0.5, 0.5]
    first, second = [4.0, -1.0, 0.0], [-2.0, 3.0, 0.0]
    for branches in ([first, second], [second, first]):
        assert list(noise.share_current(tap_vdd, branches)) == [5.0, 5.0, 3.0]
        assert list(noise.share_current(tap_vss, branches, "vss")) == [2.5, 1.5, 0.5]


def test_current_figures_of_a_triangle():
    times, values = triangle(height=100e-6, base=100e-12, start=1e-9)
    found = noise.current_figures(times, values, times[0], times[-1], 1.2, 2, "share")
    assert found["share_peak_ua"] == pytest.approx(100.0)
    assert found["share_peak_at_ns"] == pytest.approx(1.05)
    # 5 fC from 1.2 V over two operations
    assert found["share_energy_fj"] == pytest.approx(3.0, rel=1e-3)
    # 100 uA over 50 ps, then within the first 10 ps of the rise
    assert found["share_didt10_ma_per_ns"] == pytest.approx(2.0, rel=1e-6)
    assert found["share_didt50_ma_per_ns"] == pytest.approx(2.0, rel=1e-6)


def deck_text(operands, taps=("VADD vddc vdda 0", "VADS vssa vssc 0")):
    lines = ["* deck", "VIDD vdd vddc 0", "VISS vssc vss 0", *taps]
    lines += [f"VBR_{operand} d_{operand} n_{operand} 0" for operand in operands]
    return "\n".join(lines) + "\n"


def small_adder(operands):
    return noise.Adder("tiny", {}, {}, {}, {f"n_{operand}": operand for operand in operands}, {})


def test_ammeters_of_a_whole_deck():
    operands = ["a0", "a1", "b0"]
    assert noise.ammeters(deck_text(operands), small_adder(operands)) == ["a0", "a1", "b0"]


@pytest.mark.parametrize("taps, missing", [(("VADS vssa vssc 0",), "VADD"), (("VADD vddc vdda 0",), "VADS"),
                                           ((), "VADD, VADS")])
def test_a_deck_without_its_tap_ammeters_fails(taps, missing):
    with pytest.raises(noise.NoiseError, match=f"no ammeter {missing}"):
        noise.ammeters(deck_text(["a0"], taps), small_adder(["a0"]))


@pytest.mark.parametrize("branches", [["a0"], ["a0", "a1", "a2"], ["a0", "b0"]])
def test_a_branch_count_unlike_the_operands_fails(branches):
    with pytest.raises(noise.NoiseError, match="branch ammeters"):
        noise.ammeters(deck_text(branches), small_adder(["a0", "a1"]))


def test_a_deck_without_its_cells_has_no_branches():
    text = "* deck\nVIDD vdd vddc 0\nVISS vssc vss 0\n"
    assert noise.ammeters(text, small_adder(["a0"]), without=True) == []
    with pytest.raises(noise.NoiseError, match="still has 1 branch"):
        noise.ammeters(text + "VBR_a0 d_a0 n_a0 0\n", small_adder(["a0"]), without=True)


def test_operand_ramps_from_the_register_q_transition():
    # sg13g2_dfrbpq_1 Q at typ, CLK transition 18.6 ps, between the loads of 1 fF and 23.4 fF at the 2.263 fF
    # of an sg13g2_buf_1 input: rise 17.16 + 0.0564 * (103.08 - 17.16) ps = 22.01 ps, fall 14.55 + 0.0564 *
    # (78.72 - 14.55) ps = 18.17 ps, each over 20% to 80%, so 36.68 ps and 30.29 ps for the full swing
    rise, fall = noise.driver_edges("typ")
    assert rise * 1e12 == pytest.approx(36.68, abs=0.05)
    assert fall * 1e12 == pytest.approx(30.29, abs=0.05)


# what each run saves and reads, on the tiny adder's decks and its captured ngspice output

def saved_lines(made):
    """The deck's save line, its wrdata lines by file and its linearize line, as lists of vectors."""
    found = {}
    for line in made.text.splitlines():
        words = line.split()
        if words and words[0] in ("save", "linearize"):
            found[words[0]] = words[1:]
        elif words and words[0] == "wrdata":
            found[words[1]] = words[2:]
    return found


TINY_FAST = {"pattern": ["i(vidd)", "i(vadd)", "i(vbr_a0)", "i(vbr_b0)", "v(n_b_tiny_0_)", "v(n_sum_tiny_7_)"],
             "sequence": ["i(vidd)", "i(vadd)", "i(vbr_a0)", "i(vbr_b0)", "i(vads)", "v(vdd)", "v(vss)"],
             "without": ["i(vidd)"]}
TINY_NODES = {"sequence": ["v(n_sum_tiny_7_)", "v(n_u_tiny_mid)"]}


@pytest.mark.parametrize("name", list(noise_tiny.RUNS))
def test_each_deck_saves_only_what_its_figures_read(name):
    found = saved_lines(noise_tiny.made(name))
    nodes = TINY_NODES.get(name, [])
    assert found["fast.txt"] == TINY_FAST[name]
    assert found["save"] == TINY_FAST[name] + nodes
    assert found.get("nodes.txt", []) == found.get("linearize", []) == nodes


def test_the_inner_run_saves_every_net_and_the_cells_own_nodes():
    made = noise.deck(noise_tiny.adder(), noise_tiny.PAIRS["sequence"], "typ", "tt", 1.2, 25, noise_tiny.PERIOD,
                      noise_tiny.CELLS, noise_tiny.DECAP, inner=True)
    assert made.inside == ["xu_tiny_u_nand.s"]
    assert saved_lines(made)["nodes.txt"] == ["v(n_a_tiny_0_)", "v(n_b_tiny_0_)", "v(n_sum_tiny_7_)",
                                              "v(n_u_tiny_mid)", "v(xu_tiny_u_nand.s)"]


def test_an_unknown_stimulus_fails():
    with pytest.raises(noise.NoiseError, match="unknown stimulus random"):
        noise.fast_vectors("random", ["a0"], {})
    with pytest.raises(noise.NoiseError, match="unknown stimulus random"):
        noise.deck(noise_tiny.adder(), noise_tiny.PAIRS["pattern"], "typ", "tt", 1.2, 25, noise_tiny.PERIOD,
                   noise_tiny.CELLS, noise_tiny.DECAP, stimulus="random")


def test_the_half_step_runs_take_half_the_largest_step():
    runs = noise.plan(["hybrid", "kit", "yosys"], ["typ", "slow"])
    half = [run for run in runs if run.step != noise.MAX_STEP]
    assert sorted(run.name for run in half) == ["hybrid_typ_pattern_half", "hybrid_typ_sequence_half",
                                                "kit_typ_pattern_half", "kit_typ_sequence_half"]
    assert {run.step for run in half} == {noise.MAX_STEP / 2}


def replay(name, directory, edit=None):
    """The tiny adder's captured wrdata files of run name in directory, each through edit(file, lines)."""
    for path in sorted(CASES.glob(f"noise_tiny_{name}_*.txt")):
        lines = path.read_text().splitlines()[1:]
        file = path.name[len(f"noise_tiny_{name}_"):]
        (directory / file).write_text("\n".join(edit(file, lines) if edit else lines) + "\n")


def tiny_figures(name, directory):
    made = noise_tiny.made(name)
    branches = [] if noise_tiny.RUNS[name][1] else ["a0", "b0"]
    return noise.figures(noise_tiny.run(name), made, 1.2, noise_tiny.PERIOD, directory, branches)


def test_the_tiny_pattern_gives_s7_and_the_currents_alone(tmp_path):
    replay("pattern", tmp_path)
    found = tiny_figures("pattern", tmp_path)
    assert 5 < found["s7_rise_ps"] < 200 and 5 < found["s7_fall_ps"] < 200
    assert found["share_energy_fj"] > 0 and found["total_energy_fj"] > found["share_energy_fj"]
    assert not {"droop_mv", "bounce_mv", "share_iss_peak_ua", "silent", "rises"} & set(found)


def test_the_tiny_sequence_switches_both_cells_and_reads_the_rails(tmp_path):
    replay("sequence", tmp_path)
    found = tiny_figures("sequence", tmp_path)
    assert found["switched"] == found["cells"] == 2 and found["silent"] == []
    assert found["rises"] == {"n_sum_tiny_7_": 1, "n_u_tiny_mid": 1}
    assert 0 < found["droop_mv"] < 100 and 0 < found["bounce_mv"] < 100
    assert found["share_iss_peak_ua"] > 0 and "s7_rise_ps" not in found


def test_the_tiny_run_without_its_cells_gives_the_total_alone(tmp_path):
    replay("without", tmp_path)
    found = tiny_figures("without", tmp_path)
    assert found["total_energy_fj"] > 0 and not [key for key in found if key.startswith("share")]


def dropped(column):
    """An edit that removes one named column from every line."""
    def edit(file, lines):
        index = lines[0].split().index(column) if column in lines[0].split() else None
        if index is None:
            return lines
        return [" ".join(word for position, word in enumerate(line.split()) if position != index) for line in lines]
    return edit


@pytest.mark.parametrize("name, column", [(name, column) for name, columns in TINY_FAST.items() for column in columns]
                         + [("sequence", column) for column in TINY_NODES["sequence"]])
def test_a_run_that_lacks_a_vector_fails_naming_it(tmp_path, name, column):
    replay(name, tmp_path, dropped(column))
    with pytest.raises(noise.NoiseError, match=re.escape(f"lacks {column}, which the run's figures read")):
        tiny_figures(name, tmp_path)


def test_columns_out_of_order_or_beyond_the_run_fail(tmp_path):
    def swapped(file, lines):
        rows = [line.split() for line in lines]
        return [" ".join([row[0], row[2], row[1], *row[3:]]) for row in rows] if file == "fast.txt" else lines

    replay("pattern", tmp_path, swapped)
    with pytest.raises(noise.NoiseError, match="has columns time i\\(vadd\\) i\\(vidd\\)"):
        tiny_figures("pattern", tmp_path)

    def extra(file, lines):
        return [lines[0] + " i(viss)"] + [line + " 0" for line in lines[1:]]

    replay("without", tmp_path, extra)
    with pytest.raises(noise.NoiseError, match="not time i\\(vidd\\)$"):
        tiny_figures("without", tmp_path)


@pytest.mark.parametrize("name", list(noise_tiny.RUNS))
def test_a_garbled_or_missing_file_fails(tmp_path, name):
    replay(name, tmp_path, lambda file, lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:])
    with pytest.raises(noise.NoiseError, match="unparsed line"):
        tiny_figures(name, tmp_path)
    (tmp_path / "fast.txt").unlink()
    with pytest.raises(noise.NoiseError, match="cannot read"):
        tiny_figures(name, tmp_path)


# the report's comparisons

KEYS = [key for key, _title, _unit in noise.FIGURES]


def table(hybrid_peak, kit_peak, styles=("hybrid", "kit", "yosys")):
    figures = {key: 1.0 for key in KEYS}
    peaks = {"hybrid": hybrid_peak, "kit": kit_peak, "yosys": 1000.0}
    return {(style, "typ"): dict(figures, share_peak_ua=peaks.get(style, 1.0)) for style in styles}


@pytest.mark.parametrize("hybrid_peak, kit_peak, verdict", [(90.0, 100.0, "wins"), (110.0, 100.0, "does not win")])
def test_summary_says_whether_hybrid_wins_in_either_order(hybrid_peak, kit_peak, verdict):
    found = noise.summary(table(hybrid_peak, kit_peak), ["hybrid", "kit", "yosys"], ["typ"])
    assert found.startswith(f"On its own share of the supply current the hybrid adder {verdict} against the kit "
                            f"adder and the yosys adder")
    assert f"10% {'lower' if hybrid_peak < kit_peak else 'higher'} than the kit adder's at typ" in found
    assert ("share peak IDD at typ (10.0% above the kit adder's)" in found) == (verdict != "wins")


def test_summary_names_every_figure_lost():
    found = table(90.0, 100.0)
    found["hybrid", "typ"].update(total_peak_ua=1.2, area_um2=1.05)
    said = noise.summary(found, ["hybrid", "kit", "yosys"], ["typ"])
    assert "wins against" in said
    assert "total peak IDD at typ (20.0% above the kit adder's)" in said
    assert "cell area (5.0% above the yosys adder's)" in said


def test_losses_become_pending_rows():
    rows = noise.pending_rows(table(110.0, 100.0), ["typ"])
    assert list(rows) == ["plan:noise:kit"]
    assert "share peak IDD 10.0% higher at typ" in rows["plan:noise:kit"]
    assert noise.pending_rows(table(90.0, 100.0), ["typ"]) == {}


def test_winner_of_each_figure_in_either_order():
    found = table(90.0, 100.0)
    assert "share peak IDD: hybrid;" in noise.winners(found, ["hybrid", "kit"], "typ")
    assert "share peak IDD: hybrid;" in noise.winners(found, ["kit", "hybrid"], "typ")


# the whole report, from made-up runs

def fake_done(styles, corners, scale=None):
    scale = scale or {}
    done = {}
    for corner in corners:
        for number, style in enumerate(styles):
            factor = scale.get(style, 1.0 + 0.1 * number)
            run = {key: 100.0 * factor for key in noise.SEQUENCE_FIGURES}
            run.update(total_peak_at_ns=97.03, share_peak_at_ns=97.05, step={"at_ns": 97.0}, decap_pf=3.5,
                       period_ns=3.0, edges_ps=[36.7, 30.3], corner=noise.CORNERS[corner], window_ns=[3.9, 192.9],
                       without_energy_fj=50.0, difference_energy_fj=95.0 * factor)
            done[noise.Run(style, corner, "sequence").name] = run
            done[noise.Run(style, corner, "pattern").name] = {"share_energy_fj": 50.0 * factor,
                                                             "total_energy_fj": 55.0 * factor,
                                                             "s7_rise_ps": 600.0 * factor, "s7_fall_ps": 550.0 * factor}
    return done


BROKEN = [r"\s[.,;:]", r"\b(is|are|than|on|of|in|and|at|for)\s*[.,;:]", r"\.\.\s", r",\s*,", r"\(\s*\)"]


def prose(text):
    """The report's sentences, without its tables, directives and headings."""
    kept = []
    for paragraph in text.split("\n\n"):
        lines = paragraph.splitlines()
        if not lines or lines[0].startswith(("..", "=")) or set(lines[-1]) <= {"-", "="}:
            continue
        kept.append(" ".join(lines))
    return kept


@pytest.mark.parametrize("styles", [["hybrid"], ["kit"], ["hybrid", "kit"], ["yosys", "hybrid"], list(noise.STYLES)])
@pytest.mark.parametrize("corners", [["typ"], ["typ", "slow"]])
def test_every_sentence_is_whole(styles, corners):
    sizes = {style: (100 + index, 500.0 + index) for index, style in enumerate(styles)}
    text = noise.report(fake_done(styles, corners), styles, corners, sizes, "make noise, 2026-12-23")
    first = text.splitlines()[0]
    assert first == ".. Generated by evelm noise, make noise, 2026-12-23. Do not edit."
    assert first.count("evelm noise") == 1
    paragraphs = prose(text)
    assert paragraphs and all(paragraph.endswith((".", "'s:")) for paragraph in paragraphs)
    for paragraph in paragraphs:
        for pattern in BROKEN:
            assert not re.search(pattern, paragraph.replace("e.g.", "")), (pattern, paragraph)
    summary = text.split("\n\n")[2]
    assert summary.startswith("On its own share" if "hybrid" in styles and ("kit" in styles or "yosys" in styles)
                              else ("The hybrid adder is not" if "hybrid" not in styles else "Neither the kit"))


def test_report_without_a_stamp_names_evelm_noise_once():
    text = noise.report(fake_done(["hybrid"], ["typ"]), ["hybrid"], ["typ"], {"hybrid": (100, 500.0)})
    assert text.splitlines()[0] == ".. Generated by evelm noise. Do not edit."


def test_first_paragraph_says_where_hybrid_does_not_win():
    styles = ["hybrid", "kit", "yosys"]
    done = fake_done(styles, ["typ"], scale={"hybrid": 1.0, "kit": 0.9, "yosys": 1.2})
    text = noise.report(done, styles, ["typ"], {style: (100, 500.0) for style in styles})
    first = text.split("\n\n")[2]
    assert "does not win against the kit adder and the yosys adder" in first
    assert "share peak IDD at typ (11.1% above the kit adder's)" in first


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
    run = {"total_peak_at_ns": 100.0 + after, "share_peak_at_ns": 100.02, "step": {"at_ns": 100.0}}
    done = {noise.Run("hybrid", "typ", "sequence").name: run}
    said = noise.where_peaks(done, ["hybrid"], ["typ"])
    assert said.startswith("Every style's total peak IDD comes within 100 ps") == early
    assert early or f"hybrid at typ ({after:+.2f} ns)" in said
    assert said.endswith("So does the peak of every style's share.")


@pytest.mark.parametrize("shares, ending", [((100.5, 100.6), "No style's share peaks there."),
                                            ((100.02, 100.5), "The share's peak comes away from that step for kit at typ."),
                                            ((100.5, 100.02), "The share's peak comes away from that step for hybrid at typ.")])
def test_share_peaks_placed_in_either_order(shares, ending):
    done = {noise.Run(style, "typ", "sequence").name: {"total_peak_at_ns": 100.03, "share_peak_at_ns": share,
                                                       "step": {"at_ns": 100.0}}
            for style, share in zip(("hybrid", "kit"), shares)}
    assert noise.where_peaks(done, ["hybrid", "kit"], ["typ"]).endswith(ending)
