"""Deliberate test bug: cuts a gap 0.5 um wide across one side of the negres guard ring.

Applied by signoff to a copy of the project (fault guard_ring_gap), after the layout is built; the
ring check, python -m tatra.checks.rings build/negres/negres.gds --cell negres, must then print
"guard ring open". The top cell negres is flattened; the ring is found as the check defines it
(the ptap diffusion piece with a hole holding every MOS gate); a strip 0.5 um wide is removed
from Activ, pSD and Metal1 straight across the ring's bottom side, under the middle of the gates,
with every contact that overlaps it; the GDS is written back in place.

    python tests/faults/guard_ring_gap.py [build/negres/negres.gds]
"""
import sys
from pathlib import Path

# this copy's own package, not whichever one is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

import klayout.db as kdb  # noqa: E402

from tatra.checks.rings import LAYERS, CheckError, flat_region, load, rings_around  # noqa: E402

CELL = "negres"
GAP_UM = 0.5
# the cut reaches past the diffusion edges, over the pSD enclosure and Metal1 end caps
MARGIN_UM = 0.1


def cut_gap(path):
    """Cut the ring in the GDS at `path`; return the cut box in um."""
    layout, cell = load(path, CELL)
    cell.flatten(-1, True)
    layer = lambda name: flat_region(layout, cell, name)
    gates = layer("GatPoly") & layer("Activ")
    ptap = (layer("Activ") & layer("pSD")) - layer("NWell")
    rings = rings_around(ptap, gates) if not gates.is_empty() else []
    if not rings:
        raise CheckError(f"{path}: no closed guard ring around the gates of {CELL}")
    ring, gate_box = rings[0], gates.bbox()
    half = round(GAP_UM / layout.dbu / 2)
    centre = gate_box.center().x
    below_gates = kdb.Box(centre - half, ring.bbox().bottom, centre + half, gate_box.bottom)
    side = (kdb.Region(ring) & kdb.Region(below_gates)).bbox()
    if side.empty():
        raise CheckError(f"{path}: guard ring of {CELL} has no side below the gates")
    margin = round(MARGIN_UM / layout.dbu)
    cut = kdb.Box(side.left, side.bottom - margin, side.right, side.top + margin)
    for name in ("Activ", "pSD", "Cont", "Metal1"):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        shapes = cell.shapes(index)
        for shape in [s for s in shapes.each_overlapping(cut) if not s.is_text()]:
            rest = kdb.Region() if name == "Cont" else kdb.Region(shape.polygon) - kdb.Region(cut)
            shapes.erase(shape)
            shapes.insert(rest)
    layout.write(path)
    return cut.to_dtype(layout.dbu)


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/negres/negres.gds"
    try:
        cut = cut_gap(path)
    except CheckError as err:
        print(f"guard_ring_gap: cannot plant: {err}")
        return 1
    print(f"guard_ring_gap: cut {cut.width():.3f} um across the guard ring of {CELL} at {cut} um"
          " on Activ, pSD, Cont, Metal1")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
