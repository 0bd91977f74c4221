"""tatra.measure.rneg on made-up run files, at the limits of its rows, on broken files, and behind bench rneg."""
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from broken import damage
from tatra import need
from tatra.measure import rneg
from tatra.passives import spiral

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BPF = ROOT / "designs" / "bpf.yaml"
FIXTURES = Path(__file__).parent / "fixtures"
RUN_TT22, RUN_SS100 = FIXTURES / "rneg_run_tt22.sp", FIXTURES / "rneg_run_ss100.sp"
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


def write_run(folder, gneg1=None, gneg2=None, rolloff=(0.7, 0.3), deck=RUN_TT22):
    gneg1 = gneg1 or curve(even_steps())
    gneg2 = gneg2 or curve(even_steps(), start=-2.1)
    lines = [" ".join(rneg.CODE_COLUMNS)]
    for code in range(rneg.CODES):
        lines.append(f"{code} {gneg1[code]:.12g} {gneg2[code]:.12g}")
    (folder / rneg.CODES_FILE).write_text("\n".join(lines) + "\n")
    middle = (gneg1[rneg.MIDDLE], gneg2[rneg.MIDDLE])
    lines = [" ".join(rneg.ROLLOFF_COLUMNS)]
    for frequency, ratio in zip((3.5e9, 5e9), rolloff):
        lines.append(f"{frequency:g} {ratio * middle[0]:.12g} {ratio * middle[1]:.12g}")
    (folder / rneg.ROLLOFF_FILE).write_text("\n".join(lines) + "\n")
    (folder / rneg.DECK_FILE).write_text(deck.read_text())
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
    lines = damage(path.read_text().splitlines(), how, 11, 1, ("gneg1_ms", "gneg_ms"))
    if lines is None:
        path.unlink()
        return
    if how == "missing code":
        del lines[11]
    elif how == "twice":
        lines[11] = lines[12]
    elif how == "fraction":
        lines[11] = lines[11].replace("10 ", "10.5 ", 1)
    elif how == "beyond":
        lines.append(lines[-1].replace("127 ", "128 ", 1))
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
    (rneg.CODES_FILE, "garbled", "line 12 has 5 values, not 3"),
    (rneg.CODES_FILE, "short", "line 12 has 2 values, not 3"),
    (rneg.CODES_FILE, "word", "line 12 holds something that is not a number"),
    (rneg.CODES_FILE, "nan", "line 12 holds a value that is not finite"),
    (rneg.CODES_FILE, "missing code", "1 of every code from 0 to 127 missing (10)"),
    (rneg.CODES_FILE, "twice", "line 13: code 11 appears twice"),
    (rneg.CODES_FILE, "fraction", "line 12: code 10.5 is not a whole number"),
    (rneg.CODES_FILE, "beyond", "line 130: code 128 is not a whole number from 0 to 127"),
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

def hand_gneg_ms(code, frequency, generator, temp=22.0):
    if generator == 1:
        scale = (1 + code / 16) * (1 + (temp - 22) / 200)
    else:
        scale = (1.2 + code / 20) * (1 + (temp - 22) / 400)
    return -scale / (1 + (frequency / 3e9) ** 2)


def bench_run(folder, temp):
    """Bench rneg on the stand-in as signoff runs it at tt: run.sp opens with the run's line, the kit's cap
    model and the metal corner, then the bench after its title."""
    models = Path(os.environ.get("PDK_ROOT", "/none")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if shutil.which("ngspice") is None or not models.is_dir():
        raise RuntimeError("ngspice or the ihp-sg13g2 kit is missing: this test can't run")
    lines = (ROOT / "benches" / "rneg.sp").read_text().splitlines()
    head = [f"* run at tt, 1.2 V, {temp:g} C", f".lib {models}/cornerCAP.lib cap_typ", f".temp {temp:g}",
            ".param vdd=1.2", ".param rsh_tm2=0.011", ".param rsh_tm1=0.018", f".include {CASES / 'rneg_standin.sp'}"]
    (folder / rneg.DECK_FILE).write_text("\n".join([*head, *lines[1:]]) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", rneg.DECK_FILE], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout[-400:] + done.stderr[-400:]
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


@pytest.mark.parametrize("temp", [22.0, 100.0])
def test_bench_rneg_through_ngspice(tmp_path, capsys, temp):
    printed = bench_run(tmp_path, temp)
    middle = rneg.MIDDLE
    assert printed["gneg1_ms"] == pytest.approx(hand_gneg_ms(middle, 1.9e9, 1, temp), rel=1e-4)
    assert printed["gneg2_ms"] == pytest.approx(hand_gneg_ms(middle, 1.9e9, 2, temp), rel=1e-4)
    # the supply's own operating point at the lowest, middle and highest code only
    assert printed["idd_ma"] == pytest.approx(1 + middle / 32, rel=1e-4)
    assert printed["idd_low_ma"] == pytest.approx(1.0, rel=1e-4)
    assert printed["idd_high_ma"] == pytest.approx(1 + 127 / 32, rel=1e-4)
    codes = rneg.read_codes(tmp_path / rneg.CODES_FILE)
    assert sorted(codes) == list(rneg.GRID), "the bench's default sweep is the grid"
    for code in rneg.GRID:
        assert codes[code][0] == pytest.approx(hand_gneg_ms(code, 1.9e9, 1, temp), rel=1e-4), code
        assert codes[code][1] == pytest.approx(hand_gneg_ms(code, 1.9e9, 2, temp), rel=1e-4), code

    status, values, err = post(tmp_path, capsys)
    assert status == 0, err
    assert values["gneg_step_min_pct"] == pytest.approx(100 / 150, abs=1e-3)
    assert values["gneg_step_max_pct"] == pytest.approx(100 / 16, abs=1e-3)
    for name, frequency in rneg.ROLLOFF_HZ.items():
        expected = (1 + (1.9e9 / 3e9) ** 2) / (1 + (frequency / 3e9) ** 2)
        assert values[name] == pytest.approx(expected, rel=1e-4), name

    if temp == 22.0:
        assert not (tmp_path / rneg.CODES22_FILE).exists()
        assert sorted(values) == sorted(rneg.FIGURES)
        return
    # the second pass, at 22 C over the grid: the stand-in's Gneg there, at the codes of the grid
    codes22 = rneg.read_codes(tmp_path / rneg.CODES22_FILE)
    assert sorted(codes22) == list(rneg.GRID)
    for code in rneg.GRID:
        assert codes22[code][0] == pytest.approx(hand_gneg_ms(code, 1.9e9, 1), rel=1e-4), code
        assert codes22[code][1] == pytest.approx(hand_gneg_ms(code, 1.9e9, 2), rel=1e-4), code
    # Gneg is linear in the code, so the crossing of N1 is 16 (|need| pole - 1); each side's error is its
    # Gneg's rise with T times the loss at 22 C over the loss at T
    filt = need.Filter(BPF)
    need22, hot = filt.need("tt", "typ", 22.0), filt.need("tt", "typ", temp)
    pole = 1 + (1.9e9 / 3e9) ** 2
    assert values["trim_code22"] == pytest.approx(16 * (-need22["gneg_s"] * 1e3 * pole - 1), rel=1e-4)
    loss = need22["gloss_s"] / hot["gloss_s"]
    assert values["tracking_max"] == pytest.approx((1 + (temp - 22) / 200) * loss, rel=1e-4)
    assert values["tracking_min"] == pytest.approx((1 + (temp - 22) / 400) * loss, rel=1e-4)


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


def test_grid_codes_alone_are_read(tmp_path):
    # the 22 C pass away from 22 C: the carries and every fourth code
    write_run(tmp_path)
    text = (tmp_path / rneg.CODES_FILE).read_text().splitlines()
    kept = [text[0]] + [line for line in text[1:] if int(line.split()[0]) in rneg.GRID]
    (tmp_path / rneg.CODES_FILE).write_text("\n".join(kept) + "\n")
    assert sorted(rneg.read_codes(tmp_path / rneg.CODES_FILE)) == list(rneg.GRID)


@pytest.mark.parametrize("kept, dropped, name", [(rneg.GRID, 36, "the carries and every fourth code"),
                                                 (rneg.CARRIES, 63, "the carries")])
def test_a_set_short_of_one_code_is_named(tmp_path, kept, dropped, name):
    write_run(tmp_path)
    text = (tmp_path / rneg.CODES_FILE).read_text().splitlines()
    lines = [text[0]] + [line for line in text[1:] if int(line.split()[0]) in kept and int(line.split()[0]) != dropped]
    (tmp_path / rneg.CODES_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(rneg.MeasureError, match=rf"1 of {name} from 0 to 127 missing \({dropped}\)$"):
        rneg.read_codes(tmp_path / rneg.CODES_FILE)


# Tracking, on made-up code tables. Rows: negres_tracking_low (min on tracking_min), negres_tracking_high
# (max on tracking_max), read from signoff/bpf.toml.

ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "bpf.toml").read_text())["spec"]}
NEED22, LOSS22, LOSS_HOT = -4.0, 4.0, 5.0      # mS: the need and the spiral's loss at 22 C, its loss at the run's T


def line(start, slope=0.05):
    """Gneg falling by slope mS a code from -start mS."""
    return lambda code: -(start + slope * code)


def table(gneg1, gneg2, codes=range(rneg.CODES)):
    return {code: (gneg1(code), gneg2(code)) for code in codes}


def scaled(codes, factor1, factor2, offset1=0.0, offset2=0.0):
    return {code: (g1 * factor1 + offset1, g2 * factor2 + offset2) for code, (g1, g2) in codes.items()}


def tracked(error1, error2):
    """At 22 C N1 meets the need at code 60 and N2 at 56; the run's Gneg is the 22 C Gneg times each side's
    error and the rise of the loss."""
    at22 = table(line(1.0), line(1.2))
    rise = LOSS_HOT / LOSS22
    return rneg.tracking(scaled(at22, error1 * rise, error2 * rise), at22, NEED22, LOSS22, LOSS_HOT)


@pytest.mark.parametrize("name, inside", [("negres_tracking_low", True), ("negres_tracking_low", False),
                                          ("negres_tracking_high", True), ("negres_tracking_high", False)])
def test_tracking_either_side_of_its_row(name, inside):
    row = ROWS[name]
    figure = row["figure"].removeprefix("rneg.")
    if "min" in row:
        assert figure == "tracking_min"
        error = row["min"] + (1e-3 if inside else -1e-3)
        found = tracked(error, 1.0)
        held = found[figure] >= row["min"]
    else:
        assert figure == "tracking_max"
        error = row["max"] + (-1e-3 if inside else 1e-3)
        found = tracked(1.0, error)
        held = found[figure] <= row["max"]
    assert found[figure] == pytest.approx(error, rel=1e-9)
    assert held == inside
    assert found["trim_code22"] == pytest.approx(60.0, rel=1e-12)


@pytest.mark.parametrize("error1, error2", [(0.95, 1.08), (1.08, 0.95)])
def test_tracking_least_and_greatest_side_either_order(error1, error2):
    found = tracked(error1, error2)
    assert found["tracking_min"] == pytest.approx(0.95, rel=1e-9)
    assert found["tracking_max"] == pytest.approx(1.08, rel=1e-9)


def test_trim_code_between_two_codes_by_hand():
    # N1 at 22 C is -(1 + k^2/1000) mS: -2.936 at 44 and -3.025 at 45, so -3 mS lies at 44 + 0.064/0.089.
    # The run's Gneg sits 0.1 mS (N1) and 0.2 mS (N2) beyond it at every code: -3.1 and -3.2 mS at the crossings.
    at22 = table(lambda k: -(1 + k * k / 1000), lambda k: -(1.2 + k * k / 1000))
    found = rneg.tracking(scaled(at22, 1.0, 1.0, -0.1, -0.2), at22, -3.0, LOSS22, LOSS22)
    assert found["trim_code22"] == pytest.approx(44 + 64 / 89, rel=1e-12)
    assert found["tracking_min"] == pytest.approx(3.1 / 3.0, rel=1e-12)
    assert found["tracking_max"] == pytest.approx(3.2 / 3.0, rel=1e-12)


def test_lowest_code_already_past_the_need():
    at22 = table(line(5.0), line(5.5))
    found = rneg.tracking(scaled(at22, 1.1, 0.9), at22, NEED22, LOSS22, LOSS22)
    assert found["trim_code22"] == 0.0
    assert found["tracking_min"] == pytest.approx(0.9, rel=1e-12)
    assert found["tracking_max"] == pytest.approx(1.1, rel=1e-12)


@pytest.mark.parametrize("side", [1, 2])
def test_no_code_reaching_the_need_fails(side):
    short = line(1.0, 0.01)                     # -2.27 mS at the top code
    at22 = table(short, line(1.2)) if side == 1 else table(line(1.0), short)
    with pytest.raises(rneg.MeasureError, match=f"no code reaches the filter's need of -4 mS at N{side} at 22 C"):
        rneg.tracking(at22, at22, NEED22, LOSS22, LOSS_HOT)


def test_post_prints_the_rest_when_no_code_reaches_the_need(tmp_path, capsys):
    """A filter whose need lies past the top code: the steps and the roll-off are still figures, the
    tracking is not printed (so its rows read no value), and the line says why."""
    gneg1 = [line(1.0, 0.001)(code) for code in range(rneg.CODES)]
    write_run(tmp_path, gneg1=gneg1, gneg2=gneg1, deck=RUN_SS100)
    lines = [" ".join(rneg.CODE_COLUMNS)] + [f"{code} {gneg1[code]:.12g} {gneg1[code]:.12g}" for code in rneg.GRID]
    (tmp_path / rneg.CODES22_FILE).write_text("\n".join(lines) + "\n")
    status, values, err = post(tmp_path, capsys)
    assert status == 0
    assert sorted(values) == sorted(rneg.FIGURES)
    assert err.startswith("rneg: tracking: no code reaches the filter's need of ") and err.count("\n") == 1


def test_grid_at_22c_against_every_code_of_the_run():
    # At 22 C only the grid: -3.02 mS lies at 40.4 for N1 (between 40 and 44) and at 36.4 for N2. The run has
    # every code, its odd codes 0.2 mS beyond: at 40.4 it reads 0.6 x -3.0 + 0.4 x -3.25 = -3.1 mS, which
    # the grid's 40 and 44 alone would put at -3.02 mS.
    at22 = table(line(1.0), line(1.2), rneg.GRID)
    odd = lambda k: -0.2 * (k % 2)
    here = table(lambda k: line(1.0)(k) + odd(k), lambda k: line(1.2)(k) + odd(k))
    found = rneg.tracking(here, at22, -3.02, LOSS22, LOSS22)
    assert found["trim_code22"] == pytest.approx(40.4, rel=1e-12)
    assert found["tracking_min"] == pytest.approx(3.1 / 3.02, rel=1e-12)
    assert found["tracking_max"] == pytest.approx(3.1 / 3.02, rel=1e-12)


# The run's point, from run.sp

def test_run_point_of_a_deck_at_a_corner():
    assert rneg.run_point(RUN_SS100) == {"temp_c": 100.0, "cap": "wcs", "metal": {"rsh_tm2": 0.0145, "rsh_tm1": 0.021}}


@pytest.mark.parametrize("how, reason", [
    ("missing", "missing"), ("empty", "the first line is not"), ("commas", "the first line is not"),
    ("word", "the first line is not"), ("no rsh_tm2", "no cap model or no rsh_tm2 and rsh_tm1 parameters"),
    ("no rsh_tm1", "no cap model or no rsh_tm2 and rsh_tm1 parameters"),
    ("no cap", "no cap model or no rsh_tm2 and rsh_tm1 parameters"),
])
def test_run_point_of_a_broken_deck_fails(tmp_path, how, reason):
    path = tmp_path / rneg.DECK_FILE
    lines = RUN_SS100.read_text().splitlines()
    if how == "empty":
        lines = []
    elif how == "commas":
        lines[0] = "* run at ss 1.2 V 100 C res wcs cap wcs"
    elif how == "word":
        lines[0] = "* run at ss, 1.2 V, hot C, res wcs, cap wcs"
    elif how.startswith("no rsh"):
        lines = [line for line in lines if not line.startswith(f".param {how[3:]}")]
    elif how == "no cap":
        lines = [line for line in lines if "cornerCAP" not in line]
    if how != "missing":
        path.write_text("\n".join(lines) + "\n" if lines else "")
    with pytest.raises(rneg.MeasureError, match=reason):
        rneg.run_point(path)


def test_post_away_from_22c_without_the_22c_file_fails(tmp_path, capsys):
    status, values, err = post(write_run(tmp_path, deck=RUN_SS100), capsys)
    assert status == 1 and values == {}
    assert len(err.splitlines()) == 1
    assert err.startswith("rneg: ") and f"{rneg.CODES22_FILE}: missing" in err


def test_post_away_from_22c_prints_the_tracking(tmp_path, capsys):
    # ss 100 C: the run's Gneg is the 22 C Gneg times 1.05 at N1 and 0.98 at N2, both lines in the code so
    # that the grid of the 22 C file and the run's every code meet at the crossing
    gneg1, gneg2 = [line(1.0)(code) for code in range(rneg.CODES)], [line(1.2)(code) for code in range(rneg.CODES)]
    write_run(tmp_path, gneg1=[1.05 * g for g in gneg1], gneg2=[0.98 * g for g in gneg2], deck=RUN_SS100)
    lines = [" ".join(rneg.CODE_COLUMNS)] + [f"{code} {gneg1[code]:.12g} {gneg2[code]:.12g}" for code in rneg.GRID]
    (tmp_path / rneg.CODES22_FILE).write_text("\n".join(lines) + "\n")
    status, values, err = post(tmp_path, capsys)
    assert status == 0 and err == ""
    assert sorted(values) == sorted([*rneg.FIGURES, "tracking_min", "tracking_max", "trim_code22"])
    filt = need.Filter(BPF)
    need22, hot = filt.need("ss", "wcs", 22.0), filt.need("ss", "wcs", 100.0)
    loss = need22["gloss_s"] / hot["gloss_s"]
    assert values["tracking_max"] == pytest.approx(1.05 * loss, rel=1e-5)
    assert values["tracking_min"] == pytest.approx(0.98 * loss, rel=1e-5)
    assert values["trim_code22"] == pytest.approx((-need22["gneg_s"] * 1e3 - 1.0) / 0.05, rel=1e-5)


def test_filter_loss_at_tt_22_by_hand():
    """Gloss at tt 22 C from designs/bpf.yaml against 1/(Q w0 L) of the spiral (w 25, s 2.1, d 221.26 um, two
    turns) returned through four 75 um cmim decaps, and the need x Gloss with the typical x of the trim, 0.913."""
    omega = 2 * math.pi * 1.9e9
    decap_f = 4 * (1.5e-15 * 75 * 75 + 40e-18 * 2 * (75 + 75))
    geometry = spiral.Geometry(25, 2.1, 221.26, 2)
    l_h, q = spiral.l_and_q(geometry, 1.9e9, "tt", 22.0, z_return=1 / (1j * omega * decap_f))
    point = {"temp_c": 22.0, "cap": "typ", "metal": {"rsh_tm2": 0.011, "rsh_tm1": 0.018}}
    need22, gloss22, gloss = rneg.filter_loss(point)
    assert gloss22 == pytest.approx(1e3 / (q * omega * l_h), rel=1e-3)
    assert gloss == pytest.approx(gloss22, rel=1e-12)
    assert need22 == pytest.approx(-0.913 * 1e3 / (q * omega * l_h), rel=1e-3)
