"""bpf's schematic as a linear network, so that the solver predicts the circuit that is simulated and
not an ideal copy of it. Every element of the netlist is here at a corner, temperature and tail current:
the spiral's pi-model returned through its decaps and rppd feed, the cmim values as the kit models them,
the bond wire to the supply, negres's own supply node, and each generator as its small-signal model from
the project's sg13_lv_nmos table. S-parameters and natural modes come from the hand model's nodal matrices.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg

from tatra.design import DesignError
from tatra.negres import bias as dc
from tatra.negres import reference as tracking
from tatra.negres import size
from tatra.passives import spiral
from tatra.passives.mim import cmim_farads, drawn_farads
from tatra.synth import hand

BOND_H = 1e-9
# the sweep of the passband figures: 1 MHz steps over f0 +- 30 %
SPAN = 0.3


@dataclass(frozen=True)
class Point:
    """A corner as the schematic sees it: MOS process, res and cap models, spiral metal, temperature."""
    process: str
    res: str
    cap: str
    metal: str
    temp_c: float


CORNERS = {"tt": ("tt", "typ", "typ", "tt"), "ss": ("ss", "wcs", "wcs", "ss"), "ff": ("ff", "bcs", "bcs", "ff")}


def point(corner: str, temp_c: float) -> Point:
    if corner not in CORNERS:
        raise DesignError(f"corner: {corner!r}; allowed: {', '.join(CORNERS)}")
    return Point(*CORNERS[corner], float(temp_c))


def rppd(table: dict, res: str, temp_c: float, prefix: str = "rppd") -> float:
    return tracking.rppd_at(table[f"{prefix}_w_m"] * 1e6, table[f"{prefix}_l_m"] * 1e6, res, temp_c)


def supply_ohm(negres: dict, res: str, temp_c: float) -> float:
    return dc.supply_ohm(negres, res, temp_c)


def bias(negres: dict, table: size.Table, at: Point, code: float) -> dc.Bias:
    return dc.bias(negres, table, at.process, at.res, at.temp_c, code)


def top_code(negres: dict) -> int:
    return 2 ** negres["dac"]["bits"] - 1


def generator_parts(negres: dict, table: size.Table, at: Point, id_a: float, node: str, side: str,
                    drain: str = "vnr", scale: float = 1.0, rg_ohm: float | None = None) -> list[tuple]:
    """One generator's small-signal model: gate rppd, the NMOS as gm and gmb sources with gds, Cgs, Cgd
    and Csb, the feedback caps and the tail's output conductance. scale draws it that many times as wide
    at the same density (copies of the pair side by side, id_a their sum); rg_ohm, when given, replaces
    the design's gate rppd (0: none)."""
    g = negres["generator"]
    w_um = g["finger_w_m"] * g["ng"] * 1e6 * scale
    l_nm = round(g["l_m"] * 1e9)
    j = id_a * 1e6 / w_um
    device = {name: table.at(at.process, at.temp_c, "generator", l_nm, j, f"{name}_per_um", power=True) * w_um
              for name in ("gm", "gmb", "gds", "cgs", "cgd", "csb")}
    reference = negres["reference"]
    mirror_l = round(reference["l_m"] * 1e9)
    j_ref = reference["i_ref_a"] * 1e6 / (reference["ng"] * reference["finger_w_m"] * 1e6)
    go = id_a * table.at("tt", 22, "diode", mirror_l, j_ref, "gout_per_um") / (
        table.at("tt", 22, "diode", mirror_l, j_ref, "jout_ua_per_um") * 1e-6)
    # the tail DAC's drains on the source, the far sides of the on switches left out
    tail_w_um = size.tail_width_um(negres["dac"]) * scale
    dac_c = size.tail_farads(table, at.process, at.temp_c, l_nm, tail_w_um)
    gate, source = f"g{side}", f"s{side}"
    parts = [("C", source, "0", dac_c)]
    if rg_ohm is None and negres.get("gate"):
        rg_ohm = rppd(negres["gate"], at.res, at.temp_c) / scale
    if rg_ohm:
        parts.append(("R", node, gate, rg_ohm))
    else:
        gate = node
    parts += [
        ("M", drain, source, device["gm"], gate, source),
        ("M", drain, source, device["gmb"], "0", source),
        ("G", drain, source, device["gds"]),
        ("C", gate, source, device["cgs"]),
        ("C", gate, drain, max(device["cgd"], 0.0)),
        ("C", source, "0", device["csb"]),
        ("C", node, source, cmim_farads(negres["c1"], at.cap) * scale),
        ("C", source, "0", cmim_farads(negres["c2"], at.cap) * scale),
        ("G", source, "0", go),
    ]
    return parts


def spiral_parts(bpf: dict, at: Point, node: str, side: str) -> list[tuple]:
    """The pi-model from the node to its return, the return's decaps and its rppd feed from VDD."""
    geometry = spiral.geometry_of(bpf["spiral"])
    e = spiral.elements(geometry, at.metal, at.temp_c, bpf["request"]["f0_hz"])
    ret, near, far = f"vr{side}", f"sa{side}", f"sb{side}"
    returns = bpf["returns"]
    return [
        ("L", node, ret, e.ls_h, e.rs_ohm), ("C", node, ret, e.cs_f),
        ("C", node, near, e.cox_f), ("C", near, "0", e.csub_f), ("R", near, "0", e.rsub_ohm),
        ("C", ret, far, e.cox_f), ("C", far, "0", e.csub_f), ("R", far, "0", e.rsub_ohm),
        ("C", ret, "0", returns["decap_count"] * cmim_farads(returns["decap"], at.cap)),
        ("R", ret, "vdd", rppd(returns, at.res, at.temp_c)),
    ]


def supply_parts(negres: dict, at: Point, bond_h: float, scale: float = 1.0) -> list[tuple]:
    """The bond wire from the ideal supply, and negres's node behind its damping rppd and decaps (scale
    copies of the cell side by side, each with its own node, seen as one)."""
    supply = negres["supply"]
    parts = [("R", "vdd", "vnr", supply_ohm(negres, at.res, at.temp_c) / scale),
             ("C", "vnr", "0", supply["decap_count"] * cmim_farads(supply["decap"], at.cap) * scale)]
    parts.append(("L", "vdd", "0", bond_h, 0.0) if bond_h > 0 else ("R", "vdd", "0", 1e-6))
    return parts


CAPS = ("ce", "cp", "c12", "ct")


def caps(bpf: dict, at: Point) -> dict:
    """The cmim unit arrays drawn for the design file's capacitors, at the point's cap model."""
    return drawn_farads(bpf["caps"], at.cap)


def filter_parts(bpf: dict, negres: dict, table: size.Table, at: Point, id_a: float, bond_h: float = BOND_H,
                 wiring_f: float = 0.0, generator: str = "device", stand_in: tuple | None = None,
                 values: dict | None = None) -> list[tuple]:
    """The whole schematic between RF_IN and RF_OUT (ports unloaded). values gives Ce, Cp, C12 and Ct in
    farads in place of the drawn ones (the solver's own, before they are drawn). generator = "stand_in"
    replaces each generator by a conductance and a capacitance, stand_in = (G, C)."""
    c = values or caps(bpf, at)
    parts = [("C", "rf_in", "0", c["cp"]), ("C", "rf_in", "n1", c["ce"]),
             ("C", "rf_out", "0", c["cp"]), ("C", "rf_out", "n2", c["ce"]),
             ("C", "n1", "n2", c["c12"]), ("C", "n1", "0", c["ct"] + wiring_f), ("C", "n2", "0", c["ct"] + wiring_f)]
    parts += spiral_parts(bpf, at, "n1", "1") + spiral_parts(bpf, at, "n2", "2") + supply_parts(negres, at, bond_h)
    for node, side in (("n1", "1"), ("n2", "2")):
        if generator == "device":
            parts += generator_parts(negres, table, at, id_a, node, side, "vnr")
        elif generator == "stand_in":
            parts += [("G", node, "0", stand_in[0]), ("C", node, "0", stand_in[1])]
        elif generator != "none":
            raise DesignError(f"generator: {generator!r}; allowed: device, stand_in, none")
    return parts


def resonator_parts(bpf: dict, at: Point, bond_h: float = BOND_H, wiring_f: float = 0.0) -> list[tuple]:
    """One resonator of the schematic as cell qres holds it, node n: the port tap from rf, the tank cap,
    the spiral with its return and feed from vdd, the bond wire, and the port's own resistance at rf."""
    c = caps(bpf, at)
    parts = [("C", "rf", "0", c["cp"]), ("C", "rf", "n", c["ce"]), ("C", "n", "0", c["ct"] + wiring_f),
             ("R", "rf", "0", bpf["request"]["z0_ohm"])]
    parts += spiral_parts(bpf, at, "n", "")
    parts.append(("L", "vdd", "0", bond_h, 0.0) if bond_h > 0 else ("R", "vdd", "0", 1e-6))
    return parts


def sweep(f0_hz: float, step_hz: float = 1e6) -> np.ndarray:
    return np.arange((1 - SPAN) * f0_hz, (1 + SPAN) * f0_hz + step_hz / 2, step_hz)


def s_params(parts: list[tuple], z0_ohm: float, freqs_hz) -> tuple[np.ndarray, np.ndarray]:
    return hand.two_port(parts, ("rf_in", "rf_out"), z0_ohm, np.asarray(freqs_hz, dtype=float))


def figures(parts: list[tuple], f0_hz: float, z0_ohm: float, freqs_hz=None) -> dict[str, float]:
    """f_peak, bandwidth and peak S21 as bench sp reads them: a failed measure is an error, never a number."""
    freqs = sweep(f0_hz) if freqs_hz is None else np.asarray(freqs_hz, dtype=float)
    return hand.figures(freqs, s_params(parts, z0_ohm, freqs)[1])


def node_admittance(parts: list[tuple], node: str, freqs_hz) -> np.ndarray:
    """Admittance into one node of a network, everything else as it stands (1 A in, Y = 1/V)."""
    g, c, nodes = hand.matrices(parts)
    omega = 2 * math.pi * np.asarray(freqs_hz, dtype=float)
    system = g[None, :, :] + 1j * omega[:, None, None] * c[None, :, :]
    drive = np.zeros((len(omega), len(g), 1), dtype=complex)
    drive[:, nodes[node], 0] = 1.0
    return 1 / np.linalg.solve(system, drive)[:, nodes[node], 0]


def slope(parts: list[tuple], node: str, f0_hz: float, step: float = 1e-3) -> tuple[float, float]:
    """(b, B0): the slope parameter that the node has once a capacitance tunes it to f0, and its
    susceptance at f0 before that capacitance. With C added to reach B = 0 at w0,
    b = (w0/2) (dB0/dw + C) = (w0/2) (dB0/dw - B0(w0)/w0); a central difference gives dB0/dw."""
    omega = 2 * math.pi * f0_hz
    b = node_admittance(parts, node, f0_hz * np.array([1 - step, 1.0, 1 + step])).imag
    derivative = (b[2] - b[0]) / (2 * step * omega)
    return omega / 2 * (derivative - b[1] / omega), float(b[1])


def modes(parts: list[tuple], loads: tuple[float, float]) -> np.ndarray:
    """Natural frequencies (1/s) with the ports on these resistances. C is singular where a node holds no
    capacitance, so the generalised problem is solved and its infinite roots dropped."""
    g, c, _ = hand.matrices(parts + [("R", "rf_in", "0", loads[0]), ("R", "rf_out", "0", loads[1])])
    roots = scipy.linalg.eigvals(-g, c)
    return roots[np.isfinite(roots) & (np.abs(roots) < 1e14)]


def decay_per_ns(parts: list[tuple], loads: tuple[float, float], where: str = "") -> float:
    return hand.least_damping(modes(parts, loads), where)
