"""Rail distance, gate swing and settle current of one cell."""

import argparse
import os
import sys
import tempfile

from evelm import bench, ngspice, spice

EDGE_AT = 1e-9
PROBE_DELAY = 5e-9
SETTLE_WINDOW = 1e-9


class BenchError(Exception):
    pass


def block_net(kind, subckt, net):
    prefix = bench.short(kind)
    return f"{prefix}_{net}" if subckt.is_port(net) else f"x{prefix}.{net}"


def build_deck(cell, subckt, header, vdd):
    inputs, outputs = bench.ports_of(subckt)
    lines = [f"* rails bench {cell}", f".include {header}", ".include dut.spice",
             ".include drivers.spice", "",
             f"vdrive vdrive 0 {vdd}", f"vunit unit 0 pulse(0 1 {EDGE_AT} 50p 50p 1 2)"]

    # Each driver input is a DC base plus a gain times the unit step, so every vector and
    # edge is set with scalar alters and one deck serves all runs.
    for index, port in enumerate(inputs):
        lines += [f"vbase{index} base{index} 0 dc 0", f"estep{index} drive{index} base{index} unit 0 0"]

    # one copy of the cell for each driver, each on its own supply
    for kind in bench.DRIVERS:
        prefix = bench.short(kind)
        nets = {port.lower(): f"{prefix}_{port.lower()}" for port in inputs + outputs}
        nets["vdd"] = f"vdd_{prefix}"
        lines += [f"vdd_{prefix} vdd_{prefix} 0 {vdd}", bench.instance(f"x{prefix}", subckt, nets, cell)]
        for index, port in enumerate(inputs):
            lines.append(bench.driver(kind, f"xdrive_{prefix}{index}", nets[port.lower()],
                                      f"drive{index}", "vdrive"))
        for port in outputs:
            lines.append(bench.load(f"xload_{prefix}_{port.lower()}", nets[port.lower()], "vdrive"))

    stop = EDGE_AT + PROBE_DELAY + SETTLE_WINDOW
    control = []
    vectors = bench.vectors(inputs)

    def set_vector(vector):
        for index, port in enumerate(inputs):
            control.append(f"alter vbase{index} dc = {vdd * (1 - vector[port]):g}")

    # static vectors
    for number, vector in enumerate(vectors):
        set_vector(vector)
        control.append("op")
        for kind in bench.DRIVERS:
            for port in outputs:
                net = block_net(kind, subckt, port.lower())
                control.append(f'echo "RAILS dc {number} {bench.short(kind)} {port} $&v({net})"')

    # single-input edges
    probes = subckt.gate_nets()
    if not probes:
        raise BenchError(f"{cell} has no gate-driving net to probe")
    edges = 0
    for vector in vectors:
        for index, port in enumerate(inputs):
            set_vector(vector)
            # drivers invert, so a rising cell input is a falling driver input
            control += [f"alter estep{index} gain = {vdd * (2 * vector[port] - 1):g}",
                        f"tran 10p {stop:g} 0 20p"]
            for kind in bench.DRIVERS:
                prefix = bench.short(kind)
                for probe in probes:
                    control += [f"meas tran probe find v({block_net(kind, subckt, probe)}) "
                                f"at={EDGE_AT + PROBE_DELAY:g}",
                                f'echo "RAILS edge {edges} {prefix} {probe} $&probe"']
                control += [f"meas tran supply avg i(vdd_{prefix}) from={EDGE_AT + PROBE_DELAY:g} "
                            f"to={stop:g}",
                            f'echo "RAILS current {edges} {prefix} $&supply"']
            control.append(f"alter estep{index} gain = 0")
            edges += 1

    deck = "\n".join(lines) + "\n\n" + ngspice.control(control)
    return deck, len(vectors), edges, len(probes), outputs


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


def rails(cell, netlist_path, schematic_path, vdd, directory, header=None, corner="typ",
          temperature=25):
    schematic = spice.read(schematic_path, cell)
    extracted = spice.read(netlist_path, cell)
    if len(extracted.ports) != len(schematic.ports):
        raise BenchError(f"netlist ports of {cell} do not match the schematic")

    directory = ngspice.workdir(directory)
    header = ngspice.header_file(directory, header, corner, temperature)
    (directory / "dut.spice").write_text(extracted.text())
    (directory / "drivers.spice").write_text(bench.library())

    # probes and ports by the schematic's names, which extraction keeps
    deck, vectors, edges, probes, outputs = build_deck(cell, schematic, header, vdd)
    records = ngspice.run(directory, "rails", deck, "RAILS")
    return figures_from(records, vdd, vectors, edges, probes, outputs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rails bench of one cell")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", help="default: evelm/cells/CELL.spice")
    parser.add_argument("--netlist", help="default: $SIGNOFF_NETLIST, else the schematic")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--corner", default="typ", help="typ, slow or a process: tt ss ff sf fs")
    parser.add_argument("--temp", type=float, default=25.0)
    parser.add_argument("--dir")
    args = parser.parse_args(argv)

    environment = os.environ
    schematic = args.schematic or f"evelm/cells/{args.cell}.spice"
    netlist = args.netlist or environment.get("SIGNOFF_NETLIST") or schematic
    try:
        vdd = args.vdd if args.vdd is not None else float(environment.get("SIGNOFF_VDD", 1.2))
        directory = args.dir or environment.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rails_")
        figures = rails(args.cell, netlist, schematic, vdd, directory,
                        environment.get("SIGNOFF_HEADER"), args.corner, args.temp)
    except (BenchError, spice.SpiceError, ngspice.SimulationError, OSError, ValueError) as error:
        print(f"rails.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
