"""Guard-ring continuity check on an SG13G2 layout (signoff does not judge rings).

A ptap guard ring is ptap diffusion, (Activ AND pSD) NOT NWell, strapped and contacted on Metal1.
The check flattens the cell and passes when one merged piece of ptap diffusion closes a loop around
every MOS gate (GatPoly AND Activ), and the Metal1 lying on that piece closes a loop too.

    python -m tatra.checks.rings build/negres/negres.gds --cell negres

One verdict line; exit 0 pass, 1 ring fault, 2 the check could not run.
"""
import argparse
import os
import sys

import klayout.db as kdb

from tatra.layout.pcells import LAYERS  # GDS layer/datatype of the SG13G2 drawing layers

# gaps up to twice this wide are bridged, only to say where a ring is open
GAP_SEARCH_UM = 1.0


class CheckError(Exception):
    """The check cannot run: exit 2."""


def load(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise CheckError(f"{path}: not a readable GDS ({str(err).splitlines()[0]})")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path}: no cell {cell_name}")
    return layout, cell


def flat_region(layout, cell, name):
    """A layer's shapes in the cell and all its sub-cells."""
    index = layout.find_layer(*LAYERS[name])
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))


def holes(polygon):
    return [kdb.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def rings_around(shapes, gates, corners_join=False):
    """Merged polygons of `shapes` with a hole that holds every gate."""
    shapes.min_coherence = not corners_join
    return [polygon for polygon in shapes.each_merged()
            if any(gates.not_inside(kdb.Region(hole)).is_empty() for hole in holes(polygon))]


def gap_location(shapes, gates, dbu):
    """' near (x, y) um' at the largest gap whose bridging closes a ring, or ''."""
    grow = round(GAP_SEARCH_UM / dbu)
    bridged = shapes.sized(grow).sized(-grow)
    gap = max((bridged - shapes).each_merged(), key=lambda p: p.area(), default=None)
    if gap is None or not rings_around(bridged, gates):
        return ""
    return near(gap, dbu)


def near(polygon, dbu):
    centre = polygon.bbox().center().to_dtype(dbu)
    return f" near ({centre.x:.3f}, {centre.y:.3f}) um"


def check(path, cell_name):
    """(status, message) of the cell's guard ring; CheckError if it can't be judged."""
    layout, cell = load(path, cell_name)
    layer = lambda name: flat_region(layout, cell, name)
    gates = layer("GatPoly") & layer("Activ")
    if gates.is_empty():
        raise CheckError(f"{cell_name}: no MOS gates (GatPoly AND Activ) to guard")
    gate_count = gates.count()
    ptap = (layer("Activ") & layer("pSD")) - layer("NWell")
    if ptap.is_empty():
        return 1, f"{cell_name}: no guard ring (no ptap diffusion, Activ AND pSD NOT NWell)"

    rings = rings_around(ptap, gates)
    if not rings:
        enclosed = kdb.Region([hole for polygon in ptap.each_merged() for hole in holes(polygon)])
        outside = gates.not_inside(enclosed)
        if outside.count() < gate_count:
            return 1, (f"{cell_name}: {outside.count()} of {gate_count} gates outside the guard ring,"
                       f" one{near(next(iter(outside.each())), layout.dbu)}")
        gap = gap_location(ptap, gates, layout.dbu)
        if gap:
            return 1, f"{cell_name}: guard ring open in ptap diffusion{gap}"
        if rings_around(ptap, gates, corners_join=True):
            return 1, f"{cell_name}: guard ring open in ptap diffusion: pieces touch only at corners"
        return 1, f"{cell_name}: no guard ring (ptap diffusion closes no loop around the gates)"

    metal1, contacts = layer("Metal1"), layer("Cont")
    failures = []
    for ring in rings:
        strap = metal1 & kdb.Region(ring)
        contact_count = contacts.inside(strap).count()
        if strap.is_empty():
            failures.append(f"{cell_name}: guard ring has no Metal1 on its ptap diffusion")
        elif not rings_around(strap, gates):
            failures.append(f"{cell_name}: guard ring open in Metal1"
                            f"{gap_location(strap, gates, layout.dbu)}")
        elif contact_count == 0:
            failures.append(f"{cell_name}: guard ring not contacted (no Cont under its Metal1)")
        else:
            return 0, (f"{cell_name}: ptap guard ring closed in diffusion and Metal1 around"
                       f" {gate_count} gates, {contact_count} contacts")
    return 1, failures[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tatra.checks.rings",
                                     description="Guard-ring continuity of one cell of a GDS.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", required=True, help="cell to check, e.g. negres")
    args = parser.parse_args(argv)
    try:
        status, message = check(args.gds, args.cell)
    except CheckError as err:
        print(f"rings: ERROR {err}")
        return 2
    print(f"rings: {'pass' if status == 0 else 'FAIL'} {message}")
    return status


if __name__ == "__main__":
    sys.exit(main())
