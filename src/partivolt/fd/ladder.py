"""The project-built skin-effect ladder: the per-unit-length series impedance
Z(f) = R(f) + j 2 pi f L(f) of sky130 wires with their return, DC to 1 THz, from a 2-D filament
(partial-inductance) model of the cross-section (derivation: docs/fd-ladder.md; the frame is
Sec. II of the WR-TP paper, where Z(f) is the table that vector fitting approximates).

Geometry: n = 1 to 3 signal conductors of drawn width W on one metal layer, at the layer's minimum
spacing s from each other, and one return conductor of the same width each side at s; the two
returns are tied (one voltage drop) and carry minus the sum of the signal currents. Drawn centres
at pitch W + s; each conductor is the kit's effective cross-section (W - 2 dw) x t, centred on its
drawn one, of resistivity rho = rsh t, so that a conductor's R_dc = rsh / (W - 2 dw). The kit is read
at run time (`geometry`): t from the tech LEF, rsh and dw from res_generic_m<n> (section tt, RC
corner nom, so at the card's tref), s and the minimum W from the Magic rules.

Equations, filaments k, l (rectangles of area A_k), conductors c, returns tied, signals i, j:

    R_k = rho / A_k,   L_kl = -(mu0 / 2 pi) <ln d>_kl        (<ln d>: mean over the two rectangles)
    (R + j w L) I = B V,   B^T I = I_c                        (a conductor's filaments share its drop)
    Y_c(w) = B^T (R + j w L)^-1 B,   Y' = T^T Y_c T            (T ties the two returns into one)
    Z(w) = D Y'(w)^-1 D^T,   D = [1_n | -1_n]                  (loop impedance, the return as reference)

<ln d> is exact (a corner sum of a fourth antiderivative of ln r) for near pairs and a four-term
multipole series for far ones; the additive constant of the 2-D kernel cancels in D (...) D^T
because the filament currents sum to zero. One symmetric eigendecomposition a mesh,
R^-1/2 L R^-1/2 = U diag(tau) U^T, gives Y_c(w) = sum_m c_m c_m^T / (1 + j w tau_m) at any number
of frequencies. (With the kernel's constant at 0, d in um, L has one negative direction near the
common mode, so one tau is negative; the loop impedance is the same for any constant, but the
modes are not themselves a passive ladder.) The cross-section's two mirror planes cut the work to
a quarter: only currents even in y are excited (x-even and x-odd blocks are solved apart). The
mesh grades geometrically from every face inwards (`Mesh(first_um, growth, min_cells)`);
`converged` refines it until R and L move less than 0.1 % at every frequency up to the fit band
(100 GHz) and raises PartivoltError naming the geometry if the count of refinements runs out.

Units: lengths in um inside, tables in SI per metre (ohm/m, H/m), frequencies in Hz.
"""
import time
from dataclasses import dataclass, field, replace

import numpy as np
import pandas as pd
from scipy.linalg import eigh

from ..errors import PartivoltError

MU0 = 4e-7 * np.pi          # H/m (exact before the 2019 SI, within 1e-9 since)
UM = 1e-6                   # m per um
BAND_HZ = 100e9             # the fit band: the mesh converges up to here
TOP_HZ = 1e12               # the top of the model's tables
SECTION, RC_CORNER = "tt", "nom"
# the five geometries: name -> (layer, drawn width um; None is the layer's minimum width)
GEOMETRIES = {
    "met1_min": ("met1", None),
    "met1_2um": ("met1", 2.0),
    "met4_2um": ("met4", 2.0),
    "met5_2um": ("met5", 2.0),
    "met5_10um": ("met5", 10.0),
}
# Mesh: the first cell at every face is START_FIRST skin depths at the table's top frequency
# (never above the band's), cells grow by START_GROWTH inwards, at least START_CELLS from a face to
# the middle; each refinement shrinks the first cell and (growth - 1) by REFINE and raises the
# least count by 1 / REFINE: about sqrt(2) times the cells a direction, in every direction (a thin
# conductor's few cells too, so that no refinement leaves the mesh as it was).
START_FIRST = 0.5
START_GROWTH = 1.6
START_CELLS = 2
REFINE = 2 ** -0.5
# <ln d> by the multipole series when the centres are further apart than FAR times the larger
# rectangle's larger side: there it is within 1.2e-6 of the exact form (measured over random
# rectangles of 0.01 to 1 um, tests/test_fd_ladder.py), where the exact form would lose up to
# (FAR + 1)^4 in rounding; entries are O(1), so the loop L moves by ~1e-6 at most
FAR = 4.0


# --- geometry ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Geometry:
    """A bus cross-section: `signals` wires between two tied returns, all W wide, at spacing s."""
    name: str
    layer: str
    width_um: float          # drawn
    thickness_um: float
    rsh_ohm_sq: float
    dw_um: float             # narrowing each side (the kit's dw)
    spacing_um: float        # drawn edge to edge
    signals: int = 1

    def __post_init__(self):
        if self.signals not in (1, 2, 3):
            raise PartivoltError(f"{self.name}: {self.signals} signals, the ladder takes 1 to 3")
        if self.width_eff_um <= 0 or self.thickness_um <= 0 or self.spacing_um <= 0:
            raise PartivoltError(f"{self.name}: width {self.width_um} um (less 2 x {self.dw_um} um), "
                                 f"thickness {self.thickness_um} um, spacing {self.spacing_um} um")

    @property
    def width_eff_um(self):
        return self.width_um - 2 * self.dw_um

    @property
    def pitch_um(self):
        return self.width_um + self.spacing_um

    @property
    def rho(self):
        """ohm m."""
        return self.rsh_ohm_sq * self.thickness_um * UM

    @property
    def conductors(self):
        """Conductors left to right: return, the signals, return."""
        return self.signals + 2

    def r_dc(self):
        """ohm/m of one conductor at DC."""
        return self.rsh_ohm_sq / (self.width_eff_um * UM)

    def skin_depth_um(self, f_hz):
        return np.sqrt(self.rho / (np.pi * f_hz * MU0)) / UM


def geometry(kit, layer, width_um=None, signals=1, name=None):
    """The Geometry of `signals` wires of `layer`, `width_um` drawn (None: the layer's minimum),
    read from the kit: thickness (tech LEF, RC corner nom), rsh and dw (res_generic_m<n>, section tt,
    RC corner nom) and the minimum width and spacing (Magic rules)."""
    from ..layout.rules import metal_rules
    from ..wire.geometry import thickness
    from ..wire.resistance import kit_resistor
    min_width, spacing = metal_rules(kit, layer)
    width = min_width if width_um is None else float(width_um)
    if width < min_width:
        raise PartivoltError(f"{layer}: width {width} um is below the minimum {min_width} um")
    res = kit_resistor(kit, SECTION, layer, RC_CORNER)
    return Geometry(name=name or f"{layer}_{width:g}um", layer=layer, width_um=width,
                    thickness_um=thickness(kit, RC_CORNER, layer), rsh_ohm_sq=res.rsh, dw_um=res.dw,
                    spacing_um=spacing, signals=signals)


def geometries(kit, signals=1):
    """{name: Geometry} of GEOMETRIES."""
    return {name: geometry(kit, layer, width, signals, name) for name, (layer, width) in GEOMETRIES.items()}


# --- mesh ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Mesh:
    """Cells graded from every face of a conductor inwards: the first `first_um` thick, each next
    `growth` times the last, at least `min_cells` from a face to the middle, scaled to fill the
    half-width (half-thickness) exactly."""
    first_um: float
    growth: float
    min_cells: int = START_CELLS

    def refined(self):
        return Mesh(self.first_um * REFINE, 1 + (self.growth - 1) * REFINE,
                    int(np.ceil(self.min_cells / REFINE)))

    def __str__(self):
        return f"first {self.first_um:.4g} um, growth {self.growth:.4g}, >= {self.min_cells} cells a half"


def start_mesh(geom, f_hz):
    """The coarsest mesh `converged` tries: the first cell START_FIRST skin depths at f_hz."""
    return Mesh(START_FIRST * geom.skin_depth_um(f_hz), START_GROWTH, START_CELLS)


def graded(half, first, growth, min_cells=1):
    """Cell sizes (um) from a face to the middle of a half-extent `half`, the face's first."""
    m = int(np.ceil(np.log1p(half * (growth - 1) / first) / np.log(growth))) if first < half else 1
    h = growth ** np.arange(max(m, min_cells))
    return h * (half / h.sum())


@dataclass(frozen=True)
class Quarter:
    """The filaments with x > 0 and y > 0 (centre of the bus and mid-thickness at 0), each standing
    for itself and its three mirror images. Arrays a filament: centre x, y, size a (x) and b (y),
    um; its conductor and that conductor's mirror (0 .. conductors - 1, left to right)."""
    x: np.ndarray
    y: np.ndarray
    a: np.ndarray
    b: np.ndarray
    owner: np.ndarray
    mirror: np.ndarray

    @property
    def count(self):
        """Filaments in the whole cross-section."""
        return 4 * len(self.x)


def quarter(geom, mesh):
    hx = graded(geom.width_eff_um / 2, mesh.first_um, mesh.growth, mesh.min_cells)
    hy = graded(geom.thickness_um / 2, mesh.first_um, mesh.growth, mesh.min_cells)
    half_x = np.cumsum(hx[::-1]) - hx[::-1] / 2           # cell centres from a conductor's middle out
    half_y = np.cumsum(hy[::-1]) - hy[::-1] / 2
    k_total = geom.conductors
    parts = []
    for k in range(k_total):
        centre = (k - (k_total - 1) / 2) * geom.pitch_um
        if centre < 0:
            continue                                          # an image of a conductor on the right
        if centre == 0:                                       # the middle conductor: its right half
            cx, ax = half_x, hx[::-1]
        else:
            cx = centre + np.concatenate([-half_x[::-1], half_x])
            ax = np.concatenate([hx, hx[::-1]])
        gx, gy = np.meshgrid(cx, half_y, indexing="ij")
        ga, gb = np.meshgrid(ax, hy[::-1], indexing="ij")
        parts.append((gx.ravel(), gy.ravel(), ga.ravel(), gb.ravel(), np.full(gx.size, k)))
    x, y, a, b, owner = (np.concatenate(p) for p in zip(*parts))
    return Quarter(x=x, y=y, a=a, b=b, owner=owner, mirror=k_total - 1 - owner)


# --- the 2-D kernel -------------------------------------------------------------------------

def _f4(x, y):
    """A fourth antiderivative of ln r (d^2/dx^2 d^2/dy^2 F = ln sqrt(x^2 + y^2)), even in x and y."""
    x2, y2 = x * x, y * y
    r2 = x2 + y2
    with np.errstate(divide="ignore", invalid="ignore"):
        log_r2 = np.where(r2 > 0, np.log(np.where(r2 > 0, r2, 1.0)), 0.0)
        # x^3 y atan(y/x) and x y^3 atan(x/y): the pairing that stays smooth across both axes
        at_x = np.where(x != 0, x2 * x * y * np.arctan(y / np.where(x != 0, x, 1.0)), 0.0)
        at_y = np.where(y != 0, x * y2 * y * np.arctan(x / np.where(y != 0, y, 1.0)), 0.0)
    return -(x2 * x2 - 6 * x2 * y2 + y2 * y2) * log_r2 / 48 + (at_x + at_y) / 6 - 25 * x2 * y2 / 48


def mean_log_exact(dx, dy, a1, b1, a2, b2):
    """<ln d> (d in um) between rectangles a1 x b1 and a2 x b2 whose centres are (dx, dy) apart:
    the four-fold integral of ln r is a signed sum of _f4 over the 16 corner offsets."""
    total = 0.0
    for sx, ox in ((1, (a1 + a2) / 2), (1, -(a1 + a2) / 2), (-1, (a1 - a2) / 2), (-1, -(a1 - a2) / 2)):
        for sy, oy in ((1, (b1 + b2) / 2), (1, -(b1 + b2) / 2), (-1, (b1 - b2) / 2), (-1, -(b1 - b2) / 2)):
            total = total + sx * sy * _f4(dx + ox, dy + oy)
    return total / (a1 * b1 * a2 * b2)


def mean_log_far(dx, dy, a1, b1, a2, b2):
    """<ln d> by the series Re[ln z - E[w^2] / (2 z^2) - E[w^4] / (4 z^4)], z = dx + j dy, w the
    offset of two uniform points about their centres (odd moments vanish by symmetry)."""
    z = dx + 1j * dy
    ex2, ey2 = (a1 * a1 + a2 * a2) / 12, (b1 * b1 + b2 * b2) / 12
    ex4 = (a1 ** 4 + a2 ** 4) / 80 + a1 * a1 * a2 * a2 / 24
    ey4 = (b1 ** 4 + b2 ** 4) / 80 + b1 * b1 * b2 * b2 / 24
    m2, m4 = ex2 - ey2, ex4 - 6 * ex2 * ey2 + ey4
    z2 = z * z
    return (np.log(z) - m2 / (2 * z2) - m4 / (4 * z2 * z2)).real


def mean_log(dx, dy, a1, b1, a2, b2):
    """<ln d>, um: the exact form for near pairs, the series for far ones (FAR)."""
    dx, dy, a1, b1, a2, b2 = np.broadcast_arrays(*(np.asarray(v, float) for v in (dx, dy, a1, b1, a2, b2)))
    size = np.maximum(np.maximum(a1, b1), np.maximum(a2, b2))
    near = np.hypot(dx, dy) < FAR * size
    out = np.empty(dx.shape)
    far = ~near
    out[far] = mean_log_far(dx[far], dy[far], a1[far], b1[far], a2[far], b2[far])
    out[near] = mean_log_exact(dx[near], dy[near], a1[near], b1[near], a2[near], b2[near])
    return out


def _inductance_blocks(q):
    """(L_even, L_odd), H/m, between quarter filaments: each column sums the four images of its
    filament, the x-mirrored ones with sign +1 (x-even currents) or -1 (x-odd)."""
    even = np.zeros((len(q.x), len(q.x)))
    odd = np.zeros_like(even)
    for sx in (1, -1):
        for sy in (1, -1):
            m = mean_log(q.x[:, None] - sx * q.x[None, :], q.y[:, None] - sy * q.y[None, :],
                         q.a[:, None], q.b[:, None], q.a[None, :], q.b[None, :])
            even += m
            odd += sx * m
    k = -MU0 / (2 * np.pi)
    return k * even, k * odd


# --- the solve ------------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class Modes:
    """Y_c(w) = C^T diag(1 / (1 + j w tau)) C, conductors x conductors (S/m)."""
    tau: np.ndarray          # (M,) s
    c: np.ndarray            # (M, conductors) sqrt(S/m)
    filaments: int


def modes(geom, mesh):
    q = quarter(geom, mesh)
    r = geom.rho / (q.a * q.b * UM * UM)                  # ohm/m a filament
    s = 1 / np.sqrt(r)
    rows = np.arange(len(q.x))
    b_even = np.zeros((len(q.x), geom.conductors))
    b_odd = np.zeros_like(b_even)
    # a quarter filament's normalised mode vector has 1/2 on each image; two images lie in its
    # conductor and two in the mirror conductor (all four in the middle conductor)
    np.add.at(b_even, (rows, q.owner), 1.0)
    np.add.at(b_even, (rows, q.mirror), 1.0)
    np.add.at(b_odd, (rows, q.owner), 1.0)
    np.add.at(b_odd, (rows, q.mirror), -1.0)
    taus, cs = [], []
    for lmat, bmat in zip(_inductance_blocks(q), (b_even, b_odd)):
        tau, u = eigh(s[:, None] * lmat * s[None, :])
        taus.append(tau)
        cs.append(u.T @ (s[:, None] * bmat))
    return Modes(tau=np.concatenate(taus), c=np.vstack(cs), filaments=q.count)


def _loop_maps(n):
    """T (conductors x n+1: the signals, then the tied returns) and D (n x n+1)."""
    t = np.zeros((n + 2, n + 1))
    t[1:n + 1, :n] = np.eye(n)
    t[0, n] = t[n + 1, n] = 1.0
    d = np.hstack([np.eye(n), -np.ones((n, 1))])
    return t, d


def loop_impedance(geom, m, freqs_hz):
    """(r, l), each (F, n, n) in ohm/m and H/m, from the modes; f = 0 gives the DC limit of L."""
    t, d = _loop_maps(geom.signals)
    ct = m.c @ t
    w = 2 * np.pi * np.asarray(freqs_hz, float)
    y = np.einsum("mi,fm,mj->fij", ct, 1 / (1 + 1j * w[:, None] * m.tau[None, :]), ct)
    z = d @ np.linalg.inv(y) @ d.T
    r = z.real
    with np.errstate(divide="ignore", invalid="ignore"):
        l = z.imag / w[:, None, None]
    if (w == 0).any():
        # Y' = G0 - j w G1 + O(w^2)  ->  Z' = G0^-1 + j w G0^-1 G1 G0^-1
        g0 = ct.T @ ct
        g1 = ct.T @ (m.tau[:, None] * ct)
        z0 = np.linalg.inv(g0)
        l[w == 0] = d @ z0 @ g1 @ z0 @ d.T
    return r, l


@dataclass(frozen=True, eq=False)
class Table:
    """R(f) and L(f) per metre: (F,) for one signal, (F, n, n) for n."""
    geometry: Geometry
    f: np.ndarray            # Hz
    r: np.ndarray            # ohm/m
    l: np.ndarray            # H/m
    mesh: Mesh
    filaments: int           # in the whole cross-section
    refinements: int = 0     # by converged: refinements of the start mesh
    move: float = float("nan")   # by converged: the last refinement's largest relative move in band
    seconds: float = float("nan")
    # by converged: (mesh, filaments, move in band, move at every frequency) of each mesh tried
    history: tuple = field(default=())

    def to_frame(self):
        """f_hz, r_ohm_per_m, l_h_per_m (one signal); with i, j (1-based) for n signals."""
        if self.r.ndim == 1:
            return pd.DataFrame({"f_hz": self.f, "r_ohm_per_m": self.r, "l_h_per_m": self.l})
        n = self.r.shape[1]
        rows = [(f, i + 1, j + 1, self.r[k, i, j], self.l[k, i, j])
                for k, f in enumerate(self.f) for i in range(n) for j in range(n)]
        return pd.DataFrame(rows, columns=["f_hz", "i", "j", "r_ohm_per_m", "l_h_per_m"])

    def at(self, f_hz):
        """(R, L) at a frequency of the table."""
        k = int(np.argmin(np.abs(self.f - f_hz)))
        if not np.isclose(self.f[k], f_hz, rtol=1e-9, atol=0):
            raise ValueError(f"{f_hz:g} Hz is not in the table")
        return self.r[k], self.l[k]


def impedance(geom, freqs_hz, mesh=None):
    """Z(f) of `geom` on `mesh` (None: the start mesh at the table's top frequency or the band's,
    the lower): a Table with r and l (F,) for one signal, (F, n, n) for n."""
    start = time.perf_counter()
    freqs = np.asarray(freqs_hz, float)
    if freqs.ndim != 1 or (freqs < 0).any():
        raise ValueError("frequencies must be a 1-D array of Hz, none negative")
    mesh = mesh or start_mesh(geom, min(freqs.max(), BAND_HZ))
    m = modes(geom, mesh)
    r, l = loop_impedance(geom, m, freqs)
    if geom.signals == 1:
        r, l = r[:, 0, 0], l[:, 0, 0]
    return Table(geometry=geom, f=freqs, r=r, l=l, mesh=mesh, filaments=m.filaments,
                 seconds=time.perf_counter() - start)


def relative_move(a, b, where):
    """Largest |b - a| over frequencies `where` (mask) of R and L, each entry relative to
    sqrt(a_ii a_jj) (the diagonal's scale, so that small mutual terms count at their share)."""
    worst = 0.0
    for x, y in ((a.r, b.r), (a.l, b.l)):
        x, y = x[where], y[where]
        if x.ndim == 1:
            scale = np.abs(x)
        else:
            dg = np.abs(np.diagonal(x, axis1=1, axis2=2))
            scale = np.sqrt(dg[:, :, None] * dg[:, None, :])
        worst = max(worst, float(np.max(np.abs(y - x) / scale)))
    return worst


def converged(geom, freqs_hz, band_hz=BAND_HZ, tol=1e-3, max_refinements=8):
    """impedance() on a mesh refined from start_mesh until R and L move by less than `tol`
    (relative_move) at every frequency up to `band_hz`; at most `max_refinements` refinements.

    Returns the finer table of the last pair; raises PartivoltError naming the geometry if the
    count runs out. Frequencies above the band are computed on the same mesh: their last move is
    in `history`, not held to `tol`.
    """
    start = time.perf_counter()
    freqs = np.asarray(freqs_hz, float)
    band = freqs <= band_hz
    if not band.any():
        raise ValueError(f"no frequency at or below the band's top {band_hz:g} Hz")
    prev = impedance(geom, freqs, start_mesh(geom, min(freqs.max(), band_hz)))
    history = [(prev.mesh, prev.filaments, float("nan"), float("nan"))]
    move = float("nan")
    for k in range(1, max_refinements + 1):
        cur = impedance(geom, freqs, prev.mesh.refined())
        move = relative_move(prev, cur, band)
        history.append((cur.mesh, cur.filaments, move, relative_move(prev, cur, np.ones(len(freqs), bool))))
        if move < tol:
            return replace(cur, refinements=k, move=move, seconds=time.perf_counter() - start,
                           history=tuple(history))
        prev = cur
    raise PartivoltError(f"{geom.name}: R and L still move {move:.3g} > {tol:g} up to {band_hz:g} Hz "
                         f"after {max_refinements} mesh refinements")


def frequency_of_rise(table, fraction=0.10, line=0):
    """The frequency (Hz) where R (signal `line`'s diagonal entry) first reaches (1 + fraction)
    times its value at the table's lowest frequency, interpolated linearly in log f between the two
    table points around it; None if it does not reach that below the top of the table."""
    r = table.r if table.r.ndim == 1 else table.r[:, line, line]
    order = np.argsort(table.f)
    f, r = table.f[order], r[order]
    target = (1 + fraction) * r[0]
    above = np.nonzero(r >= target)[0]
    if not len(above):
        return None
    k = above[0]
    if f[k - 1] <= 0:
        raise ValueError("R rises past the target between DC and the first frequency of the table")
    lf = np.interp(target, [r[k - 1], r[k]], [np.log(f[k - 1]), np.log(f[k])])
    return float(np.exp(lf))


# --- the five geometries ------------------------------------------------------------------

def table_freqs(points_a_decade=10, low_hz=1e3, top_hz=TOP_HZ):
    """0 Hz and a log grid from low_hz to top_hz (each decade's ends on it)."""
    decades = int(round(np.log10(top_hz / low_hz)))
    return np.concatenate([[0.0], low_hz * 10 ** (np.arange(decades * points_a_decade + 1) / points_a_decade)])


def summary(kit, freqs_hz=None, report_hz=(0.0, 1e9, 1e10, 1e11)):
    """pandas DataFrame, one row a geometry of GEOMETRIES: R (ohm/m) and L (nH/m) at report_hz, the
    frequency of R + 10 % (GHz), the mesh, the filaments, the refinements, the last move in band and
    at every frequency (to the table's top) and the wall time of `converged`."""
    freqs = table_freqs() if freqs_hz is None else np.asarray(freqs_hz, float)
    rows = []
    for name, geom in geometries(kit).items():
        tab = converged(geom, freqs)
        row = {"geometry": name}
        for f in report_hz:
            r, l = tab.at(f)
            tag = "dc" if f == 0 else f"{f / 1e9:g}GHz"
            row[f"r_{tag}"], row[f"l_nh_{tag}"] = float(r), float(l) * 1e9
        f10 = frequency_of_rise(tab)
        row.update(f_r10_ghz=None if f10 is None else f10 / 1e9, mesh=str(tab.mesh),
                   filaments=tab.filaments, refinements=tab.refinements, move=tab.move,
                   move_to_top=tab.history[-1][3], seconds=tab.seconds)
        rows.append(row)
    return pd.DataFrame(rows)


if __name__ == "__main__":
    from ..kit import Kit
    with pd.option_context("display.width", 250, "display.max_columns", 30, "display.precision", 5):
        print(summary(Kit("sky130A")).to_string(index=False))
