"""Small layouts for the guard-ring check, drawn in pytest's tmp_path.

Three nmos gate fingers on one Activ strip, inside a ptap ring 10 x 6 um outside, 0.78 um wide
(the kit's ptap1 minimum), with pSD 0.03 um over Activ, Metal1 over the ring and 0.16 um contacts.
"""
import klayout.db as kdb

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0)}
DBU = 0.001
RING_OUTER = kdb.DBox(0, 0, 10, 6)
RING_WIDTH = 0.78
# the ring as four ptap1-like bars overlapping at the corners
RING_BARS = [kdb.DBox(0, 0, 10, 0.78), kdb.DBox(0, 5.22, 10, 6),
             kdb.DBox(0, 0, 0.78, 6), kdb.DBox(9.22, 0, 10, 6)]


def region(*boxes):
    return kdb.Region([box.to_itype(DBU) for box in boxes])


def ptap_layers(band, activ_gap=None, metal_gap=None):
    """Activ, pSD, Metal1 and Cont of a ptap tie drawn over `band`; a gap box cuts one layer."""
    activ = band - region(activ_gap) if activ_gap else band.dup()
    metal1 = band - region(metal_gap) if metal_gap else band.dup()
    left, bottom, right, top = band.bbox().left, band.bbox().bottom, band.bbox().right, band.bbox().top
    lattice = kdb.Region([kdb.Box(x, y, x + 160, y + 160)
                          for x in range(left + 70, right - 229, 360)
                          for y in range(bottom + 70, top - 229, 360)])
    contacts = lattice.inside(activ.sized(-70) & metal1)
    return {"Activ": activ, "pSD": band.sized(30), "Metal1": metal1, "Cont": contacts}


def gate_layers(gate_outside=False):
    activ = [kdb.DBox(2, 2, 8, 4)]
    poly = [kdb.DBox(x, 1.6, x + 0.13, 4.4) for x in (3.0, 4.5, 6.0)]
    if gate_outside:
        activ.append(kdb.DBox(14, 2, 15, 4))
        poly.append(kdb.DBox(14.435, 1.6, 14.565, 4.4))
    return {"Activ": region(*activ), "GatPoly": region(*poly)}


def write_cell(path, ring="closed", activ_gap=None, metal_gap=None, gate_outside=False,
               cell="negres"):
    """Write a GDS with top cell `cell`; ring is "closed", "bars" or None."""
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell)

    def draw(target, layers):
        for name, shapes in layers.items():
            target.shapes(layout.layer(*LAYERS[name])).insert(shapes)

    draw(top, gate_layers(gate_outside))
    if ring == "closed":
        band = region(RING_OUTER) - region(RING_OUTER.enlarged(-RING_WIDTH, -RING_WIDTH))
        draw(top, ptap_layers(band, activ_gap, metal_gap))
    elif ring == "bars":
        for number, bar in enumerate(RING_BARS):
            tie = layout.create_cell(f"ptap1_{number}")
            draw(tie, ptap_layers(region(bar.moved(-bar.left, -bar.bottom))))
            top.insert(kdb.DCellInstArray(tie.cell_index(), kdb.DTrans(bar.left, bar.bottom)))
    layout.write(str(path))
    return path

