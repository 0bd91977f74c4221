"""The schematic's network (tatra.synth.network) against hand values and the derivation."""
import math

import numpy as np
import pytest

from tatra import design
from tatra.design import DesignError
from tatra.negres import derive, size
from tatra.synth import hand, network

ROOT = __import__("pathlib").Path(__file__).parents[1]
NEGRES = design.load_negres(ROOT / "designs" / "negres.yaml")
BPF = design.load_bpf(ROOT / "designs" / "bpf.yaml")
TABLE = size.Table()
F0 = 1.9e9
W0 = 2 * math.pi * F0


def test_transconductance_by_hand():
    """A gm of 10 mS from node g into 1 kohm at d: v(d) = -gm R v(g) = -10 with 1 V at g (1 A into 1 ohm)."""
    parts = [("R", "g", "0", 1.0), ("M", "d", "0", 10e-3, "g", "0"), ("R", "d", "0", 1e3)]
    g, c, nodes = hand.matrices(parts)
    v = np.linalg.solve(g, np.eye(len(g))[:, nodes["g"]])
    assert v[nodes["d"]] == pytest.approx(-10.0)
    # both orders of the controlling nodes: swapped, the sign turns
    swapped = [("R", "g", "0", 1.0), ("M", "d", "0", 10e-3, "0", "g"), ("R", "d", "0", 1e3)]
    g, c, nodes = hand.matrices(swapped)
    assert np.linalg.solve(g, np.eye(len(g))[:, nodes["g"]])[nodes["d"]] == pytest.approx(10.0)


def test_generator_against_the_derivation():
    """With its drain on AC ground, the network's generator is the gated derivation's Yin at f0, with the
    tail's drains in Csb and its output conductance in go."""
    at = network.point("tt", 22.0)
    parts = network.generator_parts(NEGRES, TABLE, at, 1.1e-3, "n1", "1", drain="0")
    y = network.node_admittance(parts, "n1", [F0])[0]

    def value(kind, a, b):
        return sum(part[3] for part in parts if part[:3] == (kind, a, b))

    gm = next(part[3] for part in parts if part[0] == "M" and part[4] == "g1")
    gmb = next(part[3] for part in parts if part[0] == "M" and part[4] == "0")
    c1 = value("C", "n1", "s1")
    csb_and_c2 = value("C", "s1", "0")
    c2 = [part[3] for part in parts if part[:3] == ("C", "s1", "0")][-1]
    found = derive.figures(F0, gm, c1, c2, gmb, value("G", "0", "s1"), value("G", "s1", "0"), value("C", "g1", "s1"),
                           csb_and_c2 - c2, value("C", "g1", "0"), rg_ohm=value("R", "n1", "g1"))
    assert y.real == pytest.approx(found["gneg_s"], rel=1e-6)
    assert y.imag / W0 == pytest.approx(found["cadd_f"], rel=1e-6)


def test_supply_node_costs_a_few_percent_of_gneg():
    """On negres's own node the generator gives a little less than with its drain on AC ground, not half."""
    at = network.point("tt", 22.0)
    grounded = network.node_admittance(network.generator_parts(NEGRES, TABLE, at, 1.1e-3, "n1", "1", drain="0"),
                                       "n1", [F0])[0].real
    on_node = network.node_admittance(network.generator_parts(NEGRES, TABLE, at, 1.1e-3, "n1", "1")
                                      + network.supply_parts(NEGRES, at, 1e-9), "n1", [F0])[0].real
    assert grounded < on_node < 0.9 * grounded


def test_slope_parameter_of_an_ideal_inductor_by_hand():
    """An ideal L tuned at f0 has b = w0 Cr = 1/(w0 L), and B0 = -1/(w0 L)."""
    b, b0 = network.slope([("L", "n1", "0", 2e-9, 0.0)], "n1", F0)
    assert b == pytest.approx(1 / (W0 * 2e-9), rel=1e-5)
    assert b0 == pytest.approx(-1 / (W0 * 2e-9), rel=1e-9)


def test_slope_parameter_of_a_spiral_on_its_decap_by_hand():
    """L in series with a return decap Cd: B = -1/(wL - 1/(wCd)), so b = (w0/2)(dB/dw - B/w0) with
    dB/dw = (L + 1/(w^2 Cd)) / (wL - 1/(wCd))^2; the decap steepens the slope (DR-23)."""
    l_h, cd = 2.0e-9, 33.8e-12
    x = W0 * l_h - 1 / (W0 * cd)
    by_hand = W0 / 2 * ((l_h + 1 / (W0 ** 2 * cd)) / x ** 2 + 1 / (W0 * x))
    b, b0 = network.slope([("L", "n1", "m", l_h, 0.0), ("C", "m", "0", cd)], "n1", F0)
    assert b0 == pytest.approx(-1 / x, rel=1e-9)
    assert b == pytest.approx(by_hand, rel=1e-5)
    assert b > 1.1 / x        # steeper than an ideal L of the same susceptance


def test_filter_modes_agree_with_the_hand_model():
    """The generalised eigenvalues of the hand model's network give the hand model's least damping."""
    filt = hand.synthesize(2e-9, 10.0, "series", 1.0, F0, 200e6, 50.0)
    parts = hand.elements(filt, 0.9)
    assert network.decay_per_ns(parts, (50.0, 50.0)) == pytest.approx(hand.decay_per_ns(filt, 0.9), rel=1e-6)


def test_unknown_generator_and_corner_are_refused():
    with pytest.raises(DesignError, match="generator: 'ideal'"):
        network.filter_parts(BPF, NEGRES, TABLE, network.point("tt", 22.0), 1e-3, generator="ideal")
    with pytest.raises(DesignError, match="corner: 'nokit'"):
        network.point("nokit", 22.0)
