"""Design files and the schematic written from them."""
import re
from pathlib import Path

import pytest
import yaml

from tatra import design, netlist

ROOT = Path(__file__).parents[1]
REFERENCE = ROOT / "designs" / "negres.yaml"


def write(tmp_path, change):
    values = yaml.safe_load(REFERENCE.read_text())
    change(values)
    path = tmp_path / "negres.yaml"
    path.write_text(yaml.safe_dump(values))
    return path


def test_reference_design_loads():
    assert design.load_negres(REFERENCE)["cell"] == "negres"


@pytest.mark.parametrize("change, field", [
    (lambda v: v.update(kit="nokit"), "kit"),
    (lambda v: v.update(schema=2), "schema"),
    (lambda v: v.update(gneg_target_s=3.1e-3), "gneg_target_s"),
    (lambda v: v.update(f0_hz=0), "f0_hz"),
    (lambda v: v["generator"].update(ng="forty"), "generator.ng"),
    (lambda v: v["generator"].update(ng=40.5), "generator.ng"),
    (lambda v: v["generator"].pop("l_m"), "generator.l_m"),
    (lambda v: v["c1"].update(w_m=80e-6), "c1.w_m"),
    (lambda v: v.pop("tail"), "tail"),
])
def test_bad_design_files_name_the_field(tmp_path, change, field):
    with pytest.raises(design.DesignError, match=re.escape(field)):
        design.load_negres(write(tmp_path, change))


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(design.DesignError, match="does not exist"):
        design.load_negres(tmp_path / "none.yaml")
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("schema: [1\n")
    with pytest.raises(design.DesignError, match="not YAML"):
        design.load_negres(garbled)


def test_numbers_joined_keeps_negative_values():
    assert design.numbers_joined(["--gneg", "-3.1e-3", "--temp", "-30,22,100", "-o", "x"]) == \
        ["--gneg=-3.1e-3", "--temp=-30,22,100", "-o", "x"]


def test_schematic_header_devices_and_ports(tmp_path):
    out = tmp_path / "negres.spice"
    assert netlist.main(["negres", str(REFERENCE), "-o", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* negres: loss-compensation generator pair")
    assert "* Written by: tatra netlist negres" in text
    assert re.search(r"^\.subckt negres N1 N2 VDD VSS$", text, re.M)
    devices = [line.split()[0] for line in text.splitlines() if line and line[0] not in "*."]
    assert devices and all(name.startswith("X") for name in devices)   # kit subcircuits only, no ideal R, L, C, V, I
    for line in text.splitlines():
        if line.startswith("X"):
            assert len({"sg13_lv_nmos", "cap_cmim", "rppd"} & set(line.split())) == 1, line
    assert netlist.main(["negres", str(REFERENCE), "-o", str(out)]) == 2      # exists, no --force
