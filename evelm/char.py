"""Characterisation in ngspice: delay, transition and internal power tables, leakage and pin capacitance."""

import functools
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from evelm import liberty, ngspice, spice
from evelm.cells import CELLS

STEPS_PER_EDGE = 10
FIRST_STEP = 1e-12
TRAN_STEP = 20e-12
# ngspice's default of 10 fC lets the time step run over the femtocoulomb charges of the inner nodes
OPTIONS = ".option chgtol=1e-17"
START = 0.1e-9
MARGIN = 0.1e-9
SETTLED = 0.02
ABORTS = ("timestep too small", "simulation(s) aborted")
SCREEN = (0, 0)
TIE = 0.05
SAME_DELAY = 0.005
SAME_TRANSITION = 0.01
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
FIELDS = {"arc": 8, "capacitance": 2, "leakage": 1, "edge": 4}


class CharError(Exception):
    pass


# corner, from the kit's Liberty of the same name

@dataclass(frozen=True)
class Corner:
    name: str
    library: str
    process: str
    vdd: float
    temp: float
    transitions: tuple
    loads: tuple
    attributes: dict
    time_unit: float
    capacitance_unit: float
    leakage_unit: float

    @property
    def energy_unit(self):
        return self.capacitance_unit

    def threshold(self, key):
        return float(self.attributes[key]) / 100

    def ramp(self, transition):
        """Full 0 to 100% time of a straight edge with the given table transition, in seconds."""
        share = self.threshold("slew_upper_threshold_pct_rise") - self.threshold("slew_lower_threshold_pct_rise")
        return transition * self.time_unit / share


HEADER_KEYS = (
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
    "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
    "nom_process", "nom_temperature", "nom_voltage", "default_max_transition", "default_max_capacitance")


def unit(text, base):
    match = re.fullmatch(rf'"?\s*1\s*([fpnum]?){base}"?', text.strip(), re.IGNORECASE)
    if not match:
        raise CharError(f"cannot read unit {text!r}")
    return PREFIXES[match.group(1).lower()]


def midpoints(index):
    """The index with the midpoint of each two neighbouring values added, to six digits as Liberty gets it."""
    found = [index[0]]
    for low, high in zip(index, index[1:]):
        found += [float(f"{(low + high) / 2:.6g}"), high]
    return found


def corner(name, between=False):
    """The kit's corner; between adds the midpoints to both indices, and more at the smallest loads."""
    try:
        path = liberty.kit_lib(name)
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise CharError(str(error)) from None
    try:
        # The written Liberty copies these strings. liberty-parser hands numbers back as int or float, and
        # str() of those is the kit's spelling only because the kit writes short decimals (50, 1.2, 2.5074).
        attributes = {key: str(liberty.attribute(library, key)) for key in HEADER_KEYS}
        load = liberty.attribute(library, "capacitive_load_unit")
        template = liberty.find(library, "lu_table_template", "TIMING_DELAY_7x7ds1")
        transitions, loads = liberty.index(template, "index_1"), liberty.index(template, "index_2")
    except liberty.LibertyError as error:
        raise CharError(f"{path.name}: {error}") from None
    if not (isinstance(load, list) and len(load) == 2 and load[0] == 1):
        raise CharError(f"{path.name}: capacitive_load_unit is {load}, not (1, unit)")
    if unit(attributes["voltage_unit"], "V") != 1.0:
        raise CharError(f"{path.name}: voltage unit {attributes['voltage_unit']} is not 1V")
    # the measurements take the rising edge's thresholds for both edges
    for key in [key for key in HEADER_KEYS if key.endswith("_rise")]:
        if attributes[key] != attributes[key.replace("_rise", "_fall")]:
            raise CharError(f"{path.name}: {key} differs from its falling edge's")
    if between:
        # One-stage cells driven slowly bend most at the smallest loads: sg13g2_inv_1 at fast read 8% low at
        # 6.6 fF with its interval only halved, so that interval is split twice more.
        transitions, loads = midpoints(transitions), midpoints(loads)
        loads = midpoints(midpoints(loads[:2])) + loads[2:]
    return Corner(
        name=name, library=path.stem.replace("sg13g2_stdcell", "evelm"), process=ngspice.process_name(name),
        vdd=float(attributes["nom_voltage"]), temp=float(attributes["nom_temperature"]),
        transitions=tuple(transitions), loads=tuple(loads), attributes=attributes,
        time_unit=unit(attributes["time_unit"], "s"), capacitance_unit=unit(f"1{load[1]}", "f"),
        leakage_unit=unit(attributes["leakage_power_unit"], "W"))


# cells and their arcs

@dataclass(frozen=True)
class Arc:
    pin: str
    side: tuple
    sense: str
    output: str

    def state(self, level):
        return dict(self.side, **{self.pin: level})

    @property
    def group(self):
        """The timing group the arc falls in: its pin, output and sense."""
        return (self.pin, self.output, self.sense)


@dataclass
class Target:
    name: str
    output: str
    function: str
    netlist: Path
    ports: list
    reference: str
    area: float
    text: str = ""
    inputs: list = field(default_factory=list)
    # a multi-output cell's further (output, function) pairs
    more: tuple = ()

    def __post_init__(self):
        self.outputs = ((self.output, self.function),) + tuple(self.more)
        self.logics, pins = {}, []
        for output, function in self.outputs:
            self.logics[output], read = liberty.expression(function)
            pins += [pin for pin in read if pin not in pins]
        self.logic = self.logics[self.output]
        names = [output for output, _ in self.outputs]
        missing = [pin for pin in pins + names if pin not in self.ports]
        if missing:
            raise CharError(f"{self.name}: netlist {self.netlist} has no port {', '.join(missing)}")
        self.inputs = [port for port in self.ports if port in pins]
        others = [port for port in self.ports if port not in pins + names + ["VDD", "VSS"]]
        if others:
            functions = " and ".join(function for _, function in self.outputs)
            raise CharError(f"{self.name}: ports {', '.join(others)} are neither pins of {functions} nor supplies")

    def states(self, pins=None):
        pins = self.inputs if pins is None else pins
        return [dict(zip(pins, levels)) for levels in product((0, 1), repeat=len(pins))]

    def arcs(self):
        """Each output's arcs in turn: every input under every side state that switches that output."""
        found = []
        for output, function in self.outputs:
            logic = self.logics[output]
            mine = []
            for pin in self.inputs:
                others = [other for other in self.inputs if other != pin]
                for side in self.states(others):
                    low, high = logic({**side, pin: 0}), logic({**side, pin: 1})
                    if low != high:
                        sense = "positive_unate" if high else "negative_unate"
                        mine.append(Arc(pin, tuple(side.items()), sense, output))
            if not mine:
                raise CharError(f"{self.name}: {function} has no arc")
            found += mine
        return found

    def node(self, output):
        """The deck's net of an output: out for the first, out_NAME for the others."""
        return "out" if output == self.output else f"out_{output.lower()}"

    def load_name(self, output):
        return "cl" if output == self.output else f"cl_{output.lower()}"


def lef_area(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(r"\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text)
    if not match:
        raise CharError(f"{path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def target(name, netlist, lef=None, corner_name="typ"):
    """A library cell from CELLS, or a kit cell with its function, area and tables from the kit's Liberty."""
    try:
        subckt = spice.read(netlist, name)
    except spice.SpiceError as error:
        raise CharError(str(error)) from None
    ports, text = subckt.ports, subckt.text()
    if name in CELLS:
        cell = CELLS[name]
        # composites of kit cells have no tables of their own
        reference = next(n.name for n in cell.neighbours if n.name.startswith("sg13g2_") and "+" not in n.name)
        if lef is None:
            raise CharError(f"{name}: no LEF given for its area")
        return Target(name, cell.output, cell.function, Path(netlist), ports, reference, lef_area(lef), text,
                      more=cell.more)
    try:
        output, function = liberty.output(name, corner_name)
        area = liberty.area(name, corner_name)
    except liberty.LibertyError as error:
        raise CharError(f"{name} is neither a library cell nor a kit cell: {error}") from None
    return Target(name, output, function, Path(netlist), ports, name, area, text)


# the work: one item is one transient or one operating point

@dataclass
class Item:
    number: int
    kind: str
    target: Target
    state: dict
    pin: str = ""
    arc: Arc = None
    row: int = 0
    column: int = 0
    ramp: float = 0.0
    load: float = 0.0
    second: float = 0.0
    stop: float = 0.0
    step: float = 0.0
    # 1 for a run of the first edge (rising input) alone, 0 for both edges
    half: int = 0
    # 1 or 2 for the one edge of a run that is read, 0 for both
    read: int = 0

    def describe(self):
        where = " ".join(f"{pin}={level}" for pin, level in self.state.items())
        if self.kind == "leakage":
            return f"{self.target.name} leakage {where}"
        into = f" to {self.arc.output}" if self.arc and len(self.target.outputs) > 1 else ""
        edge = {0: "", 1: " rising", 2: " falling"}[self.read]
        return (f"{self.target.name} {self.kind} {self.pin}{edge}{into} with {where or 'no side input'}"
                f" at transition {self.row + 1}, load {self.column + 1}")


@functools.lru_cache(maxsize=None)
def kit_worst(corner_name, reference):
    """The kit cell's two indices, and per kit grid point its largest delay plus 2.5 transitions over its
    arcs and its shortest transition, in table units."""
    output, function = liberty.output(reference, corner_name)
    _, pins = liberty.expression(function)
    indices, worst, fastest = None, None, None
    for pin in pins:
        for delay, slew in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            index_1, index_2, delays = liberty.table(reference, output, pin, delay, corner_name)
            slews = liberty.table(reference, output, pin, slew, corner_name)[2]
            indices = indices or (tuple(index_1), tuple(index_2))
            sums = [[d + 2.5 * t for d, t in zip(*pair)] for pair in zip(delays, slews)]
            worst = sums if worst is None else [[max(a, b) for a, b in zip(*pair)] for pair in zip(worst, sums)]
            fastest = slews if fastest is None else [[min(a, b) for a, b in zip(*pair)]
                                                     for pair in zip(fastest, slews)]
    return indices, worst, fastest


def kit_positions(index, value):
    """Where value sits in one of the kit's indices: its own position, or the two around it."""
    for position, point in enumerate(index):
        if math.isclose(point, value, rel_tol=1e-9):
            return [position]
    for position in range(len(index) - 1):
        if index[position] < value < index[position + 1]:
            return [position, position + 1]
    raise CharError(f"{value:g} lies outside the kit's index, {index[0]:g} to {index[-1]:g}")


def kit_around(corner, reference, row, column):
    """The kit's sums and fastest transitions at our grid point, or at the kit's points around it."""
    (index_1, index_2), worst, fastest = kit_worst(corner.name, reference)
    points = [(first, second) for first in kit_positions(index_1, corner.transitions[row])
              for second in kit_positions(index_2, corner.loads[column])]
    return [worst[first][second] for first, second in points], [fastest[first][second] for first, second in points]


def settling(corner, reference, row, column):
    """Window for one edge, in seconds, from the kit cell's slowest delay and transition at the point."""
    ramp = corner.ramp(corner.transitions[row])
    return ramp + 2 * max(kit_around(corner, reference, row, column)[0]) * corner.time_unit + MARGIN


def step(corner, reference, row, column, max_step=None):
    """The largest time step: a tenth of the kit cell's fastest output transition at the point, or max_step
    where that is smaller.

    An output edge of 20 ps into the smallest load read 45% slow at a 20 ps step."""
    fastest = min(kit_around(corner, reference, row, column)[1]) * corner.time_unit
    return min(max_step or math.inf, fastest / STEPS_PER_EDGE)


def arc_item(cell, arc, corner, row, column, max_step, number, read=0):
    """One transient of an arc at a grid point. An arc read for its first edge alone stops after it. One
    read for its second edge runs the first too: a run from the operating point with the input high read
    ev_ss_x1's fall from PS 10% slower at fast, as its inner nodes had not yet crept to their level."""
    half = 1 if read == 1 else 0
    window = settling(corner, cell.reference, row, column)
    return Item(number=number, kind="arc", target=cell, state=dict(arc.side), pin=arc.pin, arc=arc, row=row,
                column=column, ramp=corner.ramp(corner.transitions[row]),
                load=corner.loads[column] * corner.capacitance_unit, second=START + window,
                stop=START + (1 if half else 2) * window, step=step(corner, cell.reference, row, column, max_step),
                half=half, read=read)


def plan(targets, corner, points=None, max_step=None, arcs=None, skip=(), first=1):
    """Every item for targets at corner; points limits the grid to (row, column) pairs, arcs to the
    (cell name, arc) keys in it (all when None), each with the edge it is read for (0 for both, 1 or 2),
    and skip drops (cell name, arc, row, column) runs that were done already. Twin cells have equal arcs,
    hence the cell's name."""
    grid = points or list(product(range(len(corner.transitions)), range(len(corner.loads))))
    items = []

    def add(**fields):
        items.append(Item(number=first + len(items), **fields))

    for cell in targets:
        for state in cell.states():
            add(kind="leakage", target=cell, state=state)
        window = settling(corner, cell.reference, 0, 0)
        for pin in cell.inputs:
            for side in cell.states([other for other in cell.inputs if other != pin]):
                add(kind="capacitance", target=cell, state=side, pin=pin, ramp=corner.ramp(corner.transitions[0]),
                    load=corner.loads[0] * corner.capacitance_unit, second=START + window, stop=START + 2 * window,
                    step=step(corner, cell.reference, 0, 0, max_step))
        for arc in cell.arcs():
            if arcs is not None and (cell.name, arc) not in arcs:
                continue
            for row, column in grid:
                if (cell.name, arc, row, column) not in skip:
                    read = 0 if arcs is None else arcs[(cell.name, arc)]
                    items.append(arc_item(cell, arc, corner, row, column, max_step, first + len(items), read))
    return items


# screening: every side state of a group at one grid point, the full grid on the slowest

def groups(cell):
    found = {}
    for arc in cell.arcs():
        found.setdefault(arc.group, []).append(arc)
    return found


def screen_plan(targets, corner, max_step=None, first=1):
    """Each arc of a group of more than one side state at the screening point."""
    found = [(cell, arc) for cell in targets for arcs in groups(cell).values() if len(arcs) > 1 for arc in arcs]
    return [arc_item(cell, arc, corner, *SCREEN, max_step, first + position)
            for position, (cell, arc) in enumerate(found)]


def choose(figures, arcs):
    """The arcs of one group and output edge to run on the full grid, from figures {arc: (delay, transition)}
    at the screening point: the slowest, and every other within TIE of its delay unless it is the slowest's
    twin (delay within SAME_DELAY and transition within SAME_TRANSITION).

    Where the delays tie, the transitions can still part at other points (ev_fa_x1, CI to CO, by up to 11%
    at the smallest load), so a near tie runs both."""
    if not arcs:
        raise CharError("no side state to screen")
    missing = [arc for arc in arcs if arc not in figures]
    if missing:
        arc = missing[0]
        raise CharError(f"{arc.pin} to {arc.output}: no screening figure for side state "
                        f"{' '.join(f'{pin}={level}' for pin, level in arc.side)}")
    for arc in arcs:
        delay, transition = figures[arc]
        if not (delay > 0 and transition > 0):
            raise CharError(f"{arc.pin} to {arc.output}: screening figures {delay:g}, {transition:g} are not positive")
    slowest = max(arcs, key=lambda arc: figures[arc][0])
    delay, transition = figures[slowest]
    chosen = [slowest]
    for arc in arcs:
        if arc == slowest or figures[arc][0] < (1 - TIE) * delay:
            continue
        twin = (figures[arc][0] >= (1 - SAME_DELAY) * delay
                and abs(figures[arc][1] - transition) <= SAME_TRANSITION * transition)
        if not twin:
            chosen.append(arc)
    return chosen


def chosen_arcs(targets, items, values):
    """{(cell name, arc): edges to run} of every arc of a group with one side state, both edges, and of
    the arcs choose() keeps of each larger group: 1 or 2 for the one edge it was kept for, 0 for both."""
    measured = {}
    for item in items:
        delay_1, delay_2, slew_1, slew_2 = values[item.number][:4]
        measured[(item.target.name, item.arc)] = {"first": (delay_1, slew_1), "second": (delay_2, slew_2)}
    kept = {}
    for cell in targets:
        for arcs in groups(cell).values():
            if len(arcs) == 1:
                kept[(cell.name, arcs[0])] = 0
                continue
            edges = {}
            for edge in ("first", "second"):
                figures = {arc: measured[(cell.name, arc)][edge] for arc in arcs if (cell.name, arc) in measured}
                for arc in choose(figures, arcs):
                    edges.setdefault(arc, []).append(edge)
            for arc, found in edges.items():
                kept[(cell.name, arc)] = 0 if len(found) == 2 else 1 if found == ["first"] else 2
    return kept


# decks

def node(pin):
    return f"in_{pin.lower()}"


def pwl(levels):
    return "[ " + " ".join(f"{time:.6g} {value:.6g}" for time, value in levels) + " ]"


def edges(item, vdd):
    """The switching pin rises at START and falls at the second edge; a run of the first edge stops after
    it."""
    if item.half:
        return [(0, 0), (START, 0), (START + item.ramp, vdd)]
    return [(0, 0), (START, 0), (START + item.ramp, vdd), (item.second, vdd), (item.second + item.ramp, 0)]


def measures(item, corner):
    """The meas lines of one arc transient, both edges, and the line that reports them."""
    vdd = corner.vdd
    out = f"v({item.target.node(item.arc.output)})"
    middle = vdd * corner.threshold("input_threshold_pct_rise")
    output = vdd * corner.threshold("output_threshold_pct_rise")
    low, high = (vdd * corner.threshold("slew_lower_threshold_pct_rise"),
                 vdd * corner.threshold("slew_upper_threshold_pct_rise"))
    first_out, second_out = ("rise", "fall") if item.arc.sense == "positive_unate" else ("fall", "rise")
    start, second, stop = START, item.second, item.stop
    pin = f"v({node(item.pin)})"
    # The supply's charge on a rising edge is read less the charge into the load, through the load's
    # ammeter in the same run: ngspice's integration after each breakpoint does not match meas integ's, and
    # at a 151 ps step that gap on 324 fC into 300 fF was 2 fC, a third of ev_p_x1's own energy.
    own = f"i(v{item.target.load_name(item.arc.output)})"
    supply = {"rise": "supply_less_load", "fall": "i(vvdd)"}
    let = f"let supply_less_load = i(vvdd) + {own}"

    # Each edge ends at the output's last crossing of the far slew threshold in its window, and its delay
    # and transition start at the last crossings before that end. A dip that comes back before the edge
    # would otherwise be taken as its start.
    def edge(number, trigger, direction, begin, end):
        near, far = (low, high) if direction == "rise" else (high, low)
        last = f"td={begin:.6g} {direction}=last"
        # The transition's end is read again up to the window's end: $&f1 has six digits and may fall just
        # short of the crossing.
        before, within = f"{last} to=$&f{number}", f"{last} to={end:.6g}"
        return [
            f"meas tran f{number} when {out}={far:.6g} {within}",
            f"meas tran d{number} trig {pin} val={middle:.6g} {trigger}=1 targ {out} val={output:.6g} {before}",
            f"meas tran s{number} trig {out} val={near:.6g} {before} targ {out} val={far:.6g} {within}",
        ]

    if item.half:
        return [
            *edge(1, "rise", first_out, start, stop),
            let,
            f"meas tran q1 integ {supply[first_out]} from={start:.6g} to={stop:.6g}",
            f"meas tran v1 find {out} at={stop - FIRST_STEP:.6g}",
            f'echo "EVC {item.number} $&d1 $&s1 $&q1 $&v1"',
        ]
    return [
        *edge(1, "rise", first_out, start, second),
        *edge(2, "fall", second_out, second, stop),
        let,
        f"meas tran q1 integ {supply[first_out]} from={start:.6g} to={second:.6g}",
        f"meas tran q2 integ {supply[second_out]} from={second:.6g} to={stop:.6g}",
        f"meas tran v1 find {out} at={second:.6g}",
        f"meas tran v2 find {out} at={stop - FIRST_STEP:.6g}",
        f'echo "EVC {item.number} $&d1 $&d2 $&s1 $&s2 $&q1 $&q2 $&v1 $&v2"',
    ]


def deck(cell, corner, items):
    vdd = corner.vdd
    smallest = corner.loads[0] * corner.capacitance_unit
    nets = {"VDD": "vdd", "VSS": "vss", **{output: cell.node(output) for output, _ in cell.outputs},
            **{pin: node(pin) for pin in cell.inputs}}
    lines = [f"* evelm char: {cell.name} at {corner.library}",
             ngspice.header(corner.process, corner.temp).rstrip(),
             OPTIONS,
             cell.text.rstrip(),
             f"VVDD vdd 0 {vdd:g}",
             "VVSS vss 0 0"]
    lines += [f"VIN_{pin} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"X1 {' '.join(nets[port] for port in cell.ports)} {cell.name}"]
    for output, _ in cell.outputs:
        load = cell.load_name(output)
        lines += [f"{load.upper()} {cell.node(output)} {load} 1f", f"V{load.upper()} {load} 0 0"]
    lines += [".control", "set num_threads=1", "set rndseed=1"]
    for item in items:
        lines.append(f'echo "EVB {item.number}"')
        for pin in cell.inputs:
            if pin == item.pin and item.kind != "leakage":
                levels = edges(item, vdd)
            else:
                level = vdd * item.state[pin]
                levels = [(0, level), (1, level)]
            lines.append(f"alter @vin_{pin.lower()}[pwl] = {pwl(levels)}")
        if item.kind == "leakage":
            lines += ["op", f'echo "EVC {item.number} $&i(vvdd)"', "destroy all"]
            continue
        # The arc's output takes the table's load and every other output the smallest one.
        for output, _ in cell.outputs:
            load = item.load if item.kind == "capacitance" or output == item.arc.output else smallest
            lines.append(f"alter @{cell.load_name(output)}[capacitance] = {load:.6g}")
        # ngspice's first step is a hundredth of the print step; at 1 ps it spent 15 steps on the flat lead-in
        lines.append(f"tran {TRAN_STEP:g} {item.stop:.6g} 0 {item.step:.6g}")
        if item.kind == "capacitance":
            current = f"i(vin_{item.pin.lower()})"
            lines += [f"meas tran q1 integ {current} from={START:.6g} to={item.second:.6g}",
                      f"meas tran q2 integ {current} from={item.second:.6g} to={item.stop:.6g}",
                      f'echo "EVC {item.number} $&q1 $&q2"']
        else:
            lines += measures(item, corner)
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# a session's log

def parse(log, items):
    """(values by item number, numbers of the items that aborted); anything else unread fails."""
    wanted = {item.number: item for item in items}
    values, aborted, current, segment = {}, set(), None, []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["EVB"]:
            if current is not None or len(words) != 2 or not words[1].isdigit() or int(words[1]) not in wanted:
                raise CharError(f"garbled ngspice line: {line.strip()}")
            current, segment = int(words[1]), []
            continue
        if current is None:
            if re.search(r"\berror\b|\baborted\b|too small", line, re.IGNORECASE):
                raise CharError(f"ngspice: {line.strip()}")
            continue
        if words[:1] != ["EVC"]:
            segment.append(line)
            continue
        item = wanted[current]
        if len(words) < 2 or words[1] != str(current):
            raise CharError(f"garbled ngspice line for {item.describe()}: {line.strip()}")
        text = "\n".join(segment).lower()
        if any(word in text for word in ABORTS):
            aborted.add(current)
        else:
            errors = [entry.strip() for entry in segment if re.search(r"\berror\b|failed", entry, re.IGNORECASE)]
            missed = [entry.strip() for entry in segment if re.match(r"\s*meas tran [dfs][12] .*failed", entry)]
            if item.kind == "arc" and missed:
                raise CharError(f"{item.describe()}: {item.arc.output} does not switch under this side state"
                                f" ({missed[0]})")
            if errors:
                raise CharError(f"ngspice, {item.describe()}: {errors[0]}")
            try:
                numbers = [float(word) for word in words[2:]]
            except ValueError:
                raise CharError(f"garbled ngspice line for {item.describe()}: {line.strip()}") from None
            fields = FIELDS["edge" if item.kind == "arc" and item.half else item.kind]
            if len(numbers) != fields or not all(math.isfinite(number) for number in numbers):
                raise CharError(f"garbled ngspice line for {item.describe()}: {line.strip()}")
            values[current] = numbers
        current = None
    if current is not None:
        raise CharError(f"ngspice stopped inside {wanted[current].describe()}")
    missing = [number for number in wanted if number not in values and number not in aborted]
    if missing:
        raise CharError(f"ngspice gave nothing for {wanted[missing[0]].describe()}")
    return values, aborted


def simulate(directory, name, text):
    """Run one deck; return its merged output, which is also left in the folder."""
    directory = ngspice.workdir(directory)
    try:
        code, log = ngspice.batch(directory, name, text)
    except ngspice.SimulationError as error:
        raise CharError(str(error)) from None
    if code != 0:
        raise CharError(f"ngspice exited with {code} ({directory / name}.log)")
    return log


@dataclass
class Session:
    directory: Path
    cell: Target
    items: list


def run_session(session, corner, record, runner=simulate):
    """Values of every item; an aborted item is tried once more with its stop time one step later."""
    text = deck(session.cell, corner, session.items)
    values, aborted = parse(runner(session.directory, "session", text), session.items)
    if not aborted:
        return values
    again = []
    for item in session.items:
        if item.number in aborted:
            record(f"retry: {item.describe()} aborted, stop time {item.stop * 1e9:.4f} ns"
                   f" moved to {(item.stop + item.step) * 1e9:.4f} ns")
            item.stop += item.step
            again.append(item)
    text = deck(session.cell, corner, again)
    retried, aborted = parse(runner(session.directory, "retry", text), again)
    if aborted:
        failed = next(item for item in again if item.number in aborted)
        raise CharError(f"{failed.describe()} aborted twice ({session.directory}/retry.log)")
    values.update(retried)
    return values


def sessions(items, jobs, directory):
    """Items split by cell into about two sessions a job, so the longest cells don't run alone."""
    size = max(1, math.ceil(len(items) / (2 * jobs)))
    found = []
    for cell in dict.fromkeys(item.target.name for item in items):
        mine = [item for item in items if item.target.name == cell]
        for start in range(0, len(mine), size):
            chunk = mine[start:start + size]
            found.append(Session(Path(directory) / f"{cell}-{len(found) + 1}", chunk[0].target, chunk))
    return found


def simulate_all(items, corner, jobs, directory, record=print, runner=simulate):
    """Values of every item; a failure, or an interrupt, drops the sessions not yet started."""
    values = {}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = [pool.submit(run_session, session, corner, record, runner)
                   for session in sessions(items, jobs, directory)]
        for future in futures:
            values.update(future.result())
    except KeyboardInterrupt:
        pool.shutdown(wait=False, cancel_futures=True)
        ngspice.stop()
        raise
    finally:
        pool.shutdown(cancel_futures=True)
    return values


# results into tables

def slowest(states):
    """Per table entry, the entries of the state with the largest delay.

    states: list of tuples of tables (rows of columns), the delay first, for example (delays, transitions,
    energies); the answer is one such tuple."""
    if not states:
        raise CharError("no side state to merge")
    rows, columns = len(states[0][0]), len(states[0][0][0])
    merged = tuple([[0.0] * columns for _ in range(rows)] for _ in states[0])
    for row, column in product(range(rows), range(columns)):
        state = max(states, key=lambda tables: tables[0][row][column])
        for table, source in zip(merged, state):
            table[row][column] = source[row][column]
    return merged


def mean(tables):
    rows, columns = len(tables[0]), len(tables[0][0])
    return [[sum(table[row][column] for table in tables) / len(tables) for column in range(columns)]
            for row in range(rows)]


@dataclass
class Result:
    cell: Target
    leakage: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    arcs: dict = field(default_factory=dict)


def state_key(state):
    return tuple(sorted(state.items()))


def loads_charged(item, corner):
    """Energy into the other outputs' loads that rise, by the input's level after the edge: the smallest
    load times vdd squared each. The arc's own load is read in the run."""
    cell, vdd = item.target, corner.vdd
    states = {level: item.arc.state(level) for level in (0, 1)}
    charged = {}
    for level in (0, 1):
        loads = [corner.loads[0] * corner.capacitance_unit for output, _ in cell.outputs
                 if output != item.arc.output
                 and cell.logics[output](states[level]) and not cell.logics[output](states[1 - level])]
        charged[level] = sum(load * vdd ** 2 for load in loads)
    return charged


def assemble(items, values, corner):
    """Per cell: leakage by state (leakage unit), pin capacitance (rise, fall lists), and arc tables."""
    vdd = corner.vdd
    results = {}
    size = (len(corner.transitions), len(corner.loads))
    for item in items:
        result = results.setdefault(item.target.name, Result(item.target))
        if item.kind == "leakage":
            power = -values[item.number][0] * vdd
            result.leakage[state_key(item.state)] = power / corner.leakage_unit
    for item in items:
        result = results[item.target.name]
        numbers = values[item.number]
        if item.kind == "capacitance":
            rise, fall = -numbers[0] / vdd, numbers[1] / vdd
            if rise <= 0 or fall <= 0:
                raise CharError(f"{item.describe()}: input charge {numbers} has the wrong sign")
            entry = result.capacitance.setdefault(item.pin, ([], []))
            entry[0].append(rise / corner.capacitance_unit)
            entry[1].append(fall / corner.capacitance_unit)
        elif item.kind == "arc":
            # (edge, delay, transition, charge, output level at the end, window) of each edge read
            if len(numbers) == FIELDS["arc"]:
                delay_1, delay_2, slew_1, slew_2, charge_1, charge_2, level_1, level_2 = numbers
                found = [(1, delay_1, slew_1, charge_1, level_1, item.second - START),
                         (2, delay_2, slew_2, charge_2, level_2, item.stop - item.second)]
                found = [edge for edge in found if item.read in (0, edge[0])]
            else:
                found = [(1, *numbers, item.stop - START)]
            leak = {level: result.leakage[state_key(item.arc.state(level))] * corner.leakage_unit
                    for level in (0, 1)}
            charged = loads_charged(item, corner)
            tables = result.arcs.setdefault(item.arc, {})
            for number, delay, slew, charge, level, window in found:
                after = 1 if number == 1 else 0
                rises = (number == 1) == (item.arc.sense == "positive_unate")
                if abs(level - (vdd if rises else 0.0)) > SETTLED * vdd:
                    raise CharError(f"{item.describe()}: output at {level:.4g} V has not settled by the"
                                    f" end of its window")
                if min(delay, slew) < 0:
                    raise CharError(f"{item.describe()}: negative delay or transition {delay:g}, {slew:g}")
                energy = -charge * vdd - leak[after] * window - charged[after]
                edge = "rise" if rises else "fall"
                for kind, value, scale in ((f"cell_{edge}", delay, corner.time_unit),
                                           (f"{edge}_transition", slew, corner.time_unit),
                                           (f"{edge}_power", energy, corner.energy_unit)):
                    table = tables.setdefault(kind, [[None] * size[1] for _ in range(size[0])])
                    table[item.row][item.column] = value / scale
    return results


# the command

@dataclass
class Figures:
    corner: str
    transients: int
    points: int
    arcs: int
    sessions: int
    wall: float
    cpu: float

    def line(self):
        return (f"{self.corner}: {self.transients} transients and {self.points} operating points in "
                f"{self.sessions} sessions, {self.wall:.1f} s wall, {self.cpu:.1f} s CPU, "
                f"{self.cpu / self.arcs:.2f} s CPU per arc ({self.arcs} arcs)")


def progress(line):
    print(line, flush=True)


def screen_lines(targets, kept):
    """One line a shared group: the side states kept for the full grid."""
    lines = []
    for cell in targets:
        for (pin, output, sense), arcs in groups(cell).items():
            if len(arcs) > 1:
                mine = [arc for arc in arcs if (cell.name, arc) in kept]
                edge = {0: "", 1: " (rising input)", 2: " (falling input)"}
                states = ", ".join(" ".join(f"{other}={level}" for other, level in arc.side)
                                   + edge[kept[(cell.name, arc)]] for arc in mine)
                lines.append(f"screen: {cell.name} {pin} to {output} {sense}: {states} ({len(mine)} of {len(arcs)})")
    return lines


def characterise(targets, corner_names, jobs, directory, max_step=None, points=None, log=progress,
                 between=False, screen=True):
    """{corner name: (Corner, results by cell)} and the figures of each corner's run. With screen, the side
    states of each shared group run at the screening point first, and only those choose() keeps run on
    the grid; without it every side state does."""
    done, figures = {}, []
    for name in corner_names:
        place = Path(directory) / name
        place.mkdir(parents=True, exist_ok=True)
        retries = []

        def record(line):
            retries.append(line)
            log(f"{name} {line}")

        at = corner(name, between)
        screened = screen_plan(targets, at, max_step) if screen else []
        count = len(sessions(screened, jobs, place / "screen"))
        log(f"{at.library}: {len(screened)} screening runs, then the grid; corner {len(done) + 1} of "
            f"{len(corner_names)}")
        clock, before = time.monotonic(), os.times()
        values = simulate_all(screened, at, jobs, place / "screen", record) if screened else {}
        kept = chosen_arcs(targets, screened, values) if screen else None
        runs = len(screened)
        # the kept arcs' screening runs are points of their grid
        screened = [item for item in screened if (item.target.name, item.arc) in kept]
        for item in screened:
            item.read = kept[(item.target.name, item.arc)]
        done_points = {(item.target.name, item.arc, item.row, item.column) for item in screened}
        items = plan(targets, at, points, max_step, kept, done_points, first=len(values) + 1)
        count += len(sessions(items, jobs, place))
        values.update(simulate_all(items, at, jobs, place, record))
        items += screened
        after = os.times()
        notes = (screen_lines(targets, kept) if screen else []) + (retries or ["no retry"])
        (place / "char.log").write_text("".join(line + "\n" for line in notes))
        done[name] = (at, assemble(items, values, at))
        figures.append(Figures(
            at.library, runs - len(screened) + sum(item.kind != "leakage" for item in items),
            sum(item.kind == "leakage" for item in items),
            sum(len(cell.arcs()) for cell in targets), count, time.monotonic() - clock,
            after.children_user + after.children_system - before.children_user - before.children_system))
        log(figures[-1].line())
    return done, figures
