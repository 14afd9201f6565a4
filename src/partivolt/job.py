"""The main job (`partivolt run`): at one corner or at every corner, the bus from layout to views.

Per run: the bus is drawn once and signed off once (Magic and KLayout DRC, Netgen LVS), and
extracted once per RC corner the corners ask for (Magic in that corner's style, OpenRCX with its
rules). Then per corner, into out/<corner>/ (a corner's files never overwrite another's):
the wire model at the corner's RC corner and temperature, the full coupled run and WR-TP of both
patterns, the cells' Liberty on the full grid (header from that corner's kit Liberty), the path's
Verilog, SDC and SPEF read by OpenSTA, Yosys's mapping, and OpenSTA's path delay against the path
at transistor level.
"""
import time

from .workdirs import out_dir, run_dir
from .char.cells import CELLS

SMALL_DESIGN = "small_design.v"


def _stage(text):
    print(f"== {text}", flush=True)


def run(kit, spec, corners):
    """Run the main job at each corner in turn; returns {corner name: [files written]}."""
    from .layout.signoff import signoff
    rcs = list(dict.fromkeys(c.rc_corner for c in corners))
    _stage(f"bus layout and sign-off: draw, Magic DRC, KLayout DRC, Netgen LVS; extraction at RC "
           f"corner(s) {', '.join(rcs)} ({spec.bus['lines']} lines of {spec.bus['layer']}, "
           f"{spec.bus['length']} um)")
    signed = signoff(kit, spec, run_dir("layout"), rc_corners=rcs)
    print(f"   Magic DRC {signed['magic_drc']}, KLayout DRC {signed['klayout_drc']}, "
          f"LVS: circuits match uniquely", flush=True)
    written = {}
    for k, corner in enumerate(corners, start=1):
        start = time.monotonic()
        _stage(f"corner {k} of {len(corners)}: {corner.label}, section {corner.section}, {corner.vdd:g} V, "
               f"{corner.temperature:g} C, RC corner {corner.rc_corner}")
        written[corner.name] = run_corner(kit, spec, corner, signed["caps"][corner.rc_corner])
        print(f"   corner {corner.name} done in {time.monotonic() - start:.0f} s", flush=True)
    return written


EDGE_OF_INPUT = {"in_rise": "falling", "in_fall": "rising"}   # the victim line's own edge (an inverting driver)


def crosstalk(kit, spec, corner, model, lib, out, runs):
    """The victim's path under its neighbours (partivolt.validate.xtalk): its delay with quiet,
    helping and harming neighbours and the crosstalk deltas, a line an edge of the victim line; the
    coupling factors from the calibration buses, the two SPEFs, and OpenSTA's max and min against
    SPICE's with their errors. Returns the SPEFs written."""
    from .validate import noise, path, xtalk
    ref = xtalk.reference(kit, spec, corner, model, runs / "xtalk", window=False)
    victim = int(spec.bus["victim"])
    c = ref.cases
    for e, line_edge in EDGE_OF_INPUT.items():
        q_hi, q_lo, help_, harm = (1e3 * getattr(c[k], e) for k in ("quiet_high", "quiet_low", "same", "opposite"))
        print(f"   victim line {victim}, {line_edge}: path delay quiet (held high / low) {q_hi:.1f} / {q_lo:.1f} ps, "
              f"helping {help_:.1f} ps, harming {harm:.1f} ps; crosstalk delta: harming {harm - q_hi:+.1f} / "
              f"{harm - q_lo:+.1f} ps, helping {help_ - q_hi:+.1f} / {help_ - q_lo:+.1f} ps")
    k = xtalk.factors(kit, lib, spec, corner, model, runs / "xtalk_calibration")
    timer, spefs = xtalk.checked_spefs(lib, spec, corner, model, k, runs / "xtalk_checked")
    got = timer.arrivals(spefs["max"], spefs["min"])
    written = []
    for kind in ("max", "min"):
        dest = out / spefs[kind].name
        dest.write_text(spefs[kind].read_text())
        written.append(dest)
        spice, (case, e) = getattr(ref, kind), getattr(ref, f"{kind}_at").split("/")
        at = f"{case.replace('_', ' ')} neighbours, line {victim} {EDGE_OF_INPUT[e]}"
        err = path.relative_error(got[kind], spice)
        print(f"   OpenSTA {kind} analysis (SPEF coupling x {k[kind]:.3f}, from the "
              f"{' and '.join(f'{x:g}' for x in xtalk.CALIBRATION_LENGTHS)} um buses): {1e3 * got[kind]:.1f} ps; "
              f"SPICE {kind} {1e3 * spice:.1f} ps ({at}); error {100 * err:+.2f} % "
              f"({'within' if path.within(got[kind], spice) else 'OUTSIDE'} 10 %)")
    m = noise.margins(kit, corner, runs / "noise_vtc")
    rows = [g for v in noise.study(kit, spec, corner, model, m, runs / "noise")[0].values() for g in v]
    worst = max(rows, key=lambda g: g.glitch - g.margin_in)
    print(f"   noise (receiver {noise.RECEIVER}: NML {1e3 * m.nml:.0f} mV, NMH {1e3 * m.nmh:.0f} mV): "
          f"{noise.verdict(rows)}; worst glitch {1e3 * worst.glitch:.0f} mV on line {worst.line} held {worst.level} "
          f"({worst.case} neighbours), receiver output moves {1e3 * worst.out:.0f} mV")
    return written


def run_corner(kit, spec, corner, rc_caps):
    """Everything at one corner; returns the files written to out/<corner>/."""
    import pandas as pd
    from . import REPO_DIR, wrtp
    from .char import build_library
    from .checks import sta, yosys
    from .validate import path
    from .wire.model import build
    from .wrtp.accuracy import long_table

    out = out_dir(corner.name)
    runs = run_dir(corner.name)
    model = build(kit, spec, corner, rc_caps)
    print(f"   R {model.r[0]:.4g} ohm/um at {corner.temperature:g} C (RC {corner.rc_corner}); C ground "
          f"{', '.join(f'{c:.4g}' for c in rc_caps.ground)} fF/um ({rc_caps.openrcx.source}), coupling "
          f"{rc_caps.coupling[0, 1]:.4g} fF/um ({rc_caps.magic.source})", flush=True)
    tables, sweeps = [], {}
    for name in wrtp.PATTERNS:
        _stage(f"{corner.name}: full coupled run and WR-TP, pattern '{name}'")
        table, relaxed, _ = wrtp.run_pattern(kit, spec, corner, model, name, runs / "wrtp" / name)
        sweeps[name] = relaxed.iterations
        tables.append(long_table(table))
    per_line = pd.concat(tables, ignore_index=True)
    _stage(f"{corner.name}: far end of every line, full coupled run against WR-TP (sweeps: "
           f"{', '.join(f'{k} {v}' for k, v in sweeps.items())})")
    print(per_line.to_string(index=False, float_format=lambda x: f"{x:.2f}"))
    csv = out / "wrtp_per_line.csv"
    per_line.to_csv(csv, index=False)
    if not per_line["ok"].all():
        print("   WARNING: some WR-TP figures are outside their bound (ok = False)")

    _stage(f"{corner.name}: characterise {', '.join(CELLS)} (full grid) and write the Liberty")
    lib = build_library(kit, spec, corner, workdir=runs / "char")
    _stage(f"{corner.name}: views of the bus path: Verilog, SDC, SPEF; OpenSTA and Yosys read them")
    views = path.write_views(spec, corner, model, lib.stem, out)
    sta.read_check([lib], views.verilog, views.design.top, views.spef, views.sdc, workdir=runs / "sta_read")
    mapped = yosys.map_check(lib, REPO_DIR / "tests" / "cases" / SMALL_DESIGN, runs / "yosys")
    counts = ", ".join(f"{n} {name}" for name, n in sorted(mapped["cells"].items()))
    print(f"   OpenSTA: no warning, every driver annotated; Yosys: {mapped['area']} um^2 mapped ({counts})")
    _stage(f"{corner.name}: path with crosstalk: OpenSTA (factored max / min SPEFs) against transistor level")
    spefs = crosstalk(kit, spec, corner, model, lib, out, runs)
    files = [lib, views.verilog, views.sdc, views.spef, *spefs, csv]
    for f in files:
        print(f"wrote {f}")
    return files
