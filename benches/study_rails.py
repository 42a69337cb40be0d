"""The rails bench on the study's schematics at tt, ss and ff, three supplies and three temperatures."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import rails

ROOT = Path(__file__).resolve().parents[1]
POINTS = [(process, vdd, temp) for process in ("tt", "ss", "ff")
          for temp in (-40, 25, 125) for vdd in (1.08, 1.2, 1.32)]
RAIL_LIMIT_MV = 10.0
SWING_LIMIT_MV = 50.0
FIGURE = re.compile(r"(\w+) = (-?\d+\.\d+)")

# the hardest cells at the ends of the range and the nominal point, for the bench's step
REFERENCE_CELLS = ("ev_fa_x1", "ev_p_x1", "ev_e_x2")
REFERENCE_POINTS = [("ss", 1.08, -40), ("ff", 1.32, 125), ("tt", 1.2, 25)]


def point_name(process, vdd, temp):
    volts = f"{vdd:.2f}".replace(".", "p")
    degrees = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{process}_{volts}V_{degrees}C"


def problems(values):
    found = [f"{name} {value:.3f} mV" for name, value in values.items()
             if name.endswith(("_low_mv", "_high_mv")) and value > RAIL_LIMIT_MV]
    if values["gate_swing_mv"] > SWING_LIMIT_MV:
        found.append(f"gate_swing_mv {values['gate_swing_mv']:.3f} mV")
    return found


def judge(saved):
    """What breaks a limit in one saved run; a failed, missing or garbled run is one problem."""
    saved = Path(saved)
    error = saved.with_suffix(".err")
    if error.exists():
        lines = error.read_text().strip().splitlines() or ["no message"]
        return [f"failed: {lines[-1]}"]
    try:
        lines = saved.read_text().splitlines()
    except OSError as reason:
        return [f"no output: {reason}"]
    values = {}
    for line in lines:
        match = FIGURE.fullmatch(line)
        if not match:
            return [f"garbled line {line!r}"]
        values[match.group(1)] = float(match.group(2))
    rails = [name for name in values if name.endswith(("_low_mv", "_high_mv"))]
    if not rails or "gate_swing_mv" not in values or "settle_na" not in values:
        return ["figures missing"]
    return problems(values)


def launch(cell, point, out, options=()):
    """One bench run; its output saved as POINT.txt, and its error as POINT.err if it failed."""
    process, vdd, temp = point
    name = point_name(*point)
    result = subprocess.run([sys.executable, "benches/rails.py", "--cell", cell, "--corner", process,
                             "--vdd", str(vdd), "--temp", str(temp), "--dir", str(out / cell / name),
                             *options], cwd=ROOT, capture_output=True, text=True)
    (out / cell).mkdir(parents=True, exist_ok=True)
    (out / cell / f"{name}.txt").write_text(result.stdout)
    error = out / cell / f"{name}.err"
    if result.returncode != 0:
        error.write_text(result.stderr or f"exit {result.returncode}\n")
    else:
        error.unlink(missing_ok=True)


def report(out, cells):
    """One line for each problem of each run."""
    lines = []
    for cell in cells:
        for point in POINTS:
            name = point_name(*point)
            lines += [f"{cell} {name}: {problem}" for problem in judge(out / cell / f"{name}.txt")]
    return lines


def reference(path, out, jobs):
    """Write the figures of REFERENCE_CELLS' schematics at REFERENCE_POINTS, every edge at the bench's
    REFERENCE_STEP, in full precision, one "cell point name value" line each."""
    runs = [(cell, point) for cell in REFERENCE_CELLS for point in REFERENCE_POINTS]

    def one(run):
        cell, (process, vdd, temp) = run
        schematic = ROOT / "evelm" / "cells" / f"{cell}.spice"
        return rails.rails(cell, schematic, schematic, vdd, out / cell / point_name(process, vdd, temp),
                           corner=process, temperature=temp, reference=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, runs))
    lines = [f"# .venv/bin/python benches/study_rails.py --reference {path}"]
    for (cell, point), figures in zip(runs, results):
        lines += [f"{cell} {point_name(*point)} {name} {value:.6g}" for name, value in figures.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rails bench of each cell at all study points")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--jobs", type=positive, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="build/study/rails")
    parser.add_argument("--check-every-edge", action="store_true",
                        help="run every edge at half the bench's step too, and fail where the step "
                             "falls short")
    parser.add_argument("--reference", metavar="FILE",
                        help="write the reference figures of the bench's step to FILE instead")
    args = parser.parse_args(argv)

    out = Path(args.out).resolve()
    if args.reference:
        reference(args.reference, out / "reference", args.jobs)
        return 0
    if not args.cells:
        parser.error("name at least one cell")
    runs = [(cell, point) for cell in args.cells for point in POINTS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        options = ["--check-every-edge"] if args.check_every_edge else []
        list(pool.map(lambda run: launch(*run, out, options), runs))
    found = report(out, args.cells)
    for line in found:
        print(line)
    print(f"rails: {len(runs)} runs of {len(args.cells)} cells, {len(found)} problems "
          f"(limits {RAIL_LIMIT_MV:g} mV from a rail, {SWING_LIMIT_MV:g} mV gate swing)")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
