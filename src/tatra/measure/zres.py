"""The resonance of cell qres from bench zres, against the solver's network of the same resonator.

The deck writes Z at N (1 A in) to zres.data. The resonance is the peak of |Z|, refined by a parabola in dB
through the three points around it, and the loaded Q is that frequency over the -3 dB bandwidth, each
crossing interpolated in dB. The prediction reads the same figures off network.resonator_parts on a
1 MHz grid, at the run's corner and temperature, with the solver's wiring allowance at N.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

# One BLAS thread: the network's imports start a pool per core, which costs a run more CPU than its solves.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from tatra import design
from tatra.design import DesignError
from tatra.measure import MeasureError, read_table, report, sparams
from tatra.synth import network

DATA = "zres.data"
COLUMNS = ("frequency", "z_re", "z_im")
DESIGN = Path("designs/bpf.yaml")
# The half-power level, |Z| over sqrt(2): a parallel RLC reads exactly f0/Q there, 3.0 dB would read Q 0.24 % high.
EDGE_DB = 10 * math.log10(2)
PREDICTION_STEP_HZ = 1e6


class ZresError(MeasureError):
    pass


def check(freq, z) -> tuple[np.ndarray, np.ndarray]:
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.ndim != 1 or z.shape != freq.shape:
        raise ZresError(f"the frequencies {freq.shape} and the impedances {z.shape} differ in shape or are not 1-D")
    if len(freq) < 3:
        raise ZresError("fewer than 3 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z))):
        raise ZresError("a value is not finite")
    if np.any(np.diff(freq) <= 0):
        at = int(np.argmax(np.diff(freq) <= 0)) + 1
        raise ZresError(f"frequencies out of order at point {at} ({freq[at]:.6g} Hz)")
    if np.any(np.abs(z) == 0):
        raise ZresError("|Z| is zero at a point")
    return freq, z


def db(z) -> np.ndarray:
    return 20 * np.log10(np.abs(z))


def peak(freq, z) -> tuple[float, float]:
    """(f, |Z| in dB) of the peak, refined by a parabola through the largest point and its neighbours."""
    freq, z = check(freq, z)
    level = db(z)
    top = int(np.argmax(level))
    if top in (0, len(freq) - 1):
        raise ZresError(f"no peak inside the sweep (largest |Z| at {freq[top] / 1e9:.4g} GHz, an end of the sweep)")
    if z[top].real <= 0:
        raise ZresError(f"Re Z at the peak is {z[top].real:.4g} ohm: the current runs out of N, or the node is not passive")
    f0, f1, f2 = freq[top - 1:top + 2]
    y0, y1, y2 = level[top - 1:top + 2]
    a, b = f0 - f1, f2 - f1
    curvature = ((y2 - y1) * a - (y0 - y1) * b) / (a * b * (b - a))
    slope = ((y0 - y1) * b * b - (y2 - y1) * a * a) / (a * b * (b - a))
    shift = min(max(-slope / (2 * curvature), a), b) if curvature < 0 else 0.0
    return float(f1 + shift), float(y1 + slope * shift + curvature * shift * shift)


def crossing(freq, level, top: int, step: int) -> float:
    """The -3 dB point on one side of the peak, as bench sp reads the band's edges."""
    return sparams.edge(freq, level, top, step, "|Z|", ZresError)


def figures(freq, z) -> dict[str, float]:
    """f_res_ghz and the loaded Q ql of one sweep; a failed measure raises, never gives a number."""
    freq, z = check(freq, z)
    f_res, peak_db = peak(freq, z)
    level = db(z) - (peak_db - EDGE_DB)
    top = int(np.argmax(db(z)))
    low, high = crossing(freq, level, top, -1), crossing(freq, level, top, +1)
    return {"f_res_ghz": f_res / 1e9, "ql": f_res / (high - low)}


# Prediction

def predicted(bpf: dict, corner: str, temp_c: float, start_hz: float, stop_hz: float) -> dict[str, float]:
    """The same figures of the solver's network of one resonator, wiring allowance at N included."""
    at = network.point(corner, temp_c)
    parts = network.resonator_parts(bpf, at, wiring_f=bpf["synthesis"]["wiring_f"])
    freq = np.arange(start_hz, stop_hz + PREDICTION_STEP_HZ / 2, PREDICTION_STEP_HZ)
    return figures(freq, 1 / network.node_admittance(parts, "n", freq))


def shares(found: dict, expected: dict) -> dict[str, float]:
    return {
        **found,
        "f_res_pred_ghz": expected["f_res_ghz"],
        "ql_pred": expected["ql"],
        "f_res_err_pct": 100 * (found["f_res_ghz"] - expected["f_res_ghz"]) / expected["f_res_ghz"],
        "ql_err_pct": 100 * (found["ql"] - expected["ql"]) / expected["ql"],
    }


# Run files

def read_sweep(path: Path) -> tuple[np.ndarray, np.ndarray]:
    rows = [values for _, values in read_table(path, COLUMNS)]
    if len(rows) < 3:
        raise ZresError(f"{path}: fewer than 3 points")
    table = np.array(rows)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def run_figures(folder: Path, design_path: Path, corner: str, temp_c: float) -> dict[str, float]:
    freq, z = read_sweep(folder / DATA)
    found = figures(freq, z)
    try:
        bpf = design.load_bpf(design_path)
        expected = predicted(bpf, corner, temp_c, freq[0], freq[-1])
    except (DesignError, KeyError, ValueError) as error:
        raise ZresError(f"prediction: {error}") from None
    return shares(found, expected)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tatra.measure.zres",
                                     description="Prints the resonance figures of one run of bench zres.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help=f"the run's folder, holding {DATA} (default: $SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        help="the prediction's corner (default: $SIGNOFF_CORNER, else tt)")
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP", "22"),
                        help="the prediction's temperature in C (default: $SIGNOFF_TEMP, else 22)")
    parser.add_argument("--design", type=Path, default=DESIGN, help=f"the sized filter (default: {DESIGN})")
    args = parser.parse_args(argv)
    if not args.folder:
        print("zres: no run folder: give one, or run under signoff, which sets SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        temp_c = float(args.temp)
    except ValueError:
        temp_c = math.nan
    if not math.isfinite(temp_c):
        print(f"zres: temperature {args.temp!r} is not a number", file=sys.stderr)
        return 1
    return report("zres", lambda: run_figures(Path(args.folder), args.design, args.corner, temp_c))


if __name__ == "__main__":
    sys.exit(main())
