"""The figures of a kick: the residual of bench kick and the decay rate of bench kick_ports.

The residual is the largest |v| from 19.5 ns to the run's end against the ring's first envelope, the
largest |v| from 0.5 to 5 ns, both taken about the value before the kick. For the decay rate a moving
average over one ring period is taken off first, which removes a slow offset under the ring (a
decoupling node recharging), and the rate is the least-squares slope of ln|extremum| against time in
the window; with two modes beating, the fit follows whichever mode is larger at each time.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tatra.measure import MeasureError, read_table, report

START_NS, STOP_NS = 5.0, 30.0
REFERENCE_NS = (0.5, 5.0)
RESIDUAL_FROM_NS = 19.5
# The deck scales its pulse to a 1 mV envelope; a reference this far off is not the row's kick.
REFERENCE_V = 1e-3
REFERENCE_TOLERANCE = 0.1
KICK_FILE = "kick.data"
PORTS_FILE = "kick_ports.data"
MIN_PEAKS = 8
MIN_SAMPLES_PER_HALF_CYCLE = 4
PERIOD_EXTREMA = 33
# A peak this far below the window's largest is at the simulator's floor, and the fit ends before it.
FLOOR = 1e-6


class KickError(MeasureError):
    pass


@dataclass(frozen=True)
class Ring:
    decay_per_ns: float
    frequency_hz: float
    peaks: int


def check(time_s, values) -> tuple[np.ndarray, np.ndarray]:
    try:
        time_s = np.asarray(time_s, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise KickError("the time axis or the values are not numbers") from None
    if time_s.ndim != 1 or values.shape != time_s.shape:
        raise KickError(f"the time axis {time_s.shape} and the values {values.shape} differ in shape or are not 1-D")
    if len(time_s) < 3:
        raise KickError("fewer than 3 samples")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(values))):
        raise KickError("a sample is not finite")
    if np.any(np.diff(time_s) <= 0):
        at = int(np.argmax(np.diff(time_s) <= 0)) + 1
        raise KickError(f"the time axis is out of order at sample {at} ({time_s[at]:.6g} s)")
    return time_s, values


def extrema(time_s, values) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Sample indices, times and values of the local extrema, each refined by a parabola through three samples."""
    sign = np.sign(np.diff(values))
    # A flat step joins the slope before it, so a flat top counts once.
    for i in range(1, len(sign)):
        if sign[i] == 0:
            sign[i] = sign[i - 1]
    turns = np.nonzero(sign[:-1] * sign[1:] < 0)[0] + 1
    t0, t1, t2 = time_s[turns - 1], time_s[turns], time_s[turns + 1]
    v0, v1, v2 = values[turns - 1], values[turns], values[turns + 1]
    a, b = t0 - t1, t2 - t1
    da, db = v0 - v1, v2 - v1
    curvature = (db * a - da * b) / (a * b * (b - a))
    slope = (da * b * b - db * a * a) / (a * b * (b - a))
    with np.errstate(divide="ignore", invalid="ignore"):
        shift = np.where(curvature != 0, -slope / (2 * curvature), 0.0)
    shift = np.clip(shift, a, b)
    return turns, t1 + shift, v1 + slope * shift + curvature * shift * shift


def without_offset(time_s, values, period_s) -> tuple[np.ndarray, np.ndarray]:
    """values less their moving average over one period, where the whole period lies inside the run."""
    steps = np.diff(time_s)
    integral = np.concatenate([[0.0], np.cumsum(steps * (values[1:] + values[:-1]) / 2)])
    keep = (time_s - period_s / 2 >= time_s[0]) & (time_s + period_s / 2 <= time_s[-1])
    t = time_s[keep]
    average = (np.interp(t + period_s / 2, time_s, integral) - np.interp(t - period_s / 2, time_s, integral)) / period_s
    return t, values[keep] - average


def ring(time_s, values, start_ns: float = START_NS, stop_ns: float = STOP_NS) -> Ring:
    """Decay rate (1/ns, negative when the ring grows), frequency and peak count between start and stop."""
    time_s, values = check(time_s, values)
    if not 0 <= start_ns < stop_ns:
        raise KickError(f"window: {start_ns} to {stop_ns} ns is not a window")
    start, stop = start_ns * 1e-9, stop_ns * 1e-9
    slack = 1e-6 * (stop - start)
    if time_s[0] > start + slack or time_s[-1] < stop - slack:
        raise KickError(f"the run covers {time_s[0] * 1e9:.4g} to {time_s[-1] * 1e9:.4g} ns, "
                        f"not the window {start_ns:g} to {stop_ns:g} ns")

    # Period from the raw extrema at the window's start, where the ring is largest: late ones may be
    # the simulator's floor, as dense as its steps.
    turns, times, _ = extrema(time_s, values)
    inside = (times >= start) & (times <= stop)
    turns, times = turns[inside][:PERIOD_EXTREMA], times[inside][:PERIOD_EXTREMA]
    if len(times) < MIN_PEAKS:
        raise KickError(f"no ring: {len(times)} extrema between {start_ns:g} and {stop_ns:g} ns, fewer than {MIN_PEAKS}")
    samples = float(np.median(np.diff(turns)))
    if samples < MIN_SAMPLES_PER_HALF_CYCLE:
        raise KickError(f"the ring is sampled too coarsely: a half-cycle spans {samples:g} samples, "
                        f"fewer than {MIN_SAMPLES_PER_HALF_CYCLE}")
    period = 2 * float(np.median(np.diff(times)))

    t_ring, v_ring = without_offset(time_s, values, period)
    turns, times, levels = extrema(t_ring, v_ring)
    inside = (times >= start) & (times <= stop)
    turns, times, heights = turns[inside], times[inside], np.abs(levels[inside])
    if len(times) < MIN_PEAKS:
        raise KickError(f"no ring: {len(times)} peaks between {start_ns:g} and {stop_ns:g} ns, fewer than {MIN_PEAKS}")
    # The fit ends where the peaks sink under the floor or split on its noise, a few samples apart.
    # A half-cycle cut short by a beat null is kept: ending there would hide the slower mode.
    low = heights < FLOOR * heights.max()
    split = np.concatenate([np.diff(turns) < MIN_SAMPLES_PER_HALF_CYCLE, [False]])
    end = int(np.argmax(low | split)) if np.any(low | split) else len(times)
    end += int(end < len(times) and split[end] and not low[end])
    times, heights = times[:end], heights[:end]
    if len(times) < MIN_PEAKS:
        raise KickError(f"no ring: {len(times)} peaks above the floor between {start_ns:g} and "
                        f"{stop_ns:g} ns, fewer than {MIN_PEAKS}")

    slope = np.polyfit(times * 1e9, np.log(heights), 1)[0]
    frequency = (len(times) - 1) / (2 * (times[-1] - times[0]))
    if not (math.isfinite(slope) and math.isfinite(frequency)):
        raise KickError("the fit is not finite")
    return Ring(decay_per_ns=float(-slope), frequency_hz=float(frequency), peaks=len(times))


def decay_per_ns(time_s, values, start_ns: float = START_NS, stop_ns: float = STOP_NS) -> float:
    """The envelope's decay rate in 1/ns between start_ns and stop_ns; negative for a growing ring."""
    return ring(time_s, values, start_ns, stop_ns).decay_per_ns


def ring_hz(time_s, values, start_ns: float = START_NS, stop_ns: float = STOP_NS) -> float:
    """The ring's frequency from the spacing of its peaks between start_ns and stop_ns."""
    return ring(time_s, values, start_ns, stop_ns).frequency_hz


# Residual

def largest(time_s, values, start_ns: float, stop_ns: float | None = None) -> float:
    """The largest |v - v(0)| from start_ns to stop_ns (to the run's end when None)."""
    stop = math.inf if stop_ns is None else stop_ns * 1e-9
    inside = (time_s >= start_ns * 1e-9) & (time_s <= stop)
    if not np.any(inside):
        raise KickError(f"no sample from {start_ns:g} ns to {'the end' if stop_ns is None else f'{stop_ns:g} ns'}")
    return float(np.max(np.abs(values[inside] - values[0])))


def covers(time_s, stop_ns: float = STOP_NS) -> None:
    if time_s[-1] < stop_ns * 1e-9 * (1 - 1e-6):
        raise KickError(f"the run ends at {time_s[-1] * 1e9:.4g} ns, before {stop_ns:g} ns")


def reference_v(time_s, values) -> float:
    """The ring's first envelope: the largest |v - v(0)| from 0.5 to 5 ns, after the direct feed-through."""
    time_s, values = check(time_s, values)
    first = largest(time_s, values, *REFERENCE_NS)
    if not first > 0:
        raise KickError("no ring: v does not move from 0.5 to 5 ns")
    return first


def residual_pct(time_s, values) -> float:
    """100 x the largest |v - v(0)| from 19.5 ns to the run's end over the reference; the run must reach 30 ns."""
    time_s, values = check(time_s, values)
    covers(time_s)
    return 100 * largest(time_s, values, RESIDUAL_FROM_NS) / reference_v(time_s, values)


def scaled(first_v: float) -> None:
    if abs(first_v / REFERENCE_V - 1) > REFERENCE_TOLERANCE:
        raise KickError(f"the first envelope is {first_v * 1e3:.4g} mV, not the 1 mV the deck scales to")


# Run files

KICK_COLUMNS = ("time", "v(rf_out)")
PORTS_COLUMNS = ("time", "v(xdut.n1)", "v(xdut.n2)")


def read_wave(path: Path, columns: tuple[str, ...]) -> tuple[np.ndarray, np.ndarray]:
    """Time and the value columns of a wrdata file with one scale and a header line."""
    rows = [values for _, values in read_table(path, columns)]
    if len(rows) < 3:
        raise KickError(f"{path}: fewer than 3 samples")
    table = np.array(rows)
    return table[:, 0], table[:, 1:]


def kick_figures(folder: Path) -> dict[str, float]:
    time_s, values = read_wave(folder / KICK_FILE, KICK_COLUMNS)
    out = values[:, 0]
    first = reference_v(time_s, out)
    scaled(first)
    return {"residual_pct": residual_pct(time_s, out), "kick_ref_mv": first * 1e3}


def ports_figures(folder: Path) -> dict[str, float]:
    """The lesser decay rate of the rings at n1 and n2, and each node's own."""
    time_s, values = read_wave(folder / PORTS_FILE, PORTS_COLUMNS)
    firsts = [reference_v(time_s, values[:, k]) for k in (0, 1)]
    scaled(max(firsts))
    rings = [ring(time_s, values[:, k]) for k in (0, 1)]
    slower = min(rings, key=lambda found: found.decay_per_ns)
    return {
        "decay_per_ns": slower.decay_per_ns,
        "ring_ghz": slower.frequency_hz / 1e9,
        "decay_n1_per_ns": rings[0].decay_per_ns,
        "decay_n2_per_ns": rings[1].decay_per_ns,
        "kick_ref_mv": max(firsts) * 1e3,
    }


BENCHES = {"kick": kick_figures, "kick_ports": ports_figures}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tatra.measure.kick",
                                     description="Prints the figures of one run of bench kick or kick_ports.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("kick: no run folder: give one, or run under signoff, which sets SIGNOFF_DIR", file=sys.stderr)
        return 2
    return report(f"kick {args.bench}", lambda: BENCHES[args.bench](Path(args.folder)))


if __name__ == "__main__":
    sys.exit(main())
