#------------------------------------------------------------------------------
# test_rule_check.py  tests of the latch-up and wide-spacing check
#------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rule_check  # noqa: E402
from rule_check import RuleCheckError  # noqa: E402

# Kit layer numbers, written out here so that a wrong number in the check fails
ACTIV       = (1, 0)
NSD         = (7, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
IND         = (27, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)
GATPOLY     = (5, 0)
MIM         = (36, 0)

CELL  = "phalf_test"
NAMES = ["lu_b_violations", "metal1_wide_space_violations", "metal2_5_wide_space_violations",
         "metal_10um_space_violations", "topmetal2_wide_space_violations"]


#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------
def write_gds(path, shapes, cell=CELL):
    """SHAPES as (layer, box), the box a DBox or (x1, y1, x2, y2) in um, in one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(box if isinstance(box, db.DBox) else db.DBox(*box))
    layout.write(str(path))
    return path


def counts(tmp_path, shapes):
    return rule_check.check(write_gds(tmp_path / "case.gds", shapes))


def only(name, count):
    expected = dict.fromkeys(NAMES, 0)
    expected[name] = count
    return expected


def pair(layer, wide, narrow, space, run, turn=db.DTrans.R0):
    """A WIDE line and a NARROW neighbour at SPACE over RUN (um), the wide one on the left before TURN."""
    length = run + 2.0
    boxes = [db.DBox(0, 0, wide, length), db.DBox(wide + space, 1.0, wide + space + narrow, 1.0 + run)]
    return [(layer, box.transformed(turn)) for box in boxes]


#------------------------------------------------------------------------------
# Metal1 beside a line wider than 0.3 um (M1.e)
#------------------------------------------------------------------------------
@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.22, 0), (0.23, 0)])
def test_metal1_space(tmp_path, space, expected):
    shapes = pair(METAL1, 0.31, 0.20, space, 1.1)
    assert counts(tmp_path, shapes) == only("metal1_wide_space_violations", expected)


@pytest.mark.parametrize("run, expected", [(0.99, 0), (1.0, 0), (1.01, 1)])
def test_metal1_run(tmp_path, run, expected):
    shapes = pair(METAL1, 0.31, 0.20, 0.21, run)
    assert counts(tmp_path, shapes) == only("metal1_wide_space_violations", expected)


@pytest.mark.parametrize("width, expected", [(0.29, 0), (0.30, 0), (0.31, 1)])
def test_metal1_width(tmp_path, width, expected):
    shapes = pair(METAL1, width, 0.20, 0.21, 1.1)
    assert counts(tmp_path, shapes) == only("metal1_wide_space_violations", expected)


@pytest.mark.parametrize("turn", [db.DTrans.R0, db.DTrans.M90, db.DTrans.R90, db.DTrans.R270],
                         ids=["wide_left", "wide_right", "wide_bottom", "wide_top"])
def test_unequal_widths_either_side(tmp_path, turn):
    shapes = pair(METAL1, 0.31, 0.20, 0.21, 1.1, turn)
    assert counts(tmp_path, shapes) == only("metal1_wide_space_violations", 1)


def test_two_wide_lines_count_once(tmp_path):
    shapes = [(METAL1, (0, 0, 0.4, 5)), (METAL1, (0.61, 0, 1.01, 5))]
    assert counts(tmp_path, shapes) == only("metal1_wide_space_violations", 1)


def test_two_gaps_count_two(tmp_path):
    shapes = [(METAL1, (0, 0, 0.31, 3)), (METAL1, (0.52, 1, 0.72, 2.5)), (METAL1, (0.93, 0, 1.24, 3))]
    assert counts(tmp_path, shapes) == only("metal1_wide_space_violations", 2)


def test_jogged_neighbour_is_one_place(tmp_path):
    shapes = [(METAL1, (0, 0, 0.31, 4)), (METAL1, (0.52, 0.5, 0.72, 1.7)), (METAL1, (0.51, 1.7, 0.72, 2.9))]
    assert counts(tmp_path, shapes) == only("metal1_wide_space_violations", 1)


def test_notch_is_a_gap(tmp_path):
    shapes = [(METAL1, (0, 0, 0.31, 3)), (METAL1, (0.52, 0, 0.72, 3)), (METAL1, (0, -0.3, 0.72, 0))]
    assert counts(tmp_path, shapes) == only("metal1_wide_space_violations", 1)


@pytest.mark.parametrize("wide_length, expected", [(0.9, 0), (1.1, 1)])
def test_run_counts_where_the_line_is_wide(tmp_path, wide_length, expected):
    # The left line is 0.31 um wide for WIDE_LENGTH, then 0.2 um wide, flush on the gap side
    shapes = [(METAL1, (0, 0, 0.31, wide_length)), (METAL1, (0.11, wide_length, 0.31, 3)),
              (METAL1, (0.52, 0, 0.72, 3))]
    assert counts(tmp_path, shapes) == only("metal1_wide_space_violations", expected)


def test_subcell_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    line = layout.create_cell("wide_line")
    line.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 0.31, 3))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(10, 10))))
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(10.52, 11, 10.72, 12.5))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    assert rule_check.check(path, CELL) == only("metal1_wide_space_violations", 1)


#------------------------------------------------------------------------------
# Metal2 to Metal5 beside a line wider than 0.39 um (Mx.e)
#------------------------------------------------------------------------------
@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5], ids=["metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize("width, space, expected", [(0.40, 0.23, 1), (0.40, 0.24, 0), (0.39, 0.23, 0)])
def test_upper_metal_space(tmp_path, layer, width, space, expected):
    shapes = pair(layer, width, 0.20, space, 1.1)
    assert counts(tmp_path, shapes) == only("metal2_5_wide_space_violations", expected)


@pytest.mark.parametrize("run, expected", [(1.0, 0), (1.01, 1)])
def test_upper_metal_run(tmp_path, run, expected):
    shapes = pair(METAL3, 0.40, 0.20, 0.23, run, db.DTrans.R90)
    assert counts(tmp_path, shapes) == only("metal2_5_wide_space_violations", expected)


#------------------------------------------------------------------------------
# Lines wider than 10 um over a 10 um run (M1.f, Mx.f)
#------------------------------------------------------------------------------
@pytest.mark.parametrize("layer", [METAL1, METAL5], ids=["metal1", "metal5"])
@pytest.mark.parametrize("width, space, run, expected", [
    (10.1, 0.59, 10.1, 1),
    (10.1, 0.60, 10.1, 0),
    (10.1, 0.59, 10.0, 0),
    (10.0, 0.59, 10.1, 0),
], ids=["broken", "kept", "run_at_limit", "width_at_limit"])
def test_ten_micron_space(tmp_path, layer, width, space, run, expected):
    shapes = pair(layer, width, 0.30, space, run, db.DTrans.M90)
    assert counts(tmp_path, shapes) == only("metal_10um_space_violations", expected)


#------------------------------------------------------------------------------
# TopMetal2 beside a line wider than 5 um (TM2.bR)
#------------------------------------------------------------------------------
@pytest.mark.parametrize("width, space, run, expected", [
    (5.1, 4.9, 50.1, 1),
    (5.1, 5.0, 50.1, 0),
    (5.1, 4.9, 50.0, 0),
    (5.0, 4.9, 50.1, 0),
], ids=["broken", "kept", "run_at_limit", "width_at_limit"])
def test_topmetal2_space(tmp_path, width, space, run, expected):
    shapes = pair(TOPMETAL2, width, 2.0, space, run)
    assert counts(tmp_path, shapes) == only("topmetal2_wide_space_violations", expected)


def test_topmetal2_not_checked_in_inductor(tmp_path):
    shapes = pair(TOPMETAL2, 5.1, 2.0, 4.9, 50.1) + [(IND, (-1, -1, 14, 54))]
    assert counts(tmp_path, shapes) == only("topmetal2_wide_space_violations", 0)


#------------------------------------------------------------------------------
# N+ active within 20 um of a substrate tie (LU.b)
#------------------------------------------------------------------------------
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]


def n_active(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (NSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


@pytest.mark.parametrize("near, far, expected", [(19, 20, 0), (21, 22, 1), (19, 21, 1)],
                         ids=["19um", "21um", "partly_beyond"])
def test_latchup_reach(tmp_path, near, far, expected):
    shapes = TIE + n_active(1 + near, 0, 1 + far, 1)
    assert counts(tmp_path, shapes) == only("lu_b_violations", expected)


@pytest.mark.parametrize("offset, expected", [(14.0, 0), (14.3, 1)])
def test_latchup_reach_is_euclidean(tmp_path, offset, expected):
    # Far corner 19.80 um or 20.22 um from the tie's corner along the diagonal
    shapes = TIE + n_active(1 + offset - 0.2, 1 + offset - 0.2, 1 + offset, 1 + offset)
    assert counts(tmp_path, shapes) == only("lu_b_violations", expected)


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, NSD_BLOCK], ids=["nwell", "pwell_block", "nsd_block"])
def test_latchup_ignores_active_that_is_not_n_in_pwell(tmp_path, cover):
    shapes = TIE + [(ACTIV, (40, 0, 41, 1)), (cover, (38, -2, 43, 3))]
    assert counts(tmp_path, shapes) == only("lu_b_violations", 0)


def test_latchup_tap_in_nwell_is_no_tie(tmp_path):
    shapes = TIE + [(NWELL, (-2, -2, 3, 3))] + n_active(6, 0, 7, 1)
    assert counts(tmp_path, shapes) == only("lu_b_violations", 1)


def test_latchup_two_areas_count_two(tmp_path):
    shapes = TIE + n_active(30, 0, 31, 1) + n_active(-30, 0, -29, 1)
    assert counts(tmp_path, shapes) == only("lu_b_violations", 2)


#------------------------------------------------------------------------------
# Command line and bad input
#------------------------------------------------------------------------------
def test_command_line(tmp_path):
    shapes = (TIE + n_active(30, 0, 31, 1)
              + [(METAL1, (0, 100, 0.31, 103)), (METAL1, (0.52, 101, 0.72, 102.5))]
              + [(METAL2, (0, 200, 0.40, 203)), (METAL2, (0.63, 201, 0.83, 202.5))]
              + [(METAL4, (0, 300, 10.1, 312.1)), (METAL4, (10.69, 301, 10.99, 311.1))]
              + [(TOPMETAL2, (100, 0, 105.1, 52.1)), (TOPMETAL2, (110, 1, 112, 51.1))])
    path = write_gds(tmp_path / "all.gds", shapes)
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rule_check.py"), str(path), "--cell", CELL],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"{name} = 1" for name in NAMES]


def test_places_are_listed(tmp_path, capsys):
    path = write_gds(tmp_path / "case.gds", TIE + n_active(30, 0, 31, 1))
    assert rule_check.main([str(path), "--places"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "lu_b_violations = 1"
    assert lines[-1] == "place lu_b_violations layer 1/0 from (30.000, 0.000) to (31.000, 1.000) um"


def bad_file(tmp_path, kind):
    path = tmp_path / "bad.gds"
    if kind == "garbage":
        path.write_bytes(b"not a stream file\n" * 8)
    elif kind == "zero_bytes":
        path.write_bytes(b"")
    elif kind == "no_shapes":
        write_gds(path, [])
    return path


@pytest.mark.parametrize("kind", ["missing", "garbage", "zero_bytes", "no_shapes"])
def test_bad_file_fails(tmp_path, capsys, kind):
    path = bad_file(tmp_path, kind)
    with pytest.raises(RuleCheckError):
        rule_check.check(path)
    assert rule_check.main([str(path)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "rule_check:" in output.err


def test_missing_cell_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "case.gds", TIE)
    assert rule_check.main([str(path), "--cell", "nocell"]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "nocell" in output.err


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(RuleCheckError):
        rule_check.check(path)
    assert rule_check.check(path, "second") == dict.fromkeys(NAMES, 0)


#------------------------------------------------------------------------------
# Tie to the extracted netlist
#------------------------------------------------------------------------------
# Two NMOS fingers of 2 by 0.13 um, one PMOS finger of 3 by 0.5 um in NWell, and
# one MIM plate of 5 by 6 um, with a substrate tie
DEVICES = (TIE
           + [(ACTIV, (10, 0, 11.5, 2)), (GATPOLY, (10.3, -0.2, 10.43, 2.2)), (GATPOLY, (11.0, -0.2, 11.13, 2.2))]
           + [(NWELL, (19, -1, 25, 5)), (ACTIV, (20, 0, 23, 3)), (PSD, (19.8, -0.2, 23.2, 3.2))]
           + [(GATPOLY, (19.8, 1.25, 23.2, 1.75))]
           + [(MIM, (40, 0, 45, 6))])

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("case, passes", [
    ("tie_extracted.spice", True),
    ("tie_merged.spice", True),
    ("tie_schematic.spice", False),
    ("tie_garbled_fingers.spice", False),
    ("tie_missing_finger.spice", False),
    ("tie_extra_finger.spice", False),
    ("tie_double_width.spice", False),
    ("tie_swapped_kind.spice", False),
    ("tie_other_cell.spice", False),
    ("tie_garbled_size.spice", False),
    ("no_such_netlist.spice", False),
])
def test_tie_to_netlist(tmp_path, capsys, case, passes):
    path = write_gds(tmp_path / "case.gds", DEVICES)
    result = rule_check.main([str(path), "--netlist", str(CASES / case)])
    output = capsys.readouterr()
    assert (result == 0) == passes, output.err
    if passes:
        assert output.out.splitlines()[-1] == "tied_devices = 4"
    else:
        assert output.out == ""
        assert "rule_check:" in output.err


def test_drawn_devices_are_read_with_their_sizes(tmp_path):
    layout, top = rule_check.read_top(write_gds(tmp_path / "case.gds", DEVICES))
    assert rule_check.drawn_devices(layout, top) == {("nmos", 2.0, 0.13): 2, ("pmos", 3.0, 0.5): 1,
                                                     ("cap_cmim", 5.0, 6.0): 1}
