"""Sizing of negres for a sized filter: the core at the filter's worst point, the gate rppd that rolls
Gneg off above the passband, the tracking reference and the tail DAC that the 22 C trim sets.

The filter's design file gives the spiral, its decaps and the compensated Q of the trim target, so the
spiral model gives the Gneg each corner needs. The core is the narrowest generator that reaches the
worst need within the current budget on the rising branch. The reference's stack is the density whose
current, held at each 22 C need's code, keeps x(T)/x(22 C) closest to 1. The DAC's unit current and
base are set so that the lowest code sits below the least need and one step moves Gneg by at most the
step limit; the bits then cover the greatest need. Needs carry a stated margin for the spiral model and
mismatch.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from tatra import design
from tatra.design import DesignError
from tatra.negres import reference as tracking
from tatra.negres.bias import Bias, bias, code_current, supply_ohm, unit_current  # noqa: F401
from tatra.negres import size
from tatra.passives import spiral
from tatra.need import Filter
from tatra.passives.mim import CAP_AREA_FACTOR, cmim_farads
from tatra.synth.generator import Generator

TEMPS = (-30.0, 22.0, 100.0)
RPPD_SHEET = size.RPPD_SHEET
rppd_ohms = size.rppd_ohms
# 22 C points the trim must cover: MOS, res, cap and the corner whose metal the spiral takes.
# The last two are the crossings, passives against transistors.
TRIM_POINTS = (("tt", "tt", "typ", "typ", "tt"), ("ss", "ss", "wcs", "wcs", "ss"), ("ff", "ff", "bcs", "bcs", "ff"),
               ("ss MOS, passives bcs", "ss", "bcs", "bcs", "ff"), ("ff MOS, passives wcs", "ff", "wcs", "wcs", "ss"))
CORNERS = {"tt": ("tt", "typ", "typ"), "ss": ("ss", "wcs", "wcs"), "ff": ("ff", "bcs", "bcs")}
GATE_WIDTHS_UM = (2.0, 5.0, 10.0, 20.0)
SUPPLY_BAR_UM = (20.0, 0.5)         # w and l of one damping rppd bar, about 10 ohm
RPPD_MIN_L_UM = 0.5


@dataclass
class Request:
    budget_a: float = 4.5e-3        # the filter's supply at its modelled worst point
    limit_a: float = 5e-3           # the specification's supply limit, where the core meets the worst need
    a_design: float = 0.4
    rolloff: float = 0.7            # |Gneg(3.5 GHz)| / |Gneg(1.9 GHz)| at tt 22 C
    step: float = 0.036             # largest Gneg step between adjacent codes, share of Gneg
    margin: float = 0.115           # on each need: 10 % spiral model, 1.5 % mismatch (3 sigma)
    max_bits: int = 7
    mirror_j: float = 8.0           # uA/um in the DAC's mirror devices
    reference_units: int = 4        # reference fingers, each a DAC unit
    stack_count: int = 2            # weak-inversion diodes stacked on the reference diode (0: plain rppd mirror)
    stack_finger_w_um: float = 5.0
    stack_densities: tuple = (0.05, 0.1, 0.2, 0.4)   # uA/um at tt 22 C, the sizer picks one
    gen_l_nm: int = 130
    finger_w_um: float = 5.0
    mirror_l_nm: int = 1000
    switch_l_nm: int = 130
    switch_finger_w_um: float = 1.0
    bond_h: float = 1e-9            # the supply lead the benches hold
    supply_ratio: float = 4.0       # bond reactance over the supply decaps' at f0
    notes: list = field(default_factory=list)

    def check(self) -> None:
        if not 0 < self.budget_a < 0.1:
            raise DesignError(f"budget: {self.budget_a!r} A must lie above 0 and below 0.1 A")
        if not self.budget_a <= self.limit_a < 0.1:
            raise DesignError(f"limit: {self.limit_a!r} A must lie from the budget ({self.budget_a!r} A) to 0.1 A")
        if not 0 < self.a_design <= size.A_MAX:
            raise DesignError(f"a: {self.a_design!r} must lie above 0 and at most {size.A_MAX} (DR-5)")
        if not 0 < self.rolloff < 1:
            raise DesignError(f"rolloff: {self.rolloff!r} must lie between 0 and 1")
        if not 0 < self.step < 0.5:
            raise DesignError(f"step: {self.step!r} must lie between 0 and 0.5 (a share of Gneg)")
        if not 0 <= self.margin < 0.5:
            raise DesignError(f"margin: {self.margin!r} must lie from 0 to 0.5")


def gate_rppd(ohms: float) -> dict:
    """The narrowest rppd of the listed widths whose length for `ohms` is at least the rule's 0.5 um."""
    for w_um in GATE_WIDTHS_UM:
        l_um = size.rppd_length_um(ohms, w_um)
        if l_um >= RPPD_MIN_L_UM:
            l_um = round(l_um / 0.005) * 0.005
            return {"rppd_w_m": size.si(w_um * 1e-6), "rppd_l_m": size.si(l_um * 1e-6), "rppd_b": 0}
    raise DesignError(f"gate rppd: {ohms:.1f} ohm is below what a {GATE_WIDTHS_UM[-1]:g} um rppd of "
                      f"{RPPD_MIN_L_UM} um can be")


def least_gate_ohm() -> float:
    return rppd_ohms(GATE_WIDTHS_UM[-1], RPPD_MIN_L_UM)


def supply_node(request: "Request", f0_hz: float) -> dict:
    """negres's own supply node: 75 um cmim decaps whose reactance at f0 is at most a quarter of the bond
    wire's, and rppd bars that damp the bond and the decaps to a Q of about 1 (R = sqrt(L/C))."""
    omega = 2 * math.pi * f0_hz
    side = {"w_m": 75e-6, "l_m": 75e-6}
    count = math.ceil(request.supply_ratio / (omega ** 2 * request.bond_h) / cmim_farads(side))
    damping = math.sqrt(request.bond_h / (count * cmim_farads(side)))
    bar = rppd_ohms(SUPPLY_BAR_UM[0], SUPPLY_BAR_UM[1])
    return {"decap": side, "decap_count": count, "rppd_w_m": size.si(SUPPLY_BAR_UM[0] * 1e-6),
            "rppd_l_m": size.si(SUPPLY_BAR_UM[1] * 1e-6), "rppd_b": 0, "rppd_count": max(1, round(bar / damping))}


def rolloff(generator: Generator, id_a: float, f_high_hz: float = 3.5e9) -> float:
    low = generator.at("tt", 22.0, id_a)["gneg_s"]
    high = generator.at("tt", 22.0, id_a, f_hz=f_high_hz)["gneg_s"]
    return high / low


def core(request: Request, table: size.Table, target: dict, rg_ohm: float, i_ref_a: float, trial=None) -> dict:
    """The narrowest generator (4-finger steps) that reaches the worst need at the limit current with
    caps from a_design there, and the gate resistor folded in; trial(ng, c1, c2), when given, draws the
    candidate as a design file so that Gneg is the one with the drain on the supply node. The need is met
    at the specification's supply limit, which gives the narrowest core and so the least capacitance on the
    tanks; the plan's budget is then checked at the trimmed worst point."""
    id_a = (request.limit_a - i_ref_a) / 2
    process, cap, temp_c, gneg = target["process"], target["cap"], target["temp_c"], target["gneg_s"]
    j_ref = table.inverse("tt", 22, "diode", request.mirror_l_nm, "jout_ua_per_um", request.mirror_j)
    go_s = id_a * table.at("tt", 22, "diode", request.mirror_l_nm, j_ref, "gout_per_um") / (request.mirror_j * 1e-6)
    sizing = size.Request(gneg_s=gneg, f0_hz=target["f0_hz"], id_a=id_a, imax_a=id_a, gen_l_nm=request.gen_l_nm,
                          finger_w_um=request.finger_w_um, a_design=request.a_design)
    best = None
    for ng in range(8, 1001, 4):
        w_um = ng * request.finger_w_um
        if id_a * 1e6 / w_um < table.lowest_density(request.gen_l_nm):
            break
        if id_a * 1e6 / w_um > table.highest_density(request.gen_l_nm):
            continue
        sized = size.generator_at(sizing, table, w_um, go_s, None, None, process, temp_c)
        c1, c2 = sized["c1_f"] / CAP_AREA_FACTOR[cap], sized["c2_f"] / CAP_AREA_FACTOR[cap]
        if c1 <= 0 or c2 <= 0:
            continue
        found = size.generator_at(sizing, table, w_um, go_s, c1 * CAP_AREA_FACTOR[cap], c2 * CAP_AREA_FACTOR[cap],
                                  process, temp_c, rg_ohm=rg_ohm)
        if trial is not None:
            found["gneg_s"] = Generator(trial(ng, c1, c2), table, rg_ohm=rg_ohm).at(process, temp_c, id_a, cap)["gneg_s"]
        if best is None or found["gneg_s"] < best[1]["gneg_s"]:
            best = (ng, found, c1, c2)
        if found["gneg_s"] <= gneg and found["a"] <= size.A_MAX:
            return {"ng": ng, "c1_f": c1, "c2_f": c2, "id_a": id_a, "found": found}
    most = best[1]["gneg_s"] * 1e3 if best else math.nan
    raise DesignError(f"supply current: {gneg * 1e3:.3f} mS at {process} {temp_c:g} C can't be reached with "
                      f"{id_a * 1e3:.2f} mA per generator ({request.limit_a * 1e3:.2f} mA for the filter) on the "
                      f"rising branch; the most is {most:.3f} mS")


def draft(request: Request, filt: Filter, ng: int, c1_f: float, c2_f: float, gate: dict | None,
          dac: dict, reference: dict) -> dict:
    si = size.si
    fw = request.finger_w_um
    side1, side2 = size.cmim_side_um(c1_f), size.cmim_side_um(c2_f)
    values = {
        "schema": design.SCHEMA, "kit": design.KIT, "cell": "negres",
        "f0_hz": si(filt.f0_hz), "gneg_target_s": 0.0,
        "generator": {"model": "sg13_lv_nmos", "l_m": si(request.gen_l_nm * 1e-9), "finger_w_m": si(fw * 1e-6),
                      "ng": ng, "id_a": 0.0, "a_design": si(request.a_design)},
        "dac": dac, "reference": reference,
        "c1": {"w_m": si(side1 * 1e-6), "l_m": si(side1 * 1e-6)},
        "c2": {"w_m": si(side2 * 1e-6), "l_m": si(side2 * 1e-6)},
        "dummy": {"model": "sg13_lv_nmos", "l_m": si(request.gen_l_nm * 1e-9), "finger_w_m": si(fw * 1e-6), "ng": 2},
        "dac_dummy": {"model": "sg13_lv_nmos", "l_m": dac["l_m"], "finger_w_m": dac["finger_w_m"], "ng": 2},
        "supply": supply_node(request, filt.f0_hz),
    }
    if gate:
        values["gate"] = gate
    return values


def reference_for(request: Request, table: size.Table, i_unit_a: float, stack_j: float | None = None) -> tuple[dict, dict]:
    """Unit finger width and the reference branch for a unit current at tt 22 C: the mirror diode, the
    stack at stack_j uA/um (none when the request has no stack) and the rppd that sets the current."""
    w_unit = max(round(i_unit_a * 1e6 / request.mirror_j / 0.005) * 0.005, 0.5)
    j_out = i_unit_a * 1e6 / w_unit
    j_ref = table.inverse("tt", 22, "diode", request.mirror_l_nm, "jout_ua_per_um", j_out)
    w_ref = w_unit * request.reference_units
    i_ref = j_ref * w_ref * 1e-6
    si = size.si
    reference = {"model": "sg13_lv_nmos", "l_m": si(request.mirror_l_nm * 1e-9), "finger_w_m": si(w_unit * 1e-6),
                 "ng": request.reference_units, "i_ref_a": si(i_ref), "rppd_w_m": 1e-06, "rppd_l_m": 1e-06,
                 "rppd_b": 0}
    if request.stack_count:
        stack_j = stack_j or request.stack_densities[0]
        ng = max(1, round(i_ref * 1e6 / stack_j / request.stack_finger_w_um))
        reference["stack"] = {"model": "sg13_lv_nmos", "l_m": si(tracking.STACK_L_NM * 1e-9),
                              "finger_w_m": si(request.stack_finger_w_um * 1e-6), "ng": ng,
                              "count": request.stack_count}
    ohms = tracking.resistance_for(reference, table, i_ref)
    reference["rppd_l_m"] = si(round(size.rppd_length_um(ohms, 1.0) / 0.005) * 0.005 * 1e-6)
    dac = {"model": "sg13_lv_nmos", "l_m": si(request.mirror_l_nm * 1e-9), "finger_w_m": si(w_unit * 1e-6)}
    return dac, reference


def tracking_error(filt: Filter, generator: Generator, table: size.Table, values: dict, need: dict,
                   id22_a: float, temp_c: float) -> dict:
    """x(T) / x(22 C) at one point with the 22 C current id22_a held by the code: the mirror carries the
    reference's ratio to temperature T, the spiral model gives the loss there."""
    ratio = (unit_current(values, table, need["process"], need["res"], temp_c)
             / unit_current(values, table, need["process"], need["res"], 22.0))
    gneg22 = generator.at(need["process"], 22.0, id22_a, need["cap"])["gneg_s"]
    gneg = generator.at(need["process"], temp_c, id22_a * ratio, need["cap"])["gneg_s"]
    loss = filt.need(need["metal"], need["cap"], temp_c)["gloss_s"]
    x22 = -gneg22 / need["gloss_s"]
    x = -gneg / loss
    return {"ratio": ratio, "x22": x22, "x": x, "error": x / x22, "id_a": id22_a * ratio}


def stack_density(request: Request, table: size.Table, filt: Filter, generator: Generator, values: dict,
                  needs: list) -> tuple[float, list]:
    """The stack density whose tracking error, x(T)/x(22 C) at -30 and 100 C over the 22 C points at
    their needed current, lies closest to 1 at its worst (in log), and the errors of each density."""
    scores = []
    for stack_j in request.stack_densities:
        dac, ref = reference_for(request, table, 40e-6, stack_j)
        probe = {**values, "dac": {**values["dac"], **dac, "base_ng": 1}, "reference": ref}
        errors = [tracking_error(filt, generator, table, probe, need, need["id_a"], temp)["error"]
                  for need in needs for temp in (TEMPS[0], TEMPS[-1])]
        scores.append((max(abs(math.log(e)) for e in errors), stack_j, errors))
    best = min(scores)
    return best[1], scores


@dataclass
class Sized:
    values: dict
    rg_ohm: float
    target: dict
    needs: list
    trim: list
    predicted: list
    step_worst: tuple
    step_any: tuple
    request: Request
    tracked: list = field(default_factory=list)
    worst: dict | None = None
    stack_j: float | None = None
    scores: list = field(default_factory=list)


def size_for(filter_path, request: Request | None = None, table: size.Table | None = None) -> Sized:
    request = request or Request()
    request.check()
    table = table or size.Table()
    filt = Filter(filter_path)

    # worst need over every corner, crossing and temperature, with the margin
    points = [(label, process, res, cap, metal, temp) for label, process, res, cap, metal in TRIM_POINTS
              for temp in TEMPS]
    worst = None
    for label, process, res, cap, metal, temp in points:
        need = filt.need(metal, cap, temp)
        if worst is None or need["gneg_s"] < worst["gneg_s"]:
            worst = {**need, "label": label, "process": process, "cap": cap, "temp_c": temp}
    target = {**worst, "f0_hz": filt.f0_hz}

    # core and gate resistor in three rounds: the resistor costs Gneg, the core's size moves the roll-off
    rg_ohm, i_ref = 0.0, 0.15e-3
    placeholder_dac = {"l_m": request.mirror_l_nm * 1e-9, "finger_w_m": 5e-6, "base_ng": 1, "bits": 1,
                       "switch_l_m": request.switch_l_nm * 1e-9, "switch_finger_w_m": request.switch_finger_w_um * 1e-6}
    placeholder_reference = {"ng": request.reference_units, "i_ref_a": i_ref, "l_m": request.mirror_l_nm * 1e-9,
                             "finger_w_m": i_ref / request.reference_units / (request.mirror_j * 1e6) * 1e6}

    def trial(ng, c1, c2):
        return draft(request, filt, ng, c1, c2, None, placeholder_dac, placeholder_reference)

    for _ in range(3):
        sized = core(request, table, target, rg_ohm, i_ref, trial)
        target["id_a"] = sized["id_a"]
        values = trial(sized["ng"], sized["c1_f"], sized["c2_f"])
        generator = Generator(values, table, rg_ohm=rg_ohm)
        tt = filt.need("tt", "typ", 22.0)
        id_tt = generator.current_for(tt["gneg_s"], "tt", 22.0)["id_a"]
        rg_ohm = resistor_for(generator, id_tt, request.rolloff)
        # below the least drawable rppd, take that one: it rolls Gneg off a little more than asked
        if 0 < rg_ohm < least_gate_ohm():
            rg_ohm = least_gate_ohm()

    # DAC: needs at 22 C as currents, in tt units of the mirror
    generator = Generator(values, table, rg_ohm=rg_ohm)
    needs = []
    for label, process, res, cap, metal in TRIM_POINTS:
        need = filt.need(metal, cap, 22.0)
        low = generator.current_for(need["gneg_s"] * (1 - request.margin), process, 22.0, cap)
        high = generator.current_for(need["gneg_s"] * (1 + request.margin), process, 22.0, cap)
        middle = generator.current_for(need["gneg_s"], process, 22.0, cap)
        needs.append({"label": label, "process": process, "res": res, "cap": cap, "metal": metal, **need,
                      "id_low": low["id_a"], "id_high": high["id_a"], "id_a": middle["id_a"],
                      "table_edge": low["table_edge"]})
    stack_j, scores = (stack_density(request, table, filt, generator, values, needs) if request.stack_count
                       else (None, []))
    sized = finish(request, table, filt, values, rg_ohm, target, needs, stack_j, scores)

    # The DAC's drains load the sources, which moves the roll-off a little: the gate rppd once more on the
    # drawn DAC, and the DAC again if it moved.
    generator = Generator(sized.values, table, rg_ohm=rg_ohm)
    tt = filt.need("tt", "typ", 22.0)
    again = max(resistor_for(generator, generator.current_for(tt["gneg_s"], "tt", 22.0)["id_a"], request.rolloff),
                least_gate_ohm())
    if abs(again / rg_ohm - 1) > 0.005:
        sized = finish(request, table, filt, {**values, "supply": sized.values["supply"]}, again, target, needs,
                       stack_j, scores)
    return sized


def resistor_for(generator: Generator, id_a: float, ratio: float, steps: int = 30) -> float:
    """The least gate resistance whose roll-off at tt 22 C reaches `ratio`: a scan in 5 ohm steps finds the
    first crossing (large resistors flip Gneg's sign at f0 too, so the ratio is not monotonic), then a bisection."""
    def at(rg):
        return rolloff(Generator(generator.values, generator.table, rg_ohm=rg), id_a)
    if at(0.0) <= ratio:
        return 0.0
    low = 0.0
    for high in range(5, 505, 5):
        if at(float(high)) <= ratio:
            break
        low = float(high)
    else:
        raise DesignError(f"rolloff: {ratio} is out of reach with up to 500 ohm at the gate")
    high = float(high)
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if at(middle) > ratio else (low, middle)
    return high


def finish(request: Request, table: size.Table, filt: Filter, values: dict, rg_ohm: float, target: dict,
           needs: list, stack_j: float | None = None, scores: list | None = None) -> Sized:
    """Unit, base and bits from the needs; then the design file's values and the predicted figures."""
    # Relative mirror current at each point against tt: the unit's width cancels.
    probe_dac, probe_reference = reference_for(request, table, 40e-6, stack_j)
    probe = {**values, "dac": {**values["dac"], **probe_dac, "base_ng": 1}, "reference": probe_reference}
    unit_tt = unit_current(probe, table, "tt", "typ", 22.0)
    for need in needs:
        need["relative"] = unit_current(probe, table, need["process"], need["res"], 22.0) / unit_tt
    least = min(need["id_low"] / need["relative"] for need in needs)
    most = max(need["id_high"] / need["relative"] for need in needs)

    # Base from the step: Gneg moves as I^e, so one unit at a point's least code is e / n of Gneg there.
    # The estimate can fall a little short where e changes over a need's span: the base then grows
    # until the largest step over the codes the needs span meets the limit.
    generator = Generator(values, table, rg_ohm=rg_ohm)
    base = max(math.ceil(elasticity(generator, need["process"], 22.0, need["id_low"], need["cap"]) / request.step
                         * least * need["relative"] / need["id_low"]) for need in needs)
    plain = values
    for _ in range(40):
        i_unit = least / base
        # The drawn reference rounds the unit and the stack, which moves each point's mirror current a
        # little against the probe's: the unit shrinks until code 0 lies below every need less the margin.
        for _ in range(4):
            bits = math.ceil(math.log2(most / i_unit - base + 1))
            if bits > request.max_bits:
                raise DesignError(f"dac: the needs span {most / least:.2f} times, which a step of {request.step:.1%} "
                                  f"and {request.max_bits} bits can't cover")
            dac, reference = reference_for(request, table, i_unit, stack_j)
            dac.update(base_ng=base, bits=bits, switch_l_m=size.si(request.switch_l_nm * 1e-9),
                       switch_finger_w_m=size.si(request.switch_finger_w_um * 1e-6))
            gate = gate_rppd(rg_ohm) if rg_ohm > 0 else None
            values = {**plain, "dac": dac, "reference": reference,
                      "dac_dummy": {**plain["dac_dummy"], "l_m": dac["l_m"], "finger_w_m": dac["finger_w_m"]}}
            if gate:
                values["gate"] = gate
            over = max(code_current(values, table, need["process"], need["res"], 22.0, 0) / need["id_low"]
                       for need in needs)
            if over <= 1:
                break
            i_unit /= over * 1.001
        generator = Generator(values, table)
        trim, step_worst, step_any = trim_codes(values, table, generator, needs)
        if step_worst[0] <= request.step:
            break
        base += 1
    else:
        raise DesignError(f"dac: no base up to {base} keeps the step within {request.step:.1%}")
    if gate:
        rg_ohm = rppd_ohms(gate["rppd_w_m"] * 1e6, gate["rppd_l_m"] * 1e6)
    top = 2 ** bits - 1

    # Gneg at the lowest, middle and highest code at every corner and temperature
    predicted = []
    for corner, (process, res, cap) in CORNERS.items():
        for temp in TEMPS:
            row = {"corner": corner, "temp_c": temp}
            for name, code in (("low", 0), ("middle", 2 ** (bits - 1)), ("high", top)):
                current = code_current(values, table, process, res, temp, code)
                if current < generator.current_range(process, temp)[0]:
                    row[name] = {"code": code, "id_a": current, "below": True}     # below the table
                    continue
                found = generator.at(process, temp, current, cap)
                row[name] = {"code": code, "id_a": current, "gneg_s": found["gneg_s"], "a": found["a"],
                             "cadd_f": found["cadd_f"], "dgneg_dgm": found["dgneg_dgm"]}
            predicted.append(row)

    # rising branch at every code: a grows with the current, so the highest code is the test
    for row in predicted:
        if row["high"]["dgneg_dgm"] >= 0:
            raise DesignError(f"rising branch: at {row['corner']} {row['temp_c']:g} C the highest code is past the peak "
                              f"of |Gneg| (a = {row['high']['a']:.3f})")

    # tracking at each point's own 22 C code, and the supply at the worst point (ss 100 C at its code)
    tracked = []
    for need, found in zip(needs, trim):
        if found["code"] is None:
            continue
        for temp in (TEMPS[0], TEMPS[-1]):
            tracked.append({"label": need["label"], "code": found["code"], "temp_c": temp,
                            **tracking_error(filt, generator, table, values, need, found["id_a"], temp)})
    ss_trim = next(found for found in trim if found["label"] == "ss")
    worst = None
    if ss_trim["code"] is not None:
        hot = bias(values, table, "ss", "wcs", TEMPS[-1], ss_trim["code"])
        worst = {"code": ss_trim["code"], "id_a": hot.id_a, "supply_a": hot.supply_a}
        if worst["supply_a"] > request.limit_a:
            raise DesignError(f"supply current: {worst['supply_a'] * 1e3:.2f} mA at ss 100 C at the ss code "
                              f"{ss_trim['code']} is above the limit of {request.limit_a * 1e3:.2f} mA")

    # how far the DAC's ends reach past each 22 C need, against the margin asked on both sides
    for need, found in zip(needs, trim):
        ends = [generator.at(need["process"], 22.0, code_current(values, table, need["process"], need["res"], 22.0, c),
                             need["cap"])["gneg_s"] for c in (0, top)]
        found["reach"] = (1 - ends[0] / need["gneg_s"], ends[1] / need["gneg_s"] - 1)

    tt_trim = next(found for found in trim if found["label"] == "tt")
    values["gneg_target_s"] = size.si(target["gneg_s"])
    values["generator"]["id_a"] = size.si(tt_trim.get("id_a", 0.0))
    values["trim"] = {"margin": request.margin, "step": request.step, "rolloff": request.rolloff,
                      "code_tt22": tt_trim["code"], "code_ss22": ss_trim["code"]}
    values["predicted"] = [{"corner": row["corner"], "temp_c": row["temp_c"],
                            **{f"gneg_{name}_s": size.si(row[name]["gneg_s"]) for name in ("low", "middle", "high")
                               if "gneg_s" in row[name]}}
                           for row in predicted]
    return Sized(values, rg_ohm, target, needs, trim, predicted, step_worst, step_any, request,
                 tracked, worst, stack_j, scores or [])


def trim_codes(values: dict, table: size.Table, generator: Generator, needs: list) -> tuple[list, tuple, tuple]:
    """The code each 22 C point's trim would pick, and the largest step over the codes its needs span
    (margin included) and over every code. A code whose current lies below the table has no Gneg here:
    it reaches no need and takes no step."""
    top = 2 ** values["dac"]["bits"] - 1
    trim, step_worst, step_any = [], (0.0, None, None), (0.0, None, None)
    for need in needs:
        least = generator.current_range(need["process"], 22.0)[0]
        currents = [code_current(values, table, need["process"], need["res"], 22.0, c) for c in range(top + 1)]
        gneg = [generator.at(need["process"], 22.0, current, need["cap"])["gneg_s"] if current >= least else None
                for current in currents]
        code = next((c for c in range(top + 1) if gneg[c] is not None and gneg[c] <= need["gneg_s"]), None)
        found = {"label": need["label"], "code": code, "gloss_s": need["gloss_s"], "need_s": need["gneg_s"]}
        if code is not None:
            found.update(gneg_s=gneg[code], x=-gneg[code] / need["gloss_s"], id_a=currents[code])
        trim.append(found)
        for c in range(top):
            if gneg[c] is None:
                continue
            step = gneg[c + 1] / gneg[c] - 1
            if step > step_any[0]:
                step_any = (step, need["label"], c)
            if need["id_low"] <= currents[c + 1] and currents[c] <= need["id_high"] and step > step_worst[0]:
                step_worst = (step, need["label"], c)
    return trim, step_worst, step_any


def elasticity(generator: Generator, process: str, temp_c: float, id_a: float, cap: str) -> float:
    """d ln|Gneg| / d ln I at a point (at the table's least current when the point lies below it)."""
    id_a = max(id_a, generator.current_range(process, temp_c)[0] / 0.99 * (1 + 1e-9))
    low = generator.at(process, temp_c, id_a * 0.99, cap)["gneg_s"]
    high = generator.at(process, temp_c, id_a * 1.01, cap)["gneg_s"]
    return math.log(high / low) / math.log(1.01 / 0.99)


def report(sized: Sized) -> str:
    """The sizing in Markdown: the core and its reason, the gate rppd, the DAC and its predictions."""
    v, request = sized.values, sized.request
    g, k, r = v["generator"], v["dac"], v["reference"]
    top = 2 ** k["bits"] - 1
    target = sized.target
    lines = [
        f"The core is sized at the filter's worst need, {target['gneg_s'] * 1e3:.3f} mS at "
        f"{target['label']} {target['temp_c']:g} C, at {target['id_a'] * 1e3:.3f} mA per generator "
        f"(the specification's {request.limit_a * 1e3:g} mA less 0.15 mA for the reference) with gm = {request.a_design:g} "
        "w (C1' + C2') there.",
        "",
        "| part | size |",
        "|---|---|",
        f"| generators M1A, M1B | W = {g['finger_w_m'] * g['ng'] * 1e6:g} um ({g['ng']} x {g['finger_w_m'] * 1e6:g} um), "
        f"L = {g['l_m'] * 1e9:g} nm |",
        f"| C1, C2 | cap_cmim {v['c1']['w_m'] * 1e6:g} and {v['c2']['w_m'] * 1e6:g} um square "
        f"({cmim_farads(v['c1']) * 1e12:.3f} and {cmim_farads(v['c2']) * 1e12:.3f} pF) |",
    ]
    if v.get("gate"):
        gate = v["gate"]
        lines.append(f"| gate rppd RGA, RGB | w {gate['rppd_w_m'] * 1e6:g} um, l {gate['rppd_l_m'] * 1e6:g} um "
                     f"({sized.rg_ohm:.1f} ohm) |")
    lines += [
        f"| DAC unit | one finger of {k['finger_w_m'] * 1e6:g} um, L = {k['l_m'] * 1e9:g} nm |",
        f"| DAC | base {k['base_ng']} units, {k['bits']} bits (codes 0 to {top}), switches "
        f"{k['switch_finger_w_m'] * 1e6:g} um per unit at L = {k['switch_l_m'] * 1e9:g} nm |",
        f"| reference | {r['ng']} units, Iref {r['i_ref_a'] * 1e6:.1f} uA, rppd w {r['rppd_w_m'] * 1e6:g} um, "
        f"l {r['rppd_l_m'] * 1e6:g} um |",
    ]
    stack = r.get("stack")
    if stack:
        lines.append(f"| tracking stack MS0, MS1 | {stack['count']} diodes, each W = {stack['finger_w_m'] * stack['ng'] * 1e6:g} um "
                     f"({stack['ng']} x {stack['finger_w_m'] * 1e6:g} um), L = {stack['l_m'] * 1e9:g} nm, "
                     f"{sized.stack_j:g} uA/um at tt 22 C |")
    lines += [
        "",
        f"The gate rppd is chosen so that |Gneg| at 3.5 GHz is {request.rolloff:g} of |Gneg| at 1.9 GHz at tt 22 C "
        "at the tt trim current.",
        "",
        f"The DAC is to cover the 22 C needs, each moved by the margin ({request.margin:.1%}) both ways. The base sets the step: over the "
        f"codes that the needs span, the largest step between adjacent codes is {sized.step_worst[0]:.2%} of Gneg "
        f"({sized.step_worst[1]}, code {sized.step_worst[2]} to {sized.step_worst[2] + 1}), for a limit of "
        f"{request.step:.1%}; over every code at these points it is {sized.step_any[0]:.2%} "
        f"({sized.step_any[1]}, code {sized.step_any[2]} to {sized.step_any[2] + 1}). At the highest code "
        f"a = gm/(w (C1' + C2')) reaches {max(row['high']['a'] for row in sized.predicted if 'a' in row['high']):.3f} "
        "(those codes lie past every need), and |Gneg| rises with the current at every code.",
        "",
        "| point (22 C) | Gloss (mS) | Gneg needed (mS) | current needed (mA), less margin to more | "
        "mirror current vs tt | code the trim picks | x there | code 0 under, top code over the need |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for need, trim in zip(sized.needs, sized.trim):
        code = "none" if trim["code"] is None else str(trim["code"])
        x = f"{trim['x']:.3f}" if trim.get("x") is not None else "-"
        edge = " (at most: below the table)" if need["table_edge"] else ""
        lines.append(f"| {need['label']} | {need['gloss_s'] * 1e3:.3f} | {need['gneg_s'] * 1e3:.3f} | "
                     f"{need['id_low'] * 1e3:.3f}{edge} to {need['id_high'] * 1e3:.3f} | {need['relative']:.3f} | "
                     f"{code} | {x} | {trim['reach'][0]:.1%}, {trim['reach'][1]:.1%} |")
    if stack:
        lines += ["", "The reference's current is (VDD - V_NB - the stack's Vgs) / R: the stacked weak-inversion diodes' Vgs "
                  "falls with temperature, so the mirror's current rises, and the stack's density is the one whose tracking "
                  "error, x(T)/x(22 C) at each 22 C point's needed current, lies closest to 1 at its worst:", "",
                  "| stack density (uA/um) | worst abs(ln(x(T)/x(22 C))) |", "|---|---|"]
        lines += [f"| {stack_j:g} | {score:.3f} |" for score, stack_j, _ in sized.scores]
    if sized.tracked:
        lines += ["", "Tracking at each 22 C point's own code (the code held, the spiral model's loss at -30 and 100 C):", "",
                  "| point | code | T (C) | current vs 22 C | x at 22 C | x at T | x(T)/x(22 C) |",
                  "|---|---|---|---|---|---|---|"]
        lines += [f"| {t['label']} | {t['code']} | {t['temp_c']:g} | {t['ratio']:.3f} | {t['x22']:.3f} | {t['x']:.3f} | "
                  f"{t['error']:.3f} |" for t in sized.tracked]
    if sized.worst:
        w = sized.worst
        verdict = "within it" if w["supply_a"] <= request.budget_a else (
            f"over it, within the specification's {request.limit_a * 1e3:g} mA")
        lines += ["", f"At the worst point, ss 100 C at the ss code {w['code']}, the pair and its reference draw "
                  f"{w['supply_a'] * 1e3:.2f} mA: the budget is {request.budget_a * 1e3:g} mA, and this is {verdict}."]
    lines += ["", "Predicted at the lowest, middle and highest code, with the reference as drawn:", "",
              "| corner | T (C) | I low (mA) | Gneg low (mS) | I middle (mA) | Gneg middle (mS) | a middle | "
              "I high (mA) | Gneg high (mS) | a high |",
              "|---|---|---|---|---|---|---|---|---|---|"]

    def cells(point, with_a):
        if point.get("below"):
            return [f"{point['id_a'] * 1e3:.3f}", "below the table"] + (["-"] if with_a else [])
        return [f"{point['id_a'] * 1e3:.3f}", f"{point['gneg_s'] * 1e3:.3f}"] + ([f"{point['a']:.3f}"] if with_a else [])

    for row in sized.predicted:
        parts = [row["corner"], f"{row['temp_c']:g}", *cells(row["low"], False), *cells(row["middle"], True),
                 *cells(row["high"], True)]
        lines.append("| " + " | ".join(parts) + " |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tatra negres", description="size the negres pair for a sized filter")
    parser.add_argument("--filter", required=True, help="the filter's design file (tatra size)")
    parser.add_argument("--budget", default="4.5e-3", help="the filter's supply at its modelled worst point, A")
    parser.add_argument("--limit", default="5e-3", help="the supply at which the core meets the worst need, A")
    parser.add_argument("--a", default="0.4", help="gm / (w (C1' + C2')) at the worst point, at most 0.5")
    parser.add_argument("--rolloff", default="0.7", help="|Gneg(3.5 GHz)| / |Gneg(1.9 GHz)| at tt 22 C")
    parser.add_argument("--step", default="0.036", help="largest Gneg step between adjacent codes, a share")
    parser.add_argument("--margin", default="0.115", help="on each need, a share (spiral model and mismatch)")
    parser.add_argument("--kit", default=design.KIT)
    parser.add_argument("--table", default=str(size.TABLE))
    parser.add_argument("--doc", help="a Markdown file whose sizing block is replaced")
    parser.add_argument("-o", "--output", help="design file to write (YAML)")
    parser.add_argument("--force", action="store_true", help="overwrite an existing output")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(design.numbers_joined(argv))
    try:
        design.check_kit(args.kit)
        numbers = {}
        for name in ("budget", "limit", "a", "rolloff", "step", "margin"):
            try:
                numbers[name] = float(getattr(args, name))
            except ValueError:
                raise DesignError(f"{name}: {getattr(args, name)!r} is not a number") from None
        request = Request(budget_a=numbers["budget"], limit_a=numbers["limit"], a_design=numbers["a"], rolloff=numbers["rolloff"],
                          step=numbers["step"], margin=numbers["margin"])
        sized = size_for(args.filter, request, size.Table(args.table))
        text = report(sized)
        command = "tatra negres " + " ".join(argv)
        if args.output:
            design.save(args.output, sized.values, f"negres generator pair, written by: {command}", force=args.force)
        if args.doc:
            from tatra.negres.study import StudyError, replace_block
            try:
                replace_block(Path(args.doc), "<!-- negres sizing: begin -->", "<!-- negres sizing: end -->",
                              f"Written by `{command}`.\n\n{text}")
            except StudyError as error:
                raise DesignError(str(error)) from None
    except DesignError as error:
        print(f"tatra negres: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
