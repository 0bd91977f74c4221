"""The schematic table of the bpf sizing report: benches sp, op and rneg over tt, ss, ff x -30, 22, 100 C,
with x = |Gneg| of every generator pair at a node over the spiral model's Gloss with its decap. sp and op
run at one fixed code (the sizer's tt 22 C trim code), so x is read from rneg's sweep at that code.
Every run must be there and every figure a number, or no table is written."""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from tatra import design
from tatra.negres.study import StudyError, read, read_codes, replace_block
from tatra.passives import spiral
from tatra.synth import report, solver
from tatra.passives.mim import cmim_farads

SP = ("f_peak_ghz", "bw_mhz", "s21_peak_db", "rej_1g5_db", "rej_2g5_db", "rl_f0_db")
OP = ("idd_ma",)


def gloss_ms(values: dict, corner: str, temp: float) -> float:
    """1/(Q w0 L) of a spiral returned through its decaps, at f0."""
    s, returns = values["spiral"], values["returns"]
    geometry = spiral.geometry_of(s)
    omega = 2 * math.pi * values["request"]["f0_hz"]
    cap_model = solver.corners()[corner]["cap"]
    decap = returns["decap_count"] * cmim_farads(returns["decap"], cap_model)
    l_h, q = spiral.l_and_q(geometry, values["request"]["f0_hz"], corner, temp, z_return=1 / (1j * omega * decap))
    return 1e3 / (q * omega * l_h)


def fixed_code(values: dict) -> int:
    """The code that benches sp and op hold: the negres sizer's trim code at tt 22 C."""
    negres = design.load_negres(values["generator"]["design"])
    code = negres.get("trim", {}).get("code_tt22")
    if isinstance(code, bool) or not isinstance(code, int):
        raise design.DesignError(f"{values['generator']['design']}: trim.code_tt22 is missing; re-size negres")
    return code


def table(values: dict, sp: Path, op: Path, rneg: Path, run_words: str) -> str:
    copies = values["generator"]["copies"]
    code = fixed_code(values)
    lines = [f"Runs: {run_words}, at code {code}.", "",
             "| corner | T (C) | f_peak (GHz) | bandwidth (MHz) | peak S21 (dB) | rejection 1.5 GHz (dB) | "
             "rejection 2.5 GHz (dB) | return loss f0 (dB) | Idd (mA) | Gloss (mS) | x |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in ("tt", "ss", "ff"):
        for temp in solver.TEMPS:
            figures = read(sp, corner, temp, SP, ("run.log", "post.log"))
            supply = read(op, corner, temp, OP)["idd_ma"]
            codes = read_codes(rneg, corner, temp)
            if code not in codes:
                raise StudyError(f"{rneg}: the {corner} {temp:g} C sweep holds no code {code}; run rneg with every code")
            gneg = codes[code][0] * copies
            loss = gloss_ms(values, corner, temp)
            lines.append(f"| {corner} | {temp:g} | {figures['f_peak_ghz']:.4f} | {figures['bw_mhz']:.1f} | "
                         f"{figures['s21_peak_db']:.2f} | {figures['rej_1g5_db']:.1f} | {figures['rej_2g5_db']:.1f} | "
                         f"{figures['rl_f0_db']:.1f} | {supply:.2f} | {loss:.3f} | {abs(gneg) / loss:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tatra.synth.study")
    parser.add_argument("design", help="the sized filter (designs/bpf.yaml)")
    parser.add_argument("sp", help="runs of bench sp, one folder per corner and temperature")
    parser.add_argument("op", help="runs of bench op")
    parser.add_argument("rneg", help="runs of bench rneg (one generator pair)")
    parser.add_argument("--doc", required=True, help="the sizing report whose marked block is rewritten")
    parser.add_argument("--runs", required=True, help="words naming the runs, written above the table")
    args = parser.parse_args(argv)
    try:
        values = design.load_bpf(args.design)
        block = table(values, Path(args.sp), Path(args.op), Path(args.rneg), args.runs)
        replace_block(Path(args.doc), report.SIMULATED_BEGIN, report.SIMULATED_END, block)
    except (StudyError, design.DesignError) as error:
        print(f"bpf study: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
