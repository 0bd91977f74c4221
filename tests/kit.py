"""ngspice with the kit's models, for tests that hold a hand figure to a simulation."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path


def run_ngspice(deck: Path, folder: Path, corner: str = "tt") -> dict[str, float]:
    """Runs deck with the kit's MOS models at a corner; returns its 'name = number' lines. Fails loudly."""
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if shutil.which("ngspice") is None or not root.is_dir():
        raise RuntimeError("ngspice or the ihp-sg13g2 kit is missing: this test can't run")
    osdi = sorted((root / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in osdi))
    lines = deck.read_text().splitlines()
    libraries = [f".lib {root}/models/cornerMOSlv.lib mos_{corner}", f".lib {root}/models/cornerRES.lib res_typ",
                 f".lib {root}/models/cornerCAP.lib cap_typ"]
    text = "\n".join([lines[0], *libraries, *lines[1:]]) + "\n"
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"})
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    if done.returncode or "rror" in done.stdout + done.stderr and not values:
        raise RuntimeError(f"ngspice failed: {done.stderr[-400:]}")
    return values
