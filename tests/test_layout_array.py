#------------------------------------------------------------------------------
# test_layout_array.py  tests of both integrators' capacitor arrays
#------------------------------------------------------------------------------
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import capacitor_array as array  # noqa: E402

CELLS = ["phalf_integrator1", "phalf_integrator2"]


def image(cell, piece):
    """Piece in the place that a half turn about the centre gives PIECE."""
    rows = array.grid(cell)
    wanted = (len(rows[0]) - 1 - piece.column, len(rows) - 1 - piece.row)
    return next(other for other in array.pieces(cell) if (other.column, other.row) == wanted)


#------------------------------------------------------------------------------
# Reading the maps
#------------------------------------------------------------------------------
def test_corner_piece_and_centre():
    first = array.pieces("phalf_integrator1")[0]
    assert (first.group, first.side, first.x, first.y) == ("dummy", None, 9.1, 9.1)
    assert array.centre("phalf_integrator1") == pytest.approx((89.1, 69.1), rel=1e-6, abs=0)


def test_bottom_row_is_read_first(monkeypatch):
    monkeypatch.setitem(array.MAPS, "test", "\n D  CAP\n CAN  D\n")
    found = {(piece.column, piece.row): (piece.group, piece.side) for piece in array.pieces("test")}
    assert found[(0, 0)] == ("ca", "N")
    assert found[(1, 1)] == ("ca", "P")
    assert [piece.y for piece in array.pieces("test")] == [9.1, 9.1, 29.1, 29.1]


@pytest.mark.parametrize("text", ["\n D  CAP\n D\n", "\n D  CAQ\n D  D\n", "\n D  XX\n D  D\n"])
def test_garbled_map_fails(monkeypatch, text):
    monkeypatch.setitem(array.MAPS, "test", text)
    with pytest.raises(ValueError):
        array.pieces("test")


def test_unknown_cell_fails():
    with pytest.raises(ValueError):
        array.pieces("phalf_integrator3")


def test_table_of_pieces():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "capacitor_array.py"), "phalf_integrator2"],
                            capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert lines[0] == "group,side,x_um,y_um"
    assert len(lines) == 1 + 63
    assert "k2,P,69.100,29.100" in lines


def test_table_of_unknown_cell_fails():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "capacitor_array.py"), "phalf_integrator3"],
                            capture_output=True, text=True)
    assert result.returncode != 0


#------------------------------------------------------------------------------
# Shape, dummies and the half turn
#------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_ring_of_dummies(cell):
    rows = array.grid(cell)
    ring = rows[0] + rows[-1] + [row[0] for row in rows] + [row[-1] for row in rows]
    assert set(ring) == {"D"}


@pytest.mark.parametrize("cell", CELLS)
def test_half_turn_maps_p_onto_n(cell):
    for piece in array.pieces(cell):
        other = image(cell, piece)
        assert other.group == piece.group
        assert other.side == {"P": "N", "N": "P", None: None}[piece.side]


def test_half_turn_check_finds_a_unit_in_the_wrong_group(monkeypatch):
    # One C_A unit of integrator 1 joined to K1, as the layout fault does
    wrong = array.MAPS["phalf_integrator1"].replace("D   CAP  K1P", "D   K1P  K1P", 1)
    assert wrong != array.MAPS["phalf_integrator1"]
    monkeypatch.setitem(array.MAPS, "phalf_integrator1", wrong)
    pieces = array.pieces("phalf_integrator1")
    assert any(image("phalf_integrator1", piece).group != piece.group for piece in pieces)


#------------------------------------------------------------------------------
# Centroids and gradients
#------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_every_coefficient_centred(cell):
    centroids = array.centroids(cell)
    groups = {group for group, _ in centroids}
    assert groups == ({"ca", "k1", "k4"} if cell.endswith("1") else {"cb", "k5", "k6", "k2"})
    for group in groups:
        assert centroids[(group, "P")] == pytest.approx(array.centre(cell), abs=1e-9)
        assert centroids[(group, "N")] == pytest.approx(array.centre(cell), abs=1e-9)


def test_centroid_of_an_off_centre_group(monkeypatch):
    monkeypatch.setitem(array.MAPS, "test", "\n CAP  D   D\n D    D   CAN\n")
    centroids = array.centroids("test")
    assert centroids[("ca", "P")] == pytest.approx((9.1, 29.1), rel=1e-6, abs=0)
    assert centroids[("ca", "N")] == pytest.approx((49.1, 9.1), rel=1e-6, abs=0)


@pytest.mark.parametrize("cell", CELLS)
def test_gradients_cancel(cell):
    # 0.1 % per 100 um along x and y, and a bowl of 0.1 % at 100 um
    for gradient in (lambda x, y: 1e-5 * x, lambda x, y: 1e-5 * y, lambda x, y: 1e-7 * (x * x + y * y)):
        centre_x, centre_y = array.centre(cell)
        totals = Counter()
        for piece in array.pieces(cell):
            if piece.side:
                totals[(piece.group, piece.side)] += gradient(piece.x - centre_x, piece.y - centre_y)
        for group, _ in totals:
            assert totals[(group, "P")] == pytest.approx(totals[(group, "N")], abs=1e-12)


#------------------------------------------------------------------------------
# Pieces against the schematic, tracks
#------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_pieces_match_the_schematic(cell):
    text = (ROOT / "spice" / f"{cell}.sp").read_text()
    schematic = Counter(re.findall(r"^X\w+\s+(\w+)\s+(\w+)\s+cap_cmim\b", text, re.M))
    drawn = Counter(array.nets(piece) for piece in array.pieces(cell) if piece.side)
    assert drawn == schematic


def test_piece_sizes_from_the_schematic():
    text = (ROOT / "spice" / "phalf_integrator2.sp").read_text()
    assert array.piece_sizes("phalf_integrator2", text) == {"dummy": 18.2, "cb": 18.2, "k5": 12.86, "k6": 12.86,
                                                             "k2": 2.1}


@pytest.mark.parametrize("text", ["XK1P1 BP A1P cap_cmim w=10.49u l=10.5u\n",
                                  "XK1P1 BP A9P cap_cmim w=10.49u l=10.49u\n",
                                  "XK1P1 BP A1P cap_cmim l=10.49u\n",
                                  "XK1P1 BP A1P cap_cmim w=10.49u l=10.49u\nXK1N1 BN A1N cap_cmim w=10.5u l=10.5u\n"])
def test_piece_sizes_refuse_odd_pieces(text):
    with pytest.raises(ValueError):
        array.piece_sizes("phalf_integrator1", text)


def test_tracks_mirror_about_the_row_centre():
    for table in (array.TOP_TRACK, array.BOTTOM_TRACK):
        assert table["VSS"] == pytest.approx(array.UNIT / 2, rel=1e-6, abs=0)
        for net, offset in table.items():
            assert table[array.partner(net)] == pytest.approx(array.UNIT - offset, rel=1e-6, abs=0)


#------------------------------------------------------------------------------
# Drawn layouts
#------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_drawing_is_its_own_image(cell):
    # Every drawn shape turned about the array centre lands on the drawing
    import klayout.db as db

    path = ROOT / "build" / "gds" / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing; run make gds"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    centre_x, centre_y = array.centre(cell)
    turn = db.DCplxTrans(1, 180, False, 2 * centre_x, 2 * centre_y).to_itrans(layout.dbu)
    layers = [index for index in layout.layer_indexes() if layout.get_info(index).datatype == 0]
    assert len(layers) > 10
    for index in layers:
        region = db.Region(top.begin_shapes_rec(index)).merged()
        assert (region ^ region.transformed(turn)).is_empty(), layout.get_info(index)
