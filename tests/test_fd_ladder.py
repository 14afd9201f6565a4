"""The skin-effect ladder (issue 11, item 1; docs/fd-ladder.md): Z(f) of sky130 wires with their
return from the 2-D filament model, held to independent references, each bound with a case just
past it that must fail through the same comparator:

- R at DC (1 kHz) against rsh / (W - 2 dw) and against ngspice's run of the kit's resistor
  (fd/decks/ladder_rdc.sp); past: rho x 1.1;
- L at 1 kHz against the wire model's exact bar formulas (Hoer-Love, wire.inductance) for the same
  loop, extrapolated to infinite length; past: one finite length (the 2-D limit not reached), and
  the drawn width for the effective one;
- R at 1 THz against the skin-effect limit R_s / P_eff, P_eff from the perfect-conductor surface
  currents of a boundary-element solve coded here; past: met1 2 um, where delta / t = 0.3;
- mesh refinement to 0.1 % up to 100 GHz (converged()); past: the mesh two refinements coarser;
- minimum-width met1 below R + 10 % up to 100 GHz; past: met1 2 um;
- the mirror folding and the modal form against a full dense solve of every filament; the exact
  rectangle kernel and its far series; the mesh's grading; frequency_of_rise;
- the five geometries' table, printed (pytest -s), with the time of each.
"""
import dataclasses
import time
from pathlib import Path

import numpy as np
import pytest

from partivolt.decks import render
from partivolt.errors import PartivoltError
from partivolt.fd import ladder
from partivolt.sim.ngspice import run
from partivolt.unmet import check_figure, check_past_limit
from partivolt.acceptance import (FD_HF_MESH_REL, FD_L_LF_REL, FD_MESH_REL, FD_NO_EFFECT_RISE, FD_R_HF_REL,
                                  FD_RDC_REL)
from partivolt.wire import rcheck
from partivolt.wire.inductance import partial_matrix
from partivolt.wire.resistance import device_for, parameters_file

# the bounds, each with its measured reason in partivolt.acceptance
RDC_REL, L_LF_REL, R_HF_REL = FD_RDC_REL, FD_L_LF_REL, FD_R_HF_REL
MESH_TOL = FD_MESH_REL        # converged(): the specification's 0.1 %
RISE = FD_NO_EFFECT_RISE      # met1 minimum width: R below + 10 % up to the band
HF_MESH_TOL = FD_HF_MESH_REL  # the 1 THz mesh: converged to a tenth of R_HF_REL
DC_HZ, LF_HZ, HF_HZ = 0.0, 1e3, 1e12
BAR_SPANS = 30                # bar lengths 30 and 90 spans of the bus: the bar formula holds 12+ digits there
HF_GEOMETRIES = ("met5_10um", "met5_2um", "met4_2um")


@pytest.fixture(scope="module")
def geoms(kit):
    return ladder.geometries(kit)


def relative_error(model, reference):
    """Largest |model - reference| entry over sqrt(ref_ii ref_jj) (a scalar: |model / ref - 1|)."""
    m, r = np.atleast_2d(model), np.atleast_2d(reference)
    d = np.abs(np.diag(r))
    return float(np.max(np.abs(m - r) / np.sqrt(np.outer(d, d))))


def within(error, bound):
    """The comparator every check here goes through."""
    return error <= bound


def _matrix(table, k):
    return np.atleast_2d(table.r[k]), np.atleast_2d(table.l[k])


# --- R at DC ---------------------------------------------------------------------------------

def dc_formula(geom):
    """Loop R at DC (ohm/m): a signal's own rsh / (W - 2 dw) plus the two returns in parallel,
    which every signal shares (the mutual entries)."""
    n, r = geom.signals, geom.r_dc()
    return r * np.eye(n) + r / 2 * np.ones((n, n))


def ngspice_rdc(kit, geom, workdir, length_um=1000.0):
    """(R11, R21) ohm/m of the kit's resistor in the loop of ladder_rdc.sp."""
    workdir.mkdir(parents=True, exist_ok=True)
    section, device = rcheck.KIT_SECTION[ladder.RC_CORNER], device_for(geom.layer)
    written = kit.write_section(section, workdir / "kit_section.spice")
    deck = workdir / "ladder_rdc.sp"
    deck.write_text(render(Path(ladder.__file__).parent / "decks" / "ladder_rdc.sp", device=device,
                           width=geom.width_um, length=length_um, section=section,
                           parameters_file=parameters_file(ladder.RC_CORNER), kit_section=written.name,
                           amps=1.0, tnom=rcheck.card_tref(written, device)))
    result = run(deck)
    return result.measure("r11") / (length_um * ladder.UM), result.measure("r21") / (length_um * ladder.UM)


def test_r_dc_against_formula_and_ngspice(kit, geoms, tmp_path):
    for name, g in geoms.items():
        g2 = dataclasses.replace(g, signals=2)
        r = _matrix(ladder.impedance(g2, [LF_HZ]), 0)[0]
        err = relative_error(r, dc_formula(g2))
        check_figure(f"fd.ladder.r_dc.formula.{name}", within(err, RDC_REL), f"{err:.2g}", RDC_REL)
        r11, r21 = ngspice_rdc(kit, g, tmp_path / name)
        err = relative_error(r, np.array([[r11, r21], [r21, r11]]))
        check_figure(f"fd.ladder.r_dc.ngspice.{name}", within(err, RDC_REL), f"{err:.2g}", RDC_REL)
    g = geoms["met1_min"]
    planted = dataclasses.replace(g, rsh_ohm_sq=1.1 * g.rsh_ohm_sq)     # rho x 1.1
    err = relative_error(ladder.impedance(planted, [LF_HZ]).r[0], dc_formula(g))
    check_past_limit("fd.ladder.r_dc.rho_x1.1", not within(err, RDC_REL), f"{err:.2g}", RDC_REL)


# --- L at low frequency ------------------------------------------------------------------------

def bar_loop_l(geom, length_um):
    """Loop L (H/m) of the bus as bars `length_um` long (Hoer-Love, wire.inductance): signal i
    carries +1, each return -1/2 (two equal returns in parallel split a DC current evenly), so
    L_ij = u_i^T Lp u_j / length with u_i = e_i - (e_left + e_right) / 2."""
    n = geom.signals
    lp = partial_matrix(geom.width_eff_um, geom.thickness_um, length_um, geom.pitch_um, n + 2)
    u = np.zeros((n, n + 2))
    u[:, 0] = u[:, -1] = -0.5
    u[np.arange(n), np.arange(1, n + 1)] = 1.0
    return u @ lp @ u.T / (length_um * ladder.UM)


def bar_loop_l_2d(geom):
    """The bars' loop L at infinite length: per-length L = L_2d + c / length + O(1 / length^2)
    (the ends), so two lengths a factor 3 apart give L_2d = (3 L(3 l) - L(l)) / 2. Lengths of
    BAR_SPANS and 3 BAR_SPANS times the bus's span, where the bars' formula still holds its digits."""
    span = (geom.signals + 1) * geom.pitch_um + geom.width_um
    short, long_ = bar_loop_l(geom, BAR_SPANS * span), bar_loop_l(geom, 3 * BAR_SPANS * span)
    return (3 * long_ - short) / 2, long_


def test_l_low_frequency_against_bars(geoms):
    for signals in (1, 3):
        for name, g in geoms.items():
            g = dataclasses.replace(g, signals=signals)
            l = _matrix(ladder.impedance(g, [LF_HZ]), 0)[1]
            ref, one_length = bar_loop_l_2d(g)
            err = relative_error(l, ref)
            check_figure(f"fd.ladder.l_lf.n{signals}.{name}", within(err, L_LF_REL), f"{err:.2g}", L_LF_REL)
            past = relative_error(l, one_length)
            check_past_limit(f"fd.ladder.l_lf.one_length.n{signals}.{name}", not within(past, L_LF_REL),
                             f"{past:.2g}", L_LF_REL)
    g = geoms["met5_10um"]      # the smallest dw against W: the hardest to tell
    drawn = dataclasses.replace(g, dw_um=0.0)
    err = relative_error(ladder.impedance(drawn, [LF_HZ]).l[0], bar_loop_l_2d(g)[0])
    check_past_limit("fd.ladder.l_lf.drawn_width", not within(err, L_LF_REL), f"{err:.2g}", L_LF_REL)


# --- R at high frequency: the skin-effect limit ----------------------------------------------------
# delta -> 0: the current flows in a skin of the surface with the surface density J_s of a perfect
# conductor, so R = R_s sum over the surface of J_s^2 / I^2 = R_s / P_eff, R_s = rho / delta =
# sqrt(pi f mu0 rho). J_s: the conductors' perimeters in straight panels of uniform current, the
# vector potential the same on every panel of a conductor (the 2-D kernel averaged over both panels,
# in closed form), the returns tied; coded apart from the ladder (panels, not filaments; segment
# formulas, not rectangles).

def _g2(x, y):
    """d^2 G / dx^2 = ln sqrt(x^2 + y^2) (parallel panels y apart)."""
    r2 = x * x + y * y
    with np.errstate(divide="ignore", invalid="ignore"):
        lr = np.where(r2 > 0, 0.5 * np.log(np.where(r2 > 0, r2, 1.0)), 0.0)
        at = np.where(y != 0, x * y * np.arctan(x / np.where(y != 0, y, 1.0)), 0.0)
    return (x * x - y * y) / 2 * lr - 0.75 * x * x + at


def _h2(x, y):
    """d^2 H / dx dy = ln sqrt(x^2 + y^2) (perpendicular panels)."""
    r2 = x * x + y * y
    with np.errstate(divide="ignore", invalid="ignore"):
        lr = np.where(r2 > 0, 0.5 * np.log(np.where(r2 > 0, r2, 1.0)), 0.0)
        ax = np.where(x != 0, x * x * np.arctan(y / np.where(x != 0, x, 1.0)), 0.0)
        ay = np.where(y != 0, y * y * np.arctan(x / np.where(y != 0, y, 1.0)), 0.0)
    return x * y * (lr - 1.5) + (ax + ay) / 2


def surface_panels(geom, per_side):
    """Rows (vertical, fixed coordinate, start, end, conductor), um; cosine spacing along each side
    (the current is singular at the corners)."""
    w, t = geom.width_eff_um, geom.thickness_um
    s = (1 - np.cos(np.pi * np.arange(per_side + 1) / per_side)) / 2
    rows = []
    for k in range(geom.conductors):
        xc = (k - (geom.conductors - 1) / 2) * geom.pitch_um
        xe, ye = xc - w / 2 + w * s, -t / 2 + t * s
        for y in (-t / 2, t / 2):
            rows += [(0, y, a, b, k) for a, b in zip(xe[:-1], xe[1:])]
        for x in (xc - w / 2, xc + w / 2):
            rows += [(1, x, a, b, k) for a, b in zip(ye[:-1], ye[1:])]
    return np.array(rows)


def panel_mean_log(p):
    """<ln d> between every two panels (um)."""
    v, c, a, b = (p[:, i] for i in range(4))
    a1, b1, a2, b2 = a[:, None], b[:, None], a[None, :], b[None, :]
    d = c[:, None] - c[None, :]
    par = _g2(b1 - a2, d) - _g2(a1 - a2, d) - _g2(b1 - b2, d) + _g2(a1 - b2, d)

    def perp(ch, ah, bh, cv, av, bv):     # horizontal at y = ch over [ah, bh], vertical at x = cv over [av, bv]
        x1, x2, y1, y2 = ah - cv, bh - cv, ch - bv, ch - av
        return _h2(x2, y2) - _h2(x1, y2) - _h2(x2, y1) + _h2(x1, y1)

    hv = perp(c[:, None], a1, b1, c[None, :], a2, b2)
    vh = perp(c[None, :], a2, b2, c[:, None], a1, b1)
    out = np.where(v[:, None] == v[None, :], par, np.where(v[:, None] == 0, hv, vh))
    return out / ((b1 - a1) * (b2 - a2))


def skin_limit_r(geom, per_side):
    """R_hf / sqrt(f), ohm/m/sqrt(Hz), loop matrix (n x n), on `per_side` panels a side."""
    p = surface_panels(geom, per_side)
    lp = -ladder.MU0 / (2 * np.pi) * panel_mean_log(p)
    n = geom.signals
    b = np.zeros((len(p), geom.conductors))
    b[np.arange(len(p)), p[:, 4].astype(int)] = 1.0
    tie = np.zeros((n + 2, n + 1))
    tie[1:n + 1, :n] = np.eye(n)
    tie[0, n] = tie[n + 1, n] = 1.0
    d = np.hstack([np.eye(n), -np.ones((n, 1))])
    g = np.linalg.solve(lp, b @ tie)
    current = g @ np.linalg.solve(tie.T @ b.T @ g, d.T)        # panel currents a unit loop current
    ds = (p[:, 3] - p[:, 2]) * ladder.UM
    return np.sqrt(np.pi * ladder.MU0 * geom.rho) * (current.T @ (current / ds[:, None]))


def skin_limit_r_extrapolated(geom, per_side=80):
    """skin_limit_r on per_side / 2 and per_side panels, extrapolated: the corner singularity
    J_s ~ r^(-1/3) on panels whose smallest is ~ 1 / N^2 leaves an error ~ N^(-2/3) (measured: the
    differences of successive doublings fall by 0.63 to 0.66 = 2^(-2/3))."""
    q = 2 ** (-2 / 3)
    coarse, fine = skin_limit_r(geom, per_side // 2), skin_limit_r(geom, per_side)
    return fine + (fine - coarse) * q / (1 - q)


def hf_error(geom):
    tab = ladder.converged(geom, [HF_HZ], band_hz=HF_HZ, tol=HF_MESH_TOL)
    return relative_error(tab.r[0], skin_limit_r_extrapolated(geom) * np.sqrt(HF_HZ))


def test_r_high_frequency_against_skin_limit(geoms):
    for name in HF_GEOMETRIES:
        g = geoms[name]
        assert g.skin_depth_um(HF_HZ) < 0.15 * g.thickness_um     # the limit's premise, delta << t (0.08 to 0.12)
        err = hf_error(g)
        check_figure(f"fd.ladder.r_hf.{name}", within(err, R_HF_REL), f"{err:.3g}", R_HF_REL)
    g = geoms["met1_2um"]
    err = hf_error(g)
    check_past_limit("fd.ladder.r_hf.met1_2um", not within(err, R_HF_REL),
                     f"{err:.3g} at delta / t = {g.skin_depth_um(HF_HZ) / g.thickness_um:.2f}", R_HF_REL)


# --- mesh refinement ---------------------------------------------------------------------------------

def test_mesh_refinement_converges(geoms):
    g = geoms["met5_2um"]
    freqs = ladder.table_freqs(points_a_decade=3, top_hz=ladder.BAND_HZ)
    band = np.ones(len(freqs), bool)
    tab = ladder.converged(g, freqs, tol=MESH_TOL)
    check_figure("fd.ladder.mesh.converged", within(tab.move, MESH_TOL), f"{tab.move:.2g}", MESH_TOL)
    finer = ladder.impedance(g, freqs, tab.mesh.refined())
    move = ladder.relative_move(tab, finer, band)
    check_figure("fd.ladder.mesh.one_more", within(move, MESH_TOL), f"{move:.2g}", MESH_TOL)
    coarse_mesh = tab.history[-3][0]       # two refinements back: about half the cells a direction
    coarse = ladder.impedance(g, freqs, coarse_mesh)
    move = ladder.relative_move(coarse, tab, band)
    check_past_limit("fd.ladder.mesh.two_back", not within(move, MESH_TOL), f"{move:.2g}", MESH_TOL)
    with pytest.raises(PartivoltError, match="met5_2um"):
        ladder.converged(g, freqs, tol=MESH_TOL, max_refinements=1)


def test_mesh_is_graded_and_fills_each_conductor(geoms):
    g = dataclasses.replace(geoms["met5_10um"], signals=3)
    mesh = ladder.Mesh(0.05, 1.3, 3)
    q = ladder.quarter(g, mesh)
    for k in np.unique(q.owner):
        images = 4 if k == g.conductors - 1 - k else 2     # the middle conductor's quarter is a quarter of it
        area = images * np.sum((q.a * q.b)[q.owner == k])
        assert np.isclose(area, g.width_eff_um * g.thickness_um, rtol=1e-12)
    h = ladder.graded(g.thickness_um / 2, mesh.first_um, mesh.growth, mesh.min_cells)
    assert h[0] <= mesh.first_um and np.allclose(h[1:] / h[:-1], mesh.growth)
    assert np.isclose(h.sum(), g.thickness_um / 2) and len(h) >= mesh.min_cells


def full_solve(geom, mesh, freqs_hz):
    """Loop Z (F, n, n) with every filament of the cross-section and a dense complex solve a
    frequency: no mirror folding, no eigendecomposition (the check of both)."""
    q = ladder.quarter(geom, mesh)
    x = np.concatenate([q.x, q.x, -q.x, -q.x])
    y = np.concatenate([q.y, -q.y, q.y, -q.y])
    a, b = np.tile(q.a, 4), np.tile(q.b, 4)
    owner = np.concatenate([q.owner, q.owner, q.mirror, q.mirror])   # the middle one's mirror is itself
    lmat = -ladder.MU0 / (2 * np.pi) * ladder.mean_log(x[:, None] - x[None, :], y[:, None] - y[None, :],
                                                      a[:, None], b[:, None], a[None, :], b[None, :])
    r = geom.rho / (a * b * ladder.UM ** 2)
    inc = np.zeros((len(x), geom.conductors))
    inc[np.arange(len(x)), owner] = 1.0
    t, d = ladder._loop_maps(geom.signals)
    out = []
    for f in freqs_hz:
        y_c = inc.T @ np.linalg.solve(np.diag(r) + 2j * np.pi * f * lmat, inc)
        out.append(d @ np.linalg.inv(t.T @ y_c @ t) @ d.T)
    return np.array(out)


@pytest.mark.parametrize("signals", [1, 2, 3])
def test_mirror_folding_and_modes_match_a_full_solve(geoms, signals):
    g = dataclasses.replace(geoms["met4_2um"], signals=signals)
    mesh, freqs = ladder.Mesh(0.08, 1.4, 3), [1e6, 1e10, 1e11, 1e12]
    tab = ladder.impedance(g, freqs, mesh)
    z = full_solve(g, mesh, freqs)
    r, l = (np.reshape(v, z.shape) for v in (tab.r, tab.l))
    for k, f in enumerate(freqs):
        assert relative_error(r[k], z[k].real) < 1e-9 and relative_error(l[k], z[k].imag / (2 * np.pi * f)) < 1e-9
        assert np.allclose(r[k], r[k].T, rtol=1e-12) and np.allclose(l[k], l[k].T, rtol=1e-12)
    frame = tab.to_frame()
    assert len(frame) == len(freqs) * signals ** 2
    assert list(frame.columns) == (["f_hz", "r_ohm_per_m", "l_h_per_m"] if signals == 1
                                   else ["f_hz", "i", "j", "r_ohm_per_m", "l_h_per_m"])
    last = frame.iloc[-1]
    assert last.r_ohm_per_m == r[-1, -1, -1] and last.l_h_per_m == l[-1, -1, -1]


# --- the 2-D kernel ------------------------------------------------------------------------------------

def test_mean_log_distance_exact_and_series():
    """The exact rectangle form against the project's Gauss-Legendre GMD of two bars
    (wire.inductance.gmd_bars) and its Grover self GMD of a square; the series against the exact
    form at the switch (FAR) and, past it, at a third of that distance."""
    from partivolt.wire.inductance import GROVER_SELF_GMD, gmd_bars
    for w, t, pitch in ((0.101, 0.35, 0.28), (1.91, 1.2, 3.6)):
        assert abs(ladder.mean_log(pitch, 0.0, w, t, w, t) - np.log(gmd_bars(w, t, pitch, order=48))) < 1e-9
    # a square with itself against the wire model's Grover constant (4 digits): GMD = 0.2235 (w + t)
    assert abs(np.exp(ladder.mean_log(0.0, 0.0, 1.0, 1.0, 1.0, 1.0)) / 2 / GROVER_SELF_GMD - 1) < 2e-4
    rng = np.random.default_rng(11)
    a1, b1, a2, b2 = rng.uniform(0.01, 1.0, (4, 500))
    ang = rng.uniform(0, 2 * np.pi, 500)
    size = np.maximum(np.maximum(a1, b1), np.maximum(a2, b2))
    for dist, ok in ((ladder.FAR, True), (ladder.FAR / 3, False)):
        dx, dy = dist * size * np.cos(ang), dist * size * np.sin(ang)
        far, exact = ladder.mean_log_far(dx, dy, a1, b1, a2, b2), ladder.mean_log_exact(dx, dy, a1, b1, a2, b2)
        err = np.max(np.abs(far - exact))
        assert (err < 2e-6) == ok, f"series at {dist:g} sizes: {err:.2g}"


# --- frequency of the R rise; met1 minimum width --------------------------------------------------------

def test_frequency_of_rise_interpolates_on_log_f(geoms):
    f = np.array([0.0, 1e8, 1e9, 1e10])
    r = np.array([1.0, 1.0, 1.05, 1.15])
    tab = ladder.Table(geometry=geoms["met1_min"], f=f, r=r, l=np.ones(4), mesh=ladder.Mesh(0.1, 1.5), filaments=0)
    assert np.isclose(ladder.frequency_of_rise(tab), 10 ** 9.5)
    assert ladder.frequency_of_rise(tab, fraction=0.2) is None


def rise_below(table, f_hz, fraction):
    """The met1 comparator: R at f_hz below (1 + fraction) R at the table's lowest frequency."""
    r, _ = table.at(f_hz)
    return float(r / table.r[np.argmin(table.f)] - 1), bool(r < (1 + fraction) * table.r[np.argmin(table.f)])


def test_met1_minimum_width_below_ten_percent_to_100ghz(geoms):
    freqs = ladder.table_freqs(points_a_decade=5)
    tab = ladder.converged(geoms["met1_min"], freqs)
    rise, ok = rise_below(tab, ladder.BAND_HZ, RISE)
    f10 = ladder.frequency_of_rise(tab, RISE)
    check_figure("fd.ladder.met1_min.rise_100ghz", ok, f"+{100 * rise:.3g} % (R + 10 % at "
                 f"{'none to 1 THz' if f10 is None else f'{f10 / 1e9:.0f} GHz'})", f"+{100 * RISE:g} %")
    assert f10 is None or f10 > ladder.BAND_HZ
    rise, ok = rise_below(ladder.converged(geoms["met1_2um"], freqs), ladder.BAND_HZ, RISE)
    check_past_limit("fd.ladder.met1_2um.rise_100ghz", not ok, f"+{100 * rise:.3g} %", f"+{100 * RISE:g} %")


# --- the five geometries -----------------------------------------------------------------------------

def test_five_geometries_table(kit):
    start = time.perf_counter()
    table = ladder.summary(kit)
    with np.printoptions(precision=5):
        print("\n" + table.to_string(index=False))
    print(f"five geometries: {time.perf_counter() - start:.1f} s")
    assert list(table.geometry) == list(ladder.GEOMETRIES)
    assert (table.move < MESH_TOL).all()
    for name, g in ladder.geometries(kit).items():
        row = table[table.geometry == name].iloc[0]
        assert np.isclose(row.r_dc, 1.5 * g.r_dc(), rtol=1e-9)        # signal + the returns in parallel
        rs = [row.r_dc, row["r_1GHz"], row["r_10GHz"], row["r_100GHz"]]
        ls = [row.l_nh_dc, row["l_nh_1GHz"], row["l_nh_10GHz"], row["l_nh_100GHz"]]
        # a driving-point impedance of an RL network: R rises and L falls with frequency
        assert np.all(np.diff(rs) >= 0) and np.all(np.diff(ls) <= 0), name
