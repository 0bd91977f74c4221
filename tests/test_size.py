"""tatra.negres.dac: the reference sizing for designs/bpf.yaml, its limits and bad input."""
import copy
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from tatra import need
from tatra import design, netlist
from tatra.design import DesignError
from tatra.negres import dac, size
from tatra.synth.generator import A_MAX, Generator

from kit import run_ngspice

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
BPF = ROOT / "designs" / "bpf.yaml"
NEGRES = ROOT / "designs" / "negres.yaml"
TABLE = size.Table()


@pytest.fixture(scope="module")
def sized():
    return dac.size_for(BPF, dac.Request(), TABLE)


# Reference sizing

def test_worst_need_is_ss_100(sized):
    """The core's target is the largest need over the corners, crossings and temperatures, with no margin on it."""
    filt = need.Filter(BPF)
    needs = [filt.need(metal, cap, temp)["gneg_s"] for _, _, _, cap, metal in dac.TRIM_POINTS for temp in dac.TEMPS]
    assert (sized.target["label"], sized.target["temp_c"]) == ("ss", 100.0)
    assert sized.target["gneg_s"] == pytest.approx(min(needs), rel=1e-12)


def worst(sized):
    generator = Generator(sized.values, TABLE)
    target = sized.target
    found = generator.current_for(target["gneg_s"], target["process"], target["temp_c"], target["cap"])
    return found, generator.supply_a(found["id_a"])


def test_reference_sizing_reaches_the_worst_need_on_the_rising_branch_within_the_limit(sized):
    found, supply = worst(sized)
    assert not found["table_edge"]
    assert found["a"] <= A_MAX and found["dgneg_dgm"] < 0
    assert supply <= 5e-3
    assert sized.values["generator"]["ng"] % 4 == 0 and sized.values["reference"]["ng"] == 4


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending, bpf:spec:supply_worst): the core that leaves "
                   "the tanks their room needs about 4.9 mA at the ss 100 C need, over the plan's 4.5 mA budget")
def test_reference_sizing_reaches_the_worst_need_within_the_budget(sized):
    assert worst(sized)[1] <= 4.5e-3


def test_dac_covers_every_22c_need(sized):
    """The lowest code sits above each need, the top code below it (the margin's share is the next test), every
    code on the rising branch, a = gm/(w (C1' + C2')) within 0.5 over the codes the needs span, margin
    included, and there one step moves Gneg by at most the request's step."""
    values = sized.values
    generator = Generator(values, TABLE)
    top = 2 ** values["dac"]["bits"] - 1
    assert values["dac"]["bits"] == 7 and values["dac"]["base_ng"] == 25
    worst_step = 0.0
    for need in sized.needs:
        currents, gneg = [], []
        for code in range(top + 1):
            currents.append(dac.code_current(values, TABLE, need["process"], need["res"], 22.0, code))
            found = generator.at(need["process"], 22.0, currents[-1], need["cap"])
            assert found["dgneg_dgm"] < 0, (need["label"], code)
            if currents[-1] <= need["id_high"]:
                assert found["a"] <= A_MAX, (need["label"], code)
            gneg.append(found["gneg_s"])
        assert gneg[0] > need["gneg_s"], need["label"]
        assert gneg[-1] < need["gneg_s"], need["label"]
        for code in range(top):
            if need["id_low"] <= currents[code + 1] and currents[code] <= need["id_high"]:
                worst_step = max(worst_step, gneg[code + 1] / gneg[code] - 1)
    assert 0 < worst_step <= dac.Request().step
    assert worst_step == pytest.approx(sized.step_worst[0], rel=1e-9)


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending, brief:design:dac_reach): 7 bits at the step "
                   "limit span 5.2 times, and the needs with the margin ask more, so code 0 lies 9.2 % under ff's need "
                   "and the top code 9.6 % over ss's, where the margin asks 11.5 %")
def test_dac_covers_every_22c_need_with_the_margin(sized):
    for found in sized.trim:
        assert min(found["reach"]) >= sized.request.margin, (found["label"], found["reach"])


def test_dac_reach_by_hand(sized):
    """The reach is the share by which the end codes' Gneg passes the need: recomputed at ss's top code."""
    values = sized.values
    need = next(n for n in sized.needs if n["label"] == "ss")
    found = next(f for f in sized.trim if f["label"] == "ss")
    current = dac.code_current(values, TABLE, "ss", "wcs", 22.0, 127)
    top = Generator(values, TABLE).at("ss", 22.0, current, "wcs")["gneg_s"]
    assert found["reach"][1] == pytest.approx(top / need["gneg_s"] - 1, rel=1e-9)
    assert 0 < found["reach"][1] < 0.5


@pytest.mark.xfail(strict=True, reason="the DAC spans the stack reference's spread over corners, so its top codes "
                   "at tt and ff, which no 22 C need reaches, run past a = 0.5; the rising branch holds there")
def test_every_code_within_half(sized):
    values = sized.values
    generator = Generator(values, TABLE)
    for need in sized.needs:
        for code in range(2 ** values["dac"]["bits"]):
            current = dac.code_current(values, TABLE, need["process"], need["res"], 22.0, code)
            assert generator.at(need["process"], 22.0, current, need["cap"])["a"] <= A_MAX, (need["label"], code)


def test_trim_codes_reach_their_needs(sized):
    for found in sized.trim:
        assert found["code"] is not None and found["gneg_s"] <= found["need_s"], found["label"]
    tt = next(found for found in sized.trim if found["label"] == "tt")
    assert sized.values["trim"]["code_tt22"] == tt["code"] == 36


def test_design_file_is_the_reference_sizing(sized):
    """designs/negres.yaml holds what the sizer gives for designs/bpf.yaml."""
    drawn = design.load_negres(NEGRES)
    for part in ("generator", "dac", "reference", "c1", "c2", "gate", "trim"):
        assert drawn[part] == sized.values[part], part


# Limits

@pytest.fixture(scope="module")
def least_limit():
    """The least supply limit at which the core reaches the worst need, to 1e-4 by bisection."""
    def short(limit):
        try:
            dac.size_for(BPF, dac.Request(budget_a=min(4.5e-3, limit), limit_a=limit), TABLE)
        except DesignError as error:
            return "on the rising branch" in str(error)
        return False

    low, high = 3.0e-3, 5.0e-3
    assert short(low) and not short(high)
    while high / low - 1 > 1e-4:
        middle = (low + high) / 2
        low, high = (middle, high) if short(middle) else (low, middle)
    return high


def test_limit_just_too_small_is_refused(sized, least_limit):
    with pytest.raises(DesignError, match="supply current: .* on the rising branch; the most is") as refused:
        dac.size_for(BPF, dac.Request(budget_a=min(4.5e-3, least_limit * 0.995), limit_a=least_limit * 0.995), TABLE)
    most = float(re.search(r"the most is (\S+) mS", str(refused.value)).group(1)) * 1e-3
    assert sized.target["gneg_s"] < most < sized.target["gneg_s"] * 0.99


def test_limit_just_big_enough_is_sized(sized, least_limit):
    found = dac.size_for(BPF, dac.Request(budget_a=min(4.5e-3, least_limit * 1.005), limit_a=least_limit * 1.005), TABLE)
    generator = Generator(found.values, TABLE)
    target = found.target
    needed = generator.current_for(target["gneg_s"], target["process"], target["temp_c"], target["cap"])
    assert generator.supply_a(needed["id_a"]) <= least_limit * 1.005


def test_margin_a_just_past_half_is_refused():
    with pytest.raises(DesignError, match="at most 0.5"):
        dac.size_for(BPF, dac.Request(a_design=0.501), TABLE)
    dac.Request(a_design=0.5).check()


def test_margin_a_of_half_is_sized():
    assert dac.size_for(BPF, dac.Request(a_design=0.5), TABLE).values["generator"]["ng"] > 0


@pytest.fixture(scope="module")
def narrow():
    """The design's generator cut to 4 fingers, caps and current with it: its gate RC is too small for
    500 ohm to roll Gneg off far."""
    values = copy.deepcopy(design.load_negres(NEGRES))
    share = 4 / values["generator"]["ng"]
    values["generator"]["ng"] = 4
    for part in ("c1", "c2"):
        side = values[part]["w_m"] * share ** 0.5
        values[part] = {"w_m": side, "l_m": side}
    return Generator(values, TABLE), values["generator"]["id_a"] * share


def test_rolloff_just_out_of_reach_is_refused_and_just_inside_is_reached(narrow):
    generator, id_a = narrow
    most = dac.rolloff(Generator(generator.values, TABLE, rg_ohm=500.0), id_a)
    assert 0 < most < 1
    with pytest.raises(DesignError, match="rolloff: .* out of reach with up to 500 ohm"):
        dac.resistor_for(generator, id_a, most * 0.99)
    rg = dac.resistor_for(generator, id_a, most * 1.01)
    assert rg <= 500
    assert dac.rolloff(Generator(generator.values, TABLE, rg_ohm=rg), id_a) == pytest.approx(most * 1.01, rel=1e-6)


@pytest.mark.parametrize("change, field", [
    (dict(budget_a=0.0), "budget"), (dict(budget_a=0.1), "budget"), (dict(limit_a=4.499e-3), "limit"),
    (dict(budget_a=0.05, limit_a=0.1), "limit"), (dict(a_design=0.0), "a"),
    (dict(rolloff=0.0), "rolloff"), (dict(rolloff=1.0), "rolloff"), (dict(step=0.0), "step"), (dict(step=0.5), "step"),
    (dict(margin=-0.001), "margin"), (dict(margin=0.5), "margin"),
])
def test_request_just_past_each_limit_is_refused(change, field):
    with pytest.raises(DesignError, match=f"^{field}: "):
        dac.Request(**change).check()


@pytest.mark.parametrize("change", [
    dict(budget_a=0.0999, limit_a=0.0999), dict(limit_a=4.5e-3), dict(a_design=0.5), dict(rolloff=0.001), dict(rolloff=0.999), dict(step=0.001),
    dict(step=0.499), dict(margin=0.0), dict(margin=0.499),
])
def test_request_just_inside_each_limit_passes_the_check(change):
    dac.Request(**change).check()


# Bad input

@pytest.mark.parametrize("argv, field", [
    (["--budget", "0"], "budget"), (["--budget", "0.1"], "budget"), (["--budget", "abc"], "budget"),
    (["--budget", "4,5e-3"], "budget"), (["--limit", "4e-3"], "limit"), (["--limit", "x"], "limit"), (["--a", "0.501"], "a"), (["--a", "x"], "a"), (["--rolloff", "1"], "rolloff"),
    (["--rolloff", "0"], "rolloff"), (["--step", "0.5"], "step"), (["--step", "nan"], "step"),
    (["--margin", "0.5"], "margin"), (["--margin", "-0.01"], "margin"), (["--kit", "nokit"], "kit"),
])
def test_command_line_refuses_bad_input_with_one_line_and_status_2(argv, field, tmp_path):
    out = tmp_path / "negres.yaml"
    done = subprocess.run([sys.executable, "-m", "tatra.negres.dac", "--filter", str(BPF), *argv, "-o", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and done.stderr.startswith(f"tatra negres: {field}: "), done.stderr
    assert not out.exists()


@pytest.mark.parametrize("argv, words", [
    (["--filter", "none.yaml"], "design: none.yaml does not exist"),
    (["--filter", str(BPF), "--table", "none.csv"], "table: none.csv does not exist"),
    (["--filter", str(NEGRES)], "cell: 'negres'; allowed: bpf"),
])
def test_command_line_refuses_a_missing_or_wrong_file(argv, words, tmp_path):
    out = tmp_path / "negres.yaml"
    done = subprocess.run([sys.executable, "-m", "tatra.negres.dac", *argv, "-o", str(out)],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and done.stderr.startswith(f"tatra negres: {words}"), done.stderr
    assert not out.exists()


@pytest.mark.parametrize("change, words", [
    (lambda s: s.pop("x_trim"), "synthesis.x_trim: missing"),
    (lambda s: s["x_trim"].pop("wcs"), "synthesis.x_trim.wcs: missing"),
    (lambda s: s["x_trim"].update(typ="high"), "synthesis.x_trim.typ: 'high' is not a number"),
    (lambda s: s["x_trim"].update(bcs=2.001), "synthesis.x_trim.bcs: 2.001 must lie"),
])
def test_filter_without_its_trim_x_is_refused(tmp_path, change, words):
    values = yaml.safe_load(BPF.read_text())
    change(values["synthesis"])
    path = tmp_path / "bpf.yaml"
    path.write_text(yaml.safe_dump(values, sort_keys=False))
    with pytest.raises(DesignError, match=re.escape(words)):
        dac.size_for(path, dac.Request(), TABLE)


def test_written_design_names_its_command_and_is_kept_without_force(tmp_path):
    out = tmp_path / "negres.yaml"
    done = subprocess.run([sys.executable, "-m", "tatra.negres.dac", "--filter", str(BPF), "--margin", "0.115",
                           "-o", str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text().startswith(f"# negres generator pair, written by: tatra negres --filter {BPF} --margin 0.115")
    assert design.load_negres(out)["dac"]["bits"] == 7
    again = subprocess.run([sys.executable, "-m", "tatra.negres.dac", "--filter", str(BPF), "-o", str(out)],
                           capture_output=True, text=True)
    assert again.returncode == 2 and "--force" in again.stderr


def test_garbled_or_missing_table(tmp_path):
    with pytest.raises(DesignError, match="does not exist"):
        size.Table(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("corner,temp_c,bias,l_nm,j_ua_per_um,vs\ntt,hot,generator,130,2,0.7\n")
    with pytest.raises(DesignError, match="garbled"):
        size.Table(garbled)


# Against simulation

def test_table_point_matches_a_separate_simulation(tmp_path):
    # The committed table at tt 22 C, L = 130 nm, 8 uA/um against ngspice run apart from signoff: a swapped
    # column, a lost per-um scaling or a wrong corner would show as far more than 2 %.
    seen = run_ngspice(CASES / "nmos_point.sp", tmp_path)
    assert TABLE.at("tt", 22, "generator", 130, 8, "vs") == pytest.approx(seen["vs"], rel=0.02)
    assert TABLE.at("tt", 22, "generator", 130, 8, "gm_per_um") * 50 == pytest.approx(seen["gm"], rel=0.02)
    assert TABLE.at("tt", 22, "generator", 130, 8, "gds_per_um") * 50 == pytest.approx(seen["gds"], rel=0.02)


@pytest.mark.parametrize("code", [0, 33, 127])
def test_sized_supply_current_matches_the_schematic(sized, tmp_path, code):
    # The sizer's currents (2 generators at (base + code) units and the reference Iref, set through rppd)
    # against ngspice on the schematic written from the sized design; 3 % catches a bit's weight off by 2
    # or an rppd off by 2. Code 33 is the tt 22 C trim, 0 and 127 the DAC's ends.
    path = tmp_path / "negres.yaml"
    design.save(path, sized.values, "negres generator pair, sized for designs/bpf.yaml")
    assert netlist.main(["negres", str(path), "-o", str(tmp_path / "negres.spice")]) == 0
    (tmp_path / "code.inc").write_text(f".param qt_code = {code}\n")
    seen = run_ngspice(CASES / "negres_idd.sp", tmp_path)
    values = sized.values
    by_hand = 2 * dac.code_current(values, TABLE, "tt", "typ", 22.0, code) + values["reference"]["i_ref_a"]
    assert seen["idd"] == pytest.approx(by_hand, rel=0.03)
