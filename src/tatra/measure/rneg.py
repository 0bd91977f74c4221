"""The generators' figures over the tail code, from the files that bench rneg writes into its run folder.

rneg_codes.data holds Gneg at N1 and N2 at 1.9 GHz for each code of one of three
sets (every code, the carries with every fourth code, or the carries alone for mismatch samples);
rneg_rolloff.data holds Gneg at 3.5 and 5 GHz at the middle code. Away from 22 C, rneg_codes22.data holds
the same codes at 22 C, and the tracking error is x(T)/x(22 C) at the code where Gneg at 22 C meets the
filter's need, with the loss from the spiral model at the run's metal corner. Anything missing or garbled
prints one line naming the problem and exits 1, which makes signoff void the run; a need that no code
reaches leaves the tracking figures out, with a line saying so, and the rest printed.
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

from tatra.measure import MeasureError, read_table, report, run_folder


class Unreached(MeasureError):
    """The cell's codes don't reach the filter's need: a figure of the design, not a broken run."""


CODES_FILE, ROLLOFF_FILE, CODES22_FILE, DECK_FILE = "rneg_codes.data", "rneg_rolloff.data", "rneg_codes22.data", "run.sp"
CODE_COLUMNS = ("code", "gneg1_ms", "gneg2_ms")
ROLLOFF_COLUMNS = ("frequency", "gneg1_ms", "gneg2_ms")
BITS = 7
CODES = 2 ** BITS
MIDDLE = CODES // 2
CARRIES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 126, 127)
GRID = tuple(sorted(set(CARRIES) | set(range(0, CODES, 4))))
CODE_SETS = {"every code": tuple(range(CODES)), "the carries and every fourth code": GRID, "the carries": CARRIES}
ROOT = Path(__file__).resolve().parents[3]
FILTER = ROOT / "designs" / "bpf.yaml"
ROLLOFF_HZ = {"rolloff_3g5": 3.5e9, "rolloff_5g": 5e9}
FIGURES = ("gneg_step_min_pct", "gneg_step_max_pct", "gneg_low_ms", "gneg_high_ms", *ROLLOFF_HZ)


def steps_pct(codes: dict[int, tuple[float, float]], side: int) -> list[float]:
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


def figures(codes: dict[int, tuple[float, float]], rolloff: dict[float, tuple[float, float]]) -> dict[str, float]:
    steps = steps_pct(codes, 0) + steps_pct(codes, 1)
    values = {
        "gneg_step_min_pct": min(steps),
        "gneg_step_max_pct": max(steps),
        "gneg_low_ms": codes[0][0],
        "gneg_high_ms": codes[CODES - 1][0],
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

def read_codes(path: Path) -> dict[int, tuple[float, float]]:
    codes = {}
    for number, (code, gneg1, gneg2) in read_table(path, CODE_COLUMNS):
        if code != int(code) or not 0 <= code < CODES:
            raise MeasureError(f"{path}: line {number}: code {code:g} is not a whole number from 0 to {CODES - 1}")
        if int(code) in codes:
            raise MeasureError(f"{path}: line {number}: code {int(code)} appears twice")
        codes[int(code)] = (gneg1, gneg2)
    # the set the file is closest to: the one that it misses the fewest codes of, with no code outside it
    best = None
    for name, wanted in CODE_SETS.items():
        missing = [code for code in wanted if code not in codes]
        if set(codes) <= set(wanted) and (best is None or len(missing) < len(best[1])):
            best = (name, missing)
    if best is None:
        best = ("every code", [code for code in range(CODES) if code not in codes])
    if best[1]:
        shown = ", ".join(str(code) for code in best[1][:5]) + (", ..." if len(best[1]) > 5 else "")
        raise MeasureError(f"{path}: {len(best[1])} of {best[0]} from 0 to {CODES - 1} missing ({shown})")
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


# Tracking

def crossing(codes: dict[int, tuple[float, float]], side: int, need_ms: float) -> float:
    """The code, linear between the codes present, where Gneg at this side first reaches need_ms; the
    lowest code when that already does. None reaching it is a failed measure."""
    present = sorted(codes)
    if codes[present[0]][side] <= need_ms:
        return float(present[0])
    for low, high in zip(present, present[1:]):
        g_low, g_high = codes[low][side], codes[high][side]
        if g_high <= need_ms:
            return low + (high - low) * (need_ms - g_low) / (g_high - g_low)
    raise Unreached(f"no code reaches the filter's need of {need_ms:.4g} mS at N{side + 1} at 22 C "
                    f"(the most is {codes[present[-1]][side]:.4g} mS)")


def at_code(codes: dict[int, tuple[float, float]], side: int, code: float) -> float:
    present = sorted(codes)
    if not present[0] <= code <= present[-1]:
        raise MeasureError(f"code {code:g} lies outside the codes swept")
    high = next(c for c in present if c >= code)
    low = max(c for c in present if c <= code)
    if high == low:
        return codes[low][side]
    return codes[low][side] + (code - low) / (high - low) * (codes[high][side] - codes[low][side])


def tracking(codes: dict, codes22: dict, need22_ms: float, gloss22_ms: float, gloss_ms: float) -> dict[str, float]:
    """x(T) / x(22 C) at each generator's trim code (Gneg at 22 C meets the need there), the least and
    the greatest of the two, and the trim code of N1."""
    if not (need22_ms < 0 and gloss22_ms > 0 and gloss_ms > 0):
        raise MeasureError("the filter's need must be negative and its loss positive")
    errors, first = [], None
    for side in (0, 1):
        code = crossing(codes22, side, need22_ms)
        first = code if first is None else first
        here, there = at_code(codes, side, code), at_code(codes22, side, code)
        if not there < 0:
            raise MeasureError(f"Gneg at N{side + 1} at 22 C is not negative at code {code:.2f}")
        errors.append((here / gloss_ms) / (there / gloss22_ms))
    return {"tracking_min": min(errors), "tracking_max": max(errors), "trim_code22": first}


RUN_LINE = re.compile(r"^\* run at ([^,\s]+), ([-+0-9.eE]+) V, ([-+0-9.eE]+) C(, .*)?$")


def run_point(path: Path) -> dict:
    """The run's temperature, cap model and spiral metal from the deck that signoff wrote."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    text = path.read_text(errors="replace")
    found = RUN_LINE.match(text.splitlines()[0]) if text else None
    if not found:
        raise MeasureError(f"{path}: the first line is not '* run at CORNER, V V, T C[, ...]'")
    cap = re.search(r"cornerCAP\.lib\s+cap_(typ|bcs|wcs)", text)
    metal = {key: re.search(rf"^\.param {key}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M) for key in ("rsh_tm2", "rsh_tm1")}
    if not cap or not all(metal.values()):
        raise MeasureError(f"{path}: no cap model or no rsh_tm2 and rsh_tm1 parameters")
    return {"temp_c": float(found[3]), "cap": cap[1], "metal": {key: float(m[1]) for key, m in metal.items()}}


def filter_loss(point: dict, filter_path: Path = FILTER) -> tuple[float, float, float]:
    """The filter's need at 22 C and its spiral loss at 22 C and at the run's temperature, in mS."""
    from tatra.design import DesignError
    from tatra.need import Filter
    try:
        filt = Filter(filter_path)
        need22 = filt.need(point["metal"], point["cap"], 22.0)
        there = filt.need(point["metal"], point["cap"], point["temp_c"])
    except DesignError as error:
        raise MeasureError(f"the filter's loss: {error}") from None
    return need22["gneg_s"] * 1e3, need22["gloss_s"] * 1e3, there["gloss_s"] * 1e3


def main(argv: list[str] | None = None) -> int:
    folder = run_folder("rneg", "Prints the figures of one run of bench rneg over the tail code.",
                        f"{CODES_FILE} and {ROLLOFF_FILE}", argv)
    if folder is None:
        return 2

    def compute() -> dict[str, float]:
        codes = read_codes(folder / CODES_FILE)
        values = figures(codes, read_rolloff(folder / ROLLOFF_FILE))
        point = run_point(folder / DECK_FILE)
        if abs(point["temp_c"] - 22.0) > 0.5:
            codes22, loss = read_codes(folder / CODES22_FILE), filter_loss(point)
            try:
                values.update(tracking(codes, codes22, *loss))
            except Unreached as error:
                # the other figures stand; the tracking rows then read no value and fail
                print(f"rneg: tracking: {error}", file=sys.stderr)
        return values

    return report("rneg", compute)


if __name__ == "__main__":
    sys.exit(main())
