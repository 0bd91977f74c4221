"""Common-centroid rows of split MOS devices, and the Metal1 wiring of each device in a row (um).

A row is given by its left half, outside in, and an optional piece at its centre. The right half is
the left one mirrored about the centre, each piece replaced by its partner: the same device for a
plain mirror (every device symmetric about the centre), the twin device for a swapped one (the two
twins' pieces interleaved, each twin's wiring the other's mirror image). A row may stack several
tiers of cells on the same pieces, such as a switch over the current source it serves; a piece's
footprint is its widest cell, and each cell sits centred in it.

Every device is the kit's nmos PCell: Metal1 strips between the fingers, sources on the even ones.
Its strips leave Activ on one side (down to tracks below) and its gate strap lies on the other.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable, Sequence

import klayout.db as kdb

from tatra.layout import pcells
from tatra.layout.pcells import box, place, snap, via_stack
from tatra.layout.track import edges

# gate strap over the finger ends, from the Activ edge: poly from Gat.d beyond Activ, contacts and
# Metal1 clear of the source/drain strips (M1.b), which end at the Activ edge
POLY_STRAP = (0.10, 0.50)
CONT_STRAP = (0.27, 0.43)
M1_STRAP = (0.22, 0.48)
GATE_STUB = 0.7           # Metal1 riser from a gate strap to its track
STUB_PITCH = 3.0
PAD_HALF = 0.35           # half height of a strip's or stub's via pad on its track


@dataclass
class Piece:
    """One part of a split device; `cells` holds its kit cell in each tier (None: nothing there)."""
    device: str
    partner: str
    fingers: int
    cells: tuple

    @property
    def footprint(self) -> float:
        return max(pcells.layer_bbox(cell, "Activ").width() for cell in self.cells if cell is not None)


@dataclass
class Slot:
    """A device piece placed in a row: its Activ spans x .. x + width, y .. y + height."""
    device: str
    cell: kdb.Cell
    x: float
    y: float
    mirror: bool = False      # about a vertical axis (the row's right half)
    flip: bool = False        # about a horizontal axis: the gate strap below, the strips above
    nets: dict = field(default_factory=dict)

    @property
    def local(self) -> kdb.DBox:
        return pcells.layer_bbox(self.cell, "Activ")

    @property
    def trans(self) -> kdb.DTrans:
        activ = self.local
        rotation = {(False, False): kdb.DTrans.R0, (True, False): kdb.DTrans.M90,
                    (False, True): kdb.DTrans.M0, (True, True): kdb.DTrans.R180}[(self.mirror, self.flip)]
        turned = kdb.DTrans(rotation, kdb.DVector()) * activ
        return kdb.DTrans(rotation, kdb.DVector(self.x - turned.left, self.y - turned.bottom))

    @property
    def activ(self) -> kdb.DBox:
        return self.trans * self.local

    @property
    def gate_side(self) -> int:
        return -1 if self.flip else 1

    @property
    def gate_edge(self) -> float:
        return self.activ.bottom if self.flip else self.activ.top

    @property
    def strip_edge(self) -> float:
        return self.activ.top if self.flip else self.activ.bottom

    def strips(self) -> list[tuple[int, kdb.DBox]]:
        """(number, world box) of each source/drain strip, numbered as in the PCell (0: a source)."""
        local = self.local
        found = [b for b in pcells.layer_boxes(self.cell, "Metal1")
                 if b.bottom <= local.bottom + 0.001 and b.top >= local.top - 0.001]
        return [(number, self.trans * strip) for number, strip in enumerate(found)]

    def fingers(self) -> list[kdb.DBox]:
        return [self.trans * finger for finger in pcells.layer_boxes(self.cell, "GatPoly")]

    def net_of(self, number: int) -> str:
        """Net of strip `number` from self.nets {'gate', 'drain', 'source'}."""
        return self.nets["source"] if number % 2 == 0 else self.nets["drain"]


class Row:
    """Positions of a row's pieces, mirrored exactly about `centre_x`.

    gap(a, b) is the footprint-to-footprint space between neighbours a and b of the left half (and
    between the innermost one and the centre piece); `centre_gap` the space between the two halves
    when there is no centre piece."""

    def __init__(self, left: Sequence[Piece], centre: Piece | None = None,
                 gap: Callable[[Piece, Piece], float] = lambda a, b: 0.8, centre_gap: float = 0.8,
                 centre_x: float = 0.0):
        self.left = list(left)
        self.centre = centre
        self.centre_x = centre_x
        # the left half from the centre outwards, then its mirror image
        if centre is not None:
            centre_left = snap(centre_x - centre.footprint / 2)
            edge = centre_left
        else:
            edge = snap(centre_x - centre_gap / 2)
        inner = centre
        left_half = []
        for piece in reversed(self.left):
            if inner is not None:
                edge = snap(edge - gap(piece, inner))
            edge = snap(edge - piece.footprint)
            left_half.append((piece, edge))
            inner = piece
        self.entries: list[tuple[Piece, float, bool]] = [(piece, x, False) for piece, x in reversed(left_half)]
        if centre is not None:
            self.entries.append((centre, centre_left, False))
        for piece, x in left_half:
            twin = Piece(piece.partner, piece.device, piece.fingers, piece.cells)
            self.entries.append((twin, snap(2 * centre_x - x - piece.footprint), True))

    @property
    def left_edge(self) -> float:
        return self.entries[0][1]

    @property
    def right_edge(self) -> float:
        piece, x, _ = self.entries[-1]
        return snap(x + piece.footprint)

    def slots(self, tier: int, y: float, flip: bool = False, name: Callable[[str], str] = str) -> list[Slot]:
        """The pieces' cells of one tier, each centred in its footprint, their strip side at y: the
        Activ's lower edge, or its upper one in a flipped row. `name` gives the tier's device name."""
        slots = []
        for piece, x, mirror in self.entries:
            cell = piece.cells[tier] if tier < len(piece.cells) else None
            if cell is None:
                continue
            activ = pcells.layer_bbox(cell, "Activ")
            inset = snap((piece.footprint - activ.width()) / 2)
            left = x + inset if not mirror else snap(x + piece.footprint - inset - activ.width())
            bottom = y - activ.height() if flip else y
            slots.append(Slot(name(piece.device), cell, snap(left), snap(bottom), mirror, flip))
        return slots


def place_slots(parent: kdb.Cell, slots: Sequence[Slot]) -> None:
    for slot in slots:
        parent.insert(kdb.DCellInstArray(slot.cell.cell_index(), slot.trans))


def centroids(slots: Sequence[Slot]) -> dict[str, tuple[float, float]]:
    """{device: (x, y)} of the gate area (GatPoly AND Activ) of every device, pieces together."""
    sums: dict[str, list[float]] = {}
    for slot in slots:
        activ = slot.activ
        for finger in slot.fingers():
            gate = finger & activ
            if gate.empty():
                continue
            area = gate.area()
            total = sums.setdefault(slot.device, [0.0, 0.0, 0.0])
            total[0] += area
            total[1] += area * gate.center().x
            total[2] += area * gate.center().y
    return {device: (mx / area, my / area) for device, (area, mx, my) in sums.items()}


def gate_strap(parent: kdb.Cell, slot: Slot, joined: Sequence[int] = ()) -> kdb.DBox:
    """Poly across the finger ends on the gate side, its contacts and Metal1; the strips numbered in
    `joined` run into the strap (a diode's drain, a dummy's every strip). Returns the Metal1 strap."""
    trans, local = slot.trans, slot.local
    fingers = pcells.layer_boxes(slot.cell, "GatPoly")
    up = local.top
    poly = kdb.DBox(fingers[0].left, up + POLY_STRAP[0], fingers[-1].right, up + POLY_STRAP[1])
    poly = kdb.DBox(poly.left, poly.bottom, max(poly.right, poly.left + 0.30), poly.top)
    box(parent, "GatPoly", *edges(trans * poly))
    contacts = int((poly.width() - 0.14 + 0.18 + 0.001) // 0.34)
    centre = trans * kdb.DPoint(poly.center().x, up + sum(CONT_STRAP) / 2)
    place(parent, via_stack(parent.layout(), "GatPoly", "Metal1", contacts, 1), snap(centre.x), snap(centre.y))
    strap = kdb.DBox(poly.left, up + M1_STRAP[0], poly.right, up + M1_STRAP[1])
    strips = [b for b in pcells.layer_boxes(slot.cell, "Metal1")
              if b.bottom <= local.bottom + 0.001 and b.top >= local.top - 0.001]
    for number in joined:
        strip = strips[number]
        strap += kdb.DBox(strip.left, strap.bottom, strip.right, strap.top)
        box(parent, "Metal1", *edges(trans * kdb.DBox(strip.left, local.top, strip.right, strap.top)))
    world = trans * strap
    box(parent, "Metal1", *edges(world))
    return world


def gate_stubs(parent: kdb.Cell, slot: Slot, strap: kdb.DBox, track_mid: float,
               pad: kdb.Cell | None = None, count: int | None = None, metal: str = "Metal1") -> list[float]:
    """Risers from a gate strap to the track at track_mid; returns their x. On Metal1 each ends
    in a via pad on the track; on Metal2 each starts at a via pad on the strap, so it can pass over
    Metal1 (a substrate tie) on its way."""
    activ = slot.activ
    count = count or max(1, round(activ.width() / STUB_PITCH))
    xs = []
    for number in range(count):
        x = snap(activ.left + activ.width() * (number + 0.5) / count)
        if metal == "Metal1":
            near = strap.bottom if slot.gate_side > 0 else strap.top
            far = track_mid + slot.gate_side * PAD_HALF
            box(parent, "Metal1", x - GATE_STUB / 2, min(near, far), x + GATE_STUB / 2, max(near, far))
            place(parent, pad or via_stack(parent.layout(), "Metal1", "Metal2", 2, 2), x, snap(track_mid))
        else:
            y = snap(strap.center().y)
            columns = 2 if strap.width() >= 0.8 else 1
            x = min(max(x, strap.left + 0.35 * columns), strap.right - 0.35 * columns)
            place(parent, via_stack(parent.layout(), "Metal1", "Metal2", columns, 1), snap(x), y)
            box(parent, metal, x - GATE_STUB / 2, min(y, track_mid), x + GATE_STUB / 2, max(y, track_mid))
        xs.append(snap(x))
    return xs


def drop(parent: kdb.Cell, slot: Slot, strip: kdb.DBox, track_mid: float, pad: kdb.Cell | None = None,
         wide: float = 0.0, clear: float = 0.3, padded: bool = True) -> float:
    """A strip run on Metal1 from its Activ edge to the track at track_mid, with a Via1 pad there
    (none if not padded: the caller joins several strips on the track); wide > 0 widens it to that
    width from `clear` um beyond Activ. Returns its x."""
    edge = slot.strip_edge
    box(parent, "Metal1", strip.left, min(edge, track_mid), strip.right, max(edge, track_mid))
    if wide > 0:
        start = edge - slot.gate_side * clear
        box(parent, "Metal1", strip.center().x - wide / 2, min(start, track_mid),
            strip.center().x + wide / 2, max(start, track_mid))
    x = snap(strip.center().x)
    if padded:
        place(parent, pad or via_stack(parent.layout(), "Metal1", "Metal2", 1, 2), x, snap(track_mid))
    return x
