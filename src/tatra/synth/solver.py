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
from tatra.synth import coupling, hand, ports
from tatra.synth.generator import Generator, cmim_farads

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
    s_trim_db: float = -1.0                 # trim target, peak |S21| at 22 C
    area_mm2: float = 0.4
    wiring_f: float = 0.1e-12               # wiring at each resonator node, allowed before layout
    decap_side_um: float = 75.0
    decap_count: int = 4
    feed_ohm: float = 1000.0
    current_budget_a: float = 4.5e-3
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
        if not -3 < self.s_trim_db < 0:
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
        """The compensated Q, Qu/(1 - x), at which peak S21 reaches the trim target on the hand model
        (2.2 nH, Qu 10). It hardly moves with L and Qu, so each point's x for the target is 1 - Qu/q_trim."""
        key = (qp, self.bw_syn_hz)
        if key not in self._q_trim:
            x = hand.il_floor(self.network(2.2e-9, 10.0, qp), target_db=self.request.s_trim_db)
            self._q_trim[key] = 10.0 / (1 - x)
        return self._q_trim[key]

    def evaluate(self, l_target_h: float, copies: int, qp: float) -> Candidate:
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
        q_trim = self.q_trim(qp)
        candidate.values = {"l_eff_h": l_eff, "qu": qu, "cr_f": cr, "c12_f": c12, "tap": port, "q_trim": q_trim}
        pair = Generator(self.generator.values, self.generator.table, scale=copies)
        for corner, temp in self.points():
            l_point, q_point = self.resonator(geometry, corner, temp)
            gloss = 1 / (q_point * self.omega * l_point)
            gneg = -(gloss - 1 / (q_trim * self.omega * l_point))
            process = self.corners[corner]["process"]
            try:
                found = pair.current_for(gneg, process, temp, self.corners[corner]["cap"])
            except DesignError as error:
                candidate.refused = str(error)
                return candidate
            # Ct's room is judged with cmim at typical: the cap corners move every cmim together, which
            # is the f_peak budget's share and no tank cap can take back.
            typical = pair.at(process, temp, found["id_a"], "typ")
            candidate.points[(corner, temp)] = {
                "l_h": l_point, "qu": q_point, "gloss_s": gloss, "gneg_s": gneg, "x": -gneg / gloss,
                "id_a": found["id_a"], "a": found["a"], "cadd_f": found["cadd_f"], "dgneg_dgm": found["dgneg_dgm"],
                "supply_a": pair.supply_a(found["id_a"]), "table_edge": found["table_edge"],
                "ct_f": cr - c12 - port.cpar_f - typical["cadd_f"] - request.wiring_f}
        if candidate.worst_supply_a > request.current_budget_a:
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


def corrected_bandwidth(solver: Solver, chosen: Candidate, qp: float, steps: int = 4) -> float:
    """The synthesis bandwidth whose network, trimmed at tt 22 C, has the request's bandwidth: the
    narrowband formulas land a few percent wide. Secant steps from the request."""
    target = solver.request.bw_hz
    l_eff, qu = chosen.values["l_eff_h"], chosen.values["qu"]

    def error(bw_hz: float) -> float:
        solver.synthesise(bw_hz)
        network = solver.network(l_eff, qu, qp)
        x = hand.il_floor(network, target_db=solver.request.s_trim_db)
        return hand.response(network, x)["bw_hz"] - target

    previous, e_previous = target, error(target)
    current = target - e_previous
    for _ in range(steps):
        e_current = error(current)
        if abs(e_current) < 0.05e6 or e_current == e_previous:
            break
        previous, current, e_previous = current, current - e_current * (current - previous) / (e_current - e_previous), e_current
    solver.synthesise(target)
    return current


def design_values(solver: Solver, chosen: Candidate, qp: float, negres_path: str) -> dict:
    request, v, geometry, si = solver.request, chosen.values, chosen.geometry, negres_size.si
    return {
        "schema": design.SCHEMA, "kit": design.KIT, "cell": "bpf",
        "request": {"f0_hz": request.f0_hz, "bw_hz": request.bw_hz, "order": request.order,
                    "topology": request.topology, "z0_ohm": request.z0_ohm},
        "synthesis": {"g": [si(g) for g in solver.g], "qe": si(solver.qe), "k12": si(solver.k12),
                      "ql": si(request.f0_hz / request.bw_hz), "bw_syn_hz": si(solver.bw_syn_hz), "qp": qp,
                      "s_trim_db": request.s_trim_db, "q_trim": si(v["q_trim"]), "wiring_f": request.wiring_f},
        "spiral": {"w_m": si(geometry.w_um * 1e-6), "s_m": si(geometry.s_um * 1e-6), "d_m": si(geometry.d_um * 1e-6),
                   "nr": geometry.nr, "outer_m": si(geometry.outer_um * 1e-6), "l_eff_h": si(v["l_eff_h"]),
                   "qu": si(v["qu"])},
        "caps": {"ce": cmim_square(v["tap"].ce_f), "cp": cmim_square(v["tap"].cp_f), "c12": cmim_square(v["c12_f"]),
                 "ct": cmim_square(chosen.points[("tt", 22.0)]["ct_f"])},
        "returns": {"decap": {k: si(x) for k, x in solver.decap_cap.items()}, "decap_count": request.decap_count,
                    **rppd_feed(request.feed_ohm)},
        "generator": {"cell": "negres", "design": negres_path, "copies": chosen.copies},
        "budgets": {"worst_supply_a": si(chosen.worst_supply_a), "ct_min_f": si(chosen.ct_min_f),
                    "a_max": si(max(p["a"] for p in chosen.points.values())), "missed": list(chosen.misses)},
    }


def drawn_network(solver: Solver, values: dict, point: dict, corner: str, cadd_f: float, wiring_f: float,
                  qp: float) -> hand.Filter:
    """The hand model of the drawn filter at a corner: drawn caps at the corner's cap model, the
    spiral's L and Q there, the generators' added capacitance and wiring at each node."""
    model = solver.corners[corner]["cap"]
    caps = {name: cmim_farads(values["caps"][name], model) for name in ("ce", "cp", "c12", "ct")}
    return hand.Filter(l_h=point["l_h"], ct_f=caps["ct"] + cadd_f + wiring_f, c12_f=caps["c12"], ce_f=caps["ce"],
                       cp_f=caps["cp"], gloss_s=1 / (point["qu"] * solver.omega * point["l_h"]), loss="series",
                       f0_hz=solver.request.f0_hz, z0_ohm=solver.request.z0_ohm, qp=qp, cr_f=0.0, cpar_f=0.0)


def centre(solver: Solver, chosen: Candidate, values: dict, qp: float, steps: int = 4) -> float:
    """Ct of the drawn filter whose trimmed peak at tt 22 C, wiring included, lies on f0: the peak is
    not the tank's frequency once the loss and the generator are in. Newton steps on C ~ 1/f^2."""
    point = chosen.points[("tt", 22.0)]
    total = chosen.values["cr_f"]
    ct = point["ct_f"]
    for _ in range(steps):
        values["caps"]["ct"] = cmim_square(ct)
        network = drawn_network(solver, values, point, "tt", point["cadd_f"], solver.request.wiring_f, qp)
        f_peak = hand.response(network, point["x"])["f_peak_hz"]
        if abs(f_peak / solver.request.f0_hz - 1) < 2e-4:
            break
        ct += total * ((f_peak / solver.request.f0_hz) ** 2 - 1)
        if ct <= 0:
            raise DesignError(f"tank capacitance: centring the peak needs Ct = {ct * 1e12:.3f} pF")
    return ct


def predictions(solver: Solver, chosen: Candidate, values: dict, qp: float) -> dict:
    """S21 figures of the drawn filter on the hand model at every point: trimmed (the current that the
    point needs) and at the pairs' present fixed code, whose current follows the reference over corners
    and temperature, each with and without the wiring allowance."""
    from tatra.negres.dac import unit_current
    found = {}
    values_nr, table = solver.generator.values, solver.generator.table
    pair = Generator(values_nr, table, scale=chosen.copies)
    fixed_id = values_nr["generator"]["id_a"] * chosen.copies
    unit_tt = unit_current(values_nr, table, "tt", "typ", 22.0)
    for (corner, temp), point in chosen.points.items():
        where = solver.corners[corner]
        follows = unit_current(values_nr, table, where["process"], where["res"], temp) / unit_tt
        fixed = pair.at(where["process"], temp, fixed_id * follows, where["cap"])
        row = {"trim_x": point["x"], "fixed_x": -fixed["gneg_s"] / point["gloss_s"]}
        for name, cadd, x in (("trim", point["cadd_f"], point["x"]), ("fixed", fixed["cadd_f"], row["fixed_x"])):
            for where, wiring in (("layout", solver.request.wiring_f), ("schematic", 0.0)):
                network = drawn_network(solver, values, point, corner, cadd, wiring, qp)
                try:
                    row[f"{name}_{where}"] = hand.response(network, x)
                except DesignError as error:
                    row[f"{name}_{where}"] = {"error": str(error)}
        found[(corner, temp)] = row
    lossless = hand.synthesize(chosen.values["l_eff_h"], math.inf, "series", qp, solver.request.f0_hz,
                               solver.bw_syn_hz, solver.request.z0_ohm)
    found["lossless"] = hand.response(lossless, 0.0)
    return found


def predicted_summary(solver: Solver, chosen: Candidate, predicted: dict, qp: float) -> dict:
    """The solver's own figures that tests hold to other simulations: the lossless network (and its
    elements), and the schematic at tt 22 C with the pairs' present fixed current."""
    si = negres_size.si
    network = solver.network(chosen.values["l_eff_h"], math.inf, qp)
    lossless, fixed = predicted["lossless"], predicted[("tt", 22.0)]["fixed_schematic"]
    pair = Generator(solver.generator.values, solver.generator.table, scale=chosen.copies)
    return {"network": {"l_h": si(network.l_h), "ct_f": si(network.ct_f), "c12_f": si(network.c12_f),
                        "ce_f": si(network.ce_f), "cp_f": si(network.cp_f)},
            "lossless_f_peak_hz": si(lossless["f_peak_hz"]), "lossless_bw_hz": si(lossless["bw_hz"]),
            "fixed_tt22_f_peak_hz": si(fixed["f_peak_hz"]),
            "fixed_tt22_supply_a": si(pair.supply_a(solver.generator.values["generator"]["id_a"] * chosen.copies))}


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


LEVERS = (("trim target -1.5 dB", {"s_trim_db": -1.5}), ("trim target -2.0 dB", {"s_trim_db": -2.0}),
          ("6 decaps per spiral", {"decap_count": 6}), ("8 decaps per spiral", {"decap_count": 8}))


def levers(solver: Solver, chosen: Candidate, qp: float) -> list[tuple]:
    """The chosen L and pairs again with one input changed: how far each lever moves the budgets."""
    found = []
    for label, change in LEVERS:
        other = Solver(Request(**{**solver.request.__dict__, **change}))
        other.synthesise(solver.bw_syn_hz)
        candidate = other.evaluate(chosen.l_target_h, chosen.copies, qp)
        found.append((label, candidate))
    return found


def solve(request: Request, negres_path: str = "designs/negres.yaml", keep_best: bool = False) -> Result:
    solver = Solver(request)

    # Qp from the port-state study, repeated at the chosen spiral's L until the choice holds
    qp, reference_h = None, 2.2e-9
    for _ in range(3):
        study = ports.run(reference_h, request.f0_hz, request.bw_hz, request.z0_ohm)
        choice = ports.choose(study)
        wanted = choice.qp if request.qp is None else request.qp
        if wanted == qp:
            break
        qp = wanted
        candidates = solver.scan(qp)
        chosen = solver.choose(candidates, keep_best)
        reference_h = chosen.values["l_eff_h"]

    # the bandwidth correction, then the chosen candidate again
    solver.synthesise(corrected_bandwidth(solver, chosen, qp))
    chosen = solver.evaluate(chosen.l_target_h, chosen.copies, qp)
    if chosen.refused or (chosen.misses and not keep_best):
        raise DesignError(f"after the bandwidth correction to {solver.bw_syn_hz / 1e6:.1f} MHz: "
                          f"{chosen.refused or chosen.misses[0]}")
    values = design_values(solver, chosen, qp, negres_path)
    shift = centre(solver, chosen, values, qp) - chosen.points[("tt", 22.0)]["ct_f"]
    if chosen.ct_min_f + shift < request.ct_min_f:
        chosen.misses.append(f"tank capacitance: Ct = {(chosen.ct_min_f + shift) * 1e12:.3f} pF once the peak is "
                             f"centred, below {request.ct_min_f * 1e12:.2f} pF")
        if not keep_best:
            raise DesignError(chosen.misses[-1])
    values["budgets"].update(ct_min_f=negres_size.si(chosen.ct_min_f + shift), missed=list(chosen.misses))
    predicted = predictions(solver, chosen, values, qp)

    # f_peak budget: the trimmed filter after layout at every point, with the spiral model's error aside
    low, high = row_limits("f_peak")
    misses = []
    for key, row in predicted.items():
        found = row.get("trim_layout", {}) if key != "lossless" else {}
        if key != "lossless" and not low <= found.get("f_peak_hz", math.nan) * 1e-9 <= high:
            misses.append(f"f_peak: the trimmed filter peaks at {found.get('f_peak_hz', math.nan) / 1e9:.4f} GHz "
                          f"at {key[0]} {key[1]:g} C, outside {low:g} to {high:g} GHz")
    if misses and not keep_best:
        raise DesignError(misses[0])
    values["budgets"]["missed"] += misses
    values["predicted"] = predicted_summary(solver, chosen, predicted, qp)
    return Result(request, solver, study, choice, candidates, chosen, values, predicted, misses,
                  levers(solver, chosen, qp))
