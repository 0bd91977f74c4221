"""The filter sized against its own schematic. Each resonator is the spiral's pi-model in series with its
return decap and feed, the tank cap and the generator at its trim current on negres's supply node, so
the external Q and the coupling are set against that resonator's susceptance slope parameter
b = (w0/2) dB/dw and not against an ideal L and C of the same value at f0. The spiral's decap, for
one, subtracts its reactance from the spiral's but adds its slope. The trim is the network's own (the
lowest code whose peak S21 reaches the target at tt 22 C), and the synthesis bandwidth and the tank cap
are moved until the trimmed network has the request's bandwidth with its peak on f0 after layout."""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass, field

import numpy as np

from tatra.design import DesignError
from tatra.negres import bias as dc
from tatra.negres import size
from tatra.synth import coupling, hand, network

TT22 = network.point("tt", 22.0)
# relative step of the slope's central difference
SLOPE_STEP = 1e-3


@dataclass(eq=False)
class Schematic:
    bpf: dict                     # the draft design file: request, spiral and returns
    negres: dict
    table: size.Table
    qp: float
    g: list = field(default_factory=lambda: coupling.butterworth(2))

    @property
    def f0_hz(self) -> float:
        return self.bpf["request"]["f0_hz"]

    @property
    def z0_ohm(self) -> float:
        return self.bpf["request"]["z0_ohm"]

    @property
    def top(self) -> int:
        return network.top_code(self.negres)

    @functools.lru_cache(maxsize=4096)
    def bias(self, at: network.Point, code: float) -> dc.Bias:
        return network.bias(self.negres, self.table, at, code)

    def parts(self, values: dict | None, at: network.Point, code: float, wiring_f: float = 0.0,
              bond_h: float = network.BOND_H) -> list[tuple]:
        return self.parts_at(values, at, self.bias(at, code).id_a, wiring_f, bond_h)

    def parts_at(self, values: dict | None, at: network.Point, id_a: float, wiring_f: float = 0.0,
                 bond_h: float = network.BOND_H) -> list[tuple]:
        return network.filter_parts(self.bpf, self.negres, self.table, at, id_a, bond_h, wiring_f, values=values)

    def figures(self, values: dict | None, at: network.Point, code: float, wiring_f: float = 0.0,
                bond_h: float = network.BOND_H) -> dict:
        return network.figures(self.parts(values, at, code, wiring_f, bond_h), self.f0_hz, self.z0_ohm)

    def peak_db(self, values: dict | None, at: network.Point, code: float) -> float:
        """Peak S21 at a code (hand.peak_of). A code whose current lies below the sg13_lv_nmos table
        compensates too little for any trim: -inf."""
        if self.bias(at, code).id_a < self.current_range(at)[0]:
            return -math.inf
        parts = self.parts(values, at, code)
        return hand.peak_of(lambda freqs: network.s_params(parts, self.z0_ohm, freqs)[1], self.f0_hz,
                            f"at code {code:.2f}")

    # Resonator and synthesis

    def resonator(self, at: network.Point, id_a: float, scale: float = 1.0) -> list[tuple]:
        """One resonator node n1 with everything but the tank cap, the coupling and the port."""
        return (network.spiral_parts(self.bpf, at, "n1", "1") + network.supply_parts(self.negres, at, network.BOND_H, scale)
                + network.generator_parts(self.negres, self.table, at, id_a, "n1", "1", scale=scale))

    def slope(self, at: network.Point, id_a: float, scale: float = 1.0) -> tuple[float, float]:
        """(b, B0) of one resonator at a point and tail current (network.slope)."""
        return network.slope(self.resonator(at, id_a, scale), "n1", self.f0_hz, SLOPE_STEP)

    def coupling(self, bw_hz: float, slope: float) -> dict:
        """C12, Ce, Cp and the tap's parallel capacitance at the node for a resonator of this slope."""
        omega = 2 * math.pi * self.f0_hz
        fbw = bw_hz / self.f0_hz
        try:
            tap = coupling.tap(self.f0_hz, self.z0_ohm, coupling.external_q(self.g, fbw) / slope, self.qp)
        except ValueError as error:
            raise DesignError(str(error)) from None
        return {"ce": tap.ce_f, "cp": tap.cp_f, "c12": coupling.coupling_k12(self.g, fbw) * slope / omega,
                "cpar": tap.cpar_f}

    def synthesise(self, bw_hz: float, code: float, ct_shift_f: float = 0.0) -> dict:
        """Ce, Cp, C12 and Ct (F, typical cmim) for a synthesis bandwidth, the generator at this code."""
        omega = 2 * math.pi * self.f0_hz
        slope, b0 = self.slope(TT22, self.bias(TT22, code).id_a)
        found = self.coupling(bw_hz, slope)
        ct = -b0 / omega - found["c12"] - found["cpar"] + ct_shift_f
        if ct <= 0:
            raise DesignError(f"tank capacitance: the schematic's resonator leaves Ct = {ct * 1e12:.3f} pF")
        return {"ce": found["ce"], "cp": found["cp"], "c12": found["c12"], "ct": ct, "slope_s": slope}

    # Trim

    def trim_code(self, values: dict | None, at: network.Point, target_db: float, steps: int = 14) -> float:
        """The code, continuous, where peak S21 reaches the target (it rises with the code); the drawn
        DAC then takes the next whole code up."""
        if self.peak_db(values, at, 0.0) >= target_db:
            raise DesignError(f"trim: peak S21 is already {self.peak_db(values, at, 0.0):.2f} dB at code 0, above "
                              f"the target of {target_db:g} dB at {at.process} {at.temp_c:g} C")
        if self.peak_db(values, at, float(self.top)) < target_db:
            raise DesignError(f"trim: peak S21 stays below the target of {target_db:g} dB at the highest code "
                              f"{self.top} at {at.process} {at.temp_c:g} C")
        low, high = 0.0, float(self.top)
        for _ in range(steps):
            middle = (low + high) / 2
            low, high = (low, middle) if self.peak_db(values, at, middle) >= target_db else (middle, high)
        return high

    def whole_trim_code(self, values: dict | None, at: network.Point, target_db: float) -> int:
        code = math.ceil(self.trim_code(values, at, target_db) - 1e-6)
        while code > 0 and self.peak_db(values, at, code - 1) >= target_db:
            code -= 1
        while self.peak_db(values, at, code) < target_db:
            code += 1
        return code

    # Sizing

    def size(self, target_db: float, bw_hz: float, wiring_f: float, rounds: int = 8) -> dict:
        """Synthesis bandwidth and tank-cap shift such that, trimmed at tt 22 C, the schematic has the
        request's bandwidth and, with wiring_f more at each node, its peak on f0."""
        omega = 2 * math.pi * self.f0_hz
        bw_syn, shift, code = bw_hz, 0.0, self.top / 3
        for _ in range(rounds):
            values = self.synthesise(bw_syn, code, shift)
            code = self.trim_code(values, TT22, target_db)
            plain = self.figures(values, TT22, code)
            drawn = self.figures(values, TT22, code, wiring_f)
            done = abs(plain["bw_hz"] / bw_hz - 1) < 2e-3 and abs(drawn["f_peak_hz"] / self.f0_hz - 1) < 2e-4
            bw_syn *= bw_hz / plain["bw_hz"]
            shift += 2 * values["slope_s"] / omega * (drawn["f_peak_hz"] / self.f0_hz - 1)
            if done:
                break
        else:
            raise DesignError(f"bandwidth: the trimmed schematic reached {plain['bw_hz'] / 1e6:.1f} MHz and "
                              f"{drawn['f_peak_hz'] / 1e9:.4f} GHz after {rounds} rounds")
        values = self.synthesise(bw_syn, code, shift)
        return {"values": values, "bw_syn_hz": bw_syn, "ct_shift_f": shift, "code": code}

    # The generator at a point

    def current_range(self, at: network.Point) -> tuple[float, float]:
        """The tail currents that the sg13_lv_nmos table covers for the generator."""
        g = self.negres["generator"]
        densities = self.table.rows[(at.process, float(at.temp_c), "generator", round(g["l_m"] * 1e9))]
        width = g["finger_w_m"] * g["ng"]
        return min(densities) * width * (1 + 1e-9), max(densities) * width * (1 - 1e-9)

    def current_for_x(self, at: network.Point, x: float, spiral_at, f_hz: float | None = None,
                      steps: int = 30) -> float:
        """The tail current, free of the DAC's codes, at which the generator's x at f_hz reaches this value,
        on the rising branch: |Gneg| peaks and falls at high current, so the search ends at its top."""
        low, high = self.current_range(at)

        def x_at(id_a):
            return self.generator_at(at, id_a, spiral_at, f_hz)["x"]

        grid = np.geomspace(low, high, 48)
        high = float(grid[int(np.argmax([x_at(id_a) for id_a in grid]))])

        if not x_at(low) <= x <= x_at(high):
            raise DesignError(f"x = {x:.3f} lies outside what the sg13_lv_nmos table's currents give at "
                              f"{at.process} {at.temp_c:g} C")
        for _ in range(steps):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if x_at(middle) < x else (low, middle)
        return math.sqrt(low * high)

    def figures_at(self, values: dict | None, at: network.Point, id_a: float) -> dict:
        return network.figures(self.parts_at(values, at, id_a), self.f0_hz, self.z0_ohm)

    def peak_db_at(self, values: dict | None, at: network.Point, id_a: float) -> float:
        coarse = np.arange(0.85 * self.f0_hz, 1.15 * self.f0_hz, 2.5e6)
        return float(np.max(20 * np.log10(np.abs(network.s_params(self.parts_at(values, at, id_a), self.z0_ohm,
                                                                   coarse)[1]))))

    def generator_x(self, at: network.Point, code: float, spiral_at) -> dict:
        """Gneg and Cadd of one generator at f0 as the network holds it, and x against the spiral's loss."""
        bias = self.bias(at, code)
        return {**self.generator_at(at, bias.id_a, spiral_at), "supply_a": bias.supply_a}

    def generator_at(self, at: network.Point, id_a: float, spiral_at, f_hz: float | None = None) -> dict:
        """The generator at a tail current, at f0 unless f_hz is given (the spiral's loss at the same f)."""
        f_hz = f_hz or self.f0_hz
        parts = network.generator_parts(self.negres, self.table, at, id_a, "n1", "1") + \
            network.supply_parts(self.negres, at, network.BOND_H)
        y = network.node_admittance(parts, "n1", [f_hz])[0]
        l_h, q = spiral_at(at, f_hz)
        gloss = 1 / (q * 2 * math.pi * f_hz * l_h)
        return {"gneg_s": float(y.real), "cadd_f": float(y.imag / (2 * math.pi * f_hz)), "gloss_s": gloss,
                "x": float(-y.real / gloss), "id_a": id_a}

    def trim_current(self, values: dict | None, at: network.Point, target_db: float, steps: int = 30) -> float:
        """The tail current, free of the DAC's codes, at which peak S21 reaches the target."""
        low, high = self.current_range(at)
        if not self.peak_db_at(values, at, low) < target_db <= self.peak_db_at(values, at, high):
            raise DesignError(f"trim: no current in the sg13_lv_nmos table brings peak S21 to {target_db:g} dB at "
                              f"{at.process} {at.temp_c:g} C")
        for _ in range(steps):
            middle = math.sqrt(low * high)
            low, high = (low, middle) if self.peak_db_at(values, at, middle) >= target_db else (middle, high)
        return high
