"""The tracking reference of negres: an rppd from VDD into a stack of weak-inversion NMOS diodes on the
tail's mirror diode, I = (VDD - V_NB - sum Vgs_stack) / R.

The stack's Vgs falls with temperature, so the current rises about as the spiral's loss does; the
current is solved from the project's sg13_lv_nmos table, with each stacked diode's Vgs read at its own
source voltage (body effect) and the rppd at its corner and temperature. Without a stack the branch is
the plain rppd mirror of the first cell.
"""
from __future__ import annotations

import math

from tatra.design import DesignError
from tatra.negres import size
from tatra.negres.chartable import STACK_L_NM, STACK_VSB_MV

RPPD_TC1 = 170e-6                 # rppd body, 1/K (resistors_mod.lib, res_rppd tc1)
RPPD_TC2 = 0.4e-6                 # 1/K^2 (tc2)
RPPD_TNOM_C = 21.0                # where the kit model's rppd meets its sheet value


def rppd_at(w_um: float, l_um: float, res: str, temp_c: float) -> float:
    """An rppd at a res corner and temperature: the body moves with the kit's tc1 and tc2."""
    dt = temp_c - RPPD_TNOM_C
    body = size.RPPD_SHEET[res] * l_um / (w_um + 0.006) * (1 + RPPD_TC1 * dt + RPPD_TC2 * dt * dt)
    heads = size.rppd_ohms(w_um, l_um, res) - size.RPPD_SHEET[res] * l_um / (w_um + 0.006)
    return body + heads


class OutsideStack(DesignError):
    def __init__(self, vsb: float, grid: list[float]):
        super().__init__(f"reference: a stacked diode's source at {vsb:.3f} V lies outside the table "
                         f"({grid[0]:g} to {grid[-1]:g} V)")
        self.vsb = vsb


def stack_vgs(table: size.Table, process: str, temp_c: float, j_ua_per_um: float, vsb: float) -> float:
    """Vgs of a stacked diode at a density with its source vsb above the bulk, linear between the
    table's source voltages."""
    grid = [mv / 1000 for mv in STACK_VSB_MV]
    if not grid[0] <= vsb <= grid[-1]:
        raise OutsideStack(vsb, grid)
    upper = next(i for i, v in enumerate(grid) if v >= vsb)
    lower = max(upper - 1, 0)
    values = [table.at(process, temp_c, f"stack{STACK_VSB_MV[i]}", STACK_L_NM, j_ua_per_um, "vgs") for i in (lower, upper)]
    if upper == lower:
        return values[0]
    t = (vsb - grid[lower]) / (grid[upper] - grid[lower])
    return values[0] + t * (values[1] - values[0])


def mirror_vgs(table: size.Table, process: str, temp_c: float, l_nm: int, j_ua_per_um: float,
               finger_w_um: float) -> float:
    """The mirror diode's Vgs at its own finger width, linear in 1/W between the table's 5 um and 2 um
    fingers (narrower fingers have a higher threshold); held at the ends outside that span."""
    wide = table.at(process, temp_c, "diode", l_nm, j_ua_per_um, "vgs")
    narrow = table.at(process, temp_c, "diode2", l_nm, j_ua_per_um, "vgs")
    share = (1 / finger_w_um - 1 / 5.0) / (1 / 2.0 - 1 / 5.0)
    return wide + min(max(share, 0.0), 1.0) * (narrow - wide)


def branch_voltage(reference: dict, table: size.Table, process: str, temp_c: float, current_a: float) -> float:
    """The voltage at the foot of the rppd: the mirror diode and the stack above it at this current."""
    l_nm = round(reference["l_m"] * 1e9)
    w_nb = reference["finger_w_m"] * reference["ng"] * 1e6
    volts = mirror_vgs(table, process, temp_c, l_nm, current_a * 1e6 / w_nb, reference["finger_w_m"] * 1e6)
    stack = reference.get("stack")
    if stack:
        w_s = stack["finger_w_m"] * stack["ng"] * 1e6
        for _ in range(stack["count"]):
            volts += stack_vgs(table, process, temp_c, current_a * 1e6 / w_s, volts)
    return volts


def current(reference: dict, table: size.Table, process: str, res: str, temp_c: float, vdd: float = size.VDD,
            steps: int = 60) -> float:
    """The branch current where (VDD - branch voltage) / R meets it, by bisection in log(current) over
    the densities the table holds for the mirror diode and the stack. A stacked diode's source above
    the table's source voltages counts as too much current, below them as too little."""
    resistance = rppd_at(reference["rppd_w_m"] * 1e6, reference["rppd_l_m"] * 1e6, res, temp_c)
    grid = (STACK_VSB_MV[0] / 1000, STACK_VSB_MV[-1] / 1000)

    def too_much(current_a: float) -> bool:
        try:
            return (vdd - branch_voltage(reference, table, process, temp_c, current_a)) / resistance < current_a
        except OutsideStack as outside:
            return outside.vsb > grid[1]

    low, high = span(reference, table, process, temp_c)
    if too_much(low):
        raise DesignError(f"reference: below the table's least current at {process} {temp_c:g} C, {vdd:g} V")
    if not too_much(high):
        raise DesignError(f"reference: above the table's greatest current at {process} {temp_c:g} C, {vdd:g} V")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        low, high = (low, middle) if too_much(middle) else (middle, high)
    found = math.sqrt(low * high)
    branch_voltage(reference, table, process, temp_c, found)     # inside the table at the answer
    return found


def span(reference: dict, table: size.Table, process: str, temp_c: float) -> tuple[float, float]:
    """The currents at which both the mirror diode and the stack lie inside the table."""
    l_nm = round(reference["l_m"] * 1e9)
    points = table.rows.get((process, float(temp_c), "diode", l_nm))
    if not points:
        raise DesignError(f"table: no diode points at L = {l_nm} nm, {process}, {temp_c:g} C")
    w_nb = reference["finger_w_m"] * reference["ng"] * 1e6
    low, high = min(points) * w_nb, max(points) * w_nb
    stack = reference.get("stack")
    if stack:
        w_s = stack["finger_w_m"] * stack["ng"] * 1e6
        densities = table.rows.get((process, float(temp_c), f"stack{STACK_VSB_MV[0]}", STACK_L_NM))
        if not densities:
            raise DesignError(f"table: no stacked-diode points at {process}, {temp_c:g} C")
        low, high = max(low, min(densities) * w_s), min(high, max(densities) * w_s)
    if not low < high:
        raise DesignError("reference: the mirror diode and the stack share no current range in the table")
    return low * 1e-6 * (1 + 1e-9), high * 1e-6 * (1 - 1e-9)


def resistance_for(reference: dict, table: size.Table, current_a: float) -> float:
    """The typical rppd (at 22 C) that sets the branch current at tt 22 C."""
    volts = branch_voltage(reference, table, "tt", 22.0, current_a)
    if not volts < size.VDD:
        raise DesignError(f"reference: the branch needs {volts:.3f} V at {current_a * 1e6:.1f} uA, above VDD")
    ohms = (size.VDD - volts) / current_a
    return ohms / (rppd_at(1.0, 100.0, "typ", 22.0) / size.rppd_ohms(1.0, 100.0, "typ"))
