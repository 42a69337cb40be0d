"""The adders of evelm_block as one reST table, from their netlists and make sta's reports."""

import argparse
import json
import re
import sys
from pathlib import Path

from study_tables import simple_table

from evelm import liberty, spice

ROOT = Path(__file__).resolve().parents[1]
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
CORNERS = {"typ_1p20V_25C": "typ", "slow_1p08V_125C": "slow"}
# where make sta reports hold instead of setup
HOLD_CORNERS = {"fast_1p32V_m40C": "fast"}

# instance u_ADDER of block/evelm_block.v, its netlist in build/block/src, and what it is
ADDERS = {
    "hybrid": ("elm_adder8_hybrid.v", "ELM, hybrid cells with ev_e_x2 and ev_ps_x1"),
    "hybrid_x1": ("elm_adder8_hybrid_x1.v", "ELM, the paper's hybrid cells at one drive"),
    "static": ("elm_adder8_static.v", "ELM, static twins"),
    "kit": ("elm_adder8_kit.v", "ELM in kit cells"),
    "yosys": ("yosys_adder8.v", "a + b, Yosys and ABC in kit cells"),
    "ripple": ("ripple_adder8.v", "ripple of ev_fa_x1, carry-in"),
}
ELM = ("hybrid", "hybrid_x1", "static", "kit")
INSTANCE = re.compile(r"(?:^|\n)\s*((?:ev|sg13g2)_\w+)\s+(\w+)\s*\(")


class TableError(Exception):
    pass


def instances(path):
    """Cell name of every instance in a netlist as written."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    found = [cell for cell, _name in INSTANCE.findall(text)]
    if not found:
        raise TableError(f"{path} holds no cell instance")
    return found


def devices(cell):
    try:
        return spice.transistors(cell)
    except spice.SpiceError as error:
        raise TableError(f"no schematic of {cell}: {error}") from None


def path_figures(path):
    """(delay from the launching register's Q in ns, slack in ns) of the one path in an OpenSTA JSON report."""
    try:
        checks = json.loads(Path(path).read_text())["checks"]
        if len(checks) != 1:
            raise TableError(f"{path} holds {len(checks)} paths, not one")
        check = checks[0]
        launch = check["source_path"][0]["arrival"]
        return (check["data_arrival_time"] - launch) * 1e9, check["slack"] * 1e9
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, IndexError, TypeError) as error:
        raise TableError(f"cannot read an OpenSTA path from {path}: {error!r}") from None


def least_slack(path):
    """(slack in ns, endpoint) of the path with the least slack in an OpenSTA JSON report of one path a group."""
    try:
        checks = json.loads(Path(path).read_text())["checks"]
        if not checks:
            raise TableError(f"{path} holds no path")
        check = min(checks, key=lambda check: check["slack"])
        return check["slack"] * 1e9, check["endpoint"]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, IndexError, TypeError) as error:
        raise TableError(f"cannot read OpenSTA paths from {path}: {error!r}") from None


def rows(src, sta, cell_areas):
    found = {}
    for adder, (netlist, what) in ADDERS.items():
        cells = instances(Path(src) / netlist)
        missing = sorted({cell for cell in cells if cell not in cell_areas})
        if missing:
            raise TableError(f"{adder}: no Liberty area for {', '.join(missing)}")
        row = {"what": what, "cells": len(cells), "devices": sum(devices(cell) for cell in cells),
               "area": sum(cell_areas[cell] for cell in cells)}
        for corner in CORNERS:
            for edge in ("rise", "fall"):
                row[corner, edge] = path_figures(Path(sta) / corner / f"{adder}_s7_{edge}.json")[0]
            row[corner, "slack"] = path_figures(Path(sta) / corner / f"{adder}_setup.json")[1]
        for corner in HOLD_CORNERS:
            row[corner, "hold"] = path_figures(Path(sta) / corner / f"{adder}_hold.json")[1]
        found[adder] = row
    return found


def least(found, key):
    """The adder with the least figure; a tie is named as such."""
    best = min(row_key(found[adder], key) for adder in found)
    winners = [adder for adder in found if row_key(found[adder], key) == best]
    return " and ".join(winners)


def row_key(row, key):
    if key == "area":
        return round(row["area"], 1)
    return round(max(row[key, "rise"], row[key, "fall"]), 3)


def speed(found, which):
    """The fastest by the slower edge of S7, at each corner."""
    fastest = {short: least(found, corner) for corner, short in CORNERS.items()}
    if len(set(fastest.values())) == 1:
        return f"Of {which}, the fastest by the slower edge of S7 is {fastest['typ']} at both corners."
    return (f"Of {which}, the fastest by the slower edge of S7 is "
            + " and ".join(f"{adder} at {short}" for short, adder in fastest.items()) + ".")


def block_hold(sta):
    """A sentence on the block's worst hold slack at each hold corner."""
    parts = []
    for corner, short in HOLD_CORNERS.items():
        slack, endpoint = least_slack(Path(sta) / corner / "hold.json")
        parts.append(f"{slack:.3f} ns at {short}, into {endpoint}")
    return f"The block's worst hold slack is {' and '.join(parts)}."


def report(found, stamp, hold=""):
    header = ["adder", "cells", "devices", "area um^2"]
    for short in CORNERS.values():
        header += [f"S7 rise/fall {short} ns", f"setup slack {short} ns"]
    header += [f"hold slack {short} ns" for short in HOLD_CORNERS.values()]
    lines = []
    for adder, row in found.items():
        line = [adder, row["cells"], row["devices"], f"{row['area']:.1f}"]
        for corner in CORNERS:
            line += [f"{row[corner, 'rise']:.3f} / {row[corner, 'fall']:.3f}", f"{row[corner, 'slack']:.3f}"]
        line += [f"{row[corner, 'hold']:.3f}" for corner in HOLD_CORNERS]
        lines.append(line)
    elm = {adder: row for adder, row in found.items() if adder in ELM}
    text = [f"Generated by benches/block_table.py from {stamp}. Do not edit.", "",
            simple_table(header, lines), "",
            f"The smallest in cell area is {least(found, 'area')}, and of the four ELM adders "
            f"{least(elm, 'area')}. {speed(found, 'all six adders')} {speed(elm, 'the four ELM adders')}"
            + (f" {hold}" if hold else ""), "",
            "What each adder is:", ""]
    text += [f"- {adder}: {row['what']}" for adder, row in found.items()]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--src", default="build/block/src", help="folder of the adders' netlists")
    parser.add_argument("--sta", default="build/block/sta", help="make sta's folder, a subfolder a corner")
    parser.add_argument("--lib", default="views/lib", help="folder of our Liberty files")
    parser.add_argument("--stamp", required=True, help="the runs that made the figures")
    parser.add_argument("out", help="reST file to write")
    args = parser.parse_args(argv)
    try:
        libraries = [spice.kit_root() / KIT_LIB.format(corner="typ_1p20V_25C"),
                     Path(args.lib) / "evelm_typ_1p20V_25C.lib"]
        text = report(rows(args.src, args.sta, liberty.areas(libraries)), args.stamp, block_hold(args.sta))
    except (TableError, spice.SpiceError, liberty.LibertyError) as error:
        print(f"block_table: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
