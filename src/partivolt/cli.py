"""partivolt: one command, a subcommand a job."""
import argparse
import sys

from .errors import PartivoltError


def _kit_and_corners(args):
    """(spec, kit, [Corner]): the corner named by --corner (kit name, alias or 'all')."""
    from . import spec as spec_mod
    from .kit import Kit
    spec = spec_mod.load(args.spec, kit=args.kit)
    corners = spec.select(args.corner)
    return spec, Kit(spec.kit), corners


def cmd_unmet(args):
    from .unmet import render
    print(render())


def cmd_kit(args):
    spec, kit, corners = _kit_and_corners(args)
    print(f"kit {kit.name} at {kit.root}")
    for corner in corners:
        print(f"corner {corner.label}: section {corner.section}, {corner.vdd} V, {corner.temperature} C, "
              f"RC corner {corner.rc_corner} ({corner.rc_reason})")
        kit.section_lines(corner.section)
        h = kit.liberty_header(corner.reference_liberty)
        print(f"   reference header {corner.reference_liberty}: thresholds {h.thresholds}, "
              f"slew_derate_from_library {h.slew_derate}")


def cmd_run(args):
    """The main job at the corner (or at every corner): see partivolt.job."""
    from . import job
    spec, kit, corners = _kit_and_corners(args)
    job.run(kit, spec, corners)


def cmd_report(args):
    """reports/corners.md and reports/cells.md; --only writes one of them (a partial record must not
    overwrite the other)."""
    from . import report, report_cells
    from . import spec as spec_mod
    spec = spec_mod.load(args.spec, kit=args.kit)
    if args.only in (None, "corners"):
        print(f"wrote {report.write(wall_time=args.wall_time, spec=spec)}")
    if args.only in (None, "cells"):
        print(f"wrote {report_cells.write(spec=spec)}")


def _common_options(parser, default):
    """--spec, --kit, --corner: taken before or after the subcommand (the later one wins)."""
    d = (lambda v: v) if default else (lambda v: argparse.SUPPRESS)
    parser.add_argument("--spec", default=d(None), help="spec file (default: the repo's spec.toml)")
    parser.add_argument("--kit", default=d(None), help="kit name under $PDK_ROOT (default: the spec's)")
    parser.add_argument("--corner", default=d(None),
                        help="corner of the spec by kit name (tt_025C_1v80) or engineer's name "
                             "(nominal), or 'all' (default: the spec's default corner)")


def build_parser():
    p = argparse.ArgumentParser(prog="partivolt", description=__doc__)
    _common_options(p, default=True)
    sub = p.add_subparsers(dest="cmd", required=True)

    def add(name, func, help):
        s = sub.add_parser(name, help=help)
        _common_options(s, default=False)
        s.set_defaults(func=func)
        return s

    add("unmet", cmd_unmet, "print the list of figures not yet met")
    add("kit", cmd_kit, "check the kit and show the corner(s)")
    add("run", cmd_run, "the main job on the spec's bus at the corner (or at every corner: --corner all)")
    r = add("report", cmd_report, "write the reports from the last test session's figures")
    r.add_argument("--wall-time", action="append", default=[],
                   help="a CI wall time to state, as 'run | time' (repeatable)")
    r.add_argument("--only", choices=("corners", "cells"), default=None,
                   help="write only reports/corners.md or only reports/cells.md (default: both)")
    return p


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        args.func(args)
    except PartivoltError as e:
        print(str(e), file=sys.stderr)
        return e.exit_code
    return 0


if __name__ == "__main__":
    sys.exit(main())
