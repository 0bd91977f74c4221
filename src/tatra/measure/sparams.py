"""The filter's S-parameter figures, from the two sweeps that bench sp writes into its run folder.

sp_coarse.data (0.5 to 4 GHz) and sp_fine.data (1 MHz steps over 1.4 to 2.6 GHz) are merged, the fine
points taking over inside their span, and the figures are printed as `name = value`. A figure that
can't be measured is never printed as a number. The script names it with the reason instead and
exits 1, which makes signoff void the whole run.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

from tatra.measure import run_folder

import numpy as np

COARSE, FINE = "sp_coarse.data", "sp_fine.data"
COLUMNS = ("frequency", "s21_re", "s21_im", "s11_re", "s11_im")
FIGURES = ("f_peak_ghz", "s21_peak_db", "bw_mhz", "rej_1g5_db", "rej_2g5_db", "rl_f0_db")
EDGE_DB = 3.0
F_LOW, F0, F_HIGH = 1.5e9, 1.9e9, 2.5e9


class MeasureError(ValueError):
    pass


def db(s) -> np.ndarray:
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(np.asarray(s)))


def check(freq, *curves) -> None:
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 3:
        raise MeasureError("fewer than 3 points")
    if any(np.shape(curve) != freq.shape for curve in curves):
        raise MeasureError("the curves and the frequencies differ in length")
    if not all(np.all(np.isfinite(values)) for values in (freq, *curves)):
        raise MeasureError("a value is not finite")
    if np.any(np.diff(freq) <= 0):
        at = int(np.argmax(np.diff(freq) <= 0)) + 1
        raise MeasureError(f"frequencies out of order at point {at} ({freq[at]:.6g} Hz)")


def peak_index(freq, s21) -> int:
    check(freq, s21)
    top = int(np.argmax(db(s21)))
    if top in (0, len(freq) - 1):
        raise MeasureError(f"no peak inside the sweep (largest |S21| at {freq[top] / 1e9:.4g} GHz, an end of the sweep)")
    return top


def f_peak_ghz(freq, s21) -> float:
    return float(np.asarray(freq)[peak_index(freq, s21)]) / 1e9


def s21_peak_db(freq, s21) -> float:
    return float(db(s21)[peak_index(freq, s21)])


def edge(freq, level_db, top: int, step: int, what: str = "|S21|", error: type = MeasureError) -> float:
    # Walk out from the peak to the first point at or below the level, then interpolate in dB.
    i = top
    while 0 <= i + step < len(freq) and level_db[i + step] > 0:
        i += step
    if not 0 <= i + step < len(freq):
        side = "above" if step > 0 else "below"
        raise error(f"no -3 dB crossing {side} the peak ({what} is still within 3 dB of it at {freq[i] / 1e9:.4g} GHz, "
                    "the end of the sweep)")
    inside, outside = level_db[i], level_db[i + step]
    return float(freq[i] + (freq[i + step] - freq[i]) * inside / (inside - outside))


def band_edges(freq, s21) -> tuple[float, float]:
    top = peak_index(freq, s21)
    freq = np.asarray(freq, dtype=float)
    level_db = db(s21) - (db(s21)[top] - EDGE_DB)
    return edge(freq, level_db, top, -1), edge(freq, level_db, top, +1)


def bw_mhz(freq, s21) -> float:
    low, high = band_edges(freq, s21)
    return (high - low) / 1e6


def db_at(freq, s, at_hz: float) -> float:
    check(freq, s)
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz / 1e9:.4g} GHz is outside the sweep ({freq[0] / 1e9:.4g} to {freq[-1] / 1e9:.4g} GHz)")
    value = float(np.interp(at_hz, freq, db(s)))
    if not math.isfinite(value):
        raise MeasureError(f"|S| is zero at {at_hz / 1e9:.4g} GHz")
    return value


def rejection_db(freq, s21, at_hz: float) -> float:
    return s21_peak_db(freq, s21) - db_at(freq, s21, at_hz)


def rl_db(freq, s11, at_hz: float = F0) -> float:
    return -db_at(freq, s11, at_hz)


def figures(freq, s21, s11) -> tuple[dict[str, float], dict[str, str]]:
    """Every figure that can be measured, and the reason for each one that can't."""
    measures = {
        "f_peak_ghz": lambda: f_peak_ghz(freq, s21),
        "s21_peak_db": lambda: s21_peak_db(freq, s21),
        "bw_mhz": lambda: bw_mhz(freq, s21),
        "rej_1g5_db": lambda: rejection_db(freq, s21, F_LOW),
        "rej_2g5_db": lambda: rejection_db(freq, s21, F_HIGH),
        "rl_f0_db": lambda: rl_db(freq, s11, F0),
    }
    values, failures = {}, {}
    for name, measure in measures.items():
        try:
            value = measure()
        except MeasureError as error:
            failures[name] = str(error)
            continue
        if math.isfinite(value):
            values[name] = value
        else:
            failures[name] = "not finite"
    return values, failures


# Run files

def read_sweep(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """One sweep as wrdata writes it: a header line of COLUMNS, then one point a line."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    if tuple(lines[0]) != COLUMNS:
        raise MeasureError(f"{path}: the header is not '{' '.join(COLUMNS)}'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds something that is not a number") from None
        if len(row) != len(COLUMNS):
            raise MeasureError(f"{path}: line {number} has {len(row)} values, not {len(COLUMNS)}")
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than 3 points")
    table = np.array(rows)
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0):
        at = int(np.argmax(np.diff(freq) <= 0)) + 1
        raise MeasureError(f"{path}: frequencies out of order at line {at + 2}")
    return freq, table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def read_run(folder: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    coarse_freq, coarse_s21, coarse_s11 = read_sweep(folder / COARSE)
    freq, s21, s11 = read_sweep(folder / FINE)
    below, above = coarse_freq < freq[0], coarse_freq > freq[-1]

    def join(coarse, fine):
        return np.concatenate([coarse[below], fine, coarse[above]])

    return join(coarse_freq, freq), join(coarse_s21, s21), join(coarse_s11, s11)


def main(argv: list[str] | None = None) -> int:
    folder = run_folder("sparams", "Prints the S-parameter figures of one run of bench sp.", f"{COARSE} and {FINE}", argv)
    if folder is None:
        return 2

    try:
        values, failures = figures(*read_run(folder))
    except MeasureError as error:
        values, failures = {}, dict.fromkeys(FIGURES, str(error))

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
    # One line for each reason, last, because signoff quotes the last line of a failed post script.
    reasons: dict[str, list[str]] = {}
    for name, reason in failures.items():
        reasons.setdefault(reason, []).append(name)
    for reason, names in reasons.items():
        print(f"sparams: {', '.join(names)} failed: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
