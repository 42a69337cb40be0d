from itertools import product

from conftest import ROOT
from evelm import ngspice, spice

SCHEMATIC = ROOT / "evelm" / "cells" / "ev_fa_x1.spice"
VDD = 1.2


def levels(tmp_path, netlist):
    """(S, CO) in volts for every input state, from operating points at typ."""
    cell = spice.read(netlist, "ev_fa_x1")
    lines = ["* ev_fa_x1 over its eight input states", ngspice.header("tt", 25).rstrip(), cell.text().rstrip(),
             f"vdd vdd 0 {VDD}", "va a 0 0", "vb b 0 0", "vc ci 0 0", "x1 s co a b ci vdd 0 ev_fa_x1",
             ".control", "set num_threads=1"]
    for a, b, carry in product((0, 1), repeat=3):
        lines += [f"alter va dc = {VDD * a}", f"alter vb dc = {VDD * b}", f"alter vc dc = {VDD * carry}", "op",
                  f'echo "state {a}{b}{carry} $&v(s) $&v(co)"']
    lines += ["quit", ".endc", ".end"]
    code, log = ngspice.batch(ngspice.workdir(tmp_path), "states", "\n".join(lines) + "\n")
    assert code == 0, log[-2000:]
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["state"]:
            found[tuple(int(bit) for bit in words[1])] = (float(words[2]), float(words[3]))
    assert len(found) == 8, log[-2000:]
    return found


def test_every_state_adds(tmp_path):
    found = levels(tmp_path, SCHEMATIC)
    assert wrong(found) == []


def wrong(found):
    return [state for state, (total, carry_out) in found.items()
            if abs(total - VDD * (sum(state) & 1)) > 0.01 * VDD or abs(carry_out - VDD * (sum(state) >> 1)) > 0.01 * VDD]


def test_a_wrong_adder_fails(tmp_path):
    # the sum's all-three stack with CI's gate on VDD pulls sb down whenever A and B are high
    broken = tmp_path / "broken.spice"
    broken.write_text(SCHEMATIC.read_text().replace("MN12 n5 CI VSS VSS", "MN12 n5 VDD VSS VSS"))
    assert wrong(levels(tmp_path / "run", broken)) == [(1, 1, 0)]
