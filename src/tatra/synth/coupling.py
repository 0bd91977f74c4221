"""Coupled-resonator synthesis of the second-order filter: the Butterworth prototype, external Q and
coupling, the Q relations of the dissertation's section 2.5, Cohn's loss estimate, and the capacitive
tap that couples each port to its resonator node (architecture 3.2)."""
from __future__ import annotations

import math
from dataclasses import dataclass


def butterworth(order: int) -> list[float]:
    """g0 .. g(n+1) of the maximally flat low-pass prototype."""
    if order < 1:
        raise ValueError(f"order: {order!r} must be 1 or more")
    inner = [2 * math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    return [1.0, *inner, 1.0]


def external_q(g: list[float], fbw: float) -> float:
    return g[0] * g[1] / fbw


def coupling_k12(g: list[float], fbw: float) -> float:
    return fbw / math.sqrt(g[1] * g[2])


def loaded_q(f0_hz: float, bw_hz: float) -> float:
    """QL = f0 / BW (dissertation, equation 2.4)."""
    return f0_hz / bw_hz


def unloaded_q(rp_ohm: float, f_hz: float, lp_h: float) -> float:
    """Qu = Rp / (2 pi f Lp) (equation 2.1); Qext (2.3) is the same relation with the port's Rp."""
    return rp_ohm / (2 * math.pi * f_hz * lp_h)


def combined_q(qu: float, qext: float) -> float:
    """1/QL = 1/Qu + 1/Qext (equation 2.2)."""
    return 1 / (1 / qu + 1 / qext)


def cohn_loss_db(g: list[float], fbw: float, qu: float) -> float:
    """Insertion loss of the lossy filter at the band centre, 4.343 sum(g) / (FBW Qu) dB."""
    return 4.343 * sum(g[1:-1]) / (fbw * qu)


@dataclass(frozen=True)
class Tap:
    """A port coupled to a resonator node through Ce, with Cp from the port to ground (Qp = w0 Cp Z0)."""

    ce_f: float
    cp_f: float
    rp_ohm: float        # parallel resistance that the loaded port presents at the node
    cpar_f: float        # parallel capacitance that it presents there


def tap(f0_hz: float, z0_ohm: float, rp_ohm: float, qp: float) -> Tap:
    """Ce and Cp for a node resistance Rp = Qe w0 L; qp = 0 is the plain series Ce.

    The port behind Cp is Rs = Z0/(1 + Qp^2) in series with Xs = -Z0 Qp/(1 + Qp^2). Ce in series makes
    Q = |Xs - 1/(w0 Ce)|/Rs, and the series-to-parallel step gives Rp = Rs (1 + Q^2) and
    Cpar = Q/((1 + Q^2) w0 Rs)."""
    if not (f0_hz > 0 and z0_ohm > 0 and qp >= 0):
        raise ValueError(f"tap: f0 {f0_hz!r}, z0 {z0_ohm!r} and qp {qp!r} must be positive")
    omega = 2 * math.pi * f0_hz
    rs = z0_ohm / (1 + qp * qp)
    xs = z0_ohm * qp / (1 + qp * qp)
    if rp_ohm <= rs:
        raise ValueError(f"tap: Rp = {rp_ohm:.4g} ohm must exceed the port's series part {rs:.4g} ohm")
    q = math.sqrt(rp_ohm / rs - 1)
    ce = 1 / (omega * (q * rs - xs))
    if ce <= 0 or q * rs <= xs:
        raise ValueError(f"tap: Qp = {qp:g} leaves no positive Ce for Rp = {rp_ohm:.4g} ohm")
    cp = qp / (omega * z0_ohm)
    return Tap(ce_f=ce, cp_f=cp, rp_ohm=rp_ohm, cpar_f=q / ((1 + q * q) * omega * rs))
