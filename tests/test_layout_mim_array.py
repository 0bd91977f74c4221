"""cmim unit arrays (tatra.layout.mim_array) and the choice of their unit (tatra.passives.mim)."""
import klayout.db as kdb
import pytest

from tatra import design
from tatra.layout import mim_array, pcells
from tatra.passives import mim

REFERENCE = "designs/bpf.yaml"


@pytest.fixture
def layout():
    found = pcells.new_layout()
    yield found
    found.destroy()


def test_units_rows_and_plates(layout):
    array = mim_array.mim_array(layout, "ce", 8.835, 8.835, 14, 5, "RF", "VSS")
    assert len(array.mims) == 14
    rows = sorted({round(m.bottom, 3) for m in array.mims})
    assert len(rows) == 3
    assert len(pcells.layer_boxes(array.cell, "MIM")) == 14
    for m in array.mims:
        assert array.bottom.contains(m.p1) and array.bottom.contains(m.p2)
        assert m.width() == pytest.approx(8.835)
    # Metal5 plates abut: one piece; one TopMetal1 sheet
    assert len(pcells.layer_boxes(array.cell, "Metal5")) == 1
    assert len(pcells.layer_boxes(array.cell, "TopMetal1")) == 1
    step = sorted(m.left for m in array.mims if m.bottom < 1)
    assert step[1] - step[0] == pytest.approx(8.835 + 1.2)


def test_short_last_row_is_centred(layout):
    array = mim_array.mim_array(layout, "cp", 8.835, 8.835, 14, 5, "RF", "VSS")
    last = sorted(m.left for m in array.mims if m.bottom > 15)
    full = sorted(m.left for m in array.mims if m.bottom < 1)
    assert len(last) == 4 and len(full) == 5
    assert (last[0] + last[-1]) / 2 == pytest.approx((full[0] + full[-1]) / 2)


def test_plates_carry_their_nets(layout):
    array = mim_array.mim_array(layout, "ct", 8.835, 8.835, 5, 5, "N", "VSS")
    texts = {}
    for metal in ("TopMetal1", "Metal5"):
        for shape in array.cell.shapes(pcells.layer(layout, metal, pcells.TEXT_DATATYPE)).each():
            texts[metal] = shape.text_string
    assert texts == {"TopMetal1": "N", "Metal5": "VSS"}


def test_moved_array_keeps_its_shape(layout):
    array = mim_array.mim_array(layout, "cd", 75, 75, 4, 2, "VR", "VSS").moved(10.0, -5.0)
    assert array.bottom.left == pytest.approx(-0.6 + 10.0)
    assert len(array.mims) == 4


@pytest.mark.parametrize("width, length, count, columns, message", [
    (75.0, 75.005, 1, 1, "MIM.g"),
    (8.835, 8.835, 0, 5, "at least one unit"),
    (8.835, 8.835, 3, 0, "columns 0"),
])
def test_bad_arrays_are_refused(layout, width, length, count, columns, message):
    with pytest.raises(mim_array.ArrayError, match=message):
        mim_array.mim_array(layout, "bad", width, length, count, columns, "A", "B")


def test_one_cell_name_once(layout):
    mim_array.mim_array(layout, "ce", 8.835, 8.835, 2, 2, "N", "RF")
    with pytest.raises(mim_array.ArrayError, match="there already"):
        mim_array.mim_array(layout, "ce", 8.835, 8.835, 2, 2, "N", "RF")


# the unit

def test_reference_design_unit_and_counts():
    caps = design.load_bpf(REFERENCE)["caps"]
    array = mim.unit_array(caps)
    assert array["side_um"] == pytest.approx(8.835)
    assert array["counts"] == {"ce": 15, "cp": 14, "ct": 5, "c12": 3}
    drawn = mim.drawn_farads(caps)
    for name, count in array["counts"].items():
        assert drawn[name] == pytest.approx(count * (1.5e-15 * 8.835 ** 2 + 40e-18 * 4 * 8.835))
        assert abs(drawn[name] / mim.cmim_farads(caps[name]) - 1) <= mim.TOLERANCE


def test_tolerance_just_under_the_worst_takes_more_units():
    caps = design.load_bpf(REFERENCE)["caps"]
    worst = mim.unit_array(caps)["worst"]
    tighter = mim.unit_array(caps, tolerance=worst - 1e-4)
    assert sum(tighter["counts"].values()) > 15 + 14 + 5 + 3
    assert tighter["worst"] <= worst - 1e-4


def test_order_of_the_caps_does_not_matter():
    caps = design.load_bpf(REFERENCE)["caps"]
    backwards = dict(reversed(list(caps.items())))
    assert mim.unit_array(backwards) == mim.unit_array(caps)


def test_cap_counts_by_hand_at_a_round_unit():
    """At a 10 um unit (151.6 fF) a 31.6 um square cap (1.505 pF) is 10 units, 0.7 % over."""
    unit = mim.unit_farads(10.0)
    assert unit == pytest.approx(151.6e-15)
    side = {"w_m": 10e-6 * 10 ** 0.5, "l_m": 10e-6 * 10 ** 0.5}
    caps = {name: side for name in mim.ARRAYED}
    found = mim.unit_array(caps, tolerance=0.01, side_range_um=(10.0, 10.0))
    assert found["counts"] == {name: 10 for name in mim.ARRAYED}


def test_missing_cap_and_no_unit_fail():
    caps = design.load_bpf(REFERENCE)["caps"]
    with pytest.raises(mim.ArrayError, match="caps.c12: missing"):
        mim.unit_array({name: value for name, value in caps.items() if name != "c12"})
    with pytest.raises(mim.ArrayError, match="no unit"):
        mim.unit_array(caps, tolerance=1e-6)
