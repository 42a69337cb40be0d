"""SPICE subcircuits: reading, device lists and the text ngspice is given."""

import functools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RAILS = {"vdd": "p", "vss": "n"}
MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
UNITS = {"u": 1.0, "n": 1e-3, "p": 1e-6, "": 1e6}


class SpiceError(Exception):
    pass


@dataclass
class Device:
    """One MOS transistor; nets are lower case, as ngspice sees them."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict

    @property
    def kind(self):
        return MOS_MODELS[self.model]

    @property
    def w_um(self):
        return to_um(self.params.get("w"))

    @property
    def l_um(self):
        return to_um(self.params.get("l"))

    def channel(self):
        return (self.drain, self.source)

    def across(self, net):
        """The channel's other end from net, or None where net is not on the channel."""
        if self.drain == net:
            return self.source
        if self.source == net:
            return self.drain
        return None

    def line(self, rename=None, gate=None, name=None):
        rename = rename or {}
        nets = [rename.get(net, net) for net in (self.drain, self.gate, self.source, self.bulk)]
        if gate is not None:
            nets[1] = gate
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        # The kit's MOS models are subcircuits, so every device is an X line.
        name = name or (self.name if self.name[0].lower() == "x" else "X" + self.name)
        return f"{name} {' '.join(nets)} {self.model} {params}".rstrip()


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    others: list = field(default_factory=list)

    @property
    def nets(self):
        return [port.lower() for port in self.ports]

    def is_port(self, net):
        return net in self.nets

    def inputs(self, outputs):
        return [port for port in self.ports
                if port.upper() not in outputs and port.lower() not in RAILS]

    def gate_nets(self):
        """Nets that drive a gate, rails left out, in order of first use."""
        found = []
        for device in self.devices:
            if device.gate not in RAILS and device.gate not in found:
                found.append(device.gate)
        return found

    def text(self, name=None, extra_ports=(), gates=None, rename=None):
        """Simulator text, with optional new name, extra ports and rewired gates by device."""
        gates = gates or {}
        rename = rename or {}
        lines = [f".subckt {name or self.name} {' '.join(self.ports + list(extra_ports))}"]
        lines += [device.line(rename, gates.get(device.name)) for device in self.devices]
        lines += self.others
        lines.append(".ends")
        return "\n".join(lines) + "\n"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise SpiceError("continuation line with nothing before it")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def to_um(value):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([unp]?)m?", value or "")
    if not match:
        raise SpiceError(f"cannot read size {value!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def parse_device(words, where):
    params = {}
    nodes = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        else:
            nodes.append(word)
    if len(nodes) != 5:
        raise SpiceError(f"{where}: cannot read device line {' '.join(words)}")
    model = nodes[4].lower()
    if "m" in params and float(params["m"]) != 1:
        raise SpiceError(f"{where}: {words[0]} carries m={params['m']}")
    params.pop("m", None)
    for key in ("w", "l"):
        to_um(params.get(key))
    drain, gate, source, bulk = (node.lower() for node in nodes[:4])
    return Device(words[0], drain, gate, source, bulk, model, params)


def parse(text, name, where="netlist"):
    """The subcircuit called name in text, or SpiceError."""
    body, header = None, None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if header is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                header, body = words, []
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("."):
            raise SpiceError(f"{where}: {words[0]} inside subcircuit {name}")
        body.append(words)
    else:
        if header is None:
            raise SpiceError(f"{where}: no subcircuit {name}")
        raise SpiceError(f"{where}: subcircuit {name} has no .ends")

    ports = [word for word in header[2:] if "=" not in word]
    subckt = Subckt(header[1], ports)
    for words in body:
        letter = words[0][0].lower()
        model = next((word.lower() for word in reversed(words[1:]) if "=" not in word), "")
        if letter in "mx" and model in MOS_MODELS:
            subckt.devices.append(parse_device(words, where))
        elif letter == "m":
            raise SpiceError(f"{where}: unknown MOS model in {' '.join(words)}")
        elif letter in "crx":
            subckt.others.append(" ".join(words))
        else:
            raise SpiceError(f"{where}: cannot read line {' '.join(words)}")
    if not subckt.devices:
        raise SpiceError(f"{where}: subcircuit {name} has no MOS device")
    return subckt


def read(path, name):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None
    return parse(text, name, str(path))


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise SpiceError("PDK_ROOT does not point at a kit holding ihp-sg13g2")
    return Path(root)


def kit_cell(name):
    return _kit_cell(kit_root() / KIT_CELLS, name)


@functools.lru_cache(maxsize=None)
def _kit_cell(path, name):
    # every bench deck asks for the same few kit cells, and the kit's netlist is large
    return read(path, name)


def count(path, name):
    counts = {}
    for device in read(path, name).devices:
        counts[device.model] = counts.get(device.model, 0) + 1
    return counts


def transistors(cell):
    """Transistors in a cell's schematic: ours from evelm/cells, the kit's from its netlist."""
    if cell.startswith("ev_"):
        subckt = read(Path(__file__).resolve().parent / "cells" / f"{cell}.spice", cell)
    else:
        subckt = kit_cell(cell)
    return sum(int(float(device.params.get("m", 1))) for device in subckt.devices)
