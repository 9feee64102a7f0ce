# ---------------------------------------------------------------------------
# cli.py    the namsa command
# ---------------------------------------------------------------------------
"""namsa COMMAND ...

  tables    build the characterisation tables of the plan, section 6.2,
            and the passive table of the resistors and MIM plates
  spec      check a spec YAML and print it normalised, section 6.1
  size      size the LDO from a spec YAML, section 6.6
  study     predicted against simulated figures over the cases, section 6.11

Exit status 0 on success, 1 on a failed run, 2 on a bad argument, 3
when `namsa size` finds no design that meets every row (it still writes
the best candidate), and 4 when its search reaches the candidate bound
before it finishes (it writes the best candidate so far, and the bound
decides over the rows' verdict).
"""

import argparse
import sys

from namsa import passive, spec
from namsa.char import build, grid
from namsa.runner import RunError

BAD_ARGUMENT  = 2
FAILED_RUN    = 1
NO_DESIGN     = 3
SEARCH_BOUND  = 4


class ArgumentError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    """Argument parser that reports a bad argument in one line."""

    def error(self, message):
        raise ArgumentError(message)


# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

def condition(text):
    """A CORNER:TEMP pair such as tt:125 or ss:-40."""
    corner, colon, temperature = text.partition(":")
    if not colon:
        raise ArgumentError(f"condition {text!r} is not CORNER:TEMP, e.g. tt:125")
    try:
        return corner, float(temperature)
    except ValueError:
        raise ArgumentError(f"condition {text!r} has no temperature in C") from None


def conditions(corners, temps, pairs):
    """The (corner, temp_c) list that the options select.

    No option gives the plan's default conditions.  Corners without
    temperatures take each corner's default temperature, temperatures without
    corners apply to all five corners, and both together give every pair.
    Each --condition adds one pair.
    """
    defaults = dict(grid.DEFAULT_CONDITIONS)
    selected = []
    if corners is None and temps is None:
        selected = [] if pairs else list(grid.DEFAULT_CONDITIONS)
    else:
        for corner in corners or grid.CORNERS:
            if corner not in grid.CORNERS:
                raise ArgumentError(f"unknown corner {corner!r}, known are "
                                    f"{' '.join(grid.CORNERS)}")
            for temp_c in temps if temps is not None else [defaults[corner]]:
                selected.append((corner, temp_c))
    for pair in pairs or ():
        if pair not in selected:
            selected.append(pair)
    return selected


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def tables(args):
    if args.passive:
        given = [name for name, value in (("--flavours", args.flavours),
                                          ("--lengths", args.lengths),
                                          ("--widths", args.widths)) if value]
        if given:
            raise ArgumentError(f"--passive builds the passive table alone and takes no "
                                f"{', '.join(given)}")
        pairs = [condition(text) for text in args.condition or ()]
        return passive_table(conditions(args.corners, args.temps, pairs), args)
    flavours = args.flavours or list(grid.FLAVOURS)
    for flavour in flavours:
        if flavour not in grid.FLAVOURS:
            raise ArgumentError(f"unknown flavour {flavour!r}, known are "
                                f"{' '.join(grid.FLAVOURS)}")
    pairs = [condition(text) for text in args.condition or ()]
    selected = conditions(args.corners, args.temps, pairs)
    try:
        for flavour in flavours:
            for corner, temp_c in selected:
                build.table_run(flavour, corner, temp_c, args.lengths or ())
    except ValueError as error:
        raise ArgumentError(str(error)) from None
    try:
        named = grid.named_lengths()
        widths = {flavour: set(values) for flavour, values in grid.named_widths().items()}
        for flavour in flavours:
            for width in args.widths or ():
                widths.setdefault(flavour, set()).add(grid.check_width(flavour, width))
    except ValueError as error:
        raise ArgumentError(str(error)) from None
    build.build_tables(flavours, selected, args.folder, args.lengths or (), named=named,
                       force=args.force,
                       widths={flavour: tuple(sorted(values)) for flavour, values in widths.items()})
    return passive_table(selected, args)


def passive_table(selected, args):
    """Build the passive table at the selected conditions when it is missing or stale."""
    try:
        passive.build_table(selected, args.folder, force=args.force)
    except passive.PassiveError as error:
        print(f"namsa: {error}", file=sys.stderr)
        return FAILED_RUN
    return 0


def check_spec(args):
    try:
        normalised = spec.load(args.file)
    except spec.SpecError as error:
        raise ArgumentError(str(error)) from None
    sys.stdout.write(spec.text(normalised, args.file))


def size(args):
    from namsa import dcop
    from namsa.blocks import ldo
    if args.candidates is None:
        args.candidates = ldo.CANDIDATES_MAX
    if args.candidates < 1:
        raise ArgumentError(f"--candidates must be at least 1, got {args.candidates}")
    try:
        _, found, record, rows = ldo.size(args.file, args.design, args.cell,
                                          candidates_max=args.candidates,
                                          progress=ldo.Progress(sys.stderr))
    except spec.SpecError as error:
        raise ArgumentError(str(error)) from None
    except ldo.SizeError as error:
        raise ArgumentError(f"{args.file}: {error}") from None
    except dcop.ConvergenceError as error:
        print(f"namsa: {args.file}: dc solver failed: {error}", file=sys.stderr)
        return FAILED_RUN
    except ValueError as error:
        print(f"namsa: {args.file}: {error}", file=sys.stderr)
        return FAILED_RUN
    for row in rows.values():
        print(row.text())
    print(f"candidates {found.count}" + (" (bound reached)" if found.stopped else ""))
    if found.stopped:
        print(f"namsa: the search reached its bound of {found.bound} candidates before it "
              f"finished; wrote the best candidate so far to {args.design}", file=sys.stderr)
        return SEARCH_BOUND
    if not record["met"]:
        failing = ", ".join(name for name, row in rows.items() if row.binding and not row.met)
        print(f"namsa: no design meets every row; wrote the best candidate to {args.design} "
              f"with failing rows {failing}", file=sys.stderr)
        return NO_DESIGN
    print(f"namsa: wrote {args.design} and {args.cell}")
    return 0


def study(args):
    from namsa import dcop
    from namsa import study as studies
    if args.jobs is not None and args.jobs < 1:
        raise ArgumentError(f"--jobs must be at least 1, got {args.jobs}")
    try:
        return studies.command(update=args.update, jobs=args.jobs)
    except (studies.StudyError, spec.SpecError, ValueError, dcop.ConvergenceError) as error:
        print(f"namsa: study: {error}", file=sys.stderr)
        return FAILED_RUN


def parser():
    top = Parser(prog="namsa", description="analog block sizing on SKY130")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)
    table = commands.add_parser("tables", help="build the characterisation tables")
    table.add_argument("--flavours", nargs="+", metavar="FLAVOUR",
                       help=f"default all of {' '.join(grid.FLAVOURS)}")
    table.add_argument("--corners", nargs="+", metavar="CORNER",
                       help=f"of {' '.join(grid.CORNERS)}, each at its default "
                            f"temperature unless --temps is given")
    table.add_argument("--temps", nargs="+", type=float, metavar="TEMP",
                       help="temperatures in C, for every selected corner")
    table.add_argument("--condition", nargs="+", metavar="CORNER:TEMP",
                       help="further pairs, e.g. tt:125")
    table.add_argument("--lengths", nargs="+", type=float, metavar="UM",
                       help="lengths in um beyond the grid and the lengths that "
                            "specs/*.yaml and designs/*/design.yaml name")
    table.add_argument("--widths", nargs="+", type=float, metavar="UM",
                       help="finger widths in um beyond the grid's "
                            f"{grid.FINGER_WIDTH_UM:g} um and those that "
                            "designs/*/design.yaml name, for every selected flavour")
    table.add_argument("--folder", default="build/tables")
    table.add_argument("--force", action="store_true", help="rebuild current tables too")
    table.add_argument("--passive", action="store_true",
                       help="build only the table of poly resistors and MIM plates, "
                            "build/tables/passive.json")
    table.set_defaults(function=tables)
    check = commands.add_parser("spec", help="check a spec YAML and print it normalised")
    check.add_argument("file", metavar="FILE", help="spec YAML, e.g. specs/ldo.yaml")
    check.set_defaults(function=check_spec)
    sizing = commands.add_parser("size", help="size the LDO from a spec YAML")
    sizing.add_argument("file", metavar="FILE", help="spec YAML, e.g. specs/ldo.yaml")
    sizing.add_argument("--design", default="designs/ldo/design.yaml")
    sizing.add_argument("--cell", default="cells/ldo.spice")
    sizing.add_argument("--candidates", type=int, default=None,
                        help="bound on the candidates evaluated, the sizer's own by default")
    sizing.set_defaults(function=size)
    studying = commands.add_parser("study", help="hold the predictors to ngspice over the cases")
    studying.add_argument("--update", action="store_true",
                          help="write doc/study.rst and the study rows of signoff/pending")
    studying.add_argument("--jobs", type=int, default=None,
                          help="parallel sizings and ngspice runs, at most the cores")
    studying.set_defaults(function=study)
    return top


def main(argv=None):
    try:
        args = parser().parse_args(argv)
        status = args.function(args)
    except ArgumentError as error:
        print(f"namsa: {error}", file=sys.stderr)
        return BAD_ARGUMENT
    except (RunError, OSError) as error:
        print(f"namsa: {error}", file=sys.stderr)
        return FAILED_RUN
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
