#------------------------------------------------------------------------------
# test_layout_array.py  tests of integrator 1's capacitor array
#------------------------------------------------------------------------------
import ast
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def constants():
    """ARRAY, PLATES and PARTNERS of the layout script, read without running it."""
    found = {}
    for node in ast.parse((ROOT / "layout" / "phalf_integrator1.py").read_text()).body:
        if isinstance(node, ast.Assign) and isinstance(node.targets[0], ast.Name):
            name = node.targets[0].id
            if name in ("ARRAY", "PLATES", "PARTNERS"):
                found[name] = ast.literal_eval(node.value)
    partners = dict(found["PARTNERS"])
    partners.update({image: net for net, image in found["PARTNERS"].items()})
    rows = [row.split() for row in found["ARRAY"].strip().splitlines()][::-1]
    return rows, found["PLATES"], partners


ROWS, PLATES, PARTNERS = constants()


def mirrored(kind):
    return tuple(PARTNERS.get(net, net) for net in PLATES[kind])


#------------------------------------------------------------------------------
# Shape and dummies
#------------------------------------------------------------------------------
def test_rows_are_even_and_equal():
    assert len(ROWS) % 2 == 0
    assert len({len(row) for row in ROWS}) == 1


def test_ring_of_dummies():
    ring = ROWS[0] + ROWS[-1] + [row[0] for row in ROWS] + [row[-1] for row in ROWS]
    assert set(ring) == {"D"}


#------------------------------------------------------------------------------
# Mirror pairs and centroids
#------------------------------------------------------------------------------
def test_n_rows_mirror_p_rows():
    for index, row in enumerate(ROWS):
        image = ROWS[len(ROWS) - 1 - index]
        assert [PLATES[kind] for kind in row] == [mirrored(kind) for kind in image]


def test_p_units_below_the_centre_line():
    lower = {kind for row in ROWS[:len(ROWS) // 2] for kind in row}
    assert all(not kind.endswith("N") for kind in lower)


@pytest.mark.parametrize("group", ["C", "K1", "K4"])
def test_centroid_at_the_centre(group):
    places = [(column, row) for row, kinds in enumerate(ROWS) for column, kind in enumerate(kinds)
              if kind in (group + "P", group + "N")]
    assert places
    assert sum(column for column, _ in places) / len(places) == (len(ROWS[0]) - 1) / 2
    assert sum(row for _, row in places) / len(places) == (len(ROWS) - 1) / 2


#------------------------------------------------------------------------------
# Units against the schematic
#------------------------------------------------------------------------------
def test_units_match_the_schematic():
    text = (ROOT / "spice" / "phalf_integrator1.sp").read_text()
    schematic = Counter(re.findall(r"^X\w+\s+(\w+)\s+(\w+)\s+cap_cmim\b", text, re.M))
    drawn = Counter(PLATES[kind] for row in ROWS for kind in row if kind != "D")
    assert drawn == schematic
