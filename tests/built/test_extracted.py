import re

import pytest

from conftest import ROOT
from evelm import build, ngspice, spice
from evelm.cells import schematic

EXTRACTED = ROOT / "build" / "extracted"
TWINS = ROOT / "doc" / "study" / "twins.rst"
MOS_LINE = re.compile(r"^[XxMm]\S*\s.*\bsg13_lv_[np]mos\b")


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no extracted netlist {path}; run make lib first")
    return path


def device_lines(path):
    return [line for line in path.read_text().splitlines() if MOS_LINE.match(line)]


@pytest.mark.parametrize("cell", build.drawn())
def test_device_totals_match_the_extraction(cell):
    total = len(spice.read(schematic(cell), cell).devices)
    assert len(device_lines(schematic(cell))) == total
    assert len(device_lines(extracted(cell))) == total


# a deck of its own for one ratio of the hybrid-over-static table

DRIVER_RAMP = 100e-12
EDGE_AT = 0.2e-9
HALF_PERIOD = 5e-9


def table_ratio(label, point, column):
    """One entry of the first table in the generated file, its columns cut by the table's rule line."""
    lines = TWINS.read_text().splitlines()
    rule = next(line for line in lines if line.startswith("="))
    spans = [match.span() for match in re.finditer(r"=+", rule)]

    def cells(line):
        return [line[start:end].strip() for start, end in spans]

    header = cells(lines[lines.index(rule) + 1])
    for line in lines[lines.index(rule) + 3:]:
        if line.startswith("="):
            break
        row = dict(zip(header, cells(line)))
        if row["cells"] == label and row["point"] == point:
            return float(row[column])
    raise AssertionError(f"no row {label} at {point} in {TWINS}")


def slowest_delay(tmp_path, cell, pins):
    """Slowest delay of cell over every edge of each input with the others high, each input from
    sg13g2_inv_1 and the output into four sg13g2_inv_1, at typ."""
    inverter = spice.kit_cell("sg13g2_inv_1")
    lines = [f"* {cell}: every input edge with the others high", ngspice.header("tt", 25).rstrip(),
             inverter.text().rstrip(), extracted(cell).read_text().rstrip(), "vdd vdd 0 1.2"]
    measures = []
    for position, pin in enumerate(pins):
        nets = {other: f"hold{position}" for other in pins}
        nets[pin] = f"in{position}"
        source = (f"0 1.2 {EDGE_AT:g} 1.2 {EDGE_AT + DRIVER_RAMP:g} 0 {EDGE_AT + HALF_PERIOD:g} 0 "
                  f"{EDGE_AT + HALF_PERIOD + DRIVER_RAMP:g} 1.2")
        lines += [f"vs{position} s{position} 0 pwl({source})", f"vl{position} l{position} 0 0",
                  f"xd{position} in{position} s{position} vdd 0 sg13g2_inv_1",
                  f"xh{position} hold{position} l{position} vdd 0 sg13g2_inv_1",
                  f"xc{position} out{position} {' '.join(nets[port] for port in ports(cell) if port in nets)} "
                  f"vdd 0 {cell}"]
        lines += [f"xl{position}_{load} o{position}_{load} out{position} vdd 0 sg13g2_inv_1" for load in range(4)]
        for edge in ("rise", "fall"):
            measures.append(f"meas tran d{position}{edge} trig v(in{position}) val=0.6 {edge}=1 "
                            f"targ v(out{position}) val=0.6 {edge}=1")
    lines += [".control", "set num_threads=1", f"tran 1p {2 * HALF_PERIOD + EDGE_AT:g}", *measures]
    lines += [f'echo "delay {name.split()[2]} = $&{name.split()[2]}"' for name in measures]
    lines += ["quit", ".endc", ".end"]
    directory = ngspice.workdir(tmp_path / cell)
    code, log = ngspice.batch(directory, "deck", "\n".join(lines) + "\n")
    assert code == 0, log[-2000:]
    delays = [float(value) for value in re.findall(r"^delay \S+ = (\S+)$", log, re.MULTILINE)]
    assert len(delays) == 2 * len(pins), log[-2000:]
    return max(delays)


def ports(cell):
    return [port for port in spice.read(schematic(cell), cell).ports if port not in ("VDD", "VSS")]


def test_p_delay_ratio_against_a_deck_of_its_own(tmp_path):
    hybrid = slowest_delay(tmp_path, "ev_p_x1", ["P", "Q"])
    static = slowest_delay(tmp_path, "ev_ps_x1", ["P", "Q"])
    table = table_ratio("P: ev_p_x1 / ev_ps_x1", "typ", "delay")
    print(f"deck {hybrid * 1e12:.1f} ps over {static * 1e12:.1f} ps = {hybrid / static:.3f}, table {table}")
    assert hybrid / static == pytest.approx(table, rel=0.05)
