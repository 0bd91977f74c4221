"""The schematic table of the bpf sizing report (tatra.synth.study) on made-up run folders."""
import math
from pathlib import Path

import pytest
import yaml

from tatra import design
from tatra.measure import rneg
from tatra.negres.study import StudyError
from tatra.passives import spiral
from tatra.synth import study

BPF = Path(__file__).parents[1] / "designs" / "bpf.yaml"
NEGRES = Path(__file__).parents[1] / "designs" / "negres.yaml"
CORNERS = ("tt", "ss", "ff")
SP_LOG = "f_peak_ghz = 1.92\nbw_mhz = 210.5\ns21_peak_db = -1.2\n"
POST_LOG = "rej_1g5_db = 24.3\nrej_2g5_db = 21.7\nrl_f0_db = 16.2\n"


@pytest.fixture(scope="module")
def values():
    return design.load_bpf(BPF)


def gneg_ms(corner, temp, code):
    """A different Gneg at every point and code, so each row's x is its own and a wrong code shows."""
    return -(3.0 + CORNERS.index(corner) * 0.3 + study.solver.TEMPS.index(temp) * 0.1) * (1 + 0.02 * code)


def codes_file(corner, temp):
    """rneg_codes.data of one run: Gneg at N1 and N2 at every code."""
    lines = ["code gneg1_ms gneg2_ms"]
    lines += [f"{code} {gneg_ms(corner, temp, code):.6f} -3.1" for code in range(rneg.CODES)]
    return "\n".join(lines) + "\n"


def runs(folder: Path, leave_out=None, sp_log=SP_LOG, post_log=POST_LOG, op_log="idd_ma = 5.59\n"):
    """sp, op and rneg folders of CORNER_temp_T runs, one of them left out if asked."""
    for corner in CORNERS:
        for temp in study.solver.TEMPS:
            logs = {"sp": {"run.log": sp_log, "post.log": post_log}, "op": {"run.log": op_log},
                    "rneg": {"rneg_codes.data": codes_file(corner, temp)}}
            for bench, files in logs.items():
                run = folder / bench / f"{corner}_temp_{temp:g}"
                run.mkdir(parents=True, exist_ok=True)
                for name, text in files.items():
                    if (bench, corner, temp, name) != leave_out:
                        (run / name).write_text(text)
    return folder / "sp", folder / "op", folder / "rneg"


def rows(text):
    return [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| corner")]


def test_table_has_nine_rows(tmp_path, values):
    """One row per corner and temperature."""
    found = rows(study.table(values, *runs(tmp_path), "made-up runs"))
    assert len(found) == 9
    assert [row.split("|")[1].strip() for row in found] == [c for c in CORNERS for _ in study.solver.TEMPS]


def test_gloss_at_tt_22_by_hand(values):
    """Gloss at tt 22 C is 1/(Q w0 L) of the spiral returned through four 75 um cmim decaps."""
    omega = 2 * math.pi * 1.9e9
    decap_f = 4 * (1.5e-15 * 75 * 75 + 40e-18 * 4 * 75)
    geometry = spiral.Geometry(25, 2.1, 221.26, 2)
    l_h, q = spiral.l_and_q(geometry, 1.9e9, "tt", 22.0, z_return=1 / (1j * omega * decap_f))
    assert study.gloss_ms(values, "tt", 22.0) == pytest.approx(1e3 / (q * omega * l_h), rel=1e-6)
    assert study.gloss_ms(values, "tt", 22.0) == pytest.approx(4.73, abs=0.01)


@pytest.mark.parametrize("copies", [None, 2])
def test_x_at_ss_100_by_hand(tmp_path, values, copies):
    """x = copies x |gneg1_ms| / Gloss in the ss 100 C row, Gneg at the sizer's tt 22 C trim code, which
    benches sp and op hold: the design's one pair, and two on a copy of it."""
    if copies is None:
        copies = values["generator"]["copies"]
        assert copies == 1
    else:
        values = {**values, "generator": {**values["generator"], "copies": copies}}
    code = design.load_negres(NEGRES)["trim"]["code_tt22"]
    expected = copies * abs(gneg_ms("ss", 100.0, code)) / study.gloss_ms(values, "ss", 100.0)
    row = next(row for row in rows(study.table(values, *runs(tmp_path), "made-up runs")) if row.startswith("| ss | 100 |"))
    assert float(row.split("|")[-2]) == pytest.approx(expected, abs=5e-4)
    assert float(row.split("|")[-3]) == pytest.approx(study.gloss_ms(values, "ss", 100.0), abs=5e-4)


@pytest.mark.parametrize("leave_out, words", [
    (("sp", "ff", 100.0, "post.log"), "missing run log"), (("op", "tt", -30.0, "run.log"), "missing run log"),
    (("rneg", "ss", 22.0, "rneg_codes.data"), "rneg_codes.data: missing"),
])
def test_missing_run_fails(tmp_path, values, leave_out, words):
    """A run file that is not there stops the table."""
    with pytest.raises(StudyError, match=words):
        study.table(values, *runs(tmp_path, leave_out=leave_out), "made-up runs")


def test_codes_file_short_of_a_code_fails(tmp_path, values):
    """rneg's sweep must hold every code."""
    folders = runs(tmp_path)
    path = folders[2] / "ff_temp_22" / "rneg_codes.data"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10] + lines[11:]) + "\n")
    with pytest.raises(StudyError, match="1 of every code from 0 to 127 missing \\(9\\)"):
        study.table(values, *folders, "made-up runs")


@pytest.mark.parametrize("kept", ["grid", "carries"])
def test_codes_file_of_a_partial_sweep_fails(tmp_path, values, kept):
    """A file of one of rneg's partial sweeps, without the fixed code: the table stops naming it."""
    folders = runs(tmp_path)
    path = folders[2] / "ff_temp_22" / "rneg_codes.data"
    code = design.load_negres(NEGRES)["trim"]["code_tt22"]
    codes = set(rneg.GRID if kept == "grid" else rneg.CARRIES) - {code}
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [line for line in lines[1:] if int(line.split()[0]) in codes]) + "\n")
    with pytest.raises(StudyError, match=rf"code {code}|missing \({code}\)"):
        study.table(values, *folders, "made-up runs")


def test_negres_without_its_trim_code_fails(tmp_path, values):
    """The fixed code comes from the negres design file; without it no table is written."""
    negres = yaml.safe_load(NEGRES.read_text())
    negres.pop("trim")
    path = tmp_path / "negres.yaml"
    path.write_text(yaml.safe_dump(negres, sort_keys=False))
    changed = {**values, "generator": {**values["generator"], "design": str(path)}}
    with pytest.raises(design.DesignError, match="trim.code_tt22 is missing"):
        study.table(changed, *runs(tmp_path), "made-up runs")


@pytest.mark.parametrize("logs, name", [
    (dict(sp_log=SP_LOG.replace("bw_mhz = 210.5\n", "")), "bw_mhz"),
    (dict(post_log=POST_LOG.replace("rl_f0_db", "rl_db")), "rl_f0_db"),
    (dict(op_log="idd = 5.59\n"), "idd_ma"),
])
def test_missing_figure_fails(tmp_path, values, logs, name):
    """A run without the figure's line stops the table, naming the figure."""
    with pytest.raises(StudyError, match=f"no line for {name}"):
        study.table(values, *runs(tmp_path, **logs), "made-up runs")


@pytest.mark.parametrize("logs, word", [
    (dict(sp_log=SP_LOG.replace("1.92", "1.92GHz")), "not a number"),
    (dict(op_log="idd_ma = nan\n"), "not finite"),
])
def test_figure_that_is_no_number_fails(tmp_path, values, logs, word):
    """A figure that is not a finite number stops the table."""
    with pytest.raises(StudyError, match=word):
        study.table(values, *runs(tmp_path, **logs), "made-up runs")
