"""tatra.negres.derive against ngspice and against its own closed-form limits."""
import math
from pathlib import Path

import pytest

from tatra.negres import derive, size
from kit import run_ngspice

CASES = Path(__file__).parent / "cases"
F0 = 1.9e9


def test_derivation_matches_ngspice_ac(tmp_path):
    # One generator of W = 200 um with 1.9 pF feedback caps: Gneg and Cadd from the device's own operating
    # point, against Yin from .ac. 5 % catches a factor of 2, a lost term of gds or a wrong sign.
    seen = run_ngspice(CASES / "generator_ac.sp", tmp_path)
    found = derive.figures(F0, seen["gm"], 1.9e-12, 1.9e-12, seen["gmb"], seen["gds"], 0.0,
                           seen["cgs"], seen["csb"], max(seen["cgd"], 0.0))
    cadd_sim = seen["yin_imag"] / (2 * math.pi * F0)
    assert seen["yin_real"] < 0 and found["gneg_s"] < 0
    assert found["gneg_s"] == pytest.approx(seen["yin_real"], rel=0.05)
    assert found["cadd_f"] == pytest.approx(cadd_sim, rel=0.05)


def test_ideal_limit_is_minus_gm_c1c2_over_sum_squared():
    # w (C1 + C2) >> gm: Gneg -> -gm C1 C2 / (C1 + C2)^2 (architecture 3.3), unequal caps both ways.
    gm = 1e-3
    for c1, c2 in ((20e-12, 10e-12), (10e-12, 20e-12)):
        limit = -gm * c1 * c2 / (c1 + c2) ** 2
        assert derive.figures(F0, gm, c1, c2)["gneg_s"] == pytest.approx(limit, rel=0.01)


def test_closed_form_and_review_probe_figures():
    # The review's probe sizes, C1 = C2 = 216 fF and gm = 6.4 mS: added capacitance 42 fF, not 108 fF (DR-4);
    # |Gneg| about 0.63 mS, not gm/4 = 1.6 mS; and past the peak (DR-5).
    found = derive.figures(F0, 6.4e-3, 216e-15, 216e-15)
    assert found["gneg_s"] == pytest.approx(derive.gneg_ideal(F0, 6.4e-3, 216e-15, 216e-15), rel=1e-9)
    assert found["gneg_s"] == pytest.approx(-0.63e-3, rel=0.02)
    assert found["cadd_f"] == pytest.approx(derive.cadd_ideal(F0, 6.4e-3, 216e-15, 216e-15), rel=1e-9)
    assert found["cadd_f"] == pytest.approx(42e-15, rel=0.02)
    assert found["dgneg_dgm"] > 0


def test_gneg_peaks_at_gm_equal_w_sum_and_slope_changes_sign():
    c = 1e-12
    peak = 2 * math.pi * F0 * 2 * c
    assert derive.figures(F0, 0.5 * peak, c, c)["dgneg_dgm"] < 0      # rising branch: more gm, more |Gneg|
    assert derive.figures(F0, 1.5 * peak, c, c)["dgneg_dgm"] > 0      # past the peak
    assert abs(derive.figures(F0, peak, c, c)["dgneg_dgm"]) < 1e-9


def test_losses_lower_the_magnitude():
    plain = derive.figures(F0, 18e-3, 1.8e-12, 1.8e-12)["gneg_s"]
    lossy = derive.figures(F0, 18e-3, 1.8e-12, 1.8e-12, gds_s=1.5e-3, gmb_s=1.5e-3, go_s=0.4e-3)["gneg_s"]
    assert plain < lossy < 0


def test_frequency_of_zero_refused():
    with pytest.raises(ValueError, match="f0"):
        derive.figures(0.0, 1e-3, 1e-12, 1e-12)


# Gate resistor

C1_GATED, C2_GATED = 3.38e-12, 3.60e-12      # as in tests/cases/generator_gate_ac.sp


@pytest.fixture(scope="module")
def gated(tmp_path_factory):
    return run_ngspice(CASES / "generator_gate_ac.sp", tmp_path_factory.mktemp("generator_gate_ac"))


def gated_figures(seen, f_hz, rg_ohm, gate_to_ground_f=None):
    """derive.figures at the simulated device's operating point; the gate's capacitance to AC ground is
    its Cgd unless given."""
    cgd = max(seen["cgd"], 0.0) if gate_to_ground_f is None else gate_to_ground_f
    return derive.figures(f_hz, seen["gm"], C1_GATED, C2_GATED, seen["gmb"], seen["gds"], 0.0,
                          seen["cgs"], seen["csb"], cgd, rg_ohm=rg_ohm)


def test_gate_resistor_towards_zero_is_the_plain_form():
    args = (F0, 23e-3, C1_GATED, C2_GATED, 1.8e-3, 1.8e-3, 0.1e-3, 0.40e-12, 0.15e-12, 0.33e-12)
    plain = derive.figures(*args)
    for rg_ohm, rel in ((1e-3, 2e-5), (1e-6, 1e-7)):
        near = derive.figures(*args, rg_ohm=rg_ohm)
        for name in ("gneg_s", "cadd_f", "dgneg_dgm"):
            assert near[name] == pytest.approx(plain[name], rel=rel), (rg_ohm, name)


def test_negative_gate_resistor_refused():
    with pytest.raises(ValueError, match="gate resistor"):
        derive.figures(F0, 23e-3, C1_GATED, C2_GATED, rg_ohm=-1.0)


def test_gate_resistor_rolls_gneg_off_and_weakens_it_at_f0(gated):
    # The design's generator and gate rppd, derivation and ngspice alike: Gneg at 3.5 GHz below Gneg at
    # 1.9 GHz with the rppd and above it without, and Gneg at 1.9 GHz less negative with the rppd.
    rg = gated["rg"]
    assert size.rppd_ohms(20, 0.69) == pytest.approx(rg, rel=0.02)
    with_rg = [gated_figures(gated, f, rg)["gneg_s"] for f in (1.9e9, 3.5e9)]
    without = [gated_figures(gated, f, 0.0)["gneg_s"] for f in (1.9e9, 3.5e9)]
    assert without[0] < with_rg[0] < 0
    assert with_rg[1] / with_rg[0] < 1 < without[1] / without[0]
    assert gated["plain_real_1g9"] < gated["gated_real_1g9"] < 0
    assert gated["gated_real_3g5"] / gated["gated_real_1g9"] < 1 < gated["plain_real_3g5"] / gated["plain_real_1g9"]


def test_gate_resistor_derivation_matches_ngspice_at_f0(gated):
    # Gneg and Cadd at 1.9 GHz within 5 %, as for the plain form.
    found = gated_figures(gated, F0, gated["rg"])
    assert found["gneg_s"] == pytest.approx(gated["gated_real_1g9"], rel=0.05)
    assert found["cadd_f"] == pytest.approx(gated["gated_imag_1g9"] / (2 * math.pi * F0), rel=0.05)


@pytest.mark.xfail(strict=True, reason=(
    "at 3.5 GHz derive.figures with Rg 12.47 ohm gives Gneg -3.013 mS against -2.683 mS from ngspice (+12.3 %), "
    "a roll-off of 0.729 against 0.660: the gate's capacitance to bulk (Cgb 42 fF) hangs behind Rg and is "
    "not in the derivation, nor in the table"))
def test_gate_resistor_derivation_matches_ngspice_above_the_passband(gated):
    rg = gated["rg"]
    low, high = (gated_figures(gated, f, rg)["gneg_s"] for f in (1.9e9, 3.5e9))
    assert high == pytest.approx(gated["gated_real_3g5"], rel=0.05)
    assert high / low == pytest.approx(gated["gated_real_3g5"] / gated["gated_real_1g9"], rel=0.05)


def test_gate_resistor_derivation_with_the_gate_capacitance_to_bulk(gated):
    # Cgb joins Cgd as the gate's capacitance to AC ground (bulk and drain are both AC ground here):
    # the gated form then holds at 3.5 GHz too.
    rg = gated["rg"]
    gate_to_ground = max(gated["cgd"], 0.0) + gated["cgb"]
    low, high = (gated_figures(gated, f, rg, gate_to_ground)["gneg_s"] for f in (1.9e9, 3.5e9))
    assert low == pytest.approx(gated["gated_real_1g9"], rel=0.05)
    assert high == pytest.approx(gated["gated_real_3g5"], rel=0.05)
    assert high / low == pytest.approx(gated["gated_real_3g5"] / gated["gated_real_1g9"], rel=0.05)
