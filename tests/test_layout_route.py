"""The router's straps and via stacks, and each route it must refuse (tatra.layout.route)."""
import klayout.db as kdb
import pytest

from tatra.layout import pcells
from tatra.layout.route import SPACE, WIDTH, RouteError, Router, gap


@pytest.fixture
def router():
    layout = pcells.new_layout()
    found = Router(layout.create_cell("routed"))
    found.claim("B", "Metal3", kdb.DBox(10.0, 0.0, 12.0, 2.0))
    found.keepout("spiral", kdb.DBox(0.0, 20.0, 40.0, 60.0))
    yield found
    layout.destroy()


def drawn(router, metal):
    layout = router.cell.layout()
    return kdb.Region(router.cell.begin_shapes_rec(pcells.layer(layout, metal))).merged().bbox().to_dtype(layout.dbu)


def test_strap_beside_another_net_at_the_spacing_is_drawn(router):
    space = SPACE["Metal3"]
    box = router.strap("A", "Metal3", kdb.DBox(0.0, 0.0, 10.0 - space, 2.0))
    assert gap(box, kdb.DBox(10.0, 0.0, 12.0, 2.0)) == pytest.approx(space)
    assert drawn(router, "Metal3") == box


def test_strap_just_inside_the_spacing_is_refused(router):
    with pytest.raises(RouteError, match="nears net B"):
        router.strap("A", "Metal3", kdb.DBox(0.0, 0.0, 10.0 - SPACE["Metal3"] + 0.005, 2.0))
    assert drawn(router, "Metal3").empty()


def test_strap_across_another_net_is_refused(router):
    with pytest.raises(RouteError, match="net B"):
        router.strap("A", "Metal3", kdb.DBox(0.0, 0.5, 20.0, 1.5))


def test_same_net_may_overlap_itself(router):
    router.strap("B", "Metal3", kdb.DBox(11.0, 1.0, 20.0, 1.5))


def test_other_metal_passes_over_the_net(router):
    router.strap("A", "Metal4", kdb.DBox(0.0, 0.5, 20.0, 1.5))


@pytest.mark.parametrize("metal", ["Metal1", "TopMetal1", "TopMetal2"])
def test_strap_into_the_keepout_is_refused(router, metal):
    with pytest.raises(RouteError, match="keep-out spiral"):
        router.strap("N", metal, kdb.DBox(5.0, 10.0, 10.0, 20.005))


def test_strap_up_to_the_keepout_edge_is_drawn(router):
    router.strap("N", "TopMetal1", kdb.DBox(5.0, 10.0, 10.0, 20.0))


def test_keepout_of_one_metal_leaves_the_others(router):
    router.keepout("rppd", kdb.DBox(50.0, 0.0, 51.0, 4.0), ("Metal1",))
    router.strap("VDD", "Metal2", kdb.DBox(49.0, 1.0, 52.0, 2.0))
    with pytest.raises(RouteError, match="keep-out rppd"):
        router.strap("VDD", "Metal1", kdb.DBox(49.0, 1.0, 52.0, 2.0))


def test_width_at_and_under_the_least(router):
    least = WIDTH["TopMetal1"]
    router.strap("A", "TopMetal1", kdb.DBox(0.0, 0.0, 10.0, least))
    with pytest.raises(RouteError, match="least width"):
        router.strap("A", "TopMetal1", kdb.DBox(0.0, 5.0, 10.0, 5.0 + least - 0.005))


def test_via_stack_whose_pad_nears_another_net_is_refused(router):
    """The stack from Metal2 to Metal4 has a pad on Metal3, where net B lies."""
    with pytest.raises(RouteError, match="A on Metal3"):
        router.via("A", "Metal2", "Metal4", kdb.DBox(11.6, 0.0, 12.6, 2.0))
    assert drawn(router, "Metal2").empty()


def test_via_stack_clear_of_other_nets_is_drawn_and_claimed(router):
    pad = router.via("A", "Metal2", "Metal4", kdb.DBox(0.0, 0.0, 2.0, 2.0))
    assert not drawn(router, "Metal4").empty()
    assert pad.width() <= 2.0 + 1e-6
    with pytest.raises(RouteError, match="nears net A"):
        router.strap("C", "Metal3", kdb.DBox(0.0, 0.0, 2.0, 2.0))


def test_via_stack_that_goes_nowhere_is_refused(router):
    with pytest.raises(RouteError, match="goes nowhere"):
        router.via("A", "Metal4", "Metal2", kdb.DBox(0.0, 0.0, 2.0, 2.0))


def test_connect_changes_layer_with_stacks(router):
    router.pin("a", "A", "Metal1", kdb.DBox(0.0, 5.0, 2.0, 7.0))
    router.pin("b", "A", "Metal1", kdb.DBox(30.0, 10.0, 32.0, 12.0))
    straps = router.connect("a", "b", "Metal5", 1.0)
    assert len(straps) == 2
    assert not drawn(router, "Metal2").empty() and not drawn(router, "Metal5").empty()
    ends = drawn(router, "Metal5")
    assert ends.left == pytest.approx(0.5) and ends.right == pytest.approx(31.5)


def test_connect_refuses_pins_of_two_nets(router):
    router.pin("a", "A", "Metal1", kdb.DBox(0.0, 5.0, 2.0, 7.0))
    router.pin("c", "C", "Metal1", kdb.DBox(30.0, 5.0, 32.0, 7.0))
    with pytest.raises(RouteError, match="different nets"):
        router.connect("a", "c", "Metal1", 0.5)


def test_connect_through_the_keepout_is_refused(router):
    router.pin("a", "N", "TopMetal1", kdb.DBox(-4.0, 30.0, -2.0, 32.0))
    router.pin("b", "N", "TopMetal1", kdb.DBox(44.0, 30.0, 46.0, 32.0))
    with pytest.raises(RouteError, match="keep-out spiral"):
        router.connect("a", "b", "TopMetal1", 2.0)


def test_unknown_metal_and_a_pin_twice_are_refused(router):
    with pytest.raises(RouteError, match="metal 'Metal9'"):
        router.strap("A", "Metal9", kdb.DBox(0.0, 0.0, 1.0, 1.0))
    router.pin("a", "A", "Metal1", kdb.DBox(0.0, 5.0, 2.0, 7.0))
    with pytest.raises(RouteError, match="there already"):
        router.pin("a", "A", "Metal1", kdb.DBox(0.0, 5.0, 2.0, 7.0))
