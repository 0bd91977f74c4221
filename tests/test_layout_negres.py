"""Layout of negres (tatra.layout.negres): it builds, its rows are common centroids, its ports and code pins are labelled, its supply node VNR joins the drains, XRS bars and decaps."""
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from tatra import design
from tatra.layout import negres, pcells, ring, row

DESIGN = Path(__file__).resolve().parents[1] / "designs" / "negres.yaml"
GRID_UM = 0.005


def build(values):
    layout = pcells.new_layout()
    return values, negres.draw(layout, values)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("negres") / "negres.gds"
    assert negres.main([str(DESIGN), "-o", str(path)]) == 0
    return path


@pytest.fixture(scope="module")
def layout(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout


@pytest.fixture(scope="module")
def top(layout):
    cell = layout.cell(negres.CELL)
    assert cell is not None, f"no cell {negres.CELL}"
    return cell


@pytest.fixture(scope="module")
def drawn():
    return build(design.load_negres(DESIGN))


@pytest.fixture(scope="module")
def variant():
    """Five bits, an even base, a three-finger reference and no DAC dummies."""
    values = design.load_negres(DESIGN)
    values["dac"].update(bits=5, base_ng=values["dac"]["base_ng"] // 2 * 2 + 2)
    values["reference"]["ng"] = 3
    values.pop("dac_dummy", None)
    return build(values)


@pytest.fixture(scope="module")
def two_decaps():
    """Two decaps, one a side, fed through three XRS bars."""
    values = design.load_negres(DESIGN)
    values["supply"].update(decap_count=2, rppd_count=3)
    return build(values)


@pytest.fixture(scope="module")
def plain():
    """The plain reference: no stack, the rppd straight onto NB."""
    values = design.load_negres(DESIGN)
    values["reference"].pop("stack")
    return build(values)


@pytest.fixture(scope="module")
def three_high():
    """A stack of three small diodes: the middle one at the row's centre."""
    values = design.load_negres(DESIGN)
    values["reference"]["stack"].update(count=3, ng=20)
    return build(values)


@pytest.fixture(scope="module")
def folded():
    """The stack at twice the design's fingers."""
    values = design.load_negres(DESIGN)
    values["reference"]["stack"]["ng"] *= 2
    return build(values)


@pytest.fixture(scope="module")
def wide_generator():
    """The generators at twice the design's fingers, their row wider than the DAC's."""
    values = design.load_negres(DESIGN)
    values["generator"]["ng"] *= 2
    return build(values)


def twin(device, values):
    if device.startswith("XMD"):
        return {"XMD1": "XMD2", "XMD2": "XMD1", "XMD3": "XMD4", "XMD4": "XMD3", "XMD5": "XMD6", "XMD6": "XMD5"}[device]
    if device.startswith("XMS"):
        return f"XMS{values['reference']['stack']['count'] - 1 - int(device[3:])}"
    if device == "XM3":
        return device
    return device[:3] + {"A": "B", "B": "A"}[device[3]] + device[4:]


def odd_devices(values):
    """Devices mirrored onto their twin rather than centred: the dummies, the stacked diodes (whole,
    but the middle one of an odd count) and those whose finger count on a side is odd."""
    odd = {"XMD1", "XMD2", "XMD3", "XMD4", "XMD5", "XMD6"}
    stack = values["reference"].get("stack")
    if stack:
        odd |= {f"XMS{index}" for index in range(stack["count"]) if 2 * index + 1 != stack["count"]}
    dac = values["dac"]
    for side in "AB":
        if dac["base_ng"] % 2:
            odd.add(f"XM2{side}")
        if dac["bits"]:
            odd |= {f"XM2{side}0", f"XSW{side}0"}
    return odd


def row_centre(drawing):
    gates = kdb.DBox()
    for slot in drawing.rows["generator"]:
        for finger in slot.fingers():
            gates += finger & slot.activ
    return gates.center().x


def check_centroids(values, drawing):
    centre = row_centre(drawing)
    centroids = row.centroids(drawing.slots)
    assert set(centroids) == set(negres.nets(values)), "every MOS of the schematic is drawn"
    odd = odd_devices(values)
    for device, (x, y) in centroids.items():
        other = twin(device, values)
        other_x, other_y = centroids[other]
        assert abs(y - other_y) <= GRID_UM, f"{device} and {other} at different heights: {y:.3f}, {other_y:.3f}"
        if device in odd:
            assert abs(x + other_x - 2 * centre) <= GRID_UM, \
                f"{device} at {x:.4f} um and {other} at {other_x:.4f} um, not mirrored about {centre:.4f} um"
        else:
            assert abs(x - centre) <= GRID_UM, f"{device} centroid {x:.4f} um, row centre {centre:.4f} um"


def test_builds_and_refuses_to_overwrite(gds, capsys):
    assert gds.stat().st_size > 0
    assert negres.main([str(DESIGN), "-o", str(gds)]) == 2
    assert "--force" in capsys.readouterr().err


@pytest.mark.parametrize("part, key, value", [
    ("generator", "ng", 42),                    # the row takes quarters
    ("dac", "switch_finger_w_m", 2e-7),         # below the PCell's contacted finger
    ("gate", "rppd_b", 1),                      # both ends on one side
    ("supply", "rppd_b", 1),                    # an XRS bar's ends on one side
    ("supply", "rppd_count", 0),                # the VDD port left open
])
def test_bad_design_file_ends_with_one_line(tmp_path, capsys, part, key, value):
    out = tmp_path / "odd.gds"
    values = yaml.safe_load(DESIGN.read_text())
    values[part][key] = value
    bad = tmp_path / "odd.yaml"
    bad.write_text(yaml.safe_dump(values))
    assert negres.main([str(bad), "-o", str(out)]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and f"{part}.{key}" in lines[0], lines
    assert not out.exists()


@pytest.mark.parametrize("garble", [
    lambda values: values.update(supply="rppd 2 x 20 um"),
    lambda values: values["supply"].update(decap_count="four"),
    lambda values: values["supply"].pop("decap"),
])
def test_garbled_supply_table_ends_with_one_line(tmp_path, capsys, garble):
    values = yaml.safe_load(DESIGN.read_text())
    garble(values)
    bad = tmp_path / "garbled.yaml"
    bad.write_text(yaml.safe_dump(values))
    out = tmp_path / "garbled.gds"
    assert negres.main([str(bad), "-o", str(out)]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and "supply" in lines[0], lines
    assert not out.exists()


def test_missing_design_file_ends_with_one_line(tmp_path, capsys):
    assert negres.main([str(tmp_path / "missing.yaml"), "-o", str(tmp_path / "x.gds")]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_slots_are_the_drawn_instances(drawn):
    _, drawing = drawn
    placed = {(inst.cell_index, str(inst.dcplx_trans)) for inst in drawing.cell.each_inst()}
    for slot in drawing.slots:
        trans = kdb.DCplxTrans(kdb.DTrans(drawing.shift) * slot.trans)
        assert (slot.cell.cell_index(), str(trans)) in placed, slot


def test_common_centroid_of_every_split_device(drawn):
    check_centroids(*drawn)


def test_common_centroid_holds_for_other_sizes(variant):
    check_centroids(*variant)


def test_common_centroid_holds_without_a_stack_and_with_three(plain, three_high):
    check_centroids(*plain)
    check_centroids(*three_high)


def stack_of(values, drawing):
    """The stack's rows, top first: each the dummies at its ends and every diode in order, the
    diodes' fingers shared evenly between the rows."""
    stack = values["reference"]["stack"]
    diodes = [f"XMS{index}" for index in range(stack["count"])]
    rows = {}
    for slot in drawing.rows["stack"]:
        rows.setdefault(round(slot.activ.bottom, 3), []).append(slot)
    rows = [sorted(rows[y], key=lambda slot: slot.activ.left) for y in sorted(rows, reverse=True)]
    gates = {diode: [] for diode in diodes}
    for slots in rows:
        assert [slot.device for slot in slots] == ["XMD5"] + diodes + ["XMD6"]
        for slot in slots[1:-1]:
            fingers = [finger & slot.activ for finger in slot.fingers()]
            gates[slot.device].append(len(fingers))
            assert all(abs(gate.width() - stack["l_m"] * 1e6) <= GRID_UM for gate in fingers), slot.device
            assert abs(slot.activ.height() - stack["finger_w_m"] * 1e6) <= GRID_UM, slot.device
    for diode, counts in gates.items():
        assert sum(counts) == stack["ng"] and max(counts) - min(counts) <= 1, (diode, counts)
    return rows


def test_stack_row_takes_its_diodes_from_the_design(drawn, three_high):
    for values, drawing in (drawn, three_high):
        stack_of(values, drawing)
    assert len(stack_of(*three_high)) == 1, "a stack that fits in one row stays in one"


def check_stack_under_the_dac(values, drawing):
    rows = stack_of(values, drawing)
    slots = [slot for slots in rows for slot in slots]
    dac = [slot.activ for name, row_slots in drawing.rows.items() if name != "stack" for slot in row_slots]
    assert max(slot.activ.top for slot in slots) < min(activ.bottom for activ in dac)
    widest = max(max(abs(a.left), abs(a.right)) for a in dac)
    assert all(abs(slot.activ.left) <= widest and abs(slot.activ.right) <= widest for slot in slots)
    return rows


def test_stack_row_lies_under_the_dac_inside_the_ring(drawn):
    """The stack lies under the DAC, no wider than the rows above it, so it leaves the ring's width
    to them: a stack wider than that is folded into rows."""
    check_stack_under_the_dac(*drawn)


def test_folded_stack_keeps_its_nodes_and_centroids(folded, drawn):
    """Twice the design's fingers take more rows, still within the span; each node's strips are
    one net in every row, and the diodes' centroids hold."""
    values, drawing = folded
    rows = check_stack_under_the_dac(values, drawing)
    assert len(rows) > len(stack_of(*drawn))
    check_centroids(values, drawing)
    net = connectivity(drawing)
    nodes = {}
    for slot in drawing.rows["stack"]:
        if slot.device.startswith("XMS"):
            for number, strip in slot.strips():
                nodes.setdefault(slot.net_of(number), set()).add(net("Metal1", strip.center() + drawing.shift))
    assert all(len(found) == 1 for found in nodes.values()), nodes
    assert len(set.union(*nodes.values())) == len(nodes), "the stack's nodes are apart"


def test_plain_reference_draws_no_stack(plain, drawn):
    values, drawing = plain
    assert drawing.rows["stack"] == []
    assert not any(device.startswith("XMS") or device in ("XMD5", "XMD6") for device in negres.nets(values))
    assert drawing.cell.dbbox().height() < drawn[1].cell.dbbox().height()


@pytest.mark.parametrize("key", ["count", "ng"])
def test_empty_stack_ends_with_one_line(tmp_path, capsys, key):
    values = yaml.safe_load(DESIGN.read_text())
    values["reference"]["stack"][key] = 0
    bad = tmp_path / "empty.yaml"
    bad.write_text(yaml.safe_dump(values))
    assert negres.main([str(bad), "-o", str(tmp_path / "empty.gds")]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and f"reference.stack.{key}" in lines[0], lines


def test_generator_row_mirror_swaps_the_two_generators(drawn):
    """Mirrored about the row centre, every quarter of XM1A lands on one of XM1B: each generator has
    the same outer, inner and middle shares, so its wiring can mirror the other's."""
    _, drawing = drawn
    centre = row_centre(drawing)
    slots = drawing.rows["generator"]
    mirrored = sorted((round(2 * centre - s.activ.right, 3), round(2 * centre - s.activ.left, 3))
                      for s in slots if s.device == "XM1A")
    placed = sorted((round(s.activ.left, 3), round(s.activ.right, 3)) for s in slots if s.device == "XM1B")
    assert len(mirrored) == negres.PIECES and mirrored == placed


def test_dac_devices_share_the_ring_with_the_generators(drawn):
    _, drawing = drawn
    generator = [slot.activ.top for slot in drawing.rows["generator"]]
    for name in ("dac upper", "dac lower", "switch upper", "switch lower"):
        assert drawing.rows[name], name
        assert max(slot.activ.top for slot in drawing.rows[name]) < min(generator)


def labels(top):
    layout = top.layout()
    found = {}
    for metal in pcells.METALS:
        text_layer = layout.find_layer(pcells.LAYERS[metal][0], pcells.TEXT_DATATYPE)
        if text_layer is None:
            continue
        metal_shapes = kdb.Region(top.begin_shapes_rec(layout.find_layer(*pcells.LAYERS[metal])))
        for shape in top.shapes(text_layer).each():
            if shape.is_text():
                spot = kdb.Box(shape.text_pos, shape.text_pos).enlarged(1, 1)
                assert metal_shapes.interacting(kdb.Region(spot)).count() > 0, \
                    f"label {shape.text_string} on {metal} lies on no {metal}"
                found[shape.text_string] = shape.text_pos.to_dtype(layout.dbu)
    return found


def test_ports_and_code_pins_labelled_on_metal(top):
    values = design.load_negres(DESIGN)
    found = labels(top)
    codes = {f"QT{bit}" for bit in range(values["dac"]["bits"])}
    assert set(found) == {"N1", "N2", "VDD", "VSS"} | codes, found
    left = top.dbbox().left
    for code in codes:
        assert found[code].x - left <= 1.0, f"{code} at {found[code]}, not on the cell's left edge {left}"


def test_code_pins_follow_the_bit_count(variant):
    values, drawing = variant
    found = labels(drawing.cell)
    assert {name for name in found if name.startswith("QT")} == {f"QT{bit}" for bit in range(5)}


def decap_count(values, drawing):
    """MIM plates of the decaps' size in the drawn cell (C1 and C2 are smaller)."""
    layout, cell = drawing.layout, drawing.cell
    size = (round(values["supply"]["decap"]["w_m"] * 1e6, 3), round(values["supply"]["decap"]["l_m"] * 1e6, 3))
    mim = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*pcells.LAYERS["MIM"]))).merged()
    return sum(1 for plate in mim.each() if (round(plate.bbox().width() * layout.dbu, 3),
                                             round(plate.bbox().height() * layout.dbu, 3)) == size)


def test_decap_count_follows_the_design(drawn, two_decaps):
    for values, drawing in (drawn, two_decaps):
        assert decap_count(values, drawing) == len(drawing.decaps) == values["supply"]["decap_count"]
    assert decap_count(*two_decaps) == 2


def test_decaps_lie_beside_the_ring_at_the_vnr_track(drawn, two_decaps):
    """Outside the ring, half on either side, each reaching to within 5 um of the track's height."""
    for values, drawing in (drawn, two_decaps):
        activ = kdb.Region(drawing.cell.begin_shapes_rec(drawing.layout.find_layer(*pcells.LAYERS["Activ"])))
        ring = activ.merged().bbox().to_dtype(drawing.layout.dbu).moved(-drawing.shift)
        track = drawing.vnr.center().y
        left = [mim for mim in drawing.decaps if mim.right < ring.left]
        right = [mim for mim in drawing.decaps if mim.left > ring.right]
        count = values["supply"]["decap_count"]
        assert (len(left), len(right)) == (count // 2, count - count // 2)
        for mim in drawing.decaps:
            assert mim.bottom - 5.0 < track < mim.top + 5.0, f"decap at {mim}, track at y {track}"


METAL_STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
               "TopMetal1")


def connectivity(drawing):
    """Nets of the drawn cell through its metals and vias (no poly, so a resistor's ends stay apart):
    a function from (metal, point in the cell's um) to a net id."""
    layout, cell = drawing.layout, drawing.cell
    extractor = kdb.LayoutToNetlist(cell.name, layout.dbu)
    regions = {}
    for name in METAL_STACK:
        regions[name] = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*pcells.LAYERS[name])))
        extractor.register(regions[name], name)
        extractor.connect(regions[name])
    for lower, upper in zip(METAL_STACK, METAL_STACK[1:]):
        extractor.connect(regions[lower], regions[upper])
    extractor.extract_netlist()

    def net(metal, point):
        found = extractor.probe_net(regions[metal], point)
        assert found is not None, f"nothing on {metal} at {point}"
        return found.cluster_id
    return net


def check_supply(values, drawing):
    net = connectivity(drawing)
    at = lambda shape: shape.center() + drawing.shift
    found = labels(drawing.cell)
    vnr, vdd, vss = net("Metal2", at(drawing.vnr)), net("TopMetal1", found["VDD"]), net("Metal5", found["VSS"])
    assert len({vnr, vdd, vss}) == 3, "VNR, VDD and VSS are three nets"
    for slot in drawing.rows["generator"]:
        for number, strip in slot.strips():
            if slot.net_of(number) == "VNR":
                assert net("Metal1", at(strip)) == vnr, f"a drain of {slot.device} is off the VNR track"
    assert len(drawing.feeds) == values["supply"]["rppd_count"]
    for near, far in drawing.feeds:
        assert (net("Metal1", at(near)), net("Metal1", at(far))) == (vnr, vdd), "an XRS bar not from VDD to VNR"
    for mim in drawing.decaps:
        assert (net("TopMetal1", at(mim)), net("Metal5", at(mim))) == (vnr, vss), "a decap not from VNR to VSS"


def test_xrs_bars_join_the_vdd_port_to_the_vnr_track_and_the_decaps_close_it(drawn, two_decaps):
    check_supply(*drawn)
    check_supply(*two_decaps)


def test_vnr_risers_have_room_between_the_generator_row_and_the_ring(drawn, wide_generator):
    """The track's risers at the row's ends carry each half of the drain current up to the decaps'
    straps: the ring leaves them their width however wide the row is."""
    for _, drawing in (drawn, wide_generator):
        activ = kdb.Region(drawing.cell.begin_shapes_rec(drawing.layout.find_layer(*pcells.LAYERS["Activ"])))
        inner = activ.merged().bbox().to_dtype(drawing.layout.dbu).moved(-drawing.shift).enlarged(-ring.WIDTH, 0)
        slots = drawing.rows["generator"]
        room = negres.ROW_TO_TRACK + negres.VNR_RISER + negres.RISER_SPACE - GRID_UM
        assert min(slot.activ.left for slot in slots) - inner.left >= room
        assert inner.right - max(slot.activ.right for slot in slots) >= room
