"""The stand-in for rows that signoff won't simulate on the project's extracted netlist (tatra.checks.extracted)."""
import math
from pathlib import Path

import pytest

from tatra import netlist
from tatra.checks import extracted

ROOT = Path(__file__).resolve().parents[1]
ROW = {"name": "r", "figure": "zres.ql_err_pct", "min": -1.5, "max": 10.0}


@pytest.mark.parametrize("value, met", [(-1.5, True), (-1.505, False), (10.0, True), (10.005, False), (0.0, True)])
def test_limits_at_and_just_past(value, met):
    assert extracted.judge(ROW, {"ql_err_pct": value}) == (met, value)


def test_one_sided_rows():
    assert extracted.judge({"name": "a", "figure": "b.x", "min": 1.0}, {"x": 1e9})[0]
    assert not extracted.judge({"name": "a", "figure": "b.x", "max": 1.0}, {"x": 1.001})[0]


@pytest.mark.parametrize("figures, message", [({}, "printed no ql_err_pct"),
                                              ({"ql_err_pct": math.nan}, "not a number")])
def test_missing_or_garbled_figure_fails(figures, message):
    with pytest.raises(extracted.CheckError, match=message):
        extracted.judge(ROW, figures)


def write_config(tmp_path, rows):
    deck = ROOT / "benches" / "zres.sp"
    text = f'''kind = "analog"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 22
params = {{rsh_tm2 = 0.011, rsh_tm1 = 0.018}}
[spice]
include = ["{ROOT / "models" / "inductor.spice"}"]
[[bench]]
name = "zres"
deck = "{deck}"
post = "{ROOT / ".venv" / "bin" / "python"} -m tatra.measure.zres"
''' + rows
    path = tmp_path / "config.toml"
    path.write_text(text)
    return path


def test_unknown_row_and_row_without_limits_fail(tmp_path):
    config = extracted.configuration(write_config(tmp_path, '[[spec]]\nname = "bare"\nfigure = "zres.ql"\n'))
    with pytest.raises(extracted.CheckError, match="not one"):
        extracted.row(config, "nokit_row")
    with pytest.raises(extracted.CheckError, match="a min or a max"):
        extracted.row(config, "bare")


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(extracted.CheckError):
        extracted.configuration(path)


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    out = tmp_path_factory.mktemp("qres") / "qres.spice"
    assert netlist.main(["qres", str(ROOT / "designs" / "bpf.yaml"), "-o", str(out)]) == 0
    return out


def test_run_on_a_netlist_meets_and_misses(tmp_path, schematic, monkeypatch, capsys):
    """The same run passes a row whose band holds the figure and fails one whose band ends just below it."""
    monkeypatch.chdir(ROOT)
    rows = ('[[spec]]\nname = "wide"\nfigure = "zres.f_res_ghz"\nmin = 1.5\nmax = 4.5\n'
            '[[spec]]\nname = "low"\nfigure = "zres.f_res_ghz"\nmax = 2.9\n')
    config = write_config(tmp_path, rows)
    argv = [str(config), "zres", str(schematic), "--out", str(tmp_path / "run")]
    assert extracted.main(argv + ["--rows", "wide"]) == 0
    said = capsys.readouterr().out
    value = float(said.split(": ")[-1].split()[0])
    assert 2.9 < value < 3.1
    assert extracted.main(argv + ["--rows", "wide,low"]) == 1
    assert "row low: missed" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    config = write_config(tmp_path, '[[spec]]\nname = "wide"\nfigure = "zres.f_res_ghz"\nmin = 1.5\n')
    assert extracted.main([str(config), "zres", str(tmp_path / "none.spice"), "--rows", "wide",
                           "--out", str(tmp_path / "run")]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_failed_simulation_fails(tmp_path, monkeypatch, capsys):
    """A netlist whose qres lacks a port voids the run."""
    monkeypatch.chdir(ROOT)
    broken = tmp_path / "qres.spice"
    broken.write_text(".subckt qres RF N VDD\nR1 RF N 1k\n.ends qres\n")
    config = write_config(tmp_path, '[[spec]]\nname = "wide"\nfigure = "zres.f_res_ghz"\nmin = 1.5\n')
    assert extracted.main([str(config), "zres", str(broken), "--rows", "wide", "--out", str(tmp_path / "run")]) == 1
    assert "FAIL" in capsys.readouterr().err
