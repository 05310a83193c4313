import argparse
import sys

from . import catalogue
from .errors import JetlvfError


def cmd_extract(args):
    from . import extract
    cells = catalogue.read_cell_list(args.cells)
    extract.extract_cells(cells, args.out, jobs=args.jobs, check=args.check)
    return 0


def cmd_char(args):
    refuse_lvf(args)
    from . import char, rows
    if args.cells and args.rows:
        raise JetlvfError("give a cell list or --rows, not both")
    if args.cells:
        cells = catalogue.read_cell_list(args.cells)
    else:
        cells = rows.selections(rows.read(args.rows or rows.CI_ROWS, args.corners), args.use)
    char.characterise(cells, use=args.use, netlist=args.netlist, out=args.out, jobs=args.jobs,
                      corners_file=args.corners)
    return 0


def refuse_lvf(args):
    # An explicit LVF option stops the run before any deck is built, because the library would
    # otherwise come out without sigma tables and without a word about it.
    given = [option for option, value in (("--method", args.method), ("--mc", args.mc), ("--seed", args.seed))
             if value is not None]
    if given:
        raise JetlvfError(f"{', '.join(given)}: LVF is not built yet. The sigma tables and their Monte Carlo "
                          "and sensitivity methods are open in signoff/pending as plan:lvf:monte-carlo and "
                          "plan:lvf:sensitivity, and jetlvf char writes NLDM tables only.")


def cmd_paths(args):
    from . import paths
    return paths.main([args.library, "--use", args.use, *(["--chains", args.chains] if args.chains is not None else []),
                       *(["-o", args.out] if args.out else [])])


def cmd_playback(args):
    from . import playback
    return playback.main([args.library, "--use", args.use, "--netlist", args.netlist,
                          *(["--rows", args.rows] if args.rows else []),
                          *(["-j", str(args.jobs)] if args.jobs else []), *(["-o", args.out] if args.out else [])])


def cmd_map(args):
    from . import mapping
    return mapping.main([args.library, *(["-o", args.out] if args.out else [])])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jetlvf", description="Liberty characterisation of sky130_fd_sc_hd sequential cells")
    commands = parser.add_subparsers(dest="command", required=True)

    extract = commands.add_parser("extract", help="extract each listed cell's layout with Magic (C only)")
    extract.add_argument("cells", help="cell list, one full cell name a line")
    extract.add_argument("-o", "--out", default="netlists/extracted")
    extract.add_argument("-j", "--jobs", type=int, default=None)
    extract.add_argument("--check", action="store_true", help="extract again and compare with the written netlists")
    extract.set_defaults(func=cmd_extract)

    char = commands.add_parser("char", help="characterise the listed cells at one use and write USE.lib")
    char.add_argument("cells", nargs="?", default=None, help="cell list, every arc of every cell")
    char.add_argument("--rows", default=None, help="sample rows (cell, use, kind, arc, method) to characterise "
                                                   "at the use (default, without a cell list: ci.rows)")
    char.add_argument("--use", default="typ")
    char.add_argument("--corners", default=None, help="TOML file of further uses, beside corners.toml")
    char.add_argument("--netlist", choices=["extracted", "plain"], default="extracted")
    char.add_argument("--method", choices=["mc", "sensitivity"], default=None, help="LVF method (not built yet)")
    char.add_argument("--mc", type=int, default=None, help="Monte Carlo samples (not built yet)")
    char.add_argument("--seed", type=int, default=None, help="Monte Carlo seed (not built yet)")
    char.add_argument("-o", "--out", default="build/lib")
    char.add_argument("-j", "--jobs", type=int, default=None)
    char.set_defaults(func=cmd_char)

    paths = commands.add_parser("paths", help="time chains of cells in OpenSTA and in ngspice")
    paths.add_argument("library")
    paths.add_argument("--use", required=True)
    paths.add_argument("--chains", default=None, help="comma list of dfrtp_4, latch and gated_clock "
                                                      "(default dfrtp_4)")
    paths.add_argument("-o", "--out", default=None)
    paths.set_defaults(func=cmd_paths)

    playback = commands.add_parser("playback", help="check a library's constraint tables against direct "
                                                    "searches at the validation points")
    playback.add_argument("library")
    playback.add_argument("--use", required=True)
    playback.add_argument("--netlist", choices=["extracted", "plain"], default="extracted")
    playback.add_argument("-j", "--jobs", type=int, default=None)
    playback.add_argument("-o", "--out", default=None)
    playback.add_argument("--rows", default=None, help="sample rows; tables no row selects are not expected")
    playback.set_defaults(func=cmd_playback)

    mapping = commands.add_parser("map", help="map a small design to a written library with Yosys")
    mapping.add_argument("library")
    mapping.add_argument("-o", "--out", default=None)
    mapping.set_defaults(func=cmd_map)

    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except JetlvfError as error:
        print(f"jetlvf: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
