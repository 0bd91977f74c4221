"""Lumped pi-model of the kit's inductor2 spiral, and a search for the geometry that gives a target L at the
best Q within an outer diameter.

The kit has no model for its spiral, so we state one in the Yue-Wong form: Ls and Rs in series between LA
and LB with the underpass overlap Cs across them, and at each end half of the oxide capacitance to a
substrate node that is tied to SUB through Rsub and Csub. Every value follows from the PCell's drawn
geometry, the corner's sheet resistances and the temperature. models/inductor.spice holds the same
equations for ngspice, and tests/test_spiral.py holds the two together.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tatra.design import DesignError, read_limits

LIMITS = Path(__file__).resolve().parents[3] / "signoff" / "bpf.limits.toml"
CORNER_NAMES = ("tt", "ss", "ff")
TEMPERATURES_C = (-30.0, 22.0, 100.0)

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
OCTAGON = 8 * (math.sqrt(2) - 1)   # perimeter of a regular octagon over its flat-to-flat diameter

# PCell drawing: w and d truncated to 0.01 um, each turn stepped out by w + s + 0.01 um, 30 um leads
GRID_UM = 0.01
KIT_GRID_UM = 0.005
LEAD_UM = 30.0

# Metal and dielectric stack, targets of "SG13G2 Process Specification Rev. 1.2"
TM2_THICK = 3.0e-6                 # 2.16 TTM2
TM1_THICK = 2.0e-6                 # 2.16 TTM1
TM2_WIDTH_DELTA = -0.14e-6         # 2.13 DWTM2
TM1_WIDTH_DELTA = -0.10e-6         # 2.13 DWTM1
TM2_TC1 = 3800e-6                  # 2.13 TC1RSTM2, per K
TM1_TC1 = 3700e-6                  # 2.13 TC1RSTM1, per K
T_REF_C = 26.85                    # T0 = 300 K of the temperature coefficients (attachment A.af)
TOPVIA2_OHM = 1.1                  # 2.14 RTV2, per via
CS_PER_AREA = 13e-6                # 2.17 CATOPMET2, 13 aF/um2
EPS_OX = 4.1                       # 2.17 CATOPMET2 times 2.16 TILTM2 over eps0 gives 4.11
TM2_HEIGHT = 11.23e-6              # 2.16, silicon under the trench to the bottom of TopMetal2
TM1_HEIGHT = 6.43e-6               # the same to the bottom of TopMetal1
RHO_SUB = 0.5                      # 2.13 RSBLK, 50 ohm cm
EPS_SI = 11.9
# We take the substrate under the turns as a slab this deep, assuming the shunt current spreads about as
# deep as the 30 um it runs sideways to the ptap ring at the keep-out edge. No kit figure gives it.
SUB_DEPTH = 30e-6


def read_corners(path: str | Path = LIMITS) -> dict[str, dict[str, float]]:
    """rsh_tm2 and rsh_tm1 (ohm/sq) of each corner in a signoff limits file."""
    table = read_limits(path)
    entries = table.get("corner", [])
    if not isinstance(entries, list):
        raise DesignError(f"corners: {path} holds no [[corner]] tables")
    found = {}
    for entry in entries:
        params = entry.get("params", {}) if isinstance(entry, dict) else {}
        name = entry.get("name") if isinstance(entry, dict) else None
        values = {}
        for key in ("rsh_tm2", "rsh_tm1"):
            value = params.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1:
                raise DesignError(f"corner {name}: params.{key} is {value!r}; a sheet resistance in ohm/sq is needed")
            values[key] = float(value)
        found[name] = values
    missing = [name for name in CORNER_NAMES if name not in found]
    if missing:
        raise DesignError(f"corners: {path} lacks {', '.join(missing)}; needed: {', '.join(CORNER_NAMES)}")
    return {name: found[name] for name in CORNER_NAMES}


CORNERS = read_corners()


def _kit_gridfix(value_um):
    """The kit's GridFix: down to its 5 nm grid, with its 1e-3 rounding allowance."""
    return np.floor(np.asarray(value_um) / KIT_GRID_UM + 1e-3) * KIT_GRID_UM


def minimum_diameter_um(w_um, s_um, nr):
    """The PCell's least inner diameter (the kit's inductor_minD); a smaller d is drawn at this value."""
    w_um, s_um, nr = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (w_um, s_um, nr)))
    root = 1 + math.sqrt(2)
    cross = _kit_gridfix(w_um / math.sqrt(2) + s_um / 2) + _kit_gridfix(s_um * 0.4143)
    one = _kit_gridfix((s_um + 2 * w_um) * root / 2 + 2 * GRID_UM) * 2
    two = _kit_gridfix((cross + 0.02 + w_um) * 2 * root + 0.01)
    more = _kit_gridfix((cross * 2 + 2 * s_um + 4 * w_um) * root)
    value = np.where(nr == 1, one, np.where(nr == 2, two, more))
    return float(value) if value.ndim == 0 else value


def _on_grid(value: float, grid: float) -> bool:
    return abs(value / grid - round(value / grid)) < 1e-6


@dataclass(frozen=True)
class Geometry:
    """An inductor2 as drawn: trace width, spacing, inner diameter (flat to flat) in um, and turns."""
    w_um: float
    s_um: float
    d_um: float
    nr: int

    def __post_init__(self):
        for name in ("w_um", "s_um", "d_um"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DesignError(f"{name}: {value!r} is not a number of um")
        if isinstance(self.nr, bool) or not isinstance(self.nr, (int, float)) or self.nr != int(self.nr) \
                or self.nr < 1:
            raise DesignError(f"nr: {self.nr!r}; allowed: a whole number of turns, 1 or more")
        object.__setattr__(self, "nr", int(self.nr))
        if not 2.0 <= self.w_um <= 30.0 or not _on_grid(self.w_um, GRID_UM):
            raise DesignError(f"w_um: {self.w_um!r}; allowed: 2 to 30 um on a 0.01 um grid (TopMetal2 wider "
                              f"than 30 um needs slits, rule Slt.c.TM2)")
        if not self.s_um >= 2.1 or not _on_grid(self.s_um, KIT_GRID_UM):
            raise DesignError(f"s_um: {self.s_um!r}; allowed: 2.1 um or more on a 0.005 um grid")
        least = minimum_diameter_um(self.w_um, self.s_um, self.nr)
        drawn = _on_grid(self.d_um, GRID_UM) or abs(self.d_um - least) < 1e-9
        if not self.d_um >= least - 1e-9 or not drawn:
            raise DesignError(f"d_um: {self.d_um!r}; allowed: {least:.3f} um or more on a 0.01 um grid "
                              f"for w {self.w_um:g}, s {self.s_um:g}, nr {self.nr}")

    @property
    def outer_um(self) -> float:
        """Outer diameter of the turns, flat to flat (the TopMetal2 extent across the leads' axis)."""
        return self.d_um + 2 * self.nr * self.w_um + 2 * (self.nr - 1) * (self.s_um + GRID_UM)

    @property
    def keepout_um(self) -> float:
        """Diameter of the PCell's keep-out octagon (IND and the no-fill layers), 30 um around the turns."""
        return self.outer_um + 2 * LEAD_UM + 2 * GRID_UM

    def spice(self) -> str:
        """The instance parameters as the kit's netlists write them (SI)."""
        return f"w={self.w_um:.6g}e-6 s={self.s_um:.6g}e-6 d={self.d_um:.6g}e-6 nr_r={self.nr}"


def geometry_of(values: dict) -> Geometry:
    """The Geometry of a design file's spiral table (SI lengths)."""
    return Geometry(round(values["w_m"] * 1e6, 2), round(values["s_m"] * 1e6, 3), round(values["d_m"] * 1e6, 2),
                    values["nr"])


@dataclass(frozen=True)
class Elements:
    """Pi-model values in SI. The shunt branch (cox_f, then csub_f parallel rsub_ohm) sits at each end."""
    ls_h: float
    rs_ohm: float
    cs_f: float
    cox_f: float
    csub_f: float
    rsub_ohm: float


def _strip(rho, thickness, f_hz):
    """Sheet resistance of a strip with skin depth delta (Yue-Wong): rho / (delta (1 - exp(-t/delta)))."""
    delta = np.sqrt(rho / (math.pi * f_hz * MU0))
    return rho / (delta * (1 - np.exp(-thickness / delta)))


def _model(w, s, d, nr, rsh_tm2, rsh_tm1, temp_c, skin_hz):
    """The equations of models/inductor.spice, on SI numbers or numpy arrays."""
    grid = GRID_UM * 1e-6
    step = w + s + grid
    dout = d + 2 * nr * w + 2 * (nr - 1) * (s + grid)
    davg = (d + dout) / 2
    fill = (dout - d) / (dout + d)

    # lengths of the turns, the crossings and the leads
    xvia = w / math.sqrt(2) + 0.9143 * s + 2 * grid
    lcross = 2 * xvia + w + (math.sqrt(2) - 1) * (w + s)
    llead = LEAD_UM * 1e-6 + (nr - 1) * (w + s)
    lturns = OCTAGON * (nr * (d + w) + nr * (nr - 1) * step)
    single = nr == 1
    ltm2 = lturns - (nr - 1) * lcross + np.where(single, 2 * llead, 0.0)
    ltm1 = (nr - 1) * lcross + np.where(single, 0.0, 2 * llead)
    nvia = np.floor((w + 0.06e-6) / 1.96e-6 + 1e-6)
    rvias = np.where(single, 0.0, 2 * nr * TOPVIA2_OHM / (nvia * nvia))

    # series branch
    ls = 2.25 * MU0 * nr * nr * davg / (1 + 3.55 * fill)
    rho_tm2 = rsh_tm2 * TM2_THICK * (1 + TM2_TC1 * (temp_c - T_REF_C))
    rho_tm1 = rsh_tm1 * TM1_THICK * (1 + TM1_TC1 * (temp_c - T_REF_C))
    rs = (ltm2 / (w + TM2_WIDTH_DELTA) * _strip(rho_tm2, TM2_THICK, skin_hz)
          + ltm1 / (w + TM1_WIDTH_DELTA) * _strip(rho_tm1, TM1_THICK, skin_hz) + rvias)
    cs = 3 * (nr - 1) * w * w * CS_PER_AREA

    # shunt branches, whole spiral
    edge = 0.77 + 1.06 * ((dout - d) / 2 / TM2_HEIGHT) ** 0.25 + 1.06 * (TM2_THICK / TM2_HEIGHT) ** 0.5
    cox = EPS0 * EPS_OX * (ltm2 * w / TM2_HEIGHT + ltm1 * w / TM1_HEIGHT + OCTAGON * davg * edge)
    area = cox * TM2_HEIGHT / (EPS0 * EPS_OX)
    csub = EPS0 * EPS_SI * area / SUB_DEPTH
    rsub = RHO_SUB * SUB_DEPTH / area
    return ls, rs, cs, cox / 2, csub / 2, rsub * 2


def _corner(corner) -> dict[str, float]:
    """A corner's TopMetal sheet resistances, by name or given as rsh_tm2 and rsh_tm1 themselves."""
    if isinstance(corner, dict):
        return {"rsh_tm2": float(corner["rsh_tm2"]), "rsh_tm1": float(corner["rsh_tm1"])}
    if corner not in CORNERS:
        raise DesignError(f"corner: {corner!r}; allowed: {', '.join(CORNER_NAMES)}")
    return CORNERS[corner]


def _si(geometry: Geometry):
    return geometry.w_um * 1e-6, geometry.s_um * 1e-6, geometry.d_um * 1e-6, geometry.nr


def elements(geometry: Geometry, corner: str = "tt", temp_c: float = 22.0, f_hz: float = 1.9e9) -> Elements:
    """The pi-model's values at a corner and temperature, with Rs evaluated at f_hz."""
    metal = _corner(corner)
    values = _model(*_si(geometry), metal["rsh_tm2"], metal["rsh_tm1"], temp_c, f_hz)
    return Elements(*(float(value) for value in values))


def _input_impedance(values, f_hz, z_return=0j):
    ls, rs, cs, cox, csub, rsub = values
    omega = 2 * math.pi * np.asarray(f_hz, dtype=float)
    shunt = 1 / (1 / (1j * omega * cox) + 1 / (1 / rsub + 1j * omega * csub))
    series = 1 / (1 / (rs + 1j * omega * ls) + 1j * omega * cs)
    z_return = np.asarray(z_return, dtype=complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        back = np.where(z_return == 0, 0j, 1 / (shunt + 1 / z_return))
    return 1 / (shunt + 1 / (series + back))


def impedance(geometry: Geometry, f_hz, corner: str = "tt", temp_c: float = 22.0, z_return: complex = 0j,
              skin_hz: float = 1.9e9):
    """Impedance at LA with LB returned to ground through z_return and SUB grounded (f_hz and z_return may
    be arrays of one shape)."""
    metal = _corner(corner)
    values = _model(*_si(geometry), metal["rsh_tm2"], metal["rsh_tm1"], temp_c, skin_hz)
    return _input_impedance(values, f_hz, z_return)


def l_and_q(geometry: Geometry, f_hz: float = 1.9e9, corner: str = "tt", temp_c: float = 22.0,
            z_return: complex = 0j, skin_hz: float = 1.9e9) -> tuple[float, float]:
    """(L = Im Z / w in H, Q = Im Z / Re Z) at LA."""
    z = complex(impedance(geometry, f_hz, corner, temp_c, z_return, skin_hz))
    return z.imag / (2 * math.pi * f_hz), z.imag / z.real


def pvt_table(geometry: Geometry, f_hz: float = 1.9e9) -> list[dict]:
    """L and Q at f_hz over the corners and the three temperatures, Rs evaluated at f_hz."""
    rows = []
    for corner in CORNER_NAMES:
        for temp_c in TEMPERATURES_C:
            l_h, q = l_and_q(geometry, f_hz, corner, temp_c, skin_hz=f_hz)
            rows.append({"corner": corner, "temp_c": temp_c, "l_h": l_h, "q": q})
    return rows


WIDTHS_UM = np.round(np.arange(2.0, 30.0 + 1e-9, 0.5), 2)
SPACES_UM = (2.1, 3.0, 4.0)
TURNS = (1, 2, 3, 4)


def search(l_target_h: float, f_hz: float = 1.9e9, max_outer_um: float = 330.0, corner: str = "tt",
           temp_c: float = 22.0) -> Geometry:
    """The geometry whose L at f_hz lies within 0.5 % of the target at the best Q, outer diameter at most
    max_outer_um. Scans turns, width and spacing; for each, d is the grid step whose L lies nearest the
    target, found by bisection."""
    if not l_target_h > 0 or not f_hz > 0 or not max_outer_um > 0:
        raise DesignError(f"search: target {l_target_h!r} H, f {f_hz!r} Hz and outer diameter {max_outer_um!r} um "
                          f"must all be above 0")
    metal = _corner(corner)
    nr, s, w = (array.ravel() for array in np.meshgrid(TURNS, SPACES_UM, WIDTHS_UM, indexing="ij"))

    def l_at(steps):
        values = _model(w * 1e-6, s * 1e-6, steps * GRID_UM * 1e-6, nr, metal["rsh_tm2"], metal["rsh_tm1"],
                        temp_c, f_hz)
        return np.imag(_input_impedance(values, f_hz)) / (2 * math.pi * f_hz), values

    # d in whole grid steps between the PCell's minimum and the area's limit
    low = np.ceil(minimum_diameter_um(w, s, nr) / GRID_UM - 1e-6)
    high = np.floor((max_outer_um - 2 * nr * w - 2 * (nr - 1) * (s + GRID_UM)) / GRID_UM + 1e-6)
    fits = high >= low
    l_low, _ = l_at(low)
    l_high, _ = l_at(np.maximum(high, low))
    fits &= (l_low <= l_target_h) & (l_high >= l_target_h)
    if not fits.any():
        raise DesignError(f"search: no inductor2 reaches {l_target_h * 1e9:.3g} nH within an outer diameter of "
                          f"{max_outer_um:g} um (turns {min(TURNS)} to {max(TURNS)}, w 2 to 30 um)")
    nr, s, w, low, high = nr[fits], s[fits], w[fits], low[fits], high[fits]

    while np.any(high - low > 1):
        middle = np.floor((low + high) / 2)
        above = l_at(middle)[0] > l_target_h
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    l_low, _ = l_at(low)
    l_high, _ = l_at(high)
    steps = np.where(abs(l_low - l_target_h) <= abs(l_high - l_target_h), low, high)
    l_h, values = l_at(steps)
    z = _input_impedance(values, f_hz)
    q = np.where(abs(l_h / l_target_h - 1) <= 0.005, np.imag(z) / np.real(z), -np.inf)
    best = int(np.argmax(q))
    if not np.isfinite(q[best]):
        raise DesignError(f"search: no inductor2 within 0.5 % of {l_target_h * 1e9:.3g} nH on the 0.01 um grid")
    return Geometry(float(w[best]), float(s[best]), round(float(steps[best]) * GRID_UM, 2), int(nr[best]))
