"""Command line"""

import argparse
import sys
from pathlib import Path

from cesprim import config, grid


def build(args):
    out = Path(args.out)
    if args.target == "primitives":
        # build every cell before writing any, so a bad entry leaves out untouched
        print(f"building the cells of {args.grid}")
        built = grid.cells(args.grid, lambda cell, seconds: print(f"  {cell.name}: {cell.area_um2():.2f} um2, "
                                                                   f"{seconds:.2f} s"))
        for cell in built:
            cell.write(out)
        print(f"wrote {len(built)} cells into {out}")
        return 0
    cell = grid.build(args.target)
    cell.write(out)
    print(f"{cell.name}: written to {out}")
    return 0


def write_config(args):
    text = config.cells_toml(args.grid)
    if args.check:
        committed = Path(args.output).read_text() if Path(args.output).exists() else ""
        if committed != text:
            print(f"{args.output} does not follow {args.grid}; run cesprim config", file=sys.stderr)
            return 1
        print(f"{args.output} follows {args.grid}")
        return 0
    Path(args.output).write_text(text)
    print(f"wrote {args.output} from {args.grid}")
    return 0


def check(args):
    from cesprim.checks import centroid, cuts, dummies, implants, pins, ring_net, rings, tempco
    checks = {"ring-net": ring_net.main, "implants": implants.main, "centroid": centroid.main,
              "rings": rings.main, "dummies": dummies.main, "pins": pins.main, "cuts": cuts.main,
              "tempco": tempco.main}
    if args.name not in checks:
        print(f"cesprim: unknown check '{args.name}'", file=sys.stderr)
        return 2
    failed = 0
    for path in args.paths:
        failed |= checks[args.name]([path])
    return 1 if failed else 0


def size(args):
    from cesprim.sizing import mixer, prediction, transient
    if args.target != "mixer":
        print(f"cesprim: no sizing for '{args.target}', only 'mixer'", file=sys.stderr)
        return 2
    if args.against:
        if args.refine or args.simulate or args.follow_up or args.write:
            print("cesprim: --against takes the sizing from --sizing and runs nothing else", file=sys.stderr)
            return 2
        sizing = transient.read_sizing(args.sizing)
        print(f"sizing read from {args.sizing}: {transient.describe(sizing)}")
        return 0 if prediction.check(sizing, args.against, args.netlist) else 1
    # show the committed sizing beside the table-based choice; a first refinement has none yet
    committed = None
    if Path(args.sizing).exists():
        committed = (args.sizing, transient.read_sizing(args.sizing))
    else:
        print(f"no committed sizing at {args.sizing}; only the table-based figures follow")
    sizing, found = mixer.main(search_grid=not args.follow_up, committed=committed)
    status = 0 if all(margin >= 0 for margin in found.values()) else 1
    if args.refine:
        print("")
        print(f"Refining by the schematic transient from {transient.describe(sizing)}")
        outcome = transient.refine(sizing, transient.runner(Path(args.runs) / "refine"))
        held = transient.report_refined(outcome)
        if args.write:
            transient.write_sizing(outcome, args.write, f"cesprim size mixer --refine --write {args.write}")
            print(f"sizing written to {args.write}")
        return 0 if held else 1
    if args.simulate:
        print("")
        status |= 0 if transient.check(sizing, args.runs) else 1
    return status


def draw_schematic(args):
    from cesprim import schematic
    return schematic.main(check=args.check, sizing_file=args.sizing)


def netlist(args):
    from cesprim import schematic
    try:
        return schematic.netlist_all(check=args.check)
    except schematic.NetlistFailed as error:
        print(f"cesprim netlist: {error}", file=sys.stderr)
        return 1


def review(args):
    from cesprim import review as runs
    values = Path(getattr(args, "values", runs.VALUES))
    return runs.main(args.name, Path(args.netlist), Path(args.runs), values, getattr(args, "signoff_netlist", None),
                     getattr(args, "samples", runs.COLD_SAMPLES))


def sweep(args):
    from cesprim.sizing.sweep import main as run_sweep
    return run_sweep(jobs=args.jobs, out=args.out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cesprim", description="SKY130 thick-oxide analog primitives")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("build", help="draw the size grid or one named cell")
    command.add_argument("target", help="'primitives' or a cell name such as pair_cc2_n_w5_l1_f4")
    command.add_argument("--out", default="build/primitives",
                         help="folder that receives NAME.gds, NAME.spice and NAME.pins.json (default: %(default)s)")
    command.add_argument("--grid", default=str(grid.GRID_FILE),
                         help="size grid that 'primitives' builds (default: %(default)s)")
    command.set_defaults(run=build)

    command = commands.add_parser("config", help="write the signoff cell list from the size grid")
    command.add_argument("--grid", default=str(grid.GRID_FILE), help="size grid to read (default: %(default)s)")
    command.add_argument("--output", default=str(config.CELLS_FILE),
                         help="signoff cell list to write or compare (default: %(default)s)")
    command.add_argument("--check", action="store_true", help="only compare with the committed file")
    command.set_defaults(run=write_config)

    command = commands.add_parser("check", help="run an own layout or netlist check")
    command.add_argument("name", help="ring-net, implants, centroid, rings, dummies, pins or cuts on GDS files, "
                                          "or tempco on a netlist")
    command.add_argument("paths", nargs="+", metavar="FILE", help="GDS files, or the mixer's netlist for tempco")
    command.set_defaults(run=check)

    command = commands.add_parser("size", help="size the mixer and predict its gain")
    command.add_argument("target", help="'mixer'")
    command.add_argument("--follow-up", action="store_true",
                         help="report the follow-up point (Sizing, Mixer sizing) instead of searching "
                              "the tables")
    command.add_argument("--simulate", action="store_true", help="also run the schematic transients and compare")
    command.add_argument("--refine", action="store_true",
                         help="refine the choice by the schematic transient until it meets the targets (implies "
                              "--simulate)")
    command.add_argument("--runs", default="build/sizing", help="folder of the transient runs (default: %(default)s)")
    command.add_argument("--write", help="with --refine, write the chosen sizing to this TOML file")
    command.add_argument("--against", metavar="VALUES",
                         help="compare the predicted gain of --sizing with signoff's values.csv at all 30 points")
    command.add_argument("--sizing", default="data/sizing/mixer.toml",
                         help="the committed sizing, printed beside the table-based choice, and with --against the "
                              "sizing to predict (default: %(default)s)")
    command.add_argument("--netlist", help="with --against, the netlist column to compare, by default the only one "
                                           "or else the one that is not the schematic")
    command.set_defaults(run=size)

    command = commands.add_parser("schematic", help="type the mixer's schematic, symbol and testbenches from the sizing")
    command.add_argument("--sizing", default="data/sizing/mixer.toml",
                         help="sizing that the sheets are typed from (default: %(default)s)")
    command.add_argument("--check", action="store_true", help="only compare with the committed files")
    command.set_defaults(run=draw_schematic)

    command = commands.add_parser("netlist", help="netlist the mixer and its testbenches with xschem")
    command.add_argument("--check", action="store_true", help="compare the bench decks with the committed ones")
    command.set_defaults(run=netlist)

    command = commands.add_parser("review", help="the design review's runs of the mixer, outside CI")
    names = command.add_subparsers(dest="name", required=True)
    for name, about in (("cdec", "start-up against CDEC at 0.25 pF, 1 pF and 2 pF (R5)"),
                        ("mser", "start-up with the clean and the quarter-width MSER (R2)"),
                        ("short-long", "each bench's short form against its long form (R6)"),
                        ("offset-hand", "the hand 3 sigma of the IF offset against signoff's samples (R8)"),
                        ("offset-cold", "the IF offset's mean and 3 sigma at tt, -40 C, 3.0 V, high resistor, "
                                        "recorded and not judged")):
        named = names.add_parser(name, help=about)
        named.add_argument("--netlist", default="build/xschem/gilbert_mixer.spice",
                           help="the block netlist (default: %(default)s)")
        named.add_argument("--runs", default="build/review", help="folder of the runs (default: %(default)s)")
        named.set_defaults(run=review)
        if name == "offset-hand":
            named.add_argument("--values", default="build/signoff/gilbert_mixer/spec/values.csv",
                               help="signoff's values.csv holding the sampled if_offset row (default: %(default)s)")
            named.add_argument("--signoff-netlist", help="the netlist column of values.csv, by default the only one")
        if name == "offset-cold":
            named.add_argument("--samples", type=int, default=100,
                               help="mismatch samples, seeds 1 to N (default: %(default)s)")

    command = commands.add_parser("sweep", help="tabulate each device's operating point in ngspice")
    command.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default: %(default)s)")
    command.add_argument("--out", default="data/gmid", help="folder of the tables (default: %(default)s)")
    command.set_defaults(run=sweep)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except ValueError as error:
        print(f"cesprim: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
