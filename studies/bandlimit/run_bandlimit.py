"""The generator's band limit on bpf's schematic at tt 22 C: how the gate rppd holds the ring after a kick.

For each gate variant (no rppd, the design's, one wider and one narrower) the driver netlists negres, finds
the trimmed code by a bisection on peak S21 between 50 ohm ports, then kicks N1 with RF_IN on a lossless
termination at eight phases of Gamma at f0 (and on 50 ohm) and fits the ring's decay at N1 and N2. The cell
alone gives the cost of each variant at f0, and an S-parameter sweep of the design's variant gives Rollett's
mu. Every input is read from designs/ at each run; the tables go to studies/bandlimit/results.md.
"""
from __future__ import annotations

import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from tatra import design, netlist
from tatra.measure import kick, sparams
from tatra.synth import hand

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
OUT = ROOT / "build" / "bandlimit"
RESULTS = HERE / "results.md"
COMMAND = "PYTHONPATH=src .venv/bin/python studies/bandlimit/run_bandlimit.py"
NEGRES_DESIGN = "designs/negres.yaml"
BPF_DESIGN = "designs/bpf.yaml"

# tt 22 C
TEMP_C = 22
VDD = 1.2
METAL = {"rsh_tm2": 0.011, "rsh_tm1": 0.018}

# ngspice runs at once, one thread each
PARALLEL = 2

F0 = 1.9e9
Z0 = 50.0
# the design's own trim target
TRIM_DB = design.load_bpf(ROOT / BPF_DESIGN)["synthesis"]["s_trim_db"]
TRIM_SWEEP = (1.5e9, 2.3e9, 801)
MU_SWEEP = (0.1e9, 20e9, 1991)
COST_FREQUENCIES = (("1g9", 1.9e9), ("3g5", 3.5e9), ("5g", 5e9))
LIMIT = hand.DECAY_LIMIT_PER_NS
# With two modes beating, the fit read up to 5 % off the hand model's least damping (tests/test_measure_kick.py).
CLOSE = 0.06

# gate variants: None drops the gate rppd, a number scales the design's rppd width
VARIANTS = (("none", "no gate rppd", None), ("design", "design's gate rppd", 1.0),
            ("low", "wider gate rppd (1.6 w)", 1.6), ("high", "narrower gate rppd (w / 1.5)", 1 / 1.5))


class StudyError(RuntimeError):
    pass


@dataclass
class Termination:
    name: str
    label: str
    element: str
    lines: str


def terminations() -> list[Termination]:
    """RF_IN's lumped loads: |Gamma| = 1 at f0 at eight phases, then 50 ohm as the reference."""
    omega = 2 * math.pi * F0
    loads = [Termination("open", "open, 0 deg", "1 Gohm", "RTERM rf_in 0 1e9")]
    for phase in (45, 90, 135, 180, 225, 270, 315):
        if phase == 180:
            loads.append(Termination("short", "short, 180 deg", "1 mohm", "RTERM rf_in 0 1e-3"))
            continue
        reactance = Z0 / math.tan(math.radians(phase / 2))
        if reactance > 0:
            henry = reactance / omega
            loads.append(Termination(f"l{phase}", f"{phase} deg", f"{henry * 1e9:.3f} nH",
                                     f"LTERM rf_in 0 {henry:.6g}"))
        else:
            farad = -1 / (omega * reactance)
            # The capacitor alone would leave RF_IN without a DC path, so 1 Gohm sits across it.
            loads.append(Termination(f"c{phase}", f"{phase} deg", f"{farad * 1e12:.3f} pF",
                                     f"CTERM rf_in 0 {farad:.6g}\nRTERM rf_in 0 1e9"))
    loads.append(Termination("z0", "50 ohm (both ports)", "50 ohm", "RTERM rf_in 0 50"))
    return loads


@dataclass
class Variant:
    name: str
    label: str
    scale: float | None
    folder: Path = None
    gate: dict | None = None
    bits: int = 0
    peaks: dict = field(default_factory=dict)
    code: int | None = None


# Runs

def kit() -> Path:
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set: the study can't find the ihp-sg13g2 kit")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def header(variant: Variant) -> str:
    models = kit() / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".option seed=1",
        f".temp {TEMP_C}",
        f".param vdd={VDD}",
        f".include {ROOT / 'models' / 'inductor.spice'}",
        ".param " + " ".join(f"{name}={value}" for name, value in METAL.items()),
        f".include {variant.folder / 'negres.spice'}",
        f".include {OUT / 'bpf_nodes.spice'}",
    ])


def spiceinit() -> str:
    osdi = sorted((kit() / "osdi").glob("*.osdi"))
    if shutil.which("ngspice") is None or not osdi:
        raise StudyError("ngspice or the ihp-sg13g2 kit's OSDI models are missing: the study can't run")
    return "set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in osdi)


TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True)


def simulate(folder: Path, template: str, **values) -> dict[str, float]:
    """Renders a deck into folder, runs ngspice there and returns its 'name = number' lines."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(TEMPLATES.get_template(template).render(**values))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"\s*error", line, re.I)]
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    if done.returncode or errors or not found:
        reason = errors[0] if errors else f"exit status {done.returncode}, {len(found)} figures"
        raise StudyError(f"ngspice failed in {folder.relative_to(ROOT)}: {reason}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise StudyError(f"{folder.relative_to(ROOT)}: {', '.join(bad)} not finite")
    return found


def pins(variant: Variant, code: int) -> list[tuple[int, str]]:
    return [(bit, "{vdd}" if code >> bit & 1 else "0") for bit in range(variant.bits)]


def read_table(path: Path, columns: int) -> np.ndarray:
    if not path.is_file():
        raise StudyError(f"{path.relative_to(ROOT)}: missing")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise StudyError(f"{path.relative_to(ROOT)}: unreadable ({error})") from None
    if table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise StudyError(f"{path.relative_to(ROOT)}: not {columns} finite columns")
    return table


def s_parameters(variant: Variant, code: int, sweep, folder: Path) -> tuple[np.ndarray, np.ndarray]:
    start, stop, points = sweep
    seen = simulate(folder, "sp.sp.j2", header=header(variant), pins=pins(variant, code), code=code,
                    start=f"{start:g}", stop=f"{stop:g}", points=points)
    if seen.get("points") != points:
        raise StudyError(f"{folder.relative_to(ROOT)}: {seen.get('points')} points, not {points}")
    table = read_table(folder / "sp.data", 9)
    s = table[:, 1::2] + 1j * table[:, 2::2]
    return table[:, 0], s


# Netlists

def netlists(variants: list[Variant]) -> dict:
    """Netlists every cell from copies of the design files; returns the copies' hashes and the design's gate."""
    OUT.mkdir(parents=True, exist_ok=True)
    # The sizer rewrites designs/ at any time, so one copy of each file serves the whole run.
    hashes = {}
    for source in (BPF_DESIGN, NEGRES_DESIGN):
        copy = OUT / Path(source).name
        shutil.copyfile(ROOT / source, copy)
        hashes[source] = hashlib.sha256(copy.read_bytes()).hexdigest()[:12]
    if netlist.main(["bpf", str(OUT / "bpf.yaml"), "-o", str(OUT / "bpf.spice"), "--force"]):
        raise StudyError(f"tatra netlist bpf {BPF_DESIGN} failed")
    text = (OUT / "bpf.spice").read_text()
    # ngspice reaches no element's node inside a subcircuit, so the copy brings N1 and N2 out as ports.
    heads = re.findall(r"^\.subckt bpf .*$", text, re.M | re.I)
    inner = re.findall(r"^X\S+ N1 N2 ", text, re.M)
    if len(heads) != 1 or not inner or re.search(r"\bN[12]\b", heads[0]):
        raise StudyError(f"{OUT.relative_to(ROOT)}/bpf.spice: no single .subckt bpf line without N1 N2, "
                         "or no generator on N1 N2")
    (OUT / "bpf_nodes.spice").write_text(text.replace(heads[0], heads[0] + " N1 N2"))

    values = design.load_negres(OUT / "negres.yaml")
    if design.load_bpf(OUT / "bpf.yaml")["generator"]["design"] != NEGRES_DESIGN:
        raise StudyError(f"{BPF_DESIGN}: its generator is not {NEGRES_DESIGN}")
    if not values.get("gate"):
        raise StudyError(f"{NEGRES_DESIGN}: no gate entry, so no design's rppd to study")
    for variant in variants:
        variant.folder = OUT / variant.name
        copy = {key: value for key, value in values.items() if key != "gate"}
        if variant.scale is not None:
            gate = dict(values["gate"])
            gate["rppd_w_m"] = round(gate["rppd_w_m"] * variant.scale / 5e-9) * 5e-9
            copy = {**copy, "gate": gate}
            variant.gate = {"w": netlist.um(gate["rppd_w_m"]), "l": netlist.um(gate["rppd_l_m"]),
                            "b": gate["rppd_b"]}
        variant.bits = copy["dac"]["bits"]
        source = variant.folder / "negres.yaml"
        design.save(source, copy, f"{NEGRES_DESIGN} with the {variant.label}, written by {COMMAND}", force=True)
        if netlist.main(["negres", str(source), "-o", str(variant.folder / "negres.spice"), "--force"]):
            raise StudyError(f"tatra netlist negres {source} failed")
    return {"hashes": hashes, "gate": values["gate"]}


# Trimmed code

def peak_db(variant: Variant, code: int) -> float:
    if code not in variant.peaks:
        freq, s = s_parameters(variant, code, TRIM_SWEEP, variant.folder / "trim" / f"code{code:02d}")
        try:
            variant.peaks[code] = (sparams.s21_peak_db(freq, s[:, 1]), sparams.f_peak_ghz(freq, s[:, 1]))
        except sparams.MeasureError as error:
            raise StudyError(f"{variant.name}, code {code}: {error}") from None
    return variant.peaks[code][0]


def trim(variant: Variant) -> None:
    """The lowest code whose peak S21 reaches TRIM_DB, by bisection: Gneg rises with the code."""
    top = 2 ** variant.bits - 1
    if peak_db(variant, top) < TRIM_DB:
        raise StudyError(f"{variant.name}: even code {top} peaks at {peak_db(variant, top):.2f} dB, "
                         f"below {TRIM_DB} dB")
    low, high = -1, top
    while high - low > 1:
        middle = (low + high) // 2
        if peak_db(variant, middle) >= TRIM_DB:
            high = middle
        else:
            low = middle
    variant.code = high


# Kicks, cost and mu

def kicked(variant: Variant, termination: Termination) -> dict:
    folder = variant.folder / "kick" / termination.name
    seen = simulate(folder, "kick.sp.j2", header=header(variant), pins=pins(variant, variant.code),
                    code=variant.code, termination=termination)
    table = read_table(folder / "kick.data", 3)
    if len(table) != seen.get("points"):
        raise StudyError(f"{folder.relative_to(ROOT)}: {len(table)} rows, not the {seen.get('points')} points run")
    rings = {}
    for node, column in (("n1", 1), ("n2", 2)):
        try:
            rings[node] = kick.ring(table[:, 0], table[:, column])
        except kick.KickError as error:
            rings[node] = str(error)
    return rings


def cost(variant: Variant) -> dict[str, float]:
    seen = simulate(variant.folder / "cost", "cost.sp.j2", header=header(variant), pins=pins(variant, variant.code),
                    code=variant.code, gate=variant.gate, frequencies=COST_FREQUENCIES)
    names = ["idd_ma"] + [f"{kind}_{name}_{unit}" for name, _ in COST_FREQUENCIES
                          for kind, unit in (("gneg", "ms"), ("cadd", "ff"))]
    if variant.gate:
        names.append("rg_ohm")
    missing = [name for name in names if name not in seen]
    if missing:
        raise StudyError(f"{variant.name} cost: {', '.join(missing)} not printed")
    return seen


def rollett(variant: Variant) -> dict[str, tuple[float, float, list]]:
    freq, s = s_parameters(variant, variant.code, MU_SWEEP, variant.folder / "mu")
    s11, s21, s12, s22 = s.T
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    mu_prime = (1 - abs(s22) ** 2) / (abs(s11 - delta * np.conj(s22)) + abs(s12 * s21))
    figures = {}
    for name, values in (("mu", mu), ("mu'", mu_prime)):
        # runs of points below 1, as (first, last) frequency
        below = np.concatenate([[False], values < 1, [False]]).astype(int)
        edges = np.nonzero(np.diff(below))[0]
        bands = [(float(freq[first]), float(freq[end - 1])) for first, end in zip(edges[::2], edges[1::2])]
        figures[name] = (float(values.min()), float(freq[np.argmin(values)]), bands)
    return figures


# Report

def by_name(variants: list[Variant], name: str) -> Variant:
    return next(variant for variant in variants if variant.name == name)


def rate_text(ring) -> str:
    return f"{ring.decay_per_ns:.4f}" if isinstance(ring, kick.Ring) else "failed"


def verdict(rate: float) -> str:
    result = "pass" if rate >= LIMIT else "fail"
    return f"{result} (close)" if abs(rate - LIMIT) < CLOSE * LIMIT else result


def least(rings: dict):
    """The slower of the two nodes' rings, or None when a node's measure failed."""
    if not all(isinstance(ring, kick.Ring) for ring in rings.values()):
        return None
    return min(rings.values(), key=lambda ring: ring.decay_per_ns)


def report(variants, loads, kicks, costs, mu, seconds, failures, inputs) -> str:
    gate = inputs["gate"]
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = next((word for word in version.split() if word.startswith("ngspice-")), "ngspice")
    lines = [
        "# bpf: the generator's band limit at tt 22 C",
        "",
        f"Generated by `{COMMAND}` from {BPF_DESIGN} (sha256 {inputs['hashes'][BPF_DESIGN]}) and "
        f"{NEGRES_DESIGN} (sha256 {inputs['hashes'][NEGRES_DESIGN]}, gate rppd w = {netlist.um(gate['rppd_w_m'])} um, "
        f"l = {netlist.um(gate['rppd_l_m'])} um); do not edit. "
        f"The whole study took {seconds:.0f} s with {version}, at most {PARALLEL} runs at once.",
        "",
        "bpf's schematic runs at tt 22 C (rsh_tm2 = 0.011, rsh_tm1 = 0.018 ohm/sq), VDD through 1 nH. Each gate "
        "variant gets its own trimmed code: the lowest whose peak S21 between 50 ohm ports reaches "
        f"{TRIM_DB:.2f} dB over 1.5 to 2.3 GHz (1 MHz steps), found by bisection over the codes. At that code "
        "a 10 ps, 1 mA pulse kicks N1 with RF_OUT in 50 ohm and RF_IN on a lossless load that gives "
        "|Gamma| = 1 at 1.9 GHz at the phase shown (Z = j 50 cot(phase/2)), or on 50 ohm. The transient runs "
        "to 30 ns in steps of at most 5 ps. tatra.measure.kick fits ln of the ring's peaks from 5 to 30 ns "
        "after taking off a moving average over one period; the decay rate is the slower of N1 and N2, "
        f"and it passes at {LIMIT} /ns or more. With two modes beating, the fit read up to 5 % off the least "
        f"damped mode on the hand model, so a rate within {CLOSE * 100:.0f} % of the limit is marked close.",
        "",
        "## Trimmed codes",
        "",
        "| variant | gate rppd | code | peak S21 (dB) | at (GHz) | code below | its peak S21 (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for variant in variants:
        rppd = f"{variant.gate['w']} x {variant.gate['l']} um" if variant.gate else "none"
        if variant.code is None:
            lines.append(f"| {variant.label} | {rppd} | none | | | | |")
            continue
        peak, at = variant.peaks[variant.code]
        below = (f"{variant.code - 1} | {variant.peaks[variant.code - 1][0]:.2f}" if variant.code > 0
                 else "none | ")
        lines.append(f"| {variant.label} | {rppd} | {variant.code} | {peak:.2f} | {at:.3f} | {below} |")

    lines += ["", "## Decay rate after a kick at N1", "",
              f"The slower of N1 and N2, in 1/ns; **bold** is below {LIMIT} /ns (fails).", "",
              "| RF_IN | element | " + " | ".join(variant.label for variant in variants) + " |",
              "|---|---|" + "---|" * len(variants)]
    for load in loads:
        cells = []
        for variant in variants:
            rings = kicks.get((variant.name, load.name))
            slowest = least(rings) if rings else None
            if slowest is None:
                cells.append("failed")
            else:
                rate = slowest.decay_per_ns
                text = f"**{rate:.4f}**" if rate < LIMIT else f"{rate:.4f}"
                cells.append(text + (" (close)" if abs(rate - LIMIT) < CLOSE * LIMIT else ""))
        lines.append(f"| {load.label} | {load.element} | " + " | ".join(cells) + " |")

    lines += ["", "| variant | code | terminations failing | least rate (1/ns) | at RF_IN | ring (GHz) |",
              "|---|---|---|---|---|---|"]
    for variant in variants:
        measured = [(load, least(kicks[(variant.name, load.name)])) for load in loads
                    if kicks.get((variant.name, load.name))]
        measured = [(load, ring) for load, ring in measured if ring is not None]
        if len(measured) < len(loads):
            lines.append(f"| {variant.label} | {variant.code} | {len(loads) - len(measured)} not measured | | | |")
            continue
        failing = sum(ring.decay_per_ns < LIMIT for _, ring in measured)
        load, ring = min(measured, key=lambda pair: pair[1].decay_per_ns)
        lines.append(f"| {variant.label} | {variant.code} | {failing} of {len(loads)} | {ring.decay_per_ns:.4f} | "
                     f"{load.label} | {ring.frequency_hz / 1e9:.3f} |")

    lines += ["", "Each node's rate, the ring's frequency at the slower node and the peaks fitted there:", "",
              "| variant | code | RF_IN | N1 (1/ns) | N2 (1/ns) | ring (GHz) | peaks | result |",
              "|---|---|---|---|---|---|---|---|"]
    for variant in variants:
        for load in loads:
            rings = kicks.get((variant.name, load.name))
            if not rings:
                lines.append(f"| {variant.label} | {variant.code} | {load.label} | | | | | not run |")
                continue
            slowest = least(rings)
            if slowest is None:
                row = "| | | failed |"
            else:
                row = f"| {slowest.frequency_hz / 1e9:.3f} | {slowest.peaks} | {verdict(slowest.decay_per_ns)} |"
            lines.append(f"| {variant.label} | {variant.code} | {load.label} | {rate_text(rings['n1'])} | "
                         f"{rate_text(rings['n2'])} " + row)

    lines += ["", "## Cost at the trimmed code", "",
              "The negres cell alone, generator A: Gneg = Re(Yin) and Cadd = Im(Yin)/w at N1 with N2 at VDD, and the "
              "cell's supply current. The gate rppd's resistance is its DC value, from the rppd on its own.", "",
              "| variant | gate rppd (ohm) | code | Gneg 1.9 GHz (mS) | Gneg 3.5 GHz (mS) | Gneg 5 GHz (mS) "
              "| Cadd 1.9 GHz (fF) | supply (mA) |",
              "|---|---|---|---|---|---|---|---|"]
    for variant in variants:
        seen = costs.get(variant.name)
        if not seen:
            lines.append(f"| {variant.label} | | {variant.code} | failed | | | | |")
            continue
        rg = f"{seen['rg_ohm']:.1f}" if variant.gate else "none"
        lines.append(f"| {variant.label} | {rg} | {variant.code} | {seen['gneg_1g9_ms']:.3f} | "
                     f"{seen['gneg_3g5_ms']:.3f} | {seen['gneg_5g_ms']:.3f} | {seen['cadd_1g9_ff']:.1f} | "
                     f"{seen['idd_ma']:.3f} |")

    lines += ["", "## Rollett's stability factor", ""]
    if mu:
        lines += [f"bpf with the design's gate rppd at its code {by_name(variants, 'design').code}, both ports in 50 ohm, "
                  "0.1 to 20 GHz in 10 MHz steps. mu = (1 - |S11|^2) / (|S22 - D S11*| + |S12 S21|) and mu' "
                  "with the ports swapped, D = S11 S22 - S12 S21; both above 1 is unconditional stability.", "",
                  "| factor | least | at (GHz) | below 1 (GHz) |", "|---|---|---|---|"]
        for name, (value, at, bands) in mu.items():
            span = ", ".join(f"{first / 1e9:.2f} to {last / 1e9:.2f}" for first, last in bands) or "nowhere"
            lines.append(f"| {name} | {value:.4f} | {at / 1e9:.2f} | {span} |")
    else:
        lines.append("Not measured: the design's variant has no trimmed code or its sweep failed.")
    if failures:
        lines += ["", "## Failures", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def main() -> int:
    begun = time.monotonic()
    os.chdir(ROOT)
    variants = [Variant(name, label, scale) for name, label, scale in VARIANTS]
    loads = terminations()
    failures: list[str] = []
    try:
        inputs = netlists(variants)
    except (StudyError, design.DesignError) as error:
        print(f"bandlimit: {error}", file=sys.stderr)
        return 1

    def trimmed(variant):
        try:
            trim(variant)
        except StudyError as error:
            failures.append(str(error))

    with ThreadPoolExecutor(PARALLEL) as pool:
        list(pool.map(trimmed, variants))
    for variant in variants:
        if variant.code is not None:
            print(f"{variant.name}: code {variant.code}, peak S21 {variant.peaks[variant.code][0]:.2f} dB", flush=True)

    ready = [variant for variant in variants if variant.code is not None]
    kicks, costs, mu = {}, {}, {}

    def guarded(key, job, *args):
        try:
            return key, job(*args)
        except StudyError as error:
            failures.append(str(error))
            return key, None

    jobs = [((variant.name, load.name), kicked, variant, load) for variant in ready for load in loads]
    jobs += [(("cost", variant.name), cost, variant) for variant in ready]
    if by_name(variants, "design").code is not None:
        jobs.append((("mu",), rollett, by_name(variants, "design")))
    with ThreadPoolExecutor(PARALLEL) as pool:
        for key, result in pool.map(lambda job: guarded(*job), jobs):
            if result is None:
                continue
            if key[0] == "cost":
                costs[key[1]] = result
            elif key[0] == "mu":
                mu = result
            else:
                kicks[key] = result

    for (variant_name, load_name), rings in kicks.items():
        for node, ring in rings.items():
            if not isinstance(ring, kick.Ring):
                failures.append(f"{variant_name}, RF_IN {load_name}, {node}: {ring}")
    RESULTS.write_text(report(variants, loads, kicks, costs, mu, time.monotonic() - begun, failures, inputs))
    print(f"bandlimit: {RESULTS.relative_to(ROOT)} written in {time.monotonic() - begun:.0f} s")
    for failure in failures:
        print(f"bandlimit: {failure}", file=sys.stderr)
    return 1 if failures or len(ready) < len(variants) else 0


if __name__ == "__main__":
    sys.exit(main())
