"""The generators' figures over the tail code, from the two files that bench rneg writes into its run folder.

rneg_codes.data holds Gneg at N1 and N2 at 1.9 GHz and the supply current for every code, or for the codes
at the binary carries only (the deck's sweep = 0, for mismatch samples); rneg_rolloff.data holds Gneg at 3.5
and 5 GHz at the middle code. Each code of one of the two sets must be there once, and every value a finite
number. Otherwise nothing is printed: the script names the problem on one line and exits 1, which makes
signoff void the run.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

from tatra.measure import run_folder

CODES_FILE, ROLLOFF_FILE = "rneg_codes.data", "rneg_rolloff.data"
CODE_COLUMNS = ("code", "gneg1_ms", "gneg2_ms", "idd_ma")
ROLLOFF_COLUMNS = ("frequency", "gneg1_ms", "gneg2_ms")
BITS = 6
CODES = 2 ** BITS
MIDDLE = CODES // 2
CARRIES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 62, 63)
ROLLOFF_HZ = {"rolloff_3g5": 3.5e9, "rolloff_5g": 5e9}
FIGURES = ("gneg_step_min_pct", "gneg_step_max_pct", "gneg_low_ms", "gneg_high_ms", "idd_low_ma", "idd_high_ma",
           *ROLLOFF_HZ)


class MeasureError(ValueError):
    pass


def steps_pct(codes: dict[int, tuple[float, float, float]], side: int) -> list[float]:
    """Each step between adjacent codes that are both present, 100 (-Gneg(k+1) + Gneg(k)) / |Gneg(k)|.

    The step is taken in -Gneg, so that a Gneg that crosses zero or turns more lossy still counts as falling.
    """
    steps = []
    for code in sorted(codes):
        if code + 1 not in codes:
            continue
        here, above = codes[code][side], codes[code + 1][side]
        if here == 0:
            raise MeasureError(f"Gneg at N{side + 1} is zero at code {code}")
        steps.append(100 * (here - above) / abs(here))
    return steps


def figures(codes: dict[int, tuple[float, float, float]], rolloff: dict[float, tuple[float, float]]) -> dict[str, float]:
    steps = steps_pct(codes, 0) + steps_pct(codes, 1)
    values = {
        "gneg_step_min_pct": min(steps),
        "gneg_step_max_pct": max(steps),
        "gneg_low_ms": codes[0][0],
        "gneg_high_ms": codes[CODES - 1][0],
        "idd_low_ma": codes[0][2],
        "idd_high_ma": codes[CODES - 1][2],
    }
    # The share of f0's negative conductance left at the higher frequency: 0 once Gneg there is a loss.
    for name, frequency in ROLLOFF_HZ.items():
        ratios = []
        for side in (0, 1):
            at_f0 = codes[MIDDLE][side]
            if not at_f0 < 0:
                raise MeasureError(f"Gneg at N{side + 1} is not negative at 1.9 GHz at code {MIDDLE}")
            ratios.append(max(0.0, rolloff[frequency][side] / at_f0))
        values[name] = max(ratios)
    return values


# Run files

def read_table(path: Path, columns: tuple[str, ...]) -> list[tuple[int, list[float]]]:
    """The rows of one file under a header line of columns, with their line numbers."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path}: empty")
    if tuple(lines[0].split()) != columns:
        raise MeasureError(f"{path}: the header is not '{' '.join(columns)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise MeasureError(f"{path}: line {number} has {len(fields)} values, not {len(columns)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds something that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        rows.append((number, row))
    return rows


def read_codes(path: Path) -> dict[int, tuple[float, float, float]]:
    codes = {}
    for number, (code, gneg1, gneg2, idd) in read_table(path, CODE_COLUMNS):
        if code != int(code) or not 0 <= code < CODES:
            raise MeasureError(f"{path}: line {number}: code {code:g} is not a whole number from 0 to {CODES - 1}")
        if int(code) in codes:
            raise MeasureError(f"{path}: line {number}: code {int(code)} appears twice")
        codes[int(code)] = (gneg1, gneg2, idd)
    if set(codes) == set(CARRIES):
        return codes
    missing = [code for code in range(CODES) if code not in codes]
    if missing:
        shown = ", ".join(str(code) for code in missing[:5]) + (", ..." if len(missing) > 5 else "")
        raise MeasureError(f"{path}: {len(missing)} of the codes 0 to {CODES - 1} missing ({shown})")
    return codes


def read_rolloff(path: Path) -> dict[float, tuple[float, float]]:
    rolloff = {}
    for number, (frequency, gneg1, gneg2) in read_table(path, ROLLOFF_COLUMNS):
        wanted = [f for f in ROLLOFF_HZ.values() if math.isclose(frequency, f, rel_tol=1e-6)]
        if not wanted:
            raise MeasureError(f"{path}: line {number}: {frequency:g} Hz is none of "
                               f"{', '.join(f'{f:g}' for f in ROLLOFF_HZ.values())}")
        if wanted[0] in rolloff:
            raise MeasureError(f"{path}: line {number}: {frequency:g} Hz appears twice")
        rolloff[wanted[0]] = (gneg1, gneg2)
    missing = [f"{f:g} Hz" for f in ROLLOFF_HZ.values() if f not in rolloff]
    if missing:
        raise MeasureError(f"{path}: no line for {', '.join(missing)}")
    return rolloff


def main(argv: list[str] | None = None) -> int:
    folder = run_folder("rneg", "Prints the figures of one run of bench rneg over the tail code.",
                        f"{CODES_FILE} and {ROLLOFF_FILE}", argv)
    if folder is None:
        return 2

    try:
        values = figures(read_codes(folder / CODES_FILE), read_rolloff(folder / ROLLOFF_FILE))
    except MeasureError as error:
        print(f"rneg: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
