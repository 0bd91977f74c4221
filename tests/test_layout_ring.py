"""The guard ring (tatra.layout.ring) around a kit nmos passes the project's ring check."""
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from tatra.checks import rings
from tatra.layout import pcells, ring


def draw(tmp_path, ties=()):
    """A 4-finger nmos in a ring; ties are tie-bar heights above the device's Activ."""
    layout = pcells.new_layout()
    top = layout.create_cell("negres")
    device = pcells.variant(layout, "nmos", model="sg13_lv_nmos", w="4u", l="0.13u", ng="4")
    pcells.place(top, device, 0.0, 0.0)
    activ = pcells.layer_bbox(device, "Activ")
    guard = ring.draw(top, activ.enlarged(3.0, 4.0))
    for above in ties:
        ring.tie_bar(top, guard, activ.top + above)
    path = tmp_path / "ring.gds"
    layout.write(str(path))
    return guard, activ, path


def test_bar_lengths_sit_on_the_contact_pitch():
    for span in (1.0, 10.0, 33.33, 140.0):
        length = ring.bar_length(span)
        assert length >= span
        assert abs((length - ring.BAR_END) / ring.CONT_PITCH - round((length - ring.BAR_END) / ring.CONT_PITCH)) < 1e-6


def test_ring_holds_its_inner_box_and_closes(tmp_path, capsys):
    guard, activ, path = draw(tmp_path)
    assert guard.inner.contains(activ.enlarged(3.0, 4.0).p1) and guard.inner.contains(activ.enlarged(3.0, 4.0).p2)
    assert abs(guard.outer.center().x - activ.center().x) < 0.01
    assert rings.main([str(path), "--cell", "negres"]) == 0
    assert "closed in diffusion and Metal1" in capsys.readouterr().out


def test_a_tie_bar_leaves_the_ring_whole(tmp_path, capsys):
    guard, activ, path = draw(tmp_path, ties=[1.0])
    assert rings.main([str(path), "--cell", "negres"]) == 0
    capsys.readouterr()
    layout = kdb.Layout()
    layout.read(str(path))
    ptap = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*pcells.LAYERS["Activ"])))
    # device, ring and bar: the bar's diffusion is a piece of its own
    assert ptap.merged().count() == 3


def test_tie_points_on_the_side_bars(tmp_path):
    guard, _, _ = draw(tmp_path)
    layout = pcells.new_layout()
    cell = layout.create_cell("t")
    pad = guard.tie(cell, "left", guard.inner.center().y)
    assert guard.metal1("left").contains(pad.center())


def test_a_cut_ring_beside_a_tie_bar_reads_open(tmp_path, capsys):
    _, _, path = draw(tmp_path, ties=[-3.0])
    fault = Path(__file__).parent / "faults" / "guard_ring_gap.py"
    planted = subprocess.run([sys.executable, str(fault), str(path)], capture_output=True, text=True)
    assert planted.returncode == 0, planted.stdout + planted.stderr
    assert rings.main([str(path), "--cell", "negres"]) == 1
    assert "guard ring open" in capsys.readouterr().out
