"""tatra.negres.dac: the gate rppd and the gate resistor for a roll-off."""
from pathlib import Path

import pytest

from tatra import need
from tatra.design import DesignError
from tatra.negres import dac, size
from tatra.synth.generator import Generator

BPF = Path(__file__).parents[1] / "designs" / "bpf.yaml"

TABLE = size.Table()


def least_drawable(w_um):
    """rppd of w_um at the rule's least length of 0.5 um: two heads and the body."""
    return 2 * 35e-6 / (w_um * 1e-6) + 260 * 0.5 / (w_um + 0.006)


def test_least_drawable_gate_rppd_by_hand():
    assert least_drawable(20) == pytest.approx(10.00, abs=0.005)
    assert least_drawable(2) == pytest.approx(99.81, abs=0.005)


def test_resistance_just_below_the_least_drawable_is_refused():
    with pytest.raises(DesignError, match=r"gate rppd: \S+ ohm is below what a 20 um rppd of 0.5 um can be"):
        dac.gate_rppd(least_drawable(20) * 0.999)


def test_resistance_just_above_the_least_drawable_is_sized():
    assert dac.gate_rppd(least_drawable(20) * 1.001) == {"rppd_w_m": 20e-6, "rppd_l_m": 0.5e-6, "rppd_b": 0}


@pytest.mark.parametrize("ohms, w_um", [
    (1000.0, 2.0), (least_drawable(2) * 1.001, 2.0), (least_drawable(2) * 0.999, 5.0),
    (least_drawable(5) * 1.001, 5.0), (least_drawable(5) * 0.999, 10.0),
    (least_drawable(10) * 1.001, 10.0), (least_drawable(10) * 0.999, 20.0),
])
def test_narrowest_width_is_picked_and_gives_the_resistance_back(ohms, w_um):
    gate = dac.gate_rppd(ohms)
    assert gate["rppd_w_m"] == pytest.approx(w_um * 1e-6, rel=1e-9)
    assert gate["rppd_l_m"] >= 0.5e-6
    # the length is on the 5 nm grid: half a step of body resistance at most
    body_step = 260 * 0.0025 / (w_um + 0.006)
    assert size.rppd_ohms(w_um, gate["rppd_l_m"] * 1e6) == pytest.approx(ohms, abs=body_step * 1.001)


def test_gate_rppd_of_the_design_file():
    """12.47 ohm, the reference design's gate resistor, is 20 um by 0.69 um."""
    ohms = size.rppd_ohms(20, 0.69)
    assert ohms == pytest.approx(12.47, abs=0.005)
    assert dac.gate_rppd(ohms) == {"rppd_w_m": 20e-6, "rppd_l_m": 0.69e-6, "rppd_b": 0}


@pytest.fixture(scope="module")
def generator():
    return Generator.load(Path(__file__).parents[1] / "designs" / "negres.yaml", TABLE)


def test_resistor_for_reaches_the_rolloff(generator):
    """The least resistance for 0.7 at the tt trim current: 0.7 there, above 0.7 just below it."""
    id_a = generator.values["generator"]["id_a"]
    assert dac.rolloff(Generator(generator.values, TABLE, rg_ohm=0.0), id_a) > 1
    rg = dac.resistor_for(generator, id_a, 0.7)
    assert dac.rolloff(Generator(generator.values, TABLE, rg_ohm=rg), id_a) == pytest.approx(0.7, abs=1e-6)
    assert dac.rolloff(Generator(generator.values, TABLE, rg_ohm=rg * 0.99), id_a) > 0.7
    # the design's rppd, which the sizer takes at the tt need's current (a little below the trim code's)
    tt = need.Filter(BPF).need("tt", "typ", 22.0)
    at_need = generator.current_for(tt["gneg_s"], "tt", 22.0)["id_a"]
    gate = generator.values["gate"]
    assert dac.resistor_for(generator, at_need, 0.7) == pytest.approx(
        size.rppd_ohms(gate["rppd_w_m"] * 1e6, gate["rppd_l_m"] * 1e6), rel=0.01)


def test_rolloff_the_plain_generator_already_reaches_needs_no_resistor(generator):
    id_a = generator.values["generator"]["id_a"]
    plain = dac.rolloff(Generator(generator.values, TABLE, rg_ohm=0.0), id_a)
    assert dac.resistor_for(generator, id_a, plain * 1.001) == 0.0
    assert dac.resistor_for(generator, id_a, plain * 0.999) > 0.0


def test_gate_resistor_lowers_gneg_at_f0(generator):
    """The design's gate rppd costs Gneg at 1.9 GHz and rolls it off at 3.5 GHz."""
    id_a = generator.values["generator"]["id_a"]
    plain = Generator(generator.values, TABLE, rg_ohm=0.0)
    assert plain.at("tt", 22.0, id_a)["gneg_s"] < generator.at("tt", 22.0, id_a)["gneg_s"] < 0
    assert dac.rolloff(generator, id_a) < 1 < dac.rolloff(plain, id_a)
