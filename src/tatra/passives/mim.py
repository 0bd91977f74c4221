"""cap_cmim capacitance as the kit's model gives it, at the corners' cap models."""
from __future__ import annotations

F_PER_UM2 = 1.5e-15          # area capacitance (cornerCAP.lib, typical)
F_PER_UM = 40e-18            # perimeter capacitance
# area capacitance at the corners' cap models (cornerCAP.lib: 0.9, 1.0 and 1.1 x 1.5 fF/um2)
CAP_AREA_FACTOR = {"bcs": 0.9, "typ": 1.0, "wcs": 1.1}


def cmim_farads(cap: dict, cap_model: str = "typ") -> float:
    """A cap_cmim of w x l at a corner's cap model: the area term moves, the perimeter term does not."""
    w, l = cap["w_m"] * 1e6, cap["l_m"] * 1e6
    return F_PER_UM2 * CAP_AREA_FACTOR[cap_model] * w * l + F_PER_UM * 2 * (w + l)


# The matched capacitors are drawn as arrays of one square unit: each resonator's Ce, Cp and Ct
# and the coupling C12, as many instances of each as bpf holds.
ARRAYED = {"ce": 2, "cp": 2, "ct": 2, "c12": 1}
TOLERANCE = 0.01
SIDE_RANGE_UM = (4.0, 20.0)
SIDE_STEP_UM = 0.005


class ArrayError(ValueError):
    """No unit size draws every arrayed capacitor within the tolerance."""


def unit_farads(side_um: float, cap_model: str = "typ") -> float:
    return cmim_farads({"w_m": side_um * 1e-6, "l_m": side_um * 1e-6}, cap_model)


def unit_array(caps: dict, tolerance: float = TOLERANCE, side_range_um: tuple = SIDE_RANGE_UM) -> dict:
    """The square unit that draws every arrayed capacitor of `caps` (w_m and l_m of each, read at the
    typical cap model) within `tolerance` with the fewest units in bpf; a tie goes to the smaller
    worst error, then to the larger unit. Returns side_um, counts and worst (the largest relative error)."""
    targets = {}
    for name in ARRAYED:
        if name not in caps:
            raise ArrayError(f"caps.{name}: missing")
        targets[name] = cmim_farads(caps[name])
    best = None
    steps = round((side_range_um[1] - side_range_um[0]) / SIDE_STEP_UM)
    for step in range(steps + 1):
        side = round(side_range_um[0] + step * SIDE_STEP_UM, 3)
        unit = unit_farads(side)
        counts = {name: max(1, round(value / unit)) for name, value in targets.items()}
        worst = max(abs(counts[name] * unit - value) / value for name, value in targets.items())
        if worst > tolerance:
            continue
        total = sum(ARRAYED[name] * counts[name] for name in counts)
        key = (total, round(worst, 9), -side)
        if best is None or key < best[0]:
            best = (key, {"side_um": side, "counts": counts, "worst": worst})
    if best is None:
        raise ArrayError(f"no unit from {side_range_um[0]:g} to {side_range_um[1]:g} um draws "
                         f"{', '.join(ARRAYED)} within {tolerance * 100:g} %")
    return best[1]


def drawn_farads(caps: dict, cap_model: str = "typ") -> dict:
    """Each arrayed capacitor as drawn: its unit count times the unit at the cap model."""
    array = unit_array(caps)
    unit = unit_farads(array["side_um"], cap_model)
    return {name: count * unit for name, count in array["counts"].items()}
