"""A study variant of a sized negres: the generator devices drawn at a multiple of their width (DR-6).

The study asks how far x moves when the negative-resistance device is twice as wide at the same mirror
current; the variant is built under build/nr2x and simulated with `signoff sim ... -D build=build/nr2x`.
"""
from __future__ import annotations

import argparse
import sys

from tatra import design


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tatra.negres.variant")
    parser.add_argument("design")
    parser.add_argument("--generator-width", type=int, required=True, help="whole multiple of the generator's fingers")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--force", action="store_true")
    args = parser.parse_args(argv)
    try:
        if args.generator_width < 1:
            raise design.DesignError(f"generator-width: {args.generator_width} must be 1 or more")
        values = design.load_negres(args.design)
        values["generator"]["ng"] *= args.generator_width
        header = (f"study variant of {args.design}: generator fingers x {args.generator_width} at the same mirror "
                  f"current (DR-6); written by: python -m tatra.negres.variant {' '.join(argv or sys.argv[1:])}")
        design.save(args.output, values, header, force=args.force)
    except design.DesignError as error:
        print(f"tatra negres variant: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
