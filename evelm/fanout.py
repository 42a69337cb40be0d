"""Pass-pin fan-out limits: sg13g2_inv_1 into N copies of a pass input, in ngspice against OpenSTA."""

import argparse
import datetime
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from evelm import bench, liberty, ngspice, spice
from evelm.cells import CELLS, schematic

COUNTS = (1, 2, 4, 8)
CORNERS = ("typ", "slow")
# A pass pin fails where OpenSTA reads it more than 10 points slower than the slowest of the kit's own
# inputs on the same bench, or more than 5% faster than ngspice.
SLOWER = 0.10
FASTER = 0.05
REFERENCES = (("sg13g2_xor2_1", "A"), ("sg13g2_xor2_1", "B"), ("sg13g2_and2_1", "A"))
# every count a bisection can ask for
REFERENCE_COUNTS = tuple(range(1, COUNTS[-1] + 1))
DRIVER = "sg13g2_inv_1"
LOAD = "sg13g2_inv_1"
# each copy's output into four sg13g2_inv_1, as on the comparison bench
LOADS = 4
# the kit's second index point, 20% to 80%, so the driver's own tables need no interpolation
TRANSITION_NS = 0.0966
EDGE_AT = 0.2e-9
# The slowest delay of make fanout is 0.61 ns. Against the half period of 3 ns it had, 2 ns moves no delay
# by more than 0.03% (0.10% on the schematics that tests/test_fanout.py runs) and no reading by more than
# 0.03 points, where the reading nearest a bound is 0.46 points from it.
HALF_PERIOD = 2e-9
# The run ends this long after the driver's falling input; a crossing after the end fails its meas, and
# with it the run.
TAIL = 1.5e-9
STEP = 5e-12
MARKER = "FANOUT"
ABORTS = ("timestep too small", "simulation(s) aborted")
EXTRACTED = Path("build/extracted")
LIBERTY = Path("views/lib")
OUT = Path("doc/datasheets/fanout.json")
GENERATOR = "evelm.fanout (make fanout)"


class FanoutError(Exception):
    pass


# pass inputs

def pass_inputs(subckt, outputs):
    """Input ports that reach a transistor's source or drain, in port order."""
    outputs = {output.lower() for output in outputs}
    channels = {net for device in subckt.devices for net in device.channel()}
    return [port for port in subckt.ports
            if port.lower() not in spice.RAILS and port.lower() not in outputs and port.lower() in channels]


def schematic_pass_inputs(name):
    if name not in CELLS:
        raise FanoutError(f"unknown cell {name}; the library has {', '.join(sorted(CELLS))}")
    try:
        subckt = spice.read(schematic(name), name)
    except spice.SpiceError as error:
        raise FanoutError(str(error)) from None
    return pass_inputs(subckt, [output for output, _ in CELLS[name].outputs])


# agreement and the search

def error(transistor, sta):
    """OpenSTA's delay against the transistor-level one, as a signed share of the latter."""
    if not transistor > 0 or not sta > 0:
        raise FanoutError(f"delays must be above 0, not {transistor} (transistor level) and {sta} (OpenSTA)")
    return (sta - transistor) / transistor


def is_figure(value):
    """A signed error that a verdict can use: a number, not a flag or NaN."""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and value == value


def slowest_reference(references, edge):
    """(name, error) of the reference input that OpenSTA reads slowest against ngspice on one edge."""
    if not references:
        raise FanoutError("no reference input to hold the pass pin against")
    for name, edges in references.items():
        if not is_figure(edges.get(edge) if isinstance(edges, dict) else None):
            raise FanoutError(f"reference {name} has no {edge} figure")
    name = max(sorted(references), key=lambda name: references[name][edge])
    return name, references[name][edge]


@dataclass
class Reading:
    """A pass pin at one count and corner: its error on each edge and the slowest reference's."""

    count: int
    pin: dict
    references: dict

    def verdicts(self):
        """(edge, error, reference name, reference error, fails) for each edge."""
        found = []
        for edge in ("rise", "fall"):
            value = self.pin.get(edge)
            if not is_figure(value):
                raise FanoutError(f"the pass pin has no {edge} figure at {self.count} copies")
            name, reference = slowest_reference(self.references, edge)
            found.append((edge, value, name, reference, value - reference > SLOWER or value < -FASTER))
        return found

    def fails(self):
        return any(verdict[-1] for verdict in self.verdicts())

    def reason(self):
        for edge, value, name, reference, fails in self.verdicts():
            if not fails:
                continue
            if value < -FASTER:
                return f"{100 * -value:.1f}% fast on the {edge} edge"
            return (f"{100 * (value - reference):.1f} points slower than {name} ({100 * value:+.1f}% against "
                    f"{100 * reference:+.1f}%) on the {edge} edge")
        return "within both bounds"


@dataclass
class Limit:
    count: int
    readings: dict
    # passed at every count tried, so the true limit may be higher
    open: bool

    def reason(self):
        if self.open:
            return f"within both bounds at every count tried, up to {self.count}"
        failed = min(count for count, reading in self.readings.items() if reading.fails())
        copies = "1 copy" if failed == 1 else f"{failed} copies"
        return f"first fails at {copies}, {self.readings[failed].reason()}"


def search(measure, counts=COUNTS):
    """The count just below the first count at which the pass pin fails, 0 where it fails at one copy.

    measure(counts) gives {count: Reading} for each count asked. After the first count that fails, the
    counts between it and the last that passed are bisected."""
    counts = sorted(set(counts))
    if not counts or counts[0] < 1:
        raise FanoutError(f"the counts must be 1 or more, not {counts}")
    readings = {}

    def taken(asked):
        found = dict(measure(tuple(asked)))
        missing = [count for count in asked if count not in found]
        if missing:
            raise FanoutError(f"no figure for {', '.join(map(str, missing))} copies")
        readings.update({count: found[count] for count in asked})

    taken(counts)
    passed, failed = 0, None
    for count in counts:
        if readings[count].fails():
            failed = count
            break
        passed = count
    if failed is None:
        return Limit(passed, readings, True)

    while failed - passed > 1:
        middle = (passed + failed) // 2
        taken([middle])
        if readings[middle].fails():
            failed = middle
        else:
            passed = middle
    return Limit(passed, dict(sorted(readings.items())), False)


# the deck and the netlist

@dataclass
class Case:
    """One pass pin of one cell, with the other inputs at one state."""

    cell: str
    pin: str
    state: dict
    outputs: tuple
    inputs: list
    logics: dict = field(default_factory=dict)

    def switched(self, rising):
        """(output, output rises) for every output that an input edge of the driver switches; the driver
        inverts, so a rising edge takes the pin low."""
        before, after = (1, 0) if rising else (0, 1)
        found = []
        for output in self.outputs:
            low = self.logics[output]({**self.state, self.pin: before})
            high = self.logics[output]({**self.state, self.pin: after})
            if low != high:
                found.append((output, bool(high)))
        return found


def outputs_of(cell):
    """(output, function) of one of our cells or of a kit cell."""
    if cell in CELLS:
        return list(CELLS[cell].outputs)
    try:
        return [liberty.output(cell)]
    except liberty.LibertyError as error:
        raise FanoutError(str(error)) from None


def pin_cases(cell, pin, inputs):
    logics = {}
    for output, function in outputs_of(cell):
        logics[output] = liberty.expression(function)[0]
    others = [other for other in inputs if other != pin]
    found = []
    for levels in product((0, 1), repeat=len(others)):
        case = Case(cell, pin, dict(zip(others, levels)), tuple(logics), inputs, logics)
        if case.switched(True):
            found.append(case)
    if not found:
        raise FanoutError(f"{cell}: no state of the other inputs lets {pin} switch an output")
    return found


def tag(index, count):
    return f"s{index}n{count}"


def spice_deck(cases, counts, netlists, header, vdd, ramp, late=0):
    """The driver of each case and count into one copy of the cell that stands for all of them.

    The copies of a count are alike and driven from one net, so they are one instance with the multiplier
    m at the count, which ngspice carries into every device and capacitor of the cell, and each output's
    loads are one sg13g2_inv_1 at the count times LOADS: the same circuit, in about a quarter of the devices."""
    rise, fall = EDGE_AT, EDGE_AT + HALF_PERIOD
    lines = [f"* {cases[0].cell} {cases[0].pin}: {DRIVER} into {', '.join(map(str, counts))} copies",
             f".include {header}"]
    lines += [f".include {path}" for path in dict.fromkeys(netlists.values())]
    lines += ["", f"vdd vdd 0 {vdd}",
              f"vin in 0 pwl(0 0 {rise:g} 0 {rise + ramp:g} {vdd} {fall:g} {vdd} {fall + ramp:g} 0)"]
    subckts = {name: spice.read(path, name) for name, path in netlists.items()}
    measures = []
    for index, case in enumerate(cases):
        for count in counts:
            group = tag(index, count)
            lines += ["", f"* {case.pin} with {state_name(case.state)}, {count} copies",
                      instance(f"xd_{group}", subckts[DRIVER], {"a": "in", "y": f"{group}_drive"})]
            nets = {case.pin.lower(): f"{group}_drive"}
            nets.update({pin.lower(): ("vdd" if level else "0") for pin, level in case.state.items()})
            nets.update({output.lower(): f"{group}_{output.lower()}" for output in case.outputs})
            lines.append(f"{instance(f'xc_{group}', subckts[case.cell], nets)} m={count}")
            for output in case.outputs:
                net = f"{group}_{output.lower()}"
                lines.append(f"{instance(f'xl_{group}_{output.lower()}', subckts[LOAD], {'a': net, 'y': f'{net}_l'})}"
                             f" m={count * LOADS}")
            for rising in (True, False):
                for output, up in case.switched(rising):
                    name = simulated_name(group, output, rising)
                    start = rise if rising else fall
                    measures.append(
                        f"meas tran {name} trig v(in) val={vdd / 2:g} {'rise' if rising else 'fall'}=1 "
                        f"td={start - 1e-12:g} targ v({group}_{output.lower()}) val={vdd / 2:g} "
                        f"{'rise' if up else 'fall'}=1 td={start - 1e-12:g}")
                    measures.append(f'echo "{MARKER} {name} $&{name}"')
    control = [f"tran {STEP:g} {fall + TAIL + late * STEP:g} 0 {STEP:g}", *measures]
    return "\n".join(lines) + "\n\n" + ngspice.control(control)


def simulated_name(group, output, rising):
    """ngspice's delay of a group's copies; OpenSTA's of one copy is copy_name()."""
    return f"d_{group}_{output.lower()}_{'rise' if rising else 'fall'}"


def copy_name(group, copy, output, rising):
    return f"d_{group}_{copy}_{output.lower()}_{'rise' if rising else 'fall'}"


def instance(name, subckt, nets):
    try:
        return bench.instance(name, subckt, nets, subckt.name)
    except KeyError as error:
        raise FanoutError(f"{subckt.name}: {error.args[0]}") from None


def state_name(state):
    return " ".join(f"{pin}={level}" for pin, level in state.items()) or "no other input"


def verilog(cases, counts):
    ports, body = [], []
    for index, case in enumerate(cases):
        for count in counts:
            group = tag(index, count)
            ports.append(f"in_{group}")
            body.append(f"  {DRIVER} xd_{group} (.A(in_{group}), .Y({group}_drive));")
            for copy in range(count):
                pins = [f".{case.pin}({group}_drive)"]
                pins += [f".{pin}(1'b{level})" for pin, level in case.state.items()]
                pins += [f".{output}({group}_c{copy}_{output.lower()})" for output in case.outputs]
                body.append(f"  {case.cell} xc_{group}_{copy} ({', '.join(pins)});")
                for output in case.outputs:
                    net = f"{group}_c{copy}_{output.lower()}"
                    body += [f"  {LOAD} xl_{group}_{copy}_{output.lower()}_{load} (.A({net}), .Y());"
                             for load in range(LOADS)]
    return "\n".join([f"module fanout ({', '.join(ports)});", f"  input {', '.join(ports)};", *body,
                      "endmodule"]) + "\n"


STA_SCRIPT = """package require json
foreach lib {{{libraries}}} {{
  read_liberty $lib
}}
read_verilog fanout.v
link_design fanout
create_clock -name edge -period 100
set_input_delay 0 -clock edge [all_inputs]
set_input_transition {transition} [all_inputs]

proc arrival {{port edge pin output_edge}} {{
  sta::redirect_string_begin
  report_checks -unconstrained -${{edge}}_from [get_ports $port] -${{output_edge}}_through [get_pins $pin] \\
    -format json
  set report [json::json2dict [sta::redirect_string_end]]
  set paths [dict get $report checks]
  if {{ [llength $paths] != 1 }} {{
    error "found [llength $paths] paths from $port $edge through $pin $output_edge, not one"
  }}
  foreach point [dict get [lindex $paths 0] source_path] {{
    if {{ [dict get $point pin] eq $pin }} {{
      return [dict get $point arrival]
    }}
  }}
  error "the path from $port through $pin does not reach $pin"
}}

{queries}
"""


def sta_script(cases, counts, libraries):
    queries = []
    for index, case in enumerate(cases):
        for count in counts:
            group = tag(index, count)
            for copy in range(count):
                for rising in (True, False):
                    for output, up in case.switched(rising):
                        edge, output_edge = ("rise" if rising else "fall"), ("rise" if up else "fall")
                        name = copy_name(group, copy, output, rising)
                        queries.append(f'puts "{MARKER} {name} [arrival in_{group} {edge} '
                                       f'xc_{group}_{copy}/{output} {output_edge}]"')
    return STA_SCRIPT.format(libraries=" ".join(str(path) for path in libraries), transition=TRANSITION_NS,
                             queries="\n".join(queries))


# running

def marked(text, source):
    values = {}
    for line in text.splitlines():
        if not line.startswith(MARKER + " "):
            continue
        fields = line.split()
        try:
            values[fields[1]] = float(fields[2])
        except (IndexError, ValueError):
            raise FanoutError(f"{source}: cannot read {line.strip()!r}") from None
    return values


def simulate(directory, deck):
    records = ngspice.run(directory, "fanout", deck, MARKER)
    return {fields[0]: value for fields, value in records}


def simulated(directory, decks, simulator):
    """ngspice 45 aborts some transients at their stop time (design review, R7), so an abort is tried
    once more one step later, and a second abort fails."""
    for late in (0, 1):
        try:
            return simulator(directory, decks(late))
        except ngspice.SimulationError as error:
            if late or not any(word in str(error).lower() for word in ABORTS):
                raise FanoutError(f"the simulation failed: {error}") from None


def time_it(directory, script):
    (Path(directory) / "fanout.tcl").write_text(script)
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "fanout.tcl"], cwd=directory,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise FanoutError("sta (OpenSTA) not found on PATH") from None
    text = done.stdout + done.stderr
    (Path(directory) / "sta.log").write_text(text)
    warnings = [line for line in text.splitlines() if re.match(r"(Warning|Error)\b", line)]
    if done.returncode != 0 or warnings:
        reason = warnings[0] if warnings else f"exit {done.returncode}"
        raise FanoutError(f"OpenSTA failed ({Path(directory) / 'sta.log'}): {reason}")
    return marked(done.stdout, "OpenSTA")


@dataclass(frozen=True)
class Setting:
    name: str
    process: str
    vdd: float
    temp: float
    library: str
    kit: Path
    ramp: float


def setting(name):
    from evelm.char import CharError, corner

    try:
        found = corner(name)
        kit = liberty.kit_lib(name)
    except (CharError, liberty.LibertyError, spice.SpiceError) as error:
        raise FanoutError(str(error)) from None
    return Setting(name, found.process, found.vdd, found.temp, found.library, kit,
                   found.ramp(TRANSITION_NS))


def netlists(cell, folder):
    found = {}
    for name in (DRIVER, LOAD, cell):
        path = (Path(folder) / f"{name}.spice").resolve()
        if not path.is_file():
            raise FanoutError(f"no netlist {path} for {name}; run signoff extract signoff/evelm.toml {name}")
        try:
            spice.read(path, name)
        except spice.SpiceError as error:
            raise FanoutError(str(error)) from None
        found[name] = path
    return found


def figures(cases, counts, where, folder, libraries, directory, simulator=simulate, timer=time_it):
    """{(case index, count): {edge: (transistor-level s, OpenSTA s)}}, each the worst copy's: OpenSTA times
    every copy, and ngspice's one instance stands for them all."""
    directory = ngspice.workdir(directory)
    try:
        header = ngspice.header_file(directory, None, where.process, where.temp)
    except (ngspice.SimulationError, spice.SpiceError) as error:
        raise FanoutError(str(error)) from None
    paths = netlists(cases[0].cell, folder)
    transistor = simulated(directory, lambda late: spice_deck(cases, counts, paths, header, where.vdd,
                                                              where.ramp, late), simulator)
    (directory / "fanout.v").write_text(verilog(cases, counts))
    timed = timer(directory, sta_script(cases, counts, libraries))

    found = {}
    for index, case in enumerate(cases):
        for count in counts:
            group = tag(index, count)
            edges = {}
            for rising in (True, False):
                edge = "rise" if rising else "fall"
                pairs = []
                for copy in range(count):
                    for output, _ in case.switched(rising):
                        names = simulated_name(group, output, rising), copy_name(group, copy, output, rising)
                        for name, values, source in zip(names, (transistor, timed), ("ngspice", "OpenSTA")):
                            if name not in values:
                                raise FanoutError(f"{source} gave no {name} ({directory})")
                        pairs.append((transistor[names[0]], timed[names[1]]))
                edges[edge] = max(pairs)
            found[index, count] = edges
    return found


def cases_of(cell, pin, folder):
    subckt = spice.read(netlists(cell, folder)[cell], cell)
    outputs = [output for output, _ in outputs_of(cell)]
    return pin_cases(cell, pin, [port for port in subckt.ports
                                 if port.lower() not in spice.RAILS and port not in outputs])


def checked(libraries):
    for path in libraries:
        if not Path(path).is_file():
            raise FanoutError(f"no Liberty {path}")
    return libraries


def measure_reference(cell, pin, where, directory, folder=EXTRACTED, libraries=None, simulator=simulate,
                      timer=time_it):
    """{count: {edge: signed error}} of one of the kit's inputs at every count a search can ask for."""
    cases = cases_of(cell, pin, folder)
    libraries = checked(libraries or [where.kit])
    taken = figures(cases, REFERENCE_COUNTS, where, folder, libraries, directory, simulator, timer)
    return {count: edge_errors(cases, taken, count)[0] for count in REFERENCE_COUNTS}, cases, taken


def measure_pin(cell, pin, where, directory, references, folder=EXTRACTED, libraries=None, counts=COUNTS,
                simulator=simulate, timer=time_it):
    """The limit of one pass pin at one corner against the references' errors at the same corner
    ({name: {count: {edge: error}}}), and every figure taken on the way."""
    cases = cases_of(cell, pin, folder)
    libraries = checked(libraries or [where.kit, (LIBERTY / f"{where.library}.lib").resolve()])
    directory = Path(directory)
    taken = {}

    def measured(asked):
        batch = figures(cases, asked, where, folder, libraries, directory / f"n{'_'.join(map(str, asked))}",
                        simulator, timer)
        taken.update(batch)
        found = {}
        for count in asked:
            missing = [name for name, errors in references.items() if count not in errors]
            if missing or not references:
                raise FanoutError(f"no reference figure at {count} copies for {', '.join(missing) or 'any input'}")
            found[count] = Reading(count, edge_errors(cases, batch, count)[0],
                                   {name: errors[count] for name, errors in references.items()})
        return found

    limit = search(measured, counts)
    return limit, cases, taken


def edge_errors(cases, taken, count):
    """{edge: signed error} at one count, each at the edge's slowest state, and that state's index per edge."""
    errors, states = {}, {}
    for edge in ("rise", "fall"):
        index = max(range(len(cases)), key=lambda i: taken[i, count][edge][0])
        states[edge] = index
        errors[edge] = error(*taken[index, count][edge])
    return errors, states


# every pass pin at every corner, and the record

def edge_record(cases, taken, count, edge, index):
    transistor, sta = taken[index, count][edge]
    return {"state": state_name(cases[index].state), "transistor_ps": round(1e12 * transistor, 2),
            "opensta_ps": round(1e12 * sta, 2), "error_pct": round(100 * error(transistor, sta), 2)}


def record(cases, taken, limit):
    counts = {}
    for count in sorted({count for _, count in taken}):
        _errors, states = edge_errors(cases, taken, count)
        reading = limit.readings[count]
        entry = {}
        for edge, value, name, reference, fails in reading.verdicts():
            entry[edge] = {**edge_record(cases, taken, count, edge, states[edge]), "reference": name,
                           "reference_pct": round(100 * reference, 2), "fails": fails}
        entry["fails"] = reading.fails()
        counts[str(count)] = entry
    return {"limit": limit.count, "open": limit.open, "reason": limit.reason(), "counts": counts}


def reference_record(cases, taken):
    counts = {}
    for count in REFERENCE_COUNTS:
        _errors, states = edge_errors(cases, taken, count)
        counts[str(count)] = {edge: edge_record(cases, taken, count, edge, index) for edge, index in states.items()}
    return counts


def reference_name(cell, pin):
    return f"{cell} {pin}"


def pass_pins(cells):
    found = []
    for cell in cells:
        found += [(cell, pin) for pin in schematic_pass_inputs(cell)]
    return found


def measure_all(cells, corners, jobs, directory, folder=EXTRACTED, liberty_folder=LIBERTY, log=print,
                simulator=simulate, timer=time_it):
    """({cell: {pin: {limit, open, reason, corners: {library: record}}}}, {library: {reference: counts}});
    the pin's limit is the smaller of its corners'. The kit's reference inputs run first, on the same
    driver, counts and loads."""
    settings = [setting(name) for name in corners]
    for where in settings:
        path = Path(liberty_folder) / f"{where.library}.lib"
        if not path.is_file():
            raise FanoutError(f"no Liberty {path}")
    pins = pass_pins(cells)
    for cell in dict.fromkeys([cell for cell, _ in pins] + [cell for cell, _ in REFERENCES]):
        netlists(cell, folder)

    def run(work, one):
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            try:
                return list(pool.map(one, work))
            except BaseException:
                ngspice.stop()
                raise

    def reference(item):
        cell, pin, where = item
        return measure_reference(cell, pin, where, Path(directory) / f"{cell}_{pin}_{where.name}", folder,
                                 [where.kit], simulator, timer)

    work = [(cell, pin, where) for cell, pin in REFERENCES for where in settings]
    references, kept = {}, {}
    for (cell, pin, where), (errors, cases, taken) in zip(work, run(work, reference)):
        references.setdefault(where.name, {})[reference_name(cell, pin)] = errors
        kept.setdefault(where.library, {})[reference_name(cell, pin)] = reference_record(cases, taken)

    def one(item):
        cell, pin, where = item
        libraries = [where.kit, (Path(liberty_folder) / f"{where.library}.lib").resolve()]
        limit, cases, taken = measure_pin(cell, pin, where, Path(directory) / f"{cell}_{pin}_{where.name}",
                                          references[where.name], folder, libraries, COUNTS, simulator, timer)
        log(f"{cell} {pin} at {where.library}: limit {limit.count}, {limit.reason()}")
        return record(cases, taken, limit)

    work = [(cell, pin, where) for cell, pin in pins for where in settings]
    found = {}
    for (cell, pin, where), result in zip(work, run(work, one)):
        entry = found.setdefault(cell, {}).setdefault(pin, {"corners": {}})
        entry["corners"][where.library] = result
    for cell, pins_ in found.items():
        for pin, entry in pins_.items():
            worst_corner = min(entry["corners"].values(), key=lambda result: result["limit"])
            entry.update(limit=worst_corner["limit"], open=all(result["open"] for result in entry["corners"].values()),
                         reason=worst_corner["reason"])
            pins_[pin] = {key: entry[key] for key in ("limit", "open", "reason", "corners")}
    return found, kept


def limits(path=None):
    """{cell: {pin: limit}} from the measured figures."""
    path = Path(path) if path else Path(__file__).resolve().parents[1] / OUT
    try:
        data = json.loads(path.read_text())
        return {cell: {pin: int(entry["limit"]) for pin, entry in pins.items()}
                for cell, pins in data["cells"].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise FanoutError(f"cannot read the limits from {path}: {error}") from None


def versions():
    try:
        found = {"ngspice": ngspice.version()}
    except ngspice.SimulationError:
        found = {"ngspice": "unknown"}
    try:
        text = subprocess.run(["sta", "-version"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired):
        text = ""
    match = re.search(r"\d+\.\d+\.\d+", text)
    found["opensta"] = match.group(0) if match else "unknown"
    return found


def main(argv=None):
    from evelm.output import stop_on_terminate

    with stop_on_terminate():
        return command(argv)


def command(argv):
    import resource

    from evelm.cli import once, stopped
    from evelm.output import WriteError, write, writable

    parser = argparse.ArgumentParser(prog="python -m evelm.fanout", description="pass-pin fan-out limits")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS), help="cell names (default: every cell)")
    parser.add_argument("--corner", default=",".join(CORNERS), help="kit corners, comma separated")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, 1 or more")
    parser.add_argument("--netlists", default=str(EXTRACTED), help="folder of CELL.spice and sg13g2_inv_1.spice")
    parser.add_argument("--lib", default=str(LIBERTY), help="folder of our Liberty files")
    parser.add_argument("--work", default="build/fanout", help="folder for the decks and logs")
    parser.add_argument("--out", default=str(OUT), help="the JSON file to write, or - for standard output")
    args = parser.parse_args(argv)

    start, children = time.perf_counter(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        unknown = [cell for cell in args.cells if cell not in CELLS]
        if unknown:
            raise FanoutError(f"unknown cell {', '.join(unknown)}; the library has {', '.join(sorted(CELLS))}")
        corners = once(args.corner, "corner", FanoutError)
        if not corners:
            raise FanoutError("no corner given")
        if args.jobs < 1:
            raise FanoutError(f"--jobs {args.jobs}: at least one ngspice run is needed")
        out = Path(args.out)
        writable(out.parent)
        found, references = measure_all(args.cells, corners, args.jobs, Path(args.work), Path(args.netlists),
                                        Path(args.lib))
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        wall = time.perf_counter() - start
        cpu = used.ru_utime + used.ru_stime - children.ru_utime - children.ru_stime
        data = {
            "generator": f"{GENERATOR}; do not edit",
            "run": {"date": datetime.date.today().isoformat(), **versions(), "wall_s": round(wall, 1),
                    "cpu_s": round(cpu, 1), "netlists": args.netlists, "liberty": args.lib},
            "bench": {"driver": DRIVER, "loads": f"{LOADS} {LOAD} on every copy's output",
                      "input_transition_ns": TRANSITION_NS, "counts": list(COUNTS),
                      "slower_points": 100 * SLOWER, "faster_pct": 100 * FASTER,
                      "references": [reference_name(cell, pin) for cell, pin in REFERENCES],
                      "rule": "a pin fails at a count where, on either edge at either corner, OpenSTA reads it more "
                              "than slower_points slower than the slowest reference or more than faster_pct faster "
                              "than ngspice; the limit is the count below the first failure",
                      "state": "per edge, the other inputs at the state whose copies are slowest at transistor level",
                      "delay": "driver input 50% to copy output 50%, worst copy",
                      "edges": "rise and fall name the driver's input edge, so the pass pin falls on rise"},
            "cells": found,
            "references": references,
        }
        text = json.dumps(data, indent=1) + "\n"
        if args.out == "-":
            sys.stdout.write(text)
        else:
            write({out: text})
    except (FanoutError, WriteError, OSError) as error:
        print(f"evelm.fanout: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt as error:
        return stopped(error)
    print(f"wrote {out}: {wall:.1f} s wall, {cpu:.1f} s CPU", file=sys.stderr if args.out == "-" else sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
