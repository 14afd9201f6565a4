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
    _stage(f"{corner.name}: path: OpenSTA against transistor level")
    s = path.sta_delays(lib, views, spec, workdir=runs / "sta_path")
    sims = {"quiet neighbours": path.simulate(kit, spec, corner, model, runs / "path"),
            "coupling grounded": path.simulate(kit, spec, corner, model, runs / "path_grounded",
                                               grounded_coupling=True)}
    for kind in ("max", "min"):
        print(f"   {kind}: OpenSTA {s[kind]:.4f} ns ({s[f'{kind}_underated']:.4f} without derate)")
        for what, sim in sims.items():
            err = path.relative_error(s[f"{kind}_underated"], sim[kind])
            print(f"        SPICE, {what}: {sim[kind]:.4f} ns, OpenSTA error {err * 100:+.2f} %")
    files = [lib, views.verilog, views.sdc, views.spef, csv]
    for f in files:
        print(f"wrote {f}")
    return files
