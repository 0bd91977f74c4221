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
