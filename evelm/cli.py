"""The evelm command, run from the project's root."""

import argparse
import sys
from pathlib import Path

from evelm.cells import CELLS

EXTRACTED = "build/extracted/{cell}.spice"


def datasheet(args):
    benches = Path.cwd() / "benches"
    if not (benches / "compare.py").is_file():
        print("evelm: no benches/compare.py here; run evelm from the project's root", file=sys.stderr)
        return 2
    sys.path.insert(0, str(benches))
    import compare

    cells = sorted(CELLS) if args.cells == ["all"] else args.cells
    status = 0
    for cell in cells:
        if cell not in CELLS:
            print(f"evelm: unknown cell {cell}; the library has {', '.join(sorted(CELLS))}", file=sys.stderr)
            return 2
        netlist = str(Path("evelm/cells") / f"{cell}.spice") if args.schematic else EXTRACTED.format(cell=cell)
        if not Path(netlist).is_file():
            print(f"evelm: no netlist {netlist} for {cell}; run signoff extract first, or give --schematic",
                  file=sys.stderr)
            return 2
        out = Path(args.out)
        argv = ["--cell", cell, "--netlist", netlist, "--save", str(out / f"{cell}.json"),
                "--dir", str(out / cell)]
        for point in args.point or ():
            argv += ["--point", point]
        status = max(status, compare.main(argv))
    return status


def write(path, text):
    """Write text under a temporary name, then rename it, so a reader never sees half a file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(path.suffix + ".partial")
    partial.write_text(text)
    partial.replace(path)


def build(args):
    from evelm.build import BuildError, build as build_cells

    try:
        built = build_cells(args.cells, Path(args.out))
    except BuildError as error:
        print(f"evelm: {error}", file=sys.stderr)
        return 2
    for name in built:
        print(f"built {name}")
    return 0


def char(args):
    import os
    import tempfile

    from evelm import liberty, ngspice, spice, views
    from evelm.char import CharError, characterise, target

    cells = sorted(CELLS) if args.cells == ["all"] else args.cells
    corners = [name for name in args.corner.split(",") if name]
    jobs = args.jobs or os.cpu_count() or 1
    out = Path(args.out)
    try:
        if not corners:
            raise CharError("no corner given")
        targets = [target(cell, Path(args.netlists) / f"{cell}.spice", Path(args.lef) / f"{cell}.lef")
                   for cell in cells]
        done, figures = characterise(targets, corners, jobs, out / "char", args.max_step_ps * 1e-12)
        texts = {}
        for name, (corner, results) in done.items():
            texts[out / "lib" / f"{corner.library}.lib"] = views.liberty_text(results, corner, args.netlists)
        with tempfile.TemporaryDirectory() as scratch:
            if "typ" in done:
                corner = done["typ"][0]
                lib = Path(scratch) / f"{corner.library}.lib"
                lib.write_text(texts[out / "lib" / lib.name])
                texts[out / "verilog" / "evelm.v"] = views.verilog_text(lib, targets, corner)
    except (CharError, liberty.LibertyError, spice.SpiceError, ngspice.SimulationError) as error:
        print(f"evelm: {error}", file=sys.stderr)
        return 2
    for path, text in texts.items():
        write(path, text)
        print(f"wrote {path}")
    for figure in figures:
        print(figure.line())
    return 0


def adder(args):
    from evelm.adder import AdderError, build as build_adder, verilog

    try:
        text = verilog(build_adder(args.bits), args.style)
    except AdderError as error:
        print(f"evelm: {error}", file=sys.stderr)
        return 2
    if args.out:
        write(Path(args.out), text)
    else:
        sys.stdout.write(text)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="evelm")
    commands = parser.add_subparsers(dest="command", required=True)
    maker = commands.add_parser("build", help="GDS, CDL and LEF of each cell from its generator")
    maker.add_argument("cells", nargs="+", help="cell names, or all")
    maker.add_argument("--out", default="build", help="folder for gds/, cdl/ and lef/")
    sheet = commands.add_parser("datasheet", help="each cell beside its nearest kit cells on one bench")
    sheet.add_argument("cells", nargs="+", help="cell names, or all")
    sheet.add_argument("--schematic", action="store_true", help="the hand-written schematic, not the "
                       "extracted netlist")
    sheet.add_argument("--point", action="append", help="typ, slow or cold (default: all three)")
    sheet.add_argument("--out", default="build/compare", help="folder for the runs and CELL.json")
    characteriser = commands.add_parser("char", help="Liberty at each corner, and the Verilog models")
    characteriser.add_argument("cells", nargs="*", default=["all"], help="cell names, or all (default)")
    characteriser.add_argument("--corner", default="typ,slow", help="kit corners, comma separated")
    characteriser.add_argument("--jobs", type=int, default=0, help="ngspice sessions at once (default: cores)")
    characteriser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice")
    characteriser.add_argument("--lef", default="build/lef", help="folder of CELL.lef, for the area")
    characteriser.add_argument("--max-step-ps", type=float, default=20.0, help="largest transient step")
    characteriser.add_argument("--out", default="build", help="folder for lib/, verilog/ and char/")
    writer = commands.add_parser("adder", help="structural Verilog of an ELM adder")
    writer.add_argument("--bits", type=int, default=8, help="operand width, a power of two")
    writer.add_argument("--style", choices=("hybrid", "static", "kit"), default="hybrid")
    writer.add_argument("--out", help="file to write (default: standard output)")
    args = parser.parse_args(argv)
    return {"build": build, "datasheet": datasheet, "char": char, "adder": adder}[args.command](args)


if __name__ == "__main__":
    sys.exit(main())
