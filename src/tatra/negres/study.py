"""The negres table of doc/negres.md: Gneg, added capacitance, current and x = |Gneg|/Gloss over
tt, ss, ff x -30, 22, 100 C, from the runs of bench rneg, with the generator as drawn and at twice its width.

Gloss is the plan's first-cut spiral loss, kept so that the table stays comparable with its first run:
Gloss = 3.1 mS x (rsh_tm2 / 0.011) x (1 + 0.0038 (T - 22)), rsh_tm2 of the corner (bpf.limits.toml).
Windows of x from the review's network model (architecture 3.2): [0.72, 1.32] at -30 C, [0.77, 1.26] at
22 C, [0.82, 1.20] at 100 C. Every run must be there and every figure a number, or no table is written.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

RSH_TM2 = {"tt": 0.011, "ss": 0.0145, "ff": 0.0075}
TEMPS = (-30.0, 22.0, 100.0)
WINDOWS = {-30.0: (0.72, 1.32), 22.0: (0.77, 1.26), 100.0: (0.82, 1.20)}
FIGURES = ("gneg1_ms", "gneg2_ms", "cadd1_pf", "cadd2_pf", "idd_ma")
BEGIN, END = "<!-- negres table: begin -->", "<!-- negres table: end -->"


class StudyError(ValueError):
    pass


def gloss_ms(corner: str, temp: float) -> float:
    return 3.1 * (RSH_TM2[corner] / 0.011) * (1 + 0.0038 * (temp - 22))


def read(folder: Path, corner: str, temp: float, figures=FIGURES, logs=("run.log",)) -> dict[str, float]:
    """The named figures of one run, from its deck's and post script's logs. signoff names the run's folder
    CORNER_temp_-30.0 when --at gives the temperatures and CORNER_temp_-30 when the rows do."""
    names = [f"{corner}_temp_{float(temp)}", f"{corner}_temp_{temp:g}"]
    run = next((folder / name for name in names if (folder / name).is_dir()), folder / names[0])
    values = {}
    for log in logs:
        path = run / log
        if not path.is_file():
            raise StudyError(f"{path}: missing run log")
        for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.M):
            if name in figures:
                try:
                    values[name] = float(value)
                except ValueError:
                    raise StudyError(f"{path}: {name} = {value} is not a number") from None
                if not math.isfinite(values[name]):
                    raise StudyError(f"{path}: {name} is not finite")
    if missing := [name for name in figures if name not in values]:
        raise StudyError(f"{run}: no line for {', '.join(missing)}")
    return values


def replace_block(doc: Path, begin: str, end: str, block: str) -> None:
    """Rewrites the marked block of a document, which must hold both markers."""
    text = doc.read_text() if doc.is_file() else ""
    if begin not in text or end not in text:
        raise StudyError(f"{doc}: no {begin} ... {end} block to rewrite")
    head, rest = text.split(begin, 1)
    doc.write_text(head + begin + "\n" + block + end + rest.split(end, 1)[1])


def x_of(gneg_ms: float, corner: str, temp: float) -> float:
    return abs(gneg_ms) / gloss_ms(corner, temp)


def verdict(x: float, temp: float) -> str:
    low, high = WINDOWS[temp]
    return "in" if low <= x <= high else "below" if x < low else "above"


def table(drawn: Path, doubled: Path, run_words: str) -> str:
    lines = [f"Runs: {run_words}.", "",
             "| corner | T (C) | Gneg N1 (mS) | Gneg N2 (mS) | Cadd N1 (pF) | Idd (mA) | Gloss (mS) | x | window | x in window | x, 2 x W | 2 x W in window |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in ("tt", "ss", "ff"):
        for temp in TEMPS:
            one, two = read(drawn, corner, temp), read(doubled, corner, temp)
            x1, x2 = x_of(one["gneg1_ms"], corner, temp), x_of(two["gneg1_ms"], corner, temp)
            low, high = WINDOWS[temp]
            lines.append(f"| {corner} | {temp:g} | {one['gneg1_ms']:.3f} | {one['gneg2_ms']:.3f} | {one['cadd1_pf']:.3f} | "
                         f"{one['idd_ma']:.3f} | {gloss_ms(corner, temp):.2f} | {x1:.2f} | {low:.2f} to {high:.2f} | "
                         f"{verdict(x1, temp)} | {x2:.2f} | {verdict(x2, temp)} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tatra.negres.study")
    parser.add_argument("drawn", help="rneg runs of negres as drawn (one folder per corner and temperature)")
    parser.add_argument("doubled", help="rneg runs of negres with the generator at twice its width")
    parser.add_argument("--doc", required=True, help="Markdown file whose marked block is rewritten")
    parser.add_argument("--runs", required=True, help="words naming the runs, written above the table")
    args = parser.parse_args(argv)
    try:
        block = table(Path(args.drawn), Path(args.doubled), args.runs)
        replace_block(Path(args.doc), BEGIN, END, block)
    except StudyError as error:
        print(f"negres study: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
