"""The spiral's pi-model (tatra.passives.spiral) against its second formula, ngspice and the kit's PCell."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tatra.design import DesignError
from tatra.passives import spiral

CASES = Path(__file__).parent / "cases"
MU0 = 4e-7 * math.pi
F0 = 1.9e9


def run_deck(deck: Path, folder: Path) -> dict[str, float]:
    """ngspice -b on a deck in cases/, run from folder; its 'name = number' lines. Fails loudly."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is missing: this test can't run")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    if done.returncode or not values:
        raise RuntimeError(f"ngspice failed on {deck.name}: {(done.stdout + done.stderr)[-600:]}")
    return values


def l_q(z: complex) -> tuple[float, float]:
    return z.imag / (2 * math.pi * F0), z.imag / z.real


def current_sheet_h(geometry: spiral.Geometry) -> float:
    inner, outer = geometry.d_um * 1e-6, geometry.outer_um * 1e-6
    average, fill = (inner + outer) / 2, (outer - inner) / (outer + inner)
    return MU0 * geometry.nr ** 2 * average * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill ** 2)


@pytest.mark.parametrize("geometry", [
    spiral.Geometry(2, 2.1, 15.48, 1), spiral.Geometry(30, 2.1, 240, 1), spiral.Geometry(10, 2.1, 100, 2),
    spiral.Geometry(23.5, 2.1, 229.77, 2), spiral.Geometry(8, 3, 160, 3), spiral.Geometry(5, 2.1, 150, 4)])
def test_wheeler_agrees_with_current_sheet(geometry):
    assert spiral.elements(geometry).ls_h == pytest.approx(current_sheet_h(geometry), rel=0.05)


def test_python_matches_ngspice_ac(tmp_path):
    # Two turns at ss and 100 C, LB returned through a 20 pF decap. 2 % catches a factor of 2 in any
    # element that matters at 1.9 GHz, a lost temperature or corner term, and a swapped LB and SUB.
    seen = run_deck(CASES / "inductor_ac.sp", tmp_path)
    geometry = spiral.Geometry(20, 2.1, 210, 2)
    assert f"inductor {geometry.spice()}" in (CASES / "inductor_ac.sp").read_text()
    decap = 1 / (2j * math.pi * F0 * 20e-12)
    l_model, q_model = spiral.l_and_q(geometry, F0, "ss", 100.0, z_return=decap)
    l_sim, q_sim = l_q(complex(seen["z1_real"], seen["z1_imag"]))
    assert l_model == pytest.approx(l_sim, rel=0.02)
    assert q_model == pytest.approx(q_sim, rel=0.02)

    # the same equations: Z agrees to ngspice's printed digits at 1.9 GHz and from 2 to 10 GHz
    z_sim = [complex(seen["z1_real"], seen["z1_imag"])] + [
        complex(seen[f"sweep_real_{k}"], seen[f"sweep_imag_{k}"]) for k in range(5)]
    f_hz = np.array([F0, 2e9, 4e9, 6e9, 8e9, 10e9])
    z_model = spiral.impedance(geometry, f_hz, "ss", 100.0, z_return=1 / (2j * math.pi * f_hz * 20e-12))
    assert z_model == pytest.approx(np.array(z_sim), rel=1e-4)

    # inductor2 is mirror-symmetric about the axis between its leads, so the model gives LA and LB equal
    # halves and a swap of the two cannot show. A swap of LB and SUB does.
    assert complex(seen["z2_real"], seen["z2_imag"]) == pytest.approx(complex(seen["z1_real"], seen["z1_imag"]),
                                                                      rel=1e-6)
    l_swapped, _ = l_q(complex(seen["z3_real"], seen["z3_imag"]))
    assert abs(l_swapped / l_model - 1) > 0.1


def test_python_matches_ngspice_one_and_three_turns(tmp_path):
    seen = run_deck(CASES / "inductor_ac_turns.sp", tmp_path)
    for index, geometry in ((1, spiral.Geometry(30, 2.1, 240, 1)), (2, spiral.Geometry(8, 3, 160, 3))):
        l_model, q_model = spiral.l_and_q(geometry, F0, "ff", -30.0)
        l_sim, q_sim = l_q(complex(seen[f"z{index}_real"], seen[f"z{index}_imag"]))
        assert l_model == pytest.approx(l_sim, rel=0.02)
        assert q_model == pytest.approx(q_sim, rel=0.02)


def test_lossier_metal_and_heat_lower_q():
    geometry = spiral.Geometry(23.5, 2.1, 229.77, 2)
    q = {corner: spiral.l_and_q(geometry, corner=corner)[1] for corner in ("ss", "tt", "ff")}
    assert q["ss"] < q["tt"] < q["ff"]
    hot, room, cold = (spiral.l_and_q(geometry, temp_c=temp)[1] for temp in (100.0, 22.0, -30.0))
    assert hot < room < cold


def test_pvt_table_covers_corners_and_temperatures():
    rows = spiral.pvt_table(spiral.Geometry(23.5, 2.1, 229.77, 2))
    assert [(row["corner"], row["temp_c"]) for row in rows] == [
        (corner, temp) for corner in ("tt", "ss", "ff") for temp in (-30.0, 22.0, 100.0)]
    worst = min(rows, key=lambda row: row["q"])
    best = max(rows, key=lambda row: row["q"])
    assert (worst["corner"], worst["temp_c"]) == ("ss", 100.0)
    assert (best["corner"], best["temp_c"]) == ("ff", -30.0)


@pytest.mark.parametrize("target_h, outer_um", [(2.0e-9, 330.0), (2.4e-9, 300.0)])
def test_search_meets_its_target_and_area(target_h, outer_um):
    geometry = spiral.search(target_h, max_outer_um=outer_um)
    l_h, _ = spiral.l_and_q(geometry)
    assert abs(l_h / target_h - 1) <= 0.005
    assert geometry.outer_um <= outer_um


def test_search_keeps_the_best_q_whatever_the_scan_order(monkeypatch):
    forward = spiral.search(2.2e-9, max_outer_um=330.0)
    monkeypatch.setattr(spiral, "WIDTHS_UM", spiral.WIDTHS_UM[::-1])
    monkeypatch.setattr(spiral, "SPACES_UM", spiral.SPACES_UM[::-1])
    monkeypatch.setattr(spiral, "TURNS", spiral.TURNS[::-1])
    assert spiral.search(2.2e-9, max_outer_um=330.0) == forward


def test_search_beats_a_plain_scan_of_two_turns():
    # Each width on its own, d by scalar bisection to the step nearest the target: none may beat the
    # search's Q at 2.2 nH in 330 um.
    found = spiral.search(2.2e-9, max_outer_um=330.0)
    q_found = spiral.l_and_q(found)[1]
    for tenth in range(20, 301, 5):
        w = tenth / 10
        low = math.ceil(spiral.minimum_diameter_um(w, 2.1, 2) * 100 - 1e-6)
        high = math.floor((330.0 - 4 * w - 2 * 2.11) * 100 + 1e-6)
        if high < low:
            continue
        length = lambda steps: spiral.l_and_q(spiral.Geometry(w, 2.1, steps / 100, 2))[0]
        if not length(low) <= 2.2e-9 <= length(high):
            continue
        while high - low > 1:
            middle = (low + high) // 2
            low, high = (low, middle) if length(middle) > 2.2e-9 else (middle, high)
        steps = min((low, high), key=lambda steps: abs(length(steps) - 2.2e-9))
        l_h, q = spiral.l_and_q(spiral.Geometry(w, 2.1, steps / 100, 2))
        if abs(l_h / 2.2e-9 - 1) <= 0.005:
            assert q <= q_found + 1e-9


def test_search_refuses_an_area_too_small():
    geometry = spiral.search(2.0e-9, max_outer_um=330.0)
    assert spiral.search(2.0e-9, max_outer_um=geometry.outer_um).outer_um <= geometry.outer_um
    with pytest.raises(DesignError, match="no inductor2 reaches"):
        spiral.search(2.0e-9, max_outer_um=80.0)
    with pytest.raises(DesignError, match="search"):
        spiral.search(-2.0e-9)


@pytest.mark.parametrize("fields, field", [
    ((1.99, 2.1, 100, 1), "w_um"), ((30.01, 2.1, 300, 1), "w_um"), ((10.005, 2.1, 100, 1), "w_um"),
    ((10, 2.09, 100, 1), "s_um"), ((10, 2.1, 53.38, 1), "d_um"), ((10, 2.1, 100.004, 1), "d_um"),
    ((10, 2.1, 100, 0), "nr"), ((10, 2.1, 100, 2.5), "nr"), ((10, 2.1, 100, True), "nr"),
    (("10", 2.1, 100, 1), "w_um"), ((float("nan"), 2.1, 100, 1), "w_um")])
def test_bad_geometry_refused(fields, field):
    with pytest.raises(DesignError, match=f"^{field}: "):
        spiral.Geometry(*fields)


def test_geometry_at_its_limits_accepted():
    spiral.Geometry(2, 2.1, 14.76, 1)
    spiral.Geometry(30, 2.1, 300, 1)
    spiral.Geometry(10, 2.1, 91.795, 2)     # the minimum itself, on the kit's 5 nm grid


def test_unknown_corner_refused():
    with pytest.raises(DesignError, match="^corner: 'sf'; allowed: tt, ss, ff"):
        spiral.elements(spiral.Geometry(10, 2.1, 100, 1), corner="sf")


def test_corners_come_from_the_limits_file():
    assert spiral.CORNERS["tt"] == {"rsh_tm2": 0.011, "rsh_tm1": 0.018}
    assert spiral.CORNERS["ss"]["rsh_tm2"] > spiral.CORNERS["tt"]["rsh_tm2"] > spiral.CORNERS["ff"]["rsh_tm2"]


def test_missing_or_garbled_limits_refused(tmp_path):
    with pytest.raises(DesignError, match="does not exist"):
        spiral.read_corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = tt\n")
    with pytest.raises(DesignError, match="is not TOML"):
        spiral.read_corners(garbled)
    lacking = tmp_path / "lacking.toml"
    lacking.write_text('[[corner]]\nname = "tt"\nparams = {rsh_tm1 = 0.018}\n')
    with pytest.raises(DesignError, match="rsh_tm2"):
        spiral.read_corners(lacking)
    short = tmp_path / "short.toml"
    short.write_text('[[corner]]\nname = "tt"\nparams = {rsh_tm2 = 0.011, rsh_tm1 = 0.018}\n')
    with pytest.raises(DesignError, match="lacks ss, ff"):
        spiral.read_corners(short)


@pytest.fixture(scope="module")
def kit():
    os.environ.setdefault("KLAYOUT_PATH", str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    from tatra.layout import pcells
    pcells.library()
    from sg13g2_pycell_lib.ihp import utility_functions
    return pcells, utility_functions


@pytest.mark.parametrize("w, s, nr", [(2, 2.1, 1), (10, 2.1, 1), (10, 2.1, 2), (23.5, 3, 2), (8, 3, 3), (15, 2.1, 4)])
def test_minimum_diameter_is_the_kits(kit, w, s, nr):
    _, utility = kit
    assert spiral.minimum_diameter_um(w, s, nr) == pytest.approx(utility.inductor_minD(w, s, nr, 0.01), abs=1e-6)


@pytest.mark.parametrize("geometry", [
    spiral.Geometry(10, 2.1, 100, 1), spiral.Geometry(10, 2.1, 100, 2), spiral.Geometry(20, 2.1, 290, 3),
    spiral.Geometry(7.5, 3, 130, 4)])
def test_outer_diameter_is_the_drawn_one(kit, geometry):
    pcells, _ = kit
    layout = pcells.new_layout()
    cell = pcells.variant(layout, "inductor2", w=f"{geometry.w_um:g}u", s=f"{geometry.s_um:g}u",
                          d=f"{geometry.d_um:g}u", nr_r=geometry.nr)
    turns = pcells.layer_bbox(cell, "TopMetal2")
    assert turns.width() == pytest.approx(geometry.outer_um, abs=0.006)
    assert cell.dbbox().width() == pytest.approx(geometry.keepout_um, abs=0.006)
