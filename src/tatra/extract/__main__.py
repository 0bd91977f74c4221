"""python -m tatra.extract CELL GDS --schematic SPICE -o OUT [--extractor magic|klayout]"""
from __future__ import annotations

import argparse
import resource
import shutil
import sys
import time
from pathlib import Path

from tatra.extract import ExtractError, fallback, magic, read, schematic_ports, write


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tatra.extract",
                                     description="a cell's netlist with parasitics, from its layout")
    parser.add_argument("cell")
    parser.add_argument("gds")
    parser.add_argument("--schematic", required=True, help="SPICE file with the cell's .subckt (port order)")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--extractor", choices=("magic", "klayout"),
                        help="magic alone, or the kit's KLayout LVS with tatra's R/C alone (default: magic, "
                             "then klayout if magic fails)")
    parser.add_argument("--work", help="folder for the tools' files (default: OUTPUT.work)")
    args = parser.parse_args(argv)
    command = "python -m tatra.extract " + " ".join(argv if argv is not None else sys.argv[1:])
    out = Path(args.output)
    work = Path(args.work) if args.work else out.with_name(out.name + ".work")
    out.unlink(missing_ok=True)
    try:
        name, ports = schematic_ports(Path(args.schematic), args.cell)
        drawn = read(Path(args.gds), name)
        result = run(drawn, ports, work, args.extractor)
        write(out, name, ports, result, command)
    except ExtractError as error:
        print(f"extract: ERROR {error}", file=sys.stderr)
        return 1
    print(f"extract: {name} by {result.extractor.split(' (')[0]}: {len(result.devices)} devices, "
          f"{len(result.resistors)} resistors, {len(result.capacitors)} capacitors ({result.farads * 1e15:.4g} fF); "
          f"{result.wall:.2f} s wall, {result.cpu:.2f} s CPU; wrote {out}")
    for note in result.notes:
        print(f"extract: note: {note}")
    return 0


def run(drawn, ports, work: Path, extractor: str | None):
    """The extraction asked for, timed from start to end: wall and CPU seconds, the tools' included."""
    if work.exists():
        shutil.rmtree(work)
    if extractor == "klayout":
        return timed(fallback.extract, drawn, ports, work / "klayout")
    try:
        return timed(magic.extract, drawn, ports, work / "magic")
    except ExtractError as error:
        if extractor == "magic":
            raise
        print(f"extract: Magic failed ({error}); the kit's KLayout LVS takes over", file=sys.stderr)
    try:
        return timed(fallback.extract, drawn, ports, work / "klayout")
    except ExtractError as error:
        raise ExtractError(f"Magic failed, and so did the fallback: {error}") from None


def timed(extract, *args):
    start, own = time.monotonic(), time.process_time()
    tools = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = extract(*args)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result.wall = time.monotonic() - start
    result.cpu = time.process_time() - own + (after.ru_utime - tools.ru_utime) + (after.ru_stime - tools.ru_stime)
    return result


if __name__ == "__main__":
    sys.exit(main())
