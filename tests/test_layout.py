import klayout.db as db
import pytest

from layout import comparator, draw, sources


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


def test_bent_resistor_has_both_heads_at_its_foot():
    layout, cell = new_cell()
    box, terminals = comparator.place_resistor(cell, ("XR", "0.5u", "7.36u", 5, "vdd", "out"), 1.0, 2.0, "down")
    (first, first_x, first_y, _), (second, second_x, second_y, _) = terminals
    assert (first, second) == ("vdd", "out")
    assert first_y == pytest.approx(second_y, abs=0.02)   # the PCell's heads differ by 10 nm
    assert first_y < box.bottom + 1.0
    assert second_x - first_x == pytest.approx(3.4)
    assert box.left == pytest.approx(1.0) and box.bottom == pytest.approx(1.8)
    assert box.height() > 2 * box.width()
    instance = next(cell.each_inst())
    assert instance.pcell_parameters_by_name()["b"] == "5"


def test_straight_resistor_has_its_heads_at_the_ends():
    layout, cell = new_cell()
    box, terminals = comparator.place_resistor(cell, ("XR", "0.5u", "12.23u", "a", "b"), 0.0, 0.0, "up")
    (_, left, left_y, _), (_, right, right_y, _) = terminals
    assert left_y == pytest.approx(right_y)
    assert right - left > 12.23
    assert box.width() > 10 * box.height()


@pytest.mark.parametrize("slots", [comparator.LOWER_TRACKS, comparator.MIDDLE_TRACKS])
def test_stage_outputs_keep_apart_from_their_complements(slots):
    slot = {net: index for index, nets in enumerate(slots) for net in nets}
    for stage in "123":
        assert abs(slot[f"a{stage}n"] - slot[f"a{stage}p"]) > 1
    for stage in "12":
        # each output drives a gate whose drain swings the other way
        assert abs(slot[f"a{stage}p"] - slot[f"a{int(stage) + 1}n"]) > 1
        assert abs(slot[f"a{stage}n"] - slot[f"a{int(stage) + 1}p"]) > 1


# SPREAD AND NOTCHES

def test_spread_keeps_every_unit():
    order = draw.spread({"a": 4, "b": 2, "c": 1})
    assert sorted(order) == ["a"] * 4 + ["b"] * 2 + ["c"]


def test_spread_interleaves_and_centres():
    order = draw.spread({"a": 4, "b": 2, "c": 1})
    assert order == ["a", "b", "a", "c", "a", "b", "a"]
    for name in "abc":
        places = [index for index, found in enumerate(order) if found == name]
        assert sum(places) / len(places) == pytest.approx(3.0)


def test_spread_ties_follow_the_listing():
    assert draw.spread({"b": 1, "a": 1}) == ["b", "a"]
    assert draw.spread({"a": 1, "b": 1}) == ["a", "b"]


def test_spread_of_nothing_is_empty():
    assert draw.spread({}) == []


def test_via_stack_to_top_metal():
    layout, cell = new_cell()
    draw.via(cell, 0, 0, "Metal2", "TopMetal1")
    assert boxes(cell, "Via2") == [(0.19, 0.19)]
    assert boxes(cell, "Via3") == [(0.19, 0.19)]
    assert boxes(cell, "Via4") == [(0.19, 0.19)]
    assert boxes(cell, "TopVia1") == [(0.42, 0.42)]
    assert boxes(cell, "Metal5") == [(0.29, 0.29), (0.62, 0.62)]
    assert boxes(cell, "TopMetal1") == [(1.64, 1.64)]   # TopMetal1's minimum width


def test_close_notches_fills_a_narrow_step():
    # two via pads 0.35 apart on a narrower track leave 60 nm notches beside the track
    layout, cell = new_cell()
    draw.wire(cell, "Metal2", 0, 0, 2, 0, 0.26)
    draw.box(cell, "Metal2", 0.5, -0.145, 0.79, 0.145)
    draw.box(cell, "Metal2", 0.85, -0.145, 1.14, 0.145)
    draw.close_notches(cell, "Metal2", 0.1)
    merged = db.Region(cell.shapes(draw.layer(cell, "Metal2"))).merged()
    assert merged.space_check(210).is_empty()
    assert merged.area() == pytest.approx(2000 * 260 + 640 * 15 * 2)


def test_close_notches_leaves_a_wide_gap():
    layout, cell = new_cell()
    draw.box(cell, "Metal2", 0, 0, 1, 0.3)
    draw.box(cell, "Metal2", 1.21, 0, 2, 0.3)
    draw.close_notches(cell, "Metal2", 0.1)
    assert boxes(cell, "Metal2") == [(0.79, 0.3), (1.0, 0.3)]


# NARROW DEVICES AND TRACK ENDS

def test_narrow_device_gate_contact_clears_its_stripes():
    # a 0.15 um device has dog-bone ends, and its poly stops 0.105 um past them
    layout, cell = new_cell()
    _, terminals = comparator.place_mos(cell, ("XN", "nmos", "0.15u", "0.13u", 1, "g", ("a", "b")), 0, 0, "up")
    metal = db.Region(cell.begin_shapes_rec(draw.layer(cell, "Metal1"))).merged()
    assert metal.space_check(180).is_empty()
    poly = db.Region(cell.begin_shapes_rec(draw.layer(cell, "GatPoly"))).merged()
    assert poly.count() == 1   # the pad reaches the finger
    gate = [y for net, _, y, side in terminals if net == "g"]
    assert gate == [pytest.approx(0.3 + comparator.GATE)]


def test_wide_device_gate_contact_unchanged():
    layout, cell = new_cell()
    _, terminals = comparator.place_mos(cell, ("XN", "nmos", "1u", "0.13u", 1, "g", ("a", "b")), 0, 0, "down")
    assert [y for net, _, y, _ in terminals if net == "g"] == [pytest.approx(-comparator.GATE)]
    assert boxes(cell, "GatPoly") == [(0.13, 1.36), (0.3, 0.3)]   # the finger and the contact pad only


def test_short_track_ends_on_grid():
    found = channel()
    found.reach("c", 1.0, 5.0)
    found.reach("c", 1.105, 5.0)
    left, right = found.extent("c")
    for end in (left, right):
        assert round(end / 0.005) * 0.005 == pytest.approx(end, abs=1e-9)
    assert right - left >= 0.6


# SOURCES

@pytest.fixture(scope="module")
def sources_drawn():
    layout, cell = new_cell()
    yield cell, sources.draw_sources(cell)


def mirror_rows(cell, model, length):
    """MOS instances of one model and channel length, grouped by row from the bottom up."""
    found = {}
    for instance in cell.each_inst():
        declaration = instance.cell.pcell_declaration()
        if declaration and declaration.name() == model and instance.cell.pcell_parameters_by_name()["l"] == length:
            found.setdefault(round(instance.dbbox().bottom, 2), []).append(instance)
    return [sorted(row, key=lambda instance: instance.dbbox().left) for _, row in sorted(found.items())]


def test_sources_ports_are_labelled(sources_drawn):
    cell, ports = sources_drawn
    assert sorted(ports) == sorted(sources.PORTS)
    texts = {text.string: text.position() for text in
             db.Texts(cell.shapes(draw.layer(cell, "Metal2", draw.TEXT))).each()}
    for port, (layer, x, y) in ports.items():
        assert texts[port] == db.DPoint(x, y).to_itype(0.001)


def test_sources_mirror_units(sources_drawn):
    cell, _ = sources_drawn
    found = names(cell)
    for name, count in {**sources.NMOS_UNITS, **sources.PMOS_UNITS, **sources.VBN_UNITS}.items():
        assert sorted(found).count(name) == 0
        assert len([value for value in found if value.rsplit("_", 1)[0] == name]) == count


def test_sources_mirror_rows_end_in_dummies(sources_drawn):
    cell, _ = sources_drawn
    rows = mirror_rows(cell, "nmos", "2u") + mirror_rows(cell, "pmos", "2u")
    assert len(rows) == 4 + 2
    for row in rows:
        groups = [[]]
        for instance in row:
            groups[-1].append(instance)
            if len(groups[-1]) > 1 and instance.dbbox().left - groups[-1][-2].dbbox().right > 10:
                groups.append([groups[-1].pop()])
        for group in groups:
            labels = [instance.property(1) for instance in group]
            assert labels[0].startswith("XDUMMY") and labels[-1].startswith("XDUMMY")
            assert not any(label.startswith("XDUMMY") for label in labels[1:-1] if labels.count(label) == 0)


def test_sources_reference_among_the_units(sources_drawn):
    # every NMOS row holds reference fingers, and their centroid is near the row's centre
    cell, _ = sources_drawn
    for row in mirror_rows(cell, "nmos", "2u"):
        centre = (row[0].dbbox().left + row[-1].dbbox().right) / 2
        places = [instance.dbbox().center().x for instance in row if instance.property(1).startswith("XMREF_")]
        assert len(places) == 5
        assert abs(sum(places) / len(places) - centre) < 0.1 * (row[-1].dbbox().right - row[0].dbbox().left)


def test_share_splits_evenly():
    shares = draw.share({"a": 8, "b": 4}, 4)
    assert shares == [{"a": 2, "b": 1}] * 4


def test_share_balances_the_rows():
    shares = draw.share({"a": 5, "b": 3, "c": 1, "d": 3}, 4)
    assert [sum(share.values()) for share in shares] == [3, 3, 3, 3]
    for name, count in {"a": 5, "b": 3, "c": 1, "d": 3}.items():
        assert sum(share[name] for share in shares) == count
        assert max(share[name] for share in shares) - min(share[name] for share in shares) <= 1


def test_share_puts_a_single_unit_in_the_middle():
    assert [share["a"] for share in draw.share({"a": 1}, 3)] == [0, 1, 0]
    assert [share["a"] for share in draw.share({"a": 2}, 4)] == [0, 1, 1, 0]
