"""The transistor-level delays of make fanout's bench as it ran before its savings, for tests/test_fanout.py
to hold the bench to: every copy its own instance with four sg13g2_inv_1 loads of its own, a half period of
3 ns and the run to 6.2 ns. ev_e_x2 G at typ and ev_e_x2 PS at slow hold the readings nearest a bound in
make fanout; sg13g2_xor2_1 A at typ is the reference those readings are held against. On the schematic of
ev_e_x2 and the kit's netlists, with the slowest copy of each case, count and edge.

    .venv/bin/python tests/cases/fanout_copies.py > tests/cases/fanout_copies.tsv
"""

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from evelm import fanout, ngspice, spice  # noqa: E402
from evelm.cells import schematic  # noqa: E402

COMMAND = ".venv/bin/python tests/cases/fanout_copies.py > tests/cases/fanout_copies.tsv"
RUNS = (("ev_e_x2", "G", "typ", (1, 2, 3, 4, 8)), ("ev_e_x2", "PS", "slow", (1, 2, 3, 4, 8)),
        ("sg13g2_xor2_1", "A", "typ", fanout.REFERENCE_COUNTS))
HALF_PERIOD = 3e-9


def netlists(folder):
    """The cells as subcircuit calls, which ngspice's multiplier needs, as make fanout's extracted netlists are."""
    (folder / f"{fanout.DRIVER}.spice").write_text(spice.kit_cell(fanout.DRIVER).text())
    (folder / "sg13g2_xor2_1.spice").write_text(spice.kit_cell("sg13g2_xor2_1").text())
    (folder / "ev_e_x2.spice").write_text(spice.read(schematic("ev_e_x2"), "ev_e_x2").text())


def deck(cases, counts, paths, header, vdd, ramp):
    """fanout.spice_deck as it was: each copy and each of its loads an instance of its own."""
    rise, fall = fanout.EDGE_AT, fanout.EDGE_AT + HALF_PERIOD
    lines = ["* every copy on its own", f".include {header}", *(f".include {path}" for path in paths.values()), "",
             f"vdd vdd 0 {vdd}", f"vin in 0 pwl(0 0 {rise:g} 0 {rise + ramp:g} {vdd} {fall:g} {vdd} {fall + ramp:g} 0)"]
    subckts = {name: spice.read(path, name) for name, path in paths.items()}
    measures = []
    for index, case in enumerate(cases):
        for count in counts:
            group = fanout.tag(index, count)
            lines.append(fanout.instance(f"xd_{group}", subckts[fanout.DRIVER], {"a": "in", "y": f"{group}_drive"}))
            for copy in range(count):
                nets = {case.pin.lower(): f"{group}_drive"}
                nets.update({pin.lower(): ("vdd" if level else "0") for pin, level in case.state.items()})
                nets.update({output.lower(): f"{group}_c{copy}_{output.lower()}" for output in case.outputs})
                lines.append(fanout.instance(f"xc_{group}_{copy}", subckts[case.cell], nets))
                for output in case.outputs:
                    net = f"{group}_c{copy}_{output.lower()}"
                    lines += [fanout.instance(f"xl_{group}_{copy}_{output.lower()}_{load}", subckts[fanout.LOAD],
                                              {"a": net, "y": f"{net}_l{load}"}) for load in range(fanout.LOADS)]
                for rising in (True, False):
                    for output, up in case.switched(rising):
                        name = fanout.copy_name(group, copy, output, rising)
                        start = rise if rising else fall
                        measures += [f"meas tran {name} trig v(in) val={vdd / 2:g} {'rise' if rising else 'fall'}=1 "
                                     f"td={start - 1e-12:g} targ v({group}_c{copy}_{output.lower()}) val={vdd / 2:g} "
                                     f"{'rise' if up else 'fall'}=1 td={start - 1e-12:g}",
                                     f'echo "{fanout.MARKER} {name} $&{name}"']
    control = [f"tran {fanout.STEP:g} {fall + HALF_PERIOD:g} 0 {fanout.STEP:g}", *measures]
    return "\n".join(lines) + "\n\n" + ngspice.control(control)


def main():
    folder = Path(tempfile.mkdtemp(prefix="fanout_copies_"))
    (folder / "netlists").mkdir()
    netlists(folder / "netlists")
    print(f"# {COMMAND}")
    for cell, pin, corner, counts in RUNS:
        where = fanout.setting(corner)
        cases = fanout.cases_of(cell, pin, folder / "netlists")
        paths = fanout.netlists(cell, folder / "netlists")
        directory = ngspice.workdir(folder / f"{cell}_{pin}_{corner}")
        header = ngspice.header_file(directory, None, where.process, where.temp)
        delays = fanout.simulate(directory, deck(cases, counts, paths, header, where.vdd, where.ramp))
        for index, case in enumerate(cases):
            for count in counts:
                for rising in (True, False):
                    slowest = max(delays[fanout.copy_name(fanout.tag(index, count), copy, output, rising)]
                                  for copy in range(count) for output, _ in case.switched(rising))
                    print(f"{cell}\t{pin}\t{corner}\t{index}\t{count}\t{'rise' if rising else 'fall'}\t{slowest!r}")


if __name__ == "__main__":
    main()
