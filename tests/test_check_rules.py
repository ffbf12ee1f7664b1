import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import check_rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2, M5, TM2 = (8, 0), (10, 0), (67, 0), (134, 0)
FAR_TIE = [(ACTIV, (900, 900, 901, 901)), (PSD, (899.9, 899.9, 901.1, 901.1))]
FAR_METAL = [(M1, (900, 880, 900.2, 880.2))]


def draw(tmp_path, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03))]


def lu(tmp_path, shapes):
    layout, cell = check_rules.read(draw(tmp_path, shapes + FAR_METAL))
    return check_rules.tie_distance(layout, cell)


def spacing(tmp_path, shapes, rule):
    name, layer, width, run, space = next(entry for entry in check_rules.SPACING if entry[0] == rule)
    layout, cell = check_rules.read(draw(tmp_path, shapes + FAR_TIE + FAR_METAL))
    return check_rules.wide_spacing(layout, cell, layer, width, run, space)


# LU.B
@pytest.mark.parametrize("far_edge, violations", [(19.9, 0), (20.1, 1)])
def test_tie_distance_along_an_axis(tmp_path, far_edge, violations):
    found, worst = lu(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (far_edge, 0, far_edge + 1, 1))])
    assert found == violations
    assert worst == pytest.approx(far_edge, abs=0.01)


@pytest.mark.parametrize("offset, violations", [(14.1, 0), (14.3, 1)])
def test_tie_distance_is_euclidean_on_a_diagonal(tmp_path, offset, violations):
    corner = 1 + offset
    found, worst = lu(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (corner - 0.5, corner - 0.5, corner, corner))])
    assert found == violations
    assert worst == pytest.approx(offset * math.sqrt(2), abs=0.01)


def test_nplus_inside_nwell_is_not_judged(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (10, 0, 11, 1)), (ACTIV, (60, 0, 61, 1)), (NWELL, (55, -5, 66, 6))]
    assert lu(tmp_path, shapes) == (0, pytest.approx(10, abs=0.01))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_tie_distance_in_either_order(tmp_path, order):
    areas = [(ACTIV, (-16, 0, -15, 1)), (ACTIV, (19, 0, 20, 1))][::order]
    found, worst = lu(tmp_path, tie(0, 0, 1, 1) + areas)
    assert found == 0
    assert worst == pytest.approx(19, abs=0.01)


def test_nplus_with_no_tie_fails(tmp_path, capsys):
    path = draw(tmp_path, [(ACTIV, (0, 0, 1, 1))] + FAR_METAL)
    assert check_rules.main([path]) == 1
    assert "inf" in capsys.readouterr().out


# WIDE-LINE SPACING
@pytest.mark.parametrize("space, violations", [(0.22, 0), (0.21, 1)])
def test_metal1_beside_a_wide_line(tmp_path, space, violations):
    shapes = [(M1, (0, 0, 0.31, 5)), (M1, (0.31 + space, 0, 0.47 + space, 1.1))]
    found, worst = spacing(tmp_path, shapes, "M1.e")
    assert found == violations
    assert worst == pytest.approx(space)


def test_metal1_short_run_or_narrow_lines_pass(tmp_path):
    short = [(M1, (0, 0, 0.31, 5)), (M1, (0.52, 0, 0.68, 1.0))]
    assert spacing(tmp_path, short, "M1.e")[0] == 0
    narrow = [(M1, (0, 0, 0.3, 5)), (M1, (0.51, 0, 0.81, 5))]
    assert spacing(tmp_path, narrow, "M1.e")[0] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_space_in_either_order(tmp_path, order):
    lines = [(M1, (-0.36, 0, -0.2, 2)), (M1, (0.52, 0, 0.68, 2))][::order]
    found, worst = spacing(tmp_path, [(M1, (0, 0, 0.31, 5))] + lines, "M1.e")
    assert found == 2
    assert worst == pytest.approx(0.2)


@pytest.mark.parametrize("space, run, width, violations", [
    (0.6, 10.5, 10.5, 0), (0.59, 10.5, 10.5, 1), (0.59, 10.0, 10.5, 0), (0.59, 10.5, 10.0, 0)])
def test_metal1_ten_micron_case(tmp_path, space, run, width, violations):
    shapes = [(M1, (0, 0, width, 20)), (M1, (width + space, 0, width + space + 0.5, run))]
    assert spacing(tmp_path, shapes, "M1.f")[0] == violations
    assert spacing(tmp_path, shapes, "M1.e")[0] == 0


@pytest.mark.parametrize("layer, rule", [(M2, "M2.e"), (M5, "M5.e")])
@pytest.mark.parametrize("space, violations", [(0.24, 0), (0.23, 1)])
def test_upper_metals_beside_a_wide_line(tmp_path, layer, rule, space, violations):
    shapes = [(layer, (0, 0, 0.4, 5)), (layer, (0.4 + space, 0, 0.6 + space, 1.1))]
    found, worst = spacing(tmp_path, shapes, rule)
    assert found == violations
    assert worst == pytest.approx(space)


@pytest.mark.parametrize("space, run, violations", [(5.0, 51, 0), (4.9, 51, 1), (4.9, 50, 0)])
def test_topmetal2_case(tmp_path, space, run, violations):
    shapes = [(TM2, (0, 0, 5.5, 60)), (TM2, (5.5 + space, 0, 7.5 + space, run))]
    assert spacing(tmp_path, shapes, "TM2.bR")[0] == violations


def test_a_spacing_violation_fails_the_run(tmp_path, capsys):
    path = draw(tmp_path, FAR_TIE + [(M1, (0, 0, 0.31, 5)), (M1, (0.52, 0, 0.68, 1.1))])
    assert check_rules.main([path]) == 1
    assert "M1.e" in capsys.readouterr().out


def test_clean_layout_passes(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (5, 0, 6, 1)), (M1, (0, 0, 0.31, 5)), (M1, (0.53, 0, 0.69, 1.1))])
    assert check_rules.main([path]) == 0


# INPUTS THAT CAN'T BE JUDGED
def test_missing_file_fails(tmp_path):
    assert check_rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert check_rules.main([str(path)]) == 2


def test_missing_layer_fails(tmp_path):
    assert check_rules.main([draw(tmp_path, FAR_METAL)]) == 2


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
        cell.shapes(layout.layer(*M1)).insert(db.DBox(0, 0, 1, 1))
    path = str(tmp_path / "two.gds")
    layout.write(path)
    assert check_rules.main([path]) == 2
    assert check_rules.main([path, "--cell", "two"]) == 1
