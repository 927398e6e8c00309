import klayout.db as db
import pytest

from layout import control, draw


def new_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("TOP")


# STRAPS AND TRACKS

def test_straps_of_two_nets_side_by_side_clash():
    assert control.clashes([("a", 1.0, 0.0, 2.0), ("b", 1.3, 1.0, 3.0)], "Metal2") == \
        ["Metal2 of a and b meet at x = 1.00, y = 1.00"]
    assert control.clashes([("b", 1.3, 1.0, 3.0), ("a", 1.0, 0.0, 2.0)], "Metal2") == \
        ["Metal2 of b and a meet at x = 1.30, y = 1.00"]


def test_straps_apart_or_of_one_net_pass():
    assert control.clashes([("a", 1.0, 0.0, 2.0), ("b", 1.45, 1.0, 3.0)], "Metal2") == []
    assert control.clashes([("a", 1.0, 0.0, 2.0), ("b", 1.0, 2.3, 3.0)], "Metal2") == []
    assert control.clashes([("a", 1.0, 0.0, 2.0), ("a", 1.2, 1.0, 3.0)], "Metal2") == []


def test_tracks_in_one_slot_must_keep_apart():
    channel = control.Channel("test", [["a", "b"], ["c"]], 10.0)
    channel.reach("a", 0.0, 5.0)
    channel.reach("a", 3.0, 5.0)
    channel.reach("b", 3.9, 5.0)
    assert channel.check() == []
    channel.reach("b", 3.3, 5.0)
    assert channel.check() == ["tracks a and b overlap in the test channel"]
    assert channel.y == {"a": pytest.approx(10.4), "b": pytest.approx(10.4), "c": pytest.approx(10.9)}


def test_unknown_net_in_a_channel_fails():
    with pytest.raises(KeyError, match="no track for d in the test channel"):
        control.Channel("test", [["a"]], 0.0).reach("d", 0.0, 0.0)


def test_coordinates_snap_to_the_grid():
    assert control.snap(0.7433) == pytest.approx(0.745)
    assert control.snap(-0.2) == pytest.approx(-0.2)


# STANDARD CELLS

@pytest.fixture(scope="module")
def cells():
    layout, _ = new_cell()
    return control.StandardCells(layout)


def test_inverter_pins_from_the_kit(cells):
    pins = cells.pins("inv_1")
    assert sorted(pins) == ["A", "VDD", "VSS", "Y"]
    assert (pins["A"].left, pins["A"].bottom, pins["A"].right, pins["A"].top) == pytest.approx((0.31, 1.52, 0.625, 1.85))
    assert (pins["Y"].left, pins["Y"].bottom, pins["Y"].right, pins["Y"].top) == pytest.approx((0.855, 0.61, 1.085, 3.175))


def test_flipped_cell_sends_pins_the_other_way():
    entry = ("x1", "inv_1", {"Y": "out", "A": "in"})
    layout, cell = new_cell()
    cells = control.StandardCells(layout)
    width, normal = control.place_cell(cell, cells, entry, 0.0, 0.0, False)
    _, flipped = control.place_cell(cell, cells, entry, 0.0, 0.0, True)
    assert width == pytest.approx(1.44)
    normal = {net: (x, y, side) for net, x, y, side in normal}
    flipped = {net: (x, y, side) for net, x, y, side in flipped}
    assert normal["in"] == (pytest.approx(0.47), pytest.approx(1.665), "down")
    assert flipped["in"] == (pytest.approx(0.47), pytest.approx(3.78 - 1.665), "up")
    assert normal["out"][2] == "up" and flipped["out"][2] == "down"


def test_unknown_standard_cell_fails(cells):
    with pytest.raises(KeyError, match="no standard cell sg13g2_nocell_1"):
        cells.cell("nocell_1")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="no standard-cell GDS"):
        control.StandardCells(db.Layout())


# CONTROL

@pytest.fixture(scope="module")
def drawn():
    layout, cell = new_cell()
    yield cell, control.draw_control(cell)


def test_control_ports_are_labelled(drawn):
    cell, ports = drawn
    assert sorted(ports) == sorted(["vdd", "vss", "phi1", "phi2", "outp", "outn", "en1", "en23",
                                    "e1u", "e2u", "e1d", "e2d", "s", "late"])
    texts = {text.string: text.position() for text in
             db.Texts(cell.shapes(draw.layer(cell, "Metal3", draw.TEXT))).each()}
    for port, (layer, x, y) in ports.items():
        assert layer == "Metal3"
        assert texts[port] == db.DPoint(x, y).to_itype(0.001)


def test_control_devices(drawn):
    cell, _ = drawn
    kinds = {}
    for instance in cell.each_inst():
        declaration = instance.cell.pcell_declaration()
        kind = declaration.name() if declaration else instance.cell.name
        kinds[kind] = kinds.get(kind, 0) + 1
    assert sum(count for kind, count in kinds.items() if kind.startswith("sg13g2_")) == 33
    assert kinds["sg13g2_nand2_1"] == 3 and kinds["sg13g2_nand2_2"] == 6
    assert kinds["sg13g2_nor2_1"] == 4 and kinds["sg13g2_nor2_2"] == 5 and kinds["sg13g2_nor2b_2"] == 1
    assert kinds["nmos"] == 6 and kinds["pmos"] == 6
    assert kinds["rppd"] == 1 and kinds["cmim"] == 1


def test_control_moves_with_its_origin(drawn):
    _, ports = drawn
    layout, cell = new_cell()
    moved = control.draw_control(cell, 10.0, 20.0)
    for port, (layer, x, y) in ports.items():
        assert moved[port] == (layer, pytest.approx(x + 10.0), pytest.approx(y + 20.0))
