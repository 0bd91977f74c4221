"""Manhattan straps between named pins, Metal1 to TopMetal2, with via stacks where the layer changes (um).

The router keeps a record of every shape it drew or was told of, by net and metal, and of the keep-outs
(a spiral's area, a resistor's body). Each strap and each pad of a via stack is checked against that record
before it is drawn: a route that would cross a keep-out, or come nearer to another net than the metal's
spacing, is refused with the two names, so a layout that would short or couple into a spiral never gets
written.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from tatra.layout import pcells, stack
from tatra.layout.pcells import METALS, place, snap

# least width and spacing of each metal (SG13G2 layout rules M1.a/b .. TM2.a/b)
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
         "TopMetal1": 1.64, "TopMetal2": 2.0}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
         "TopMetal1": 1.64, "TopMetal2": 2.0}


class RouteError(ValueError):
    """A route refused: it crosses a keep-out or another net, or can't be drawn as asked."""


@dataclass(frozen=True)
class Pin:
    name: str
    net: str
    metal: str
    box: kdb.DBox


@dataclass(frozen=True)
class Keepout:
    name: str
    box: kdb.DBox
    metals: tuple[str, ...]


def gap(first: kdb.DBox, second: kdb.DBox) -> float:
    """Distance between two boxes (0 where they touch or overlap)."""
    dx = max(first.left - second.right, second.left - first.right, 0.0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0.0)
    return (dx * dx + dy * dy) ** 0.5


def overlaps(first: kdb.DBox, second: kdb.DBox) -> bool:
    """True where the two boxes share area (touching edges don't count)."""
    return (min(first.right, second.right) - max(first.left, second.left) > 1e-6
            and min(first.top, second.top) - max(first.bottom, second.bottom) > 1e-6)


class Router:
    def __init__(self, cell: kdb.Cell):
        self.cell = cell
        self.shapes: dict[str, list[tuple[kdb.DBox, str]]] = {metal: [] for metal in METALS}
        self.keepouts: list[Keepout] = []
        self.pins: dict[str, Pin] = {}

    # record
    def keepout(self, name: str, box: kdb.DBox, metals: tuple[str, ...] = METALS) -> None:
        self.keepouts.append(Keepout(name, box, tuple(metals)))

    def claim(self, net: str, metal: str, box: kdb.DBox) -> None:
        """A shape drawn by something else (a PCell, an array's plate), held against later routes."""
        self._metal(metal)
        self.shapes[metal].append((box, net))

    def pin(self, name: str, net: str, metal: str, box: kdb.DBox, claimed: bool = True) -> Pin:
        if name in self.pins:
            raise RouteError(f"pin {name} is there already")
        self._metal(metal)
        found = Pin(name, net, metal, box)
        self.pins[name] = found
        if claimed:
            self.claim(net, metal, box)
        return found

    # checks
    def check(self, net: str, metal: str, box: kdb.DBox, allowed: tuple[str, ...] = ()) -> None:
        """Refuse `box` of `net` on `metal` where it enters a keep-out (but those in `allowed`) or lies
        nearer than the spacing to another net's shape."""
        self._metal(metal)
        if min(box.width(), box.height()) < WIDTH[metal] - 1e-6:
            raise RouteError(f"{net} on {metal}: {min(box.width(), box.height()):g} um is under the least "
                             f"width {WIDTH[metal]:g} um")
        for keep in self.keepouts:
            if metal in keep.metals and keep.name not in allowed and overlaps(box, keep.box):
                raise RouteError(f"{net} on {metal} at {box} crosses the keep-out {keep.name}")
        for other, other_net in self.shapes[metal]:
            if other_net != net and gap(box, other) < SPACE[metal] - 1e-6:
                raise RouteError(f"{net} on {metal} at {box} crosses or nears net {other_net} at {other}")

    # drawing
    def strap(self, net: str, metal: str, box: kdb.DBox, allowed: tuple[str, ...] = ()) -> kdb.DBox:
        box = kdb.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        self.check(net, metal, box, allowed)
        pcells.box(self.cell, metal, box.left, box.bottom, box.right, box.top)
        self.claim(net, metal, box)
        return box

    def via(self, net: str, bottom: str, top: str, box: kdb.DBox, allowed: tuple[str, ...] = ()) -> kdb.DBox:
        """A via stack from `bottom` to `top` filling `box` as far as its cuts allow, every pad checked;
        returns its pad on `top`."""
        if pcells.STACK.index(bottom) >= pcells.STACK.index(top):
            raise RouteError(f"{net}: a via stack from {bottom} to {top} goes nowhere")
        cell = stack.fitted(self.cell.layout(), bottom, top, box.width(), box.height(), top_fits=True)
        x, y = snap(box.center().x), snap(box.center().y)
        pads = []
        for metal in pcells.STACK[pcells.STACK.index(bottom):pcells.STACK.index(top) + 1]:
            if metal in METALS:
                pad = stack.pad(cell, metal, x, y)
                self.check(net, metal, pad, allowed)
                pads.append((metal, pad))
        place(self.cell, cell, x, y)
        for metal, pad in pads:
            self.claim(net, metal, pad)
        return pads[-1][1]

    def connect(self, first: str, second: str, metal: str, width: float, vertical_first: bool = False,
                allowed: tuple[str, ...] = ()) -> list[kdb.DBox]:
        """Two pins of one net joined on `metal` by one or two straps `width` wide, corner to corner
        through the pins' centres; a pin on another metal gets a via stack under the strap's end."""
        a, b = self.pins[first], self.pins[second]
        if a.net != b.net:
            raise RouteError(f"pins {first} ({a.net}) and {second} ({b.net}) are on different nets")
        for end in (a, b):
            if end.metal != metal:
                low, high = sorted((end.metal, metal), key=pcells.STACK.index)
                self.via(a.net, low, high, self._overlap(end.box, width), allowed)
        start, stop = a.box.center(), b.box.center()
        half = width / 2
        corner = kdb.DPoint(start.x, stop.y) if vertical_first else kdb.DPoint(stop.x, start.y)
        straps = []
        for p, q in ((start, corner), (corner, stop)):
            if abs(p.x - q.x) < 1e-6 and abs(p.y - q.y) < 1e-6:
                continue
            box = kdb.DBox(min(p.x, q.x) - half, min(p.y, q.y) - half, max(p.x, q.x) + half, max(p.y, q.y) + half)
            straps.append(self.strap(a.net, metal, box, allowed))
        return straps

    def _overlap(self, box: kdb.DBox, width: float) -> kdb.DBox:
        centre = box.center()
        w, h = min(box.width(), max(width, 1.0)), min(box.height(), max(width, 1.0))
        return kdb.DBox(centre.x - w / 2, centre.y - h / 2, centre.x + w / 2, centre.y + h / 2)

    def _metal(self, metal: str) -> None:
        if metal not in METALS:
            raise RouteError(f"metal {metal!r}; allowed: {', '.join(METALS)}")
