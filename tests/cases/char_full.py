"""Every side state's tables of ev_fa_x1, ev_s_x1 and ev_g_x1 at typ, from a Liberty written with one timing
and internal_power group a side state, the method before screening, with the sha256 of the netlists it
was characterised on.

Run from the project's root with that Liberty on standard input; the first line of the answer is the
command that made it."""

import hashlib
import json
import sys
import tempfile
from pathlib import Path

CELLS = ("ev_fa_x1", "ev_s_x1", "ev_g_x1")
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
COMMAND = ("# git show 9cd1b77:views/lib/evelm_typ_1p20V_25C.lib | .venv/bin/python tests/cases/char_full.py "
           "build/extracted > tests/cases/char_full_typ.txt")


class FixtureError(Exception):
    pass


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def states(library, cell):
    """{output: {pin: [(sense, side state as {pin: level}, {kind: rows})]}} of the groups with `when`."""
    from evelm import liberty

    found = {}
    group = liberty.find(library, "cell", cell)
    for pin in liberty.output_pins(group):
        output = liberty.plain(pin.args[0])
        powers = {}
        for part in pin.get_groups("internal_power"):
            if "when" in part:
                key = (liberty.attribute(part, "related_pin"), liberty.attribute(part, "when"))
                powers[key] = {kind: liberty.lookup_table(library, liberty.find(part, kind))[2]
                               for kind in KINDS[4:]}
        for part in pin.get_groups("timing"):
            if "when" not in part:
                continue
            related, condition = liberty.attribute(part, "related_pin"), liberty.attribute(part, "when")
            side = {}
            for term in condition.split("&"):
                side[term.lstrip("!")] = 0 if term.startswith("!") else 1
            tables = {kind: liberty.lookup_table(library, liberty.find(part, kind))[2] for kind in KINDS[:4]}
            if (related, condition) not in powers:
                raise FixtureError(f"{cell} {output}: no internal_power group for {related} when {condition}")
            tables.update(powers[(related, condition)])
            found.setdefault(output, {}).setdefault(related, []).append(
                {"sense": liberty.attribute(part, "timing_sense"), "side": side, "tables": tables})
    if not found:
        raise FixtureError(f"{cell} has no timing group with when")
    return found


def read(path):
    """(netlist digests by cell, states by cell) of a fixture; anything unreadable fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FixtureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("# "):
        raise FixtureError(f"{path} does not start with the command that made it")
    try:
        found = json.loads("\n".join(lines[1:]))
        digests, cells = found["netlists"], found["cells"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FixtureError(f"cannot read {path}: {error}") from None
    if sorted(cells) != sorted(CELLS) or sorted(digests) != sorted(CELLS):
        raise FixtureError(f"{path} holds {sorted(cells)}, not {sorted(CELLS)}")
    for cell, outputs in cells.items():
        for output, pins in outputs.items():
            for pin, entries in pins.items():
                for entry in entries:
                    for kind in KINDS:
                        rows = entry.get("tables", {}).get(kind)
                        if not (isinstance(rows, list) and len(rows) == 7
                                and all(isinstance(row, list) and len(row) == 7 for row in rows)
                                and all(isinstance(value, (int, float)) for row in rows for value in row)):
                            raise FixtureError(f"{path}: {cell} {pin} to {output} has no 7 by 7 {kind} table")
    return digests, cells


def main(netlists):
    from evelm import liberty

    with tempfile.TemporaryDirectory() as folder:
        scratch = Path(folder) / "input.lib"
        scratch.write_text(sys.stdin.read())
        library = liberty.read(scratch)
    answer = {"netlists": {cell: digest(Path(netlists) / f"{cell}.spice") for cell in CELLS},
              "cells": {cell: states(library, cell) for cell in CELLS}}
    print(COMMAND)
    print(json.dumps(answer, indent=None))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
