"""Layout of cell negres: the two capacitive-feedback generators and their bias (klayout.db, um).

Floor plan (architecture section 5):

    C1A (N1 over S1)   C1B (N2 over S2)         cap_cmim: TopMetal1 plate first, Metal5 plate second
    +-- ptap1 guard ring (VSS) --------------+
    |  gate tracks     N1 | VSS | N2 | NB    |
    |  D A a B b R b B a A D    (one row)    |  rppd (VDD -> NB) beside the ring
    |  drain/source    S1 | VSS | S2 | VDD   |
    |  VSS band over the ring's bottom side  |
    +----------------------------------------+
    C2A (S1 over VSS)  C2B (S2 over VSS)

A = XM1A, B = XM1B (generators), a = XM2A, b = XM2B (tail mirror outputs), each split into two
halves placed mirror-symmetric about the reference XM3 (R), so every device's gate centroid lies at
the row centre; D = dummies XMD1, XMD2, every terminal on VSS.

    PYTHONPATH=src python -m tatra.layout.negres designs/negres.yaml -o build/negres/negres.gds [--force]
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from tatra import design
from tatra.layout import pcells
from tatra.layout.pcells import box, place, snap, um, via_stack

CELL = "negres"
# the common-centroid row, left to right: device of each slot (split devices appear twice)
ROW = ("XMD1", "XM1A", "XM2A", "XM1B", "XM2B", "XM3", "XM2B", "XM1B", "XM2A", "XM1A", "XMD2")
# gate, drain, source of each device (schematic build/negres/negres.spice); bulk is VSS throughout
NETS = {
    "XM1A": ("N1", "VDD", "S1"), "XM1B": ("N2", "VDD", "S2"),
    "XM2A": ("NB", "S1", "VSS"), "XM2B": ("NB", "S2", "VSS"),
    "XM3": ("NB", "NB", "VSS"),
    "XMD1": ("VSS", "VSS", "VSS"), "XMD2": ("VSS", "VSS", "VSS"),
}
PART = {"XM1A": "generator", "XM1B": "generator", "XM2A": "tail", "XM2B": "tail",
        "XM3": "reference", "XMD1": "dummy", "XMD2": "dummy"}
SPLIT = ("XM1A", "XM1B", "XM2A", "XM2B")

# Spacings in um. Tracks run along the row on Metal2, all but NB doubled on Metal3, which halves the
# track resistance between the far half of a generator and its C1/C2.
SLOT_GAP = 0.8            # Activ to Activ between row slots
RF_TRACK = 1.6            # width of the S1, S2, N1, N2 tracks, and of VDD (the generators' 2.6 mA)
DC_TRACK = 1.0            # width of the NB track (gates only)
SHIELD = 1.0              # VSS line between N1 and N2 and between S1 and S2. Side by side the tracks
                          # coupled the two resonators by 14 fF (Magic), on top of C12; shielded, 3.7 fF
TRACK_SPACE = 0.6         # Metal2/Metal3 space between tracks (Mn.e asks 0.24 between wide lines)
ROW_TO_TRACK = 0.6        # Activ edge (or gate strap) to the first track
RING_WIDTH = 1.12         # ptap1 bars: 3 contacts across
RING_TO_ROW = 1.5         # dummy Activ to the ring's inner edge
RING_TO_TRACK = 0.8       # outermost gate track to the ring's inner edge
VSS_BAND = 1.2            # strip pads of the VSS sources, above the ring's bottom bar
RING_TO_CAP = 1.0         # ring outer edge to a cmim's Metal5 plate
CAP_GAP = 3.0             # Metal5 plate to Metal5 plate of the A and B capacitors
RPPD_TO_RING = 2.0
# Contact pitch of a ptap1 bar (Cnt.a + Cnt.b) and the bar length that puts the first contact
# 0.14 um in from each end, so the bars' contacts coincide where the corners overlap.
CONT_PITCH = 0.34
BAR_END = 0.10
# gate strap over the finger ends: poly from Gat.d above Activ, contacts and Metal1 clear of the
# source/drain strips (M1.b), which end at the Activ edge
POLY_STRAP = (0.10, 0.50)
CONT_STRAP = (0.27, 0.43)
M1_STRAP = (0.22, 0.48)
GATE_STUB = 0.7           # Metal1 riser from a gate strap to its track
STUB_PITCH = 3.0
# RF straps beside the row centre (A side left, B side right), 5 um wide: the S1/S2 strap (Metal5 up
# to C1's bottom plate, TopMetal1 down to C2's top plate) next to the centre, the N1/N2 strap
# (TopMetal1 up to C1's top plate) further out, so their stacks stay apart on Metal5
STRAP_HALF = 2.5
SOURCE_STRAP = CAP_GAP / 2 + 1.0 + STRAP_HALF
GATE_STRAP = CAP_GAP / 2 + 8.5 + STRAP_HALF
STRAP_STACKS = (-1.3, 1.3)  # two Metal2-TopMetal1 stacks per strap
MIN_FINGER_UM = 0.3         # below this the kit's nmos PCell offsets its diffusion from the contacts


@dataclass
class Slot:
    device: str
    cell: kdb.Cell
    x: float               # Activ left edge in the row
    mirror: bool

    @property
    def trans(self) -> kdb.DTrans:
        width = self.width
        if self.mirror:
            return kdb.DTrans(kdb.DTrans.M90, kdb.DVector(self.x + width, 0))
        return kdb.DTrans(kdb.DVector(self.x, 0))

    @property
    def width(self) -> float:
        return pcells.layer_bbox(self.cell, "Activ").width()


def check(values: dict) -> None:
    for part in ("generator", "tail", "reference", "dummy"):
        finger = values[part]["finger_w_m"] * 1e6
        if finger < MIN_FINGER_UM - 1e-9:
            raise design.DesignError(f"{part}.finger_w_m: {values[part]['finger_w_m']!r} is below "
                                     f"{MIN_FINGER_UM} um, where the kit's nmos PCell can't contact a "
                                     "finger; allowed: 3e-07 and above")
    for part in ("generator", "tail"):
        ng = values[part]["ng"]
        if ng % 2:
            raise design.DesignError(f"{part}.ng: {ng} is odd; the common-centroid row splits each {part} "
                                     "into two halves, so ng must be even")


def negres(layout: kdb.Layout, values: dict) -> kdb.Cell:
    """Draw cell negres from the design values (tatra.design.load_negres) into `layout`."""
    check(values)
    top = layout.create_cell(CELL)

    # --- devices of the row, from the kit's nmos PCell ---------------------------------------
    def mos(part: str, ng: int) -> kdb.Cell:
        table = values[part]
        return pcells.variant(layout, "nmos", model="sg13_lv_nmos", w=um(table["finger_w_m"] * ng),
                              l=um(table["l_m"]), ng=str(ng))

    cells = {}
    for device in NETS:
        table = values[PART[device]]
        ng = table["ng"] // 2 if device in SPLIT else table["ng"]
        cells[device] = mos(PART[device], ng)
    widths = [pcells.layer_bbox(cells[device], "Activ").width() for device in ROW]
    slots, x = [], 0.0
    middle = len(ROW) // 2
    for index, device in enumerate(ROW):
        slots.append(Slot(device, cells[device], snap(x), mirror=index > middle))
        x += widths[index] + SLOT_GAP
    # the right half mirrors the left exactly about the reference's centre
    centre = slots[middle].x + widths[middle] / 2
    for index in range(middle + 1, len(ROW)):
        twin = slots[len(ROW) - 1 - index]
        slots[index].x = snap(2 * centre - twin.x - twin.width)
    for slot in slots:
        place(top, slot.cell, slot.trans.disp.x, 0, mirror_x=slot.mirror)
    row_left, row_right = slots[0].x, slots[-1].x + slots[-1].width
    activ_top = max(pcells.layer_bbox(slot.cell, "Activ").top for slot in slots)

    # --- tracks: y ranges of each net's Metal2 line ------------------------------------------
    tracks = {}
    y = -ROW_TO_TRACK
    for net, width in (("S1", RF_TRACK), ("VSS_S", SHIELD), ("S2", RF_TRACK), ("VDD", RF_TRACK)):
        tracks[net] = (snap(y - width), snap(y))
        y -= width + TRACK_SPACE
    vss_band = (snap(y - VSS_BAND), snap(y))
    y = activ_top + M1_STRAP[1] + ROW_TO_TRACK
    for net, width in (("N1", RF_TRACK), ("VSS_N", SHIELD), ("N2", RF_TRACK), ("NB", DC_TRACK)):
        tracks[net] = (snap(y), snap(y + width))
        y += width + TRACK_SPACE
    track_mid = {net: snap((low + high) / 2) for net, (low, high) in tracks.items()}

    # --- guard ring: four ptap1 bars whose corner squares coincide ---------------------------
    def bar_length(span: float) -> float:
        count = max(2, -int(-(span - BAR_END) // CONT_PITCH))
        return round(count * CONT_PITCH + BAR_END, 3)

    ring_bottom = snap(vss_band[0] - 0.18 - RING_WIDTH)  # VSS pads clear of the bar's Metal1
    ring_height = bar_length(tracks["NB"][1] + RING_TO_TRACK + RING_WIDTH - ring_bottom)
    inner_half = max((row_right - row_left) / 2 + RING_TO_ROW, GATE_STRAP + STRAP_HALF + 1.0)
    ring_width = bar_length(2 * (inner_half + RING_WIDTH))
    ring_left = snap(centre - ring_width / 2)
    ring = kdb.DBox(ring_left, ring_bottom, ring_left + ring_width, ring_bottom + ring_height)
    across = pcells.variant(layout, "ptap1", w=um(ring_width * 1e-6), l=um(RING_WIDTH * 1e-6))
    upright = pcells.variant(layout, "ptap1", w=um(RING_WIDTH * 1e-6), l=um(ring_height * 1e-6))
    place(top, across, ring.left, ring.bottom)
    place(top, across, ring.left, ring.top - RING_WIDTH)
    place(top, upright, ring.left, ring.bottom)
    place(top, upright, ring.right - RING_WIDTH, ring.bottom)
    ring_metal1 = (snap(ring.bottom + 0.09), snap(ring.bottom + RING_WIDTH - 0.09))

    # --- each slot: source/drain strips down to their tracks, gate strap up to its track -----
    pad_1x2 = via_stack(layout, "Metal1", "Metal2", 1, 2)
    pad_2x2 = via_stack(layout, "Metal1", "Metal2", 2, 2)
    spans = {net: [] for net in ("S1", "S2", "VDD", "VSS", "N1", "N2", "NB")}
    vss_mid = snap((vss_band[0] + vss_band[1]) / 2)
    for slot in slots:
        gate, drain, source = NETS[slot.device]
        trans = slot.trans
        activ = pcells.layer_bbox(slot.cell, "Activ")
        fingers = pcells.layer_boxes(slot.cell, "GatPoly")
        strips = [s for s in pcells.layer_boxes(slot.cell, "Metal1") if s.bottom <= activ.bottom + 0.001]
        up = activ.top
        joined = []           # strips that join the gate strap
        for number, strip in enumerate(strips):
            net = source if number % 2 == 0 else drain
            local = []
            if net != "NB":
                low = vss_mid if net == "VSS" else track_mid[net]
                local.append(kdb.DBox(strip.left, low, strip.right, activ.bottom))
            if net == gate:      # diode (XM3 drain) and dummies: strip joins the gate strap
                local.append(kdb.DBox(strip.left, activ.top, strip.right, up + M1_STRAP[1]))
                joined.append(strip)
            for shape in local:
                box(top, "Metal1", *_edges(shape.transformed(trans)))
            if net != "NB":
                centre_x = snap(strip.transformed(trans).center().x)
                place(top, pad_1x2, centre_x, low)
                spans[net].append(centre_x)
        # gate strap: poly across the finger ends, contacts, Metal1
        poly = kdb.DBox(fingers[0].left, up + POLY_STRAP[0], fingers[-1].right, up + POLY_STRAP[1])
        poly = kdb.DBox(poly.left, poly.bottom, max(poly.right, poly.left + 0.30), poly.top)
        box(top, "GatPoly", *_edges(poly.transformed(trans)))
        contacts = int((poly.width() - 0.14 + 0.18 + 0.001) // CONT_PITCH)
        contact_centre = kdb.DPoint(poly.center().x, up + (CONT_STRAP[0] + CONT_STRAP[1]) / 2)
        contact_centre = trans * contact_centre
        place(top, via_stack(layout, "GatPoly", "Metal1", contacts, 1), snap(contact_centre.x),
              snap(contact_centre.y))
        strap = kdb.DBox(poly.left, up + M1_STRAP[0], poly.right, up + M1_STRAP[1])
        for strip in joined:
            strap += kdb.DBox(strip.left, strap.bottom, strip.right, strap.top)
        box(top, "Metal1", *_edges(strap.transformed(trans)))
        if gate == "VSS":
            continue
        stubs = max(1, round(activ.width() / STUB_PITCH))
        for number in range(stubs):
            stub_x = activ.left + activ.width() * (number + 0.5) / stubs
            stub = kdb.DBox(stub_x - GATE_STUB / 2, up + M1_STRAP[0], stub_x + GATE_STUB / 2,
                            track_mid[gate] + 0.35)
            stub = stub.transformed(trans)
            box(top, "Metal1", *_edges(stub))
            place(top, pad_2x2, snap(stub.center().x), track_mid[gate])
            spans[gate].append(snap(stub.center().x))

    # --- capacitors: C1 above the ring, C2 below, A left and B right of the centre ----------
    c1, c2 = values["c1"], values["c2"]
    cap1 = pcells.variant(layout, "cmim", w=um(c1["w_m"]), l=um(c1["l_m"]))
    cap2 = pcells.variant(layout, "cmim", w=um(c2["w_m"]), l=um(c2["l_m"]))
    plate1, plate2 = pcells.layer_bbox(cap1, "Metal5"), pcells.layer_bbox(cap2, "Metal5")
    top1, top2 = pcells.layer_bbox(cap1, "TopMetal1"), pcells.layer_bbox(cap2, "TopMetal1")
    cap1_y = snap(ring.top + RING_TO_CAP - plate1.bottom)
    cap2_y = snap(ring.bottom - RING_TO_CAP - plate2.top)
    caps = {}
    for side, sign in (("A", -1), ("B", 1)):
        for name, cell, plate, y0 in (("C1", cap1, plate1, cap1_y), ("C2", cap2, plate2, cap2_y)):
            if sign < 0:
                x0 = snap(centre - CAP_GAP / 2 - plate.right)
            else:
                x0 = snap(centre + CAP_GAP / 2 - plate.left)
            place(top, cell, x0, y0)
            caps[name + side] = (x0, y0)

    # --- S1/S2: stacks on the source track up to TopMetal1; Metal5 up to C1's bottom plate,
    #     TopMetal1 down to C2's top plate. N1/N2: stacks on the gate track up to C1's top plate.
    rf_stack = via_stack(layout, "Metal2", "TopMetal1", 4, 2, 2, 1)
    keepout = {net: [] for net in tracks}
    for side, sign, node, gate in (("A", -1, "S1", "N1"), ("B", 1, "S2", "N2")):
        source_x = snap(centre + sign * SOURCE_STRAP)
        gate_x = snap(centre + sign * GATE_STRAP)
        for net, x_mid in ((node, source_x), (gate, gate_x)):
            for offset in STRAP_STACKS:
                place(top, rf_stack, snap(x_mid + offset), track_mid[net])
                keepout[net].append((x_mid + offset - 1.3, x_mid + offset + 1.3))
            spans[net] += [x_mid - STRAP_HALF, x_mid + STRAP_HALF]
        x1_0, y1_0 = caps["C1" + side]
        x2_0, y2_0 = caps["C2" + side]
        # Metal5 from the source stacks up to C1's bottom plate
        box(top, "Metal5", source_x - STRAP_HALF, track_mid[node] - 0.4, source_x + STRAP_HALF,
            y1_0 + plate1.bottom + 1.0)
        # TopMetal1 from C2's top plate up to the source stacks
        box(top, "TopMetal1", source_x - STRAP_HALF, y2_0 + top2.top - 1.0, source_x + STRAP_HALF,
            track_mid[node] + 0.82)
        # TopMetal1 from the gate stacks up to C1's top plate, reaching sideways to a small plate
        plate_top = top1.moved(x1_0, y1_0)
        into_plate = plate_top.bottom + min(2.0, plate_top.height())
        box(top, "TopMetal1", gate_x - STRAP_HALF, track_mid[gate] - 0.82, gate_x + STRAP_HALF, into_plate)
        if not (plate_top.left <= gate_x - STRAP_HALF and gate_x + STRAP_HALF <= plate_top.right):
            box(top, "TopMetal1", min(gate_x - STRAP_HALF, plate_top.left), ring.top,
                max(gate_x + STRAP_HALF, plate_top.right), into_plate)
        pin_y = snap((ring.top + y1_0 + plate1.bottom) / 2)
        pcells.label(top, "TopMetal1", gate, kdb.DBox(gate_x - 1.0, pin_y - 0.5, gate_x + 1.0, pin_y + 0.5))

    # --- VSS: band over the ring's bottom bar, via1 onto its Metal1, stacks up to C2's plates --
    vss_top = vss_band[1]
    box(top, "Metal2", ring.left + 0.2, ring_metal1[0], ring.right - 0.2, vss_top)
    ring_via = via_stack(layout, "Metal1", "Metal2", max(1, int((ring.width() - 2.0) // 0.41)), 2)
    place(top, ring_via, snap(ring.center().x), snap((ring_metal1[0] + ring_metal1[1]) / 2))
    ground_stack = via_stack(layout, "Metal2", "Metal5", 4, 2)
    for side in ("A", "B"):
        x0, y0 = caps["C2" + side]
        plate = plate2.moved(x0, y0)
        # at least 5 um of bridge, so a small C2 still gets two stacks
        inner, outer = sorted((plate.left + 0.5, plate.right - 0.5), key=lambda x: abs(x - centre))
        if abs(outer - inner) < 5.0:
            outer = inner + (5.0 if outer > inner else -5.0)
        bridge = kdb.DBox(min(inner, outer), plate.top - 1.0, max(inner, outer), vss_top - 0.1)
        box(top, "Metal5", *_edges(bridge))
        x = bridge.left + 1.0
        while x + 1.0 <= bridge.right:
            place(top, ground_stack, snap(x), vss_mid)
            x += 3.0
    pcells.label(top, "Metal2", "VSS", kdb.DBox(ring.left + 0.5, vss_band[0], ring.left + 1.5, vss_top))

    # --- bias resistor beside the ring: VDD at its lower terminal, NB at its upper one -------
    resistor = values["reference"]
    rppd = pcells.variant(layout, "rppd", w=um(resistor["rppd_w_m"]), l=um(resistor["rppd_l_m"]),
                          b=str(resistor["rppd_b"]))
    ends = sorted(pcells.layer_boxes(rppd, "Metal1"), key=lambda b: (b.bottom, b.left))
    vdd_end, nb_end = ends[0], ends[-1]
    rppd_bbox = rppd.dbbox()
    ry = snap(track_mid["VDD"] - vdd_end.center().y)
    beside = ring.right
    if ry + rppd_bbox.top > ring.top or ry + rppd_bbox.bottom < ring.bottom:  # keep it clear of the caps
        beside = max(beside, top.dbbox().right)
    rx = snap(beside + RPPD_TO_RING - rppd_bbox.left)
    place(top, rppd, rx, ry)
    vdd_end, nb_end = vdd_end.moved(rx, ry), nb_end.moved(rx, ry)
    end_via = via_stack(layout, "Metal1", "Metal2", 2, 1)
    place(top, end_via, snap(vdd_end.center().x), snap(vdd_end.center().y))
    place(top, end_via, snap(nb_end.center().x), snap(nb_end.center().y))
    # tracks end flush with the resistor's terminals (an odd b puts both ends side by side)
    spans["VDD"].append(vdd_end.right - 0.6)
    spans["NB"].append(nb_end.right - 0.6)
    riser = sorted((nb_end.center().y, track_mid["NB"]))
    box(top, "Metal2", nb_end.left, riser[0] - 0.5, nb_end.right, riser[1] + 0.5)
    vdd_label_x = snap(ring.right + RPPD_TO_RING / 2)
    pcells.label(top, "Metal2", "VDD", kdb.DBox(vdd_label_x - 0.4, tracks["VDD"][0], vdd_label_x + 0.4,
                                                 tracks["VDD"][1]))

    # --- the tracks themselves, doubled on Metal3 except NB -------------------------------
    shield_via = via_stack(layout, "Metal1", "Metal2", 2, 2)
    for net, (low, high) in tracks.items():
        if net.startswith("VSS"):   # shields reach over the ring's side bars and via onto them
            left, right = ring.left + 0.2, ring.right - 0.2
            for x in (ring.left + RING_WIDTH / 2, ring.right - RING_WIDTH / 2):
                place(top, shield_via, snap(x), track_mid[net])
            keepout[net] = [(left, ring.left + RING_WIDTH + 0.3), (ring.right - RING_WIDTH - 0.3, right)]
        else:
            left, right = min(spans[net]) - 0.6, max(spans[net]) + 0.6
        box(top, "Metal2", left, low, right, high)
        if net != "NB":
            box(top, "Metal3", left, low, right, high)
            _via_rows(top, layout, left + 0.3, right - 0.3, (low + high) / 2, keepout[net])

    # the cell's origin at its lower-left corner
    bbox = top.dbbox()
    top.transform(kdb.DTrans(kdb.DVector(-snap(bbox.left), -snap(bbox.bottom))))
    return top


def _edges(shape: kdb.DBox) -> tuple[float, float, float, float]:
    return shape.left, shape.bottom, shape.right, shape.top


def _via_rows(top: kdb.Cell, layout: kdb.Layout, left: float, right: float, y: float,
              keepout: list[tuple[float, float]]) -> None:
    """Via2 arrays (2 rows) between left and right, skipping the x ranges in keepout."""
    edges = sorted(keepout)
    start = left
    for low, high in edges + [(right, right)]:
        stop = min(low, right)
        columns = int((stop - start - 0.1) // 0.41)
        if columns >= 1:
            place(top, via_stack(layout, "Metal2", "Metal3", columns, 2), snap((start + stop) / 2), snap(y))
        start = max(start, high)


def build(values: dict) -> kdb.Layout:
    layout = pcells.new_layout()
    negres(layout, values)
    return layout


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tatra.layout.negres",
                                     description="write the layout (GDS) of cell negres from its design file")
    parser.add_argument("design", help="the design file (YAML), e.g. designs/negres.yaml")
    parser.add_argument("-o", "--output", required=True, help="GDS to write, e.g. build/negres/negres.gds")
    parser.add_argument("--force", action="store_true", help="overwrite an existing output")
    args = parser.parse_args(argv)
    out = Path(args.output)
    try:
        values = design.load_negres(args.design)
        if out.exists() and not args.force:
            raise design.DesignError(f"output: {out} exists; give --force to overwrite it")
        layout = build(values)
    except (design.DesignError, pcells.KitError) as error:
        print(f"tatra layout negres: {error}", file=sys.stderr)
        return 2
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
