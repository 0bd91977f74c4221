"""The filter's solver (tatra.synth.solver) and its generator model against hand values, scikit-rf and ngspice."""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

from tatra.design import DesignError
from tatra.synth import coupling, hand
from tatra.synth.generator import A_MAX, Generator
from tatra.synth.solver import Candidate, Request, Solver

from kit import run_ngspice
from test_hand import run_deck

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
BPF = ROOT / "designs" / "bpf.yaml"
NEGRES = ROOT / "designs" / "negres.yaml"
F0, BW = 1.9e9, 200e6


CHOSEN = (1.9e-9, 1, 1.0)      # L, pairs and Qp of designs/bpf.yaml


@pytest.fixture(scope="module")
def reference():
    return Solver(Request()).evaluate(*CHOSEN)


@pytest.fixture(scope="module")
def generator():
    return Generator.load(NEGRES)


@pytest.fixture(scope="module")
def bpf():
    return yaml.safe_load(BPF.read_text())


# Synthesis against the plan's hand values

def test_synthesis_numbers_of_the_reference_request():
    """Qe 13.43, k12 0.0744 and QL 9.5 for 200 MHz at 1.9 GHz; Cohn asks Qu,eff 38.9 for 3 dB."""
    g = coupling.butterworth(2)
    fbw = BW / F0
    assert g == pytest.approx([1, math.sqrt(2), math.sqrt(2), 1], rel=1e-12)
    # sqrt(2) x 9.5 is 13.435, which the quoted 13.43 truncates, so the quoted figure gets 0.01
    assert coupling.external_q(g, fbw) == pytest.approx(math.sqrt(2) * 9.5, rel=1e-12)
    assert coupling.external_q(g, fbw) == pytest.approx(13.43, abs=0.01)
    assert coupling.coupling_k12(g, fbw) == pytest.approx(0.0744, abs=5e-5)
    assert coupling.loaded_q(F0, BW) == 9.5
    assert coupling.cohn_loss_db(g, fbw, 38.9) == pytest.approx(3.0, abs=0.01)


# Generator model

def test_supply_current_by_hand(generator):
    """Two generators at id and the reference's Iref of 74.18 uA; two copies carry two references."""
    assert generator.values["reference"]["i_ref_a"] == 7.41781e-05
    assert generator.supply_a(1.3e-3) == pytest.approx(2 * 1.3e-3 + 74.1781e-6, rel=1e-12)
    two = Generator(generator.values, generator.table, scale=2)
    assert two.supply_a(2.6e-3) == pytest.approx(2 * 2.6e-3 + 2 * 74.1781e-6, rel=1e-12)


def test_two_copies_at_twice_the_current_give_twice_gneg_and_cadd(generator):
    """scale 2 at 2.6 mA is scale 1 at 1.3 mA doubled: exactly in a, and within 1 % in Gneg and Cadd, since
    the copies, each with its own supply node, share the bond wire."""
    one = generator.at("tt", 22.0, 1.3e-3)
    two = Generator(generator.values, generator.table, scale=2).at("tt", 22.0, 2.6e-3)
    assert two["gneg_s"] == pytest.approx(2 * one["gneg_s"], rel=0.01)
    assert two["cadd_f"] == pytest.approx(2 * one["cadd_f"], rel=0.01)
    assert two["a"] == pytest.approx(one["a"], rel=1e-9)


def most_reachable(generator) -> float:
    with pytest.raises(DesignError) as refused:
        generator.current_for(-50e-3, "tt", 22.0)
    return float(str(refused.value).split("is ")[-1].split(" mS")[0]) * 1e-3


def test_gneg_just_past_the_most_reachable_is_refused_and_just_inside_is_sized(generator):
    """1 % past the rising branch's top is refused naming it, 1 % inside is sized on the branch."""
    most = most_reachable(generator)
    assert most < 0
    with pytest.raises(DesignError, match="rising branch"):
        generator.current_for(most * 1.01, "tt", 22.0)
    found = generator.current_for(most * 0.99, "tt", 22.0)
    assert found["gneg_s"] == pytest.approx(most * 0.99, rel=1e-3)
    assert found["a"] <= A_MAX


@pytest.mark.parametrize("gneg_s", [3.1e-3, 0.0])
def test_wrong_sign_gneg_fails(generator, gneg_s):
    """A Gneg target of zero or the wrong sign is refused."""
    with pytest.raises(DesignError, match="gneg"):
        generator.current_for(gneg_s, "tt", 22.0)


# Budgets on the reference candidate

def test_reference_candidate_is_sized(reference, bpf):
    """L 1.9 nH with 1 pair, the chosen design's candidate, is sized at all 9 points."""
    assert not reference.refused
    assert len(reference.points) == 9
    assert reference.copies == bpf["generator"]["copies"] and CHOSEN[2] == bpf["synthesis"]["qp"]
    assert reference.geometry.w_um * 1e-6 == pytest.approx(bpf["spiral"]["w_m"], rel=1e-6)
    assert reference.geometry.d_um * 1e-6 == pytest.approx(bpf["spiral"]["d_m"], rel=1e-6)


def again(**change):
    return Solver(Request(**change)).evaluate(*CHOSEN)


def test_current_budget_just_below_and_above_the_worst_point(reference):
    """A budget 0.1 % below the worst-point current is a supply current miss, 0.1 % above is none."""
    worst = reference.worst_supply_a
    assert worst == max(point["supply_a"] for point in reference.points.values())
    below = again(current_budget_a=worst * (1 - 1e-3))
    above = again(current_budget_a=worst * (1 + 1e-3))
    assert any(miss.startswith("supply current") for miss in below.misses)
    assert not any(miss.startswith("supply current") for miss in above.misses)


def test_tank_cap_minimum_just_above_and_below_the_least_ct(reference):
    """ct_min 0.1 % above the least Ct is a tank capacitance miss, 0.1 % below is none."""
    least = reference.ct_min_f
    assert least == min(point["ct_f"] for point in reference.points.values())
    above = again(ct_min_f=least * (1 + 1e-3))
    below = again(ct_min_f=least * (1 - 1e-3))
    assert any(miss.startswith("tank capacitance") for miss in above.misses)
    assert not any(miss.startswith("tank capacitance") for miss in below.misses)


# Choice among candidates

def candidate(l_nh, worst_ma, ct_pf, misses=(), reverse=False, least_ma=1.0):
    """A made-up candidate with two points: the worst current at ss 100 C and the least Ct at tt 22 C."""
    points = [(("tt", 22.0), {"supply_a": least_ma * 1e-3, "ct_f": ct_pf * 1e-12}),
              (("ss", 100.0), {"supply_a": worst_ma * 1e-3, "ct_f": (ct_pf + 0.2) * 1e-12})]
    if reverse:
        points.reverse()
    return Candidate(l_nh * 1e-9, 2, points=dict(points), misses=list(misses))


@pytest.fixture(scope="module")
def solver():
    return Solver(Request())


@pytest.mark.parametrize("reverse", [False, True])
def test_least_worst_point_current_wins(solver, reverse):
    """Among candidates with no miss the least worst-point current wins, whatever the order."""
    low = candidate(2.0, 3.0, 0.5, reverse=reverse, least_ma=2.0)
    high = candidate(2.2, 3.5, 0.6, reverse=not reverse, least_ma=1.0)
    missing = candidate(1.8, 2.5, 0.25, misses=["tank capacitance: Ct = 0.250 pF at tt 22 C is below 0.30 pF"])
    order = [low, high, missing]
    if reverse:
        order.reverse()
    assert solver.choose(order) is low


def over_budget():
    near = candidate(2.0, 5.0, 0.45, misses=["supply current: 5.00 mA at ss 100 C is above the budget of 4.50 mA"])
    far = candidate(2.4, 5.5, 0.5, misses=["supply current: 5.50 mA at ss 100 C is above the budget of 4.50 mA"])
    cramped = candidate(1.6, 4.0, 0.25, misses=["tank capacitance: Ct = 0.250 pF at tt 22 C is below 0.30 pF"])
    return near, far, cramped


@pytest.mark.parametrize("reverse", [False, True])
def test_every_candidate_missing_is_refused_naming_the_nearest(solver, reverse):
    """With no candidate meeting every budget, the refusal names the nearest drawable one's miss."""
    near, far, cramped = over_budget()
    found = [cramped, far, near] if reverse else [near, far, cramped]
    with pytest.raises(DesignError, match=r"supply current: 5\.00 mA .*L 2\.00 nH"):
        solver.choose(found)


@pytest.mark.parametrize("reverse", [False, True])
def test_keep_best_returns_the_nearest_drawable(solver, reverse):
    """keep_best gives the least current among those with Ct room, not the cramped one below it."""
    near, far, cramped = over_budget()
    found = [cramped, far, near] if reverse else [near, far, cramped]
    assert solver.choose(found, keep_best=True) is near


@pytest.mark.parametrize("reverse", [False, True])
def test_none_drawable_is_refused_even_with_keep_best(solver, reverse):
    """When no candidate leaves Ct its room, keep_best can't keep one."""
    found = [candidate(1.6, 4.0, 0.25, misses=["tank capacitance: Ct = 0.250 pF at tt 22 C is below 0.30 pF"]),
             candidate(1.7, 4.2, 0.29, misses=["tank capacitance: Ct = 0.290 pF at tt 22 C is below 0.30 pF"])]
    if reverse:
        found.reverse()
    with pytest.raises(DesignError, match="tank capacitance: Ct = 0.250 pF"):
        solver.choose(found, keep_best=True)


def test_all_refused_names_the_reason(solver):
    """Candidates that could not be sized at all leave a refusal, never a choice."""
    refused = Candidate(2.0e-9, 1, refused="rising branch: Gneg -9.000 mS is needed at ss 100 C")
    with pytest.raises(DesignError, match="no candidate can be sized"):
        solver.choose([refused], keep_best=True)


# Lossless network three ways

def network(bpf):
    return {name: float(value) for name, value in bpf["predicted"]["network"].items()}


def by_skrf(values):
    import skrf
    from skrf.media import DefinedGammaZ0

    band = skrf.Frequency(1.3, 2.5, 12001, unit="GHz")
    line = DefinedGammaZ0(frequency=band, z0_port=50)
    tank = lambda: line.shunt_capacitor(values["ct_f"]) ** line.shunt_inductor(values["l_h"])
    cascade = (line.shunt_capacitor(values["cp_f"]) ** line.capacitor(values["ce_f"]) ** tank()
               ** line.capacitor(values["c12_f"]) ** tank() ** line.capacitor(values["ce_f"])
               ** line.shunt_capacitor(values["cp_f"]))
    return hand.figures(band.f, cascade.s[:, 1, 0])


def by_ngspice(values, folder):
    seen = run_deck("bpf_network_sp.sp", folder, {"l": values["l_h"], "ct": values["ct_f"], "c12": values["c12_f"],
                                                  "ce": values["ce_f"], "cp": values["cp_f"], "zport": 50.0})
    assert 1.3 < seen["f_low_ghz"] and seen["f_high_ghz"] < 2.5
    return {"f_peak_hz": seen["f_peak_ghz"] * 1e9, "bw_hz": seen["bw_mhz"] * 1e6}


@pytest.mark.parametrize("source", ["skrf", "ngspice"])
def test_lossless_network_against_the_solver(bpf, tmp_path, source):
    """The solver's lossless f_peak and bandwidth hold within 2 % in scikit-rf and ngspice .sp."""
    values = network(bpf)
    found = by_skrf(values) if source == "skrf" else by_ngspice(values, tmp_path)
    assert found["f_peak_hz"] == pytest.approx(bpf["predicted"]["lossless_f_peak_hz"], rel=0.02)
    assert found["bw_hz"] == pytest.approx(bpf["predicted"]["lossless_bw_hz"], rel=0.02)


# Transistor-level schematic

POINTS = ("tt22", "tt22_code0")


@pytest.fixture(scope="module")
def schematic(tmp_path_factory, bpf):
    """ngspice's S21 and supply of bpf's schematic at tt 22 C at the solver's trim code and at code 0."""
    folder = tmp_path_factory.mktemp("bpf_schematic")
    for cell, source in (("negres", NEGRES), ("bpf", BPF)):
        done = subprocess.run([sys.executable, "-m", "tatra.netlist", cell, str(source), "-o", str(folder / f"{cell}.spice")],
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
    shutil.copy(ROOT / "models" / "inductor.spice", folder / "inductor.spice")
    found = {}
    for name in POINTS:
        code = bpf["predicted"]["schematic"][name]["code"]
        (folder / "code.inc").write_text(f".param qt_code = {code}\n")
        seen = run_ngspice(CASES / "bpf_schematic_sp.sp", folder, "tt")
        sweep = np.loadtxt(folder / "s21.data", skiprows=1)
        assert sweep.shape == (int(seen["points"]), 3)
        found[name] = {"idd_a": seen["idd"], **hand.figures(sweep[:, 0], sweep[:, 1] + 1j * sweep[:, 2])}
    return found


@pytest.mark.parametrize("point", POINTS)
def test_schematic_against_the_solver(schematic, bpf, point):
    """The solver's network at tt 22 C against ngspice on the schematic: f_peak within 1 %, bandwidth within
    5 %, peak S21 within 0.5 dB and the supply within 3 %, at the solver's trim code and at code 0."""
    predicted, seen = bpf["predicted"]["schematic"][point], schematic[point]
    assert seen["f_peak_hz"] == pytest.approx(predicted["f_peak_hz"], rel=0.01)
    assert seen["bw_hz"] == pytest.approx(predicted["bw_hz"], rel=0.05)
    assert seen["s21_peak_db"] == pytest.approx(predicted["s21_peak_db"], abs=0.5)
    assert seen["idd_a"] == pytest.approx(predicted["supply_a"], rel=0.03)


def test_solver_trims_where_the_network_does(bpf):
    """The predicted tt code is the network's lowest that reaches the trim target, and code 0 lies under it."""
    schematic = bpf["predicted"]["schematic"]
    assert schematic["tt22"]["s21_peak_db"] >= schematic["trim_db"] > schematic["tt22_code0"]["s21_peak_db"]
    assert schematic["codes22"]["tt"] == schematic["tt22"]["code"]
