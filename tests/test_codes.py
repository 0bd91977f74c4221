"""tatra.checks.codes on made-up values.csv files."""
from pathlib import Path

import pytest

from tatra.checks import codes

HEADER = "row,where,value,unit,netlist\n"
AGREE = (
    "f_peak,tt temp=22,1.917,GHz,schematic\n"
    "code_sp,tt temp=-30,39,,schematic\n"
    "code_sp,tt temp=22,39,,schematic\n"
    "code_kick,tt temp=100,39,,schematic\n"
    "code_ports_rf_in,tt rf_in_ohm=1000000000.0 temp=22.0,39,,schematic\n"
    "code_sp,ss temp=22,116,,schematic\n"
    "code_kick,ss temp=-30,116,,schematic\n"
    "code_sp_mc,tt sample 1,40,,schematic\n"
    "code_kick_mc,tt temp=-30 sample 1,40,,schematic\n"
    "code_ports_mc,tt rf_in_ohm=1000000000.0 sample 1,40,,schematic\n"
    "code_sp,tt temp=22,57,,extracted\n"
)


def write(tmp_path: Path, text: str) -> str:
    path = tmp_path / "values.csv"
    path.write_text(text)
    return str(path)


def test_agreeing_codes_pass(tmp_path, capsys):
    assert codes.main([write(tmp_path, HEADER + AGREE)]) == 0
    assert "agree: 10 runs in 4 corners and samples" in capsys.readouterr().out


@pytest.mark.parametrize("first, second", [("39", "40"), ("40", "39")])
def test_two_benches_that_disagree_fail_in_either_order(tmp_path, capsys, first, second):
    text = HEADER + f"code_sp,tt temp=22,{first},,schematic\ncode_kick,tt temp=100,{second},,schematic\n"
    assert codes.main([write(tmp_path, text)]) == 1
    out = capsys.readouterr().out
    assert "tt nominal, schematic" in out and "code_sp" in out and "code_kick" in out


@pytest.mark.parametrize("first, second", [("40", "41"), ("41", "40")])
def test_one_sample_at_two_temperatures_that_disagree_fails(tmp_path, capsys, first, second):
    text = HEADER + (f"code_kick_mc,tt temp=-30 sample 3,{first},,schematic\n"
                     f"code_kick_mc,tt temp=100 sample 3,{second},,schematic\n"
                     "code_kick_mc,tt temp=-30 sample 4,39,,schematic\n")
    assert codes.main([write(tmp_path, text)]) == 1
    assert "tt sample 3, schematic" in capsys.readouterr().out


def test_different_samples_may_differ(tmp_path):
    text = HEADER + "code_sp_mc,tt sample 1,39,,schematic\ncode_sp_mc,tt sample 2,41,,schematic\n"
    assert codes.main([write(tmp_path, text)]) == 0


@pytest.mark.parametrize("text, says", [
    (None, "missing"),
    ("", "header"),
    ("row,where,value\n", "header"),
    (HEADER + "code_sp,tt temp=22,,,schematic\n", "no value"),
    (HEADER + "code_sp,tt temp=22,thirty,,schematic\n", "not a number"),
    (HEADER + "code_sp,tt temp=22,39.5,,schematic\n", "whole code"),
    (HEADER + "code_sp,temp=22,39,,schematic\n", "no corner"),
    (HEADER + "code_sp,tt sample x,39,,schematic\n", "sample"),
    (HEADER + "code_sp,tt hot,39,,schematic\n", "name=value"),
    (HEADER + "code_sp,tt temp=22,39,schematic\n", "fields"),
    (HEADER + "f_peak,tt temp=22,1.9,GHz,schematic\n", "no row named"),
])
def test_garbled_or_missing_input_fails(tmp_path, capsys, text, says):
    path = str(tmp_path / "values.csv") if text is None else write(tmp_path, text)
    assert codes.main([path]) == 2
    assert says in capsys.readouterr().out
