"""The bus case files: the p.u.l. matrices of a WireModel as TOML, and its fully coupled deck.

One pair a bus and corner, tests/cases/bus<lines>_<layer>_<corner>.toml and .sp (bus4_met1_* the
spec's [bus] at every corner, bus12_met1_* its [buses.bus12] at the default corner). Written by partivolt
(`write`, `write_case_files`), read back with `read`; units as the keys say (ohm/um, pH/um,
fF/um): round numbers a reader can check against docs/wire-model.md.
"""
import tomllib
from pathlib import Path

import numpy as np

from .. import REPO_DIR
from . import WireModel

PH, FF = 1e-12, 1e-15
CASES = REPO_DIR / "tests" / "cases"


def case_paths(corner, bus=None):
    """(toml, deck) of a corner's committed bus case; bus: a spec bus table (default the 4-line one)."""
    stem = f"bus{int(bus['lines'])}_{bus['layer']}" if bus else "bus4_met1"
    return CASES / f"{stem}_{corner.name}.toml", CASES / f"{stem}_{corner.name}.sp"


def _row(values, fmt="{:.6g}"):
    return "[" + ", ".join(fmt.format(float(v)) for v in values) + "]"


def _matrix(m):
    return "[\n" + "".join(f"  {_row(r)},\n" for r in m) + "]"


def write(model, path, corner, sources):
    """Write `model` (a WireModel at `corner`) with a `sources` dict {quantity: where it came from}."""
    n = model.lines
    cc = -model.c.copy()
    np.fill_diagonal(cc, 0.0)
    cc += 0.0                       # no '-0' in the file
    text = [
        f"# Bus case: {n} lines of {model.layer}, {model.length:g} um, p.u.l. matrices at corner {corner.name}.",
        "# Written by partivolt.wire.case.write from partivolt.wire.model.build; docs/wire-model.md.",
        "",
        "[bus]",
        f'layer = "{model.layer}"',
        f"lines = {n}",
        f"length = {model.length:g}            # um",
        f"segments = {model.segments}",
        f'corner = "{corner.name}"',
        f'rc_corner = "{corner.rc_corner}"',
        f"temperature = {model.temperature:g}        # C, of r",
        "",
        "[sources]",
        *[f'{k} = "{v}"' for k, v in sources.items()],
        "",
        "[r]",
        f"ohm_per_um = {_row(model.r)}",
        "",
        "[l]                      # partial inductance, self on the diagonal",
        f"ph_per_um = {_matrix(model.l / PH)}",
        "",
        "[c]",
        f"ground_ff_per_um = {_row(model.c_ground() / FF)}",
        f"coupling_ff_per_um = {_matrix(cc / FF)}",
        "",
    ]
    Path(path).write_text("\n".join(text))
    return Path(path)


def read(path):
    """(WireModel, the file's dict) from a bus case file."""
    with open(path, "rb") as f:
        d = tomllib.load(f)
    b = d["bus"]
    model = WireModel.from_caps(length=float(b["length"]), segments=int(b["segments"]),
                                r=np.array(d["r"]["ohm_per_um"], float),
                                l=np.array(d["l"]["ph_per_um"], float) * PH,
                                c_ground=np.array(d["c"]["ground_ff_per_um"], float) * FF,
                                c_coupling=np.array(d["c"]["coupling_ff_per_um"], float) * FF,
                                temperature=float(b["temperature"]), layer=b["layer"])
    return model, d


def fresh_model(kit, spec, corner, workdir, caps=None):
    """(WireModel, RcCaps, sources) of the spec's bus at `corner`.

    caps : capacitance.RcCaps of corner.rc_corner, or None to draw the bus and extract it at that
        RC corner (partivolt.layout) in `workdir`.
    """
    from ..layout.bus import draw
    from ..layout.signoff import extract_rc
    from .geometry import cross_section, techlef
    from .model import build
    from .resistance import kit_resistor
    bus = spec.bus
    workdir = Path(workdir)
    if caps is None:
        layout = draw(kit, workdir / "draw", lines=int(bus["lines"]), length=float(bus["length"]),
                      layer=bus["layer"])
        caps = extract_rc(kit, layout, corner.rc_corner, workdir / "extract")
    model = build(kit, spec, corner, caps)
    xs = cross_section(kit, corner.rc_corner, bus["layer"])
    res = kit_resistor(kit, corner.section, bus["layer"], rc_corner=corner.rc_corner)
    sources = {
        "r": f"{res.device} of the kit ({', '.join(Path(f).name for f in res.files)}): rsh {res.rsh:g} "
             f"ohm/sq, dw {res.dw:g} um, tc1 {res.tc1:g}, tc2 {res.tc2:g}, tref {res.tref:g} C; "
             f"W {xs.width:g} um (Magic tech met1.1); RC corner {corner.rc_corner}",
        "l": f"Hoer-Love exact partial inductance of {xs.width:g} x {xs.thickness:g} um bars "
             f"(THICKNESS of {techlef(kit, corner.rc_corner).name}), pitch {xs.pitch:g} um, length "
             f"{model.length:g} um",
        "c": f"RC corner {corner.rc_corner}: {caps.source} (partivolt.layout.signoff.extract_rc), "
             f"both of the drawn bus, plain metal",
    }
    return model, caps, sources


def case_deck(kit, spec, corner, model):
    """The bus case's deck text: the fully coupled bus, pattern 'single', the default stimulus."""
    from ..wrtp.netlist import full_deck
    from ..wrtp.patterns import pattern, stimulus
    p = pattern(spec, "single")
    return full_deck(spec, corner, model, p, stimulus(kit, spec, corner, model))


def write_case_files(kit, spec, corner, workdir, caps=None):
    """Regenerate a corner's committed bus case: the p.u.l. matrices (TOML) and the full bus deck."""
    model, _, sources = fresh_model(kit, spec, corner, workdir, caps)
    toml_path, deck_path = case_paths(corner, spec.bus)
    write(model, toml_path, corner, sources)
    committed, _ = read(toml_path)      # the deck is rendered from the rounded values the file holds
    deck_path.write_text(case_deck(kit, spec, corner, committed))
    return toml_path, deck_path
