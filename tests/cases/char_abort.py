"""sg13g2_nand2_1 at typ, its two arcs at one grid point with a 2 ps step and the second edge at 1 ns.
ngspice 45 aborts at the stop time ("Timestep too small"): at 21 ns the A arc aborts and its retry at
21.002 ns runs, and at 6.5 ns the A arc aborts at both tries.

Run as a script from the project's root, it captures the sessions' logs beside itself."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SECOND = 1e-9
STEP = 2e-12
CASES = {"char_abort": 21e-9, "char_abort_twice": 6.5e-9}


def items(stop):
    from evelm import char, spice

    cell = char.target("sg13g2_nand2_1", spice.kit_root() / spice.KIT_CELLS)
    corner = char.corner("typ")
    found = [item for item in char.plan([cell], corner, [(0, 3)], STEP) if item.kind == "arc"]
    for item in found:
        item.second, item.stop, item.step = SECOND, stop, STEP
    return cell, corner, found


def capture(stop):
    import tempfile

    from evelm import char

    cell, corner, found = items(stop)
    logs = []

    def runner(directory, name, text):
        logs.append(char.simulate(directory, name, text))
        return logs[-1]

    with tempfile.TemporaryDirectory() as directory:
        try:
            char.run_session(char.Session(Path(directory), cell, found), corner, print, runner)
        except char.CharError as error:
            print(error)
    return logs


def main():
    header = "* captured by tests/cases/char_abort.py from ngspice 45; do not edit\n"
    for name, stop in CASES.items():
        logs = capture(stop)
        if len(logs) != 2:
            print(f"{name}: ngspice no longer aborts at {stop * 1e9:g} ns", file=sys.stderr)
            return 1
        (HERE / f"{name}.log").write_text(header + logs[0])
        (HERE / f"{name}_retry.log").write_text(header + logs[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
