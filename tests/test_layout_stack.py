"""Via stacks sized to their room (tatra.layout.stack), from the kit's via_stack PCell."""
import pytest

from tatra.layout import pcells, stack


@pytest.fixture(scope="module")
def layout():
    return pcells.new_layout()


@pytest.mark.parametrize("bottom, top, width, height, top_fits", [
    ("Metal1", "Metal2", 4.0, 0.3, False),
    ("Metal2", "Metal4", 1.0, 4.8, False),
    ("Metal2", "TopMetal1", 10.0, 1.6, False),
    ("Metal5", "TopMetal1", 20.0, 2.0, True),
])
def test_fitted_pads_lie_within_the_box(layout, bottom, top, width, height, top_fits):
    cell = stack.fitted(layout, bottom, top, width, height, top_fits=top_fits)
    names = pcells.STACK[pcells.STACK.index(bottom):pcells.STACK.index(top) + 1]
    for name in names:
        if name == "TopMetal1" and not top_fits:
            continue
        pad = pcells.layer_bbox(cell, name)
        assert pad.width() <= width + 1e-6 and pad.height() <= height + 1e-6, (name, pad)
    cuts = pcells.layer_boxes(cell, "Via1" if bottom == "Metal1" else "TopVia1" if bottom == "Metal5" else "Via2")
    assert cuts


def test_fitted_fills_its_box(layout):
    few = stack.fitted(layout, "Metal1", "Metal2", 1.0, 1.0)
    many = stack.fitted(layout, "Metal1", "Metal2", 4.0, 1.0)
    assert pcells.layer_bbox(many, "Via1").width() > 2 * pcells.layer_bbox(few, "Via1").width()


def test_via_rows_skip_the_keepouts(layout):
    cell = layout.create_cell("rows")
    placed = stack.via_rows(cell, 0.0, 20.0, 1.0, [(5.0, 8.0), (12.0, 13.0)], "Metal2", "Metal4")
    assert len(placed) == 3
    for pad in placed:
        assert not (pad.left < 8.0 and pad.right > 5.0) and not (pad.left < 13.0 and pad.right > 12.0)
        assert 0.0 <= pad.left and pad.right <= 20.0
