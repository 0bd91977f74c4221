"""tatra.measure.kick on made-up rings, on broken input, and against the hand model's modes in ngspice."""
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tatra.measure import kick
from tatra.synth import hand
from test_hand import kick_points

CASES = Path(__file__).parent / "cases"
F_RING = 1.9e9


def time_axis(stop_s=30e-9, seed=1):
    # ngspice's uneven steps: 2 to 5 ps
    steps = np.random.default_rng(seed).uniform(2e-12, 5e-12, int(stop_s / 2e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop_s + 1e-15] if time[-1] > stop_s else time


def mode(time, rate_per_ns, f_hz=F_RING, amplitude=1e-3, phase=0.3):
    return amplitude * np.exp(-rate_per_ns * time * 1e9) * np.cos(2 * math.pi * f_hz * time + phase)


def full_run():
    time = time_axis()
    time[-1] = 30e-9
    return time


# Made-up rings

@pytest.mark.parametrize("rate", [0.0505, 0.0495, 0.3])
def test_single_ring_rate_and_frequency(rate):
    time = full_run()
    found = kick.ring(time, 1.2 + mode(time, rate))
    assert found.decay_per_ns == pytest.approx(rate, abs=2e-5)
    assert found.frequency_hz == pytest.approx(F_RING, rel=1e-4)
    assert found.peaks > 90


def test_limit_sides():
    time = full_run()
    assert kick.decay_per_ns(time, mode(time, 0.0505)) > hand.DECAY_LIMIT_PER_NS
    assert kick.decay_per_ns(time, mode(time, 0.0495)) < hand.DECAY_LIMIT_PER_NS


def test_growing_ring_is_negative():
    time = full_run()
    assert kick.decay_per_ns(time, mode(time, -0.03)) == pytest.approx(-0.03, abs=2e-5)


def test_slow_offset_under_the_ring_is_removed():
    # A decoupling node recharging at 34 ns, at 5 % of the ring's start: read through |v| it would
    # hold the late peaks up and halve the rate.
    time = full_run()
    offset = 5e-5 * np.exp(-time / 34e-9)
    assert kick.decay_per_ns(time, 1.2 + offset + mode(time, 0.35)) == pytest.approx(0.35, abs=1e-3)


def test_fit_ends_at_the_floor():
    # 0.8 /ns sinks into 1e-13 V of noise: the fit keeps the peaks above the floor.
    time = full_run()
    noise = 1e-13 * np.random.default_rng(2).standard_normal(len(time))
    found = kick.ring(time, mode(time, 0.8) + noise)
    assert found.decay_per_ns == pytest.approx(0.8, rel=1e-3)
    assert found.peaks > 50


def test_beating_modes_slow_one_sets_the_rate():
    # 0.06 /ns at 1.9 GHz leads 0.4 /ns at 2.2 GHz from 5 ns on by 5.5 times, more later on: the fit
    # lands within 0.005 /ns of the slow mode.
    time = full_run()
    values = mode(time, 0.4, 2.2e9, 1e-3) + mode(time, 0.06, 1.9e9, 1e-3, 1.1)
    assert kick.decay_per_ns(time, values) == pytest.approx(0.06, abs=0.005)
    assert kick.ring_hz(time, values) == pytest.approx(1.9e9, rel=0.01)


def test_beating_modes_fit_blends_while_the_fast_one_leads():
    # The fast mode leads until about 21 ns: the fit lies between the two rates, short of the slow one.
    time = full_run()
    values = mode(time, 0.25, 2.2e9, 1e-3) + mode(time, 0.06, 1.9e9, 2e-5, 1.1)
    found = kick.decay_per_ns(time, values)
    assert 0.06 + 0.02 < found < 0.25


def test_no_ring():
    time = full_run()
    with pytest.raises(kick.KickError, match="no ring"):
        kick.decay_per_ns(time, np.zeros_like(time))
    with pytest.raises(kick.KickError, match="no ring"):
        kick.decay_per_ns(time, 1.2 + 1e-3 * np.exp(-time / 2e-9))
    with pytest.raises(kick.KickError, match="no ring"):
        kick.decay_per_ns(time, mode(time, 0.3, 0.1e9))


def test_run_too_short():
    time = time_axis(20e-9)
    with pytest.raises(kick.KickError, match="not the window"):
        kick.decay_per_ns(time, mode(time, 0.1))
    late = full_run()
    late = late[late > 6e-9]
    with pytest.raises(kick.KickError, match="not the window"):
        kick.decay_per_ns(late, mode(late, 0.1))


def test_garbled_input():
    time = full_run()
    values = mode(time, 0.1)
    with pytest.raises(kick.KickError, match="shape"):
        kick.decay_per_ns(time, values[:-1])
    with pytest.raises(kick.KickError, match="not finite"):
        kick.decay_per_ns(time, np.where(time > 10e-9, np.nan, values))
    with pytest.raises(kick.KickError, match="out of order"):
        kick.decay_per_ns(time[::-1], values)
    with pytest.raises(kick.KickError, match="not numbers"):
        kick.decay_per_ns(time, ["1.2"] * (len(time) - 1) + ["x"])
    with pytest.raises(kick.KickError, match="not a window"):
        kick.decay_per_ns(time, values, 30, 5)


def test_coarse_sampling_is_refused():
    time = np.linspace(0, 30e-9, 301)
    with pytest.raises(kick.KickError, match="too coarsely"):
        kick.decay_per_ns(time, mode(time, 0.1))


# Hand model in ngspice

def run_wave_deck(folder: Path, values: dict[str, float], deck: str = "hand_kick_wave.sp") -> np.ndarray:
    """A hand-model deck of tests/cases with its .param values in values.inc; the table it writes to kick.data."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is missing: this test can't run")
    shutil.copy(CASES / deck, folder / deck)
    (folder / "values.inc").write_text(".param " + " ".join(f"{k}={v:.12g}" for k, v in values.items()) + "\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    if done.returncode or "points = " not in done.stdout:
        raise RuntimeError(f"ngspice failed on {deck}: {done.stdout[-300:]} {done.stderr[-300:]}")
    return np.loadtxt(folder / "kick.data", skiprows=1)


@pytest.mark.parametrize("loss, x", kick_points(), ids=["series-damped", "series-edge", "parallel-damped",
                                                        "parallel-edge"])
def test_rate_matches_hand_modes(tmp_path, loss, x):
    # RF_IN open, tap at Qp = 1, L = 2.2 nH, Qu = 9, as in test_hand. The rate lies within 6 % of the
    # least damped mode's -Re(s), the frequency within 1 % of its Im(s) / 2 pi. The other mode, at 1.85 GHz
    # and 0.18 to 0.44 /ns, beats with it at 130 to 140 MHz, and the fit's slope keeps part of that beat's
    # ripple: at the parallel edge point, n2 reads 5 % low.
    filt = hand.synthesize(2.2e-9, 9, loss, qp=1.0)
    loads = [filt.z0_ohm if r == "z0" else r for r in hand.PORT_STATES["rf_in_open"]]
    series = filt.gloss_s * (2 * math.pi * filt.f0_hz * filt.l_h) ** 2 if loss == "series" else 0.0
    values = {"l": filt.l_h, "ct": filt.ct_f, "c12": filt.c12_f, "ce": filt.ce_f, "cp": filt.cp_f,
              "gpar": filt.gloss_s if loss == "parallel" else 0.0, "rser": max(series, 1e-6),
              "gneg": x * filt.gloss_s, "rin": loads[0], "rout": loads[1]}
    s = hand.modes(filt, x, "rf_in_open")
    rings = s[np.abs(s.imag) > 2 * math.pi * hand.RING_MIN_HZ]
    slowest = rings[np.argmax(rings.real)]
    table = run_wave_deck(tmp_path, values)
    time, n1, n2 = table[:, 0], table[:, 1], table[:, 2]
    for node in (n1, n2):
        found = kick.ring(time, node)
        assert found.decay_per_ns == pytest.approx(hand.decay_per_ns(filt, x, "rf_in_open"), rel=0.06)
        assert found.frequency_hz == pytest.approx(abs(slowest.imag) / (2 * math.pi), rel=0.01)
