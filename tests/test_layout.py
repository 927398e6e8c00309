import klayout.db as db
import pytest

from layout import comparator, draw


def new_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("TOP")


def boxes(cell, name, datatype=None):
    region = db.Region(cell.begin_shapes_rec(draw.layer(cell, name, datatype)))
    return sorted((round(box.width() / 1000, 3), round(box.height() / 1000, 3)) for box in (shape.bbox() for shape in region.each()))


# DRAWING

def test_wire_is_straight():
    layout, cell = new_cell()
    draw.wire(cell, "Metal2", 0, 1, 5, 1, 0.26)
    draw.wire(cell, "Metal1", 2, 0, 2, 3, 0.22)
    assert boxes(cell, "Metal2") == [(5.0, 0.26)]
    assert boxes(cell, "Metal1") == [(0.22, 3.0)]
    with pytest.raises(ValueError, match="not straight"):
        draw.wire(cell, "Metal1", 0, 0, 1, 1, 0.2)


def test_via_stack_from_poly_to_metal3():
    layout, cell = new_cell()
    draw.via(cell, 1.0, 1.0, "GatPoly", "Metal3")
    assert boxes(cell, "Cont") == [(0.16, 0.16)]
    assert boxes(cell, "GatPoly") == [(0.3, 0.3)]
    assert boxes(cell, "Via1") == [(0.19, 0.19)]
    assert boxes(cell, "Via2") == [(0.19, 0.19)]
    assert boxes(cell, "Metal3") == [(0.29, 0.29)]


def test_via_stack_stops_at_top():
    layout, cell = new_cell()
    draw.via(cell, 0, 0, "Metal1", "Metal2")
    assert boxes(cell, "Via1") == [(0.19, 0.19)]
    assert boxes(cell, "Cont") == []
    assert boxes(cell, "Via2") == []


def test_cut_has_no_pads():
    layout, cell = new_cell()
    draw.cut(cell, "Via3", 1.0, 1.0)
    draw.cut(cell, "TopVia1", 5.0, 5.0)
    assert boxes(cell, "Via3") == [(0.19, 0.19)]
    assert boxes(cell, "TopVia1") == [(0.42, 0.42)]
    assert boxes(cell, "Metal3") == [] and boxes(cell, "Metal4") == []


def test_pin_has_label_and_pin_square():
    layout, cell = new_cell()
    draw.wire(cell, "Metal2", 0, 0, 4, 0, 0.26)
    draw.pin(cell, "Metal2", 1.0, 0, "vth")
    texts = list(db.Texts(cell.shapes(draw.layer(cell, "Metal2", draw.TEXT))).each())
    assert [text.string for text in texts] == ["vth"]
    assert texts[0].position() == db.Point(1000, 0)
    assert boxes(cell, "Metal2", draw.PIN) == [(0.2, 0.2)]


# CHANNEL

def channel():
    return comparator.Channel([["a", "b"], ["c"]], 10.0)


def test_channel_tracks_share_a_slot_apart():
    found = channel()
    found.reach("a", 0.0, 5.0)
    found.reach("a", 3.0, 5.0)
    found.reach("b", 4.0, 5.0)
    found.check()
    assert found.y == {"a": 10.0, "b": 10.0, "c": 10.5}


def test_channel_overlapping_tracks_fail():
    found = channel()
    found.reach("a", 0.0, 5.0)
    found.reach("a", 3.0, 5.0)
    found.reach("b", 3.3, 5.0)
    with pytest.raises(ValueError, match="tracks a and b overlap"):
        found.check()


def test_channel_passing_straps_fail():
    # a strap from below to the upper track passes one from above to the lower track
    found = channel()
    found.reach("c", 2.0, 5.0)
    found.reach("a", 2.3, 15.0)
    with pytest.raises(ValueError, match="straps of a and c meet"):
        found.check()
    found = channel()
    found.reach("c", 2.0, 5.0)
    found.reach("a", 2.6, 15.0)
    found.check()


def test_channel_unknown_net_fails():
    with pytest.raises(KeyError, match="no track for d"):
        channel().reach("d", 0.0, 0.0)


def test_short_track_keeps_metal2_area():
    found = channel()
    found.reach("c", 1.0, 5.0)
    left, right = found.extent("c")
    assert right - left == pytest.approx(0.6)
    assert (right - left) * comparator.TRACK >= 0.144


# COMPARATOR

@pytest.fixture(scope="module")
def drawn():
    layout, cell = new_cell()
    yield cell, comparator.draw_comparator(cell)


def names(cell):
    return [value for instance in cell.each_inst() for value in instance.properties().values()]


def test_comparator_ports_are_labelled(drawn):
    cell, ports = drawn
    assert sorted(ports) == sorted(["vdd", "vss", "inp", "inn", "vth", "en1", "en23", "vbn", "outp", "outn"])
    texts = {text.string: text.position() for text in
             db.Texts(cell.shapes(draw.layer(cell, "Metal2", draw.TEXT))).each()}
    for port, (layer, x, y) in ports.items():
        assert layer == "Metal2"
        assert texts[port] == db.DPoint(x, y).to_itype(0.001)


def test_comparator_devices(drawn):
    cell, _ = drawn
    found = names(cell)
    assert sorted(name for name in found if name.startswith("XM1")) == ["XM1A_1", "XM1A_2", "XM1B_1", "XM1B_2"]
    mos = [instance for instance in cell.each_inst() if instance.cell.pcell_declaration().name() in ("nmos", "pmos")]
    assert len(mos) == 39 + 2 + 2   # the pair's second halves and two dummies
    resistors = [instance for instance in cell.each_inst() if instance.cell.pcell_declaration().name() == "rppd"]
    assert len(resistors) == 7 + 2   # XR1A and XR1B in halves


def test_comparator_moves_with_its_origin(drawn):
    _, ports = drawn
    layout, cell = new_cell()
    moved = comparator.draw_comparator(cell, 10.0, 20.0)
    for port, (layer, x, y) in ports.items():
        assert moved[port] == (layer, pytest.approx(x + 10.0), pytest.approx(y + 20.0))
