"""Pieces the cell benches share: the kit's drivers, input vectors and net names."""

import itertools
from pathlib import Path

from evelm import ngspice, spice

OUTPUT_PORTS = {"X", "Y", "S", "CO"}
LOAD = "sg13g2_inv_1"

# Each driver inverts its active pin, with every other pin at its non-controlling level.
# The active pin sits at the rail end of the four-device stack, so an edge must charge or
# discharge every inner node of the stack through it.
DRIVERS = {
    "sg13g2_inv_1": ("A", {}),
    "sg13g2_nand4_1": ("D", {"A": "high", "B": "high", "C": "high"}),
    "sg13g2_nor4_1": ("A", {"B": "low", "C": "low", "D": "low"}),
}

# Pass inputs one driver may carry: the library's pass-pin fan-out limits.
PASS_FANOUT = {"sg13g2_inv_1": 4, "sg13g2_nand4_1": 2, "sg13g2_nor4_1": 2}

def short(driver):
    return driver.removeprefix("sg13g2_").removesuffix("_1")


def kit_ports(name):
    return spice.kit_cell(name).ports


def library():
    """Simulator text of the kit cells that drive and load a cell on the benches."""
    return "".join(spice.kit_cell(name).text() for name in DRIVERS)


def driver(kind, instance, output, source, supply):
    active, others = DRIVERS[kind]
    nets = []
    for port in kit_ports(kind):
        if port == active:
            nets.append(source)
        elif port in others:
            nets.append(supply if others[port] == "high" else "0")
        else:
            nets.append({"Y": output, "VDD": supply, "VSS": "0"}[port])
    return f"{instance} {' '.join(nets)} {kind}"


def load(instance, net, supply):
    nets = {"A": net, "Y": f"{instance}_y", "VDD": supply, "VSS": "0"}
    return f"{instance} {' '.join(nets[port] for port in kit_ports(LOAD))} {LOAD}"


def instance(name, subckt, nets, cell, extra=()):
    """An instance line, with nets mapped from port names (lower case); rails by default."""
    mapped = []
    for port in subckt.nets:
        if port in nets:
            mapped.append(nets[port])
        elif port in spice.RAILS:
            mapped.append({"vdd": "vdd", "vss": "0"}[port])
        else:
            raise KeyError(f"no net for port {port}")
    return f"{name} {' '.join(mapped + list(extra))} {cell}"


def vectors(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def vector_name(vector):
    return " ".join(f"{port}={bit}" for port, bit in vector.items())


def ports_of(subckt):
    outputs = [port for port in subckt.ports if port.upper() in OUTPUT_PORTS]
    inputs = subckt.inputs(OUTPUT_PORTS)
    if not outputs or not inputs:
        raise spice.SpiceError(f"{subckt.name} needs at least one input and one output")
    return inputs, outputs


def run(directory, name, deck, marker):
    """ngspice.run() of deck, with every echo of a marker record written to NAME.records instead of the
    log; the records as ngspice.run() gives them.

    ngspice writes its notes on gmin stepping to stderr unbuffered and its echo output to stdout in
    blocks, so a note can land inside a record of the merged log. A redirected echo opens and closes
    its file each time, which keeps every record whole."""
    directory = Path(directory)
    path = directory / f"{name}.records"
    path.unlink(missing_ok=True)
    lead = f'echo "{marker} '
    lines = [f"{line} >> {path.name}" if line.startswith(lead) else line for line in deck.splitlines()]
    lines.insert(lines.index("quit"), f'echo "{marker} written 1"')
    ngspice.run(directory, name, "\n".join(lines) + "\n", marker)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ngspice.SimulationError(f"ngspice wrote no {marker} records ({path})") from None
    records = []
    for line in text.splitlines():
        fields = line.split()
        try:
            if fields[0] != marker:
                raise ValueError
            records.append((tuple(fields[1:-1]), float(fields[-1])))
        except (IndexError, ValueError):
            raise ngspice.SimulationError(f"unparsed record in {path}: {line.strip()}") from None
    if not records:
        raise ngspice.SimulationError(f"ngspice wrote no {marker} records ({path})")
    return records
