"""Flip and restore margins of every keeper in a cell, against the kit's weakest drivers."""

import argparse
import os
import sys
import tempfile
from dataclasses import dataclass

from evelm import bench, ngspice, spice

EDGE_AT = 0.2e-9
RAMP = 50e-12
# The latest probe, 1 ns after the slowest driver's crossing (ss, 1.08 V), falls near 1.5 ns; one
# after STOP fails its measure.
STOP = 2e-9
RESTORE_AFTER = 1e-9


class BenchError(Exception):
    pass


@dataclass
class Keeper:
    device: str
    node: str
    output: str
    kind: str
    stage: list

    @property
    def degraded(self):
        # a pMOS keeper restores a node that its pass devices leave low of VDD
        return "high" if self.kind == "p" else "low"


@dataclass
class Case:
    margin_mv: float
    what: str
    node: str
    driver: str
    drive: str
    side: str

    def line(self):
        pins = bench.PASS_FANOUT[self.driver]
        return (f"{self.what} {self.node}: {self.drive} from {self.driver} ({pins} pins)"
                f"{', ' if self.side else ''}{self.side}: {self.margin_mv:.1f} mV")


def worst(cases):
    if not cases:
        raise BenchError("no case to pick the worst from")
    return min(cases, key=lambda case: case.margin_mv)


def worst_of_copies(cases):
    """One case for each node, driver, input and state: the worst of the driver's copies."""
    groups = {}
    for case in cases:
        groups.setdefault((case.what, case.node, case.driver, case.drive, case.side),
                          []).append(case)
    return [worst(group) for group in groups.values()]


def side_name(vector, port):
    return bench.vector_name({name: bit for name, bit in vector.items() if name != port})


# keepers by their nets

def pass_nodes(subckt):
    """Inner nets with a channel to another net that is not a rail."""
    found = set()
    for device in subckt.devices:
        for net, other in ((device.drain, device.source), (device.source, device.drain)):
            if not subckt.is_port(net) and net not in spice.RAILS and other not in spice.RAILS:
                found.add(net)
    return found


def restoring_stage(subckt, node, output):
    return [device for device in subckt.devices
            if device.gate == node and output in device.channel()]


def find_keepers(subckt):
    """Each device from its own rail to a pass node, gated by the stage that reads the node."""
    nodes = pass_nodes(subckt)
    keepers = []
    for device in subckt.devices:
        rail = "vdd" if device.kind == "p" else "vss"
        node = device.across(rail)
        if node not in nodes or subckt.is_port(device.gate) or device.gate in spice.RAILS:
            continue
        stage = restoring_stage(subckt, node, device.gate)
        if not stage:
            read = sorted({other.gate for other in subckt.devices
                           if other is not device and device.gate in other.channel()} & nodes)
            if read:
                raise BenchError(f"{device.name} holds {node} from {device.gate}, whose stage reads "
                                 f"{', '.join(read)} and not {node}")
            continue
        kinds = {(other.kind, other.across(device.gate)) for other in stage}
        if kinds != {("n", "vss"), ("p", "vdd")}:
            raise BenchError(f"the stage that restores {node} into {device.gate} is not an inverter")
        keepers.append(Keeper(device.name, node, device.gate, device.kind, stage))
    for keeper in keepers:
        if any(other.node == keeper.node and other.kind != keeper.kind for other in keepers):
            # two half keepers on one node latch it (design review R2)
            raise BenchError(f"{keeper.node} has keepers of both kinds")
    if not keepers:
        raise BenchError(f"no keeper found in {subckt.name}")
    return keepers


# deck

def unique_nodes(keepers):
    return list({keeper.node: keeper for keeper in keepers}.values())


def build_deck(subckt, keepers, header, vdd):
    inputs, outputs = bench.ports_of(subckt)
    cell = f"{subckt.name}_open"
    nodes = [keeper.node for keeper in unique_nodes(keepers)]

    # Newton from zero fails here at nearly every operating point, so each goes straight to the
    # gmin stepping it would fall back to.
    lines = [f"* flip and restore margins {subckt.name}", f".include {header}", ".include dut.spice",
             ".include drivers.spice", ".option noopiter", "", f"vdd vdd 0 {vdd}", f"vdrive vdrive 0 {vdd}",
             f"vunit unit 0 pwl(0 0 {EDGE_AT} 0 {EDGE_AT + RAMP} 1)"]
    lines += [f"vkg{index} kg{index} 0 dc 0" for index in range(len(keepers))]

    # ideal side inputs; a driver input is a base plus a gain times the unit step
    for port in inputs:
        name = port.lower()
        lines += [f"vside_{name} side_{name} 0 dc 0", f"vbase_{name} base_{name} 0 dc 0",
                  f"estep_{name} din_{name} base_{name} unit 0 0"]

    # one block for each driven input and driver, carrying the driver's fan-out limit
    blocks = []
    for port in inputs:
        for kind, copies in bench.PASS_FANOUT.items():
            block = f"{port.lower()}_{bench.short(kind)}"
            lines.append(bench.driver(kind, f"xdrive_{block}", f"{block}_in", f"din_{port.lower()}",
                                      "vdrive"))
            for copy in range(copies):
                nets = {other.lower(): f"side_{other.lower()}" for other in inputs}
                nets[port.lower()] = f"{block}_in"
                nets.update({out.lower(): f"{block}{copy}_{out.lower()}" for out in outputs})
                lines.append(bench.instance(f"x{block}{copy}", subckt, nets, cell,
                                            [f"kg{index}" for index in range(len(keepers))]))
                lines += [bench.load(f"xload_{block}{copy}_{out.lower()}", nets[out.lower()], "vdrive")
                          for out in outputs]
            blocks.append((port, kind, block))
    return lines, inputs, blocks, nodes


def trip_deck(subckt, keepers, header, vdd):
    """Each restoring stage alone, swept for its trip point."""
    lines = [f"* trip points {subckt.name}", f".include {header}", "", f"vdd vdd 0 {vdd}",
             "vtrip trip_in 0 dc 0"]
    control = [f"dc vtrip 0 {vdd:g} 5m"]
    for number, keeper in enumerate(unique_nodes(keepers)):
        rename = {keeper.node: "trip_in", keeper.output: f"trip{number}_out", "vss": "0"}
        lines += [device.line(rename, name=f"Xtrip{number}_{device.name}") for device in keeper.stage]
        lines.append(f"btrip{number} trip{number}_diff 0 v=v(trip{number}_out)-v(trip_in)")
        control += [f"meas dc trip{number} find v(trip_in) when v(trip{number}_diff)=0",
                    f'echo "FLIP trip {number} $&trip{number}"']
    return "\n".join(lines) + "\n\n" + ngspice.control(control)


def set_vector(control, inputs, vector, vdd):
    for port in inputs:
        control.append(f"alter vside_{port.lower()} dc = {vdd * vector[port]:g}")
        control.append(f"alter vbase_{port.lower()} dc = {vdd * (1 - vector[port]):g}")


def set_keepers(control, keepers, on, vdd):
    for index, keeper in enumerate(keepers):
        level = (keeper.kind == "n") == on
        control.append(f"alter vkg{index} dc = {vdd if level else 0:g}")


def sense(keeper):
    """+1 where the node is degraded high, so that sense * (v - trip) > 0 on the degraded side."""
    return 1 if keeper.degraded == "high" else -1


def dc_control(keepers, inputs, blocks, nodes, vectors, vdd):
    # every vector, keepers off and then held fully on, each level also kept for restore_control
    control = []
    for number, vector in enumerate(vectors):
        set_vector(control, inputs, vector, vdd)
        for state in ("off", "on"):
            set_keepers(control, keepers, state == "on", vdd)
            control.append("op")
            for _, kind, block in blocks:
                for copy in range(bench.PASS_FANOUT[kind]):
                    for node in nodes:
                        name = f"{state}{number}_{block}{copy}_{node}"
                        control += [f"set {name} = $&v(x{block}{copy}.{node})",
                                    f'echo "FLIP dc {state} {number} {block} {copy} {node} ${name}"']
    return control


def edges(keepers, inputs, blocks, vectors):
    """Every single-input edge: port, vectors before and after, and the (block, copy, keeper) it drives."""
    found = []
    for port in inputs:
        for before in vectors:
            after = dict(before, **{port: 1 - before[port]})
            copies = [(block, copy, keeper) for name, kind, block in blocks if name == port
                      for copy in range(bench.PASS_FANOUT[kind]) for keeper in unique_nodes(keepers)]
            found.append((port, before, after, copies))
    return found


def degrades(keeper, trip, before, after):
    """Whether a node goes from level before, on its full side of the trip point, to level after past it."""
    return sense(keeper) * (before - trip) < 0 and sense(keeper) * (after - trip) > 0


def degrades_in_ngspice(keeper, trip, start, end, block, copy):
    """degrades() as an ngspice condition on the levels dc_control keeps for vectors start and end."""
    full, past = ("lt", "gt") if sense(keeper) > 0 else ("gt", "lt")
    name = f"{block}{copy}_{keeper.node}"
    return f"($off{start}_{name} {full} {trip}) and ($off{end}_{name} {past} {trip})"


def restore_control(keepers, inputs, blocks, vectors, trips, vdd):
    """Each edge that moves a node from its full level to its degraded side, picked in ngspice from the
    levels of dc_control, so that both run on one load of the bench."""
    control = []
    set_keepers(control, keepers, False, vdd)
    for number, (port, before, after, copies) in enumerate(edges(keepers, inputs, blocks, vectors)):
        start, end = vectors.index(before), vectors.index(after)
        conditions = [degrades_in_ngspice(keeper, trips[keeper.node], start, end, block, copy)
                      for block, copy, keeper in copies]
        control.append(f"if {' or '.join(conditions)}")
        set_vector(control, inputs, before, vdd)
        control += [f"alter estep_{port.lower()} gain = {vdd * (2 * before[port] - 1):g}",
                    f"tran 5p {STOP:g} 0 10p"]
        for (block, copy, keeper), condition in zip(copies, conditions):
            control += [f"if {condition}",
                        f"meas tran cross when v({block}_in)={vdd / 2:g} cross=1",
                        f"let probe_at = cross + {RESTORE_AFTER:g}",
                        f"meas tran level find v(x{block}{copy}.{keeper.node}) at=$&probe_at",
                        f'echo "FLIP tran {number} {block} {copy} {keeper.node} $&level"', "end"]
        control += [f"alter estep_{port.lower()} gain = 0", "end"]
    return control


def run(subckt, vdd, directory, header):
    keepers = find_keepers(subckt)
    lines, inputs, blocks, nodes = build_deck(subckt, keepers, header, vdd)
    vectors = bench.vectors(inputs)
    directory = ngspice.workdir(directory)

    # every keeper gate becomes a port of its own, which breaks the loop
    (directory / "dut.spice").write_text(
        subckt.text(f"{subckt.name}_open", [f"kg{index}" for index in range(len(keepers))],
                    {keeper.device: f"kg{index}" for index, keeper in enumerate(keepers)}))
    (directory / "drivers.spice").write_text(bench.library())
    body = "\n".join(lines) + "\n\n"

    # the stages alone, as the whole bench in a DC sweep costs a model evaluation of every copy a step
    records = ngspice.run(directory, "flip_trip", trip_deck(subckt, keepers, header, vdd), "FLIP")
    trips = {nodes[int(fields[1])]: value for fields, value in records if fields[0] == "trip"}
    if len(trips) != len(nodes):
        raise BenchError("missing trip points")
    control = (dc_control(keepers, inputs, blocks, nodes, vectors, vdd)
               + restore_control(keepers, inputs, blocks, vectors, trips, vdd))
    records = ngspice.run(directory, "flip", body + ngspice.control(control), "FLIP")
    levels = {(fields[1], int(fields[2]), fields[3], int(fields[4]), fields[5]): value
              for fields, value in records if fields[0] == "dc"}
    expected = 2 * len(vectors) * len(nodes) * sum(bench.PASS_FANOUT[kind] for _, kind, _ in blocks)
    if len(levels) != expected:
        raise BenchError("missing DC results")

    by_block = {block: (port, kind) for port, kind, block in blocks}
    by_node = {keeper.node: keeper for keeper in keepers}
    flips = []
    for (state, number, block, copy, node), value in levels.items():
        keeper = by_node[node]
        off = levels[("off", number, block, copy, node)]
        # a flip case is one where the node, left alone, sits on the side the keeper fights
        if state != "on" or sense(keeper) * (off - trips[node]) >= 0:
            continue
        port, kind = by_block[block]
        vector = vectors[number]
        flips.append(Case(1e3 * sense(keeper) * (trips[node] - value), "flip", node, kind,
                          f"{port}={vector[port]}", side_name(vector, port)))

    # the edges ngspice picked, against the same pick from the levels it printed
    runs = edges(keepers, inputs, blocks, vectors)
    wanted = []
    for number, (_, before, after, copies) in enumerate(runs):
        start, end = vectors.index(before), vectors.index(after)
        wanted += [(number, block, copy, keeper.node) for block, copy, keeper in copies
                   if degrades(keeper, trips[keeper.node], levels[("off", start, block, copy, keeper.node)],
                               levels[("off", end, block, copy, keeper.node)])]
    measured = [(fields, value) for fields, value in records if fields[0] == "tran"]
    picked = sorted((int(fields[1]), fields[2], int(fields[3]), fields[4]) for fields, _ in measured)
    if picked != sorted(wanted):
        raise BenchError("missing restore measurements")
    restores = []
    for fields, value in measured:
        number, block, node = int(fields[1]), fields[2], fields[4]
        port, _, after, _ = runs[number]
        restores.append(Case(1e3 * sense(by_node[node]) * (value - trips[node]), "restore", node,
                             by_block[block][1], f"{port} {'rising' if after[port] else 'falling'}",
                             side_name(after, port)))

    for node in nodes:
        if not any(case.node == node for case in flips):
            raise BenchError(f"no input vector flips {node} against its keeper")
        if not any(case.node == node for case in restores):
            raise BenchError(f"no input edge moves {node} to its degraded level")
    return keepers, trips, worst_of_copies(flips), worst_of_copies(restores)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Keeper flip and restore margins")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", help="default: $SIGNOFF_NETLIST, else evelm/cells/CELL.spice")
    parser.add_argument("--corner", default="slow", help="typ, slow or a process: tt ss ff sf fs")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float, default=125.0)
    parser.add_argument("--dir")
    args = parser.parse_args(argv)

    environment = os.environ
    netlist = args.netlist or environment.get("SIGNOFF_NETLIST") or f"evelm/cells/{args.cell}.spice"
    try:
        vdd = args.vdd if args.vdd is not None else float(environment.get("SIGNOFF_VDD", 1.08))
        directory = ngspice.workdir(args.dir or environment.get("SIGNOFF_DIR")
                                    or tempfile.mkdtemp(prefix="flip_"))
        header = ngspice.header_file(directory, environment.get("SIGNOFF_HEADER"), args.corner,
                                     args.temp)
        subckt = spice.read(netlist, args.cell)
        keepers, trips, flips, restores = run(subckt, vdd, directory, header)
    except (BenchError, spice.SpiceError, ngspice.SimulationError, OSError, ValueError) as error:
        print(f"flip_margin.py: {error}", file=sys.stderr)
        return 1

    for keeper in keepers:
        print(f"keeper {keeper.device} on {keeper.node}, gated by {keeper.output}, "
              f"restores a degraded {keeper.degraded}")
    for case in flips + restores:
        print(case.line())
    for node, trip in trips.items():
        print(f"trip_{node}_mv = {1e3 * trip:.1f}")
    flip, restore = worst(flips), worst(restores)
    print(f"worst {flip.line()}")
    print(f"worst {restore.line()}")
    print(f"flip_margin_mv = {flip.margin_mv:.1f}")
    print(f"restore_margin_mv = {restore.margin_mv:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
