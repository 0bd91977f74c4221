"""The residual of bench kick and the run files of kick and kick_ports, on made-up waves and on the hand model."""
import dataclasses
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tatra.measure import kick
from tatra.synth import hand
from test_hand import spice_values
from test_measure_kick import run_wave_deck

CASES = Path(__file__).parent / "cases"
F_RING = 1.9e9


def run_axis(stop_s=30e-9, seed=3):
    steps = np.random.default_rng(seed).uniform(2e-12, 5e-12, int(stop_s / 2e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop_s]
    return np.append(time, stop_s)


def ring_wave(time, rate_per_ns, amplitude=1e-3, f_hz=F_RING, offset=0.0):
    # a ring that starts at 0.5 ns, so the reference window sees its first crest
    start = 0.5e-9
    late = np.clip(time - start, 0, None)
    return offset + np.where(time >= start, amplitude * np.exp(-rate_per_ns * late * 1e9)
                             * np.sin(2 * math.pi * f_hz * late + math.pi / 2), 0.0)


def write_wave(path: Path, header: str, columns):
    lines = [header] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# Residual on made-up rings

def test_residual_of_one_ring_is_its_decay_over_19_ns():
    # e^(-a 19 ns) from a crest at 0.5 ns to one at 19.5 ns (2 GHz): a = ln(100)/19 reads 1 %
    time = run_axis()
    rate = math.log(100) / 19.0
    for factor, passes in ((1.01, True), (0.99, False)):
        residual = kick.residual_pct(time, ring_wave(time, rate * factor, f_hz=2e9))
        assert (residual < 1.0) == passes
        assert residual == pytest.approx(100 * math.exp(-rate * factor * 19.0), rel=2e-3)


def test_residual_reads_about_the_value_before_the_kick():
    time = run_axis()
    assert kick.residual_pct(time, ring_wave(time, 0.2, offset=1.2)) == pytest.approx(
        kick.residual_pct(time, ring_wave(time, 0.2)), rel=1e-9)


def test_residual_takes_the_largest_in_either_place():
    # a late burst near 20 ns and one near 29 ns, each larger than the other in turn
    time = run_axis()
    base = ring_wave(time, 0.5)
    for early, late in ((2e-5, 1e-5), (1e-5, 2e-5)):
        values = base + np.where(np.abs(time - 20e-9) < 5e-12, early, 0) + np.where(np.abs(time - 29e-9) < 5e-12, late, 0)
        assert kick.residual_pct(time, values) == pytest.approx(100 * max(early, late) / 1e-3, rel=0.05)


def test_reference_ignores_the_feed_through_before_half_a_nanosecond():
    time = run_axis()
    values = ring_wave(time, 0.3) + np.where(time < 0.4e-9, 5e-3 * np.sin(time / 0.4e-9 * math.pi), 0)
    assert kick.reference_v(time, values) == pytest.approx(1e-3, rel=3e-3)


@pytest.mark.parametrize("at_ns, counted", [(19.45, False), (19.55, True), (4.95, True), (5.05, False)])
def test_windows_end_where_they_say(at_ns, counted):
    # a 50 uV spike just either side of 19.5 ns (residual) or of 5 ns (reference, here 3 mV)
    time = run_axis()
    base = ring_wave(time, 0.6)
    spike = 5e-5 if at_ns > 10 else 3e-3
    values = base + np.where(np.abs(time - at_ns * 1e-9) < 6e-12, spike, 0)
    if at_ns > 10:
        assert (kick.residual_pct(time, values) > 4.0) == counted
    else:
        assert (kick.reference_v(time, values) > 2e-3) == counted


def test_residual_needs_the_whole_run():
    time = run_axis(29.9e-9)
    with pytest.raises(kick.KickError, match="before 30 ns"):
        kick.residual_pct(time, ring_wave(time, 0.2))
    time = run_axis()
    with pytest.raises(kick.KickError, match="no ring"):
        kick.residual_pct(time, np.zeros_like(time))


def test_beat_null_at_20_ns_on_made_up_modes():
    # Two modes 150 MHz apart at 0.215 /ns, opposite at 20 ns: a window of 19.5 to 20.5 ns reads
    # 0.58 % of the first envelope, while the residual from 19.5 ns to the end finds the next beat
    # crest, at 23.3 ns, at 1.36 %.
    time = run_axis()
    rate, split = 0.215, 2 * math.pi * 150e6
    phase = math.pi - split * 19.5e-9
    late = np.clip(time - 0.5e-9, 0, None)
    carrier = 2 * math.pi * 1.9e9 * late
    values = np.where(time >= 0.5e-9, 0.5e-3 * np.exp(-rate * late * 1e9) * (
        np.cos(carrier - split * late / 2) + np.cos(carrier + split * late / 2 + phase)), 0.0)
    reference = kick.reference_v(time, values)
    near = kick.largest(time, values, 19.5, 20.5) / reference * 100
    assert near < 1.0
    assert kick.residual_pct(time, values) > 1.0


# Run files

def test_kick_file(tmp_path):
    time = run_axis()
    write_wave(tmp_path / kick.KICK_FILE, "time v(rf_out)", [time, ring_wave(time, 0.3, f_hz=2e9)])
    found = kick.kick_figures(tmp_path)
    assert found["kick_ref_mv"] == pytest.approx(1.0, rel=3e-3)
    assert found["residual_pct"] == pytest.approx(100 * math.exp(-0.3 * 19.0), rel=5e-3)


@pytest.mark.parametrize("amplitude, passes", [(1.09e-3, True), (1.11e-3, False), (0.91e-3, True), (0.89e-3, False)])
def test_kick_file_scaled_to_1_mv(tmp_path, amplitude, passes):
    time = run_axis()
    write_wave(tmp_path / kick.KICK_FILE, "time v(rf_out)", [time, ring_wave(time, 0.3, amplitude)])
    if passes:
        kick.kick_figures(tmp_path)
    else:
        with pytest.raises(kick.KickError, match="not the 1 mV"):
            kick.kick_figures(tmp_path)


@pytest.mark.parametrize("slow_node", [0, 1])
def test_ports_file_takes_the_slower_node(tmp_path, slow_node):
    time = run_axis()
    rates = [0.3, 0.3]
    rates[slow_node] = 0.12
    waves = [ring_wave(time, rate, 1e-3 if k == 0 else 0.5e-3, offset=1.2) for k, rate in enumerate(rates)]
    write_wave(tmp_path / kick.PORTS_FILE, "time v(xdut.n1) v(xdut.n2)", [time] + waves)
    found = kick.ports_figures(tmp_path)
    assert found["decay_per_ns"] == pytest.approx(0.12, abs=1e-3)
    assert found[f"decay_n{slow_node + 1}_per_ns"] == pytest.approx(0.12, abs=1e-3)
    assert found[f"decay_n{2 - slow_node}_per_ns"] == pytest.approx(0.3, abs=1e-3)


def test_ports_file_with_a_growing_ring(tmp_path):
    time = run_axis()
    waves = [ring_wave(time, -0.02, 1e-3), ring_wave(time, 0.3, 0.5e-3)]
    write_wave(tmp_path / kick.PORTS_FILE, "time v(xdut.n1) v(xdut.n2)", [time] + waves)
    assert kick.ports_figures(tmp_path)["decay_per_ns"] == pytest.approx(-0.02, abs=1e-3)


def test_ports_file_with_no_ring_fails(tmp_path):
    time = run_axis()
    write_wave(tmp_path / kick.PORTS_FILE, "time v(xdut.n1) v(xdut.n2)",
               [time, ring_wave(time, 0.3), np.full_like(time, 1.2)])
    with pytest.raises(kick.KickError, match="no ring"):
        kick.ports_figures(tmp_path)


@pytest.mark.parametrize("text, says", [
    (None, "missing"),
    ("", "empty"),
    ("time v(rf_out)\n0 0\n1e-9 0\n", "fewer than 3 samples"),
    ("time v(rf_out) v(x)\n0 0 0\n1e-9 0 0\n", "header"),
    ("time v(rf_out)\n0 0\n1e-9 zz\n", "not a number"),
    ("time v(rf_out)\n0 0\n1e-9 0 4\n", "values, not 2"),
])
def test_garbled_kick_file_fails(tmp_path, capsys, text, says):
    if text is not None:
        (tmp_path / kick.KICK_FILE).write_text(text)
    assert kick.main(["kick", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert says in captured.err


def test_main_prints_figures(tmp_path, capsys):
    time = run_axis()
    write_wave(tmp_path / kick.KICK_FILE, "time v(rf_out)", [time, ring_wave(time, 0.3)])
    assert kick.main(["kick", str(tmp_path)]) == 0
    assert "residual_pct = " in capsys.readouterr().out


def test_main_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert kick.main(["kick"]) == 2


# Hand model in ngspice: both ports in 50 ohm, the pulse into RF_IN, the residual read at RF_OUT

def hand_residual(folder: Path, filt: hand.Filter, x: float, width_s: float = 10e-12) -> tuple[np.ndarray, np.ndarray]:
    folder.mkdir(parents=True, exist_ok=True)
    values = spice_values(filt, x, "both_50") | {"width": width_s}
    table = run_wave_deck(folder, values, "hand_kick_out.sp")
    return table[:, 0], table[:, 1]


def tapped(loss):
    return hand.synthesize(2.2e-9, 9, loss, qp=1.0)


@pytest.mark.parametrize("loss", hand.LOSSES)
def test_hand_model_passes_at_1_and_fails_at_1_35(tmp_path, loss):
    # the tapped filter at Qu 9, 10 ps pulse: 0.02 to 0.04 % at x = 1.0, 1.6 to 2.2 % at 1.35
    filt = tapped(loss)
    assert kick.residual_pct(*hand_residual(tmp_path / "1.0", filt, 1.0)) < 1.0
    assert kick.residual_pct(*hand_residual(tmp_path / "1.35", filt, 1.35)) > 1.0


PULSE_POINTS = [(loss, x) for loss in hand.LOSSES for x in (1.0, 1.2, 1.35)]


@pytest.mark.parametrize("loss, x", [
    pytest.param(loss, x, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: with parallel loss a 1 ns rectangle reads 2.0 to 2.4 times the 10 ps "
                            "residual (its spectrum nears its first null at 1.9 GHz); doc/design_review.rst, Listed misses"))
    if loss == "parallel" else (loss, x) for loss, x in PULSE_POINTS])
def test_pulse_width_changes_the_residual_by_less_than_2(tmp_path, loss, x):
    filt = tapped(loss)
    residuals = [kick.residual_pct(*hand_residual(tmp_path / f"{width:g}", filt, x, width))
                 for width in (10e-12, 100e-12, 1e-9)]
    assert max(residuals) / min(residuals) < 2.0


def test_hand_model_beat_null_at_20_ns(tmp_path):
    # The first-cut filter of the review's case 4 (L 3 nH, Qu 9, series loss, plain series Ce) with
    # C12 raised 4.25 % and x = 1.3475: the beat's null falls near 20 ns. A window of 19.5 to 20.5 ns
    # reads 0.67 % on the closed-form modes, while the ring is still above 1 % at the next crest.
    base = hand.synthesize(3e-9, 9, "series", qp=0.0)
    filt = dataclasses.replace(base, c12_f=base.c12_f * 1.0425)
    time, out = hand_residual(tmp_path, filt, 1.3475)
    reference = kick.reference_v(time, out)
    near = 100 * kick.largest(time, out, 19.5, 20.5) / reference
    assert near < 1.0
    assert kick.residual_pct(time, out) > 1.0
    # the null: the least half-cycle crest from 15 to 25 ns lies inside 19.5 to 20.5 ns
    turns, times, levels = kick.extrema(time, out)
    window = (times > 15e-9) & (times < 25e-9)
    assert 19.5e-9 <= times[window][np.argmin(np.abs(levels[window]))] <= 20.5e-9
