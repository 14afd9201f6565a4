"""The independent check of the p.u.l. R: an ngspice run of the kit's own metal resistor device
(bus_res_m1.sp) of the bus wire's width and length at the corner temperature."""
from pathlib import Path

from ..decks import render
from ..sim.ngspice import run
from .resistance import device_for

KIT_SECTION = "kit_section.spice"
VOLTS = 1.0


def ngspice_r(kit, corner, layer, width, length, workdir):
    """Resistance (ohm) of the kit's `layer` resistor W x L um at corner.temperature, by ngspice."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    kit.write_section(corner.section, workdir / KIT_SECTION)
    deck = workdir / "bus_res_m1.sp"
    deck.write_text(render("bus_res_m1.sp", device=device_for(layer), width=width, length=length,
                           temperature=corner.temperature, volts=VOLTS, kit_section=KIT_SECTION))
    current = run(deck).measure("i_wire")
    return VOLTS / abs(current)
