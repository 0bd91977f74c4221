"""The Gneg per node that the sized filter needs for its trim target, from its design file and the spiral model.

The need is x times the spiral's loss at a metal corner, cap model and temperature, with L and Gloss of
the spiral returned through its decaps. x is the one that the trim target asks at 22 C at that cap model
on the sized filter (a cap corner moves the filter off f0, which asks more of the trim or less); the
tracking bias is there to hold it over temperature."""
from __future__ import annotations

import math

from tatra import design
from tatra.passives import spiral
from tatra.passives.mim import CAP_AREA_FACTOR, cmim_farads


class Filter:
    def __init__(self, path):
        self.values = design.load_bpf(path)
        self.path = str(path)
        x_trim = self.values.get("synthesis", {}).get("x_trim")
        if not isinstance(x_trim, dict):
            raise design.DesignError("synthesis.x_trim: missing; a table of x per cap model (typ, wcs, bcs) is needed")
        self.x_trim = {cap: design.number(x_trim, cap, "synthesis.x_trim.", 0, 2) for cap in CAP_AREA_FACTOR}
        self.f0_hz = self.values["request"]["f0_hz"]
        self.geometry = spiral.geometry_of(self.values["spiral"])
        self.decap = self.values["returns"]["decap"]
        self.decap_count = self.values["returns"]["decap_count"]

    def need(self, metal: str, cap: str, temp_c: float) -> dict:
        omega = 2 * math.pi * self.f0_hz
        z_return = 1 / (1j * omega * self.decap_count * cmim_farads(self.decap, cap))
        l_h, q = spiral.l_and_q(self.geometry, self.f0_hz, metal, temp_c, z_return=z_return)
        gloss = 1 / (q * omega * l_h)
        return {"l_h": l_h, "qu": q, "gloss_s": gloss, "gneg_s": -self.x_trim[cap] * gloss}
