"""Input admittance of the modified common-source capacitive-feedback generator, derived with sympy.

Circuit (architecture section 3.3): NMOS with its gate on the resonator node G, drain at VDD (AC ground),
C1 from gate to source S, C2 from S to VSS, tail current source into S with output conductance go.
Kept: Cgs (in parallel with C1), Csb (with C2), Cgd (gate to AC ground), gds (S to AC ground, as the
drain is at VDD), gmb (bulk at VSS) and go. Nodal analysis at S, then Yin = i_in / v_g:

    Yin = s C1' (s C2' + gmb + gds + go) / (s (C1' + C2') + gm + gmb + gds + go) + s Cgd,
    C1' = C1 + Cgs, C2' = C2 + Csb, s = j w.

Gneg = Re(Yin) and the added capacitance Cadd = Im(Yin)/w are exact. With gmb = gds = go = Cgd = 0:
Gneg = -gm w^2 C1 C2 / (gm^2 + w^2 (C1 + C2)^2) and Cadd = C1 C2/(C1 + C2) / (1 + (gm/(w (C1 + C2)))^2).

With a gate resistor Rg from the node to the gate, C1 stays on the node while Cgs and Cgd hang behind Rg.
The gate's own RC then turns gm's drive away at high frequency, so Gneg rolls off above the passband
and changes sign where the lag is large; the second derivation solves the gate and source nodes together.
"""
from __future__ import annotations

import functools
import math

import sympy as sp

w, gm, gmb, gds, go = sp.symbols("w gm gmb gds go", positive=True)
c1, c2, cgs, csb, cgd = sp.symbols("C1 C2 Cgs Csb Cgd", positive=True)
gg = sp.symbols("gg", positive=True)
ARGS = (w, gm, gmb, gds, go, c1, c2, cgs, csb, cgd)
GATED_ARGS = ARGS + (gg,)


@functools.cache
def derivation():
    """(Yin, Gneg, Cadd, dGneg/dgm) as sympy expressions, from the nodal equation at the source."""
    s = sp.I * w
    vg, vs = sp.symbols("v_g v_s")
    c1t, c2t = c1 + cgs, c2 + csb
    source_node = sp.Eq((vg - vs) * s * c1t + gm * (vg - vs) - gmb * vs - vs * (s * c2t + gds + go), 0)
    vs_solved = sp.solve(source_node, vs)[0]
    i_in = (vg - vs_solved) * s * c1t + vg * s * cgd
    return _parts(sp.cancel(sp.together(i_in / vg)))


@functools.cache
def derivation_gated():
    """Yin and dYin/dgm with Rg = 1/gg between the node (v_n = 1) and the gate, C1 from the node to the
    source: the gate and source equations solved by Cramer's rule, left unsimplified (cancel takes minutes)."""
    s = sp.I * w
    # gate:   (1 - vg) gg = (vg - vs) s Cgs + vg s Cgd
    # source: (1 - vs) s C1 + (vg - vs)(s Cgs + gm) = vs (gmb + gds + go + s (C2 + Csb))
    a11, a12, b1 = gg + s * cgs + s * cgd, -s * cgs, gg
    a21 = s * cgs + gm
    a22 = -(s * c1 + s * cgs + gm + gmb + gds + go + s * (c2 + csb))
    b2 = -s * c1
    det = a11 * a22 - a12 * a21
    vg = (b1 * a22 - a12 * b2) / det
    vs = (a11 * b2 - a21 * b1) / det
    yin = (1 - vg) * gg + (1 - vs) * s * c1
    return yin, sp.diff(yin, gm)


def _parts(yin):
    numerator, denominator = sp.fraction(yin)
    # Re and Im through the conjugate of the denominator: every symbol is real and positive.
    top = sp.expand(numerator * sp.conjugate(denominator))
    bottom = sp.expand(denominator * sp.conjugate(denominator))
    real, imaginary = top.as_real_imag()
    gneg = sp.factor(real) / sp.factor(bottom)
    cadd = sp.factor(imaginary) / sp.factor(bottom) / w
    return yin, gneg, cadd, sp.diff(gneg, gm)


@functools.cache
def _numeric():
    yin, gneg, cadd, slope = derivation()
    return tuple(sp.lambdify(ARGS, expression, "math") for expression in (gneg, cadd, slope))


@functools.cache
def _numeric_gated():
    """Yin and dYin/dgm as complex functions: their real and imaginary parts are too long to factor."""
    return tuple(sp.lambdify(GATED_ARGS, expression, "cmath") for expression in derivation_gated())


def figures(f_hz, gm_s, c1_f, c2_f, gmb_s=0.0, gds_s=0.0, go_s=0.0, cgs_f=0.0, csb_f=0.0, cgd_f=0.0, rg_ohm=0.0):
    """{'gneg_s', 'cadd_f', 'dgneg_dgm'} at frequency f_hz; capacitances in F, conductances in S, and the
    gate resistor in ohm (0: none, C1 and Cgs in parallel)."""
    if not f_hz > 0:
        raise ValueError(f"f0: {f_hz!r} must be above 0 Hz")
    if not rg_ohm >= 0:
        raise ValueError(f"gate resistor: {rg_ohm!r} ohm must be 0 or more")
    values = (2 * math.pi * f_hz, gm_s, gmb_s, gds_s, go_s, c1_f, c2_f, cgs_f, csb_f, cgd_f)
    if rg_ohm > 0:
        yin, slope = (complex(function(*values, 1 / rg_ohm)) for function in _numeric_gated())
        return {"gneg_s": yin.real, "cadd_f": yin.imag / values[0], "dgneg_dgm": slope.real}
    gneg, cadd, slope = _numeric()
    return {"gneg_s": gneg(*values), "cadd_f": cadd(*values), "dgneg_dgm": slope(*values)}


def gneg_ideal(f_hz, gm_s, c1_f, c2_f):
    """Closed form without gds, gmb, go and Cgd (architecture section 3.3)."""
    omega = 2 * math.pi * f_hz
    return -gm_s * omega**2 * c1_f * c2_f / (gm_s**2 + omega**2 * (c1_f + c2_f) ** 2)


def cadd_ideal(f_hz, gm_s, c1_f, c2_f):
    omega = 2 * math.pi * f_hz
    return c1_f * c2_f / (c1_f + c2_f) / (1 + (gm_s / (omega * (c1_f + c2_f))) ** 2)


if __name__ == "__main__":
    for name, expression in zip(("Yin", "Gneg", "Cadd", "dGneg/dgm"), derivation()):
        print(f"{name} = {expression}")
