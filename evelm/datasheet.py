"""Datasheets: each cell beside its kit neighbour on the comparison bench, arc for arc under the cell table's
pin map, with the delays of our Liberty and of the kit's."""

import io
import json
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from evelm import bench as benches, compare, liberty, ngspice, spice, template
from evelm.cells import CELLS
from evelm.tables import simple_table

POINTS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}
# long enough for the settle window after both edges
HALF_PERIOD = 7e-9
# Trapezoidal integration rings on the supply current by some 100 nA long after an edge, which buries a
# settle current of tens of pA; Gear's method does not, and moves the delays by about 0.1 ps.
# Every operating point here fails its first direct Newton attempt and falls back to gmin stepping, so
# noopiter goes there at once, as on the rails bench.
OPTIONS = (".option method=gear", ".option noopiter")
# Liberty's delay is read at these many sg13g2_inv_1 inputs, the first being the bench's own load
LOAD_COUNTS = (compare.LOADS, 2 * compare.LOADS, 4 * compare.LOADS)
# cells also run into more sg13g2_inv_1 inputs: ev_e_x2 drives the leaves that fan out three times or more
HEAVY = {"ev_e_x2": 2 * compare.LOADS}
GENERATOR = "evelm datasheet (evelm/datasheet.py)"
DESCRIPTIONS = {
    compare.PAIR: "X = PS ^ (P & G): sg13g2_and2_1 on P and G into B of sg13g2_xor2_1, PS on its A",
    compare.FULL_ADDER: "S = A ^ B ^ CI, CO = A & B | (A ^ B) & CI: two sg13g2_xor2_1, and sg13g2_and2_1 "
                        "into B1 of sg13g2_a21o_1",
}
# decimals shown, which are also the precision at which a figure is won
DIGITS = {"ps": 1, "fJ": 2, "uA": 1, "nA": 3, "pW": 1, "fF": 2, "um2": 2, "sites": 0, "devices": 0}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Sources:
    netlists: Path
    lef: Path
    lib: Path
    fanout: Path


@dataclass
class Figure:
    point: str
    title: str
    where: str
    ours: float
    theirs: float
    unit: str


def rounded(value, unit):
    return round(value, DIGITS[unit])


def shown(value, unit):
    return f"{value:.{DIGITS[unit]}f}"


def winner(ours, theirs, unit):
    """'ours', 'kit' or None where the two are equal as shown; the lower figure wins."""
    ours, theirs = rounded(ours, unit), rounded(theirs, unit)
    if ours == theirs:
        return None
    return "ours" if ours < theirs else "kit"


def percent(ours, theirs):
    if not theirs:
        return ""
    change = 100 * (ours / theirs - 1)
    return f"{change:+.0f}%" if abs(change) >= 1 else f"{change:+.1f}%"


# inputs

def extract_command(cells, netlists):
    to = "" if Path(netlists) == Path("build/extracted") else f" --to {netlists}"
    return f"signoff extract signoff/evelm.toml {' '.join(cells)}{to}"


def check(cells, points, sources):
    """Fail on anything a run would miss, before any simulation."""
    for cell in cells:
        if cell not in CELLS:
            raise DatasheetError(f"unknown cell {cell}; the library has {', '.join(sorted(CELLS))}")
    for point in points:
        if point not in POINTS:
            raise DatasheetError(f"unknown point {point}; datasheets are made at {' or '.join(POINTS)}, "
                                 "the points with a Liberty file of ours and of the kit's")
    spice.kit_root()
    ours = [cell for cell in cells if not (sources.netlists / f"{cell}.spice").is_file()]
    if ours:
        raise DatasheetError(f"no extracted netlist of {', '.join(ours)} in {sources.netlists}; "
                             f"run {extract_command(ours, sources.netlists)} first")
    kit = []
    for cell in cells:
        for neighbour in CELLS[cell].neighbours:
            kit += [part for part in compare.kit_parts(neighbour.name)
                    if not (sources.netlists / f"{part}.spice").is_file() and part not in kit]
    if kit:
        target = " (make lib extracts them too)" if Path(sources.netlists) == Path("build/extracted") else ""
        raise DatasheetError(f"no extracted netlist of the kit neighbours' {', '.join(kit)} in "
                             f"{sources.netlists}; run {extract_command(kit, sources.netlists)} first{target}")
    for cell in cells:
        if not (sources.lef / f"{cell}.lef").is_file():
            raise DatasheetError(f"no LEF {sources.lef / f'{cell}.lef'}")
    for point in points:
        path = sources.lib / f"evelm_{POINTS[point]}.lib"
        if not path.is_file():
            raise DatasheetError(f"no Liberty {path}")


def read_fanout(path):
    """The pass-pin fan-out limits that make fanout measured, by cell and pin, and the run that measured
    them; None without a file. Each pin's rows are (corner, pins, edge, transistor_ps, sta_ps, reference,
    reference_pct, fails), on the driver's input edge that stands closer to failing."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        data = json.loads(path.read_text())
        run, cells = data["run"], data["cells"]
        if not isinstance(run, dict) or not isinstance(cells, dict):
            raise ValueError("run and cells must be mappings")
        said = f"make fanout, {run['date']}, {run['ngspice']}, OpenSTA {run['opensta']}"
        found = {}
        for cell, pins in cells.items():
            for pin, figures in pins.items():
                if type(figures["limit"]) is not int or figures["limit"] < 0:
                    raise ValueError(f"{cell} {pin}: limit {figures['limit']!r} is not a count")
                rows = []
                for corner, measured in figures["corners"].items():
                    for count, edges in measured["counts"].items():
                        if not count.isdigit() or int(count) < 1:
                            raise ValueError(f"{cell} {pin}: {count!r} is not a count of pins")
                        nearest = []
                        for edge in ("rise", "fall"):
                            figure = edges[edge]
                            for key in ("transistor_ps", "opensta_ps"):
                                if type(figure[key]) not in (int, float) or figure[key] <= 0:
                                    raise ValueError(f"{cell} {pin}: {key} {figure[key]!r} is not a delay")
                            if type(figure["reference_pct"]) not in (int, float) or type(figure["fails"]) is not bool:
                                raise ValueError(f"{cell} {pin}: the {edge} edge at {count} has no reference figure")
                            error = 100 * (figure["opensta_ps"] / figure["transistor_ps"] - 1)
                            closeness = max(error - figure["reference_pct"] - 10, -5 - error)
                            nearest.append((figure["fails"], closeness, edge, figure))
                        _fails, _closeness, edge, figure = max(nearest, key=lambda item: item[:2])
                        rows.append((corner.replace("evelm_", ""), int(count), edge, figure["transistor_ps"],
                                     figure["opensta_ps"], figure["reference"], figure["reference_pct"],
                                     figure["fails"]))
                found.setdefault(cell, {})[pin] = {"limit": figures["limit"], "rows": rows}
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError, AttributeError) as error:
        reason = f"no {error}" if isinstance(error, KeyError) else str(error)
        raise DatasheetError(f"cannot read the pass-pin fan-out limits {path}: {reason}") from None
    return said, found


# the bench

def transient(sides, point, directory, ramp=None, load_ff=None, loads=compare.LOADS):
    """The bench without its leakage copies, each output's sg13g2_inv_1 loads as one instance at the
    multiplier m, which is the same circuit at a fraction of the devices."""
    return compare.run(sides, POINTS[point], directory, ramp, load_ff, half=HALF_PERIOD, loads=loads,
                       options=OPTIONS, leakage=False, merged_loads=True)


def bench(sides, point, directory, transition_ns=None, load_ff=None, loads=compare.LOADS):
    """The datasheet's run, with the leakage from an operating point of its own; with a transition, the
    inputs are ideal ramps of that 20% to 80% time instead of sg13g2_inv_1, and with load_ff each output
    drives a capacitor instead of sg13g2_inv_1 loads."""
    ramp = transition_ns * 1e-9 / 0.6 if transition_ns else None
    result = transient(sides, point, directory, ramp, load_ff, loads)
    result.leakage = compare.run_leakage(sides, POINTS[point], Path(directory) / "leakage", OPTIONS)
    return result


def weight(sides):
    """Devices times arcs, a rough cost of a run, so that the largest start first."""
    return sum(len(side.arcs()) * sum(len(part.devices) for part, _ in parts(side)) for side in sides)


def sides_of(cell, sources):
    try:
        return compare.sides_for(cell, sources.netlists / f"{cell}.spice", None, sources.netlists)
    except (compare.BenchError, liberty.LibertyError, spice.SpiceError) as error:
        raise DatasheetError(f"{cell}: {error}") from None


def mapped(ours, side):
    """Whether a neighbour carries our pins and outputs, so that its arcs are ours arc for arc."""
    return sorted(side.inputs) == sorted(ours.inputs) and sorted(side.outputs) == sorted(ours.outputs)


def state_of(text):
    if text == "-":
        return {}
    return {pin: int(level) for pin, level in (word.split("=") for word in text.split())}


def edges_of(result, side):
    return {(edge.pin, frozenset(state_of(edge.state).items()), edge.edge, edge.output): edge
            for edge in result.edges if edge.side == side.label}


def cycles_of(result, side):
    return {(cycle.pin, frozenset(state_of(cycle.state).items())): cycle
            for cycle in result.cycles if cycle.side == side.label}


def leakage_of(result, side):
    return {frozenset(state_of(state).items()): value
            for (label, state), value in result.leakage.items() if label == side.label}


# the cells' facts

def parts(side):
    """(subcircuit, {its port: the side's net}) of every cell a side is built of."""
    if side.subckt.devices:
        return [(side.subckt, {port: port.lower() for port in side.subckt.ports})]
    text = "".join(side.definitions)
    found = []
    for line in side.subckt.others:
        words = line.split()
        part = spice.parse(text, words[-1])
        found.append((part, dict(zip(part.ports, words[1:-1]))))
    return found


def library_of(name, point, sources):
    path = sources.lib / f"evelm_{POINTS[point]}.lib" if name in CELLS else liberty.kit_lib(point)
    return liberty.read(path)


def reached(side, pin):
    """(cell, port, whether the port reaches a source or drain) of every cell pin that a side's input drives."""
    net = side.ports[pin].lower()
    found = []
    for part, nets in parts(side):
        for port, other in nets.items():
            if other == net:
                passing = any(port.lower() in device.channel() for device in part.devices)
                found.append((part.name, port, passing))
    return found


def capacitance(side, pin, point, sources):
    """Liberty's input capacitance of a side's pin, fF, and its range over states, summed over the cell
    pins it drives."""
    total, low, high = 0.0, 0.0, 0.0
    for name, port, _ in reached(side, pin):
        body = liberty.find(liberty.find(library_of(name, point, sources), "cell", name), "pin", port)
        value = liberty.attribute(body, "capacitance")
        ranges = [entry for kind in ("rise_capacitance_range", "fall_capacitance_range")
                  for entry in liberty.plain(body.get_attributes(kind))]
        total += value
        low += min([entry[0] for entry in ranges] or [value])
        high += max([entry[1] for entry in ranges] or [value])
    return 1e3 * total, 1e3 * low, 1e3 * high


def macro_width(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read LEF {path}: {error.strerror}") from None
    match = re.search(rf"^MACRO {name}\s.*?\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.S | re.M)
    if not match:
        raise DatasheetError(f"{path} has no MACRO {name} with a SIZE")
    return float(match.group(1)), float(match.group(2))


def footprint(side, sources):
    """Width in sites, area in um2 and MOS device count of a side, over the cells it is built of."""
    kit = template.kit_root()
    site, _height = template.read_site(kit / template.LEF)
    sites, area, devices = 0.0, 0.0, 0
    for part, _nets in parts(side):
        lef = sources.lef / f"{part.name}.lef" if part.name in CELLS else kit / template.LEF
        width, height = macro_width(lef, part.name)
        sites += width / site
        area += width * height
        devices += len(part.devices)
    return round(sites, 3), area, devices


def function_text(side):
    if side.label in DESCRIPTIONS:
        return DESCRIPTIONS[side.label]
    if side.label in CELLS:
        return ", ".join(f"{output} = {function}" for output, function in CELLS[side.label].outputs)
    output = side.output
    return f"{output} = {liberty.function(side.label, output)}"


def pin_kind(side, pin):
    return "pass input" if any(passing for _, _, passing in reached(side, pin)) else "input"


# Liberty lookups

def arc_group(cell_group, output, pin, state, kind="timing"):
    """The timing or internal_power group of an arc: the one whose `when` holds in state, else the one
    without `when`."""
    body = liberty.find(cell_group, "pin", output)
    groups = [part for part in body.get_groups(kind) if liberty.plain(part.get_attributes("related_pin")) == [pin]]
    holding = [part for part in groups if "when" in part
               and liberty.expression(liberty.attribute(part, "when"))[0](state)]
    chosen = holding or [part for part in groups if "when" not in part]
    if len(chosen) != 1:
        raise liberty.LibertyError(f"{liberty.label(cell_group)} pin {output} has {len(chosen)} {kind} groups "
                                   f"from {pin} for {compare.state_name(state)}; one is needed")
    return chosen[0]


def liberty_delays(side, output, pin, state, output_edge, transition_ps, loads_pf, point, sources):
    """Delay in ps at each load from the Liberty of a side's own cell, with pins and state in our names."""
    name = side.label
    library = library_of(name, point, sources)
    own = {side.ports[other]: level for other, level in state.items()}
    group = arc_group(liberty.find(library, "cell", name), output, side.ports[pin], own)
    index_1, index_2, rows = liberty.lookup_table(library, liberty.find(group, f"cell_{output_edge}"))
    return [1e3 * liberty.interpolate(index_1, index_2, rows, transition_ps / 1e3, load) for load in loads_pf]


def liberty_curve(side, output, pin, output_edge, transition_ps, point, sources):
    """(loads in fF, delays in ps) of a pin's timing group without `when`, at one input transition."""
    library = library_of(side.label, point, sources)
    body = liberty.find(liberty.find(library, "cell", side.label), "pin", output)
    groups = [part for part in body.get_groups("timing") if "when" not in part
              and liberty.plain(part.get_attributes("related_pin")) == [side.ports[pin]]]
    if len(groups) != 1:
        raise liberty.LibertyError(f"{side.label} pin {output} has {len(groups)} timing groups from "
                                   f"{side.ports[pin]} without when; one is needed")
    index_1, index_2, rows = liberty.lookup_table(library, liberty.find(groups[0], f"cell_{output_edge}"))
    delays = [1e3 * liberty.interpolate(index_1, index_2, rows, transition_ps / 1e3, load) for load in index_2]
    return [1e3 * load for load in index_2], delays


def load_capacitance(point):
    """One sg13g2_inv_1 input in pF, from the kit's Liberty."""
    body = liberty.find(liberty.kit_cell(benches.LOAD, point), "pin", "A")
    return liberty.attribute(body, "capacitance")


# the sheet

@dataclass
class Sheet:
    cell: str
    sides: list
    # the bench's results by point, and those into HEAVY's count of loads where the cell has one
    runs: dict
    heavy: dict
    sources: Sources
    stamp: str
    fanout: tuple

    @property
    def ours(self):
        return self.sides[0]

    @property
    def kit(self):
        return self.sides[1]

    @property
    def references(self):
        return [side for side in self.sides[2:] if not mapped(self.ours, side)]

    @property
    def composite(self):
        return not self.kit.subckt.devices

    @property
    def points(self):
        return list(self.runs)


def ordered(side, state):
    """A state's name with the pins in the side's order."""
    levels = dict(state)
    return compare.state_name({pin: levels[pin] for pin in side.inputs if pin in levels})


def arc_name(sheet, pin, state, edge=None, output=None):
    text = f"{pin} {edge}" if edge else pin
    if output and len(sheet.ours.outputs) > 1:
        text += f" to {output}"
    return f"{text} with {ordered(sheet.ours, state)}" if state else text


def matched(ours, theirs, kit):
    """Fail unless the neighbour has exactly our arcs."""
    if set(ours) != set(theirs):
        odd = sorted(" ".join(str(part) for part in arc[:2]) for arc in set(ours) ^ set(theirs))
        raise DatasheetError(f"{kit} and our cell differ in arcs under the pin map: {', '.join(odd)}")
    return ours, theirs


def timing_table(sheet, result, point, figures, into=""):
    """Delay and transition on the bench, arc for arc."""
    ours, theirs = matched(edges_of(result, sheet.ours), edges_of(result, sheet.kit), sheet.kit.label)
    rows = []
    for arc, edge in ours.items():
        pin, state, _edge, output = arc
        other = theirs[arc]
        where = arc_name(sheet, pin, state, edge.edge, output)
        row = [pin, sheet.kit.ports[pin], ordered(sheet.ours, state), f"{edge.edge}, {output} {edge.output_edge}"]
        for title, ours_value, their_value in (("delay", edge.delay_ps, other.delay_ps),
                                               ("transition", edge.transition_ps, other.transition_ps)):
            figures.append(Figure(point, title + into, where, ours_value, their_value, "ps"))
            row += [shown(ours_value, "ps"), shown(their_value, "ps"), percent(ours_value, their_value)]
        rows.append(row)
    header = ["pin", "kit pin", "side inputs", "edges", "delay (ps)", "kit", "", "transition (ps)", "kit", ""]
    return simple_table(header, rows)


def cycle_table(sheet, result, point, figures, into=""):
    """Energy and currents of one input cycle, arc for arc."""
    ours, theirs = matched(cycles_of(result, sheet.ours), cycles_of(result, sheet.kit), sheet.kit.label)
    rows = []
    for arc, cycle in ours.items():
        other = theirs[arc]
        pin, state = arc
        row = [pin, ordered(sheet.ours, state)]
        values = [("cell energy", cycle.cell_fj, other.cell_fj, "fJ"),
                  ("driver energy", cycle.drivers_fj, other.drivers_fj, "fJ"),
                  ("cell and driver energy", cycle.total_fj, other.total_fj, "fJ"),
                  ("peak current", cycle.peak_ua, other.peak_ua, "uA")]
        values += [(f"settle current after the input {edge}s", cycle.settle_na[edge], other.settle_na[edge], "nA")
                   for edge in ("rise", "fall")]
        for title, ours_value, their_value, unit in values:
            figures.append(Figure(point, title + into, arc_name(sheet, pin, state), ours_value, their_value, unit))
            row += [shown(ours_value, unit), shown(their_value, unit)]
        rows.append(row)
    header = ["pin", "side inputs", "cell (fJ)", "kit", "drivers (fJ)", "kit", "sum (fJ)", "kit", "peak (uA)",
              "kit", "settle, rise (nA)", "kit", "settle, fall (nA)", "kit"]
    return simple_table(header, rows)


def liberty_table(sheet, point, figures):
    """Liberty's delay of every arc at the input transition each cell's pin sees on the bench."""
    unit = load_capacitance(point)
    loads = [count * unit for count in LOAD_COUNTS]
    theirs = edges_of(sheet.runs[point], sheet.kit)
    rows = []
    for arc, edge in edges_of(sheet.runs[point], sheet.ours).items():
        pin, state, _edge, output = arc
        delays = liberty_delays(sheet.ours, output, pin, dict(state), edge.output_edge, edge.input_transition_ps,
                                loads, point, sheet.sources)
        row = [pin, ordered(sheet.ours, state), f"{edge.edge}, {output} {edge.output_edge}"]
        if sheet.composite:
            row.append(shown(edge.input_transition_ps, "ps"))
            row += [shown(value, "ps") for value in delays]
        else:
            other = theirs[arc]
            kit_delays = liberty_delays(sheet.kit, output, pin, dict(state), other.output_edge,
                                        other.input_transition_ps, loads, point, sheet.sources)
            row += [shown(edge.input_transition_ps, "ps"), shown(other.input_transition_ps, "ps")]
            for count, ours_value, their_value in zip(LOAD_COUNTS, delays, kit_delays):
                figures.append(Figure(point, f"Liberty delay into {count} sg13g2_inv_1",
                                      arc_name(sheet, pin, state, edge.edge, output), ours_value, their_value, "ps"))
                row += [shown(ours_value, "ps"), shown(their_value, "ps")]
        rows.append(row)
    header = ["pin", "side inputs", "edges", "input (ps)"]
    if sheet.composite:
        header += [f"{1e3 * load:.1f} fF (ps)" for load in loads]
    else:
        header += ["kit"]
        for load in loads:
            header += [f"{1e3 * load:.1f} fF (ps)", "kit"]
    return simple_table(header, rows)


def leakage_table(sheet, point, figures):
    ours, theirs = leakage_of(sheet.runs[point], sheet.ours), leakage_of(sheet.runs[point], sheet.kit)
    rows = []
    for state, value in ours.items():
        name = ordered(sheet.ours, state)
        figures.append(Figure(point, "leakage", name, value, theirs[state], "pW"))
        rows.append([name, shown(value, "pW"), shown(theirs[state], "pW"), percent(value, theirs[state])])
    return simple_table(["inputs", f"{sheet.cell} (pW)", f"{sheet.kit.label} (pW)", ""], rows)


def cell_table(sheet, figures):
    (our_sites, our_area, our_devices), (kit_sites, kit_area, kit_devices) = (
        footprint(side, sheet.sources) for side in (sheet.ours, sheet.kit))
    for title, ours_value, their_value, unit in (("width", our_sites, kit_sites, "sites"),
                                                 ("area", our_area, kit_area, "um2"),
                                                 ("MOS devices", our_devices, kit_devices, "devices")):
        figures.append(Figure("", title, "", ours_value, their_value, unit))
    rows = [["function", function_text(sheet.ours), function_text(sheet.kit)],
            ["width (sites)", f"{our_sites:g}", f"{kit_sites:g}"],
            ["area (um2)", shown(our_area, "um2"), shown(kit_area, "um2")],
            ["MOS devices in the extracted netlist", our_devices, kit_devices]]
    return simple_table(["", sheet.cell, sheet.kit.label], rows)


def pin_table(sheet, figures):
    rows = []
    for pin in sheet.ours.inputs:
        row = [pin, pin_kind(sheet.ours, pin), sheet.kit.ports[pin], pin_kind(sheet.kit, pin)]
        for point in sheet.points:
            ours, low, high = capacitance(sheet.ours, pin, point, sheet.sources)
            theirs, kit_low, kit_high = capacitance(sheet.kit, pin, point, sheet.sources)
            figures.append(Figure(point, "input capacitance", pin, ours, theirs, "fF"))
            row += [f"{shown(ours, 'fF')} ({shown(low, 'fF')} to {shown(high, 'fF')})",
                    f"{shown(theirs, 'fF')} ({shown(kit_low, 'fF')} to {shown(kit_high, 'fF')})"]
        rows.append(row)
    for output in sheet.ours.outputs:
        rows.append([output, "output", output, "output"] + [""] * (2 * len(sheet.points)))
    header = ["pin", "kind", "kit pin", "kind"]
    for point in sheet.points:
        header += [f"capacitance at {point} (fF)", "kit"]
    return simple_table(header, rows)


def reference_table(sheet, side, figures):
    """Worst against worst beside a kit cell that has pins of its own."""
    rows = []
    for point in sheet.points:
        result = sheet.runs[point]
        ours, theirs = compare.summary(result, sheet.ours), compare.summary(result, side)
        for name, title, unit in compare.FIGURES:
            if name in ours and name in theirs:
                figures.append(Figure(point, title, "", ours[name][0], theirs[name][0], unit))
                rows.append([f"{title} ({unit})", point, shown(ours[name][0], unit), ours[name][1],
                             shown(theirs[name][0], unit), theirs[name][1]])
    return simple_table(["figure", "point", sheet.cell, "where", side.label, "where"], rows)


def losses(figures):
    """Bullets of the figures the kit cell wins, one a point and figure."""
    groups = {}
    for figure in figures:
        if winner(figure.ours, figure.theirs, figure.unit) == "kit":
            groups.setdefault((figure.point, figure.title), []).append(figure)
    # the cell's own figures first, then point by point
    points = list(dict.fromkeys(["", *(figure.point for figure in figures)]))
    lines = []
    for (point, title), found in sorted(groups.items(), key=lambda item: points.index(item[0][0])):
        values = "; ".join((f"{figure.where}, " if figure.where else "")
                           + f"{shown(figure.ours, figure.unit)} against {shown(figure.theirs, figure.unit)} "
                           f"{figure.unit} ({percent(figure.ours, figure.theirs)})" for figure in found)
        lines.append(f"* {point + ', ' if point else ''}{title}: {values}")
    return lines


def names(items):
    return ", ".join(items[:-1]) + f" and {items[-1]}" if len(items) > 1 else items[0]


def fanout_section(sheet):
    passing = [pin for pin in sheet.ours.inputs if pin_kind(sheet.ours, pin) == "pass input"]
    if not passing:
        return [f"{sheet.cell} has no pass input, so no pass-pin fan-out limit applies to it.", ""]
    if sheet.fanout is None:
        return [f"The pass-pin fan-out limit of {names(passing)} is not measured yet.", ""]
    run, cells = sheet.fanout
    limits = cells.get(sheet.cell, {})
    measured = [pin for pin in passing if pin in limits]
    missing = [pin for pin in passing if pin not in limits]
    lines = []
    if measured:
        rows = [[pin, corner, count, f"{edge} in", shown(transistor, "ps"), shown(timed, "ps"), percent(timed, transistor),
                 f"{reference_pct:+.1f}% ({reference})", "fails" if fails else "passes"]
                for pin in measured
                for corner, count, edge, transistor, timed, reference, reference_pct, fails in limits[pin]["rows"]]
        lines += [f"sg13g2_inv_1 drives the pass input at transistor level and in OpenSTA with our Liberty ({run}), "
                  "and the same driver, counts and loads drive the kit's own sg13g2_xor2_1 A and B and "
                  "sg13g2_and2_1 A as the reference. A count fails where OpenSTA reads the pass pin more than 10 "
                  "points slower than the slowest reference input at that count, or more than 5% faster than "
                  "ngspice, on either edge of the driver's input at either corner. The limit is the count just "
                  "below the first that fails. The table gives the edge that comes closer to failing.", "",
                  simple_table(["pin", "corner", "pins driven", "edge", "transistor level (ps)", "OpenSTA (ps)", "",
                                "slowest kit input", ""], rows), "",
                  simple_table(["pin", "pass-pin fan-out limit"], [[pin, limits[pin]["limit"]] for pin in measured]),
                  ""]
    if missing:
        lines += [f"The pass-pin fan-out limit of {names(missing)} is not measured yet.", ""]
    return lines


def point_section(sheet, point, figures):
    process, vdd, temperature = compare.POINTS[POINTS[point]]
    heading = f"{point}: {process}, {vdd:.2f} V, {temperature:g} C"
    counts = names([str(count) for count in LOAD_COUNTS])
    result = sheet.runs[point]
    lines = [heading, "-" * len(heading), "",
             ".. rubric:: Delay and transition on the bench", "", timing_table(sheet, result, point, figures), "",
             ".. rubric:: Energy and current in one input cycle", "", cycle_table(sheet, result, point, figures),
             ""]
    if point in sheet.heavy:
        count = HEAVY[sheet.cell]
        into = f", {count} sg13g2_inv_1 loads"
        lines += [f".. rubric:: Delay and transition into {count} sg13g2_inv_1", "",
                  timing_table(sheet, sheet.heavy[point], point, figures, into), "",
                  f".. rubric:: Energy and current in one input cycle into {count} sg13g2_inv_1", "",
                  cycle_table(sheet, sheet.heavy[point], point, figures, into), ""]
    lines += [".. rubric:: Liberty's delay", ""]
    if sheet.composite:
        lines += [f"{sheet.kit.label} is no single kit cell and has no Liberty of its own, so the table gives our "
                  f"delays alone, at the input transition of the bench and into {counts} sg13g2_inv_1.", ""]
    else:
        lines += [f"Each cell's Liberty at the input transition its pin sees on the bench, into {counts} "
                  "sg13g2_inv_1.", ""]
    lines += [liberty_table(sheet, point, figures), "",
              ".. rubric:: Leakage in every input state", "", leakage_table(sheet, point, figures), ""]
    return lines


def plots_section(sheet):
    point = sheet.points[0]
    pin, state, _output = plotted_arc(sheet)
    kit = "" if sheet.composite else " and the kit's"
    return ["Plots", "-----", "",
            f".. figure:: {sheet.cell}_cycle.png", "",
            f"   Output voltage and cell supply current of {sheet.cell} and {sheet.kit.label} over one input cycle "
            f"of {arc_name(sheet, pin, state)} at {point}, our slowest arc, around its rising and falling edge.",
            "",
            f".. figure:: {sheet.cell}_liberty.png", "",
            f"   Delay against load at {point} from our Liberty{kit}, each input's timing group without a side "
            "condition, at the mean input transition of that pin on the bench.", ""]


def bench_section(sheet):
    counts = names([str(count) for count in LOAD_COUNTS])
    return ["The bench", "---------", "",
            "Both cells are their signoff extract netlists; drivers and loads are the kit's schematics. Every "
            f"input is driven by sg13g2_inv_1 from a {compare.SOURCE_RAMP * 1e12:g} ps ramp and each output drives "
            f"{compare.LOADS} sg13g2_inv_1 inputs, and the cell, its drivers and its loads each have their own "
            f"supply. An input rises {compare.EDGE_AT * 1e9:g} ns into the run and falls {HALF_PERIOD * 1e9:g} ns "
            "later, and each arc (an input and a state of the others that lets it switch an output) is a copy of "
            "its own. Delay runs from the input pin's 50% crossing to the output's, transition from 20% to 80%. "
            "Cell and driver energy are drawn from their own supplies over the whole cycle, and the peak current "
            "is the cell's.", "",
            f"The settle current is the cell's mean supply current from {compare.SETTLE_AT * 1e9:g} ns to "
            f"{(compare.SETTLE_AT + compare.SETTLE_WINDOW) * 1e9:g} ns after the input's 50% crossing. An inner "
            "node of a series stack that is still creeping toward its level through a device that is on shows in "
            "it, falling about as 1/t, so a cell and its kit neighbour read high on different arcs by the order "
            "of their stacks (doc/cells.rst, Settle current after an edge). The gate leakage of the loads while "
            "the output is high shows in it too. Leakage is the cell's own supply current at the operating point with ideal inputs "
            "and no load. The runs use Gear integration: the trapezoidal rule rings on the supply current by far "
            "more than a settle current of tens of pA.", "",
            "Liberty's delay is read from our Liberty (views/lib) and from the kit's, from the timing group whose "
            "condition holds in the arc's side state, at the input transition (20% to 80%) that the pin sees on "
            f"the bench and at loads of {counts} sg13g2_inv_1 inputs (the kit Liberty's capacitance of pin A). "
            "Both are interpolated within the tables' grid.", "",
            *([f"{sheet.cell} also drives {HEAVY[sheet.cell]} sg13g2_inv_1 inputs on a bench that is otherwise the "
               "same, because it drives the adder's leaves that fan out three times or more.", ""]
              if sheet.cell in HEAVY else []),
            "The project's tests hold this bench to our Liberty: driven by ideal ramps of the tables' second "
            "transition into a capacitor of their second load, a grid point of both, its delay, transition and "
            "cycle energy lie within 5% of the tables for every single-output cell. A lone sg13g2_inv_1, which "
            "has no stack, reads a settle current within 10% of its DC current on the same bench.", ""]


def text(sheet):
    figures = []
    cell, kit = sheet.cell, sheet.kit.label
    body = ["Cell", "----", "", cell_table(sheet, figures), "", "Pins", "----", "",
            "A pass input reaches a transistor's source or drain. Capacitance is Liberty's, the largest over "
            "input states, with the range over states in brackets.", "", pin_table(sheet, figures), ""]
    for point in sheet.points:
        body += point_section(sheet, point, figures)
    references = []
    for side in sheet.references:
        title = f"Beside {side.label} alone"
        found = []
        body += [title, "-" * len(title), "",
                 f"{side.label} does only part of the job and has pins of its own, so it is set beside {cell} "
                 "worst against worst, each figure the worst over arcs and side states.", "",
                 reference_table(sheet, side, found), ""]
        references.append((side.label, losses(found)))
    body += plots_section(sheet)
    body += ["Pass-pin fan-out", "----------------", "", *fanout_section(sheet)]
    body += bench_section(sheet)

    pin_map = names([f"{pin} on {sheet.kit.ports[pin]}" for pin in sheet.ours.inputs])
    head = [f".. Generated by {GENERATOR} from {sheet.stamp}. Do not edit.", "", cell, "=" * len(cell), "",
            f"{cell} is set beside {kit} on the extracted netlists of both cells, arc for arc with {pin_map}, "
            f"at {names(sheet.points)}. Lower is better on every figure.", ""]
    lost = losses(figures)
    if lost:
        head += [f"{kit} is better on these figures, each given as ours against the kit cell's:", "", *lost, ""]
    else:
        head += [f"{kit} is better on no figure of this datasheet.", ""]
    for label, found in references:
        if found:
            head += [f"Beside {label} alone, worst against worst, {label} is better on these:", "", *found, ""]
        else:
            head += [f"Beside {label} alone, worst against worst, {label} is better on no figure.", ""]
    return "\n".join(head + body).rstrip() + "\n"


def plotted_arc(sheet):
    point = sheet.points[0]
    slowest = compare.slowest([edge for edge in sheet.runs[point].edges if edge.side == sheet.ours.label])
    return slowest.pin, frozenset(state_of(slowest.state).items()), slowest.output


# plots

def figure_bytes(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80, metadata={"Software": None})
    return buffer.getvalue()


def column(side, waves, output):
    names = list(side.outputs)
    return waves[2] if output == names[0] else waves[5 + names.index(output) - 1]


def cycle_plot(sheet):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    point = sheet.points[0]
    pin, state, output = plotted_arc(sheet)
    result = sheet.runs[point]
    figure, axes = pyplot.subplots(2, 2, figsize=(9, 5.5), sharex="col", sharey="row")
    windows = ((compare.EDGE_AT - 0.1e-9, compare.EDGE_AT + 0.9e-9),
               (compare.EDGE_AT + HALF_PERIOD - 0.1e-9, compare.EDGE_AT + HALF_PERIOD + 0.9e-9))
    for side, colour in ((sheet.ours, "tab:blue"), (sheet.kit, "tab:orange")):
        own = {other: level for other, level in state}
        name = compare.state_name({other: own[other] for other in side.inputs if other != pin})
        waves = result.waves[(side.label, pin, name)]
        times = [1e9 * time for time in waves[0]]
        for position, (start, stop) in enumerate(windows):
            chosen = [index for index, time in enumerate(waves[0]) if start <= time <= stop]
            span = [times[index] for index in chosen]
            label = side.label if side is sheet.ours else f"{side.label} ({side.ports[pin]})"
            axes[0][position].plot(span, [waves[1][index] for index in chosen], color=colour, linestyle=":",
                                   linewidth=1, label=f"{label} input")
            axes[0][position].plot(span, [column(side, waves, output)[index] for index in chosen], color=colour,
                                   label=f"{label} {output}")
            axes[1][position].plot(span, [-1e6 * waves[3][index] for index in chosen], color=colour, label=label)
    for position, edge in enumerate(("rising", "falling")):
        axes[0][position].set_title(f"{pin} {edge}")
        axes[1][position].set_xlabel("time (ns)")
        for row in axes:
            row[position].grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("voltage (V)")
    axes[1][0].set_ylabel("cell supply current (uA)")
    axes[0][1].legend(fontsize=7, loc="center right")
    figure.suptitle(f"{sheet.cell} and {sheet.kit.label}, {arc_name(sheet, pin, state)}, {point}", fontsize=10)
    figure.tight_layout()
    data = figure_bytes(figure)
    pyplot.close(figure)
    return data


def liberty_plot(sheet):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    point = sheet.points[0]
    edges = [edge for edge in sheet.runs[point].edges if edge.side == sheet.ours.label]
    inputs = sheet.ours.inputs
    figure, axes = pyplot.subplots(1, len(inputs), figsize=(3.2 * len(inputs) + 1, 3.8), sharey=True,
                                   squeeze=False)
    sides = [sheet.ours] if sheet.composite else [sheet.ours, sheet.kit]
    colours = {(0, 0): "tab:blue", (0, 1): "tab:green", (1, 0): "tab:orange", (1, 1): "tab:red"}
    bench_load = 1e3 * LOAD_COUNTS[0] * load_capacitance(point)
    for axis, pin in zip(axes[0], inputs):
        seen = [edge.input_transition_ps for edge in edges if edge.pin == pin]
        transition = sum(seen) / len(seen)
        for number, side in enumerate(sides):
            for place, output in enumerate(side.outputs):
                for output_edge, style in (("rise", "-"), ("fall", "--")):
                    loads, delays = liberty_curve(side, output, pin, output_edge, transition, point, sheet.sources)
                    axis.plot(loads, delays, style, color=colours[(number, place)], marker=".",
                              label=f"{side.label}, {output} {output_edge}")
        axis.axvline(bench_load, color="grey", linewidth=0.6)
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
        axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
        axis.yaxis.set_minor_formatter(ticker.NullFormatter())
        axis.set_xlabel("load (fF)")
        kit_pin = "" if sheet.composite else f" ({sheet.kit.ports[pin]})"
        axis.set_title(f"{pin}{kit_pin}, input {transition:.0f} ps", fontsize=9)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0][0].set_ylabel("delay (ps)")
    axes[0][-1].legend(fontsize=7)
    figure.suptitle(f"{sheet.cell} and {sheet.kit.label}, Liberty at {point}; grey: the bench's load", fontsize=10)
    figure.tight_layout()
    data = figure_bytes(figure)
    pyplot.close(figure)
    return data


# the command

def renaming(source, side):
    """{pin of source: pin of side} between two sides of one cell under two pin maps."""
    if source.label != side.label or sorted(source.ports.values()) != sorted(side.ports.values()):
        raise DatasheetError(f"{source.label} and {side.label} are not one cell under two pin maps")
    return {pin: next(other for other in side.inputs if side.ports[other] == source.ports[pin])
            for pin in source.inputs}


def renamed(names, text, side):
    """A state name in the pins of side, in its order."""
    levels = {names[pin]: level for pin, level in state_of(text).items()}
    return compare.state_name({pin: levels[pin] for pin in side.inputs if pin in levels})


def shared(result, source, side):
    """(edges, cycles, waves) of side from a run that held source, the same cell under its own pin map."""
    names = renaming(source, side)
    edges = [replace(edge, pin=names[edge.pin], state=renamed(names, edge.state, side))
             for edge in result.edges if edge.side == source.label and edge.pin in names]
    cycles = [replace(cycle, pin=names[cycle.pin], state=renamed(names, cycle.state, side))
              for cycle in result.cycles if cycle.side == source.label and cycle.pin in names]
    waves = {(label, names[pin], renamed(names, state, side)): columns
             for (label, pin, state), columns in result.waves.items() if label == source.label and pin in names}
    return edges, cycles, waves


def shared_leakage(leakage, source, side):
    names = renaming(source, side)
    return {(side.label, renamed(names, state, side)): value
            for (label, state), value in leakage.items() if label == source.label}


def measured(cells, points, sides, runs, jobs):
    """{(cell, point, load count): compare.Result} of every run the datasheets need.

    A kit side runs once a point and load count, in the deck of the first cell that faces it, and every
    side's leakage comes from one operating point a point. A side is the same circuit in every deck and
    the time steps of a deck do not hang on what it holds, so a figure moves only within the solver's
    tolerances from one deck to another."""
    # each side's run
    decks, runner, kept = {}, {}, {}
    for cell in cells:
        for point in points:
            for loads in (compare.LOADS, HEAVY.get(cell)):
                if not loads:
                    continue
                job = (cell, point, loads)
                decks[job] = []
                for side in sides[cell]:
                    if (side.label, point, loads) not in runner:
                        runner[side.label, point, loads] = job
                        kept[side.label, point, loads] = side
                        decks[job].append(side)
    leaking = {side.label: side for cell in cells for side in sides[cell]}

    def folder(cell, point, loads):
        return Path(runs) / cell / (POINTS[point] if loads == compare.LOADS else f"{POINTS[point]}_loads{loads}")

    def one(job):
        try:
            if job[0] is None:
                directory = Path(runs) / "leakage" / POINTS[job[1]]
                return compare.run_leakage(list(leaking.values()), POINTS[job[1]], directory, OPTIONS)
            return transient(decks[job], job[1], folder(*job), loads=job[2])
        except (compare.BenchError, liberty.LibertyError, spice.SpiceError, ngspice.SimulationError,
                OSError) as error:
            cell = job[0] or "the leakage"
            raise DatasheetError(f"{cell} at {job[1]}: {error}") from None

    # the largest decks first, then the leakage of each point, which has no cell
    work = sorted(decks, key=lambda job: -weight(decks[job])) + [(None, point, None) for point in points]
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        results = dict(zip(work, pool.map(one, work)))
    except KeyboardInterrupt:
        ngspice.stop()
        raise
    finally:
        pool.shutdown(cancel_futures=True)

    def result(cell, point, loads):
        # the cell's own sides, each from the run that held it
        edges, cycles, waves, leakage = [], [], {}, {}
        for side in sides[cell]:
            source = kept[side.label, point, loads]
            found = shared(results[runner[side.label, point, loads]], source, side)
            edges += found[0]
            cycles += found[1]
            waves.update(found[2])
            leakage.update(shared_leakage(results[None, point, None], leaking[side.label], side))
        return compare.Result(POINTS[point], sides[cell], edges, cycles, leakage, waves)

    return {job: result(*job) for job in decks}


def make(cells, points, sources, runs, out, stamp, jobs):
    """{path: text or bytes} of every datasheet, or DatasheetError; nothing is written here."""
    check(cells, points, sources)
    fanout = read_fanout(sources.fanout)
    sides = {cell: sides_of(cell, sources) for cell in cells}
    for cell, found in sides.items():
        if not mapped(found[0], found[1]):
            raise DatasheetError(f"{cell}: its first kit neighbour {found[1].label} has no pin map onto it")
    results = measured(cells, points, sides, runs, jobs)

    texts = {}
    for cell in cells:
        found = {point: results[cell, point, compare.LOADS] for point in points}
        heavy = {point: results[cell, point, HEAVY[cell]] for point in points if cell in HEAVY}
        sheet = Sheet(cell, sides[cell], found, heavy, sources, stamp, fanout)
        try:
            texts[Path(out) / f"{cell}.rst"] = text(sheet)
            texts[Path(out) / f"{cell}_cycle.png"] = cycle_plot(sheet)
            texts[Path(out) / f"{cell}_liberty.png"] = liberty_plot(sheet)
        except (liberty.LibertyError, spice.SpiceError) as error:
            raise DatasheetError(f"{cell}: {error}") from None
    return texts
