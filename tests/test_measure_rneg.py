"""tatra.measure.rneg on made-up run files, at the limits of its rows, on broken files, and behind bench rneg."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tatra.measure import rneg

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
STEP_PCT = 2.0


def curve(steps, start=-2.0):
    """Gneg over every code, from its step at each code in percent (negative Gneg, rising magnitude)."""
    gneg = [start]
    for step in steps:
        gneg.append(gneg[-1] * (1 + step / 100))
    return gneg


def even_steps(at=None):
    """STEP_PCT at every code, but for the steps given as {code: step}."""
    steps = [STEP_PCT] * (rneg.CODES - 1)
    for code, step in (at or {}).items():
        steps[code] = step
    return steps


def write_run(folder, gneg1=None, gneg2=None, rolloff=(0.7, 0.3), idd=lambda code: 1.0 + code / 32):
    gneg1 = gneg1 or curve(even_steps())
    gneg2 = gneg2 or curve(even_steps(), start=-2.1)
    lines = [" ".join(rneg.CODE_COLUMNS)]
    for code in range(rneg.CODES):
        lines.append(f"{code} {gneg1[code]:.12g} {gneg2[code]:.12g} {idd(code):.12g}")
    (folder / rneg.CODES_FILE).write_text("\n".join(lines) + "\n")
    middle = (gneg1[rneg.MIDDLE], gneg2[rneg.MIDDLE])
    lines = [" ".join(rneg.ROLLOFF_COLUMNS)]
    for frequency, ratio in zip((3.5e9, 5e9), rolloff):
        lines.append(f"{frequency:g} {ratio * middle[0]:.12g} {ratio * middle[1]:.12g}")
    (folder / rneg.ROLLOFF_FILE).write_text("\n".join(lines) + "\n")
    return folder


def post(folder, capsys):
    status = rneg.main([str(folder)])
    out, err = capsys.readouterr()
    return status, {name: float(value) for name, value in FIGURE.findall(out)}, err


def figures(folder):
    return rneg.figures(rneg.read_codes(folder / rneg.CODES_FILE), rneg.read_rolloff(folder / rneg.ROLLOFF_FILE))


# Limits of the rows: negres_rising (min 0), negres_step (max 4), negres_rolloff (max 0.8)

@pytest.mark.parametrize("step", [-0.01, 0.01])
def test_least_step_either_side_of_zero(tmp_path, step):
    values = figures(write_run(tmp_path, gneg1=curve(even_steps({20: step}))))
    assert values["gneg_step_min_pct"] == pytest.approx(step, rel=1e-6)
    assert (values["gneg_step_min_pct"] >= 0) == (step > 0)


@pytest.mark.parametrize("step", [3.99, 4.01])
def test_greatest_step_either_side_of_four(tmp_path, step):
    values = figures(write_run(tmp_path, gneg2=curve(even_steps({50: step}), start=-2.1)))
    assert values["gneg_step_max_pct"] == pytest.approx(step, rel=1e-6)
    assert (values["gneg_step_max_pct"] <= 4) == (step < 4)


@pytest.mark.parametrize("ratio", [0.79, 0.81])
def test_rolloff_either_side_of_its_limit(tmp_path, ratio):
    values = figures(write_run(tmp_path, rolloff=(ratio, 0.3)))
    assert values["rolloff_3g5"] == pytest.approx(ratio, rel=1e-6)
    assert values["rolloff_5g"] == pytest.approx(0.3, rel=1e-6)


# The worst step is found wherever it is

@pytest.mark.parametrize("first, second", [(0.5, 1.0), (1.0, 0.5)])
def test_least_of_two_low_steps_either_order(tmp_path, first, second):
    values = figures(write_run(tmp_path, gneg1=curve(even_steps({10: first, 40: second}))))
    assert values["gneg_step_min_pct"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("first, second", [(3.0, 3.5), (3.5, 3.0)])
def test_greatest_of_two_high_steps_either_order(tmp_path, first, second):
    values = figures(write_run(tmp_path, gneg1=curve(even_steps({0: first, 62: second}))))
    assert values["gneg_step_max_pct"] == pytest.approx(3.5, rel=1e-6)


@pytest.mark.parametrize("worst", [1, 2])
def test_worse_generator_sets_both_steps(tmp_path, worst):
    low, high = curve(even_steps({30: 0.4, 31: 3.6})), curve(even_steps({30: 0.9, 31: 3.1}))
    gneg1, gneg2 = (low, high) if worst == 1 else (high, low)
    values = figures(write_run(tmp_path, gneg1=gneg1, gneg2=gneg2))
    assert values["gneg_step_min_pct"] == pytest.approx(0.4, rel=1e-6)
    assert values["gneg_step_max_pct"] == pytest.approx(3.6, rel=1e-6)


@pytest.mark.parametrize("worst", [1, 2])
def test_worse_generator_sets_the_rolloff(tmp_path, worst):
    folder = write_run(tmp_path)
    lines = (folder / rneg.ROLLOFF_FILE).read_text().splitlines()
    fields = lines[1].split()
    fields[worst] = f"{float(fields[worst]) / 0.7 * 0.85:.12g}"
    lines[1] = " ".join(fields)
    (folder / rneg.ROLLOFF_FILE).write_text("\n".join(lines) + "\n")
    assert figures(folder)["rolloff_3g5"] == pytest.approx(0.85, rel=1e-6)


def test_falling_step_is_negative(tmp_path):
    values = figures(write_run(tmp_path, gneg2=curve(even_steps({5: -3.0}), start=-2.1)))
    assert values["gneg_step_min_pct"] == pytest.approx(-3.0, rel=1e-6)


def test_gneg_turning_lossy_counts_as_falling(tmp_path):
    # From -0.1 mS to +0.1 mS the magnitude is unchanged, but the generator has stopped generating.
    gneg1 = curve(even_steps())
    gneg1[0], gneg1[1] = -0.1, 0.1
    assert figures(write_run(tmp_path, gneg1=gneg1))["gneg_step_min_pct"] == pytest.approx(-200)


def test_ends_of_the_code(tmp_path):
    gneg1 = curve(even_steps())
    values = figures(write_run(tmp_path, gneg1=gneg1))
    assert values["gneg_low_ms"] == pytest.approx(gneg1[0])
    assert values["gneg_high_ms"] == pytest.approx(gneg1[-1])
    assert values["idd_low_ma"] == pytest.approx(1.0)
    assert values["idd_high_ma"] == pytest.approx(1.0 + 63 / 32)


# The post script

def test_post_prints_every_figure(tmp_path, capsys):
    status, values, err = post(write_run(tmp_path), capsys)
    assert status == 0 and err == ""
    assert sorted(values) == sorted(rneg.FIGURES)
    assert values["gneg_step_min_pct"] == pytest.approx(STEP_PCT, rel=1e-5)


def test_post_reads_signoff_dir(tmp_path):
    write_run(tmp_path)
    done = subprocess.run([sys.executable, "-m", "tatra.measure.rneg"], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert float(dict(FIGURE.findall(done.stdout))["rolloff_5g"]) == pytest.approx(0.3, rel=1e-5)


def test_post_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rneg.main([]) == 2
    assert "no run folder" in capsys.readouterr().err


def break_file(folder, name, how):
    path = folder / name
    lines = path.read_text().splitlines()
    if how == "missing":
        path.unlink()
        return
    if how == "empty":
        lines = []
    elif how == "header":
        lines[0] = lines[0].replace("gneg1_ms", "gneg_ms")
    elif how == "garbled":
        lines[11] = lines[11] + lines[12]
    elif how == "short":
        lines[11] = " ".join(lines[11].split()[:-1])
    elif how == "word":
        fields = lines[11].split()
        lines[11] = " ".join([fields[0], "abc", *fields[2:]])
    elif how == "nan":
        fields = lines[11].split()
        lines[11] = " ".join([fields[0], "nan", *fields[2:]])
    elif how == "missing code":
        del lines[11]
    elif how == "twice":
        lines[11] = lines[12]
    elif how == "fraction":
        lines[11] = lines[11].replace("10 ", "10.5 ", 1)
    elif how == "beyond":
        lines.append(lines[-1].replace("63 ", "64 ", 1))
    elif how == "frequency":
        lines[2] = lines[2].replace("5e+09", "4e+09")
    elif how == "no 5 GHz":
        del lines[2]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name, how, reason", [
    (rneg.CODES_FILE, "missing", "missing"),
    (rneg.ROLLOFF_FILE, "missing", "missing"),
    (rneg.CODES_FILE, "empty", "empty"),
    (rneg.CODES_FILE, "header", "the header is not"),
    (rneg.CODES_FILE, "garbled", "line 12 has 7 values, not 4"),
    (rneg.CODES_FILE, "short", "line 12 has 3 values, not 4"),
    (rneg.CODES_FILE, "word", "line 12 holds something that is not a number"),
    (rneg.CODES_FILE, "nan", "line 12 holds a value that is not finite"),
    (rneg.CODES_FILE, "missing code", "1 of the codes 0 to 63 missing (10)"),
    (rneg.CODES_FILE, "twice", "line 13: code 11 appears twice"),
    (rneg.CODES_FILE, "fraction", "line 12: code 10.5 is not a whole number"),
    (rneg.CODES_FILE, "beyond", "line 66: code 64 is not a whole number from 0 to 63"),
    (rneg.ROLLOFF_FILE, "frequency", "line 3: 4e+09 Hz is none of 3.5e+09, 5e+09"),
    (rneg.ROLLOFF_FILE, "no 5 GHz", "no line for 5e+09 Hz"),
])
def test_broken_file_fails_with_one_line(tmp_path, capsys, name, how, reason):
    break_file(write_run(tmp_path), name, how)
    status, values, err = post(tmp_path, capsys)
    assert status == 1 and values == {}
    assert len(err.splitlines()) == 1
    assert err.startswith("rneg: ") and name in err and reason in err


def test_zero_gneg_fails(tmp_path, capsys):
    gneg1 = curve(even_steps())
    gneg1[7] = 0.0
    status, values, err = post(write_run(tmp_path, gneg1=gneg1), capsys)
    assert status == 1 and values == {}
    assert err == "rneg: Gneg at N1 is zero at code 7\n"


# Bench rneg on a linear stand-in

def hand_gneg_ms(code, frequency, generator):
    scale = (1 + code / 16) if generator == 1 else (1.2 + code / 20)
    return -scale / (1 + (frequency / 3e9) ** 2)


def test_bench_rneg_through_ngspice(tmp_path, capsys):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is missing: this test can't run")
    lines = (ROOT / "benches" / "rneg.sp").read_text().splitlines()
    text = "\n".join([lines[0], ".param vdd=1.2", f".include {CASES / 'rneg_standin.sp'}", *lines[1:]])
    (tmp_path / "deck.sp").write_text(text + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout[-400:] + done.stderr[-400:]
    printed = {name: float(value) for name, value in FIGURE.findall(done.stdout)}

    middle = rneg.MIDDLE
    assert printed["gneg1_ms"] == pytest.approx(hand_gneg_ms(middle, 1.9e9, 1), rel=1e-4)
    assert printed["gneg2_ms"] == pytest.approx(hand_gneg_ms(middle, 1.9e9, 2), rel=1e-4)
    assert printed["idd_ma"] == pytest.approx(1 + middle / 32, rel=1e-4)
    codes = rneg.read_codes(tmp_path / rneg.CODES_FILE)
    for code in range(rneg.CODES):
        assert codes[code][0] == pytest.approx(hand_gneg_ms(code, 1.9e9, 1), rel=1e-4), code
        assert codes[code][1] == pytest.approx(hand_gneg_ms(code, 1.9e9, 2), rel=1e-4), code

    status, values, err = post(tmp_path, capsys)
    assert status == 0, err
    assert values["gneg_step_min_pct"] == pytest.approx(100 / 86, abs=1e-3)
    assert values["gneg_step_max_pct"] == pytest.approx(100 / 16, abs=1e-3)
    assert values["idd_high_ma"] == pytest.approx(1 + 63 / 32, rel=1e-4)
    for name, frequency in rneg.ROLLOFF_HZ.items():
        expected = (1 + (1.9e9 / 3e9) ** 2) / (1 + (frequency / 3e9) ** 2)
        assert values[name] == pytest.approx(expected, rel=1e-4), name


def test_rolloff_of_a_loss_reads_zero(tmp_path):
    # Gneg at 3.5 GHz a loss (positive): no negative conductance left, whichever generator it is
    found = figures(write_run(tmp_path, rolloff=(-0.4, -2.0)))
    assert found["rolloff_3g5"] == 0.0 and found["rolloff_5g"] == 0.0


def test_carry_codes_alone_are_read(tmp_path):
    # the mismatch sweep: only the codes around the binary carries, steps taken where both codes are there
    gneg = curve(even_steps({31: -0.5}))
    write_run(tmp_path, gneg1=gneg)
    text = (tmp_path / rneg.CODES_FILE).read_text().splitlines()
    kept = [text[0]] + [line for line in text[1:] if int(line.split()[0]) in rneg.CARRIES]
    (tmp_path / rneg.CODES_FILE).write_text("\n".join(kept) + "\n")
    found = figures(tmp_path)
    assert found["gneg_step_min_pct"] == pytest.approx(-0.5)
    assert found["gneg_step_max_pct"] == pytest.approx(STEP_PCT)


def test_a_set_that_is_neither_full_nor_the_carries_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / rneg.CODES_FILE).read_text().splitlines()
    kept = [text[0]] + [line for line in text[1:] if int(line.split()[0]) in rneg.CARRIES + (5,)]
    (tmp_path / rneg.CODES_FILE).write_text("\n".join(kept) + "\n")
    with pytest.raises(rneg.MeasureError, match="missing"):
        figures(tmp_path)


def test_gneg_not_negative_at_f0_fails(tmp_path):
    gneg = curve(even_steps())
    gneg[rneg.MIDDLE] = 0.1
    with pytest.raises(rneg.MeasureError, match="not negative"):
        figures(write_run(tmp_path, gneg1=gneg))
