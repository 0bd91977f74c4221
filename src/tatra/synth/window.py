"""The trim target from each corner's x window at the temperature ends. The insertion-loss floor is
taken at 100 C, where the spiral's Q is lowest, and the decay ceiling at -30 C, where it is highest, on
the hand model of the corner's spiral. The window is then narrowed by the tracking band (the tracking
bias holds x(T)/x(22 C) only within it) and by one trim step, mapped to peak S21 at 22 C on the drawn
filter at that corner, and the target is the middle of what every corner leaves."""
from __future__ import annotations

import math
from dataclasses import dataclass

from tatra.design import DesignError
from tatra.synth import hand

# The kick row: 1 % left 19.5 ns after the ring's first peak, read as a decay rate from the kick.
KICK_RATE_PER_NS = math.log(100) / 19.5
TRACKING_BAND = (0.87, 1.13)
GRID_DB = 0.05


@dataclass(frozen=True)
class Window:
    corner: str
    floor_hot: float         # x at 100 C whose peak S21 is -3 dB
    ceiling_cold: float      # largest x at -30 C that decays fast enough in every port state
    limiting_state: str
    low_x22: float           # the same edges as x at 22 C, narrowed by the band and the step
    high_x22: float
    low_db: float            # and as peak S21 at 22 C
    high_db: float


def rate(state: str) -> float:
    return KICK_RATE_PER_NS if state == "both_50" else hand.DECAY_LIMIT_PER_NS


def corner_window(corner: str, spiral_at, qp: float, f0_hz: float, bw_hz: float, z0_ohm: float,
                  step, band: tuple = TRACKING_BAND, peak_of_x=None) -> Window:
    """spiral_at(corner, temp_c) gives the spiral's (L, Q) at f0 with its return. peak_of_x(x), when
    given, maps x at 22 C to peak S21 on the drawn filter, whose cmim follow the corner; without it the
    corner's 22 C hand model does. step is the trim's step in x as a share, or a function of x that
    gives the DAC's step there."""
    def model(temp_c):
        l_h, q = spiral_at(corner, temp_c)
        return hand.synthesize(l_h, q, "series", qp, f0_hz, bw_hz, z0_ohm)

    hot, cold, room = model(100.0), model(-30.0), model(22.0)
    floor = hand.il_floor(hot)
    ceilings = {state: hand.ceiling(cold, state, rate(state)) for state in hand.PORT_STATES}
    state = min(ceilings, key=ceilings.get)
    low = floor / band[0]
    share = step(low) if callable(step) else step
    high = ceilings[state] / (band[1] * (1 + share))
    if high <= low:
        return Window(corner, floor, ceilings[state], state, low, high, math.nan, math.nan)
    peak = peak_of_x or (lambda x: hand.peak_s21_db(room, x))
    return Window(corner, floor, ceilings[state], state, low, high, peak(low), peak(high))


def span(windows: list[Window]) -> float:
    """The peak-S21 span in dB that every corner's window leaves; negative or nan when shut."""
    if any(not w.high_x22 > w.low_x22 for w in windows):
        return math.nan
    return min(w.high_db for w in windows) - max(w.low_db for w in windows)


def trim_target(windows: list[Window]) -> float:
    """The middle of the peak-S21 span that every corner's window leaves, on a 0.05 dB grid; refused,
    naming the corners and rows that close it, when nothing is left."""
    shut = [w for w in windows if not w.high_x22 > w.low_x22]
    if shut:
        w = shut[0]
        raise DesignError(f"trim window: at {w.corner} the insertion_loss floor at 100 C (x {w.floor_hot:.3f}) and the "
                          f"{'stable' if w.limiting_state == 'both_50' else 'port-state decay'} ceiling at -30 C "
                          f"(x {w.ceiling_cold:.3f}, {hand.STATE_LABELS[w.limiting_state]}) leave no x at 22 C once "
                          f"the tracking band and one trim step are taken off")
    if not windows:
        raise DesignError("trim window: no corner given")
    unmapped = [w.corner for w in windows if not (math.isfinite(w.low_db) and math.isfinite(w.high_db))]
    if unmapped:
        raise DesignError(f"trim window: no peak S21 for the edges at {', '.join(unmapped)}")
    low = max(w.low_db for w in windows)
    high = min(w.high_db for w in windows)
    if not high > low:
        lows = max(windows, key=lambda w: w.low_db)
        highs = min(windows, key=lambda w: w.high_db)
        raise DesignError(f"trim window: insertion_loss at {lows.corner} 100 C needs peak S21 of at least {low:.2f} dB "
                          f"at 22 C, and the decay at {highs.corner} -30 C allows at most {high:.2f} dB")
    middle = round(round((low + high) / 2 / GRID_DB) * GRID_DB, 2)
    return min(max(middle, low), high)
