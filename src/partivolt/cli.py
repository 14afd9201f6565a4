"""partivolt: one command, a subcommand a job."""
import argparse
import sys

from .errors import PartivoltError


def _kit_and_corner(args):
    from . import spec as spec_mod
    from .kit import Kit
    spec = spec_mod.load(args.spec, kit=args.kit)
    kit = Kit(spec.kit)
    return spec, kit, spec.corner(args.corner)


def cmd_unmet(args):
    from .unmet import render
    print(render())


def cmd_kit(args):
    spec, kit, corner = _kit_and_corner(args)
    print(f"kit {kit.name} at {kit.root}")
    print(f"corner {corner.name}: section {corner.section}, {corner.vdd} V, {corner.temperature} C, "
          f"RC corner {corner.rc_corner}")
    h = kit.liberty_header(corner.reference_liberty)
    print(f"reference header {corner.reference_liberty}: thresholds {h.thresholds}, "
          f"slew_derate_from_library {h.slew_derate}")


def cmd_report(args):
    from .report import write
    print(f"wrote {write(wall_time=args.wall_time)}")


def build_parser():
    p = argparse.ArgumentParser(prog="partivolt", description=__doc__)
    p.add_argument("--spec", help="spec file (default: the repo's spec.toml)")
    p.add_argument("--kit", help="kit name under $PDK_ROOT (default: the spec's)")
    p.add_argument("--corner", help="named corner of the spec (default: the spec's default)")
    sub = p.add_subparsers(dest="cmd", required=True)
    sub.add_parser("unmet", help="print the list of figures not yet met").set_defaults(func=cmd_unmet)
    sub.add_parser("kit", help="check the kit and show the corner").set_defaults(func=cmd_kit)
    r = sub.add_parser("report", help="write reports/spine.md from the last test session's figures")
    r.add_argument("--wall-time", help="CI wall time to state")
    r.set_defaults(func=cmd_report)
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
