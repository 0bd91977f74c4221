"""Sizing of the negres generator pair: from a Gneg target at f0 to C1, C2, W, L, fingers, tail current,
mirror ratio and the rppd reference (architecture section 3.3).

Steps, at tt 22 C from the project's sg13_lv_nmos table (data/sg13_lv_nmos_gmid.csv):
1. Mirror: output device of L = mirror_l, fingers of finger_w, at about mirror_j uA/um; reference of
   1/ratio of its fingers. The reference density is the one whose output device, at 0.6 V drain, carries
   the generator current; rppd = (VDD - Vgs,ref) / Iref.
2. Generator: for widths of 4-finger steps, from the density Id/W: gm, gmb, gds, Cgs, Csb, Cgd. The
   feedback caps are set by the rising-branch margin a = gm / (w (C1' + C2')) = a_design, C1' = C2'
   (equal caps give the most |Gneg| for a given sum). The narrowest width whose exact Gneg (tatra.negres.
   derive, with gmb, gds, the tail's go and the device capacitances) reaches the target is taken.
3. Refused: a target beyond every width at the current budget, a_design above a_max = 0.5 (past the
   rising branch's margin, DR-5), a current above imax, f0 or the target of the wrong sign.
"""
from __future__ import annotations

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from tatra import design
from tatra.design import DesignError
from tatra.negres import derive

TABLE = Path(__file__).resolve().parents[3] / "data" / "sg13_lv_nmos_gmid.csv"
VDD = 1.2
A_MAX = 0.5
CMIM_F_PER_UM2 = 1.5e-15          # cap_cmim area capacitance, kit model (cornerCAP.lib, typical)
CMIM_F_PER_UM = 40e-18            # cap_cmim perimeter capacitance, kit model
RPPD_OHM_PER_SQ = 260.0           # rppd sheet resistance, kit model (cornerRES.lib, typical)
RPPD_END_OHM_M = 35e-6            # rppd head resistance times width, kit model (rzspec)
CORNER_POINTS = [(corner, temp) for corner in ("tt", "ss", "ff") for temp in (-30.0, 22.0, 100.0)]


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

    def at(self, corner, temp, bias, l_nm, j_ua_per_um, figure) -> float:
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
        return v0 + t * (v1 - v0)

    def lowest_density(self, l_nm: int) -> float:
        return min(min(points) for key, points in self.rows.items() if key[2] == "generator" and key[3] == l_nm)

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
    mirror_l_nm: int = 1000
    mirror_j: float = 8.0         # uA/um in the mirror's output device
    ratio: int = 8


def check(request: Request) -> None:
    if not (isinstance(request.f0_hz, (int, float)) and math.isfinite(request.f0_hz) and request.f0_hz > 0):
        raise DesignError(f"f0: {request.f0_hz!r} must be a frequency above 0 Hz")
    if not (isinstance(request.gneg_s, (int, float)) and math.isfinite(request.gneg_s) and request.gneg_s < 0):
        raise DesignError(f"gneg: {request.gneg_s!r} must be a negative conductance in S (for example -3.1e-3)")
    if not 0 < request.id_a <= request.imax_a:
        raise DesignError(f"id: {request.id_a!r} A must lie above 0 and at most imax = {request.imax_a:g} A")
    if not 0 < request.a_design <= A_MAX:
        raise DesignError(f"a: {request.a_design!r} must lie above 0 and at most {A_MAX} (gm <= 0.5 w (C1 + C2), DR-5)")
    if request.ratio < 1 or int(request.ratio) != request.ratio:
        raise DesignError(f"ratio: {request.ratio!r} must be a whole number of 1 or more")


def mirror(request: Request, table: Table) -> dict:
    fw = request.finger_w_um
    step = 4 // math.gcd(request.ratio, 4)                 # the tail is drawn as four equal quarters
    ng_ref = step * max(1, round(request.id_a * 1e6 / (request.ratio * request.mirror_j * fw * step)))
    ng_tail = ng_ref * request.ratio
    w_tail, w_ref = ng_tail * fw, ng_ref * fw
    j_out = request.id_a * 1e6 / w_tail
    j_ref = table.inverse("tt", 22, "diode", request.mirror_l_nm, "jout_ua_per_um", j_out)
    i_ref = j_ref * w_ref * 1e-6
    vgs = table.at("tt", 22, "diode", request.mirror_l_nm, j_ref, "vgs")
    resistance = (VDD - vgs) / i_ref
    rppd_w = 1.0
    rppd_l = (resistance - 2 * RPPD_END_OHM_M / (rppd_w * 1e-6)) * (rppd_w + 0.006) / RPPD_OHM_PER_SQ
    return {"ng_tail": ng_tail, "ng_ref": ng_ref, "j_ref": j_ref, "i_ref_a": i_ref, "vgs_ref": vgs,
            "r_ref_ohm": resistance, "rppd_w_um": rppd_w, "rppd_l_um": round(rppd_l / 0.005) * 0.005,
            "go_s": table.at("tt", 22, "diode", request.mirror_l_nm, j_ref, "gout_per_um") * w_tail}


def generator_at(request: Request, table: Table, w_um: float, go_s: float, c1_f: float | None, c2_f: float | None,
                 corner="tt", temp=22.0, id_a=None) -> dict:
    """Gneg, Cadd, dGneg/dgm and a of a generator of width w_um; caps from a_design when not given."""
    id_a = id_a or request.id_a
    j = id_a * 1e6 / w_um
    device = {name: table.at(corner, temp, "generator", request.gen_l_nm, j, f"{name}_per_um") * w_um
              for name in ("gm", "gmb", "gds", "cgs", "cgd", "csb")}
    omega = 2 * math.pi * request.f0_hz
    if c1_f is None:
        total = device["gm"] / (request.a_design * omega)
        c1_f, c2_f = total / 2 - device["cgs"], total / 2 - device["csb"]
    found = derive.figures(request.f0_hz, device["gm"], c1_f, c2_f, device["gmb"], device["gds"], go_s,
                           device["cgs"], device["csb"], max(device["cgd"], 0.0))
    a = device["gm"] / (omega * (c1_f + device["cgs"] + c2_f + device["csb"]))
    return {**found, **device, "a": a, "c1_f": c1_f, "c2_f": c2_f, "j": j,
            "vs": table.at(corner, temp, "generator", request.gen_l_nm, j, "vs")}


def cmim_side_um(capacitance_f: float) -> float:
    """Side of a square cap_cmim of this capacitance (area and perimeter terms), on the 5 nm grid."""
    a, b = CMIM_F_PER_UM2, 4 * CMIM_F_PER_UM
    side = (-b + math.sqrt(b * b + 4 * a * capacitance_f)) / (2 * a)
    if side > 75:
        raise DesignError(f"C = {capacitance_f * 1e12:.3g} pF needs a cap_cmim side of {side:.1f} um, above 75 um (MIM.g)")
    return round(side / 0.005) * 0.005


def si(value: float) -> float:
    """A value rounded to 6 significant digits, so that the design file reads cleanly."""
    return float(f"{value:.6g}")


def size(request: Request, table: Table | None = None) -> dict:
    check(request)
    table = table or Table()
    bias = mirror(request, table)
    fw = request.finger_w_um
    chosen, best = None, 0.0
    for ng in range(8, 401, 4):
        if request.id_a * 1e6 / (ng * fw) < table.lowest_density(request.gen_l_nm):
            break
        found = generator_at(request, table, ng * fw, bias["go_s"], None, None)
        if found["c1_f"] <= 0 or found["c2_f"] <= 0:
            continue
        best = min(best, found["gneg_s"])
        if found["gneg_s"] <= request.gneg_s:
            chosen = (ng, found)
            break
    if chosen is None:
        raise DesignError(f"gneg: {request.gneg_s * 1e3:.4g} mS can't be reached with {request.id_a * 1e3:.3g} mA per "
                          f"generator while gm <= {request.a_design:g} w (C1 + C2) (rising branch, DR-5); the most is "
                          f"{best * 1e3:.4g} mS; give more current or a smaller target")
    ng, found = chosen
    side1, side2 = cmim_side_um(found["c1_f"]), cmim_side_um(found["c2_f"])
    return {
        "schema": design.SCHEMA, "kit": design.KIT, "cell": "negres",
        "f0_hz": si(request.f0_hz), "gneg_target_s": si(request.gneg_s),
        "generator": {"model": "sg13_lv_nmos", "l_m": si(request.gen_l_nm * 1e-9), "finger_w_m": si(fw * 1e-6), "ng": ng,
                      "id_a": si(request.id_a), "a_design": si(request.a_design)},
        "tail": {"model": "sg13_lv_nmos", "l_m": si(request.mirror_l_nm * 1e-9), "finger_w_m": si(fw * 1e-6),
                 "ng": bias["ng_tail"]},
        "reference": {"model": "sg13_lv_nmos", "l_m": si(request.mirror_l_nm * 1e-9), "finger_w_m": si(fw * 1e-6),
                      "ng": bias["ng_ref"], "i_ref_a": si(bias["i_ref_a"]),
                      "rppd_w_m": si(bias["rppd_w_um"] * 1e-6), "rppd_l_m": si(bias["rppd_l_um"] * 1e-6),
                      "rppd_b": 0},
        "c1": {"w_m": si(side1 * 1e-6), "l_m": si(side1 * 1e-6)},
        "c2": {"w_m": si(side2 * 1e-6), "l_m": si(side2 * 1e-6)},
        "dummy": {"model": "sg13_lv_nmos", "l_m": si(request.gen_l_nm * 1e-9), "finger_w_m": si(fw * 1e-6), "ng": 2},
    }


def report(request: Request, values: dict, table: Table | None = None) -> str:
    """Predicted figures at every corner and temperature, from the table, at the design current."""
    table = table or Table()
    bias = mirror(request, table)
    g = values["generator"]
    w_um = g["finger_w_m"] * g["ng"] * 1e6
    c1 = cmim_farads(values["c1"])
    c2 = cmim_farads(values["c2"])
    lines = [f"negres sizing: Gneg target {request.gneg_s * 1e3:.3g} mS at {request.f0_hz / 1e9:.4g} GHz, "
             f"{request.id_a * 1e3:.3g} mA per generator (table: data/sg13_lv_nmos_gmid.csv)",
             f"generator W = {w_um:g} um ({g['ng']} x {g['finger_w_m'] * 1e6:g} um), L = {g['l_m'] * 1e9:g} nm; "
             f"C1 = {c1 * 1e12:.3f} pF, C2 = {c2 * 1e12:.3f} pF (cap_cmim {values['c1']['w_m'] * 1e6:g} and "
             f"{values['c2']['w_m'] * 1e6:g} um square)",
             f"mirror: tail {values['tail']['ng']} x {g['finger_w_m'] * 1e6:g} um, reference {values['reference']['ng']} fingers, "
             f"L = {values['tail']['l_m'] * 1e9:g} nm; Iref = {bias['i_ref_a'] * 1e6:.1f} uA, rppd = {bias['r_ref_ohm']:.0f} ohm",
             "predicted at the design current (the mirror's spread over corners is measured by bench rneg):",
             "| corner | temp C | gm mS | a = gm/(w(C1+C2)) | Gneg mS | Cadd pF | dGneg/dgm |", "|---|---|---|---|---|---|---|"]
    for corner, temp in CORNER_POINTS:
        found = generator_at(request, table, w_um, bias["go_s"], c1, c2, corner, temp)
        lines.append(f"| {corner} | {temp:g} | {found['gm'] * 1e3:.2f} | {found['a']:.3f} | {found['gneg_s'] * 1e3:.3f} | "
                     f"{found['cadd_f'] * 1e12:.3f} | {found['dgneg_dgm']:.3f} |")
    return "\n".join(lines) + "\n"


def cmim_farads(cap: dict) -> float:
    w, l = cap["w_m"] * 1e6, cap["l_m"] * 1e6
    return CMIM_F_PER_UM2 * w * l + CMIM_F_PER_UM * 2 * (w + l)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tatra negres", description="size the negres generator pair")
    parser.add_argument("--gneg", type=str, default="-3.1e-3", help="Gneg target per generator, S (negative)")
    parser.add_argument("--f0", type=str, default="1.9e9", help="centre frequency, Hz")
    parser.add_argument("--id", type=str, default="1.3e-3", help="current per generator, A")
    parser.add_argument("--imax", type=str, default="1.5e-3", help="largest current per generator, A")
    parser.add_argument("--a", type=str, default="0.4", help="rising-branch margin gm / (w (C1 + C2)), at most 0.5")
    parser.add_argument("--kit", default=design.KIT)
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("-o", "--output", help="design file to write (YAML)")
    parser.add_argument("--force", action="store_true", help="overwrite an existing output")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(design.numbers_joined(argv))
    try:
        design.check_kit(args.kit)
        numbers = {}
        for name in ("gneg", "f0", "id", "imax", "a"):
            try:
                numbers[name] = float(getattr(args, name))
            except ValueError:
                raise DesignError(f"{name}: {getattr(args, name)!r} is not a number") from None
        request = Request(gneg_s=numbers["gneg"], f0_hz=numbers["f0"], id_a=numbers["id"], imax_a=numbers["imax"],
                          a_design=numbers["a"])
        table = Table(args.table)
        values = size(request, table)
        text = report(request, values, table)
        if args.output:
            command = "tatra negres " + " ".join(argv)
            design.save(args.output, values, f"negres generator pair, written by: {command}\n" + text.rstrip(),
                        force=args.force)
    except DesignError as error:
        print(f"tatra negres: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
