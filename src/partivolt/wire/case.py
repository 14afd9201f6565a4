"""The bus case file (tests/cases/bus4_met1.toml): the p.u.l. matrices of a WireModel as TOML.

Written by partivolt (`write`), read back with `read`; units as the keys say (ohm/um, pH/um,
fF/um): round numbers a reader can check against docs/wire-model.md.
"""
import tomllib
from pathlib import Path

import numpy as np

from . import WireModel

PH, FF = 1e-12, 1e-15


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


def fresh_model(kit, spec, corner, workdir):
    """(WireModel, BusCap, sources) of the spec's bus: draw it, extract it (partivolt.layout), build."""
    from ..layout.bus import draw
    from ..layout.signoff import extract
    from .geometry import cross_section, techlef
    from .model import build
    from .resistance import kit_resistor
    bus = spec.bus
    workdir = Path(workdir)
    layout = draw(kit, workdir / "draw", lines=int(bus["lines"]), length=float(bus["length"]),
                  layer=bus["layer"])
    cap = extract(kit, layout, workdir / "extract")
    model = build(kit, spec, corner, cap)
    xs = cross_section(kit, corner.rc_corner, bus["layer"])
    res = kit_resistor(kit, corner.section, bus["layer"])
    sources = {
        "r": f"{res.device} of the kit ({', '.join(Path(f).name for f in res.files)}): rsh {res.rsh:g} "
             f"ohm/sq, dw {res.dw:g} um, tc1 {res.tc1:g}, tc2 {res.tc2:g}, tref {res.tref:g} C; "
             f"W {xs.width:g} um (Magic tech met1.1)",
        "l": f"Hoer-Love exact partial inductance of {xs.width:g} x {xs.thickness:g} um bars "
             f"(THICKNESS of {techlef(kit, corner.rc_corner).name}), pitch {xs.pitch:g} um, length "
             f"{model.length:g} um",
        "c": "Magic extraction of the drawn bus, plain metal (partivolt.layout.signoff.extract)",
    }
    return model, cap, sources


def case_deck(kit, spec, corner, model):
    """The bus case's deck text: the fully coupled bus, pattern 'single', the default stimulus."""
    from ..wrtp.netlist import full_deck
    from ..wrtp.patterns import pattern, stimulus
    stim = stimulus(spec, corner, kit.liberty_header(corner.reference_liberty))
    return full_deck(spec, corner, model, pattern(spec, "single"), stim)


def write_case_files(kit, spec, corner, workdir, toml_path, deck_path):
    """Regenerate the committed bus case: the p.u.l. matrices (TOML) and the full bus deck."""
    model, _, sources = fresh_model(kit, spec, corner, workdir)
    write(model, toml_path, corner, sources)
    model, _ = read(toml_path)          # the deck is rendered from the rounded values the file holds
    Path(deck_path).write_text(case_deck(kit, spec, corner, model))
    return Path(toml_path), Path(deck_path)
