# Tests of the own layout rule script

import pathlib

import klayout.db as db
import pytest
from measure_run import run_script

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

# GDS layer and datatype, from the kit's KLayout layer properties
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METALN = {2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

# one N+ area with a tie 5 um away, far from the metal of the spacing cases
BACKGROUND = [(ACTIV, (-100, -100, -99, -99)), (ACTIV, (-95, -100, -94, -99)), (PSD, (-95, -100, -94, -99))]


def draw(folder, boxes, name="case.gds", top="top"):
    """GDS file of (layer, box in um) in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / name
    layout.write(str(path))
    return path


def nplus_and_tie(x, distance):
    """1 um N+ square at x and a 1 um tie whose near edge lies distance from the N+ square's far edge."""
    tie = (x + distance, 0, x + distance + 1, 1)
    return [(ACTIV, (x, 0, x + 1, 1)), (ACTIV, tie), (PSD, tie)]


def lines(layer, x, width, space, other_width, run):
    """A line of width at x and a second line of other_width at space to its right, both run long."""
    return [(layer, (x, 0, x + width, run)), (layer, (x + width + space, 0, x + width + space + other_width, run))]


def measure(path, *arguments):
    return run_script(SCRIPT, path, *arguments)


# LU.b


@pytest.mark.parametrize("distance, code", [(19.9, 0), (20.1, 1)])
def test_tie_on_either_side_of_20_um(tmp_path, distance, code):
    returned, figures, log = measure(draw(tmp_path, nplus_and_tie(0, distance)))
    print(f"tie at {distance} um: lu_b_worst_um {figures.get('lu_b_worst_um')}, exit {returned}")
    assert figures["lu_b_worst_um"] == pytest.approx(distance, abs=0.003)
    assert figures["lu_b_limit_um"] == 20.0
    assert returned == code
    assert ("RULES FAIL: LU.b" in log) == (code == 1)


def test_tie_distance_is_euclidean(tmp_path):
    # tie corner 12 um right of and 16.1 um above the N+ square's far corner: 20.08 um, though 16.1 in x or y
    tie = (12, 16.1, 13, 17.1)
    returned, figures, log = measure(draw(tmp_path, [(ACTIV, (0, 0, 1, 1)), (ACTIV, tie), (PSD, tie)]))
    print(f"diagonal tie: lu_b_worst_um {figures.get('lu_b_worst_um')}, exit {returned}")
    assert figures["lu_b_worst_um"] == pytest.approx((12 ** 2 + 16.1 ** 2) ** 0.5, abs=0.003)
    assert returned == 1


@pytest.mark.parametrize("first, second", [(5.0, 12.0), (12.0, 5.0)])
def test_tie_worst_of_two_in_either_order(tmp_path, first, second):
    path = draw(tmp_path, nplus_and_tie(0, first) + nplus_and_tie(200, second))
    returned, figures, log = measure(path)
    print(f"ties at {first} and {second} um: lu_b_worst_um {figures.get('lu_b_worst_um')}")
    assert figures["lu_b_worst_um"] == pytest.approx(12.0, abs=0.003)
    assert returned == 0


def test_nplus_inside_a_well_needs_no_tie(tmp_path):
    inside = [(NWELL, (300, -5, 310, 6)), (ACTIV, (302, 0, 303, 1))]
    returned, figures, log = measure(draw(tmp_path, nplus_and_tie(0, 5.0) + inside))
    print(f"N+ in a well 300 um away: lu_b_worst_um {figures.get('lu_b_worst_um')}")
    assert figures["lu_b_worst_um"] == pytest.approx(5.0, abs=0.003)
    assert returned == 0


def test_tie_in_a_placed_subcell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("top"), layout.create_cell("tie")
    for layer in (ACTIV, PSD):
        child.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 1, 1))
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(15.0, 0))))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    returned, figures, log = measure(path)
    print(f"tie placed 15 um away in a subcell: lu_b_worst_um {figures.get('lu_b_worst_um')}")
    assert figures["lu_b_worst_um"] == pytest.approx(15.0, abs=0.003)
    assert returned == 0


def test_nplus_without_tie_fails(tmp_path):
    returned, figures, log = measure(draw(tmp_path, [(ACTIV, (0, 0, 1, 1))]))
    assert "no substrate tie" in log
    assert "lu_b_worst_um" not in figures
    assert returned == 1


def test_no_nplus_cannot_be_measured(tmp_path):
    tie = (0, 0, 1, 1)
    returned, figures, log = measure(draw(tmp_path, [(ACTIV, tie), (PSD, tie), (METAL1, (0, 0, 5, 5))]))
    assert "LU.b has nothing to measure" in log
    assert returned == 2


# Wide-metal spacing


@pytest.mark.parametrize("space, code", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_line_on_either_side_of_0_22_um(tmp_path, space, code):
    path = draw(tmp_path, BACKGROUND + lines(METAL1, 0, 0.31, space, 0.2, 1.1))
    returned, figures, log = measure(path)
    print(f"Metal1 0.31 um line, 1.1 um run, space {space} um: m1_e_space_um {figures.get('m1_e_space_um')}")
    assert figures["m1_e_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["m1_e_limit_um"] == 0.22
    assert "m1_f_space_um" not in figures
    assert returned == code
    assert ("RULES FAIL: M1.e" in log) == (code == 1)


@pytest.mark.parametrize("width, run", [(0.29, 1.1), (0.31, 0.9)])
def test_metal1_narrow_or_short_line_not_flagged(tmp_path, width, run):
    path = draw(tmp_path, BACKGROUND + lines(METAL1, 0, width, 0.19, 0.2, run))
    returned, figures, log = measure(path)
    print(f"Metal1 {width} um line, {run} um run, space 0.19 um: figures {figures}")
    assert "m1_e_space_um" not in figures
    assert returned == 0


@pytest.mark.parametrize("first, second", [(0.25, 0.35), (0.35, 0.25)])
def test_metal1_worst_of_two_spaces_in_either_order(tmp_path, first, second):
    path = draw(tmp_path, BACKGROUND + lines(METAL1, 0, 0.31, first, 0.2, 1.1)
                + lines(METAL1, 50, 0.31, second, 0.2, 1.1))
    returned, figures, log = measure(path)
    print(f"Metal1 spaces {first} and {second} um: m1_e_space_um {figures.get('m1_e_space_um')}")
    assert figures["m1_e_space_um"] == pytest.approx(0.25, abs=1e-6)
    assert returned == 0


@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_metaln_wide_line_at_0_23_um(tmp_path, number):
    path = draw(tmp_path, BACKGROUND + lines(METALN[number], 0, 0.40, 0.23, 0.2, 1.1))
    returned, figures, log = measure(path)
    print(f"Metal{number} 0.40 um line, space 0.23 um: m{number}_e_space_um {figures.get(f'm{number}_e_space_um')}")
    assert figures[f"m{number}_e_space_um"] == pytest.approx(0.23, abs=1e-6)
    assert figures[f"m{number}_e_limit_um"] == 0.24
    assert returned == 1
    assert f"RULES FAIL: M{number}.e" in log


@pytest.mark.parametrize("space, code", [(0.59, 1), (0.61, 0)])
def test_metal2_10_um_lines_on_either_side_of_0_6_um(tmp_path, space, code):
    # Both lines are wide, the case that shielding by the wide part's own edges would hide.
    # M2.e reports spaces under twice its 0.24 um only, so it shows no figure here.
    path = draw(tmp_path, BACKGROUND + lines(METALN[2], 0, 10.2, space, 10.2, 10.5))
    returned, figures, log = measure(path)
    print(f"Metal2 10.2 um lines, 10.5 um run, space {space} um: m2_f_space_um {figures.get('m2_f_space_um')}")
    assert figures["m2_f_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["m2_f_limit_um"] == 0.6
    assert "m2_e_space_um" not in figures
    assert returned == code
    assert ("RULES FAIL: M2.f" in log) == (code == 1)


@pytest.mark.parametrize("space, code", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide_line_on_either_side_of_5_um(tmp_path, space, code):
    path = draw(tmp_path, BACKGROUND + lines(TOPMETAL2, 0, 5.1, space, 2.0, 51))
    returned, figures, log = measure(path)
    print(f"TopMetal2 5.1 um line, 51 um run, space {space} um: tm2_br_space_um {figures.get('tm2_br_space_um')}")
    assert figures["tm2_br_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["tm2_br_limit_um"] == 5.0
    assert returned == code


def test_topmetal2_inductor_left_out(tmp_path):
    path = draw(tmp_path, BACKGROUND + lines(TOPMETAL2, 0, 5.1, 4.9, 2.0, 51) + [(IND, (-1, -1, 14, 52))])
    returned, figures, log = measure(path)
    print(f"TopMetal2 lines under an inductor marker: figures {figures}")
    assert "tm2_br_space_um" not in figures
    assert returned == 0


# Inputs that cannot be measured


def test_missing_file_fails(tmp_path):
    returned, figures, log = measure(tmp_path / "absent.gds")
    assert "does not exist" in log
    assert returned == 2 and not figures


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    returned, figures, log = measure(path)
    assert "cannot be read" in log
    assert returned == 2 and not figures


def test_truncated_file_fails(tmp_path):
    whole = draw(tmp_path, BACKGROUND + lines(METAL1, 0, 0.31, 0.23, 0.2, 1.1)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    returned, figures, log = measure(path)
    assert returned == 2 and not figures


def test_layout_without_cells_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    returned, figures, log = measure(path)
    assert "no top cell" in log
    assert returned == 2 and not figures


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("core", "spare"):
        cell = layout.create_cell(name)
        for layer, box in nplus_and_tie(0, 5.0):
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    returned, figures, log = measure(path)
    assert returned == 2 and "top cells" in log
    returned, figures, log = measure(path, "core")
    assert returned == 0 and figures["lu_b_worst_um"] == pytest.approx(5.0, abs=0.003)
    returned, figures, log = measure(path, "nocell")
    assert returned == 2 and "no cell nocell" in log
