"""The guard-ring check (tatra.checks.rings) on small layouts drawn in tmp_path."""
import os
import subprocess
import sys

import klayout.db as kdb
import pytest

from ring_layouts import write_cell
from tatra.checks import rings


@pytest.fixture
def ring_cell(tmp_path):
    """ring_cell(**options) draws tmp_path/ring.gds with write_cell and returns its path."""
    return lambda name="ring.gds", **options: write_cell(tmp_path / name, **options)


def verdict(capsys, path, cell="negres"):
    status = rings.main([str(path), "--cell", cell])
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1, lines
    return status, lines[0]


def test_closed_ring_passes(capsys, ring_cell):
    status, line = verdict(capsys, ring_cell())
    assert status == 0 and line.startswith("rings: pass negres")


def test_ring_of_overlapping_bars_passes(capsys, ring_cell):
    status, line = verdict(capsys, ring_cell(ring="bars"))
    assert status == 0 and line.startswith("rings: pass negres")


def test_one_grid_step_gap_in_diffusion_fails(capsys, ring_cell):
    gap = kdb.DBox(5.0, -0.1, 5.005, 0.9)
    status, line = verdict(capsys, ring_cell(activ_gap=gap))
    assert status == 1 and line.startswith("rings: FAIL")
    assert "guard ring open in ptap diffusion" in line and "near (5.00" in line


def test_gap_in_metal1_only_fails(capsys, ring_cell):
    status, line = verdict(capsys, ring_cell(metal_gap=kdb.DBox(9.0, 3.0, 10.1, 3.2)))
    assert status == 1 and line.startswith("rings: FAIL")
    assert "guard ring open in Metal1" in line


def test_corner_touch_is_no_ring(capsys, ring_cell):
    # two L halves that meet only at corner points do not make one piece of diffusion
    corners = kdb.DBox(0, 0, 0.78, 0.78)
    status, line = verdict(capsys, ring_cell(activ_gap=corners))
    assert status == 1 and "guard ring open" in line and "touch only at corners" in line


def test_no_ring_fails(capsys, ring_cell):
    status, line = verdict(capsys, ring_cell(ring=None))
    assert status == 1 and line.startswith("rings: FAIL negres: no guard ring")


def test_gate_outside_ring_fails(capsys, ring_cell):
    status, line = verdict(capsys, ring_cell(gate_outside=True))
    assert status == 1 and "1 of 4 gates outside the guard ring" in line


def test_garbled_gds_cannot_be_judged(capsys, tmp_path):
    garbled = tmp_path / "x.gds"
    garbled.write_bytes(os.urandom(4096))
    status, line = verdict(capsys, garbled)
    assert status == 2 and line.startswith("rings: ERROR")


def test_missing_file_cannot_be_judged(capsys, tmp_path):
    status, line = verdict(capsys, tmp_path / "absent.gds")
    assert status == 2 and "no such file" in line


def test_missing_cell_cannot_be_judged(capsys, ring_cell):
    status, line = verdict(capsys, ring_cell(), cell="bpf")
    assert status == 2 and "no cell bpf" in line


def test_cell_without_gates_cannot_be_judged(capsys, tmp_path):
    layout = kdb.Layout()
    layout.create_cell("negres")
    layout.write(str(tmp_path / "empty.gds"))
    status, line = verdict(capsys, tmp_path / "empty.gds")
    assert status == 2 and "no MOS gates" in line


def test_command_line_prints_one_verdict(ring_cell):
    run = subprocess.run([sys.executable, "-m", "tatra.checks.rings", str(ring_cell()),
                          "--cell", "negres"], capture_output=True, text=True)
    assert run.returncode == 0 and len(run.stdout.splitlines()) == 1
    assert run.stdout.startswith("rings: pass")


def test_truncated_gds_cannot_be_judged(capsys, ring_cell, tmp_path):
    whole = ring_cell().read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[:len(whole) // 2])
    status, line = verdict(capsys, truncated)
    assert status == 2 and "not a readable GDS" in line
