import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import layout_rules  # noqa: E402

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, shapes, cells=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cells[0])
    for name in cells[1:]:
        layout.create_cell(name)
    for key, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*key)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def nplus(x, y, width=2.0, height=2.0):
    return [(ACTIV, (x, y, x + width, y + height))]


def tie(x, y, well=False, contact=True):
    shapes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]
    shapes += [(CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))] if contact else []
    return shapes + ([(NWELL, (x - 1, y - 1, x + 2, y + 2))] if well else [])


def counts(path):
    _, found = layout_rules.check(path)
    return {rule: shapes.count() for rule, shapes in found.items()}


# LU.b: a 2 um N+ square at the origin and a 1 um tie, measured from the square's far side

@pytest.mark.parametrize("reach, expected", [(19.0, 0), (21.0, 1)])
def test_tie_reach_along_an_axis(tmp_path, reach, expected):
    path = write(tmp_path / "a.gds", nplus(0, 0) + tie(reach, 0.5))
    assert counts(path)["lu_b"] == expected


@pytest.mark.parametrize("offset, expected", [(14.0, 0), (15.0, 1)])
def test_tie_reach_is_euclidean(tmp_path, offset, expected):
    # from the far corner: 14 um each way is 19.8 um, 15 um each way is 21.2 um
    path = write(tmp_path / "a.gds", nplus(0, 0) + tie(offset, offset))
    assert counts(path)["lu_b"] == expected


@pytest.mark.parametrize("flip", [False, True])
def test_every_part_of_a_long_area_counts(tmp_path, flip):
    # a 30 um strip with its tie 1 um beyond one end: the far 11 um lie beyond reach
    strip = nplus(0, 0, width=30.0)
    near = tie(-2.0, 0.5) if not flip else tie(31.0, 0.5)
    _, found = layout_rules.check(write(tmp_path / "a.gds", strip + near))
    assert found["lu_b"].count() == 1
    box = found["lu_b"].bbox().to_dtype(0.001)
    assert box.width() == pytest.approx(11.0, abs=0.05)
    assert (box.left > 15) != flip


@pytest.mark.parametrize("order", [0, 1])
def test_near_and_far_areas_in_both_orders(tmp_path, order):
    areas = [nplus(5, 0), nplus(40, 0)]
    path = write(tmp_path / "a.gds", areas[order] + areas[1 - order] + tie(0, 0.5))
    _, found = layout_rules.check(path)
    assert found["lu_b"].count() == 1
    assert found["lu_b"].bbox().to_dtype(0.001).left == pytest.approx(40.0)


def test_n_plus_inside_a_well_is_not_checked(tmp_path):
    path = write(tmp_path / "a.gds", nplus(0, 0) + [(NWELL, (-1, -1, 3, 3))] + tie(60, 0))
    assert counts(path)["lu_b"] == 0


@pytest.mark.parametrize("well, contact", [(True, True), (False, False)])
def test_ties_that_do_not_count(tmp_path, well, contact):
    path = write(tmp_path / "a.gds", nplus(0, 0) + tie(4, 0.5, well=well, contact=contact))
    assert counts(path)["lu_b"] == 1


# wide-metal spacing: a wide line and a narrow one 5 um long, side by side

def pair(key, wide, narrow, space, length=5.0, flip=False):
    first, second = (0.0, wide), (wide + space, wide + space + narrow)
    if flip:
        first, second = (0.0, narrow), (narrow + space, narrow + space + wide)
    return [(key, (first[0], 0, first[1], length)), (key, (second[0], 0, second[1], length))]


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.22, 0)])
def test_metal1_beside_a_wide_line(tmp_path, space, expected, flip):
    path = write(tmp_path / "a.gds", pair(METAL1, 0.5, 0.2, space, flip=flip) + nplus(50, 50) + tie(50, 45))
    assert counts(path)["metal_space"] == expected


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("wide, space, expected", [(0.4, 0.23, 1), (0.4, 0.24, 0), (0.39, 0.23, 0)])
def test_metal3_beside_a_wide_line(tmp_path, wide, space, expected, flip):
    path = write(tmp_path / "a.gds", pair(METAL3, wide, 0.2, space, flip=flip))
    assert counts(path)["metal_space"] == expected


def test_narrow_lines_and_short_runs_are_free(tmp_path):
    shapes = pair(METAL1, 0.2, 0.2, 0.19) + [(METAL1, (10, 0, 10.5, 5)), (METAL1, (10.7, 0, 10.9, 0.9))]
    assert counts(write(tmp_path / "a.gds", shapes))["metal_space"] == 0


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("space, length, expected", [(0.5, 11.0, 1), (0.6, 11.0, 0), (0.5, 9.0, 0)])
def test_metal2_beside_a_line_over_10um(tmp_path, space, length, expected, flip):
    path = write(tmp_path / "a.gds", pair(METAL2, 11.0, 0.3, space, length=length, flip=flip))
    assert counts(path)["metal_space"] == expected


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("space, length, expected", [(4.9, 60.0, 1), (5.0, 60.0, 0), (3.0, 40.0, 0)])
def test_topmetal2_beside_a_wide_line(tmp_path, space, length, expected, flip):
    path = write(tmp_path / "a.gds", pair(TOPMETAL2, 6.0, 2.0, space, length=length, flip=flip))
    assert counts(path)["metal_space"] == expected


# inputs that must fail

def test_printed_figures(tmp_path, capsys):
    path = write(tmp_path / "a.gds", nplus(0, 0) + nplus(40, 0) + tie(4, 0.5) + pair(METAL1, 0.5, 0.2, 0.2))
    assert layout_rules.main([path]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["lu_b_violations = 1", "metal_space_violations = 1"]


def test_missing_layout(tmp_path):
    assert layout_rules.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_layout(tmp_path):
    path = tmp_path / "a.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert layout_rules.main([str(path)]) == 1


def test_truncated_layout(tmp_path):
    whole = open(write(tmp_path / "a.gds", nplus(0, 0) + tie(4, 0.5)), "rb").read()
    (tmp_path / "b.gds").write_bytes(whole[:len(whole) // 2])
    assert layout_rules.main([str(tmp_path / "b.gds")]) == 1


def test_empty_layout(tmp_path):
    assert layout_rules.main([write(tmp_path / "a.gds", [])]) == 1


def test_top_cell_not_found(tmp_path):
    path = write(tmp_path / "a.gds", nplus(0, 0) + tie(4, 0.5), cells=("top", "other"))
    assert layout_rules.main([path]) == 1
    assert layout_rules.main([path, "missing"]) == 1
    assert layout_rules.main([path, "top"]) == 0


def test_netlist_of_another_cell(tmp_path):
    path = write(tmp_path / "a.gds", nplus(0, 0) + tie(4, 0.5))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    assert layout_rules.main([path, "top", str(netlist)]) == 1
    assert layout_rules.main([path, "top", str(tmp_path / "none.spice")]) == 1
    netlist.write_text(".subckt top a b\n.ends\n")
    assert layout_rules.main([path, "top", str(netlist)]) == 0
