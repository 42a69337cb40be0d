"""A tiny adder for the noise study's unit tests: a0 and b0 into a NAND and an inverter onto s7, on the
made-up cells of noise_cells/, at typ with a 0.5 ns period. Its pattern holds a0 high and toggles b0
twice, its sequence steps both operands up and down, and its run without the cells keeps the drivers.

Run as a script from the project's root, it captures each run's wrdata files beside itself."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELLS = HERE / "noise_cells"
PERIOD = 0.5e-9
DECAP = 1e-12
PAIRS = {"pattern": [(0x7F, 0), (0x7F, 1), (0x7F, 0)], "sequence": [(0, 0), (1, 1), (0, 0)]}
# run name: stimulus, without the cells
RUNS = {"pattern": ("pattern", False), "sequence": ("sequence", False), "without": ("sequence", True)}


def adder():
    from evelm.noise import Adder, Net

    nets = {"a_tiny[0]": 1.5e-15, "b_tiny[0]": 1.2e-15, "u_tiny.mid": 0.8e-15, "sum_tiny[7]": 1.0e-15}
    pins = {("u_tiny.u_nand", "A"): "a_tiny[0]", ("u_tiny.u_nand", "B"): "b_tiny[0]",
            ("u_tiny.u_nand", "X"): "u_tiny.mid", ("u_tiny.u_inv", "A"): "u_tiny.mid",
            ("u_tiny.u_inv", "X"): "sum_tiny[7]"}
    return Adder("tiny", {"u_tiny.u_nand": "tiny_nand2", "u_tiny.u_inv": "tiny_inv"}, pins,
                 {name: Net(name, value) for name, value in nets.items()}, {"a_tiny[0]": "a0", "b_tiny[0]": "b0"},
                 {"sum_tiny[7]": "s7"}, {pin: "O" if pin[1] == "X" else "I" for pin in pins})


def made(name):
    from evelm import noise

    stimulus, without = RUNS[name]
    return noise.deck(adder(), PAIRS[stimulus], "typ", "tt", 1.2, 25, PERIOD, CELLS, DECAP, without=without,
                      stimulus=stimulus)


def run(name):
    from evelm import noise

    stimulus, without = RUNS[name]
    return noise.Run("tiny", "typ", stimulus, without=without)


def capture(name, directory):
    from evelm import ngspice

    code, log = ngspice.batch(ngspice.workdir(directory), "deck", made(name).text)
    if code != 0 or "EVN done" not in log:
        raise SystemExit(f"{name}: ngspice failed (exit {code})")
    return {path.name: path.read_text() for path in Path(directory).glob("*.txt")}


def main():
    import tempfile

    header = "* captured by tests/cases/noise_tiny.py from ngspice 45; do not edit\n"
    for name in RUNS:
        with tempfile.TemporaryDirectory() as directory:
            for file, text in capture(name, directory).items():
                (HERE / f"noise_tiny_{name}_{file}").write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
