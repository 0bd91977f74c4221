"""Runs the decks of review 2 (ngspice -b, one at a time) and prints the figures of README.md.

Usage, from the repository root:  python3 studies/review2/run_review2.py [--no-run]
Output of each deck goes to build/review2/DECK.out; the tables go to build/review2/summary.md.
--no-run reads the .out files of an earlier run.  Standard library only.
"""
import math
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUT = HERE.parents[1] / "build" / "review2"
DECKS = ["case1_port_open.sp", "window_x.sp", "case4_beat.sp"]

F0 = 1.9e9
L_RES = 3e-9
QU_TT22 = 9.0
MU0 = 4e-7 * math.pi
T_TM2 = 3e-6                                  # TopMetal2 thickness (process spec 2.16)
RSH_TM2 = {"ff": 7.5e-3, "tt": 11e-3, "ss": 14.5e-3}   # ohm/sq, locked corners (architecture 3.4)
TC_TM2 = 3800e-6                              # 1/K


def run_decks():
    OUT.mkdir(parents=True, exist_ok=True)
    for deck in DECKS:
        with open(OUT / (deck + ".out"), "w") as log:
            status = subprocess.run(["ngspice", "-b", str(HERE / deck)], cwd=OUT,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
        if status != 0:
            sys.exit(f"{deck}: ngspice exit status {status}, see build/review2/{deck}.out")


def read_figures(deck):
    """name[k1,k2] = value lines of a deck's output, as {name: {(k1, k2): value}}."""
    figures = defaultdict(dict)
    for line in open(OUT / (deck + ".out")):
        match = re.match(r"^(\w+)(?:\[([^\]]*)\])? = (\S+)$", line.strip())
        if match:
            keys = tuple(match[2].split(",")) if match[2] else ()
            figures[match[1]][keys] = float(match[3])
    return figures


def spiral_qu(corner, temp_c, scaling):
    """Qu at f0 relative to 9 at tt 22 C, all of the spiral's loss taken as metal loss.
    dc: Rs proportional to rsh (1 + TC (T - 22)).  skin_rho / skin_t: Yue-Wong strip resistance
    rho / (delta (1 - exp(-t/delta))) at 1.9 GHz, the corner's rsh read as resistivity at 3 um
    (skin_rho) or as thickness at the typical resistivity (skin_t)."""
    temp_factor = 1 + TC_TM2 * (temp_c - 22)

    def r_strip(rho, thick):
        delta = math.sqrt(rho / (math.pi * F0 * MU0))
        return rho / (delta * (1 - math.exp(-thick / delta)))

    if scaling == "dc":
        return QU_TT22 / (RSH_TM2[corner] / RSH_TM2["tt"] * temp_factor)
    reference = r_strip(RSH_TM2["tt"] * T_TM2, T_TM2)
    if scaling == "skin_rho":
        r = r_strip(RSH_TM2[corner] * T_TM2 * temp_factor, T_TM2)
    else:
        r = r_strip(RSH_TM2["tt"] * T_TM2 * temp_factor, T_TM2 * RSH_TM2["tt"] / RSH_TM2[corner])
    return QU_TT22 * reference / r


def gloss_ms(qu):
    return 1e3 / (qu * 2 * math.pi * F0 * L_RES)


def crossing(points, level, log=False):
    """x where the sorted (x, y) points first cross level upward, linear (or log-linear) in y."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if y1 < level <= y2:
            if log:
                y1, y2, level = math.log(y1), math.log(y2), math.log(level)
            return x1 + (x2 - x1) * (level - y1) / (y2 - y1)
    return None


def case1(lines):
    fig = read_figures("case1_port_open.sp")
    lines += ["## Case 1: port open or shorted (case1_port_open.sp)", "",
              f"Ct = {fig['ct_pf'][()]:.4f} pF, C12 = {fig['c12_pf'][()]:.4f} pF, "
              f"Ce = {fig['ce_pf'][()]:.4f} pF, Gloss = {fig['gloss_ms'][()]:.3f} mS", "",
              "| loss | port | env_ratio_20_5 at x = 0.8 / 0.9 / 1.0 / 1.1 / 1.2 | f_ring_ghz at x = 1.1 "
              "| x_max_stable |", "|---|---|---|---|---|"]
    for loss in ("g", "rs"):
        for port in ("terminated", "rf_in_open", "rf_in_short", "rf_out_open"):
            ratios = " / ".join(f"{fig['env_ratio_20_5'][(loss, port, x)]:.3g}"
                                for x in ("0.8", "0.9", "1.0", "1.1", "1.2"))
            lines.append(f"| {loss} | {port} | {ratios} | {fig['f_ring_ghz'][(loss, port, '1.1')]:.3f} "
                         f"| {fig['x_max_stable'][(loss, port)]:.3f} |")
    lines.append("")


def window_edges(fig, qu_key):
    xs = sorted({float(k[1]) for k in fig["s21_peak_db"] if k[0] == qu_key})
    key = {x: (qu_key, f"{x:g}") for x in xs}
    s21 = [(x, fig["s21_peak_db"][key[x]]) for x in xs]
    residual = [(x, fig["residual_pct"][key[x]]) for x in xs]
    return crossing(s21, -3.0), crossing(residual, 1.0, log=True), key


def case2_case3(lines):
    fig = read_figures("window_x.sp")
    lines += ["## Cases 2 and 3: x window (window_x.sp)", "",
              "Hand calculation of Qu at 1.9 GHz (Qu = 9 at tt 22 C, all loss in the metal):", "",
              "| corner | T (C) | Qu dc | Qu skin_rho | Qu skin_t |", "|---|---|---|---|---|"]
    for corner in ("ss", "tt", "ff"):
        for temp_c in (-30, 22, 100):
            lines.append(f"| {corner} | {temp_c} | " + " | ".join(
                f"{spiral_qu(corner, temp_c, s):.2f}" for s in ("dc", "skin_rho", "skin_t")) + " |")
    lines += ["", "| Qu | Gloss (mS) | x floor (IL 3 dB) | x ceiling (kick 1 %) | Gneg window (mS) |",
              "|---|---|---|---|---|"]
    edges = {}
    for qu_key in sorted({k[0] for k in fig["s21_peak_db"]}, key=float):
        floor, ceiling, key = window_edges(fig, qu_key)
        g = gloss_ms(float(qu_key))
        edges[qu_key] = (floor * g, ceiling * g)
        lines.append(f"| {qu_key} | {g:.3f} | {floor:.3f} | {ceiling:.3f} | "
                     f"{floor * g:.2f} to {ceiling * g:.2f} |")
    lines += ["", "One fixed Gneg at 100 C, ss against ff:", "",
              "| scaling | Qu ss | Qu ff | ss floor (mS) | ff ceiling (mS) | common Gneg (mS) |",
              "|---|---|---|---|---|---|"]
    for name, ss, ff in (("dc", "5.27", "10.18"), ("skin_rho", "6.02", "9.83"),
                         ("skin_t", "6.38", "8.74"), ("case", "5.70", "9.20")):
        common = edges[ff][1] - edges[ss][0]
        verdict = f"{edges[ss][0]:.2f} to {edges[ff][1]:.2f}" if common > 0 else f"none (gap {-common:.2f})"
        lines.append(f"| {name} | {ss} | {ff} | {edges[ss][0]:.2f} | {edges[ff][1]:.2f} | {verdict} |")
    lines += ["", "Qu = 9 (hand-model figures of architecture 3.2 and case 3):", "", "| x | s21_peak_db | bw_mhz | f_peak_ghz | residual_pct |",
              "|---|---|---|---|---|"]
    for x in ("0.74", "0.75", "0.77", "1", "1.2", "1.26", "1.3", "1.35"):
        k = ("9.00", x)
        lines.append(f"| {x} | {fig['s21_peak_db'][k]:.2f} | {fig['bw_mhz'][k]:.0f} | "
                     f"{fig['f_peak_ghz'][k]:.3f} | {fig['residual_pct'][k]:.3g} |")
    lines.append("")


def envelope_nulls(dat):
    """Half-cycle peaks of v(RF_OUT); nulls are local minima of that envelope (over +-3 half-cycles)."""
    t, v = [], []
    for row in open(dat):
        cols = row.split()
        t.append(float(cols[0]))
        v.append(float(cols[1]))
    peaks, top, t_top = [], 0.0, 0.0
    for i in range(1, len(v)):
        if (v[i - 1] < 0) != (v[i] < 0):
            peaks.append((t_top, top))
            top = 0.0
        if abs(v[i]) > top:
            top, t_top = abs(v[i]), t[i]
    first = max(p for tp, p in peaks if 0.5e-9 <= tp <= 5e-9)
    env = [(tp * 1e9, 100 * p / first) for tp, p in peaks if tp > 0.5e-9]
    nulls = []
    for i in range(3, len(env) - 3):
        around = [e for _, e in env[i - 3:i + 4]]
        if env[i][1] == min(around):
            before = max(e for _, e in env[max(0, i - 12):i])
            after = max(e for _, e in env[i + 1:i + 13])
            nulls.append((env[i][0], env[i][1], before, after))
    return env, nulls


def case4(lines):
    fig = read_figures("case4_beat.sp")
    lines += ["## Case 4: beat nulls (case4_beat.sp)", "",
              f"Ct = {fig['ct_pf'][()]:.4f} pF, C12 = {fig['c12_pf'][()]:.4f} pF, Ce = {fig['ce_pf'][()]:.4f} pF", ""]
    for loss in ("g", "rs"):
        design = fig["x_design"][(loss,)]
        xs = sorted(float(k[1]) for k in fig["residual_pct"] if k[0] == loss)
        shown = [x for x in xs if abs(x - design) < 0.015 or abs(x * 20 - round(x * 20)) < 1e-6]
        lines += [f"Loss model {loss}, x_design = {design:g} (largest x with residual_pct <= 1 %):", "",
                  "| x | s21_peak_db | f_peak_ghz | bw_mhz | residual_pct (19.5..20.5 ns) "
                  "| late_max_pct (19.5..30 ns) | at (ns) |", "|---|---|---|---|---|---|---|"]
        for x in shown:
            k = (loss, f"{x:g}")
            lines.append(f"| {x:g} | {fig['s21_peak_db'][k]:.2f} | {fig['f_peak_ghz'][k]:.3f} | "
                         f"{fig['bw_mhz'][k]:.0f} | {fig['residual_pct'][k]:.3f} | "
                         f"{fig['late_max_pct'][k]:.3f} | {fig['t_late_max_ns'][k]:.2f} |")
        keys = [k for k in fig["residual_pct"] if k[0] == loss]
        later = [k for k in keys if fig["late_max_pct"][k] > 1.001 * fig["residual_pct"][k]]
        se, so = fig["sigma_per_ns"][(loss, "even")], fig["sigma_per_ns"][(loss, "odd")]
        fe, fo = fig["f_mode_ghz"][(loss, "even")], fig["f_mode_ghz"][(loss, "odd")]
        lines += ["", f"x values (1.00 to 1.60) where the ring after 20.5 ns exceeds the 19.5..20.5 ns figure: "
                  f"{len(later)} of {len(keys)}", "",
                  f"Modes at x_design: even {fe:.3f} GHz, decay {se:.3f}/ns; odd {fo:.3f} GHz, decay {so:.3f}/ns; "
                  f"beat {1e3 * (fe - fo):.0f} MHz (first nulls near n/beat = "
                  + ", ".join(f"{n / (fe - fo):.1f}" for n in (1, 2, 3)) + " ns); "
                  f"amplitude ratio of the faster to the slower mode falls as exp(-{abs(se - so):.3f} t/ns): "
                  f"{math.exp(-abs(se - so) * 20):.2f} at 20 ns", "",
                  "Envelope nulls of the port kick at x_design (half-cycle peaks, % of the first maximum):", "",
                  "| null at (ns) | envelope (%) | peak before (%) | peak after (%) |", "|---|---|---|---|"]
        env, nulls = envelope_nulls(OUT / f"case4_kick_{loss}.dat")
        for t_null, e, before, after in nulls:
            lines.append(f"| {t_null:.2f} | {e:.3f} | {before:.3f} | {after:.3f} |")
        lines += ["", "Envelope at 1 ns steps (largest half-cycle peak in each ns, %):", "",
                  " ".join(f"{n}:{max(e for t_p, e in env if n - 0.5 <= t_p < n + 0.5):.3g}"
                           for n in range(1, 30)), ""]


def main():
    if "--no-run" not in sys.argv:
        run_decks()
    lines = ["# review2 figures (written by studies/review2/run_review2.py)", ""]
    case1(lines)
    case2_case3(lines)
    case4(lines)
    text = "\n".join(lines)
    (OUT / "summary.md").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
