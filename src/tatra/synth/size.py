"""`tatra size`: the filter's request on the command line to designs/NAME.yaml and its sizing report."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from tatra import design
from tatra.design import DesignError
from tatra.synth import report, solver

OK, REFUSED, KEPT_OVER_BUDGET = 0, 2, 3


class Parser(argparse.ArgumentParser):
    """argparse that ends a bad command line with one line and status 2, as the rest of tatra does."""

    def error(self, message):
        raise DesignError(message)


def parser() -> Parser:
    p = Parser(prog="tatra size", description="size the Q-enhanced bandpass filter")
    p.add_argument("--f0", default="1.9e9", help="centre frequency, Hz")
    p.add_argument("--bw", default="200e6", help="-3 dB bandwidth, Hz")
    p.add_argument("--order", default="2", help="filter order (2)")
    p.add_argument("--topology", default="top-c", help="resonator coupling (top-c)")
    p.add_argument("--z0", default="50", help="port impedance, ohm")
    p.add_argument("--qp", default=None, help="port tap Qp = w0 Cp Z0 (0: plain series Ce); default from the port-state study")
    p.add_argument("--s-trim", default=None, help="trim target, peak S21 in dB at 22 C; default from the corners' x windows")
    p.add_argument("--area", default="0.4", help="block area budget, mm2 (sets the spirals' outer diameter)")
    p.add_argument("--temp", default="-30,22,100", help="temperatures of the tables, C")
    p.add_argument("--negres", default=str(solver.NEGRES), help="the sized generator pair (tatra negres)")
    p.add_argument("--kit", default=design.KIT)
    p.add_argument("-o", "--output", default="design.yaml", help="design file to write")
    p.add_argument("--report", default=None, help="Markdown report to write (default: the design file's name, .md)")
    p.add_argument("--keep-best", action="store_true",
                   help="write the nearest candidate when every one misses a budget; its misses are listed and the status is 3")
    p.add_argument("--force", action="store_true", help="overwrite existing outputs")
    return p


def number(name: str, text: str) -> float:
    try:
        return float(text)
    except (TypeError, ValueError):
        raise DesignError(f"{name}: {text!r} is not a number") from None


def request_of(args) -> solver.Request:
    design.check_kit(args.kit)
    order = number("order", args.order)
    if order != int(order):
        raise DesignError(f"order: {args.order!r} is not built; allowed: {', '.join(map(str, design.ORDERS))}")
    temps = tuple(number("temp", part) for part in args.temp.split(","))
    request = solver.Request(f0_hz=number("f0", args.f0), bw_hz=number("bw", args.bw), order=int(order),
                             topology=args.topology, z0_ohm=number("z0", args.z0),
                             qp=None if args.qp is None else number("qp", args.qp),
                             s_trim_db=None if args.s_trim is None else number("s_trim", args.s_trim), area_mm2=number("area", args.area),
                             temps=temps, negres=Path(args.negres))
    design.check_request({"order": request.order, "topology": request.topology, "f0_hz": request.f0_hz,
                          "bw_hz": request.bw_hz, "z0_ohm": request.z0_ohm})
    return request


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        args = parser().parse_args(design.numbers_joined(argv))
        request = request_of(args)
        out = Path(args.output)
        report_path = Path(args.report) if args.report else out.with_suffix(".md")
        for path in (out, report_path):
            if path.exists() and not args.force:
                raise DesignError(f"output: {path} exists; give --force to overwrite it")
        result = solver.solve(request, negres_path=args.negres if args.negres != str(solver.NEGRES)
                              else "designs/negres.yaml", keep_best=args.keep_best)
    except DesignError as error:
        print(f"tatra size: {error}", file=sys.stderr)
        return REFUSED
    command = "tatra size " + " ".join(argv)
    missed = result.values["budgets"]["missed"]
    header = [f"bpf, written by: {command}", f"sizing report: {report_path}"]
    header += [f"over budget: {miss}" for miss in missed]
    text = report.render(result, command)
    design.save(out, result.values, "\n".join(header), force=True)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(text)
    chosen = result.chosen
    print(f"tatra size: {chosen.label()}, Qu {chosen.values['qu']:.2f}, trim target {result.solver.s_trim_db:g} dB, "
          f"worst-point supply {result.values['budgets']['worst_supply_a'] * 1e3:.2f} mA; wrote {out} and {report_path}")
    for miss in missed:
        print(f"tatra size: over budget: {miss}", file=sys.stderr)
    return KEPT_OVER_BUDGET if missed else OK


if __name__ == "__main__":
    sys.exit(main())
