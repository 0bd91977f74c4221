"""The filter's solver behind `tatra size`: from f0, bandwidth and port impedance to the spiral, the port
taps, the coupling and tank capacitors, the spirals' returns and the number of generator pairs. The
generator's added capacitance eats the tank while its current grows as 1/(Qu L), so the solver scans
the spiral's inductance and the copies of the sized negres pair, sizes each candidate at every corner
and temperature for the trim target, and keeps the one with the least supply current at the worst
point that meets every budget. A request that no candidate meets is refused, naming the budget and
its figure; with keep_best the nearest candidate is kept and its misses travel with it."""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from tatra import design
from tatra.design import DesignError
from tatra.negres import size as negres_size
from tatra.passives import spiral
from tatra.synth import coupling, hand, network, ports, window
from tatra.synth.schematic import TT22, Schematic
from tatra.passives.mim import cmim_farads
from tatra.synth.generator import Generator

ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "bpf.limits.toml"
NEGRES = ROOT / "designs" / "negres.yaml"
TEMPS = (-30.0, 22.0, 100.0)
KEEPOUT_UM = 30.0


def corners(path: Path = LIMITS) -> dict[str, dict]:
    """The specification's corners: name -> MOS process, res and cap model."""
    found = {corner["name"]: {"process": corner["process"], "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ")}
             for corner in design.read_limits(path).get("corner", [])}
    if "tt" not in found:
        raise DesignError(f"limits: {path} has no tt corner")
    return found


def row_limits(name: str, path: Path = LIMITS) -> tuple[float, float]:
    for row in design.read_limits(path).get("spec", []):
        if row["name"] == name:
            return row.get("min", -math.inf), row.get("max", math.inf)
    raise DesignError(f"limits: {path} has no row {name}")


def max_outer_um(area_mm2: float) -> float:
    """The largest spiral for a block area: two spirals one outer diameter D apart, each in its
    keep-out 30 um around the turns, take (3 D + 60 um) x (D + 60 um)."""
    area = area_mm2 * 1e6
    edge = 2 * KEEPOUT_UM
    return (-4 * edge + math.sqrt(16 * edge ** 2 - 12 * (edge ** 2 - area))) / 6


@dataclass
class Request:
    f0_hz: float = 1.9e9
    bw_hz: float = 200e6
    order: int = 2
    topology: str = "top-c"
    z0_ohm: float = 50.0
    qp: float | None = None                 # None: chosen by the port-state study
    s_trim_db: float | None = None          # trim target, peak |S21| at 22 C; None: from the x windows
    area_mm2: float = 0.4
    wiring_f: float = 0.1e-12               # wiring at each resonator node, allowed before layout
    decap_side_um: float = 75.0
    decap_count: int = 4
    feed_ohm: float = 1000.0
    current_budget_a: float = 4.5e-3         # at the worst point
    typical_budget_a: float = 3e-3           # at tt 22 C
    ct_min_f: float = 0.3e-12
    copies: tuple = (1, 2, 3)
    temps: tuple = TEMPS
    l_values_h: tuple = tuple(round(1.5e-9 + 0.1e-9 * k, 12) for k in range(19))
    negres: Path = NEGRES

    def check(self) -> None:
        design.check_request({"order": self.order, "topology": self.topology, "f0_hz": self.f0_hz,
                              "bw_hz": self.bw_hz, "z0_ohm": self.z0_ohm})
        if self.qp is not None and not 0 <= self.qp <= 5:
            raise DesignError(f"qp: {self.qp!r}; allowed: 0 (plain series Ce) to 5")
        if self.s_trim_db is not None and not -3 < self.s_trim_db < 0:
            raise DesignError(f"s_trim: {self.s_trim_db!r} dB; allowed: above -3 and below 0 dB")
        if not 0.05 <= self.area_mm2 <= 2:
            raise DesignError(f"area: {self.area_mm2!r} mm2; allowed: 0.05 to 2 mm2")
        if not self.temps or any(not -55 <= t <= 150 for t in self.temps):
            raise DesignError(f"temp: {self.temps!r}; allowed: temperatures from -55 to 150 C")
        if 22.0 not in self.temps or 100.0 not in self.temps:
            raise DesignError(f"temp: {self.temps!r}; allowed: a list that holds 22 C (the trim) and 100 C (the worst point)")


@dataclass
class Candidate:
    """One inductance and number of generator pairs, sized at every corner and temperature."""

    l_target_h: float
    copies: int
    geometry: spiral.Geometry | None = None
    points: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    refused: str = ""                      # why it could not be sized at all

    @property
    def worst_supply_a(self) -> float:
        return max(point["supply_a"] for point in self.points.values())

    @property
    def ct_min_f(self) -> float:
        return min(point["ct_f"] for point in self.points.values())

    def label(self) -> str:
        return f"L {self.l_target_h * 1e9:.2f} nH with {self.copies} generator pair{'s' if self.copies > 1 else ''}"


class Solver:
    def __init__(self, request: Request):
        request.check()
        self.request = request
        self.corners = corners()
        self.generator = Generator.load(request.negres)
        self.omega = 2 * math.pi * request.f0_hz
        self.g = coupling.butterworth(request.order)
        self.max_outer_um = max_outer_um(request.area_mm2)
        side = request.decap_side_um * 1e-6
        self.decap_cap = {"w_m": side, "l_m": side}
        self.decap_f = {name: request.decap_count * cmim_farads(self.decap_cap, corner["cap"])
                        for name, corner in self.corners.items()}
        self._q_trim = {}
        self.s_trim_db = -1.0 if request.s_trim_db is None else request.s_trim_db
        self.x_trim_network = None          # the trimmed network's own x per cap model, once sized
        self.synthesise(request.bw_hz)

    def synthesise(self, bw_hz: float) -> None:
        """Qe and k12 for a synthesis bandwidth: the request's, or the one that corrects the network's."""
        self.bw_syn_hz = bw_hz
        fbw = bw_hz / self.request.f0_hz
        self.qe = coupling.external_q(self.g, fbw)
        self.k12 = coupling.coupling_k12(self.g, fbw)

    def points(self):
        return [(name, float(temp)) for name in self.corners for temp in self.request.temps]

    def resonator(self, geometry, corner: str, temp_c: float) -> tuple[float, float]:
        """L and Q at f0 of a spiral returned to VSS through its local decap."""
        z_return = 1 / (1j * self.omega * self.decap_f[corner])
        return spiral.l_and_q(geometry, self.request.f0_hz, corner, temp_c, z_return=z_return)

    def network(self, l_eff: float, qu: float, qp: float) -> hand.Filter:
        return hand.synthesize(l_eff, qu, "series", qp, self.request.f0_hz, self.bw_syn_hz, self.request.z0_ohm)

    def q_trim(self, qp: float) -> float:
        """The hand model's compensated Q, Qu/(1 - x), at which peak S21 reaches the trim target (2.2 nH,
        Qu 10). It hardly moves with L and Qu, so before the schematic's network is sized each point's x
        for the target is 1 - Qu/q_trim."""
        key = (qp, self.bw_syn_hz, self.s_trim_db)
        if key not in self._q_trim:
            x = hand.il_floor(self.network(2.2e-9, 10.0, qp), target_db=self.s_trim_db)
            self._q_trim[key] = 10.0 / (1 - x)
        return self._q_trim[key]

    def x_trim(self, qp: float, cap: str, qu: float) -> float:
        """x at f0 that the trim target asks at a point: the sized network's at the cap model (a cap corner
        moves the filter off f0, where the generator and the loss both differ), else the hand model's."""
        if self.x_trim_network is not None:
            return self.x_trim_network[cap]
        return 1 - qu / self.q_trim(qp)

    def draft(self, geometry: spiral.Geometry) -> dict:
        """The design file's parts that the schematic network reads before any cap is drawn."""
        request, si = self.request, negres_size.si
        return {"request": {"f0_hz": request.f0_hz, "bw_hz": request.bw_hz, "z0_ohm": request.z0_ohm},
                "spiral": {"w_m": si(geometry.w_um * 1e-6), "s_m": si(geometry.s_um * 1e-6),
                           "d_m": si(geometry.d_um * 1e-6), "nr": geometry.nr},
                "returns": {"decap": {k: si(x) for k, x in self.decap_cap.items()}, "decap_count": request.decap_count,
                            **rppd_feed(request.feed_ohm)}}

    def schematic(self, geometry: spiral.Geometry, qp: float) -> Schematic:
        return Schematic(self.draft(geometry), self.generator.values, self.generator.table, qp)

    def evaluate(self, l_target_h: float, copies: int, qp: float, supply: bool = True) -> Candidate:
        """The candidate at every point. supply = False leaves the supply budget to the caller, which
        checks it on the schematic's network at the DAC's codes once the filter is sized."""
        request = self.request
        candidate = Candidate(l_target_h, copies)
        try:
            geometry = spiral.search(l_target_h, request.f0_hz, max_outer_um=self.max_outer_um)
        except DesignError as error:
            candidate.refused = str(error)
            return candidate
        candidate.geometry = geometry
        l_eff, qu = self.resonator(geometry, "tt", 22.0)
        cr = 1 / (self.omega ** 2 * l_eff)
        port = coupling.tap(request.f0_hz, request.z0_ohm, self.qe * self.omega * l_eff, qp)
        c12 = self.k12 * cr
        candidate.values = {"l_eff_h": l_eff, "qu": qu, "cr_f": cr, "c12_f": c12, "tap": port}
        pair = Generator(self.generator.values, self.generator.table, scale=copies)
        schematic = self.schematic(geometry, qp)
        for corner, temp in self.points():
            l_point, q_point = self.resonator(geometry, corner, temp)
            gloss = 1 / (q_point * self.omega * l_point)
            gneg = -self.x_trim(qp, self.corners[corner]["cap"], q_point) * gloss
            process = self.corners[corner]["process"]
            try:
                found = pair.current_for(gneg, process, temp, self.corners[corner]["cap"])
            except DesignError as error:
                candidate.refused = str(error)
                return candidate
            # Ct's room is judged with cmim at typical: the cap corners move every cmim together, which
            # is the f_peak budget's share and no tank cap can take back. The capacitance that tunes the
            # schematic's resonator to f0 there, less the coupling, the tap and the wiring, is the room.
            at = network.Point(process, self.corners[corner]["res"], "typ", corner, temp)
            _, b0 = schematic.slope(at, found["id_a"], scale=copies)
            candidate.points[(corner, temp)] = {
                "l_h": l_point, "qu": q_point, "gloss_s": gloss, "gneg_s": gneg, "x": -gneg / gloss,
                "id_a": found["id_a"], "a": found["a"], "cadd_f": found["cadd_f"], "dgneg_dgm": found["dgneg_dgm"],
                "supply_a": pair.supply_a(found["id_a"]), "table_edge": found["table_edge"], "b0_s": b0}
        slope, _ = schematic.slope(TT22, candidate.points[("tt", 22.0)]["id_a"], scale=copies)
        taps = schematic.coupling(self.bw_syn_hz, slope)
        candidate.values.update(slope_s=slope, taps=taps)
        for point in candidate.points.values():
            point["ct_f"] = -point["b0_s"] / self.omega - taps["c12"] - taps["cpar"] - request.wiring_f
        if supply and candidate.worst_supply_a > request.current_budget_a:
            where = max(candidate.points, key=lambda key: candidate.points[key]["supply_a"])
            candidate.misses.append(f"supply current: {candidate.worst_supply_a * 1e3:.2f} mA at {where[0]} {where[1]:g} C "
                                    f"is above the budget of {request.current_budget_a * 1e3:.2f} mA")
        if candidate.ct_min_f < request.ct_min_f:
            where = min(candidate.points, key=lambda key: candidate.points[key]["ct_f"])
            candidate.misses.append(f"tank capacitance: Ct = {candidate.ct_min_f * 1e12:.3f} pF at {where[0]} "
                                    f"{where[1]:g} C is below {request.ct_min_f * 1e12:.2f} pF")
        return candidate

    def scan(self, qp: float) -> list[Candidate]:
        return [self.evaluate(l_h, copies, qp) for copies in self.request.copies for l_h in self.request.l_values_h]

    def choose(self, candidates: list[Candidate], keep_best: bool = False) -> Candidate:
        """The least worst-point current among the candidates that meet every budget. Without one, a
        refusal naming the nearest candidate's miss, or with keep_best that candidate itself. Nearest
        means the least current among those that leave the tank cap its room, since a filter with no
        room for Ct can't be drawn at all."""
        sized = [c for c in candidates if not c.refused]
        if not sized:
            reasons = sorted({c.refused for c in candidates})
            raise DesignError(f"rising branch: no candidate can be sized ({reasons[0]})")
        passing = [c for c in sized if not c.misses]
        if passing:
            return min(passing, key=lambda c: (round(c.worst_supply_a, 6), -c.ct_min_f))
        drawable = [c for c in sized if c.ct_min_f >= self.request.ct_min_f]
        nearest = min(drawable or sized, key=lambda c: (round(c.worst_supply_a, 6), -c.ct_min_f))
        if not keep_best or not drawable:
            raise DesignError(f"{nearest.misses[0]} (nearest candidate: {nearest.label()})")
        return nearest


def cmim_square(capacitance_f: float) -> dict:
    side = negres_size.cmim_side_um(capacitance_f) * 1e-6
    return {"w_m": negres_size.si(side), "l_m": negres_size.si(side),
            "c_f": negres_size.si(cmim_farads({"w_m": side, "l_m": side}))}


def rppd_feed(ohms: float, width_um: float = 1.0) -> dict:
    """An rppd bar of about this resistance (sheet and head terms of the kit's model)."""
    length = negres_size.rppd_length_um(ohms, width_um)
    if length < 0.5:
        raise DesignError(f"feed: {ohms:g} ohm is too small for an rppd of {width_um:g} um")
    return {"rppd_w_m": negres_size.si(width_um * 1e-6), "rppd_l_m": negres_size.si(round(length / 0.005) * 0.005e-6),
            "rppd_b": 0}


def design_values(solver: Solver, chosen: Candidate, qp: float, negres_path: str, sized: dict) -> dict:
    request, v, geometry, si = solver.request, chosen.values, chosen.geometry, negres_size.si
    caps = sized["values"]
    return {
        "schema": design.SCHEMA, "kit": design.KIT, "cell": "bpf",
        "request": {"f0_hz": request.f0_hz, "bw_hz": request.bw_hz, "order": request.order,
                    "topology": request.topology, "z0_ohm": request.z0_ohm},
        "synthesis": {"g": [si(g) for g in solver.g], "qe": si(coupling.external_q(solver.g, sized["bw_syn_hz"] / request.f0_hz)),
                      "k12": si(coupling.coupling_k12(solver.g, sized["bw_syn_hz"] / request.f0_hz)),
                      "ql": si(request.f0_hz / request.bw_hz), "bw_syn_hz": si(sized["bw_syn_hz"]), "qp": qp,
                      "slope_s": si(caps["slope_s"]), "s_trim_db": solver.s_trim_db, "x_trim": {corner["cap"]: float(f"{solver.x_trim(qp, corner['cap'], v['qu']):.4g}")
                                 for corner in solver.corners.values()},
                      "wiring_f": request.wiring_f},
        "spiral": {"w_m": si(geometry.w_um * 1e-6), "s_m": si(geometry.s_um * 1e-6), "d_m": si(geometry.d_um * 1e-6),
                   "nr": geometry.nr, "outer_m": si(geometry.outer_um * 1e-6), "l_eff_h": si(v["l_eff_h"]),
                   "qu": si(v["qu"])},
        "caps": {name: cmim_square(caps[name]) for name in ("ce", "cp", "c12", "ct")},
        "returns": {"decap": {k: si(x) for k, x in solver.decap_cap.items()}, "decap_count": request.decap_count,
                    **rppd_feed(request.feed_ohm)},
        "generator": {"cell": "negres", "design": negres_path, "copies": chosen.copies},
        "budgets": {"worst_supply_a": si(chosen.worst_supply_a), "ct_min_f": si(chosen.ct_min_f),
                    "a_max": si(max(p["a"] for p in chosen.points.values())), "missed": list(chosen.misses)},
    }


def x_trims(solver: Solver, schematic: Schematic, sized: dict, losses) -> dict:
    """x at f0 at the trim target at 22 C at each corner's cap model, on the network with the sized caps
    (drawn at that corner) and a tail current free of the DAC's codes."""
    found = {}
    draft = dict(schematic.bpf, caps={name: cmim_square(sized["values"][name]) for name in network.CAPS})
    drawn = Schematic(draft, schematic.negres, schematic.table, schematic.qp)
    for name, corner in solver.corners.items():
        at = network.point(name, 22.0)
        current = drawn.trim_current(None, at, solver.s_trim_db)
        found[corner["cap"]] = drawn.generator_at(at, current, losses)["x"]
    return found


def spiral_at(solver: Solver, geometry: spiral.Geometry):
    """L and Q at f0 of the spiral returned through its decaps, at a network point."""
    def at(where: network.Point, f_hz: float | None = None) -> tuple[float, float]:
        f_hz = f_hz or solver.request.f0_hz
        z_return = 1 / (2j * math.pi * f_hz * solver.request.decap_count * cmim_farads(solver.decap_cap, where.cap))
        return spiral.l_and_q(geometry, f_hz, where.metal, where.temp_c, z_return=z_return,
                              skin_hz=solver.request.f0_hz)
    return at


def figures_at(schematic: Schematic, at: network.Point, code: int, wiring_f: float, losses) -> dict:
    """The drawn network's S21 figures, the supply and x at one point and code; a failed measure is kept
    as its reason."""
    try:
        found = schematic.figures(None, at, code, wiring_f)
    except DesignError as error:
        found = {"error": str(error)}
    return {**found, **schematic.generator_x(at, code, losses), "code": code}


def predictions(solver: Solver, chosen: Candidate, schematic: Schematic, target_db: float) -> dict:
    """The drawn filter on the schematic network: each corner's 22 C trim code, and with it the figures at
    every temperature, without wiring (the schematic) and with the wiring allowance (after layout); at
    tt 22 C also code 0, the codes of the tracking band and the bond wire at 1 pH."""
    losses = spiral_at(solver, chosen.geometry)
    wiring = solver.request.wiring_f
    found = {"target_db": target_db, "codes": {}, "points": {}}
    for corner in solver.corners:
        try:
            code = schematic.whole_trim_code(None, network.point(corner, 22.0), target_db)
        except DesignError as error:
            found["codes"][corner] = {"error": str(error)}
            continue
        found["codes"][corner] = code
        for temp in solver.request.temps:
            at = network.point(corner, temp)
            found["points"][(corner, temp)] = {"schematic": figures_at(schematic, at, code, 0.0, losses),
                                               "layout": figures_at(schematic, at, code, wiring, losses)}
    code = found["codes"].get("tt")
    if not isinstance(code, int):
        raise DesignError(f"trim: {found['codes']['tt']['error']}")
    found["code0"] = figures_at(schematic, TT22, 0, 0.0, losses)
    found["bond_short"] = schematic.figures(None, TT22, code, 0.0, bond_h=0.0)
    trimmed = schematic.bias(TT22, code).id_a
    band = [c for c in range(schematic.top + 1)
            if window.TRACKING_BAND[0] <= schematic.bias(TT22, c).id_a / trimmed <= window.TRACKING_BAND[1]]
    found["band"] = {c: figures_at(schematic, TT22, c, 0.0, losses) for c in band}
    return found


def band_summary(predicted: dict) -> dict:
    band = predicted["band"]
    bws = {c: f["bw_hz"] for c, f in band.items() if "bw_hz" in f}
    peaks = {c: f["s21_peak_db"] for c, f in band.items() if "s21_peak_db" in f}
    return {"codes": [min(band), max(band)], "failed": sorted(set(band) - set(bws)),
            "bw_min_hz": min(bws.values()), "bw_max_hz": max(bws.values()), "s21_min_db": min(peaks.values()),
            "s21_max_db": max(peaks.values())}


def predicted_summary(solver: Solver, chosen: Candidate, predicted: dict, qp: float) -> dict:
    """The solver's own figures that tests hold to other simulations: the lossless ideal network (the
    synthesis' own check) and the drawn schematic at tt 22 C at its trim code and at code 0."""
    si = negres_size.si
    solver.synthesise(solver.request.bw_hz)
    network_ideal = solver.network(chosen.values["l_eff_h"], math.inf, qp)
    lossless = hand.response(network_ideal, 0.0)

    def point(found: dict) -> dict:
        return {"code": found["code"], "f_peak_hz": si(found["f_peak_hz"]), "bw_hz": si(found["bw_hz"]),
                "s21_peak_db": si(found["s21_peak_db"]), "supply_a": si(found["supply_a"]), "x": si(found["x"])}

    codes = predicted["codes"]
    tt = predicted["points"][("tt", 22.0)]["schematic"]
    band = band_summary(predicted)
    worst = predicted["points"].get(("ss", 100.0), {}).get("schematic", {})
    return {"network": {"l_h": si(network_ideal.l_h), "ct_f": si(network_ideal.ct_f), "c12_f": si(network_ideal.c12_f),
                        "ce_f": si(network_ideal.ce_f), "cp_f": si(network_ideal.cp_f)},
            "lossless_f_peak_hz": si(lossless["f_peak_hz"]), "lossless_bw_hz": si(lossless["bw_hz"]),
            "schematic": {"trim_db": predicted["target_db"],
                          "codes22": {corner: code for corner, code in codes.items() if isinstance(code, int)},
                          "tt22": point(tt), "tt22_code0": point(predicted["code0"]),
                          "band": {"codes": band["codes"], "bw_min_hz": si(band["bw_min_hz"]),
                                   "bw_max_hz": si(band["bw_max_hz"]), "s21_min_db": si(band["s21_min_db"])},
                          "worst_supply_a": si(worst["supply_a"]) if "supply_a" in worst else None}}


@dataclass
class Result:
    request: Request
    solver: Solver
    study: ports.Study
    choice: ports.Choice
    candidates: list
    chosen: Candidate
    values: dict
    predicted: dict
    f_peak_misses: list
    levers: list
    windows: list
    sized: dict
    trials: list


LEVERS = (("6 decaps per spiral", {"decap_count": 6}), ("8 decaps per spiral", {"decap_count": 8}))


def levers(solver: Solver, chosen: Candidate, qp: float) -> list[tuple]:
    """The chosen L and pairs again with one input changed: how far each lever moves the budgets."""
    found = []
    for label, change in LEVERS:
        other = Solver(Request(**{**solver.request.__dict__, **change, "s_trim_db": solver.s_trim_db}))
        other.x_trim_network = solver.x_trim_network
        candidate = other.evaluate(chosen.l_target_h, chosen.copies, qp)
        found.append((label, candidate))
    return found


def windows_of(solver: Solver, chosen: Candidate, qp: float, step: float, schematic: Schematic | None = None,
               losses=None) -> list:
    """Each corner's x window; with a sized schematic its edges map to peak S21 on the drawn network."""
    def peak_of_x(corner):
        at = network.point(corner, 22.0)

        def peak(x):
            # x at the filter's own peak there: a cap corner moves it, and with it both Gneg and the loss
            try:
                f_hz = schematic.f0_hz
                for _ in range(2):
                    current = schematic.current_for_x(at, x, losses, f_hz)
                    f_hz = schematic.figures_at(None, at, current)["f_peak_hz"]
                return schematic.peak_db_at(None, at, current)
            except DesignError:
                return math.nan
        return peak

    def step_at(corner):
        """The DAC's step in x near the current that gives x there, at the corner's 22 C."""
        at = network.point(corner, 22.0)

        def share(x):
            try:
                current = schematic.current_for_x(at, x, losses)
            except DesignError:
                return step
            units = current / schematic.bias(at, 0.0).id_a * schematic.negres["dac"]["base_ng"]
            higher = schematic.generator_at(at, current * (units + 1) / units, losses)["x"]
            return max(higher / schematic.generator_at(at, current, losses)["x"] - 1, 0.0)
        return share

    return [window.corner_window(corner, lambda c, t: solver.resonator(chosen.geometry, c, t), qp,
                                 solver.request.f0_hz, solver.request.bw_hz, solver.request.z0_ohm,
                                 step if schematic is None else step_at(corner),
                                 peak_of_x=None if schematic is None else peak_of_x(corner))
            for corner in solver.corners]


def solve(request: Request, negres_path: str = "designs/negres.yaml", keep_best: bool = False) -> Result:
    solver = Solver(request)
    step = solver.generator.values.get("trim", {}).get("step", 0.03)

    # Qp and the spiral: each coupling's choice of the scan and the trim window it leaves; the widest wins
    trials = []
    for qp in ((request.qp,) if request.qp is not None else ports.QPS):
        try:
            candidates = solver.scan(qp)
            chosen = solver.choose(candidates, keep_best)
        except DesignError as error:
            trials.append((qp, None, None, None, str(error)))
            continue
        windows = windows_of(solver, chosen, qp, step)
        trials.append((qp, candidates, chosen, windows, window.span(windows)))
    open_ones = [trial for trial in trials if isinstance(trial[4], float) and trial[4] > 0]
    refusals = [trial[4] for trial in trials if isinstance(trial[4], str)]
    if not open_ones and len(refusals) == len(trials):
        raise DesignError(refusals[0])
    if not open_ones:
        reasons = "; ".join(f"Qp {qp:g}: {reason if isinstance(reason, str) else f'span {reason:+.2f} dB'}"
                            for qp, _, _, _, reason in trials)
        raise DesignError(f"trim window: no port coupling leaves a trim target at every corner ({reasons})")
    qp, candidates, chosen, windows, _ = max(open_ones, key=lambda trial: (trial[4], -trial[0]))
    study = ports.run(chosen.values["l_eff_h"], request.f0_hz, request.bw_hz, request.z0_ohm)
    choice = ports.choose(study)

    # the trim target from the chosen spiral's x windows, until the choice holds
    for _ in range(3):
        target = window.trim_target(windows) if request.s_trim_db is None else request.s_trim_db
        if target == solver.s_trim_db:
            break
        solver.s_trim_db = target
        candidates = solver.scan(qp)
        chosen = solver.choose(candidates, keep_best)
        windows = windows_of(solver, chosen, qp, step)

    # The schematic's own network: slope-parameter synthesis, trim, bandwidth and centring. Its drawn caps
    # follow each corner, which moves the peak S21 that a given x gives there, so the windows are mapped
    # onto it again and the network is re-sized until the trim target holds.
    if chosen.copies != 1:
        raise DesignError(f"generator: the schematic's trim models one negres pair, and the scan chose {chosen.label()}")
    losses = spiral_at(solver, chosen.geometry)
    for _ in range(4):
        schematic = solver.schematic(chosen.geometry, qp)
        sized = schematic.size(solver.s_trim_db, request.bw_hz, request.wiring_f)
        solver.x_trim_network = x_trims(solver, schematic, sized, losses)
        solver.synthesise(sized["bw_syn_hz"])
        chosen = solver.evaluate(chosen.l_target_h, chosen.copies, qp, supply=False)
        solver.synthesise(request.bw_hz)
        if chosen.refused or (chosen.misses and not keep_best):
            raise DesignError(f"at the schematic's trim point: {chosen.refused or chosen.misses[0]}")
        values = design_values(solver, chosen, qp, negres_path, sized)
        schematic.bpf["caps"] = values["caps"]
        if request.s_trim_db is not None:
            break
        windows = windows_of(solver, chosen, qp, step, schematic, losses)
        target = window.trim_target(windows)
        if target == solver.s_trim_db:
            break
        solver.s_trim_db = target
    else:
        raise DesignError(f"trim window: the target did not settle on the schematic's network ({solver.s_trim_db:g} dB last)")
    predicted = predictions(solver, chosen, schematic, solver.s_trim_db)

    # f_peak budget: the trimmed filter after layout at every point, with the spiral model's error aside
    low, high = row_limits("f_peak")
    misses = []
    for (corner, temp), row in predicted["points"].items():
        found = row["layout"].get("f_peak_hz", math.nan) * 1e-9
        if not low <= found <= high:
            misses.append(f"f_peak: the trimmed filter peaks at {found:.4f} GHz at {corner} {temp:g} C after layout, "
                          f"outside {low:g} to {high:g} GHz")
    for corner, code in predicted["codes"].items():
        if not isinstance(code, int):
            misses.append(f"trim at {corner} 22 C: {code['error']}")
    for (corner, temp), row in predicted["points"].items():
        supply = row["schematic"]["supply_a"]
        if supply > request.current_budget_a:
            misses.append(f"supply current: {supply * 1e3:.2f} mA at {corner} {temp:g} C at its trim code "
                          f"{row['schematic']['code']} on the schematic's network is above the budget of "
                          f"{request.current_budget_a * 1e3:.2f} mA")
    typical = predicted["points"][("tt", 22.0)]["schematic"]["supply_a"]
    if typical > request.typical_budget_a:
        misses.append(f"supply current: {typical * 1e3:.2f} mA at tt 22 C is above the budget of "
                      f"{request.typical_budget_a * 1e3:.2f} mA")
    band = band_summary(predicted)
    bw_low, bw_high = row_limits("bandwidth")
    il_low, _ = row_limits("insertion_loss")
    if band["failed"] or not bw_low <= band["bw_min_hz"] / 1e6 <= band["bw_max_hz"] / 1e6 <= bw_high \
            or band["s21_min_db"] < il_low:
        misses.append(f"tracking band: codes {band['codes'][0]} to {band['codes'][1]} at tt 22 C give "
                      f"{band['bw_min_hz'] / 1e6:.1f} to {band['bw_max_hz'] / 1e6:.1f} MHz and peak S21 down to "
                      f"{band['s21_min_db']:.2f} dB")
    if misses and not keep_best:
        raise DesignError(misses[0])
    values["budgets"]["missed"] += misses
    values["budgets"]["worst_supply_a"] = negres_size.si(max(row["schematic"]["supply_a"]
                                                             for row in predicted["points"].values()))
    values["predicted"] = predicted_summary(solver, chosen, predicted, qp)
    return Result(request, solver, study, choice, candidates, chosen, values, predicted, misses,
                  levers(solver, chosen, qp), windows, sized, trials)
