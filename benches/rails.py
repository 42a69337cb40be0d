"""Rail distance, gate swing and settle current of one cell."""

import argparse
import math
import os
import sys
import tempfile

from evelm import bench, ngspice, spice

EDGE_AT = 1e-9
PROBE_DELAY = 5e-9
SETTLE_WINDOW = 1e-9

# Every edge runs at STEP, its largest time step. The edge that holds the worst gate swing and those
# within SETTLE_MARGIN of the worst settle current run again at half of it, and at each further half
# while their figures at their two finest steps disagree, at most HALVINGS halvings in all (3.9 ps).
# At STEP an edge's settle current read up to 2.3% of the settle figure low and its probes 0.01 mV
# off, on every cell at three points, so no edge outside the margin hides a worse figure; the study
# (--check-every-edge) holds a cell to half the margin.
STEP = 62.5e-12
HALVINGS = 4
SWING_TOLERANCE = 0.05e-3
SETTLE_TOLERANCE = 0.02
SETTLE_MARGIN = 0.1

# the bench as it ran before the convergence test: every edge once, plain trapezoidal integration
REFERENCE_STEP = 20e-12

# Plain trapezoidal integration rings on the supply currents at largest steps of 40 ps and more, and
# Gear's reads the settle current 3% to 6% low at 62.5 ps, so the edges run trapezoidal with the
# damping factor xmu at 0.4 (0.5 is plain).
OPTIONS = {"converged": ".option noopiter method=trap xmu=0.4", "reference": ".option noopiter"}

# Cells of more than FULL_SWEEP_INPUTS inputs run the covering set of edges (covering_edges()).
FULL_SWEEP_INPUTS = 4
EDGE_SETS = ("all", "cover")
# pulls each net off its level in the covering set's DC screen
TEST_CURRENT = 1e-6


class BenchError(Exception):
    pass


def block_net(kind, subckt, net):
    prefix = bench.short(kind)
    return f"{prefix}_{net}" if subckt.is_port(net) else f"x{prefix}.{net}"


def step_of(level):
    return STEP / 2**level


class Deck:
    """The cell in three copies, one for each driver, and the control lines of its DC screen and edges."""

    def __init__(self, cell, subckt, header, vdd, options, covering=False):
        self.subckt = subckt
        self.vdd = vdd
        self.inputs, self.outputs = bench.ports_of(subckt)
        self.vectors = bench.vectors(self.inputs)
        self.probes = subckt.gate_nets()
        if not self.probes:
            raise BenchError(f"{cell} has no gate-driving net to probe")
        # every net but the rails, screened for the covering set
        terminals = [net for device in subckt.devices for net in (device.drain, device.gate, device.source)]
        self.nets = [net for net in dict.fromkeys(terminals) if net not in spice.RAILS] if covering else []

        # Every operating point here fails its first direct Newton attempt and falls back to gmin
        # stepping, so noopiter goes there at once and halves the cost.
        lines = [f"* rails bench {cell}", f".include {header}", ".include dut.spice",
                 ".include drivers.spice", options, "",
                 f"vdrive vdrive 0 {vdd}", f"vunit unit 0 pulse(0 1 {EDGE_AT} 50p 50p 1 2)"]

        # Each driver input is a DC base plus a gain times the unit step, so every vector and
        # edge is set with scalar alters and one deck serves all runs.
        for index, port in enumerate(self.inputs):
            lines += [f"vbase{index} base{index} 0 dc 0", f"estep{index} drive{index} base{index} unit 0 0"]

        # one copy of the cell for each driver, each on its own supply
        for kind in bench.DRIVERS:
            prefix = bench.short(kind)
            nets = {port.lower(): f"{prefix}_{port.lower()}" for port in self.inputs + self.outputs}
            nets["vdd"] = f"vdd_{prefix}"
            lines += [f"vdd_{prefix} vdd_{prefix} 0 {vdd}", bench.instance(f"x{prefix}", subckt, nets, cell)]
            for index, port in enumerate(self.inputs):
                lines.append(bench.driver(kind, f"xdrive_{prefix}{index}", nets[port.lower()],
                                          f"drive{index}", "vdrive"))
            for port in self.outputs:
                lines.append(bench.load(f"xload_{prefix}_{port.lower()}", nets[port.lower()], "vdrive"))
        # the covering set's test currents, each net's in one copy, 0 A but in its screen
        for place, net in enumerate(self.nets):
            lines.append(f"itest{place} {block_net(self.puller(place), subckt, net)} 0 dc 0")
        self.circuit = "\n".join(lines) + "\n\n"

    @staticmethod
    def puller(place):
        """The driver of the copy whose test current pulls the net at place."""
        return list(bench.DRIVERS)[place % len(bench.DRIVERS)]

    @property
    def edges(self):
        return len(self.vectors) * len(self.inputs)

    def edge_name(self, edge):
        number, index = divmod(edge, len(self.inputs))
        vector = self.vectors[number]
        port = self.inputs[index]
        return f"{port} {'rising' if vector[port] == 0 else 'falling'} from {bench.vector_name(vector)}"

    def set_vector(self, vector):
        return [f"alter vbase{index} dc = {self.vdd * (1 - vector[port]):g}"
                for index, port in enumerate(self.inputs)]

    def screen(self):
        """Control lines of the DC screen at every vector: every output of every copy, and for the
        covering set every net at its level and with its test current pulling it down and up."""
        control = []
        for number, vector in enumerate(self.vectors):
            control += self.set_vector(vector) + ["op"]
            for kind in bench.DRIVERS:
                prefix = bench.short(kind)
                for port in self.outputs:
                    net = block_net(kind, self.subckt, port.lower())
                    control.append(f'echo "RAILS dc {number} {prefix} {port} $&v({net})"')
            if not self.nets:
                continue
            pulled = [(net, block_net(self.puller(place), self.subckt, net))
                      for place, net in enumerate(self.nets)]
            control += [f'echo "RAILS level {number} {net} $&v({node})"' for net, node in pulled]
            # A net shares its copy's test currents with a third of the others, whose pull reaches it
            # only through gates near their rails.
            for direction, current in (("down", TEST_CURRENT), ("up", -TEST_CURRENT)):
                control += [f"alter itest{place} dc = {current:g}" for place in range(len(self.nets))]
                control.append("op")
                control += [f'echo "RAILS {direction} {number} {net} $&v({node})"' for net, node in pulled]
            control += [f"alter itest{place} dc = 0" for place in range(len(self.nets))]
        return control

    def transients(self, runs):
        """Control lines of each (edge, largest step) in runs, its records tagged by its place in runs."""
        stop = EDGE_AT + PROBE_DELAY + SETTLE_WINDOW
        control = []
        for place, (edge, step) in enumerate(runs):
            number, index = divmod(edge, len(self.inputs))
            vector = self.vectors[number]
            # drivers invert, so a rising cell input is a falling driver input
            control += self.set_vector(vector)
            control += [f"alter estep{index} gain = {self.vdd * (2 * vector[self.inputs[index]] - 1):g}",
                        f"tran 10p {stop:g} 0 {step:g}"]
            for kind in bench.DRIVERS:
                prefix = bench.short(kind)
                for probe in self.probes:
                    control += [f"meas tran probe find v({block_net(kind, self.subckt, probe)}) "
                                f"at={EDGE_AT + PROBE_DELAY:g}",
                                f'echo "RAILS edge {place} {prefix} {probe} $&probe"']
                control += [f"meas tran supply avg i(vdd_{prefix}) from={EDGE_AT + PROBE_DELAY:g} "
                            f"to={stop:g}",
                            f'echo "RAILS current {place} {prefix} $&supply"']
            control.append(f"alter estep{index} gain = 0")
        return control


def static_records(records, deck):
    found = [(fields, value) for fields, value in records if fields[0] == "dc"]
    expected = len(deck.vectors) * len(bench.DRIVERS) * len(deck.outputs)
    if len(found) != expected:
        raise BenchError("missing DC results")
    return found


def transient_values(records, runs, probes):
    """{(edge, step): {("edge", driver, probe) or ("current", driver): value}} from the records of runs."""
    values = {run: {} for run in runs}
    for fields, value in records:
        if fields[0] not in ("edge", "current"):
            continue
        try:
            run = runs[int(fields[1])]
        except (ValueError, IndexError):
            raise BenchError(f"unparsed transient record {' '.join(fields)}") from None
        if not math.isfinite(value):
            raise BenchError(f"ngspice gave {value} for edge {run[0]} at a {run[1]:g} s step")
        values[run][(fields[0], *fields[2:])] = value
    expected = len(bench.DRIVERS) * (len(probes) + 1)
    for run, found in values.items():
        if len(found) != expected:
            raise BenchError(f"missing transient measurements of edge {run[0]} at a {run[1]:g} s step")
    return values


def agree(coarse, fine, scale):
    """Whether one edge's figures at a step and at half of it agree: every probe's level within
    SWING_TOLERANCE, and every settle current within SETTLE_TOLERANCE of scale, the settle figure."""
    if set(coarse) != set(fine) or not coarse:
        raise BenchError("an edge's runs at two steps measured different nets")
    for key, value in fine.items():
        limit = SWING_TOLERANCE if key[0] == "edge" else SETTLE_TOLERANCE * scale
        if abs(value - coarse[key]) > limit:
            return False
    return True


def settle_of(values):
    return max(abs(value) for key, value in values.items() if key[0] == "current")


def step_holds(results, finest, scale, name=str):
    """Fail where an edge at STEP reads a probe more than SWING_TOLERANCE off its converged level, or its
    settle current more than half SETTLE_MARGIN of the settle figure low: an edge outside the worst
    could then hide a worse figure than the bench prints."""
    for edge, values in finest.items():
        coarse = results[(edge, STEP)]
        for key, value in values.items():
            if key[0] == "edge" and abs(value - coarse[key]) > SWING_TOLERANCE:
                raise BenchError(f"at {STEP * 1e12:g} ps edge {name(edge)} reads {key[2]} "
                                 f"{1e3 * abs(value - coarse[key]):.3f} mV off its converged level")
        shortfall = (settle_of(values) - settle_of(coarse)) / scale
        if shortfall > SETTLE_MARGIN / 2:
            raise BenchError(f"at {STEP * 1e12:g} ps edge {name(edge)} reads its settle current "
                             f"{100 * shortfall:.1f}% of the settle figure low")


def worst_edges(finest, vdd):
    """The edge that holds the worst gate swing, the first of a tie, and every edge whose settle current
    is within SETTLE_MARGIN of the worst."""
    def swing(edge):
        return max(min(abs(value), abs(vdd - value))
                   for key, value in finest[edge].items() if key[0] == "edge")

    worst = max(settle_of(values) for values in finest.values())
    near = {edge for edge, values in finest.items() if settle_of(values) >= (1 - SETTLE_MARGIN) * worst}
    return sorted(near | {max(finest, key=swing)})


def converge(simulate, edges, vdd, every=False, name=str, halvings=HALVINGS):
    """Each edge's figures at STEP, or for a checked edge at the finer of its first two halved steps
    that agree.

    simulate(runs) takes (edge, largest step) pairs and returns their figures by pair. Every edge is
    checked where every is set, as the study of STEP does (step_holds()), and otherwise the
    worst_edges() of the finest figures so far, found again after each round since a refined figure
    can move the worst. The tolerance on the settle currents is a share of the settle figure, so all
    checked edges are judged again after each round too. A checked edge that still disagrees after the
    last halving fails the bench."""
    if not edges:
        raise BenchError("no edges to run")
    results = simulate([(edge, step_of(level)) for level in ((0, 1) if every else (0,)) for edge in edges])
    level = dict.fromkeys(edges, 1 if every else 0)
    while True:
        finest = {edge: results[(edge, step_of(level[edge]))] for edge in edges}
        scale = max(settle_of(values) for values in finest.values())
        checked = edges if every else worst_edges(finest, vdd)
        open_edges = [edge for edge in checked if level[edge] == 0
                      or not agree(results[(edge, step_of(level[edge] - 1))], finest[edge], scale)]
        if not open_edges:
            if every:
                step_holds(results, finest, scale, name)
            return finest
        for edge in open_edges:
            if level[edge] == halvings:
                raise BenchError(f"edge {name(edge)} still differs between largest steps of "
                                 f"{step_of(halvings - 1) * 1e12:g} ps and {step_of(halvings) * 1e12:g} ps")
            level[edge] += 1
        results.update(simulate([(edge, step_of(level[edge])) for edge in open_edges]))


def covering_edges(inputs, nets, screen, vdd):
    """The covering set of edges: for each net, each input that can switch it and each direction, the
    one edge after which the net is most weakly driven.

    screen holds the DC screen over every input vector, {(vector number, net): (level, drop, rise)}
    with vectors numbered as bench.vectors() orders them: the net's level in volts, and how far it
    moves when TEST_CURRENT pulls it down (drop) and up (rise). A net is high at a vector where its
    level is vdd / 2 or above. An edge from vector v on input i switches the net where its level
    differs between v and v with input i flipped. The weakest drive is the largest move against the
    net's level at the end vector: the drop where the edge leaves it high, the rise where it leaves it
    low, that is the highest resistance from the net to the rail that holds it. A tie goes to the first
    such edge. Edges are numbered vector number times the input count plus the input's place, as the
    full sweep numbers them, and returned in that order.

    The nets are every net of the cell and not only those that drive a gate: a stack's inner node,
    left behind by an edge, sets the settle current."""
    count = len(inputs)

    def entry(number, net):
        try:
            level, drop, rise = screen[(number, net)]
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"no DC screen of {net} at vector {number}") from None
        if not all(isinstance(value, (int, float)) and math.isfinite(value)
                   for value in (level, drop, rise)):
            raise BenchError(f"DC screen of {net} at vector {number} is not a number")
        return level >= vdd / 2, drop, rise

    chosen = set()
    for net in nets:
        for index in range(count):
            flip = 1 << (count - 1 - index)
            for high in (True, False):
                candidates = [number for number in range(2**count)
                              if entry(number, net)[0] != high and entry(number ^ flip, net)[0] == high]
                if candidates:
                    weakest = max(candidates,
                                  key=lambda number: entry(number ^ flip, net)[1 if high else 2])
                    chosen.add(weakest * count + index)
    return sorted(chosen)


def screen_of(records, nets, vectors):
    """covering_edges()'s screen from the DC screen's records."""
    found = {(fields[0], int(fields[1]), fields[2]): value for fields, value in records
             if fields[0] in ("level", "down", "up")}
    screen = {}
    for net in nets:
        for number in range(vectors):
            try:
                level = found[("level", number, net)]
                screen[(number, net)] = (level, level - found[("down", number, net)],
                                         found[("up", number, net)] - level)
            except KeyError:
                raise BenchError(f"missing DC screen of {net} at vector {number}") from None
    return screen


def figures_from(records, vdd, vectors, edges, probes, outputs):
    drivers = len(bench.DRIVERS)
    static = [(fields, value) for fields, value in records if fields[0] == "dc"]
    swings = [min(abs(value), abs(vdd - value)) for fields, value in records if fields[0] == "edge"]
    currents = [abs(value) for fields, value in records if fields[0] == "current"]
    if len(static) != vectors * drivers * len(outputs):
        raise BenchError("missing DC results")
    if len(swings) != edges * drivers * probes or len(currents) != edges * drivers:
        raise BenchError("missing transient measurements")

    figures = {}
    for port in outputs:
        levels = [value for fields, value in static if fields[3] == port]
        low = [abs(level) for level in levels if level < vdd / 2]
        high = [abs(vdd - level) for level in levels if level >= vdd / 2]
        if not low or not high:
            raise BenchError(f"output {port} never goes {'low' if not low else 'high'} "
                             "over all input vectors")
        figures[f"{port}_low_mv"] = 1e3 * max(low)
        figures[f"{port}_high_mv"] = 1e3 * max(high)
    figures["gate_swing_mv"] = 1e3 * max(swings)
    figures["settle_na"] = 1e9 * max(currents)
    return figures


def edge_set(inputs, edges=None):
    """The edge set of a cell of so many inputs: edges where given, else the full sweep up to
    FULL_SWEEP_INPUTS inputs and the covering set above."""
    if edges is None:
        return "all" if inputs <= FULL_SWEEP_INPUTS else "cover"
    if edges not in EDGE_SETS:
        raise BenchError(f"unknown edge set {edges}; use one of {', '.join(EDGE_SETS)}")
    return edges


def rails(cell, netlist_path, schematic_path, vdd, directory, header=None, corner="typ",
          temperature=25, edges=None, reference=False, every=False):
    """The figures of one cell over the edge_set() that edges names: "all" single-input edges or the
    "cover"ing set. reference runs every edge once at REFERENCE_STEP; every checks each edge at half
    the step and not only the worst (converge())."""
    schematic = spice.read(schematic_path, cell)
    edges = edge_set(len(bench.ports_of(schematic)[0]), edges)
    extracted = spice.read(netlist_path, cell)
    if len(extracted.ports) != len(schematic.ports):
        raise BenchError(f"netlist ports of {cell} do not match the schematic")

    directory = ngspice.workdir(directory)
    header = ngspice.header_file(directory, header, corner, temperature)
    (directory / "dut.spice").write_text(extracted.text())
    (directory / "drivers.spice").write_text(bench.library())

    # probes and ports by the schematic's names, which extraction keeps
    options = OPTIONS["reference" if reference else "converged"]
    deck = Deck(cell, schematic, header, vdd, options, covering=edges == "cover")

    # The covering set needs the DC screen first; the full sweep's shares the first deck.
    if edges == "cover":
        records = bench.run(directory, "screen", deck.circuit + ngspice.control(deck.screen()), "RAILS")
        static = static_records(records, deck)
        screen = screen_of(records, deck.nets, len(deck.vectors))
        chosen = covering_edges(deck.inputs, deck.nets, screen, vdd)
    else:
        static = None
        chosen = list(range(deck.edges))

    rounds = []

    def simulate(runs):
        nonlocal static
        control = deck.screen() if static is None else []
        rounds.append(runs)
        name = "rails" if len(rounds) == 1 else f"rails_{len(rounds)}"
        text = deck.circuit + ngspice.control(control + deck.transients(runs))
        records = bench.run(directory, name, text, "RAILS")
        if static is None:
            static = static_records(records, deck)
        return transient_values(records, runs, deck.probes)

    if reference:
        found = simulate([(edge, REFERENCE_STEP) for edge in chosen])
        finest = {edge: found[(edge, REFERENCE_STEP)] for edge in chosen}
    else:
        finest = converge(simulate, chosen, vdd, every, deck.edge_name)

    records = [(fields, value) for fields, value in static if fields[0] == "dc"]
    for edge, values in finest.items():
        records += [((key[0], str(edge), *key[1:]), value) for key, value in values.items()]
    return figures_from(records, vdd, len(deck.vectors), len(chosen), len(deck.probes), deck.outputs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rails bench of one cell")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", help="default: evelm/cells/CELL.spice")
    parser.add_argument("--netlist", help="default: $SIGNOFF_NETLIST, else the schematic")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--corner", default="typ", help="typ, slow or a process: tt ss ff sf fs")
    parser.add_argument("--temp", type=float, default=25.0)
    parser.add_argument("--dir")
    parser.add_argument("--edges", choices=EDGE_SETS,
                        help=f"default: all up to {FULL_SWEEP_INPUTS} inputs, else the covering set")
    parser.add_argument("--reference", action="store_true",
                        help=f"every edge once at a {REFERENCE_STEP * 1e12:g} ps largest step, "
                             "plain trapezoidal")
    parser.add_argument("--check-every-edge", action="store_true",
                        help="run every edge again at half the step, not only the worst, and fail "
                             "where the step alone could hide a worse figure")
    args = parser.parse_args(argv)

    environment = os.environ
    schematic = args.schematic or f"evelm/cells/{args.cell}.spice"
    netlist = args.netlist or environment.get("SIGNOFF_NETLIST") or schematic
    try:
        vdd = args.vdd if args.vdd is not None else float(environment.get("SIGNOFF_VDD", 1.2))
        directory = args.dir or environment.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rails_")
        figures = rails(args.cell, netlist, schematic, vdd, directory,
                        environment.get("SIGNOFF_HEADER"), args.corner, args.temp, args.edges,
                        args.reference, args.check_every_edge)
    except (BenchError, spice.SpiceError, ngspice.SimulationError, OSError, ValueError) as error:
        print(f"rails.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
