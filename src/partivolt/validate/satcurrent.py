"""Saturation currents of a cell and of the kit cell it drops in for, measured apart from the sizing
rule (partivolt.char.sizing): its own deck (decks/val_sat_current.sp), our committed netlist (the
one the characteriser reads) and the kit's shipped plain netlist, one operating point a network.

    currents(kit, corner, cell_name, folder) -> {'ours': {'up': A, 'down': A}, 'kit': {...}}

each the mean over the cell's arcs, as the rule takes it (docs/cells.md, "The sizing rule").
"""
from pathlib import Path

import numpy as np

from ..char import logic as char_logic
from ..char.cells import cell as cell_spec
from ..decks import render
from ..errors import PartivoltError, SimulationError
from ..sim.ngspice import run_many
from .common import models_file, side_sources, side_text
from .kitfloor import plain_netlist


def _deck(kit, corner, c, arc, netlist, ports, name, kind, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    high = char_logic.evaluate(c.function, {**arc.side, arc.related_pin: 1})
    vin_up = corner.vdd if high else 0.0          # the input level that drives the output high
    deck = folder / f"sat_{name}_{arc.related_pin}.sp"
    deck.write_text(render("val_sat_current.sp", cell=name, netlist_kind=kind, related_pin=arc.related_pin,
                           output=c.output, side_text=side_text(arc.side), corner=corner.name,
                           section=corner.section, vdd=corner.vdd, temperature=corner.temperature,
                           vin_up=vin_up, vin_down=corner.vdd - vin_up, models=models_file(kit, corner, folder),
                           cell_file=Path(netlist).resolve(), side_sources=side_sources(arc.side, corner.vdd),
                           ports=" ".join(ports)))
    return deck


def currents(kit, corner, cell_name, folder, netlist=None):
    """{'ours': {'up', 'down'}, 'kit': {'up', 'down'}} (A) of a standard-Vt cell and its kit cell;
    `netlist`: our netlist to measure in place of the committed one (same subcircuit and ports)."""
    c = cell_spec(cell_name)
    if not c.kit_cell:
        raise PartivoltError(f"{cell_name} names no kit cell")
    folder = Path(folder)
    kit_file, kit_ports = plain_netlist(kit, c.kit_cell, folder / "kit" / f"{c.kit_cell}.sp")
    sides = {"ours": (netlist or c.file, c.ports, c.name), "kit": (kit_file, kit_ports, c.kit_cell)}
    decks = [(who, _deck(kit, corner, c, arc, f, ports, name, who, folder / who))
             for who, (f, ports, name) in sides.items() for arc in c.arcs]
    got = {"ours": {"up": [], "down": []}, "kit": {"up": [], "down": []}}
    for (who, deck), r in zip(decks, run_many([d for _, d in decks])):
        for network in ("up", "down"):
            value = r.measure(f"i_{network}")
            if not value > 0:
                raise SimulationError(f"{deck}: i_{network} = {value:g} A: the {network} network does not "
                                      f"drive the output as the function says")
            got[who][network].append(value)
    return {who: {n: float(np.mean(v)) for n, v in d.items()} for who, d in got.items()}
