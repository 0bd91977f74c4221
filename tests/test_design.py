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
    (lambda v: v.pop("dac"), "dac"),
    (lambda v: v["dac"].pop("l_m"), "dac.l_m"),
    (lambda v: v["dac"].update(finger_w_m=0.1e-6), "dac.finger_w_m"),
    (lambda v: v["dac"].pop("base_ng"), "dac.base_ng"),
    (lambda v: v["dac"].update(base_ng="thirty"), "dac.base_ng"),
    (lambda v: v["dac"].update(bits=0), "dac.bits"),
    (lambda v: v["dac"].update(bits=9), "dac.bits"),
    (lambda v: v["dac"].update(bits=5.5), "dac.bits"),
    (lambda v: v["dac"].pop("switch_l_m"), "dac.switch_l_m"),
    (lambda v: v["dac"].update(switch_finger_w_m=0.1e-6), "dac.switch_finger_w_m"),
    (lambda v: v.pop("reference"), "reference"),
    (lambda v: v["reference"].pop("ng"), "reference.ng"),
    (lambda v: v["reference"].update(rppd_l_m=0.49e-6), "reference.rppd_l_m"),
    (lambda v: v["reference"].update(rppd_b=0.5), "reference.rppd_b"),
    (lambda v: v.update(gate="20u"), "gate"),
    (lambda v: v["gate"].pop("rppd_w_m"), "gate.rppd_w_m"),
    (lambda v: v["gate"].update(rppd_l_m=0.49e-6), "gate.rppd_l_m"),
    (lambda v: v["gate"].update(rppd_l_m="short"), "gate.rppd_l_m"),
    (lambda v: v["gate"].update(rppd_b=-1), "gate.rppd_b"),
    (lambda v: v["dac_dummy"].update(ng=2.5), "dac_dummy.ng"),
])
def test_bad_design_files_name_the_field(tmp_path, change, field):
    with pytest.raises(design.DesignError, match=re.escape(field)):
        design.load_negres(write(tmp_path, change))


@pytest.mark.parametrize("change", [
    lambda v: v["dac"].update(bits=8),
    lambda v: v["gate"].update(rppd_l_m=0.5e-6),
    lambda v: v["reference"].update(rppd_l_m=0.5e-6),
    lambda v: v.pop("gate"),
    lambda v: v.pop("dac_dummy"),
])
def test_design_files_at_the_limits_or_without_optional_parts_load(tmp_path, change):
    assert design.load_negres(write(tmp_path, change))["cell"] == "negres"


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


def devices(text):
    """{name: (nodes, model, parameters)} of every device line."""
    found = {}
    for line in text.splitlines():
        if not line or line[0] in "*.":
            continue
        words = line.split()
        plain = [word for word in words if "=" not in word]
        found[plain[0]] = (plain[1:-1], plain[-1], dict(word.split("=", 1) for word in words if "=" in word))
    return found


def test_schematic_header_devices_and_ports(tmp_path):
    out = tmp_path / "negres.spice"
    assert netlist.main(["negres", str(REFERENCE), "-o", str(out)]) == 0
    text = out.read_text()
    values = design.load_negres(REFERENCE)
    bits = values["dac"]["bits"]
    assert bits == 7
    assert text.startswith("* negres: loss-compensation generator pair")
    assert "* Written by: tatra netlist negres" in text
    assert re.search(r"^\.subckt negres N1 N2 VDD VSS QT0 QT1 QT2 QT3 QT4 QT5 QT6$", text, re.M)
    found = devices(text)
    assert found and all(name.startswith("X") for name in found)   # kit subcircuits only, no ideal R, L, C, V, I
    for line in text.splitlines():
        if line.startswith("X"):
            assert len({"sg13_lv_nmos", "cap_cmim", "rppd"} & set(line.split())) == 1, line

    # generators behind their gate rppd, DAC base and bits behind switches, reference and its stack, dummies
    stack = values["reference"]["stack"]
    assert stack["count"] == 2
    expected = {"XM3": ["NB", "NB", "VSS", "VSS"], "XMS0": ["ST0", "ST0", "ST1", "VSS"],
                "XMS1": ["ST1", "ST1", "NB", "VSS"], "XRREF": ["VNR", "ST0", "VSS"]}
    supply = values["supply"]
    for k in range(1, supply["rppd_count"] + 1):
        expected[f"XRS{k}"] = ["VDD", "VNR", "VSS"]
    for k in range(1, supply["decap_count"] + 1):
        expected[f"XCS{k}"] = ["VNR", "VSS"]
    for side, node, source, gate in (("A", "N1", "S1", "G1"), ("B", "N2", "S2", "G2")):
        expected[f"XM1{side}"] = ["VNR", gate, source, "VSS"]
        expected[f"XRG{side}"] = [node, gate, "VSS"]
        expected[f"XC1{side}"] = [node, source]
        expected[f"XC2{side}"] = [source, "VSS"]
        expected[f"XM2{side}"] = [source, "NB", "VSS", "VSS"]
        for bit in range(bits):
            expected[f"XM2{side}{bit}"] = [f"D{side}{bit}", "NB", "VSS", "VSS"]
            expected[f"XSW{side}{bit}"] = [source, f"QT{bit}", f"D{side}{bit}", "VSS"]
    for name in ("XMD1", "XMD2", "XMD3", "XMD4"):
        expected[name] = ["VSS"] * 4
    assert {name: nodes for name, (nodes, _, _) in found.items()} == expected
    assert found["XM2A"][2]["ng"] == str(values["dac"]["base_ng"])
    for bit in range(bits):
        assert found[f"XM2A{bit}"][2]["ng"] == found[f"XSWB{bit}"][2]["ng"] == str(2 ** bit)
    gate = values["gate"]
    assert found["XRGA"][1] == "rppd" and found["XRGA"][2]["w"] == netlist.um(gate["rppd_w_m"]) + "u"
    assert found["XRGA"][2]["l"] == netlist.um(gate["rppd_l_m"]) + "u"
    assert found["XRS1"][1] == "rppd" and found["XCS1"][1] == "cap_cmim" and found["XCS1"][2]["w"] == "75u"
    for name in ("XMS0", "XMS1"):
        assert found[name][2]["ng"] == str(stack["ng"]) and found[name][2]["l"] == "0.3u", name

    assert netlist.main(["negres", str(REFERENCE), "-o", str(out)]) == 2      # exists, no --force


def test_schematic_without_gate_entry_drives_the_gates_from_the_nodes(tmp_path):
    out = tmp_path / "negres.spice"
    assert netlist.main(["negres", str(write(tmp_path, lambda v: v.pop("gate"))), "-o", str(out)]) == 0
    found = devices(out.read_text())
    assert "XRGA" not in found and "XRGB" not in found
    assert found["XM1A"][0] == ["VNR", "N1", "S1", "VSS"] and found["XM1B"][0] == ["VNR", "N2", "S2", "VSS"]
