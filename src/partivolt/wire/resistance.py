"""Per-unit-length resistance of a metal wire from the kit's own resistor model, read at run time.

The kit models a metal wire as `sky130_fd_pr__res_generic_m<n>` (models_resistors.spice):
rsh (ohm/square), dw (m, narrowing a side), tc1, tc2 and tref (C), with values from the
parameters_res_<corner>.spice file that the corner's section of sky130.lib.spice includes.

    r(T) = rsh / (W - 2 dw) * (1 + tc1 (T - tref) + tc2 (T - tref)^2)        [ohm/um, W in um]

ngspice 45 takes the same rsh, dw, tc1 and tc2 but warns "unrecognized parameter (tref)" and
uses TNOM (27 C) instead: at 25 C its value is 0.97 % above the formula's (docs/wire-model.md).
"""
from dataclasses import dataclass
from pathlib import Path

from ..errors import NoKit
from . import spiceparams

LAYER_DEVICE = "sky130_fd_pr__res_generic_m{n}"
# the section's files that hold the resistor parameters and models
_RES_FILES = ("parameters_res_", "models_resistors")


@dataclass(frozen=True)
class WireResistor:
    """The kit's metal resistor model, evaluated for one process section."""
    device: str
    rsh: float        # ohm/square
    dw: float         # um, narrowing on each side
    tc1: float        # 1/C
    tc2: float        # 1/C^2
    tref: float       # C
    files: tuple      # the kit files read

    def r_per_um(self, width, temperature):
        """ohm/um of a wire `width` um wide at `temperature` C."""
        weff = width - 2.0 * self.dw
        if weff <= 0:
            raise ValueError(f"width {width} um is not above 2 dw = {2 * self.dw:.4g} um")
        dt = temperature - self.tref
        return self.rsh / weff * (1.0 + self.tc1 * dt + self.tc2 * dt * dt)


def device_for(layer):
    """'met1' -> 'sky130_fd_pr__res_generic_m1'."""
    if not (layer.startswith("met") and layer[3:].isdigit()):
        raise ValueError(f"'{layer}' is not a metal layer (met1 .. met5)")
    return LAYER_DEVICE.format(n=layer[3:])


def kit_resistor(kit, section, layer="met1"):
    """Read the resistor model of `layer` for the process `section` (e.g. 'tt') from the kit."""
    lines = kit.section_lines(section)
    files, text = [], list(lines)
    for line in lines:
        if line.lower().startswith(".include"):
            path = Path(line.split(None, 1)[1].strip().strip('"'))
            if path.name.startswith(_RES_FILES):
                files.append(path)
                text += path.read_text().splitlines()
    device = device_for(layer)
    params = spiceparams.parse_params(text)
    kind, model = spiceparams.parse_model(text, device)
    if kind not in ("r", "res"):
        raise ValueError(f"{device} is a '{kind}' model, not a resistor")
    values = {}
    for key in ("rsh", "dw", "tc1", "tc2", "tref"):
        if key not in model:
            raise NoKit(f"{kit.name}: .model {device} has no {key}")
        values[key] = spiceparams.evaluate(model[key], params)
    return WireResistor(device=device, rsh=values["rsh"], dw=values["dw"] * 1e6, tc1=values["tc1"],
                        tc2=values["tc2"], tref=values["tref"], files=tuple(str(f) for f in files))
