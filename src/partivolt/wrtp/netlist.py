"""Decks of the bus from the templates in partivolt/decks: the fully coupled bus (bus_full.sp) and
one line alone with its relaxation sources (wrtp_line.sp), both as uniform lumped RLC pi sections.
"""
import shutil
from pathlib import Path

import numpy as np

from .. import REPO_DIR
from ..char.cells import CELLS
from ..wire import node_weights
from ..decks import pwl, render
from .accuracy import SETTLE_TOL
from .patterns import bus_cells

CELL_DIR = REPO_DIR / "tests" / "cases"     # the project's own cells, <name>.sp
KIT_SECTION = "kit_section.spice"
METHOD = "trap"
# PWL points of a relaxation source may be dropped where straight lines between the kept ones stay
# within these of every sample: far below the 1 mV sweep tolerance (a current error of 10 nA into
# a node held by a driver of a few kohm moves it by tens of uV).
E_ATOL = 1e-5       # V
J_ATOL = 1e-8       # A



def mutual_k(model):
    """(N, N) coupling coefficients K_ij = L_ij / sqrt(L_ii L_jj); an error unless positive definite."""
    d = np.sqrt(np.diag(model.l))
    k = model.l / np.outer(d, d)
    eig = np.linalg.eigvalsh(k)
    if eig.min() <= 0:
        raise ValueError(f"the K matrix is not positive definite (smallest eigenvalue {eig.min():.3g})")
    return k


def prepare_folder(kit, corner, folder):
    """Run folder with the corner's kit section written out and every cell's netlist beside the deck
    (a deck includes the ones it instantiates: cell_includes)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit.write_section(corner.section, folder / KIT_SECTION)
    for name in CELLS:
        shutil.copyfile(CELL_DIR / f"{name}.sp", folder / f"{name}.sp")
    return folder


def cell_includes(*names):
    """The .include lines of these cells' netlists (each once), as prepare_folder lays them out."""
    return "\n".join(f'.include "{n}.sp"' for n in dict.fromkeys(names))


def _common(spec, corner, model, pattern, stim):
    driver, receiver = bus_cells(spec)
    return dict(lines=model.lines, layer=model.layer, length=model.length, segments=model.segments,
                corner=corner.name, section=corner.section, vdd=corner.vdd,
                temperature=corner.temperature, pattern=pattern.name, kit_section=KIT_SECTION,
                driver=driver, receiver=receiver, cell_includes=cell_includes(driver, receiver),
                method=METHOD, tstep=stim.step, tstop=stim.tstop,
                tmax=stim.step, window=stim.window, settle_pct=100 * SETTLE_TOL)


def _ends(spec, model, pattern, stim, k):
    driver, receiver = bus_cells(spec)
    return render("bus_ends.sp", k=k, segments=model.segments, ramp=stim.input_pwl(pattern.signs[k - 1]),
                  c_load=float(spec.sdc["output_load"]) * 1e-12, driver=driver, receiver=receiver)


def full_saves(k, segments):
    """Vectors the full run saves of line k: node voltages and, for the fixed-point check of the
    relaxation sources (tests), section inductor currents and terminals and ground-cap currents."""
    return ([f"v(in{k})", f"v(out{k})"] + [f"v(l{k}_{i})" for i in range(segments + 1)]
            + [f"v(a{k}_{i})" for i in range(1, segments + 1)]
            + [f"i(l{k}_{i})" for i in range(1, segments + 1)]
            + [f"@cg{k}_{i}[i]" for i in range(segments + 1)])


def bus_body(model, grounded_coupling=False, inductance=True):
    """The coupled bus itself as deck text: {'sections', 'ground_caps', 'coupling_caps', 'mutuals'}.

    Line k runs from node l<k>_0 (driver side) to l<k>_<segments> (far end); the decks that use it
    (bus_full.sp, path_tran.sp) add what drives and loads those nodes. With grounded_coupling each
    coupling cap goes to ground at both its lines (STA's view of quiet neighbours: each node holds
    its line's whole Maxwell diagonal C_kk), and the lines couple only through mutual inductance.
    With inductance=False a section is its R alone (l<k>_<s-1> to l<k>_<s>) and there is no mutual:
    the bus's RC network, what a SPEF describes (partivolt.validate.spef_playback).
    """
    n, s = model.lines, model.segments
    dx = model.length / s
    w = node_weights(s)
    kmat = mutual_k(model) if inductance else np.zeros((n, n))
    cc = -model.c
    sections, grounds, couplings, mutuals = [], [], [], []
    for k in range(1, n + 1):
        for i in range(1, s + 1):
            sections.append(render("bus_section.sp", k=k, s=i, p=i - 1, r=model.r[k - 1] * dx,
                                   l=model.l[k - 1, k - 1] * dx) if inductance else
                            render("bus_section_rc.sp", k=k, s=i, p=i - 1, r=model.r[k - 1] * dx))
        cg = model.c[k - 1, k - 1] if grounded_coupling else model.c_ground()[k - 1]
        for i in range(s + 1):
            grounds.append(render("bus_ground_cap.sp", k=k, n=i, c=cg * dx * w[i]))
    for a in range(1, n + 1):
        for b in range(a + 1, n + 1):
            if cc[a - 1, b - 1] > 0 and not grounded_coupling:
                couplings += [render("bus_coupling_cap.sp", i=a, j=b, n=i, c=cc[a - 1, b - 1] * dx * w[i])
                              for i in range(s + 1)]
            if kmat[a - 1, b - 1] != 0:
                mutuals += [render("bus_mutual.sp", i=a, j=b, s=i, kc=kmat[a - 1, b - 1])
                            for i in range(1, s + 1)]
    return {"sections": "".join(sections), "ground_caps": "".join(grounds),
            "coupling_caps": "".join(couplings), "mutuals": "".join(mutuals)}


def full_deck(spec, corner, model, pattern, stim):
    """Text of the fully coupled deck."""
    n, s = model.lines, model.segments
    ends = "".join(_ends(spec, model, pattern, stim, k) for k in range(1, n + 1))
    saves = [v for k in range(1, n + 1) for v in full_saves(k, s)]
    return render("bus_full.sp", **_common(spec, corner, model, pattern, stim), ends=ends,
                  saves=" ".join(saves), **bus_body(model))


def thin(t, y, atol):
    """Indices of the samples to keep so that linear interpolation between them stays within
    `atol` of every sample; the first and last are always kept.

    Blocks of 2, 4, 8, ... steps: a block whose two halves are straight (within atol) and whose
    samples all lie within atol of its chord loses its midpoint (vectorised, O(n log n)).
    """
    n = len(t)
    keep = np.ones(n, bool)
    straight = np.ones(n - 1, bool)     # one step is a straight line
    half = 1
    while 2 * half <= n - 1:
        starts = np.arange(0, n - 2 * half, 2 * half)
        ends = starts + 2 * half
        ok = straight[0::2][:len(starts)] & straight[1::2][:len(starts)]
        cols = starts[:, None] + np.arange(2 * half + 1)[None, :]
        frac = (t[cols] - t[starts][:, None]) / (t[ends] - t[starts])[:, None]
        chord = y[starts][:, None] + frac * (y[ends] - y[starts])[:, None]
        ok &= np.max(np.abs(y[cols] - chord), axis=1) <= atol
        keep[starts[ok] + half] = False
        straight = ok
        half *= 2
    return np.nonzero(keep)[0]


def source_pwl(t, y, atol):
    """A relaxation source's value: '0' when it is within atol of zero throughout, else a thinned PWL."""
    if np.max(np.abs(y)) <= atol:
        return "0"
    idx = thin(t, y, atol)
    return pwl(t[idx], y[idx])


def line_saves(k, segments):
    """Vectors a line run saves: node voltages, inductor terminals and current, capacitor currents."""
    return ([f"v(in{k})", f"v(out{k})"] + [f"v(l{k}_{i})" for i in range(segments + 1)]
            + [f"v(b{k}_{i})" for i in range(1, segments + 1)]
            + [f"v(c{k}_{i})" for i in range(1, segments + 1)]
            + [f"i(vl{k}_{i})" for i in range(1, segments + 1)]
            + [f"i(vs{k}_{i})" for i in range(segments + 1)])


def line_inductance(model, split):
    """(N,) H/um of each line's own inductor: L_kk ('voltage') or 1 / (L^-1)_kk ('current')."""
    if split == "voltage":
        return np.diag(model.l).copy()
    if split == "current":
        return 1.0 / np.diag(np.linalg.inv(model.l))
    raise ValueError(f"unknown split '{split}' (known: voltage, current)")


CAP_FORMS = ("plain", "rewrite")


def line_shunt(model, cap_form):
    """(ground, coupled) (N,) F/um of each line's node capacitors: C_kk and 0 ('plain'), or the
    ground capacitance Cg_k and the sum of its couplings, the latter to the replayed neighbours
    ('rewrite'); the two add up to C_kk either way."""
    if cap_form == "plain":
        return np.diag(model.c).copy(), np.zeros(model.lines)
    if cap_form == "rewrite":
        return model.c_ground(), np.diag(model.c) - model.c_ground()
    raise ValueError(f"unknown capacitive form '{cap_form}' (known: {', '.join(CAP_FORMS)})")


def line_deck(spec, corner, model, pattern, stim, k, sweep, split, sources=None, cap_form="plain"):
    """Text of line k (1-based) alone.

    sources : None for the zero initial guess, else a dict of this line's relaxation sources on
        the stimulus grid: 'e' (S, T) V series, 'i' (S, T) A across the inductor, 'j' (S+1, T) A
        node to ground ('plain'), 'u' (S+1, T) V behind the coupling capacitor ('rewrite'); a
        missing key is a zero source.
    cap_form : 'plain' or 'rewrite', the node capacitors and their source (line_shunt)
    """
    s = model.segments
    dx = model.length / s
    w = node_weights(s)
    t = stim.grid()
    src = sources or {}
    lk = line_inductance(model, split)[k - 1]

    def value(key, row, atol):
        return "0" if key not in src else source_pwl(t, src[key][row], atol)

    sections = [render("wrtp_section.sp", k=k, s=i, p=i - 1, r=model.r[k - 1] * dx, l=lk * dx,
                       e=value("e", i - 1, E_ATOL), i=value("i", i - 1, J_ATOL))
                for i in range(1, s + 1)]
    ground, coupled = (x[k - 1] for x in line_shunt(model, cap_form))
    if cap_form == "plain":
        nodes = [render("wrtp_node.sp", k=k, n=i, c=ground * dx * w[i], j=value("j", i, J_ATOL))
                 for i in range(s + 1)]
    else:
        nodes = [render("wrtp_node_rewrite.sp", k=k, n=i, c=ground * dx * w[i], cc=coupled * dx * w[i],
                        u=value("u", i, E_ATOL))
                 for i in range(s + 1)]
    return render("wrtp_line.sp", **_common(spec, corner, model, pattern, stim), k=k, sweep=sweep,
                  split=split, cap_form=cap_form, ends=_ends(spec, model, pattern, stim, k), sections="".join(sections),
                  nodes="".join(nodes), saves=" ".join(line_saves(k, s)))
