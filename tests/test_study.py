"""The negres study table: the trim code, x against a hand value, and missing or garbled runs."""
from pathlib import Path

import pytest

from tatra import need
from tatra.measure import rneg
from tatra.negres import study

FILTER = Path(__file__).resolve().parents[1] / "designs" / "bpf.yaml"
LOG = ("idd_ma = 2.79\nidd_low_ma = 1.21\nidd_high_ma = 4.40\ngneg1_ms = -3.26\ngneg2_ms = -3.25\ncadd1_pf = 0.97\n"
       "cadd2_pf = 0.97\n")


def codes_text(gneg1=lambda code: -2.0 - 0.05 * code):
    lines = ["code gneg1_ms gneg2_ms"]
    lines += [f"{code} {gneg1(code):.6g} {gneg1(code):.6g}" for code in range(rneg.CODES)]
    return "\n".join(lines) + "\n"


def runs(folder, text=LOG, codes=None, leave_out=None):
    for corner in study.CORNERS:
        for temp in study.TEMPS:
            if (corner, temp) != leave_out:
                run = folder / f"{corner}_temp_{temp:g}"
                run.mkdir(parents=True)
                (run / "run.log").write_text(text)
                (run / study.CODES_FILE).write_text(codes or codes_text())
    return folder


def test_trim_code_is_the_lowest_that_reaches():
    codes = {code: (-2.0 - 0.1 * code, 0.0) for code in range(64)}
    assert study.trim_code(codes, -3.0) == 10
    assert study.trim_code(codes, -3.01) == 11
    assert study.trim_code(codes, -9.0) is None
    # a code that reaches early wins over every later one
    codes[4] = (-3.5, 0.0)
    assert study.trim_code(codes, -3.0) == 4


def test_x_at_the_trim_code_by_hand(tmp_path):
    # tt 22 C: need from the spiral model; Gneg(code) = -2 - 0.05 code reaches it at code ceil((|need| - 2) / 0.05)
    tt = need.Filter(FILTER).need("tt", "typ", 22.0)
    code = -int(-(abs(tt["gneg_s"]) * 1e3 - 2.0) // 0.05)
    text = study.table(runs(tmp_path / "a"), runs(tmp_path / "b"), FILTER, "test")
    row = next(line for line in text.splitlines() if line.startswith("| tt | 22 |"))
    cells = [cell.strip() for cell in row.split("|")[1:-1]]
    assert cells[7] == str(code)
    x = (2.0 + 0.05 * code) / (tt["gloss_s"] * 1e3)
    assert float(cells[9]) == pytest.approx(x, abs=0.001)
    assert float(cells[10]) == pytest.approx(1.0, abs=0.001)
    assert text.count("\n| ") == 9 + 1
    # tt 100 C: the same Gneg at the 22 C code, so x(T)/x(22 C) is the loss at 22 C over the loss at 100 C
    hot = need.Filter(FILTER).need("tt", "typ", 100.0)
    row = next(line for line in text.splitlines() if line.startswith("| tt | 100 |"))
    cells = [cell.strip() for cell in row.split("|")[1:-1]]
    assert cells[7] == str(code)
    assert float(cells[10]) == pytest.approx(tt["gloss_s"] / hot["gloss_s"], abs=0.001)


def test_no_code_reaches(tmp_path):
    flat = codes_text(lambda code: -1.0)
    text = study.table(runs(tmp_path / "a", codes=flat), runs(tmp_path / "b"), FILTER, "test")
    assert "| none | - | - |" in text


def test_both_folder_names_read(tmp_path):
    (tmp_path / "tt_temp_-30.0").mkdir()
    (tmp_path / "tt_temp_-30.0" / "run.log").write_text(LOG)
    (tmp_path / "tt_temp_22").mkdir()
    (tmp_path / "tt_temp_22" / "run.log").write_text(LOG)
    assert study.read(tmp_path, "tt", -30.0)["idd_ma"] == study.read(tmp_path, "tt", 22.0)["idd_ma"] == 2.79


def test_folder_named_with_the_sweep_read(tmp_path):
    # --at sweep=1 puts the parameter before the temperature; a crossing corner of the same prefix stays apart
    for name in ("ss_sweep_1.0_temp_-30.0", "ss_bcs_temp_-30.0"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(LOG.replace("2.79", "3.1" if "bcs" in name else "2.79"))
    assert study.run_folder(tmp_path, "ss", -30.0).name == "ss_sweep_1.0_temp_-30.0"
    assert study.read(tmp_path, "ss_bcs", -30.0)["idd_ma"] == 3.1


def test_folder_named_with_a_fixed_code_read(tmp_path):
    for name in ("tt_qt_code_36.0_temp_22.0", "tt_low_temp_22.0"):
        (tmp_path / name).mkdir()
    assert study.run_folder(tmp_path, "tt", 22.0).name == "tt_qt_code_36.0_temp_22.0"


def test_missing_run_fails(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.table(runs(tmp_path / "a", leave_out=("ff", 100.0)), runs(tmp_path / "b"), FILTER, "test")


@pytest.mark.parametrize("text, word", [(LOG.replace("0.97", "nan", 1), "finite"),
                                        (LOG.replace("0.97", "0.97pF", 1), "not a number"),
                                        (LOG.replace("cadd1_pf", "cadd_pf"), "cadd1_pf")])
def test_garbled_run_fails(tmp_path, text, word):
    with pytest.raises(study.StudyError, match=word):
        study.table(runs(tmp_path / "a", text=text), runs(tmp_path / "b"), FILTER, "test")


def test_garbled_codes_fail(tmp_path):
    broken = codes_text().replace("\n5 ", "\n5x ", 1)
    with pytest.raises(study.StudyError, match="not a number"):
        study.table(runs(tmp_path / "a", codes=broken), runs(tmp_path / "b"), FILTER, "test")


# Crossings table

TRACKED = "tracking_min = 0.95\ntracking_max = 1.02\ntrim_code22 = 40\n"


def crossing_runs(folder: Path, unreached=None, silent=None):
    for corner, _, temps in study.CROSSINGS:
        for temp in temps:
            run = folder / f"{corner}_temp_{float(temp)}"
            run.mkdir(parents=True)
            (run / "run.log").write_text("qt_code = 40\n")
            if (corner, temp) == unreached:
                (run / "post.log").write_text("gneg1_ms = -3.2\nrneg: tracking: no code reaches the filter's need\n")
            elif (corner, temp) != silent:
                (run / "post.log").write_text(TRACKED)
            else:
                (run / "post.log").write_text("gneg1_ms = -3.2\n")
    return folder


def test_crossing_that_no_code_reaches_reads_none(tmp_path):
    text = study.crossings_table(crossing_runs(tmp_path, unreached=("ss", -30.0)), "test")
    assert "| ss MOS and passives, -30 C | -30 | none | no code reaches the 22 C need | no |" in text
    assert "| 40.0 | 0.950 to 1.020 | yes |" in text


def test_crossing_without_figures_or_reason_fails(tmp_path):
    with pytest.raises(study.StudyError):
        study.crossings_table(crossing_runs(tmp_path, silent=("ff_wcs", 100.0)), "test")
