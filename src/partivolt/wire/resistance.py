"""Per-unit-length resistance of a metal wire from the kit's own resistor model, read at run time.

The kit models a metal wire as `sky130_fd_pr__res_generic_m<n>` (models_resistors.spice):
rsh (ohm/square), dw (m, narrowing a side), tc1, tc2 and tref (C). rsh and part of dw come from
the `parameters_res_<low|nom|high>.spice` that goes with the RC corner (min -> low, nom -> nom,
max -> high, as the kit's own `ll` / `tt` / `hh` sections pair them); the process section
(tt/ss/ff) gives every other file.

    r(T) = rsh / (W - 2 dw) * (1 + tc1 (T - tref) + tc2 (T - tref)^2)        [ohm/um, W in um]

tref is the kit's reference temperature (30 C for the metals). ngspice 45 ignores the model's
`tref` ("unrecognized parameter") and uses its TNOM (27 C) instead; the check deck sets
`.options tnom` to the kit's tref (docs/metal-r.md).
"""
import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import NoKit
from . import spiceparams

LAYER_DEVICE = "sky130_fd_pr__res_generic_m{n}"
# the kit's resistor parameter file of each RC corner (its ll / tt / hh sections pair them the same way)
RES_PARAMETERS = {"min": "low", "nom": "nom", "max": "high"}
_PARAMS_PREFIX = "parameters_res_"
_MODELS_FILE = "models_resistors.spice"


@dataclass(frozen=True)
class WireResistor:
    """The kit's metal resistor model, evaluated for one process section and RC corner."""
    device: str
    rsh: float        # ohm/square
    dw: float         # um, narrowing on each side
    tc1: float        # 1/C
    tc2: float        # 1/C^2
    tref: float       # C
    files: tuple      # the kit files read
    rc_corner: str = "nom"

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


def parameters_file(rc_corner):
    """'max' -> 'parameters_res_high.spice'."""
    if rc_corner not in RES_PARAMETERS:
        raise ValueError(f"RC corner '{rc_corner}' is not one of {tuple(RES_PARAMETERS)}")
    return f"{_PARAMS_PREFIX}{RES_PARAMETERS[rc_corner]}.spice"


def kit_resistor(kit, section, layer="met1", rc_corner="nom"):
    """Read the resistor model of `layer` from the kit.

    Parameters
    ----------
    kit : partivolt.kit.Kit
    section : str
        Process section of the combined library (tt, ss, ff, ...): its `.param` lines and files.
    layer : str
        met1 .. met5.
    rc_corner : str
        min / nom / max: the section's `parameters_res_*.spice` include is replaced by the one of
        this RC corner (low / nom / high).

    Returns
    -------
    WireResistor (rsh ohm/sq, dw um, tc1 1/C, tc2 1/C^2, tref C) with the files read.
    """
    wanted = parameters_file(rc_corner)
    files, text, swapped = [str(kit.combined_lib)], [], 0
    for line in kit.section_lines(section):
        m = re.match(r'\.include\s+"?([^"\s]+)"?', line, re.I)
        if not m:
            text.append(line)
            continue
        path = Path(m.group(1))
        if path.name.startswith(_PARAMS_PREFIX):
            path, swapped = path.with_name(wanted), swapped + 1
        if path.name.startswith(_PARAMS_PREFIX) or path.name == _MODELS_FILE:
            if not path.is_file():
                raise NoKit(f"{kit.name}: missing {path}")
            files.append(str(path))
            text += path.read_text().splitlines()
    if swapped != 1:
        raise NoKit(f"{kit.name}: section '{section}' includes {swapped} {_PARAMS_PREFIX}*.spice files, "
                    f"expected one")
    if not any(Path(f).name == _MODELS_FILE for f in files):
        raise NoKit(f"{kit.name}: section '{section}' does not include {_MODELS_FILE}")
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
                        tc2=values["tc2"], tref=values["tref"], files=tuple(files), rc_corner=rc_corner)
