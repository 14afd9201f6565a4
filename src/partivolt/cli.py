"""partivolt: one command, a subcommand a job.

Every input a job needs is checked before it starts (prepare): the options and PARTIVOLT_JOBS, the
spec (syntax, every field's type and range), the kit and the names the spec gives it, every tool the
job runs, and that the run and output folders can be written. A refusal is one line and an exit
code per kind (partivolt.errors). Ctrl-C stops every child process and exits 130.
"""
import argparse
import signal
import sys

from . import procs, workdirs
from .errors import PartivoltError, UsageError


class Parser(argparse.ArgumentParser):
    """argparse, with a bad option refused in one line (UsageError) instead of usage text and exit 2."""

    def error(self, message):
        raise UsageError(f"{self.prog}: {message} (see {self.prog} --help)")


def prepare(args, job):
    """(spec, kit, [Corner]) after every check a job needs before any work, in this order: options
    and environment, spec, kit, the spec's names in the kit, tools on PATH, writable folders."""
    from . import spec as spec_mod
    from .errors import MissingTool
    from .kit import Kit
    from .sim.ngspice import workers
    from .tools import NEEDED, missing
    workers()                                     # PARTIVOLT_JOBS
    spec = spec_mod.load(args.spec, kit=args.kit)
    corners = spec.select(args.corner)
    kit = Kit(spec.kit)
    spec_mod.check_kit(spec, kit)
    lacking = missing(NEEDED.get(job, ()))
    if lacking:
        raise MissingTool(lacking, job=f"partivolt {job}")
    if job in ("run", "sweep"):
        workdirs.check_writable(workdirs.runs_root(), "run folder")
        workdirs.check_writable(workdirs.out_root(), "output folder")
    return spec, kit, corners


def cmd_unmet(args):
    from .unmet import render
    print(render())


def cmd_kit(args):
    from .tools import NEEDED, executable
    spec, kit, corners = prepare(args, "kit")
    print(f"kit {kit.name} at {kit.root}")
    print("tools: " + ", ".join(f"{t} {executable(t)}" for t in NEEDED["kit"]))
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
    spec, kit, corners = prepare(args, "run")
    with workdirs.run("run") as folder:
        print(f"run folder {folder}", flush=True)
        job.run(kit, spec, corners, sample=args.sample)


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
    from .spec import check_point
    return check_point(f"--at '{text}':", v, t)     # the corners' bounds: supply and temperature


def cmd_sweep(args):
    """The supply x temperature study of the spec's driver-plus-wire paths (partivolt.sweep.job,
    docs/sweep.md), published to out/<spec>/sweep/<section>/; --report also writes
    reports/supply-temperature.md. Every input is checked before any simulation."""
    from .sweep import job, path as sweep_path, report
    points = [_point(a) for a in args.at]
    spec, kit, _ = prepare(args, "sweep")
    section = sweep_path.paths(spec, args.section, args.driver)[0].section   # refuses a bad name first
    kit.section_lines(section)
    with workdirs.run("sweep") as folder:
        print(f"run folder {folder}", flush=True)
        out = job.study(kit, spec, section, args.driver, args.sample, points, log=lambda s: print(s, flush=True))
    if args.report:
        print(f"wrote {report.write(out)}")


def cmd_fd(args):
    """The frequency-dependent wire study of each --geometry (partivolt.fd.study, docs/fd-step.md),
    each published to out/<spec>/fd/<geometry>/; --report adds the kit's RC network and the coupled
    lines and writes reports/fd-wires.md."""
    from .fd import ladder, study
    names = list(ladder.GEOMETRIES) if args.geometry == ["all"] else args.geometry or ["met5_10um"]
    parsed = [study.parse_geometry(g) for g in names]          # refuses a bad one before any work
    spec, kit, _ = prepare(args, "fd")
    for name, layer, width in parsed:                          # a width below the layer's minimum, too
        ladder.geometry(kit, layer, width, name=name)
    with workdirs.run("fd") as folder:
        print(f"run folder {folder}", flush=True)
        results, cases = [], []
        for k, (text, (name, _, _)) in enumerate(zip(names, parsed), start=1):
            print(f"== geometry {k} of {len(parsed)}: {name}", flush=True)
            case = workdirs.case_name(spec, "fd", name)
            results.append(study.analyse(kit, text, workdirs.stage_dir(case), log=lambda s: print(s, flush=True)))
            cases.append(case)
        extra = _fd_extra(kit, workdirs.run_dir("fd-extra")) if args.report else ()
        folders = {}
        for res, case in zip(results, cases):
            folders[res.name] = workdirs.publish(case)
            for f in sorted(p for p in folders[res.name].iterdir() if p.is_file()):
                print(f"wrote {f}")
    for res in results:
        bad = [k for k, (ok, _, _) in res.verdicts().items() if not ok]
        print(f"verdict {res.name}: {len(res.net.sections)} Foster section(s), fit {100 * res.fit.error:.3f} %, "
              f"Lemma 1 {'passes' if res.lemma1[0] else 'FAILS'}, passive {'yes' if res.passive.ok else 'NO'}, "
              f"step line {100 * res.steps['line']['network']:.3f} % (no skin effect "
              f"{100 * res.steps['line']['no_skin']:.2f} %); " + (f"NOT MET: {', '.join(bad)}" if bad else "every figure met"))
    if args.report:
        from .fd import report
        print(f"wrote {report.write(results, folders, extra)}")


def _fd_extra(kit, folder):
    """The report's sections on the kit's RC network and on two and three coupled lines."""
    from .fd import coupled, rc
    print("== the kit's RC network (xhigh poly resistor), AC in ngspice, RC Foster fit", flush=True)
    r = rc.study(kit, folder / "rc")
    out = [["## An RC network of the kit: the xhigh poly resistor with its own capacitance", "",
            *[f"    {x}" for x in r.summary()]]]
    lines = ["## Coupled lines: self impedances and mutuals on their poles (Lemma 2)", ""]
    for name, n in (("met5_2um", 2), ("met5_2um", 3), ("met1_2um", 2), ("met1_2um", 3)):
        print(f"== coupled lines: {name}, {n} signals", flush=True)
        c = coupled.study(kit, name, n)
        lines += [f"    {x}" for x in c.summary()] + [""]
    return out + [lines]


def _common_options(parser, default):
    """--spec, --kit, --corner: taken before or after the subcommand (the later one wins)."""
    d = (lambda v: v) if default else (lambda v: argparse.SUPPRESS)
    parser.add_argument("--spec", default=d(None), help="spec file (default: the repo's spec.toml)")
    parser.add_argument("--kit", default=d(None), help="kit name under $PDK_ROOT (default: the spec's)")
    parser.add_argument("--corner", default=d(None),
                        help="corner of the spec by kit name (tt_025C_1v80) or engineer's name "
                             "(nominal), or 'all' (default: the spec's default corner)")


def build_parser():
    p = Parser(prog="partivolt", description=__doc__.split("\n")[0],
               epilog="exit codes: 0 done; 1 other refusal; 2 spec; 3 kit (nokit); 4 ngspice or a measure; "
                      "5 WR-TP not converged; 6 an EDA tool failed or warned; 7 a tool missing from PATH; "
                      "8 a folder not writable; 9 a bad option or environment value; 10 a figure not met "
                      "and not on the unmet list; 130 interrupted")
    _common_options(p, default=True)
    sub = p.add_subparsers(dest="cmd", required=True)

    def add(name, func, help):
        s = sub.add_parser(name, help=help)
        _common_options(s, default=False)
        s.set_defaults(func=func)
        return s

    add("unmet", cmd_unmet, "print the list of figures not yet met")
    add("kit", cmd_kit, "check the kit, the tools and show the corner(s)")
    r = add("run", cmd_run, "the main job on the spec's bus at the corner (or at every corner: --corner all)")
    r.add_argument("--sample", action="store_true",
                   help="characterise the spec's [characterisation.sample] (3 cells, a sub-grid) instead of "
                        "every cell on the full grid (CI's sample; published apart, as <corner>-sample)")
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
    d = add("fd", cmd_fd, "frequency-dependent wires: skin-effect table, Foster fit, Lemma 1, step response")
    d.add_argument("--geometry", action="append", default=None,
                   help="met1_min, met1_2um, met4_2um, met5_2um, met5_10um, LAYER:WIDTH (um), or all "
                        "(repeatable; default met5_10um)")
    d.add_argument("--report", action="store_true",
                   help="also the kit's RC network and the coupled lines, and write reports/fd-wires.md")
    r = add("report", cmd_report, "write the reports from the last test session's figures")
    r.add_argument("--wall-time", action="append", default=[],
                   help="a CI wall time to state, as 'run | time' (repeatable)")
    r.add_argument("--only", choices=("corners", "cells"), default=None,
                   help="write only reports/corners.md or only reports/cells.md (default: both)")
    return p


class _Stop:
    """SIGINT / SIGTERM: kill every child process (procs.stop_all), start no new one, and unwind
    through KeyboardInterrupt; a second signal during the unwinding is ignored."""

    def __init__(self, begun=None):
        self.signum, self.stopped, self.begun = None, {}, begun

    def __call__(self, signum, frame):
        for s in (signal.SIGINT, signal.SIGTERM):
            signal.signal(s, signal.SIG_IGN)
        self.signum = signum
        self.stopped = procs.stop_all()
        raise KeyboardInterrupt

    def message(self):
        what = ", ".join(f"{n} {tool}" for tool, n in sorted(self.stopped.items())) or "no child process"
        name = signal.Signals(self.signum or signal.SIGINT).name
        folder = workdirs.last_run()
        where = f"; the partial run folder is {folder}" if folder != self.begun else ""
        return f"interrupted ({name}): stopped {what}; nothing published{where}"

    def exit_code(self):
        return 128 + int(self.signum or signal.SIGINT)


def main(argv=None):
    procs.reset()
    begun = workdirs.last_run()
    stop = _Stop(begun)
    handlers = None
    try:
        handlers = {s: signal.signal(s, stop) for s in (signal.SIGINT, signal.SIGTERM)}
    except ValueError:          # not the main thread: no signal handling
        pass
    try:
        args = build_parser().parse_args(argv)
        args.func(args)
    except PartivoltError as e:
        print(str(e), file=sys.stderr)
        if workdirs.last_run() != begun:      # the run had begun: say where its partial work is
            print(f"nothing published; the partial run folder is {workdirs.last_run()}", file=sys.stderr)
        return e.exit_code
    except KeyboardInterrupt:
        if stop.signum is None:             # raised without our handler (e.g. no handler installed)
            stop.stopped = procs.stop_all()
        print(stop.message(), file=sys.stderr)
        return stop.exit_code()
    finally:
        for s, h in (handlers or {}).items():
            signal.signal(s, h)
    return 0


if __name__ == "__main__":
    sys.exit(main())
