"""Layout of cell negres: the two capacitive-feedback generators and their bias (klayout.db, um).

Floor plan (architecture section 5):

              C1A (N1 over S1)  |VSS|  C1B (N2 over S2)        cap_cmim: TopMetal1 plate first, Metal5 second
     N1 strap   S1 landing            S2 landing   N2 strap
    +-- ptap1 guard ring (VSS) --------------------------------------+
    |  gate tracks: VSS | N1 | VSS | N2 | VSS | NB                    |
    |  D a b b a  A|B B|A  R  B|A A|B  b a a b D   (one row)         |  rppd (VDD -> NB) beside the ring
    |  tracks: VDD | VSS | T1 (S2) | VSS | T2 (S1)                    |
    |  VSS band (Metal2-Metal4) over the ring's bottom side           |
    +----------------------------------------------------------------+
              C2A (S1 over VSS) |VSS|  C2B (S2 over VSS)         Metal5 bottom plates joined at the centre
    over the row's left and right halves: the S1 and S2 straps (TopMetal1), a Metal4 VSS shield under each

A = XM1A, B = XM1B (generators), a = XM2A, b = XM2B (tail mirror outputs), each split into four
quarters; R = XM3, the reference; D = dummies XMD1, XMD2, every terminal on VSS. The right half of
the row is the left half mirrored with A and B swapped, so every device's gate centroid lies at the
row centre and each generator has one outer, one inner and two middle quarters, like the other;
every wire of one generator has its mirror image in the other's (the tracks under the row excepted).

Seen at its port a generator is a series negative resistance, and any series resistance in its
loop (N -> C1 -> S -> C2 -> VSS, and S -> source fingers) adds against it. So each generator's S
node is one TopMetal1 strap over its half of the row: C2's top plate is that strap's foot, C1's
bottom plate reaches it through a TopVia1 array in the landing between the ring and C1, and the
generator's own quarters under it (the near ones) rise straight into it through full via stacks.
The quarters under the other strap (the far ones) reach their S node through Metal3 links and the
Metal2/Metal3 tracks under the row; each carries a quarter of the current, so its resistance
weighs a sixteenth. C2's bottom plates (VSS) are joined between the caps, where the VSS port is.
The two resonators' nodes are kept apart by VSS: the Metal4 shield under each strap, fences (|)
between the A and B quarters, lines between the tracks and between the capacitors.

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
from tatra.layout.pcells import STACK, box, place, snap, um, via_stack

CELL = "negres"
# the common-centroid row, left to right: device of each slot (split devices appear four times)
ROW = ("XMD1", "XM2A", "XM2B", "XM2B", "XM2A", "XM1A", "XM1B", "XM1B", "XM1A", "XM3",
       "XM1B", "XM1A", "XM1A", "XM1B", "XM2B", "XM2A", "XM2A", "XM2B", "XMD2")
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
PIECES = 4
# each generator's side of the cell: its S strap, C1 and C2 lie over the left (A) or right (B) half
SIDE = {"S1": "A", "S2": "B"}
# tracks under the row: S2 on the inner one (T1), S1 on the outer one (T2), VSS shields beside them
TRACK_OF = {"S1": "T2", "S2": "T1", "VDD": "VDD"}

# Spacings in um.
SLOT_GAP = 0.8            # Activ to Activ between row slots
FENCE_GAP = 1.6           # ... between an A and a B generator quarter, with a VSS fence in it
RF_TRACK = 1.6            # width of the N1, N2, T1, T2 and VDD tracks
DC_TRACK = 1.0            # width of the NB track (gates only)
SHIELD = 1.0              # VSS lines beside the N and S tracks. Side by side the tracks coupled the
                          # two resonators by 14 fF (Magic), on top of C12; shielded, 3.7 fF
TRACK_SPACE = 0.6         # Metal2/Metal3 space between tracks (Mn.e asks 0.24 between wide lines)
ROW_TO_TRACK = 0.6        # Activ edge (or gate strap) to the first track
LINK_SPACE = 0.4          # a far quarter's Metal3 link to the track ends and shield it passes
LINK_INSET = 0.5          # the link's Metal3 kept this far inside its quarter, off the near quarters' stacks
SHIELD_SPACE = 0.6        # the Metal4 shield under a strap to the stacks that rise through it (Mn.f)
TAIL_LINE = 0.4           # Metal2 line of an S track where it carries only tail current (DC)
VSS_STRIP = 0.6           # Metal1 width of a mirror device's source strip below the row
DRAIN_CLEAR = 0.3         # ... starting this far below Activ, clear of the drain strips' ends
RING_WIDTH = 1.12         # ptap1 bars: 3 contacts across
RING_TO_ROW = 1.5         # dummy Activ to the ring's inner edge
RING_TO_TRACK = 0.8       # outermost gate track to the ring's inner edge
VSS_BAND = 4.0            # Metal2-Metal4 band of the VSS sources, above the ring's bottom bar: the mirror's
                          # return, along which the tails' sources would rise above the reference's
RING_TO_C1 = 4.0          # ring outer edge to C1's Metal5 plate: the S landing (TopVia1 rows) lies between
LANDING_FROM_RING = 0.3   # the landing's Metal5 starts this far above the ring
RING_TO_C2 = 1.0          # ring outer edge to C2's Metal5 plate
CAP_GAP = 3.0             # Metal5 plate to Metal5 plate of the A and B capacitors, bridged for VSS
VSS_LINE = 2.0            # TopMetal1 VSS line between the A and B capacitors' top plates
VSS_COLUMN = 6.0          # Metal5 from the VSS band down to the C2 bridge, centred on the cell
TM1_SPACE = 1.64          # TM1.b
TM1_WIDEST = 28.0         # a TopMetal1 strap column at most this wide (Slt.c: 30 um without slits)
N_STRAP = 5.0             # TopMetal1 from C1's top plate down to the N track, outside the S strap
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
STRIP_VIA_MARGIN = 0.1    # a generator's Via1 column ends this far inside the finger
MIN_FINGER_UM = 0.3       # below this the kit's nmos PCell offsets its diffusion from the contacts
# first guesses of the kit's via_stack pitches; _fitted_stack shrinks the arrays until they fit
VIA_PITCH = 0.41
TOPVIA_PITCH = 0.84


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
        if ng % PIECES:
            raise design.DesignError(f"{part}.ng: {ng} is not a multiple of {PIECES}; the common-centroid row "
                                     f"splits each {part} into {PIECES} equal quarters")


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
        ng = table["ng"] // PIECES if device in SPLIT else table["ng"]
        cells[device] = mos(PART[device], ng)
    widths = [pcells.layer_bbox(cells[device], "Activ").width() for device in ROW]
    slots, x = [], 0.0
    middle = len(ROW) // 2
    for index, device in enumerate(ROW):
        slots.append(Slot(device, cells[device], snap(x), mirror=index > middle))
        x += widths[index] + (FENCE_GAP if _facing(ROW, index) else SLOT_GAP)
    # the right half mirrors the left exactly about the reference's centre
    centre = slots[middle].x + widths[middle] / 2
    for index in range(middle + 1, len(ROW)):
        twin = slots[len(ROW) - 1 - index]
        slots[index].x = snap(2 * centre - twin.x - twin.width)
    for slot in slots:
        place(top, slot.cell, slot.trans.disp.x, 0, mirror_x=slot.mirror)
    # VSS fences between an A and a B generator quarter, whose edge sources are S1 and S2: Metal2
    # to Metal4, tied to the shield under the straps
    for index in range(len(ROW) - 1):
        if _facing(ROW, index):
            gap = (slots[index].x + slots[index].width, slots[index + 1].x)
            activ = pcells.layer_bbox(slots[index].cell, "Activ")
            fence = _fitted_stack(layout, "Metal2", "Metal4", 1.0, activ.height() - 2 * STRIP_VIA_MARGIN,
                                  columns=1)
            place(top, fence, snap(sum(gap) / 2), snap(activ.center().y))
    row_left, row_right = slots[0].x, slots[-1].x + slots[-1].width
    activ_top = max(pcells.layer_bbox(slot.cell, "Activ").top for slot in slots)

    # --- tracks: y ranges of each net's line -------------------------------------------------
    tracks = {}
    y = -ROW_TO_TRACK
    for net, width in (("VDD", RF_TRACK), ("VSS_V", SHIELD), ("T1", RF_TRACK), ("VSS_S", SHIELD),
                       ("T2", RF_TRACK)):
        tracks[net] = (snap(y - width), snap(y))
        y -= width + TRACK_SPACE
    vss_band = (snap(y - VSS_BAND), snap(y))
    y = activ_top + M1_STRAP[1] + ROW_TO_TRACK
    for net, width in (("VSS_G", SHIELD), ("N1", RF_TRACK), ("VSS_N", SHIELD), ("N2", RF_TRACK),
                       ("VSS_B", SHIELD), ("NB", DC_TRACK)):
        tracks[net] = (snap(y), snap(y + width))
        y += width + TRACK_SPACE
    track_mid = {net: snap((low + high) / 2) for net, (low, high) in tracks.items()}
    vss_mid = snap((vss_band[0] + vss_band[1]) / 2)

    # --- each slot: strips, gate strap and stubs; a generator's source strips rise to Metal2 ----
    pad_1x2 = via_stack(layout, "Metal1", "Metal2", 1, 2)
    pad_2x2 = via_stack(layout, "Metal1", "Metal2", 2, 2)
    vss_pad = _fitted_stack(layout, "Metal1", "Metal2", 1.0, VSS_BAND - 0.2, columns=1)
    # strip pitch of each device (its source/drain strips), to size the wide VSS strips
    part_pitch = {}
    for device, cell in cells.items():
        centres = sorted(b.center().x for b in pcells.layer_boxes(cell, "Metal1")
                         if b.bottom <= pcells.layer_bbox(cell, "Activ").bottom + 0.001)
        part_pitch[device] = min((b - a for a, b in zip(centres, centres[1:])), default=0.0)
    spans = {net: [] for net in ("VDD", "N1", "N2", "NB")}
    reach = {"T1": [], "T2": []}       # (kind, left, right) of what each S track joins
    keepout = {net: [] for net in tracks}
    strap_pads = {"A": [], "B": []}    # TopMetal1 pads under each S strap
    rising = {"A": [], "B": []}        # Metal4 pads of the stacks that rise through each strap's shield
    crossings = []                     # x ranges of the Metal3 links that cross the shield to T2
    links = []                         # x ranges of all Metal3 links (they cross the VDD track)
    for slot in slots:
        gate, drain, source = NETS[slot.device]
        generator = PART[slot.device] == "generator"
        trans = slot.trans
        activ = pcells.layer_bbox(slot.cell, "Activ")
        fingers = pcells.layer_boxes(slot.cell, "GatPoly")
        strips = [s for s in pcells.layer_boxes(slot.cell, "Metal1") if s.bottom <= activ.bottom + 0.001]
        up = activ.top
        joined = []           # strips that join the gate strap
        columns = []          # a generator's source strips, as world x
        for number, strip in enumerate(strips):
            net = source if number % 2 == 0 else drain
            strip_x = snap(strip.transformed(trans).center().x)
            if generator and net == source:
                columns.append(strip_x)
                continue
            local = []
            if net != "NB":
                low = vss_mid if net == "VSS" else track_mid[TRACK_OF[net]]
                local.append(kdb.DBox(strip.left, low, strip.right, activ.bottom))
                if net == "VSS" and part_pitch[slot.device] - (VSS_STRIP + strip.width()) / 2 >= 0.18:
                    # the mirror's sources: their drop to the band would lower the tails' Vgs
                    # against the reference's, so they run down wide (M1.b to the drains beside)
                    half = VSS_STRIP / 2
                    local.append(kdb.DBox(strip.center().x - half, low, strip.center().x + half,
                                          activ.bottom - DRAIN_CLEAR))
            if net == gate:      # diode (XM3 drain) and dummies: strip joins the gate strap
                local.append(kdb.DBox(strip.left, activ.top, strip.right, up + M1_STRAP[1]))
                joined.append(strip)
            for shape in local:
                box(top, "Metal1", *_edges(shape.transformed(trans)))
            if net != "NB":
                place(top, vss_pad if net == "VSS" else pad_1x2, strip_x, low)
                if net == "VDD":
                    spans["VDD"].append(strip_x)
                elif net != "VSS":
                    reach[TRACK_OF[net]].append(("tail", strip_x - 0.6, strip_x + 0.6))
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
        if gate != "VSS":
            stubs = max(1, round(activ.width() / STUB_PITCH))
            for number in range(stubs):
                stub_x = activ.left + activ.width() * (number + 0.5) / stubs
                stub = kdb.DBox(stub_x - GATE_STUB / 2, up + M1_STRAP[0], stub_x + GATE_STUB / 2,
                                track_mid[gate] + 0.35)
                stub = stub.transformed(trans)
                box(top, "Metal1", *_edges(stub))
                place(top, pad_2x2, snap(stub.center().x), track_mid[gate])
                spans[gate].append(snap(stub.center().x))
        if not generator:
            continue

        # the generator quarter's source: Via1 along every source strip, a Metal2 bar over them
        column = _fitted_stack(layout, "Metal1", "Metal2", 1.0, activ.height() - 2 * STRIP_VIA_MARGIN,
                               columns=1)
        column_y = snap(activ.center().y)
        for strip_x in columns:
            place(top, column, strip_x, column_y)
        pad = pcells.layer_bbox(column, "Metal2")
        bar = kdb.DBox(min(columns) + pad.left, column_y + pad.bottom, max(columns) + pad.right,
                       column_y + pad.top)
        box(top, "Metal2", *_edges(bar))
        slot_side = "A" if bar.center().x < centre else "B"
        track = TRACK_OF[source]
        if SIDE[source] == slot_side:
            # near quarter: a full stack into its S strap over it, another from its track below
            low, high = tracks[track]
            for stack_y, stack in ((bar.center().y, _fitted_stack(layout, "Metal2", "TopMetal1", bar.width(),
                                                                  bar.height())),
                                   (track_mid[track], _fitted_stack(layout, "Metal2", "TopMetal1", bar.width(),
                                                                    high - low))):
                at = kdb.DVector(snap(bar.center().x), snap(stack_y))
                place(top, stack, at.x, at.y)
                for layer_name, pads in (("TopMetal1", strap_pads), ("Metal4", rising)):
                    pads[slot_side].append(pcells.layer_bbox(stack, layer_name).moved(at))
            keepout[track].append((bar.left - 0.3, bar.right + 0.3))
            reach[track].append(("feed", bar.left, bar.right))
        else:
            # far quarter: a Metal3 link from its bar down to its S track, over the VDD track
            link = kdb.DBox(bar.left + LINK_INSET, tracks[track][0], bar.right - LINK_INSET, bar.top)
            join = _fitted_stack(layout, "Metal2", "Metal3", link.width(), bar.height())
            place(top, join, snap(bar.center().x), snap(bar.center().y))
            box(top, "Metal3", *_edges(link))
            links.append((link.left, link.right))
            reach[track].append(("link", link.left, link.right))
            if track == "T2":
                crossings.append((link.left - LINK_SPACE, link.right + LINK_SPACE))
    crossings = _merged(crossings)

    # --- the S straps' x ranges and the N straps beside them ---------------------------------
    strap_x = {}
    for side, pads in strap_pads.items():
        strap_x[side] = (snap(min(p.left for p in pads)), snap(max(p.right for p in pads)))
    n_strap_x = {"A": (strap_x["A"][0] - TM1_SPACE - N_STRAP, strap_x["A"][0] - TM1_SPACE),
                 "B": (strap_x["B"][1] + TM1_SPACE, strap_x["B"][1] + TM1_SPACE + N_STRAP)}
    n_strap_x = {side: (snap(left), snap(right)) for side, (left, right) in n_strap_x.items()}

    # --- guard ring: four ptap1 bars whose corner squares coincide ---------------------------
    def bar_length(span: float) -> float:
        count = max(2, -int(-(span - BAR_END) // CONT_PITCH))
        return round(count * CONT_PITCH + BAR_END, 3)

    ring_bottom = snap(vss_band[0] - 0.18 - RING_WIDTH)  # VSS pads clear of the bar's Metal1
    ring_height = bar_length(tracks["NB"][1] + RING_TO_TRACK + RING_WIDTH - ring_bottom)
    inner_half = max((row_right - row_left) / 2 + RING_TO_ROW,
                     max(abs(x - centre) for pair in n_strap_x.values() for x in pair) + 1.0)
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

    # --- capacitors: C1 above the ring, C2 below, A left and B right of the centre ----------
    c1, c2 = values["c1"], values["c2"]
    cap1 = pcells.variant(layout, "cmim", w=um(c1["w_m"]), l=um(c1["l_m"]))
    cap2 = pcells.variant(layout, "cmim", w=um(c2["w_m"]), l=um(c2["l_m"]))
    plate1, plate2 = pcells.layer_bbox(cap1, "Metal5"), pcells.layer_bbox(cap2, "Metal5")
    top1, top2 = pcells.layer_bbox(cap1, "TopMetal1"), pcells.layer_bbox(cap2, "TopMetal1")
    cap1_y = snap(ring.top + RING_TO_C1 - plate1.bottom)
    cap2_y = snap(ring.bottom - RING_TO_C2 - plate2.top)
    caps = {}
    for side, sign in (("A", -1), ("B", 1)):
        for name, cell, plate, y0 in (("C1", cap1, plate1, cap1_y), ("C2", cap2, plate2, cap2_y)):
            plate_top = top1 if name == "C1" else top2
            if sign < 0:
                x0 = snap(centre - max(CAP_GAP / 2 + plate.right, VSS_LINE / 2 + TM1_SPACE + plate_top.right))
            else:
                x0 = snap(centre + max(CAP_GAP / 2 - plate.left, VSS_LINE / 2 + TM1_SPACE - plate_top.left))
            place(top, cell, x0, y0)
            caps[name + side] = (x0, y0)

    # --- S straps (TopMetal1): C2's top plate at the foot, C1's bottom plate through the landing;
    #     N straps (TopMetal1) from C1's top plate down to the N tracks ----------------------------
    for side, gate in (("A", "N1"), ("B", "N2")):
        left, right = strap_x[side]
        c1_plate = plate1.moved(*caps["C1" + side])
        c1_top = top1.moved(*caps["C1" + side])
        c2_top = top2.moved(*caps["C2" + side])
        landing_top = snap(c1_top.bottom - TM1_SPACE)
        foot = snap(c2_top.top - 1.0)
        landing = kdb.DBox(left, ring.top + LANDING_FROM_RING, right, c1_plate.bottom + 0.6)
        box(top, "Metal5", *_edges(_reach(landing, c1_plate)))
        # a strap wider than Slt.c allows is drawn as columns, split between the stacks it carries
        for c_left, c_right in _columns((left, right), [(p.left, p.right) for p in strap_pads[side]]):
            box(top, "TopMetal1", c_left, foot, c_right, landing_top)
            if c_right < c2_top.left + 1.0 or c_left > c2_top.right - 1.0:   # a narrow C2 beside it
                box(top, "TopMetal1", *_edges(_reach(kdb.DBox(c_left, foot, c_right, c2_top.top), c2_top)))
            vias = _fitted_stack(layout, "Metal5", "TopMetal1", c_right - c_left,
                                 landing_top - landing.bottom, top_fits=True)
            place(top, vias, snap((c_left + c_right) / 2), snap((landing.bottom + landing_top) / 2))

        n_left, n_right = n_strap_x[side]
        n_mid = snap((n_left + n_right) / 2)
        n_stack = _fitted_stack(layout, "Metal2", "TopMetal1", N_STRAP - 1.0, RF_TRACK)
        place(top, n_stack, n_mid, track_mid[gate])
        keepout[gate].append((n_mid - N_STRAP / 2, n_mid + N_STRAP / 2))
        spans[gate] += [n_left + 0.6, n_right - 0.6]
        n_pad = pcells.layer_bbox(n_stack, "TopMetal1").moved(n_mid, track_mid[gate])
        into_plate = c1_top.bottom + min(2.0, c1_top.height())
        box(top, "TopMetal1", n_left, n_pad.bottom, n_right, into_plate)
        if n_left < c1_top.left or n_right > c1_top.right:        # the plate lies beside the strap
            box(top, "TopMetal1", *_edges(_reach(kdb.DBox(n_left, c1_top.bottom, n_right, into_plate), c1_top)))
        pin_y = snap(c1_top.bottom - 0.7)
        pcells.label(top, "TopMetal1", gate, kdb.DBox(n_mid - 1.0, pin_y - 0.5, n_mid + 1.0, pin_y + 0.5))

    # --- Metal4 VSS shield under each S strap, from the VSS band up over the N tracks: the strap
    #     would otherwise couple its S node to the other generator's far quarters, track and gate ---
    for side, (left, right) in strap_x.items():
        shield = kdb.Region(kdb.DBox(left, vss_band[0], right, tracks["N2"][1] + 0.5).to_itype(layout.dbu))
        for pad in rising[side]:
            shield -= kdb.Region(pad.enlarged(SHIELD_SPACE, SHIELD_SPACE).to_itype(layout.dbu))
        top.shapes(pcells.layer(layout, "Metal4")).insert(shield)

    # --- VSS: band over the ring's bottom bar, down to the C2 plates joined at the centre ------
    band = kdb.DBox(ring.left + 0.2, ring_metal1[0], ring.right - 0.2, vss_band[1])
    for metal in ("Metal2", "Metal3", "Metal4"):
        box(top, metal, *_edges(band))
    ring_via = via_stack(layout, "Metal1", "Metal2", max(1, int((ring.width() - 2.0) // 0.41)), 2)
    place(top, ring_via, snap(ring.center().x), snap((ring_metal1[0] + ring_metal1[1]) / 2))
    _via_rows(top, layout, band.left + 0.3, band.right - 0.3, vss_mid, [], "Metal4")
    column = kdb.DBox(centre - VSS_COLUMN / 2, vss_band[0], centre + VSS_COLUMN / 2, vss_band[1])
    down = _fitted_stack(layout, "Metal4", "Metal5", column.width(), column.height())
    place(top, down, snap(centre), snap(column.center().y))
    c2a, c2b = plate2.moved(*caps["C2A"]), plate2.moved(*caps["C2B"])
    box(top, "Metal5", column.left, c2a.top - 1.0, column.right, column.top)
    bridge = kdb.DBox(c2a.right - 0.5, c2a.bottom, c2b.left + 0.5, c2a.top)
    box(top, "Metal5", *_edges(bridge))
    pcells.label(top, "Metal5", "VSS", kdb.DBox(centre - 0.5, bridge.center().y - 0.5, centre + 0.5,
                                                bridge.center().y + 0.5))
    # a TopMetal1 VSS line between the A and B halves, from C2's plates up past C1's: it takes the
    # sideways coupling of S1 to S2 (C2's top plates, the straps) and of N1 to N2 (C1's top plates)
    c1_top_edge = top1.moved(*caps["C1A"]).top
    box(top, "TopMetal1", centre - VSS_LINE / 2, bridge.bottom, centre + VSS_LINE / 2, c1_top_edge)
    drop = _fitted_stack(layout, "Metal5", "TopMetal1", VSS_LINE, bridge.height() - 2.0, top_fits=True)
    place(top, drop, snap(centre), snap(bridge.center().y))
    # and on Metal5 between C1's bottom plates and the S landings (Mn.f: 0.6 from the wide plates)
    c1a, c1b = plate1.moved(*caps["C1A"]), plate1.moved(*caps["C1B"])
    line5 = min(VSS_LINE, c1b.left - c1a.right - 1.2)
    if line5 >= 0.62:      # wide enough for a TopVia1 in Metal5
        spine = kdb.DBox(centre - line5 / 2, vss_band[1], centre + line5 / 2, c1a.top)
        box(top, "Metal5", *_edges(spine))
        upper = kdb.DBox(spine.left, ring.top, spine.right, spine.top)
        tie = _fitted_stack(layout, "Metal5", "TopMetal1", line5, upper.height() - 2.0, top_fits=True)
        place(top, tie, snap(centre), snap(upper.center().y))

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
    # the VDD port where the two generators' drain currents meet, at the row centre
    pcells.label(top, "Metal2", "VDD", kdb.DBox(centre - 0.4, tracks["VDD"][0], centre + 0.4,
                                                 tracks["VDD"][1]))

    # --- the tracks themselves ------------------------------------------------------------
    shield_via = via_stack(layout, "Metal1", "Metal2", 2, 2)
    inside = (ring.left + 0.2, ring.right - 0.2)
    rails = [(ring.left, ring.left + RING_WIDTH + 0.3), (ring.right - RING_WIDTH - 0.3, ring.right)]
    for net, (low, high) in tracks.items():
        mid = (low + high) / 2
        if net.startswith("VSS"):
            # shields reach over the ring's side bars and via onto them; VSS_S leaves gaps where
            # the far quarters' links pass to T2, VSS_V lies under them on Metal2 alone
            pieces = _split(inside, crossings if net == "VSS_S" else [])
            for left, right in pieces:
                touching = [x for x in (ring.left + RING_WIDTH / 2, ring.right - RING_WIDTH / 2)
                            if left < x < right]
                if not touching:
                    continue     # an island would float: the tracks beside it are of one net there
                for x in touching:
                    place(top, shield_via, snap(x), track_mid[net])
                box(top, "Metal2", left, low, right, high)
                if net != "VSS_V":
                    box(top, "Metal3", left, low, right, high)
                    _via_rows(top, layout, left + 0.3, right - 0.3, mid, rails)
            continue
        if net in reach:
            wide, narrow = _s_track(reach[net], centre, SIDE["S1" if net == "T2" else "S2"])
            for left, right in narrow:
                box(top, "Metal2", left, mid - TAIL_LINE / 2, right, mid + TAIL_LINE / 2)
            pieces = [wide]
        else:
            if not spans[net]:
                continue
            pieces = [(min(spans[net]) - 0.6, max(spans[net]) + 0.6)]
        for left, right in pieces:
            box(top, "Metal2", left, low, right, high)
            if net == "NB":
                continue
            doubled = [(left, right)]
            if net == "VDD":     # the links cross VDD on Metal3
                doubled = _split((left, right), [(a - LINK_SPACE - 0.2, b + LINK_SPACE + 0.2) for a, b in links])
            for d_left, d_right in doubled:
                if d_right - d_left < 1.0:
                    continue
                box(top, "Metal3", d_left, low, d_right, high)
                _via_rows(top, layout, d_left + 0.3, d_right - 0.3, mid, keepout[net])

    # the cell's origin at its lower-left corner
    bbox = top.dbbox()
    top.transform(kdb.DTrans(kdb.DVector(-snap(bbox.left), -snap(bbox.bottom))))
    return top


def _s_track(reach: list[tuple[str, float, float]], centre: float, side: str):
    """Pieces of an S track: the wide one from the near feed closest to the centre across to the
    farthest far quarter (generator current), and narrow Metal2 lines to the tails (DC only): on
    the far side on from that quarter, on the strap's own side from its outer feed."""
    sign = -1 if side == "A" else 1
    own = lambda left, right: ((left + right) / 2 - centre) * sign > 0
    feeds = sorted((item for item in reach if item[0] == "feed"), key=lambda item: abs(item[1] + item[2] - 2 * centre))
    links = [item for item in reach if item[0] == "link"]
    tails = [item for item in reach if item[0] == "tail"]
    wide_items = feeds[:1] + links
    wide = (min(item[1] for item in wide_items), max(item[2] for item in wide_items))
    narrow = []
    far_tails = [item for item in tails if not own(item[1], item[2])]
    if far_tails:
        narrow.append((min([wide[0]] + [item[1] for item in far_tails]),
                       max([wide[1]] + [item[2] for item in far_tails])))
    own_tails = [item for item in tails if own(item[1], item[2])]
    if own_tails:
        outer = feeds[-1]
        narrow.append((min([outer[1] + 0.3] + [item[1] for item in own_tails]),
                       max([outer[2] - 0.3] + [item[2] for item in own_tails])))
    return wide, narrow


def _facing(row: tuple[str, ...], index: int) -> bool:
    """Slots index and index + 1 are quarters of the two different generators."""
    pair = row[index:index + 2]
    return len(pair) == 2 and all(PART[device] == "generator" for device in pair) and pair[0] != pair[1]


def _columns(extent: tuple[float, float], keep: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """`extent` cut into columns at most TM1_WIDEST wide by gaps of TM1_SPACE that miss the x
    ranges in `keep`; each gap in the middle of a free stretch, the one nearest the column's centre."""
    left, right = extent
    if right - left <= TM1_WIDEST:
        return [extent]
    free = _split(extent, keep)
    cuts = [snap((a + b) / 2) for a, b in free if b - a >= TM1_SPACE + 0.02 and a > left and b < right]
    if not cuts:
        return [extent]
    cut = min(cuts, key=lambda x: abs(x - (left + right) / 2))
    return (_columns((left, snap(cut - TM1_SPACE / 2)), keep)
            + _columns((snap(cut + TM1_SPACE / 2), right), keep))


def _edges(shape: kdb.DBox) -> tuple[float, float, float, float]:
    return shape.left, shape.bottom, shape.right, shape.top


def _reach(shape: kdb.DBox, target: kdb.DBox, overlap: float = 1.0) -> kdb.DBox:
    """`shape` stretched sideways until it overlaps `target` by `overlap` um."""
    left, right = shape.left, shape.right
    if right < target.left + overlap:
        right = target.left + overlap
    if left > target.right - overlap:
        left = target.right - overlap
    return kdb.DBox(left, shape.bottom, right, shape.top)


def _merged(ranges: list[tuple[float, float]]) -> list[tuple[float, float]]:
    merged = []
    for low, high in sorted(ranges):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def _split(extent: tuple[float, float], cuts: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """The parts of the x range `extent` outside the ranges `cuts`."""
    pieces, start = [], extent[0]
    for low, high in _merged(cuts):
        if low > start:
            pieces.append((start, min(low, extent[1])))
        start = max(start, high)
    if start < extent[1]:
        pieces.append((start, extent[1]))
    return [(left, right) for left, right in pieces if right > left]


def _fitted_stack(layout: kdb.Layout, bottom: str, top: str, width: float, height: float,
                  columns: int | None = None, top_fits: bool = False) -> kdb.Cell:
    """The kit's via_stack from `bottom` to `top` with the most cuts whose metal pads below
    TopMetal1 (and TopMetal1's too, if top_fits) lie within width x height um."""
    lower = STACK.index(bottom)
    checked = [name for name in STACK[lower:STACK.index(top) + 1]
               if name not in ("TopMetal1", "TopMetal2") or (top_fits and name == top)]
    has_top_vias = top in ("TopMetal1", "TopMetal2")
    vn = [columns or max(1, int((width - 0.29) / VIA_PITCH) + 1), max(1, int((height - 0.29) / VIA_PITCH) + 1)]
    margin = 1.04 if top_fits else 0.52      # TopMetal1 (0.42 a side) or Metal5 (0.10) around TopVia1
    vt = [max(1, int((width - margin) / TOPVIA_PITCH) + 1), max(1, int((height - margin) / TOPVIA_PITCH) + 1)]
    while True:
        cell = via_stack(layout, bottom, top, vn[0], vn[1], vt[0], vt[1])
        over = [0, 0]
        for name in checked:
            pad = pcells.layer_bbox(cell, name)
            over[0] = max(over[0], pad.width() - width)
            over[1] = max(over[1], pad.height() - height)
        if over[0] <= 1e-6 and over[1] <= 1e-6:
            return cell
        for axis in (0, 1):
            if over[axis] <= 1e-6:
                continue
            top_extent = _cut_extent(cell, "TopVia1", axis) + (0.84 if top_fits else 0.2)
            if has_top_vias and top_extent - (width, height)[axis] > 1e-6 and vt[axis] > 1:
                vt[axis] -= 1
            elif vn[axis] > 1 and lower < STACK.index("Metal5"):
                vn[axis] -= 1
            elif has_top_vias and vt[axis] > 1:
                vt[axis] -= 1
            else:
                return cell     # the smallest stack; the caller's box is below one cut


def _cut_extent(cell: kdb.Cell, name: str, axis: int) -> float:
    extent = pcells.layer_bbox(cell, name)
    if extent.empty():
        return 0.0
    return extent.width() if axis == 0 else extent.height()


def _via_rows(top: kdb.Cell, layout: kdb.Layout, left: float, right: float, y: float,
              keepout: list[tuple[float, float]], upper: str = "Metal3") -> None:
    """Via arrays (2 rows) from Metal2 up to `upper` between left and right, skipping the x ranges
    in keepout."""
    edges = sorted(keepout)
    start = left
    for low, high in edges + [(right, right)]:
        stop = min(low, right)
        columns = int((stop - start - 0.1) // 0.41)
        if columns >= 1:
            place(top, via_stack(layout, "Metal2", upper, columns, 2), snap((start + stop) / 2), snap(y))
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
