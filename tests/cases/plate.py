"""One Metal1 plate over the substrate and a ptap, for the hand check of tatra.extract.rc; plate.spice is its schematic."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

import klayout.db as kdb  # noqa: E402

from tatra.layout import pcells  # noqa: E402

CELL = "plate"
PLATE_UM = (200.0, 100.0)


def draw(path):
    layout = pcells.new_layout()
    top = layout.create_cell(CELL)
    width, height = PLATE_UM
    pcells.box(top, "Metal1", 0, 0, width, height)
    pcells.label(top, "Metal1", "A", kdb.DBox(10, 10, 20, 20))

    # substrate tie, far from the plate
    tap = pcells.variant(layout, "ptap1", w="2u", l="2u")
    pcells.place(top, tap, -50, 0)
    pcells.label(top, "Metal1", "VSS", kdb.DBox(-49.5, 0.5, -48.5, 1.5))
    layout.write(str(path))
    return path


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python tests/cases/plate.py OUT.gds")
    draw(sys.argv[1])
