"""negres's start-up and supply figures, from the file startup.data that bench startup writes into its run folder.

The file holds the reference and supply currents at the operating points at the corner's supply (op), at 0.9
and 1.1 of it (low, high), and at the end of the transient from 0 V (final). Each point must be there once,
every value a finite number and both currents at op positive. Otherwise nothing is printed: the script names
the problem on one line and exits 1, which makes signoff void the run.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

from tatra.measure import MeasureError, read_table, report, run_folder

DATA_FILE = "startup.data"
COLUMNS = ("point", "supply_v", "iref_ua", "idd_ma")
SUPPLY_FACTORS = {"op": 1.0, "low": 0.9, "high": 1.1, "final": 1.0}
FIGURES = ("startup_error_pct", "iref_low_ratio", "iref_high_ratio", "iref_ua", "iref_low_ua", "iref_high_ua",
           "iref_final_ua", "idd_ma", "idd_low_ma", "idd_high_ma", "idd_final_ma")
# The deck echoes six significant digits, so a supply within this share of its target is the one asked for.
SUPPLY_TOLERANCE = 1e-4


def error_pct(final: float, at_op: float) -> float:
    return 100 * abs(final - at_op) / at_op


def figures(points: dict[str, tuple[float, float, float]]) -> dict[str, float]:
    _, iref, idd = points["op"]
    _, iref_low, idd_low = points["low"]
    _, iref_high, idd_high = points["high"]
    _, iref_final, idd_final = points["final"]
    if not iref > 0:
        raise MeasureError(f"the reference current at the operating point is {iref:g} uA, not positive")
    if not idd > 0:
        raise MeasureError(f"the supply current at the operating point is {idd:g} mA, not positive")
    return {
        "startup_error_pct": max(error_pct(iref_final, iref), error_pct(idd_final, idd)),
        "iref_low_ratio": iref_low / iref,
        "iref_high_ratio": iref_high / iref,
        "iref_ua": iref,
        "iref_low_ua": iref_low,
        "iref_high_ua": iref_high,
        "iref_final_ua": iref_final,
        "idd_ma": idd,
        "idd_low_ma": idd_low,
        "idd_high_ma": idd_high,
        "idd_final_ma": idd_final,
    }


# Run file

def read_points(path: Path) -> dict[str, tuple[float, float, float]]:
    """Supply, reference current and supply current of each point, every point once, the supplies as asked."""
    points = {}
    for number, (point, *values) in read_table(path, COLUMNS, names=1):
        if point not in SUPPLY_FACTORS:
            raise MeasureError(f"{path}: line {number}: point '{point}' is none of {', '.join(SUPPLY_FACTORS)}")
        if point in points:
            raise MeasureError(f"{path}: line {number}: point {point} appears twice")
        points[point] = tuple(values)

    missing = [point for point in SUPPLY_FACTORS if point not in points]
    if missing:
        raise MeasureError(f"{path}: no line for {', '.join(missing)}")

    supply = points["op"][0]
    if not supply > 0:
        raise MeasureError(f"{path}: the supply at op is {supply:g} V, not positive")
    for point, factor in SUPPLY_FACTORS.items():
        if not math.isclose(points[point][0], factor * supply, rel_tol=SUPPLY_TOLERANCE):
            raise MeasureError(f"{path}: the supply at {point} is {points[point][0]:g} V, not {factor:g} of "
                               f"the {supply:g} V at op")
    return points


def main(argv: list[str] | None = None) -> int:
    folder = run_folder("startup", "Prints the figures of one run of bench startup.", DATA_FILE, argv)
    if folder is None:
        return 2

    return report("startup", lambda: figures(read_points(folder / DATA_FILE)))


if __name__ == "__main__":
    sys.exit(main())
