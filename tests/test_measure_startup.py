"""tatra.measure.startup on made-up run files, at the limits of its rows, on broken files, and behind bench startup."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from broken import damage
from kit import run_ngspice
from tatra import netlist
from tatra.measure import startup

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "designs" / "negres.yaml"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
SUPPLY = 1.2
IREF_UA, IDD_MA = 60.0, 2.0


def write_run(folder, iref=None, idd=None, supply=SUPPLY):
    """startup.data from the reference and supply currents at each point, as {point: value}."""
    iref = {"op": IREF_UA, "low": 0.7 * IREF_UA, "high": 1.3 * IREF_UA, "final": IREF_UA, **(iref or {})}
    idd = {"op": IDD_MA, "low": 0.7 * IDD_MA, "high": 1.3 * IDD_MA, "final": IDD_MA, **(idd or {})}
    lines = [" ".join(startup.COLUMNS)]
    for point, factor in startup.SUPPLY_FACTORS.items():
        lines.append(f"{point} {factor * supply:.6g} {iref[point]:.12g} {idd[point]:.12g}")
    (folder / startup.DATA_FILE).write_text("\n".join(lines) + "\n")
    return folder


def figures(folder):
    return startup.figures(startup.read_points(folder / startup.DATA_FILE))


def post(folder, capsys):
    status = startup.main([str(folder)])
    out, err = capsys.readouterr()
    return status, {name: float(value) for name, value in FIGURE.findall(out)}, err


# Limits of the rows: negres_startup (max 1 %), negres_supply_low (min 0.6), negres_supply_high (max 1.5)

@pytest.mark.parametrize("error", [0.99, 1.01])
def test_reference_error_either_side_of_one_percent(tmp_path, error):
    values = figures(write_run(tmp_path, iref={"final": IREF_UA * (1 - error / 100)}))
    assert values["startup_error_pct"] == pytest.approx(error, rel=1e-6)
    assert (values["startup_error_pct"] <= 1) == (error < 1)


@pytest.mark.parametrize("error", [0.99, 1.01])
def test_supply_error_either_side_of_one_percent(tmp_path, error):
    values = figures(write_run(tmp_path, idd={"final": IDD_MA * (1 + error / 100)}))
    assert values["startup_error_pct"] == pytest.approx(error, rel=1e-6)
    assert (values["startup_error_pct"] <= 1) == (error < 1)


@pytest.mark.parametrize("ratio", [0.59, 0.61])
def test_low_supply_ratio_either_side_of_its_limit(tmp_path, ratio):
    values = figures(write_run(tmp_path, iref={"low": ratio * IREF_UA}))
    assert values["iref_low_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert (values["iref_low_ratio"] >= 0.6) == (ratio > 0.6)


@pytest.mark.parametrize("ratio", [1.49, 1.51])
def test_high_supply_ratio_either_side_of_its_limit(tmp_path, ratio):
    values = figures(write_run(tmp_path, iref={"high": ratio * IREF_UA}))
    assert values["iref_high_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert (values["iref_high_ratio"] <= 1.5) == (ratio < 1.5)


# The larger of the two errors, whichever it is

@pytest.mark.parametrize("iref_error, idd_error", [(0.8, 0.3), (0.3, 0.8)])
def test_larger_error_is_taken_either_order(tmp_path, iref_error, idd_error):
    values = figures(write_run(tmp_path, iref={"final": IREF_UA * (1 + iref_error / 100)},
                               idd={"final": IDD_MA * (1 - idd_error / 100)}))
    assert values["startup_error_pct"] == pytest.approx(0.8, rel=1e-6)


def test_reference_that_never_started_fails_the_row(tmp_path):
    values = figures(write_run(tmp_path, iref={"final": 0.0}, idd={"final": 0.001}))
    assert values["startup_error_pct"] == pytest.approx(100.0)


def test_raw_currents(tmp_path):
    values = figures(write_run(tmp_path, iref={"final": 60.1}, idd={"final": 2.01}))
    assert values["iref_ua"] == IREF_UA and values["idd_ma"] == IDD_MA
    assert values["iref_low_ua"] == pytest.approx(42.0) and values["idd_high_ma"] == pytest.approx(2.6)
    assert values["iref_final_ua"] == 60.1 and values["idd_final_ma"] == 2.01


# The post script

def test_post_prints_every_figure(tmp_path, capsys):
    status, values, err = post(write_run(tmp_path), capsys)
    assert status == 0 and err == ""
    assert sorted(values) == sorted(startup.FIGURES)
    assert values["startup_error_pct"] == 0 and values["iref_high_ratio"] == pytest.approx(1.3)


def test_post_reads_signoff_dir(tmp_path):
    write_run(tmp_path)
    done = subprocess.run([sys.executable, "-m", "tatra.measure.startup"], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert float(dict(FIGURE.findall(done.stdout))["iref_low_ratio"]) == pytest.approx(0.7)


def test_post_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([]) == 2
    assert "no run folder" in capsys.readouterr().err


def break_file(folder, how):
    path = folder / startup.DATA_FILE
    row = 4 if how == "nan" else 2
    lines = damage(path.read_text().splitlines(), how, row, 2, ("iref_ua", "iref"))
    if lines is None:
        path.unlink()
        return
    if how == "inf":
        fields = lines[1].split()
        lines[1] = " ".join([*fields[:3], "inf"])
    elif how == "no final":
        del lines[4]
    elif how == "twice":
        lines[3] = lines[2]
    elif how == "unknown":
        lines[3] = lines[3].replace("high", "middle", 1)
    elif how == "supply":
        lines[4] = lines[4].replace("1.2 ", "1.1 ", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how, reason", [
    ("missing", "missing"),
    ("empty", "empty"),
    ("header", "the header is not 'point supply_v iref_ua idd_ma'"),
    ("garbled", "line 3 has 7 values, not 4"),
    ("short", "line 3 has 3 values, not 4"),
    ("word", "line 3 holds something that is not a number"),
    ("nan", "line 5 holds a value that is not finite"),
    ("inf", "line 2 holds a value that is not finite"),
    ("no final", "no line for final"),
    ("twice", "line 4: point low appears twice"),
    ("unknown", "line 4: point 'middle' is none of op, low, high, final"),
    ("supply", "the supply at final is 1.1 V, not 1 of the 1.2 V at op"),
])
def test_broken_file_fails_with_one_line(tmp_path, capsys, how, reason):
    break_file(write_run(tmp_path), how)
    status, values, err = post(tmp_path, capsys)
    assert status == 1 and values == {}
    assert len(err.splitlines()) == 1
    assert err.startswith("startup: ") and startup.DATA_FILE in err and reason in err


@pytest.mark.parametrize("iref, idd, reason", [
    (0.0, IDD_MA, "the reference current at the operating point is 0 uA, not positive"),
    (IREF_UA, 0.0, "the supply current at the operating point is 0 mA, not positive"),
])
def test_zero_current_at_the_operating_point_fails(tmp_path, capsys, iref, idd, reason):
    status, values, err = post(write_run(tmp_path, iref={"op": iref}, idd={"op": idd}), capsys)
    assert status == 1 and values == {}
    assert err == f"startup: {reason}\n"


# Bench startup on a stand-in: a 10 kohm-fed kit diode of the replica's size as NB, 1 kohm and 10 uS a code
# unit drawn from VDD

def replica_size(bench_lines):
    return next(line for line in bench_lines if line.startswith("XMREPLICA")).split(" sg13_lv_nmos ")[1]


def test_bench_startup_through_ngspice(tmp_path, capsys):
    lines = (ROOT / "benches" / "startup.sp").read_text().splitlines()
    standin = (CASES / "startup_standin.sp").read_text()
    standin = re.sub(r"(?m)^(XM3 NB NB VSS VSS sg13_lv_nmos ).*$", lambda match: match[1] + replica_size(lines), standin)
    (tmp_path / "standin.sp").write_text(standin)
    text = "\n".join([lines[0], ".param vdd=1.2", ".include standin.sp", *lines[1:]])
    (tmp_path / "deck.sp").write_text(text + "\n")
    run_ngspice(tmp_path / "deck.sp", tmp_path)
    points = startup.read_points(tmp_path / startup.DATA_FILE)

    # The replica's current is the diode's: the rest of the supply current is the load and the code's units.
    code = int(re.search(r"^\.param qt_code = (\d+)$", "\n".join(lines), re.M).group(1))
    for point, factor in startup.SUPPLY_FACTORS.items():
        supply, iref, idd = points[point]
        assert supply == pytest.approx(factor * SUPPLY, rel=1e-6), point
        assert 10 < iref < 120, point
        assert idd == pytest.approx(iref * 1e-3 + supply * (1 + code * 10e-3), abs=2e-5), point

    status, values, err = post(tmp_path, capsys)
    assert status == 0, err
    assert values["startup_error_pct"] < 0.05     # 0.9 us after the ramp: about 0.01 % left
    assert 0.6 < values["iref_low_ratio"] < 0.9 < 1.1 < values["iref_high_ratio"] < 1.5


# Bench startup on the schematic at tt 27 C: the replica must read the mirror diode's own current

def test_replica_reads_the_mirror_diode(tmp_path, capsys):
    assert netlist.main(["negres", str(DESIGN), "-o", str(tmp_path / "negres.spice")]) == 0
    lines = (ROOT / "benches" / "startup.sp").read_text().splitlines()
    control = lines.index("set num_threads=1") + 1
    probe = ["op", "let ids = @n.xdut.xm3.nsg13_lv_nmos[ids] * 1e6", 'echo "xm3_ua = $&ids"', "destroy all"]
    text = "\n".join([lines[0], ".param vdd=1.2", ".include negres.spice", *lines[1:control], *probe, *lines[control:]])
    (tmp_path / "deck.sp").write_text(text + "\n")
    seen = run_ngspice(tmp_path / "deck.sp", tmp_path)

    points = startup.read_points(tmp_path / startup.DATA_FILE)
    assert points["op"][1] == pytest.approx(seen["xm3_ua"], rel=1e-4)
    status, values, err = post(tmp_path, capsys)
    assert status == 0, err
    assert values["startup_error_pct"] < 0.05     # 0.9 us after the ramp: about 0.01 % left
