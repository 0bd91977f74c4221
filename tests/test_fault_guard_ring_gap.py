"""The planted fault tests/faults/guard_ring_gap.py opens a closed ring, and the ring check sees it."""
import subprocess
import sys
from pathlib import Path

from ring_layouts import write_cell
from tatra.checks import rings

FAULT = Path(__file__).parent / "faults" / "guard_ring_gap.py"


def plant(path):
    return subprocess.run([sys.executable, str(FAULT), str(path)], capture_output=True, text=True)


def test_fault_opens_a_closed_ring(capsys, tmp_path):
    for shape in ("closed", "bars"):
        path = write_cell(tmp_path / f"{shape}.gds", ring=shape)
        assert rings.main([str(path), "--cell", "negres"]) == 0
        planted = plant(path)
        assert planted.returncode == 0, planted.stdout + planted.stderr
        capsys.readouterr()
        assert rings.main([str(path), "--cell", "negres"]) == 1
        assert "guard ring open" in capsys.readouterr().out


def test_fault_refuses_a_cell_without_ring(tmp_path):
    planted = plant(write_cell(tmp_path / "bare.gds", ring=None))
    assert planted.returncode != 0
    assert "guard_ring_gap: cannot plant" in planted.stdout
