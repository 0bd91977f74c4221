"""Candidate bias references for negres, built from sg13_lv_nmos and rppd only, against what the filter needs.

Each candidate is a small DC deck: the branch current into the mirror diode (two DAC units, 1 um long) at
tt, ss and ff, -30, 22 and 100 C, and at 0.9 and 1.1 times the supply. The ratios I(T)/I(22 C) are set
against the range the filter's x windows allow at each corner (hand model, spiral model of designs/bpf.yaml,
the generator's table model at each corner's 22 C need). Results go to studies/tracking/results.md.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tatra import need
from tatra.negres import dac
from tatra.synth import hand
from tatra.synth.generator import Generator

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RUNS = ROOT / "build" / "study" / "tracking"
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORNERS = {"tt": ("tt", "typ"), "ss": ("ss", "wcs"), "ff": ("ff", "bcs")}
TEMPS = (-30, 22, 100)
MIRROR = "XNB nb nb 0 0 sg13_lv_nmos w=4.55u l=1u ng=2\n"


def stack(count: int, width_um: float, fingers: int, length_um: float, rppd_um: float) -> str:
    """rppd from VDD into count diodes stacked on the mirror diode."""
    lines = [f"XR vdd top 0 rppd w=1u l={rppd_um}u m=1 b=0", "VM top s0 0"]
    for i in range(count):
        below = "nb" if i == count - 1 else f"s{i + 1}"
        lines.append(f"XS{i} s{i} s{i} {below} 0 sg13_lv_nmos w={width_um}u l={length_um}u ng={fingers}")
    if count == 0:
        lines[-1] = "VM top nb 0"
    return "\n".join(lines) + "\n" + MIRROR


# Each candidate: a label, its netlist and the current measured (a 0 V source's name).
CANDIDATES = [
    ("plain rppd mirror (the first cell)", stack(0, 1, 1, 1, 30), "vm"),
    ("peaking source, dVgs / R (a PTAT sink: its current leaves through the drain)",
     "XR1 vdd g 0 rppd w=1u l=215u m=1 b=0\nXMA g g 0 0 sg13_lv_nmos w=1u l=1u ng=1\nVM vdd d 0\n"
     "XMB d g pb 0 sg13_lv_nmos w=400u l=1u ng=40\nXRP pb 0 0 rppd w=1u l=18u m=1 b=0\n" + MIRROR.replace("nb nb", "nbx nbx"),
     "vm"),
    ("peaking follower on the mirror diode (dVgs / R sourced into NB)",
     "XR1 vdd g 0 rppd w=1u l=215u m=1 b=0\nXMA g g nb 0 sg13_lv_nmos w=1u l=1u ng=1\n"
     "XMB vdd g pb 0 sg13_lv_nmos w=400u l=1u ng=40\nXRP pb vm 0 rppd w=1u l=18u m=1 b=0\nVM vm nb 0\n" + MIRROR,
     "vm"),
    ("balanced shunt: two diodes at the mirror's density against the mirror and a weak-inversion diode",
     "XRREF vdd t 0 rppd w=1u l=20u m=1 b=0\nXZ1 t t m 0 sg13_lv_nmos w=4u l=1u ng=2\nXZ2 m m 0 0 sg13_lv_nmos w=4u l=1u ng=2\n"
     "XR2 t u 0 rppd w=1u l=10u m=1 b=0\nXW u u w 0 sg13_lv_nmos w=140u l=0.3u ng=14\nVM w nb 0\n" + MIRROR, "vm"),
    ("stack of one weak-inversion diode, L 130 nm", stack(1, 140, 14, 0.13, 40), "vm"),
    ("stack of two weak-inversion diodes, L 1 um", stack(2, 140, 14, 1.0, 22), "vm"),
    ("stack of two weak-inversion diodes, L 500 nm", stack(2, 140, 14, 0.5, 22), "vm"),
    ("stack of two weak-inversion diodes, L 300 nm (the design's length)", stack(2, 140, 14, 0.3, 22), "vm"),
    ("stack of two weak-inversion diodes, L 130 nm", stack(2, 140, 14, 0.13, 22), "vm"),
]


def deck(body: str, corner: str, temp: float, vdd: float, current: str) -> str:
    mos, res = CORNERS[corner]
    return (f"* tracking candidate at {corner}, {vdd} V, {temp} C\n"
            f".lib {MODELS}/models/cornerMOSlv.lib mos_{mos}\n.lib {MODELS}/models/cornerRES.lib res_{res}\n"
            f".temp {temp}\nVDD vdd 0 {vdd}\n{body}.control\nset num_threads=1\nop\n"
            f"let current = i({current})\necho \"current_a = $&current\"\n.endc\n.end\n")


def simulate(task) -> float:
    index, body, current, corner, temp, vdd = task
    folder = RUNS / f"c{index}_{corner}_{temp}_{vdd}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck(body, corner, temp, vdd, current))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    found = re.search(r"^current_a = (\S+)$", done.stdout, re.M)
    if not found:
        raise RuntimeError(f"{folder}: no current ({done.stderr[-300:]})")
    return abs(float(found[1]))


def windows() -> dict[str, dict]:
    """The current ratios I(T)/I(22 C) that keep x inside its window at each corner, the need's own ratio
    and the x window itself, for the design's generator at each corner's 22 C need."""
    filt = need.Filter(ROOT / "designs" / "bpf.yaml")
    generator = Generator.load(ROOT / "designs" / "negres.yaml")
    found = {}
    for label, process, _, cap, metal in dac.TRIM_POINTS:
        need22 = filt.need(metal, cap, 22.0)
        i22 = generator.current_for(need22["gneg_s"], process, 22.0, cap)["id_a"]
        row = {"x22": -need22["gneg_s"] / need22["gloss_s"]}
        for temp in (-30.0, 100.0):
            need = filt.need(metal, cap, temp)
            model = hand.synthesize(need["l_h"], need["qu"], "series", 1.0, filt.f0_hz)
            floor = hand.il_floor(model)
            ceiling = min(hand.ceiling(model, state) for state in hand.PORT_STATES)

            def ratio(x):
                return generator.current_for(-x * need["gloss_s"], process, temp, cap)["id_a"] / i22
            row[temp] = {"floor": floor, "ceiling": ceiling, "low": ratio(floor), "ideal": ratio(-need["gneg_s"] / need["gloss_s"]),
                         "high": ratio(ceiling)}
        found[label] = row
    return found


def main() -> int:
    if not os.environ.get("PDK_ROOT") or not MODELS.is_dir():
        print("tracking study: PDK_ROOT does not hold the ihp-sg13g2 kit", file=sys.stderr)
        return 2
    RUNS.mkdir(parents=True, exist_ok=True)
    tasks = [(i, body, current, corner, temp, vdd) for i, (_, body, current) in enumerate(CANDIDATES)
             for corner in CORNERS for temp in TEMPS for vdd in (1.2,) + ((1.08, 1.32) if temp == 22 else ())]
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "2"))) as pool:
        currents = dict(zip([t[:1] + t[3:] for t in tasks], pool.map(simulate, tasks)))
    need = windows()

    lines = ["# Tracking references from sg13_lv_nmos and rppd", "",
             "Written by `python3 studies/tracking/run_tracking.py` (runs in build/study/tracking); generated, do not edit.", "",
             "## What the filter needs", "",
             "The tail current at each corner's 22 C need, held by the code, must move with temperature so that x "
             "stays between the IL floor (peak S21 of -3 dB) and the decay ceiling (0.05 /ns with either port open "
             "or shorted) of the hand model at that corner's Qu. The ratios are I(T)/I(22 C) for the generator of "
             "designs/negres.yaml; 'ideal' keeps the compensated Q of the trim target.", "",
             "| point | x at 22 C | -30 C: x window | ratio low / ideal / high | 100 C: x window | ratio low / ideal / high |",
             "|---|---|---|---|---|---|"]
    for label, row in need.items():
        cold, hot = row[-30.0], row[100.0]
        lines.append(f"| {label} | {row['x22']:.3f} | {cold['floor']:.3f} to {cold['ceiling']:.3f} | "
                     f"{cold['low']:.3f} / {cold['ideal']:.3f} / {cold['high']:.3f} | {hot['floor']:.3f} to {hot['ceiling']:.3f} | "
                     f"{hot['low']:.3f} / {hot['ideal']:.3f} / {hot['high']:.3f} |")
    lines += ["", "## Candidates", "",
              "Each candidate's branch current at 22 C and 1.2 V, and its ratios to that current over temperature "
              "and supply. A ratio outside the filter's range at a corner (the table above, main corners) is "
              "marked with an asterisk.", "",
              "| candidate | corner | I at 22 C (uA) | -30 C | 100 C | 1.08 V | 1.32 V |", "|---|---|---|---|---|---|---|"]
    for i, (label, _, _) in enumerate(CANDIDATES):
        for corner in CORNERS:
            base = currents[(i, corner, 22, 1.2)]
            cells = []
            for temp, key in ((-30, -30.0), (100, 100.0)):
                ratio = currents[(i, corner, temp, 1.2)] / base
                window = need[corner][key]
                mark = "" if window["low"] <= ratio <= window["high"] else " *"
                cells.append(f"{ratio:.3f}{mark}")
            cells += [f"{currents[(i, corner, 22, v)] / base:.3f}" for v in (1.08, 1.32)]
            lines.append(f"| {label if corner == 'tt' else ''} | {corner} | {base * 1e6:.2f} | " + " | ".join(cells) + " |")
    (HERE / "results.md").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
