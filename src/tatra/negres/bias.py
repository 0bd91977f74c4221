"""negres in DC: the tail DAC's unit current from the tracking reference, and the tail current at a code
with the drop across the damping rppd of negres's own supply node fed back into the reference."""
from __future__ import annotations

from dataclasses import dataclass

from tatra.negres import reference as tracking
from tatra.negres import size


def unit_current(values: dict, table: size.Table, process: str, res: str, temp_c: float,
                 vdd: float = size.VDD) -> float:
    """One DAC finger's current at a point: the reference branch's density, mirrored at 0.6 V drain."""
    dac, ref = values["dac"], values["reference"]
    l_nm = round(dac["l_m"] * 1e9)
    w_ref = ref["finger_w_m"] * ref["ng"] * 1e6
    j_ref = tracking.current(ref, table, process, res, temp_c, vdd) * 1e6 / w_ref
    return table.at(process, temp_c, "diode", l_nm, j_ref, "jout_ua_per_um", power=True) * dac["finger_w_m"]


def supply_ohm(values: dict, res: str, temp_c: float) -> float:
    """The damping rppd bars from VDD to negres's own supply node, in parallel."""
    supply = values.get("supply")
    if not supply:
        return 0.0
    return tracking.rppd_at(supply["rppd_w_m"] * 1e6, supply["rppd_l_m"] * 1e6, res, temp_c) / supply["rppd_count"]


@dataclass
class Bias:
    """The pair's DC state at a code: tail current per generator, the reference and the supply node."""
    id_a: float
    iref_a: float
    vnr_v: float

    @property
    def supply_a(self) -> float:
        return 2 * self.id_a + self.iref_a


_MIRROR: dict = {}
DROP_SPAN_V = 0.02


def mirror(values: dict, table: size.Table, process: str, res: str, temp_c: float, vdd: float) -> tuple[float, float]:
    """(unit current, reference current) at a supply, remembered for the sizer's many codes."""
    key = (id(table), repr(values["reference"]), repr(values["dac"]), process, res, temp_c, vdd)
    if key not in _MIRROR:
        _MIRROR[key] = (unit_current(values, table, process, res, temp_c, vdd),
                        tracking.current(values["reference"], table, process, res, temp_c, vdd))
    return _MIRROR[key]


def base_gain(values: dict, table: size.Table, process: str, temp_c: float, unit: float, units: float) -> float:
    """How much more the base units give than the table's mirror output at 0.6 V: their drains sit on the
    generator's source, about 0.7 V, and channel-length modulation adds gout/I per volt there. The bits'
    drains sit a switch's drop lower, near 0.6 V, and take no correction."""
    dac, generator, reference = values["dac"], values["generator"], values["reference"]
    l_nm = round(dac["l_m"] * 1e9)
    w_gen = generator["finger_w_m"] * generator["ng"] * 1e6
    j_ref = reference["i_ref_a"] * 1e6 / (reference["ng"] * reference["finger_w_m"] * 1e6)
    per_volt = (table.at("tt", 22, "diode", l_nm, j_ref, "gout_per_um")
                / (table.at("tt", 22, "diode", l_nm, j_ref, "jout_ua_per_um") * 1e-6))
    j_gen = min(max(unit * units * 1e6 / w_gen, table.lowest_density(round(generator["l_m"] * 1e9))),
                table.highest_density(round(generator["l_m"] * 1e9)))
    vs = table.at(process, temp_c, "generator", round(generator["l_m"] * 1e9), j_gen, "vs")
    return 1 + per_volt * (vs - MIRROR_DRAIN_V)


MIRROR_DRAIN_V = 0.6


def bias(values: dict, table: size.Table, process: str, res: str, temp_c: float, code: float) -> Bias:
    """The tail current at a code (a fractional code interpolates). The drop across the supply rppd is fed
    back into the reference, which has only a few hundred millivolts across its own rppd; over the tens
    of millivolts it takes, both currents are straight lines in the supply, so the node is solved at once."""
    r_supply = supply_ohm(values, res, temp_c)
    unit, iref = mirror(values, table, process, res, temp_c, size.VDD)
    base = values["dac"]["base_ng"]
    units = base * base_gain(values, table, process, temp_c, unit, base + code) + code
    if r_supply == 0:
        return Bias(unit * units, iref, size.VDD)
    unit_low, iref_low = mirror(values, table, process, res, temp_c, size.VDD - DROP_SPAN_V)
    # supply(v) = a + b (v - VDD), v = VDD - R supply(v)
    a = 2 * unit * units + iref
    b = (2 * (unit - unit_low) * units + iref - iref_low) / DROP_SPAN_V
    drop = r_supply * a / (1 + r_supply * b)
    return Bias((unit - (unit - unit_low) * drop / DROP_SPAN_V) * units, iref - (iref - iref_low) * drop / DROP_SPAN_V,
                size.VDD - drop)


def code_current(values: dict, table: size.Table, process: str, res: str, temp_c: float, code: float) -> float:
    return bias(values, table, process, res, temp_c, code).id_a
