import json
import math
import re
from pathlib import Path

import pytest

from conftest import judge
from evelm import noise

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "build" / "block"
OUT = BLOCK / "noise"
SPEF = BLOCK / "results" / "ihp-sg13g2" / "evelm_block" / "base" / "6_final.spef"
STA = BLOCK / "sta"
EXTRACTED = ROOT / "build" / "extracted"
LONG = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}


def run(name):
    path = OUT / name / "figures.json"
    if not path.is_file():
        raise FileNotFoundError(f"no {path}; run make noise first")
    return json.loads(path.read_text())


# energy per operation against the switched capacitance times VDD squared, for the total and the share

def by_hand(name, share):
    found = run(name)
    built = noise.adder(noise.read_spef(SPEF), "hybrid")
    nodes = {net: noise.node(net) for net in built.nets}
    units = noise.unit_capacitances("typ", "tt", found["vdd"], 25, OUT / "units")
    capacitances = noise.node_capacitances(built, nodes, EXTRACTED, units, noise.load_capacitance("typ"),
                                           share=share)
    return noise.switched_energy(capacitances, found["rises"], found["vdd"], found["ops"]) * 1e15


@pytest.mark.parametrize("figure, share", [("total_energy_fj", False), ("share_energy_fj", True)])
def test_energy_against_switched_capacitance(figure, share):
    assert run("hybrid_typ_sequence")[figure] == pytest.approx(by_hand("hybrid_typ_sequence", share), rel=0.25)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_a_halved_or_doubled_share_misses_its_switched_capacitance(scale):
    simulated = scale * run("hybrid_typ_sequence")["share_energy_fj"]
    assert simulated != pytest.approx(by_hand("hybrid_typ_sequence", True), rel=0.25)


def test_switched_energy_of_one_node_by_hand():
    # 2 fF rising three times in two operations at 1.2 V: 3 * 2 fF * 1.44 V^2 / 2
    assert noise.switched_energy({"n_a": 2e-15}, {"n_a": 3}, 1.2, 2) == pytest.approx(4.32e-15)
    with pytest.raises(noise.NoiseError, match="no waveform of node n_b"):
        noise.switched_energy({"n_b": 1e-15}, {"n_a": 1}, 1.2, 1)


# the share's energy against the difference of the runs with and without the adder's cells

def difference(style, corner):
    return run(f"{style}_{corner}_sequence")["total_energy_fj"] - run(f"{style}_{corner}_sequence_without")["total_energy_fj"]


@pytest.mark.parametrize("style", noise.STYLES)
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_share_energy_against_the_run_without_the_adder(style, corner):
    share = run(f"{style}_{corner}_sequence")["share_energy_fj"]
    assert share == pytest.approx(difference(style, corner), rel=0.10)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_a_halved_or_doubled_share_misses_the_difference(scale):
    share = scale * run("hybrid_typ_sequence")["share_energy_fj"]
    assert share != pytest.approx(difference("hybrid", "typ"), rel=0.10)


def test_the_report_carries_the_difference():
    figures = json.loads((OUT / "figures.json").read_text())["hybrid_typ_sequence"]
    assert figures["difference_energy_fj"] == pytest.approx(difference("hybrid", "typ"))


# S7 against OpenSTA on the routed block, from b0 alone as the pattern drives it

def sta_delay(corner, style, edge):
    check = json.loads((STA / LONG[corner] / f"{style}_b0_s7_{edge}.json").read_text())["checks"][0]
    return (check["data_arrival_time"] - check["source_path"][0]["arrival"]) * 1e12


def agrees(simulated, timed, tolerance=0.15):
    """Each edge within tolerance of its own edge, and the slower edge the same in both."""
    ordered = (simulated["rise"] - simulated["fall"]) * (timed["rise"] - timed["fall"]) > 0
    return ordered and all(abs(simulated[edge] / timed[edge] - 1) <= tolerance for edge in timed)


@pytest.mark.parametrize("style", noise.STYLES)
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_s7_against_opensta_edge_for_edge(style, corner):
    found = run(f"{style}_{corner}_pattern")
    simulated = {edge: found[f"s7_{edge}_ps"] for edge in ("rise", "fall")}
    timed = {edge: sta_delay(corner, style, edge) for edge in ("rise", "fall")}
    detail = ", ".join(f"{edge} {simulated[edge]:.0f} ps against {timed[edge]:.0f} ps "
                       f"({100 * (simulated[edge] / timed[edge] - 1):+.1f}%)" for edge in timed)
    judge(f"noise_s7:{style}/{corner}", agrees(simulated, timed), detail)


def test_a_swapped_edge_fails():
    # hybrid at typ as make noise and make sta gave them: 591 and 517 ps against 602 and 517 ps
    simulated, timed = {"rise": 591.0, "fall": 517.0}, {"rise": 602.0, "fall": 517.0}
    assert agrees(simulated, timed)
    assert not agrees({"rise": simulated["fall"], "fall": simulated["rise"]}, timed)
    assert not agrees(simulated, {"rise": timed["fall"], "fall": timed["rise"]})


@pytest.mark.parametrize("scale", [0.84, 1.16])
def test_an_edge_just_past_15_percent_fails(scale):
    timed = {"rise": 600.0, "fall": 500.0}
    assert agrees({"rise": 600.0 * 0.86, "fall": 500.0 * 0.86}, timed)
    assert not agrees({"rise": 600.0 * scale, "fall": 500.0}, timed)
    assert not agrees({"rise": 600.0, "fall": 500.0 * scale}, timed)


# the peak of one edge against a triangle of its charge over its width at half height, total and share

@pytest.mark.parametrize("pulse", ["step", "share_step"])
def test_peak_of_the_all_bits_step_against_its_triangle(pulse):
    step = run("hybrid_typ_sequence")[pulse]
    assert step["triangle_ua"] == pytest.approx(step["peak_ua"], rel=0.30)


@pytest.mark.parametrize("pulse", ["step", "share_step"])
@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_triangle_catches_a_halved_or_doubled_peak(pulse, scale):
    step = run("hybrid_typ_sequence")[pulse]
    assert step["triangle_ua"] != pytest.approx(scale * step["peak_ua"], rel=0.30)


# the R-L network against ideal rails, and the time step

@pytest.mark.parametrize("key", ["total_didt10_ma_per_ns", "total_didt50_ma_per_ns"])
def test_rl_didt_against_ideal_rails(key):
    measured, ideal = run("hybrid_typ_sequence"), run("hybrid_typ_sequence_ideal")
    value = measured[key] / ideal[key]
    judge(f"noise_rl:{key}", 0.6 <= value <= 1.0,
          f"{measured[key]:.1f} mA/ns behind 1 nH and 0.5 ohm against {ideal[key]:.1f} mA/ns on ideal rails ({value:.2f})")


# every figure that the report takes from a sequence or a pattern run
STEP_FIGURES = [("sequence", key) for key in noise.SEQUENCE_FIGURES] + \
    [("pattern", key) for key in ("share_energy_fj", "total_energy_fj", "s7_rise_ps", "s7_fall_ps")]


@pytest.mark.parametrize("style", noise.HALF_STEP)
@pytest.mark.parametrize("stimulus, key", STEP_FIGURES)
def test_halving_the_step_moves_every_figure_by_under_5_percent(style, stimulus, key):
    measured, half = run(f"{style}_typ_{stimulus}"), run(f"{style}_typ_{stimulus}_half")
    assert half["step_ps"] == measured["step_ps"] / 2
    judge(f"noise_half_step:{style}/{stimulus}/{key}", half[key] == pytest.approx(measured[key], rel=0.05),
          f"{measured[key]:.4g} at {measured['step_ps']:g} ps against {half[key]:.4g} at {half['step_ps']:g} ps")


# the pattern run's energies, as the report names them
AS_REPORTED = {("pattern", "share_energy_fj"): "share_pattern_energy_fj",
               ("pattern", "total_energy_fj"): "total_pattern_energy_fj"}


def test_every_figure_of_the_report_is_held_at_half_step():
    held = {AS_REPORTED.get(item, item[1]) for item in STEP_FIGURES}
    assert held == {key for key, _title, _unit in noise.FIGURES if key not in noise.SIZES}


# a failed run, with or without the adder's cells

def aborting(directory, name, text):
    (Path(directory) / f"{name}.sp").write_text(text)
    return 1, "doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\n"


@pytest.mark.parametrize("without", [False, True])
def test_ngspice_abort_fails_with_the_run_named(tmp_path, without):
    built = noise.adder(noise.read_spef(SPEF), "ripple")
    run_ = noise.Run("ripple", "typ", "sequence", without=without)
    with pytest.raises(noise.NoiseError, match=f"{run_.name}: ngspice failed .*too small"):
        noise.simulate(run_, built, "typ", 1e-12, 3e-9, EXTRACTED, tmp_path, runner=aborting)
    assert not (tmp_path / "figures.json").exists()


def test_a_failed_run_without_the_adder_fails_the_study(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "plan", lambda styles, corners: [noise.Run("ripple", "typ", "sequence", without=True)])
    with pytest.raises(noise.NoiseError, match="ripple_typ_sequence_without: ngspice failed"):
        noise.study(["ripple"], ["typ"], SPEF, ROOT / "block" / "constraint.sdc", EXTRACTED, tmp_path, 1,
                    runner=aborting, log=lambda line: None)


def test_a_deck_that_lost_an_ammeter_fails_before_it_runs(tmp_path, monkeypatch):
    made = noise.deck
    monkeypatch.setattr(noise, "deck", lambda *args, **kwargs: noise.Deck(
        re.sub(r"^VBR_b3 .*\n", "", made(*args, **kwargs).text, flags=re.M), 1, [], {}, {}))
    built = noise.adder(noise.read_spef(SPEF), "kit")
    with pytest.raises(noise.NoiseError, match="15 branch ammeters .* for its 16 operands"):
        noise.simulate(noise.Run("kit", "typ", "pattern"), built, "typ", 1e-12, 3e-9, EXTRACTED, tmp_path,
                       runner=aborting)
    assert not (tmp_path / "deck.sp").exists()


# the plots: waveforms and spectra, each under 100 kB

@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", ["noise_{}.png", "noise_spectrum_{}.png"])
def test_plots_are_written_and_small(name, corner):
    path = OUT / name.format(corner)
    assert path.is_file() and 10_000 < path.stat().st_size < 100_000


# the pending list holds every figure the hybrid adder loses

def test_every_loss_is_pending():
    pending = (ROOT / "signoff" / "pending").read_text()
    listed = {line.split()[0] for line in pending.splitlines() if line.startswith("plan:noise:")}
    lost = {line.split()[0] for line in (OUT / "pending.txt").read_text().splitlines() if line.strip()}
    assert listed == lost
    for line in (OUT / "pending.txt").read_text().splitlines():
        key, reason = line.split(None, 1)
        row = next(row for row in pending.splitlines() if row.startswith(key + " "))
        assert reason in row, (key, reason, row)
