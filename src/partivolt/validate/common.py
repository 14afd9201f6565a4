"""What every validation deck needs: the kit's section written out, the cell's ports, supplies,
and the cell's netlist written from its device table (cells.toml), never the committed netlist the
characteriser reads: the reference must not share what it checks. A deck may instead simulate
another subcircuit given as a file and its port order (a kit cell: partivolt.validate.kitfloor)."""
from pathlib import Path

from ..char.cells import cell as cell_spec
from ..char.cells import reference_netlist
from ..errors import PartivoltError


def models_file(kit, corner, folder):
    """The corner's process section as plain .param/.include lines, in the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return kit.write_section(corner.section, folder / f"section_{corner.section}.spice")


def deck_values(kit, corner, cell_name, folder, svt_twin=False, netlist=None, ports=None, output=None):
    """Placeholders shared by the val_*.sp decks; writes the cell's reference netlist into `folder`
    (svt_twin: an lvt cell's standard-Vt twin, its independent reference).

    netlist, ports, output: simulate instead the subcircuit `cell_name` of another netlist file (a kit
    cell's), instantiated in its own port order `ports` (pin names), its output pin `output`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is not None:
        if svt_twin or not ports or not output:
            raise PartivoltError(f"{cell_name}: a netlist of another subcircuit needs its ports and output "
                                 "(and has no svt twin)")
        if not Path(netlist).is_file():
            raise PartivoltError(f"{cell_name}: no netlist {netlist}")
        cell_file, ports, out = Path(netlist).resolve(), tuple(ports), output
    else:
        c = cell_spec(cell_name)
        cell_file = folder / f"ref_{c.name}{'_svt_twin' if svt_twin else ''}.sp"
        cell_file.write_text(reference_netlist(c, svt_twin))
        cell_file, ports, out = cell_file.resolve(), c.ports, c.output
    return {"cell": cell_name, "cell_file": cell_file, "ports": " ".join(ports), "output": out,
            "models": models_file(kit, corner, folder), "corner": corner.name,
            "section": corner.section, "vdd": corner.vdd, "temperature": corner.temperature}


def side_sources(side, vdd):
    """One DC source a held side input: {'B': 1} -> 'VSIDE_B B 0 1.8'."""
    lines = []
    for pin, value in side.items():
        if value not in (0, 1):
            raise PartivoltError(f"side input {pin}: logic value {value!r} is not 0 or 1")
        lines.append(f"VSIDE_{pin} {pin} 0 {vdd * value:.9g}")
    return "\n".join(lines) or "* no side inputs"


def side_text(side):
    return ", ".join(f"{p}={v}" for p, v in side.items()) or "none"
