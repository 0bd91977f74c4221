"""The sizer's tracking error at tt against bench rneg on negres's schematic through ngspice."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tatra import netlist
from tatra.measure import rneg
from tatra.negres import dac

ROOT = Path(__file__).parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/none")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def schematic_run(folder: Path, temp: float) -> dict[str, float]:
    """Bench rneg as signoff runs it at tt with the schematic, then its post script's figures."""
    if shutil.which("ngspice") is None or not KIT.is_dir():
        raise RuntimeError("ngspice or the ihp-sg13g2 kit is missing: this test can't run")
    assert netlist.main(["negres", str(ROOT / "designs" / "negres.yaml"), "-o", str(folder / "negres.spice")]) == 0
    models = KIT / "models"
    head = [f"* run at tt, 1.2 V, {temp:g} C", f".lib {models}/cornerMOSlv.lib mos_tt",
            f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ", f".temp {temp:g}",
            ".param vdd=1.2", ".param rsh_tm2=0.011", ".param rsh_tm1=0.018", ".include negres.spice"]
    lines = (ROOT / "benches" / "rneg.sp").read_text().splitlines()
    (folder / rneg.DECK_FILE).write_text("\n".join([*head, *lines[1:]]) + "\n")
    osdi = sorted((KIT / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in osdi))
    done = subprocess.run(["ngspice", "-b", rneg.DECK_FILE], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"})
    assert done.returncode == 0, done.stderr[-400:]
    post = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "tatra.measure.rneg", str(folder)],
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    assert post.returncode == 0, post.stderr
    return {name: float(value) for name, value in FIGURE.findall(post.stdout)}


@pytest.fixture(scope="module")
def predicted():
    sized = dac.size_for(ROOT / "designs" / "bpf.yaml")
    return {row["temp_c"]: row for row in sized.tracked if row["label"] == "tt"}


@pytest.mark.parametrize("temp", [-30.0, 100.0])
def test_tracking_error_at_tt(tmp_path, predicted, temp):
    # The sizer reads the drains as AC ground while the bench feeds them through 1 nH, and holds its own
    # trim code where the bench interpolates: 5 % covers both, and a slope of twice or none (x(T)/x(22 C)
    # about 0.75 or 1.3 at 100 C) fails.
    found = schematic_run(tmp_path, temp)
    assert found["tracking_min"] == pytest.approx(predicted[temp]["error"], rel=0.05)
    assert found["tracking_max"] == pytest.approx(predicted[temp]["error"], rel=0.05)
