"""Common-centroid rows (tatra.layout.row) of kit nmos pieces: positions, centroids, wiring sides."""
import klayout.db as kdb
import pytest

from tatra.layout import pcells, row

GRID_UM = 0.005


@pytest.fixture(scope="module")
def layout():
    return pcells.new_layout()


def mos(layout, ng, length="1u"):
    return pcells.variant(layout, "nmos", model="sg13_lv_nmos", w=f"{2 * ng}u", l=length, ng=str(ng))


def test_plain_mirror_puts_every_device_at_the_centre(layout):
    left = [row.Piece("D1", "D2", 2, (mos(layout, 2),)),
            row.Piece("A", "A", 4, (mos(layout, 4),)), row.Piece("B", "B", 4, (mos(layout, 4),)),
            row.Piece("C", "C", 2, (mos(layout, 2),)), row.Piece("B", "B", 4, (mos(layout, 4),)),
            row.Piece("S1", "S2", 1, (mos(layout, 1),))]
    plan = row.Row(left, row.Piece("R", "R", 3, (mos(layout, 3),)), centre_x=7.0)
    slots = plan.slots(0, 0.0)
    assert [slot.device for slot in slots] == ["D1", "A", "B", "C", "B", "S1", "R", "S2", "B", "C", "B", "A", "D2"]
    centroids = row.centroids(slots)
    for device in ("A", "B", "C", "R"):
        assert abs(centroids[device][0] - 7.0) <= GRID_UM, device
    for first, second in (("S1", "S2"), ("D1", "D2")):
        assert abs(centroids[first][0] + centroids[second][0] - 14.0) <= GRID_UM
    activs = sorted(slot.activ for slot in slots)
    assert all(a.right <= b.left - 0.8 + 1e-6 for a, b in zip(activs, activs[1:]))


def test_swapped_mirror_interleaves_the_twins(layout):
    quarter = mos(layout, 5, "0.13u")
    left = [row.Piece(device, partner, 5, (quarter,))
            for device, partner in (("A", "B"), ("B", "A"), ("B", "A"), ("A", "B"))]
    plan = row.Row(left, None, lambda a, b: 1.6 if a.device != b.device else 0.8, centre_gap=6.0)
    slots = plan.slots(0, 0.0)
    assert [slot.device for slot in slots] == list("ABBABAAB")
    centroids = row.centroids(slots)
    assert abs(centroids["A"][0]) <= GRID_UM and abs(centroids["B"][0]) <= GRID_UM
    # the right half is the left one mirrored, A and B swapped
    for slot in slots[:4]:
        twin = next(other for other in slots[4:] if abs(other.activ.right + slot.activ.left) < 1e-6)
        assert twin.device != slot.device and twin.mirror and not slot.mirror
    assert abs(slots[4].activ.left - slots[3].activ.right - 6.0) < 1e-6


def test_tiers_share_the_footprints(layout):
    wide, narrow = mos(layout, 4), mos(layout, 4, "0.13u")
    plan = row.Row([row.Piece("M", "M", 4, (wide, narrow)), row.Piece("B", "B", 4, (wide, None))])
    sources, switches = plan.slots(0, 0.0), plan.slots(1, 10.0, flip=True, name=lambda d: d + "S")
    assert [slot.device for slot in switches] == ["MS", "MS"]
    for switch in switches:
        below = min((s for s in sources if s.device == "M"), key=lambda s: abs(s.activ.center().x - switch.activ.center().x))
        assert abs(below.activ.center().x - switch.activ.center().x) < 1e-6
        assert abs(switch.activ.top - 10.0) < 1e-6


def test_a_flipped_slot_has_its_gate_side_down(layout):
    cell = mos(layout, 3)
    up = row.Slot("M", cell, 2.0, 5.0)
    down = row.Slot("M", cell, 2.0, 5.0, flip=True)
    assert up.activ == down.activ
    assert up.gate_edge == up.activ.top and down.gate_edge == down.activ.bottom
    parent = layout.create_cell("flip")
    strap_up, strap_down = row.gate_strap(parent, up), row.gate_strap(parent, down)
    assert strap_up.bottom > up.activ.top and strap_down.top < down.activ.bottom
    assert [number for number, _ in down.strips()] == list(range(4))


def test_drop_and_stubs_reach_their_tracks(layout):
    parent = layout.create_cell("wires")
    slot = row.Slot("M", mos(layout, 2), 0.0, 0.0, nets={"gate": "G", "drain": "D", "source": "S"})
    strap = row.gate_strap(parent, slot)
    xs = row.gate_stubs(parent, slot, strap, 3.0)
    _, strip = slot.strips()[1]
    x = row.drop(parent, slot, strip, -2.0)
    metal1 = kdb.Region(parent.begin_shapes_rec(pcells.layer(layout, "Metal1"))).merged()
    assert metal1.interacting(kdb.Region(kdb.DBox(xs[0] - 0.01, 2.99, xs[0] + 0.01, 3.01).to_itype(layout.dbu)))
    assert metal1.interacting(kdb.Region(kdb.DBox(x - 0.01, -2.01, x + 0.01, -1.99).to_itype(layout.dbu)))
    assert slot.net_of(1) == "D" and slot.net_of(2) == "S"
