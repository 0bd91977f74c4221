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
from tatra.passives.mim import CAP_AREA_FACTOR, cmim_farads  # noqa: F401 (re-exported)
from tatra.synth import network

A_MAX = size.A_MAX
# the res model that goes with each MOS process at the specification's corners
RES_OF_PROCESS = {"tt": "typ", "ss": "wcs", "ff": "bcs"}


@dataclass
class Generator:
    """scale multiplies the generator's width, C1, C2 and the current alike, so Gneg, Cadd and the
    current scale with it at the same current density and margin a (copies side by side)."""

    values: dict
    table: size.Table
    scale: float = 1.0
    rg_ohm: float | None = None     # the gate resistor; None takes the design file's rppd

    @classmethod
    def load(cls, path, table: size.Table | None = None) -> "Generator":
        return cls(design.load_negres(path), table or size.Table())

    @property
    def gate_ohm(self) -> float:
        if self.rg_ohm is not None:
            return self.rg_ohm
        gate = self.values.get("gate")
        return size.rppd_ohms(gate["rppd_w_m"] * 1e6, gate["rppd_l_m"] * 1e6) if gate else 0.0

    @functools.cached_property
    def go_per_a(self) -> float:
        """The tail's output conductance per ampere, at the reference's density in the mirror at tt 22 C."""
        reference = self.values["reference"]
        l_nm = round(reference["l_m"] * 1e9)
        j_ref = reference["i_ref_a"] * 1e6 / (reference["ng"] * reference["finger_w_m"] * 1e6)
        gout = self.table.at("tt", 22, "diode", l_nm, j_ref, "gout_per_um")
        jout = self.table.at("tt", 22, "diode", l_nm, j_ref, "jout_ua_per_um") * 1e-6
        return gout / jout

    @property
    def tail_w_um(self) -> float:
        return size.tail_width_um(self.values["dac"]) * self.scale

    def supply_a(self, id_a: float) -> float:
        """The pair's supply current with id_a in each generator, the reference branch included."""
        return 2 * id_a + self.scale * self.values["reference"]["i_ref_a"]

    def request(self, id_a: float) -> size.Request:
        g = self.values["generator"]
        return size.Request(gneg_s=-1.0, f0_hz=self.values["f0_hz"], id_a=id_a, imax_a=id_a,
                            gen_l_nm=round(g["l_m"] * 1e9), finger_w_um=g["finger_w_m"] * 1e6)

    def at(self, corner: str, temp_c: float, id_a: float, cap_model: str = "typ", f_hz: float | None = None) -> dict:
        """gneg_s, cadd_f, a and dgneg_dgm of one generator; the tail's output conductance scales with its current."""
        g = self.values["generator"]
        request = self.request(id_a)
        if f_hz:
            request.f0_hz = f_hz
        w_um = g["finger_w_m"] * g["ng"] * 1e6 * self.scale
        c1 = cmim_farads(self.values["c1"], cap_model) * self.scale
        c2 = cmim_farads(self.values["c2"], cap_model) * self.scale
        found = size.generator_at(request, self.table, w_um, self.go_per_a * id_a, c1, c2, corner, temp_c, id_a,
                                  rg_ohm=self.gate_ohm / self.scale, tail_w_um=self.tail_w_um)
        if not self.values.get("supply"):
            return found
        # With its drain on negres's own supply node the generator gives a few percent less: its drain
        # current drives that node's decaps, which Cgd and gds carry back. Gneg and Cadd come from the
        # schematic's network there; a and the rising-branch slope stay the derivation's.
        at = network.Point(corner, RES_OF_PROCESS[corner], cap_model, corner, float(temp_c))
        rg_ohm = None if self.rg_ohm is None else self.rg_ohm / self.scale
        parts = (network.generator_parts(self.values, self.table, at, id_a, "n1", "1", scale=self.scale, rg_ohm=rg_ohm)
                 + network.supply_parts(self.values, at, network.BOND_H, self.scale))
        y = network.node_admittance(parts, "n1", [request.f0_hz])[0]
        return {**found, "gneg_s": float(y.real), "cadd_f": float(y.imag / (2 * math.pi * request.f0_hz))}

    def current_range(self, corner: str, temp_c: float) -> tuple[float, float]:
        """The tail currents that the sg13_lv_nmos table covers for this generator's width."""
        g = self.values["generator"]
        points = self.table.rows.get((corner, float(temp_c), "generator", round(g["l_m"] * 1e9)))
        if not points:
            raise DesignError(f"table: no generator points at {corner}, {temp_c:g} C")
        w_um = g["finger_w_m"] * g["ng"] * 1e6 * self.scale
        return min(points) * w_um * 1e-6 * (1 + 1e-9), max(points) * w_um * 1e-6 * (1 - 1e-9)

    def current_for(self, gneg_s: float, corner: str, temp_c: float, cap_model: str = "typ", steps: int = 24) -> dict:
        """The tail current per generator whose Gneg reaches gneg_s (negative), on the rising branch
        (a = gm / (w (C1' + C2')) at most A_MAX); refused naming the budget when no current does.
        Both a and |Gneg| rise with the current there, so each edge is a bisection in log(current)."""
        if not gneg_s < 0:
            raise DesignError(f"gneg: {gneg_s!r} must be negative")
        least, most = self.current_range(corner, temp_c)

        def at(id_a):
            return self.at(corner, temp_c, min(max(id_a, least), most), cap_model)

        def bisect(flips, low, high):
            for _ in range(steps):
                middle = math.sqrt(low * high)
                low, high = (low, middle) if flips(middle) else (middle, high)
            return high

        # the rising branch ends where a reaches A_MAX
        if at(least)["a"] > A_MAX:
            raise DesignError(f"rising branch: a exceeds {A_MAX} even at the table's least current at {corner} {temp_c:g} C")
        top = most if at(most)["a"] <= A_MAX else bisect(lambda id_a: at(id_a)["a"] > A_MAX, least, most) * (1 - 1e-9)
        found = at(top)
        if found["gneg_s"] > gneg_s:
            raise DesignError(f"rising branch: Gneg {gneg_s * 1e3:.3f} mS is needed at {corner} {temp_c:g} C, and the most "
                              f"with a <= {A_MAX} is {found['gneg_s'] * 1e3:.3f} mS at {top * 1e3:.2f} mA per generator")

        # Below the table's least density the current is only bounded: flag it rather than pretend.
        if at(least)["gneg_s"] <= gneg_s:
            return {**at(least), "id_a": least, "table_edge": True}
        id_a = bisect(lambda id_a: at(id_a)["gneg_s"] <= gneg_s, least, top)
        return {**at(id_a), "id_a": id_a, "table_edge": False}
