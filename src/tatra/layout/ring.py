"""Closed ptap1 guard ring, drawn as four of the kit's ptap1 bars (um).

The bars overlap at the corners in squares of the ring's width. Each bar is sized to a whole number
of contact pitches, so the contacts of two bars coincide where they overlap and the kit's DRC sees
no contacts closer than its pitch; diffusion and Metal1 then close around the corner.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from tatra.layout import pcells
from tatra.layout.pcells import box, place, snap, um, via_stack

WIDTH = 1.12              # three contacts across
# Contact pitch of a ptap1 bar (Cnt.a + Cnt.b) and the bar length that puts the first contact
# 0.14 um in from each end.
CONT_PITCH = 0.34
BAR_END = 0.10
# Metal1 of a ptap1 bar lies this far inside its Activ across the bar
METAL1_INSET = 0.09


def bar_length(span: float) -> float:
    """The shortest ptap1 bar length of at least `span` um whose end contacts sit on the pitch."""
    count = max(2, -int(-(span - BAR_END) // CONT_PITCH))
    return round(count * CONT_PITCH + BAR_END, 3)


@dataclass
class Ring:
    outer: kdb.DBox
    width: float = WIDTH

    @property
    def inner(self) -> kdb.DBox:
        return self.outer.enlarged(-self.width, -self.width)

    def centre_line(self, side: str) -> float:
        """x of the left or right bar's middle, y of the bottom or top bar's middle."""
        half = self.width / 2
        return snap({"left": self.outer.left + half, "right": self.outer.right - half,
                     "bottom": self.outer.bottom + half, "top": self.outer.top - half}[side])

    def metal1(self, side: str) -> kdb.DBox:
        """The Metal1 strip along one bar, between the other bars' inner edges."""
        outer, width, inset = self.outer, self.width, METAL1_INSET
        if side in ("bottom", "top"):
            low = outer.bottom if side == "bottom" else outer.top - width
            return kdb.DBox(outer.left + width, low + inset, outer.right - width, low + width - inset)
        left = outer.left if side == "left" else outer.right - width
        return kdb.DBox(left + inset, outer.bottom + width, left + width - inset, outer.top - width)

    def tie(self, parent: kdb.Cell, side: str, at: float, columns: int = 2, rows: int = 2) -> kdb.DBox:
        """A Metal1-Metal2 via array on a bar's middle line at `at` (y on a side bar, x on the
        bottom or top one); returns its Metal2 pad."""
        cell = via_stack(parent.layout(), "Metal1", "Metal2", columns, rows)
        if side in ("left", "right"):
            x, y = self.centre_line(side), snap(at)
        else:
            x, y = snap(at), self.centre_line(side)
        place(parent, cell, x, y)
        return pcells.layer_bbox(cell, "Metal2").moved(x, y)


def draw(parent: kdb.Cell, inner: kdb.DBox, width: float = WIDTH) -> Ring:
    """A ring whose opening holds `inner`: centred on it across, its bottom bar right under it,
    both lengths rounded up to the bars' contact pitch."""
    layout = parent.layout()
    across = bar_length(inner.width() + 2 * width)
    height = bar_length(inner.height() + 2 * width)
    left = snap(inner.center().x - across / 2)
    bottom = snap(inner.bottom - width)
    ring = Ring(kdb.DBox(left, bottom, left + across, bottom + height), width)
    horizontal = pcells.variant(layout, "ptap1", w=um(across * 1e-6), l=um(width * 1e-6))
    vertical = pcells.variant(layout, "ptap1", w=um(width * 1e-6), l=um(height * 1e-6))
    outer = ring.outer
    place(parent, horizontal, outer.left, outer.bottom)
    place(parent, horizontal, outer.left, outer.top - width)
    place(parent, vertical, outer.left, outer.bottom)
    place(parent, vertical, outer.right - width, outer.bottom)
    return ring


def tie_bar(parent: kdb.Cell, ring: Ring, bottom: float, width: float = 0.78, space: float = 2.5) -> kdb.DBox:
    """A ptap1 bar across the ring's opening from `bottom` up, a substrate tie for devices far from
    the ring. Its Activ stops `space` short of the side bars and its Metal1 joins theirs: the ring's
    diffusion alone closes around the gates. The space is more than the 2 um the ring check
    (tatra.checks.rings) bridges to locate an opening, so a cut ring is still found and reported
    where it is open. Returns the bar's Activ."""
    inner = ring.inner
    left = snap(inner.left + space)
    length = snap(inner.width() - 2 * space)
    bar = pcells.variant(parent.layout(), "ptap1", w=um(length * 1e-6), l=um(width * 1e-6))
    place(parent, bar, left, snap(bottom))
    metal = pcells.layer_bbox(bar, "Metal1").moved(left, snap(bottom))
    for side in ("left", "right"):
        rail = ring.metal1(side)
        reach_x = (rail.left, metal.left + 0.5) if side == "left" else (metal.right - 0.5, rail.right)
        box(parent, "Metal1", reach_x[0], metal.bottom, reach_x[1], metal.top)
    return kdb.DBox(left, snap(bottom), left + length, snap(bottom) + width)
