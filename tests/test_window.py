"""The trim target from the corners' x windows (tatra.synth.window)."""
import math

import pytest

from tatra.design import DesignError
from tatra.synth import hand, window
from tatra.synth.window import Window


def made(corner, low_db, high_db, low_x=0.9, high_x=1.0):
    return Window(corner, 0.78, 1.15, "rf_in_open", low_x, high_x, low_db, high_db)


@pytest.mark.parametrize("reverse", [False, True])
def test_target_is_the_middle_of_what_every_corner_leaves(reverse):
    """The greatest low edge and the least high edge, whichever corner holds them: -1.0 to -0.3 dB."""
    windows = [made("tt", -1.4, 0.3), made("ss", -1.0, -0.3), made("ff", -1.6, 0.5)]
    if reverse:
        windows.reverse()
    assert window.span(windows) == pytest.approx(0.7)
    assert window.trim_target(windows) == pytest.approx(-0.65)


def test_target_lies_on_the_grid_and_inside():
    """A span of 0.02 dB around -1.013: the grid's -1.0 lies outside it, so the target is clamped in."""
    target = window.trim_target([made("tt", -1.023, -1.003)])
    assert -1.023 <= target <= -1.003


def test_span_just_open_and_just_shut():
    """0.01 dB of span leaves a target; the same edges crossed by 0.01 dB refuse, naming both corners."""
    assert -0.80 <= window.trim_target([made("tt", -1.0, 0.0), made("ss", -0.80, -0.79)]) <= -0.79
    with pytest.raises(DesignError, match="insertion_loss at ss 100 C .* decay at tt -30 C allows at most -0.81 dB"):
        window.trim_target([made("tt", -1.0, -0.81), made("ss", -0.80, 0.0)])


def test_shut_x_window_names_the_corner_and_the_rows():
    with pytest.raises(DesignError, match="trim window: at ff the insertion_loss floor .* port-state decay ceiling"):
        window.trim_target([made("tt", -1.0, 0.0), made("ff", math.nan, math.nan, low_x=1.0, high_x=0.99)])


@pytest.mark.parametrize("windows, words", [
    ([], "no corner given"),
    ([Window("tt", 0.78, 1.15, "both_50", 0.9, 1.0, math.nan, -0.2)], "no peak S21 for the edges at tt"),
])
def test_missing_or_garbled_windows_fail(windows, words):
    with pytest.raises(DesignError, match=words):
        window.trim_target(windows)


def spiral(corner, temp_c):
    """A made-up spiral: L 1.8 nH, Q 7 at 100 C, 10 at 22 C, 12 at -30 C."""
    return 1.8e-9, {100.0: 7.0, 22.0: 10.0, -30.0: 12.0}[temp_c]


def test_corner_window_by_hand():
    """The edges are the hand model's floor at Q 7 over 0.87 and its least ceiling at Q 12 over 1.13 and the
    step; the kick row's rate applies with both ports in 50 ohm, 0.05 per ns in the port states."""
    found = window.corner_window("tt", spiral, 1.0, 1.9e9, 200e6, 50.0, 0.03)
    hot = hand.synthesize(1.8e-9, 7.0, "series", 1.0, 1.9e9, 200e6, 50.0)
    cold = hand.synthesize(1.8e-9, 12.0, "series", 1.0, 1.9e9, 200e6, 50.0)
    floor = hand.il_floor(hot)
    ceilings = {state: hand.ceiling(cold, state, window.rate(state)) for state in hand.PORT_STATES}
    assert window.rate("both_50") == pytest.approx(math.log(100) / 19.5)
    assert window.rate("rf_in_open") == hand.DECAY_LIMIT_PER_NS
    assert found.low_x22 == pytest.approx(floor / 0.87)
    assert found.high_x22 == pytest.approx(min(ceilings.values()) / (1.13 * 1.03))
    assert found.limiting_state == min(ceilings, key=ceilings.get)
    assert found.low_db < found.high_db


def test_corner_window_takes_the_step_and_the_mapping_given():
    """A step as a function of x and a mapping to peak S21 replace the fixed step and the hand model."""
    fixed = window.corner_window("tt", spiral, 1.0, 1.9e9, 200e6, 50.0, 0.03)
    seen = []
    given = window.corner_window("tt", spiral, 1.0, 1.9e9, 200e6, 50.0, lambda x: seen.append(x) or 0.01,
                                 peak_of_x=lambda x: -10 * (1 - x))
    assert seen == [pytest.approx(fixed.low_x22)]
    assert given.high_x22 == pytest.approx(fixed.high_x22 * 1.03 / 1.01)
    assert given.low_db == pytest.approx(-10 * (1 - given.low_x22))
