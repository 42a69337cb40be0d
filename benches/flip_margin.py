"""Keeper flip margin of a pass node against weak kit drivers."""

import argparse
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rails import (BenchError, corner_header, device_lines, fail, kit_cell, pdk_root,  # noqa: E402
                   prepare_dir, run_ngspice, simulator_text, subckt_block, subckt_ports, top_net)

KEEPER_GATE_PORT = "KG"

# Each driver pulls the pass input low through its weakest path: nand4 through its four
# series nMOS, nor4 through one of its parallel nMOS (its weak side is the pull-up).
DRIVERS = {
    "sg13g2_inv_1": ["high"],
    "sg13g2_nand4_1": ["high", "high", "high", "high"],
    "sg13g2_nor4_1": ["high", "low", "low", "low"],
}


def open_keeper(block, cell, keeper):
    # Keeper gate becomes its own port so the loop is broken and the keeper held fully on.
    lines = [block[0] + f" {KEEPER_GATE_PORT}"]
    lines[0] = lines[0].replace(cell, f"{cell}_open", 1)
    found = None
    for line in block[1:]:
        tokens = line.split()
        if tokens and tokens[0].lower() == keeper.lower():
            found = tokens[1], tokens[2]
            tokens[2] = KEEPER_GATE_PORT
            line = " ".join(tokens)
        lines.append(line)
    if found is None:
        raise BenchError(f"keeper {keeper} not found in {cell}")
    return "\n".join(lines) + "\n", found


def inverter_stage(block, names):
    devices = {name.lower(): (name, nodes, model) for name, nodes, model in device_lines(block)}
    stage = []
    for name in names:
        if name.lower() not in devices:
            raise BenchError(f"restoring device {name} not found")
        stage.append(devices[name.lower()])
    gates = {nodes[1].lower() for _, nodes, _ in stage}
    drains = {nodes[0].lower() for _, nodes, _ in stage}
    if len(gates) != 1 or len(drains) != 1:
        raise BenchError(f"{' '.join(names)} do not form one inverter")
    return stage, gates.pop(), drains.pop()


def stage_lines(block, stage, node_in, node_out):
    rename = {node_in: "trip_in", node_out: "trip_out", "vdd": "vdd", "vss": "0"}
    lines = []
    for name, _, _ in stage:
        for line in block[1:-1]:
            tokens = line.split()
            if tokens and tokens[0].lower() == name.lower():
                nodes = [rename.get(token.lower(), f"trip_{token.lower()}") for token in tokens[1:5]]
                lines.append(" ".join([f"Xtrip_{tokens[0]}"] + nodes + tokens[5:]))
    return lines


def flip_margin(cell, schematic_path, keeper, restoring, pass_input, select_input, vdd, corner,
                temperature, directory):
    root = pdk_root()
    schematic_path = Path(schematic_path)
    if not schematic_path.is_file():
        raise BenchError(f"schematic not found: {schematic_path}")
    block = subckt_block(schematic_path.read_text(), cell)
    if block is None:
        raise BenchError(f"cell {cell} not found in {schematic_path}")
    ports = subckt_ports(block)
    for port in (pass_input, select_input):
        if port not in ports:
            raise BenchError(f"{port} is not a port of {cell}")

    opened, (node, _) = open_keeper(block, cell, keeper)
    stage, stage_in, stage_out = inverter_stage(block, restoring)
    if stage_in != node.lower():
        raise BenchError(f"restoring stage does not read the keeper node {node}")

    directory = prepare_dir(directory, root)
    (directory / "header.spice").write_text(corner_header(root, corner, temperature))
    (directory / "open_keeper.spice").write_text(simulator_text(opened))
    (directory / "drivers.spice").write_text(
        "".join(kit_cell(root, name) for name in DRIVERS))

    lines = [f"* flip margin {cell}", f".include {directory / 'header.spice'}",
             f".include {directory / 'open_keeper.spice'}", f".include {directory / 'drivers.spice'}",
             "", f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}", "vkeeper keeper_gate 0 0",
             f"vselect select_on 0 {vdd}"]

    def dut(case, pass_net, select_net):
        nets = []
        for port in ports:
            if port == pass_input:
                nets.append(pass_net)
            elif port == select_input:
                nets.append(select_net)
            elif port.upper() in ("VDD", "VSS"):
                nets.append(top_net(port))
            else:
                nets.append(f"{case}_{port.lower()}")
        return f"x{case} {' '.join(nets)} keeper_gate {cell}_open"

    # pass input pulled low
    cases = []
    for name, levels in DRIVERS.items():
        case = name.replace("sg13g2_", "")
        inputs = " ".join("high" if level == "high" else "0" for level in levels)
        lines.append(f"xdrive_{case} {case}_pass {inputs} vdd 0 {name}")
        lines.append(dut(case, f"{case}_pass", "select_on"))
        cases.append((f"margin_mv_{name}", case))

    # select falling, node pulled low by the internal select inverter
    lines.append("xdrive_select select_off high vdd 0 sg13g2_inv_1")
    lines.append("xdrive_held held_pass 0 vdd 0 sg13g2_inv_1")
    lines.append(dut("select", "held_pass", "select_off"))
    cases.append(("margin_mv_select_falling", "select"))

    # restoring stage alone
    lines += stage_lines(block, stage, stage_in, stage_out)
    lines += ["vtrip trip_in 0 0", "btrip trip_difference 0 v=v(trip_out)-v(trip_in)"]

    control = [".control", "set num_threads=1", "op"]
    for _, case in cases:
        control.append(f'echo "FLIP node {case} $&v(x{case}.{node.lower()})"')
    control += [f"dc vtrip 0 {vdd:g} 0.2m",
                "meas dc trip find v(trip_in) when v(trip_difference)=0",
                'echo "FLIP trip point $&trip"', "quit", ".endc", ".end"]
    deck = simulator_text("\n".join(lines)) + "\n" + "\n".join(control) + "\n"
    (directory / "flip_margin.sp").write_text(deck)

    records = {tuple(fields): value for fields, value in run_ngspice(directory, "flip_margin.sp", "FLIP")}
    trip = records.get(("trip", "point"))
    if trip is None:
        raise BenchError("trip point not measured")
    figures = {"trip_mv": 1e3 * trip}
    for label, case in cases:
        level = records.get(("node", case))
        if level is None:
            raise BenchError(f"node level for {case} missing")
        figures[label] = 1e3 * (trip - level)
    figures["flip_margin_mv"] = min(value for name, value in figures.items()
                                    if name.startswith("margin_mv_"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Keeper flip margin bench")
    parser.add_argument("--cell", default="ev_p_x1")
    parser.add_argument("--schematic", default="evelm/cells/ev_p_x1.spice")
    parser.add_argument("--keeper", default="MPK")
    parser.add_argument("--restoring", nargs=2, default=["MN4", "MP4"])
    parser.add_argument("--pass-input", default="P")
    parser.add_argument("--select-input", default="Q")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--vdd", type=float, default=1.08)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--dir")
    args = parser.parse_args(argv)

    directory = args.dir or tempfile.mkdtemp(prefix="flip_margin_")
    try:
        figures = flip_margin(args.cell, args.schematic, args.keeper, args.restoring,
                              args.pass_input, args.select_input, args.vdd, args.corner,
                              args.temp, directory)
    except (BenchError, OSError, ValueError) as error:
        fail(str(error))

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
