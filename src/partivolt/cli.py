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


def _point(text):
    """'1.8,25' -> (1.8, 25.0): a (V, T) point of --at."""
    from .errors import SpecError
    try:
        v, t = (float(x) for x in text.split(","))
    except ValueError:
        raise SpecError(f"--at '{text}' is not a point V,T (e.g. --at 1.8,25)") from None
    if not v > 0:
        raise SpecError(f"--at '{text}': the supply {v:g} V is not positive")
    return v, t


def cmd_sweep(args):
    """The supply x temperature study of the spec's driver-plus-wire paths (partivolt.sweep.job,
    docs/sweep.md) into out/sweep/<section>/; --report also writes reports/supply-temperature.md.
    Every input is checked before any simulation."""
    from . import spec as spec_mod
    from .kit import Kit
    from .sweep import job, path as sweep_path, report
    spec = spec_mod.load(args.spec, kit=args.kit)
    points = [_point(a) for a in args.at]
    section = sweep_path.paths(spec, args.section, args.driver)[0].section   # refuses a bad name first
    kit = Kit(spec.kit)
    kit.section_lines(section)
    out = job.study(kit, spec, section, args.driver, args.sample, points, log=lambda s: print(s, flush=True))
    if args.report:
        print(f"wrote {report.write(out)}")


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
    w = add("sweep", cmd_sweep, "the (V, T) sweep of the driver-plus-wire paths (docs/sweep.md)")
    w.add_argument("--section", default=None,
                   help="process section (default: the spec's [sweep] section; one of its sections)")
    w.add_argument("--driver", action="append", default=None,
                   help="a one-input cell as the driver (repeatable; default: the spec's [sweep] drivers)")
    w.add_argument("--at", action="append", default=[], metavar="V,T",
                   help="answer the model at this (V, T) point, flagging extrapolated answers (repeatable)")
    w.add_argument("--sample", action="store_true",
                   help="sweep the spec's [sweep.sample] supplies and temperatures only (CI's sample)")
    w.add_argument("--report", action="store_true",
                   help="also write reports/supply-temperature.md (and its plots) from this sweep")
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
