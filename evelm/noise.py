"""Supply noise of the block's adders: each adder as placed, its cells' extracted netlists and its routed
net capacitance, fed through a series R-L supply in ngspice."""

import random
import re
from dataclasses import dataclass, field
from pathlib import Path

from evelm import liberty, ngspice, spice
from evelm.tables import simple_table

STYLES = ("hybrid", "hybrid_x1", "static", "kit", "yosys", "ripple")
CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}

# supply: a bond wire and package lead on each rail
RAIL_OHM = 0.5
RAIL_HENRY = 1e-9
# The SPEF holds no supply net, so the block's registers at rest stand for the on-die decoupling: their
# count from the SPEF times one register's rail capacitance, by AC at 100 MHz.
REGISTER = "sg13g2_dfrbpq_1"
DECAP_HZ = 100e6

DRIVER = "sg13g2_buf_1"
SETTLE = 1e-9
# The truncation-error tolerance is tightened from ngspice's 7 to 1 so that the solver refines its step at
# every edge. At 7, the share's 10 ps di/dt on the hybrid deck moved 17% between a 10 ps and a 5 ps largest
# step; at 1 it moves under 1% from 20 ps to 10 ps and lies within 6% of a 2.5 ps run. At 2 the kit deck's
# share di/dt over 10 ps moved 7.6% between a 40 ps and a 20 ps largest step.
TRTOL = 1
# The largest step stays at 20 ps. At 40 ps the hybrid and kit decks at typ held every figure of the report
# within 1.7% of 20 ps, but the yosys share's di/dt over 10 ps at typ moved 6.0% and the ideal-rails run's
# total di/dt over 10 ps 7.7%, which took the R-L check's ratio from 0.94 to 1.03, and 40 ps saved only 4% of
# the kit deck's Newton iterations. Past 40 ps the solver rejects more of its time points than it saves.
MAX_STEP = 20e-12
# The solver stays Sparse 1.3. KLU took 5% less CPU on the kit deck, but on the ideal-rails deck its operating
# point failed gmin and source stepping and took 700 s.
# node voltages are sampled for counting swings; currents go onto a uniform grid for di/dt, RMS and spectrum
SAMPLE = 10e-12
GRID = 1e-12
WINDOWS = (10e-12, 50e-12)
SPECTRUM_HZ = 10e9
BAND_HZ = 100e6
SEED = 1
PAIRS = 64
# the pair before the all-bits step (0x00 and 0x00, then 0xFF and 0xFF)
STEP_AT = 31
PATTERN_A = 0x7F


class NoiseError(Exception):
    pass


# the routed block's parasitics

@dataclass
class Net:
    name: str
    capacitance: float
    pins: list = field(default_factory=list)


def unescape(name):
    return name.replace("\\", "")


def read_spef(path):
    """Nets of a SPEF file by name: total capacitance in farads and pins (instance, pin, direction, cell)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    scale = {"FF": 1e-15, "PF": 1e-12}
    if not units or units.group(2).upper() not in scale:
        raise NoiseError(f"{path} has no *C_UNIT in FF or PF")
    unit = float(units.group(1)) * scale[units.group(2).upper()]
    names = {}
    section = text.split("*NAME_MAP", 1)[1].split("*D_NET", 1)[0] if "*NAME_MAP" in text else ""
    for line in section.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].startswith("*"):
            names[words[0]] = unescape(words[1])

    def name(token):
        return names.get(token, unescape(token))

    nets = {}
    for block in re.findall(r"^\*D_NET (.*?)^\*END", text, re.M | re.S):
        lines = block.splitlines()
        head = lines[0].split()
        if len(head) != 2:
            raise NoiseError(f"{path}: unparsed *D_NET line {lines[0]!r}")
        net = Net(name(head[0]), float(head[1]) * unit)
        connections = block.split("*CONN", 1)[1].split("*CAP", 1)[0] if "*CONN" in block else ""
        for line in connections.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0] == "*I" and len(words) >= 3 and ":" in words[1]:
                instance, pin = words[1].rsplit(":", 1)
                cell = words[words.index("*D") + 1] if "*D" in words else ""
                net.pins.append((name(instance), pin, words[2], cell))
            elif words[0] == "*P" and len(words) >= 3:
                net.pins.append(("", name(words[1]), words[2], ""))
            else:
                raise NoiseError(f"{path}: unparsed connection {line.strip()!r} of {net.name}")
        nets[net.name] = net
    if not nets:
        raise NoiseError(f"{path} holds no *D_NET")
    return nets


# one adder of the block

@dataclass
class Adder:
    style: str
    cells: dict                 # instance: cell
    pins: dict                  # (instance, pin): net
    nets: dict                  # net: Net
    operands: dict              # net: operand bit, a0..a7 b0..b7 cin
    results: dict               # net: result bit, s0..s7 cout
    directions: dict = field(default_factory=dict)    # (instance, pin): I or O

    def outputs(self, instance):
        return [pin for (name, pin), direction in self.directions.items() if name == instance and direction == "O"]


OPERAND = re.compile(r"^(\w+)_in\.flop\[(\d+)\]\.r$")
RESULT = re.compile(r"^(\w+)_out\.flop\[(\d+)\]\.r$")


def operand_name(bit):
    return f"a{bit}" if bit < 8 else f"b{bit - 8}" if bit < 16 else "cin"


def result_name(bit):
    return f"s{bit}" if bit < 8 else "cout"


def adder(nets, style):
    """The placed cells of u_STYLE and every net they touch, with the operand and result of each outer net."""
    prefix = f"u_{style}."
    found = Adder(style, {}, {}, {}, {}, {})
    for net in nets.values():
        inside = [pin for pin in net.pins if pin[0].startswith(prefix)]
        if not inside:
            continue
        found.nets[net.name] = net
        for instance, pin, direction, cell in inside:
            found.cells[instance] = cell
            found.pins[instance, pin] = net.name
            found.directions[instance, pin] = direction
        for instance, pin, direction, cell in net.pins:
            if instance.startswith(prefix):
                continue
            match = OPERAND.match(instance) if direction == "O" else RESULT.match(instance)
            if not match or match.group(1) != style or pin != ("Q" if direction == "O" else "D"):
                raise NoiseError(f"{net.name} of u_{style} reaches {instance}/{pin} ({cell or 'a port'}), "
                                 f"which is neither its operand register's Q nor its result register's D")
            bit = int(match.group(2))
            if direction == "O":
                found.operands[net.name] = operand_name(bit)
            else:
                found.results[net.name] = result_name(bit)
    if not found.cells:
        raise NoiseError(f"the block has no cell of u_{style}")
    want = 17 if style == "ripple" else 16
    if len(found.operands) != want or len(found.results) != 9:
        raise NoiseError(f"u_{style} has {len(found.operands)} operand and {len(found.results)} result nets, "
                         f"not {want} and 9")
    return found


# stimuli: operand pairs, one a clock period

def sequence(seed=SEED, pairs=PAIRS):
    """The fixed-seed pairs (a, b), the same for every style, with one step of all sixteen operand bits."""
    draw = random.Random(seed)
    found = [(draw.randrange(256), draw.randrange(256)) for _ in range(pairs)]
    found[STEP_AT], found[STEP_AT + 1] = (0x00, 0x00), (0xFF, 0xFF)
    return found


def pattern(edges=5):
    """The paper's pattern: A held at 0x7F and B toggling 0x00 and 0x01, so S7 switches on every edge."""
    return [(PATTERN_A, edge % 2) for edge in range(edges)]


def operand_levels(pairs):
    """Each operand bit's level in each period, from (a, b) pairs; carry-in stays low."""
    levels = {}
    for bit in range(8):
        levels[f"a{bit}"] = [(a >> bit) & 1 for a, _ in pairs]
        levels[f"b{bit}"] = [(b >> bit) & 1 for _, b in pairs]
    levels["cin"] = [0] * len(pairs)
    return levels


# the deck

def node(net):
    return "n_" + re.sub(r"\W", "_", net).lower()


@dataclass
class Deck:
    text: str
    stop: float
    ops: list                   # start time of each operation
    nodes: dict                 # net: deck node
    cells: dict                 # instance: (cell, [output nodes])
    inside: list = field(default_factory=list)    # the cells' own nodes saved, with inner
    probes: dict = field(default_factory=dict)    # b0 and s7: deck node
    inner: bool = False


def own_nodes(netlist):
    """A cell's nodes that are not its ports, lower case as ngspice names them."""
    ports = {port.lower() for port in netlist.ports}
    found = set()
    for device in netlist.devices:
        found.update((device.drain, device.gate, device.source, device.bulk))
    for line in netlist.others:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cCrR":
            found.update(word.lower() for word in words[1:3])
    return sorted(found - ports - {"0"})


def period_of(sdc):
    try:
        match = re.search(r"^set clk_period ([0-9.]+)\s*$", Path(sdc).read_text(), re.M)
    except OSError as error:
        raise NoiseError(f"cannot read {sdc}: {error.strerror}") from None
    if not match:
        raise NoiseError(f"{sdc} has no 'set clk_period' line")
    return float(match.group(1)) * 1e-9


def subckt(folder, cell):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise NoiseError(f"{cell} has no extracted netlist {path}; run signoff extract signoff/evelm.toml {cell}")
    try:
        return spice.read(path, cell)
    except spice.SpiceError as error:
        raise NoiseError(str(error)) from None


def load_capacitance(corner):
    """The D pin of the result register, from the kit's Liberty of the corner, in farads."""
    library = liberty.read(liberty.kit_lib(corner))
    pin = liberty.find(liberty.find(library, "cell", REGISTER), "pin", "D")
    return float(liberty.attribute(pin, "capacitance")) * 1e-12


def driver_edges(corner):
    """0 to 100% times of the operand drivers' input ramps, (rise, fall) in seconds: the transition of
    sg13g2_dfrbpq_1's Q from the kit's Liberty at the load of one sg13g2_buf_1 input, at the kit's fastest
    clock transition, over the 20% to 80% span that the transition covers."""
    library = liberty.read(liberty.kit_lib(corner))
    load = float(liberty.attribute(liberty.find(liberty.find(library, "cell", DRIVER), "pin", "A"), "capacitance"))
    edges = []
    for kind in ("rise_transition", "fall_transition"):
        index_1, index_2, rows = liberty.table(REGISTER, "Q", "CLK", kind, corner)
        value = liberty.interpolate(index_1, index_2, rows, index_1[0], load)
        if not value > 0:
            raise NoiseError(f"{REGISTER} Q {kind} at {corner} reads {value:g} ns")
        edges.append(value * 1e-9 / 0.6)
    return tuple(edges)


# every deck's ammeters: the die's rails, the adder cells' own taps and one branch an operand
TOTAL_AMMETERS = ("VIDD", "VISS")
TAP_AMMETERS = ("VADD", "VADS")
BRANCH = "VBR_"


def ammeters(text, built, without=False):
    """The branch ammeters of a deck by operand, after checking that it has every ammeter it needs."""
    names = [line.split()[0].upper() for line in text.splitlines() if line[:1] in "vV"]
    wanted = TOTAL_AMMETERS + (() if without else TAP_AMMETERS)
    missing = [name for name in wanted if name not in names]
    if missing:
        raise NoiseError(f"the deck of u_{built.style} has no ammeter {', '.join(missing)}")
    branches = [name[len(BRANCH):].lower() for name in names if name.startswith(BRANCH)]
    if without:
        if branches:
            raise NoiseError(f"the deck of u_{built.style} without its cells still has {len(branches)} branch ammeters")
        return []
    operands = sorted(built.operands.values())
    if sorted(branches) != operands:
        raise NoiseError(f"the deck of u_{built.style} has {len(branches)} branch ammeters "
                         f"({', '.join(sorted(branches)) or 'none'}) for its {len(operands)} operands")
    return branches


def deck(built, pairs, corner, process, vdd, temp, period, extracted, decap, ideal=False, step=MAX_STEP,
         inner=False, without=False, edges=(20e-12, 20e-12), stimulus="sequence"):
    """One transient of the adder under pairs, each held one period, from a settled start at the first.
    Without its cells the deck keeps the drivers, their routed wire and the decoupling."""
    cells = {cell: subckt(extracted, cell)
             for cell in sorted((set() if without else set(built.cells.values())) | {DRIVER})}
    nodes = {net: node(net) for net in built.nets}
    levels = operand_levels(pairs)
    stop = SETTLE + len(pairs) * period
    ops = [SETTLE + index * period for index in range(1, len(pairs))]
    lines = [f"* evelm noise: u_{built.style} at {corner}, {len(pairs)} operand pairs" +
             (" on ideal rails" if ideal else "") + (", drivers alone" if without else ""),
             ngspice.header(process, temp).rstrip()]
    lines += [cells[cell].text().rstrip() for cell in cells]

    # supply, the die's ammeters for the adder with its drivers, and the adder's own taps
    if ideal:
        lines += [f"VVDD vdd 0 {vdd:g}", "VVSS vss 0 0"]
    else:
        lines += [f"VVDD vdd_pkg 0 {vdd:g}", f"RVDD vdd_pkg vdd_lead {RAIL_OHM:g}", f"LVDD vdd_lead vdd {RAIL_HENRY:g}",
                  "VVSS vss_pkg 0 0", f"RVSS vss_pkg vss_lead {RAIL_OHM:g}", f"LVSS vss_lead vss {RAIL_HENRY:g}"]
    lines += [f"CDECAP vdd vss {decap:.6g}", "VIDD vdd vddc 0", "VISS vssc vss 0"]
    if not without:
        lines += ["VADD vddc vdda 0", "VADS vssa vssc 0"]

    # operand drivers on the measured supply, each into its routed wire, then a branch ammeter into the
    # adder's pins
    driver = cells[DRIVER]
    rise, fall = edges
    for net, operand in sorted(built.operands.items(), key=lambda item: item[1]):
        points = [(0.0, vdd * levels[operand][0])]
        for index in range(1, len(pairs)):
            before, after = levels[operand][index - 1], levels[operand][index]
            if before != after:
                at = SETTLE + index * period
                points += [(at, vdd * before), (at + (rise if after else fall), vdd * after)]
        text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
        wire = f"d_{operand}"
        lines.append(f"VIN_{operand} in_{operand} 0 pwl({text})")
        ports = {"A": f"in_{operand}", "X": wire, "VDD": "vddc", "VSS": "vssc"}
        lines.append(f"XDRIVE_{operand} {' '.join(ports[port] for port in driver.ports)} {DRIVER}")
        lines.append(f"CWIRE_{operand} {wire} 0 {built.nets[net].capacitance:.6g}")
        if not without:
            lines.append(f"{BRANCH}{operand} {wire} {nodes[net]} 0")

    # result registers' inputs and the adder's other routed nets
    placed, inside = {}, []
    if not without:
        load = load_capacitance(corner)
        for net, result in sorted(built.results.items(), key=lambda item: item[1]):
            lines.append(f"CLOAD_{result} {nodes[net]} 0 {load:.6g}")
        for net in sorted(built.nets):
            if net not in built.operands:
                lines.append(f"CNET{len(lines)} {nodes[net]} 0 {built.nets[net].capacitance:.6g}")

        # the adder's cells
        for instance in sorted(built.cells):
            cell = built.cells[instance]
            netlist = cells[cell]
            wires = []
            for port in netlist.ports:
                if port in ("VDD", "VSS"):
                    wires.append(port.lower() + "a")
                elif (instance, port) in built.pins:
                    wires.append(nodes[built.pins[instance, port]])
                else:
                    raise NoiseError(f"{instance}/{port} ({cell}) is on no routed net")
            name = "X" + re.sub(r"\W", "_", instance)
            lines.append(f"{name} {' '.join(wires)} {cell}")
            placed[instance] = (cell, [nodes[built.pins[instance, pin]] for pin in built.outputs(instance)])

    # run, saving what the run's figures read
    probes = {}
    if not without:
        watched = {net for net in built.nets if built.operands.get(net) == "b0" or built.results.get(net) == "s7"}
        if len(watched) != 2:
            raise NoiseError(f"u_{built.style} has no single b0 and s7 net")
        ordered = sorted(watched, key=lambda net: net not in built.operands)
        probes = {"b0": nodes[ordered[0]], "s7": nodes[ordered[1]]}
        if inner:
            for instance in sorted(built.cells):
                netlist = cells[built.cells[instance]]
                name = "x" + re.sub(r"\W", "_", instance).lower()
                inside += [f"{name}.{net}" for net in own_nodes(netlist)]
    made = Deck("", stop, ops, nodes, placed, inside, probes, inner)
    fast = fast_vectors(stimulus, sorted(built.operands.values()), probes, without)
    voltages = node_vectors(made, stimulus, without)
    lines += [f".option trtol={TRTOL:g}", ".control", "set num_threads=1", "set rndseed=1", "set wr_singlescale",
              "set wr_vecnames", f"save {' '.join(fast + voltages)}", f"tran {SAMPLE:g} {stop:.6g} 0 {step:g}",
              f"wrdata fast.txt {' '.join(fast)}"]
    if voltages:
        lines += [f"linearize {' '.join(voltages)}", f"wrdata nodes.txt {' '.join(voltages)}"]
    lines += ['echo "EVN done"', "quit", ".endc", ".end"]
    made.text = "\n".join(lines) + "\n"
    return made


# what each run saves: the currents and probes at the solver's own points, the nodes on the sample grid

def fast_vectors(stimulus, branches, probes, without=False):
    """The vectors that a run's current figures read, in the order written: the total IDD; with the
    adder's cells, its VDD tap and operand branches for the share, then for the sequence its VSS tap and
    the die's rails, for the pattern b0 and s7."""
    found = ["i(vidd)"]
    if without:
        return found
    found += ["i(vadd)"] + [f"i({BRANCH.lower()}{operand})" for operand in branches]
    if stimulus == "sequence":
        return found + ["i(vads)", "v(vdd)", "v(vss)"]
    if stimulus == "pattern":
        return found + [f"v({probes['b0']})", f"v({probes['s7']})"]
    raise NoiseError(f"unknown stimulus {stimulus}; the stimuli are sequence and pattern")


def node_vectors(made, stimulus, without=False):
    """The node voltages that a sequence run reads on the sample grid: every cell's outputs, for the check
    that each switched, and with inner every net and the cells' own nodes, for the switched capacitance."""
    if without or stimulus != "sequence":
        return []
    if made.inner:
        names = sorted(made.nodes.values()) + list(made.inside)
    else:
        names = sorted({output for _cell, outputs in made.cells.values() for output in outputs})
    return [f"v({name})" for name in names]


def rail_capacitance(corner, process, vdd, temp, extracted, directory):
    """Capacitance between the rails of one register at rest (clock low, reset high), by AC."""
    register = subckt(extracted, REGISTER)
    ports = {"Q": "q", "CLK": "0", "D": "0", "RESET_B": "vdd", "VDD": "vdd", "VSS": "0"}
    text = "\n".join([f"* evelm noise: rail capacitance of {REGISTER} at {corner}",
                      ngspice.header(process, temp).rstrip(), register.text().rstrip(),
                      f"VVDD vdd 0 dc {vdd:g} ac 1",
                      f"X1 {' '.join(ports[port] for port in register.ports)} {REGISTER}",
                      ".control", "set num_threads=1", f"ac lin 1 {DECAP_HZ:g} {DECAP_HZ:g}",
                      f"let c = -imag(i(vvdd))/(2*pi*{DECAP_HZ:g})",
                      "let cr = real(c)", "echo EVR $&cr", "quit", ".endc", ".end"]) + "\n"
    records = ngspice.run(ngspice.workdir(directory), "rails", text, "EVR")
    value = records[0][1]
    if not value > 0:
        raise NoiseError(f"rail capacitance of {REGISTER} at {corner} came out {value:g} F")
    return value


# reading a run

def read_columns(path, expected):
    """Columns of an ngspice wrdata file with one time scale and vector names in its first line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise NoiseError(f"{path} holds no data")
    names = lines[0].split()
    if expected is not None and len(names) != expected + 1:
        raise NoiseError(f"{path} has columns {names}, not time and {expected} vectors")
    columns = [[] for _ in names]
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise NoiseError(f"{path}: unparsed line {line.strip()!r}")
        try:
            for column, word in zip(columns, words):
                column.append(float(word))
        except ValueError:
            raise NoiseError(f"{path}: unparsed line {line.strip()!r}") from None
    return names, columns


def crossings(times, values, level):
    """Times at which values cross level, either way, by linear interpolation."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0) and before != after:
            found.append(times[index - 1] + (times[index] - times[index - 1]) * before / (before - after))
    return found


def transitions(times, values, vdd, band=0.2):
    """Full swings of a node: crossings from below band*vdd to above (1-band)*vdd and back."""
    low, high = band * vdd, (1 - band) * vdd
    state = None
    rises = falls = 0
    for value in values:
        if value <= low:
            if state == "high":
                falls += 1
            state = "low"
        elif value >= high:
            if state == "low":
                rises += 1
            state = "high"
    return rises, falls


def peak(times, values):
    index = max(range(len(values)), key=lambda position: values[position])
    return values[index], times[index]


def on_grid(times, values, start, stop, grid=GRID):
    """values sampled every grid from start to stop, by linear interpolation between the solver's points."""
    import numpy

    if not times[0] <= start < stop <= times[-1]:
        raise NoiseError(f"{start:g} s to {stop:g} s is outside the run")
    points = numpy.arange(round((stop - start) / grid) + 1) * grid + start
    return numpy.interp(points, times, values)


def steepest_rise(gridded, window, grid=GRID):
    """Largest rise of a gridded current over window, per second, at every grid point."""
    span = round(window / grid)
    if span < 1 or span >= len(gridded):
        raise NoiseError(f"a window of {window:g} s does not fit a run of {len(gridded)} points of {grid:g} s")
    return float((gridded[span:] - gridded[:-span]).max()) / (span * grid)


def rms(gridded):
    import numpy

    return float(numpy.sqrt(numpy.mean(numpy.square(gridded))))


def spectrum(gridded, grid=GRID, top=SPECTRUM_HZ):
    """One-sided amplitude spectrum of a gridded current up to top: (frequencies in Hz, amplitudes in A)."""
    import numpy

    amplitudes = numpy.abs(numpy.fft.rfft(gridded - numpy.mean(gridded))) * 2 / len(gridded)
    frequencies = numpy.fft.rfftfreq(len(gridded), grid)
    kept = (frequencies > 0) & (frequencies <= top)
    return frequencies[kept], amplitudes[kept]


def bands(frequencies, amplitudes, width=BAND_HZ, top=SPECTRUM_HZ):
    """RMS of a one-sided amplitude spectrum in each band of width up to top: (lower edges in Hz, RMS in A)."""
    import numpy

    count = int(round(top / width))
    edges = numpy.arange(count) * width
    which = numpy.floor(numpy.asarray(frequencies) / width).astype(int)
    power = numpy.zeros(count)
    inside = (which >= 0) & (which < count)
    numpy.add.at(power, which[inside], numpy.square(numpy.asarray(amplitudes)[inside]) / 2)
    return edges, numpy.sqrt(power)


def sample(times, values, at):
    """values at time at, by linear interpolation; times ascend."""
    low, high = 0, len(times) - 1
    if not times[0] <= at <= times[-1]:
        raise NoiseError(f"time {at:g} s is outside the run")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (at - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def integral(times, values, start, stop):
    """Trapezoidal integral of values from start to stop."""
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        total += (right - left) * (sample(times, values, left) + sample(times, values, right)) / 2
    return total


def pulse(times, values, start, stop, tolerance=0.05):
    """The current pulse that holds the peak between start and stop: (peak above the level at start,
    charge above that level between the nearest minima on either side, width at half height around the
    peak). A minimum is where the current has risen again by tolerance of the peak."""
    base = sample(times, values, start)
    inside = [index for index, time in enumerate(times) if start <= time <= stop]
    top = max(inside, key=lambda index: values[index])
    height = values[top] - base
    margin = tolerance * height

    def edge(step):
        index, lowest = top, top
        while inside[0] <= index + step <= inside[-1]:
            index += step
            if values[index] < values[lowest]:
                lowest = index
            elif values[index] > values[lowest] + margin:
                break
        return lowest

    left, right = edge(-1), edge(1)
    half = base + height / 2
    low, high = top, top
    while low > left and values[low - 1] >= half:
        low -= 1
    while high < right and values[high + 1] >= half:
        high += 1
    # the half-height crossings, between samples
    def crossing(outside, within):
        share = (half - values[outside]) / (values[within] - values[outside])
        return times[outside] + share * (times[within] - times[outside])

    first = crossing(low - 1, low) if low > left else times[low]
    last = crossing(high + 1, high) if high < right else times[high]
    charge = integral(times, [value - base for value in values], times[left], times[right])
    return height, charge, last - first


# one run and its figures

GUARD = 0.1e-9


@dataclass
class Run:
    style: str
    corner: str
    stimulus: str
    ideal: bool = False
    step: float = MAX_STEP
    inner: bool = False
    without: bool = False

    @property
    def name(self):
        extra = ("_ideal" if self.ideal else "") + ("_half" if self.step != MAX_STEP else "") + \
            ("_without" if self.without else "")
        return f"{self.style}_{self.corner}_{self.stimulus}{extra}"


def stimulus_pairs(stimulus):
    if stimulus == "sequence":
        return sequence()
    if stimulus == "pattern":
        return pattern()
    raise NoiseError(f"unknown stimulus {stimulus}; the stimuli are sequence and pattern")


def share_current(tap, branches, rail="vdd"):
    """The adder's share of one rail's current: its own tap current, plus each branch current into its pins
    for IDD (only the driver's pMOS can source it) or out of them for ISS."""
    import numpy

    sign = {"vdd": 1.0, "vss": -1.0}[rail]
    found = numpy.array(tap, dtype=float)
    for branch in branches:
        found += numpy.clip(sign * numpy.asarray(branch, dtype=float), 0.0, None)
    return found


def current_figures(times, current, start, stop, vdd, ops, prefix):
    """Peak, RMS, steepest rise over each window and energy per operation of one supply current."""
    inside = [index for index, time in enumerate(times) if start <= time <= stop]
    top, top_at = peak([times[index] for index in inside], [current[index] for index in inside])
    gridded = on_grid(times, current, start, stop)
    found = {f"{prefix}_peak_ua": top * 1e6, f"{prefix}_peak_at_ns": top_at * 1e9,
             f"{prefix}_rms_ua": rms(gridded) * 1e6,
             f"{prefix}_energy_fj": vdd * integral(times, current, start, stop) / ops * 1e15}
    for window in WINDOWS:
        found[f"{prefix}_didt{window * 1e12:.0f}_ma_per_ns"] = steepest_rise(gridded, window) * 1e-6
    return found


def step_pulse(times, current, edge, period):
    """The all-bits step's pulse for the triangle check."""
    height, charge, width = pulse(times, current, edge - GUARD, edge + period - GUARD)
    return {"at_ns": edge * 1e9, "peak_ua": height * 1e6, "charge_fc": charge * 1e15,
            "half_width_ps": width * 1e12, "triangle_ua": charge / width * 1e6 if width > 0 else None}


def read_vectors(path, wanted):
    """(times, {vector: values}) of a wrdata file, which must hold time and then wanted, in that order."""
    names, columns = read_columns(path, None)
    found = [name.lower() for name in names]
    missing = [name for name in wanted if name not in found[1:]]
    if missing:
        raise NoiseError(f"{path} lacks {', '.join(missing)}, which the run's figures read")
    if found != ["time", *wanted]:
        raise NoiseError(f"{path} has columns {' '.join(found)}, not time {' '.join(wanted)}")
    return columns[0], dict(zip(wanted, columns[1:]))


def read_currents(path, branches, stimulus="sequence", probes=None):
    """(times, total IDD, share of IDD, {vector: values}) of a run with the adder's cells, whose branches
    are those of the operands in branches."""
    times, vectors = read_vectors(path, fast_vectors(stimulus, branches, probes or {}))
    share = share_current(vectors["i(vadd)"], [vectors[f"i({BRANCH.lower()}{operand})"] for operand in branches])
    return times, vectors["i(vidd)"], share, vectors


def figures(run, made, vdd, period, directory, branches=()):
    """Figures of the total and of the adder's share of the supply current, from one finished run in
    directory: with the sequence also the share of ISS, droop and bounce, the all-bits step and the cells
    that switched, with the pattern the S7 delays. A run without the adder's cells has the total alone."""
    directory = Path(directory)
    start, stop = made.ops[0] - GUARD, made.stop - GUARD
    window = {"window_ns": [start * 1e9, stop * 1e9]}
    if run.without:
        times, vectors = read_vectors(directory / "fast.txt", fast_vectors(run.stimulus, branches, {}, without=True))
        return dict(window, **current_figures(times, vectors["i(vidd)"], start, stop, vdd, len(made.ops), "total"))

    times, idd, share, vectors = read_currents(directory / "fast.txt", branches, run.stimulus, made.probes)
    found = dict(window, branches=list(branches), **current_figures(times, idd, start, stop, vdd, len(made.ops), "total"))
    found.update(current_figures(times, share, start, stop, vdd, len(made.ops), "share"))

    # S7 from b0 at the adder to s7 at its result register, each edge
    if run.stimulus == "pattern":
        b0, s7 = vectors[f"v({made.probes['b0']})"], vectors[f"v({made.probes['s7']})"]
        delays = {"rise": [], "fall": []}
        for op in made.ops:
            inputs = [time for time in crossings(times, b0, vdd / 2) if op <= time < op + period]
            outputs = [time for time in crossings(times, s7, vdd / 2) if op <= time < op + period]
            if len(inputs) != 1 or not outputs:
                raise NoiseError(f"{run.name}: b0 or s7 did not switch once after the edge at {op * 1e9:.3f} ns")
            edge = "rise" if sample(times, s7, op + period - GUARD) > vdd / 2 else "fall"
            delays[edge].append((outputs[-1] - inputs[0]) * 1e12)
        for edge, values in delays.items():
            if not values:
                raise NoiseError(f"{run.name}: S7 never had a {edge} edge")
            found[f"s7_{edge}_ps"] = max(values)
        return found

    # the share of ISS and the die's rails
    share_iss = share_current(vectors["i(vads)"], [vectors[f"i({BRANCH.lower()}{operand})"] for operand in branches],
                              "vss")
    rail, ground = vectors["v(vdd)"], vectors["v(vss)"]
    inside = [index for index, time in enumerate(times) if start <= time <= stop]
    found.update(share_iss_peak_ua=max(share_iss[index] for index in inside) * 1e6,
                 droop_mv=max(vdd - rail[index] for index in inside) * 1e3,
                 bounce_mv=max(ground[index] for index in inside) * 1e3)

    # the all-bits step, for the triangle check
    if len(made.ops) > STEP_AT:
        edge = made.ops[STEP_AT]
        found["step"] = step_pulse(times, idd, edge, period)
        found["share_step"] = step_pulse(times, list(share), edge, period)

    # which cells switched, and how often each net did
    node_times, saved = read_vectors(directory / "nodes.txt", node_vectors(made, run.stimulus))
    series = {name[2:-1]: values for name, values in saved.items()}
    swings = {name: transitions(node_times, values, vdd) for name, values in series.items()}
    silent = [instance for instance, (_cell, outputs) in made.cells.items()
              if not any(sum(swings[output]) for output in outputs)]
    found["cells"] = len(made.cells)
    found["switched"] = len(made.cells) - len(silent)
    found["silent"] = silent
    found["rises"] = {name: rises for name, (rises, _falls) in swings.items()}
    return found


def simulate(run, built, corner, decap, period, extracted, directory, runner=ngspice.batch):
    """Write and run one deck; its figures, which are also left in directory/figures.json."""
    import json

    from evelm.char import corner as kit_corner

    at = kit_corner(corner)
    edges = driver_edges(corner)
    made = deck(built, stimulus_pairs(run.stimulus), corner, at.process, at.vdd, at.temp, period, extracted,
                decap, ideal=run.ideal, step=run.step, inner=run.inner, without=run.without, edges=edges,
                stimulus=run.stimulus)
    branches = ammeters(made.text, built, without=run.without)
    directory = ngspice.workdir(directory)
    for stale in ("fast.txt", "nodes.txt", "figures.json"):
        (directory / stale).unlink(missing_ok=True)
    try:
        code, log = runner(directory, "deck", made.text)
    except ngspice.SimulationError as error:
        raise NoiseError(f"{run.name}: {error}") from None
    failed = [line.strip() for line in log.splitlines()
              if re.search(r"\berror\b|aborted|too small|fatal", line, re.IGNORECASE)]
    if code != 0 or failed or "EVN done" not in log:
        reason = failed[0] if failed else f"exit {code}" if code else "no end marker"
        raise NoiseError(f"{run.name}: ngspice failed ({reason}; {directory}/deck.log)")
    found = figures(run, made, at.vdd, period, directory, branches)
    found.update(style=run.style, corner=at.library.replace("evelm_", ""), stimulus=run.stimulus,
                 ideal=run.ideal, without=run.without, step_ps=run.step * 1e12, vdd=at.vdd, decap_pf=decap * 1e12,
                 period_ns=period * 1e9, ops=len(made.ops), edges_ps=[edge * 1e12 for edge in edges])
    (directory / "figures.json").write_text(json.dumps(found, indent=1))
    return found


# the study

# the decks on which halving the step must move every figure by under 5%
HALF_STEP = ("hybrid", "kit")


def checks(styles, corners):
    """The runs beyond a style's own: the first style's typical sequence on ideal rails, and the hybrid
    and kit decks at typ (or the first style's) at half the step."""
    corner = corners[0]
    halved = [style for style in HALF_STEP if style in styles] or [styles[0]]
    runs = [Run(style, corner, stimulus, step=MAX_STEP / 2) for style in halved for stimulus in ("sequence", "pattern")]
    return runs + [Run(styles[0], corner, "sequence", ideal=True)]


def plan(styles, corners):
    """Every run, the longest first: each style's sequence, its pattern and its sequence without its cells
    at each corner, the first style's typical sequence with the cells' own nodes saved."""
    runs = [run for run in checks(styles, corners) if run.stimulus == "sequence"]
    for stimulus, without in (("sequence", False), ("pattern", False), ("sequence", True)):
        for corner in corners:
            for style in styles:
                inner = (style, corner, stimulus, without) == (styles[0], corners[0], "sequence", False)
                runs.append(Run(style, corner, stimulus, inner=inner, without=without))
    return runs + [run for run in checks(styles, corners) if run.stimulus != "sequence"]


def study(styles, corners, spef, sdc, extracted, out, jobs, runner=ngspice.batch, log=print):
    """Figures of every run by name; fails before any deck runs on a missing netlist, and after the runs
    on a cell that the sequence never switched. Each sequence run also carries the energy of its deck
    without the adder's cells."""
    from concurrent.futures import ThreadPoolExecutor

    from evelm.char import corner as kit_corner

    unknown = [style for style in styles if style not in STYLES]
    if unknown or not styles:
        raise NoiseError(f"unknown style {', '.join(unknown) or '(none)'}; the styles are {', '.join(STYLES)}")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        raise NoiseError(f"unknown corner {', '.join(unknown) or '(none)'}; the corners are {', '.join(CORNERS)}")
    nets = read_spef(spef)
    period = period_of(sdc)
    built = {style: adder(nets, style) for style in styles}
    for style, found in built.items():
        for cell in sorted(set(found.cells.values()) | {DRIVER, REGISTER}):
            subckt(extracted, cell)
    registers = len({pin[0] for net in nets.values() for pin in net.pins if pin[3] == REGISTER})
    decaps = {}
    for corner in corners:
        at = kit_corner(corner)
        decaps[corner] = registers * rail_capacitance(corner, at.process, at.vdd, at.temp, extracted,
                                                       Path(out) / "rails" / corner)
        rise, fall = driver_edges(corner)
        log(f"{corner}: decoupling {registers} x {REGISTER} = {decaps[corner] * 1e12:.3f} pF, operand ramps "
            f"{rise * 1e12:.1f} ps rising and {fall * 1e12:.1f} ps falling")

    runs = plan(styles, corners)
    done = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {run.name: pool.submit(simulate, run, built[run.style], run.corner, decaps[run.corner], period,
                                         extracted, Path(out) / run.name, runner) for run in runs}
        try:
            for name, future in futures.items():
                done[name] = future.result()
                found = done[name]
                said = f"share peak {found['share_peak_ua']:.1f} uA, " if "share_peak_ua" in found else ""
                log(f"{name}: {said}total peak {found['total_peak_ua']:.1f} uA, "
                    f"{found['total_energy_fj']:.1f} fJ per operation")
        except BaseException:
            for future in futures.values():
                future.cancel()
            ngspice.stop()
            raise
    silent = [f"{name}: {', '.join(found['silent'])}" for name, found in done.items()
              if found["stimulus"] == "sequence" and not found["without"] and found["silent"]]
    if silent:
        raise NoiseError("the sequence left cells unswitched: " + "; ".join(silent))
    for corner in corners:
        for style in styles:
            main = done[Run(style, corner, "sequence").name]
            alone = done[Run(style, corner, "sequence", without=True).name]["total_energy_fj"]
            main.update(without_energy_fj=alone, difference_energy_fj=main["total_energy_fj"] - alone)
    return done


# the report

# figure, its heading and unit; less is better in every one
FIGURES = [("share_peak_ua", "share peak IDD", "uA"), ("share_rms_ua", "share RMS IDD", "uA"),
           ("share_didt10_ma_per_ns", "share di/dt over 10 ps", "mA/ns"),
           ("share_didt50_ma_per_ns", "share di/dt over 50 ps", "mA/ns"),
           ("share_energy_fj", "share energy per operation", "fJ"),
           ("share_pattern_energy_fj", "share energy per operation, 0x7F pattern", "fJ"),
           ("share_iss_peak_ua", "share peak ISS", "uA"),
           ("total_peak_ua", "total peak IDD", "uA"), ("total_rms_ua", "total RMS IDD", "uA"),
           ("total_didt10_ma_per_ns", "total di/dt over 10 ps", "mA/ns"),
           ("total_didt50_ma_per_ns", "total di/dt over 50 ps", "mA/ns"),
           ("total_energy_fj", "total energy per operation", "fJ"),
           ("total_pattern_energy_fj", "total energy per operation, 0x7F pattern", "fJ"),
           ("droop_mv", "VDD droop", "mV"), ("bounce_mv", "VSS bounce", "mV"),
           ("s7_rise_ps", "S7 rise", "ps"), ("s7_fall_ps", "S7 fall", "ps"),
           ("devices", "devices", ""), ("area_um2", "cell area", "um^2")]
REFERENCES = ("kit", "yosys")
# figures that do not change with the corner
SIZES = ("devices", "area_um2")
SEQUENCE_FIGURES = ("share_peak_ua", "share_rms_ua", "share_didt10_ma_per_ns", "share_didt50_ma_per_ns",
                    "share_energy_fj", "share_iss_peak_ua", "total_peak_ua", "total_rms_ua", "total_didt10_ma_per_ns",
                    "total_didt50_ma_per_ns", "total_energy_fj", "droop_mv", "bounce_mv")


def rows(done, styles, corners, sizes):
    """One row of figures a style and corner, from the sequence and pattern runs and the cells' sizes."""
    table = {}
    for corner in corners:
        for style in styles:
            sequence_run = done[Run(style, corner, "sequence").name]
            pattern_run = done[Run(style, corner, "pattern").name]
            row = {key: sequence_run[key] for key in SEQUENCE_FIGURES}
            row.update(share_pattern_energy_fj=pattern_run["share_energy_fj"],
                       total_pattern_energy_fj=pattern_run["total_energy_fj"],
                       s7_rise_ps=pattern_run["s7_rise_ps"], s7_fall_ps=pattern_run["s7_fall_ps"],
                       devices=sizes[style][0], area_um2=sizes[style][1])
            table[style, corner] = row
    return table


def ratio(table, style, corner, reference, key):
    if (reference, corner) not in table:
        return None
    base = table[reference, corner][key]
    if base <= 0:
        raise NoiseError(f"{reference} at {corner} has {key} {base}, so no ratio can be taken")
    return table[style, corner][key] / base


def compared(table, corners, style="hybrid"):
    """Every ratio of style to a reference in the table: (reference, corner, key, ratio), the sizes once."""
    found = []
    for reference in REFERENCES:
        for corner in corners:
            if (style, corner) not in table or (reference, corner) not in table:
                continue
            for key, _title, _unit in FIGURES:
                if key in SIZES and corner != corners[0]:
                    continue
                found.append((reference, corner, key, ratio(table, style, corner, reference, key)))
    return found


def losses(table, corners, style="hybrid"):
    """Each figure in which style is worse than a reference: (reference, corner, key, ratio)."""
    return [item for item in compared(table, corners, style) if item[3] > 1]


def phrase(key, corner, value):
    titles = {name: title for name, title, _unit in FIGURES}
    where = "" if key in SIZES else f" at {corner}"
    return f"{titles[key]} {100 * (value - 1):.1f}% higher{where}"


def pending_rows(table, corners):
    """A plan:noise:REFERENCE row for each reference the hybrid adder loses a figure to."""
    grouped = {}
    for reference, corner, key, value in losses(table, corners):
        grouped.setdefault(reference, []).append(phrase(key, corner, value))
    return {f"plan:noise:{reference}": f"the hybrid adder is worse than the {reference} adder in: " + "; ".join(items)
            for reference, items in grouped.items()}


def listing(items):
    items = list(items)
    if len(items) < 3:
        return " and ".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def loss(reference, corner, key, value):
    titles = {name: title for name, title, _unit in FIGURES}
    where = "" if key in SIZES else f" at {corner}"
    return f"{titles[key]}{where} ({100 * (value - 1):.1f}% above the {reference} adder's)"


def summary(table, styles, corners):
    """The report's first paragraph: whether the hybrid adder wins on its own share of the supply current,
    then on the total that the package sees, naming every figure that it does not win."""
    references = [reference for reference in REFERENCES if reference in styles]
    if "hybrid" not in styles:
        return "The hybrid adder is not among the styles of this run, so no verdict is given."
    if not references:
        return (f"Neither the kit nor the Yosys adder is among the styles of this run, so the hybrid adder is "
                f"not judged.")
    against = listing(f"the {reference} adder" for reference in references)
    share = []
    for reference in references:
        for corner in corners:
            value = ratio(table, "hybrid", corner, reference, "share_peak_ua")
            share.append(f"{abs(100 * (1 - value)):.0f}% {'lower' if value < 1 else 'higher'} than the "
                         f"{reference} adder's at {corner}")
    lost = losses(table, corners)
    share_lost = [item for item in lost if item[2].startswith("share_")]
    other_lost = [item for item in lost if not item[2].startswith("share_")]
    text = [f"On its own share of the supply current the hybrid adder "
            f"{'wins' if not share_lost else 'does not win'} against {against}: its share's peak IDD under "
            f"the operand sequence is {listing(share)}."]
    if share_lost:
        text.append("It loses on " + listing(loss(*item) for item in share_lost) + ".")
    if other_lost:
        text.append("In total and on the other figures it loses on " + listing(loss(*item) for item in other_lost)
                    + ".")
    else:
        text.append("It also wins on every figure of the total that the package sees, on the rails, on S7 and "
                    "on size.")
    return " ".join(text)


def number(value, key):
    if key in ("devices",):
        return f"{value:d}"
    return f"{value:.1f}" if abs(value) >= 10 else f"{value:.2f}"


def versus(table, corners, reference, style="hybrid"):
    """One sentence: how many figures style wins against reference, and those in which it does not."""
    titles = {key: title for key, title, _unit in FIGURES}
    found = [item for item in compared(table, corners, style) if item[0] == reference]
    worse = [f"{titles[key]}{'' if key in SIZES else f' at {corner}'} ({100 * (value - 1):+.1f}%)"
             for _reference, corner, key, value in found if value >= 1]
    said = f"Against the {reference} adder, the {style} adder wins on {len(found) - len(worse)} of {len(found)} figures"
    return said + (f" and loses or ties on {listing(worse)}." if worse else ".")


def beside_ripple(table, corners):
    """The hybrid adder's share beside the ripple adder's, which is smaller and slower."""
    parts = []
    for corner in corners:
        hybrid, ripple = table["hybrid", corner], table["ripple", corner]
        parts.append(f"at {corner} its share's energy per operation is {hybrid['share_energy_fj']:.1f} fJ against "
                     f"{ripple['share_energy_fj']:.1f} fJ and its share's peak IDD {hybrid['share_peak_ua']:.1f} uA "
                     f"against {ripple['share_peak_ua']:.1f} uA, while its slower S7 edge takes "
                     f"{max(hybrid['s7_rise_ps'], hybrid['s7_fall_ps']):.0f} ps against "
                     f"{max(ripple['s7_rise_ps'], ripple['s7_fall_ps']):.0f} ps")
    return "Beside the ripple adder of ev_fa_x1, " + ", and ".join(parts) + "."


def method(done, styles, corners):
    first = done[Run(styles[0], corners[0], "sequence").name]
    ramps = ", ".join(f"{done[Run(styles[0], corner, 'sequence').name]['edges_ps'][0]:.1f} ps rising and "
                      f"{done[Run(styles[0], corner, 'sequence').name]['edges_ps'][1]:.1f} ps falling at {corner}"
                      for corner in corners)
    return [
        f"Each deck is one adder as placed in evelm_block: its cells' extracted netlists, each routed net's "
        f"capacitance from the block's SPEF and the D-pin capacitance of sg13g2_dfrbpq_1 from the kit's Liberty "
        f"on every result net. An sg13g2_buf_1 stands for each operand register and drives the operand's routed "
        f"wire. Its input ramp takes the Q transition of sg13g2_dfrbpq_1 from the kit's Liberty at the load of one "
        f"sg13g2_buf_1 input, scaled from 20%-80% to the full swing ({ramps}). The adder and its drivers draw "
        f"the total IDD from the die's rails, which the package feeds through {RAIL_OHM:g} ohm and "
        f"{RAIL_HENRY * 1e9:g} nH on VDD and again on VSS. The SPEF holds no supply net, so the decoupling on the "
        f"die is the block's registers at rest, {first['decap_pf']:.2f} pF at {corners[0]} by AC at "
        f"{DECAP_HZ / 1e6:g} MHz.",
        "",
        f"The adder's share of the supply current is measured in the same run by 0 V ammeters on the adder "
        f"cells' own VDD and VSS taps and on each operand branch between the routed wire and the adder's pins. "
        f"The share of IDD is the VDD tap current plus the positive part of every branch current, because current "
        f"into an operand net can only come from VDD through its driver's pMOS. The share of ISS takes the VSS tap "
        f"and the negative parts. The routed wire of an operand net lies on the driver's side of its ammeter, so "
        f"the share holds the adder's own nodes, its result nets and the charge of its input pins. Each sequence "
        f"deck also runs without the adder's cells, and the share's energy per operation is held within 10% of "
        f"the difference of the two runs' energies.",
        "",
        f"Operands change every {first['period_ns']:g} ns, the block's clock. The operand sequence has {PAIRS} "
        f"fixed-seed pairs with a step of all sixteen operand bits after pair {STEP_AT + 1}, and it switches every "
        f"cell of every adder. The pattern holds A at 0x7F and toggles B between 0x00 and 0x01, so S7 switches on "
        f"every edge, and it gives the S7 delay from b0 at the adder to s7 at the register. Peaks, RMS and di/dt "
        f"come from the sequence. Every current is put on a uniform {GRID * 1e12:g} ps grid, and each di/dt is "
        f"its steepest rise over {' and over '.join(f'{window * 1e12:g} ps' for window in WINDOWS)} on that "
        f"grid, never between the solver's own time points. The solver's largest step is {MAX_STEP * 1e12:g} ps "
        f"with a truncation-error tolerance of {TRTOL:g}, and the hybrid and kit decks at typ run again at half that "
        f"step as a check on it. The spectra give the share's RMS in each {BAND_HZ * 1e-6:g} MHz band up to "
        f"{SPECTRUM_HZ * 1e-9:g} GHz over the whole sequence. "
        + where_peaks(done, styles, corners),
    ]


def energy_check(done, styles, corners):
    """The share's energy beside the difference of the runs with and without the adder's cells."""
    lines = []
    for corner in corners:
        for style in styles:
            run = done[Run(style, corner, "sequence").name]
            lines.append([style, corner, f"{run['share_energy_fj']:.1f}", f"{run['total_energy_fj']:.1f}",
                          f"{run['without_energy_fj']:.1f}", f"{run['difference_energy_fj']:.1f}",
                          f"{run['share_energy_fj'] / run['difference_energy_fj']:.3f}"])
    header = ["style", "corner", "share (fJ)", "total (fJ)", "drivers alone (fJ)", "difference (fJ)",
              "share over difference"]
    return simple_table(header, lines)


def report(done, styles, corners, sizes, stamp="", pictures=()):
    table = rows(done, styles, corners, sizes)
    title = "Supply noise of the block's adders"
    text = [f".. Generated by evelm noise{', ' + stamp if stamp else ''}. Do not edit.", "", title,
            "=" * len(title), "", summary(table, styles, corners), ""]
    if "hybrid" in styles:
        for reference in REFERENCES:
            if reference in styles:
                text += [versus(table, corners, reference), ""]
        if "ripple" in styles:
            text += [beside_ripple(table, corners), ""]
    text += method(done, styles, corners) + [""]
    for corner in corners:
        long = done[Run(styles[0], corner, "sequence").name]["corner"]
        text += [long, "-" * len(long), ""]
        header = ["figure"] + list(styles)
        lines = [[f"{name} ({unit})" if unit else name] + [number(table[style, corner][key], key) for style in styles]
                 for key, name, unit in FIGURES]
        text += [simple_table(header, lines), ""]
        for reference in REFERENCES:
            if reference not in styles:
                continue
            lines = [[name] + [f"{ratio(table, style, corner, reference, key):.2f}" for style in styles]
                     for key, name, _unit in FIGURES]
            text += [f"Each figure over the {reference} adder's:", "", simple_table(["figure"] + list(styles), lines),
                     ""]
        text += [winners(table, styles, corner), ""]
    text += ["Share of energy against the decks without the adder's cells", "-" * 60, "",
             "The difference of the two runs' total energies holds the adder's cells and the extra charge that "
             "their pins draw through the drivers. The share's energy must lie within 10% of it.", "",
             energy_check(done, styles, corners), ""]
    if "static" in styles and "hybrid_x1" in styles:
        context = []
        for corner in corners:
            energy = ratio(table, "hybrid_x1", corner, "static", "share_energy_fj")
            delay = max(table["hybrid_x1", corner]["s7_rise_ps"], table["hybrid_x1", corner]["s7_fall_ps"]) / max(
                table["static", corner]["s7_rise_ps"], table["static", corner]["s7_fall_ps"])
            context.append(f"at {corner} hybrid_x1's share takes {100 * (1 - energy):.1f}% less energy per "
                           f"operation than static's and its slower S7 edge is {100 * (1 - delay):.1f}% shorter")
        text += ["The paper measured its hybrid adder 9.29% lower in power, 14.9% faster and 22.8% lower in "
                 "power-delay product than its static one at 5.0 V in 0.8 um (*A Design of Low Power ELM Adder "
                 "with Hybrid Logic Style*, Abstract). That is context, not a mark: here "
                 + ", and ".join(context) + ".", ""]
    for picture in pictures:
        text += [f".. image:: {picture}", ""]
    return "\n".join(text).rstrip() + "\n"


def where_peaks(done, styles, corners):
    """Whether every style's total peak comes right after the all-bits step, where its drivers switch at
    once, and where the share's peaks come."""
    late, share_late = [], []
    for corner in corners:
        for style in styles:
            run = done[Run(style, corner, "sequence").name]
            edge = run["step"]["at_ns"]
            if not 0 <= run["total_peak_at_ns"] - edge <= GUARD * 1e9:
                late.append(f"{style} at {corner} ({run['total_peak_at_ns'] - edge:+.2f} ns)")
            if not 0 <= run["share_peak_at_ns"] - edge <= GUARD * 1e9:
                share_late.append(f"{style} at {corner}")
    said = (f"Every style's total peak IDD comes within {GUARD * 1e12:.0f} ps of the all-bits step, where its "
            f"sixteen operand drivers switch together." if not late else
            "The total peak IDD comes away from the all-bits step for " + listing(late) + ".")
    if not share_late:
        return said + " So does the peak of every style's share."
    if len(share_late) == len(styles) * len(corners):
        return said + " No style's share peaks there."
    return said + " The share's peak comes away from that step for " + listing(share_late) + "."


def winners(table, styles, corner):
    """Which adder has the least of each figure at corner."""
    said = []
    for key, title, _unit in FIGURES:
        best = min(table[style, corner][key] for style in styles)
        names = [style for style in styles if table[style, corner][key] == best]
        said.append(f"{title}: {' and '.join(names)}")
    return "Least of each figure: " + "; ".join(said) + "."


def plot(done, styles, corners, directory, out):
    """The share and the total supply current of every style around the all-bits step on common axes, and
    the spectrum of every style's share over the sequence; two PNGs a corner."""
    import matplotlib

    matplotlib.use("Agg")
    import numpy
    from matplotlib import pyplot

    written = []
    for corner in corners:
        long = done[Run(styles[0], corner, "sequence").name]["corner"]
        figure, (share_axes, total_axes) = pyplot.subplots(2, 1, figsize=(7, 5.4), dpi=90, sharex=True, sharey=True)
        spectrum_figure, spectrum_axes = pyplot.subplots(figsize=(7, 3.6), dpi=90)
        for style in styles:
            run = done[Run(style, corner, "sequence").name]
            times, total, share, _vectors = read_currents(
                Path(directory) / Run(style, corner, "sequence").name / "fast.txt", run["branches"])
            edge = run["step"]["at_ns"] * 1e-9
            window = [index for index, time in enumerate(times)
                      if edge - GUARD <= time <= edge + run["period_ns"] * 1e-9 - GUARD]
            for axes, current in ((share_axes, share), (total_axes, total)):
                axes.plot([(times[index] - edge) * 1e9 for index in window], [current[index] * 1e6 for index in window],
                          label=style, linewidth=0.8)
            start, stop = (value * 1e-9 for value in run["window_ns"])
            edges, levels = bands(*spectrum(on_grid(times, share, start, stop)))
            spectrum_axes.semilogy(numpy.append(edges, SPECTRUM_HZ) * 1e-9, numpy.append(levels, levels[-1]) * 1e6,
                                   drawstyle="steps-post", label=style, linewidth=0.8)
        share_axes.set_title(f"adder's share of IDD, {long}")
        total_axes.set_title(f"total IDD of adder and operand drivers, {long}")
        total_axes.set_xlabel("time after the all-bits operand step (ns)")
        for axes in (share_axes, total_axes):
            axes.set_ylabel("IDD (uA)")
            axes.grid(True, linewidth=0.3)
        share_axes.legend(fontsize=7)
        spectrum_axes.set_xlim(0, SPECTRUM_HZ * 1e-9)
        spectrum_axes.set_xlabel("frequency (GHz)")
        spectrum_axes.set_ylabel(f"RMS in each {BAND_HZ * 1e-6:g} MHz band (uA)")
        spectrum_axes.set_title(f"spectrum of the adder's share of IDD over the sequence, {long}")
        spectrum_axes.grid(True, linewidth=0.3)
        spectrum_axes.legend(fontsize=7)
        for shown, name in ((figure, f"noise_{corner}.png"), (spectrum_figure, f"noise_spectrum_{corner}.png")):
            shown.tight_layout()
            shown.savefig(Path(out) / name)
            pyplot.close(shown)
            written.append(Path(out) / name)
    return written


def sizes(built, libraries):
    """(devices, cell area in um^2) of each style's adder."""
    areas = liberty.areas(libraries)
    found = {}
    for style, adder_found in built.items():
        cells = list(adder_found.cells.values())
        missing = sorted({cell for cell in cells if cell not in areas})
        if missing:
            raise NoiseError(f"u_{style}: no Liberty area for {', '.join(missing)}")
        found[style] = (sum(spice.transistors(cell) for cell in cells), sum(areas[cell] for cell in cells))
    return found


# the hand calculation of the switched energy

def unit_capacitances(corner, process, vdd, temp, directory):
    """Gate and diffusion capacitance per um of width at 0.13 um length, at half the supply, by AC:
    {(kind, terminal): farads per um}, kind n or p."""
    lines = [f"* evelm noise: unit capacitances at {corner}", ngspice.header(process, temp).rstrip(),
             f"VVDD vdd 0 {vdd:g}",
             f"VNG ng 0 dc {vdd / 2:g} ac 1", "XNG 0 ng 0 0 sg13_lv_nmos w=1u l=0.13u",
             f"VND nd 0 dc {vdd / 2:g} ac 1", "XND nd 0 0 0 sg13_lv_nmos w=1u l=0.13u",
             f"VPG pg 0 dc {vdd / 2:g} ac 1", "XPG vdd pg vdd vdd sg13_lv_pmos w=1u l=0.13u",
             f"VPD pd 0 dc {vdd / 2:g} ac 1", "XPD pd vdd vdd vdd sg13_lv_pmos w=1u l=0.13u",
             ".control", "set num_threads=1", f"ac lin 1 {DECAP_HZ:g} {DECAP_HZ:g}"]
    for source in ("ng", "nd", "pg", "pd"):
        lines += [f"let c{source} = real(-imag(i(v{source}))/(2*pi*{DECAP_HZ:g}))", f"echo EVU {source} $&c{source}"]
    lines += ["quit", ".endc", ".end"]
    records = ngspice.run(ngspice.workdir(directory), "units", "\n".join(lines) + "\n", "EVU")
    found = {}
    for fields, value in records:
        if not value > 0:
            raise NoiseError(f"unit capacitance {fields[0]} at {corner} came out {value:g} F")
        found[fields[0][0], "gate" if fields[0][1] == "g" else "diffusion"] = value
    if len(found) != 4:
        raise NoiseError(f"unit capacitances at {corner}: got {sorted(found)}")
    return found


def node_capacitances(built, nodes, extracted, units, load, share=False):
    """Capacitance of every node the deck can see switch: each routed net with its pins, the result
    registers' inputs and the cells' own nodes, and each operand driver's inner node. The driver's
    inner nodes are named after the operand net they drive, with a suffix. For the adder's share, the
    operand nets' routed wire and the drivers are left out, and an operand net keeps only the adder's
    pins."""
    found = {}

    def add(name, value):
        found[name] = found.get(name, 0.0) + value

    def cell_caps(netlist, names):
        for device in netlist.devices:
            width = device.w_um
            length = device.l_um or 0.13
            for terminal, net in (("gate", device.gate), ("diffusion", device.drain), ("diffusion", device.source)):
                if net in names:
                    scale = width * (length / 0.13 if terminal == "gate" else 1.0)
                    add(names[net], units[device.kind, terminal] * scale)
        for line in netlist.others:
            words = line.split()
            if len(words) >= 4 and words[0][0] in "cC":
                for net in (words[1].lower(), words[2].lower()):
                    if net in names:
                        add(names[net], parse_value(words[3]))

    for net, value in built.nets.items():
        if not (share and net in built.operands):
            add(nodes[net], value.capacitance)
    for net in built.results:
        add(nodes[net], load)
    for instance, cell in built.cells.items():
        netlist = subckt(extracted, cell)
        inside = "x" + re.sub(r"\W", "_", instance).lower()
        names = {port.lower(): nodes[built.pins[instance, port]] for port in netlist.ports
                 if (instance, port) in built.pins}
        names.update({net: f"{inside}.{net}" for net in own_nodes(netlist)})
        cell_caps(netlist, names)
    if share:
        return found
    driver = subckt(extracted, DRIVER)
    for net in built.operands:
        names = {"x": nodes[net]}
        names.update({inner: f"{nodes[net]}:driver:{inner}" for inner in own_nodes(driver)})
        cell_caps(driver, names)
    return found


def parse_value(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise NoiseError(f"cannot read the value {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def switched_energy(capacitances, rises, vdd, ops):
    """Energy per operation of charging each node as often as it rose, C times VDD squared a rise. A
    driver's inner node rises as often as the operand it drives."""
    total = 0.0
    for name, capacitance in capacitances.items():
        if ":driver:" in name:
            operand = name.split(":driver:")[0]
            count = rises[operand]
        elif name in rises:
            count = rises[name]
        else:
            raise NoiseError(f"the run saved no waveform of node {name}")
        total += capacitance * count * vdd ** 2
    return total / ops
