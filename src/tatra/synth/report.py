"""The sizing report of `tatra size` (Markdown): the design, its synthesis, the spiral, the port
coupling, the budgets that bind together and the f_peak budget, from one solver result."""
from __future__ import annotations

import math

from tatra.passives import spiral
from tatra.synth import coupling, ports, solver as solving
from tatra.synth.generator import A_MAX

SIMULATED_BEGIN = "<!-- schematic table: begin -->"
SIMULATED_END = "<!-- schematic table: end -->"


def _row(cells) -> str:
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def _table(head, rows) -> list[str]:
    return [_row(head), "|" + "---|" * len(head), *(_row(row) for row in rows)]


def design_table(result) -> list[str]:
    v = result.values
    s, caps, returns = v["spiral"], v["caps"], v["returns"]
    pf = lambda cap: f"{cap['c_f'] * 1e12:.3f} pF ({cap['w_m'] * 1e6:g} um square)"
    decap_pf = result.solver.decap_f["tt"] * 1e12
    rows = [
        ("L1, L2", f"inductor2, w {s['w_m'] * 1e6:g} um, s {s['s_m'] * 1e6:g} um, d {s['d_m'] * 1e6:g} um, "
                   f"{s['nr']} turns, outer {s['outer_m'] * 1e6:.1f} um"),
        ("L and Qu at f0 with the decap", f"{s['l_eff_h'] * 1e9:.3f} nH, {s['qu']:.2f} (tt, 22 C)"),
        ("Ce1, Ce2 (node to port)", pf(caps["ce"])),
        ("Cp1, Cp2 (port to VSS)", pf(caps["cp"]) + f", Qp = {v['synthesis']['qp']:g}"),
        ("C12 (top-C coupling)", pf(caps["c12"])),
        ("Ct1, Ct2 (tank)", pf(caps["ct"])),
        ("decaps at each spiral's return", f"{returns['decap_count']} cap_cmim of {returns['decap']['w_m'] * 1e6:g} um "
                                           f"square, {decap_pf:.1f} pF"),
        ("feeds of the returns", f"rppd w {returns['rppd_w_m'] * 1e6:g} um, l {returns['rppd_l_m'] * 1e6:g} um "
                                 f"(about {result.request.feed_ohm:g} ohm)"),
        ("generators", f"{v['generator']['copies']} copies of negres ({v['generator']['design']})"),
    ]
    return _table(("part", "value"), rows)


def synthesis_lines(result) -> list[str]:
    v, request, s = result.values["synthesis"], result.request, result.solver
    fbw = request.bw_hz / request.f0_hz
    l_eff, qu = result.values["spiral"]["l_eff_h"], result.values["spiral"]["qu"]
    omega = 2 * math.pi * request.f0_hz
    qe_request = coupling.external_q(s.g, fbw)
    loaded = coupling.combined_q(qu, qe_request)
    needed = 4.343 * sum(s.g[1:-1]) / (fbw * 3.0)
    return [
        f"We start from the second-order Butterworth prototype (g1 = g2 = {s.g[1]:.4f}) at FBW = "
        f"{fbw:.4f}. That gives an external Q of Qe = g0 g1 / FBW = {qe_request:.2f} and a coupling of "
        f"k12 = FBW / sqrt(g1 g2) = {coupling.coupling_k12(s.g, fbw):.4f}. The loaded Q of the whole filter is "
        f"QL = f0 / BW = {coupling.loaded_q(request.f0_hz, request.bw_hz):.2f} (the dissertation's equation 2.4).",
        "",
        f"Each resonator is the spiral (L = {l_eff * 1e9:.3f} nH at f0 with its decap) and a node capacitance "
        f"Cr = 1/(w0^2 L) = {1 / (omega ** 2 * l_eff) * 1e12:.3f} pF. Its unloaded Q is Qu = Rp/(w0 L) = {qu:.2f} "
        f"(equation 2.1), and its port sets Qext = Rp,ext/(w0 L) = Qe (equation 2.3). One port-loaded resonator "
        f"without compensation would have 1/Q = 1/Qu + 1/Qext, so Q = {loaded:.2f} (equation 2.2).",
        "",
        f"Cohn's estimate IL = 4.343 (g1 + g2) / (FBW Qu,eff) asks for Qu,eff of at least {needed:.1f} to keep the "
        f"loss within 3 dB, where Qu,eff = Qu/(1 - x) and x = |Gneg|/Gloss. The generators trim the filter to "
        f"peak S21 = {v['s_trim_db']:g} dB, which on the hand model is Qu,eff = {v['q_trim']:.1f}.",
        "",
        f"The narrowband formulas land wide: the hand model of the trimmed filter came out "
        f"{request.bw_hz / v['bw_syn_hz'] * 100 - 100:.1f} % too wide, so Qe and k12 are taken for "
        f"{v['bw_syn_hz'] / 1e6:.1f} MHz (Qe = {v['qe']:.3f}, k12 = {v['k12']:.4f}). The solver then moves Ct so "
        f"that the trimmed peak at tt 22 C, with {v['wiring_f'] * 1e12:g} pF of wiring allowed at each node, "
        f"lies on f0.",
    ]


def spiral_lines(result) -> list[str]:
    s = result.values["spiral"]
    geometry = result.chosen.geometry
    z_return = {name: 1 / (1j * result.solver.omega * c) for name, c in result.solver.decap_f.items()}
    rows = []
    for row in spiral.pvt_table(geometry):
        l_eff, q_eff = spiral.l_and_q(geometry, 1.9e9, row["corner"], row["temp_c"], z_return=z_return[row["corner"]])
        rows.append((row["corner"], f"{row['temp_c']:g}", f"{row['l_h'] * 1e9:.3f}", f"{row['q']:.2f}",
                     f"{l_eff * 1e9:.3f}", f"{q_eff:.2f}"))
    return [
        "The spiral's values come from the project's own stated lumped pi-model (models/inductor.spice, with "
        "the same equations in tatra.passives.spiral): modified Wheeler inductance, Yue-Wong strip resistance "
        "with skin depth at 1.9 GHz and TopMetal2's temperature coefficient, the underpass overlap, the oxide "
        "and a 50 ohm cm substrate. No field solver was run, so L and Q carry that model's error.",
        "",
        f"The geometry search takes the best Q at the target L within an outer diameter of "
        f"{result.solver.max_outer_um:.1f} um, the most that two spirals one diameter apart leave in "
        f"{result.request.area_mm2:g} mm2. The plan aims for Qu of at least 12 at tt 22 C; this spiral "
        f"reaches {spiral.l_and_q(geometry, 1.9e9)[1]:.2f} alone and {s['qu']:.2f} with its decap.",
        "",
        *_table(("corner", "T (C)", "L (nH)", "Q", "L with decap (nH)", "Q with decap"), rows),
    ]


def budget_lines(result) -> list[str]:
    c = result.chosen
    rows = []
    for (corner, temp), p in c.points.items():
        rows.append((corner, f"{temp:g}", f"{p['qu']:.2f}", f"{p['gloss_s'] * 1e3:.3f}", f"{p['x']:.3f}",
                     f"{p['gneg_s'] * 1e3:.3f}", ("at most " if p["table_edge"] else "") + f"{p['id_a'] * 1e3:.3f}", f"{p['a']:.3f}", f"{p['supply_a'] * 1e3:.2f}",
                     f"{p['cadd_f'] * 1e12:.3f}", f"{p['ct_f'] * 1e12:.3f}"))
    b = result.values["budgets"]
    request = result.request
    lines = [
        f"The chosen candidate is {c.label()}. At each corner and temperature the generators must give the "
        "Gneg that brings the filter to the trim target there (x = 1 - Qu/Qu,eff), which sets their current, their "
        "margin a = gm/(w (C1' + C2')) and the capacitance they add. Where the current falls below the least "
        "density of the sg13_lv_nmos table it is given as a bound, with a and Cadd at that bound. Ct's room is what the node leaves after "
        "C12, the tap, the generators and the wiring allowance, with cmim at typical.",
        "",
        *_table(("corner", "T (C)", "Qu", "Gloss (mS)", "x", "Gneg per node (mS)", "I per generator (mA)", "a",
                 "supply (mA)", "Cadd per node (pF)", "Ct room (pF)"), rows),
        "",
        _row(("budget", "limit", "figure", "verdict")), "|---|---|---|---|",
        _row(("supply current at the worst point", f"{request.current_budget_a * 1e3:g} mA",
              f"{b['worst_supply_a'] * 1e3:.2f} mA", "met" if b["worst_supply_a"] <= request.current_budget_a else "missed")),
        _row(("Ct at every corner and temperature, peak centred", f"{request.ct_min_f * 1e12:g} pF or more",
              f"{b['ct_min_f'] * 1e12:.3f} pF", "met" if b["ct_min_f"] >= request.ct_min_f else "missed")),
        _row(("rising branch, a at every point", f"{A_MAX:g} or less", f"{b['a_max']:.3f}",
              "met" if b["a_max"] <= A_MAX else "missed")),
    ]
    return lines


def scan_lines(result) -> list[str]:
    rows = []
    for c in result.candidates:
        if c.refused:
            rows.append((f"{c.l_target_h * 1e9:.1f}", c.copies, "", "", "", "", c.refused))
            continue
        g = c.geometry
        rows.append((f"{c.l_target_h * 1e9:.1f}", c.copies, f"{g.nr} x {g.w_um:g} um, outer {g.outer_um:.0f} um",
                     f"{c.values['qu']:.2f}", f"{c.worst_supply_a * 1e3:.2f}", f"{c.ct_min_f * 1e12:.3f}",
                     "; ".join(c.misses) or "meets every budget"))
    return _table(("L (nH)", "pairs", "spiral", "Qu", "worst supply (mA)", "Ct room (pF)", "verdict"), rows)


def lever_lines(result) -> list[str]:
    rows = [("as sized", f"{result.chosen.worst_supply_a * 1e3:.2f}", f"{result.chosen.ct_min_f * 1e12:.3f}",
             "; ".join(result.chosen.misses) or "meets every budget")]
    for label, c in result.levers:
        if c.refused:
            rows.append((label, "", "", c.refused))
        else:
            rows.append((label, f"{c.worst_supply_a * 1e3:.2f}", f"{c.ct_min_f * 1e12:.3f}",
                         "; ".join(c.misses) or "meets every budget"))
    return ["The same spiral and pairs with one input changed, before the peak is centred:", "",
            *_table(("change", "worst supply (mA)", "Ct room (pF)", "verdict"), rows)]


def f_peak_lines(result) -> list[str]:
    low, high = solving.row_limits("f_peak")
    rows = []
    for key, row in result.predicted.items():
        if key == "lossless":
            continue
        cells = [key[0], f"{key[1]:g}"]
        for name in ("trim_layout", "trim_schematic", "fixed_schematic"):
            found = row[name]
            cells.append(f"{found['f_peak_hz'] / 1e9:.4f}" if "f_peak_hz" in found else "no peak")
        cells += [f"{row['trim_x']:.3f}", f"{row['fixed_x']:.3f}"]
        rows.append(cells)
    trimmed = [row["trim_layout"]["f_peak_hz"] / 1e9 for key, row in result.predicted.items()
               if key != "lossless" and "f_peak_hz" in row["trim_layout"]]
    lossless = result.predicted["lossless"]
    return [
        f"The row holds f_peak within {low:g} to {high:g} GHz. The budget is the cap corners (every cmim moves "
        f"by 10 %), the generators' added capacitance and the peak's shift with x, all in the hand model of the "
        f"drawn filter below, and the spiral model's own error, which we allow {100 * 0.02:g} % for. The lossless "
        f"network peaks at {lossless['f_peak_hz'] / 1e9:.4f} GHz with {lossless['bw_hz'] / 1e6:.1f} MHz.",
        "",
        *_table(("corner", "T (C)", "trimmed, after layout (GHz)", "trimmed, schematic (GHz)",
                 "present fixed bias, schematic (GHz)", "x trimmed", "x at fixed bias"), rows),
        "",
        f"Trimmed and after layout the peak spans {min(trimmed):.4f} to {max(trimmed):.4f} GHz, which leaves "
        f"{(min(trimmed) - low) / low * 100:.1f} % below and {(high - max(trimmed)) / high * 100:.1f} % above for "
        f"the spiral model's error.",
    ]


def render(result, command: str) -> str:
    missed = result.values["budgets"]["missed"]
    lines = ["# bpf sizing report", "",
             f"Written by `{command}` (tatra.synth.size); generated, do not edit. The table of the schematic's "
             "runs at the end is written by `make bpf-study`.", ""]
    if missed:
        lines += ["## Budgets missed", "",
                  "This design misses a budget of the plan, so `tatra size` refuses it unless --keep-best is "
                  "given. It is kept as the nearest candidate, and each miss stands on signoff/pending:", "",
                  *(f"- {miss}" for miss in missed), ""]
    lines += ["## The design", "", *design_table(result), "",
              "## Synthesis", "", *synthesis_lines(result), "",
              "## Spiral", "", *spiral_lines(result), "",
              "## Port coupling", "",
              "Each port reaches its node through Ce, with Cp from the port to VSS. The port-state study on the "
              "hand model (tatra.synth.ports) finds the ceiling on x, where the ring's decay rate between 5 and "
              "30 ns falls to 0.05 per ns, with each port open and shorted, and the IL floor where peak S21 "
              f"reaches -3 dB. It ran at L = {result.study.l_h * 1e9:.3f} nH.", "",
              ports.sentence(result.choice) + " " + result.choice.rule, "",
              ports.table(result.study).rstrip(), "",
              "## Budgets that bind together", "", *budget_lines(result), "",
              *lever_lines(result), "",
              "Every candidate of the scan:", "", *scan_lines(result), "",
              "## f_peak budget", "", *f_peak_lines(result), "",
              "## The schematic at the present fixed bias", "", SIMULATED_BEGIN,
              "Not run for this sizing yet.", SIMULATED_END, ""]
    return "\n".join(lines)
