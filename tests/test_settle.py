"""The settle current of ev_g_x1 5 ns after an edge is the pMOS stack's inner node j creeping toward its
level through a device that is on. The stack's order decides only which input's edge leaves j behind."""

import pytest

from conftest import ROOT
from evelm import ngspice, spice

DRAWN = ROOT / "evelm" / "cells" / "ev_g_x1.spice"
KIT_ORDER = ROOT / "tests" / "cases" / "ev_g_x1_kit_order.spice"
VDD = 1.2
EDGE_AT = 0.2e-9
RAMP = 100e-12
CROSSING = EDGE_AT + RAMP / 2
# the comparison bench's settle window, and one four times as late
WINDOWS = {"settle": (5e-9, 6e-9), "late": (20e-9, 24e-9)}
LOAD_FF = 10
# the rising pin and a side state in which it switches X
EDGES = {"g": ("G", {"P": 0, "H": 1}), "h": ("H", {"G": 0, "P": 1})}


def run(directory):
    """{(order, edge): figures} at typ: the cell's mean supply current in nA over each window, j at the start
    of the settle window in volts, and as dc the current of a copy held at the final input levels."""
    cells = {"drawn": spice.read(DRAWN, "ev_g_x1"), "kit": spice.read(KIT_ORDER, "ev_g_x1_kit_order")}
    lines = ["* ev_g_x1 in two stack orders, one rising input each", ngspice.header("tt", 25).rstrip(),
             ".option method=gear", *(cell.text().rstrip() for cell in cells.values()),
             f"vhi hi 0 {VDD}", f"vedge edge 0 pwl(0 0 {EDGE_AT} 0 {EDGE_AT + RAMP} {VDD})"]
    settle_from, settle_to = CROSSING + WINDOWS["settle"][0], CROSSING + WINDOWS["settle"][1]
    measures = {}
    for order, cell in cells.items():
        for edge, (pin, state) in EDGES.items():
            tag = f"{order}_{edge}"
            for copy, source in ((tag, "edge"), (f"{tag}_held", "hi")):
                nets = {"X": f"x_{copy}", "VDD": f"vdd_{copy}", "VSS": "0", pin: source,
                        **{other: "hi" if level else "0" for other, level in state.items()}}
                lines += [f"v{copy} vdd_{copy} 0 {VDD}",
                          f"x{copy} {' '.join(nets[port] for port in cell.ports)} {cell.name}",
                          f"c{copy} x_{copy} 0 {LOAD_FF}f"]
            for window, (start, stop) in WINDOWS.items():
                measures[f"{tag}_{window}"] = f"avg i(v{tag}) from={CROSSING + start:g} to={CROSSING + stop:g}"
            measures[f"{tag}_j"] = f"find v(x{tag}.j) at={settle_from:g}"
            measures[f"{tag}_dc"] = f"avg i(v{tag}_held) from={settle_from:g} to={settle_to:g}"
    stop = CROSSING + WINDOWS["late"][1] + 1e-9
    control = [f"tran 5p {stop:g} 0 10p", *(f"meas tran {name} {what}" for name, what in measures.items()),
               *(f'echo "SETTLE {name} $&{name}"' for name in measures)]
    deck = "\n".join(lines) + "\n" + ngspice.control(control)
    found = {}
    for (name,), value in ngspice.run(ngspice.workdir(directory), "settle", deck, "SETTLE"):
        order, edge, figure = name.split("_")
        # ngspice gives a source's current into its plus node
        found.setdefault((order, edge), {})[figure] = value if figure == "j" else -1e9 * value
    assert sum(len(values) for values in found.values()) == len(measures), found
    return found


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return run(tmp_path_factory.mktemp("settle"))


def test_the_tail_follows_the_input_at_the_rail_end(figures):
    # measured 45 and 54 times (2026-12-23)
    assert figures[("drawn", "g")]["settle"] > 20 * figures[("drawn", "h")]["settle"]
    assert figures[("kit", "h")]["settle"] > 20 * figures[("kit", "g")]["settle"]


def test_either_order_has_the_same_worst_tail(figures):
    worst = {order: max(figures[(order, edge)]["settle"] for edge in EDGES) for order in ("drawn", "kit")}
    assert 0.8 < worst["drawn"] / worst["kit"] < 1.25


@pytest.mark.parametrize("copy", [("drawn", "g"), ("kit", "h")])
def test_the_tail_is_j_creeping_and_not_leakage(figures, copy):
    found = figures[copy]
    # j stops near the pMOS threshold, and its subthreshold creep makes the current fall about as 1/t,
    # which puts a quarter of the settle window's excess in a window four times as late
    assert 0.25 < found["j"] < 0.5
    assert found["settle"] > 20 * found["dc"]
    assert 0.15 < (found["late"] - found["dc"]) / (found["settle"] - found["dc"]) < 0.4
