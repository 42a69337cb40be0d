"""ngspice 45 in batch mode on the kit's models, one thread a run."""

import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from evelm import spice

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CORNER_PROCESS = {"typ": "tt", "slow": "ss", "fast": "ff"}
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
FAILURES = ("error", "timestep too small", "abort", "failed", "fatal")

# runs in flight, so that stop() can end them from another thread
RUNNING = set()
GUARD = threading.Lock()
STOPPED = threading.Event()


class SimulationError(Exception):
    pass


def version():
    """The version ngspice -v names, for example ngspice-45."""
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except FileNotFoundError:
        raise SimulationError("ngspice not found on PATH") from None
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"cannot run ngspice -v: {error}") from None
    found = re.search(r"ngspice-\d+", text)
    if not found:
        raise SimulationError("ngspice -v names no version (no ngspice-N in its output)")
    return found.group(0)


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
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(spice.kit_root()),
                       OMP_NUM_THREADS="1")
    with GUARD:
        if STOPPED.is_set():
            raise SimulationError("ngspice runs were stopped")
        (directory / f"{name}.sp").write_text(deck)
        try:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=directory, env=environment,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise SimulationError("ngspice not found on PATH") from None
        RUNNING.add(process)
    try:
        output, _ = process.communicate()
    except BaseException:
        process.kill()
        process.wait()
        raise
    finally:
        with GUARD:
            RUNNING.discard(process)
    (directory / f"{name}.log").write_text(output)
    return process.returncode, output


def stop():
    """End every run in flight; no run starts after this, for the rest of the process."""
    with GUARD:
        STOPPED.set()
        for process in RUNNING:
            process.kill()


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
