"""Figures from simulation output, each module a post script of one bench."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path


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
