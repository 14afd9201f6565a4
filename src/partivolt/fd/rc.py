"""The RC side (issue 11, item 3; docs/fd-rc.md): an RC network the kit defines, its driving-point
impedance Z(f) from ngspice, its RC Foster fit and checks; and the shunt C of a metal line.

**The kit's RC line.** sky130_fd_pr__res_xhigh_po (models_resistors.spice) is a subcircuit: a head
resistor at each end (rend1, rend2), the body (rbody, between the heads' inner nodes), and the
parasitic cap to the substrate terminal (sky130_fd_pr__model__parasitic__cap_p2ps) split in half,
one half on each outer terminal (xc0, xc1, m = 0.5). That is one lumped pi-section of what is a
distributed RC line. `segmented_subckt` rewrites the kit's own subcircuit, read at run time, into
N pi-sections: the .param block, the heads and the model cards kept as the kit writes them; the body
cut into N equal resistors, each the kit's body expression / N; segment k carries the kit's two cap
instances at its two ends with multiplicity m / N. N = 1 is the kit's subcircuit (the body's voltage
coefficient reads v(t1, t2) over the whole body, as in the kit). So the heads and the end
allowances of the cap (the kit's l + 2.08 um) appear once, as in one resistor of the whole length;
a chain of N kit instances of length L / N would repeat them N times, which is why it is not the
line (it does not converge in N; docs/fd-rc.md).

    Z(f) = v(near) / I,   1 A AC into the near end, far end open, substrate terminal at ground
    N: doubled from START_SEGMENTS until max_f |Z_2N - Z_N| / |Z_N| < 1e-3 over the band,
       at most MAX_DOUBLINGS doublings (a count); the finer table is kept
    band: f_rc 10^-DECADES_BELOW .. f_rc 10^DECADES_ABOVE, f_rc = 1 / (2 pi R C), R and C the
       kit's one resistor of the whole length (`kit_reference`, an independent deck)

Checks (`study`): R_dc of the line (an op point, far end at ground) against the kit's one resistor;
the low-frequency C = Re[1 / (j w Z)] at the band's bottom against the kit resistor's two caps;
fit_rc (1 % max |dZ| / |Z|, fewest poles); Lemma 1 ('RC': a pole at the origin first),
elements_positive, passive on the grid to 10 x the band; the Foster subcircuit read back by
ngspice at three table frequencies.

**Shunt C of a metal line.** The kit gives the interconnect no frequency-dependent dielectric: no
loss tangent and no permittivity for it (docs/fd-rc.md lists the files read; the field solve takes
one eps_r, fieldsolve.EPS_R_OXIDE). So Y(f) = j w C, C = C[1, 1] of the field solve's Maxwell
matrix of the ladder's cross-section (signal between its two returns, lines = 3), the signal at 1 V
and the returns and the substrate plane at 0 (`shunt_c`).
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..acceptance import (FD_FIT_REL, FD_MESH_REL, FD_RC_CLF_REL, FD_RC_RDC_REL, FD_RC_UM_REL,
                          FD_READ_BACK_REL)
from ..decks import render
from ..errors import NoKit, PartivoltError, SimulationError
from ..sim.ngspice import run
from ..wire import fieldsolve
from .foster import elements_positive, fit_rc, lemma1, passive, write_subckt

DECKS = Path(__file__).resolve().parent / "decks"
SECTION = "tt"                                   # the kit's typical section (res and cap nominal)
DEVICE = "sky130_fd_pr__res_xhigh_po"
CAP_DEVICE = "sky130_fd_pr__model__parasitic__cap_p2ps"
WIDTH_UM = 0.69            # one of the kit's fixed widths (its res_xhigh_po_0p69 device)
LENGTH_UM = 1000.0         # a long resistor: about 3 Mohm and 0.1 pF
PROBE_AMPS = 1e-9          # DC probe current: ~3 mV across the line, the voltage coefficient below 1e-15
ROP = 1e15                 # ohm: the operating point's DC path at a driven node, taken out exactly
F_CAP = 1e6                # Hz: the kit resistor's caps measured here (exact at any frequency)
# the band f_rc / 10^3 .. f_rc 10^2: three decades below, where 1 / (j w Z) is C to ~1e-7 (the C
# check), two above, where 128 to 256 segments hold Z to 0.1 % (three would take 1024)
DECADES_BELOW, DECADES_ABOVE = 3, 2
PER_DECADE = 10
START_SEGMENTS = 16
MAX_DOUBLINGS = 8          # up to 16 x 2^8 = 4096 segments
READ_BACK_POINTS = 3
# the bounds, each with its measured reason in partivolt.acceptance
N_TOL = FD_MESH_REL        # Z moves < 0.1 % on doubling N
MAX_ERROR = FD_FIT_REL     # fit_rc
READ_BACK_REL = FD_READ_BACK_REL
R_DC_REL = FD_RC_RDC_REL
C_LF_REL = FD_RC_CLF_REL
UM_REL = FD_RC_UM_REL


# --- the kit's subcircuit, read at run time -------------------------------------------------

def statement(group):
    """A group of physical lines as one statement: '+' continuations joined, comments dropped."""
    parts = []
    for line in group:
        s = line.split(";")[0].strip()          # ngspice's ';' ends a line's text
        if not s or s.startswith("*"):
            continue
        parts.append(s[1:].strip() if s.startswith("+") else s)
    return " ".join(parts)


@dataclass(frozen=True)
class KitSubckt:
    """One .subckt of the kit: its file and its lines grouped into statements (a statement's
    '+' continuation lines and any comment lines among them stay with it, verbatim)."""
    path: Path
    name: str
    ports: tuple
    groups: tuple            # (tuple of physical lines, ...), the .subckt line first, .ends last

    def statement(self, group):
        return statement(group)


def kit_subckt(kit, device=DEVICE, section=SECTION):
    """The `.subckt device` of the files the kit's `section` includes (NoKit if none has it)."""
    for line in kit.section_lines(section):
        m = re.match(r'\.include\s+"([^"]+)"', line)
        if not m:
            continue
        text = Path(m.group(1)).read_text().splitlines()
        start = next((i for i, l in enumerate(text)
                      if re.match(rf"\.subckt\s+{re.escape(device)}\s", l, re.I)), None)
        if start is None:
            continue
        groups, cur = [], None
        for line in text[start:]:
            s = line.strip()
            if cur is not None and (s.startswith("+") or s.startswith("*") or not s):
                cur.append(line)
                continue
            cur = [line]
            groups.append(cur)
            if re.match(rf"\.ends\b", s, re.I):
                break
        else:
            raise NoKit(f"{m.group(1)}: .subckt {device} has no .ends")
        header = statement(groups[0]).split()
        ports = tuple(t for t in header[2:] if "=" not in t)
        return KitSubckt(Path(m.group(1)), device, ports, tuple(tuple(g) for g in groups))
    raise NoKit(f"{kit.name}: no .subckt {device} in section {section}")


def _card_tnom(sub):
    """The tnom (C) of the subcircuit's own .model cards: one value, or NoKit."""
    tnoms = set()
    for g in sub.groups:
        st = sub.statement(g)
        if re.match(r"\.model\s", st, re.I):
            m = re.search(r"\btnom\s*=\s*([-+\d.eE]+)", st, re.I)
            if m:
                tnoms.add(float(m.group(1)))
    if len(tnoms) != 1:
        raise NoKit(f"{sub.path}: {sub.name}'s model cards state tnom {sorted(tnoms) or 'nowhere'}, "
                    "expected one value")
    return tnoms.pop()


def _parts(sub):
    """(body group, its statement's tokens, [(cap group, tokens)]) of the kit's resistor: the body is
    the R element with neither node a port, the caps the X elements calling CAP_DEVICE."""
    body, caps = [], []
    for g in sub.groups[1:-1]:
        tok = sub.statement(g).split()
        if not tok:
            continue
        if tok[0][0].lower() == "r" and tok[1] not in sub.ports and tok[2] not in sub.ports:
            body.append((g, tok))
        elif tok[0][0].lower() == "x" and CAP_DEVICE in (t.lower() for t in tok):
            caps.append((g, tok))
    if len(body) != 1 or len(caps) != 2 or {t[1] for _, t in caps} != set(sub.ports[:2]):
        raise NoKit(f"{sub.path}: {sub.name} is not one body resistor between two heads with a "
                    f"{CAP_DEVICE} on each outer terminal (found {len(body)} body, {len(caps)} caps)")
    return body[0], caps


def segmented_subckt(sub, n, name):
    """The kit's subcircuit `sub` rewritten as n pi-sections (module docstring): .subckt text."""
    if n < 1:
        raise ValueError(f"segments must be >= 1, not {n}")
    (body_group, body), caps = _parts(sub)
    expr = re.search(r"\br\s*=\s*\{(.*)\}\s*$", sub.statement(body_group))
    if not expr:
        raise NoKit(f"{sub.path}: {body[0]} has no r = {{...}}")
    a, b = body[1], body[2]
    nodes = [a] + [f"pv_b{k}" for k in range(1, n)] + [b]
    # the cap's outer terminal of segment k: the kit's port at the line's ends, the body node inside
    outer = [sub.ports[0]] + nodes[1:-1] + [sub.ports[1]]
    out = [re.sub(rf"(?i)(\.subckt\s+){re.escape(sub.name)}\b", rf"\g<1>{name}", sub.groups[0][0])]
    out += list(sub.groups[0][1:])
    out.append(f"* {sub.name} from {sub.path.name}, its body cut into {n} pi-sections (partivolt.fd.rc)")
    for g in sub.groups[1:-1]:
        if g is body_group:
            for k in range(n):
                out.append(f"{body[0]}_{k + 1} {nodes[k]} {nodes[k + 1]} {body[3]} r = {{({expr.group(1)}) / {n}}}")
        elif any(g is cg for cg, _ in caps):
            tok = next(t for cg, t in caps if cg is g)
            text = " ".join(tok[4:])
            mm = re.search(r"\bm\s*=\s*(\{[^}]*\}|\S+)", text)
            mult = mm.group(1).strip("{}") if mm else "1"
            rest = (text[:mm.start()] + text[mm.end():]).strip() if mm else text
            for k in range(n):
                node = outer[k] if tok[1] == sub.ports[0] else outer[k + 1]
                out.append(f"{tok[0]}_{k + 1} {node} {tok[2]} {tok[3]} {rest} m = {{({mult}) / {n}}}")
        else:
            out += list(g)
    out += [re.sub(rf"(?i)(\.ends\s+){re.escape(sub.name)}\b", rf"\g<1>{name}", l) for l in sub.groups[-1]]
    return "\n".join(out) + "\n"


# --- ngspice runs ---------------------------------------------------------------------------

@dataclass(frozen=True)
class KitReference:
    """The kit's one resistor of the whole length (rc_kit.sp)."""
    r_ohm: float             # DC resistance
    r2_ohm: float            # the same at twice the length (the um check)
    c_f: float               # its two parasitic caps
    temp: float              # C
    width_um: float
    length_um: float

    @property
    def f_rc(self):
        """Hz: 1 / (2 pi R C)."""
        return 1 / (2 * np.pi * self.r_ohm * self.c_f)


def _write_section(kit, folder):
    folder.mkdir(parents=True, exist_ok=True)
    return kit.write_section(SECTION, folder / "kit_section.spice")


def kit_reference(kit, workdir, width_um=WIDTH_UM, length_um=LENGTH_UM):
    """Run rc_kit.sp in `workdir`: the lengths written as bare numbers in um (rc_kit.sp says why)."""
    workdir = Path(workdir)
    written = _write_section(kit, workdir)
    sub = kit_subckt(kit)
    temp = _card_tnom(sub)
    deck = workdir / "rc_kit.sp"
    deck.write_text(render(DECKS / "rc_kit.sp", device=DEVICE, width=f"{width_um:g}",
                           length=f"{length_um:g}", length2=f"{2 * length_um:g}",
                           section=SECTION, kit_section=written.name, temp=temp, amps=PROBE_AMPS,
                           rop=ROP, f_c=F_CAP))
    res = run(deck)
    return KitReference(res.measure("r1"), res.measure("r2"), res.measure("ctot"), temp, width_um, length_um)


def band(ref, below=DECADES_BELOW, above=DECADES_ABOVE, per_decade=PER_DECADE):
    """Hz: the log grid f_rc 10^-below .. f_rc 10^above, per_decade points a decade."""
    k = np.arange(-below * per_decade, above * per_decade + 1) / per_decade
    return ref.f_rc * 10.0 ** k


def _freq_list(f_hz):
    return " ".join(f"{f:.12g}" for f in f_hz)


def _ac_table(res, f_hz):
    """v = zr + j zi from a deck's loop of `print fr / zr / zi`, its fr checked against f_hz."""
    got = {k: [v for n, v in res.measures() if n == k] for k in ("fr", "zr", "zi")}
    if any(len(v) != len(f_hz) for v in got.values()):
        raise SimulationError(f"{res.deck}: {len(got['fr'])} AC points printed, {len(f_hz)} asked")
    fr = np.array(got["fr"])
    if not np.allclose(fr, f_hz, rtol=1e-9, atol=0):
        raise SimulationError(f"{res.deck}: the printed frequencies are not the ones asked")
    return np.array(got["zr"]) + 1j * np.array(got["zi"])


def _without_rop(v):
    """Z from v = Z || ROP."""
    return 1 / (1 / v - 1 / ROP)


@dataclass(frozen=True, eq=False)
class LineTable:
    f: np.ndarray            # Hz
    z: np.ndarray            # ohm, complex
    r_dc: float              # ohm, the line's DC resistance (far end at ground)
    segments: int
    move: float = float("nan")       # by converged: the last doubling's max |dZ| / |Z| in the band
    history: tuple = ()              # by converged: (segments, move) of each table


def line_table(kit, f_hz, n, workdir, width_um=WIDTH_UM, length_um=LENGTH_UM):
    """Z(f) and R_dc of the kit's line as n segments (rc_line.sp in its own folder under workdir)."""
    folder = Path(workdir) / f"segmented_{n}"
    written = _write_section(kit, folder)
    sub = kit_subckt(kit)
    name = f"pv_xhigh_po_segmented{n}"
    (folder / f"{name}.sub").write_text(segmented_subckt(sub, n, name))
    deck = folder / "rc_line.sp"
    f_hz = np.asarray(f_hz, float)
    deck.write_text(render(DECKS / "rc_line.sp", device=DEVICE, width=f"{width_um:g}", length=f"{length_um:g}",
                           subckt=name, segments=n, sub=f"{name}.sub", section=SECTION,
                           kit_section=written.name, temp=_card_tnom(sub), amps=PROBE_AMPS, rop=ROP,
                           points=len(f_hz), freqs=_freq_list(f_hz)))
    res = run(deck)
    return LineTable(f=f_hz, z=_without_rop(_ac_table(res, f_hz)), r_dc=res.measure("rdc"), segments=n)


def relative_move(a, b):
    """max over the table of |Z_b - Z_a| / |Z_a|."""
    return float(np.max(np.abs(b.z - a.z) / np.abs(a.z)))


def converged(kit, f_hz, workdir, start=START_SEGMENTS, max_doublings=MAX_DOUBLINGS, tol=N_TOL):
    """line_table with the segments doubled from `start` until Z moves < tol over f_hz; the finer
    table, or PartivoltError after max_doublings doublings."""
    prev = line_table(kit, f_hz, start, workdir)
    history = [(start, float("nan"))]
    move = float("nan")
    for _ in range(max_doublings):
        cur = line_table(kit, f_hz, 2 * prev.segments, workdir)
        move = relative_move(prev, cur)
        history.append((cur.segments, move))
        if move < tol:
            return LineTable(cur.f, cur.z, cur.r_dc, cur.segments, move, tuple(history))
        prev = cur
    raise PartivoltError(f"the segmented RC line: Z still moves {move:.3g} > {tol:g} after {max_doublings} "
                         f"doublings of the segments ({prev.segments} segments)")


def low_frequency_c(table):
    """F: Re[1 / (j w Z)] at the table's lowest frequency: C (1 - (2/15) (w R C)^2 + ...) for an open
    uniform RC line, from Z = (R / theta) coth(theta), theta^2 = j w R C."""
    w = 2 * np.pi * table.f[0]
    return float((1 / (1j * w * table.z[0])).real)


def read_back(net, f_hz, workdir, name="pv_rc_fit"):
    """Z (ohm) of `net` written by write_subckt and run in ngspice AC at f_hz (rc_foster_ac.sp)."""
    folder = Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    sub = write_subckt(net, folder / f"{name}.sub", name)
    f_hz = np.asarray(f_hz, float)
    deck = folder / "rc_foster_ac.sp"
    deck.write_text(render(DECKS / "rc_foster_ac.sp", name=name, sub=sub.name, rop=ROP, points=len(f_hz),
                           freqs=_freq_list(f_hz)))
    return _without_rop(_ac_table(run(deck), f_hz))


# --- the study --------------------------------------------------------------------------------

@dataclass
class RCStudy:
    reference: KitReference
    table: LineTable
    fit: object                      # foster.Fit with an RCFoster
    lemma1: tuple                    # (ok, reasons)
    elements: tuple                  # (ok, reasons)
    passivity: object                # foster.Passivity
    read_back_f: np.ndarray          # Hz
    read_back_z: np.ndarray          # ohm, ngspice
    checks: dict = field(default_factory=dict)   # name -> measured error (relative)

    def verdicts(self):
        """{check: ok} of every check of the study against its bound."""
        bounds = {"r_dc": R_DC_REL, "c_lf": C_LF_REL, "um": UM_REL, "read_back": READ_BACK_REL}
        out = {"n_convergence": self.table.move < N_TOL, "fit": self.fit.error <= MAX_ERROR,
               "lemma1": self.lemma1[0] and self.fit.net.c0 is not None, "elements_positive": self.elements[0], "passive": self.passivity.ok}
        out.update({k: self.checks[k] <= b for k, b in bounds.items()})
        return out

    def summary(self):
        ref, tab, fit = self.reference, self.table, self.fit
        net = fit.net
        hz = lambda x: ", ".join(f"{v / (2 * np.pi):.4g}" for v in np.abs(x))
        return [
            f"kit {DEVICE} w = {ref.width_um:g} um, l = {ref.length_um:g} um at {ref.temp:g} C: "
            f"R = {ref.r_ohm:.6g} ohm, C = {ref.c_f:.6g} F, f_rc = {ref.f_rc:.4g} Hz",
            f"band {tab.f[0]:.4g} .. {tab.f[-1]:.4g} Hz, {len(tab.f)} points; N = {tab.segments} "
            f"(moves on doubling: " + ", ".join(f"{n}: {m:.2g}" for n, m in tab.history[1:]) + ")",
            "fit_rc poles -> max |dZ|/|Z|: " + ", ".join(f"{n}: {e:.3g}" for n, e in fit.report.items()),
            f"chosen: {len(net.sections)} sections, C0 = {net.c0}, Rinf = {net.r_inf:.6g} ohm, error {fit.error:.3g}",
            f"poles (Hz, magnitude): {hz(net.poles())}",
            f"zeros (Hz, magnitude): {hz(net.zeros())}",
            f"Lemma 1 {'ok' if self.lemma1[0] else self.lemma1[1]}; elements positive "
            f"{'ok' if self.elements[0] else self.elements[1]}; passive {self.passivity.ok} "
            f"(min Re Z {self.passivity.worst:.4g} ohm at {self.passivity.f_worst:.4g} Hz)",
        ] + [f"{k}: {v:.3g}" for k, v in self.checks.items()] + [
            "verdicts: " + ", ".join(f"{k} {'ok' if v else 'FAILS'}" for k, v in self.verdicts().items())]


def study(kit, workdir):
    """The kit's RC line end to end (module docstring); every ngspice run in its own folder."""
    workdir = Path(workdir)
    ref = kit_reference(kit, workdir / "kit")
    tab = converged(kit, band(ref), workdir / "line")
    fit = fit_rc(tab.f, tab.z, max_error=MAX_ERROR)
    net = fit.net
    pick = np.unique(np.linspace(0, len(tab.f) - 1, READ_BACK_POINTS).round().astype(int))
    z_back = read_back(net, tab.f[pick], workdir / "read_back")
    checks = {
        "r_dc": abs(tab.r_dc / ref.r_ohm - 1),
        "c_lf": abs(low_frequency_c(tab) / ref.c_f - 1),
        "um": abs(ref.r2_ohm / ref.r_ohm / 2 - 1),
        "read_back": float(np.max(np.abs(z_back - tab.z[pick]) / np.abs(tab.z[pick]))),
    }
    return RCStudy(reference=ref, table=tab, fit=fit, lemma1=lemma1(net.poles(), net.zeros(), "RC"),
                   elements=elements_positive(net), passivity=passive(net.z, tab.f),
                   read_back_f=tab.f[pick], read_back_z=z_back, checks=checks)


# --- the metal line's shunt C -------------------------------------------------------------------

# the kit's interconnect files read for a dielectric (docs/fd-rc.md): what a frequency-dependent
# dielectric would be written as there
DIELECTRIC_WORDS = re.compile(r"loss.?tangent|tan.?delta|permittiv|dielectric|\bepsr?\b|\ber\s*=", re.I)


def interconnect_files(kit):
    """The kit's files that describe the interconnect: tech LEFs, Magic tech, OpenRCX rules."""
    tlef = sorted((kit.root / "libs.ref/sky130_fd_sc_hd/techlef").glob("*.tlef"))
    rules = sorted((kit.root / "libs.tech/openlane").glob(f"rules.openrcx.{kit.name}.*"))
    if not tlef or not rules:       # a scan of nothing would find nothing
        raise NoKit(f"{kit.name}: no tech LEF or no OpenRCX rules to read for a dielectric")
    return tlef + [kit.magic_tech] + rules


def dielectric_mentions(kit, files=None):
    """[(file, line number, line)] in `files` (None: interconnect_files) whose text names a
    dielectric property."""
    hits = []
    for path in interconnect_files(kit) if files is None else files:
        for k, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            if DIELECTRIC_WORDS.search(line):
                hits.append((path, k, line.strip()))
    return hits


def shunt_c(kit, geom, eps_r=fieldsolve.EPS_R_OXIDE, fine=fieldsolve.FINE, growth=fieldsolve.GROWTH):
    """F/m: C[1, 1] of the Maxwell matrix of `geom`'s cross-section with one signal between its
    two returns (lines = 3), the signal at 1 V, the returns and the substrate plane at 0.

    The conductors are the ladder's: the kit's effective width W - 2 dw centred on the drawn one
    (so the gap is s + 2 dw) and the tech LEF's thickness; the height of the layer's bottom above
    the substrate from Magic's extract section (fieldsolve.magic_height). One homogeneous eps_r.
    """
    height, _ = fieldsolve.magic_height(kit, geom.layer)
    sol = fieldsolve.maxwell_matrix(geom.width_eff_um, geom.thickness_um, geom.spacing_um + 2 * geom.dw_um,
                                    height, lines=3, dielectric=((math.inf, eps_r),), fine=fine, growth=growth)
    return float(sol.c[1, 1]) * 1e6          # F/um -> F/m
