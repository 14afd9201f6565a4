"""A 2-D field solve of a bus cross-section: the per-unit-length Maxwell capacitance matrix.

N parallel rectangular conductors over a ground plane (z = 0), in a planar layered dielectric,
inside a large box. Laplace's equation div(eps grad V) = 0 is discretised by finite volumes on a
rectilinear mesh (box integration around each node): the flux between neighbouring nodes a, b is

    g_ab (V_b - V_a),   g_ab = eps_face * (face length) / (node distance)

where eps_face averages the permittivities of the (up to two) cells the face crosses, weighted by
the length of the face in each. Every dielectric interface and conductor edge lies on a mesh line,
so no face crosses an interface along its normal: a layered stack is exact in the normal direction.
The matrix L = sum_ab g_ab (e_a - e_b)(e_a - e_b)^T is symmetric. With conductor k at 1 V and every
other conductor, the plane and (if grounded) the box at 0 V, the free nodes obey L_ff V_f =
-L_fc V_c. The charge on conductor m (Gauss's law on the boundary of its nodes' control volumes)
is Q_m = sum over its nodes of (L V)_n, and C[m, k] = Q_m. N solves share one LU factorisation.

Ground C of a line = row sum of C, coupling between two lines = -C[i, j] (Maxwell sign rules:
C[i, i] > 0, C[i, j] < 0, row sums > 0). Derivation, mesh, convergence and checks:
docs/field-solve.md.
"""
import math
import re
import time
from dataclasses import dataclass, field

import numpy as np
import scipy.sparse as sp
from scipy.sparse.linalg import splu

# The bounds of the checks (relative), each a figure in tests/test_fieldsolve.py, live in
# partivolt.acceptance; their old names stay here as plain imports, read by that test. Reasons in
# docs/field-solve.md. Inner/isolated ground C vs the OpenRCX rules is held to the specification's bound on
# extracted values (measured +2.7 to +4.6 %; the unknown stack could move the ratio by -10.5 % ..
# +13.1 %, docs/field-solve.md, but no wider bound is needed).
from ..acceptance import EXTRACTED_C_REL as RULES_RATIO_BOUND  # noqa: F401
from ..acceptance import FIELD_COAX_REL as COAX_BOUND  # noqa: F401
from ..acceptance import FIELD_CONVERGENCE_REL as CONVERGENCE_BOUND  # noqa: F401
from ..acceptance import FIELD_LAYERED_REL as LAYERED_BOUND  # noqa: F401
from ..acceptance import FIELD_STRIP_REL as STRIP_BOUND  # noqa: F401
from ..acceptance import FIELD_SYMMETRY_REL as SYMMETRY_BOUND  # noqa: F401
from ..acceptance import FIELD_THICK_LINE_REL as THICK_LINE_BOUND  # noqa: F401
from ..errors import NoKit

EPS0 = 8.8541878128e-18     # F/um, vacuum permittivity
F_TO_FF = 1e15

# The kit holds no interconnect permittivity (docs/field-solve.md): a homogeneous oxide is used.
# Ratios of capacitances in one homogeneous dielectric do not depend on it.
EPS_R_OXIDE = 3.9

# Default mesh: the converged setting of docs/field-solve.md (on the 4-line met1 bus, ground C and
# coupling move 0.16 % on halving FINE and GROWTH - 1, 0.11 % on a 4 x larger box).
FINE = 0.005        # um, cell size at conductor edges and faces
GROWTH = 1.08       # cell size grows by (GROWTH - 1) x the distance from them
BOX = 40.0          # um, margin from the conductors' bounding box to the far walls


def within(value, reference, bound):
    """True when |value / reference - 1| <= bound (the comparator of every bound imported above)."""
    return abs(value / reference - 1.0) <= bound


@dataclass(frozen=True)
class FieldSolution:
    """A solved cross-section.

    Attributes
    ----------
    c : ndarray (N, N)
        Maxwell capacitance matrix, F/um.
    nodes : int
        Mesh nodes.
    seconds : float
        Wall time of mesh, assembly and solve.
    """
    c: np.ndarray
    nodes: int
    seconds: float
    x: np.ndarray = field(repr=False, default=None)
    z: np.ndarray = field(repr=False, default=None)

    @property
    def ground_ff(self):
        """(N,) fF/um from each line to ground: the row sums of C."""
        return self.c.sum(axis=1) * F_TO_FF

    @property
    def coupling_ff(self):
        """(N, N) fF/um between lines: -C off the diagonal, 0 on it."""
        cc = -self.c * F_TO_FF
        np.fill_diagonal(cc, 0.0)
        return cc


# --- the solver on a given mesh -----------------------------------------------------------

def solve_labels(x, z, eps_r, labels):
    """Maxwell matrix of conductors marked on the nodes of a rectilinear mesh.

    Parameters
    ----------
    x, z : ndarray
        Increasing mesh lines, um (nx and nz of them).
    eps_r : ndarray (nx-1, nz-1)
        Relative permittivity of each cell.
    labels : ndarray of int (nx, nz)
        0 free node, -1 ground (0 V), k = 1..N a node of conductor k. A wall whose nodes are free
        is a Neumann wall (no flux leaves the domain there).

    Returns
    -------
    ndarray (N, N)
        Maxwell capacitance matrix, F/um.
    """
    nx, nz = len(x), len(z)
    dx, dz = np.diff(x), np.diff(z)
    eps = EPS0 * np.asarray(eps_r, float)
    idx = np.arange(nx * nz).reshape(nx, nz)
    # horizontal edges (i, j)-(i+1, j): face spans half of the cells below and above
    pad = np.zeros((nx - 1, 1))
    below = np.hstack([pad, eps * dz / 2])          # cell (i, j-1) half height, 0 at z[0]
    above = np.hstack([eps * dz / 2, pad])          # cell (i, j) half height, 0 at z[-1]
    gh = (below + above) / dx[:, None]
    padx = np.zeros((1, nz - 1))
    left = np.vstack([padx, eps * dx[:, None] / 2])
    right = np.vstack([eps * dx[:, None] / 2, padx])
    gv = (left + right) / dz[None, :]
    a = np.concatenate([idx[:-1, :].ravel(), idx[:, :-1].ravel()])
    b = np.concatenate([idx[1:, :].ravel(), idx[:, 1:].ravel()])
    g = np.concatenate([gh.ravel(), gv.ravel()])
    n = nx * nz
    lap = sp.coo_matrix((np.concatenate([-g, -g, g, g]),
                         (np.concatenate([a, b, a, b]), np.concatenate([b, a, a, b]))),
                        shape=(n, n)).tocsr()

    lab = np.asarray(labels).ravel()
    lines = int(lab.max())
    if lines < 1:
        raise ValueError("no conductor on the mesh")
    free = np.flatnonzero(lab == 0)
    fixed = np.flatnonzero(lab != 0)
    # P: fixed nodes x conductors, 1 where the node belongs to the conductor (ground rows 0)
    fl = lab[fixed]
    p = sp.csr_matrix((np.ones(np.count_nonzero(fl > 0)), (np.flatnonzero(fl > 0), fl[fl > 0] - 1)),
                      shape=(len(fixed), lines))
    l_ff = lap[free][:, free].tocsc()
    l_fc = lap[free][:, fixed]
    l_cf = lap[fixed][:, free]
    l_cc = lap[fixed][:, fixed]
    v_f = splu(l_ff).solve(-(l_fc @ p).toarray())
    q = l_cf @ v_f + (l_cc @ p).toarray()           # (fixed, N): (L V) at fixed nodes
    return np.asarray(p.T @ q)


def asymmetry(c):
    """Largest of |C - C^T| and |C - C mirrored (line i <-> line N+1-i)|, over max |C|."""
    c = np.asarray(c, float)
    return float(max(np.abs(c - c.T).max(), np.abs(c - c[::-1, ::-1]).max()) / np.abs(c).max())


def obeys_maxwell_signs(c):
    """Diagonal positive, off-diagonal negative, row sums (ground C) positive."""
    c = np.asarray(c, float)
    off = c[~np.eye(len(c), dtype=bool)]
    return bool(np.all(np.diag(c) > 0) and np.all(off < 0) and np.all(c.sum(axis=1) > 0))


# --- the mesh ------------------------------------------------------------------------------

def graded_lines(breaks, fine_at, fine, growth):
    """Mesh lines through every break point, cell size fine + (growth-1) d at distance d from
    the nearest point of `fine_at` (um).

    Each interval between breaks gets ceil(integral of dx / h(x)) cells, placed at equal steps of
    that integral (sampled on Chebyshev points, dense at the interval's ends where h is smallest).
    """
    breaks = np.unique(np.asarray(breaks, float))
    fine_at = np.asarray(fine_at, float)
    out = [breaks[:1]]
    u = 0.5 * (1 - np.cos(np.linspace(0, math.pi, 4001)))
    for a, b in zip(breaks[:-1], breaks[1:]):
        s = a + (b - a) * u
        d = np.min(np.abs(s[:, None] - fine_at[None, :]), axis=1)
        inv_h = 1.0 / (fine + (growth - 1.0) * d)
        cum = np.concatenate([[0.0], np.cumsum(np.diff(s) * (inv_h[1:] + inv_h[:-1]) / 2)])
        cells = max(1, math.ceil(cum[-1]))
        pts = np.interp(np.linspace(0, cum[-1], cells + 1)[1:], cum, s)
        pts[-1] = b                 # exactly the break, never a rounding away from it
        out.append(pts)
    return np.concatenate(out)


def _layer_eps(zc, dielectric):
    """eps_r at heights zc from [(z_top, eps_r), ...] (bottom up; the last layer extends up)."""
    tops = np.array([t for t, _ in dielectric], float)
    vals = np.array([e for _, e in dielectric], float)
    return vals[np.minimum(np.searchsorted(tops, zc), len(vals) - 1)]


def maxwell_matrix(width, thickness, spacing, height, lines=4, dielectric=((math.inf, 1.0),),
                   box=BOX, boundary="dirichlet", fine=FINE, growth=GROWTH):
    """Per-unit-length Maxwell matrix of `lines` equal parallel rectangular wires over a plane.

    Parameters
    ----------
    width, thickness, spacing, height : float
        um: wire width, wire thickness (0: a strip on one mesh line), edge-to-edge spacing,
        height of the wire's bottom above the ground plane.
    lines : int
        Number of wires.
    dielectric : sequence of (z_top, eps_r)
        Planar layers from the plane up, z_top in um; the last extends to the box top.
    box : float
        um from the wires' bounding box to the side walls and the top wall.
    boundary : {'dirichlet', 'neumann'}
        Far walls grounded, or flux-free. The two bracket the open-space value.
    fine, growth : float
        Cell size (um) at the wires' edges and faces, and its growth factor away from them.

    Returns
    -------
    FieldSolution
    """
    if boundary not in ("dirichlet", "neumann"):
        raise ValueError(f"boundary '{boundary}' is neither 'dirichlet' nor 'neumann'")
    if min(width, height, box) <= 0 or thickness < 0 or (lines > 1 and spacing <= 0):
        raise ValueError("width, height, box and spacing must be positive, thickness not negative")
    t0 = time.perf_counter()
    left = np.arange(lines) * (width + spacing)
    right = left + width
    span = right[-1]
    bottom, top = height, height + thickness
    x_edges = np.concatenate([left, right])
    x = graded_lines(np.concatenate([[-box, span + box], x_edges]), x_edges, fine, growth)
    z_breaks = [0.0, bottom, top, top + box] + [t for t, _ in dielectric if 0 < t < top + box]
    z = graded_lines(z_breaks, [bottom, top], fine, growth)

    eps_r = np.broadcast_to(_layer_eps((z[1:] + z[:-1]) / 2, dielectric), (len(x) - 1, len(z) - 1))
    labels = np.zeros((len(x), len(z)), int)
    tol = 1e-9
    in_z = (z >= bottom - tol) & (z <= top + tol)
    for k in range(lines):
        in_x = (x >= left[k] - tol) & (x <= right[k] + tol)
        labels[np.ix_(in_x, in_z)] = k + 1
    labels[:, 0] = -1
    if boundary == "dirichlet":
        labels[0, :] = labels[-1, :] = labels[:, -1] = -1
    c = solve_labels(x, z, eps_r, labels)
    return FieldSolution(c=c, nodes=labels.size, seconds=time.perf_counter() - t0, x=x, z=z)


# --- the sky130 met1 bus ---------------------------------------------------------------------

@dataclass(frozen=True)
class BusCrossSection:
    width: float        # um
    spacing: float      # um
    height: float       # um, bottom of the wire above the substrate
    thickness: float    # um
    source: str         # where height and thickness were read


def magic_height(kit, layer="met1", style="ngspice"):
    """(height, thickness) in um of `layer` from the Magic tech file's extract section
    (`height allm1 1.3761 0.36` in `style ngspice`)."""
    from ..layout.rules import _sections
    tech = str(kit.magic_tech)
    m = re.fullmatch(r"met(\d)", layer)
    if not m:
        raise ValueError(f"layer '{layer}' is not a metal 'met<n>'")
    want, current = f"allm{m.group(1)}", None
    for line in _sections(tech).get("extract", []):
        words = line.split()
        if words[0] == "style":
            current = words[1]
        elif current == style and words[0] == "height" and want in words[1].split(","):
            return float(words[2]), float(words[3])
    raise NoKit(f"{kit.name}: no 'height {want}' in extract style {style} of {tech}")


def bus_cross_section(kit, layer="met1"):
    """Minimum width and spacing (Magic drc rules) and height and thickness (Magic extract)."""
    from ..layout.rules import metal_rules
    width, spacing = metal_rules(kit, layer)
    height, thickness = magic_height(kit, layer)
    return BusCrossSection(width, spacing, height, thickness,
                           f"{kit.magic_tech.name}: drc ({layer}.1), ({layer}.2); "
                           f"extract style ngspice height")


@dataclass(frozen=True)
class BusGroundC:
    """The field solve of an N-line bus (N >= 3) and of one isolated line of the same
    cross-section. Capacitances in fF/um: `outer_ground` line 1, `inner_ground` line 2,
    `isolated_ground` the lone line, `coupling_nearest` lines 2-3, `coupling_next` lines 1-3."""
    bus: FieldSolution
    isolated: FieldSolution
    eps_r: float

    @property
    def outer_ground(self):
        return float(self.bus.ground_ff[0])

    @property
    def inner_ground(self):
        return float(self.bus.ground_ff[1])

    @property
    def isolated_ground(self):
        return float(self.isolated.ground_ff[0])

    @property
    def coupling_nearest(self):
        return float(self.bus.coupling_ff[1, 2])

    @property
    def coupling_next(self):
        return float(self.bus.coupling_ff[0, 2])

    @property
    def inner_over_outer(self):
        return self.inner_ground / self.outer_ground

    @property
    def inner_over_isolated(self):
        return self.inner_ground / self.isolated_ground


def bus_ground_c(xs, lines=4, eps_r=EPS_R_OXIDE, **mesh):
    """Field-solve an N-line bus and one isolated line of cross-section `xs` (BusCrossSection)
    in a homogeneous dielectric eps_r; `mesh` passes box, boundary, fine, growth."""
    if lines < 3:
        raise ValueError(f"a bus of {lines} lines has no inner line (3 or more)")
    layers = ((math.inf, eps_r),)
    args = (xs.width, xs.thickness, xs.spacing, xs.height)
    return BusGroundC(bus=maxwell_matrix(*args, lines=lines, dielectric=layers, **mesh),
                      isolated=maxwell_matrix(*args, lines=1, dielectric=layers, **mesh),
                      eps_r=eps_r)


def relative_move(a, b):
    """Largest relative change from b to a of the inner and outer ground C and of the inner
    (2-3) and outer (1-2) coupling."""
    pairs = [(a.inner_ground, b.inner_ground), (a.outer_ground, b.outer_ground),
             (a.coupling_nearest, b.coupling_nearest), (a.bus.coupling_ff[0, 1], b.bus.coupling_ff[0, 1])]
    return max(abs(u - v) / abs(v) for u, v in pairs)
