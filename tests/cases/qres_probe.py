"""A small stand-in for qres from the kit's PCells, for the extraction tests; qres_probe.spice is its schematic."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

import klayout.db as kdb  # noqa: E402

from tatra.layout import pcells  # noqa: E402

CELL = "qres"
UNIT_UM = 8.835
DECAP_UM = 20.0


def draw(path):
    layout = pcells.new_layout()
    top = layout.create_cell(CELL)
    box = lambda metal, *corners: pcells.box(top, metal, *corners)

    # spiral, leads at the bottom edge
    spiral = pcells.variant(layout, "inductor2", w="25u", s="2.1u", d="221.26u", nr_r=2)
    pcells.place(top, spiral)
    unit = pcells.variant(layout, "cmim", w=f"{UNIT_UM}u", l=f"{UNIT_UM}u")
    decap = pcells.variant(layout, "cmim", w=f"{DECAP_UM}u", l=f"{DECAP_UM}u")

    # N: lead LA down to a bus over the tank and coupling units
    box("TopMetal1", -26.05, -45, -1.05, 1)
    box("TopMetal1", -125, -45, -1.05, -35)
    pcells.label(top, "TopMetal1", "N", kdb.DBox(-60, -44, -50, -36))
    for x in (-120, -90):
        pcells.place(top, unit, x, -70)
        box("TopMetal1", x + 2, -62.5, x + 7, -45)

    # RF: bottom plate of the coupling unit, up to the top plate of the tap unit
    pcells.place(top, unit, -60, -70)
    box("Metal5", -80.565, -70, -70, -65)
    via = pcells.via_stack(layout, "Metal5", "TopMetal1")
    pcells.place(top, via, -72, -67.5)
    box("TopMetal1", -72.8, -68.3, -59.995, -64)
    pcells.label(top, "TopMetal1", "RF", kdb.DBox(-58, -68, -53, -64))

    # VR: lead LB down to the decap and the rppd's upper end
    box("TopMetal1", 1.05, -55, 26.05, 1)
    box("TopMetal1", 1.05, -55, 85, -50)
    pcells.place(top, decap, 40, -82)
    box("TopMetal1", 45, -64, 55, -55)
    resistor = pcells.variant(layout, "rppd", w="1u", l="3.6u", b=0)
    pcells.place(top, resistor, 80, -80)
    box("Metal1", 80.02, -76.27, 80.98, -69.5)
    stack = pcells.via_stack(layout, "Metal1", "TopMetal1")
    pcells.place(top, stack, 80.5, -69.8)
    box("TopMetal1", 79.68, -70.62, 84, -55)

    # VDD: the rppd's lower end
    box("Metal1", 80.02, -90, 80.98, -80.13)
    pcells.label(top, "Metal1", "VDD", kdb.DBox(80.1, -89, 80.9, -87))

    # VSS: a Metal5 bus under the bottom plates, tied to a ptap
    box("Metal5", -125, -100, 65, -90)
    for x in (-120, -60):
        box("Metal5", x + 2, -90, x + 7, -70.6)
    box("Metal5", 45, -90, 55, -82.6)
    tap = pcells.variant(layout, "ptap1", w="2u", l="2u")
    pcells.place(top, tap, -1, -96)
    ties = pcells.via_stack(layout, "Metal1", "Metal5")
    pcells.place(top, ties, 0, -95)
    pcells.label(top, "Metal5", "VSS", kdb.DBox(-110, -99, -100, -91))

    layout.write(str(path))
    return path


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python tests/cases/qres_probe.py OUT.gds")
    draw(sys.argv[1])
