"""The layout of qres (tatra.layout.qres) and its spiral's placement (tatra.layout.spiral)."""
import subprocess
import sys

import klayout.db as kdb
import pytest
import yaml

from tatra import design
from tatra.layout import pcells, qres, spiral
from tatra.passives import mim

REFERENCE = "designs/bpf.yaml"


@pytest.fixture(scope="module")
def values():
    return design.load_bpf(REFERENCE)


@pytest.fixture(scope="module")
def drawn(values):
    layout = qres.build(values)
    yield layout, layout.cell("qres")
    layout.destroy()


def test_spiral_keepout_leads_and_outer(values):
    layout = pcells.new_layout()
    top = layout.create_cell("t")
    placed = spiral.place_spiral(top, values["spiral"], 10.0, -5.0)
    assert placed.outer_um == pytest.approx(values["spiral"]["outer_m"] * 1e6, abs=0.01)
    assert placed.keepout.bottom == pytest.approx(-5.0) and placed.keepout.center().x == pytest.approx(10.0)
    metal = pcells.layer_bbox(top, "TopMetal2")
    assert placed.keepout.contains(metal.p1) and placed.keepout.contains(metal.p2)
    la, lb = placed.leads["LA"], placed.leads["LB"]
    assert la.right < 10.0 < lb.left
    for lead in (la, lb):
        assert lead.width() == pytest.approx(values["spiral"]["w_m"] * 1e6)
        assert lead.bottom < placed.keepout.bottom < lead.top
    assert spiral.apart(placed) == pytest.approx(2 * placed.outer_um, abs=0.01)
    layout.destroy()


def test_cell_without_a_spiral_is_refused():
    layout = pcells.new_layout()
    cell = pcells.variant(layout, "cmim", w="5u", l="5u")
    with pytest.raises(spiral.SpiralError, match="no IND marker"):
        spiral.geometry(cell)
    layout.destroy()


def labels(cell):
    layout = cell.layout()
    found = {}
    for metal in pcells.METALS:
        index = layout.find_layer(pcells.LAYERS[metal][0], pcells.TEXT_DATATYPE)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            found[shape.text_string] = metal
    return found


def test_every_port_labelled_in_the_top_cell(drawn):
    _, top = drawn
    found = labels(top)
    assert set(found) == set(qres.PORTS)
    assert found["N"] == "TopMetal1" and found["RF"] == "TopMetal1"


def test_unit_counts_as_the_schematic(drawn, values):
    layout, top = drawn
    counts = mim.unit_array(values["caps"])["counts"]
    index = pcells.layer(layout, "MIM")
    mims = [polygon for polygon in kdb.Region(top.begin_shapes_rec(index)).each()]
    assert len(mims) == counts["ce"] + counts["cp"] + counts["ct"] + values["returns"]["decap_count"]


def test_nothing_but_the_spiral_under_its_keepout(drawn):
    layout, top = drawn
    coil = next(inst for inst in top.each_inst() if inst.cell.name.startswith("inductor2"))
    keepout = spiral.geometry(coil.cell).keepout.transformed(coil.dcplx_trans)
    for metal in pcells.METALS + ("MIM",):
        index = layout.find_layer(*pcells.LAYERS[metal])
        if index is None:
            continue
        for inst in top.each_inst():
            if inst.cell.name.startswith("inductor2"):
                continue
            box = inst.cell.dbbox_per_layer(index).transformed(inst.dcplx_trans)
            assert box.empty() or box.top <= keepout.bottom + 1e-6, (metal, inst.cell.name, box)
        for shape in top.shapes(index).each():
            box = shape.dbbox()
            assert box.top <= keepout.bottom + 1e-6, (metal, box)


def test_command_writes_and_refuses(tmp_path):
    out = tmp_path / "qres.gds"
    command = [sys.executable, "-m", "tatra.layout.qres", REFERENCE, "-o", str(out)]
    assert subprocess.run(command, capture_output=True).returncode == 0
    assert kdb.Layout().read(str(out)) is not None
    again = subprocess.run(command, capture_output=True, text=True)
    assert again.returncode == 2 and "exists" in again.stderr


def test_design_without_caps_fails_naming_them(tmp_path):
    values = yaml.safe_load(open(REFERENCE))
    del values["caps"]["ct"]
    path = tmp_path / "bpf.yaml"
    path.write_text(yaml.safe_dump(values))
    done = subprocess.run([sys.executable, "-m", "tatra.layout.qres", str(path), "-o", str(tmp_path / "q.gds")],
                          capture_output=True, text=True)
    assert done.returncode == 2 and "caps.ct" in done.stderr
    assert not (tmp_path / "q.gds").exists()
