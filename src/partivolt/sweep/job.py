"""`partivolt sweep`: the whole supply x temperature study of the spec's paths at one process section.

Sweep (run.sweep) -> the wire's share of each path at the nominal point (run.wire_shares) -> the
(V, T) model (model.fit) -> held-out points simulated directly against it (model.heldout_verdicts)
-> crossovers confirmed by direct runs and the temperature-insensitive supply (crossover) -> plots.
Everything is staged in the run folder and published, when the study ends well, to
out/<spec>/sweep/<section>/<run id>/ (<name>.csv, plots/; latest points at it, partivolt.workdirs);
report.write turns such a folder into reports/supply-temperature.md.
"""
import json
import time

import pandas as pd

from ..workdirs import case_name, latest, publish, run_dir, stage_dir
from . import crossover, model as sweep_model, path as sweep_path, plots, run


def case(spec, section, sample=False):
    """The study's case folder under out/: <spec>/sweep/<section> (<section>-sample for CI's sample)."""
    return case_name(spec, "sweep", f"{section}-sample" if sample else section)


def latest_dir(spec, section, sample=False):
    """The folder of the last study of this case that ended well (None if none)."""
    return latest(case(spec, section, sample))


def study(kit, spec, section=None, drivers=None, sample=False, points=(), log=print):
    """Run the study; returns the folder its files were published to. `points`: (V, T) to answer from the model
    (at.csv, extrapolated ones flagged). `log(text)`: progress, a line a step."""
    start = time.monotonic()
    paths = sweep_path.paths(spec, section, drivers)
    section = paths[0].section
    vdds, temps = spec.sweep_grid(sample=sample)
    work = run_dir("sweep", section + ("-sample" if sample else ""))
    out = stage_dir(case(spec, section, sample))
    names = {float(um): n for n, um in spec.sweep["lengths"].items()}
    by = {(p.driver, p.length_um): p for p in paths}
    log(f"sweep, section {section}: {len(paths)} paths x {len(vdds)} supplies ({vdds[0]:g} .. {vdds[-1]:g} V) "
        f"x {len(temps)} temperatures ({temps[0]:g} .. {temps[-1]:g} C)")

    done = []

    def path_done(r):
        done.append(r)
        log(f"  path {len(done)} of {len(paths)} done: {r.path.name} ({r.path.length_um:g} um), "
            f"{len(r.table)} rows in {r.seconds:.1f} s")
    table = run.sweep(kit, spec, paths, vdds, temps, work / "grid", progress=path_done)
    table.to_csv(out / "sweep.csv", index=False)
    log(run.summary(table))

    nominal = spec.corner()
    if nominal.section != section:      # the wire share is stated at the nominal supply and temperature
        log(f"  wire share at {nominal.vdd:g} V, {nominal.temperature:g} C, section {section}")
    shares = run.wire_shares(kit, spec, paths, work / "share", nominal.vdd, nominal.temperature)
    shares.to_csv(out / "wire_share.csv", index=False)
    for r in shares.itertuples():
        log(f"  wire share {r.driver} {r.length_name} {r.length_um:g} um {r.edge}: {r.share:.3f}")

    m = sweep_model.fit(table)
    count = int(spec.sweep["sample"]["held_out_points"] if sample else spec.sweep["held_out_points"])
    held = sweep_model.held_out_points(vdds, temps, count, spec.sweep["seed"])
    direct = pd.concat([run.direct(kit, spec, p, held, work / "heldout" / p.name, box=(vdds, temps))
                        for p in paths], ignore_index=True)
    direct.to_csv(out / "heldout_direct.csv", index=False)
    verdicts = sweep_model.heldout_verdicts(m, direct)
    pd.DataFrame([dict(driver=d, length_um=l, length_name=names.get(l, ""), edge=e, quantity=q, ok=v.ok,
                       value=v.value, measured=v.measured, bound=v.bound)
                  for (d, l, e, q), v in verdicts.items()]).to_csv(out / "heldout.csv", index=False)
    worst = max(verdicts.items(), key=lambda kv: kv[1].value)
    log(f"  held-out: {len(held)} points a path, worst {worst[0]}: {worst[1].measured}")

    cs = crossover.find_all(m)
    conf = crossover.confirm_all(cs, lambda d, l, pts: run.direct(
        kit, spec, by[(d, l)], pts, work / "confirm" / f"{d}-{l:g}", box=(vdds, temps)))
    crossover.table(cs, conf).to_csv(out / "crossovers.csv", index=False)
    crossover.flattest_table(m).to_csv(out / "flattest.csv", index=False)
    log(crossover.summary(m, cs, conf, names))
    plots.write_all(m, cs, out / "plots", table, names)

    if points:
        answers = m.answer_table(points)
        answers.to_csv(out / "at.csv", index=False)
        for r in answers.itertuples():
            flag = "  extrapolated" if r.extrapolated else ""
            log(f"  at {r.vdd:g} V, {r.temperature:g} C: {r.driver} {r.length_um:g} um {r.edge}: "
                f"delay {r.delay_ns:.4f} ns, slew {r.slew_ns:.4f} ns{flag}")
    (out / "study.json").write_text(json.dumps({
        "section": section, "sample": sample, "vdd": vdds, "temperature": temps,
        "lengths": spec.sweep["lengths"], "drivers": sorted({p.driver for p in paths}),
        "receiver": spec.sweep["receiver"], "input_transition_ns": spec.sweep["input_transition"],
        "held_out_points": count, "seed": spec.sweep["seed"], "model": m.method,
        "nominal": {"vdd": nominal.vdd, "temperature": nominal.temperature},
        "wall_s": round(time.monotonic() - start, 1)}, indent=1))
    published = publish(case(spec, section, sample))
    log(f"wrote {published} ({time.monotonic() - start:.0f} s)")
    return published
