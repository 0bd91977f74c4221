"""Cell schematics (SPICE) written from a design file through jinja2 templates."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import jinja2

from tatra import design
from tatra.passives import mim

TEMPLATES = Path(__file__).parent / "templates"
LOADERS = {"negres": design.load_negres, "bpf": design.load_bpf, "qres": design.load_bpf}
CELLS = tuple(LOADERS)


def um(metres: float) -> str:
    """A length in metres as micrometres on the kit's 5 nm grid, without trailing zeros."""
    value = round(float(metres) * 1e6 / 0.005) * 0.005
    return f"{value:.3f}".rstrip("0").rstrip(".")


def check_cell(cell: str) -> str:
    if cell not in CELLS:
        raise design.DesignError(f"cell: {cell!r} has no template; allowed: {', '.join(CELLS)}")
    return cell


def render(cell: str, values: dict, command: str, source: str) -> str:
    check_cell(cell)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    d = design.Namespace.wrap(values)
    template = env.get_template(f"{cell}.spice.j2")
    if cell in ("bpf", "qres"):
        try:
            array = mim.unit_array(values["caps"])
        except mim.ArrayError as error:
            raise design.DesignError(f"caps: {error}") from None
        units = design.Namespace.wrap({"unit": um(array["side_um"] * 1e-6), "counts": array["counts"]})
        bits = design.load_negres(Path(d.generator.design))["dac"]["bits"] if cell == "bpf" else 0
        return template.render(d=d, s=d.spiral, a=units, r=d.returns, bits=bits, um=um, command=command,
                               source=source)
    return template.render(d=d, g=d.generator, k=d.dac, r=d.reference, m=d.dummy, um=um, command=command, source=source)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tatra netlist", description="write a cell's schematic from its design file")
    parser.add_argument("cell", help=f"one of: {', '.join(CELLS)}")
    parser.add_argument("design", help="the design file (YAML)")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--force", action="store_true", help="overwrite an existing output")
    args = parser.parse_args(argv)
    try:
        values = LOADERS[check_cell(args.cell)](args.design)
        out = Path(args.output)
        if out.exists() and not args.force:
            raise design.DesignError(f"output: {out} exists; give --force to overwrite it")
        command = "tatra netlist " + " ".join(argv if argv is not None else sys.argv[1:])
        text = render(args.cell, values, command, args.design)
    except design.DesignError as error:
        print(f"tatra netlist: {error}", file=sys.stderr)
        return 2
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0
