"""ngspice 45 in batch mode on the kit's models, one thread a run."""

import os
import shutil
import subprocess
from pathlib import Path

from evelm import spice

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CORNER_PROCESS = {"typ": "tt", "slow": "ss", "fast": "ff"}
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
FAILURES = ("error", "timestep too small", "abort", "failed", "fatal")


class SimulationError(Exception):
    pass


def process_name(corner):
    process = CORNER_PROCESS.get(corner.lower(), corner.lower())
    if process not in PROCESSES:
        raise SimulationError(f"unknown corner or process {corner}")
    return process


def header(corner, temperature):
    models = spice.kit_root() / MODELS
    return f".lib {models} mos_{process_name(corner)}\n.temp {float(temperature):g}\n"


def header_file(directory, given, corner, temperature):
    """The model header signoff gives (its path), else one written for corner and temperature."""
    if given:
        path = Path(given).resolve()
        if not path.is_file():
            raise SimulationError(f"header not found: {path}")
        return path
    path = Path(directory) / "header.spice"
    path.write_text(header(corner, temperature))
    return path


def workdir(path):
    directory = Path(path).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    shutil.copy(spice.kit_root() / SPICEINIT, directory / ".spiceinit")
    return directory


def batch(directory, name, deck):
    """Write deck into directory and run it; (exit code, output with stderr merged in order), the output
    also left beside the deck."""
    directory = Path(directory)
    (directory / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(spice.kit_root()),
                       OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice not found on PATH") from None
    (directory / f"{name}.log").write_text(result.stdout)
    return result.returncode, result.stdout


def run(directory, name, deck, marker):
    """Run deck in directory; return (fields, value) for every line that starts with marker."""
    code, log = batch(directory, name, deck)
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith(marker.lower() + " "):
            continue
        if any(word in lowered for word in FAILURES):
            raise SimulationError(f"ngspice ({Path(directory) / name}.log): {line.strip()}")
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} ({Path(directory) / name}.log)")

    records = []
    for line in log.splitlines():
        if not line.startswith(marker + " "):
            continue
        fields = line.split()
        try:
            value = float(fields[-1])
        except ValueError:
            raise SimulationError(f"unparsed ngspice line: {line.strip()}") from None
        records.append((tuple(fields[1:-1]), value))
    if not records:
        raise SimulationError(f"ngspice printed no {marker} result ({Path(directory) / name}.log)")
    return records


def control(lines):
    return "\n".join([".control", "set num_threads=1", *lines, "quit", ".endc", ".end"]) + "\n"
