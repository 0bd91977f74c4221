"""tatra.synth.pvt on made-up values: bold past a limit, the worst sample either way round, and holes."""
import pytest

from tatra.synth import pvt

BOUNDS = {"insertion_loss": (-3.0, None), "supply_current": (None, 5.0), "f_peak_mc": (1.75, 2.05),
          "code_sp_mc": (0, 127)}


def value(row, where, number):
    corner, params, sample = pvt.parse_place(where)
    return pvt.Value(row, corner, tuple(sorted(params.items())), sample, number)


@pytest.mark.parametrize("row, number, bold", [
    ("insertion_loss", -3.001, True), ("insertion_loss", -2.999, False),
    ("supply_current", 5.001, True), ("supply_current", 4.999, False),
    ("f_peak_mc", 2.051, True), ("f_peak_mc", 1.749, True), ("f_peak_mc", 1.9, False),
])
def test_bold_just_past_each_limit(row, number, bold):
    assert pvt.cell(BOUNDS, row, number, "{:.3f}").startswith("**") == bold


@pytest.mark.parametrize("row, first, second, worst", [
    ("f_peak_mc", 1.76, 2.0, 1), ("f_peak_mc", 2.0, 1.76, 2),
    ("f_peak_mc", 1.80, 2.04, 2), ("f_peak_mc", 2.04, 1.80, 1),
    ("code_sp_mc", 39, 41, 1), ("code_sp_mc", 41, 39, 2),
])
def test_worst_sample_either_way_round(monkeypatch, row, first, second, worst):
    monkeypatch.setattr(pvt, "SAMPLED", (row,))
    values = [value(row, "tt sample 1", first), value(row, "tt sample 2", second)]
    line = pvt.sample_table(values, BOUNDS)[2]
    assert f"| tt sample {worst} |" in line and line.endswith("| met |")


def test_missed_samples_are_counted(monkeypatch):
    monkeypatch.setattr(pvt, "SAMPLED", ("f_peak_mc",))
    values = [value("f_peak_mc", f"tt sample {k}", v) for k, v in enumerate((1.9, 2.06, 1.74), start=1)]
    assert pvt.sample_table(values, BOUNDS)[2].endswith("| **2 missed** |")


def test_lookup_takes_the_port_state_and_refuses_holes():
    values = [value("stable_rf_in", "ff rf_in_ohm=1000000000.0 temp=-30", 0.18),
              value("stable_rf_in", "ff rf_in_ohm=0.001 temp=-30", 0.099)]
    assert pvt.lookup(values, "stable_rf_in", "ff", -30.0, ("rf_in_ohm", pvt.SHORT)) == 0.099
    assert pvt.lookup(values, "stable_rf_in", "ff", -30.0, ("rf_in_ohm", pvt.OPEN)) == 0.18
    with pytest.raises(pvt.StudyError, match="0 values"):
        pvt.lookup(values, "stable_rf_in", "ff", 22.0, ("rf_in_ohm", pvt.OPEN))
    with pytest.raises(pvt.StudyError, match="2 values"):
        pvt.lookup(values + values[:1], "stable_rf_in", "ff", -30.0, ("rf_in_ohm", pvt.OPEN))


@pytest.mark.parametrize("text, says", [
    (None, "missing"),
    ("row,where\n", "not a values.csv"),
    ("row,where,value,unit,netlist\nstable,tt temp=22,,%,schematic\n", "has no value"),
    ("row,where,value,unit,netlist\nstable,tt temp=hot,0.1,%,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nstable,tt temp=22,nan,%,schematic\n", "not finite"),
])
def test_garbled_values_fail(tmp_path, text, says):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(pvt.StudyError, match=says):
        pvt.read_values(path)


@pytest.mark.parametrize("text", ["", "12.5\n", "a b\n"])
def test_garbled_time_file_fails(tmp_path, text):
    (tmp_path / "sp.time").write_text(text)
    with pytest.raises(pvt.StudyError):
        pvt.cpu_seconds(tmp_path / "sp.time")


def test_time_file_sums_user_and_system(tmp_path):
    (tmp_path / "sp.time").write_text("40.5 9.5\n")
    assert pvt.cpu_seconds(tmp_path / "sp.time") == 50.0
