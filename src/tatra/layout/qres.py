"""Layout of cell qres, one resonator of bpf, from the design file (um, GDS).

The spiral stands on top with its leads at its lower edge. N comes down from lead LA onto one TopMetal1
sheet over the tank Ct and the port tap's Ce, and the return VR from lead LB onto the sheet over the four
decaps. Below Ce its bottom plate rises through a via row onto the top plate of Cp, which is the RF port.
The ground (a bus down the left, a bar under Cp and one along the bottom, each stacked from Metal5 to
TopMetal2) takes the bottom plates, and the rppd feed stands right of the decaps between the VDD pad and
the VR sheet.
"""
from __future__ import annotations

import sys

import klayout.db as kdb

from tatra import design
from tatra.layout import pcells
from tatra.layout.mim_array import PLATE_MARGIN, MimArray, mim_array
from tatra.layout.pcells import place, snap, um
from tatra.layout.route import RouteError, Router
from tatra.layout.spiral import SpiralError, place_spiral
from tatra.passives import mim

CELL = "qres"
PORTS = ("RF", "N", "VDD", "VSS")
COLUMNS = 5               # units a row in the node's arrays
DECAP_COLUMNS = 2
CLEAR = 2.0               # every shape but the leads this far below the spiral's keep-out
PLATE_SPLIT = 0.6         # Metal5 between two arrays' bottom plates under one TopMetal1 sheet
VIA_ROW = 4.0             # the RF via row from Ce's bottom plate up to Cp's top plate
BUS = 10.0                # VSS bus and bar width, Metal5 to TopMetal2
GROUND_METALS = ("Metal5", "TopMetal1", "TopMetal2")
TAP_DROP = 3.0            # the port tap's own VSS bar under Cp
GROUND_VIA = 8.0          # the stacks that join the ground metals, this long and this far apart
BUS_SPACE = 2.6           # the bus to the node's bottom plates
BAR_DROP = 12.0           # the bottom VSS bar below the lowest plate
FEED_SPACE = 6.0          # the decaps' bottom plate to the rppd feed
PAD = 4.0                 # TopMetal1 pads of the rppd's ends and the VDD port


def place_array(parent: kdb.Cell, array: MimArray, right: float, top: float) -> MimArray:
    """`array` with its bottom plate's upper right corner at (right, top)."""
    dx, dy = snap(right - array.bottom.right), snap(top - array.bottom.top)
    place(parent, array.cell, dx, dy)
    return array.moved(dx, dy)


def qres(layout: kdb.Layout, values: dict) -> kdb.Cell:
    top = layout.create_cell(CELL)
    router = Router(top)
    units = mim.unit_array(values["caps"])
    side, counts = units["side_um"], units["counts"]

    # spiral and its keep-out
    coil = place_spiral(top, values["spiral"], 0.0, 0.0)
    router.keepout("spiral", coil.keepout)
    lead_n, lead_r = coil.leads["LA"], coil.leads["LB"]
    router.pin("lead_n", "N", "TopMetal1", lead_n)
    router.pin("lead_r", "VR", "TopMetal1", lead_r)
    roof = coil.keepout.bottom - CLEAR

    # node arrays: Ct nearest the spiral, Ce below it, one N sheet over both
    ct = mim_array(layout, "qres_ct", side, side, counts["ct"], COLUMNS, "N", "VSS")
    ce = mim_array(layout, "qres_ce", side, side, counts["ce"], COLUMNS, "N", "RF")
    cp = mim_array(layout, "qres_cp", side, side, counts["cp"], COLUMNS, "RF", "VSS")
    node_right = snap(lead_n.right + 0.25 + PLATE_MARGIN)
    ct = place_array(top, ct, node_right, roof)
    ce = place_array(top, ce, node_right, ct.bottom.bottom - PLATE_SPLIT)
    for array in (ct, ce):
        router.claim(array.top_net, "TopMetal1", array.top)
        router.claim(array.bottom_net, "Metal5", array.bottom)
    sheet = kdb.DBox(ce.top.left, ce.top.bottom, ce.top.right, ct.top.top)
    router.strap("N", "TopMetal1", sheet)
    router.strap("N", "TopMetal1", kdb.DBox(lead_n.left, sheet.top - 1.0, lead_n.right, coil.keepout.bottom))

    # RF: Ce's bottom plate down to a via row, Cp's top plate under it
    row = router.strap("RF", "Metal5", kdb.DBox(ce.bottom.left, ce.bottom.bottom - VIA_ROW - 1.0, ce.bottom.right,
                                                ce.bottom.bottom + 0.5))
    row_box = kdb.DBox(row.left + 0.6, row.bottom + 0.2, row.right - 0.6,
                       min(row.top, ce.top.bottom - 1.64 - 0.05) - 0.2)
    router.via("RF", "Metal5", "TopMetal1", row_box)
    cp = place_array(top, cp, node_right, row.bottom - PLATE_SPLIT)
    router.claim(cp.top_net, "TopMetal1", cp.top)
    router.claim(cp.bottom_net, "Metal5", cp.bottom)
    rf = router.strap("RF", "TopMetal1", kdb.DBox(cp.top.left, cp.top.top - 1.0, cp.top.right, row_box.top))

    # return: the decaps under lead LB, one VR sheet
    decaps = values["returns"]
    decap = mim_array(layout, "qres_cd", decaps["decap"]["w_m"] * 1e6, decaps["decap"]["l_m"] * 1e6,
                      int(decaps["decap_count"]), DECAP_COLUMNS, "VR", "VSS")
    decap = place_array(top, decap, snap(lead_r.left - 0.6 + decap.bottom.width()), roof)
    router.claim("VR", "TopMetal1", decap.top)
    router.claim("VSS", "Metal5", decap.bottom)
    router.strap("VR", "TopMetal1", kdb.DBox(lead_r.left, decap.top.top - 1.0, lead_r.right, coil.keepout.bottom))

    # VSS: bus down the left, bar along the bottom, straps from the plates
    bus_right = snap(min(ct.bottom.left, ce.bottom.left, cp.bottom.left) - BUS_SPACE)
    floor = snap(min(cp.bottom.bottom, decap.bottom.bottom) - BAR_DROP)
    bar = ground(router, kdb.DBox(bus_right - BUS, floor - BUS, decap.bottom.right, floor))
    ground(router, kdb.DBox(bus_right - BUS, floor, bus_right, ct.bottom.top))
    router.strap("VSS", "Metal5", kdb.DBox(bus_right, ct.bottom.bottom, ct.bottom.left + 0.5, ct.bottom.top))
    router.strap("VSS", "Metal5", kdb.DBox(bus_right, cp.bottom.bottom, cp.bottom.left + 0.5, cp.bottom.top))
    router.strap("VSS", "Metal5", kdb.DBox(decap.bottom.left, floor - 0.5, decap.bottom.right, decap.bottom.bottom + 0.5))
    # Cp's plate onto a bar of its own and Ct's across to the decaps' plate: the port tap's ground
    # carries most of the RF current, and a few tenths of an ohm there cost a percent of the loaded Q
    tap = ground(router, kdb.DBox(bus_right, cp.bottom.bottom - TAP_DROP - BUS, node_right - 1.0,
                                  cp.bottom.bottom - TAP_DROP))
    router.strap("VSS", "Metal5", kdb.DBox(cp.bottom.left, tap.top - 0.5, cp.bottom.right, cp.bottom.bottom + 0.5))
    router.strap("VSS", "Metal5", kdb.DBox(tap.right - 0.5, tap.bottom, decap.bottom.left + 0.5, tap.top))
    router.strap("VSS", "Metal5", kdb.DBox(ct.bottom.right - 0.5, ct.bottom.bottom, decap.bottom.left + 0.5, ct.bottom.top))
    ties(top, router, bar)

    # rppd feed from the VDD pad up to the VR sheet
    vdd = feed(layout, top, router, decaps, decap)

    # ports
    pcells.label(top, "TopMetal1", "N", kdb.DBox(lead_n.left + 2, sheet.top + 1, lead_n.right - 2, coil.keepout.bottom - 0.5))
    pcells.label(top, "TopMetal1", "RF", kdb.DBox(rf.left + 2, rf.bottom + 0.5, rf.right - 2, rf.top - 0.5))
    pcells.label(top, "TopMetal1", "VDD", vdd)
    middle = snap(bar.center().x)
    pcells.label(top, "TopMetal1", "VSS", kdb.DBox(middle - 2, bar.bottom + 2, middle + 2, bar.top - 2))
    return top


def ground(router: Router, box: kdb.DBox) -> kdb.DBox:
    """A VSS strap on each ground metal over `box`, joined by stacks along its length.

    The spiral's return current and the port tap's ground flow here, so the strap is stacked up to
    TopMetal2: on Metal5 alone a 5 um bar put ohms in series with the decaps and cost a fifth of the
    resonator's loaded Q."""
    for metal in GROUND_METALS:
        router.strap("VSS", metal, box)
    along_x = box.width() >= box.height()
    length = box.width() if along_x else box.height()
    count = max(1, int(length // (2 * GROUND_VIA)))
    pitch = length / count
    for index in range(count):
        start = (box.left if along_x else box.bottom) + index * pitch + (pitch - GROUND_VIA) / 2
        if along_x:
            where = kdb.DBox(start, box.bottom + 1.0, start + GROUND_VIA, box.top - 1.0)
        else:
            where = kdb.DBox(box.left + 1.0, start, box.right - 1.0, start + GROUND_VIA)
        router.via("VSS", GROUND_METALS[0], GROUND_METALS[-1], where)
    return box


def ties(top: kdb.Cell, router: Router, bar: kdb.DBox) -> None:
    """ptap1 substrate ties under the VSS bar, each joined to it by a stack from Metal1 to Metal5."""
    layout = top.layout()
    tie = pcells.variant(layout, "ptap1", w="2u", l="2u")
    metal = pcells.layer_bbox(tie, "Metal1")
    count = 4
    for index in range(count):
        x = snap(bar.left + (index + 0.5) * bar.width() / count)
        y = snap(bar.center().y)
        place(top, tie, snap(x - metal.center().x), snap(y - metal.center().y))
        router.via("VSS", "Metal1", "Metal5", kdb.DBox(x - metal.width() / 2, y - metal.height() / 2,
                                                        x + metal.width() / 2, y + metal.height() / 2))


def feed(layout: kdb.Layout, top: kdb.Cell, router: Router, decaps: dict, decap: MimArray) -> kdb.DBox:
    """The rppd upright beside the decaps: its upper end to the VR sheet, its lower end to the VDD pad."""
    rppd = pcells.variant(layout, "rppd", w=um(decaps["rppd_w_m"]), l=um(decaps["rppd_l_m"]), b=str(decaps["rppd_b"]))
    body = pcells.layer_bbox(rppd, "PolyRes")
    ends = sorted(pcells.layer_boxes(rppd, "Metal1"), key=lambda end: end.center().y)
    x = snap(decap.bottom.right + FEED_SPACE + PAD)
    y = snap(decap.top.top - PAD - 4.0 - ends[-1].top)
    place(top, rppd, snap(x - body.center().x), y)
    dx = snap(x - body.center().x)
    router.keepout("rppd", body.moved(dx, y), ("Metal1",))
    low, high = ends[0].moved(dx, y), ends[-1].moved(dx, y)

    # each end: Metal1 to Metal2 on the end, Metal2 out to a pad stack up to TopMetal1
    pads = []
    for end, sign in ((high, 1), (low, -1)):
        router.via("VR" if sign > 0 else "VDD", "Metal1", "Metal2", end)
        net = "VR" if sign > 0 else "VDD"
        reach = end.top + PAD + 1.0 if sign > 0 else end.bottom - PAD - 1.0
        pad = kdb.DBox(snap(x - PAD / 2), min(reach, end.center().y), snap(x + PAD / 2), max(reach, end.center().y))
        pad = kdb.DBox(pad.left, snap(pad.top - PAD) if sign > 0 else pad.bottom, pad.right,
                       pad.top if sign > 0 else snap(pad.bottom + PAD))
        router.strap(net, "Metal2", kdb.DBox(end.left, min(end.center().y, pad.center().y), end.right,
                                             max(end.center().y, pad.center().y)))
        pads.append(router.via(net, "Metal2", "TopMetal1", pad))
    vr_pad, vdd_pad = pads
    router.strap("VR", "TopMetal1", kdb.DBox(decap.top.right - 1.0, vr_pad.bottom, vr_pad.right, vr_pad.top))
    return vdd_pad


def build(values: dict) -> kdb.Layout:
    layout = pcells.new_layout()
    qres(layout, values)
    return layout


def main(argv: list[str] | None = None) -> int:
    return pcells.command(CELL, "designs/bpf.yaml", design.load_bpf, qres,
                          (mim.ArrayError, RouteError, SpiralError), argv)


if __name__ == "__main__":
    sys.exit(main())
