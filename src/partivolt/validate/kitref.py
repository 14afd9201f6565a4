"""Our tables against the kit's own cell of the same function and size, read at run time.

Each standard-Vt cell names its kit cell in cells.toml (`reference`); lvt cells have none (the kit
ships no lvt cells: partivolt.validate.lvtref is their second reference).
The kit's Liberty is 12 MB: only the reference cells are cut out of its text and parsed.
Its tables are interpolated (bilinear, as an STA tool does) at our table points that lie inside
the kit's range, and the median |error| a table is the figure. Nothing of these tables is written
anywhere: they stay in memory for the comparison.
"""
import numpy as np

from ..char.cells import CELLS
from .bounds import median_relative
from .libread import ENTRIES, read_cells

KIT_CELL = {name: c.kit_cell for name, c in CELLS.items() if c.kit_cell}


def kit_cells(kit, corner, names=None):
    """The kit's reference cells for our cells, {our name: libread.Cell}."""
    names = list(names or KIT_CELL)
    cut = read_cells(kit.sc_hd_liberty(corner.reference_liberty), [KIT_CELL[n] for n in names])
    return {n: cut[KIT_CELL[n]] for n in names}


def compare_arc(our_arc, kit_arc):
    """Median |ours / kit - 1| a Liberty entry type, over our points inside the kit's table.

    Returns
    -------
    dict
        entry name -> Verdict (bounds.median_relative).
    """
    out = {}
    for entry in (e for e in ENTRIES if e in our_arc.tables):     # a left-out edge has no table
        ours, ref = our_arc.tables[entry], kit_arc.tables[entry]
        mine, theirs = [], []
        for i, s in enumerate(ours.index_1):
            for j, c in enumerate(ours.index_2):
                if ref.index_1[0] <= s <= ref.index_1[-1] and ref.index_2[0] <= c <= ref.index_2[-1]:
                    mine.append(ours.values[i, j])
                    theirs.append(ref.at(s, c))
        if not mine:
            raise ValueError(f"{entry}: no table point of ours inside the kit's table")
        out[entry] = median_relative(np.array(mine), np.array(theirs))
    return out
