"""The sized negres pair as the solver sees it: Gneg, added capacitance and rising-branch margin of one
generator at a corner, temperature and tail current, and the current that reaches a Gneg target. The
figures come from the exact derivation (tatra.negres.derive) on the project's sg13_lv_nmos table."""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass

from tatra import design
from tatra.design import DesignError
from tatra.negres import size

A_MAX = size.A_MAX
# cap_cmim area capacitance at the corners' cap models (cornerCAP.lib: 0.9, 1.0 and 1.1 x 1.5 fF/um2)
CAP_AREA_FACTOR = {"bcs": 0.9, "typ": 1.0, "wcs": 1.1}


def cmim_farads(cap: dict, cap_model: str = "typ") -> float:
    """A cap_cmim of w x l at a corner's cap model: the area term moves, the perimeter term does not."""
    w, l = cap["w_m"] * 1e6, cap["l_m"] * 1e6
    return size.CMIM_F_PER_UM2 * CAP_AREA_FACTOR[cap_model] * w * l + size.CMIM_F_PER_UM * 2 * (w + l)


@dataclass
class Generator:
    """scale multiplies the generator's and the tail's width, C1, C2 and the current alike, so Gneg,
    Cadd and the current scale with it at the same current density and margin a."""

    values: dict
    table: size.Table
    scale: float = 1.0

    @classmethod
    def load(cls, path, table: size.Table | None = None) -> "Generator":
        return cls(design.load_negres(path), table or size.Table())

    @property
    def ratio(self) -> float:
        """Tail fingers per reference finger: one reference feeds both tails."""
        return self.values["tail"]["ng"] / self.values["reference"]["ng"]

    @functools.cached_property
    def go_design_s(self) -> float:
        return size.mirror(self.request(self.values["generator"]["id_a"]), self.table)["go_s"]

    def supply_a(self, id_a: float) -> float:
        """The pair's supply current with id_a in each generator, the reference branch included."""
        return id_a * (2 + 1 / self.ratio)

    def request(self, id_a: float) -> size.Request:
        g = self.values["generator"]
        return size.Request(gneg_s=self.values["gneg_target_s"], f0_hz=self.values["f0_hz"], id_a=id_a,
                            imax_a=max(id_a, g["id_a"]), gen_l_nm=round(g["l_m"] * 1e9),
                            finger_w_um=g["finger_w_m"] * 1e6, mirror_l_nm=round(self.values["tail"]["l_m"] * 1e9),
                            ratio=round(self.ratio))

    def at(self, corner: str, temp_c: float, id_a: float, cap_model: str = "typ", f_hz: float | None = None) -> dict:
        """gneg_s, cadd_f, a and dgneg_dgm of one generator; the tail's output conductance scales with its current."""
        g = self.values["generator"]
        request = self.request(id_a)
        if f_hz:
            request.f0_hz = f_hz
        w_um = g["finger_w_m"] * g["ng"] * 1e6 * self.scale
        go_s = self.go_design_s * id_a / g["id_a"]
        c1 = cmim_farads(self.values["c1"], cap_model) * self.scale
        c2 = cmim_farads(self.values["c2"], cap_model) * self.scale
        return size.generator_at(request, self.table, w_um, go_s, c1, c2, corner, temp_c, id_a)

    def current_for(self, gneg_s: float, corner: str, temp_c: float, cap_model: str = "typ") -> dict:
        """The tail current per generator whose Gneg reaches gneg_s (negative), on the rising branch
        (a = gm / (w (C1' + C2')) at most A_MAX); refused naming the budget when no current does."""
        if not gneg_s < 0:
            raise DesignError(f"gneg: {gneg_s!r} must be negative")
        low, high = 0.05e-3 * self.scale, 6e-3 * self.scale
        try:
            top = self._at_or_none(corner, temp_c, high, cap_model)
            while top is None or top["a"] > A_MAX:
                high *= 0.97
                top = self._at_or_none(corner, temp_c, high, cap_model)
                if high < low:
                    raise DesignError("no current of the table's range")
        except DesignError as error:
            raise DesignError(f"rising branch: no tail current keeps a <= {A_MAX} at {corner} {temp_c:g} C ({error})") from None
        if top["gneg_s"] > gneg_s:
            raise DesignError(f"rising branch: Gneg {gneg_s * 1e3:.3f} mS is needed at {corner} {temp_c:g} C, and the most "
                              f"with a <= {A_MAX} is {top['gneg_s'] * 1e3:.3f} mS at {high * 1e3:.2f} mA per generator")
        for _ in range(50):
            middle = math.sqrt(low * high)
            found = self._at_or_none(corner, temp_c, middle, cap_model)
            if found is not None and found["gneg_s"] <= gneg_s:
                high = middle
            else:
                low = middle
        # Below the table's least density the current is only bounded: flag it rather than pretend.
        edge = self._at_or_none(corner, temp_c, high * 0.99, cap_model) is None
        return {**self.at(corner, temp_c, high, cap_model), "id_a": high, "table_edge": edge}

    def _at_or_none(self, corner, temp_c, id_a, cap_model):
        try:
            return self.at(corner, temp_c, id_a, cap_model)
        except DesignError as error:
            if "outside the table" in str(error):
                return None
            raise
