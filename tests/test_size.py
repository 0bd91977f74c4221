"""tatra.negres.size: the reference sizing, the rising-branch limit and bad input."""
import subprocess
import sys

import pytest

from tatra.design import DesignError
from tatra.negres import size

TABLE = size.Table()


def test_reference_sizing_reaches_target_on_the_rising_branch():
    values = size.size(size.Request(), TABLE)
    g = values["generator"]
    w_um = g["ng"] * g["finger_w_m"] * 1e6
    found = size.generator_at(size.Request(), TABLE, w_um, size.mirror(size.Request(), TABLE)["go_s"],
                              size.cmim_farads(values["c1"]), size.cmim_farads(values["c2"]))
    assert found["gneg_s"] <= -3.1e-3 * 0.99
    assert found["a"] <= 0.5 and found["dgneg_dgm"] < 0
    assert g["ng"] % 4 == 0 and values["tail"]["ng"] % 4 == 0
    assert g["id_a"] <= 1.5e-3


def most_reachable(a):
    with pytest.raises(DesignError) as refused:
        size.size(size.Request(gneg_s=-50e-3, a_design=a), TABLE)
    return float(str(refused.value).split("the most is ")[1].split(" mS")[0]) * 1e-3


def test_target_just_past_the_most_reachable_is_refused_and_just_inside_is_sized():
    most = most_reachable(0.5)
    with pytest.raises(DesignError, match="rising branch"):
        size.size(size.Request(gneg_s=most * 1.01, a_design=0.5), TABLE)
    assert size.size(size.Request(gneg_s=most * 0.99, a_design=0.5), TABLE)["generator"]["ng"] > 0


def test_margin_just_past_half_is_refused():
    with pytest.raises(DesignError, match="at most 0.5"):
        size.size(size.Request(a_design=0.501), TABLE)
    assert size.size(size.Request(a_design=0.5), TABLE)


def test_current_just_past_imax_is_refused():
    with pytest.raises(DesignError, match="imax"):
        size.size(size.Request(id_a=1.5e-3 * 1.001), TABLE)


@pytest.mark.parametrize("request_args, field", [
    (dict(gneg_s=3.1e-3), "gneg"), (dict(gneg_s=0.0), "gneg"), (dict(f0_hz=0.0), "f0"), (dict(f0_hz=-1.9e9), "f0"),
    (dict(f0_hz=float("nan")), "f0"),
])
def test_bad_requests(request_args, field):
    with pytest.raises(DesignError, match=field):
        size.size(size.Request(**request_args), TABLE)


@pytest.mark.parametrize("argv, field", [
    (["--gneg", "3.1e-3"], "gneg"), (["--f0", "0"], "f0"), (["--f0", "-1.9e9"], "f0"), (["--gneg", "-3,1e-3"], "gneg"),
    (["--gneg", "abc"], "gneg"), (["--kit", "nokit"], "kit"),
])
def test_command_line_refuses_bad_input_with_one_line_and_status_2(argv, field, tmp_path):
    out = tmp_path / "negres.yaml"
    done = subprocess.run([sys.executable, "-m", "tatra.negres.size", *argv, "-o", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and f"tatra negres: {field}" in done.stderr
    assert not out.exists()


def test_negative_target_with_exponent_reads_as_a_value(tmp_path):
    out = tmp_path / "negres.yaml"
    done = subprocess.run([sys.executable, "-m", "tatra.negres.size", "--gneg", "-3.1e-3", "-o", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text().startswith("# negres generator pair, written by: tatra negres --gneg -3.1e-3")
    again = subprocess.run([sys.executable, "-m", "tatra.negres.size", "-o", str(out)], capture_output=True, text=True)
    assert again.returncode == 2 and "--force" in again.stderr


def test_garbled_or_missing_table(tmp_path):
    with pytest.raises(DesignError, match="does not exist"):
        size.Table(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("corner,temp_c,bias,l_nm,j_ua_per_um,vs\ntt,hot,generator,130,2,0.7\n")
    with pytest.raises(DesignError, match="garbled"):
        size.Table(garbled)


def test_table_point_matches_a_separate_simulation(tmp_path):
    # The committed table at tt 22 C, L = 130 nm, 8 uA/um against ngspice run apart from signoff: a swapped
    # column, a lost per-um scaling or a wrong corner would show as far more than 2 %.
    from kit import run_ngspice
    from pathlib import Path
    seen = run_ngspice(Path(__file__).parent / "cases" / "nmos_point.sp", tmp_path)
    assert TABLE.at("tt", 22, "generator", 130, 8, "vs") == pytest.approx(seen["vs"], rel=0.02)
    assert TABLE.at("tt", 22, "generator", 130, 8, "gm_per_um") * 50 == pytest.approx(seen["gm"], rel=0.02)
    assert TABLE.at("tt", 22, "generator", 130, 8, "gds_per_um") * 50 == pytest.approx(seen["gds"], rel=0.02)


@pytest.mark.parametrize("ratio", [3, 5, 6, 7, 8])
def test_tail_fingers_split_in_four_quarters_for_any_ratio(ratio):
    bias = size.mirror(size.Request(ratio=ratio), TABLE)
    assert bias["ng_tail"] % 4 == 0 and bias["ng_tail"] == ratio * bias["ng_ref"]


def test_sized_supply_current_matches_the_schematic(tmp_path):
    # The sizer's currents (2 generators at Id and the reference Iref, set through rppd) against ngspice on
    # the schematic written from the reference design; 3 % catches a mirror ratio or an rppd off by 2.
    from pathlib import Path
    from kit import run_ngspice
    from tatra import design, netlist
    reference = Path(__file__).parents[1] / "designs" / "negres.yaml"
    assert netlist.main(["negres", str(reference), "-o", str(tmp_path / "negres.spice")]) == 0
    seen = run_ngspice(Path(__file__).parent / "cases" / "negres_idd.sp", tmp_path)
    values = design.load_negres(reference)
    sized = 2 * values["generator"]["id_a"] + values["reference"]["i_ref_a"]
    assert seen["idd"] == pytest.approx(sized, rel=0.03)
