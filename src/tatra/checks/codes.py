"""One trim code per corner and sample: every bpf bench of one corner and mismatch sample, at every
temperature and port state, must have used one code.

The codes come from the rows named code_* of a spec/values.csv that signoff run or signoff sim
leaves, one row per bench; the run's corner and sample are read off each line's place. A line without
a value, a place that can't be read or a code that is not a whole number is no pass.

    python -m tatra.checks.codes build/signoff/bpf/spec/values.csv

One verdict line; exit 0 when the codes agree, 1 when they differ, 2 when the check could not run.
"""
from __future__ import annotations

import argparse
import csv
import math
import sys
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
PREFIX = "code_"


class CheckError(Exception):
    """The check cannot run: exit 2."""


def parse_place(where: str) -> tuple[str, dict[str, str], int | None]:
    """The corner, the parameters and the sample (None for the nominal run) of a place that signoff
    writes, such as 'tt rf_in_ohm=1e9 temp=22 sample 3'."""
    words = where.split()
    if not words or "=" in words[0]:
        raise CheckError(f"place '{where}': no corner")
    corner, rest, sample = words[0], words[1:], None
    if "sample" in rest:
        at = rest.index("sample")
        if at + 2 != len(rest) or not rest[at + 1].isdigit():
            raise CheckError(f"place '{where}': 'sample' is not followed by a number at the end")
        sample, rest = int(rest[at + 1]), rest[:at]
    if not all("=" in word for word in rest):
        raise CheckError(f"place '{where}': '{' '.join(rest)}' is not a list of name=value")
    return corner, dict(word.split("=", 1) for word in rest), sample


def place(where: str) -> tuple[str, str]:
    """The corner and the sample of a line's place."""
    corner, _, sample = parse_place(where)
    return corner, "nominal" if sample is None else f"sample {sample}"


def read(path: Path) -> list[tuple[str, str, str, int]]:
    """(row, corner, sample, code) of each code row; the sample names the netlist too, since the
    schematic and the extracted netlist trim apart."""
    if not path.is_file():
        raise CheckError(f"{path}: missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise CheckError(f"{path}: the header is not '{','.join(COLUMNS)}'")
    codes = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise CheckError(f"{path}: line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row, where, value, _, netlist = fields
        if not row.startswith(PREFIX):
            continue
        if value.strip() == "":
            raise CheckError(f"{path}: line {number}: {row} at {where} has no value (its run gave none)")
        try:
            number_value = float(value)
        except ValueError:
            raise CheckError(f"{path}: line {number}: {row} at {where}: '{value}' is not a number") from None
        if not math.isfinite(number_value) or number_value != round(number_value):
            raise CheckError(f"{path}: line {number}: {row} at {where}: {value} is not a whole code")
        corner, sample = place(where)
        codes.append((row, corner, f"{sample}, {netlist}", int(round(number_value))))
    if not codes:
        raise CheckError(f"{path}: no row named {PREFIX}*")
    return codes


def disagreements(codes: list[tuple[str, str, str, int]]) -> list[str]:
    """One line for each corner and sample whose runs used more than one code."""
    groups: dict[tuple[str, str], dict[int, list[str]]] = {}
    for row, corner, sample, code in codes:
        groups.setdefault((corner, sample), {}).setdefault(code, []).append(row)
    lines = []
    for (corner, sample), by_code in groups.items():
        if len(by_code) > 1:
            parts = "; ".join(f"code {code} in {', '.join(sorted(set(rows)))}" for code, rows in sorted(by_code.items()))
            lines.append(f"{corner} {sample}: {parts}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tatra.checks.codes")
    parser.add_argument("values", help="spec/values.csv of a signoff run or sim")
    args = parser.parse_args(argv)
    try:
        codes = read(Path(args.values))
    except CheckError as error:
        print(f"trim codes: can't check: {error}")
        return 2
    differ = disagreements(codes)
    if differ:
        print(f"trim codes differ: {' | '.join(differ)}")
        return 1
    groups = {(corner, sample) for _, corner, sample, _ in codes}
    print(f"trim codes agree: {len(codes)} runs in {len(groups)} corners and samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
