"""The 2-D field solve of the bus cross-section (partivolt.wire.fieldsolve): each check against an
independent closed form, coded here apart from the solver, with the cases just past its bound;
convergence of the sky130 met1 bus; its inner/isolated ground C against the kit's OpenRCX rules."""
import math

import numpy as np
import pytest

from partivolt.errors import NoKit
from partivolt.unmet import check_figure, check_past_limit, record
from partivolt.wire import capacitance
from partivolt.wire import fieldsolve as fs

JUST = 1e-3     # relative step just inside / just past a bound


def _bound_sides(fid, value, reference, bound, detail=""):
    """The measured value must pass; the reference moved just inside the bound on either side
    passes, moved just past it (and by 2 and 1/2) fails, all through fs.within."""
    for sign, side in ((+1, "high"), (-1, "low")):
        inside = reference * (1 + sign * bound * (1 - JUST))
        past = reference * (1 + sign * bound * (1 + JUST))
        record(f"{fid}.bound.{side}.inside", fs.within(inside, reference, bound), inside, bound,
               kind="inside")
        assert fs.within(inside, reference, bound), f"{fid}: {inside} just inside {bound} failed"
        check_past_limit(f"{fid}.bound.{side}", not fs.within(past, reference, bound), past, bound)
    for factor in (2.0, 0.5):
        check_past_limit(f"{fid}.factor_{factor:g}", not fs.within(reference * factor, reference, bound),
                         f"x {factor:g}", bound)
    err = value / reference - 1.0
    check_figure(fid, fs.within(value, reference, bound),
                 f"{value:.6g} vs {reference:.6g} ({100 * err:+.3f} %){detail}", f"{100 * bound:g} %")


def test_bounds_pinned_to_the_specification():
    assert fs.CONVERGENCE_BOUND == 0.01          # the specification: refine until moves are below 1 %
    assert fs.STRIP_BOUND == 0.005
    assert fs.THICK_LINE_BOUND == 0.07
    assert fs.COAX_BOUND == 0.02
    assert fs.LAYERED_BOUND == 1e-6
    assert fs.SYMMETRY_BOUND == 1e-9
    assert fs.RULES_RATIO_BOUND == 0.10 == capacitance.C_BOUND   # the specification: 10 % on extracted values
    for b in (fs.STRIP_BOUND, fs.THICK_LINE_BOUND, fs.COAX_BOUND, fs.LAYERED_BOUND,
              fs.RULES_RATIO_BOUND):
        assert b < 0.5                           # the specification: each check catches a factor of 2


# --- (a) a wide line close over a plane -------------------------------------------------------

def hammerstad_jensen(u):
    """C / eps of a zero-thickness strip of width u h at height h over a plane, homogeneous
    dielectric: E. Hammerstad, O. Jensen, "Accurate models for microstrip computer-aided design",
    IEEE MTT-S Int. Microwave Symp. Digest 1980, pp. 407-409 (Z01 better than 0.03 % for u <= 1000),
    with C = eps eta0 / Z01."""
    f = 6.0 + (2 * math.pi - 6.0) * math.exp(-(30.666 / u) ** 0.7528)
    return 2 * math.pi / math.log(f / u + math.sqrt(1.0 + (2.0 / u) ** 2))


def sakurai_tamaru(w, t, h):
    """C / eps of a line of width w, thickness t at height h over a plane: T. Sakurai, K. Tamaru,
    "Simple formulas for two- and three-dimensional capacitances", IEEE Trans. Electron Devices
    30(2), 1983, 183-185 (fitted within about 6 % over 0.3 < w/h, t/h < 30)."""
    return 1.15 * w / h + 2.80 * (t / h) ** 0.222


def test_wide_strip_over_plane_against_hammerstad_jensen():
    eps_r, w, h = 3.9, 10.0, 1.0
    sol = fs.maxwell_matrix(w, 0.0, 1.0, h, lines=1, dielectric=((math.inf, eps_r),), box=40 * w)
    ref = eps_r * fs.EPS0 * hammerstad_jensen(w / h)
    assert sol.c[0, 0] > eps_r * fs.EPS0 * w / h        # more than the plate alone: the fringe
    _bound_sides("wire.c.fieldsolve.strip_w10h.hammerstad_jensen", sol.c[0, 0], ref, fs.STRIP_BOUND)


def test_thick_line_over_plane_against_sakurai_tamaru():
    w = t = h = 1.0
    sol = fs.maxwell_matrix(w, t, 1.0, h, lines=1, box=40.0)
    _bound_sides("wire.c.fieldsolve.line_w1t1h1.sakurai_tamaru", sol.c[0, 0],
                 fs.EPS0 * sakurai_tamaru(w, t, h), fs.THICK_LINE_BOUND)


# --- (b) coax -----------------------------------------------------------------------------------

def test_coax_against_exact():
    a, b, n = 1.0, 3.0, 401
    x = np.linspace(-1.05 * b, 1.05 * b, n)
    gx, gz = np.meshgrid(x, x, indexing="ij")
    r = np.hypot(gx, gz)
    labels = np.where(r <= a, 1, np.where(r >= b, -1, 0))
    c = fs.solve_labels(x, x, np.ones((n - 1, n - 1)), labels)[0, 0]
    _bound_sides("wire.c.fieldsolve.coax_b3a.exact", c, 2 * math.pi * fs.EPS0 / math.log(b / a),
                 fs.COAX_BOUND)


# --- (c) symmetry and Maxwell's sign rules ------------------------------------------------------

@pytest.fixture(scope="module")
def met1(kit):
    """The 4-line minimum-pitch met1 bus and an isolated line, default mesh."""
    xs = fs.bus_cross_section(kit, "met1")
    return xs, fs.bus_ground_c(xs)


def test_symmetry_and_sign_rules(met1):
    c = met1[1].bus.c
    asym = fs.asymmetry(c)
    check_figure("wire.c.fieldsolve.met1.symmetry", asym <= fs.SYMMETRY_BOUND,
                 f"{asym:.2e} of max |C|", f"{fs.SYMMETRY_BOUND:g}")
    check_figure("wire.c.fieldsolve.met1.sign_rules", fs.obeys_maxwell_signs(c),
                 "diag > 0, off-diag < 0, row sums > 0", "all")
    # just past: C[0, 1] moved by a little more than the bound; each sign rule broken once
    bent = c.copy()
    bent[0, 1] += fs.SYMMETRY_BOUND * (1 + JUST) * np.abs(c).max()
    check_past_limit("wire.c.fieldsolve.met1.symmetry.bound", fs.asymmetry(bent) > fs.SYMMETRY_BOUND,
                     fs.asymmetry(bent), fs.SYMMETRY_BOUND)
    inside = c.copy()
    inside[0, 1] += fs.SYMMETRY_BOUND * (1 - JUST) * np.abs(c).max()
    assert fs.asymmetry(inside) <= fs.SYMMETRY_BOUND
    for name, i, j, value in (("off_diagonal_positive", 0, 3, +1e-30),
                              ("diagonal_negative", 1, 1, -c[1, 1]),
                              ("row_sum_negative", 1, 1, c[1, 1] - 1.01 * c[1].sum())):
        broken = c.copy()
        broken[i, j] = value
        broken[j, i] = value
        check_past_limit(f"wire.c.fieldsolve.met1.sign_rules.{name}", not fs.obeys_maxwell_signs(broken),
                         f"C[{i},{j}] = {value:.3g}", "Maxwell signs")


# --- (d) layered dielectric ---------------------------------------------------------------------

def _plates(widths, depths, eps):
    """Plate capacitor on a mesh: ground at z = 0, conductor over the top, flux-free sides;
    cell (i, j) of column block p and layer q has eps[p][q]."""
    x = np.unique(np.concatenate([np.linspace(a, a + w, 9) for a, w in
                                  zip(np.cumsum([0.0] + widths[:-1]), widths)]))
    z = np.unique(np.concatenate([np.linspace(a, a + d, 7) for a, d in
                                  zip(np.cumsum([0.0] + depths[:-1]), depths)]))
    xb, zb = np.cumsum(widths), np.cumsum(depths)
    xc, zc = (x[1:] + x[:-1]) / 2, (z[1:] + z[:-1]) / 2
    er = np.array(eps, float)[np.searchsorted(xb, xc)][:, np.searchsorted(zb, zc)]
    labels = np.zeros((len(x), len(z)), int)
    labels[:, 0], labels[:, -1] = -1, 1
    return fs.solve_labels(x, z, er, labels)[0, 0]


def test_layered_plates_series_and_parallel():
    w, d1, d2, e1, e2 = 2.0, 0.3, 0.7, 3.9, 7.0
    series = _plates([w], [d1, d2], [[e1, e2]])
    _bound_sides("wire.c.fieldsolve.layered.series", series, fs.EPS0 * w / (d1 / e1 + d2 / e2),
                 fs.LAYERED_BOUND)
    w1, w2, d = 0.5, 1.5, 1.0
    parallel = _plates([w1, w2], [d], [[e1], [e2]])
    _bound_sides("wire.c.fieldsolve.layered.parallel", parallel, fs.EPS0 * (e1 * w1 + e2 * w2) / d,
                 fs.LAYERED_BOUND)


def test_layers_reach_the_cells_of_maxwell_matrix():
    """A two-layer stack split at the wire's bottom (a mesh line already) with equal permittivities
    is the homogeneous case on the same mesh; a higher layer under the wire raises its ground C;
    an interface elsewhere becomes a mesh line."""
    def line(layers):
        return fs.maxwell_matrix(1.0, 0.5, 1.0, 1.0, lines=1, dielectric=layers, box=20.0)
    one = line(((math.inf, 3.9),))
    two = line(((1.0, 3.9), (math.inf, 3.9)))
    high = line(((1.0, 7.0), (math.inf, 3.9)))
    assert fs.within(two.c[0, 0], one.c[0, 0], fs.LAYERED_BOUND)
    assert high.c[0, 0] > 1.2 * one.c[0, 0]
    assert 0.6 in line(((0.6, 7.0), (math.inf, 3.9))).z


# --- the sky130 met1 bus --------------------------------------------------------------------------

def test_met1_cross_section_from_the_kit(kit, met1):
    xs = met1[0]
    assert (xs.width, xs.spacing) == (0.14, 0.14)      # drc (met1.1), (met1.2)
    assert (xs.height, xs.thickness) == (1.3761, 0.36)  # extract style ngspice: height allm1
    with pytest.raises(NoKit, match="allm9"):
        fs.magic_height(kit, "met9")


def test_met1_bus_converged(met1):
    xs, base = met1
    finer = fs.bus_ground_c(xs, fine=fs.FINE / 2, growth=1 + (fs.GROWTH - 1) / 2)
    larger = fs.bus_ground_c(xs, box=4 * fs.BOX)
    neumann = fs.bus_ground_c(xs, boundary="neumann")
    for name, other in (("mesh", finer), ("box", larger), ("neumann", neumann)):
        move = fs.relative_move(base, other)
        check_figure(f"wire.c.fieldsolve.met1.convergence.{name}", move <= fs.CONVERGENCE_BOUND,
                     f"{100 * move:.3f} % (inner ground {base.inner_ground:.5f} -> "
                     f"{other.inner_ground:.5f}, coupling {base.coupling_nearest:.5f} -> "
                     f"{other.coupling_nearest:.5f} fF/um; {base.bus.nodes} -> {other.bus.nodes} "
                     f"nodes)", f"{100 * fs.CONVERGENCE_BOUND:g} %")
    # on one mesh a grounded box holds more charge than a flux-free one: they bracket open space
    assert neumann.isolated_ground < base.isolated_ground
    assert neumann.inner_ground < base.inner_ground
    # just past the convergence bound, through relative_move
    moved = fs.BusGroundC(bus=fs.FieldSolution(base.bus.c * (1 + fs.CONVERGENCE_BOUND * (1 + JUST)),
                                               base.bus.nodes, 0.0),
                          isolated=base.isolated, eps_r=base.eps_r)
    check_past_limit("wire.c.fieldsolve.met1.convergence.bound",
                     fs.relative_move(moved, base) > fs.CONVERGENCE_BOUND,
                     fs.relative_move(moved, base), fs.CONVERGENCE_BOUND)
    assert base.bus.seconds + base.isolated.seconds < 20.0


def test_met1_ratio_independent_of_homogeneous_eps(met1):
    xs, base = met1
    vac = fs.bus_ground_c(xs, eps_r=1.0)
    assert abs(vac.inner_over_isolated / base.inner_over_isolated - 1) < 1e-9
    assert fs.within(base.inner_ground, fs.EPS_R_OXIDE * vac.inner_ground, 1e-9)


@pytest.mark.parametrize("rc", ["min", "nom", "max"])
def test_met1_inner_over_isolated_against_openrcx_rules(kit, met1, rc):
    """The rules (the kit's own field-solved tables) against this solve: inner ground C over an
    isolated line's, a ratio free of the dielectric's (unknown) permittivity."""
    xs, base = met1
    table = capacitance.rules_table(kit, rc, "met1")
    rules = capacitance.bus_caps(table, 4, xs.spacing)
    rules_ratio = rules.ground[1] / (2 * table.isolated_fringe())
    detail = (f"; solved (eps_r {base.eps_r:g}) outer {base.outer_ground:.4f} inner "
              f"{base.inner_ground:.4f} isolated {base.isolated_ground:.4f} coupling "
              f"{base.coupling_nearest:.4f} next {base.coupling_next:.4f}; rules outer "
              f"{rules.ground[0]:.4f} inner {rules.ground[1]:.4f} isolated "
              f"{2 * table.isolated_fringe():.4f} coupling {rules.coupling:.4f} fF/um")
    _bound_sides(f"wire.c.fieldsolve.met1.inner_over_isolated.openrcx_{rc}", base.inner_over_isolated,
                 rules_ratio, fs.RULES_RATIO_BOUND, detail)
