"""Deliberate test bug: a metal bridge between two port nets of qres, written into the GDS in place (apply it to a copy).

    python tests/faults/qres_short.py GDS [--cell qres] [--nets RF N]
"""
import argparse
import sys

import klayout.db as kdb

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
TEXT, IND = 25, (27, 0)
WIDTH_UM = 2.0
SEARCH_UM = 60.0


class Refused(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, net):
    found = []
    for name, number in METALS.items():
        index = layout.find_layer(number, TEXT)
        if index is not None:
            found += [(name, shape.text.trans.disp.to_p()) for shape in cell.shapes(index).each(kdb.Shapes.STexts)
                      if shape.text.string == net]
    return found


def bridges(first, second, start, end, width):
    """Candidate bridges: the gap between two facing edges of the pieces that share 2 um or more, the
    nearest first, then an L-shaped path from one label to the other, either way round."""
    pairs = sorted(first.separation_check(second, round(SEARCH_UM * 1000), False, kdb.Metrics.Projection).each(),
                   key=lambda pair: pair.distance())
    for pair in pairs:
        if min(pair.first.length(), pair.second.length()) >= width:
            yield kdb.Region(pair.polygon(0))
    half = width // 2
    for corner in (kdb.Point(end.x, start.y), kdb.Point(start.x, end.y)):
        path = kdb.Path([start, corner, end], width, half, half)
        yield kdb.Region(path.polygon())


def plant(path, cell_name, nets):
    layout = kdb.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise Refused(f"{path} has no cell {cell_name}")
    found = [labels(layout, cell, net) for net in nets]
    for net, places in zip(nets, found):
        if not places:
            raise Refused(f"{cell_name} has no label {net} on metal")
    common = [metal for metal in METALS if all(any(name == metal for name, _ in places) for places in found)]
    if not common:
        raise Refused(f"the labels {' and '.join(nets)} lie on no one metal")
    metal = common[0]
    starts = [next(point for name, point in places if name == metal) for places in found]
    shapes = region(layout, cell, (METALS[metal], 0))
    pieces = [shapes.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))) for point in starts]
    if any(piece.is_empty() for piece in pieces):
        raise Refused(f"a label of {' or '.join(nets)} lies on no {metal} shape")
    # any other piece of the metal, which a bridge must not touch
    others = shapes - pieces[0] - pieces[1]
    keepout = region(layout, cell, IND)
    width = round(WIDTH_UM * 1000)
    for bridge in bridges(pieces[0], pieces[1], *starts, width):
        if bridge.interacting(others).is_empty() and bridge.interacting(keepout).is_empty():
            cell.shapes(layout.layer(METALS[metal], 0)).insert(bridge)
            layout.write(path)
            return metal, bridge.bbox().to_dtype(layout.dbu)
    raise Refused(f"no {metal} bridge from {nets[0]} to {nets[1]} stays clear of other metal and the keep-outs")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tests/faults/qres_short.py")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="qres")
    parser.add_argument("--nets", nargs=2, default=["RF", "N"])
    args = parser.parse_args(argv)
    try:
        metal, box = plant(args.gds, args.cell, args.nets)
    except Refused as error:
        print(f"qres_short: cannot plant: {error}")
        return 1
    print(f"qres_short: {metal} bridge from {args.nets[0]} to {args.nets[1]} over {box} um in {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
