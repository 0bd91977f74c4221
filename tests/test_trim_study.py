"""The schematic's trim study (tatra.synth.trim_study) on made-up runs."""
from pathlib import Path

import pytest

from tatra.negres.study import StudyError
from tatra.synth import trim_study

SP_LINE = ("f_peak_ghz = {f}\nbw_mhz = {bw}\ns21_peak_db = {s21}\nrej_1g5_db = 30\nrej_2g5_db = 25\nrl_f0_db = 20\n")


def write(folder: Path, name: str, f=1.9, bw=200.0, s21=-1.0, idd=None):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.log").write_text("ngspice says hello\n" + ("" if idd is None else f"idd_ma = {idd}\n"))
    (run / "post.log").write_text("" if idd is not None else SP_LINE.format(f=f, bw=bw, s21=s21))


def figures(s21, bw=200.0):
    return {"f_peak_ghz": 1.9, "bw_mhz": bw, "s21_peak_db": s21}


def test_trim_code_is_the_lowest_that_reaches():
    """Just short of the target does not trim, the target itself does; a later code reaching earlier loses."""
    found = {0: figures(-3.0), 1: figures(-0.7501), 2: figures(-0.75), 3: figures(-0.2)}
    assert trim_study.trim_code(found, -0.75) == 2
    assert trim_study.trim_code(found, -0.1) is None
    found[1] = figures(-0.7499)
    assert trim_study.trim_code(found, -0.75) == 1


def test_codes_that_meet_both_rows_just_inside_and_past():
    found = {0: figures(-3.0, 300.0), 1: figures(-3.0001, 200.0), 2: figures(-1.0, 300.01), 3: figures(-1.0, 149.99),
             4: figures(-1.0, 150.0)}
    assert trim_study.meeting(found, (150.0, 300.0), -3.0) == [0, 4]


@pytest.mark.parametrize("reverse", [False, True])
def test_band_takes_the_least_and_greatest(reverse):
    """Base 25: code 39's 64 units, 0.87 to 1.13 of it, are codes 31 to 47; unequal values either way round."""
    values = [(190.0 + (c % 5), -1.0 - 0.01 * c) for c in range(128)]
    if reverse:
        values = [(bw, -2.3 - s21) for bw, s21 in values]
    found = {c: figures(s21, bw) for c, (bw, s21) in enumerate(values)}
    band = trim_study.band(found, 39, 25)
    assert band["codes"] == (31, 47)
    inside = [values[c] for c in range(31, 48)]
    assert band["bw_min"] == min(bw for bw, _ in inside) and band["bw_max"] == max(bw for bw, _ in inside)
    assert band["s21_min"] == min(s for _, s in inside) and band["s21_max"] == max(s for _, s in inside)


def test_band_with_no_code_fails():
    with pytest.raises(StudyError, match="no code lies within"):
        trim_study.band({0: figures(-1.0)}, 100, 25)


def test_errors_need_the_solver_codes_in_the_sweep():
    predicted = {"tt22": {"code": 3, "f_peak_hz": 1.91e9, "bw_hz": 201e6, "s21_peak_db": -0.7},
                 "tt22_code0": {"code": 0, "f_peak_hz": 1.9e9, "bw_hz": 220e6, "s21_peak_db": -5.3}}
    rows = trim_study.errors(predicted, {0: figures(-5.5, 219.0), 3: figures(-1.0, 199.0)})
    assert rows[0]["s21"] == (-0.7, -1.0) and rows[1]["bw"] == (220.0, 219.0)
    with pytest.raises(StudyError, match="no code 3"):
        trim_study.errors(predicted, {0: figures(-5.5)})


def test_point_names_follow_signoff():
    assert trim_study.point_name("tt", 39, 22.0) == "tt_qt_code_39.0_temp_22.0"
    assert trim_study.point_name("tt", 39, -30.0, 1e-12) == "tt_lbond_1e-12_qt_code_39.0_temp_-30.0"


def test_missing_and_garbled_runs_fail(tmp_path):
    write(tmp_path, trim_study.point_name("tt", 0, 22.0))
    with pytest.raises(StudyError, match="missing run log"):
        trim_study.sweep(tmp_path, "tt", codes=(0, 1))
    write(tmp_path, trim_study.point_name("tt", 1, 22.0))
    assert len(trim_study.sweep(tmp_path, "tt", codes=(0, 1))) == 2
    post = tmp_path / trim_study.point_name("tt", 1, 22.0) / "post.log"
    post.write_text(post.read_text().replace("bw_mhz = 200.0", "bw_mhz = wide"))
    with pytest.raises(StudyError, match="bw_mhz = wide is not a number"):
        trim_study.sweep(tmp_path, "tt", codes=(0, 1))
    post.write_text(post.read_text().replace("bw_mhz = wide\n", ""))
    with pytest.raises(StudyError, match="no line for bw_mhz"):
        trim_study.sweep(tmp_path, "tt", codes=(0, 1))


def test_a_corner_that_never_trims_stops_the_block(tmp_path):
    """ss short of the target at every code: no block, the corner named."""
    values = {"predicted": {"schematic": {"trim_db": -0.75, "codes22": {"tt": 1, "ss": 2, "ff": 1}}}}
    negres = {"dac": {"base_ng": 25}}
    codes = tmp_path / "codes"
    for corner in trim_study.CORNERS:
        for code in trim_study.CODES:
            write(codes, trim_study.point_name(corner, code, 22.0), s21=-5.0 if corner == "ss" else -0.5)
    with pytest.raises(StudyError, match="no code reaches the trim target of -0.75 dB at ss"):
        trim_study.block(values, negres, codes, tmp_path, tmp_path, tmp_path, "made-up runs")
