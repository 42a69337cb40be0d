from pathlib import Path

import pytest

from evelm import char
from evelm.cells import schematic

ROOT = Path(__file__).resolve().parents[1]
SECOND = 2.1e-9
STOP = 4.1e-9
RAMP = 0.2e-9

# made-up outputs of PS to X with G=1 at typ, in ns and V: X falls after PS rises and rises after it falls
CLEAN = [(0, 1.2), (0.5, 1.2), (0.8, 0), (2.5, 0), (2.8, 1.2)]
# dips through 80% and 50% that come back before each edge
DIPS = [(0, 1.2), (0.3, 1.2), (0.35, 0.5), (0.4, 1.2), (0.5, 1.2), (0.8, 0),
        (2.3, 0), (2.35, 0.7), (2.4, 0), (2.5, 0), (2.8, 1.2)]
# a full pulse to the other rail before the falling edge
PULSE = [(0, 1.2), (0.3, 1.2), (0.33, 0), (0.36, 1.2), (0.5, 1.2), (0.8, 0), (2.5, 0), (2.8, 1.2)]
# the falling edge stops short of 20%
SHORT = [(0, 1.2), (0.5, 1.2), (0.8, 0.3), (2.5, 0.3), (2.8, 1.2)]

# each edge of CLEAN: 50% 0.45 ns after the input's 50%, 20% to 80% in 0.18 ns
EDGES = [0.45e-9, 0.45e-9, 0.18e-9, 0.18e-9]


def item():
    cell = char.target("ev_e_x1", schematic("ev_e_x1"), ROOT / "views" / "lef" / "ev_e_x1.lef")
    arc = next(arc for arc in cell.arcs() if arc.pin == "PS" and dict(arc.side) == {"G": 1})
    return char.Item(1, "arc", cell, dict(arc.side), pin="PS", arc=arc, ramp=RAMP, second=SECOND, stop=STOP,
                     step=10e-12)


def run(tmp_path, output):
    """The measures of one arc on made-up waveforms: the input's ramps and output, with no cell between."""
    corner, point = char.corner("typ"), item()
    levels = " ".join(f"{time:.6g} {value:g}" for time, value in char.edges(point, corner.vdd))
    shape = " ".join(f"{time * 1e-9:.6g} {value:g}" for time, value in output)
    text = "\n".join([
        "* made-up edges",
        f"VVDD vdd 0 {corner.vdd:g}",
        "RVDD vdd 0 1k",
        f"VIN_PS in_ps 0 pwl({levels})",
        f"VOUT out 0 pwl({shape})",
        "CL out cl 1f",
        "VCL cl 0 0",
        ".control",
        "set num_threads=1",
        'echo "EVB 1"',
        f"tran {char.FIRST_STEP:g} {STOP:g} 0 {point.step:g}",
        *char.measures(point, corner),
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    values, aborted = char.parse(char.simulate(tmp_path, "edges", text), [point])
    assert not aborted
    return values[1]


def test_clean_edges_read_at_their_thresholds(tmp_path):
    assert run(tmp_path, CLEAN)[:4] == pytest.approx(EDGES, abs=1e-15)


@pytest.mark.parametrize("output", [DIPS, PULSE], ids=["dips", "pulse"])
def test_edge_is_read_after_a_dip_that_comes_back(tmp_path, output):
    assert run(tmp_path, output)[:4] == pytest.approx(EDGES, abs=1e-15)


def test_edge_that_stops_short_of_its_far_threshold_fails(tmp_path):
    with pytest.raises(char.CharError, match="X does not switch under this side state"):
        run(tmp_path, SHORT)
