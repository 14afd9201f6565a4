"""Step response of a wire's series impedance, two ways that share only the circuit (docs/fd-step.md):

- from the TABLE: the transfer function of the circuit built from the tabulated Z(f) = R(f) + j w L(f),
  applied to a periodic trapezoid by FFT (rfft, multiply, irfft). The period is twice the window, so
  the response to the falling edge of the previous period has settled before the rising edge; the
  table is interpolated in log f (R, L) and extended past its top by the skin asymptote (R grows as
  sqrt(f), L keeps its last value); below its bottom, by its first row.
- from the NETWORK: the fitted Foster network (partivolt.fd.foster) as a SPICE subcircuit in an
  ngspice transient with the same source, edge, source resistance, sections and load.

Circuits (Circuit.kind):
  'lumped': source -> Rs -> Z(s) of the whole length -> far end, C_load to ground:
            H = 1 / (1 + s C_load (Rs + Z))
  'line'  : source -> Rs -> N sections (series Z len/N, then shunt C len/N) -> far end, C_load:
            H = 1 / (A + B s C_load), [A B; C D] the chain matrix of Rs and the N sections.
The FFT machinery (interpolation, extrapolation, period, sampling) is checked against an exact
reference: the ramp response of the lumped circuit with a rational Z(s), by scipy.signal.lsim, which
is exact for a piecewise-linear input (exact_lumped).
"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..decks import render
from ..sim.ngspice import read_raw, run
from .foster import RLFoster, write_subckt

DECKS = Path(__file__).resolve().parent / "decks"
SAMPLES_PER_EDGE = 16      # FFT time step: the source's edge over this


@dataclass(frozen=True)
class Circuit:
    kind: str              # 'lumped' or 'line'
    length_m: float        # of the wire
    rs: float              # ohm, source resistance
    c_load: float          # F at the far end
    rise: float            # s, the source's 0-100 % ramp
    window: float          # s, compared from 0 to this
    c_per_m: float = 0.0   # F/m, the line's shunt C ('line')
    sections: int = 1      # of the line ('line'); the same in both ways

    def __post_init__(self):
        if self.kind not in ("lumped", "line"):
            raise ValueError(f"unknown circuit kind '{self.kind}'")


# --- the table ------------------------------------------------------------------------------------------

def table_z(f_table, r, l):
    """Z(f) from a p.u.l. table (f Hz increasing, maybe a first row at 0 Hz; R ohm/m, L H/m), for any
    f >= 0: log-f interpolation inside, the first row below, R ~ sqrt(f) and L constant above (the
    skin asymptote)."""
    f_table, r, l = (np.asarray(x, float) for x in (f_table, r, l))
    if f_table[0] == 0:                    # the DC row stands for every f below the first positive one
        f_table, r, l = f_table[1:], np.r_[r[0], r[2:]], np.r_[l[0], l[2:]]
    lf = np.log(f_table)

    def z(f):
        f = np.asarray(f, float)
        x = np.log(np.clip(f, f_table[0], f_table[-1]))
        rr = np.interp(x, lf, r)
        ll = np.interp(x, lf, l)
        above = f > f_table[-1]
        rr = np.where(above, r[-1] * np.sqrt(np.where(above, f, 1.0) / f_table[-1]), rr)
        return rr + 2j * np.pi * f * ll
    return z


def tabulate(net, f):
    """(R, L) of an RLFoster `net` on the frequencies f (Hz, maybe a 0 Hz row): a table in the
    ladder's form, so that the FFT way can be run on a network whose exact response is known."""
    f = np.asarray(f, float)
    w = 2 * np.pi * f
    z = net.z(1j * w)
    l = np.full_like(f, net.l0 + sum(x for _, x in net.sections))     # L(0) of the network
    l[w > 0] = z.imag[w > 0] / w[w > 0]
    return z.real, l


def transfer(circuit, z_per_m, f):
    """H(j 2 pi f) = v(far end) / v(source) of the circuit, with z_per_m(f) the p.u.l. impedance."""
    f = np.asarray(f, float)
    s = 2j * np.pi * f
    zl = z_per_m(f)
    if circuit.kind == "lumped":
        return 1.0 / (1.0 + s * circuit.c_load * (circuit.rs + zl * circuit.length_m))
    n = circuit.sections
    zs = zl * circuit.length_m / n
    yp = s * circuit.c_per_m * circuit.length_m / n
    a, b = np.ones_like(s), np.full_like(s, circuit.rs)      # chain matrix of Rs: [1 Rs; 0 1]
    c, d = np.zeros_like(s), np.ones_like(s)
    for _ in range(n):
        # times [1 zs; 0 1] then [1 0; yp 1]
        a, b, c, d = a, a * zs + b, c, c * zs + d
        a, b, c, d = a + b * yp, b, c + d * yp, d
    return 1.0 / (a + b * s * circuit.c_load)


def grid(circuit):
    """(t, dt, n): the FFT's time grid over one period, twice the window, a power of two points."""
    period = 2.0 * circuit.window
    n = 1 << int(np.ceil(np.log2(period * SAMPLES_PER_EDGE / circuit.rise)))
    dt = period / n
    return np.arange(n) * dt, dt, n


def source(circuit, t):
    """The periodic trapezoid: 0 -> 1 V over `rise` from t = 0, back to 0 from t = window."""
    up = np.clip(t / circuit.rise, 0.0, 1.0)
    down = np.clip((t - circuit.window) / circuit.rise, 0.0, 1.0)
    return up - down


def response_from_table(circuit, z_per_m):
    """(t, v): the far-end response to the source's rising edge over the window, from Z(f)."""
    t, dt, n = grid(circuit)
    f = np.fft.rfftfreq(n, dt)
    v = np.fft.irfft(np.fft.rfft(source(circuit, t)) * transfer(circuit, z_per_m, f), n)
    keep = t <= circuit.window
    return t[keep], v[keep]


def exact_lumped(circuit, net, t):
    """The lumped circuit's ramp response with the rational Z(s) of an RLFoster `net` (p.u.l.), by
    lsim on H = 1 / (1 + s C (Rs + Z len)): the reference the FFT way is checked against."""
    from scipy import signal
    z = net.scaled(circuit.length_m)
    # Z = num/den as polynomials in s: r0 + s l0 + sum R_k s L_k / (R_k + s L_k)
    num, den = np.poly1d([z.l0, z.r0]), np.poly1d([1.0])
    for r, l in z.sections:
        num, den = num * np.poly1d([l, r]) + den * np.poly1d([r * l, 0.0]), den * np.poly1d([l, r])
    c = circuit.c_load
    h_den = den + np.poly1d([c, 0.0]) * (num + circuit.rs * den)
    u = np.clip(t / circuit.rise, 0.0, 1.0)
    _, y, _ = signal.lsim((den.coeffs, h_den.coeffs), u, t)
    return y


# --- the network in ngspice ------------------------------------------------------------------------------

def network_deck(circuit, net, folder, name="wire"):
    """Write the ngspice deck of the circuit with the Foster network `net` (p.u.l.) in `folder`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pieces = 1 if circuit.kind == "lumped" else circuit.sections
    write_subckt(net.scaled(circuit.length_m / pieces), folder / f"{name}.sub", name)
    chain, node = [], "near"
    for k in range(1, pieces + 1):
        nxt = "far" if k == pieces else f"n{k}"
        chain.append(f"X{k} {node} {nxt} {name}")
        if circuit.kind == "line":
            chain.append(f"C{k} {nxt} 0 {circuit.c_per_m * circuit.length_m / pieces:.12g}")
        node = nxt
    _, dt, _ = grid(circuit)
    deck = folder / "step.sp"
    deck.write_text(render(DECKS / "step.sp", name=name, kind=circuit.kind, sub=f"{name}.sub",
                           rs=circuit.rs, rise=circuit.rise, window=circuit.window, c_load=circuit.c_load,
                           chain="\n".join(chain), step=dt, pieces=str(pieces)))
    return deck


def response_from_network(circuit, net, folder, name="wire"):
    """(t, v): the far-end response of the Foster network in an ngspice transient."""
    r = run(network_deck(circuit, net, folder, name), raw="step.raw")
    w = read_raw(r.raw)
    return w["time"], w["v(far)"]


def no_skin(r, l):
    """The model with no skin effect: R_dc + s L_dc (the table's first row) as an RLFoster."""
    return RLFoster(r0=float(r[0]), l0=float(l[0]))


def compare(t_ref, v_ref, t, v, final=1.0):
    """Max |v - v_ref| over the window, as a fraction of the final value, and where it is (s)."""
    vi = np.interp(t_ref, t, v)
    k = int(np.argmax(np.abs(vi - v_ref)))
    return float(abs(vi[k] - v_ref[k]) / final), float(t_ref[k])


# --- the two circuits of a geometry ------------------------------------------------------------------

EDGE = 2e-12            # s: the source's edge, so that the step's spectrum spans the table's band
SECTIONS = 40           # of the distributed line, in both ways
C_LOAD = 10e-15         # F: a receiver's input at the line's far end
SETTLE = 10.0           # windows hold this many of the circuit's slowest time constant


def circuits(f_table, r, l, c_per_m):
    """{'lumped': Circuit, 'line': Circuit} of a wire with this table and shunt C (docs/fd-step.md):
    length Z0 / R_dc (the line's DC resistance equals its characteristic impedance: there loss and
    inductance both shape the edge, and R(f) shows), Z0 = sqrt(L_top / C); source Rs = Z0 / 2;
    the line's far end loaded by C_LOAD, the lumped network by the line's whole C."""
    r_dc, l_top = float(r[0]), float(l[-1])
    z0 = float(np.sqrt(l_top / c_per_m))
    length = z0 / r_dc
    rs = z0 / 2
    flight = length * np.sqrt(l_top * c_per_m)
    out = {}
    for kind, c_load in (("lumped", c_per_m * length), ("line", C_LOAD)):
        tau = (rs + r_dc * length) * (c_per_m * length + (c_load if kind == "line" else 0.0))
        window = SETTLE * (tau + flight) + 5 * EDGE
        out[kind] = Circuit(kind=kind, length_m=length, rs=rs, c_load=c_load, rise=EDGE, window=window,
                            c_per_m=c_per_m, sections=SECTIONS if kind == "line" else 1)
    return out
