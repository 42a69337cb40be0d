import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "flip_margin.py"
SCHEMATIC = ROOT / "evelm" / "cells" / "ev_p_x1.spice"
MARGIN_LIMIT_MV = 100.0



def run_bench(schematic, directory):
    result = subprocess.run([sys.executable, str(BENCH), "--cell", "ev_p_x1",
                             "--schematic", str(schematic), "--dir", str(directory)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[\d.]+)", line)
        assert match, f"unexpected line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def test_ev_p_x1_margin(tmp_path):
    values = run_bench(SCHEMATIC, tmp_path)
    print("ev_p_x1", values)
    for driver in ("sg13g2_inv_1", "sg13g2_nand4_1", "sg13g2_nor4_1"):
        assert f"margin_mv_{driver}" in values
    assert values["flip_margin_mv"] >= MARGIN_LIMIT_MV


def test_strong_keeper_fails_margin(tmp_path):
    text = SCHEMATIC.read_text()
    keeper = next(line for line in text.splitlines() if line.startswith("MPK "))
    strong = tmp_path / "ev_p_x1_strong_keeper.spice"
    strong.write_text(text.replace(keeper, re.sub(r"\bw=\S+", "w=2u", keeper)))
    values = run_bench(strong, tmp_path / "run")
    print("strong keeper", values)
    assert values["flip_margin_mv"] < MARGIN_LIMIT_MV
