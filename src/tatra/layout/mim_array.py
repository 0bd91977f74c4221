"""cmim unit arrays: one unit size, plates joined across the array, each plate labelled (um).

The units sit at the pitch where their Metal5 bottom plates abut, so the bottom plate is one piece, and
a TopMetal1 sheet over the whole array joins the top plates: the gaps between units are narrower than
TM1.b would allow two plates apart, and the 1.2 um strips of metal between the MIMs stay far below the
width at which Slt.c asks for slits.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from tatra.layout import pcells
from tatra.layout.pcells import TEXT_DATATYPE, place, snap, um

# Metal5 of the cmim PCell beyond its MIM on every side
PLATE_MARGIN = 0.6


class ArrayError(ValueError):
    """An array that can't be drawn as asked."""


@dataclass
class MimArray:
    """A drawn array: its cell, and in the cell's own um its units' MIMs and its two plates."""
    cell: kdb.Cell
    mims: list[kdb.DBox]
    top: kdb.DBox          # TopMetal1 sheet over the top plates
    bottom: kdb.DBox       # Metal5, the joined bottom plates
    top_net: str
    bottom_net: str

    def moved(self, x: float, y: float) -> "MimArray":
        return MimArray(self.cell, [mim.moved(x, y) for mim in self.mims], self.top.moved(x, y),
                        self.bottom.moved(x, y), self.top_net, self.bottom_net)


def pitch(width_um: float, length_um: float) -> tuple[float, float]:
    return snap(width_um + 2 * PLATE_MARGIN), snap(length_um + 2 * PLATE_MARGIN)


def shape(count: int, columns: int) -> tuple[int, int]:
    """Columns and rows of an array of `count` units at most `columns` wide."""
    if count < 1:
        raise ArrayError(f"count {count}: an array holds at least one unit")
    if columns < 1:
        raise ArrayError(f"columns {columns}: at least one")
    columns = min(columns, count)
    return columns, -(-count // columns)


def mim_array(layout: kdb.Layout, name: str, width_um: float, length_um: float, count: int, columns: int,
              top_net: str, bottom_net: str) -> MimArray:
    """`count` cmim units of width_um x length_um, row by row from the lower left, at most `columns` a row.

    A short last row is centred under the full ones. The plates carry text labels with their nets."""
    if layout.cell(name) is not None:
        raise ArrayError(f"cell {name} is there already")
    if width_um * length_um > 5625.0 + 1e-9:
        raise ArrayError(f"unit {width_um:g} x {length_um:g} um: over the 5625 um2 of one MIM (MIM.g)")
    unit = pcells.variant(layout, "cmim", w=um(width_um * 1e-6), l=um(length_um * 1e-6))
    mim = pcells.layer_bbox(unit, "MIM")
    plate = pcells.layer_bbox(unit, "TopMetal1")
    columns, rows = shape(count, columns)
    step_x, step_y = pitch(mim.width(), mim.height())
    cell = layout.create_cell(name)
    mims = []
    for index in range(count):
        row, column = divmod(index, columns)
        in_row = min(columns, count - row * columns)
        x = snap((column + (columns - in_row) / 2) * step_x)
        y = snap(row * step_y)
        place(cell, unit, x, y)
        mims.append(mim.moved(x, y))
    left, right = min(m.left for m in mims), max(m.right for m in mims)
    low, high = min(m.bottom for m in mims), max(m.top for m in mims)
    inset = plate.left - mim.left
    top = pcells.box(cell, "TopMetal1", left + inset, low + inset, right - inset, high - inset)
    bottom = pcells.box(cell, "Metal5", left - PLATE_MARGIN, low - PLATE_MARGIN, right + PLATE_MARGIN,
                        high + PLATE_MARGIN)
    for metal, net, where in (("TopMetal1", top_net, top), ("Metal5", bottom_net, bottom)):
        centre = where.center()
        cell.shapes(pcells.layer(layout, metal, TEXT_DATATYPE)).insert(
            kdb.DText(net, kdb.DTrans(kdb.DVector(snap(centre.x), snap(centre.y)))))
    return MimArray(cell, mims, top, bottom, top_net, bottom_net)
