"""Hand model of the second-order filter: two resonators n1, n2 (L to ground, Ct to ground) coupled by
C12, each port tapped through Ce with Cp from the port to ground, and an ideal negative conductance
-x Gloss at each node. The spiral's loss is a series R in each inductor or a parallel G at each node.
S-parameters come from nodal analysis with G and C matrices, and the natural modes from the
eigenvalues of the same pair, which gives the ring's decay rate and the ceiling on x."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from tatra.design import DesignError
from tatra.synth import coupling

LOSSES = ("series", "parallel")
OPEN_OHM = 1e9
SHORT_OHM = 1e-3
PORT_STATES = {
    "both_50": ("z0", "z0"),
    "rf_in_open": (OPEN_OHM, "z0"),
    "rf_in_shorted": (SHORT_OHM, "z0"),
    "rf_out_open": ("z0", OPEN_OHM),
    "rf_out_shorted": ("z0", SHORT_OHM),
}
STATE_LABELS = {
    "both_50": "both 50 ohm",
    "rf_in_open": "RF_IN open",
    "rf_in_shorted": "RF_IN shorted",
    "rf_out_open": "RF_OUT open",
    "rf_out_shorted": "RF_OUT shorted",
}
DECAY_LIMIT_PER_NS = 0.05
IL_LIMIT_DB = -3.0

# A mode counts as a ring when |Im s| / 2 pi is above 100 MHz. An open port leaves its node between Ce
# and Cp on 1 Gohm, which gives a real pole next to s = 0: it is no ring and would read as no decay,
# so real poles are skipped unless they grow (Re s > 0), which still counts as instability.
RING_MIN_HZ = 100e6


@dataclass(frozen=True)
class Filter:
    """Element values of the hand model; gloss_s = 1/(Qu w0 L) is 0 for a lossless network."""

    l_h: float
    ct_f: float
    c12_f: float
    ce_f: float
    cp_f: float
    gloss_s: float
    loss: str
    f0_hz: float
    z0_ohm: float
    qp: float
    cr_f: float
    cpar_f: float


def synthesize(l_h: float, qu: float, loss: str = "series", qp: float = 0.0, f0_hz: float = 1.9e9,
               bw_hz: float = 200e6, z0_ohm: float = 50.0) -> Filter:
    """The hand model from the synthesis; qu = math.inf gives the lossless network."""
    if not (l_h > 0 and math.isfinite(l_h)):
        raise DesignError(f"l: {l_h!r} must be a positive inductance in H")
    if not qu > 0:
        raise DesignError(f"qu: {qu!r} must be positive (math.inf for a lossless spiral)")
    if loss not in LOSSES:
        raise DesignError(f"loss: {loss!r} is not one of {', '.join(LOSSES)}")
    if not (f0_hz > 0 and math.isfinite(f0_hz)):
        raise DesignError(f"f0: {f0_hz!r} must be a positive frequency in Hz")
    if not (0 < bw_hz < f0_hz):
        raise DesignError(f"bw: {bw_hz!r} must be positive and below f0")
    if not (qp >= 0 and math.isfinite(qp)):
        raise DesignError(f"qp: {qp!r} must be 0 (plain series Ce) or positive")

    omega = 2 * math.pi * f0_hz
    fbw = bw_hz / f0_hz
    g = coupling.butterworth(2)
    cr = 1 / (omega ** 2 * l_h)
    c12 = coupling.coupling_k12(g, fbw) * cr
    port = coupling.tap(f0_hz, z0_ohm, coupling.external_q(g, fbw) * omega * l_h, qp)
    ct = cr - c12 - port.cpar_f
    if ct <= 0:
        raise DesignError(f"qp: {qp:g} at L = {l_h * 1e9:.3g} nH leaves Ct = {ct * 1e12:.3g} pF, "
                          "no room for the tank cap")
    gloss = 0.0 if math.isinf(qu) else 1 / (qu * omega * l_h)
    return Filter(l_h=l_h, ct_f=ct, c12_f=c12, ce_f=port.ce_f, cp_f=port.cp_f, gloss_s=gloss, loss=loss,
                  f0_hz=f0_hz, z0_ohm=z0_ohm, qp=qp, cr_f=cr, cpar_f=port.cpar_f)


# Nodal analysis

def elements(filt: Filter, x: float) -> list[tuple]:
    """The network as (kind, node, node, value[, series R]) with ground "0" and no port loads."""
    if not math.isfinite(x):
        raise DesignError(f"x: {x!r} must be a finite number")
    omega = 2 * math.pi * filt.f0_hz
    series_r = filt.gloss_s * (omega * filt.l_h) ** 2 if filt.loss == "series" else 0.0
    parts = [("C", "rf_in", "n1", filt.ce_f), ("C", "rf_out", "n2", filt.ce_f),
             ("C", "n1", "n2", filt.c12_f), ("C", "n1", "0", filt.ct_f), ("C", "n2", "0", filt.ct_f),
             ("L", "n1", "0", filt.l_h, series_r), ("L", "n2", "0", filt.l_h, series_r),
             ("G", "n1", "0", -x * filt.gloss_s), ("G", "n2", "0", -x * filt.gloss_s)]
    if filt.cp_f > 0:
        parts += [("C", "rf_in", "0", filt.cp_f), ("C", "rf_out", "0", filt.cp_f)]
    if filt.loss == "parallel":
        parts += [("G", "n1", "0", filt.gloss_s), ("G", "n2", "0", filt.gloss_s)]
    return parts


def matrices(parts: list[tuple]) -> tuple[np.ndarray, np.ndarray, dict[str, int]]:
    """G and C of (G + sC) v = i. Each inductor adds its current as an unknown after the node voltages.
    ("M", a, b, gm, cp, cn) is a transconductance: gm (v(cp) - v(cn)) from node a to node b."""
    nodes: dict[str, int] = {}
    for part in parts:
        for node in part[1:3] + (part[4:6] if part[0] == "M" else ()):
            if node != "0" and node not in nodes:
                nodes[node] = len(nodes)
    inductors = [part for part in parts if part[0] == "L"]
    size = len(nodes) + len(inductors)
    g = np.zeros((size, size))
    c = np.zeros((size, size))

    def stamp(matrix, a, b, value):
        ia, ib = nodes.get(a), nodes.get(b)
        if ia is not None:
            matrix[ia, ia] += value
        if ib is not None:
            matrix[ib, ib] += value
        if ia is not None and ib is not None:
            matrix[ia, ib] -= value
            matrix[ib, ia] -= value

    branch = len(nodes)
    for part in parts:
        kind, a, b, value = part[:4]
        if kind == "R":
            stamp(g, a, b, 1 / value)
        elif kind == "G":
            stamp(g, a, b, value)
        elif kind == "C":
            stamp(c, a, b, value)
        elif kind == "L":
            for node, sign in ((a, 1.0), (b, -1.0)):
                if node != "0":
                    g[nodes[node], branch] += sign
                    g[branch, nodes[node]] += sign
            g[branch, branch] -= part[4]
            c[branch, branch] -= value
            branch += 1
        elif kind == "M":
            # gm (v(cp) - v(cn)) flows from a through the source to b
            for node, sign in ((a, 1.0), (b, -1.0)):
                if node == "0":
                    continue
                for control, polarity in ((part[4], 1.0), (part[5], -1.0)):
                    if control != "0":
                        g[nodes[node], nodes[control]] += sign * polarity * value
        else:
            raise DesignError(f"element kind {kind!r} is not one of R, G, C, L, M")
    return g, c, nodes


def solve_ports(g: np.ndarray, c: np.ndarray, first: int, second: int, z0_ohm: float,
                freqs_hz: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """S11 and S21 of loaded matrices: a Norton source of 1 A into port 1, S21 = 2 V2 / z0."""
    omega = 2 * math.pi * np.asarray(freqs_hz, dtype=float)
    system = g[None, :, :] + 1j * omega[:, None, None] * c[None, :, :]
    drive = np.zeros((len(omega), len(g), 1), dtype=complex)
    drive[:, first, 0] = 1.0
    v = np.linalg.solve(system, drive)[:, :, 0]
    return 2 * v[:, first] / z0_ohm - 1, 2 * v[:, second] / z0_ohm


def terminated(filt: Filter, x: float, state: str) -> list[tuple]:
    if state not in PORT_STATES:
        raise DesignError(f"port state: {state!r} is not one of {', '.join(PORT_STATES)}")
    loads = [filt.z0_ohm if r == "z0" else r for r in PORT_STATES[state]]
    return elements(filt, x) + [("R", "rf_in", "0", loads[0]), ("R", "rf_out", "0", loads[1])]


def two_port(parts: list[tuple], ports: tuple[str, str], z0_ohm: float,
             freqs_hz: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """S11 and S21 of a network with both ports in z0."""
    g, c, nodes = matrices(parts + [("R", ports[0], "0", z0_ohm), ("R", ports[1], "0", z0_ohm)])
    return solve_ports(g, c, nodes[ports[0]], nodes[ports[1]], z0_ohm, freqs_hz)


def s_params(filt: Filter, x: float, freqs_hz: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    return two_port(elements(filt, x), ("rf_in", "rf_out"), filt.z0_ohm, freqs_hz)


# S21 figures

def figures(freqs_hz: np.ndarray, s21: np.ndarray) -> dict[str, float]:
    """f_peak, -3 dB bandwidth and peak S21 of a sweep. No peak inside the sweep, or no -3 dB
    crossing on either side, is an error and never a number."""
    f = np.asarray(freqs_hz, dtype=float)
    db = 20 * np.log10(np.abs(np.asarray(s21)))
    if len(f) < 3 or len(f) != len(db) or not np.all(np.isfinite(db)) or np.any(np.diff(f) <= 0):
        raise DesignError("s21: the sweep needs 3 or more finite points at rising frequencies")
    top = int(np.argmax(db))
    if top in (0, len(f) - 1):
        raise DesignError(f"s21: no peak inside the sweep {f[0] / 1e9:.4g} to {f[-1] / 1e9:.4g} GHz")

    # peak by a parabola through the three top points
    y0, y1, y2 = db[top - 1:top + 2]
    bend = y0 - 2 * y1 + y2
    shift = 0.5 * (y0 - y2) / bend if bend < 0 else 0.0
    step = f[top + 1] - f[top] if shift > 0 else f[top] - f[top - 1]
    f_peak = f[top] + shift * step
    peak = y1 - 0.25 * (y0 - y2) * shift

    level = peak - 3.0
    below = np.nonzero(db[:top] < level)[0]
    above = np.nonzero(db[top:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise DesignError("s21: no -3 dB crossing on both sides of the peak inside the sweep")
    i = below[-1]
    f_low = f[i] + (level - db[i]) * (f[i + 1] - f[i]) / (db[i + 1] - db[i])
    j = top + above[0]
    f_high = f[j - 1] + (level - db[j - 1]) * (f[j] - f[j - 1]) / (db[j] - db[j - 1])
    return {"f_peak_hz": float(f_peak), "bw_hz": float(f_high - f_low), "s21_peak_db": float(peak),
            "f_low_hz": float(f_low), "f_high_hz": float(f_high)}


def sweep(f0_hz: float, step_hz: float = 1e6) -> np.ndarray:
    """f0 - 30 % to f0 + 30 % in 1 MHz steps."""
    return np.arange(0.7 * f0_hz, 1.3 * f0_hz + step_hz / 2, step_hz)


def response(filt: Filter, x: float, freqs_hz: np.ndarray | None = None) -> dict[str, float]:
    freqs = sweep(filt.f0_hz) if freqs_hz is None else freqs_hz
    return figures(freqs, s_params(filt, x, freqs)[1])


def peak_of(s21_of, f0_hz: float, where: str) -> float:
    """Peak |S21| in dB within 15 % of f0 of a network whose S21 s21_of(freqs) gives: a 5 MHz grid, then
    0.25 MHz around its top and a parabola. A top at the grid's edge is no peak."""
    coarse = np.arange(0.85 * f0_hz, 1.15 * f0_hz, 5e6)
    db = 20 * np.log10(np.abs(s21_of(coarse)))
    top = int(np.argmax(db))
    if top in (0, len(coarse) - 1):
        raise DesignError(f"s21: no peak within 15 % of f0 {where}")
    fine = np.linspace(coarse[top - 1], coarse[top + 1], 41)
    db = 20 * np.log10(np.abs(s21_of(fine)))
    top = int(np.clip(np.argmax(db), 1, len(fine) - 2))
    y0, y1, y2 = db[top - 1:top + 2]
    bend = y0 - 2 * y1 + y2
    return float(y1 - 0.125 * (y0 - y2) ** 2 / bend if bend < 0 else y1)


def _peak_finder(filt: Filter):
    """Peak S21 against x (peak_of); G is linear in x, so the matrices are built once."""
    g0, c, nodes = matrices(terminated(filt, 0.0, "both_50"))
    gx = matrices(terminated(filt, 1.0, "both_50"))[0] - g0
    first, second = nodes["rf_in"], nodes["rf_out"]

    def peak(x: float) -> float:
        g = g0 + x * gx
        return peak_of(lambda freqs: solve_ports(g, c, first, second, filt.z0_ohm, freqs)[1], filt.f0_hz,
                       f"at x = {x:.4g}")

    return peak


def peak_s21_db(filt: Filter, x: float) -> float:
    return _peak_finder(filt)(x)


def il_floor(filt: Filter, target_db: float = IL_LIMIT_DB, steps: int = 24) -> float:
    """Least x whose peak S21 reaches target_db, both ports in z0, by bisection over 0 to 1.

    Peak S21 rises with x below the ceiling, and x = 1 is lossless at f0, so 0 dB is within reach."""
    peak = _peak_finder(filt)
    if peak(0.0) >= target_db:
        return 0.0
    if peak(1.0) < target_db:
        raise DesignError(f"il_floor: peak S21 stays below {target_db} dB even at x = 1")
    return edge(lambda x: peak(x) >= target_db, 0.0, 1.0, steps)[1]


def edge(flips, low: float, high: float, steps: int) -> tuple[float, float]:
    """Bisection for the point where flips(x) turns true, given false at low and true at high."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if flips(middle):
            high = middle
        else:
            low = middle
    return low, high


# Natural modes

def modes(filt: Filter, x: float, state: str = "both_50") -> np.ndarray:
    """Natural frequencies s (1/s), the roots of det(G + s C) = 0."""
    g, c, _ = matrices(terminated(filt, x, state))
    return np.linalg.eigvals(-np.linalg.solve(c, g))


def least_damping(s: np.ndarray, where: str = "") -> float:
    """-max Re(s) in 1/ns over the rings and the growing real poles."""
    rings = s[np.abs(s.imag) > 2 * math.pi * RING_MIN_HZ]
    if len(rings) == 0:
        raise DesignError(f"decay: no ringing mode {where}")
    growing = s[(np.abs(s.imag) <= 2 * math.pi * RING_MIN_HZ) & (s.real > 0)]
    return float(-max(rings.real.max(), growing.real.max(initial=-np.inf)) * 1e-9)


def decay_per_ns(filt: Filter, x: float, state: str = "both_50") -> float:
    """Least damping of the ringing modes, -max Re(s) in 1/ns; negative when a mode grows."""
    return least_damping(modes(filt, x, state), f"at x = {x:.4g}, {state}")


def ceiling(filt: Filter, state: str = "both_50", rate_per_ns: float = DECAY_LIMIT_PER_NS,
            steps: int = 24, x_high: float = 4.0) -> float:
    """Largest x whose decay_per_ns is at least rate_per_ns, by a bisection of a fixed number of steps
    over 0 to x_high. The rate falls as x rises, so the edge is the one crossing."""
    if not math.isfinite(rate_per_ns):
        raise DesignError(f"rate: {rate_per_ns!r} must be a finite rate in 1/ns")
    g0, c, _ = matrices(terminated(filt, 0.0, state))
    gx = matrices(terminated(filt, 1.0, state))[0] - g0
    a0, ax = -np.linalg.solve(c, g0), -np.linalg.solve(c, gx)

    def rate(x: float) -> float:
        return least_damping(np.linalg.eigvals(a0 + x * ax), f"at x = {x:.4g}, {state}")

    if rate(0.0) < rate_per_ns:
        raise DesignError(f"ceiling: the ring decays slower than {rate_per_ns} /ns even at x = 0 ({state})")
    if rate(x_high) >= rate_per_ns:
        raise DesignError(f"ceiling: the ring still decays at {rate_per_ns} /ns at x = {x_high} ({state})")
    return edge(lambda x: rate(x) < rate_per_ns, 0.0, x_high, steps)[0]
