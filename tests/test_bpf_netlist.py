"""The bpf schematic written from designs/bpf.yaml, and design files it refuses."""
import re
from pathlib import Path

import pytest
import yaml

from tatra import design, netlist

REFERENCE = Path(__file__).parents[1] / "designs" / "bpf.yaml"
NEGRES = Path(__file__).parents[1] / "designs" / "negres.yaml"
KIT_DEVICES = {"cap_cmim", "rppd", "inductor", "negres"}


@pytest.fixture(scope="module")
def values():
    return design.load_bpf(REFERENCE)


@pytest.fixture(scope="module")
def text(tmp_path_factory):
    out = tmp_path_factory.mktemp("bpf_netlist") / "bpf.spice"
    assert netlist.main(["bpf", str(REFERENCE), "-o", str(out)]) == 0
    return out.read_text()


def instances(text):
    """(name, nodes, model, parameters) of every device line."""
    found = []
    for line in text.splitlines():
        if not line or line[0] in "*.+":
            continue
        words = line.split()
        plain = [word for word in words if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        found.append((plain[0], plain[1:-1], plain[-1], parameters))
    return found


def code_pins():
    """QT0 up to the last bit of the negres design named in bpf.yaml."""
    return [f"QT{bit}" for bit in range(design.load_negres(NEGRES)["dac"]["bits"])]


def test_title_and_subcircuit_line(text, values):
    """A title line first, then the subcircuit with the four ports and the code pins in order."""
    assert values["generator"]["design"] == "designs/negres.yaml"
    assert code_pins() == ["QT0", "QT1", "QT2", "QT3", "QT4", "QT5", "QT6"]
    assert text.startswith("* bpf: ")
    assert "* Written by: tatra netlist bpf" in text
    assert re.search(r"^\.subckt bpf RF_IN RF_OUT VDD VSS QT0 QT1 QT2 QT3 QT4 QT5 QT6$", text, re.M)
    assert re.search(r"^\.ends bpf$", text, re.M)


def test_every_device_is_a_kit_or_project_subcircuit(text):
    """Only X instances of cap_cmim, rppd, inductor and negres: no ideal R, L, C, V or I."""
    found = instances(text)
    assert found
    for name, nodes, model, _ in found:
        assert name.startswith("X"), name
        assert model in KIT_DEVICES, (name, model)


def test_negres_copies_match_the_design(text, values):
    """As many negres instances as the design's generator copies (one), each on N1 N2 VDD VSS and the code."""
    pairs = [(nodes, parameters) for _, nodes, model, parameters in instances(text) if model == "negres"]
    assert values["generator"]["copies"] == 1
    assert len(pairs) == values["generator"]["copies"]
    assert all(nodes == ["N1", "N2", "VDD", "VSS", *code_pins()] for nodes, _ in pairs)


def micrometres(word: str) -> float:
    assert word.endswith("u"), word
    return float(word[:-1])


def test_two_spirals_with_the_design_geometry(text, values):
    """Two inductor instances with the design's w, s, d and turns."""
    spirals = [parameters for _, _, model, parameters in instances(text) if model == "inductor"]
    assert len(spirals) == 2
    s = values["spiral"]
    for parameters in spirals:
        assert micrometres(parameters["w"]) == pytest.approx(s["w_m"] * 1e6, abs=0.0025)
        assert micrometres(parameters["s"]) == pytest.approx(s["s_m"] * 1e6, abs=0.0025)
        assert micrometres(parameters["d"]) == pytest.approx(s["d_m"] * 1e6, abs=0.0025)
        assert int(parameters["nr_r"]) == s["nr"]


def test_no_multiplier_on_spirals_or_generators(text):
    """Spirals and generator pairs are repeated, never given m=."""
    for _, _, model, parameters in instances(text):
        if model in ("inductor", "negres"):
            assert "m" not in parameters, model


@pytest.mark.parametrize("change, field", [
    (lambda v: v.pop("caps"), "caps"),
    (lambda v: v["caps"].pop("ct"), "caps.ct"),
    (lambda v: v["caps"]["c12"].pop("w_m"), "caps.c12.w_m"),
    (lambda v: v.pop("spiral"), "spiral"),
    (lambda v: v["spiral"].pop("nr"), "spiral.nr"),
    (lambda v: v.pop("returns"), "returns"),
    (lambda v: v["returns"].pop("decap"), "returns.decap"),
    (lambda v: v.pop("generator"), "generator"),
])
def test_missing_table_is_refused_naming_the_field(tmp_path, capsys, change, field):
    """A design file without a table or field the schematic needs fails with one line naming it."""
    values = yaml.safe_load(REFERENCE.read_text())
    change(values)
    path = tmp_path / "bpf.yaml"
    path.write_text(yaml.safe_dump(values, sort_keys=False))
    out = tmp_path / "bpf.spice"
    assert netlist.main(["bpf", str(path), "-o", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(f"tatra netlist: {field}: "), error
    assert not out.exists()
