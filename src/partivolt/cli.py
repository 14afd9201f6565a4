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


def _stage(text):
    print(f"== {text}", flush=True)


def cmd_run(args):
    """The main job: layout sign-off, wire model, full run and WR-TP, Liberty, views, checks."""
    import pandas as pd
    from . import wrtp
    from .wrtp.accuracy import long_table
    from .char import build_library
    from .checks import sta, yosys
    from .layout.signoff import signoff
    from .validate import path
    from .wire.model import build
    from .workdirs import out_dir, run_dir

    spec, kit, corner = _kit_and_corner(args)
    out = out_dir(corner.name)
    runs = run_dir(corner.name)
    _stage(f"bus layout and sign-off: draw, Magic DRC, KLayout DRC, extraction, Netgen LVS "
           f"({spec.bus['lines']} lines of {spec.bus['layer']}, {spec.bus['length']} um)")
    signed = signoff(kit, spec, runs / "layout")
    cap = signed["cap"]
    model = build(kit, spec, corner, cap)
    print(f"   Magic DRC {signed['magic_drc']}, KLayout DRC {signed['klayout_drc']}, LVS: circuits match uniquely")
    print(f"   R {model.r[0]:.4g} ohm/um at {corner.temperature} C; L self {model.l[0, 0] * 1e12:.4g} pH/um, "
          f"mutual {model.l[0, 1] * 1e12:.4g} pH/um; C ground "
          f"{', '.join(f'{c:.4g}' for c in cap.ground)} fF/um, coupling {cap.coupling[0, 1]:.4g} fF/um")
    tables, sweeps = [], {}
    for name in wrtp.PATTERNS:
        _stage(f"full coupled run and WR-TP, pattern '{name}'")
        table, relaxed, _ = wrtp.run_pattern(kit, spec, corner, model, name, runs / "wrtp" / name)
        sweeps[name] = relaxed.iterations
        folder = runs / "wrtp" / name
        print(f"   plots: {folder / 'far_ends.png'}, {folder / 'wrtp' / 'history.png'}")
        tables.append(long_table(table))
    per_line = pd.concat(tables, ignore_index=True)
    _stage(f"far end of every line, full coupled run against WR-TP (sweeps: "
           f"{', '.join(f'{k} {v}' for k, v in sweeps.items())})")
    print(per_line.to_string(index=False, float_format=lambda x: f"{x:.2f}"))
    per_line.to_csv(out / "wrtp_per_line.csv", index=False)
    if not per_line["ok"].all():
        print("   WARNING: some WR-TP figures are outside their bound (ok = False)")

    _stage("characterise INV_X1, NAND2_X1, BUF_X1 and write the Liberty")
    lib = build_library(kit, spec, corner, workdir=runs / "char")
    print(f"   {lib}")
    _stage("views of the bus path: Verilog, SDC, SPEF; OpenSTA and Yosys read them")
    views = path.write_views(spec, corner, model, lib.stem, out)
    sta.read_check([lib], views.verilog, views.design.top, views.spef, views.sdc, workdir=runs / "sta_read")
    mapped = yosys.map_check(lib, path.REPO_DIR / "tests" / "cases" / "small_design.v", runs / "yosys")
    print(f"   OpenSTA: no warning, every driver annotated; Yosys: {mapped['area']} um^2 mapped")
    _stage("path: OpenSTA against transistor level")
    s = path.sta_delays(lib, views, spec, workdir=runs / "sta_path")
    sims = {"quiet neighbours": path.simulate(kit, spec, corner, model, runs / "path"),
            "coupling grounded": path.simulate(kit, spec, corner, model, runs / "path_grounded",
                                               grounded_coupling=True)}
    for kind in ("max", "min"):
        print(f"   {kind}: OpenSTA {s[kind]:.4f} ns ({s[f'{kind}_underated']:.4f} without derate)")
        for what, sim in sims.items():
            err = path.relative_error(s[f"{kind}_underated"], sim[kind])
            print(f"        SPICE, {what}: {sim[kind]:.4f} ns, OpenSTA error {err * 100:+.2f} %")
    for f in (lib, views.verilog, views.sdc, views.spef):
        print(f"wrote {f}")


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
    sub.add_parser("run", help="the main job on the spec's bus at the corner").set_defaults(func=cmd_run)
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
