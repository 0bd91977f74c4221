"""Bench zres's post script on synthetic sweeps, its prediction by hand, and both against ngspice on qres."""
import math
import shutil

import numpy as np
import pytest

from kit import run_ngspice
from tatra import design, netlist
from tatra.measure import zres
from tatra.negres import reference
from tatra.passives import spiral
from tatra.passives.mim import cmim_farads
from tatra.synth import network

ROOT = __import__("pathlib").Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "bpf.yaml"
BPF = design.load_bpf(DESIGN)
TT22 = network.point("tt", 22.0)


def rlc(f0_hz, q, freq, r_ohm=100.0):
    """Z of a parallel RLC: its |Z| peaks at f0 and falls to 1/sqrt(2) of R at f0 (sqrt(1 + 1/4Q^2) -+ 1/2Q)."""
    w0 = 2 * math.pi * f0_hz
    c = q / (w0 * r_ohm)
    w = 2 * math.pi * np.asarray(freq, dtype=float)
    return 1 / (1 / r_ohm + 1j * w * c + 1 / (1j * w * (1 / (w0 * w0 * c))))


def edges(f0_hz, q):
    root = math.sqrt(1 + 1 / (4 * q * q))
    return f0_hz * (root - 1 / (2 * q)), f0_hz * (root + 1 / (2 * q))


def write_sweep(folder, freq, z):
    rows = [" frequency z_re z_im"] + [f" {f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(freq, z)]
    (folder / zres.DATA).write_text("\n".join(rows) + "\n")


# Reading a sweep

@pytest.mark.parametrize("f0_hz, q, start, stop, points", [
    (3.0e9, 5, 1.5e9, 4.5e9, 301), (2.9957e9, 4.4, 1.5e9, 4.5e9, 301), (2.2037e9, 20, 1.5e9, 2.5e9, 201)])
def test_parallel_rlc(f0_hz, q, start, stop, points):
    freq = np.linspace(start, stop, points)
    found = zres.figures(freq, rlc(f0_hz, q, freq))
    assert found["f_res_ghz"] == pytest.approx(f0_hz / 1e9, rel=1e-4)
    assert found["ql"] == pytest.approx(q, rel=1e-3)


def test_peak_one_point_inside_either_end():
    step = 10e6
    low = np.arange(3.0e9 - step, 4.5e9, step)
    assert zres.peak(low, rlc(3.0e9, 5, low))[0] == pytest.approx(3.0e9, rel=1e-3)
    high = np.arange(1.5e9, 3.0e9 + 1.5 * step, step)
    assert zres.peak(high, rlc(3.0e9, 5, high))[0] == pytest.approx(3.0e9, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(3.0e9, 4.5e9), (1.5e9, 3.0e9)])
def test_peak_at_an_end_fails(start, stop):
    freq = np.arange(start, stop + 5e6, 10e6)
    with pytest.raises(zres.ZresError, match="no peak inside the sweep"):
        zres.peak(freq, rlc(3.0e9, 5, freq))


def test_crossings_just_inside_the_sweep():
    low, high = edges(3.0e9, 5)
    below = np.arange(low - 1e6, 4.5e9, 10e6)
    assert zres.figures(below, rlc(3.0e9, 5, below))["ql"] == pytest.approx(5, rel=1e-3)
    above = np.arange(high + 1e6, 1.5e9, -10e6)[::-1]
    assert zres.figures(above, rlc(3.0e9, 5, above))["ql"] == pytest.approx(5, rel=1e-3)


def test_crossing_just_outside_the_sweep_fails():
    low, high = edges(3.0e9, 5)
    below = np.arange(low + 1e6, 4.5e9, 10e6)
    with pytest.raises(zres.ZresError, match="no -3 dB crossing below"):
        zres.figures(below, rlc(3.0e9, 5, below))
    above = np.arange(high - 1e6, 1.5e9, -10e6)[::-1]
    with pytest.raises(zres.ZresError, match="no -3 dB crossing above"):
        zres.figures(above, rlc(3.0e9, 5, above))


@pytest.mark.parametrize("r_low, r_high, expected", [(150.0, 100.0, 2.5e9), (100.0, 150.0, 3.5e9)])
def test_larger_of_two_peaks_in_either_order(r_low, r_high, expected):
    freq = np.linspace(1.5e9, 4.5e9, 601)
    z = rlc(2.5e9, 15, freq, r_low) + rlc(3.5e9, 15, freq, r_high)
    # each tank's reactance pulls the other's peak by a few MHz
    assert zres.figures(freq, z)["f_res_ghz"] == pytest.approx(expected / 1e9, rel=0.01)


def test_current_out_of_the_node_fails():
    freq = np.linspace(1.5e9, 4.5e9, 301)
    with pytest.raises(zres.ZresError, match="Re Z at the peak"):
        zres.figures(freq, -rlc(3.0e9, 5, freq))


# The post script

def test_post_prints_every_figure(tmp_path, capsys):
    freq = np.linspace(1.5e9, 4.5e9, 301)
    write_sweep(tmp_path, freq, rlc(2.9e9, 4.5, freq))
    assert zres.main([str(tmp_path), "--design", str(DESIGN), "--corner", "tt", "--temp", "22"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"f_res_ghz", "ql", "f_res_pred_ghz", "ql_pred", "f_res_err_pct", "ql_err_pct"}
    assert float(printed["f_res_ghz"]) == pytest.approx(2.9, rel=1e-4)
    assert float(printed["f_res_err_pct"]) == pytest.approx(
        100 * (2.9 / float(printed["f_res_pred_ghz"]) - 1), abs=1e-3)


@pytest.mark.parametrize("case, says", [
    (None, "missing"), ("zres_garbled.data", "not a number"), ("zres_nan.data", "not finite")])
def test_missing_or_garbled_file_fails(tmp_path, capsys, case, says):
    if case:
        shutil.copy(CASES / case, tmp_path / zres.DATA)
    assert zres.main([str(tmp_path), "--design", str(DESIGN)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1 and says in err


@pytest.mark.parametrize("options, says", [
    (["--corner", "sf"], "corner"), (["--temp", "warm"], "not a number"),
    (["--design", str(CASES / "no_such_design.yaml")], "does not exist")])
def test_no_prediction_fails(tmp_path, capsys, options, says):
    freq = np.linspace(1.5e9, 4.5e9, 301)
    write_sweep(tmp_path, freq, rlc(2.9e9, 4.5, freq))
    assert zres.main([str(tmp_path), "--design", str(DESIGN), *options]) == 1
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1 and says in err


def test_peak_at_the_sweep_end_prints_no_number(tmp_path, capsys):
    freq = np.linspace(1.5e9, 2.5e9, 201)
    write_sweep(tmp_path, freq, rlc(2.9e9, 4.5, freq))
    assert zres.main([str(tmp_path), "--design", str(DESIGN)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "no peak inside the sweep" in err


# The prediction by hand

def by_hand(wiring_f: float) -> tuple[float, float]:
    """f_res and QL of qres at tt 22 C: L less the return decap's reactance against Ct, the wiring, the
    spiral's Cs and the tap's and substrate branch's capacitance at N, iterated at f; QL = w C / G, with G
    the tap's 50 ohm seen through Ce and Cp, the substrate branch and Rs as a parallel conductance."""
    c = network.caps(BPF, TT22)
    e = spiral.elements(spiral.geometry_of(BPF["spiral"]), "tt", 22.0, BPF["request"]["f0_hz"])
    decap = BPF["returns"]["decap_count"] * cmim_farads(BPF["returns"]["decap"], "typ")
    f = BPF["request"]["f0_hz"]
    for _ in range(20):
        w = 2 * math.pi * f
        l_eff = e.ls_h - 1 / (w * w * decap)
        tap = 1 / (1 / (1j * w * c["ce"]) + 1 / (1 / 50 + 1j * w * c["cp"]))
        substrate = 1 / (1 / (1j * w * e.cox_f) + 1 / (1 / e.rsub_ohm + 1j * w * e.csub_f))
        c_node = c["ct"] + wiring_f + e.cs_f + tap.imag / w + substrate.imag / w
        f = 1 / (2 * math.pi * math.sqrt(l_eff * c_node))
    w = 2 * math.pi * f
    g_node = tap.real + substrate.real + e.rs_ohm / (w * l_eff) ** 2
    return f, w * c_node / g_node


def network_figures(wiring_f: float) -> dict:
    freq = np.arange(1.5e9, 4.5e9, 1e6)
    parts = network.resonator_parts(BPF, TT22, wiring_f=wiring_f)
    return zres.figures(freq, 1 / network.node_admittance(parts, "n", freq))


@pytest.mark.parametrize("wiring_f", [0.0, BPF["synthesis"]["wiring_f"]])
def test_network_against_the_hand_figures(wiring_f):
    f_hand, ql_hand = by_hand(wiring_f)
    found = network_figures(wiring_f)
    # Z's peak and the zero of Im Y differ by a little at QL 4.4, and G moves across the band
    assert found["f_res_ghz"] * 1e9 == pytest.approx(f_hand, rel=0.01)
    assert found["ql"] == pytest.approx(ql_hand, rel=0.03)


def test_wiring_allowance_lowers_the_resonance():
    plain, wired = network_figures(0.0), network_figures(BPF["synthesis"]["wiring_f"])
    assert 0.96 < wired["f_res_ghz"] / plain["f_res_ghz"] < 0.99
    assert zres.predicted(BPF, "tt", 22.0, 1.5e9, 4.5e9) == pytest.approx(wired)


def test_rppd_feed_is_the_design_file_bar():
    feed = next(part for part in network.resonator_parts(BPF, TT22) if part[:3] == ("R", "vr", "vdd"))
    returns = BPF["returns"]
    assert feed[3] == pytest.approx(reference.rppd_at(returns["rppd_w_m"] * 1e6, returns["rppd_l_m"] * 1e6, "typ", 22.0))


# Against ngspice

@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    """benches/zres.sp on qres's schematic at tt 22 C (the kit's models, as signoff's header has them)."""
    folder = tmp_path_factory.mktemp("zres")
    assert netlist.main(["qres", str(DESIGN), "-o", str(folder / "qres.spice")]) == 0
    lines = (ROOT / "benches" / "zres.sp").read_text().splitlines()
    head = [".temp 22", ".param vdd=1.2", ".param rsh_tm2=0.011", ".param rsh_tm1=0.018",
            f".include {ROOT / 'models' / 'inductor.spice'}", ".include qres.spice"]
    (folder / "zres.sp").write_text("\n".join([lines[0], *head, *lines[1:]]) + "\n")
    run_ngspice(folder / "zres.sp", folder)
    return folder


def test_network_against_ngspice(schematic_run):
    # within 0.1 % in f_res and 1 % in QL: the two read 0.004 % and 0.22 % apart at tt 22 C
    simulated = zres.figures(*zres.read_sweep(schematic_run / zres.DATA))
    expected = network_figures(0.0)
    assert simulated["f_res_ghz"] == pytest.approx(expected["f_res_ghz"], rel=1e-3)
    assert simulated["ql"] == pytest.approx(expected["ql"], rel=0.01)


def test_schematic_shares_are_the_wiring_allowance(schematic_run, capsys):
    assert zres.main([str(schematic_run), "--design", str(DESIGN), "--corner", "tt", "--temp", "22"]) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    plain, wired = network_figures(0.0), network_figures(BPF["synthesis"]["wiring_f"])
    assert printed["f_res_err_pct"] == pytest.approx(100 * (plain["f_res_ghz"] / wired["f_res_ghz"] - 1), abs=0.1)
    assert printed["ql_err_pct"] == pytest.approx(100 * (plain["ql"] / wired["ql"] - 1), abs=1.0)


# Away from tt: the network and ngspice on the schematic, both without the wiring allowance

@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_network_against_ngspice_at_the_corners(corner, tmp_path, monkeypatch):
    from tatra.checks import extracted
    monkeypatch.chdir(ROOT)
    schematic = tmp_path / "qres.spice"
    assert netlist.main(["qres", str(DESIGN), "-o", str(schematic)]) == 0
    config = extracted.configuration(ROOT / "signoff" / "bpf.toml")
    figures = extracted.run(config, "zres", schematic, corner, 22.0, tmp_path / "run")
    freq = np.arange(1.5e9, 4.5e9, 1e6)
    parts = network.resonator_parts(BPF, network.point(corner, 22.0))
    expected = zres.figures(freq, 1 / network.node_admittance(parts, "n", freq))
    assert figures["f_res_ghz"] == pytest.approx(expected["f_res_ghz"], rel=0.01)
    assert figures["ql"] == pytest.approx(expected["ql"], rel=0.01)
