"""`partivolt fd`: a wire geometry from its skin-effect table to a checked Foster network.

    ladder.converged (R(f), L(f), DC to 1 THz, the mesh held to 0.1 % over all of it) -> foster.fit_rl
    over the whole table (the smallest
    pole count within FIT_REL) -> Lemma 1, elements, passivity to 10 x the table's top -> the
    subcircuit -> the line's shunt C (field solve, rc.shunt_c) -> the step responses of step.circuits: the
    table's (FFT) against the network's (ngspice), and the no-skin-effect model's (ngspice) beside
    them; the FFT way checked against the exact ramp response of the lumped circuit.

Everything is written into a folder (tables as CSV, the network as a .sub, the fit report and
verdicts as JSON, plots); `partivolt fd` stages it in the run folder and publishes it
(partivolt.workdirs). docs/fd-step.md.
"""
import json
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..acceptance import FD_FIT_REL, FD_MESH_REL, FD_STEP_REF_REL, FD_STEP_REL
from ..errors import SpecError
from . import foster, ladder, step
from .rc import shunt_c

TOP_FACTOR = 10.0       # passivity is checked to this times the table's top frequency


@dataclass
class Result:
    name: str
    geometry: object
    table: object                      # ladder.Table
    fit: object                        # foster.Fit
    c_per_m: float
    lemma1: tuple                      # (ok, reasons)
    elements: tuple                    # (ok, reasons)
    passive: object                    # foster.Passivity
    f_rise10: float                    # Hz or None
    steps: dict = field(default_factory=dict)   # circuit kind -> {'network', 'no_skin', 'reference'} errors
    circuits: dict = field(default_factory=dict)  # circuit kind -> step.Circuit
    seconds: dict = field(default_factory=dict)

    @property
    def net(self):
        return self.fit.net

    def verdicts(self):
        """{figure: (ok, measured, bound)} of this geometry (the ids of the tests and the report)."""
        out = {"fit": (self.fit.error <= FD_FIT_REL, f"{100 * self.fit.error:.3f} %", f"{100 * FD_FIT_REL:g} %"),
               "lemma1": (self.lemma1[0], "; ".join(self.lemma1[1]) or "real, simple, non-positive, alternating, "
                          "first a zero", "Lemma 1 (RL)"),
               "elements": (self.elements[0], "; ".join(self.elements[1]) or "all >= 0", "every element >= 0"),
               "passive": (self.passive.ok, f"min Re Z {self.passive.worst:.4g} ohm/m at {self.passive.f_worst:.3g} Hz",
                           f"Re Z >= 0 to {TOP_FACTOR:g} x {self.table.f[-1]:.3g} Hz")}
        for kind, e in self.steps.items():
            out[f"step.{kind}.network"] = (e["network"] <= FD_STEP_REL, f"{100 * e['network']:.3f} %",
                                           f"{100 * FD_STEP_REL:g} %")
            if "reference" in e:
                out[f"step.{kind}.reference"] = (e["reference"] <= FD_STEP_REF_REL, f"{100 * e['reference']:.4f} %",
                                                 f"{100 * FD_STEP_REF_REL:g} %")
        return out


def parse_geometry(text):
    """'met5_10um' (a name of ladder.GEOMETRIES) or 'met4:3.5' (layer:width um) -> (name, layer, width)."""
    if text in ladder.GEOMETRIES:
        layer, width = ladder.GEOMETRIES[text]
        return text, layer, width
    layer, sep, width = text.partition(":")
    try:
        w = float(width)
    except ValueError:
        w = None
    if not sep or w is None or not w > 0 or not layer.startswith("met"):
        raise SpecError(f"--geometry '{text}': give one of {', '.join(ladder.GEOMETRIES)} or LAYER:WIDTH "
                        f"(e.g. met4:3.5, width in um)")
    return f"{layer}_{w:g}um", layer, w


def analyse(kit, text, folder, log=print):
    """Every step for one geometry into `folder`; returns the Result."""
    name, layer, width = parse_geometry(text)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    secs = {}
    t0 = time.perf_counter()
    geom = ladder.geometry(kit, layer, width, name=name)
    # the fit band is the whole table, DC to 1 THz: the mesh is held to FD_MESH_REL over all of it
    table = ladder.converged(geom, ladder.table_freqs(), band_hz=ladder.TOP_HZ, tol=FD_MESH_REL)
    secs["ladder"] = time.perf_counter() - t0
    log(f"  {name}: ladder {table.filaments} filaments, {table.refinements} refinements, last move "
        f"{100 * table.move:.3f} % up to {ladder.TOP_HZ / 1e9:g} GHz ({secs['ladder']:.1f} s)")
    t0 = time.perf_counter()
    fit = foster.fit_rl(table.f, table.r, table.l, max_error=FD_FIT_REL)
    net = fit.net
    grid = foster.check_grid(np.array([table.f[1], TOP_FACTOR * table.f[-1]]))
    res = Result(name=name, geometry=geom, table=table, fit=fit, c_per_m=shunt_c(kit, geom),
                 lemma1=foster.lemma1(net.poles(), net.zeros(), "RL"), elements=foster.elements_positive(net),
                 passive=foster.passive(net.z, grid), f_rise10=ladder.frequency_of_rise(table))
    secs["fit"] = time.perf_counter() - t0
    log(f"  {name}: {len(net.sections)} Foster section(s), fit error {100 * fit.error:.3f} % "
        f"(tried {', '.join(f'{k}: {100 * v:.2f} %' for k, v in fit.report.items())}); Lemma 1 "
        f"{'passes' if res.lemma1[0] else 'FAILS'}, passive {'yes' if res.passive.ok else 'NO'}")
    t0 = time.perf_counter()
    zt = step.table_z(table.f, table.r, table.l)
    waves = {}
    for kind, circuit in step.circuits(table.f, table.r, table.l, res.c_per_m).items():
        t, v = step.response_from_table(circuit, zt)
        tn, vn = step.response_from_network(circuit, net, folder / "step" / kind)
        tq, vq = step.response_from_network(circuit, step.no_skin(table.r, table.l), folder / "step" / f"{kind}-no-skin")
        e = {"network": step.compare(t, v, tn, vn)[0], "no_skin": step.compare(t, v, tq, vq)[0]}
        if kind == "lumped":
            e["reference"] = reference_check(circuit, net, table.f)
        res.steps[kind] = e
        res.circuits[kind] = circuit
        waves[kind] = (circuit, t, v, tn, vn, tq, vq)
        log(f"  {name}: step, {kind} ({1e3 * circuit.length_m:.3g} mm, Rs {circuit.rs:.3g} ohm, edge "
            f"{1e12 * circuit.rise:g} ps): network {100 * e['network']:.3f} %, no skin effect "
            f"{100 * e['no_skin']:.2f} % of the final value (bound {100 * FD_STEP_REL:g} %)")
    secs["step"] = time.perf_counter() - t0
    res.seconds = secs
    write(res, folder, waves)
    return res


def reference_check(circuit, net, f_table):
    """The FFT way against the exact ramp response (lsim) of the lumped circuit with the fitted
    network's own rational Z, tabulated on the ladder's frequencies: max error of the final value."""
    zt = step.table_z(f_table, *step.tabulate(net, f_table))
    t, v = step.response_from_table(circuit, zt)
    return float(np.max(np.abs(v - step.exact_lumped(circuit, net, t))))


def write(res, folder, waves):
    """The geometry's files: table.csv, <name>.sub, fit.json, and the plots."""
    from . import plots
    res.table.to_frame().to_csv(folder / "table.csv", index=False)
    foster.write_subckt(res.net, folder / f"{res.name}.sub", res.name)
    (folder / "fit.json").write_text(json.dumps(summary(res), indent=1))
    plots.fit(res, folder / "fit.png")
    plots.steps(res, waves, folder / "step.png")


def summary(res):
    """The geometry's numbers as plain data (fit.json, the report, the committed summary)."""
    t, net = res.table, res.net
    at = {}
    for f in (0.0, 1e9, 1e10, 1e11):
        r, l = t.at(f)
        at["dc" if f == 0 else f"{f / 1e9:g}GHz"] = {"r_ohm_per_m": float(r), "l_nh_per_m": float(l) * 1e9}
    return {"geometry": res.name, "layer": res.geometry.layer, "width_um": res.geometry.width_um,
            "thickness_um": res.geometry.thickness_um, "rsh_ohm_sq": res.geometry.rsh_ohm_sq,
            "table": at, "f_r10_ghz": None if res.f_rise10 is None else res.f_rise10 / 1e9,
            "mesh": str(t.mesh), "filaments": t.filaments, "refinements": t.refinements, "mesh_move": t.move,
            "fit_error": res.fit.error, "pole_count_errors": {str(k): v for k, v in res.fit.report.items()},
            "r0_ohm_per_m": net.r0, "l0_h_per_m": net.l0, "sections": [list(s) for s in net.sections],
            "poles": [float(p) for p in np.real(net.poles())], "zeros": [float(z) for z in np.real(net.zeros())],
            "lemma1": res.lemma1[0], "elements_positive": res.elements[0], "passive": bool(res.passive.ok),
            "passive_worst": res.passive.worst, "c_pf_per_m": res.c_per_m * 1e12,
            "steps": res.steps, "seconds": res.seconds,
            "verdicts": {k: list(v) for k, v in res.verdicts().items()}}
