"""Wiring capacitance for the fallback extraction, from the SG13G2 Process Specification's numbers.

Each piece of a net's metal couples through the oxide to the first metal below it, or else to the
substrate, with the plate value between the two; each edge adds a fringe to the substrate; and edges of
two nets on one metal that face each other closer than the metal's height add a sidewall capacitance.
Metal inside a spiral's keep-out is left out, and so is TopMetal1 over a MIM (the capacitor's own plate).
"""
from __future__ import annotations

import klayout.db as kdb

from tatra.extract import METALS

# SG13G2 Process Specification, section 2.17 (target): the area capacitance of the gap under each metal,
# aF/um2 (Metal1 to substrate, Metal1 to Metal2, ... TopMetal1 to Metal5, TopMetal2 to TopMetal1)
GAP = {"Metal1": 37.0, "Metal2": 68.0, "Metal3": 68.0, "Metal4": 68.0, "Metal5": 68.0,
       "TopMetal1": 42.5, "TopMetal2": 13.0}
# section 2.16, um
THICKNESS = {"Metal1": 0.42, "Metal2": 0.49, "Metal3": 0.49, "Metal4": 0.49, "Metal5": 0.49,
             "TopMetal1": 2.0, "TopMetal2": 3.0}
# The oxide's relative permittivity: 2.17's plates over 2.16's isolators give 4.1 (68 aF/um2 over
# 0.54 um, 42.5 over 0.85 um, 13 over 2.8 um). A metal absent from between two plates counts as oxide.
EPSILON = 4.1 * 8.8541878128  # aF/um
# Sakurai and Tamaru's line over a plane (IEEE Trans. Electron Devices, 1983): 2.80 (T/H)^0.222 of
# fringe for a line's two edges
FRINGE = 1.40
FRINGE_POWER = 0.222


def plate(upper: str, lower: str | None = None) -> float:
    """aF/um2 between a metal and a lower one (None: the substrate), the gaps between in series."""
    top, bottom = METALS.index(upper), -1 if lower is None else METALS.index(lower)
    inverse = sum(1 / GAP[METALS[k]] for k in range(bottom + 1, top + 1))
    inverse += sum(THICKNESS[METALS[k]] for k in range(bottom + 1, top)) / EPSILON
    return 1 / inverse


def height(metal: str) -> float:
    """um from the substrate to the metal's underside, as its plate to the substrate gives it."""
    return EPSILON / plate(metal)


def fringe(metal: str) -> float:
    """aF per um of edge to the substrate."""
    return EPSILON * FRINGE * (THICKNESS[metal] / height(metal)) ** FRINGE_POWER


def numbers() -> list[str]:
    """The model and its values, for the netlist's comment block."""
    lines = ["capacitance (tatra.extract.rc), from the SG13G2 Process Specification:",
             "  area: plates of section 2.17 (target, aF/um2) " + ", ".join(f"{metal} {value:g}" for metal, value in GAP.items()),
             "    (each the gap under that metal); plates across absent metals in series, with the absent metal's",
             "    thickness of section 2.16 as oxide of eps_r 4.1 (the value 2.17's plates give over 2.16's isolators)",
             "  each piece of metal couples to the first metal below it (another net's), else to the substrate:",
             "    to substrate " + ", ".join(f"{metal} {plate(metal):.4g}" for metal in METALS) + " aF/um2",
             "  fringe to substrate per um of edge, Sakurai-Tamaru 1.40 eps (T/H)^0.222 with T of section 2.16:",
             "    " + ", ".join(f"{metal} {fringe(metal):.4g}" for metal in METALS) + " aF/um",
             "  sidewall between two nets on one metal: eps T / S per um of facing edge, where S < H:",
             "    H " + ", ".join(f"{metal} {height(metal):.3g}" for metal in METALS) + " um",
             "  left out: metal inside a spiral's keep-out (IND), TopMetal1 over a MIM, poly and diffusion",
             "resistance: none; the fallback writes wiring capacitance only"]
    return lines


def capacitances(nets: dict[str, dict[str, kdb.Region]], substrate: str, keepout: kdb.Region,
                 mim: kdb.Region, dbu: float) -> list[tuple[str, str, float]]:
    """(net, net, farads) for nets given as {net: {metal: region}} in database units."""
    square, found = dbu * dbu, []
    clipped = {net: {metal: (region - keepout).merged() for metal, region in layers.items()}
               for net, layers in nets.items()}
    everything = {metal: kdb.Region() for metal in METALS}
    for layers in clipped.values():
        for metal, region in layers.items():
            everything[metal] += region
    for metal in METALS:
        everything[metal].merge()

    for level, metal in enumerate(METALS):
        on_metal = [(net, layers[metal]) for net, layers in clipped.items()
                    if metal in layers and not layers[metal].is_empty()]
        for net, region in on_metal:
            visible = region - mim if metal == "TopMetal1" else region.dup()
            for lower in reversed(METALS[:level]):
                for other, layers in clipped.items():
                    if other != net and lower in layers:
                        overlap = visible & layers[lower]
                        if not overlap.is_empty():
                            found.append((net, other, plate(metal, lower) * overlap.area() * square))
                visible -= everything[lower]
                if visible.is_empty():
                    break
            found.append((net, substrate, plate(metal) * visible.area() * square))
            edges = nets[net][metal].merged().edges().outside_part(keepout)
            if metal == "TopMetal1":
                edges = edges.outside_part(mim)
            found.append((net, substrate, fringe(metal) * edges.length() * dbu))

        reach = int(height(metal) / dbu)
        for n, (net, region) in enumerate(on_metal):
            for other, other_region in on_metal[n + 1:]:
                pairs = region.separation_check(other_region, reach, False, kdb.Metrics.Projection)
                for pair in pairs.each():
                    length = min(pair.first.length(), pair.second.length()) * dbu
                    gap = pair.distance() * dbu
                    if gap > 0:
                        found.append((net, other, EPSILON * THICKNESS[metal] * length / gap))
    return [(a, b, value * 1e-18) for a, b, value in found if value > 0]
