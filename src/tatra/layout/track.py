"""Horizontal routing tracks and the x-range arithmetic that cuts and joins them (um)."""
from __future__ import annotations

import klayout.db as kdb

from tatra.layout.pcells import snap


class Tracks:
    """Named horizontal tracks stacked away from an edge: upwards (direction 1) or downwards (-1).

    Each track is a y range; `add` puts the next one beyond the last, `space` apart."""

    def __init__(self, edge: float, direction: int = 1, space: float = 0.6):
        if direction not in (1, -1):
            raise ValueError(f"direction {direction}: 1 (up) or -1 (down)")
        self.edge = snap(edge)
        self.direction = direction
        self.space = space
        self.ranges: dict[str, tuple[float, float]] = {}
        self._first = True

    def add(self, name: str, width: float, space: float | None = None) -> tuple[float, float]:
        if name in self.ranges:
            raise ValueError(f"track {name} is there already")
        if not self._first:
            self.edge = snap(self.edge + self.direction * (self.space if space is None else space))
        self._first = False
        far = snap(self.edge + self.direction * width)
        self.ranges[name] = (min(self.edge, far), max(self.edge, far))
        self.edge = far
        return self.ranges[name]

    def skip(self, distance: float) -> None:
        """Leave `distance` um free before the next track (no track space added after it)."""
        self.edge = snap(self.edge + self.direction * distance)
        self._first = True

    def mid(self, name: str) -> float:
        low, high = self.ranges[name]
        return snap((low + high) / 2)

    def box(self, name: str, left: float, right: float) -> kdb.DBox:
        low, high = self.ranges[name]
        return kdb.DBox(left, low, right, high)

    def __contains__(self, name: str) -> bool:
        return name in self.ranges

    def __getitem__(self, name: str) -> tuple[float, float]:
        return self.ranges[name]

    def items(self):
        return self.ranges.items()


def edges(shape: kdb.DBox) -> tuple[float, float, float, float]:
    return shape.left, shape.bottom, shape.right, shape.top


def merged(ranges: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """Overlapping or touching x ranges joined, left to right."""
    joined: list[tuple[float, float]] = []
    for low, high in sorted(ranges):
        if joined and low <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], high))
        else:
            joined.append((low, high))
    return joined


def split(extent: tuple[float, float], cuts: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """The parts of the x range `extent` outside the ranges `cuts`."""
    pieces, start = [], extent[0]
    for low, high in merged(cuts):
        if low > start:
            pieces.append((start, min(low, extent[1])))
        start = max(start, high)
    if start < extent[1]:
        pieces.append((start, extent[1]))
    return [(left, right) for left, right in pieces if right > left]


def columns(extent: tuple[float, float], keep: list[tuple[float, float]], widest: float,
            space: float) -> list[tuple[float, float]]:
    """`extent` cut into columns at most `widest` wide by gaps `space` wide that miss the x ranges
    in `keep`: each cut as near the column's centre as a free stretch allows, and at least `space`
    from either end."""
    left, right = extent
    if right - left <= widest:
        return [extent]
    middle = (left + right) / 2
    best = None
    for a, b in split(extent, keep):
        low, high = max(a + space / 2, left + 1.5 * space), min(b - space / 2, right - 1.5 * space)
        if high < low:
            continue
        x = snap(min(max(middle, low), high))
        if best is None or abs(x - middle) < abs(best - middle):
            best = x
    if best is None:
        return [extent]
    return (columns((left, snap(best - space / 2)), keep, widest, space)
            + columns((snap(best + space / 2), right), keep, widest, space))


def reach(shape: kdb.DBox, target: kdb.DBox, overlap: float = 1.0) -> kdb.DBox:
    """`shape` stretched sideways until it overlaps `target` by `overlap` um."""
    left, right = shape.left, shape.right
    if right < target.left + overlap:
        right = target.left + overlap
    if left > target.right - overlap:
        left = target.right - overlap
    return kdb.DBox(left, shape.bottom, right, shape.top)
