"""Layout of negres (tatra.layout.negres): it builds, its row is a common centroid, its ports are labelled."""
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from tatra.layout import negres, pcells

DESIGN = Path(__file__).resolve().parents[1] / "designs" / "negres.yaml"
GRID_UM = 0.005


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("negres") / "negres.gds"
    assert negres.main([str(DESIGN), "-o", str(path)]) == 0
    return path


@pytest.fixture(scope="module")
def layout(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout


@pytest.fixture(scope="module")
def top(layout):
    cell = layout.cell(negres.CELL)
    assert cell is not None, f"no cell {negres.CELL}"
    return cell


def region(cell, name, trans=kdb.ICplxTrans()):
    layout = cell.layout()
    index = layout.find_layer(*pcells.LAYERS[name])
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).transformed(trans)


def slot_gates(top):
    """[(device, gate region)] of the row's slots, left to right (gate = GatPoly AND Activ)."""
    slots = []
    for inst in top.each_inst():
        gates = region(inst.cell, "GatPoly", inst.cplx_trans) & region(inst.cell, "Activ", inst.cplx_trans)
        if not gates.is_empty():
            slots.append(gates)
    slots.sort(key=lambda gates: gates.bbox().center().x)
    assert len(slots) == len(negres.ROW)
    return list(zip(negres.ROW, slots))


def gate_centroids(top):
    """{device: (x, y) um} of the gate area (GatPoly AND Activ) of each MOS, pieces together."""
    sums = {}
    for device, gates in slot_gates(top):
        area, moment_x, moment_y = sums.get(device, (0, 0, 0))
        for polygon in gates.each():
            weight = polygon.area()
            centre = polygon.bbox().center()  # gates are rectangles
            area, moment_x, moment_y = area + weight, moment_x + weight * centre.x, moment_y + weight * centre.y
        sums[device] = (area, moment_x, moment_y)
    dbu = top.layout().dbu
    return {device: (mx / area * dbu, my / area * dbu) for device, (area, mx, my) in sums.items()}


def test_builds_and_refuses_to_overwrite(gds, capsys):
    assert gds.stat().st_size > 0
    assert negres.main([str(DESIGN), "-o", str(gds)]) == 2
    assert "--force" in capsys.readouterr().err


def test_bad_design_file_ends_with_one_line(tmp_path, capsys):
    out = tmp_path / "odd.gds"
    for part, ng in (("generator", 41), ("generator", 42), ("tail", 30)):   # the row takes quarters
        values = yaml.safe_load(DESIGN.read_text())
        values[part]["ng"] = ng
        bad = tmp_path / "odd.yaml"
        bad.write_text(yaml.safe_dump(values))
        assert negres.main([str(bad), "-o", str(out)]) == 2
        lines = capsys.readouterr().err.strip().splitlines()
        assert len(lines) == 1 and f"{part}.ng" in lines[0]
        assert not out.exists()
    assert negres.main([str(tmp_path / "missing.yaml"), "-o", str(out)]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_common_centroid_within_one_grid_step(top):
    centroids = gate_centroids(top)
    gates = region(top, "GatPoly") & region(top, "Activ")
    row_centre = gates.bbox().center().x * top.layout().dbu
    for pair in (("XM1A", "XM1B"), ("XM2A", "XM2B"), ("XM3",)):
        for device in pair:
            x, _ = centroids[device]
            assert abs(x - row_centre) <= GRID_UM, f"{device} centroid {x:.4f} um, row centre {row_centre:.4f} um"
        ys = [centroids[device][1] for device in pair]
        assert max(ys) - min(ys) <= GRID_UM, f"{pair} centroids at different heights: {ys}"


def test_row_mirror_swaps_the_two_generators(top):
    """Mirrored about the row centre, every quarter of XM1A lands on one of XM1B (and XM2A on XM2B):
    each generator has the same outer, inner and middle shares, so its wiring can mirror the other's."""
    dbu = top.layout().dbu
    slots = [(device, gates.bbox()) for device, gates in slot_gates(top)]
    gates = region(top, "GatPoly") & region(top, "Activ")
    row_centre = gates.bbox().center().x
    for first, second in (("XM1A", "XM1B"), ("XM2A", "XM2B")):
        mirrored = sorted((2 * row_centre - box.right, 2 * row_centre - box.left) for device, box in slots
                          if device == first)
        placed = sorted((box.left, box.right) for device, box in slots if device == second)
        assert len(mirrored) == len(placed) == 4, (first, second)
        for (left, right), (other_left, other_right) in zip(mirrored, placed):
            assert abs(left - other_left) * dbu <= GRID_UM and abs(right - other_right) * dbu <= GRID_UM, \
                f"{first} mirrored to ({left * dbu:.3f}, {right * dbu:.3f}) um, {second} at " \
                f"({other_left * dbu:.3f}, {other_right * dbu:.3f}) um"


def test_ports_labelled_on_metal(top):
    layout = top.layout()
    found = {}
    for metal in pcells.METALS:
        text_layer = layout.find_layer(pcells.LAYERS[metal][0], pcells.TEXT_DATATYPE)
        if text_layer is None:
            continue
        metal_shapes = region(top, metal)
        for shape in top.shapes(text_layer).each():
            if shape.is_text():
                spot = kdb.Box(shape.text_pos, shape.text_pos).enlarged(1, 1)
                assert metal_shapes.interacting(kdb.Region(spot)).count() > 0, \
                    f"label {shape.text_string} on {metal} lies on no {metal}"
                found[shape.text_string] = metal
    assert set(found) == {"N1", "N2", "VDD", "VSS"}, found
