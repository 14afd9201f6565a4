"""The SPEF's RC network played back in ngspice against the full run's bus, node by node.

OpenSTA grounds coupling caps and the SPEF's C check sums them per line and pair, so neither sees
where a coupling cap sits. Here the SPEF is read from its text alone (partivolt.validate.spefread)
into R and C elements between the nodes it names, and simulated in one deck beside the full run's
bus (partivolt.wrtp.netlist.bus_body of the wire model at the corner, its own netlist), both driven
alike: ideal input ramps of the SDC input transition through R_SOURCE into each driver pin, the SDC
output load on each receiver pin, each line rising alone in turn while the others are held low. The
network is linear, so these N edges fix its response to every pattern of edges.

The full run's bus is taken without its inductance (bus_body(inductance=False)): the SPEF carries
R and C only (its header says so), and the bus's L moves the nodes by more than a misplaced cap
does (docs/validation.md, "The SPEF played back").

The figure of line k: the largest |v_SPEF(node, t) - v_full(node at the same place, t)| over the
line's SPEF nodes and the whole run, as a fraction of VDD, within SPEF_PLAYBACK_VDD. A node's place
is read from its name: the net's driver pin (*CONN O) is node 0, its receiver pin (*CONN I) node
S, '<net>:<i>' node i (1 <= i < S); any other node is refused.
"""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import eigh

from ..acceptance import SPEF_PLAYBACK_VDD
from ..decks import pwl, render
from ..sim.ngspice import read_raw, run
from ..wire import WireModel
from ..wrtp.netlist import bus_body
from . import spefread
from .bounds import Verdict
from .spefread import SpefReadError

# A driver stronger than the wire (a line's own R is 195 to 690 ohm at the corners): a quiet line is
# held at its driver pin and free at its far end, so where a cap sits along the line shows in the node
# waveforms (the coupling mirrored along the lines: 1.27 % of VDD at 100 ohm, 0.79 % at 300 ohm,
# tt_025C_1v80; docs/validation.md, "The SPEF played back").
R_SOURCE = 100.0         # ohm
T_FIRST = 50e-12         # s, the first input edge
SETTLE_TAUS = 10.0       # each line's window: its ramp and 10 slowest time constants (settled to 5e-5)
STEPS_PER_RAMP = 25      # time steps across an input ramp (2 ps for the SDC's 50 ps)
SPEF_PREFIX = "s_"       # the SPEF's node names in the deck, apart from the full run's
_SCALE = re.compile(r"^// coupling caps scaled by k = (\S+)", re.M)


@dataclass(frozen=True)
class Line:
    """One bus line's node waveforms, SPEF and full run side by side."""
    nodes: tuple             # SPEF node names
    places: tuple            # each node's place 0..S on the line
    v_spef: np.ndarray       # (nodes, T) V
    v_full: np.ndarray       # (nodes, T) V, the full run's node at the same place


@dataclass(frozen=True)
class Playback:
    spef: Path
    deck: Path
    vdd: float
    t: np.ndarray            # (T,) s
    starts: tuple            # s, line k's input edge starts at starts[k - 1]
    lines: tuple             # Line a bus line

    def verdict(self, bound=SPEF_PLAYBACK_VDD):
        return judge(self.lines, self.t, self.starts, self.vdd, bound)


def judge(lines, t, starts, vdd, bound=SPEF_PLAYBACK_VDD):
    """The comparator: every line's worst |v_SPEF - v_full| / VDD, over its nodes and the run, within
    `bound`. Returns a Verdict (value: the worst line's; errors: each line's, % of VDD, signed)."""
    worst, signed, where = [], [], []
    for k, line in enumerate(lines, start=1):
        d = (np.asarray(line.v_spef, float) - np.asarray(line.v_full, float)) / vdd
        if d.size == 0 or not np.all(np.isfinite(d)):
            raise ValueError(f"SPEF playback, line {k}: no finite waveform to judge")
        i, j = np.unravel_index(int(np.argmax(np.abs(d))), d.shape)
        rising = max(1, int(np.searchsorted(starts, t[j], side="right")))
        worst.append(abs(d[i, j]))
        signed.append(d[i, j])
        where.append(f"line {k} node {line.nodes[i]} (place {line.places[i]}), {1e12 * t[j]:.0f} ps, "
                     f"line {rising} rising")
    k = int(np.argmax(worst))
    bad = [i + 1 for i, e in enumerate(worst) if e > bound]
    each = ", ".join(f"{100 * e:+.3g}" for e in signed)
    measured = (f"{100 * signed[k]:+.3g} % of VDD at {where[k]}; lines {each} %"
                + (f"; past the bound: line {', '.join(map(str, bad))}" if bad else ""))
    return Verdict(not bad, measured, f"{100 * bound:g} % of VDD", float(worst[k]),
                   tuple(100 * float(e) for e in signed))


def stated_coupling_scale(text):
    """The factor k the SPEF's header says its coupling caps carry (1 when it says none)."""
    m = _SCALE.search(text)
    return 1.0 if m is None else float(m.group(1))


def scaled(model, k):
    """The WireModel with every coupling capacitance x k, ground C unchanged."""
    if k == 1.0:
        return model
    cc = -model.c.copy()
    np.fill_diagonal(cc, 0.0)
    return WireModel.from_caps(model.length, model.segments, model.r, model.l, model.c_ground(), k * cc,
                               model.temperature, model.layer)


def places(spef, net, segments, where):
    """{SPEF node: its place 0..segments on the line} of a bus net (module docstring)."""
    loads = net.loads()
    if len(loads) != 1:
        raise SpefReadError(f"{where}: *D_NET {net.name} has {len(loads)} receiver pins, the full run one")
    out = {net.drivers()[0]: 0, loads[0]: segments}
    nodes = [x for x, _ in net.ground] + [a for a, _, _ in net.coupling] + [x for r in net.res for x in r[:2]]
    for x in dict.fromkeys(nodes):
        if x in out:
            continue
        m = re.fullmatch(re.escape(net.name + spef.delimiter) + r"(\d+)", x)
        if m is None or not 1 <= int(m.group(1)) <= segments - 1:
            raise SpefReadError(f"{where}: *D_NET {net.name} node {x} has no node of the full run "
                                f"(inner nodes {net.name}{spef.delimiter}1..{segments - 1})")
        out[x] = int(m.group(1))
    return out


def spef_elements(spef, nets, where):
    """Deck lines of the SPEF's nets: an R a *RES entry, a C a ground entry, a C a coupled pair of nodes.

    IEEE 1481 lists a coupling in the *CAP of both its nets: the two listings are one capacitor and
    must agree; a pair listed by one net only is refused (one cap, or one a side: 2 x apart)."""
    lines, pair = [], {}
    played = {n.name for n in nets}
    for net in nets:
        lines += [f"RSP_{net.name}_{i} {SPEF_PREFIX}{a} {SPEF_PREFIX}{b} {r:.9g}"
                  for i, (a, b, r) in enumerate(net.res, start=1)]
        lines += [f"CSP_{net.name}_{i} {SPEF_PREFIX}{x} 0 {c:.9g}" for i, (x, c) in enumerate(net.ground, start=1)]
        mine = {}
        for a, b, c in net.coupling:
            other = next(o for o in spef.nets.values() if o is not net and spefread.on_net(spef, o, b))
            if other.name not in played:
                raise SpefReadError(f"{where}: *D_NET {net.name} couples {a} to {b} of {other.name}, "
                                    f"a net the playback does not drive")
            key = frozenset((a, b))
            mine[key] = mine.get(key, 0.0) + c
        for key, c in mine.items():
            pair.setdefault(key, []).append((net.name, c))
    for n, (key, listed) in enumerate(pair.items(), start=1):
        a, b = sorted(key)
        if len(listed) == 1:
            raise SpefReadError(f"{where}: the coupling {a} {b} is listed in *D_NET {listed[0][0]} only")
        (n1, c1), (n2, c2) = listed
        if not np.isclose(c1, c2, rtol=1e-5, atol=0.0):
            raise SpefReadError(f"{where}: the coupling {a} {b} is {c1 * 1e15:.6g} fF in *D_NET {n1} "
                                f"and {c2 * 1e15:.6g} fF in {n2}")
        lines.append(f"CCSP_{n} {SPEF_PREFIX}{a} {SPEF_PREFIX}{b} {c1:.9g}")
    return "\n".join(lines) + "\n"


def window(model, c_load, r_source=R_SOURCE):
    """s, a line's settling after its ramp: SETTLE_TAUS x the slowest time constant of the bus
    linearised (each line one node holding its Maxwell C x length + c_load behind r_source + R / 2)."""
    c = model.c * model.length + np.eye(model.lines) * c_load
    g = np.diag(1.0 / (r_source + 0.5 * np.asarray(model.r, float) * model.length))
    return SETTLE_TAUS / float(eigh(g, c, eigvals_only=True).min())


def playback(spef_path, spec, corner, model, workdir, coupling_scale=None, r_source=R_SOURCE,
             inductance=False):
    """Play the SPEF's bus nets bus1..busN back against the full run's bus of `model`, its coupling x
    coupling_scale (by default the k the SPEF's header states), in one ngspice run; returns a Playback.
    inductance=True keeps the full run's L and mutual inductance (what leaving L out of the SPEF costs)."""
    spef_path = Path(spef_path)
    where = str(spef_path)
    spef = spefread.read(spef_path)
    k_cc = stated_coupling_scale(spef_path.read_text()) if coupling_scale is None else float(coupling_scale)
    ref = scaled(model, k_cc)
    n, s = model.lines, model.segments
    missing = [f"bus{k}" for k in range(1, n + 1) if f"bus{k}" not in spef.nets]
    if missing:
        raise SpefReadError(f"{where}: no *D_NET {', '.join(missing)} (the bus has {n} lines)")
    nets = [spef.nets[f"bus{k}"] for k in range(1, n + 1)]
    for net in nets:
        spefread.check_net(spef, net, where)
    pos = [places(spef, net, s, where) for net in nets]
    elements = spef_elements(spef, nets, where)
    vdd = corner.vdd
    ramp = float(spec.sdc["input_transition"]) * 1e-9
    c_load = float(spec.sdc["output_load"]) * 1e-12
    win = ramp + window(ref, c_load, r_source)
    starts = tuple(T_FIRST + (k - 1) * win for k in range(1, n + 1))
    tstop = T_FIRST + n * win
    ends = "".join(render("spef_playback_ends.sp", k=k, segments=s, r_source=r_source, c_load=c_load,
                          spef_driver=SPEF_PREFIX + net.drivers()[0], spef_load=SPEF_PREFIX + net.loads()[0],
                          ramp=pwl([0.0, t0, t0 + ramp, tstop], [0.0, 0.0, vdd, vdd]))
                   for k, net, t0 in zip(range(1, n + 1), nets, starts))
    saves = [f"v({SPEF_PREFIX}{x})" for p in pos for x in p] + \
            [f"v(l{k}_{i})" for k in range(1, n + 1) for i in range(s + 1)]
    folder = Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "spef_playback.sp"
    step = ramp / STEPS_PER_RAMP
    deck.write_text(render("spef_playback.sp", spef=spef_path.name, lines=n, corner=corner.name, segments=s,
                           coupling_scale=k_cc, vdd=vdd, ramp=ramp, t_first=T_FIRST, window=win,
                           r_source=r_source, c_load=c_load, ends=ends, spef_elements=elements,
                           inductance="with" if inductance else "without", tstep=step, tstop=tstop, tmax=step,
                           saves=" ".join(saves), **bus_body(ref, inductance=inductance)))
    raw = read_raw(run(deck, raw="spef_playback.raw").raw)
    lines = []
    for k, p in enumerate(pos, start=1):
        names = tuple(p)
        lines.append(Line(nodes=names, places=tuple(p[x] for x in names),
                          v_spef=np.array([raw[f"v({SPEF_PREFIX}{x})".lower()] for x in names]),
                          v_full=np.array([raw[f"v(l{k}_{p[x]})"] for x in names])))
    return Playback(spef=spef_path, deck=deck, vdd=vdd, t=raw["time"], starts=starts, lines=tuple(lines))


def job_verdicts(spec, corner, model, spefs, workdir):
    """(met, not met) lines of the main job for each SPEF it writes: its playback's verdict, or the
    one line that says why it could not be played."""
    met, not_met = [], []
    for i, path in enumerate(spefs):
        try:
            v = playback(path, spec, corner, model, Path(workdir) / f"{i}_{Path(path).stem}").verdict()
        except SpefReadError as e:
            not_met.append(f"SPEF {Path(path).name} played back against the full run's bus: {e}")
            continue
        (met if v.ok else not_met).append(f"SPEF {Path(path).name} played back against the full run's bus: "
                                          f"{v.measured} (bound {v.bound})")
    return met, not_met
