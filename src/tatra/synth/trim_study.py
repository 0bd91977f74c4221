"""The schematic over the trim code, for the sizing report. Bench sp runs every code at tt, ss and ff at
22 C; each corner's trim code is the lowest whose peak S21 reaches the target, as the trim at test would
pick it. That code then runs at -30, 22 and 100 C with bench op beside it, and at tt 22 C once more
with the bond wire at 1 pH. The block holds the codes that meet the bandwidth and insertion-loss rows,
the tracking band at tt, and the solver's figures against the schematic's at the points a test holds.
Every run must be there and every figure a number, or no block is written."""
from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path

from tatra import design
from tatra.negres import bias, size
from tatra.negres.study import StudyError, read_run, replace_block
from tatra.synth import network, study, window
from tatra.synth.generator import Generator

SP = ("f_peak_ghz", "bw_mhz", "s21_peak_db", "rej_1g5_db", "rej_2g5_db", "rl_f0_db")
OP = ("idd_ma",)
SP_LOGS = ("run.log", "post.log")
CORNERS = ("tt", "ss", "ff")
TEMPS = (-30.0, 22.0, 100.0)
CODES = tuple(range(128))
BOND_SHORT_H = 1e-12
BEGIN, END = "<!-- trim study: begin -->", "<!-- trim study: end -->"


def point_name(corner: str, code: int, temp: float, lbond: float | None = None) -> str:
    """signoff's run folder for a corner with its --at parameters in name order."""
    parts = [corner] + ([f"lbond_{lbond:g}"] if lbond is not None else []) + [f"qt_code_{float(code)}", f"temp_{float(temp)}"]
    return "_".join(parts)


def sweep(folder: Path, corner: str, codes=CODES) -> dict[int, dict]:
    return {code: read_run(folder / point_name(corner, code, 22.0), SP, SP_LOGS) for code in codes}


def trim_code(found: dict[int, dict], target_db: float) -> int | None:
    """The lowest code whose peak S21 reaches the target; None when no code does."""
    return next((code for code in sorted(found) if found[code]["s21_peak_db"] >= target_db), None)


def meeting(found: dict[int, dict], bandwidth: tuple[float, float], least_db: float) -> list[int]:
    """The codes whose bandwidth and peak S21 both meet their rows."""
    return [code for code in sorted(found)
            if bandwidth[0] <= found[code]["bw_mhz"] <= bandwidth[1] and found[code]["s21_peak_db"] >= least_db]


def band(found: dict[int, dict], code: int, base: int, edges=window.TRACKING_BAND) -> dict:
    """The codes whose tail current, base + code units, lies within the band around the trimmed one, and
    their least and greatest bandwidth and peak S21."""
    codes = [c for c in sorted(found) if edges[0] <= (base + c) / (base + code) <= edges[1]]
    if not codes:
        raise StudyError(f"no code lies within {edges[0]:g} to {edges[1]:g} of code {code}'s current")
    bws = [found[c]["bw_mhz"] for c in codes]
    peaks = [found[c]["s21_peak_db"] for c in codes]
    return {"codes": (codes[0], codes[-1]), "bw_min": min(bws), "bw_max": max(bws), "s21_min": min(peaks),
            "s21_max": max(peaks)}


def x_of(values: dict, negres: dict, corner: str, temp: float, code: int) -> float:
    """|Gneg| of one generator at a code over the spiral's loss, at f0."""
    table = size.Table()
    process, res, cap, _ = network.CORNERS[corner]
    current = bias.bias(negres, table, process, res, temp, code).id_a
    gneg = Generator(negres, table).at(process, temp, current, cap)["gneg_s"]
    return -gneg / (study.gloss_ms(values, corner, temp) * 1e-3)


def errors(predicted: dict, found: dict[int, dict]) -> list[dict]:
    """The solver's figures at its tt 22 C trim code and at code 0 against the schematic's at those codes."""
    rows = []
    for name in ("tt22", "tt22_code0"):
        point = predicted[name]
        seen = found.get(point["code"])
        if seen is None:
            raise StudyError(f"the sweep holds no code {point['code']} (the solver's {name})")
        rows.append({"name": name, "code": point["code"],
                     "f_peak": (point["f_peak_hz"] / 1e9, seen["f_peak_ghz"]),
                     "bw": (point["bw_hz"] / 1e6, seen["bw_mhz"]),
                     "s21": (point["s21_peak_db"], seen["s21_peak_db"])})
    return rows


def block(values: dict, negres: dict, codes_folder: Path, points_folder: Path, op_folder: Path, bond_folder: Path,
          run_words: str) -> str:
    schematic = values["predicted"]["schematic"]
    target = schematic["trim_db"]
    base = negres["dac"]["base_ng"]
    sweeps = {corner: sweep(codes_folder, corner) for corner in CORNERS}
    trims = {corner: trim_code(found, target) for corner, found in sweeps.items()}
    lines = [f"Runs: {run_words}. The trim target is {target:g} dB; each corner's trim code is the lowest whose "
             "peak S21 reaches it at 22 C.", "",
             "| corner | trim code | bandwidth (MHz) | peak S21 (dB) | codes that meet bandwidth and insertion loss | "
             "solver's trim code |", "|---|---|---|---|---|---|"]
    for corner, found in sweeps.items():
        ok = meeting(found, (150.0, 300.0), -3.0)
        span = f"{ok[0]} to {ok[-1]} ({len(ok)} codes)" if ok else "none"
        code = trims[corner]
        if code is None:
            lines.append(f"| {corner} | none reaches {target:g} dB | | | {span} | {schematic['codes22'].get(corner, '-')} |")
            continue
        lines.append(f"| {corner} | {code} | {found[code]['bw_mhz']:.1f} | {found[code]['s21_peak_db']:.2f} | {span} | "
                     f"{schematic['codes22'].get(corner, '-')} |")
    if any(code is None for code in trims.values()):
        raise StudyError(f"no code reaches the trim target of {target:g} dB at "
                         f"{', '.join(c for c, code in trims.items() if code is None)}")

    tt = band(sweeps["tt"], trims["tt"], base)
    lines += ["", f"At tt the codes whose current lies within {window.TRACKING_BAND[0]:g} to "
              f"{window.TRACKING_BAND[1]:g} of the trimmed one, {tt['codes'][0]} to {tt['codes'][1]}, give "
              f"{tt['bw_min']:.1f} to {tt['bw_max']:.1f} MHz and peak S21 of {tt['s21_min']:.2f} to {tt['s21_max']:.2f} dB.",
              "", "Each corner at its own 22 C trim code over temperature:", "",
              "| corner | code | T (C) | f_peak (GHz) | bandwidth (MHz) | peak S21 (dB) | rejection 1.5 / 2.5 GHz (dB) | "
              "return loss f0 (dB) | Idd (mA) | x |", "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, code in trims.items():
        for temp in TEMPS:
            seen = read_run(points_folder / point_name(corner, code, temp), SP, SP_LOGS)
            supply = read_run(op_folder / point_name(corner, code, temp), OP)["idd_ma"]
            lines.append(f"| {corner} | {code} | {temp:g} | {seen['f_peak_ghz']:.4f} | {seen['bw_mhz']:.1f} | "
                         f"{seen['s21_peak_db']:.2f} | {seen['rej_1g5_db']:.1f} / {seen['rej_2g5_db']:.1f} | "
                         f"{seen['rl_f0_db']:.1f} | {supply:.2f} | {x_of(values, negres, corner, temp, code):.3f} |")
    lines += ["", "x is |Gneg| at 1.9 GHz of one generator at that code over the spiral's Gloss, both from the solver's "
              "models (the generator on the schematic's network, within about 1 % of ngspice's at tt 22 C)."]

    short = read_run(bond_folder / point_name("tt", trims["tt"], 22.0, BOND_SHORT_H), SP, SP_LOGS)
    long = sweeps["tt"][trims["tt"]]
    lines += ["", f"The bond wire at 1 pH in place of 1 nH, tt 22 C at code {trims['tt']}: {short['bw_mhz']:.1f} MHz "
              f"at {short['s21_peak_db']:.2f} dB against {long['bw_mhz']:.1f} MHz at {long['s21_peak_db']:.2f} dB "
              f"({(long['bw_mhz'] / short['bw_mhz'] - 1) * 100:+.1f} % and {long['s21_peak_db'] - short['s21_peak_db']:+.2f} dB).",
              "", "The solver's schematic network against these runs at tt 22 C (tests/test_solver.py holds the same "
              "points within 1 %, 5 % and 0.5 dB):", "",
              "| point | code | f_peak solver / schematic (GHz) | bandwidth solver / schematic (MHz) | "
              "peak S21 solver / schematic (dB) |", "|---|---|---|---|---|"]
    for row in errors(schematic, sweeps["tt"]):
        label = "trim code" if row["name"] == "tt22" else "code 0"
        lines.append(f"| {label} | {row['code']} | {row['f_peak'][0]:.4f} / {row['f_peak'][1]:.4f} "
                     f"({(row['f_peak'][0] / row['f_peak'][1] - 1) * 100:+.2f} %) | {row['bw'][0]:.1f} / {row['bw'][1]:.1f} "
                     f"({(row['bw'][0] / row['bw'][1] - 1) * 100:+.2f} %) | {row['s21'][0]:.2f} / {row['s21'][1]:.2f} "
                     f"({row['s21'][0] - row['s21'][1]:+.2f} dB) |")
    return "\n".join(lines) + "\n"


def simulate(bench: str, corner: str, at: list[str], out: Path, jobs: int) -> None:
    """One signoff sim; rows that miss at some codes leave a non-zero status, which the reading judges."""
    command = ["signoff", "sim", "signoff/bpf.toml", bench, "--schematic", "--corner", corner, "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    for item in at:
        command += ["--at", item]
    subprocess.run(command, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tatra.synth.trim_study")
    parser.add_argument("design", help="the sized filter (designs/bpf.yaml)")
    parser.add_argument("--out", required=True, help="folder for the runs")
    parser.add_argument("--doc", required=True, help="the sizing report whose marked block is rewritten")
    parser.add_argument("--runs", required=True, help="words naming the runs, written above the block")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--no-run", action="store_true", help="read runs already in --out")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        values = design.load_bpf(args.design)
        negres = design.load_negres(values["generator"]["design"])
        if "predicted" not in values or "schematic" not in values["predicted"]:
            raise StudyError(f"{args.design}: no predicted.schematic; re-size with tatra size")
        target = values["predicted"]["schematic"]["trim_db"]
        if not args.no_run:
            simulate("sp", ",".join(CORNERS), ["temp=22", "qt_code=" + ",".join(map(str, CODES))], out / "codes", args.jobs)
        trims = {corner: trim_code(sweep(out / "codes" / "spec" / "sp", corner), target) for corner in CORNERS}
        if not args.no_run:
            for corner, code in trims.items():
                if code is None:
                    continue
                for bench in ("sp", "op"):
                    simulate(bench, corner, ["temp=-30,22,100", f"qt_code={code}"], out / f"{bench}_{corner}", args.jobs)
            simulate("sp", "tt", ["temp=22", f"qt_code={trims['tt']}", f"lbond={BOND_SHORT_H:g}"], out / "bond", args.jobs)
        text = block(values, negres, out / "codes" / "spec" / "sp",
                     CornerRuns(out, "sp"), CornerRuns(out, "op"), out / "bond" / "spec" / "sp", args.runs)
        replace_block(Path(args.doc), BEGIN, END, text)
    except (StudyError, design.DesignError) as error:
        print(f"trim study: {error}", file=sys.stderr)
        return 2
    return 0


class CornerRuns:
    """One bench's runs, a signoff folder per corner (each at its own code), read as one folder of points."""

    def __init__(self, out: Path, bench: str):
        self.out, self.bench = out, bench

    def __truediv__(self, name: str) -> Path:
        corner = name.split("_", 1)[0]
        return self.out / f"{self.bench}_{corner}" / "spec" / self.bench / name


if __name__ == "__main__":
    sys.exit(main())
