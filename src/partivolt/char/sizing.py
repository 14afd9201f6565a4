"""Sizing of the standard-Vt cells: each is the drop-in its name promises.

The rule: at the spec's default corner a standard-Vt cell's pull-up and pull-down saturation
currents equal those of the kit cell of the same drive (cells.toml `reference`), from our own DC
runs, never from the kit's tables. A cell's saturation current of a network is the current it
sources (pull-up, output held at 0 V) or sinks (pull-down, output held at VDD) with the arc's input
at the level that turns that network on and the side inputs at their sensitising values; the
cell's figure is the mean over its arcs. One factor a device type a cell (every pfet by s_p, every
nfet by s_n) keeps the kit cell's ratios between its devices (buf_1's two stages); one ngspice
process (decks/sizing_dc.sp) measures the kit's cells and ours and solves every factor by secant.
Each finger width is then rounded to the kit's 0.01 um step; the lvt cells take the widths of
their standard-Vt cell. Junctions keep each diffusion region's length (resize).

    python -m partivolt.char.sizing [corner] [--apply]

prints the figures (docs/cells.md has the table); --apply writes the widths into cells.toml and the
committed netlists tests/cases/<cell>.sp.
"""
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from .. import decks
from ..errors import NoKit, PartivoltError, SimulationError
from ..sim import ngspice
from . import cells as cell_lib
from . import logic

TOLERANCE = 1e-4        # of the kit cell's current: the secant stops when every cell is this close
MAX_ITERATIONS = 12     # secant steps (a count, not a time); a near-linear I(W) needs 3 or 4
# The kit's cells draw every transistor on a 0.01 um width step (inv_1 0.65/1.00, buf_1 0.52/0.79),
# so each finger width is rounded to it (for nf > 1 the finger, not the total: inv_4 draws four
# 1.00 um transistors, and a total rounded alone could need a finger off the step). The rounding
# moves a cell's current by up to half a step over the finger width: -0.43 % to +0.94 % at
# tt_025C_1v80 (measure_at; docs/cells.md has the run).
WIDTH_STEP = 0.01       # um
WIDTH_ATOL = 1e-9       # um: two widths on the step are equal or 0.01 um apart
DIGITS = 6              # decimals of um / um^2 kept in a resized device (the table's are exact)
NETWORKS = ("up", "down")
TYPE_OF = {"up": "pfet", "down": "nfet"}        # the device type whose factor sets each network
FACTOR_PARAM = {"pfet": "sp", "nfet": "sn"}    # our subcircuits' factor of each device type
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}


def device_type(d):
    return "pfet" if d.model.startswith("pfet") else "nfet"


# --- junctions -------------------------------------------------------------------------------------

def junction_terms(area, perimeter, w_finger):
    """(sum_len, n_eff) of one terminal: its regions' summed length along the strip (um) and the
    number of finger widths its perimeter counts (docs/cells.md, "Junctions, when a width changes")."""
    sum_len = area / w_finger
    return sum_len, (perimeter / 2 - sum_len) / w_finger


def junction_at(area, perimeter, w_finger, new_finger):
    """(area, perimeter) of a terminal at finger width new_finger, its region lengths unchanged."""
    sum_len, n_eff = junction_terms(area, perimeter, w_finger)
    return round(new_finger * sum_len, DIGITS), round(2 * (n_eff * new_finger + sum_len), DIGITS)


def resize(d, w):
    """Device d at total width w (same nf, l, regions): its ad/as/pd/ps rescaled."""
    wf, new = d.w / d.nf, w / d.nf
    ad, pd = junction_at(d.ad, d.pd, wf, new)
    as_, ps = junction_at(d.as_, d.ps, wf, new)
    return replace(d, w=round(w, DIGITS), ad=ad, as_=as_, pd=pd, ps=ps)


def _num(x):
    return f"{x:.12g}"


def scaled_line(d, param):
    """The instance line of d with its width and junctions as expressions of a factor `param`."""
    wf = d.w / d.nf
    (ld, nd), (ls, ns) = junction_terms(d.ad, d.pd, wf), junction_terms(d.as_, d.ps, wf)
    f = f"{_num(wf)}*{param}"
    return (f"X{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {cell_lib.MODEL_PREFIX}{d.model} "
            f"w={{{_num(d.w)}*{param}}} l={d.l:g} nf={d.nf:d} "
            f"ad={{{_num(ld)}*{f}}} as={{{_num(ls)}*{f}}} "
            f"pd={{2*({_num(nd)}*{f}+{_num(ld)})}} ps={{2*({_num(ns)}*{f}+{_num(ls)})}}")


# --- the kit's plain netlists ---------------------------------------------------------------------

def kit_subckt(text, name, where):
    """(ports, text) of `.subckt name ... .ends` cut from a netlist's text; NoKit naming it if absent."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}[ \t]+([^\n]*?)\s*$.*?^\.ends\b[^\n]*$", text, re.M | re.I | re.S)
    if not m:
        raise NoKit(f"{where}: no .subckt {name}")
    return tuple(m.group(1).split()), m.group(0)


# --- probes: one instance with its output held ------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    label: str          # a nutmeg-safe name, e.g. our_inv_x1_a_up
    who: str            # 'kit', 'our', or the name of a subcircuit probed with no target
    cell: str           # our cell it stands for
    pin: str            # the arc's input
    network: str        # 'up' or 'down'
    subckt: str
    ports: tuple        # the subcircuit's port order
    levels: dict        # {input pin: 0/1}
    output: str
    params: str = ""    # instance parameters (our factor-scaled subcircuits)

    def lines(self, vdd):
        nodes = {**{p: ("vpwr" if v else "vgnd") for p, v in self.levels.items()},
                 self.output: f"y_{self.label}", **SUPPLY_NODES}
        unknown = [p for p in self.ports if p not in nodes]
        if unknown:
            raise PartivoltError(f"{self.subckt}: ports {', '.join(unknown)} are not pins of {self.cell}")
        held = vdd if self.network == "down" else 0.0
        return (f"X{self.label} {' '.join(nodes[p] for p in self.ports)} {self.subckt}{self.params}\n"
                f"V{self.label} y_{self.label} 0 {held:.9g}")

    @property
    def current(self):
        """Nutmeg expression of the network's current (A, positive): the held source takes the
        pull-up's current into its + node and gives the pull-down's."""
        return f"i(v{self.label})" if self.network == "up" else f"-i(v{self.label})"


def arc_levels(c, arc, network):
    """{pin: 0/1}: side inputs at their sensitising values, the arc's input where the output is 1
    (pull-up on) or 0 (pull-down on)."""
    want = 1 if network == "up" else 0
    for v in (0, 1):
        if logic.evaluate(c.function, {**arc.side, arc.related_pin: v}) == want:
            return {**arc.side, arc.related_pin: v}
    raise PartivoltError(f"{c.name}: arc {arc.related_pin} never sets {c.output} to {want}")


def _probes(who, c, subckt, ports, params=""):
    return [Probe(f"{who}_{c.name}_{a.related_pin}_{n}".lower(), who, c.name, a.related_pin, n, subckt, tuple(ports),
                  arc_levels(c, a, n), c.output, params)
            for a in c.arcs for n in NETWORKS]


def standard_cells(table=None):
    """The standard-Vt cells (each names its kit cell), in table order."""
    return [c for c in (table or cell_lib.CELLS).values() if c.kit_cell]


# --- the deck ------------------------------------------------------------------------------------------

def _subckt(name, ports, lines, params=""):
    return "\n".join([f".subckt {name} {' '.join(ports)}{params}", *lines, f".ends {name}"])


def write_deck(kit, corner, folder, cells, extra=(), max_iterations=MAX_ITERATIONS, tolerance=TOLERANCE):
    """Render sizing_dc.sp into `folder`. `cells`: {name: devices} of the standard-Vt cells to size
    (their kit cells are the targets); `extra`: (name, CellSpec, devices, model map) subcircuits
    probed as well, with no target. Returns (deck, probes, items, params)."""
    library = kit.sc_hd_spice()
    text = library.read_text()
    kit_cells = {name: kit_subckt(text, cell_lib.cell(name).kit_cell, f"{library} (the kit cell of {name})")
                 for name in cells}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = kit.write_section(corner.section, folder / f"section_{corner.section}.spice")
    subckts, probes, items, params = [], [], [], []
    for name, devices in cells.items():
        c = cell_lib.cell(name)
        kports, ktext = kit_cells[name]
        subckts.append(ktext)
        probes += _probes("kit", c, c.kit_cell, kports)
        factors = {t: f"{p}_{name}".lower() for t, p in FACTOR_PARAM.items()}
        subckts.append(_subckt(name, c.ports, [scaled_line(d, FACTOR_PARAM[device_type(d)]) for d in devices],
                               "".join(f" {p}=1" for p in FACTOR_PARAM.values())))
        probes += _probes("our", c, name, c.ports,
                          "".join(f" {p}={{{factors[t]}}}" for t, p in FACTOR_PARAM.items()))
        for n in NETWORKS:
            items.append((name, n))
            params.append(factors[TYPE_OF[n]])
    for sub, c, devices, models_map in extra:
        subckts.append(_subckt(sub, c.ports, [d.line(models_map.get(d.model)) for d in devices]))
        probes += _probes(sub, c, sub, c.ports)
    netlists = folder / "sizing_cells.sp"
    netlists.write_text("* the kit's cells cut from its plain netlists, and ours written from cells.toml\n"
                        + "\n".join(subckts) + "\n")

    def mean(who, j, vec):
        ps = _of(probes, who, *items[j])
        return f"  let {vec}[{j}] = ({' + '.join(p.current for p in ps)}) / {len(ps)}"

    deck = folder / "sizing_dc.sp"
    deck.write_text(decks.render(
        "sizing_dc.sp", corner=corner.name, section=corner.section, vdd=float(corner.vdd),
        temperature=float(corner.temperature), models=models.resolve(), netlists=netlists.resolve(),
        tolerance=float(tolerance), max_iterations=int(max_iterations), items=len(items),
        params=".param " + " ".join(f"{p}=1" for p in params) if params else "* no factors",
        probes="\n".join(p.lines(corner.vdd) for p in probes),
        print_start="\n".join(f"let start_{p.label} = {p.current}\nprint start_{p.label}" for p in probes),
        targets="\n".join(mean("kit", j, "target").strip() for j in range(len(items))),
        alters="\n".join(f"    let x = s1[{j}]\n    alterparam {p} = $&x" for j, p in enumerate(params)),
        means="\n".join(mean("our", j, "mine") for j in range(len(items))),
        print_factors="\n".join(f"let x = s1[{j}]\necho \"factor_{p} = $&x\"" for j, p in enumerate(params)),
        print_end="\n".join(f"let end_{p.label} = {p.current}\nprint end_{p.label}" for p in probes)))
    return deck, probes, items, params


def _of(probes, who, cell, network):
    """The probes of one cell's network by one side (kit, ours or a named subcircuit)."""
    return [p for p in probes if p.who == who and p.cell == cell and p.network == network]


# --- reading the run -------------------------------------------------------------------------------

@dataclass(frozen=True)
class Network:
    """One cell's pull-up or pull-down at the corner: mean currents over its arcs (A)."""
    cell: str
    network: str
    kit: float          # the kit cell's
    before: float       # ours at the table's widths
    after: float        # ours at the factor
    factor: float       # the factor of its device type (1 in a run that only measures)


def read_log(text, deck, probes, items, params, solved=True):
    """{(cell, network): Network} and {probe label: (start A, end A)} from a sizing_dc.sp log.
    A value missing from the log, or a solve that did not converge, is a SimulationError naming it."""
    got = {}
    for name, value in ngspice.Run(deck, text, None).measures():
        got.setdefault(name, []).append(value)

    def one(name):
        if len(got.get(name, [])) != 1:
            raise SimulationError(f"{deck}: {name} found {len(got.get(name, []))} times in the log, expected once")
        return got[name][0]

    currents = {p.label: (one(f"start_{p.label}"), one(f"end_{p.label}")) for p in probes}
    factors = {p: one(f"factor_{p}") for p in params}
    if solved and one("converged") != 1:
        worst = got.get("worst", [float("nan")])[-1]
        raise SimulationError(f"{deck}: the sizing did not converge in {MAX_ITERATIONS} secant steps "
                              f"(worst |ours / kit - 1| {worst:.3g}, tolerance {TOLERANCE:g})")
    out = {}
    for (name, n), param in zip(items, params):
        def mean(who, at):
            vals = [currents[p.label][at] for p in _of(probes, who, name, n)]
            return sum(vals) / len(vals)
        f = factors[param]
        if not f > 0:
            raise SimulationError(f"{deck}: factor_{param} = {f:g} is not a positive factor")
        out[(name, n)] = Network(name, n, mean("kit", 0), mean("our", 0), mean("our", 1), f)
    return out, currents


def solve(kit, corner, folder, table=None):
    """The factors of every standard-Vt cell at `corner`: one ngspice process.
    Returns {(cell, network): Network}."""
    cells = {c.name: c.devices for c in standard_cells(table)}
    deck, probes, items, params = write_deck(kit, corner, folder, cells)
    r = ngspice.run(deck)
    return read_log(r.log, deck, probes, items, params)[0]


def rule_widths(solution, table=None):
    """{cell: {device: w}} the rule gives: each finger width times its type's factor, rounded to the
    0.01 um step; every lvt cell takes its standard-Vt cell's widths (its twin "with the same widths")."""
    table = table or cell_lib.CELLS
    out = {}
    for c in standard_cells(table):
        factor = {TYPE_OF[n]: solution[(c.name, n)].factor for n in NETWORKS}
        out[c.name] = {d.name: round(d.nf * round(d.w / d.nf * factor[device_type(d)] / WIDTH_STEP) * WIDTH_STEP,
                                     DIGITS) for d in c.devices}
    for c in table.values():
        if c.svt_twin:
            out[c.name] = dict(out[svt_name(c.name)])
    return out


def svt_name(lvt_name):
    return lvt_name.removesuffix("_LVT")


def width_mismatches(devices, rule):
    """The comparator: each device's width in the table against the rule's ({device: w}), as lines
    naming the device; [] when they agree (both on the 0.01 um step, so equal within WIDTH_ATOL)."""
    out = []
    for d in devices:
        if d.name not in rule:
            out.append(f"{d.name}: no width from the rule")
        elif abs(d.w - rule[d.name]) > WIDTH_ATOL:
            out.append(f"{d.name}: w = {d.w:g} um in cells.toml, the rule gives {rule[d.name]:g} um")
    return out


def sized(c, widths):
    """The cell's devices at `widths` ({device: w}), junctions rescaled."""
    return tuple(resize(d, widths[d.name]) for d in c.devices)


def measure_at(kit, corner, folder, widths, table=None):
    """Every cell at `widths` in one ngspice process (no solve): the standard-Vt cells against their
    kit cells, each lvt cell against its standard-Vt twin (every lvt model for its standard-Vt one)
    and against its standard-Vt cell. Returns ({(cell, network): Network} (after: ours at the
    widths), {lvt cell: {'twin' or 'svt': {network: lvt / that cell, mean currents}}})."""
    table = table or cell_lib.CELLS
    cells = {c.name: sized(c, widths[c.name]) for c in standard_cells(table)}
    extra = []
    for c in table.values():
        if c.svt_twin:
            devices = sized(c, widths[c.name])
            extra += [(c.name, c, devices, {}), (f"{c.name}_TWIN", c, devices, cell_lib.SVT_OF)]
    deck, probes, items, params = write_deck(kit, corner, folder, cells, extra, max_iterations=0)
    r = ngspice.run(deck)
    nets, currents = read_log(r.log, deck, probes, items, params, solved=False)

    def mean(who, cell, n):
        vals = [currents[p.label][0] for p in _of(probes, who, cell, n)]
        return sum(vals) / len(vals)
    ratios = {}
    for c in table.values():
        if c.svt_twin:
            lvt = {n: mean(c.name, c.name, n) for n in NETWORKS}
            ratios[c.name] = {"twin": {n: lvt[n] / mean(f"{c.name}_TWIN", c.name, n) for n in NETWORKS},
                              "svt": {n: lvt[n] / mean("our", svt_name(c.name), n) for n in NETWORKS}}
    return nets, ratios


# --- writing the widths ----------------------------------------------------------------------------

_ROW = re.compile(r'^(\s*\[)("(\w+)",\s*"(\w+)",\s*"\w+",\s*"\w+",\s*"\w+",\s*"\w+",\s*)([^\]]*)(\],?\s*)$')


def _row_numbers(d):
    return f"{d.w:.2f}, {d.l:.2f}, {d.nf:d}, {d.ad:g}, {d.as_:g}, {d.pd:g}, {d.ps:g}"


def apply(widths, cells_file=None, cell_dir=None):
    """Write `widths` ({cell: {device: w}}) into cells.toml (w and the rescaled junctions of each
    device row, nothing else) and the same values into each committed netlist (tests/cases/<cell>.sp,
    its header and layout kept). Returns the new table, checked: every netlist agrees with it."""
    cells_file = Path(cells_file or cell_lib.CELLS_FILE)
    cell_dir = Path(cell_dir or cell_lib.CELL_DIR)
    table = cell_lib.load(cells_file)
    new = {name: {d.name: d for d in sized(c, widths[name])} for name, c in table.items()}
    lines, section, done = [], None, set()
    for line in cells_file.read_text().splitlines(keepends=True):
        m = re.match(r"^\[(\w+)\]\s*$", line)
        if m:
            section = m.group(1)
        r = _ROW.match(line.rstrip("\n"))
        if r and section in new and r.group(3) in new[section]:
            d = new[section][r.group(3)]
            line = f"{r.group(1)}{r.group(2)}{_row_numbers(d)}{r.group(6)}\n"
            done.add((section, d.name))
        lines.append(line)
    missing = [f"{s} {n}" for s in new for n in new[s] if (s, n) not in done]
    if missing:
        raise PartivoltError(f"{cells_file}: device rows not found: {', '.join(missing)}")
    cells_file.write_text("".join(lines))
    table = cell_lib.load(cells_file)
    for c in table.values():
        path = cell_dir / f"{c.name}.sp"
        path.write_text(_netlist_at(path, c))
        problems = cell_lib.check_netlist(c, path)
        if problems:
            raise PartivoltError(f"{path}: {'; '.join(problems)}")
    return table


def _netlist_at(path, c):
    """The committed netlist's text with each device's w, ad, as, pd, ps set to the table's, in place:
    its header, order and layout stay (a device written source-first keeps its junctions swapped)."""
    lines = path.read_text().splitlines()
    declared = {d.name: d for d in c.devices}
    seen = set()
    for i, line in enumerate(lines):
        m = re.match(r"^X(\S+)\s+(\S+)\s+\S+\s+(\S+)\s", line, re.I)
        if not m or m.group(1) not in declared:
            continue
        d = declared[m.group(1)]
        swapped = (m.group(2), m.group(3)) == (d.source, d.drain) != (d.drain, d.source)
        values = {"w": d.w, "ad": d.as_ if swapped else d.ad, "as": d.ad if swapped else d.as_,
                  "pd": d.ps if swapped else d.pd, "ps": d.pd if swapped else d.ps}
        for key, v in values.items():
            line, n = re.subn(rf"(\s{key}\s*=\s*)\S+", lambda mm: f"{mm.group(1)}{v:g}", line, count=1, flags=re.I)
            if n != 1:
                raise PartivoltError(f"{path}: X{d.name} has no {key}=")
        lines[i] = line
        seen.add(d.name)
    missing = sorted(set(declared) - seen)
    if missing:
        raise PartivoltError(f"{path}: devices {', '.join(missing)} of the table are not in the netlist")
    return "\n".join(lines) + "\n"


# --- the figures -----------------------------------------------------------------------------------

def table_text(solution, rounded, widths, table=None):
    """The figures as a Markdown table: a row a cell and network (currents in uA)."""
    table = table or cell_lib.CELLS
    rows = ["| cell | network | kit cell (uA) | ours before (uA) | factor | ours solved (uA) "
            "| widths, rounded (um) | ours rounded (uA) | rounded / kit |",
            "|---|---|---|---|---|---|---|---|---|"]
    for (name, n), v in solution.items():
        r = rounded[(name, n)]
        ws = ", ".join(f"{d.name} {widths[name][d.name]:.2f}" for d in table[name].devices
                       if device_type(d) == TYPE_OF[n])
        rows.append(f"| {name} | pull-{n} ({TYPE_OF[n]}) | {v.kit * 1e6:.2f} | {v.before * 1e6:.2f} | "
                    f"{v.factor:.6g} | {v.after * 1e6:.2f} | {ws} | {r.after * 1e6:.2f} | {r.after / r.kit:.4f} |")
    return "\n".join(rows)


def main(argv=None):
    from .. import spec as spec_mod
    from ..kit import Kit
    from ..workdirs import run, run_dir
    args = list(sys.argv[1:] if argv is None else argv)
    write = "--apply" in args
    names = [a for a in args if a != "--apply"]
    try:
        spec = spec_mod.load()
        kit = Kit(spec.kit)
        corner = spec.corner(names[0] if names else None)
        with run("sizing"):
            solution = solve(kit, corner, run_dir(corner.name, "sizing", "solve"))
            widths = rule_widths(solution)
            rounded, ratios = measure_at(kit, corner, run_dir(corner.name, "sizing", "rounded"), widths)
            present = {c.name: {d.name: d.w for d in c.devices} for c in cell_lib.CELLS.values()}
            _, ratios_before = measure_at(kit, corner, run_dir(corner.name, "sizing", "present"), present)
        print(f"corner {corner.name}: section {corner.section}, {corner.vdd:g} V, {corner.temperature:g} C")
        print(table_text(solution, rounded, widths))
        for ref, what in (("twin", "its standard-Vt twin"), ("svt", "its standard-Vt cell")):
            print(f"\nlvt cell / {what}, mean saturation current (table's widths -> rule's widths):")
            for name, r in ratios.items():
                b = ratios_before[name][ref]
                print(f"  {name}: pull-up {b['up']:.3f} -> {r[ref]['up']:.3f}, "
                      f"pull-down {b['down']:.3f} -> {r[ref]['down']:.3f}")
        if write:
            apply(widths)
            print(f"written: {cell_lib.CELLS_FILE.name} and {len(widths)} netlists in tests/cases")
    except PartivoltError as e:
        print(e, file=sys.stderr)
        return e.exit_code
    return 0


if __name__ == "__main__":
    sys.exit(main())
