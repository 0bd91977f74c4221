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
    # A bit's mirror gives its share of the reference at the code it is on, and both generators' DACs switch
    # with the pin: the supply steps by twice the bit's current and the base's change, with the reference's
    # own change (negres's supply rppd drops a little more at a higher code). 3 % catches a bit of twice or
    # half its weight, a bit order swapped end for end (a factor of 64 either way) and one side not switching.
    values = design.load_negres(DESIGN)
    dac, reference = values["dac"], values["reference"]
    assert dac["bits"] == 7, "negres_dac.sp drives seven code pins"
    code = 2 ** bit
    ratio = code * dac["finger_w_m"] / (reference["ng"] * reference["finger_w_m"])
    assert seen[f"bit_code{code}"] == pytest.approx(seen[f"iref_code{code}"] * ratio, rel=0.03)
    step = seen[f"idd_code{code}"] - seen["idd_code0"]
    others = 2 * (seen[f"base_code{code}"] - seen["base_code0"]) + seen[f"iref_code{code}"] - seen["iref_code0"]
    assert step == pytest.approx(2 * seen[f"bit_code{code}"] + others, rel=0.03)
