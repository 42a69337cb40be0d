"""Rail distance, gate swing and settle current of one cell."""

import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

OUTPUT_PORTS = {"X", "Y", "S", "CO"}
RAIL_PORTS = {"VDD", "VSS"}
CORNER_LIBS = {"typ": "mos_tt", "tt": "mos_tt", "slow": "mos_ss", "ss": "mos_ss",
               "fast": "mos_ff", "ff": "mos_ff"}
CORNER_TEMPS = {"mos_tt": 25.0, "mos_ss": 125.0, "mos_ff": -40.0}
DRIVER_NAME = "rails_driver_inv"
EDGE_AT = 1e-9
PROBE_DELAY = 5e-9
SETTLE_WINDOW = 1e-9
FAILURE_PATTERNS = ("error", "timestep too small", "abort", "failed", "fatal")


class BenchError(Exception):
    pass


def fail(message):
    print(f"{Path(sys.argv[0]).name}: {message}", file=sys.stderr)
    sys.exit(1)


# spice text

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subckt_block(text, name):
    block = None
    for line in logical_lines(text):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if block is None:
            if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name.lower():
                block = [line]
        else:
            block.append(line)
            if keyword == ".ends":
                return block
    if block is not None:
        raise BenchError(f"subckt {name} has no .ends")
    return None


def subckt_ports(block):
    return [token for token in block[0].split()[2:] if "=" not in token]


def device_lines(block):
    devices = []
    for line in block[1:-1]:
        tokens = line.split()
        if not tokens or tokens[0][0].lower() not in "mx":
            continue
        nodes = [token for token in tokens[1:] if "=" not in token]
        model = nodes[-1] if nodes else ""
        if tokens[0][0].lower() == "x" and "mos" not in model.lower():
            continue
        devices.append((tokens[0], nodes[:-1], model))
    return devices


def gate_nets(block):
    nets = []
    for _, nodes, _ in device_lines(block):
        if len(nodes) < 2:
            continue
        gate = nodes[1]
        if gate.upper() not in RAIL_PORTS and gate.lower() not in [net.lower() for net in nets]:
            nets.append(gate)
    return nets


def simulator_text(text):
    # The kit's MOS models are subcircuits, so M lines from a schematic must become X lines.
    # A trailing .end would also end the deck that includes this file.
    lines = []
    for line in logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".end":
            continue
        if tokens and tokens[0][0].lower() == "m":
            models = [token for token in tokens[1:] if "=" not in token]
            if models and models[-1].lower().startswith("sg13_"):
                line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def kit_cell(pdk_root, name, rename=None):
    kit = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    block = subckt_block(kit.read_text(), name)
    if block is None:
        raise BenchError(f"{name} not found in {kit}")
    if rename:
        block[0] = re.sub(rf"\b{name}\b", rename, block[0], count=1)
    return "\n".join(block) + "\n"


# environment and runs

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise BenchError("PDK_ROOT does not point at a kit holding ihp-sg13g2")
    return root


def corner_header(root, corner, temperature=None):
    library = CORNER_LIBS.get(corner.lower())
    if library is None:
        raise BenchError(f"unknown corner {corner}")
    if temperature is None:
        temperature = CORNER_TEMPS[library]
    models = Path(root) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    return f".lib {models} {library}\n.temp {float(temperature):g}\n"


def prepare_dir(directory, root):
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", directory / ".spiceinit")
    return directory


def run_ngspice(directory, deck_name, marker):
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=directory, env=environment,
                                capture_output=True, text=True, timeout=900)
    except FileNotFoundError:
        raise BenchError("ngspice not found on PATH")
    except subprocess.TimeoutExpired:
        raise BenchError("ngspice timed out")
    log = result.stdout + result.stderr
    (Path(directory) / (Path(deck_name).stem + ".log")).write_text(log)

    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith(marker.lower()):
            continue
        if any(pattern in lowered for pattern in FAILURE_PATTERNS):
            raise BenchError(f"ngspice: {line.strip()}")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}")

    records = []
    for line in result.stdout.splitlines():
        if not line.startswith(marker + " "):
            continue
        fields = line.split()
        try:
            value = float(fields[-1])
        except (ValueError, IndexError):
            raise BenchError(f"unparsed ngspice line: {line.strip()}")
        records.append((fields[1:-1], value))
    return records


# rails deck

def top_net(port):
    return {"VDD": "vdd", "VSS": "0"}.get(port.upper(), port.lower())


def build_deck(cell, ports, inputs, outputs, probes, header, netlist, vdd):
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    lines = [f"* rails bench {cell}", f".include {header}", f".include {netlist}",
             f".include {netlist.parent / (DRIVER_NAME + '.spice')}", "",
             f"vdd vdd 0 {vdd}", f"vdrive vdrive 0 {vdd}",
             f"vunit unit 0 pulse(0 1 {EDGE_AT} 50p 50p 1 2)",
             f"xdut {' '.join(top_net(port) for port in ports)} {cell}"]

    # input drivers
    # Each driver input is a DC base plus a gain times the unit step, so every vector and
    # edge is set with scalar alters and one deck serves all runs.
    for index, port in enumerate(inputs):
        lines += [f"vbase{index} base{index} 0 dc 0",
                  f"estep{index} drive{index} base{index} unit 0 0",
                  f"xdrive{index} {port.lower()} drive{index} vdrive 0 {DRIVER_NAME}"]

    # output loads
    for index, port in enumerate(outputs):
        lines.append(f"xload{index} load{index} {port.lower()} vdrive 0 {DRIVER_NAME}")

    stop = EDGE_AT + PROBE_DELAY + SETTLE_WINDOW
    control = [".control", "set num_threads=1"]

    def set_vector(vector):
        for index, bit in enumerate(vector):
            control.append(f"alter vbase{index} dc = {vdd * (1 - bit):g}")

    # static vectors
    for vector_index, vector in enumerate(vectors):
        set_vector(vector)
        control.append("op")
        for port in outputs:
            control.append(f'echo "RAILS dc {vector_index} {port} $&v({port.lower()})"')

    # single input edges
    edge = 0
    for vector in vectors:
        for index, bit in enumerate(vector):
            set_vector(vector)
            control.append(f"alter estep{index} gain = {vdd * (2 * bit - 1):g}")
            control.append(f"tran 10p {stop:g} 0 20p")
            for probe_index, probe in enumerate(probes):
                control.append(f"meas tran probe{probe_index} find v({probe}) at={EDGE_AT + PROBE_DELAY:g}")
                control.append(f'echo "RAILS edge {edge} {probe} $&probe{probe_index}"')
            control.append(f"meas tran supply avg i(vdd) from={EDGE_AT + PROBE_DELAY:g} to={stop:g}")
            control.append(f'echo "RAILS current {edge} $&supply"')
            control.append(f"alter estep{index} gain = 0")
            edge += 1

    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n", vectors, edge


def rails(cell, netlist_path, schematic_path, vdd, corner, directory, header_path=None,
          temperature=None):
    root = pdk_root()
    netlist_path, schematic_path = Path(netlist_path), Path(schematic_path)
    if not netlist_path.is_file():
        raise BenchError(f"netlist not found: {netlist_path}")
    if not schematic_path.is_file():
        raise BenchError(f"schematic not found: {schematic_path}")

    schematic = subckt_block(schematic_path.read_text(), cell)
    if schematic is None:
        raise BenchError(f"cell {cell} not found in schematic {schematic_path}")
    netlist_text = netlist_path.read_text()
    extracted = subckt_block(netlist_text, cell)
    if extracted is None:
        raise BenchError(f"cell {cell} not found in netlist {netlist_path}")

    ports = subckt_ports(schematic)
    if len(subckt_ports(extracted)) != len(ports):
        raise BenchError(f"netlist ports of {cell} do not match the schematic")
    port_names = {port.lower() for port in ports}
    outputs = [port for port in ports if port.upper() in OUTPUT_PORTS]
    inputs = [port for port in ports if port.upper() not in OUTPUT_PORTS | RAIL_PORTS]
    if not outputs or not inputs:
        raise BenchError(f"cell {cell} needs at least one input and one output")
    probes = [net.lower() if net.lower() in port_names else f"xdut.{net.lower()}"
              for net in gate_nets(schematic)]

    # work folder
    directory = prepare_dir(directory, root)
    if header_path:
        header = Path(header_path).resolve()
        if not header.is_file():
            raise BenchError(f"header not found: {header}")
    else:
        header = directory / "header.spice"
        header.write_text(corner_header(root, corner, temperature))
    (directory / "dut.spice").write_text(simulator_text(netlist_text))
    (directory / f"{DRIVER_NAME}.spice").write_text(kit_cell(root, "sg13g2_inv_1", DRIVER_NAME))
    deck, vectors, edges = build_deck(cell, ports, inputs, outputs, probes, header,
                                      directory / "dut.spice", vdd)
    (directory / "rails.sp").write_text(deck)

    records = run_ngspice(directory, "rails.sp", "RAILS")

    # static rail distances
    figures = {}
    static = [(fields, value) for fields, value in records if fields[0] == "dc"]
    if len(static) != len(vectors) * len(outputs):
        raise BenchError("missing DC results")
    for port in outputs:
        levels = [value for fields, value in static if fields[2] == port]
        low = [abs(level) for level in levels if level < vdd / 2]
        high = [abs(vdd - level) for level in levels if level >= vdd / 2]
        figures[f"{port}_low_mv"] = 1e3 * max(low, default=0.0)
        figures[f"{port}_high_mv"] = 1e3 * max(high, default=0.0)

    # edges
    swings = [min(abs(value), abs(vdd - value)) for fields, value in records if fields[0] == "edge"]
    currents = [abs(value) for fields, value in records if fields[0] == "current"]
    if len(swings) != edges * len(probes) or len(currents) != edges:
        raise BenchError("missing transient measurements")
    figures["gate_swing_mv"] = 1e3 * max(swings, default=0.0)
    figures["settle_na"] = 1e9 * max(currents)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rails signoff bench")
    parser.add_argument("--cell")
    parser.add_argument("--netlist")
    parser.add_argument("--schematic")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--dir")
    args = parser.parse_args(argv)

    environment = os.environ
    cell = args.cell
    netlist = args.netlist or environment.get("SIGNOFF_NETLIST")
    schematic = args.schematic
    corner = args.corner or environment.get("SIGNOFF_CORNER", "typ")
    temperature = args.temp if args.temp is not None else environment.get("SIGNOFF_TEMP")
    header = environment.get("SIGNOFF_HEADER")

    try:
        vdd = args.vdd if args.vdd is not None else float(environment.get("SIGNOFF_VDD", 1.2))
        directory = args.dir or environment.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rails_")
        if not cell:
            raise BenchError("no cell given (--cell)")
        if not netlist:
            raise BenchError("no netlist given (--netlist or SIGNOFF_NETLIST)")
        if not schematic:
            raise BenchError("no schematic given (--schematic)")
        figures = rails(cell, netlist, schematic, vdd, corner, directory, header, temperature)
    except (BenchError, OSError, ValueError) as error:
        fail(str(error))

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
