import klayout.db as db
import pytest

from layout import rules


def draw(tmp_path, shapes, cells=(), name="case.gds"):
    """Write TOP with shapes [(layer, (x1, y1, x2, y2))] and instances [(cell, x, y, property)] in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*rules.LAYERS[layer])).insert(db.DBox(*box))

    for cell_name, x, y, prop in cells:
        cell = layout.cell(cell_name) or layout.create_cell(cell_name)
        if cell.is_empty():
            cell.shapes(layout.layer(*rules.LAYERS["Activ"])).insert(db.DBox(0, 0, 2, 1))
        instance = top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        if prop:
            instance.set_property(1, prop)

    path = tmp_path / name
    layout.write(str(path))
    return path


# LU.B LATCH-UP

def tie(x=0.0, y=0.0, contact=True):
    shapes = [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]
    if contact:
        shapes.append(("Cont", (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return shapes


def n_active(x, y=0.0, length=1.0):
    return [("Activ", (x, y, x + length, y + 1))]


def latchup(path):
    return rules.latchup_violations(*rules.load(path))


def test_latchup_near_tie_passes(tmp_path):
    assert latchup(draw(tmp_path, tie() + n_active(16))) == []   # 15 um from the tie


def test_latchup_far_from_tie_fails(tmp_path):
    found = latchup(draw(tmp_path, tie() + n_active(26)))     # 25 um from the tie
    assert len(found) == 1
    assert found[0].rule == "LU.b"
    assert found[0].box.left == pytest.approx(26, abs=0.01)


def test_latchup_far_on_the_left_fails(tmp_path):
    assert len(latchup(draw(tmp_path, n_active(-26) + tie()))) == 1


def test_latchup_flags_only_the_far_part(tmp_path):
    found = latchup(draw(tmp_path, tie() + n_active(5, length=25)))
    assert len(found) == 1
    assert found[0].box.left == pytest.approx(21, abs=0.01)
    assert found[0].box.right == pytest.approx(30, abs=0.01)


def test_latchup_reach_is_euclidean(tmp_path):
    # 13 um across and up is 18.4 um away, 15 and 15 is 21.2 um away
    assert latchup(draw(tmp_path, tie() + [("Activ", (14, 14, 15, 15))])) == []
    assert len(latchup(draw(tmp_path, tie() + [("Activ", (16, 16, 17, 17))]))) == 1


def test_latchup_ignores_n_active_in_nwell(tmp_path):
    shapes = tie() + n_active(26) + [("NWell", (25, -1, 28, 2))]
    assert latchup(draw(tmp_path, shapes)) == []


def test_latchup_tie_needs_contact(tmp_path):
    assert len(latchup(draw(tmp_path, tie(contact=False) + n_active(16)))) == 1


def test_latchup_tie_inside_nwell_does_not_count(tmp_path):
    shapes = tie() + n_active(16) + [("NWell", (-1, -1, 2, 2))]
    assert len(latchup(draw(tmp_path, shapes))) == 1


def test_latchup_needs_activ(tmp_path):
    with pytest.raises(rules.CheckError, match="no Activ"):
        latchup(draw(tmp_path, [("Metal1", (0, 0, 1, 1))]))


# WIDE-METAL SPACING

def line(layer, x, width, length, y=0.0):
    return (layer, (x, y, x + width, y + length))


def pair(layer, wide, space, narrow=0.2, length=5.0, run=None):
    """A line `wide` um wide and, `space` um to its right, a narrow line over a run of `run` um."""
    return [line(layer, 0, wide, length), line(layer, wide + space, narrow, run or length)]


def spacing(path):
    return rules.wide_space_violations(*rules.load(path))


def rule_names(found):
    return sorted(violation.rule for violation in found)


def test_metal1_wide_line_at_space_passes(tmp_path):
    assert spacing(draw(tmp_path, pair("Metal1", 0.5, 0.22))) == []


def test_metal1_wide_line_under_space_fails(tmp_path):
    found = spacing(draw(tmp_path, pair("Metal1", 0.5, 0.21)))
    assert rule_names(found) == ["M1.e"]
    assert found[0].box.left == pytest.approx(0.5, abs=0.001)
    assert found[0].box.right == pytest.approx(0.71, abs=0.001)


def test_metal1_narrow_lines_at_narrow_space_pass(tmp_path):
    assert spacing(draw(tmp_path, pair("Metal1", 0.3, 0.18, narrow=0.3))) == []


def test_metal1_just_wider_than_limit_fails(tmp_path):
    assert rule_names(spacing(draw(tmp_path, pair("Metal1", 0.31, 0.18)))) == ["M1.e"]


def test_metal1_narrow_line_wide_on_the_right_fails(tmp_path):
    shapes = [line("Metal1", 0, 0.2, 5), line("Metal1", 0.41, 0.5, 5)]
    assert rule_names(spacing(draw(tmp_path, shapes))) == ["M1.e"]


def test_metal1_run_of_one_um_passes(tmp_path):
    assert spacing(draw(tmp_path, pair("Metal1", 0.5, 0.2, run=1.0))) == []
    assert spacing(draw(tmp_path, pair("Metal1", 0.5, 0.2, run=0.8))) == []


def test_metal1_run_over_one_um_fails(tmp_path):
    assert rule_names(spacing(draw(tmp_path, pair("Metal1", 0.5, 0.2, run=1.1)))) == ["M1.e"]


def test_two_wide_lines_are_one_violation(tmp_path):
    assert rule_names(spacing(draw(tmp_path, pair("Metal1", 0.5, 0.2, narrow=0.5)))) == ["M1.e"]


def test_lone_wide_line_passes(tmp_path):
    shapes = [line("Metal1", 0, 20, 30), ("Metal1", (20, 0, 25, 0.5))]
    assert spacing(draw(tmp_path, shapes)) == []


@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_upper_metal_wide_line(tmp_path, number):
    layer = f"Metal{number}"
    assert spacing(draw(tmp_path, pair(layer, 0.5, 0.24))) == []
    assert rule_names(spacing(draw(tmp_path, pair(layer, 0.5, 0.23)))) == [f"M{number}.e"]
    assert rule_names(spacing(draw(tmp_path, pair(layer, 0.5, 0.23, run=1.1)))) == [f"M{number}.e"]
    assert spacing(draw(tmp_path, pair(layer, 0.5, 0.23, run=1.0))) == []


@pytest.mark.parametrize("number", [2, 5])
def test_upper_metal_narrow_lines_at_narrow_space_pass(tmp_path, number):
    assert spacing(draw(tmp_path, pair(f"Metal{number}", 0.39, 0.21, narrow=0.39))) == []


@pytest.mark.parametrize("number", [1, 3])
def test_ten_micron_lines(tmp_path, number):
    layer, rule = f"Metal{number}", f"M{number}.f"
    assert spacing(draw(tmp_path, pair(layer, 10.5, 0.6, narrow=10.5, length=20))) == []
    assert rule_names(spacing(draw(tmp_path, pair(layer, 10.5, 0.59, narrow=10.5, length=20)))) == [rule]
    assert rule_names(spacing(draw(tmp_path, pair(layer, 10.5, 0.5, length=20, run=10.5)))) == [rule]
    assert spacing(draw(tmp_path, pair(layer, 10.5, 0.5, length=20, run=10))) == []
    assert spacing(draw(tmp_path, pair(layer, 10, 0.5, narrow=10, length=20))) == []


def test_topmetal2(tmp_path):
    assert spacing(draw(tmp_path, pair("TopMetal2", 6, 5, narrow=2, length=60))) == []
    assert rule_names(spacing(draw(tmp_path, pair("TopMetal2", 6, 4.9, narrow=2, length=60)))) == ["TM2.bR"]
    assert spacing(draw(tmp_path, pair("TopMetal2", 6, 4, narrow=2, length=60, run=50))) == []
    assert spacing(draw(tmp_path, pair("TopMetal2", 5, 4, narrow=5, length=60))) == []


def test_topmetal2_inductor_is_exempt(tmp_path):
    shapes = pair("TopMetal2", 6, 4, narrow=2, length=60) + [("IND", (-1, -1, 13, 61))]
    assert spacing(draw(tmp_path, shapes)) == []


def test_spacing_needs_metal(tmp_path):
    with pytest.raises(rules.CheckError, match="no metal"):
        spacing(draw(tmp_path, tie()))


# INPUT PAIR CENTROID

def halves(order, prop=False):
    cells = []
    for position, half in enumerate(order):
        name = f"XM1{half}_{position}"
        cells.append(("nmos", 3 * position, 0, name) if prop else (name, 3 * position, 0, None))
    return cells


def offset(path):
    return rules.centroid_offset(*rules.load(path), "XM1A", "XM1B")[2]


def test_centroid_abba_passes(tmp_path):
    assert offset(draw(tmp_path, [], halves("ABBA"))) < 0.01


def test_centroid_aabb_fails(tmp_path):
    assert offset(draw(tmp_path, [], halves("AABB"))) == pytest.approx(6, abs=0.001)
    assert offset(draw(tmp_path, [], halves("BBAA"))) == pytest.approx(6, abs=0.001)


def test_centroid_by_instance_property(tmp_path):
    assert offset(draw(tmp_path, [], halves("ABBA", prop=True))) < 0.01
    assert offset(draw(tmp_path, [], halves("ABAB", prop=True))) == pytest.approx(3, abs=0.001)


def test_centroid_needs_both_halves(tmp_path):
    with pytest.raises(rules.CheckError, match="XM1B"):
        offset(draw(tmp_path, [], halves("AA")))


# COMMAND

def run(capsys, *argv):
    code = rules.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_command_clean_layout(tmp_path, capsys):
    shapes = tie() + n_active(16) + pair("Metal1", 0.5, 0.22)
    code, out, _ = run(capsys, draw(tmp_path, shapes, halves("ABBA")), "--pair", "XM1A", "XM1B")
    assert code == 0
    assert figures(out) == {"lu_b_violations": "0", "wide_space_violations": "0",
                            "centroid_offset_um": "0.0000", "centroid_violations": "0"}


def test_command_reports_violations(tmp_path, capsys):
    shapes = tie() + n_active(26) + pair("Metal2", 0.5, 0.2)
    code, out, _ = run(capsys, draw(tmp_path, shapes, halves("AABB")), "--pair", "XM1A", "XM1B")
    assert code == 1
    assert figures(out) == {"lu_b_violations": "1", "wide_space_violations": "1",
                            "centroid_offset_um": "6.0000", "centroid_violations": "1"}
    assert "LU.b: n+ active" in out
    assert "M2.e: space under 0.24 um" in out
    assert "centroid: XM1A at" in out


def test_command_fails_on_centroid_alone(tmp_path, capsys):
    shapes = tie() + n_active(16) + pair("Metal1", 0.5, 0.22)
    code, out, _ = run(capsys, draw(tmp_path, shapes, halves("AABB")), "--pair", "XM1A", "XM1B")
    assert code == 1
    assert figures(out)["centroid_violations"] == "1"


def test_command_missing_file_fails(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path / "none.gds")
    assert code != 0
    assert "no GDS" in err
    assert "violations" not in out


def test_command_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 10)
    assert run(capsys, path)[0] != 0


def test_command_truncated_file_fails(tmp_path, capsys):
    path = draw(tmp_path, tie() + n_active(16) + pair("Metal1", 0.5, 0.22))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    assert run(capsys, path)[0] != 0


def test_command_empty_layout_fails(tmp_path, capsys):
    code, out, err = run(capsys, draw(tmp_path, []))
    assert code != 0
    assert "no Activ" in err
    assert "violations" not in out


def test_command_layout_without_cells_fails(tmp_path, capsys):
    path = tmp_path / "nothing.gds"
    db.Layout().write(str(path))
    assert run(capsys, path)[0] != 0


def test_command_unknown_cell_fails(tmp_path, capsys):
    path = draw(tmp_path, tie() + n_active(16) + pair("Metal1", 0.5, 0.22))
    code, _, err = run(capsys, path, "--cell", "cbsc_core")
    assert code != 0
    assert "no cell cbsc_core" in err
    assert run(capsys, path, "--cell", "TOP")[0] == 0


def test_command_missing_half_fails(tmp_path, capsys):
    path = draw(tmp_path, tie() + n_active(16) + pair("Metal1", 0.5, 0.22), halves("AB"))
    assert run(capsys, path, "--pair", "XM1A", "XM2B")[0] != 0
