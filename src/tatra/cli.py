"""The `tatra` command: size, negres and netlist; bench, layout, signoff and lna come later."""
from __future__ import annotations

import sys

USAGE = """usage: tatra COMMAND [ARGS]
  size      size the filter from f0, bandwidth and port impedance (writes a design file and a report)
  negres    size the loss-compensation generator pair and its trim DAC for a sized filter (writes a design file)
  netlist   write a cell's SPICE schematic from its design file
"""


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ("-h", "--help"):
        print(USAGE, end="")
        return 0 if argv else 2
    command, rest = argv[0], argv[1:]
    if command == "size":
        from tatra.synth import size
        return size.main(rest)
    if command == "negres":
        from tatra.negres import dac
        return dac.main(rest)
    if command == "netlist":
        from tatra import netlist
        return netlist.main(rest)
    print(f"tatra: command {command!r} is not built; allowed: size, negres, netlist", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
