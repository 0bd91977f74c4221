"""tatra.negres.derive against ngspice and against its own closed-form limits."""
import math
from pathlib import Path

import pytest

from tatra.negres import derive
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
