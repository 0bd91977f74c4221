"""The tracking reference's equation (tatra.negres.reference) against ngspice on the drawn branch."""
import re
from pathlib import Path

import pytest

from kit import run_ngspice
from tatra import design, netlist
from tatra.design import DesignError
from tatra.negres import reference, size

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "designs" / "negres.yaml"
CASES = Path(__file__).parent / "cases"


def branch(folder: Path) -> None:
    """The reference's devices from negres's netlist, out of the subcircuit, VSS and the rppd's top (on the
    cell's own supply node VNR) as nodes; the branch is fed straight from the source."""
    assert netlist.main(["negres", str(DESIGN), "-o", str(folder / "negres.spice")]) == 0
    lines = [line for line in (folder / "negres.spice").read_text().splitlines()
             if re.match(r"X(RREF|MS\d|M3) ", line)]
    assert len(lines) == 4, lines
    text = "\n".join(re.sub(r"\bVSS\b", "0", re.sub(r"\bVNR\b", "vdd", line)) for line in lines)
    (folder / "reference.spice").write_text(text + "\n")


@pytest.fixture(scope="module", params=["tt", "ss", "ff"])
def seen(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"reference_{request.param}")
    branch(folder)
    return request.param, run_ngspice(CASES / "reference_branch.sp", folder, corner=request.param)


@pytest.fixture(scope="module")
def values():
    return design.load_negres(DESIGN)


def equation(values, process, temp, vdd=size.VDD):
    return reference.current(values["reference"], size.Table(), process, "typ", temp, vdd)


# 4 % holds a slope of 1.3 to 1.7 to about 0.06: a stack left out (slope 1.0) or doubled fails.
SLOPE = 0.04


def test_slope_to_100c(seen, values):
    process, found = seen
    assert found["iref_100"] / found["iref_22"] == pytest.approx(
        equation(values, process, 100.0) / equation(values, process, 22.0), rel=SLOPE)


def test_slope_to_minus_30c(seen, values):
    process, found = seen
    assert found["iref_m30"] / found["iref_22"] == pytest.approx(
        equation(values, process, -30.0) / equation(values, process, 22.0), rel=SLOPE)


def test_supply_at_1v08(seen, values):
    process, found = seen
    assert found["iref_1v08"] / found["iref_22"] == pytest.approx(
        equation(values, process, 22.0, 1.08) / equation(values, process, 22.0), rel=SLOPE)


def test_current_at_22c(seen, values):
    # Only 0.2 V is left across R, so 3 % is about 6 mV of the branch's Vgs: the mirror diode read at
    # 5 um fingers instead of its own 2 um (14 mV lower) fails it.
    process, found = seen
    assert found["iref_22"] == pytest.approx(equation(values, process, 22.0), rel=0.03)


def test_rises_with_temperature(values):
    currents = [equation(values, "tt", temp) for temp in (-30.0, 22.0, 100.0)]
    assert currents[0] < currents[1] < currents[2]


def test_stack_above_vdd_is_refused(values):
    tall = {**values["reference"], "stack": {**values["reference"]["stack"], "count": 4}}
    with pytest.raises(DesignError, match="reference: "):
        reference.resistance_for(tall, size.Table(), values["reference"]["i_ref_a"])


def test_plain_mirror_stays_flat(values):
    # the first cell's rppd mirror at the same current: within 5 % from -30 to 100 C (ngspice: 0.3 %)
    plain = {key: value for key, value in values["reference"].items() if key != "stack"}
    ohms = reference.resistance_for(plain, size.Table(), plain["i_ref_a"])
    plain["rppd_l_m"] = size.rppd_length_um(ohms, plain["rppd_w_m"] * 1e6) * 1e-6
    flat = [equation({"reference": plain}, "tt", temp) for temp in (-30.0, 100.0)]
    assert flat[1] / flat[0] == pytest.approx(1.0, abs=0.05)


def test_source_outside_the_table_is_named(values):
    with pytest.raises(reference.OutsideStack, match="outside the table"):
        reference.stack_vgs(size.Table(), "tt", 22.0, 0.1, 1.5)
