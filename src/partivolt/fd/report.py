"""reports/fd-wires.md: the frequency-dependent wires of issue 11, from `partivolt fd --report`.

Per geometry (partivolt.fd.study.Result): R and L at DC, 1, 10 and 100 GHz and the frequency of
R + 10 %; the pole count against the fit error; the network's poles and zeros with Lemma 1's
verdict, its elements and passivity; the step-response errors of the network and, beside them, of
the model with no skin effect; the times. Then the RC network of the kit and the coupled lines
(partivolt.fd.rc, partivolt.fd.coupled) as their own summaries give them.
"""
import shutil
from pathlib import Path

from .. import REPO_DIR
from ..acceptance import FD_FIT_REL, FD_STEP_REL

REPORT = REPO_DIR / "reports" / "fd-wires.md"


def _ghz(f):
    return "not below 1 THz" if f is None else f"{f / 1e9:.3g} GHz"


def _num(x):
    return f"{x:.4g}"


def geometry_rows(results):
    out = ["| geometry | R dc / 1 / 10 / 100 GHz (ohm/mm) | L dc / 1 / 10 / 100 GHz (nH/mm) | R + 10 % at | "
           "mesh (filaments, refinements, last move) | C (pF/mm) |", "|---|---|---|---|---|---|"]
    for r in results:
        t = r.table
        rs, ls = zip(*(t.at(f) for f in (0.0, 1e9, 1e10, 1e11)))
        out.append(f"| {r.name} | {' / '.join(_num(x / 1e3) for x in rs)} | {' / '.join(_num(x * 1e6) for x in ls)} | "
                   f"{_ghz(r.f_rise10)} | {t.filaments}, {t.refinements}, {100 * t.move:.3f} % | {r.c_per_m * 1e9:.4g} |")
    return out


def fit_rows(results):
    out = ["| geometry | fit error by pole count | sections | poles (rad/s) | zeros (rad/s) | Lemma 1 | "
           "elements | passive (min Re Z, ohm/m) |", "|---|---|---|---|---|---|---|---|"]
    for r in results:
        tried = ", ".join(f"{k}: {100 * v:.2f} %" for k, v in r.fit.report.items())
        poles = ", ".join(f"{p.real:.3g}" for p in r.net.poles()) or "none"
        zeros = ", ".join(f"{z.real:.3g}" for z in r.net.zeros()) or "none"
        lemma = "passes" if r.lemma1[0] else "FAILS: " + "; ".join(r.lemma1[1])
        out.append(f"| {r.name} | {tried} | {len(r.net.sections)} | {poles} | {zeros} | {lemma} | "
                   f"{'all >= 0' if r.elements[0] else 'NEGATIVE'} | {'yes' if r.passive.ok else 'NO'} "
                   f"({r.passive.worst:.4g}) |")
    return out


def step_rows(results):
    out = ["| geometry | circuit | length (mm) | Rs (ohm) | load (fF) | network vs table | no skin effect vs table | "
           "FFT vs exact |", "|---|---|---|---|---|---|---|---|"]
    for r in results:
        for kind, e in r.steps.items():
            c = r.circuits[kind]
            ref = f"{100 * e['reference']:.4f} %" if "reference" in e else "-"
            bad = " (fails)" if e["no_skin"] > FD_STEP_REL else " (passes)"
            out.append(f"| {r.name} | {kind} | {1e3 * c.length_m:.3g} | {c.rs:.3g} | {1e15 * c.c_load:.3g} | "
                       f"{100 * e['network']:.3f} % | {100 * e['no_skin']:.2f} %{bad} | {ref} |")
    return out


def shunt_rows(results):
    """The line's own shunt admittance: j w C of the field solve (the kit gives its interconnect one
    permittivity and no loss), tabulated over the geometry's band and fitted by fit_shunt."""
    import numpy as np
    from .foster import fit_shunt
    out = ["| geometry | C (pF/mm) | fit_shunt sections | fitted C / C - 1 |", "|---|---|---|---|"]
    for r in results:
        f = r.table.f
        fit = fit_shunt(f, np.full(f.shape, r.c_per_m))
        out.append(f"| {r.name} | {r.c_per_m * 1e9:.4g} | {len(fit.net.sections)} | {fit.net.c / r.c_per_m - 1:.2g} |")
    return out


def findings(results):
    """Lines that say what the tables show, in numbers."""
    out = []
    for r in results:
        t = r.table
        r100, r1t = (float(t.at(f)[0] / t.at(0.0)[0] - 1) for f in (1e11, 1e12))
        if r.f_rise10 is None:
            out.append(f"- {r.name}: no skin effect worth modelling: R rises {100 * r100:+.3f} % by 100 GHz and "
                       f"{100 * r1t:+.2f} % by 1 THz; the model with no skin effect is within "
                       f"{100 * max(e['no_skin'] for e in r.steps.values()):.2f} % of the table's step response.")
        else:
            out.append(f"- {r.name}: R reaches +10 % at {r.f_rise10 / 1e9:.3g} GHz ({100 * r100:+.1f} % by 100 GHz); "
                       f"{len(r.net.sections)} Foster section(s); without skin effect the line's far end is "
                       f"{100 * r.steps['line']['no_skin']:.1f} % off (bound {100 * FD_STEP_REL:g} %).")
    return out


def time_rows(results):
    out = ["| geometry | ladder (s) | fit (s) | step responses (s) |", "|---|---|---|---|"]
    for r in results:
        s = r.seconds
        out.append(f"| {r.name} | {s.get('ladder', 0):.2f} | {s.get('fit', 0):.2f} | {s.get('step', 0):.2f} |")
    return out


def write(results, folders, extra=(), path=None):
    """Write the report; `folders` {geometry: its published folder} (its plots are copied beside the
    report); `extra`: further sections as lists of lines (the RC network, the coupled lines)."""
    path = Path(path or REPORT)
    pics = path.parent / "fd-wires"
    pics.mkdir(parents=True, exist_ok=True)
    for name, folder in folders.items():
        for plot in ("fit", "step"):
            src = Path(folder) / f"{plot}.png"
            if src.is_file():
                shutil.copyfile(src, pics / f"{name}-{plot}.png")
    lines = ["# Frequency-dependent wires: skin-effect ladder, Foster networks, Lemma 1, step response", "",
             "Written by `partivolt fd --geometry all --report` (docs/fd-ladder.md, docs/fd-fit.md, docs/fd-step.md, "
             "docs/fd-rc.md). Every number is the project's own: the ladder's R(f), L(f) from the kit's sheet "
             "resistance and metal thickness, fits, ngspice runs.", "",
             "## R(f), L(f) of each geometry (a signal between two returns of its layer at minimum spacing)", "",
             *geometry_rows(results), "", *findings(results), "",
             f"## Foster networks: pole count against fit error (bound {100 * FD_FIT_REL:g} %), Lemma 1, passivity", "",
             *fit_rows(results), "",
             f"## Step response, far end, within {100 * FD_STEP_REL:g} % of the final value", "",
             "The table's response is the FFT of the tabulated Z(f) (extrapolated past 1 THz by R ~ sqrt f); the "
             "network's and the no-skin-effect model's (R_dc + s L_dc) are ngspice transients of the same circuit, "
             "source edge and sections. 'FFT vs exact': the FFT way on the network's own rational Z against lsim.", "",
             *step_rows(results), "",
             "## The line's own shunt admittance", "",
             "The kit describes its interconnect by capacitances alone: no permittivity, loss tangent or "
             "dispersion (partivolt.fd.rc.dielectric_mentions reads its tech LEFs, Magic tech file and OpenRCX "
             "rules). The project's field solve takes one homogeneous oxide (eps_r 3.9, partivolt.wire.fieldsolve), "
             "so the line's shunt admittance is j w C with a constant C, and fit_shunt returns it with no pole.",
             "", *shunt_rows(results), "",
             "## Times", "", *time_rows(results), ""]
    for section in extra:
        lines += list(section) + [""]
    lines += ["## Plots", ""] + [f"![{n} {p}](fd-wires/{n}-{p}.png)" for n in folders for p in ("fit", "step")]
    path.write_text("\n".join(lines) + "\n")
    return path
