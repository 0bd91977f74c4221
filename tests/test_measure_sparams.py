"""tatra.measure.sparams against closed forms, at the limits of each measure, and on broken run files."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tatra.measure import sparams
from kit import run_ngspice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Stand-in values, as in tests/cases/sp_resonator.sp
R, L, C, Z0 = 500.0, 0.2e-9, 33e-12, 50.0
COARSE = np.linspace(0.5e9, 4e9, 351)
FINE = np.linspace(1.4e9, 2.6e9, 1201)


def resonator(freq):
    w = 2 * np.pi * np.asarray(freq)
    y = 1 / R + 1j * (w * C - 1 / (w * L))
    return 2 / (2 + y * Z0), -y * Z0 / (2 + y * Z0)


def hand_figures():
    g = 1 / R + 2 / Z0

    def rejection(f):
        b = 2 * np.pi * f * C - 1 / (2 * np.pi * f * L)
        return 10 * math.log10(1 + (b / g) ** 2)

    s11 = resonator([1.9e9])[1][0]
    # The edges are taken at -3.0 dB rather than at half power, so the susceptance there is g sqrt(10^0.3 - 1).
    return {"f_peak_ghz": 1 / (2 * math.pi * math.sqrt(L * C)) / 1e9,
            "s21_peak_db": 20 * math.log10(2 / (2 + Z0 / R)),
            "bw_mhz": g * math.sqrt(10 ** 0.3 - 1) / (2 * math.pi * C) / 1e6,
            "rej_1g5_db": rejection(1.5e9),
            "rej_2g5_db": rejection(2.5e9),
            "rl_f0_db": -20 * math.log10(abs(s11))}


def bench_grid():
    return np.concatenate([COARSE[COARSE < FINE[0]], FINE, COARSE[COARSE > FINE[-1]]])


def lorentz(freq, centre, bw, amplitude=1.0):
    return amplitude / (1 + 2j * (np.asarray(freq) - centre) / bw)


def edge_offset(bw):
    return bw / 2 * math.sqrt(10 ** 0.3 - 1)


def write_sweep(path, freq, s21, s11):
    lines = [" ".join(sparams.COLUMNS)]
    for f, a, b in zip(freq, s21, s11):
        lines.append(f"{f:.10e} {a.real:.10e} {a.imag:.10e} {b.real:.10e} {b.imag:.10e}")
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, network=resonator):
    write_sweep(folder / sparams.COARSE, COARSE, *network(COARSE))
    write_sweep(folder / sparams.FINE, FINE, *network(FINE))
    return folder


def post(folder, capsys):
    status = sparams.main([str(folder)])
    out, err = capsys.readouterr()
    return status, dict((name, float(value)) for name, value in FIGURE.findall(out)), err


STANDIN_CODE = 36


def bench_on_standin(deck, folder, code=STANDIN_CODE):
    """A bench on the stand-in at a fixed code, as a study runs it: the stand-in's S21 does not move
    with the code, so the trim search would find none."""
    lines = deck.read_text().splitlines()
    text = "\n".join([lines[0], ".param vdd=1.2", f".include {CASES / 'sp_resonator.sp'}", *lines[1:-1],
                      f".param qt_code={code}", lines[-1]])
    (folder / "deck.sp").write_text(text + "\n")
    if not (folder / "benches").exists():
        (folder / "benches").symlink_to(ROOT / "benches")
    return run_ngspice(folder / "deck.sp", folder)


# Closed forms

def test_figures_match_the_closed_form():
    freq = bench_grid()
    values, failures = sparams.figures(freq, *resonator(freq))
    assert not failures
    for name, expected in hand_figures().items():
        assert values[name] == pytest.approx(expected, rel=0.005), name


def test_edges_interpolate_in_db_and_points_in_frequency():
    freq = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    s21 = 10 ** (np.array([-10.0, -1.0, 0.0, -2.0, -10.0]) / 20)
    low, high = sparams.band_edges(freq, s21)
    assert low == pytest.approx(2e9 - 1e9 * 2 / 9)
    assert high == pytest.approx(4e9 + 1e9 / 8)
    assert sparams.db_at(freq, s21, 1.5e9) == pytest.approx(-5.5)
    with pytest.raises(sparams.MeasureError, match="outside the sweep"):
        sparams.db_at(freq, s21, 0.9e9)


def test_bench_sp_through_ngspice(tmp_path, capsys):
    bench_on_standin(ROOT / "benches" / "sp.sp", tmp_path)
    status, values, err = post(tmp_path, capsys)
    assert status == 0, err
    for name, expected in hand_figures().items():
        assert values[name] == pytest.approx(expected, rel=0.01), name


@pytest.mark.parametrize("bench", ["sp.sp", "op.sp", "kick.sp", "kick_ports.sp"])
def test_benches_run_the_trim_include(bench):
    """Every bpf bench includes the one trim search and hands it a study's fixed code."""
    text = (ROOT / "benches" / bench).read_text()
    assert ".include benches/trim.inc" in text.splitlines()[1]
    assert ".csparam trim_fixed = {qt_code}" in text


def test_bench_op_through_ngspice(tmp_path):
    # 1.2 V over the stand-in's 1.2 kohm, and 10 uA per unit of the code: a bit off by one unit is 0.75 %
    found = bench_on_standin(ROOT / "benches" / "op.sp", tmp_path)
    assert found["qt_code"] == STANDIN_CODE
    assert found["idd_ma"] == pytest.approx(1.0 + STANDIN_CODE * 0.01, rel=0.005)


# Limits of the measures

GRID = np.linspace(1.0e9, 2.0e9, 101)


@pytest.mark.parametrize("side", [-1, 1])
def test_edge_just_inside_the_sweep(side):
    bw = 200e6
    crossing = 1.005e9 if side < 0 else 1.995e9
    s21 = lorentz(GRID, crossing - side * edge_offset(bw), bw)
    edges = sparams.band_edges(GRID, s21)
    assert edges[side > 0] == pytest.approx(crossing, abs=1e6)


@pytest.mark.parametrize("side", [-1, 1])
def test_edge_just_outside_the_sweep_fails(side):
    bw = 200e6
    crossing = 0.995e9 if side < 0 else 2.005e9
    s21 = lorentz(GRID, crossing - side * edge_offset(bw), bw)
    with pytest.raises(sparams.MeasureError, match="no -3 dB crossing " + ("below" if side < 0 else "above")):
        sparams.bw_mhz(GRID, s21)


@pytest.mark.parametrize("centre", [1.01e9, 1.99e9])
def test_peak_one_point_from_the_end(centre):
    assert sparams.f_peak_ghz(GRID, lorentz(GRID, centre, 100e6)) == pytest.approx(centre / 1e9)


@pytest.mark.parametrize("centre", [1.0e9, 2.0e9, 2.2e9])
def test_peak_at_an_end_fails(centre):
    with pytest.raises(sparams.MeasureError, match="no peak inside the sweep"):
        sparams.f_peak_ghz(GRID, lorentz(GRID, centre, 100e6))


@pytest.mark.parametrize("first, second, expected", [(1.0, 0.9, 1.3), (0.9, 1.0, 1.7)])
def test_higher_of_two_peaks_is_picked(first, second, expected):
    s21 = np.maximum(abs(lorentz(GRID, 1.3e9, 100e6, first)), abs(lorentz(GRID, 1.7e9, 100e6, second)))
    assert sparams.f_peak_ghz(GRID, s21) == pytest.approx(expected)
    assert sparams.s21_peak_db(GRID, s21) == pytest.approx(0.0, abs=1e-9)


def test_rejection_is_positive_below_the_peak():
    freq = bench_grid()
    s21 = lorentz(freq, 1.9e9, 200e6)
    assert sparams.rejection_db(freq, s21, 1.5e9) == pytest.approx(10 * math.log10(1 + 16), rel=1e-3)


# The post script

def test_post_prints_every_figure(tmp_path, capsys):
    status, values, err = post(write_run(tmp_path), capsys)
    assert status == 0 and err == ""
    assert sorted(values) == sorted(sparams.FIGURES)


def test_post_reads_signoff_dir(tmp_path):
    write_run(tmp_path)
    done = subprocess.run([sys.executable, "-m", "tatra.measure.sparams"], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert float(dict(FIGURE.findall(done.stdout))["bw_mhz"]) == pytest.approx(hand_figures()["bw_mhz"], rel=0.005)


def test_post_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sparams.main([]) == 2
    assert "no run folder" in capsys.readouterr().err


def test_post_with_no_peak_names_the_figures(tmp_path, capsys):
    def rising(freq):
        return lorentz(freq, 4.5e9, 200e6), np.full(len(freq), 0.1 + 0j)

    status, values, err = post(write_run(tmp_path, rising), capsys)
    assert status == 1
    assert list(values) == ["rl_f0_db"]
    assert err.splitlines() == ["sparams: f_peak_ghz, s21_peak_db, bw_mhz, rej_1g5_db, rej_2g5_db failed: "
                                "no peak inside the sweep (largest |S21| at 4 GHz, an end of the sweep)"]


def break_fine(folder, how):
    path = folder / sparams.FINE
    lines = path.read_text().splitlines()
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "header":
        path.write_text("\n".join(["frequency s_2_1 s_2_1 s_1_1 s_1_1", *lines[1:]]) + "\n")
    elif how == "word":
        lines[10] = lines[10].replace(lines[10].split()[2], "abc")
        path.write_text("\n".join(lines) + "\n")
    elif how == "short":
        lines[10] = " ".join(lines[10].split()[:4])
        path.write_text("\n".join(lines) + "\n")
    elif how in ("nan", "inf"):
        lines[10] = lines[10].replace(lines[10].split()[1], how)
        path.write_text("\n".join(lines) + "\n")
    elif how == "order":
        lines[10], lines[11] = lines[11], lines[10]
        path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how, reason", [
    ("missing", "missing"), ("empty", "empty"), ("header", "the header is not"),
    ("word", "line 11 holds something that is not a number"), ("short", "line 11 has 4 values"),
    ("nan", "line 11 holds a value that is not finite"), ("inf", "line 11 holds a value that is not finite"),
    ("order", "frequencies out of order at line 12"),
])
def test_broken_file_fails_every_figure(tmp_path, capsys, how, reason):
    break_fine(write_run(tmp_path), how)
    status, values, err = post(tmp_path, capsys)
    assert status == 1 and values == {}
    assert len(err.splitlines()) == 1
    assert err.startswith("sparams: " + ", ".join(sparams.FIGURES) + " failed: ")
    assert sparams.FINE in err and reason in err
