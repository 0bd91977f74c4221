"""The tail DAC's current steps against its mirror ratio, from ngspice on the schematic at tt 27 C."""
from pathlib import Path

import pytest

from kit import run_ngspice
from tatra import design, netlist

DESIGN = Path(__file__).parents[1] / "designs" / "negres.yaml"
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def seen(tmp_path_factory):
    folder = tmp_path_factory.mktemp("negres_dac")
    assert netlist.main(["negres", str(DESIGN), "-o", str(folder / "negres.spice")]) == 0
    return run_ngspice(CASES / "negres_dac.sp", folder)


@pytest.mark.parametrize("bit", [0, 6])
def test_bit_adds_its_mirror_share(seen, bit):
    # Both generators' DACs switch with the pin, so the supply steps by twice one bit's current. 3 % catches a
    # bit of twice or half its weight, and a bit order swapped end for end (a factor of 64 either way).
    values = design.load_negres(DESIGN)
    dac, reference = values["dac"], values["reference"]
    assert dac["bits"] == 7, "negres_dac.sp drives seven code pins"
    ratio = 2 ** bit * dac["finger_w_m"] / (reference["ng"] * reference["finger_w_m"])
    step = seen[f"idd_code{2 ** bit}"] - seen["idd_code0"]
    assert step == pytest.approx(2 * seen["iref"] * ratio, rel=0.03)
