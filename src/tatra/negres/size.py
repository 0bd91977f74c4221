"""The generator's figures from the project's sg13_lv_nmos table: gm, gmb, gds and the device capacitances
at a current density, interpolated in log(density), and Gneg, Cadd and a of a generator of given width,
caps and gate resistor through the exact derivation (tatra.negres.derive). The sizer is tatra.negres.dac.
"""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from tatra.design import DesignError
from tatra.negres import derive

TABLE = Path(__file__).resolve().parents[3] / "data" / "sg13_lv_nmos_gmid.csv"
VDD = 1.2
A_MAX = 0.5
CMIM_F_PER_UM2 = 1.5e-15          # cap_cmim area capacitance, kit model (cornerCAP.lib, typical)
CMIM_F_PER_UM = 40e-18            # cap_cmim perimeter capacitance, kit model
RPPD_OHM_PER_SQ = 260.0           # rppd sheet resistance, kit model (cornerRES.lib, typical)
RPPD_END_OHM_M = 35e-6            # rppd head resistance times width, kit model (rzspec)
# rppd sheet resistance at the res corners (cornerRES.lib)
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}


class Table:
    """sg13_lv_nmos figures from the project's characterisation, interpolated in log(current density)."""

    def __init__(self, path: str | Path = TABLE):
        path = Path(path)
        if not path.is_file():
            raise DesignError(f"table: {path} does not exist; make data/sg13_lv_nmos_gmid.csv")
        self.rows: dict[tuple, dict[float, dict[str, float]]] = {}
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
        for row in csv.DictReader(lines):
            try:
                key = (row["corner"], float(row["temp_c"]), row["bias"], int(row["l_nm"]))
                values = {name: float(value) for name, value in row.items() if name not in
                          ("corner", "temp_c", "bias", "l_nm") and value not in ("", None)}
            except (KeyError, ValueError, TypeError):
                raise DesignError(f"table: {path} has a garbled line: {row}") from None
            self.rows.setdefault(key, {})[values.pop("j_ua_per_um")] = values
        if not self.rows:
            raise DesignError(f"table: {path} holds no points")

    def at(self, corner, temp, bias, l_nm, j_ua_per_um, figure, power: bool = False) -> float:
        """A figure at a density, linear in log(density); with power, linear in log(figure) too, which
        follows a conductance that grows as a power of the current (gm in moderate inversion) far closer
        between the table's points a factor of 2 apart."""
        points = self.rows.get((corner, float(temp), bias, int(l_nm)))
        if not points:
            raise DesignError(f"table: no {bias} points at L = {l_nm} nm, {corner}, {temp} C")
        densities = sorted(points)
        if not densities[0] <= j_ua_per_um <= densities[-1]:
            raise DesignError(f"current density {j_ua_per_um:.3g} uA/um lies outside the table "
                              f"({densities[0]:g} to {densities[-1]:g}) at L = {l_nm} nm")
        upper = next(i for i, j in enumerate(densities) if j >= j_ua_per_um)
        lower = max(upper - 1, 0)
        j0, j1 = densities[lower], densities[upper]
        v0, v1 = points[j0][figure], points[j1][figure]
        if j1 == j0:
            return v0
        t = (math.log(j_ua_per_um) - math.log(j0)) / (math.log(j1) - math.log(j0))
        if power and v0 > 0 and v1 > 0:
            return math.exp(math.log(v0) + t * (math.log(v1) - math.log(v0)))
        return v0 + t * (v1 - v0)

    def lowest_density(self, l_nm: int) -> float:
        return min(min(points) for key, points in self.rows.items() if key[2] == "generator" and key[3] == l_nm)

    def highest_density(self, l_nm: int) -> float:
        return max(max(points) for key, points in self.rows.items() if key[2] == "generator" and key[3] == l_nm)

    def inverse(self, corner, temp, bias, l_nm, figure, value) -> float:
        """The density at which a rising figure takes this value."""
        densities = sorted(self.rows[(corner, float(temp), bias, int(l_nm))])
        low, high = densities[0], densities[-1]
        if not self.at(corner, temp, bias, l_nm, low, figure) <= value <= self.at(corner, temp, bias, l_nm, high, figure):
            raise DesignError(f"{figure} = {value:.4g} lies outside the table at L = {l_nm} nm")
        for _ in range(60):
            middle = math.sqrt(low * high)
            if self.at(corner, temp, bias, l_nm, middle, figure) < value:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)


@dataclass
class Request:
    gneg_s: float = -3.1e-3
    f0_hz: float = 1.9e9
    id_a: float = 1.3e-3          # per generator
    imax_a: float = 1.5e-3        # per generator
    gen_l_nm: int = 130
    finger_w_um: float = 5.0
    a_design: float = 0.4


def generator_at(request: Request, table: Table, w_um: float, go_s: float, c1_f: float | None, c2_f: float | None,
                 corner="tt", temp=22.0, id_a=None, rg_ohm: float = 0.0, tail_w_um: float = 0.0) -> dict:
    """Gneg, Cadd, dGneg/dgm and a of a generator of width w_um, with rg_ohm from the node to its gate;
    caps from a_design when not given. tail_w_um of the tail's drains (switches and base mirror) hang on
    the source, each a junction and an overlap to a gate at AC ground."""
    id_a = id_a or request.id_a
    j = id_a * 1e6 / w_um
    device = {name: table.at(corner, temp, "generator", request.gen_l_nm, j, f"{name}_per_um", power=True) * w_um
              for name in ("gm", "gmb", "gds", "cgs", "cgd", "csb")}
    device["csb"] += tail_farads(table, corner, temp, request.gen_l_nm, tail_w_um)
    omega = 2 * math.pi * request.f0_hz
    if c1_f is None:
        total = device["gm"] / (request.a_design * omega)
        c1_f, c2_f = total / 2 - device["cgs"], total / 2 - device["csb"]
    found = derive.figures(request.f0_hz, device["gm"], c1_f, c2_f, device["gmb"], device["gds"], go_s,
                           device["cgs"], device["csb"], max(device["cgd"], 0.0), rg_ohm=rg_ohm)
    a = device["gm"] / (omega * (c1_f + device["cgs"] + c2_f + device["csb"]))
    return {**found, **device, "a": a, "c1_f": c1_f, "c2_f": c2_f, "j": j,
            "vs": table.at(corner, temp, "generator", request.gen_l_nm, j, "vs")}


def tail_width_um(dac: dict) -> float:
    """The tail's drain width on a generator's source: the base mirror and every switch."""
    return (dac["base_ng"] * dac["finger_w_m"] + (2 ** dac["bits"] - 1) * dac["switch_finger_w_m"]) * 1e6


def tail_farads(table: Table, corner: str, temp: float, l_nm: int, tail_w_um: float) -> float:
    """The tail's drains on a generator's source: a junction and a gate overlap per um, read at 1 uA/um."""
    return tail_w_um * sum(table.at(corner, temp, "generator", l_nm, 1.0, f"{name}_per_um") for name in ("csb", "cgd"))


def cmim_side_um(capacitance_f: float) -> float:
    """Side of a square cap_cmim of this capacitance (area and perimeter terms), on the 5 nm grid."""
    a, b = CMIM_F_PER_UM2, 4 * CMIM_F_PER_UM
    side = (-b + math.sqrt(b * b + 4 * a * capacitance_f)) / (2 * a)
    if side > 75:
        raise DesignError(f"C = {capacitance_f * 1e12:.3g} pF needs a cap_cmim side of {side:.1f} um, above 75 um (MIM.g)")
    return round(side / 0.005) * 0.005


def rppd_ohms(w_um: float, l_um: float, corner: str = "typ") -> float:
    """rppd body and heads, the kit model's form, at a res corner."""
    scale = RPPD_SHEET[corner] / RPPD_SHEET["typ"]
    return scale * (RPPD_OHM_PER_SQ * l_um / (w_um + 0.006) + 2 * RPPD_END_OHM_M / (w_um * 1e-6))


def rppd_length_um(ohms: float, w_um: float) -> float:
    """The body length of an rppd of this width and typical resistance, the inverse of rppd_ohms."""
    return (ohms - 2 * RPPD_END_OHM_M / (w_um * 1e-6)) * (w_um + 0.006) / RPPD_OHM_PER_SQ


def si(value: float) -> float:
    """A value rounded to 6 significant digits, so that the design file reads cleanly."""
    return float(f"{value:.6g}")
