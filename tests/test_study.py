"""The negres study table: x against a hand value, window edges, and missing or garbled runs."""
import pytest

from tatra.negres import study

LOG = "idd_ma = 2.79\ngneg1_ms = -3.26\ngneg2_ms = -3.25\ncadd1_pf = 0.97\ncadd2_pf = 0.97\n"


def runs(folder, text=LOG, leave_out=None):
    for corner in ("tt", "ss", "ff"):
        for temp in study.TEMPS:
            if (corner, temp) != leave_out:
                (folder / f"{corner}_temp_{temp:g}").mkdir(parents=True)
                (folder / f"{corner}_temp_{temp:g}" / "run.log").write_text(text)
    return folder


def test_gloss_and_x_by_hand():
    # ss, 100 C: 3.1 mS x 14.5/11 x (1 + 0.0038 x 78) = 5.297 mS; x = 3.0 / 5.297 = 0.566
    assert study.gloss_ms("ss", 100.0) == pytest.approx(5.297, abs=0.002)
    assert study.x_of(-3.0, "ss", 100.0) == pytest.approx(0.566, abs=0.001)
    assert study.x_of(-3.1, "tt", 22.0) == pytest.approx(1.0)


@pytest.mark.parametrize("x, temp, word", [
    (1.26, 22.0, "in"), (1.2601, 22.0, "above"), (0.77, 22.0, "in"), (0.7699, 22.0, "below"),
    (1.2001, 100.0, "above"), (0.8199, 100.0, "below"), (1.3201, -30.0, "above"), (0.7199, -30.0, "below"),
])
def test_window_edges(x, temp, word):
    assert study.verdict(x, temp) == word


def test_table_rows(tmp_path):
    text = study.table(runs(tmp_path / "a"), runs(tmp_path / "b"), "test")
    assert text.count("\n| ") == 9 + 1


def test_both_folder_names_read(tmp_path):
    (tmp_path / "tt_temp_-30.0").mkdir()
    (tmp_path / "tt_temp_-30.0" / "run.log").write_text(LOG)
    (tmp_path / "tt_temp_22").mkdir()
    (tmp_path / "tt_temp_22" / "run.log").write_text(LOG)
    assert study.read(tmp_path, "tt", -30.0)["idd_ma"] == study.read(tmp_path, "tt", 22.0)["idd_ma"] == 2.79


def test_missing_run_fails(tmp_path):
    with pytest.raises(study.StudyError, match="missing run log"):
        study.table(runs(tmp_path / "a", leave_out=("ff", 100.0)), runs(tmp_path / "b"), "test")


@pytest.mark.parametrize("text, word", [(LOG.replace("-3.26", "nan"), "finite"), (LOG.replace("-3.26", "-3.26mS"), "not a number"),
                                        (LOG.replace("cadd1_pf", "cadd_pf"), "cadd1_pf")])
def test_garbled_run_fails(tmp_path, text, word):
    with pytest.raises(study.StudyError, match=word):
        study.table(runs(tmp_path / "a", text=text), runs(tmp_path / "b"), "test")
