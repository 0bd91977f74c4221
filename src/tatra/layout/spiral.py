"""The kit's inductor2 placed from the design file's spiral, with its keep-out and its two leads (um)."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from tatra.layout import pcells
from tatra.layout.pcells import place, snap, um

# the PCell's marker of the spiral's area: IND (27/0); the kit's nofill and PWell block layers match it
MARKER = (27, 0)
LEADS = ("LA", "LB")


class SpiralError(ValueError):
    """A spiral that can't be placed as asked."""


@dataclass
class Spiral:
    """A placed spiral: its keep-out and its leads (TopMetal1 pins) in the parent's um."""
    keepout: kdb.DBox
    leads: dict[str, kdb.DBox]
    outer_um: float


def spiral_cell(layout: kdb.Layout, spiral: dict) -> kdb.Cell:
    return pcells.variant(layout, "inductor2", w=um(spiral["w_m"]), s=um(spiral["s_m"]), d=um(spiral["d_m"]),
                          nr_r=int(spiral["nr"]))


def geometry(cell: kdb.Cell) -> Spiral:
    """Keep-out, leads and outer size of the spiral in its own cell."""
    layout = cell.layout()
    marker = layout.find_layer(*MARKER)
    if marker is None or cell.dbbox_per_layer(marker).empty():
        raise SpiralError(f"cell {cell.name}: no IND marker; not an inductor2")
    keepout = cell.dbbox_per_layer(marker)
    pins = _pins(cell)
    texts = {}
    text_layer = layout.find_layer(MARKER[0], pcells.TEXT_DATATYPE)
    for shape in cell.shapes(text_layer).each() if text_layer is not None else []:
        if shape.is_text():
            texts[shape.text_string] = kdb.DPoint(shape.text_pos.x * layout.dbu, shape.text_pos.y * layout.dbu)
    leads = {}
    for name in LEADS:
        if name not in texts:
            raise SpiralError(f"cell {cell.name}: no lead {name}")
        found = [pin for pin in pins if pin.contains(texts[name])]
        if len(found) != 1:
            raise SpiralError(f"cell {cell.name}: lead {name} is on {len(found)} pin shapes, not one")
        leads[name] = found[0]
    outer = pcells.layer_bbox(cell, "TopMetal2")
    return Spiral(keepout, leads, snap(max(outer.width(), outer.height())))


def _pins(cell: kdb.Cell) -> list[kdb.DBox]:
    layout = cell.layout()
    index = layout.find_layer(pcells.LAYERS["TopMetal1"][0], pcells.PIN_DATATYPE)
    if index is None:
        return []
    region = kdb.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def place_spiral(parent: kdb.Cell, spiral: dict, x: float, y: float) -> Spiral:
    """The design's spiral with its keep-out's lower edge centre at (x, y)."""
    cell = spiral_cell(parent.layout(), spiral)
    own = geometry(cell)
    dx, dy = snap(x - own.keepout.center().x), snap(y - own.keepout.bottom)
    place(parent, cell, dx, dy)
    return Spiral(own.keepout.moved(dx, dy), {name: lead.moved(dx, dy) for name, lead in own.leads.items()},
                  own.outer_um)


def apart(spiral: Spiral) -> float:
    """Centre-to-centre pitch of two spirals side by side, one outer diameter between their metal."""
    return snap(2 * spiral.outer_um)
