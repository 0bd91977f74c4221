"""Figures from simulation output, each module a post script of one bench."""
from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path


class MeasureError(ValueError):
    pass


def run_folder(prog: str, description: str, holding: str, argv: list[str] | None) -> Path | None:
    """The run's folder from the command line or $SIGNOFF_DIR; None, with one line said, when neither."""
    parser = argparse.ArgumentParser(prog=f"python -m tatra.measure.{prog}", description=description)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help=f"the run's folder, holding {holding} (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print(f"{prog}: no run folder: give one, or run under signoff, which sets SIGNOFF_DIR", file=sys.stderr)
        return None
    return Path(args.folder)


def read_table(path: Path, columns: tuple[str, ...], names: int = 0) -> list[tuple[int, list]]:
    """The rows of one file under a header line of columns, with their line numbers: the first `names`
    fields of a row as text, the rest as finite numbers."""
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
            values = [float(field) for field in fields[names:]]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds something that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        rows.append((number, fields[:names] + values))
    return rows


def report(prog: str, compute) -> int:
    """A post script's end: the figures as 'name = value' lines, or one line naming the problem and 1."""
    try:
        values = compute()
    except MeasureError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
