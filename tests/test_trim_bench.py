"""benches/trim.inc on bpf's schematic through ngspice: the code it finds, its refusals, and sp's .ac
against ngspice's sp analysis."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tatra import netlist
from tatra.measure import sparams

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/none")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
TARGET_DB = -0.75


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """A run folder with bpf's and negres's netlists, the spiral model and a copy of benches/."""
    if shutil.which("ngspice") is None or not KIT.is_dir():
        raise RuntimeError("ngspice or the ihp-sg13g2 kit is missing: this test can't run")
    where = tmp_path_factory.mktemp("trim")
    assert netlist.main(["negres", str(ROOT / "designs" / "negres.yaml"), "-o", str(where / "negres.spice")]) == 0
    assert netlist.main(["bpf", str(ROOT / "designs" / "bpf.yaml"), "-o", str(where / "bpf.spice")]) == 0
    shutil.copytree(ROOT / "benches", where / "benches")
    osdi = sorted((KIT / "osdi").glob("*.osdi"))
    (where / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in osdi))
    return where


def run(folder: Path, deck: Path, temp: float = 22, params: dict | None = None, name: str = "run"):
    """The deck at tt with signoff's kind of header and trailing .param lines; (status, stdout, figures)."""
    models = KIT / "models"
    head = [f"* run at tt, 1.2 V, {temp:g} C", f".lib {models}/cornerMOSlv.lib mos_tt",
            f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ", f".temp {temp:g}",
            ".param vdd=1.2", ".param rsh_tm2=0.011", ".param rsh_tm1=0.018",
            f".include {ROOT / 'models' / 'inductor.spice'}", ".include negres.spice", ".include bpf.spice"]
    lines = deck.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    tail = [f".param {key}={value}" for key, value in (params or {}).items()]
    run_dir = folder / name
    run_dir.mkdir(exist_ok=True)
    for entry in ("negres.spice", "bpf.spice", ".spiceinit", "benches"):
        target = run_dir / entry
        if not target.exists():
            target.symlink_to(folder / entry)
    (run_dir / "run.sp").write_text("\n".join([*head, *body, *tail, ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(run_dir), "PDK": "ihp-sg13g2"})
    return done.returncode, done.stdout, {k: v for k, v in FIGURE.findall(done.stdout)}, run_dir


def sp_figures(run_dir: Path) -> dict[str, float]:
    values, failures = sparams.figures(*sparams.read_run(run_dir))
    assert not failures
    return values


def test_search_finds_the_lowest_code_that_reaches_the_target(folder):
    status, out, found, _ = run(folder, ROOT / "benches" / "op.sp", name="op22")
    assert status == 0, out[-400:]
    code = int(found["qt_code"])
    assert 1 <= code <= 127
    # the code's own peak reaches the target and the one below does not, on the bench's 1 MHz sweep
    at = sp_figures(run(folder, ROOT / "benches" / "sp.sp", params={"qt_code": code}, name="at")[3])
    below = sp_figures(run(folder, ROOT / "benches" / "sp.sp", params={"qt_code": code - 1}, name="below")[3])
    assert at["s21_peak_db"] >= TARGET_DB > below["s21_peak_db"]


def test_search_runs_at_22_c_whatever_the_deck_temperature(folder):
    codes = {}
    for temp in (-30, 100):
        status, out, found, _ = run(folder, ROOT / "benches" / "op.sp", temp=temp, name=f"op{temp}")
        assert status == 0, out[-400:]
        codes[temp] = found["qt_code"]
        assert "TEMP = 22.000000" in out and f"TEMP = {temp:.6f}" in out
    assert codes[-30] == codes[100] == run(folder, ROOT / "benches" / "op.sp", name="op22b")[2]["qt_code"]


@pytest.mark.parametrize("target, says", [("20", "out of reach"), ("-30", "passed already at the lowest code")])
def test_a_search_that_finds_no_code_voids_the_run(folder, tmp_path, target, says):
    # a copy of the include with the target moved past either end
    copy = tmp_path / "benches"
    shutil.copytree(ROOT / "benches", copy)
    text = (copy / "trim.inc").read_text()
    assert ".csparam trim_target_db = -0.75" in text
    (copy / "trim.inc").write_text(text.replace(".csparam trim_target_db = -0.75", f".csparam trim_target_db = {target}"))
    run_dir = folder / f"target{target}"
    run_dir.mkdir()
    (run_dir / "benches").symlink_to(copy)
    status, out, found, _ = run(folder, ROOT / "benches" / "op.sp", name=f"target{target}")
    assert status == 3
    assert f"trim search failed: the target {float(target):g} dB is {says}" in out.replace("e+01", "")
    assert "qt_code" not in found and "idd_ma" not in found


def test_a_peak_at_the_edge_of_the_search_band_voids_the_run(folder, tmp_path):
    # a copy of the include whose sweeps start above the passband, so every peak sits at 2.0 GHz
    copy = tmp_path / "benches"
    shutil.copytree(ROOT / "benches", copy)
    text = (copy / "trim.inc").read_text()
    assert text.count("ac lin 121 1.6e9 2.2e9") == 2
    (copy / "trim.inc").write_text(text.replace("ac lin 121 1.6e9 2.2e9", "ac lin 121 2.0e9 2.2e9"))
    run_dir = folder / "edge"
    run_dir.mkdir()
    (run_dir / "benches").symlink_to(copy)
    status, out, found, _ = run(folder, ROOT / "benches" / "op.sp", name="edge")
    assert status == 3
    assert "lies at the edge of 1.6 to 2.2 GHz" in out
    assert "idd_ma" not in found


def test_sp_from_ac_matches_the_sp_analysis(folder):
    ac = sp_figures(run(folder, ROOT / "benches" / "sp.sp", params={"qt_code": 39}, name="ac39")[3])
    status, out, _, ports_dir = run(folder, CASES / "sp_ports.sp", name="ports39")
    assert status == 0, out[-400:]
    ports = sp_figures(ports_dir)
    assert ac["f_peak_ghz"] == pytest.approx(ports["f_peak_ghz"], abs=1e-3)
    assert ac["bw_mhz"] == pytest.approx(ports["bw_mhz"], rel=1e-3)
    for name in ("s21_peak_db", "rej_1g5_db", "rej_2g5_db", "rl_f0_db"):
        assert ac[name] == pytest.approx(ports[name], abs=0.01)


def test_target_matches_the_design_file():
    from tatra import design
    assert design.load_bpf(ROOT / "designs" / "bpf.yaml")["synthesis"]["s_trim_db"] == TARGET_DB
    assert f".csparam trim_target_db = {TARGET_DB}" in (ROOT / "benches" / "trim.inc").read_text()
