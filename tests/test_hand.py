"""tatra.synth.hand against closed forms, scikit-rf and ngspice."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tatra.design import DesignError
from tatra.synth import hand

CASES = Path(__file__).parent / "cases"
F0 = 1.9e9
BW = 200e6


def run_deck(deck: str, folder: Path, values: dict[str, float]) -> dict[str, float]:
    """Runs a plain ngspice deck with its .param values in values.inc; returns its 'name = number' lines."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is missing: this test can't run")
    shutil.copy(CASES / deck, folder / deck)
    (folder / "values.inc").write_text(".param " + " ".join(f"{k}={v:.12g}" for k, v in values.items()) + "\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    if done.returncode or not found or not all(map(math.isfinite, found.values())):
        raise RuntimeError(f"ngspice failed on {deck}: {done.stdout[-300:]} {done.stderr[-300:]}")
    return found


def spice_values(filt: hand.Filter, x: float, state: str) -> dict[str, float]:
    loads = [filt.z0_ohm if r == "z0" else r for r in hand.PORT_STATES[state]]
    series = filt.gloss_s * (2 * math.pi * filt.f0_hz * filt.l_h) ** 2 if filt.loss == "series" else 0.0
    # 1 uohm stands in for the missing series loss so that no resistor is zero
    return {"l": filt.l_h, "ct": filt.ct_f, "c12": filt.c12_f, "ce": filt.ce_f, "cp": filt.cp_f,
            "gpar": filt.gloss_s if filt.loss == "parallel" else 0.0, "rser": max(series, 1e-6),
            "gneg": x * filt.gloss_s, "rin": loads[0], "rout": loads[1]}


# One resonator

def one_resonator(r_ohm, l_h, c_f):
    return [("R", "n", "0", r_ohm), ("L", "n", "0", l_h, 0.0), ("C", "n", "0", c_f)]


def test_one_resonator_figures_match_closed_form():
    # A shunt parallel RLC between two 50 ohm ports: f0 = 1/(2 pi sqrt(LC)), BW = f0/Q with
    # Q = w0 C (R || 25 ohm), peak S21 = 2/(2 + z0/R). L = 0.25 nH gives Q of about 10.
    l_h, r_ohm = 0.25e-9, 400.0
    c_f = 1 / ((2 * math.pi * F0) ** 2 * l_h)
    q = 2 * math.pi * F0 * c_f / (1 / r_ohm + 2 / 50)
    freqs = np.arange(1.0e9, 3.0e9, 1e6)
    s11, s21 = hand.two_port(one_resonator(r_ohm, l_h, c_f), ("n", "n"), 50.0, freqs)
    closed = 2 / (2 + 50 * (1 / r_ohm + 1j * 2 * math.pi * freqs * c_f + 1 / (1j * 2 * math.pi * freqs * l_h)))
    assert np.allclose(s21, closed, rtol=1e-9)
    assert np.allclose(s11, closed - 1, rtol=1e-9, atol=1e-12)
    for curve in (s21, closed):
        found = hand.figures(freqs, curve)
        assert found["f_peak_hz"] == pytest.approx(F0, rel=1e-3)
        assert found["bw_hz"] == pytest.approx(F0 / q, rel=5e-3)
        assert found["s21_peak_db"] == pytest.approx(20 * math.log10(2 / (2 + 50 / r_ohm)), abs=1e-3)


def test_figures_refuse_a_sweep_without_peak_or_edges():
    l_h = 0.25e-9
    c_f = 1 / ((2 * math.pi * F0) ** 2 * l_h)
    parts = one_resonator(400.0, l_h, c_f)
    below = np.arange(1.0e9, 1.8e9, 1e6)
    with pytest.raises(DesignError, match="no peak inside the sweep"):
        hand.figures(below, hand.two_port(parts, ("n", "n"), 50.0, below)[1])
    narrow = np.arange(1.89e9, 1.91e9, 1e6)
    with pytest.raises(DesignError, match="-3 dB crossing"):
        hand.figures(narrow, hand.two_port(parts, ("n", "n"), 50.0, narrow)[1])
    with pytest.raises(DesignError, match="finite"):
        hand.figures([1e9, 2e9, 3e9], [0.1, float("nan"), 0.1])
    with pytest.raises(DesignError, match="finite"):
        hand.figures([1e9, 2e9], [0.1, 0.2])


# Plan's first-cut numbers

def test_first_cut_response_at_3_nh():
    # L = 3 nH, Qu = 9, plain series Ce, parallel-G loss: -3.2 dB at x = 0.75, 0 dB at 1.0, +3.3 dB at 1.2
    filt = hand.synthesize(3e-9, 9, "parallel")
    assert filt.ce_f == pytest.approx(0.57e-12, rel=0.01)
    assert filt.c12_f == pytest.approx(0.17e-12, rel=0.03)
    assert filt.gloss_s == pytest.approx(3.1e-3, rel=0.01)
    for x, peak_db in ((0.75, -3.2), (1.0, 0.0), (1.2, 3.3)):
        assert hand.response(filt, x)["s21_peak_db"] == pytest.approx(peak_db, abs=0.05)


# Decay rate against an ngspice kick

def kick_points():
    points = []
    for loss in hand.LOSSES:
        filt = hand.synthesize(2.2e-9, 9, loss, qp=1.0)
        edge = hand.ceiling(filt, "rf_in_open")
        points += [(loss, 0.8), (loss, edge - 0.02)]
    return points


@pytest.mark.parametrize("loss, x", kick_points(), ids=["series-damped", "series-edge", "parallel-damped",
                                                         "parallel-edge"])
def test_decay_rate_matches_ngspice_kick(tmp_path, loss, x):
    # RF_IN open, tap at Qp = 1, L = 2.2 nH, Qu = 9: one point well damped (x = 0.8) and one 0.02
    # below the 0.05 /ns ceiling. The deck fits ln of the half-cycle peaks at n1 and n2 from 5 to 30 ns.
    filt = hand.synthesize(2.2e-9, 9, loss, qp=1.0)
    expected = hand.decay_per_ns(filt, x, "rf_in_open")
    seen = run_deck("hand_kick.sp", tmp_path, spice_values(filt, x, "rf_in_open"))
    assert seen["peaks_n1"] > 40 and seen["peaks_n2"] > 40
    assert seen["decay_n1_per_ns"] == pytest.approx(expected, rel=0.10)
    assert seen["decay_n2_per_ns"] == pytest.approx(expected, rel=0.10)


def test_open_port_pole_is_no_ring():
    # The open port's node hangs on Ce and Cp: a real pole next to s = 0 that must not read as no decay
    filt = hand.synthesize(2.2e-9, 9, "series", qp=1.0)
    s = hand.modes(filt, 0.8, "rf_in_open")
    nearest = s[np.argmin(np.abs(s))]
    assert nearest.imag == 0 and abs(nearest.real) * 1e-9 < 1e-3
    assert hand.decay_per_ns(filt, 0.8, "rf_in_open") > 0.1


def test_growing_real_pole_counts_as_instability():
    s = np.array([-0.3e9 + 12e9j, -0.3e9 - 12e9j, 0.02e9 + 0j])
    assert hand.least_damping(s) == pytest.approx(-0.02)
    with pytest.raises(DesignError, match="no ringing mode"):
        hand.least_damping(np.array([-1e9 + 0j, -2e9 + 0j]))


# Lossless network: f0 and bandwidth three ways

def lossless():
    return hand.synthesize(2.2e-9, math.inf, "parallel", qp=1.0)


def by_hand():
    return hand.response(lossless(), 0.0, np.linspace(1.3e9, 2.5e9, 12001))


def by_skrf():
    import skrf
    from skrf.media import DefinedGammaZ0

    filt = lossless()
    band = skrf.Frequency(1.3, 2.5, 12001, unit="GHz")
    line = DefinedGammaZ0(frequency=band, z0_port=50)

    def tank():
        return line.shunt_capacitor(filt.ct_f) ** line.shunt_inductor(filt.l_h)

    network = (line.shunt_capacitor(filt.cp_f) ** line.capacitor(filt.ce_f) ** tank()
               ** line.capacitor(filt.c12_f) ** tank() ** line.capacitor(filt.ce_f)
               ** line.shunt_capacitor(filt.cp_f))
    return hand.figures(band.f, network.s[:, 1, 0])


def by_ngspice(folder):
    filt = lossless()
    values = {"l": filt.l_h, "ct": filt.ct_f, "c12": filt.c12_f, "ce": filt.ce_f, "cp": filt.cp_f, "zport": 50.0}
    seen = run_deck("hand_sp.sp", folder, values)
    assert 1.3 < seen["f_low_ghz"] and seen["f_high_ghz"] < 2.5
    return {"f_peak_hz": seen["f_peak_ghz"] * 1e9, "bw_hz": seen["bw_mhz"] * 1e6}


SOURCES = {"hand": lambda folder: by_hand(), "skrf": lambda folder: by_skrf(), "ngspice": by_ngspice}


@pytest.mark.parametrize("source", SOURCES)
def test_lossless_peak_within_2_percent_of_f0(tmp_path, source):
    assert SOURCES[source](tmp_path)["f_peak_hz"] == pytest.approx(F0, rel=0.02)


# Listed miss: the narrowband synthesis at 200 MHz gives a network 207.9 MHz wide in all three sources
# (3.9 %). tatra size therefore synthesises for a corrected bandwidth; this case stays as it was written.
@pytest.mark.xfail(strict=True, reason="listed miss: the plain narrowband synthesis lands 3.9 % wide")
@pytest.mark.parametrize("source", SOURCES)
def test_lossless_bandwidth_within_2_percent_of_target(tmp_path, source):
    assert SOURCES[source](tmp_path)["bw_hz"] == pytest.approx(BW, rel=0.02)


def test_three_sources_agree(tmp_path):
    found = [SOURCES[source](tmp_path) for source in SOURCES]
    for other in found[1:]:
        assert other["f_peak_hz"] == pytest.approx(found[0]["f_peak_hz"], rel=2e-3)
        assert other["bw_hz"] == pytest.approx(found[0]["bw_hz"], rel=5e-3)


# Bad input

@pytest.mark.parametrize("args, field", [
    (dict(l_h=-2.2e-9, qu=9), "l"), (dict(l_h=2.2e-9, qu=-9), "qu"), (dict(l_h=2.2e-9, qu=0), "qu"),
    (dict(l_h=2.2e-9, qu=9, loss="skin"), "loss"), (dict(l_h=2.2e-9, qu=9, qp=-1.0), "qp"),
    (dict(l_h=2.2e-9, qu=9, f0_hz=0.0), "f0"), (dict(l_h=2.2e-9, qu=9, bw_hz=2.5e9), "bw"),
    (dict(l_h=2.2e-9, qu=float("nan")), "qu"), (dict(l_h=2.2e-9, qu=9, qp=5.0), "tank cap"),
])
def test_bad_synthesis_input(args, field):
    with pytest.raises(DesignError, match=field):
        hand.synthesize(**args)


def test_unknown_port_state_fails():
    with pytest.raises(DesignError, match="port state"):
        hand.decay_per_ns(hand.synthesize(2.2e-9, 9), 1.0, "rf_in_floating")
