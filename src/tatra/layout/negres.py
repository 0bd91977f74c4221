"""Layout of cell negres: the two capacitive-feedback generators, their tail DACs, bias and supply node (um).

Floor plan (architecture section 5):

    +---------+                     C1A (N1 over S1)  |VSS|  C1B (N2 over S2)                    +---------+
    |         |            N1 strap   S1 landing            S2 landing   N2 strap                |         |
    |   XCS   |   +-- ptap1 guard ring (VSS) ------------------------------------------+         |   XCS   |
    |         |   | RGA  gate tracks: VSS | G1 | VSS | G2 | VSS                  RGB   |         |         |
    |         |   |      D A|B B|A|B A|A B D          (generator row, L 130 nm)        |  XRREF  |         |  XRS
    +=========+====riser tracks: VNR | VSS | T1 (S2) | VSS | T2 (S1)              riser==========+=========+==||== VDD
    |         |   |  - - ptap1 tie - - - - - - - - - - - - - - - - - - - - - - - - -   | VNR->   |         |
    |   XCS   |   |  QT lines of the upper DAC row's bits          +-------+-------+   | ST0 |   |   XCS   |
    |         |   |  switches over their current sources (L 130nm) |       |       |   |     |   |         |
    |         |   |  S1 | VSS | S2 | VSS | DA.. | VSS | DB.. | VSS |  C2A  |  C2B  |   |     |   |         |
    |         |   |  D3  current sources, base, R at the centre D4 |  S1   |  S2   |   |     |   |         |
    |         |   |  - - ptap1 tie under the NB line - - - - - - - | over  | over  | - -+    |   |         |
    |         |   |  D3  the lower DAC row, mirrored in y       D4 |  VSS  |  VSS  |   ||    |   |         |
    |         |   |  ... S lines, switches, QT lines               +-------+-------+   ||    |   |         |
    |         |   |        D5  XMS0 | XMS1  D6   (tracking stack, L 300 nm)            ||    |   |         |
    |         |   |        tracks: ST1 | NB  - - - - - - - - - - - - - - - - - - - - - -+    |   |         |
    |         |   |                      ST0 - - - - - - - - - - - - - - - - - - - - - ------+   |         |
    |         |   |  - - ptap1 tie - - - - - - - - - - - - - - - - - - - - - - - - -   |         |         |
    |         |   |        D5  XMS0 | XMS1  D6   (the stack's second row)              |         |         |
    |         |   |        tracks: ST1 | NB | ST0, on Metal3 up to the first row's     |         |         |
    |         |   |  VSS band over the ring's bottom side                              |         |         |
    +---------+   +--------------------------------------------------------------------+         +---------+
    QT0.. at the left edge; over the rows' left and right halves the S1 and S2 straps (TopMetal1),
    a Metal4 VSS shield under each; = the VNR straps (TopMetal1); cap_cmim: TopMetal1 plate first

The generator row holds XM1A (A) and XM1B (B) in quarters, its right half the left one mirrored with
A and B swapped: each generator has one outer, one inner and two middle quarters, and every wire of
one has its mirror image in the other's. The DAC rows hold the mirror outputs (base XM2x and bit n
XM2x<n>) in halves mirrored about the centre, A's beside B's, so each device's gate centroid lies at
the centre; a device of odd finger count keeps one finger over, placed next to the centre, A's on
the left and B's on the right (so is a one-finger LSB). Each bit's switch XSWx<n> is split the same
way and sits over its current source. The reference XM3 and the dummies are shared between rows.
The tracking stack (XMS0 on the rppd's foot ST0 down to the last on NB) lies under the DAC in as
many rows as keep it within the rows above, so it never widens the ring; each diode's fingers are
shared evenly between the rows, and in each row the diodes are mirrored as in a single one. Every
row has its own tracks, and under them a substrate tie that takes its dummies (under the last row,
the VSS band); each node's tracks are joined on a Metal3 line. Without reference.stack the rows are
left out and XRREF's foot is NB.

Seen at its port a generator is a series negative resistance, and any series resistance in its
loop (N -> C1 -> S -> C2 -> VSS, and S -> source fingers) adds against it. So each generator's S
node is one TopMetal1 strap over its half of the rows: C2, over the DAC right under the generator's
tracks, has its top plate in that strap and its bottom plate on the Metal4 shield under it; C1's
bottom plate reaches the strap through a TopVia1 array in the landing between the ring and C1, and
the generator's own quarters under it (the near ones) rise straight into it through full via stacks.
The quarters under the other strap (the far ones) reach their S node through Metal3 links and the
Metal2/Metal3 tracks under the row; each carries a quarter of the current, so its resistance
weighs a sixteenth. Those links go on down on Metal3 to the DAC's S lines, which carry only DC. C2's
bottom plates (VSS) are joined between the caps, where the VSS port is. The gate rppd RGx sits at
the end of its gate track under the N strap, so only gate current flows in it. The two resonators'
nodes are kept apart by VSS: the Metal4 shield under each strap, fences (|) between the A and B
quarters, lines between the tracks and between the capacitors.

The drains and XRREF's top sit on their own supply node VNR, the track under the generator row. The
whole drain current runs along it to its ends, so it is 6 um wide on Metal2 and Metal3, with Metal1
under it between the drains: about 0.25 ohm from the drains to the decaps, a tenth of theirs at
1.9 GHz. At each end, between the row and the ring (which leaves 6 um there), the track rises
through a full via stack to a TopMetal1 strap that runs out over the ring into the gap between a
column's two decaps XCS, so every decap's top plate lies on a strap about 9 um wide; the bottom
plates return to the Metal4 shields on a Metal4 wing under the first column. The right side takes
the odd decap, and more than two a side go into further columns outwards. The XRS bars stand upright
beyond the right column, the VDD port on their far ends: they carry the whole drain current, which
reaches the left half along the track.

    PYTHONPATH=src python -m tatra.layout.negres designs/negres.yaml -o build/negres/negres.gds [--force]
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from tatra import design
from tatra.layout import pcells, ring as guard, row, stack
from tatra.layout.pcells import box, place, snap, um, via_stack
from tatra.layout.row import M1_STRAP, POLY_STRAP, Piece, Row, Slot
from tatra.layout.track import Tracks, columns, edges, merged, reach, split

CELL = "negres"
PIECES = 4                # generator quarters
SIDES = (("A", "N1", "G1", "S1"), ("B", "N2", "G2", "S2"))

# Spacings in um.
SLOT_GAP = 0.8            # Activ to Activ between row slots
FENCE_GAP = 1.6           # ... between an A and a B generator quarter, with a VSS fence in it
CENTRE_GAP = 6.0          # ... at the generator row's centre: the two S straps and the VSS line between
VNR_TRACK = 6.0           # the generators' drains, on their own supply node VNR
GATE_TRACK = 3.0          # the gate tracks run the row's length in series with the gate rppd
RF_TRACK = 1.6            # width of the T1 and T2 tracks
DC_TRACK = 1.0            # width of the NB track (gates only)
SHIELD = 1.0              # VSS lines beside the gate and S tracks. Side by side the tracks coupled the
                          # two resonators by 14 fF (Magic), on top of C12; shielded, 3.7 fF
TRACK_SPACE = 0.6         # Metal2/Metal3 space between tracks (Mn.e asks 0.24 between wide lines)
ROW_TO_TRACK = 0.6        # Activ edge (or gate strap) to the first track
S_LINE = 1.0              # the DAC's S lines (DC), wide enough for a stack into the strap
DA_LINE = 0.7             # a DAC bit's node between its current source and its switch, and a QT line
DAC_SHIELD = 0.5
DAC_SPACE = 0.4
VSS_SOURCE = 2.0          # the current sources' VSS line: its drop would skew them against the reference
LINK_SPACE = 0.4          # a far quarter's Metal3 link to the track ends and shield it passes
LINK_INSET = 0.5          # the link's Metal3 kept this far inside its quarter, off the near quarters' stacks
SHIELD_SPACE = 0.6        # the Metal4 shield under a strap to the stacks that rise through it (Mn.f)
VSS_STRIP = 0.6           # Metal1 width of a current source's source strip
DRAIN_CLEAR = 0.3         # ... starting this far beyond Activ, clear of the drain strips' ends
RING_TO_ROW = 1.5         # outermost Activ to the ring's inner edge
RING_TO_TRACK = 0.8       # outermost gate track to the ring's inner edge
VSS_BAND = 4.0            # Metal2-Metal4 band over the ring's bottom side, under the Metal4 shields
RING_TO_C1 = 4.0          # ring outer edge to C1's Metal5 plate: the S landing (TopVia1 rows) lies between
LANDING_FROM_RING = 0.3   # the landing's Metal5 starts this far above the ring
C2_SPACE = 0.6            # C2's Metal5 plate under the generator tracks' stacks (Mn.f)
S_DROP = 2.0              # Metal3 from a far quarter's link down to the DAC's S lines
CAP_GAP = 3.0             # Metal5 plate to Metal5 plate of the A and B capacitors, bridged for VSS
VSS_LINE = 2.0            # TopMetal1 VSS line between the A and B capacitors' top plates
TM1_SPACE = 1.64          # TM1.b
TM1_WIDEST = 28.0         # a TopMetal1 strap column at most this wide (Slt.c: 30 um without slits)
RISE_WIDEST = 24.0        # a near quarter's stacks into its S strap in columns at most this wide ...
RISE_GAP = 3.0            # ... this far apart, room for a slit in the strap and in the shield under it
N_STRAP = 5.0             # TopMetal1 from C1's top plate down to the gate rppd, outside the S strap
N_REACH = 20.0            # the N strap's part beside C1, up its side (Slt.c: under 30 um)
N_STACK = 2.4             # the stack that takes the N strap down to the gate rppd
N_STACK_SPACE = 0.3       # ... its pads to the gate track
RPPD_GAP = 1.0            # a gate rppd to the generator row's outermost quarter
RPPD_TO_RING = 2.0
PIN_OUT = 1.0             # QT lines end this far outside the ring, at the cell's left edge
RISER = 0.8               # width of the NB riser beside the ring, up from the stack's foot
RISER_FROM_RING = 0.4     # ... its space to the ring's outer edge
TIE = 0.78                # ptap1 bars across the ring, within LU.b's 20 um of every device
TIE_SPACE = 0.6           # ... to the tracks and rows beside them
MIDDLE_BAR = 0.4          # Metal1 joining a DAC column's strips on its middle track
M4_WIDEST = 28.0          # a Metal4 shield column at most this wide (Slt.c)
STRIP_VIA_MARGIN = 0.1    # a generator's Via1 column ends this far inside the finger
MIN_FINGER_UM = 0.3       # below this the kit's nmos PCell offsets its diffusion from the contacts
STACK_DROP = 1.0          # Metal3 joining a stack node's tracks in every row
RISER_SPACE = 0.6         # the ring's inner edge to a VNR riser
VNR_RISER = 6.0           # the narrowest VNR riser (at 0.3 um, beside a row as wide as the DAC's, it held a
                          # third of VNR's drop)
DECAP_SPACE = 2.0         # the ring (right: the reference rppd) to the first decap column's Metal5
DECAP_TIE = 8.0           # the Metal4 wing's reach under the first decap column
FEED_SPACE = 0.6          # the last decap column's Metal5 to the XRS bars' VNR stack (Mn.f)
FEED_STACK = 3.0          # width of the stacks at the XRS bars' two ends
HEAD_SPACE = 0.5          # an XRS end to the stack beside it; the two stacks' TopMetal1 then clear TM1.b
FEED_GAP = 1.0            # between two XRS bars


def nets(values: dict) -> dict[str, tuple[str, str, str]]:
    """Gate, drain and source of every MOS drawn (bulk is VSS throughout). The stack row's dummies
    XMD5 and XMD6 are the layout's own: LVS drops them as shorted."""
    gated = values.get("gate") is not None
    dac = values["dac"]
    table = {}
    for side, node, gate, source in SIDES:
        table[f"XM1{side}"] = (gate if gated else node, "VNR", source)
        if dac["base_ng"] > 0:
            table[f"XM2{side}"] = ("NB", source, "VSS")
        for bit in range(dac["bits"]):
            middle = f"D{side}{bit}"
            table[f"XM2{side}{bit}"] = ("NB", middle, "VSS")
            table[f"XSW{side}{bit}"] = (f"QT{bit}", source, middle)
    table["XM3"] = ("NB", "NB", "VSS")
    stack = values["reference"].get("stack")
    dummies = ("XMD1", "XMD2", "XMD3", "XMD4") if values.get("dac_dummy") else ("XMD1", "XMD2")
    if stack:
        for index in range(stack["count"]):
            node = f"ST{index}"
            table[f"XMS{index}"] = (node, node, f"ST{index + 1}" if index + 1 < stack["count"] else "NB")
        dummies += ("XMD5", "XMD6")
    for dummy in dummies:
        table[dummy] = ("VSS", "VSS", "VSS")
    return table


def check(values: dict) -> None:
    widths = [(part, "finger_w_m") for part in ("generator", "dac", "reference", "dummy", "dac_dummy")
              if values.get(part)] + [("dac", "switch_finger_w_m")]
    for part, key in widths:
        if values[part][key] * 1e6 < MIN_FINGER_UM - 1e-9:
            raise design.DesignError(f"{part}.{key}: {values[part][key]!r} is below {MIN_FINGER_UM} um, where "
                                     "the kit's nmos PCell can't contact a finger; allowed: 3e-07 and above")
    ng = values["generator"]["ng"]
    if ng % PIECES or ng == 0:
        raise design.DesignError(f"generator.ng: {ng} is not a positive multiple of {PIECES}; the common-centroid "
                                 f"row splits each generator into {PIECES} equal quarters")
    dac = values["dac"]
    if (dac["base_ng"] > 0) + dac["bits"] < 2:
        raise design.DesignError(f"dac.bits: {dac['bits']} with base_ng {dac['base_ng']} leaves fewer than two "
                                 "DAC devices a side; the layout spreads them over two rows")
    if values["reference"]["ng"] < 1:
        raise design.DesignError("reference.ng: 0; the reference diode needs a finger")
    stack = values["reference"].get("stack")
    if stack is not None:
        for key in ("count", "ng"):
            if stack[key] < 1:
                raise design.DesignError(f"reference.stack.{key}: 0 leaves the rppd's foot ST0 open; give the "
                                         "stack a diode of one finger or more, or drop the stack entry")
        if stack["finger_w_m"] * 1e6 < MIN_FINGER_UM - 1e-9:
            raise design.DesignError(f"reference.stack.finger_w_m: {stack['finger_w_m']!r} is below {MIN_FINGER_UM} "
                                     "um, where the kit's nmos PCell can't contact a finger; allowed: 3e-07 and above")
    gate = values.get("gate")
    if gate is not None and gate["rppd_b"] % 2:
        raise design.DesignError(f"gate.rppd_b: {gate['rppd_b']} puts both ends of the gate rppd on one side; "
                                 "the layout takes an even number of bends")
    supply = values["supply"]
    if supply["rppd_b"] % 2:
        raise design.DesignError(f"supply.rppd_b: {supply['rppd_b']} puts both ends of an XRS bar on one side; "
                                 "the layout takes an even number of bends")


@dataclass
class Drawing:
    layout: kdb.Layout
    cell: kdb.Cell
    slots: list[Slot]                       # every MOS piece, as placed before the origin moved
    rows: dict[str, list[Slot]]             # "generator", "dac upper", "dac lower", "switch upper", ...
    shift: kdb.DVector                      # where the origin moved: the cell's lower-left corner
    vnr: kdb.DBox                           # the drains' track, out to its risers
    decaps: list[kdb.DBox]                  # each decap's MIM
    feeds: list[tuple[kdb.DBox, kdb.DBox]]  # each XRS bar's ends (Metal1): VNR, VDD


@dataclass
class Pair:
    """One DAC row with its switches: the tracks on each side and the placed slots."""
    bits: list[int]
    gate_tracks: Tracks | None = None       # QT lines, on the switches' gate side
    strip_tracks: Tracks | None = None      # S, DA and VSS lines between switches and sources
    switches: list[Slot] = field(default_factory=list)
    sources: list[Slot] = field(default_factory=list)


def negres(layout: kdb.Layout, values: dict) -> kdb.Cell:
    """Draw cell negres from the design values (tatra.design.load_negres) into `layout`."""
    return draw(layout, values).cell


def draw(layout: kdb.Layout, values: dict) -> Drawing:
    check(values)
    top = layout.create_cell(CELL)
    net = nets(values)
    gated = values.get("gate") is not None
    gate_of = {side: gate if gated else node for side, node, gate, _ in SIDES}

    def mos(table: dict, ng: int, length: str = "l_m", width: str = "finger_w_m") -> kdb.Cell:
        return pcells.variant(layout, "nmos", model=table.get("model", "sg13_lv_nmos"),
                              w=um(table[width] * ng), l=um(table[length]), ng=str(ng))

    # --- generator row: D A B B A | B A A B D ---------------------------------------------
    generator, dummy = values["generator"], values["dummy"]
    quarter = mos(generator, generator["ng"] // PIECES)
    fingers = generator["ng"] // PIECES
    left = [Piece("XMD1", "XMD2", dummy["ng"], (mos(dummy, dummy["ng"]),))]
    for device, partner in (("XM1A", "XM1B"), ("XM1B", "XM1A"), ("XM1B", "XM1A"), ("XM1A", "XM1B")):
        left.append(Piece(device, partner, fingers, (quarter,)))
    generators = Row(left, None, lambda a, b: FENCE_GAP if _facing(a.device, b.device) else SLOT_GAP, CENTRE_GAP)
    gen_slots = generators.slots(0, 0.0)
    for slot in gen_slots:
        slot.nets = dict(zip(("gate", "drain", "source"), net[slot.device]))
    row.place_slots(top, gen_slots)
    activ_top = max(slot.activ.top for slot in gen_slots)

    above = Tracks(activ_top + M1_STRAP[1] + ROW_TO_TRACK, 1, TRACK_SPACE)
    for name, width in (("VSS_G", SHIELD), (gate_of["A"], GATE_TRACK), ("VSS_N", SHIELD), (gate_of["B"], GATE_TRACK),
                        ("VSS_B", SHIELD)):
        above.add(name, width)
    below = Tracks(-ROW_TO_TRACK, -1, TRACK_SPACE)
    for name, width in (("VNR", VNR_TRACK), ("VSS_V", SHIELD), ("T1", RF_TRACK), ("VSS_S", SHIELD), ("T2", RF_TRACK)):
        below.add(name, width)
    s_track = {"S1": "T2", "S2": "T1"}

    # --- DAC rows: plan, then placement from the generator tracks downwards --------------------
    upper, lower = _dac_rows(values, mos)
    pairs = [Pair(upper[1]), Pair(lower[1])]
    switch_name = lambda device: device.replace("XM2", "XSW")

    # upper: substrate tie, QT lines, switches (gates up), strip tracks, current sources (gates
    # down), then a second tie under the NB track, between the two rows of current sources
    pair = pairs[0]
    ties = [snap(below.edge - TIE_SPACE - TIE)]
    pair.gate_tracks = Tracks(ties[0] - TIE_SPACE, -1, DAC_SPACE)
    for bit in sorted(pair.bits, reverse=True):
        pair.gate_tracks.add(f"QT{bit}", DA_LINE)
    switch_height = _tier_height(upper[0], 1)
    switch_bottom = pair.gate_tracks.edge - ROW_TO_TRACK - M1_STRAP[1] - switch_height
    pair.switches = upper[0].slots(1, switch_bottom, name=switch_name)
    pair.strip_tracks = _strip_tracks(switch_bottom - ROW_TO_TRACK, pair.bits, reverse=False)
    sources_top = pair.strip_tracks.edge - ROW_TO_TRACK
    pair.sources = upper[0].slots(0, sources_top, flip=True)
    ties.append(snap(min(slot.activ.bottom for slot in pair.sources) - POLY_STRAP[1] - TIE_SPACE - TIE))
    nb_mid = snap(ties[1] + TIE / 2)
    nb = (snap(nb_mid - DC_TRACK / 2), snap(nb_mid + DC_TRACK / 2))

    # lower: the same mirrored in y
    pair = pairs[1]
    sources_bottom = ties[1] - TIE_SPACE - POLY_STRAP[1] - _tier_height(lower[0], 0)
    pair.sources = lower[0].slots(0, sources_bottom)
    pair.strip_tracks = _strip_tracks(sources_bottom - ROW_TO_TRACK, pair.bits, reverse=True)
    switch_top = pair.strip_tracks.edge - ROW_TO_TRACK
    pair.switches = lower[0].slots(1, switch_top, flip=True, name=switch_name)
    switch_height = _tier_height(lower[0], 1)
    pair.gate_tracks = Tracks(switch_top - switch_height - M1_STRAP[1] - ROW_TO_TRACK, -1, DAC_SPACE)
    for bit in sorted(pair.bits, reverse=True):
        pair.gate_tracks.add(f"QT{bit}", DA_LINE)
    floor = pair.gate_tracks.edge

    # tracking stack: rows under the lower QT lines, each with its gate straps up and its strips down
    # to its own tracks (ST0 lowest, NB over it), a substrate tie between two rows; the top row's ST0
    # and NB run out past the ring to the risers beside it
    limit = max(abs(edge) for plan in (generators, upper[0], lower[0]) for edge in (plan.left_edge, plan.right_edge))
    stack_rows = _stack_rows(values, mos, limit)
    stack_slots, stack_groups, stack_ties = [], [], []
    for number, plan in enumerate(stack_rows):
        if number:
            stack_ties.append(snap(floor - TIE_SPACE - TIE))
            stack_top = stack_ties[-1] - TIE_SPACE - POLY_STRAP[1]
        else:
            stack_top = floor - ROW_TO_TRACK - M1_STRAP[1]
        stack_bottom = stack_top - _tier_height(plan, 0)
        slots = plan.slots(0, stack_bottom)
        tracks = Tracks(stack_bottom - ROW_TO_TRACK, -1, DAC_SPACE)
        inner_nodes = [f"ST{index}" for index in range(values["reference"]["stack"]["count"] - 1, 0, -1)]
        for name in inner_nodes + ["NB", "ST0"]:
            tracks.add(name, DA_LINE)
        floor = tracks.edge
        for slot in slots:
            slot.nets = dict(zip(("gate", "drain", "source"), net[slot.device]))
        row.place_slots(top, slots)
        stack_slots += slots
        stack_groups.append((slots, tracks))
    ties += stack_ties
    vss_band = (snap(floor - TRACK_SPACE - VSS_BAND), snap(floor - TRACK_SPACE))
    vss_mid = snap(sum(vss_band) / 2)
    for pair in pairs:
        for slot in pair.switches + pair.sources:
            slot.nets = dict(zip(("gate", "drain", "source"), net[slot.device]))
        row.place_slots(top, pair.switches + pair.sources)

    # --- every slot: gate strap and stubs, strips down (or up) to their tracks ------------------
    pad_1x2 = via_stack(layout, "Metal1", "Metal2", 1, 2)
    pad_2x2 = via_stack(layout, "Metal1", "Metal2", 2, 2)
    spans: dict[tuple[str, str], list[float]] = {}      # (track group, net) -> x of what joins it

    middles: dict[tuple[str, str], list[float]] = {}    # (track group, DAC middle node) -> strip x

    def wire(slot: Slot, group: str, strip_mid: dict[str, float], gate_mid: float | None,
             wide: tuple[str, ...] = (), skip: tuple[str, ...] = (), stub_metal: str = "Metal1",
             bare: tuple[str, ...] = ()) -> None:
        gate = slot.nets["gate"]
        strips = slot.strips()
        joined = [number for number, _ in strips if slot.net_of(number) == gate]
        strap = row.gate_strap(top, slot, joined)
        if gate_mid is not None:
            for x in row.gate_stubs(top, slot, strap, gate_mid, pad_2x2, metal=stub_metal):
                spans.setdefault((group, gate), []).append(x)
        centres = [strip.center().x for _, strip in strips]
        pitch = min((abs(b - a) for a, b in zip(centres, centres[1:])), default=0.0)
        for number, strip in strips:
            strip_net = slot.net_of(number)
            if strip_net in skip or strip_net not in strip_mid:
                continue
            widen = VSS_STRIP if strip_net in wide and pitch - (VSS_STRIP + strip.width()) / 2 >= 0.18 else 0.0
            middle = strip_net.startswith("D")
            padded = not middle and strip_net not in bare
            x = row.drop(top, slot, strip, strip_mid[strip_net], pad_1x2, widen, DRAIN_CLEAR, padded=padded)
            spans.setdefault((group if strip_net != "VSS" else "", strip_net), []).append(x)
            if middle:
                middles.setdefault((group, strip_net), []).append(x)

    gen_strips = {"VNR": below.mid("VNR"), "VSS": below.mid("VSS_V")}
    for slot in gen_slots:
        gate = slot.nets["gate"]
        wire(slot, "gen", gen_strips, above.mid(gate) if gate in above else None, skip=("S1", "S2"))
    for number, pair in enumerate(pairs):
        group = f"dac{number}"
        strip_mid = {name: pair.strip_tracks.mid(name) for name, _ in pair.strip_tracks.items()}
        strip_mid["VSS"] = strip_mid["VSS_M"]
        for slot in pair.switches:
            wire(slot, group, strip_mid, pair.gate_tracks.mid(slot.nets["gate"]))
        for slot in pair.sources:
            wire(slot, group, strip_mid, nb_mid if slot.nets["gate"] == "NB" else None, wide=("VSS",),
                 stub_metal="Metal2")
        # a bit's switch and current source meet on its middle track: their strips' ends, close
        # together there, are joined on Metal1 in each column and go up through one via row
        for (name, node), xs in middles.items():
            if name != group:
                continue
            mid = pair.strip_tracks.mid(node)
            xs = sorted(xs)
            clusters = [[xs[0]]]
            for x in xs[1:]:
                if x - clusters[-1][-1] > 2.0:
                    clusters.append([])
                clusters[-1].append(x)
            for cluster in clusters:
                bar = kdb.DBox(cluster[0] - 0.08, mid - MIDDLE_BAR / 2, cluster[-1] + 0.08, mid + MIDDLE_BAR / 2)
                bar = kdb.DBox(min(bar.left, bar.center().x - 0.15), bar.bottom, max(bar.right, bar.center().x + 0.15),
                               bar.top)
                box(top, "Metal1", *edges(bar))
                place(top, stack.fitted(layout, "Metal1", "Metal2", bar.width(), MIDDLE_BAR),
                      snap(bar.center().x), mid)
    # the stack's diodes take their gates from their drain strips, so no gate track; the dummies'
    # strips go on down past their row's tracks, on Metal1 into the tie under them, the last row's to
    # the VSS band
    for number, (slots, tracks) in enumerate(stack_groups):
        strip_mid = {name: tracks.mid(name) for name, _ in tracks.items()}
        tied = number < len(stack_ties)
        strip_mid["VSS"] = snap(stack_ties[number] + TIE / 2) if tied else vss_mid
        for slot in slots:
            wire(slot, f"stack{number}", strip_mid, None, bare=("VSS",) if tied else ())

    # --- VSS fences between an A and a B generator quarter, Metal2 to Metal4 --------------------
    activ = next(slot.activ for slot in gen_slots if slot.device.startswith("XM1"))
    fence = stack.fitted(layout, "Metal2", "Metal4", 1.0, activ.height() - 2 * STRIP_VIA_MARGIN, columns=1)
    fences = []
    for first, second in zip(gen_slots, gen_slots[1:]):
        if _facing(first.device, second.device):
            at = kdb.DVector(snap((first.activ.right + second.activ.left) / 2), snap(activ.center().y))
            place(top, fence, at.x, at.y)
            fences.append(pcells.layer_bbox(fence, "Metal4").moved(at))

    # --- each generator quarter's source: Via1 along every source strip, a Metal2 bar over them ---
    reach_of = {"T1": [], "T2": []}     # (kind, left, right) of what each S track joins
    keepout = {name: [] for name, _ in below.items()}
    strap_pads = {"A": [], "B": []}     # TopMetal1 pads under each S strap
    rising = {"A": [], "B": []}         # Metal4 pads of the stacks that rise through each strap's shield
    crossings = []                      # x ranges of the Metal3 links that cross the shield to T2
    links = []                          # x ranges of all Metal3 links (they cross the VNR track)
    far_links = {"S1": [], "S2": []}    # x of the far quarters' links
    for slot in gen_slots:
        if not slot.device.startswith("XM1"):
            continue
        source = slot.nets["source"]
        activ = slot.activ
        column = stack.fitted(layout, "Metal1", "Metal2", 1.0, activ.height() - 2 * STRIP_VIA_MARGIN, columns=1)
        column_y = snap(activ.center().y)
        xs = [snap(strip.center().x) for number, strip in slot.strips() if slot.net_of(number) == source]
        for x in xs:
            place(top, column, x, column_y)
        pad = pcells.layer_bbox(column, "Metal2")
        bar = kdb.DBox(min(xs) + pad.left, column_y + pad.bottom, max(xs) + pad.right, column_y + pad.top)
        box(top, "Metal2", *edges(bar))
        slot_side = "A" if bar.center().x < generators.centre_x else "B"
        track = s_track[source]
        if _side_of(source) == slot_side:
            # near quarter: full stacks into its S strap over it, others from its track below, in
            # columns narrow enough for the strap and its shield to be slit between them (Slt.c)
            low, high = below[track]
            count = -int(-(bar.width() + RISE_GAP) // (RISE_WIDEST + RISE_GAP))
            width = (bar.width() - (count - 1) * RISE_GAP) / count
            for index in range(count):
                left_x = snap(bar.left + index * (width + RISE_GAP))
                right_x = snap(left_x + width) if index + 1 < count else bar.right
                for stack_y, height in ((bar.center().y, bar.height()), (below.mid(track), high - low)):
                    rise = stack.fitted(layout, "Metal2", "TopMetal1", right_x - left_x, height)
                    at = kdb.DVector(snap((left_x + right_x) / 2), snap(stack_y))
                    place(top, rise, at.x, at.y)
                    strap_pads[slot_side].append(pcells.layer_bbox(rise, "TopMetal1").moved(at))
                    rising[slot_side].append(pcells.layer_bbox(rise, "Metal4").moved(at))
            keepout[track].append((bar.left - 0.3, bar.right + 0.3))
            reach_of[track].append(("feed", bar.left, bar.right))
        else:
            # far quarter: a Metal3 link from its bar down to its S track, over the VNR track
            link = kdb.DBox(bar.left + LINK_INSET, below[track][0], bar.right - LINK_INSET, bar.top)
            join = stack.fitted(layout, "Metal2", "Metal3", link.width(), bar.height())
            place(top, join, snap(bar.center().x), snap(bar.center().y))
            box(top, "Metal3", *edges(link))
            links.append((link.left, link.right))
            far_links[source].append(snap(link.center().x))
            reach_of[track].append(("link", link.left, link.right))
            if track == "T2":
                crossings.append((link.left - LINK_SPACE, link.right + LINK_SPACE))
    crossings = merged(crossings)

    # --- the DAC's S lines: Metal3 from the far quarters' links on down to both rows' lines -----
    m3_cuts = []                        # x ranges where only Metal3 of a VSS line leaves room
    for source, xs in far_links.items():
        bottom = min(pair.strip_tracks[source][0] for pair in pairs)
        for x in xs:
            box(top, "Metal3", x - S_DROP / 2, bottom, x + S_DROP / 2, below[s_track[source]][0])
            for number, pair in enumerate(pairs):
                place(top, stack.fitted(layout, "Metal2", "Metal3", S_DROP, S_LINE), x, pair.strip_tracks.mid(source))
                spans.setdefault((f"dac{number}", source), []).append(x)
            m3_cuts.append((x - S_DROP / 2 - LINK_SPACE, x + S_DROP / 2 + LINK_SPACE))

    # --- the S straps' x ranges and the N straps beside them ---------------------------------
    strap_x = {side: (snap(min(p.left for p in pads)), snap(max(p.right for p in pads)))
               for side, pads in strap_pads.items()}
    # each N strap outside its S strap, over the middle of its gate rppd, which lies beyond the row's
    # outermost quarter (the gate stubs rise there)
    quarters = [slot.activ for slot in gen_slots if slot.device.startswith("XM1")]
    rppd_half = 0.0
    n_width = N_STRAP
    if gated:
        table = values["gate"]
        rppd = pcells.variant(layout, "rppd", w=um(table["rppd_w_m"]), l=um(table["rppd_l_m"]),
                              b=str(table["rppd_b"]))
        rppd_half = rppd.dbbox().width() / 2
        # as wide as the rppd's ends, so the gate current leaves the stack across their width
        n_width = max(N_STRAP, snap(pcells.layer_bbox(rppd, "PolyRes").width()))
    n_mid = {"A": snap(min(strap_x["A"][0] - TM1_SPACE - n_width / 2, quarters[0].left - RPPD_GAP - rppd_half)),
             "B": snap(max(strap_x["B"][1] + TM1_SPACE + n_width / 2, quarters[-1].right + RPPD_GAP + rppd_half))}
    n_strap_x = {side: (snap(x - n_width / 2), snap(x + n_width / 2)) for side, x in n_mid.items()}

    # --- gate rppd at the end of each gate track, under its N strap; the N stack above it -------
    n_stacks = {}                       # side -> (x, y) of the stack that takes the N strap down
    cuts = []                           # boxes the gate tracks' VSS lines leave free
    gate_extent = kdb.DBox()
    if gated:
        ends = sorted(pcells.layer_boxes(rppd, "Metal1"), key=lambda b: (b.center().y, b.left))
        low_end, high_end = ends[0], ends[-1]
        body = pcells.layer_bbox(rppd, "PolyRes")
        for side, _, gate, _ in SIDES:
            rx = snap(n_mid[side] - body.center().x)
            ry = snap(above.mid(gate) - low_end.center().y)
            place(top, rppd, rx, ry)
            gate_extent += rppd.dbbox().moved(rx, ry)
            g_end, n_end = low_end.moved(rx, ry), high_end.moved(rx, ry)
            # the gate end widened on Metal1 away from the body, for rows of Via1 into the track
            foot = kdb.DBox(g_end.left, above[gate][0], g_end.right, g_end.top)
            box(top, "Metal1", *edges(foot))
            into_track = stack.fitted(layout, "Metal1", "Metal2", foot.width() - 0.1, foot.height() - 0.1)
            place(top, into_track, snap(foot.center().x), snap(foot.center().y))
            spans.setdefault(("gen", gate), []).extend([g_end.left + 0.6, g_end.right - 0.6])
            # the N end: Metal1 up to a stack that starts just clear of the gate track
            stack_y = snap(above[gate][1] + N_STACK_SPACE + N_STACK / 2)
            n_stacks[side] = (n_mid[side], stack_y)
            down = stack.fitted(layout, "Metal1", "TopMetal1", n_width - 1.0, N_STACK)
            m1 = pcells.layer_bbox(down, "Metal1").moved(n_mid[side], stack_y)
            box(top, "Metal1", n_end.left, n_end.bottom, n_end.right, max(m1.top, n_end.top))
            place(top, down, n_mid[side], stack_y)
            reach_box = kdb.DBox()
            for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
                reach_box += pcells.layer_bbox(down, name).moved(n_mid[side], stack_y)
            cuts.append(reach_box.enlarged(0.5, 0.5))
            gate_extent += m1
    else:
        for side, _, gate, _ in SIDES:
            n_stacks[side] = (n_mid[side], above.mid(gate))
            down = stack.fitted(layout, "Metal2", "TopMetal1", n_width - 1.0, GATE_TRACK)
            place(top, down, n_mid[side], above.mid(gate))
            spans.setdefault(("gen", gate), []).extend([n_strap_x[side][0] + 0.6, n_strap_x[side][1] - 0.6])
            cuts.append(kdb.DBox(n_strap_x[side][0], above[gate][0], n_strap_x[side][1], above[gate][1]))

    # --- guard ring: four ptap1 bars whose corner squares coincide ---------------------------
    dac_slots = [slot for pair in pairs for slot in pair.switches + pair.sources]
    all_slots = gen_slots + dac_slots + stack_slots
    half = max(max(abs(slot.activ.left), abs(slot.activ.right)) for slot in all_slots) + RING_TO_ROW
    half = max([half] + [abs(x) + 1.0 for pair in n_strap_x.values() for x in pair])
    # room for the VNR risers beside the generator row, even where the DAC rows are as wide
    half = max(half, max(abs(slot.activ.left) for slot in gen_slots) + ROW_TO_TRACK + VNR_RISER + RISER_SPACE,
               max(abs(slot.activ.right) for slot in gen_slots) + ROW_TO_TRACK + VNR_RISER + RISER_SPACE)
    if not gate_extent.empty():
        half = max(half, abs(gate_extent.left) + 1.0, abs(gate_extent.right) + 1.0)
    inner_top = max(above.edge + RING_TO_TRACK, gate_extent.top + 0.5 if not gate_extent.empty() else 0.0)
    inner = kdb.DBox(-half, vss_band[0] - 0.18, half, inner_top)
    ring = guard.draw(top, inner)
    outer = ring.outer
    ring_metal1 = ring.metal1("bottom")
    for bottom in ties:
        guard.tie_bar(top, ring, bottom, TIE)
    inside = (outer.left + 0.2, outer.right - 0.2)
    rails = [(outer.left, outer.left + ring.width + 0.3), (outer.right - ring.width - 0.3, outer.right)]
    centre = generators.centre_x

    # --- capacitors: C1 above the ring, C2 over the DAC rows, A left and B right of the centre --
    c1, c2 = values["c1"], values["c2"]
    cap1 = pcells.variant(layout, "cmim", w=um(c1["w_m"]), l=um(c1["l_m"]))
    cap2 = pcells.variant(layout, "cmim", w=um(c2["w_m"]), l=um(c2["l_m"]))
    plate1, plate2 = pcells.layer_bbox(cap1, "Metal5"), pcells.layer_bbox(cap2, "Metal5")
    top1, top2 = pcells.layer_bbox(cap1, "TopMetal1"), pcells.layer_bbox(cap2, "TopMetal1")
    # C2 over the DAC rows, right under the generator's tracks: its top plate is the S strap's
    # foot, its bottom plate lies on the Metal4 VSS shields
    cap1_y = snap(outer.top + RING_TO_C1 - plate1.bottom)
    cap2_y = snap(below.edge - C2_SPACE - plate2.top)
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
    #     N straps (TopMetal1) from C1's top plate down to the gate rppd (or the gate track) --------
    for side, node, _, _ in SIDES:
        left, right = strap_x[side]
        c1_plate = plate1.moved(*caps["C1" + side])
        c1_top = top1.moved(*caps["C1" + side])
        c2_top = top2.moved(*caps["C2" + side])
        landing_top = snap(c1_top.bottom - TM1_SPACE)
        foot = snap(c2_top.top - TM1_SPACE)      # under the slits a band as wide as TM1.a asks, as TM1.b
        landing = kdb.DBox(left, outer.top + LANDING_FROM_RING, right, c1_plate.bottom + 0.6)
        box(top, "Metal5", *edges(reach(landing, c1_plate)))
        # a strap wider than Slt.c allows gets slits between the stacks it carries, from C2's top plate
        # (a slit down beside the plate left a notch, TM1.b) up to the ring: over the landing it stays
        # whole, so C1's current enters it along its full width
        strap = kdb.Region(kdb.DBox(left, foot, right, landing_top).to_itype(layout.dbu))
        parts = columns((left, right), [(p.left, p.right) for p in strap_pads[side]], TM1_WIDEST, TM1_SPACE)
        for (_, gap_left), (gap_right, _) in zip(parts, parts[1:]):
            strap -= kdb.Region(kdb.DBox(gap_left, c2_top.top, gap_right, outer.top).to_itype(layout.dbu))
        top.shapes(pcells.layer(layout, "TopMetal1")).insert(strap)
        vias = stack.fitted(layout, "Metal5", "TopMetal1", right - left, landing_top - landing.bottom, top_fits=True)
        place(top, vias, snap((left + right) / 2), snap((landing.bottom + landing_top) / 2))

        n_left, n_right = n_strap_x[side]
        x, y = n_stacks[side]
        n_foot = y - 0.82
        into_plate = c1_top.bottom + min(N_REACH, c1_top.height())
        box(top, "TopMetal1", n_left, n_foot, n_right, into_plate)
        if n_left < c1_top.left or n_right > c1_top.right:        # the plate lies beside the strap
            box(top, "TopMetal1", *edges(reach(kdb.DBox(n_left, c1_top.bottom, n_right, into_plate), c1_top)))
        # the port on C1's top plate: the loop's current then has no strap to cross, only the
        # gate's current flows down the N strap
        at = c1_top.center()
        pcells.label(top, "TopMetal1", node, kdb.DBox(at.x - 1.0, at.y - 1.0, at.x + 1.0, at.y + 1.0))

    # --- Metal4 VSS shield under each S strap, from the VSS band up over the gate tracks: the strap
    #     would otherwise couple its S node to the other generator's far quarters, tracks and gates --
    holes = {}
    shield_top = above[gate_of["B"]][1] + 0.5
    middle = kdb.DBox(strap_x["A"][1] + SHIELD_SPACE, vss_band[0], strap_x["B"][0] - SHIELD_SPACE, shield_top)
    box(top, "Metal4", *edges(middle))
    shield_columns = {}
    for side, (left, right) in strap_x.items():
        shield = kdb.Region()
        keep = [(pad.left - SHIELD_SPACE, pad.right + SHIELD_SPACE) for pad in rising[side] + fences]
        shield_columns[side] = [kdb.DBox(c_left, vss_band[0], c_right, shield_top)
                                for c_left, c_right in columns((left, right), keep, M4_WIDEST, SHIELD_SPACE)]
        for column_box in shield_columns[side]:
            shield += kdb.Region(column_box.to_itype(layout.dbu))
        holes[side] = [pad.enlarged(SHIELD_SPACE, SHIELD_SPACE) for pad in rising[side]]
        for hole in holes[side]:
            shield -= kdb.Region(hole.to_itype(layout.dbu))
        # no sliver where a hole comes close to a column's edge (M4.b)
        sliver = round(0.12 / layout.dbu)
        top.shapes(pcells.layer(layout, "Metal4")).insert(shield.sized(-sliver).sized(sliver) & shield)

    # --- VSS: C2's bottom plates joined at the centre and tied to the Metal4 under them; the band
    #     over the ring's bottom bar; from the centre up to C1 on Metal5 and TopMetal1 ------------
    c2a, c2b = plate2.moved(*caps["C2A"]), plate2.moved(*caps["C2B"])
    bridge = kdb.DBox(c2a.right - 0.5, c2a.bottom, c2b.left + 0.5, c2a.top)
    box(top, "Metal5", *edges(bridge))
    pcells.label(top, "Metal5", "VSS", kdb.DBox(centre - 0.5, bridge.center().y - 0.5, centre + 0.5,
                                                bridge.center().y + 0.5))
    for side, plate in (("A", c2a), ("B", c2b)):
        for column_box in shield_columns[side]:
            under = column_box & plate.enlarged(-0.3, -0.3)
            if under.empty() or under.width() < 1.0 or under.height() < 1.0:
                continue
            place(top, stack.fitted(layout, "Metal4", "Metal5", under.width(), under.height()),
                  snap(under.center().x), snap(under.center().y))
    band = kdb.DBox(outer.left + 0.2, ring_metal1.bottom, outer.right - 0.2, vss_band[1])
    for metal in ("Metal2", "Metal3", "Metal4"):
        box(top, metal, *edges(band))
    ring_via = via_stack(layout, "Metal1", "Metal2", max(1, int((ring.inner.width() - 2.0) // 0.41)), 2)
    place(top, ring_via, snap(centre), snap(ring_metal1.center().y))
    stack.via_rows(top, band.left + 0.3, band.right - 0.3, vss_mid, [], "Metal2", "Metal4")
    # a TopMetal1 VSS line between the A and B halves, from C2's plates up past C1's: it takes the
    # sideways coupling of S1 to S2 (C2's top plates, the straps) and of N1 to N2 (C1's top plates)
    c1_top_edge = top1.moved(*caps["C1A"]).top
    box(top, "TopMetal1", centre - VSS_LINE / 2, bridge.bottom, centre + VSS_LINE / 2, c1_top_edge)
    drop = stack.fitted(layout, "Metal5", "TopMetal1", VSS_LINE, bridge.height() - 2.0, top_fits=True)
    place(top, drop, snap(centre), snap(bridge.center().y))
    # and on Metal5 from the bridge up between the S landings to C1's bottom plates (Mn.f: 0.6 from
    # the wide plates), joined all the way to the Metal4 between the shields: the reference's and
    # the current sources' VSS meet the port's at the centre
    c1a, c1b = plate1.moved(*caps["C1A"]), plate1.moved(*caps["C1B"])
    line5 = min(VSS_LINE, c1b.left - c1a.right - 1.2, bridge.width())
    spine = kdb.DBox(centre - line5 / 2, min(vss_band[0], bridge.bottom), centre + line5 / 2, c1a.top)
    box(top, "Metal5", *edges(spine))
    joint = kdb.DBox(spine.left, vss_band[0] + 0.3, spine.right, min(middle.top, outer.top) - 0.3)
    place(top, stack.fitted(layout, "Metal4", "Metal5", min(joint.width(), middle.width()), joint.height()),
          snap(centre), snap(joint.center().y))
    if line5 >= 0.62:      # wide enough for a TopVia1 in Metal5
        upper_part = kdb.DBox(spine.left, outer.top, spine.right, spine.top)
        tie = stack.fitted(layout, "Metal5", "TopMetal1", line5, upper_part.height() - 2.0, top_fits=True)
        place(top, tie, snap(centre), snap(upper_part.center().y))

    # --- bias resistor beside the ring: VNR at its upper terminal, NB at its lower one ------
    reference = values["reference"]
    rppd = pcells.variant(layout, "rppd", w=um(reference["rppd_w_m"]), l=um(reference["rppd_l_m"]),
                          b=str(reference["rppd_b"]))
    ends = sorted(pcells.layer_boxes(rppd, "Metal1"), key=lambda b: (-b.top, b.left))
    vnr_end, nb_end = ends[0], ends[-1]
    rppd_bbox = rppd.dbbox()
    ry = snap(below.mid("VNR") - vnr_end.center().y)
    beside = outer.right
    if ry + rppd_bbox.top > outer.top or ry + rppd_bbox.bottom < outer.bottom:  # keep it clear of the caps
        beside = max(beside, top.dbbox().right)
    rx = snap(beside + RPPD_TO_RING - rppd_bbox.left)
    place(top, rppd, rx, ry)
    vnr_end, nb_end = vnr_end.moved(rx, ry), nb_end.moved(rx, ry)
    end_via = via_stack(layout, "Metal1", "Metal2", 2, 1)
    place(top, end_via, snap(vnr_end.center().x), snap(vnr_end.center().y))
    place(top, end_via, snap(nb_end.center().x), snap(nb_end.center().y))
    # tracks end flush with the resistor's terminals (an odd b puts both ends side by side)
    spans.setdefault(("gen", "VNR"), []).append(vnr_end.right - 0.6)
    nb_reach = nb_end.right - 0.6
    if not stack_groups:
        riser = sorted((nb_end.center().y, nb_mid))
        box(top, "Metal2", nb_end.left, riser[0] - 0.5, nb_end.right, riser[1] + 0.5)
    else:
        # the resistor's foot down to ST0 past the ring's side; NB from the stack's foot up to the NB
        # line on a riser nearer the ring, where the line now ends
        first = stack_groups[0][1]
        low, high = first["ST0"]
        box(top, "Metal2", nb_end.left, min(low, nb_end.center().y - 0.5), nb_end.right,
            max(high, nb_end.center().y + 0.5))
        nb_riser = (snap(outer.right + RISER_FROM_RING), snap(outer.right + RISER_FROM_RING + RISER))
        box(top, "Metal2", nb_riser[0], first["NB"][0], nb_riser[1], nb[1])
        nb_reach = nb_riser[1] - 0.6
        reach_right = {"ST0": nb_end.right, "NB": nb_riser[1]}
        # each node's tracks in the rows below joined to the top row's on a Metal3 line, over its
        # strips in every row; a node's line at its own fraction of that span keeps the lines apart
        names = list(first.ranges)
        drops = {}
        for index, name in enumerate(names):
            lows = [min(spans[(f"stack{number}", name)]) for number in range(len(stack_groups))]
            highs = [max(spans[(f"stack{number}", name)]) for number in range(len(stack_groups))]
            drops[name] = snap(max(lows) + (min(highs) - max(lows)) * (index + 1) / (len(names) + 1))
        for number, (_, tracks) in enumerate(stack_groups):
            for name, (low, high) in tracks.items():
                xs = spans[(f"stack{number}", name)]
                right_x = reach_right.get(name, max(xs) + 0.6) if number == 0 else max(xs) + 0.6
                box(top, "Metal2", min(xs) - 0.6, low, right_x, high)
                if len(stack_groups) > 1:
                    place(top, stack.fitted(layout, "Metal2", "Metal3", STACK_DROP, DA_LINE), drops[name],
                          tracks.mid(name))
        if len(stack_groups) > 1:
            last = stack_groups[-1][1]
            for name, x in drops.items():
                box(top, "Metal3", x - STACK_DROP / 2, last[name][0], x + STACK_DROP / 2, first[name][1])

    # --- supply node VNR: the track rises at its ends, beside the row, to TopMetal1 straps ----------
    supply = values["supply"]
    decaps_of = {"A": supply["decap_count"] // 2, "B": supply["decap_count"] - supply["decap_count"] // 2}
    row_ends = (min(slot.activ.left for slot in gen_slots), max(slot.activ.right for slot in gen_slots))
    riser_x = {"A": (ring.inner.left + RISER_SPACE, min(row_ends[0] - ROW_TO_TRACK, strap_x["A"][0] - TM1_SPACE)),
               "B": (max(row_ends[1] + ROW_TO_TRACK, strap_x["B"][1] + TM1_SPACE), ring.inner.right - RISER_SPACE)}
    riser_y = (below["VNR"][0], above["VSS_G"][0] - TRACK_SPACE)
    straps = {}
    for side in ("A", "B"):
        if side == "A" and not decaps_of["A"]:
            continue
        left_x, right_x = riser_x[side]
        riser = stack.fitted(layout, "Metal2", "TopMetal1", right_x - left_x, riser_y[1] - riser_y[0], top_fits=True)
        at = kdb.DVector(snap((left_x + right_x) / 2), snap(sum(riser_y) / 2))
        place(top, riser, at.x, at.y)
        straps[side] = pcells.layer_bbox(riser, "TopMetal1").moved(at)
        spans[("gen", "VNR")].extend([left_x + 0.6, right_x - 0.6])
        keepout["VNR"].append((left_x - 0.3, right_x + 0.3))
    strap_mid = snap(straps["B"].center().y)

    # --- decaps beside the ring in columns two high, each pair meeting on the strap -----------------
    decap = pcells.variant(layout, "cmim", w=um(supply["decap"]["w_m"]), l=um(supply["decap"]["l_m"]))
    decap_plate = pcells.layer_bbox(decap, "Metal5")
    plate_width, plate_height = decap_plate.width(), decap_plate.height()
    start = {"A": outer.left - DECAP_SPACE - plate_width, "B": top.dbbox().right + DECAP_SPACE}
    plates = {"A": [], "B": []}         # bottom plates (Metal5), column by column out from the ring
    decap_mims = []
    for side, sign in (("A", -1), ("B", 1)):
        for index in range(decaps_of[side]):
            column, level = divmod(index, 2)
            if decaps_of[side] - 2 * column >= 2:
                bottom = strap_mid - plate_height + level * plate_height
            else:
                bottom = strap_mid - plate_height / 2
            x0 = snap(start[side] + sign * column * plate_width - decap_plate.left)
            y0 = snap(bottom - decap_plate.bottom)
            place(top, decap, x0, y0)
            plates[side].append(decap_plate.moved(x0, y0))
            decap_mims.append(pcells.layer_bbox(decap, "MIM").moved(x0, y0))
    if plates["A"]:
        box(top, "TopMetal1", min(plate.left for plate in plates["A"]), straps["A"].bottom, straps["A"].right,
            straps["A"].top)

    # --- XRS bars beyond the right decaps, turned upright: VNR at their near ends, the VDD port at
    #     their far ends --------------------------------------------------------------------------
    feed = pcells.variant(layout, "rppd", w=um(supply["rppd_w_m"]), l=um(supply["rppd_l_m"]), b=str(supply["rppd_b"]))
    upright = kdb.DTrans.R90
    outline = feed.dbbox().transformed(upright)
    ends = sorted((end.transformed(upright) for end in pcells.layer_boxes(feed, "Metal1")), key=lambda end: end.left)
    near_end, far_end = ends[0], ends[-1]
    near_left = snap((max(plate.right for plate in plates["B"]) if plates["B"] else top.dbbox().right) + FEED_SPACE)
    dx = snap(near_left + FEED_STACK + HEAD_SPACE - near_end.left)
    far_left = snap(far_end.right + dx + HEAD_SPACE)
    pitch = outline.height() + FEED_GAP
    first = snap(strap_mid - (supply["rppd_count"] - 1) * pitch / 2 - near_end.center().y)
    feeds = []
    for index in range(supply["rppd_count"]):
        dy = snap(first + index * pitch)
        top.insert(kdb.DCellInstArray(feed.cell_index(), kdb.DTrans(upright, kdb.DVector(dx, dy))))
        near, far = near_end.moved(dx, dy), far_end.moved(dx, dy)
        for end in (near, far):
            place(top, stack.fitted(layout, "Metal1", "Metal2", end.width(), end.height()), snap(end.center().x),
                  snap(end.center().y))
        box(top, "Metal2", near_left, near.bottom, near.right, near.top)
        box(top, "Metal2", far.left, far.bottom, far_left + FEED_STACK, far.top)
        feeds.append((near, far))
    feed_pads = []
    for end, left_x in ((0, near_left), (1, far_left)):
        low, high = feeds[0][end].bottom, feeds[-1][end].top
        end_stack = stack.fitted(layout, "Metal2", "TopMetal1", FEED_STACK, high - low, top_fits=True)
        at = kdb.DVector(snap(left_x + FEED_STACK / 2), snap((low + high) / 2))
        place(top, end_stack, at.x, at.y)
        feed_pads.append(pcells.layer_bbox(end_stack, "TopMetal1").moved(at))
    near_pad, far_pad = feed_pads
    box(top, "TopMetal1", straps["B"].left, straps["B"].bottom, near_pad.right, straps["B"].top)
    if plates["B"]:
        # the near stack's TopMetal1 on into the last column's top plates, which lie closer than TM1.b
        inset = decap_plate.right - pcells.layer_bbox(decap, "TopMetal1").right
        box(top, "TopMetal1", max(plate.right for plate in plates["B"]) - inset - 1.0, near_pad.bottom, near_pad.left,
            near_pad.top)
    port = far_pad.center().y
    pcells.label(top, "TopMetal1", "VDD", kdb.DBox(far_pad.left, port - 1.0, far_pad.right, port + 1.0))

    # --- the decaps' bottom plates: a Metal4 wing from each shield's outer column over the ring and
    #     under the first column, in strips narrow enough for Slt.c ------------------------------------
    for side, sign in (("A", -1), ("B", 1)):
        if not plates[side]:
            continue
        nearest = [plate for plate in plates[side] if abs(plate.left - plates[side][0].left) < 1e-6]
        shield_edge = strap_x[side][0] if sign < 0 else strap_x[side][1]
        plate_edge = nearest[0].right if sign < 0 else nearest[0].left
        wing_x = sorted((shield_edge, plate_edge + sign * DECAP_TIE))
        wing_top = min(pad.bottom for pad in rising[side]) - SHIELD_SPACE
        for low, high in columns((ring_metal1.bottom, wing_top), [], M4_WIDEST, SHIELD_SPACE):
            wing = box(top, "Metal4", wing_x[0], low, wing_x[1], high)
            for plate in nearest:
                under = wing & plate.enlarged(-0.3, -0.3)
                if under.empty() or under.width() < 1.0 or under.height() < 1.0:
                    continue
                place(top, stack.fitted(layout, "Metal4", "Metal5", under.width(), under.height()),
                      snap(under.center().x), snap(under.center().y))

    # --- the generator's tracks ---------------------------------------------------------------
    shield_via = via_stack(layout, "Metal1", "Metal2", 2, 2)

    def vss_line(low: float, high: float, doubled: bool, gaps: list[tuple[float, float]],
                 upper_gaps: list[tuple[float, float]] = ()) -> list[tuple[float, float]]:
        """A VSS line across the ring, on its side bars and tied to them; pieces cut off both bars
        are left out (the tracks beside them are of one net there). A doubled line leaves its
        Metal3 out over `upper_gaps` too; returns the Metal3 pieces."""
        mid = snap((low + high) / 2)
        upper = []
        for left_x, right_x in split(inside, gaps):
            touching = [x for x in (ring.centre_line("left"), ring.centre_line("right")) if left_x < x < right_x]
            if not touching:
                continue
            for x in touching:
                place(top, shield_via, snap(x), mid)
            box(top, "Metal2", left_x, low, right_x, high)
            if doubled:
                for m_left, m_right in split((left_x, right_x), list(upper_gaps)):
                    box(top, "Metal3", m_left, low, m_right, high)
                    stack.via_rows(top, m_left + 0.3, m_right - 0.3, mid, rails)
                    upper.append((m_left, m_right))
        return upper

    def cut_by(low: float, high: float) -> list[tuple[float, float]]:
        return [(cut.left, cut.right) for cut in cuts if cut.bottom < high and cut.top > low]

    for name, (low, high) in list(above.items()) + list(below.items()):
        mid = snap((low + high) / 2)
        if name.startswith("VSS"):
            vss_line(low, high, name != "VSS_V", cut_by(low, high),
                     crossings + m3_cuts if name == "VSS_S" else [])
            continue
        if name in reach_of:
            pieces = [_s_track(reach_of[name], centre)]
        else:
            xs = spans.get(("gen", name), [])
            if not xs:
                continue
            pieces = [(min(xs) - 0.6, max(xs) + 0.6)]
        for left_x, right_x in pieces:
            box(top, "Metal2", left_x, low, right_x, high)
            doubled = [(left_x, right_x)]
            if name == "VNR":     # the links cross VNR on Metal3
                doubled = split((left_x, right_x), [(a - LINK_SPACE - 0.2, b + LINK_SPACE + 0.2) for a, b in links])
            for d_left, d_right in doubled:
                if d_right - d_left < 1.0:
                    continue
                box(top, "Metal3", d_left, low, d_right, high)
                stack.via_rows(top, d_left + 0.3, d_right - 0.3, mid, keepout.get(name, []) + cut_by(low, high))
    # Metal1 under the VNR track from the first drain to the last, a third layer for the drain current
    # on its way to the ends; the drains' own via pads join it to the track
    drains = [strip for slot in gen_slots for number, strip in slot.strips() if slot.net_of(number) == "VNR"]
    box(top, "Metal1", min(strip.left for strip in drains), below["VNR"][0], max(strip.right for strip in drains),
        below["VNR"][1])

    # --- the DAC's tracks -----------------------------------------------------------------
    pins = []
    for number, pair in enumerate(pairs):
        group = f"dac{number}"
        for name, (low, high) in pair.strip_tracks.items():
            mid = snap((low + high) / 2)
            if name == "VSS_M":
                upper = vss_line(low, high, True, [], m3_cuts)
                under_shield = [(c.left, c.right) for columns_here in shield_columns.values() for c in columns_here]
                for left_x, right_x in under_shield + [(middle.left, middle.right)]:
                    blocked = [(h.left, h.right) for side_holes in holes.values() for h in side_holes
                               if h.bottom < high and h.top > low]
                    for m_left, m_right in upper:
                        start, stop = max(left_x, m_left) + 0.3, min(right_x, m_right) - 0.3
                        if stop - start > 0.5:
                            stack.via_rows(top, start, stop, mid, blocked, "Metal3", "Metal4")
                continue
            if name.startswith("VSS"):
                vss_line(low, high, False, [])
                continue
            xs = spans.get((group, name), [])
            if xs:
                box(top, "Metal2", min(xs) - 0.6, low, max(xs) + 0.6, high)
        for name, (low, high) in pair.gate_tracks.items():
            xs = spans.get((group, name), [])
            right_x = max(xs) + 0.6
            box(top, "Metal2", outer.left - PIN_OUT, low, right_x, high)
            pins.append((name, low, high))
    nb_xs = spans.get(("dac0", "NB"), []) + spans.get(("dac1", "NB"), [])
    box(top, "Metal2", min(nb_xs) - 0.6, nb[0], nb_reach + 0.6, nb[1])

    # --- code pins at the cell's left edge ---------------------------------------------------
    edge = top.dbbox().left
    for name, low, high in pins:
        box(top, "Metal2", edge, low, outer.left, high)
        pcells.label(top, "Metal2", name, kdb.DBox(edge, low, edge + 1.0, high))

    # the cell's origin at its lower-left corner
    bbox = top.dbbox()
    shift = kdb.DVector(-snap(bbox.left), -snap(bbox.bottom))
    top.transform(kdb.DTrans(shift))
    rows = {"generator": gen_slots, "dac upper": pairs[0].sources, "dac lower": pairs[1].sources,
            "switch upper": pairs[0].switches, "switch lower": pairs[1].switches, "stack": stack_slots}
    vnr = kdb.DBox(min(spans[("gen", "VNR")]) - 0.6, below["VNR"][0], max(spans[("gen", "VNR")]) + 0.6, below["VNR"][1])
    return Drawing(layout, top, all_slots, rows, shift, vnr, decap_mims, feeds)


def _dac_rows(values: dict, mos) -> tuple[tuple[Row, list[int]], tuple[Row, list[int]]]:
    """The two DAC rows and the bits each holds. Base and bits go to the narrower row, widest first;
    the reference and the dummies are shared between the rows."""
    dac, reference, dummy = values["dac"], values["reference"], values.get("dac_dummy")
    items = [(dac["base_ng"], "XM2A", "XM2B", None)] if dac["base_ng"] > 0 else []
    items += [(2 ** bit, f"XM2A{bit}", f"XM2B{bit}", bit) for bit in range(dac["bits"])]

    def cells(ng: int, bit: int | None) -> tuple:
        switch = mos(dac, ng, "switch_l_m", "switch_finger_w_m") if bit is not None else None
        return (mos(dac, ng), switch)

    def pieces(item) -> tuple[list[Piece], list[Piece]]:
        ng, a, b, bit = item
        half = [Piece(a, a, ng // 2, cells(ng // 2, bit)), Piece(b, b, ng // 2, cells(ng // 2, bit))] if ng > 1 else []
        single = [Piece(a, b, 1, cells(1, bit))] if ng % 2 else []
        return half, single

    def width(item) -> float:
        half, single = pieces(item)
        return sum(2 * (piece.footprint + SLOT_GAP) for piece in half + single)

    rows: list[list] = [[], []]
    totals = [0.0, 0.0]
    for item in sorted(items, key=width, reverse=True):
        index = totals.index(min(totals))
        rows[index].append(item)
        totals[index] += width(item)
    narrow_first = sorted(range(2), key=lambda index: totals[index])

    def shares(ng: int) -> dict[int, int]:
        return {narrow_first[0]: ng - ng // 2, narrow_first[1]: ng // 2}

    reference_share = shares(reference["ng"])
    dummy_share = shares(dummy["ng"]) if dummy else {0: 0, 1: 0}
    planned = []
    for index, items_here in enumerate(rows):
        left = []
        if dummy_share[index]:
            left.append(Piece("XMD3", "XMD4", dummy_share[index], (mos(dummy, dummy_share[index]), None)))
        ordered = sorted(items_here, key=lambda item: -item[0])
        for number, item in enumerate(ordered):
            half, _ = pieces(item)
            left += half if number % 2 == 0 else half[::-1]
        # fingers left over from odd counts, nearest the centre, the largest device innermost
        for item in reversed(ordered):
            left += pieces(item)[1]
        share = reference_share[index]
        centre = Piece("XM3", "XM3", share, (mos(reference, share), None)) if share else None
        bits = [item[3] for item in items_here if item[3] is not None]
        planned.append((Row(left, centre, lambda a, b: SLOT_GAP, SLOT_GAP), bits))
    return planned[0], planned[1]


def _stack_rows(values: dict, mos, limit: float) -> list[Row]:
    """The tracking stack's rows, none for the plain reference: as few as keep every row within
    `limit` of the centre, each diode's fingers shared evenly between them (the first rows take one
    over). In each row the diodes lie in order from the left, an odd count's middle one at the
    centre, dummies of the stack's own length at the ends."""
    stack = values["reference"].get("stack")
    if not stack:
        return []
    count, ng = stack["count"], stack["ng"]
    devices = [f"XMS{index}" for index in range(count)]
    dummy_ng = values["dummy"]["ng"]
    dummy = mos(stack, dummy_ng)
    for folds in range(1, ng + 1):
        rows = []
        for number in range(folds):
            fingers = ng // folds + (number < ng % folds)
            diode = mos(stack, fingers)
            left = [Piece("XMD5", "XMD6", dummy_ng, (dummy,))]
            left += [Piece(devices[index], devices[-1 - index], fingers, (diode,)) for index in range(count // 2)]
            centre = Piece(devices[count // 2], devices[count // 2], fingers, (diode,)) if count % 2 else None
            rows.append(Row(left, centre, lambda a, b: SLOT_GAP, SLOT_GAP))
        if max(max(-plan.left_edge, plan.right_edge) for plan in rows) <= limit + 1e-6:
            break
    return rows


def _strip_tracks(edge: float, bits: list[int], reverse: bool) -> Tracks:
    """Tracks between a DAC row's switches and its current sources, downwards from `edge`: the S
    lines nearest the switches, the bits' middle nodes, the sources' VSS nearest the sources. Every
    switch strip then ends above every source strip of its column, so the two never cross."""
    order = [("S1", S_LINE), ("VSS_D1", DAC_SHIELD), ("S2", S_LINE), ("VSS_D2", DAC_SHIELD)]
    order += [(f"DA{bit}", DA_LINE) for bit in sorted(bits, reverse=True)] + [("VSS_D3", DAC_SHIELD)]
    order += [(f"DB{bit}", DA_LINE) for bit in sorted(bits, reverse=True)] + [("VSS_M", VSS_SOURCE)]
    tracks = Tracks(edge, -1, DAC_SPACE)
    for name, width in (reversed(order) if reverse else order):
        tracks.add(name, width)
    return tracks


def _tier_height(plan: Row, tier: int) -> float:
    heights = [pcells.layer_bbox(piece.cells[tier], "Activ").height() for piece, _, _ in plan.entries
               if tier < len(piece.cells) and piece.cells[tier] is not None]
    return max(heights, default=0.0)


def _next_above(tracks: Tracks, name: str) -> str | None:
    names = list(tracks.ranges)
    index = names.index(name)
    return names[index + 1] if index + 1 < len(names) else None


def _facing(first: str, second: str) -> bool:
    """Two slots side by side hold quarters of the two different generators."""
    return {first, second} == {"XM1A", "XM1B"}


def _side_of(source: str) -> str:
    return "A" if source == "S1" else "B"


def _s_track(reach_of: list[tuple[str, float, float]], centre: float) -> tuple[float, float]:
    """An S track's extent: from the near feed closest to the centre across to the farthest far
    quarter's link."""
    feeds = sorted((item for item in reach_of if item[0] == "feed"), key=lambda item: abs(item[1] + item[2] - 2 * centre))
    items = feeds[:1] + [item for item in reach_of if item[0] == "link"]
    return min(item[1] for item in items), max(item[2] for item in items)


def build(values: dict) -> kdb.Layout:
    layout = pcells.new_layout()
    negres(layout, values)
    return layout


def main(argv: list[str] | None = None) -> int:
    return pcells.command(CELL, "designs/negres.yaml", design.load_negres, negres, (), argv)


if __name__ == "__main__":
    sys.exit(main())
