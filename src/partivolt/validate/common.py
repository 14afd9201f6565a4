"""What every validation deck needs: the kit's section written out, the cell's ports, supplies."""
from pathlib import Path

from ..char.cells import cell as cell_spec
from ..errors import PartivoltError


def models_file(kit, corner, folder):
    """The corner's process section as plain .param/.include lines, in the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return kit.write_section(corner.section, folder / f"section_{corner.section}.spice")


def deck_values(kit, corner, cell_name, folder):
    """Placeholders shared by the val_*.sp decks."""
    c = cell_spec(cell_name)
    return {"cell": c.name, "cell_file": c.file, "ports": " ".join(c.ports), "output": c.output,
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
