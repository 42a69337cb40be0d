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


# energy per operation against the switched capacitance times VDD squared

def test_energy_against_switched_capacitance():
    found = run("hybrid_typ_sequence")
    built = noise.adder(noise.read_spef(SPEF), "hybrid")
    nodes = {net: noise.node(net) for net in built.nets}
    units = noise.unit_capacitances("typ", "tt", found["vdd"], 25, OUT / "units")
    capacitances = noise.node_capacitances(built, nodes, EXTRACTED, units, noise.load_capacitance("typ"))
    by_hand = noise.switched_energy(capacitances, found["rises"], found["vdd"], found["ops"]) * 1e15
    assert found["energy_fj"] == pytest.approx(by_hand, rel=0.25)


def test_switched_energy_of_one_node_by_hand():
    # 2 fF rising three times in two operations at 1.2 V: 3 * 2 fF * 1.44 V^2 / 2
    assert noise.switched_energy({"n_a": 2e-15}, {"n_a": 3}, 1.2, 2) == pytest.approx(4.32e-15)
    with pytest.raises(noise.NoiseError, match="no waveform of node n_b"):
        noise.switched_energy({"n_b": 1e-15}, {"n_a": 1}, 1.2, 1)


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


# the peak of one edge against a triangle of its charge over its width at half height

def test_peak_of_the_all_bits_step_against_its_triangle():
    step = run("hybrid_typ_sequence")["step"]
    assert step["triangle_ua"] == pytest.approx(step["peak_ua"], rel=0.30)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_triangle_catches_a_halved_or_doubled_peak(scale):
    step = run("hybrid_typ_sequence")["step"]
    assert step["triangle_ua"] != pytest.approx(scale * step["peak_ua"], rel=0.30)


# the R-L network against ideal rails, and the time step

def test_rl_didt_against_ideal_rails():
    measured, ideal = run("hybrid_typ_sequence"), run("hybrid_typ_sequence_ideal")
    assert 0.6 <= measured["didt_window_ma_per_ns"] / ideal["didt_window_ma_per_ns"] <= 1.0


def test_halving_the_step_moves_the_peaks_by_under_5_percent():
    measured, half = run("hybrid_typ_sequence"), run("hybrid_typ_sequence_half")
    assert half["step_ps"] == measured["step_ps"] / 2
    for key in ("peak_idd_ua", "didt_window_ma_per_ns", "energy_fj"):
        assert half[key] == pytest.approx(measured[key], rel=0.05), key


# every cell switches under the sequence, and a stimulus that leaves one still fails

@pytest.mark.parametrize("style", noise.STYLES)
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_sequence_switches_every_cell(style, corner):
    found = run(f"{style}_{corner}_sequence")
    assert found["switched"] == found["cells"] and not found["silent"]


def test_a_stimulus_that_leaves_a_cell_unswitched_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "sequence", lambda: noise.stimulus_pairs("pattern"))
    with pytest.raises(noise.NoiseError, match="left cells unswitched: hybrid_typ_sequence: u_hybrid.u_"):
        noise.study(["hybrid"], ["typ"], SPEF, ROOT / "block" / "constraint.sdc", EXTRACTED, tmp_path, 2,
                    log=lambda line: None)


# a failed run

def test_ngspice_abort_fails_with_the_run_named(tmp_path):
    nets = noise.read_spef(SPEF)
    built = noise.adder(nets, "ripple")

    def aborting(directory, name, text):
        (Path(directory) / f"{name}.sp").write_text(text)
        return 1, "doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\n"

    with pytest.raises(noise.NoiseError, match="ripple_typ_pattern: ngspice failed .*too small"):
        noise.simulate(noise.Run("ripple", "typ", "pattern"), built, "typ", 1e-12, 3e-9, EXTRACTED,
                       tmp_path, runner=aborting)
    assert not (tmp_path / "figures.json").exists()


# the pending list holds every figure the hybrid adder loses

def test_every_loss_is_pending():
    pending = (ROOT / "signoff" / "pending").read_text()
    listed = {line.split()[0] for line in pending.splitlines() if line.startswith("plan:noise:")}
    lost = {line.split()[0] for line in (OUT / "pending.txt").read_text().splitlines() if line.strip()}
    assert listed == lost
    for line in (OUT / "pending.txt").read_text().splitlines():
        key, reason = line.split(None, 1)
        figures = re.findall(r"([a-zA-Z/ 0-9,^]+?) \d+% higher at (\w+)", reason)
        row = next(row for row in pending.splitlines() if row.startswith(key + " "))
        assert all(f"{figure.strip()} " in row for figure, _corner in figures), (key, row)
