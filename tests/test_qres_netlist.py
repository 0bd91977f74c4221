"""qres's schematic, written from the same template block as bpf's two resonators."""
import re

import pytest

from tatra import netlist
from tatra.passives import mim
from tatra import design

REFERENCE = "designs/bpf.yaml"


def write(tmp_path, cell):
    out = tmp_path / f"{cell}.spice"
    assert netlist.main([cell, REFERENCE, "-o", str(out)]) == 0
    return out.read_text()


def devices(text, rename=None):
    """Device lines with their instance names' side digit dropped and nodes renamed."""
    found = []
    for line in text.splitlines():
        if not line.startswith("X") or line.split()[-1] == "negres":
            continue
        words = line.split()
        name = re.sub(r"^(X[A-Z]+?)[12]?(_\d+)?$", r"\1\2", words[0])
        nodes = [rename.get(node, node) if rename else node for node in words[1:4]]
        found.append(" ".join([name, *nodes, *words[4:]]))
    return found


def test_subcircuit_and_ports(tmp_path):
    text = write(tmp_path, "qres")
    assert text.startswith("* qres: ")
    assert "* Written by: tatra netlist qres" in text
    assert re.search(r"^\.subckt qres RF N VDD VSS$", text, re.M)
    assert re.search(r"^\.ends qres$", text, re.M)


def test_each_bpf_resonator_is_qres(tmp_path):
    """bpf's two resonators and qres hold the same device lines, node for node."""
    qres = devices(write(tmp_path, "qres"))
    bpf = write(tmp_path, "bpf")
    for side, port in (("1", "RF_IN"), ("2", "RF_OUT")):
        lines = [line for line in bpf.splitlines() if re.match(rf"^X(CP|CE|L|CT|CD|RF){side}(_|\s)", line)]
        rename = {port: "RF", f"N{side}": "N", f"VR{side}": "VR"}
        assert devices("\n".join(lines), rename) == qres


def test_unit_counts_in_the_netlist(tmp_path):
    text = write(tmp_path, "qres")
    counts = mim.unit_array(design.load_bpf(REFERENCE)["caps"])["counts"]
    for name, prefix in (("cp", "XCP_"), ("ce", "XCE_"), ("ct", "XCT_")):
        assert len(re.findall(rf"^{prefix}\d+ .* cap_cmim w=8.835u l=8.835u m=1$", text, re.M)) == counts[name]
    assert len(re.findall(r"^XC12_\d+ N1 N2 cap_cmim", write(tmp_path, "bpf"), re.M)) == counts["c12"]


@pytest.mark.parametrize("cell", ["nokit_cell", "qres2"])
def test_unknown_cell_is_refused(tmp_path, capsys, cell):
    assert netlist.main([cell, REFERENCE, "-o", str(tmp_path / "x.spice")]) == 2
    assert "has no template" in capsys.readouterr().err
