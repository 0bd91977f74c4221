"""Via stacks from the kit's via_stack PCell, sized to the room they have (um)."""
from __future__ import annotations

import klayout.db as kdb

from tatra.layout import pcells
from tatra.layout.pcells import STACK, place, snap, via_stack

# first guesses of the kit's pitches; fitted() shrinks the arrays until they fit
VIA_PITCH = 0.41
TOPVIA_PITCH = 0.84
# metal around a TopVia1: TopMetal1 (0.42 a side) or Metal5 (0.10)
TOPVIA_MARGIN = {True: 1.04, False: 0.52}


def fitted(layout: kdb.Layout, bottom: str, top: str, width: float, height: float,
           columns: int | None = None, top_fits: bool = False) -> kdb.Cell:
    """The kit's via_stack from `bottom` to `top` with the most cuts whose metal pads below
    TopMetal1 (and TopMetal1's too, if top_fits) lie within width x height um.

    A box smaller than one cut's pads gets the smallest stack, which is larger than the box."""
    lower = STACK.index(bottom)
    checked = [name for name in STACK[lower:STACK.index(top) + 1]
               if name not in ("TopMetal1", "TopMetal2") or (top_fits and name == top)]
    has_top_vias = top in ("TopMetal1", "TopMetal2")
    vn = [columns or max(1, int((width - 0.29) / VIA_PITCH) + 1), max(1, int((height - 0.29) / VIA_PITCH) + 1)]
    margin = TOPVIA_MARGIN[top_fits]
    vt = [max(1, int((width - margin) / TOPVIA_PITCH) + 1), max(1, int((height - margin) / TOPVIA_PITCH) + 1)]
    while True:
        cell = via_stack(layout, bottom, top, vn[0], vn[1], vt[0], vt[1])
        over = [0.0, 0.0]
        for name in checked:
            pad = pcells.layer_bbox(cell, name)
            over[0] = max(over[0], pad.width() - width)
            over[1] = max(over[1], pad.height() - height)
        if over[0] <= 1e-6 and over[1] <= 1e-6:
            return cell
        for axis in (0, 1):
            if over[axis] <= 1e-6:
                continue
            top_extent = cut_extent(cell, "TopVia1", axis) + (0.84 if top_fits else 0.2)
            if has_top_vias and top_extent - (width, height)[axis] > 1e-6 and vt[axis] > 1:
                vt[axis] -= 1
            elif vn[axis] > 1 and lower < STACK.index("Metal5"):
                vn[axis] -= 1
            elif has_top_vias and vt[axis] > 1:
                vt[axis] -= 1
            else:
                return cell


def cut_extent(cell: kdb.Cell, name: str, axis: int) -> float:
    extent = pcells.layer_bbox(cell, name)
    if extent.empty():
        return 0.0
    return extent.width() if axis == 0 else extent.height()


def pad(cell: kdb.Cell, name: str, x: float, y: float) -> kdb.DBox:
    """The stack's pad on metal `name` when the stack sits at (x, y)."""
    return pcells.layer_bbox(cell, name).moved(x, y)


def via_rows(parent: kdb.Cell, left: float, right: float, y: float, keepout: list[tuple[float, float]],
             lower: str = "Metal2", upper: str = "Metal3", rows: int = 2) -> list[kdb.DBox]:
    """Via arrays (`rows` rows) from `lower` up to `upper` between left and right at height y,
    skipping the x ranges in keepout; returns the x extents placed, as boxes of the upper pads."""
    placed = []
    start = left
    for low, high in sorted(keepout) + [(right, right)]:
        stop = min(low, right)
        count = int((stop - start - 0.1) // VIA_PITCH)
        if count >= 1:
            cell = via_stack(parent.layout(), lower, upper, count, rows)
            x = snap((start + stop) / 2)
            place(parent, cell, x, snap(y))
            placed.append(pad(cell, upper, x, snap(y)))
        start = max(start, high)
    return placed
