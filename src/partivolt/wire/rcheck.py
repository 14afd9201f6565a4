"""The independent check of the wire model's R(T): ngspice runs the kit's own metal resistor
(bus_res_m1.sp) of the bus wire's width and length at every temperature in one process.

The reference shares nothing with the model but the kit's model card: the RC corner's resistor
comes from the kit's own section that carries it (min -> ll, nom -> tt, max -> hh, each including
parameters_res_low / nom / high), not from the model's swap of includes; ngspice evaluates rsh, dw,
tc1 and tc2 itself; the reference temperature is read from the card's text by a regular expression
here, not through `wire.spiceparams`. The kit states tref = 30 C; ngspice ignores `tref` and would
take TNOM = 27 C, so the deck sets `.options tnom` to the card's tref (docs/metal-r.md).

A model value is held to acceptance.RT_REL (0.1 %) of ngspice's at each temperature, relative:
|r_model / r_ngspice - 1| <= RT_REL (the comparator `within`).
"""
import dataclasses
import re
from dataclasses import dataclass
from pathlib import Path

from ..acceptance import RT_REL
from ..decks import render
from ..errors import NoKit, SimulationError
from ..sim.ngspice import run
from ..views import speccheck
from .model import build
from .resistance import device_for, parameters_file

CHECK_TEMPERATURES = (-40.0, 25.0, 100.0, 125.0)  # C, beside every corner's own temperature
# the kit's sections whose resistor parameters are those of each RC corner
KIT_SECTION = {"min": "ll", "nom": "tt", "max": "hh"}
KIT_SECTION_FILE = "kit_section.spice"
NGSPICE_DEFAULT_TNOM = 27.0                        # C, ngspice's TNOM when no option sets it
VOLTS = 1.0
_TNOM_LINE = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)\s+and\s+TNOM\s*=\s*(\S+)")


@dataclass(frozen=True)
class KitR:
    """ngspice's resistance of the kit's resistor at each temperature."""
    rc_corner: str
    section: str       # the kit's section run
    tnom: float        # C, ngspice's reference temperature in the run
    ohm: dict          # {temperature C: ohm}
    deck: Path


def card_tref(section_file, device):
    """The `tref` (C) written on the `.model device` card of the files a written section includes."""
    for line in Path(section_file).read_text().splitlines():
        m = re.match(r'\.include\s+"([^"]+)"', line)
        if not m:
            continue
        text = Path(m.group(1)).read_text()
        card = re.search(rf"^\.model\s+{re.escape(device)}\s.*$", text, re.M | re.I)
        if card:
            tref = re.search(r"\btref\s*=\s*([-+\d.eE]+)", card.group(0), re.I)
            if not tref:
                raise NoKit(f"{m.group(1)}: .model {device} states no tref")
            return float(tref.group(1))
    raise NoKit(f"no .model {device} in the files {section_file} includes")


def ngspice_r_t(kit, rc_corner, layer, width, length, temperatures, workdir, tnom=None):
    """R (ohm) of the kit's `layer` resistor W x L um at each temperature (C), one ngspice process.

    Parameters
    ----------
    rc_corner : min / nom / max: runs the kit's section KIT_SECTION[rc_corner].
    width, length : um.
    temperatures : iterable of C.
    tnom : C, ngspice's reference temperature; None takes the card's tref (the kit's intent).

    Returns
    -------
    KitR. Raises SimulationError naming the deck if a temperature is missing or ngspice ran at
    another TNOM than asked.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    section = KIT_SECTION[rc_corner]
    written = kit.write_section(section, workdir / KIT_SECTION_FILE)
    want_file = parameters_file(rc_corner)
    if not re.search(rf"/{re.escape(want_file)}\"", written.read_text()):
        raise NoKit(f"{kit.name}: section {section} does not include {want_file}")
    device = device_for(layer)
    source = "set by the caller (e.g. ngspice's default, to compare with the formula there)"
    if tnom is None:
        tnom, source = card_tref(written, device), f"the tref of the kit's .model {device} card"
    temps = [float(t) for t in temperatures]
    deck = workdir / "bus_res_m1.sp"
    deck.write_text(render("bus_res_m1.sp", device=device, width=float(width), length=float(length),
                           section=section, parameters_file=want_file, rc_corner=rc_corner,
                           temperatures=" ".join(f"{t:g}" for t in temps), volts=VOLTS,
                           tnom=float(tnom), tnom_source=source, kit_section=KIT_SECTION_FILE))
    result = run(deck)
    ohm = read_run(deck, result.log, result.measures(), temps, float(tnom))
    return KitR(rc_corner=rc_corner, section=section, tnom=float(tnom), ohm=ohm, deck=deck)


def read_run(deck, log, measures, temperatures, tnom):
    """{T: ohm} of a run of bus_res_m1.sp, after checking that ngspice ran every asked temperature at
    the asked TNOM (its "Doing analysis at TEMP = .. and TNOM = .." lines) and printed each once.
    Anything else is a SimulationError naming the deck."""
    used = {float(t): float(n) for t, n in _TNOM_LINE.findall(log)}
    if sorted(used) != sorted(set(temperatures)) or any(abs(n - tnom) > 1e-9 for n in used.values()):
        raise SimulationError(f"{deck}: ngspice ran at TEMP/TNOM {used}, asked {temperatures} at TNOM {tnom}")
    ts = [v for n, v in measures if n == "t_wire"]
    rs = [v for n, v in measures if n == "r_wire"]
    if len(rs) != len(temperatures) or ts != [float(t) for t in temperatures]:
        raise SimulationError(f"{deck}: printed temperatures {ts} and {len(rs)} resistances, "
                              f"asked {temperatures}")
    return dict(zip(ts, rs))


def relative_error(model, reference):
    """|model / reference - 1|."""
    return abs(float(model) / float(reference) - 1.0)


def within(error):
    """The R(T) comparator: an error (relative) passes at or below RT_REL."""
    return error <= RT_REL


def spef_r_mismatches(text, reference_ohm, lines, what):
    """Each of the SPEF's `lines` bus nets' total R against one reference (ohm), within RT_REL."""
    return speccheck.spef_r_mismatches(text, [float(reference_ohm)] * int(lines), RT_REL, what)


def pipeline_r(kit, spec, corner, caps, temperatures):
    """{T: (N,) ohm} of each bus line as the wire model gets it (model.build at T), times length.
    `caps`: model.build's capacitance input of corner.rc_corner (R does not depend on it)."""
    out = {}
    for t in temperatures:
        m = build(kit, spec, dataclasses.replace(corner, temperature=float(t)), caps)
        out[float(t)] = m.r * m.length
    return out


def temperature_tag(t):
    """-40 -> 'n40C', 25 -> '25C' (as the kit names its corners)."""
    return f"{'n' if t < 0 else ''}{abs(t):g}C"
