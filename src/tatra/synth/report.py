"""The sizing report of `tatra size` (Markdown): the design, its synthesis, the spiral, the port
coupling, the budgets that bind together and the f_peak budget, from one solver result."""
from __future__ import annotations

import math

from tatra.passives import spiral
from tatra.synth import coupling, hand, ports, trim_study, window, solver as solving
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
        f"peak S21 = {v['s_trim_db']:g} dB (see the trim target below), which on the schematic's network asks "
        f"x = {v['x_trim']['typ']:.3f} at tt 22 C, Qu,eff = {qu / (1 - v['x_trim']['typ']):.1f}; the cap corners "
        f"move the filter off f0 and ask x = {v['x_trim']['wcs']:.3f} at wcs and {v['x_trim']['bcs']:.3f} at bcs, "
        "x at 1.9 GHz.",
        "",
        "The resonator that the schematic holds is not an ideal L and C. The spiral sits in series with its return "
        "decaps, whose reactance subtracts from the spiral's while their slope adds to it, and the generator adds "
        "its own capacitance. So the external Q and the coupling are set against the resonator's susceptance "
        f"slope parameter b = (w0/2) dB/dw, taken on the network of the schematic's elements at tt 22 C at the "
        f"trim current: b = {v['slope_s'] * 1e3:.2f} mS, {v['slope_s'] * omega * l_eff * 100 - 100:+.1f} % against "
        f"w0 Cr of the spiral's L at f0. Each port's tap gives the node Rp = Qe / b, and C12 = k12 b / w0.",
        "",
        f"On that network, trimmed at tt 22 C, the request's bandwidth needs Qe and k12 for "
        f"{v['bw_syn_hz'] / 1e6:.1f} MHz (Qe = {v['qe']:.3f}, k12 = {v['k12']:.4f}). The solver moves Ct so that "
        f"the trimmed peak at tt 22 C, with {v['wiring_f'] * 1e12:g} pF of wiring allowed at each node, lies on f0, "
        "which puts the schematic's own peak a little higher.",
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
        "density of the sg13_lv_nmos table it is given as a bound, with a and Cadd at that bound. Ct's room is the capacitance "
        "that tunes the schematic's resonator (the spiral with its decaps and the generator at that current) to f0 "
        "there, less C12, the tap and the wiring allowance, with cmim at typical.",
        "",
        *_table(("corner", "T (C)", "Qu", "Gloss (mS)", "x", "Gneg per node (mS)", "I per generator (mA)", "a",
                 "supply (mA)", "Cadd per node (pF)", "Ct room (pF)"), rows),
        "",
        _row(("budget", "limit", "figure", "verdict")), "|---|---|---|---|",
        _row(("supply current at the worst point, schematic's network at the trim codes", f"{request.current_budget_a * 1e3:g} mA",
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


def window_lines(result) -> list[str]:
    rows = [(w.corner, f"{w.floor_hot:.3f}", f"{w.ceiling_cold:.3f}", hand_label(w.limiting_state),
             f"{w.low_x22:.3f} to {w.high_x22:.3f}",
             f"{w.low_db:.2f} to {w.high_db:.2f}" if w.high_x22 > w.low_x22 else "shut") for w in result.windows]
    trials = [(f"{qp:g}", reason if isinstance(reason, str) else f"{reason:.2f} dB" if reason == reason else "shut")
              for qp, _, _, _, reason in result.trials]
    return [
        "The trim sets x at 22 C, and the tracking bias carries it to the other temperatures within its band of "
        f"{window.TRACKING_BAND[0]:g} to {window.TRACKING_BAND[1]:g}. So each corner's window is taken where it "
        "hurts, on the hand model of the chosen spiral: the insertion-loss floor at 100 C, where the spiral's Q is "
        "lowest, and the decay ceiling at -30 C, where it is highest. The ceiling is the least over the port "
        f"states: the kick row's rate (1 % in 19.5 ns, {window.KICK_RATE_PER_NS:.3f} per ns) with both ports in "
        f"50 ohm, and {hand.DECAY_LIMIT_PER_NS:g} per ns with a port open or shorted. Divided by the band "
        "and by the DAC's step there, the edges are x at 22 C, and the drawn filter on the schematic's network "
        "at that corner turns them into peak S21 (x taken at the filter's own peak, which a cap corner moves "
        f"off f0). The trim target, {result.solver.s_trim_db:g} dB, is the middle of what every corner leaves.",
        "",
        *_table(("corner", "IL floor, 100 C", "ceiling, -30 C", "limiting state", "x at 22 C", "peak S21 at 22 C (dB)"),
                rows),
        "",
        "Qp is chosen on the same windows: each coupling of the port-state study is sized by the scan, and the one "
        "whose windows leave the widest span of peak S21 is kept.",
        "",
        *_table(("Qp", "span of peak S21 at 22 C"), trials),
    ]


def hand_label(state: str) -> str:
    return hand.STATE_LABELS[state]


def schematic_lines(result) -> list[str]:
    predicted = result.predicted
    rows = []
    for (corner, temp), row in predicted["points"].items():
        found = row["schematic"]
        if "error" in found:
            rows.append((corner, f"{temp:g}", found["code"], "", "", "", f"{found['x']:.3f}", found["error"]))
            continue
        rows.append((corner, f"{temp:g}", found["code"], f"{found['f_peak_hz'] / 1e9:.4f}", f"{found['bw_hz'] / 1e6:.1f}",
                     f"{found['s21_peak_db']:.2f}", f"{found['x']:.3f}", f"{found['supply_a'] * 1e3:.2f}"))
    missing = [f"{corner} ({code['error']})" for corner, code in predicted["codes"].items() if not isinstance(code, int)]
    band = solving.band_summary(predicted)
    tt = predicted["points"][("tt", 22.0)]["schematic"]
    short = predicted["bond_short"]
    code0 = predicted["code0"]
    lines = [
        "The drawn filter on the schematic's network (tatra.synth.network): every element of bpf's netlist, each "
        "generator as its small-signal model from the sg13_lv_nmos table at the DAC's current, negres's own supply "
        "node and the bench's 1 nH bond wire. Each corner is trimmed at 22 C (the lowest code whose peak S21 "
        "reaches the target) and holds that code at every temperature, where the tracking reference moves the "
        "current. No wiring is added here; x is the generator's Gneg over the spiral's loss.",
        "",
        *_table(("corner", "T (C)", "code", "f_peak (GHz)", "bandwidth (MHz)", "peak S21 (dB)", "x", "supply (mA)"), rows),
    ]
    if missing:
        lines += ["", "No code reaches the target at " + "; ".join(missing) + "."]
    lines += [
        "",
        f"At tt 22 C code 0 gives {code0['bw_hz'] / 1e6:.1f} MHz at {code0['s21_peak_db']:.2f} dB. The codes whose "
        f"current lies within {window.TRACKING_BAND[0]:g} to {window.TRACKING_BAND[1]:g} of the trimmed one, "
        f"{band['codes'][0]} to {band['codes'][1]}, keep {band['bw_min_hz'] / 1e6:.1f} to {band['bw_max_hz'] / 1e6:.1f} MHz "
        f"and peak S21 of {band['s21_min_db']:.2f} to {band['s21_max_db']:.2f} dB. With the bond wire at 1 pH in place "
        f"of 1 nH the trimmed filter gives {short['bw_hz'] / 1e6:.1f} MHz at {short['s21_peak_db']:.2f} dB, against "
        f"{tt['bw_hz'] / 1e6:.1f} MHz at {tt['s21_peak_db']:.2f} dB.",
    ]
    return lines


def f_peak_lines(result) -> list[str]:
    low, high = solving.row_limits("f_peak")
    rows = []
    for (corner, temp), row in result.predicted["points"].items():
        cells = [corner, f"{temp:g}"]
        for name in ("layout", "schematic"):
            found = row[name]
            cells.append(f"{found['f_peak_hz'] / 1e9:.4f}" if "f_peak_hz" in found else "no peak")
        rows.append(cells)
    drawn = [row["layout"]["f_peak_hz"] / 1e9 for row in result.predicted["points"].values()
             if "f_peak_hz" in row["layout"]]
    lossless = result.values["predicted"]
    lines = [
        f"The row holds f_peak within {low:g} to {high:g} GHz. The budget is the cap corners (every cmim moves "
        f"by 10 %), the generators' added capacitance and the peak's shift with x, all in the schematic's network "
        f"at each corner's own trim code, and the spiral model's own error. The lossless ideal network of the "
        f"synthesis peaks at {lossless['lossless_f_peak_hz'] / 1e9:.4f} GHz with {lossless['lossless_bw_hz'] / 1e6:.1f} MHz.",
        "",
        *_table(("corner", "T (C)", "trimmed, after layout (GHz)", "trimmed, schematic (GHz)"), rows),
    ]
    if drawn:
        lines += ["", f"Trimmed and after layout the peak spans {min(drawn):.4f} to {max(drawn):.4f} GHz, which leaves "
                  f"{(min(drawn) - low) / low * 100:.1f} % below and {(high - max(drawn)) / high * 100:.1f} % above for "
                  f"the spiral model's error."]
    return lines


def render(result, command: str) -> str:
    missed = result.values["budgets"]["missed"]
    lines = ["# bpf sizing report", "",
             f"Written by `{command}` (tatra.synth.size); generated, do not edit. The blocks of the schematic's "
             "runs at the end are written by `make bpf-trim-study` and `make bpf-study`.", ""]
    if missed:
        lines += ["## Budgets missed", "",
                  "This design misses a budget of the plan, so `tatra size` refuses it unless --keep-best is "
                  "given. It is kept as the nearest candidate, and each miss stands on signoff/pending:", "",
                  *(f"- {miss}" for miss in missed), ""]
    lines += ["## The design", "", *design_table(result), "",
              "## Synthesis", "", *synthesis_lines(result), "",
              "## Spiral", "", *spiral_lines(result), "",
              "## Trim target and port coupling", "", *window_lines(result), "",
              "Each port reaches its node through Ce, with Cp from the port to VSS. The port-state study on the "
              "hand model (tatra.synth.ports) finds the ceiling on x, where the ring's decay rate between 5 and "
              "30 ns falls to 0.05 per ns, with each port open and shorted, and the IL floor where peak S21 "
              f"reaches -3 dB, over Qu and both loss models. It ran at L = {result.study.l_h * 1e9:.3f} nH; its own "
              f"rule would pick Qp = {result.choice.qp:g}.", "",
              ports.table(result.study).rstrip(), "",
              "## The schematic's network", "", *schematic_lines(result), "",
              "## Budgets that bind together", "", *budget_lines(result), "",
              *lever_lines(result), "",
              "Every candidate of the scan:", "", *scan_lines(result), "",
              "## f_peak budget", "", *f_peak_lines(result), "",
              "## The schematic over the trim code", "", trim_study.BEGIN,
              "Not run for this sizing yet (make bpf-trim-study).", trim_study.END, "",
              "## The schematic at the sizer's fixed code", "", SIMULATED_BEGIN,
              "Not run for this sizing yet (make bpf-study).", SIMULATED_END, ""]
    return "\n".join(lines)
