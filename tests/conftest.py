import fnmatch
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

PENDING = ROOT / "signoff" / "pending"
MISS_PREFIX = "miss:"
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def point_name(process, vdd, temp):
    volts = f"{vdd:.2f}".replace(".", "p")
    degrees = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{process}_{volts}V_{degrees}C"


def jobs():
    """Parallel runs: $JOBS when set, else the core count."""
    text = os.environ.get("JOBS")
    if text is None:
        return os.cpu_count() or 2
    if not text.isdecimal() or int(text) < 1:
        raise pytest.UsageError(f"JOBS must be a positive whole number of parallel runs, not {text!r}")
    return int(text)


def pytest_configure(config):
    jobs()


def run_all(commands):
    """Run the commands, jobs() at a time; one ngspice thread each."""
    def one(command):
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        return list(pool.map(one, commands))


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[\d.]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    assert values, f"no figures in {result.stdout!r}"
    return values


def kit_models(folder):
    """The kit's cell models for Icarus, in folder: a copy without their ifnone paths, which Icarus 13
    refuses ('sorry: ifnone with an edge-sensitive path is not supported'), every one with a zero delay."""
    from evelm import spice

    kit = spice.kit_root() / KIT_VERILOG
    stripped, count = re.subn(r"\bifnone\s*\([^;]*;", "", (kit / "sg13g2_stdcell.v").read_text())
    if not count:
        raise RuntimeError("the kit's models have no ifnone path any more; drop this copy")
    path = Path(folder) / "sg13g2_stdcell.v"
    path.write_text(stripped)
    return [path, kit / "sg13g2_udp.v"]


def listed_misses():
    rows = {}
    for line in PENDING.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(MISS_PREFIX):
            rows[words[0][len(MISS_PREFIX):]] = words[1] if len(words) > 1 else ""
    return rows


def judge(key, met, detail):
    """A miss passes only where signoff/pending lists it, and a listed key must not be met."""
    rows = [pattern for pattern in listed_misses() if fnmatch.fnmatchcase(key, pattern)]
    if met:
        assert not rows, f"{key} is met ({detail}) but listed as a miss by {rows}; drop or narrow the row"
        return
    assert rows, f"{key} missed: {detail}"
    pytest.xfail(f"listed miss {key}: {detail}")


def stale_rows(family, keys):
    """Rows of one family of listed misses that match none of its keys."""
    return [pattern for pattern in listed_misses() if pattern.startswith(family)
            and not any(fnmatch.fnmatchcase(key, pattern) for key in keys)]


def fixture_lines(path, command):
    """The lines of a fixture after its first, which must name the command that generated it."""
    lines = path.read_text().splitlines()
    if not lines or lines[0] != f"# {command}":
        raise ValueError(f"{path} does not open with its generating command")
    return lines[1:]
