"""One cell beside its nearest kit cells: delay, transition, energy, peak current and leakage."""

import argparse
import json
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from evelm import bench, liberty, ngspice, spice
from evelm.cells import CELLS, Neighbour, schematic

POINTS = {
    "typ_1p20V_25C": ("tt", 1.2, 25.0),
    "slow_1p08V_125C": ("ss", 1.08, 125.0),
    "slow_1p08V_m40C": ("ss", 1.08, -40.0),
}
ALIASES = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "cold": "slow_1p08V_m40C"}
DRIVER = "sg13g2_inv_1"
LOADS = 4
EDGE_AT = 0.2e-9
SOURCE_RAMP = 100e-12
HALF_PERIOD = 5e-9
STEP = 5e-12
# the cell's mean supply current over this window after each input edge's 50% crossing, as on the rails bench
SETTLE_AT = 5e-9
SETTLE_WINDOW = 1e-9
PAIR = "sg13g2_and2_1+sg13g2_xor2_1"
FULL_ADDER = "kit_full_adder"
FULL_ADDER_PARTS = ("sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_a21o_1")


class BenchError(Exception):
    pass


@dataclass
class Side:
    label: str
    subckt: spice.Subckt
    definitions: list
    inputs: list
    ports: dict
    # each output's function of the input levels, in the cell's order of outputs
    outputs: dict
    carry: str = ""

    @property
    def output(self):
        return next(iter(self.outputs))

    @property
    def logic(self):
        return self.outputs[self.output]

    def switching(self, pin, state):
        return [output for output, logic in self.outputs.items()
                if logic({**state, pin: 0}) != logic({**state, pin: 1})]

    def arcs(self):
        """(pin, side state) for every input and every state of the others that lets an output switch."""
        found = []
        for pin in self.inputs:
            others = [other for other in self.inputs if other != pin]
            for state in bench.vectors(others):
                if self.switching(pin, state):
                    found.append((pin, state))
        return found

    def net(self, tag, output):
        """A copy's net of an output: TAG_out for the first, TAG_out_NAME for the others."""
        return f"{tag}_out" if output == self.output else f"{tag}_out_{output.lower()}"


@dataclass
class Edge:
    side: str
    pin: str
    state: str
    edge: str
    output_edge: str
    delay_ps: float
    transition_ps: float
    output: str = ""
    # the input's own 20% to 80% time at the cell's pin
    input_transition_ps: float = None


@dataclass
class Cycle:
    side: str
    pin: str
    state: str
    cell_fj: float
    drivers_fj: float
    peak_ua: float
    # by input edge, where the run is long enough for the settle window
    settle_na: dict = field(default_factory=dict)

    @property
    def total_fj(self):
        return self.cell_fj + self.drivers_fj


def state_name(state):
    return " ".join(f"{pin}={level}" for pin, level in state.items()) or "-"


def slowest(edges):
    if not edges:
        raise BenchError("no edge to pick the slowest from")
    return max(edges, key=lambda edge: edge.delay_ps)


def largest(cycles, figure):
    if not cycles:
        raise BenchError("no cycle to pick the largest from")
    return max(cycles, key=lambda cycle: getattr(cycle, figure))


# sides of the bench

def our_side(cell, netlist):
    if cell not in CELLS:
        raise BenchError(f"unknown cell {cell}; the library has {', '.join(sorted(CELLS))}")
    subckt = spice.read(netlist, cell)
    inputs, outputs = bench.ports_of(subckt)
    names = [output for output, _ in CELLS[cell].outputs]
    if sorted(outputs) != sorted(names):
        raise BenchError(f"{cell} in {netlist} has outputs {' '.join(outputs)}, not {' '.join(names)}")
    logics, pins = {}, []
    for output, function in CELLS[cell].outputs:
        logics[output], read = liberty.expression(function)
        pins += [pin for pin in read if pin not in pins]
    if sorted(pins) != sorted(inputs):
        raise BenchError(f"{cell} in {netlist} has inputs {' '.join(inputs)}, "
                         f"its function reads {' '.join(pins)}")
    return Side(cell, subckt, [], inputs, {pin: pin for pin in inputs}, logics)


def kit_side(name, pins=None, netlists=None):
    """A kit cell with the given input pins mapped onto its own, or with its own pins; from the kit's
    netlist, or from NAME.spice in the folder netlists (signoff extract writes kit cells there too)."""
    spice.kit_root()
    if netlists:
        path = Path(netlists) / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"no netlist {path} of kit cell {name}; run signoff extract signoff/evelm.toml {name}")
        subckt = spice.read(path, name)
    else:
        try:
            subckt = spice.kit_cell(name)
        except spice.SpiceError:
            raise BenchError(f"no kit cell {name} in the kit's netlist") from None
    inputs, outputs = bench.ports_of(subckt)
    if len(outputs) != 1:
        raise BenchError(f"{name} has {len(outputs)} outputs; the bench takes one")
    kit_logic, kit_pins = liberty.expression(liberty.function(name, outputs[0]))
    pins = pins or {pin: pin for pin in inputs}
    if sorted(pins.values()) != sorted(inputs):
        raise BenchError(f"{name} has inputs {' '.join(inputs)}, not {' '.join(pins.values())}")
    logic = lambda levels: kit_logic({pins[pin]: level for pin, level in levels.items()})
    return Side(name, subckt, [], list(pins), pins, {outputs[0]: logic})


def pair_side(netlists=None):
    """sg13g2_and2_1 (P, G) driving sg13g2_xor2_1 (PS), as the kit-cell adder forms S."""
    gate, xor = kit_side("sg13g2_and2_1", netlists=netlists), kit_side("sg13g2_xor2_1", netlists=netlists)
    instances = [bench.instance("xand", gate.subckt, {"x": "k", "a": "p", "b": "g", "vdd": "vdd", "vss": "vss"},
                                gate.label),
                 bench.instance("xxor", xor.subckt, {"x": "x", "a": "ps", "b": "k", "vdd": "vdd", "vss": "vss"},
                                xor.label)]
    subckt = spice.Subckt("and2_xor2", ["X", "PS", "P", "G", "VDD", "VSS"], others=instances)
    logic = lambda levels: xor.logic({"A": levels["PS"], "B": gate.logic({"A": levels["P"], "B": levels["G"]})})
    definitions = [gate.subckt.text(), xor.subckt.text()]
    return Side(PAIR, subckt, definitions, ["PS", "P", "G"], {pin: pin for pin in ("PS", "P", "G")},
                {"X": logic})


def full_adder_side(netlists=None):
    """A full adder in kit cells: S = (A ^ B) ^ CI by two sg13g2_xor2_1, and CO = A & B | (A ^ B) & CI by
    sg13g2_and2_1 into B1 of sg13g2_a21o_1."""
    xor, gate, carry = (kit_side(name, netlists=netlists) for name in FULL_ADDER_PARTS)
    rails = {"vdd": "vdd", "vss": "vss"}
    instances = [bench.instance("xhalf", xor.subckt, {"x": "p", "a": "a", "b": "b", **rails}, xor.label),
                 bench.instance("xsum", xor.subckt, {"x": "s", "a": "p", "b": "ci", **rails}, xor.label),
                 bench.instance("xand", gate.subckt, {"x": "g", "a": "a", "b": "b", **rails}, gate.label),
                 bench.instance("xcarry", carry.subckt, {"x": "co", "a1": "p", "a2": "ci", "b1": "g", **rails},
                                carry.label)]
    subckt = spice.Subckt("full_adder", ["S", "CO", "A", "B", "CI", "VDD", "VSS"], others=instances)

    def half(levels):
        return xor.logic({"A": levels["A"], "B": levels["B"]})

    def total(levels):
        return xor.logic({"A": half(levels), "B": levels["CI"]})

    def carry_out(levels):
        return carry.logic({"A1": half(levels), "A2": levels["CI"],
                            "B1": gate.logic({"A": levels["A"], "B": levels["B"]})})

    definitions = [xor.subckt.text(), gate.subckt.text(), carry.subckt.text()]
    return Side(FULL_ADDER, subckt, definitions, ["A", "B", "CI"], {pin: pin for pin in ("A", "B", "CI")},
                {"S": total, "CO": carry_out})


def neighbour_side(neighbour, netlists=None):
    if neighbour.name == PAIR:
        return pair_side(netlists)
    if neighbour.name == FULL_ADDER:
        return full_adder_side(netlists)
    return kit_side(neighbour.name, neighbour.pins or None, netlists)


def kit_parts(name):
    """The kit cells a neighbour is built of."""
    if name == PAIR:
        return name.split("+")
    if name == FULL_ADDER:
        return list(FULL_ADDER_PARTS)
    return [name]


# the deck

def library_text(sides):
    """The driver and load, then each side's top subcircuit under its deck name cellN, so that a kit cell
    can face itself."""
    library = {}
    for name in (DRIVER, bench.LOAD):
        library[name] = spice.kit_cell(name).text()
    for number, side in enumerate(sides):
        library[f"cell{number}"] = "".join(side.definitions) + side.subckt.text(name=f"cell{number}")
    return "".join(library.values())


def leak_copy(side, number, index, state, vdd):
    """(lines, tag) of a copy of side number in one input state, with ideal inputs, no load and its own supply."""
    tag = f"s{number}l{index}"
    nets = {"vdd": f"vl_{tag}", "vss": "0", **{output.lower(): side.net(tag, output) for output in side.outputs}}
    for input_pin in side.inputs:
        nets[side.ports[input_pin].lower()] = "hi" if state[input_pin] else "0"
    return [f"vl_{tag} vl_{tag} 0 {vdd}", bench.instance(f"x{tag}", side.subckt, nets, f"cell{number}")], tag


def leak_control(leaks):
    return ["op"] + [f'echo "COMPARE leak {tag} $&i(vl_{tag})"' for _side, _state, tag in leaks]


def build_deck(sides, header, vdd, ideal_ramp=None, load_ff=None, half=HALF_PERIOD, loads=LOADS, options=(),
               leakage=True, merged_loads=False):
    """Every (side, arc) as its own copy on its own cell and driver supplies, then leakage copies; options
    are simulator lines for the deck's head.

    Without leakage the deck has neither the leakage copies nor an operating point of its own, and
    leakage_deck() has them. With merged_loads each output's loads are one instance at the multiplier
    m = loads, which is the same circuit as that many alike loads on one net."""
    lines = ["* comparison bench", f".include {header}", ".include library.spice", *options, "",
             f"vhi hi 0 {vdd}", f"vload load 0 {vdd}"]
    ramp = ideal_ramp or SOURCE_RAMP
    width = half - ramp
    period = 2 * half
    lines += [f"vrise rise 0 pulse(0 {vdd} {EDGE_AT} {ramp} {ramp} {width} {period})",
              f"vfall fall 0 pulse({vdd} 0 {EDGE_AT} {ramp} {ramp} {width} {period})"]

    copies, leaks = [], []
    for number, side in enumerate(sides):
        deck_name = f"cell{number}"
        for index, (pin, state) in enumerate(side.arcs()):
            tag = f"s{number}a{index}"
            nets = {"vdd": f"vc_{tag}", "vss": "0", **{output.lower(): side.net(tag, output) for output in side.outputs}}
            lines += ["", f"* {side.label} {pin} {state_name(state)}",
                      f"vc_{tag} vc_{tag} 0 {vdd}", f"vd_{tag} vd_{tag} 0 {vdd}"]
            for input_pin in side.inputs:
                net = f"{tag}_{input_pin.lower()}"
                nets[side.ports[input_pin].lower()] = net
                if ideal_ramp:
                    source = "rise" if input_pin == pin else ("hi" if state[input_pin] else "0")
                    lines.append(f"vin_{tag}_{input_pin.lower()} {net} {source} 0")
                else:
                    # the driver inverts
                    source = "fall" if input_pin == pin else ("0" if state[input_pin] else "hi")
                    lines.append(bench.driver(DRIVER, f"xd_{tag}_{input_pin.lower()}", net, source,
                                              f"vd_{tag}"))
            lines.append(bench.instance(f"x{tag}", side.subckt, nets, deck_name))
            for output in side.outputs:
                label = tag if output == side.output else f"{tag}_{output.lower()}"
                if load_ff is not None:
                    lines.append(f"cl_{label} {side.net(tag, output)} 0 {load_ff}f")
                elif merged_loads:
                    lines.append(f"{bench.load(f'xl_{label}', side.net(tag, output), 'load')} m={loads}")
                else:
                    lines += [bench.load(f"xl_{label}_{load}", side.net(tag, output), "load") for load in range(loads)]
            copies.append((side, pin, state, tag))

        if leakage:
            for index, state in enumerate(bench.vectors(side.inputs)):
                found, tag = leak_copy(side, number, index, state, vdd)
                lines += found
                leaks.append((side, state, tag))

    stop = EDGE_AT + period
    control = leak_control(leaks) if leakage else []
    control.append(f"tran {STEP:g} {stop:g} 0 {STEP:g}")
    control.append("set wr_singlescale")
    # further outputs go after the supply currents
    for side, pin, _state, tag in copies:
        further = "".join(f" v({side.net(tag, output)})" for output in list(side.outputs)[1:])
        control.append(f"wrdata {tag}.dat v({tag}_{pin.lower()}) v({tag}_out) i(vc_{tag}) i(vd_{tag}){further}")
    if not leakage:
        # ngspice.run wants a record, and this one says the run got past its last waveform
        control.append(f'echo "COMPARE written {len(copies)}"')
    deck = "\n".join(lines) + "\n\n" + ngspice.control(control)
    return deck, library_text(sides), copies, leaks, stop


def leakage_deck(sides, header, vdd, options=()):
    """(deck, library, leaks) of an operating point alone, with a copy of each side in every input state."""
    lines = ["* comparison bench, leakage", f".include {header}", ".include library.spice", *options, "",
             f"vhi hi 0 {vdd}"]
    leaks = []
    for number, side in enumerate(sides):
        lines += ["", f"* {side.label}"]
        for index, state in enumerate(bench.vectors(side.inputs)):
            found, tag = leak_copy(side, number, index, state, vdd)
            lines += found
            leaks.append((side, state, tag))
    return "\n".join(lines) + "\n\n" + ngspice.control(leak_control(leaks)), library_text(sides), leaks


# measurements

def read_waves(path, outputs=1):
    try:
        rows = [[float(value) for value in line.split()] for line in Path(path).read_text().splitlines()
                if line.strip()]
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read waveform {path}: {error}") from None
    if len(rows) < 10 or any(len(row) != 4 + outputs for row in rows):
        raise BenchError(f"waveform {path} is short or garbled")
    return list(zip(*rows))


def crossing(times, values, level, rising, after, before=None):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if before is not None and times[index - 1] >= before:
            break
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            fraction = (level - low) / (high - low)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def last_crossing(times, values, level, rising, before):
    found = None
    for index in range(1, len(times)):
        if times[index - 1] >= before:
            break
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            fraction = (level - low) / (high - low)
            found = times[index - 1] + fraction * (times[index] - times[index - 1])
    return found


def energy(times, currents, vdd):
    """Energy drawn from a supply, J; ngspice gives a source's current into its plus node."""
    total = 0.0
    for index in range(1, len(times)):
        total -= 0.5 * (currents[index] + currents[index - 1]) * (times[index] - times[index - 1])
    return vdd * total


def mean_current(times, currents, start, stop):
    """Mean current drawn from a supply between two times, A, with the ends interpolated."""
    def at(time):
        for index in range(1, len(times)):
            if times[index] >= time:
                fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
                return currents[index - 1] + fraction * (currents[index] - currents[index - 1])
        raise BenchError(f"the run ends before {time * 1e9:g} ns")

    points = [(start, at(start))]
    points += [(time, current) for time, current in zip(times, currents) if start < time < stop]
    points.append((stop, at(stop)))
    charge = sum(0.5 * (points[index][1] + points[index - 1][1]) * (points[index][0] - points[index - 1][0])
                 for index in range(1, len(points)))
    return -charge / (stop - start)


def measure(side, pin, state, waves, vdd, half):
    times, pin_wave, first_wave, cell_current, driver_current, *further = waves
    out_waves = dict(zip(side.outputs, [first_wave] + further))
    edges = []
    settle = {}
    second_edge = EDGE_AT + half
    for rising, after in ((True, 0.0), (False, second_edge - 1e-12)):
        edge = "rise" if rising else "fall"
        start = crossing(times, pin_wave, vdd / 2, rising, after)
        if start is None:
            raise BenchError(f"{side.label}: input {pin} never crossed 50% on its {edge}")
        low, high = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
        first, last = last_crossing(times, pin_wave, low, rising, start), crossing(times, pin_wave, high, rising, start)
        input_transition = 1e12 * (last - first) if first is not None and last is not None else None
        window = (start + SETTLE_AT, start + SETTLE_AT + SETTLE_WINDOW)
        if window[1] <= (second_edge if rising else times[-1]):
            settle[edge] = 1e9 * mean_current(times, cell_current, *window)
        for output in side.switching(pin, state):
            out_wave = out_waves[output]
            out_rising = bool(side.outputs[output]({**state, pin: int(rising)}))
            end = crossing(times, out_wave, vdd / 2, out_rising, start,
                           second_edge if rising else None)
            if end is None:
                raise BenchError(f"{side.label}: no {output} edge within {half * 1e9:g} ns of "
                                 f"{pin} {edge} ({state_name(state)})")
            low, high = (0.2 * vdd, 0.8 * vdd) if out_rising else (0.8 * vdd, 0.2 * vdd)
            first = last_crossing(times, out_wave, low, out_rising, end)
            last = crossing(times, out_wave, high, out_rising, end)
            if first is None or last is None:
                raise BenchError(f"{side.label}: {output} does not pass 20% and 80% after {pin} {edge}")
            edges.append(Edge(side.label, pin, state_name(state), edge, "rise" if out_rising else "fall",
                              1e12 * (end - start), 1e12 * (last - first), output, input_transition))
    cycle = Cycle(side.label, pin, state_name(state), 1e15 * energy(times, cell_current, vdd),
                  1e15 * energy(times, driver_current, vdd), 1e6 * max(-value for value in cell_current), settle)
    return edges, cycle


@dataclass
class Result:
    point: str
    sides: list
    edges: list
    cycles: list
    leakage: dict
    # each copy's columns as read, by (side label, pin, state name)
    waves: dict = field(default_factory=dict)


def leakage_of(records, leaks, vdd):
    """{(side label, state name): pW} from a run's records."""
    found = {}
    values = {fields[1]: value for fields, value in records if fields[0] == "leak"}
    for side, state, tag in leaks:
        if tag not in values:
            raise BenchError(f"no leakage result for {side.label} {state_name(state)}")
        found[(side.label, state_name(state))] = -1e12 * vdd * values[tag]
    return found


def run_leakage(sides, point, directory, options=()):
    """{(side label, state name): pW} of every side in every input state, from an operating point alone."""
    process, vdd, temperature = POINTS[point]
    directory = ngspice.workdir(directory)
    header = ngspice.header_file(directory, None, process, temperature)
    deck, library, leaks = leakage_deck(sides, header, vdd, options)
    (directory / "library.spice").write_text(library)
    return leakage_of(ngspice.run(directory, "leakage", deck, "COMPARE"), leaks, vdd)


def run(sides, point, directory, ideal_ramp=None, load_ff=None, half=HALF_PERIOD, loads=LOADS, options=(),
        leakage=True, merged_loads=False):
    """The bench's figures; without leakage, Result.leakage is empty (see build_deck)."""
    process, vdd, temperature = POINTS[point]
    directory = ngspice.workdir(directory)
    header = ngspice.header_file(directory, None, process, temperature)
    deck, library, copies, leaks, _stop = build_deck(sides, header, vdd, ideal_ramp, load_ff, half, loads, options,
                                                     leakage, merged_loads)
    (directory / "library.spice").write_text(library)
    records = ngspice.run(directory, "compare", deck, "COMPARE")
    if not leakage and ((("written",), len(copies)) not in records):
        raise BenchError(f"ngspice did not get past the waveforms ({directory / 'compare.log'})")

    edges, cycles, waves = [], [], {}
    for side, pin, state, tag in copies:
        waves[(side.label, pin, state_name(state))] = read_waves(directory / f"{tag}.dat", len(side.outputs))
        found, cycle = measure(side, pin, state, waves[(side.label, pin, state_name(state))], vdd, half)
        edges += found
        cycles.append(cycle)
    return Result(point, sides, edges, cycles, leakage_of(records, leaks, vdd), waves)


# report

def summary(result, side):
    edges = [edge for edge in result.edges if edge.side == side.label]
    cycles = [cycle for cycle in result.cycles if cycle.side == side.label]
    leaks = {state: value for (label, state), value in result.leakage.items() if label == side.label}
    slow = slowest(edges)
    by_transition = max(edges, key=lambda edge: edge.transition_ps)
    heavy = largest(cycles, "total_fj")
    peak = largest(cycles, "peak_ua")
    figures = {
        "delay_ps": (slow.delay_ps, f"{slow.pin} {slow.edge}, {slow.state}"),
        "transition_ps": (by_transition.transition_ps, f"{by_transition.pin} {by_transition.edge}, "
                                                        f"{by_transition.state}"),
        "cell_fj": (heavy.cell_fj, f"{heavy.pin}, {heavy.state}"),
        "drivers_fj": (heavy.drivers_fj, f"{heavy.pin}, {heavy.state}"),
        "total_fj": (heavy.total_fj, f"{heavy.pin}, {heavy.state}"),
        "peak_ua": (peak.peak_ua, f"{peak.pin}, {peak.state}"),
        "leakage_pw": (max(leaks.values()), max(leaks, key=leaks.get)),
    }
    if side.carry:
        carry = slowest([edge for edge in edges if edge.pin == side.carry])
        figures["carry_delay_ps"] = (carry.delay_ps, f"{carry.pin} {carry.edge}, {carry.state}")
    if len(side.outputs) > 1:
        for output in side.outputs:
            mine = [edge for edge in edges if edge.output == output]
            slow = slowest(mine)
            by_transition = max(mine, key=lambda edge: edge.transition_ps)
            figures[f"{output}_delay_ps"] = (slow.delay_ps, f"{slow.pin} {slow.edge}, {slow.state}")
            figures[f"{output}_transition_ps"] = (by_transition.transition_ps,
                                                  f"{by_transition.pin} {by_transition.edge}, {by_transition.state}")
            carried = [edge for edge in mine if edge.pin == side.carry]
            if carried:
                carry = slowest(carried)
                figures[f"{output}_carry_delay_ps"] = (carry.delay_ps, f"{carry.pin} {carry.edge}, {carry.state}")
    return figures


FIGURES = (("delay_ps", "delay, slowest", "ps"), ("carry_delay_ps", "delay from the carry input", "ps"),
           ("transition_ps", "transition, slowest", "ps"),
           ("total_fj", "cell and drivers, largest cycle", "fJ"), ("cell_fj", "of which cell", "fJ"),
           ("drivers_fj", "of which drivers", "fJ"), ("peak_ua", "peak cell current", "uA"),
           ("leakage_pw", "leakage, largest state", "pW"))


def rows(sides):
    """FIGURES, then the delay and transition of each output of the sides that have more than one."""
    outputs = list(dict.fromkeys(output for side in sides if len(side.outputs) > 1 for output in side.outputs))
    further = []
    for output in outputs:
        further += [(f"{output}_delay_ps", f"delay to {output}, slowest", "ps"),
                    (f"{output}_carry_delay_ps", f"delay from the carry input to {output}", "ps"),
                    (f"{output}_transition_ps", f"transition of {output}, slowest", "ps")]
    return FIGURES + tuple(further)


def report(result):
    process, vdd, temperature = POINTS[result.point]
    out = [f"point {result.point}: {process}, {vdd:.2f} V, {temperature:g} C"]
    for side in result.sides:
        out.append(f"{side.label}")
        for edge in (edge for edge in result.edges if edge.side == side.label):
            out.append(f"  {edge.pin} {edge.edge:4} {edge.output} {edge.output_edge:4} {edge.state:12} "
                       f"delay {edge.delay_ps:8.1f} ps  transition {edge.transition_ps:8.1f} ps")
        for cycle in (cycle for cycle in result.cycles if cycle.side == side.label):
            out.append(f"  {cycle.pin} cycle {cycle.state:12} cell {cycle.cell_fj:7.2f} fJ  drivers "
                       f"{cycle.drivers_fj:7.2f} fJ  sum {cycle.total_fj:7.2f} fJ  peak {cycle.peak_ua:7.1f} uA")
        for (label, state), value in result.leakage.items():
            if label == side.label:
                out.append(f"  leakage {state:12} {value:9.1f} pW")
    out.append("worst")
    summaries = [summary(result, side) for side in result.sides]
    for key, title, unit in rows(result.sides):
        cells = "  ".join(f"{side.label} {values[key][0]:.2f} ({values[key][1]})"
                          for side, values in zip(result.sides, summaries) if key in values)
        if cells:
            out.append(f"  {title} [{unit}]: {cells}")
    return "\n".join(out)


def losses(result):
    """(figure, kit cell, ours, theirs, percent) wherever the first side is worse than a neighbour."""
    ours = summary(result, result.sides[0])
    found = []
    for side in result.sides[1:]:
        theirs = summary(result, side)
        for key, _title, _unit in rows(result.sides):
            if key in ours and key in theirs and ours[key][0] > theirs[key][0]:
                found.append((key, side.label, ours[key][0], theirs[key][0],
                              100 * (ours[key][0] / theirs[key][0] - 1)))
    return found


def record(result, devices):
    """What the study tables need from one run, as plain data."""
    return {"point": result.point, "devices": devices,
            "sides": [{"label": side.label, "figures": summary(result, side)} for side in result.sides],
            "losses": losses(result)}


def sides_for(cell, netlist, kits, netlists=None):
    """Our cell, or a kit cell, and the cells that face it; kit cells from the folder netlists if given."""
    if cell.startswith("sg13g2_"):
        first = kit_side(cell, netlists=netlists)
    else:
        first = our_side(cell, netlist)
    if kits:
        neighbours = [Neighbour(name) for name in kits]
    elif cell in CELLS:
        neighbours = CELLS[cell].neighbours
    else:
        raise BenchError(f"{cell} is a kit cell: name the cells to face it with --kit")
    sides = [first] + [neighbour_side(neighbour, netlists) for neighbour in neighbours]
    carry = CELLS[cell].carry if cell in CELLS else ""
    for side in sides:
        side.carry = carry if carry in side.inputs else ""
    return sides


def main(argv=None, prog="compare.py"):
    """0, or 2 with one line on stderr per failure, each beginning with prog."""
    accepted = ", ".join(f"{alias} or {point}" for alias, point in ALIASES.items())
    parser = argparse.ArgumentParser(prog=prog, description="A cell beside its nearest kit cells on one bench")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", help="default: the cell's schematic, evelm/cells/CELL.spice")
    parser.add_argument("--kit", action="append", help="kit cell to face it (default: its neighbours)")
    parser.add_argument("--point", action="append", help=f"{accepted} (default: all)")
    parser.add_argument("--ramp", type=float, help="drive the inputs by an ideal ramp of this 20-80%% "
                        "transition in ns, instead of sg13g2_inv_1")
    parser.add_argument("--load", type=float, help="load by a capacitor of this many fF, instead of "
                        f"{LOADS} x {bench.LOAD}")
    parser.add_argument("--loads", type=int, default=LOADS, help=f"how many {bench.LOAD} inputs load the output "
                        f"(default {LOADS})")
    parser.add_argument("--save", help="write the worst figures of every point to this JSON file")
    parser.add_argument("--dir")
    args = parser.parse_args(argv)

    failed = False
    records = []
    try:
        for point in args.point or ():
            if ALIASES.get(point, point) not in POINTS:
                raise BenchError(f"unknown point {point}; the bench has {accepted}")
        points = list(dict.fromkeys(ALIASES.get(point, point) for point in (args.point or POINTS)))
        if args.loads < 1:
            raise BenchError(f"--loads {args.loads}: at least one load is needed")
        if args.load is not None and args.loads != LOADS:
            raise BenchError("--load and --loads both set the load; give one")
        netlist = args.netlist or str(schematic(args.cell))
        sides = sides_for(args.cell, netlist, args.kit)
        devices = len(sides[0].subckt.devices)
        directory = Path(args.dir or tempfile.mkdtemp(prefix="compare_"))
        ideal = args.ramp * 1e-9 / 0.6 if args.ramp else None
    except (BenchError, liberty.LibertyError, spice.SpiceError, OSError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 2

    # a point that fails is reported, and the others still run
    for point in points:
        try:
            result = run(sides, point, directory / point, ideal, args.load, loads=args.loads)
        except (BenchError, liberty.LibertyError, spice.SpiceError, ngspice.SimulationError,
                OSError) as error:
            print(f"{prog}: {point}: {error}", file=sys.stderr)
            records.append({"point": point, "devices": devices, "failed": str(error)})
            failed = True
            continue
        print(report(result))
        records.append(record(result, devices))

    if args.save:
        path = Path(args.save)
        temporary = path.with_name(path.name + ".tmp")
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            try:
                temporary.write_text(json.dumps({"cell": args.cell, "netlist": netlist, "records": records},
                                                indent=1) + "\n")
                temporary.replace(path)
            finally:
                temporary.unlink(missing_ok=True)
        except OSError as error:
            print(f"{prog}: cannot write {path}: {error.strerror or error}", file=sys.stderr)
            return 2
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
