"""The negres table of doc/negres.md, from the runs of bench rneg over the code at tt, ss, ff x -30, 22, 100 C,
with the generator as drawn and at twice its width.

Gloss and the Gneg each corner needs for the trim target come from the spiral model of the filter's
design file (tatra.need.Filter). The trim is taken as it would run at test: at 22 C, the lowest
code whose simulated |Gneg| at N1 reaches the need; x at -30 and 100 C is read at that same code.
Every run must be there and every figure a number, or no table is written.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

from tatra.design import DesignError

TEMPS = (-30.0, 22.0, 100.0)
CORNERS = ("tt", "ss", "ff")
FIGURES = ("gneg1_ms", "gneg2_ms", "cadd1_pf", "cadd2_pf", "idd_ma", "idd_low_ma", "idd_high_ma")
CODES_FILE = "rneg_codes.data"
BEGIN, END = "<!-- negres table: begin -->", "<!-- negres table: end -->"
CROSS_BEGIN, CROSS_END = "<!-- negres crossings: begin -->", "<!-- negres crossings: end -->"
# the crossings: corner of studies/crossings/negres.toml (or signoff/bpf.toml) and its temperatures away from 22 C
CROSSINGS = (("ss", "ss MOS and passives, -30 C", (-30.0,)),
             ("ff_low", "ff MOS and passives at 1.08 V", (-30.0, 100.0)),
             ("ss_bcs", "ss MOS, passives and metal bcs", (-30.0, 100.0)),
             ("ff_wcs", "ff MOS, passives and metal wcs", (-30.0, 100.0)))
TRACKING = ("tracking_min", "tracking_max", "trim_code22", "idd_ma")
BAND = (0.87, 1.13)
UNREACHED = "rneg: tracking: no code reaches"


class StudyError(ValueError):
    pass


# bench parameters that the studies give with --at, ahead of the temperature in a folder's name
PARAMETERS = ("sweep", "qt_code")


def run_folder(folder: Path, corner: str, temp: float) -> Path:
    """signoff names a run's folder CORNER_temp_-30.0 when --at gives the temperatures and CORNER_temp_-30
    when the rows do; a bench parameter given with --at comes first (CORNER_sweep_1.0_temp_-30.0,
    CORNER_qt_code_36_temp_22.0)."""
    for name in (f"{corner}_temp_{float(temp)}", f"{corner}_temp_{temp:g}"):
        if (folder / name).is_dir():
            return folder / name
        for parameter in PARAMETERS:
            found = sorted(folder.glob(f"{corner}_{parameter}_*_{name[len(corner) + 1:]}"))
            if len(found) == 1:
                return found[0]
    return folder / f"{corner}_temp_{float(temp)}"


def read(folder: Path, corner: str, temp: float, figures=FIGURES, logs=("run.log",)) -> dict[str, float]:
    """The named figures of one run, from its deck's and post script's logs."""
    return read_run(run_folder(folder, corner, temp), figures, logs)


def read_run(run: Path, figures=FIGURES, logs=("run.log",)) -> dict[str, float]:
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


def read_codes(folder: Path, corner: str, temp: float) -> dict[int, tuple[float, float]]:
    from tatra.measure import rneg
    try:
        return rneg.read_codes(run_folder(folder, corner, temp) / CODES_FILE)
    except rneg.MeasureError as error:
        raise StudyError(str(error)) from None


def replace_block(doc: Path, begin: str, end: str, block: str) -> None:
    """Rewrites the marked block of a document, which must hold both markers."""
    text = doc.read_text() if doc.is_file() else ""
    if begin not in text or end not in text:
        raise StudyError(f"{doc}: no {begin} ... {end} block to rewrite")
    head, rest = text.split(begin, 1)
    doc.write_text(head + begin + "\n" + block + end + rest.split(end, 1)[1])


def trim_code(codes: dict[int, tuple[float, float]], need_ms: float) -> int | None:
    """The lowest code whose Gneg at N1 reaches the need (both negative); None when no code does."""
    return next((code for code in sorted(codes) if codes[code][0] <= need_ms), None)


def needs(filter_path: Path) -> dict[tuple[str, float], dict]:
    from tatra import need
    from tatra.negres import dac
    try:
        filt = need.Filter(filter_path)
        return {(corner, temp): filt.need(corner, dac.CORNERS[corner][2], temp) for corner in CORNERS for temp in TEMPS}
    except DesignError as error:
        raise StudyError(str(error)) from None


def table(drawn: Path, doubled: Path, filter_path: Path, run_words: str) -> str:
    need = needs(filter_path)
    lines = [f"Runs: {run_words}. Gloss and the need from the spiral model of {filter_path}.", "",
             "| corner | T (C) | Gneg N1 at 0 / 64 / 127 (mS) | Idd at 0 / 64 / 127 (mA) | Cadd N1 at 64 (pF) | "
             "Gloss (mS) | need (mS) | code (22 C trim) | Gneg N1 there (mS) | x | x(T)/x(22 C) | code, 2 x W | x, 2 x W |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        target = need[(corner, 22.0)]["gneg_s"] * 1e3
        codes_22 = {name: read_codes(folder, corner, 22.0) for name, folder in (("drawn", drawn), ("doubled", doubled))}
        code = {name: trim_code(found, target) for name, found in codes_22.items()}
        for temp in TEMPS:
            point = need[(corner, temp)]
            gloss = point["gloss_s"] * 1e3
            logged = read(drawn, corner, temp)
            found = {name: read_codes(folder, corner, temp) for name, folder in (("drawn", drawn), ("doubled", doubled))}
            gneg = " / ".join(f"{found['drawn'][c][0]:.3f}" for c in (0, 64, 127))
            idd = " / ".join(f"{logged[name]:.3f}" for name in ("idd_low_ma", "idd_ma", "idd_high_ma"))
            cells = []
            for name in ("drawn", "doubled"):
                if code[name] is None:
                    cells.append(("none", "-", "-", "-"))
                else:
                    value = found[name][code[name]][0]
                    x22 = abs(codes_22[name][code[name]][0]) / (need[(corner, 22.0)]["gloss_s"] * 1e3)
                    x = abs(value) / gloss
                    cells.append((str(code[name]), f"{value:.3f}", f"{x:.3f}", f"{x / x22:.3f}"))
            lines.append(f"| {corner} | {temp:g} | {gneg} | {idd} | {logged['cadd1_pf']:.3f} | {gloss:.3f} | "
                         f"{point['gneg_s'] * 1e3:.3f} | {cells[0][0]} | {cells[0][1]} | {cells[0][2]} | {cells[0][3]} | "
                         f"{cells[1][0]} | {cells[1][2]} |")
    return "\n".join(lines) + "\n"


def crossings_table(folder: Path, run_words: str) -> str:
    """x(T)/x(22 C) at each crossing's own 22 C trim code, from the runs of bench rneg there."""
    lines = [f"Runs: {run_words}.", "",
             "| crossing | T (C) | trim code at 22 C | x(T)/x(22 C), N1 and N2 | inside 0.87 to 1.13 |",
             "|---|---|---|---|---|"]
    for corner, words, temps in CROSSINGS:
        for temp in temps:
            try:
                found = read(folder, corner, temp, TRACKING[:3], logs=("run.log", "post.log"))
            except StudyError:
                # rneg leaves the tracking out, and says why, where no code reaches the 22 C need
                post = run_folder(folder, corner, temp) / "post.log"
                said = post.read_text(errors="replace") if post.is_file() else ""
                if UNREACHED not in said:
                    raise
                lines.append(f"| {words} | {temp:g} | none | no code reaches the 22 C need | no |")
                continue
            inside = BAND[0] <= found["tracking_min"] and found["tracking_max"] <= BAND[1]
            lines.append(f"| {words} | {temp:g} | {found['trim_code22']:.1f} | {found['tracking_min']:.3f} to "
                         f"{found['tracking_max']:.3f} | {'yes' if inside else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tatra.negres.study")
    parser.add_argument("drawn", help="rneg runs of negres as drawn (one folder per corner and temperature)")
    parser.add_argument("doubled", nargs="?", help="rneg runs of negres with the generator at twice its width")
    parser.add_argument("--crossings", action="store_true", help="drawn holds the crossings' runs: write that table")
    parser.add_argument("--filter", default="designs/bpf.yaml", help="the filter's design file")
    parser.add_argument("--doc", required=True, help="Markdown file whose marked block is rewritten")
    parser.add_argument("--runs", required=True, help="words naming the runs, written above the table")
    args = parser.parse_args(argv)
    try:
        if args.crossings:
            replace_block(Path(args.doc), CROSS_BEGIN, CROSS_END, crossings_table(Path(args.drawn), args.runs))
        elif not args.doubled:
            raise StudyError("the doubled generator's runs are needed for the corner table")
        else:
            block = table(Path(args.drawn), Path(args.doubled), Path(args.filter), args.runs)
            replace_block(Path(args.doc), BEGIN, END, block)
    except StudyError as error:
        print(f"negres study: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
