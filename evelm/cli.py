"""The evelm command, run from the project's root."""

import argparse
import math
import os
import sys
from pathlib import Path

from evelm.cells import CELLS
from evelm.output import WriteError, interrupted, stop_on_terminate, write, writable

EXTRACTED = "build/extracted/{cell}.spice"
# the checkout this package was installed from, editable
SOURCE = Path(__file__).resolve().parents[1]


class PlaceError(Exception):
    pass


def checkout():
    """Fail when the folder we run in is a checkout of evelm other than the one whose code runs, as in a copy
    of a checkout whose .venv still points at the first."""
    here = Path.cwd().resolve()
    if here != SOURCE and (here / "evelm" / "cli.py").is_file():
        raise PlaceError(f"this is the evelm of {SOURCE}, not of {here}: the .venv here belongs to another "
                         f"folder; make venv here makes it again")


def at_root():
    if Path.cwd().resolve() != SOURCE:
        raise PlaceError(f"evelm runs from the project's root, {SOURCE}, not from {Path.cwd()}")


def once(names, what, error):
    """The comma-separated names, each taken once; a name given twice raises error."""
    found = [name for name in names.split(",") if name]
    twice = sorted({name for name in found if found.count(name) > 1})
    if twice:
        raise error(f"{what} {', '.join(twice)} named twice")
    return found


def stopped(error):
    message, code = interrupted(error)
    print(message, file=sys.stderr)
    return code


def datasheet(args):
    import datetime

    from evelm import ngspice, spice
    from evelm.build import drawn
    from evelm.datasheet import DatasheetError, Sources, make

    cells = drawn() if args.cells == ["all"] else list(dict.fromkeys(args.cells))
    points = list(dict.fromkeys(args.point or ["typ", "slow"]))
    sources = Sources(Path(args.netlists), Path(args.lef), Path(args.lib), Path(args.fanout))
    try:
        if args.jobs is not None and args.jobs < 1:
            raise DatasheetError(f"--jobs {args.jobs}: at least one ngspice run is needed")
        stamp = args.stamp
        if stamp is None:
            stamp = f"evelm datasheet, {datetime.date.today()}, {ngspice.version()}"
        writable(Path(args.out))
        texts = make(cells, points, sources, Path(args.runs), Path(args.out), stamp, args.jobs or os.cpu_count() or 1)
        write(texts)
    except (DatasheetError, ngspice.SimulationError, spice.SpiceError, WriteError, OSError) as error:
        print(f"evelm: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt as error:
        return stopped(error)
    for path in texts:
        print(f"wrote {path}")
    return 0


def build(args):
    from evelm.build import BuildError, build as build_cells

    try:
        writable(Path(args.out))
        built = build_cells(args.cells, Path(args.out))
    except (BuildError, WriteError) as error:
        print(f"evelm: {error}", file=sys.stderr)
        return 2
    for name in built:
        print(f"built {name}")
    return 0


def char(args):
    import tempfile

    from evelm import liberty, ngspice, spice, views
    from evelm.build import drawn
    from evelm.char import CharError, characterise, target

    library = drawn()
    cells = library if args.cells == ["all"] else list(dict.fromkeys(args.cells))
    jobs = args.jobs or os.cpu_count() or 1
    out = Path(args.out)
    # a few cells must not stand in for the library under its own file names
    whole = sorted(cells) == library
    views_out = out if whole else out / "subset"
    try:
        corners = once(args.corner, "corner", CharError)
        if not corners:
            raise CharError("no corner given")
        if args.jobs is not None and args.jobs < 1:
            raise CharError(f"--jobs {args.jobs}: at least one ngspice session is needed")
        if args.max_step_ps is not None and not (args.max_step_ps > 0 and math.isfinite(args.max_step_ps)):
            raise CharError(f"--max-step-ps {args.max_step_ps:g}: the largest step must be above 0 ps")
        for folder in (out, views_out / "lib", views_out / "verilog", out / "char"):
            writable(folder)
        targets = []
        for cell in cells:
            if cell not in CELLS:
                # a missing kit must not read as an unknown cell
                spice.kit_root()
                try:
                    spice.kit_cell(cell)
                except spice.SpiceError:
                    raise CharError(f"{cell} is neither a library cell ({', '.join(sorted(CELLS))}) "
                                    f"nor a kit cell") from None
            netlist = Path(args.netlists) / f"{cell}.spice"
            if not netlist.is_file():
                to = "" if Path(args.netlists) == Path(EXTRACTED).parent else f" --to {args.netlists}"
                raise CharError(f"cannot read {netlist}; run signoff extract signoff/evelm.toml {cell}{to} first")
            targets.append(target(cell, netlist, Path(args.lef) / f"{cell}.lef"))
        max_step = None if args.max_step_ps is None else args.max_step_ps * 1e-12
        done, _ = characterise(targets, corners, jobs, out / "char", max_step,
                                     between=args.midpoints)
        texts = {}
        for name, (corner, results) in done.items():
            texts[views_out / "lib" / f"{corner.library}.lib"] = views.liberty_text(results, corner, args.netlists)
        with tempfile.TemporaryDirectory() as scratch:
            if "typ" in done:
                corner = done["typ"][0]
                lib = Path(scratch) / f"{corner.library}.lib"
                lib.write_text(texts[views_out / "lib" / lib.name])
                texts[views_out / "verilog" / "evelm.v"] = views.verilog_text(lib, targets, corner)
        write(texts)
    except (CharError, liberty.LibertyError, spice.SpiceError, ngspice.SimulationError, WriteError,
            OSError) as error:
        print(f"evelm: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt as error:
        return stopped(error)
    if not whole:
        print(f"not the whole library: the views went under {views_out}, not {out / 'lib'} and {out / 'verilog'}")
    for path in texts:
        print(f"wrote {path}")
    return 0


def adder(args):
    from evelm.adder import RIPPLE, AdderError, build as build_adder, ripple_verilog, verilog

    try:
        text = ripple_verilog(args.bits) if args.style == RIPPLE else verilog(build_adder(args.bits), args.style)
    except AdderError as error:
        print(f"evelm: {error}", file=sys.stderr)
        return 2
    if args.out and args.out != "-":
        try:
            write({Path(args.out): text})
        except WriteError as error:
            print(f"evelm: {error}", file=sys.stderr)
            return 2
    else:
        sys.stdout.write(text)
    return 0


def noise(args):
    import json

    from evelm import liberty, ngspice, spice
    from evelm.noise import CORNERS, NoiseError, adder as noise_adder, pending_rows, plot, read_spef, report, \
        rows, sizes, study

    out = Path(args.out)
    try:
        styles, corners = once(args.style, "style", NoiseError), once(args.corner, "corner", NoiseError)
        if args.design != "adder8":
            raise NoiseError(f"unknown design {args.design}; the study knows adder8, the block's 8-bit adders")
        if args.jobs is not None and args.jobs < 1:
            raise NoiseError(f"--jobs {args.jobs}: at least one ngspice session is needed")
        writable(out)
        done = study(styles, corners, args.spef, args.sdc, args.extracted, out, args.jobs or os.cpu_count() or 1)
        nets = read_spef(args.spef)
        libraries = [liberty.kit_lib("typ"), Path(args.lib) / "evelm_typ_1p20V_25C.lib"]
        found = sizes({style: noise_adder(nets, style) for style in styles}, libraries)
        pictures = plot(done, styles, corners, out, out)
        text = report(done, styles, corners, found, args.stamp, [path.name for path in pictures])
        pending = pending_rows(rows(done, styles, corners, found), corners)
        write({out / "noise.rst": text, out / "figures.json": json.dumps(done, indent=1) + "\n",
               out / "pending.txt": "".join(f"{key}  {reason}\n" for key, reason in pending.items())})
    except (NoiseError, liberty.LibertyError, spice.SpiceError, ngspice.SimulationError, WriteError) as error:
        print(f"evelm: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt as error:
        return stopped(error)
    print(text.split("\n\n")[2])
    print(f"wrote {out / 'noise.rst'} and {', '.join(str(path) for path in pictures)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="evelm")
    commands = parser.add_subparsers(dest="command", required=True)
    maker = commands.add_parser("build", help="GDS, CDL and LEF of each cell from its generator")
    maker.add_argument("cells", nargs="+", help="cell names, or all")
    maker.add_argument("--out", default="build", help="folder for gds/, cdl/ and lef/")
    sheet = commands.add_parser("datasheet", help="each cell beside its kit neighbour, on the extracted netlists")
    sheet.add_argument("cells", nargs="+", help="cell names, or all")
    sheet.add_argument("--point", action="append",
                       help="typ or slow, the points with a Liberty file of ours and the kit's (default: both)")
    sheet.add_argument("--jobs", type=int, help="ngspice runs at once, 1 or more (default: cores)")
    sheet.add_argument("--netlists", default="build/extracted", help="folder of the extracted CELL.spice, "
                       "kit cells included")
    sheet.add_argument("--lef", default="views/lef", help="folder of our CELL.lef")
    sheet.add_argument("--lib", default="views/lib", help="folder of our Liberty files")
    sheet.add_argument("--fanout", default="doc/datasheets/fanout.json",
                       help="pass-pin fan-out limits, read where the file exists")
    sheet.add_argument("--runs", default="build/datasheets", help="folder for the ngspice runs")
    sheet.add_argument("--stamp", help="the run that makes the datasheets, for their first line "
                       "(default: evelm datasheet, the date and the ngspice version)")
    sheet.add_argument("--out", default="build/sheets", help="folder for CELL.rst and its plots "
                       "(make datasheets writes the committed ones into doc/datasheets)")
    characteriser = commands.add_parser("char", help="Liberty at each corner, and the Verilog models")
    characteriser.add_argument("cells", nargs="*", default=["all"], help="cell names, or all (default)")
    characteriser.add_argument("--corner", default="typ,slow,fast", help="kit corners, comma separated")
    characteriser.add_argument("--jobs", type=int, help="ngspice sessions at once, 1 or more (default: cores)")
    characteriser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice")
    characteriser.add_argument("--lef", default="build/lef", help="folder of CELL.lef, for the area")
    characteriser.add_argument("--max-step-ps", type=float, help="largest transient step, above 0 (default: a tenth "
                               "of the kit neighbour's fastest output transition at each grid point)")
    characteriser.add_argument("--midpoints", action="store_true", help="a grid point between each two of the "
                               "kit's index values, for tables that interpolate more closely")
    characteriser.add_argument("--out", default="build", help="folder for lib/, verilog/ and char/")
    writer = commands.add_parser("adder", help="structural Verilog of an ELM adder, or of the ripple-carry adder")
    writer.add_argument("--bits", type=int, default=8, help="operand width, a power of two")
    writer.add_argument("--style", choices=("hybrid", "hybrid_x1", "static", "kit", "ripple"), default="hybrid",
                        help="an ELM adder's cells, or ripple, the ripple-carry adder of ev_fa_x1 with carry-in")
    writer.add_argument("--out", help="file to write, or - (the default) for standard output")
    studied = commands.add_parser("noise", help="supply current of the block's adders, post-layout in ngspice")
    studied.add_argument("design", help="adder8, the block's 8-bit adders")
    studied.add_argument("--style", default=",".join(("hybrid", "hybrid_x1", "static", "kit", "yosys", "ripple")),
                         help="adders of the block, comma separated")
    studied.add_argument("--corner", default="typ,slow", help="typ and slow, comma separated")
    studied.add_argument("--spef", default="build/block/results/ihp-sg13g2/evelm_block/base/6_final.spef")
    studied.add_argument("--sdc", default="block/constraint.sdc", help="for the block's clock period")
    studied.add_argument("--extracted", default="build/extracted", help="folder of every cell's CELL.spice")
    studied.add_argument("--lib", default="views/lib", help="folder of our Liberty, for the cells' area")
    studied.add_argument("--jobs", type=int, help="ngspice runs at once, 1 or more (default: cores)")
    studied.add_argument("--stamp", default="", help="the run that makes the report, for its first line")
    studied.add_argument("--out", default="build/noise", help="folder for the decks, the report and its plots")
    args = parser.parse_args(argv)
    try:
        checkout()
        # the commands that read the project's own build/, views/ and signoff/ by default
        if args.command in ("char", "datasheet", "noise"):
            at_root()
    except PlaceError as error:
        print(f"evelm: {error}", file=sys.stderr)
        return 2
    with stop_on_terminate():
        return {"build": build, "datasheet": datasheet, "char": char, "adder": adder,
                "noise": noise}[args.command](args)


if __name__ == "__main__":
    sys.exit(main())
